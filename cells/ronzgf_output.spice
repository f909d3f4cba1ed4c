* ronzgf_output: output stage and detector copy
.subckt ronzgf_output VDD VSS bp_u bp_l chan det pio nio

* chan = x_u1 - x_l1 and det = (x_u1 - x_l1)/10. Every copy of a state is
* cascoded so that its drain sits near 0.25 V like the state's own devices,
* because DIBL would otherwise give the two halves different gains.

* cascode bias, two lvt VGS at Io
XPCB vcas pio VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XDC2 vcas vcas vcm vcm sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDC1 vcm vcm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58

* upper half, sourced into chan and det
XOU nu bp_u VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58
XKU pu vcas nu VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 10/4 mirror stays near weak inversion at 0.4 uA, 1/4 gives the 1/10 copy
XPD pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=6.9 ps=20.58 pd=24.58
XPO chan pu VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
XPDT det pu VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* lower half, sunk from chan and det
XOL nl bp_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=5.16 ps=8.58 pd=12.58
XKL chan vcas nl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* 0.42 is the narrowest lvt, about 1/10 of the 4 wide state device
XODL ndl bp_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 as=0.12 ad=4.12 ps=1.42 pd=5.42
XKDL det vcas ndl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends
