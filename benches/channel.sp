* ronzgf closed-loop channel at 3 nA
.include benches/harness.inc
.param fc=3.7k amp=0

Btone 0 innorton I={amp}*min(time/5m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc

.control
save i(vsupply)

* closed loop at 3 nA rms, IOUT at 0.4 V and 0.8 V
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
alterparam amp=4.2426n
alterparam hold=0.4
reset
let stop = 25m + 8/$cf_qmax
let step = 1/(32*$cf_qmax)
set tstop = "$&stop"
set tstep = "$&step"
tran $tstep $tstop
wrdata channel_04.txt i(vin) i(vout) i(vsupply)

alterparam hold=0.8
reset
tran $tstep $tstop
wrdata channel_08.txt i(vin) i(vout) i(vsupply)

* logic inputs open
alterparam hold=0.4
alterparam open=1
alterparam rlogic=1t
reset
tran $tstep $tstop
wrdata channel_open.txt i(vin) i(vout) i(vsupply)
.endc
.end
