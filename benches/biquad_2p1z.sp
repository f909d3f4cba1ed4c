* ronzgf_biquad_2p1z alone: band-pass centre frequency at Q=1
.param vdd=1.8 io=1.5n

Vsupply vdd 0 {vdd}

* pio and nio from Io into 1/4 diodes, the bias cell's units
Ipio pio 0 {io}
Xpio pio pio vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Inio vdd nio {io}
Xnio nio nio 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode lines as ronzgf_bias makes them
Ivcc vdd vcc {3*io}
Xvccdiode3 vcc vcc casb casb sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xvccdiode2 casb casb vccbottom vccbottom sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xvccdiode1 vccbottom vccbottom 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Ivpc vpc 0 {2*io}
Xvpcdiode3 vpc vpc vpcmiddle vpcmiddle sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xvpcdiode2 vpcmiddle vpcmiddle vpctop vpctop sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xvpcdiode1 vpctop vpctop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* Q=1: a pio unit into a 1/4 damping diode for each half, so IQ = Io
Xqsource_u iq_u pio vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xqdiode_u iq_u iq_u 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xqsource_l iq_l pio vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xqdiode_l iq_l iq_l 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input halves at Io, each into a 4/4 diode lifted by a 4/4 level diode, as the
* copy chains of the previous section deliver them, from a 1 Gohm, 0.2 pF source
Iin_u 0 du_u dc {io} ac 0.5
Rin_u du_u 0 1g
Cin_u du_u 0 0.2p
Xdiode_u du_u du_u 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xlevel_u in_u in_u du_u du_u sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xlsource_u in_u pio vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlsink_u du_u nio 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

Iin_l 0 du_l dc {io} ac 0.5 180
Rin_l du_l 0 1g
Cin_l du_l 0 0.2p
Xdiode_l du_l du_l 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xlevel_l in_l in_l du_l du_l sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
Xlsource_l in_l pio vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xlsink_l du_l nio 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

Xdut vdd 0 in_u in_l bp_u bp_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_2p1z

.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bp_u) v(bp_l) v(du_u) v(du_l)
op
print v(bp_u) v(bp_l) v(du_u)
ac dec 100 100 100k
let bandpass = v(bp_u) - v(bp_l)
wrdata biquad_2p1z.txt bandpass
.endc
.end
