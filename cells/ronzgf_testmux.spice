* ronzgf_testmux: test point steering and its decoder
.subckt ronzgf_testmux VDD VSS TPSEL1 TPSEL0 chan tp_ipd tp_en IOUT TP nio

* input pull-downs
* 1/8 on nio: about 1 nA, so an open pin reads 0
xpulldown1 TPSEL1 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpulldown0 TPSEL0 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* input inverters
* 0.42/1: long channel keeps the off leakage low, wire on drains
xinvert1n tpsel1_bar TPSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=4.1218 ps=1.42 pd=5.42
xinvert1p tpsel1_bar TPSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvert0n tpsel0_bar TPSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=4.1218 ps=1.42 pd=5.42
xinvert0p tpsel0_bar TPSEL0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* steer decode (TPSEL=10)
* NOR of tpsel1_bar and TPSEL0, wire on the output and the series node
xsteern1 steer tpsel1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=4.1218 ps=1.42 pd=5.42
xsteern0 steer TPSEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsteerp1 steer_series tpsel1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=4.1218 ps=1.42 pd=5.42
xsteerp0 steer TPSEL0 steer_series VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* inverter, wire on drain
xsteerbarn steer_bar steer VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=4.1218 ps=1.42 pd=5.42
xsteerbarp steer_bar steer VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* detector decode (TPSEL=01)
* NOR of TPSEL1 and tpsel0_bar drives tp_en, wire on the series node
xdetectn1 tp_en TPSEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdetectn0 tp_en tpsel0_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xdetectp1 detect_series TPSEL1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=4.1218 ps=1.42 pd=5.42
xdetectp0 tp_en tpsel0_bar detect_series VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* inverter, wire on drain
xdetectbarn detect_bar tp_en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=4.1218 ps=1.42 pd=5.42
xdetectbarp detect_bar tp_en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* transmission gates
* The NMOS carries the current, because at ss_cold the PMOS hardly conducts between 0.4 and 0.8 V.
* 8/0.5 NMOS: 4 mV at 0.5 uA into 0.8 V at ss_cold. 4/0.5 PMOS helps at the typical corner.
xoutputn chan steer_bar IOUT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xoutputp chan steer IOUT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsteern chan steer TP VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xsteerp chan steer_bar TP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 1/0.5: the detector copy is only a few nA
xdetectn tp_ipd tp_en TP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetectp tp_ipd detect_bar TP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

.ends
