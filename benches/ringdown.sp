* ronzgf ringdown in test mode at maximum Q
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ronzgf_bias.spice
.include cells/ronzgf_splitter.spice
.include cells/ronzgf_biquad_lp.spice
.include cells/ronzgf_biquad_2p1z.spice
.include cells/ronzgf_output.spice
.include cells/ronzgf_agc_lpf.spice
.include cells/ronzgf_ecell.spice
.include cells/ronzgf_ota.spice
.include cells/ronzgf_qcontrol.spice
.include cells/ronzgf_testmux.spice
.include cells/ronzgf.spice

.param vdd=1.8
.param test=1 qmax=1 hold=0.6

* supply and PTAT bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p

* Norton input, sensed at the pin
Ipulse 0 innorton PULSE(0 1n 0 1u 1u 99u 1)
Rin innorton 0 1g
Cin innorton 0 0.2p
Vin innorton iin 0

* output and test pin holds
Vout vout 0 {hold}
Rout iout vout 10k
Cout iout 0 1p
Vtp vtp 0 0.6
Rtp tp vtp 10k
Ctp tp 0 1p

* logic inputs
Vtest ntest 0 {test*vdd}
Rtest ntest test 1k
Vqmax nqmax 0 {qmax*vdd}
Rqmax nqmax qmax 1k
Vtpsel1 ntpsel1 0 0
Rtpsel1 ntpsel1 tpsel1 1k
Vtpsel0 ntpsel0 0 0
Rtpsel0 ntpsel0 tpsel0 1k

X1 vdd 0 ibias iin iout tp test qmax tpsel1 tpsel0 ronzgf

.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vin) i(vout)

tran 10u 30m
wrdata ringdown.txt i(vin) i(vout)
.endc
.end
