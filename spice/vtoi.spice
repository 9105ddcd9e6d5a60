.subckt vtoi vtune vctl vbp ibias pd vdd vss

* 1.08 Mohm over 170 kohm
.param rtune_length=1080
.param rref_length=1080
.param rlow_length=170

* bias input and pmos reference
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ tail unit, sinks the bias current
xbiasmir pref ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ tail unit, 1:1
xpref0 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2.5 uA mirror unit
xpref1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* divider return
* Both dividers return to vb, about 0.55 V, so the exponential cell's source sits high enough for its
* output device to stay saturated into the nmos mirror. vb moves vx and vr alike.
xvbsrc0 vb pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ two mirror units
xvbsrc1 vb pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvbdiode vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ wide, low impedance
xvbdecap vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tuning divider, 0.137 of vtune above vb
xrtune vtune vx vss sky130_fd_pr__res_high_po_0p35 l={rtune_length}
xrtunelow vx vb vss sky130_fd_pr__res_high_po_0p35 l={rlow_length}

* reference divider from vdd, so the exponent's end point follows the amplifier's output range
xrefon vtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ opens the divider in power-down
xrref vtop vr vss sky130_fd_pr__res_high_po_0p35 l={rref_length}
xrreflow vr vb vss sky130_fd_pr__res_high_po_0p35 l={rlow_length}
xrdecap vr vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, supply ripple on the reference

* exponential cell
* The follower side carries nearly all of the tail, so the output device sees a gate-source voltage
* that moves one to one with vx and its current is exponential in vx - vr.
xexptail0 expsrc pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ mirror unit
xexpfollow vss vx expsrc expsrc sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ wide, weak inversion
xexpout expout vr expsrc expsrc sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ matched to the follower

* gain to vctl
xndiode expout expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nmos mirror unit
xnmir0 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir1 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir2 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir3 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir4 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir5 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir6 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir7 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir8 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir9 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir10 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmir11 pmid expout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiode0 pmid pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ pmos mirror unit
xpmir0 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir1 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir2 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir3 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir4 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir5 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir6 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir7 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir8 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir9 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmir10 vctl pmid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctl diode, six tail units, so its pole on the 48 pF of tail gates stays near 400 kHz at the
* fast corner's lock
xctl0 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xctl1 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xctl2 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xctl3 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xctl4 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xctl5 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* headroom replica, one integrator unit with its common-mode devices
* Both sides share one node, so repcm sits at the integrators' output common mode. The clamp device
* conducts once repcm nears vbp plus a pmos threshold, the edge of the load unit's saturation, and
* its current then sinks vctl current.
xrepload0 repcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ load units
xrepload1 repcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xreppair0a repcm repcm reptail vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pair units, gate on the common mode
xreppair0b repcm repcm reptail vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreppair1a repcm repcm reptail vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreppair1b repcm repcm reptail vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreptail reptail vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ tail unit
xrepcm0 repcm repcm vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one unit's share of the common-mode devices
xclamp clampout vbp repcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ edge detector
xclampdiode clampout clampout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ nmos mirror unit
xclampsink0 vctl clampout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampsink1 vctl clampout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampsink2 vctl clampout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampsink3 vctl clampout vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp diode, 6.6 tail-unit currents into twelve load units
* Six times the load units' own current, so the line's pole on the 150 pF of load gates sits near
* 70 kHz at the typical lock and vbp keeps up with vctl while the loop retunes.
xbpmir0 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ tail units
xbpmir1 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpmir2 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpmir3 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpmir4 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpmir5 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpmirx0 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=7.38 ps=7.38  $ tenths of a tail unit
xbpmirx1 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=7.38 ps=7.38
xbpmirx2 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=7.38 ps=7.38
xbpmirx3 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=7.38 ps=7.38
xbpmirx4 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=7.38 ps=7.38
xbpmirx5 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=4 ad=0.928 as=0.928 pd=7.38 ps=7.38
xbpdiode0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ load units
xbpdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdiode11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xbpdecap vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ supply rejection

* power-down
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffctl vctl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small switch, the line only leaks
xoffref pref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stops every pmos mirror
xoffpmid pmid pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwire_vtune vtune vss 5f
cwire_vctl vctl vss 20f
cwire_vbp vbp vss 20f
cwire_ibias ibias vss 5f
cwire_pref pref vss 5f
cwire_vb vb vss 3f
cwire_vx vx vss 3f
cwire_vr vr vss 3f
cwire_vtop vtop vss 2f
cwire_expsrc expsrc vss 3f
cwire_expout expout vss 3f
cwire_pmid pmid vss 5f
cwire_repcm repcm vss 3f
cwire_reptail reptail vss 2f
cwire_clampout clampout vss 2f
cwire_pd pd vss 5f
cwire_pdb pdb vss 2f

.ends vtoi
