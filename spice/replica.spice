.include integrator.spice
.include mim.spice

.subckt replica refp refn hpp hpn vcm vctl vbp vdd vss

* resonator like resonator 2 of the filter, terminated at the high-pass node
xint_x yn yp hpp hpn hpp hpn vctl vbp vdd vss integrator
xint_y hpp hpn yp yn vcm vcm vctl vbp vdd vss integrator

* reference injection, Cin near 1/94 of the node total for 15 mV at lock
xcin_p hpp refp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcin_n hpn refn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* high-pass node takes 91 units, trimmed for Cin, the detector's input and the wiring of the drawn
* core, so the lock current stays near its value before the core was drawn
xcx_p50 hpp vss mim50
xcx_p10a hpp vss mim10
xcx_p10b hpp vss mim10
xcx_p10c hpp vss mim10
xcx_p10d hpp vss mim10
xcx_p1 hpp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx_n50 hpn vss mim50
xcx_n10a hpn vss mim10
xcx_n10b hpn vss mim10
xcx_n10c hpn vss mim10
xcx_n10d hpn vss mim10
xcx_n1 hpn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* y takes 94 units
xcy_p50 yp vss mim50
xcy_p10a yp vss mim10
xcy_p10b yp vss mim10
xcy_p10c yp vss mim10
xcy_p10d yp vss mim10
xcy_p1 yp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_p2 yp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_p3 yp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_p4 yp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_n50 yn vss mim50
xcy_n10a yn vss mim10
xcy_n10b yn vss mim10
xcy_n10c yn vss mim10
xcy_n10d yn vss mim10
xcy_n1 yn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_n2 yn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_n3 yn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy_n4 yn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends replica
