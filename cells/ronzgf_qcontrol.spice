* ronzgf_qcontrol Q control and test modes, iota is sourced into this cell
.subckt ronzgf_qcontrol VDD VSS iota TEST QMAX iq_u iq_l pio nio

* iota clamp
* The diode can only sink current, so a negative OTA output leaves it off.
Xiota iota iota VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xturn mirror iota VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xmirror mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire

* IQ line u
Xcopy_u copy_u mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xpass_u iq_u TEST copy_u VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ iota off in test mode
Xfloor_u1 floor_u1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u2 floor_u2 pio floor_u1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u3 floor_u3 pio floor_u2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u4 floor_u4 pio floor_u3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u5 floor_u5 pio floor_u4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u6 floor_u6 pio floor_u5 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u7 floor_u7 pio floor_u6 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u8 floor_u8 pio floor_u7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u9 floor_u9 pio floor_u8 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u10 floor_u10 pio floor_u9 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u11 floor_u11 pio floor_u10 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u12 floor_u12 pio floor_u11 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u13 floor_u13 pio floor_u12 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u14 floor_u14 pio floor_u13 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u15 floor_u15 pio floor_u14 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u16 floor_u16 pio floor_u15 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u17 floor_u17 pio floor_u16 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u18 floor_u18 pio floor_u17 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u19 floor_u19 pio floor_u18 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u20 floor_u20 pio floor_u19 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u21 floor_u21 pio floor_u20 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u22 floor_u22 pio floor_u21 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u23 floor_u23 pio floor_u22 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u24 floor_u24 pio floor_u23 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u25 floor_u25 pio floor_u24 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_u26 floor_u pio floor_u25 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ 26 in series give the floor for maximum Q, wire
Xfloor_pass_u iq_u qone floor_u VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xunit_u unit_u pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ Io for Q=1, wire
Xunit_pass_u iq_u qone_n unit_u VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xdiode_u iq_u iq_u VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the biquad sinks

* IQ line l
Xcopy_l copy_l mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xpass_l iq_l TEST copy_l VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ iota off in test mode
Xfloor_l1 floor_l1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l2 floor_l2 pio floor_l1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l3 floor_l3 pio floor_l2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l4 floor_l4 pio floor_l3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l5 floor_l5 pio floor_l4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l6 floor_l6 pio floor_l5 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l7 floor_l7 pio floor_l6 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l8 floor_l8 pio floor_l7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l9 floor_l9 pio floor_l8 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l10 floor_l10 pio floor_l9 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l11 floor_l11 pio floor_l10 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l12 floor_l12 pio floor_l11 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l13 floor_l13 pio floor_l12 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l14 floor_l14 pio floor_l13 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l15 floor_l15 pio floor_l14 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l16 floor_l16 pio floor_l15 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l17 floor_l17 pio floor_l16 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l18 floor_l18 pio floor_l17 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l19 floor_l19 pio floor_l18 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l20 floor_l20 pio floor_l19 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l21 floor_l21 pio floor_l20 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l22 floor_l22 pio floor_l21 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l23 floor_l23 pio floor_l22 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l24 floor_l24 pio floor_l23 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l25 floor_l25 pio floor_l24 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xfloor_l26 floor_l pio floor_l25 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ 26 in series give the floor for maximum Q, wire
Xfloor_pass_l iq_l qone floor_l VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xunit_l unit_l pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ Io for Q=1, wire
Xunit_pass_l iq_l qone_n unit_l VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xdiode_l iq_l iq_l VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the biquad sinks

* logic pins, open reads 0
Xpull_test TEST nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ about 1 nA
Xpull_qmax QMAX nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=6 as=0.29 ad=0.29 ps=2.58 pd=2.58

* qone = TEST and not QMAX
Xinv_p qmax_n QMAX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xinv_n qmax_n QMAX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=4.1218 ps=1.42 pd=5.42 $ wire
Xnand_p1 qone_n TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnand_p2 qone_n qmax_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xnand_n1 qone_n TEST nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=4.1218 ps=1.42 pd=5.42 $ wire
Xnand_n2 nand qmax_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=4.1218 ps=1.42 pd=5.42 $ wire
Xone_p qone qone_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xone_n qone qone_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=4.1218 ps=1.42 pd=5.42 $ wire

.ends ronzgf_qcontrol
