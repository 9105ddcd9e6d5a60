* main filter banks at 1.013 times the replica's
* The coupled resonators' centre sits above their own resonance, by about k^2/4 and the
* integrators' finite gain. With the 1.01 banks the main filter stood 0.36% above the replica's
* 90-degree point at tt and fast and 0.52% at slow and slow_cold, flat from code 0 to 31
* (filterac_lvt). On the drawn core the replica's high-pass nodes carry a metal load for the
* capacitance outside the MIMs that x1 and x2 carry beyond 1.013 times hp, and the trims of the
* main nodes settle what is left at tt.

* y nodes: 5.03 x 5.035 um units, an area ratio of 1.0127 with the kit's 0.15 um edge term
.subckt bank_main_lvt node b0 b1 b2 b3 b4 vdd vss
xbase1 node vss bankunits w=5.03 l=5.035
xbase2 node vss bankunits w=5.03 l=5.035
xbase3 node vss bankunits w=5.03 l=5.035
xbase4 node vss sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.035
xbase5 node vss sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.035
xgroups node b0 b1 b2 b3 b4 vss bankgroups w=5.03 l=5.035
.ends bank_main_lvt

* x nodes, with the coupling bank's share taken out as in bank_mainx
* The base, seven units and the odd one, is set with the x trims on the extraction at tt.
.subckt bank_mainx_lvt node b0 b1 b2 b3 b4 vdd vss
xbase1 node vss bankunits w=4.63 l=4.615  $ was 4.61 x 4.6, which left the extracted cells 0.65% light (filterac_lvt, tt)
xbase2 node vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.615
xbase3 node vss sky130_fd_pr__cap_mim_m3_1 w=4.89 l=4.89
xgroups node b0 b1 b2 b3 b4 vss bankgroups w=4.63 l=4.615  $ as the base units
.ends bank_mainx_lvt
