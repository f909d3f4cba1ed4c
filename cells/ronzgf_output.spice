* ronzgf_output: output stage and detector copy
.subckt ronzgf_output VDD VSS bp_u bp_l chan det pio nio vcas

* chan = x_u1 - x_l1 and det = (x_u1 - x_l1)/10. Every copy of a state is
* cascoded from one fixed bias, so the two halves see the same DIBL whatever
* IOUT and the supply do. The bias is the shared vcc line, three nfet VGS up,
* because at 0.4 uA the cascodes need 0.45 V of VGS and a lower bias left the
* copies in triode.

* upper half, sourced into chan and det
XOU nu bp_u VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=6.32 ps=16.58 pd=20.58
XKU pu vcas nu VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* ten 1/4 units stay near weak inversion at 0.4 uA, and one unit is the 1/10
* copy, since a 1 wide pfet against a 10 wide one gave 1/1.6
XPD pu pu VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=10 as=0.29 ad=0.69 ps=2.58 pd=2.98
XPO chan pu VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=10 as=0.29 ad=0.29 ps=2.58 pd=2.58
XPDT det pu VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* lower half, sunk from chan and det
XOL nl bp_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=6.32 ps=16.58 pd=20.58
XKL chan vcas nl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* The lower detector share is copied whole, divided by ten in a pfet mirror
* and turned round in an nfet mirror, because no lvt narrower than the state
* device divides it truly.
XODL ndl bp_l VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=6.32 ps=16.58 pd=20.58
XKDL pdl vcas ndl VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
XPDL pdl pdl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=10 as=0.29 ad=0.69 ps=2.58 pd=2.98
XPDLT ndt pdl VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
XNDT ndt ndt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
XNDC det ndt VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends
