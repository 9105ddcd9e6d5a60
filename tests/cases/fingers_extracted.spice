* pair, extracted by Magic
.subckt pair inp inn outp outn tail vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.1 as=0.2 ps=2.2 w=0.72 l=7
X1 tail inp outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2.2 as=0.1 ps=1.1 w=0.72 l=7
X2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.1 as=0.1 ps=1.1 w=0.72 l=7
X3 outp outp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.1 as=0.1 ps=1.1 w=0.42 l=12
X4 outp vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 outp vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X6 vss outp sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 outp outn 1.5e-15
.ends pair
