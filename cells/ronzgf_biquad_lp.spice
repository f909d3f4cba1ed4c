* ronzgf_biquad_lp: Class-AB log-domain low-pass biquad
.subckt ronzgf_biquad_lp VDD VSS in_u in_l out_u out_l iq_u iq_l pio nio

* Each state reaches the gates that need it through a level branch at 8 Io: a
* pfet follower up from the capacitor node, an nfet diode at Io a unit and a
* matched pfet diode back down. So no node but the capacitors carries a
* state-dependent current. The cross sinks carry the other half's state over
* nine (g = 9 Io), which keeps the half that is off from collapsing to pA.
* The sinks on a capacitor node share one cascode from nio, one nfet VGS up,
* so they keep their VDS while the node is high and fall back to plain sinks
* when it is low. The charging devices of a state share one cascode too.

* upper state 1
XMIU miu in_u gu1 gu1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8/2: weak inversion to 0.4 uA, 4% a sigma
XMICU VDD hu1 miu miu sky130_fd_pr__nfet_01v8_lvt w=16 l=1 m=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ XMI and XMX share it, m=2 keeps each one's VGS
XMXU miu out_l gu1 gu1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XQU xu1 iq_u VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the IQ line diode
XXU1A xu1_0 gl1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 9 in series carry the other state over 9
XXU1B xu1_1 gl1 xu1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1C xu1_2 gl1 xu1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1D xu1_3 gl1 xu1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1E xu1_4 gl1 xu1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1F xu1_5 gl1 xu1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1G xu1_6 gl1 xu1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1H xu1_7 gl1 xu1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1I xu1 gl1 xu1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCU1 gu1 nio xu1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 m=2 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ XQ and the cross stack share it, m=2 for both currents
XCAPU1 gu1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* upper state 1 level, V(state) + VGS(Io) at 8 Io
XPFU1 ru1 gu1 fu1 fu1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XRDU1 ru1 ru1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ XPF's current, copied to XLS
XNDU1 hu1 hu1 fu1 fu1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSU1 su1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCU1 hu1 pio su1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps XND's share off the level's swing
XPDU1 lu1 lu1 hu1 hu1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSU1 lu1 ru1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ carries XPF's current, so XND takes half of XHS

* upper state 2
XM2U m2u lu1 gu2 gu2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2CU VDD hu2 m2u m2u sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XXU2A xu2_0 gl2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 9 in series carry the other state over 9
XXU2B xu2_1 gl2 xu2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2C xu2_2 gl2 xu2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2D xu2_3 gl2 xu2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2E xu2_4 gl2 xu2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2F xu2_5 gl2 xu2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2G xu2_6 gl2 xu2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2H xu2_7 gl2 xu2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2I xu2 gl2 xu2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCU2 gu2 nio xu2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ 16/1: 0.1 V for the sink at 100 nA
XCAPU2 gu2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* upper state 2 level, the output
XPFU2 ru2 gu2 fu2 fu2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XRDU2 ru2 ru2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ XPF's current, copied to XLS
XNDU2 hu2 hu2 fu2 fu2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSU2 su2 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCU2 hu2 pio su2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps XND's share off the level's swing
XPDU2 out_u out_u hu2 hu2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSU2 out_u ru2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ carries XPF's current, so XND takes half of XHS

* lower state 1
XMIL mil in_l gl1 gl1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8/2: weak inversion to 0.4 uA, 4% a sigma
XMICL VDD hl1 mil mil sky130_fd_pr__nfet_01v8_lvt w=16 l=1 m=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ XMI and XMX share it, m=2 keeps each one's VGS
XMXL mil out_u gl1 gl1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XQL xl1 iq_l VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the IQ line diode
XXL1A xl1_0 gu1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 9 in series carry the other state over 9
XXL1B xl1_1 gu1 xl1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1C xl1_2 gu1 xl1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1D xl1_3 gu1 xl1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1E xl1_4 gu1 xl1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1F xl1_5 gu1 xl1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1G xl1_6 gu1 xl1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1H xl1_7 gu1 xl1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1I xl1 gu1 xl1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCL1 gl1 nio xl1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 m=2 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ XQ and the cross stack share it, m=2 for both currents
XCAPL1 gl1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* lower state 1 level, V(state) + VGS(Io) at 8 Io
XPFL1 rl1 gl1 fl1 fl1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XRDL1 rl1 rl1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ XPF's current, copied to XLS
XNDL1 hl1 hl1 fl1 fl1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSL1 sl1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCL1 hl1 pio sl1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps XND's share off the level's swing
XPDL1 ll1 ll1 hl1 hl1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSL1 ll1 rl1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ carries XPF's current, so XND takes half of XHS

* lower state 2
XM2L m2l ll1 gl2 gl2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2CL VDD hl2 m2l m2l sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XXL2A xl2_0 gu2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 9 in series carry the other state over 9
XXL2B xl2_1 gu2 xl2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2C xl2_2 gu2 xl2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2D xl2_3 gu2 xl2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2E xl2_4 gu2 xl2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2F xl2_5 gu2 xl2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2G xl2_6 gu2 xl2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2H xl2_7 gu2 xl2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2I xl2 gu2 xl2_7 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCL2 gl2 nio xl2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ 16/1: 0.1 V for the sink at 100 nA
XCAPL2 gl2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* lower state 2 level, the output
XPFL2 rl2 gl2 fl2 fl2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XRDL2 rl2 rl2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ XPF's current, copied to XLS
XNDL2 hl2 hl2 fl2 fl2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSL2 sl2 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCL2 hl2 pio sl2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ keeps XND's share off the level's swing
XPDL2 out_l out_l hl2 hl2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSL2 out_l rl2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ carries XPF's current, so XND takes half of XHS

.ends
