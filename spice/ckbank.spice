* coupling bank between x1 and x2 of one side, with the node banks' code and ratios
* Each least step is split into two halves of opposite direction, so x1 and x2 see the same
* switch capacitance at every code.

* one half of a group of n least steps: n mims from the near node on one plate, the switch to the far node
* The nfet barely conducts at 1.62 V with the nodes near 1 V, so the pfet_01v8_lvt sets the
* on-resistance, about 4.6 kohm at ss -40 C with the nodes at 1.0 V for one least step. Its loss
* angle (2.2 mrad there, 3.7 mrad at 0.9 V) reaches the node scaled by k, so it is larger than a
* node switch's; a wider pass device would load x1 and x2 with more fixed and code-dependent
* capacitance. Every device is n times the least step's, so Ron x C is the same in every group.
* Off, mid is held at the near node by the hold pfet, which shorts the mims, so an off half loads
* neither node with them. The hold must be strong rather than weak: the loss of the switch
* capacitance on mid is omega^2 x Cmid^2 x Rhold, and any hold under a gigaohm gives more loss
* than a short one.
.subckt ckswitch near mid far bit nbit vdd vss n=1
xpass mid nbit far vdd sky130_fd_pr__pfet_01v8_lvt w={3*n} l=0.35 ad={0.87*n} as={0.87*n} pd={6*n+0.58} ps={6*n+0.58}
xpassn mid bit far vss sky130_fd_pr__nfet_01v8 w={0.42*n} l=0.15 ad={0.1218*n} as={0.1218*n} pd={0.84*n+0.58} ps={0.84*n+0.58}
xhold mid bit near vdd sky130_fd_pr__pfet_01v8_lvt w={n} l=0.35 ad={0.29*n} as={0.29*n} pd={2*n+0.58} ps={2*n+0.58}
.ends ckswitch

* group of n least steps in both directions, with its own complement
.subckt ckgroup a b mid_forward mid_reverse bit vdd vss n=1
xinvn nbit bit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp nbit bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforward a mid_forward b bit nbit vdd vss ckswitch n={n}
xreverse b mid_reverse a bit nbit vdd vss ckswitch n={n}
.ends ckgroup

* base of 16 half units, k times the x node's total at code 0, and 31 least steps in five groups
* A half unit is 3.175 um square, so that a least step with its switches is 0.141 of the x node's step
* (ckbank_ac at tt and slow_cold). The base units are 2.833 um square because the drawn core adds
* about 52 fF of fixed x1 to x2 coupling (38 fF of wiring and the off reverse plates) and carries
* less wiring on its x nodes than the 810 fF that set the base.
.subckt ckbank a b b0 b1 b2 b3 b4 vdd vss
xbasef1 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833  $ was 3.175, for k of 0.141 at code 0 with the extracted coupling
xbasef2 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbasef3 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbasef4 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbasef5 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbasef6 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbasef7 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbasef8 a b sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbaser1 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833  $ was 3.175, for k of 0.141 at code 0 with the extracted coupling
xbaser2 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbaser3 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbaser4 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbaser5 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbaser6 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbaser7 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833
xbaser8 b a sky130_fd_pr__cap_mim_m3_1 w=2.833 l=2.833

xg0 a b forward0 reverse0 b0 vdd vss ckgroup n=1
xcf0a a forward0 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr0a b reverse0 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175

xg1 a b forward1 reverse1 b1 vdd vss ckgroup n=2
xcf1a a forward1 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf1b a forward1 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr1a b reverse1 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr1b b reverse1 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175

xg2 a b forward2 reverse2 b2 vdd vss ckgroup n=4
xcf2a a forward2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf2b a forward2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf2c a forward2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf2d a forward2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr2a b reverse2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr2b b reverse2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr2c b reverse2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr2d b reverse2 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175

xg3 a b forward3 reverse3 b3 vdd vss ckgroup n=8
xcf3a a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf3b a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf3c a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf3d a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf3e a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf3f a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf3g a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf3h a forward3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3a b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3b b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3c b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3d b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3e b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3f b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3g b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr3h b reverse3 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175

xg4 a b forward4 reverse4 b4 vdd vss ckgroup n=16
xcf4a a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4b a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4c a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4d a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4e a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4f a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4g a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4h a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4i a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4j a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4k a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4l a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4m a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4n a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4o a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcf4p a forward4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4a b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4b b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4c b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4d b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4e b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4f b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4g b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4h b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4i b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4j b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4k b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4l b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4m b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4n b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4o b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
xcr4p b reverse4 sky130_fd_pr__cap_mim_m3_1 w=3.175 l=3.175
.ends ckbank
