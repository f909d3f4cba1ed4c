* ronzgf test mux
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ronzgf_bias.spice
.include cells/ronzgf_splitter.spice
.include cells/ronzgf_biquad_lp.spice
.include cells/ronzgf_biquad_2p1z.spice
.include cells/ronzgf_output.spice
.include cells/ronzgf_agc_lpf.spice
.include cells/ronzgf_ecell.spice
.include cells/ronzgf_ota.spice
.include cells/ronzgf_qcontrol.spice
.include cells/ronzgf_testmux.spice
.include cells/ronzgf.spice

.param vdd=1.8
.param test=1 qmax=1 tpsel1=0 tpsel0=0 t10=1 t11=2 t01=3 fc=3.7k amp=0 hold=0.6 tphold=0.6

* supply and PTAT bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p

* Norton input, sensed at the pin
Btone 0 innorton I={amp}*min(time/5m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1
Rin innorton 0 1g
Cin innorton 0 0.2p
Vin innorton iin 0

* output and test pin holds
Vout vout 0 {hold}
Rout iout vout 10k
Cout iout 0 1p
Vtp vtp 0 {tphold}
Rtp tp vtp 10k
Ctp tp 0 1p

* logic inputs
Vtest ntest 0 {test*vdd}
Rtest ntest test 1k
Vqmax nqmax 0 {qmax*vdd}
Rqmax nqmax qmax 1k
* TPSEL steps from 00 to 10 at t10, to 11 at t11 and to 01 at t01, with 1 us edges
Vtpsel1 ntpsel1 0 PWL(0 {tpsel1*vdd} {t10} {tpsel1*vdd} {t10+1u} {vdd} {t01} {vdd} {t01+1u} 0)
Rtpsel1 ntpsel1 tpsel1 1k
Vtpsel0 ntpsel0 0 PWL(0 {tpsel0*vdd} {t11} {tpsel0*vdd} {t11+1u} {vdd})
Rtpsel0 ntpsel0 tpsel0 1k

X1 vdd 0 ibias iin iout tp test qmax tpsel1 tpsel0 ronzgf

.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout) i(vtp)

* output direct and through TP, held at 0.4 V and at 0.8 V
alterparam hold=0.4
reset
ac dec 200 1k 20k
wrdata mux_direct_04.txt i(vin) i(vout)

alterparam tpsel1=1
alterparam tphold=0.4
reset
ac dec 200 1k 20k
wrdata mux_tp_04.txt i(vin) i(vtp)

alterparam tpsel1=0
alterparam hold=0.8
reset
ac dec 200 1k 20k
wrdata mux_direct_08.txt i(vin) i(vout)

alterparam tpsel1=1
alterparam tphold=0.8
reset
ac dec 200 1k 20k
wrdata mux_tp_08.txt i(vin) i(vtp)

alterparam tpsel1=0
alterparam tpsel0=0
alterparam tphold=0.6
alterparam hold=0.6
reset
* test-mode centre frequency at maximum Q
ac dec 200 1k 20k
let gain = db(i(vout)/i(vin))
let top = vecmax(gain)
let at = 0
let k = 1
while k < length(gain) - 1
  if gain[k] >= top
    let at = k
  end
  let k = k + 1
end
if at < 0.5
  echo Error: the test-mode gain at maximum Q peaks at an end of the 1 to 20 kHz sweep
  quit 1
end
let bend = 0.5*(gain[at-1]-gain[at+1])/(gain[at-1]-2*gain[at]+gain[at+1])
let cf = real(frequency[at])*exp(bend*ln(real(frequency[at+1])/real(frequency[at])))
set cf_qmax = "$&cf"
echo "cf_qmax_hz = $cf_qmax" > cf.txt

* closed loop at 3 nA rms, TPSEL 00, 10, 11 then 01. The loop gets 40 ms
* rather than 25 ms, because the TPSEL=10 reading follows the 00 one and both
* must hold within 0.1 dB.
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
let to10 = 40m + 8/$cf_qmax
let to11 = to10 + 1m + 8/$cf_qmax
let to01 = to11 + 1m + 8/$cf_qmax
let stop = to01 + 1m + 8/$cf_qmax
let step = 1/(32*$cf_qmax)
set t10 = "$&to10"
set t11 = "$&to11"
set t01 = "$&to01"
set tstop = "$&stop"
set tstep = "$&step"
echo "t10_s = $t10" >> cf.txt
echo "t11_s = $t11" >> cf.txt
echo "t01_s = $t01" >> cf.txt
alterparam test=0
alterparam qmax=0
alterparam t10=$t10
alterparam t11=$t11
alterparam t01=$t01
alterparam fc=$cf_qmax
alterparam amp=4.2426n
reset
* The detector's own output device carries Ipd, and TP must carry its copy.
save i(vin) i(vout) i(vtp) @m.x1.xlpf.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
tran $tstep $tstop
let ipd = @m.x1.xlpf.xm4.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata mux_tone.txt i(vin) i(vout) i(vtp) ipd
.endc
.end
