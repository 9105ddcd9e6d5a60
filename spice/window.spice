* one side of the window: transconductance stage into a schmitt trigger, so the trigger's own
* hysteresis, divided by the stage gain, gives a few mV at the input
.subckt window_side plus minus trip vbias vdd vss
xpair_p mirror plus tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_n stage minus tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_p mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n stage mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* schmitt trigger, trip low while plus is above minus
xst_p1 st_pmid stage vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_p2 trip stage st_pmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_pf st_pmid trip vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst_n1 st_nmid stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst_n2 trip stage st_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst_nf st_nmid trip vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

cwire_stage stage vss 2f
cwire_mirror mirror vss 2f
cwire_tail tail vss 2f
cwire_trip trip vss 2f
.ends window_side

* halfwidth is the window's half-width in volts at vdd = 1.8 V, and it scales with vdd
* centre is vcal as a fraction of vdd, so the ladder can sit on a vcal made by another divider
.subckt window vtune vcal outside above pd vbias vdd vss halfwidth=0.06 centre=0.5

* ladder, 30.1 kohm a step, 2 uA at 1.8 V with the default half-width
* the legs are ratios of like resistors, so vcal is centre x vdd at every corner
.param step_ohm={1112 * 26 + 1180}
.param ladder_ohm={1.8 * step_ohm / halfwidth}
.param top_length={((1 - centre) * ladder_ohm - step_ohm - 1180) / 1112}
.param bottom_length={(centre * ladder_ohm - step_ohm - 1180) / 1112}
* pmos switch opens the ladder in power-down, and its 1 kohm moves vcal by about 1 mV
xladder_on ladder_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xleg_top ladder_top upper vss sky130_fd_pr__res_high_po_0p35 l={top_length}
xstep_upper upper vcal vss sky130_fd_pr__res_high_po_0p35 l=26
xstep_lower vcal lower vss sky130_fd_pr__res_high_po_0p35 l=26
xleg_bottom lower vss vss sky130_fd_pr__res_high_po_0p35 l={bottom_length}
* 1.9 pF on vcal, against the hold amplifier's kick
xvcal_cap vcal vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* mirror diode, five 1 uA units for the 5 uA reference
xdiode_1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_2 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_3 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_4 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_5 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off vbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparators
xabove vtune upper above_b vbias vdd vss window_side
xbelow lower vtune below_b vbias vdd vss window_side

* and-or-invert: outside while either trip is low, never in power-down
xor_p1 or_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xor_p2 outside above_b or_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xor_p3 outside below_b or_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xor_n1 outside above_b or_nmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor_n2 or_nmid below_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xor_n3 outside pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* nor: above while the upper trip is low, never in power-down
xabove_p1 above_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xabove_p2 above above_b above_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xabove_n1 above above_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xabove_n2 above pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

cwire_vcal vcal vss 10f
cwire_upper upper vss 5f
cwire_lower lower vss 5f
cwire_vtune vtune vss 5f
cwire_vbias vbias vss 5f
cwire_outside outside vss 5f
cwire_above above vss 5f
.ends window
