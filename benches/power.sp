* ronzgf supply and bias power at 1 nA
.include benches/harness.inc
.param fc=3.7k amp=0

Btone 0 innorton I={amp}*min(time/5m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc

.control
save i(vsupply) v(vsupply) i(vbias) v(ibias)

* closed loop at 1 nA rms
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
alterparam amp=1.4142n
reset
let stop = 25m + 8/$cf_qmax
let step = 1/(32*$cf_qmax)
set tstop = "$&stop"
set tstep = "$&step"
tran $tstep $tstop
wrdata power.txt i(vin) i(vout) i(vsupply) v(vsupply) i(vbias) v(ibias)
.endc
.end
