* ronzgf_ecell log compressor, ipd is the Ipd current sunk by the detector
.subckt ronzgf_ecell VDD VSS ipd vcomp_p vcomp_n pio nio

* Ipd into Q1
Xpd ipd ipd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpm vcomp_p ipd VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xq1 vcomp_p vcomp_p VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches the detector's M1 and M4

* Ictl into Q3, three strings of five units give 0.9 nA and set the knee
* The knee sits above the detector's quiet floor (0.54 to 1.0 nA over the corners), so
* 50 pA still sees nearly the full Q. At 0.6 nA the ff_hot floor already pulled Q to 6.
Xca1 ctla1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ m=2, two of the three strings, wire
Xca2 ctla2 pio ctla1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xca3 ctla3 pio ctla2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xca4 ctla4 pio ctla3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xca5 vcomp_n pio ctla4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xcb1 ctlb1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xcb2 ctlb2 pio ctlb1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xcb3 ctlb3 pio ctlb2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xcb4 ctlb4 pio ctlb3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xcb5 vcomp_n pio ctlb4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xq3 vcomp_n vcomp_n VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends ronzgf_ecell
