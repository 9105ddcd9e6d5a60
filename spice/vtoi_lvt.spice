.subckt vtoi_lvt vtune vctl vbp vcal ical pd vdd vss

* calibration current in, one tail unit as a diode
xical ical ical vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vcal, 4/9 of vdd
* The tuning divider returns to this node and the follower's gate sits on it, so vtune held
* at vcal gives Ical whatever vcal has settled to.
xcalon caltop pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ opens the divider in power-down
xrcal0 caltop calt1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrcal1 calt1 calt2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrcal2 calt2 calt3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrcal3 calt3 calt4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrcal4 calt4 vcal vss sky130_fd_pr__res_high_po_0p35 l=50
xrcalb0 vcal calb1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrcalb1 calb1 calb2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrcalb2 calb2 calb3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrcalb3 calb3 vss vss sky130_fd_pr__res_high_po_0p35 l=50
xccal vcal vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tuning divider, vx = vcal + (vtune - vcal)/15
xrtune0 vtune tdiv1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune1 tdiv1 tdiv2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune2 tdiv2 tdiv3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune3 tdiv3 tdiv4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune4 tdiv4 tdiv5 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune5 tdiv5 tdiv6 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune6 tdiv6 tdiv7 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune7 tdiv7 tdiv8 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune8 tdiv8 tdiv9 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune9 tdiv9 tdiv10 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune10 tdiv10 tdiv11 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune11 tdiv11 tdiv12 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune12 tdiv12 tdiv13 vss sky130_fd_pr__res_high_po_0p35 l=100
xrtune13 tdiv13 vx vss sky130_fd_pr__res_high_po_0p35 l=100
xrtunelow vx vcal vss sky130_fd_pr__res_high_po_0p35 l=100

* exponential cell
* xfollow is held at an eighth of Ical by the loop through xfmirror and xshunt, so the shared source
* sits one weak-inversion gate-source voltage below vcal and xexp, at the same current density and
* drain voltage, carries Ical times exp((vx - vcal)/(n kT/q)). The sink on the shared source is the
* ceiling: once xexp takes all of it, the loop runs out of current and the output stops rising.
xfollow fd vcal es vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xexp pdio vx es vss sky130_fd_pr__nfet_01v8_lvt w=38.5 l=4 ad=11.165 as=11.165 pd=77.58 ps=77.58  $ tail unit less 4% for the mirrors' offset
xfdiode fd fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ the density of the pdio diode
xfmirror fx fd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibsink fx ical vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ eighth of a tail unit
xshunt vdd fx es vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcfx fx vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ loop compensation
xceil0 es ical vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xceil1 es ical vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ ceiling at 1.6 Ical

* gain of six to vctl
* Short units, at the load unit's W/L, because the gates of fourteen load units would put the pole
* of pdio near 250 kHz.
xpdiode0 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdiode1 pdio pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir0 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir1 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir2 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir3 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir4 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir5 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir6 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir7 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir8 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir9 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir10 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpmir11 vctl pdio vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* vctl diode, six tail units
xctl0 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xctl1 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xctl2 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xctl3 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xctl4 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xctl5 vctl vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vbp diode, 6.6 tail-unit currents into twelve load units
xbpmir0 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbpmir1 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbpmir2 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbpmir3 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbpmir4 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbpmir5 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xbpmirx0 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tenth of a tail unit
xbpmirx1 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tenth of a tail unit
xbpmirx2 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tenth of a tail unit
xbpmirx3 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tenth of a tail unit
xbpmirx4 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tenth of a tail unit
xbpmirx5 vbp vctl vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tenth of a tail unit
xbpdiode0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode9 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdiode11 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbpdecap vbp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* headroom replica, one integrator unit with one common-mode device
xrepload0 repcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrepload1 repcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xrepload2 repcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=8 ad=1.682 as=1.682 pd=12.18 ps=12.18  $ 0.1 of the tail, so the one common-mode device sinks 0.2 of it as in the integrator
xreppair0 repcm repcm reptail vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xreppair1 repcm repcm reptail vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xreptail reptail vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrepcm repcm repcm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp clampout vbp repcm repcm sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* short sinks, so that the diode empties their gates within microseconds once the clamp lets go
xclampdiode clampout clampout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclampsink0 vctl clampout vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xclampsink1 vctl clampout vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffical ical pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffctl vctl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofffx fx pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofffd fd pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffpdio pdio pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cwire_vtune vtune vss 5f
cwire_vctl vctl vss 20f
cwire_vbp vbp vss 20f
cwire_vcal vcal vss 5f
cwire_ical ical vss 5f
cwire_vx vx vss 3f
cwire_es es vss 5f
cwire_fx fx vss 3f
cwire_fd fd vss 3f
cwire_pdio pdio vss 5f
cwire_repcm repcm vss 3f
cwire_reptail reptail vss 2f
cwire_clampout clampout vss 2f
cwire_pd pd vss 5f
cwire_pdb pdb vss 2f

.ends vtoi_lvt
