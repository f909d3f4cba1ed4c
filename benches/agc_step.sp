* ronzgf AGC steps of 40 dB up and back down
.include benches/harness.inc
.param fc=3.7k

* Quiet and loud tone in nA peak, 50 pA and 5 nA rms by default. The second
* pair, 1 nA and 100 nA rms, is the same deck with quiet=1.4142 loud=141.42.
.param quiet=0.070711 loud=7.0711
Vamplitude amplitude 0 PWL(0 0 5m {quiet} 30m {quiet} 30.01m {loud} 90m {loud} 90.01m {quiet} 150m {quiet})
Btone 0 innorton I=1n*v(amplitude)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc

.control
* closed loop, quiet from rest, a step up at 30 ms and back down at 90 ms
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
reset
let step = 1/(32*$cf_qmax)
set tstep = "$&step"
tran $tstep 150m
wrdata agc_step.txt i(vin) i(vout)
.endc
.end
