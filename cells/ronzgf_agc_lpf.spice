* ronzgf_agc_lpf detector low-pass filter, ipd sinks Ipd from the E-cell
.subckt ronzgf_agc_lpf VDD VSS sum tp tp_en pio nio ipd casb

* slow bias, about 0.1 nA a unit on pslow
Xbias1 bias1 pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xbias2 bias2 pio bias1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xbias3 nslow pio bias2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ Io/3 from three in series, wire
Xnslow nslow nslow VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=6 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ six units share the string's 0.64 nA
Xpfeed pslow nslow VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xpslow pslow pslow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire

* rectified sum, sunk by the splitter, turned round into M1
Xsumd sum sum VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xsumc sumin sum VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* translinear loop
* All four loop devices are built from one lvt unit, since a wider M2 and M3 had a smaller
* slope factor and sped up the attack. M2 and M3 sit in a p-well tied to the capacitor node.
* The cascode holds M2's drain at M3's drain voltage, because the lvt unit's drain
* conductance otherwise raised Ipd by about 17 percent.
Xm1 sumin sumin VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ narrow and long keeps sumin above 0.2 V at 0.3 nA
Xm2 drain2 sumin cap cap sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ twenty M1 units lift the capacitor node clear of the sinks
Xm3 gate gate cap cap sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches M2
Xfeed level pslow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ I_LPF into M3, wire
Xlevel level level gate gate sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=20 as=0.3218 ad=0.1218 ps=1.62 pd=1.42 $ wire spread over the twenty units
Xcascode sense levelc drain2 drain2 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=20 as=0.3218 ad=0.1218 ps=1.62 pd=1.42 $ wire spread over the twenty units

* cascode bias
* M2's drain carries the rectified sum, so the cascode's gate is a copy of M1's gate lifted
* by one level diode, away from the nodes between the capacitor and M4. M2's drain then
* follows M3's drain in steady state and through an attack.
Xsumr sumr sum VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xm1r sumr sumr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches M1
Xfeedc levelc pslow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ I_LPF, wire
Xlevelc levelc levelc sumr sumr sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 m=20 as=0.3218 ad=0.1218 ps=1.62 pd=1.42 $ matches the cascode, wire
* The sink is mirrored from a copy of the same pslow unit that feeds M3, because the
* DC gain Ipd/Isum is I_LPF over (sink - I_LPF) and independent sources would set it.
Xsinkref nsink pslow VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xnsink nsink nsink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xsink1 cap nsink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ two units sink 2 I_LPF, wire
Xsink2 cap nsink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* integrating capacitor, 8 x 1.8 pF
Xc1 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc2 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc3 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc4 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc5 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc6 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc7 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xc8 cap VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* slower attack
* M2 carries I_LPF*Isum/Ipd. Whatever exceeds I_LPF is rectified and two thirds of it are
* sunk from the capacitor, which about halves the rate while Isum > Ipd with no switch there.
Xsense sense sense VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xcopy excess sense VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58 $ wire
Xref excess nsink VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ threshold at I_LPF
Xrect excess excess VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 as=0.29 ad=0.29 ps=2.58 pd=2.58
Xhalf1 cap excess VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two of three units
Xhalf2 cap excess VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* outputs, matched to M1
* The output device is cascoded down to about 0.5 V, near the test pin's
* level, because the lvt unit gains about 25% a volt and the test copy
* otherwise read 12% low at ff_hot. Its gate is the casb tap of the bias
* cell, two nfet VGS up.
Xm4 ipdlow gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=4.1218 ps=1.42 pd=5.42 $ wire
Xm4c ipd casb ipdlow VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
Xm5 test gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 as=0.1218 ad=4.1218 ps=1.42 pd=5.42 $ test copy, wire
Xtp tp tp_en test VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ long enough to stay off at 70 C

.ends ronzgf_agc_lpf
