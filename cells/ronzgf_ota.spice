* ronzgf_ota wide-range OTA, sources iota = I+ - I- into the Q control
.subckt ronzgf_ota VDD VSS vcomp_p vcomp_n iota pio nio

* tails from Io, about 1.0 0.5 0.5 1.0 nA (four, eight, eight and four units in series, m=2)
* Two strings in parallel let iota reach about 2 Io, so IQ passes Io mid-range and Q
* falls to about 0.45 at full level. The filter is linear now, so the loop alone sets
* the drop from 100 pA to 100 nA. Three strings gave more drop but dipped the gain
* 5.9 dB after a 40 dB step.
Xtail_a1 tail_a1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ m=2 for a loop gain above 2 at Q 1.1, wire
Xtail_a2 tail_a2 pio tail_a1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_a3 tail_a3 pio tail_a2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_a4 source_a pio tail_a3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtail_b1 tail_b1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_b2 tail_b2 pio tail_b1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_b3 tail_b3 pio tail_b2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_b4 tail_b4 pio tail_b3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_b5 tail_b5 pio tail_b4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_b6 tail_b6 pio tail_b5 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_b7 tail_b7 pio tail_b6 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_b8 source_b pio tail_b7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtail_c1 tail_c1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_c2 tail_c2 pio tail_c1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_c3 tail_c3 pio tail_c2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_c4 tail_c4 pio tail_c3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_c5 tail_c5 pio tail_c4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_c6 tail_c6 pio tail_c5 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_c7 tail_c7 pio tail_c6 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_c8 source_c pio tail_c7 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xtail_d1 tail_d1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_d2 tail_d2 pio tail_d1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_d3 tail_d3 pio tail_d2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xtail_d4 source_d pio tail_d3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* asymmetric pairs, ratios 12 2 1/2 1/12 on the vcomp_n side
* Each pair sits in its own n-well tied to its sources, so its gate law has no body effect.
Xpair_a1 minus vcomp_p source_a source_a sky130_fd_pr__pfet_01v8 w=1 l=4 as=4.29 ad=0.29 ps=6.58 pd=2.58 $ wire
Xpair_a2 iota vcomp_n source_a source_a sky130_fd_pr__pfet_01v8 w=1 l=4 m=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ offset n*VT*ln(12)
Xpair_b1 minus vcomp_p source_b source_b sky130_fd_pr__pfet_01v8 w=1 l=4 as=4.29 ad=0.29 ps=6.58 pd=2.58 $ wire
Xpair_b2 iota vcomp_n source_b source_b sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpair_c1 minus vcomp_p source_c source_c sky130_fd_pr__pfet_01v8 w=1 l=4 m=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpair_c2 iota vcomp_n source_c source_c sky130_fd_pr__pfet_01v8 w=1 l=4 as=4.29 ad=0.29 ps=6.58 pd=2.58 $ wire
Xpair_d1 minus vcomp_p source_d source_d sky130_fd_pr__pfet_01v8 w=1 l=4 m=12 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpair_d2 iota vcomp_n source_d source_d sky130_fd_pr__pfet_01v8 w=1 l=4 as=4.29 ad=0.29 ps=6.58 pd=2.58 $ wire

* I- taken back from the output
Xminus minus minus VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xminus_copy iota minus VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends ronzgf_ota
