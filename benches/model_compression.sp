* ronzgf test-mode compression at Q=1, a staircase of tone levels for the model
.include benches/harness.inc
.param test=1 qmax=0

* tone at the Q=1 centre frequency, set by the command that runs this deck
* Six levels from 1 nA to 316 nA peak, half a decade apart, 4 cycles each.
* Each level starts at a zero crossing, and at Q=1 the gain settles within
* 2 cycles of a step, so the last 2 cycles of each level are read. The run
* goes a quarter cycle past the last level so that its window lies inside.
* A step of at most 1/64 cycle, because at 1/32 the step control left the
* 316 nA level's read cycles 0.07 to 0.18 dB apart at ss_cold, moving with a
* few ppm of the tone, and took twice as long.
.param fc=2.8k
.csparam tone={fc}
Btone 0 innorton I=1n*pow(10, min(floor(time*{fc}/4 + 1e-6), 5)/2)*min(time/20u, 1)*sin(2*pi*{fc}*time)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)
let limit = 1/(64*tone)
let stop = 24.25/tone
let grid = 1/(100*tone)
set limit = "$&limit"
set tstop = "$&stop"
set grid = "$&grid"
tran $grid $tstop 0 $limit
wrdata model_compression.txt i(vin) i(vout)
.endc
.end
