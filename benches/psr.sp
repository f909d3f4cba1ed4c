* ronzgf supply rejection in test mode at maximum Q
.include benches/harness.inc
.param inac=1

Iac 0 innorton dc 0 ac {inac}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

* transfer from the input
ac dec 200 1k 20k
wrdata psr_input.txt i(vin) i(vout)

* 10 mV rms on the supply
alterparam inac=0
alterparam supac=10m
reset
ac dec 200 1k 20k
wrdata psr_supply.txt i(vin) i(vout)
.endc
.end
