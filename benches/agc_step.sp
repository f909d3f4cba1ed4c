* ronzgf AGC steps of 40 dB up and down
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
.param test=1 qmax=1 fc=3.7k hold=0.6

* supply and PTAT bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p

* Norton input, sensed at the pin
* tone amplitude in nA peak: 50 pA, 5 nA, 50 pA, 1 nA, 100 nA, 1 nA rms
Vamplitude amplitude 0 PWL(0 0 5m 0.070711 30m 0.070711 30.01m 7.0711
+ 90m 7.0711 90.01m 0.070711 150m 0.070711 150.01m 1.4142
+ 175m 1.4142 175.01m 141.42 235m 141.42 235.01m 1.4142
+ 295m 1.4142)
Btone 0 innorton I=1n*v(amplitude)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1
Rin innorton 0 1g
Cin innorton 0 0.2p
Vin innorton iin 0

* output and test pin holds
Vout vout 0 {hold}
Rout iout vout 10k
Cout iout 0 1p
Vtp vtp 0 0.6
Rtp tp vtp 10k
Ctp tp 0 1p

* logic inputs
Vtest ntest 0 {test*vdd}
Rtest ntest test 1k
Vqmax nqmax 0 {qmax*vdd}
Rqmax nqmax qmax 1k
Vtpsel1 ntpsel1 0 0
Rtpsel1 ntpsel1 tpsel1 1k
Vtpsel0 ntpsel0 0 0
Rtpsel0 ntpsel0 tpsel0 1k

X1 vdd 0 ibias iin iout tp test qmax tpsel1 tpsel0 ronzgf

.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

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

* closed loop through both step pairs
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
reset
let step = 1/(32*$cf_qmax)
set tstep = "$&step"
tran $tstep 295m
wrdata agc_step.txt i(vin) i(vout)
.endc
.end
