* two differential nodes with known capacitance
.subckt core ap an bp bn vdd vss
X0 ap vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1 an vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X2 ap bp vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
Cw0 ap an 20f
Cw1 ap bp 30f
Cw2 an bn 30f
Cw3 ap bn 5f
Cw4 an bp 5f
Cw5 bp vss 40f
Cw6 bn vss 40f
Cw7 bp bn 10f
Cw8 bp vdd 10f
Cw9 bn vdd 1e-14
Cw10 ap mp 60f
Cw11 mp vss 60f
Cw12 an mn 60f
Cw13 mn
+ vss 60f
.ends core
