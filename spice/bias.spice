.subckt bias pd ib_vtoi ib_pdet ib_loop vdd vss

* beta multiplier core, 2.5 uA a branch
* pmos unit long for output resistance, wide for headroom at the pins
xp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* nmos diode in strong inversion, so the current follows 1/(mu r^2)
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four units against one
xn2a vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2b vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2c vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2d vbp vbn nr vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 50 kOhm for 2.5 uA
xr nr vss vss sky130_fd_pr__res_high_po_0p69 l=105

* outputs, two pmos units each
xov1 ib_vtoi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xov2 ib_vtoi vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xod1 ib_pdet vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xod2 ib_pdet vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xol1 ib_loop vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xol2 ib_loop vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* power-down
* pmos switches are pfet_01v8, because an off lvt device leaks a large part
* of the bias current when hot
* minimum inverter
xipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xind pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* small switches, the pmos one long for leakage
xpoff vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* kick is precharged to vdd while pd is high, or lifted by the supply ramp through
* ckick; it pulls vbp down until vbn rises and discharges it, so no current flows
* once the core runs
* small precharge and a 200 fF coupling cap against a few fF on kick
xpkick kick pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckick kick vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* weak, to limit the start-up surge
xnkick vbp kick startmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* minimum enable
xnenable startmid pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* strong enough to hold kick near vss against supply ripple
xndischarge kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_vbp vbp vss 20f
cwire_vbn vbn vss 5f
cwire_nr nr vss 5f
cwire_pdb pdb vss 3f
cwire_kick kick vss 3f
cwire_startmid startmid vss 2f
cwire_ib_vtoi ib_vtoi vss 10f
cwire_ib_pdet ib_pdet vss 10f
cwire_ib_loop ib_loop vss 10f
.ends bias
