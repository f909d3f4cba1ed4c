* ronzgf ringdown in test mode at maximum Q
.include benches/harness.inc

Ipulse 0 innorton PULSE(0 1n 0 1u 1u 99u 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

tran 10u 30m
wrdata ringdown.txt i(vin) i(vout)
.endc
.end
