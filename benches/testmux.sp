* ronzgf test mux
.include benches/harness.inc
.param fc=3.7k amp=0 t10=1 t11=2 t01=3

Btone 0 innorton I={amp}*min(time/5m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc

.control
save i(vtp)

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
