* ronzgf test-mode response at Q=1 and maximum Q
.include benches/harness.inc

Iac 0 innorton dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

* from 100 Hz, so that Q10 finds the low edge at Q=1
ac dec 200 100 20k
wrdata testmode_qmax.txt i(vin) i(vout)

alterparam qmax=0
reset
ac dec 200 100 20k
wrdata testmode_q1.txt i(vin) i(vout)
.endc
.end
