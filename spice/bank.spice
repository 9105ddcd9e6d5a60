* mim groups in units of w x l; the replica's unit is 5 x 5 um
.subckt bankunits top bottom w=5 l=5
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.ends bankunits

* least step: six units and their switch; every group is a number of these
* The switch is 8/0.15, about 130 ohm at ss, 1.62 V, 85 C, for a loss angle near 0.66 mrad at
* 2.2 MHz with the six units at cap high. Off, its drain has no dc path but the switch's own
* junction and channel leakage to vss, and the cell then loads the node with about 8 fF: the
* drain junction (ad, pd) and the gate overlap in series with the units. The metal3 plate's own
* capacitance to substrate adds to that and is not in the kit's mim model, so it comes from
* extraction.
.subckt bankcell top gate vss w=5 l=5
xunits top bottom bankunits w={w} l={l}
xswitch bottom gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bankcell

* the binary groups of one node and one side, top plates on the node
.subckt bankgroups node b0 b1 b2 b3 b4 vss w=5 l=5
xg0 node b0 vss bankcell w={w} l={l}

xg1a node b1 vss bankcell w={w} l={l}
xg1b node b1 vss bankcell w={w} l={l}

xg2a node b2 vss bankcell w={w} l={l}
xg2b node b2 vss bankcell w={w} l={l}
xg2c node b2 vss bankcell w={w} l={l}
xg2d node b2 vss bankcell w={w} l={l}

xg3a node b3 vss bankcell w={w} l={l}
xg3b node b3 vss bankcell w={w} l={l}
xg3c node b3 vss bankcell w={w} l={l}
xg3d node b3 vss bankcell w={w} l={l}
xg3e node b3 vss bankcell w={w} l={l}
xg3f node b3 vss bankcell w={w} l={l}
xg3g node b3 vss bankcell w={w} l={l}
xg3h node b3 vss bankcell w={w} l={l}

xg4a node b4 vss bankcell w={w} l={l}
xg4b node b4 vss bankcell w={w} l={l}
xg4c node b4 vss bankcell w={w} l={l}
xg4d node b4 vss bankcell w={w} l={l}
xg4e node b4 vss bankcell w={w} l={l}
xg4f node b4 vss bankcell w={w} l={l}
xg4g node b4 vss bankcell w={w} l={l}
xg4h node b4 vss bankcell w={w} l={l}
xg4i node b4 vss bankcell w={w} l={l}
xg4j node b4 vss bankcell w={w} l={l}
xg4k node b4 vss bankcell w={w} l={l}
xg4l node b4 vss bankcell w={w} l={l}
xg4m node b4 vss bankcell w={w} l={l}
xg4n node b4 vss bankcell w={w} l={l}
xg4o node b4 vss bankcell w={w} l={l}
xg4p node b4 vss bankcell w={w} l={l}
.ends bankgroups

* replica node: base of 20 units and 31 cells
* The base leaves the node total at code 0 near 2.5 pF at tt with 1.2 pF of devices and wiring.
.subckt bank node b0 b1 b2 b3 b4 vdd vss
xbase1 node vss bankunits
xbase2 node vss bankunits
xbase3 node vss bankunits
xbase4 node vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbase5 node vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xgroups node b0 b1 b2 b3 b4 vss bankgroups
.ends bank

* main filter's y nodes: the same from 5.025 um units
* One added unit per group cannot give 1.01 below a hundred units a group, so the unit itself is
* scaled. With the kit's 0.15 um edge term, 5.025 um gives an area ratio of 1.0097, and the next
* grid step (5.03 um) gives 1.0117.
.subckt bank_main node b0 b1 b2 b3 b4 vdd vss
xbase1 node vss bankunits w=5.025 l=5.025
xbase2 node vss bankunits w=5.025 l=5.025
xbase3 node vss bankunits w=5.025 l=5.025
xbase4 node vss sky130_fd_pr__cap_mim_m3_1 w=5.025 l=5.025
xbase5 node vss sky130_fd_pr__cap_mim_m3_1 w=5.025 l=5.025
xgroups node b0 b1 b2 b3 b4 vss bankgroups w=5.025 l=5.025
.ends bank_main

* main filter's x nodes, which also carry the coupling bank
* A cell here, its coupling cell, and the on-state channel and junctions of the coupling switches
* together make 1.01 times the replica's cell, so the unit is 4.6 x 4.595 um. The base likewise
* makes 1.01 times the replica's base with the coupling bank's base and its fixed switch
* capacitance. Both were set from the ckbank_ac runs at tt and slow_cold.
.subckt bank_mainx node b0 b1 b2 b3 b4 vdd vss
xbase1 node vss bankunits w=4.6 l=4.595
xbase2a node vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.595
xbase2b node vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.595
xbase2c node vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.595
xbase2d node vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.595
xbase3 node vss sky130_fd_pr__cap_mim_m3_1 w=4.355 l=4.355
xgroups node b0 b1 b2 b3 b4 vss bankgroups w=4.6 l=4.595
.ends bank_mainx

* code line buffers, one set per resonator
* The second stage drives a resonator's four banks and its coupling banks on every bit in a few
* nanoseconds, far inside the calibration's wait per bit.
.subckt codebuf c0 c1 c2 c3 c4 b0 b1 b2 b3 b4 vdd vss
xbit0 c0 b0 vdd vss codebit
xbit1 c1 b1 vdd vss codebit
xbit2 c2 b2 vdd vss codebit
xbit3 c3 b3 vdd vss codebit
xbit4 c4 b4 vdd vss codebit
.ends codebuf

.subckt codebit in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends codebit
