.include integrator_lvt.spice
.include bank.spice
.include ckbank.spice
.include bank_lvt.spice

.subckt filter_lvt inp inn outp outn vcm vctl vbp b0 b1 b2 b3 b4 vdd vss

* code lines, buffered once per resonator
xcode1 b0 b1 b2 b3 b4 r1b0 r1b1 r1b2 r1b3 r1b4 vdd vss codebuf
xcode2 b0 b1 b2 b3 b4 r2b0 r2b1 r2b2 r2b3 r2b4 vdd vss codebuf

* input transconductor, 2.5 units, so the centre gain at the pins is about 2.5/2 times the buffer's 0.89
* The half unit is one device of twice the length on a half tail, so it runs at the unit's density.
xgin_p0 x1n inp gsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xgin_n0 x1p inn gsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xgin_p1 x1n inp gsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xgin_n1 x1p inn gsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xgin_ph x1n inp gsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=14 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xgin_nh x1p inn gsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=14 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xgin_tail0 gsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgin_tail1 gsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgin_tailh gsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Its own loads carry its pair current, so the x1 integrator's common-mode devices see the same
* excess as every other integrator's and x1 sits at the common mode of the rest.
xgin_loadp0 x1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xgin_loadp1 x1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xgin_loadpt x1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.73 l=8 ad=2.532 as=2.532 pd=18.04 ps=18.04  $ 0.15 of a unit pair's tail current
xgin_loadn0 x1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xgin_loadn1 x1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xgin_loadnt x1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.73 l=8 ad=2.532 as=2.532 pd=18.04 ps=18.04

* resonator 1, terminated at x1 (source side)
xint_x1 y1n y1p x1p x1n x1p x1n vctl vbp vdd vss integrator_lvt
xint_y1 x1p x1n y1p y1n vcm vcm vctl vbp vdd vss integrator_lvt

* resonator 2, terminated at x2 (load side)
xint_x2 y2n y2p outp outn outp outn vctl vbp vdd vss integrator_lvt
xint_y2 outp outn y2p y2n vcm vcm vctl vbp vdd vss integrator_lvt

* coupling, banked on resonator 1's code lines
xck_p x1p outp r1b0 r1b1 r1b2 r1b3 r1b4 vdd vss ckbank
xck_n x1n outn r1b0 r1b1 r1b2 r1b3 r1b4 vdd vss ckbank

* node banks
xbank_x1p x1p r1b0 r1b1 r1b2 r1b3 r1b4 vdd vss bank_mainx_lvt
xbank_x1n x1n r1b0 r1b1 r1b2 r1b3 r1b4 vdd vss bank_mainx_lvt
xbank_y1p y1p r1b0 r1b1 r1b2 r1b3 r1b4 vdd vss bank_main_lvt
xbank_y1n y1n r1b0 r1b1 r1b2 r1b3 r1b4 vdd vss bank_main_lvt
xbank_outp outp r2b0 r2b1 r2b2 r2b3 r2b4 vdd vss bank_mainx_lvt
xbank_outn outn r2b0 r2b1 r2b2 r2b3 r2b4 vdd vss bank_mainx_lvt
xbank_y2p y2p r2b0 r2b1 r2b2 r2b3 r2b4 vdd vss bank_main_lvt
xbank_y2n y2n r2b0 r2b1 r2b2 r2b3 r2b4 vdd vss bank_main_lvt

* fixed loads
* x2 takes 1.013 times the replica's Cin and detector input, x1 the same and the follower's gate
* less the input transconductor's loads, and every node 1.3% of its own devices. The x trims are
* set on the extraction at tt, with the replica's high-pass nodes carrying their metal load. The y
* trims add what the extracted y wiring falls short of 1.013 times the replica's.
xtrim_x1p x1p vss sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66  $ was 6.28 before the drawn core
xtrim_x1n x1n vss sky130_fd_pr__cap_mim_m3_1 w=3.66 l=3.66  $ as x1p
xtrim_y1p y1p vss sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62  $ was 1.37, for the 11 fF by which extracted y1 wiring falls short
xtrim_y1n y1n vss sky130_fd_pr__cap_mim_m3_1 w=2.62 l=2.62  $ as y1p
xtrim_x2p outp vss sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32  $ was 7.14 before the drawn core
xtrim_x2n outn vss sky130_fd_pr__cap_mim_m3_1 w=6.32 l=6.32  $ as x2p
xtrim_y2p y2p vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ was 1.37, for the 8 fF by which extracted y2 wiring falls short
xtrim_y2n y2n vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3  $ as y2p


.ends filter_lvt
