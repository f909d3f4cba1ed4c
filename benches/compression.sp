* ronzgf test-mode compression at Q=1, 2 nA and 200 nA peak
.include benches/harness.inc
.param fc=2.8k amp=0

Btone 0 innorton I={amp}*min(time/1m,1)*sin(2*pi*{fc}*time)
Iac 0 innorton dc 0 ac 1

.include benches/centre_q1.inc

.control
* test mode at Q=1, tone ramped over 1 ms and measured over the last 8 cycles
* The loop is open, so only the filter itself has to settle. The 200 nA run
* keeps the 2 us step of the distortion bench for its harmonics.
alterparam test=1
alterparam qmax=0
alterparam fc=$cf_q1
alterparam amp=2n
reset
let stop = 4m + 8/$cf_q1
let step = 1/(32*$cf_q1)
set tstop = "$&stop"
set tstep = "$&step"
tran $tstep $tstop
wrdata compression_2na.txt i(vin) i(vout)

alterparam amp=200n
reset
tran 2u $tstop 0 2u
wrdata compression_200na.txt i(vin) i(vout)
.endc
.end
