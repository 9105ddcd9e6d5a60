.subckt ovref pd ical vdd vss

* vdd divider of res_high_po segments: 4 on top, 8 between the taps, 21 below
* The tap difference, 0.2411 vdd with the first segment between the taps trimmed to l=43.3,
* centres the overdrive error over the corners. ta at 0.636 vdd keeps the density-4 replica
* saturated at slow_cold, with the replica sources at 0.11 V there.
xdiv1 vdd divt1 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv2 divt1 divt2 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv3 divt2 divt3 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv4 divt3 tb vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv5 tb divm1 vss sky130_fd_pr__res_high_po_0p35 l=43.3
xdiv6 divm1 divm2 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv7 divm2 divm3 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv8 divm3 divm4 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv9 divm4 divm5 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv10 divm5 divm6 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv11 divm6 divm7 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv12 divm7 ta vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv13 ta divb1 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv14 divb1 divb2 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv15 divb2 divb3 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv16 divb3 divb4 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv17 divb4 divb5 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv18 divb5 divb6 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv19 divb6 divb7 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv20 divb7 divb8 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv21 divb8 divb9 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv22 divb9 divb10 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv23 divb10 divb11 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv24 divb11 divb12 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv25 divb12 divb13 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv26 divb13 divb14 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv27 divb14 divb15 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv28 divb15 divb16 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv29 divb16 divb17 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv30 divb17 divb18 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv31 divb18 divb19 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv32 divb19 divb20 vss sky130_fd_pr__res_high_po_0p35 l=46
xdiv33 divb20 divbot vss sky130_fd_pr__res_high_po_0p35 l=46
* small tap capacitors keep the replica gates still while the tail swings at start-up
xcta ta vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xctb tb vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* replicas of the integrator's unit device, four at density 1 against one at density 4
xreplica_a1 da ta src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xreplica_a2 da ta src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xreplica_a3 da ta src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xreplica_a4 da ta src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xreplica_b db tb src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* tail, four of the integrator's tail units against one as a diode, so it sinks 4 Ical
xtail1 src vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail2 src vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail3 src vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail4 src vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtaildiode vg vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* output copy, outside the loop, so the filter capacitor never loads the mirror
* Tail, copy and output units work at unequal drain voltages, so Ical leaves about 15% above
* twice a density-1 replica's current. The divider ratio absorbs this.
xcopy dout vg vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* pmos units, W/L 16 so that the mirror leaves the density-4 replica saturated at 1.62 V
* Each unit has its own series switch, so every unit sees the same source drop.
xmirdiode1 da da ps1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmirdiode2 da da ps2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmirout1 db da ps3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmirout2 db da ps4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsecond vg db ps5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xoutdiode dout dout ps6 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xout ical daf ps7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsupply1 ps1 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsupply2 ps2 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsupply3 ps3 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsupply4 ps4 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsupply5 ps5 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsupply6 ps6 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsupply7 ps7 pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output gate filter, 6 MOhm and about 3.8 pF to vdd, below 10 kHz at every corner
xfilter1 dout filt1 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter2 filt1 filt2 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter3 filt2 filt3 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter4 filt3 filt4 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter5 filt4 filt5 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter6 filt5 filt6 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter7 filt6 filt7 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter8 filt7 filt8 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter9 filt8 filt9 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter10 filt9 filt10 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter11 filt10 filt11 vss sky130_fd_pr__res_high_po_0p35 l=450
xfilter12 filt11 daf vss sky130_fd_pr__res_high_po_0p35 l=450
xcfilter1 daf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=31
xcfilter2 daf vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=31

* filter bypass for 3 to 4 us after release, so the output settles with the loop
* small, for little charge at turn-off
xbypassn dout bypass daf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbypassp dout bypassb daf vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindowpre window pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcwindow window vdd sky130_fd_pr__cap_mim_m3_1 w=42 l=42  $ 3.5 pF against 1 MOhm
xrwindow1 window windowmid vss sky130_fd_pr__res_high_po_0p35 l=450
xrwindow2 windowmid windowsw vss sky130_fd_pr__res_high_po_0p35 l=450
xwindowdis windowsw pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long inverter, since window falls slowly
xwinvp bypassb window vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwinvn bypassb window vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbinvp bypass bypassb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbinvn bypass bypassb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* power-down
xipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xind pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdivoff divbot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvgoff vg pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdaoff da pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdboff db pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdoutoff dout pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop compensation, dominant pole at db, about 5.7 pF
* Without it the loop relaxes between the kick and the off state.
xcomp1 db vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=31
xcomp2 db vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=31
xcomp3 db vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=31

* start-up, as in the bias block: kick is precharged in power-down or lifted by the supply
* ramp, pulls db down until the tail runs, and is then held at vss
xpkick kick pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckick kick vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnkick db kick startmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnenable startmid pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xndischarge kick vg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_ta ta vss 5f
cwire_tb tb vss 5f
cwire_src src vss 10f
cwire_da da vss 10f
cwire_db db vss 10f
cwire_vg vg vss 10f
cwire_dout dout vss 10f
cwire_daf daf vss 5f
cwire_ical ical vss 10f
cwire_pdb pdb vss 3f
cwire_kick kick vss 3f
cwire_window window vss 3f
cwire_bypass bypass vss 3f
cwire_bypassb bypassb vss 3f
.ends ovref
