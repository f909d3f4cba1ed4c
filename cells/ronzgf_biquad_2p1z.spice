* ronzgf_biquad_2p1z: Class-AB log-domain two-pole, one-zero biquad
.subckt ronzgf_biquad_2p1z VDD VSS in_u in_l bp_u bp_l iq_u iq_l pio nio vcc vpc

* Each state reaches the gates that need it through a level branch at 8 Io: a
* pfet follower up from the capacitor node, an nfet diode at Io a unit and a
* matched pfet diode back down. So no node but the capacitors carries a
* state-dependent current. The cross sinks carry the other half's state over
* eight (g = 8 Io), which keeps the half that is off from collapsing to pA.
* vcc and vpc are not used here and stay as ports for the top cell.

* sink cascode gate, one nfet VGS up
XVSS vsink pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XVSD vsink vsink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58

* upper state 1
XMIU miu in_u bp_u bp_u sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8/2: weak inversion to 0.4 uA, 4% a sigma
XMICU VDD hu1 miu miu sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ gate on the state's level branch, VDS held near 0.2 V
XMXU mxu out_l bp_u bp_u sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMXCU VDD hu1 mxu mxu sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XQU qu1 iq_u VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the IQ line diode
XQCU bp_u vsink qu1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58
XXU1A xu1_0 bp_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 in series carry the other state over 8
XXU1B xu1_1 bp_l xu1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1C xu1_2 bp_l xu1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1D xu1_3 bp_l xu1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1E xu1_4 bp_l xu1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1F xu1_5 bp_l xu1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1G xu1_6 bp_l xu1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU1H xu1 bp_l xu1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCU1 bp_u vsink xu1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ 16/1: 0.1 V for the sink at 100 nA
XCAPU1 bp_u VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* upper state 1 level, V(state) + VGS(Io) at 8 Io
XPFU1 VSS bp_u fu1 fu1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XNDU1 hu1 hu1 fu1 fu1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSU1 su1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCU1 hu1 pio su1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ keeps XND's share off the level's swing
XPDU1 lu1 lu1 hu1 hu1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSU1 lu1 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 Io

* upper state 2
XM2U m2u lu1 gu2 gu2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2CU VDD hu2 m2u m2u sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XXU2A xu2_0 gl2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 in series carry the other state over 8
XXU2B xu2_1 gl2 xu2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2C xu2_2 gl2 xu2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2D xu2_3 gl2 xu2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2E xu2_4 gl2 xu2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2F xu2_5 gl2 xu2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2G xu2_6 gl2 xu2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXU2H xu2 gl2 xu2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCU2 gu2 vsink xu2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ 16/1: 0.1 V for the sink at 100 nA
XCAPU2 gu2 VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XZU zu in_l gu2 gu2 sky130_fd_pr__nfet_01v8_lvt w=1.12 l=2 as=0.3248 ad=0.3248 ps=2.82 pd=2.82 $ Io/10 against the 8/2 charging devices
XZCU VDD hu2 zu zu sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* upper state 2 level, the output
XPFU2 VSS gu2 fu2 fu2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XNDU2 hu2 hu2 fu2 fu2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSU2 su2 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCU2 hu2 pio su2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ keeps XND's share off the level's swing
XPDU2 out_u out_u hu2 hu2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSU2 out_u nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 Io

* lower state 1
XMIL mil in_l bp_l bp_l sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8/2: weak inversion to 0.4 uA, 4% a sigma
XMICL VDD hl1 mil mil sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ gate on the state's level branch, VDS held near 0.2 V
XMXL mxl out_u bp_l bp_l sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMXCL VDD hl1 mxl mxl sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XQL ql1 iq_l VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the IQ line diode
XQCL bp_l vsink ql1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58
XXL1A xl1_0 bp_u VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 in series carry the other state over 8
XXL1B xl1_1 bp_u xl1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1C xl1_2 bp_u xl1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1D xl1_3 bp_u xl1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1E xl1_4 bp_u xl1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1F xl1_5 bp_u xl1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1G xl1_6 bp_u xl1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL1H xl1 bp_u xl1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCL1 bp_l vsink xl1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ 16/1: 0.1 V for the sink at 100 nA
XCAPL1 bp_l VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26

* lower state 1 level, V(state) + VGS(Io) at 8 Io
XPFL1 VSS bp_l fl1 fl1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XNDL1 hl1 hl1 fl1 fl1 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSL1 sl1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCL1 hl1 pio sl1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ keeps XND's share off the level's swing
XPDL1 ll1 ll1 hl1 hl1 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSL1 ll1 nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 Io

* lower state 2
XM2L m2l ll1 gl2 gl2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XM2CL VDD hl2 m2l m2l sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XXL2A xl2_0 gu2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 8 in series carry the other state over 8
XXL2B xl2_1 gu2 xl2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2C xl2_2 gu2 xl2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2D xl2_3 gu2 xl2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2E xl2_4 gu2 xl2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2F xl2_5 gu2 xl2_4 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2G xl2_6 gu2 xl2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXL2H xl2 gu2 xl2_6 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XXCL2 gl2 vsink xl2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=8.64 ps=32.58 pd=36.58 $ 16/1: 0.1 V for the sink at 100 nA
XCAPL2 gl2 VSS sky130_fd_pr__cap_mim_m3_1 w=26 l=26
XZL zl in_u gl2 gl2 sky130_fd_pr__nfet_01v8_lvt w=1.12 l=2 as=0.3248 ad=0.3248 ps=2.82 pd=2.82 $ Io/10 against the 8/2 charging devices
XZCL VDD hl2 zl zl sky130_fd_pr__nfet_01v8_lvt w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58

* lower state 2 level, the output
XPFL2 VSS gl2 fl2 fl2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XPD, which takes its VSG back
XNDL2 hl2 hl2 fl2 fl2 sky130_fd_pr__nfet_01v8_lvt w=8 l=2 m=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ eight charging units at 8 Io
XHSL2 sl2 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 Io, half to XND and half to XPD
XHCL2 hl2 pio sl2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ keeps XND's share off the level's swing
XPDL2 out_l out_l hl2 hl2 sky130_fd_pr__pfet_01v8_lvt w=4 l=8 as=1.16 ad=5.16 ps=8.58 pd=12.58
XLSL2 out_l nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 Io

.ends
