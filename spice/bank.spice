* mim groups in units of w x l; the replica's unit is 5 x 5 um
.subckt bankunits top bottom w=5 l=5
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.ends bankunits

* binary groups of one node and one side, top plates on the node
* A group of n least steps is 6n units on one bottom plate and one switch of 8n/0.15, so every
* group has the same Ron x C as the least step: about 130 ohm and 0.66 mrad at 2.2 MHz for the
* six units at ss, 1.62 V, 85 C with cap high. One switch a group rather than one a least step
* leaves a fifth of the switches in the whole-IP transient. Off, a switch's drain has no dc path but
* its own junction and channel leakage to vss, and the group then loads the node with its drain
* junction and gate overlap in series with the units. The metal3 plate's own capacitance to
* substrate is not in the kit's mim model, so it comes from extraction.
.subckt bankgroups node b0 b1 b2 b3 b4 vss w=5 l=5

xu0a node plate0 bankunits w={w} l={l}
xswitch0 plate0 b0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

xu1a node plate1 bankunits w={w} l={l}
xu1b node plate1 bankunits w={w} l={l}
xswitch1 plate1 b1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

xu2a node plate2 bankunits w={w} l={l}
xu2b node plate2 bankunits w={w} l={l}
xu2c node plate2 bankunits w={w} l={l}
xu2d node plate2 bankunits w={w} l={l}
xswitch2 plate2 b2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

xu3a node plate3 bankunits w={w} l={l}
xu3b node plate3 bankunits w={w} l={l}
xu3c node plate3 bankunits w={w} l={l}
xu3d node plate3 bankunits w={w} l={l}
xu3e node plate3 bankunits w={w} l={l}
xu3f node plate3 bankunits w={w} l={l}
xu3g node plate3 bankunits w={w} l={l}
xu3h node plate3 bankunits w={w} l={l}
xswitch3 plate3 b3 vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.6 ps=128.6

xu4a node plate4 bankunits w={w} l={l}
xu4b node plate4 bankunits w={w} l={l}
xu4c node plate4 bankunits w={w} l={l}
xu4d node plate4 bankunits w={w} l={l}
xu4e node plate4 bankunits w={w} l={l}
xu4f node plate4 bankunits w={w} l={l}
xu4g node plate4 bankunits w={w} l={l}
xu4h node plate4 bankunits w={w} l={l}
xu4i node plate4 bankunits w={w} l={l}
xu4j node plate4 bankunits w={w} l={l}
xu4k node plate4 bankunits w={w} l={l}
xu4l node plate4 bankunits w={w} l={l}
xu4m node plate4 bankunits w={w} l={l}
xu4n node plate4 bankunits w={w} l={l}
xu4o node plate4 bankunits w={w} l={l}
xu4p node plate4 bankunits w={w} l={l}
xswitch4 plate4 b4 vss vss sky130_fd_pr__nfet_01v8 w=128 l=0.15 ad=37.12 as=37.12 pd=256.6 ps=256.6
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
xbase3 node vss sky130_fd_pr__cap_mim_m3_1 w=4.785 l=4.785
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
