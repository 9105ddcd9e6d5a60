.subckt vtoi vtune vctl vbp ibias pd vdd vss

* bias input and pmos reference
xbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ tail unit, sinks the bias current
xbiasmir pref ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ tail unit, 1:1
* pmos mirror units of 2.5 uA, wide for headroom at 1.62 V
xpref0 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpref1 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* steering current, thirteen units, sets the ceiling
xsteer0 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer1 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer2 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer3 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer4 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer5 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer6 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer7 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer8 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer9 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer10 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer11 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsteer12 steer pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* floor current, half a unit
xfloor vctl pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering reference
* vref is two mirror units through a poly resistor, so it tracks the product of steering current
* and degeneration resistance and the floor stays put over corners.
xvrefsrc0 vref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvrefsrc1 vref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrref vref vss vss sky130_fd_pr__res_high_po_0p35 l=105  $ about 0.5 V at 5 uA

* degenerated steering pair, vtune side dumps to vss
xdegtune steer srctune vss sky130_fd_pr__res_high_po_0p35 l=8.5  $ sets the tuning span
xdegref steer srcref vss sky130_fd_pr__res_high_po_0p35 l=8.5
xpairtune vss vtune srctune vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ wide, low gate-source drop
xpairref vctl vref srcref vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* vctl diode, two tail units
xctl0 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xctl1 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vbp diode, 1.1 tail-unit currents into two load units
xbpmir vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ tail unit
xbpmirx vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tenth of a tail unit
xbpdiode0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ load unit
xbpdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ load unit
xbpdecap vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ supply rejection

* power-down
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffctl vctl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sinks the floor current when off
xoffbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small switch, the line only leaks
xoffref pref pdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ stops every pmos mirror

* wire loads
cwire_vtune vtune vss 5f
cwire_vctl vctl vss 20f
cwire_vbp vbp vss 20f
cwire_ibias ibias vss 5f
cwire_pref pref vss 5f
cwire_steer steer vss 3f
cwire_srctune srctune vss 2f
cwire_srcref srcref vss 2f
cwire_vref vref vss 3f
cwire_pd pd vss 5f
cwire_pdb pdb vss 2f

.ends vtoi
