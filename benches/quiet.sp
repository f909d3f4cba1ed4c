* ronzgf closed loop with no input, after a 10 pA pulse
.include benches/harness.inc
.param test=0 qmax=0

Ipulse 0 innorton PULSE(0 10p 1m 1u 1u 99u 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout)

* the loop rests at its operating point until the pulse at 1 ms
* A 10 us step reads the residuals of a 5 us step within 1% on 20 samples at
* tt, ringing or quiet, for 70% of the CPU.
tran 10u 42m
wrdata quiet.txt i(vout)
.endc
.end
