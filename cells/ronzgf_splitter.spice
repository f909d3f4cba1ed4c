* ronzgf_splitter: geometric-mean splitter
.subckt ronzgf_splitter VDD VSS in ib lu ll sum pio nio

* Iu*Il = Ib^2 and Iu - Il = Iin. The input pin is the drain of the upper
* diode, so it sits at VGS(Iu). Ib flows in at ib.

* reference stack, 2*VGS(Ib)
XDR2 ib ib vmid vmid sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDR1 vmid vmid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=6.32 ps=16.58 pd=20.58

* upper half
XDU in in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* Ml closes the loop and carries Il = Ib^2/Iu into the pin
XML pl ib in in sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* lower half, Il mirrored into its own diode
* 10/4 keeps the mirror near weak inversion at 0.4 uA
XPLD pl pl VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=6.9 ps=20.58 pd=24.58
XPLO xl pl VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XDL xl xl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=6.32 ps=16.58 pd=20.58

* level shifts by VGS(Io) for the first biquad
XPSU lu pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLSU lu lu in in sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSSU in nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPSL ll pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XLSL ll ll xl xl sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSSL xl nio VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* rectified sum Iu + Il, sunk from sum; tie sum to VSS where it is not used
XSMU sum in VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XSML sum xl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends
