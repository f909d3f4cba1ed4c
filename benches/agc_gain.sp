* ronzgf closed-loop gain at 50 pA, 100 pA and 100 nA
.include benches/harness.inc
.param fc=3.7k amp=0

* loud=0 stops after the 50 pA run, for the mismatch spread of that gain alone
.param loud=1
.csparam loudruns={loud}

Btone 0 innorton I={amp}*min(time/5m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc
.include benches/centre_q1.inc

.control
* closed loop, tone ramped over 5 ms and settled 20 ms before 8 cycles
* A step of at most 1/32 cycle keeps the trapezoidal warping of the Q=5
* resonance under 0.05 dB. Truncation error sets the step below that.
alterparam test=0
alterparam qmax=0
alterparam fc=$cf_qmax
alterparam amp=70.711p
reset
let stop = 25m + 8/$cf_qmax
let step = 1/(32*$cf_qmax)
set tstop = "$&stop"
set tstep = "$&step"
tran $tstep $tstop
wrdata gain_50pa.txt i(vin) i(vout)
if loudruns < 0.5
  quit 0
end

alterparam amp=141.42p
reset
tran $tstep $tstop
wrdata gain_100pa.txt i(vin) i(vout)

alterparam amp=141.42n
reset
tran $tstep $tstop
wrdata gain_100na_qmax.txt i(vin) i(vout)

alterparam fc=$cf_q1
reset
let stop = 25m + 8/$cf_q1
let step = 1/(32*$cf_q1)
set tstop = "$&stop"
set tstep = "$&step"
tran $tstep $tstop
wrdata gain_100na_q1.txt i(vin) i(vout)
.endc
.end
