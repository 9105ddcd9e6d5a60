.include integrator_lvt.spice
.include bank.spice

* high-pass nodes: eight base units fewer than the y nodes
* The drawn core puts a metal load of about their capacitance at tt on each (wire_load), so hp
* carries as much capacitance outside the MIMs, for its size, as x1 and x2 do, and the main filter
* follows the replica at either MIM corner.
.subckt bank_hp_lvt node b0 b1 b2 b3 b4 vdd vss
xbase1 node vss bankunits
xbase2 node vss bankunits
xgroups node b0 b1 b2 b3 b4 vss bankgroups
.ends bank_hp_lvt

.subckt replica_lvt refp refn hpp hpn vcm vctl vbp b0 b1 b2 b3 b4 vdd vss

xcode b0 b1 b2 b3 b4 rb0 rb1 rb2 rb3 rb4 vdd vss codebuf

* resonator like resonator 2 of the filter, terminated at the high-pass node
xint_x yn yp hpp hpn hpp hpn vctl vbp vdd vss integrator_lvt
xint_y hpp hpn yp yn vcm vcm vctl vbp vdd vss integrator_lvt

* reference injection, Cin near 1/94 of the node total at the tt lock for about 15 mV at hp
xcin_p hpp refp sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15
xcin_n hpn refn sky130_fd_pr__cap_mim_m3_1 w=5.15 l=5.15

* node banks
xbank_hpp hpp rb0 rb1 rb2 rb3 rb4 vdd vss bank_hp_lvt
xbank_hpn hpn rb0 rb1 rb2 rb3 rb4 vdd vss bank_hp_lvt
xbank_yp yp rb0 rb1 rb2 rb3 rb4 vdd vss bank
xbank_yn yn rb0 rb1 rb2 rb3 rb4 vdd vss bank


.ends replica_lvt
