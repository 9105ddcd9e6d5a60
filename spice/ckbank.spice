* coupling bank between x1 and x2 of one side, with the node banks' code and ratios
* Each least step is split into two halves of opposite direction, so x1 and x2 see the same
* switch capacitance at every code.

* one half: mim from the near node, switch to the far node
* The nfet barely conducts at 1.62 V with the nodes near 1 V, so the pfet_01v8_lvt sets the
* on-resistance, about 4.6 kohm at ss -40 C with the nodes at 1.0 V. Its loss angle (2.2 mrad
* there, 3.7 mrad at 0.9 V) reaches the node scaled by k, so it is larger than a node switch's;
* a wider pass device would load x1 and x2 with more fixed and code-dependent capacitance.
* Off, mid is held at the near node by the hold pfet, which shorts the mim, so an off half loads
* neither node with it. The hold must be strong rather than weak: the loss of the switch
* capacitance on mid is omega^2 x Cmid^2 x Rhold, and any hold under a gigaohm gives more loss
* than a short one.
.subckt ckhalf near far bit nbit vdd vss w=3.175 l=3.175
xc near mid sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
xpass mid nbit far vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpassn mid bit far vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold mid bit near vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ckhalf

* least step with its own complement
.subckt ckcell a b bit vdd vss
xinvn nbit bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp nbit bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforward a b bit nbit vdd vss ckhalf
xreverse b a bit nbit vdd vss ckhalf
.ends ckcell

* base of 16 half units, k times the x node's total at code 0, and 31 cells
* A half unit is 3.175 um square, so that a cell with its switches is 0.141 of the x node's step
* (ckbank_ac at tt and slow_cold).
.subckt ckbank a b b0 b1 b2 b3 b4 vdd vss
xbasef1 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbasef2 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbasef3 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbasef4 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbasef5 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbasef6 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbasef7 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbasef8 a b sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser1 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser2 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser3 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser4 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser5 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser6 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser7 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xbaser8 b a sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175

xg0 a b b0 vdd vss ckcell

xg1a a b b1 vdd vss ckcell
xg1b a b b1 vdd vss ckcell

xg2a a b b2 vdd vss ckcell
xg2b a b b2 vdd vss ckcell
xg2c a b b2 vdd vss ckcell
xg2d a b b2 vdd vss ckcell

xg3a a b b3 vdd vss ckcell
xg3b a b b3 vdd vss ckcell
xg3c a b b3 vdd vss ckcell
xg3d a b b3 vdd vss ckcell
xg3e a b b3 vdd vss ckcell
xg3f a b b3 vdd vss ckcell
xg3g a b b3 vdd vss ckcell
xg3h a b b3 vdd vss ckcell

xg4a a b b4 vdd vss ckcell
xg4b a b b4 vdd vss ckcell
xg4c a b b4 vdd vss ckcell
xg4d a b b4 vdd vss ckcell
xg4e a b b4 vdd vss ckcell
xg4f a b b4 vdd vss ckcell
xg4g a b b4 vdd vss ckcell
xg4h a b b4 vdd vss ckcell
xg4i a b b4 vdd vss ckcell
xg4j a b b4 vdd vss ckcell
xg4k a b b4 vdd vss ckcell
xg4l a b b4 vdd vss ckcell
xg4m a b b4 vdd vss ckcell
xg4n a b b4 vdd vss ckcell
xg4o a b b4 vdd vss ckcell
xg4p a b b4 vdd vss ckcell
.ends ckbank
