* ronzgf_bias: pio and nio gate lines from the PTAT reference
.subckt ronzgf_bias VDD VSS IBIAS pio nio ibsig ibdet vcc vpc casb

* reference diode
* 4/4 lvt: 0.25 V at 1.5 nA
xreference IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pio line
* Two unit diodes carry 3 nA so the 2 pF of gate load on the line settles in about 1 ms.
xpdiode1 pio pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdiode2 pio pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 4/4 lvt: two copies of the reference, 3 nA
xsink1 sink_drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsink2 sink_drain IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* The cascode holds the sink drains at the reference diode voltage, because the lvt
* output conductance would otherwise add about 18 % to Io.
* 8/4 lvt: same current density as the stack that biases it, wire on source
xsinkcascode pio cascode sink_drain VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 as=6.32 ad=2.32 ps=20.58 pd=16.58

* nio line
* unit copies of pio, 3 nA
xsource1 source_drain pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsource2 source_drain pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 4/1 cascode on nio, on at power-up and near the diode's Vsd, wire on source
xsourcecascode nio nio source_drain VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 as=5.16 ad=1.16 ps=12.58 pd=8.58
* two unit diodes, 3 nA
xndiode1 nio nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xndiode2 nio nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58

* cascode bias
* This branch runs from IBIAS alone. A cascode gate taken from pio or nio would keep
* both lines off after a supply ramp.
* 1/4 lvt: about 0.4 nA, accuracy does not matter here
xauxsink auxiliary IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 1/4 diode, wire on drain
xauxdiode auxiliary auxiliary VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58
* 1/4 copy into the stack, wire on drain
xauxsource cascode auxiliary VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58
* 1/4 lvt pair: cascode gate at two lvt Vgs, wire on the middle node
xstackhigh cascode cascode stack VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xstacklow stack stack VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58

* shared cascode lines
* Every biquad, the output stage and the detector take their cascode gates from
* here, so the sections see one bias and not one that mismatch moves per cell.
* vcc carries about 1.6 pF of lvt gate, so three units feed it. casb, the
* middle of the stack, is two VGS up and drives gates only.
xvccsource1 vcc pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58
xvccsource2 vcc pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xvccsource3 vcc pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* three nfet VGS at the unit's current density, wire on each node
xvccdiode3 vcc vcc casb casb sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 nf=1 as=0.29 ad=1.62 ps=2.58 pd=3.91
xvccdiode2 casb casb vccbottom vccbottom sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 nf=1 as=0.29 ad=1.62 ps=2.58 pd=3.91
xvccdiode1 vccbottom vccbottom VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=3 nf=1 as=0.29 ad=1.62 ps=2.58 pd=3.91
* vpc, three lvt pfet VSG below VDD, about 0.6 pF of gate on 3 nA
xvpcsink1 vpc nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58
xvpcsink2 vpc nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xvpcdiode3 vpc vpc vpcmiddle vpcmiddle sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 nf=1 as=0.29 ad=2.29 ps=2.58 pd=4.58
xvpcdiode2 vpcmiddle vpcmiddle vpctop vpctop sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 nf=1 as=0.29 ad=2.29 ps=2.58 pd=4.58
xvpcdiode1 vpctop vpctop VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 m=2 nf=1 as=0.29 ad=2.29 ps=2.58 pd=4.58

* splitter biases
* Ratios come from whole unit devices, because a pfet 0.5/20 gave 0.56 nA
* where W/L promised 0.15 nA.
xsig1 ibsig pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58
xsig2 ibsig pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Io into ten nfet units, one unit takes Io/10 from a pfet mirror
xdetsource detten pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58
xdetten detten detten VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=10 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetone detmirror detten VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdetdiode detmirror detmirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58
xdetcopy ibdet detmirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 as=0.29 ad=4.29 ps=2.58 pd=6.58

.ends
