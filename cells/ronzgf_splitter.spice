* ronzgf_splitter: geometric-mean splitter
.subckt ronzgf_splitter VDD VSS in lu ll sum pio nio ibw=2 ibl=4

* Iu*Il = Ib^2 and Iu - Il = Iin. The input pin is the drain of the upper
* diode, so it sits at VGS(Iu). ibw/ibl size the Ib source from pio
* (2/4 gives 3 nA, 0.5/20 about 0.15 nA).

* reference stack, 2*VGS(Ib)
XPIB vref pio VDD VDD sky130_fd_pr__pfet_01v8 w={ibw} l={ibl} as={0.29*ibw} ad={0.29*ibw+4} ps={2*(ibw+0.29)} pd={2*(ibw+0.29)+4}
XDR2 vref vref vmid vmid sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDR1 vmid vmid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58

* upper half
XDU in in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Ml closes the loop and carries Il = Ib^2/Iu into the pin
XML pl vref in in sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* lower half, Il mirrored into its own diode
* 10/4 keeps the mirror near weak inversion at 0.4 uA
XPLD pl pl VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=6.9 ps=20.58 pd=24.58
XPLO xl pl VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XDL xl xl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58

* level shifts by VGS(Io) for the first biquad
XPSU lu pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLSU lu lu in in sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSSU in nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPSL ll pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLSL ll ll xl xl sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSSL xl nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* rectified sum Iu + Il, sunk from sum; tie sum to VSS where it is not used
XSMU sum in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XSML sum xl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
