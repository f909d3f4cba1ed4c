* ronzgf distortion at 200 nA peak
.include benches/harness.inc
.param fc=3.7k amp=0

Btone 0 innorton I={amp}*min(time/5m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_qmax.inc
.include benches/centre_q1.inc

.control
* closed loop with a 2 us step for the harmonics
alterparam test=0
alterparam amp=200n
alterparam fc=$cf_q1
alterparam hold=0.8
reset
let stop = 25m + 8/$cf_q1
set tstop = "$&stop"
tran 2u $tstop 0 2u
wrdata thd_q1.txt i(vin) i(vout)

alterparam fc=$cf_qmax
alterparam hold=0.4
reset
let stop = 25m + 8/$cf_qmax
set tstop = "$&stop"
tran 2u $tstop 0 2u
wrdata thd_qmax.txt i(vin) i(vout)
.endc
.end
