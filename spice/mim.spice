* unit mim groups; the unit is 5 x 5 um, 53.0 fF with the kit's perimeter term (bench passives, tt)
.subckt mim10 top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc10 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends mim10

.subckt mim50 top bottom
x1 top bottom mim10
x2 top bottom mim10
x3 top bottom mim10
x4 top bottom mim10
x5 top bottom mim10
.ends mim50
