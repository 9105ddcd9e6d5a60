* gain stage, a pdet_stage with its gate bias taken from the driving stage
.subckt refclock_stage inp inn outp outn vbias vdd vss
xpair_p outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpair_n outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 220 kohm at 1 uA a side
xload_p vdd outp vss sky130_fd_pr__res_high_po_0p35 l=220
xload_n vdd outn vss sky130_fd_pr__res_high_po_0p35 l=220
xtail_1 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail_2 tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_outp outp vss 3f
cwire_outn outn vss 3f
cwire_tail tail vss 2f
.ends refclock_stage

.subckt refclock refp refn clk ref_ok pd vbias vdd vss

* mirror diode, five 1 uA units for the 5 uA reference
xdiode_1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_2 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_3 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_4 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_5 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
xipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xind pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbiasoff vbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* limiter
* the reference pins see only the first pair's gates, dc-coupled at the input network's vcm
xstage_1 refp refn stage1_p stage1_n vbias vdd vss refclock_stage
xstage_2 stage1_p stage1_n stage2_p stage2_n vbias vdd vss refclock_stage

* followers down about one gate-source voltage, 1 uA each, so the next stage has headroom
xfollow_p vdd stage2_p low_p vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_n vdd stage2_n low_n vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_sink_p low_p vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow_sink_n low_n vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* symmetrical ota to a single end, 1 uA a side, so conv_out swings rail to rail
xconv_p conv_up low_p conv_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_n conv_down low_n conv_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_tail_1 conv_tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconv_tail_2 conv_tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconv_up_diode conv_up conv_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_up_out conv_out conv_up vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_down_diode conv_down conv_down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_down_copy conv_turn conv_down vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xconv_turn conv_turn conv_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xconv_down_out conv_out conv_turn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds conv_out low in power-down so that the inverters draw no current
xconv_off conv_out pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clock drivers
xisq1p square1 conv_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xisq1n square1 conv_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* nor with pd, so clk is low in power-down
xisq2p1 square2_mid pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisq2p2 square2 square1 square2_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisq2n1 square2 square1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisq2n2 square2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiclkp clkb square2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xiclkn clkb square2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiclkbp clk clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiclkbn clk clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* edge pulse
* clk and a copy delayed and inverted by three long inverters overlap for some tens of ns after
* each rising edge, and only then discharge the activity capacitor, so a clock stuck at either
* level reads as absent. A shorter pulse left part of the charge at ff, 85 C, 1.62 V, and the
* level crept up over cycles until ref_ok fell with the reference present.
xidel1p delay1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidel1n delay1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidel2p delay2 delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidel2n delay2 delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidel3p delay3 delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidel3n delay3 delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
cdelay1 delay1 vss 20f
cdelay2 delay2 vss 20f

* activity detector
* 0.5 uA charges 1 pF, 0.5 V/us: under 0.3 V between edges at 1.8 MHz, past the schmitt
* threshold about 2 us after the last edge
xchg_diode_1 chg_gate chg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg_diode_2 chg_gate chg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg_sink chg_gate vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchg_out idle chg_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold idle vss sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7
xdump_1 idle clk dump_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdump_2 dump_mid delay3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reads absent in power-down
xidle_preset idle pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* schmitt trigger on idle
xst_p1 st_pmid idle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_p2 present idle st_pmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst_pf st_pmid present vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst_n1 st_nmid idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst_n2 present idle st_nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst_nf st_nmid present vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiokp presentb present vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiokn presentb present vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiok2p ref_ok presentb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiok2n ref_ok presentb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

cwire_refp refp vss 3f
cwire_refn refn vss 3f
cwire_vbias vbias vss 5f
cwire_conv_out conv_out vss 3f
cwire_conv_up conv_up vss 2f
cwire_conv_down conv_down vss 2f
cwire_conv_turn conv_turn vss 2f
cwire_low_p low_p vss 2f
cwire_low_n low_n vss 2f
cwire_square1 square1 vss 2f
cwire_square2 square2 vss 2f
cwire_clkb clkb vss 3f
cwire_clk clk vss 10f
cwire_idle idle vss 3f
cwire_present present vss 2f
cwire_ref_ok ref_ok vss 5f
.ends refclock
