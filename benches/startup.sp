* ronzgf start-up from a supply ramp
.include benches/harness.inc
.param fc=3.7k amp=0

* the tone is on from the start
Btone 0 innorton I={amp}*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc

.control
save v(vdd)

* supply ramp from 0 V in 10 us with bias and a 1 nA rms tone
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
alterparam test=0
alterparam qmax=0
alterparam vstart=0
alterparam tramp=10u
alterparam fc=$cf_qmax
alterparam amp=1.4142n
reset
let step = 1/(32*$cf_qmax)
set tstep = "$&step"
tran $tstep 40m
wrdata startup.txt i(vin) i(vout) v(vdd)
.endc
.end
