* gain stage of the limiters
.subckt pdet_stage inp inn outp outn gate_bias vbias vdd vss
* gate bias, 2 Mohm for coupling corners of 150 to 550 kHz
xbias_p inp gate_bias vss sky130_fd_pr__res_high_po_0p35 l=2000
xbias_n inn gate_bias vss sky130_fd_pr__res_high_po_0p35 l=2000

* pair in weak inversion, most gm per current
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 220 kohm loads, gain near 5, edges near 10 ns
xload_p vdd outp vss sky130_fd_pr__res_high_po_0p35 l=220
xload_n vdd outn vss sky130_fd_pr__res_high_po_0p35 l=220

* tail, two 1 uA mirror units
xtail_1 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_2 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_inp inp vss 4f
cwire_inn inn vss 4f
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_tail tail vss 3f
.ends pdet_stage

* limiter of five ac-coupled stages
.subckt pdet_limiter inp inn outp outn gate_bias vbias vdd vss
xstage_1 inp inn stage1_p stage1_n gate_bias vbias vdd vss pdet_stage

* 0.5 pF couplings keep each stage's offset out of the next one. The bottom plate
* goes on the drain, the lower-impedance side.
xcouple_1p gate2_p stage1_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcouple_1n gate2_n stage1_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstage_2 gate2_p gate2_n stage2_p stage2_n gate_bias vbias vdd vss pdet_stage

xcouple_2p gate3_p stage2_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcouple_2n gate3_n stage2_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstage_3 gate3_p gate3_n stage3_p stage3_n gate_bias vbias vdd vss pdet_stage

xcouple_3p gate4_p stage3_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcouple_3n gate4_n stage3_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstage_4 gate4_p gate4_n stage4_p stage4_n gate_bias vbias vdd vss pdet_stage

xcouple_4p gate5_p stage4_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcouple_4n gate5_n stage4_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xstage_5 gate5_p gate5_n outp outn gate_bias vbias vdd vss pdet_stage
.ends pdet_limiter

* gilbert cell: a positive product of lower and quad inputs steers the tail into out_n
.subckt pdet_mixer lower_p lower_n quad_p quad_n out_p out_n vbias vdd vss
* lower pair, limiter pair unit
xlower_p drain_p lower_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlower_n drain_n lower_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switching quad, same unit
xquad_1 out_n quad_p drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad_2 out_p quad_n drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad_3 out_n quad_n drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xquad_4 out_p quad_p drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, two 1 uA mirror units
xtail_1 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_2 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

cwire_drain_p drain_p vss 3f
cwire_drain_n drain_n vss 3f
cwire_tail tail vss 3f
.ends pdet_mixer

* v(outp) - v(outn) is positive while hp leads ref by 0 to 90 degrees (replica f0
* below the reference), zero at 90 degrees and negative from 90 to 180 degrees
.subckt pdet refp refn hpp hpn outp outn vbias vdd vss

* mirror diode, five 1 uA units for the 5 uA reference
xdiode_1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_2 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_3 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_4 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_5 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.5 pF against edge kick on the mirror line
xfilter_vbias vbias vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* gate bias, a stage load at 1 uA (gates at the drain level)
xreplica vdd gate_bias vss sky130_fd_pr__res_high_po_0p35 l=220
xreplica_sink gate_bias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.25 pF to vdd, like the loads
xfilter_gate gate_bias vdd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* hp coupling, 13 units of 7.5 fF, under 100 fF at the pin. Every input unit has its
* bottom plate on the limiter side, which gives both limiter inputs the same parasitic.
xcouple_hp_p1 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p2 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p3 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p4 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p5 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p6 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p7 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p8 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p9 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p10 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p11 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p12 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_p13 hpp hp_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n1 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n2 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n3 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n4 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n5 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n6 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n7 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n8 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n9 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n10 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n11 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n12 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_hp_n13 hpn hp_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787

* The reference is divided by 13 (1 unit in series, 12 to vss) down to the lock
* amplitude of hp, because the limiter delay depends on input amplitude. Both inputs
* see 13 units in total and their couplings have the same corner.
xcouple_ref_p refp ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p1 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p2 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p3 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p4 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p5 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p6 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p7 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p8 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p9 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p10 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p11 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_p12 vss ref_in_p sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xcouple_ref_n refn ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n1 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n2 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n3 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n4 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n5 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n6 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n7 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n8 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n9 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n10 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n11 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787
xshunt_ref_n12 vss ref_in_n sky130_fd_pr__cap_mim_m3_1 w=1.787 l=1.787

* limiters
xlimiter_ref ref_in_p ref_in_n ref_lim_p ref_lim_n gate_bias vbias vdd vss pdet_limiter
xlimiter_hp hp_in_p hp_in_n hp_lim_p hp_lim_n gate_bias vbias vdd vss pdet_limiter

* followers down to the lower-pair level, 1 uA each
xfollow_ref_p vdd ref_lim_p ref_low_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_ref_n vdd ref_lim_n ref_low_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_hp_p vdd hp_lim_p hp_low_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_hp_n vdd hp_lim_n hp_low_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_ref_p ref_low_p vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_ref_n ref_low_n vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_hp_p hp_low_p vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_hp_n hp_low_n vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Two cells with swapped inputs share the loads. The delays of lower pair and quad
* then cancel, and both limiters drive the same gates.
xmixer_a ref_low_p ref_low_n hp_lim_p hp_lim_n mix_p mix_n vbias vdd vss pdet_mixer
xmixer_b hp_low_p hp_low_n ref_lim_p ref_lim_n mix_p mix_n vbias vdd vss pdet_mixer

* 180 kohm loads, 1.41 um wide for matching
xload_p vdd mix_p vss sky130_fd_pr__res_high_po_1p41 l=779
xload_n vdd mix_n vss sky130_fd_pr__res_high_po_1p41 l=779

* first pole near 550 kHz, split for plate symmetry
xpole1_a mix_p mix_n sky130_fd_pr__cap_mim_m3_1 w=12.50 l=12.50
xpole1_b mix_n mix_p sky130_fd_pr__cap_mim_m3_1 w=12.50 l=12.50

* second pole near 1.1 MHz with the loop amplifier's gate load
xseries_p mix_p outp vss sky130_fd_pr__res_high_po_0p35 l=842
xseries_n mix_n outn vss sky130_fd_pr__res_high_po_0p35 l=842
xpole2_a outp outn sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40
xpole2_b outn outp sky130_fd_pr__cap_mim_m3_1 w=4.40 l=4.40

cwire_refp refp vss 5f
cwire_refn refn vss 5f
cwire_hpp hpp vss 5f
cwire_hpn hpn vss 5f
cwire_ref_lim_p ref_lim_p vss 8f
cwire_ref_lim_n ref_lim_n vss 8f
cwire_hp_lim_p hp_lim_p vss 8f
cwire_hp_lim_n hp_lim_n vss 8f
cwire_ref_low_p ref_low_p vss 5f
cwire_ref_low_n ref_low_n vss 5f
cwire_hp_low_p hp_low_p vss 5f
cwire_hp_low_n hp_low_n vss 5f
cwire_mix_p mix_p vss 10f
cwire_mix_n mix_n vss 10f
cwire_outp outp vss 5f
cwire_outn outn vss 5f
cwire_gate_bias gate_bias vss 10f
cwire_vbias vbias vss 10f
.ends pdet
