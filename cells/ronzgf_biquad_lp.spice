* ronzgf_biquad_lp: Class-AB log-domain low-pass biquad
.subckt ronzgf_biquad_lp VDD VSS in_u in_l out_u out_l iq_u iq_l pio nio vcc vpc

* Translinear devices are nfet_01v8_lvt 4/4, so a state is x = Is*exp(V/(n*VT))
* of its capacitor node. A device whose source is not VSS sits in its own
* p-well (deep n-well) with body tied to source. Each state is copied through
* a pfet mirror into a diode at VSS and level shifted by VGS(Io) there, so no
* bias current returns through a capacitor node, where any error would add
* to IQ. Devices that run at a high VDS are cascoded from the vcc and vpc
* lines that ronzgf_bias shares among the cells, so DIBL is the same at every
* supply, and are drawn 3.3 (nfet) or 3.7 (pfet) wide to cancel what DIBL
* adds at those fixed VDS. The cross-coupling sinks are drawn
* like the charging devices, because the differential damping is IQ only while
* both have the same slope factor. A 4 wide sink against 3.3 wide charging
* devices took about a quarter of the damping away. Wire estimates are 4 um2
* of extra drain area.

* upper state 1
XMIU miu in_u gu1 gu1 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XMICU VDD vcc miu VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=5.16 ps=8.58 pd=12.58
XMXU mxu out_l gu1 gu1 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XMXCU VDD vcc mxu VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=5.16 ps=8.58 pd=12.58
XQU gu1 iq_u VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XXU1 gu1 gl1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XCAPU1 gu1 VSS sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7

* upper state 1 copy and level shift
XRU1 ru1 gu1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XRCU1 pu1 vcc ru1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPDU1 pu1 pu1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPCU1 cu1 pu1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.7 l=2 as=1.07 ad=1.07 ps=7.98 pd=7.98
XPCCU1 du1 vpc cu1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDU1 du1 du1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPU1 lu1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLU1 lu1 lu1 du1 du1 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSU1 du1 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* upper state 2
XM2U m2u lu1 gu2 gu2 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM2CU VDD vcc m2u VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=5.16 ps=8.58 pd=12.58
XXU2 gu2 gl2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=4.957 ps=7.18 pd=11.18
XCAPU2 gu2 VSS sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7

* upper state 2 copy and level shift, the output
XRU2 ru2 gu2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XRCU2 pu2 vcc ru2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPDU2 pu2 pu2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPCU2 cu2 pu2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.7 l=2 as=1.07 ad=1.07 ps=7.98 pd=7.98
XPCCU2 du2 vpc cu2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDU2 du2 du2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPU2 out_u pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLU2 out_u out_u du2 du2 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSU2 du2 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* lower state 1
XMIL mil in_l gl1 gl1 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XMICL VDD vcc mil VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=5.16 ps=8.58 pd=12.58
XMXL mxl out_u gl1 gl1 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XMXCL VDD vcc mxl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=5.16 ps=8.58 pd=12.58
XQL gl1 iq_l VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XXL1 gl1 gu1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XCAPL1 gl1 VSS sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7

* lower state 1 copy and level shift
XRL1 rl1 gl1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XRCL1 pl1 vcc rl1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPDL1 pl1 pl1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPCL1 cl1 pl1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.7 l=2 as=1.07 ad=1.07 ps=7.98 pd=7.98
XPCCL1 dl1 vpc cl1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDL1 dl1 dl1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPL1 ll1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLL1 ll1 ll1 dl1 dl1 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSL1 dl1 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* lower state 2
XM2L m2l ll1 gl2 gl2 sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XM2CL VDD vcc m2l VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=5.16 ps=8.58 pd=12.58
XXL2 gl2 gu2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=4.957 ps=7.18 pd=11.18
XCAPL2 gl2 VSS sky130_fd_pr__cap_mim_m3_1 w=26.7 l=26.7

* lower state 2 copy and level shift, the output
XRL2 rl2 gl2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.3 l=4 as=0.957 ad=0.957 ps=7.18 pd=7.18
XRCL2 pl2 vcc rl2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPDL2 pl2 pl2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPCL2 cl2 pl2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.7 l=2 as=1.07 ad=1.07 ps=7.98 pd=7.98
XPCCL2 dl2 vpc cl2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDL2 dl2 dl2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58
XPL2 out_l pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLL2 out_l out_l dl2 dl2 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSL2 dl2 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
