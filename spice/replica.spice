.include integrator.spice
.include mim.spice

.subckt replica refp refn hpp hpn vcm vctl vbp vdd vss

* resonator like resonator 2 of the filter, terminated at the high-pass node
xint_x yn yp hpp hpn hpp hpn vctl vbp vdd vss integrator
xint_y hpp hpn yp yn vcm vcm vctl vbp vdd vss integrator

* reference injection, Cin near 1/94 of the node total for 15 mV at lock
xcin_p hpp refp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcin_n hpn refn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* high-pass node takes 101 units, trimmed for Cin and the detector's input
xcx_p50a hpp vss mim50
xcx_p50b hpp vss mim50
xcx_p1 hpp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx_n50a hpn vss mim50
xcx_n50b hpn vss mim50
xcx_n1 hpn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* y takes 103 units
xcy_p50a yp vss mim50
xcy_p50b yp vss mim50
xcy_p1 yp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_p2 yp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_p3 yp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_n50a yn vss mim50
xcy_n50b yn vss mim50
xcy_n1 yn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_n2 yn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_n3 yn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends replica
