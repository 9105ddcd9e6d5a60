.include integrator.spice
.include mim.spice

.subckt filter inp inn outp outn vcm vctl vbp vdd vss

* input transconductor, 2.5 units, so the centre gain at the pins is about 2.5/2 times the buffer's 0.82
xgin_p0 x1n inp gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_n0 x1p inn gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_p1 x1n inp gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_n1 x1p inn gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_p2 x1n inp gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_n2 x1p inn gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_p3 x1n inp gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_n3 x1p inn gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_p4 x1n inp gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_n4 x1p inn gsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgin_tail0 gsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xgin_tail1 gsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xgin_tailh gsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ half tail unit
* its own loads carry exactly its pair current, so the x1 integrator's common-mode devices see the
* same excess as every other integrator's and x1 sits at the common common mode
xgin_loadp0 x1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgin_loadp1 x1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgin_loadpt x1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ 0.15 of a unit pair's tail current
xgin_loadn0 x1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgin_loadn1 x1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xgin_loadnt x1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=8 ad=1.885 as=1.885 pd=13.58 ps=13.58

* resonator 1, terminated at x1 (source side)
xint_x1 y1n y1p x1p x1n x1p x1n vctl vbp vdd vss integrator
xint_y1 x1p x1n y1p y1n vcm vcm vctl vbp vdd vss integrator

* resonator 2, terminated at x2 (load side)
xint_x2 y2n y2p outp outn outp outn vctl vbp vdd vss integrator
xint_y2 outp outn y2p y2n vcm vcm vctl vbp vdd vss integrator

* coupling, 16 units and about half a unit of wiring
xck_p10 x1p outp mim10
xck_p1 x1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_p2 x1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_p3 x1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_p4 x1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_p5 x1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_p6 x1p outp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_n10 x1n outn mim10
xck_n1 x1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_n2 x1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_n3 x1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_n4 x1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_n5 x1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xck_n6 x1n outn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* node capacitors in 5 x 5 um units
* Magic extracts 10 to 15 units of wiring a node from the drawn core (a side's own plus its
* capacitance to the other side), most at x1, on top of the devices' own capacitance. The counts
* are trimmed on the extracted core with the filterac bench at tt, slow and fast, against the
* replica's 90-degree point at its own lock. The main centre is then 0.09% low at tt and 0.01% low
* at fast, but 0.75% high at slow, where the integrators' finite gain at the slow lock current
* raises it by a further 0.85% over tt.
* x1 takes 74 units
xcx1_p50 x1p vss mim50
xcx1_p10a x1p vss mim10
xcx1_p10b x1p vss mim10
xcx1_p1 x1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1_p2 x1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1_p3 x1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1_p4 x1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1_n50 x1n vss mim50
xcx1_n10a x1n vss mim10
xcx1_n10b x1n vss mim10
xcx1_n1 x1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1_n2 x1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1_n3 x1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx1_n4 x1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* y1 takes 95 units
xcy1_p50 y1p vss mim50
xcy1_p10a y1p vss mim10
xcy1_p10b y1p vss mim10
xcy1_p10c y1p vss mim10
xcy1_p10d y1p vss mim10
xcy1_p1 y1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_p2 y1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_p3 y1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_p4 y1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_p5 y1p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_n50 y1n vss mim50
xcy1_n10a y1n vss mim10
xcy1_n10b y1n vss mim10
xcy1_n10c y1n vss mim10
xcy1_n10d y1n vss mim10
xcy1_n1 y1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_n2 y1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_n3 y1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_n4 y1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy1_n5 y1n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* y2 takes 97 units, two more than y1
xcy2_p50 y2p vss mim50
xcy2_p10a y2p vss mim10
xcy2_p10b y2p vss mim10
xcy2_p10c y2p vss mim10
xcy2_p10d y2p vss mim10
xcy2_p1 y2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_p2 y2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_p3 y2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_p4 y2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_p5 y2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_p6 y2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_p7 y2p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_n50 y2n vss mim50
xcy2_n10a y2n vss mim10
xcy2_n10b y2n vss mim10
xcy2_n10c y2n vss mim10
xcy2_n10d y2n vss mim10
xcy2_n1 y2n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_n2 y2n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_n3 y2n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_n4 y2n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_n5 y2n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_n6 y2n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcy2_n7 y2n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* x2 takes 77 units, three more than x1, which carries more wiring and the input transconductor's drains
xcx2_p50 outp vss mim50
xcx2_p10a outp vss mim10
xcx2_p10b outp vss mim10
xcx2_p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_p3 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_p4 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_p5 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_p6 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_p7 outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_n50 outn vss mim50
xcx2_n10a outn vss mim10
xcx2_n10b outn vss mim10
xcx2_n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_n3 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_n4 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_n5 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_n6 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcx2_n7 outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends filter
