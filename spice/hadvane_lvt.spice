.include inputs_lvt.spice
.include core_lvt.spice
.include ovref.spice
.include vtoi_lvt.spice
.include refclock.spice
.include calcomp.spice
.include window.spice
.include vhold.spice
.include logicbuf.spice

.subckt hadvane_lvt in_p in_n ref_p ref_n out_p out_n vtune pd tune_test0 tune_test1 vdd vss
xloop in_p in_n ref_p ref_n out_p out_n vtune vtune pd tune_test0 tune_test1 vdd vss hadvane_lvt_open
.ends hadvane_lvt

* the whole ip with the fine loop open at vtune: amp is the loop amplifier's output, with the hold,
* the window and the pin, and ctl the V-to-I input; the loop-gain bench injects between them
.subckt hadvane_lvt_open in_p in_n ref_p ref_n out_p out_n amp ctl pd tune_test0 tune_test1 vdd vss

* bias
* The first block's V-to-I output, unused by vtoi_lvt, feeds the reference squarer. A second block
* feeds the comparator and the window, and its spare output is loaded by a diode.
xbias pd ib_refclock ib_pdet ib_loop vdd vss bias
xbias_cal pd ib_calcomp ib_window ib_spare vdd vss bias
xspare_load ib_spare ib_spare vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xovref pd ical vdd vss ovref

* filter, replica and input network
xinputs in_p in_n ref_p ref_n inb_p inb_n refc_p refc_n vcm vctl vbp vdd vss inputs_lvt
xcore inb_p inb_n out_p out_n refc_p refc_n hp_p hp_n vcm vctl vbp code0 code1 code2 code3 code4
+ vdd vss core_lvt

* fine loop
xpdet refc_p refc_n hp_p hp_n err_p err_n ib_pdet vdd vss pdet
xloopamp err_p err_n amp pd hold preset0 ib_loop vdd vss loopamp
xvtoi ctl vctl vbp vcal ical pd vdd vss vtoi_lvt

* calibration blocks
* The window's ladder is centred at the V-to-I's 4/9 of vdd and shares its vcal, so the window,
* the hold and the V-to-I all refer to one node. The search leaves the lock up to one code step
* below Ical, 1/1.27 of it at the lowest codes, which the V-to-I runs put 0.17 to 0.20 V below
* vcal, so the half-width is 0.26 V at 1.8 V; at 0.18 V a lock at code 0 or 1 woke the logic.
* The squarer runs only while the logic needs its clock. Once locked its edges would reach the
* output and cost the transient half its time points.
xsquarer_off pd awake refclock_pd vdd vss squarer_off
xrefclock refc_p refc_n clk ref_ok refclock_pd ib_refclock vdd vss refclock
xclock_inv clk clk_comparator vdd vss logicinv
xcalcomp err_n err_p clk_comparator az cmp ib_calcomp vdd vss calcomp
xwindow amp vcal outside above pd ib_window vdd vss window halfwidth=0.26 centre=0.4444
xvhold amp vcal hold preset0 preset1 pd vdd vss vhold

* band calibration logic
ain [above tune_test1 tune_test0 outside cmp ref_ok pd clk]
+ [above_d tune_test1_d tune_test0_d outside_d cmp_d ref_ok_d pd_d clk_d] input_bridge
* one threshold, because a band between in_low and in_high gives the logic an unknown state
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}

abandcal [above_d tune_test1_d tune_test0_d outside_d cmp_d ref_ok_d pd_d clk_d]
+ [awake_d done_d az_d preset1_d preset0_d hold_d code4_d code3_d code2_d code1_d code0_d] bandcal
.model bandcal d_cosim simulation="$ROOT/build/rtl/bandcal_cosim.so"

aout [awake_d done_d az_d preset1_d preset0_d hold_d code4_d code3_d code2_d code1_d code0_d]
+ [awake_logic done_logic az_logic preset1_logic preset0_logic hold_logic code4_logic code3_logic code2_logic
+ code1_logic code0_logic] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* logic outputs through transistor buffers
xbuf_awake awake_logic awake vdd vss logicbuf
xbuf_done done_logic done vdd vss logicbuf
xbuf_az az_logic az vdd vss logicbuf
xbuf_preset1 preset1_logic preset1 vdd vss logicbuf
xbuf_preset0 preset0_logic preset0 vdd vss logicbuf
xbuf_hold hold_logic hold vdd vss logicbuf
xbuf_code4 code4_logic code4 vdd vss logicbuf
xbuf_code3 code3_logic code3 vdd vss logicbuf
xbuf_code2 code2_logic code2 vdd vss logicbuf
xbuf_code1 code1_logic code1 vdd vss logicbuf
xbuf_code0 code0_logic code0 vdd vss logicbuf

* wire loads
cwire_hp_p hp_p vss 10f
cwire_hp_n hp_n vss 10f
cwire_err_p err_p vss 15f
cwire_err_n err_n vss 15f
cwire_amp amp vss 20f
cwire_vcal vcal vss 20f
cwire_ical ical vss 10f
cwire_vctl vctl vss 100f
cwire_vbp vbp vss 100f
cwire_ib_refclock ib_refclock vss 10f
cwire_ib_calcomp ib_calcomp vss 10f
cwire_ib_window ib_window vss 10f
cwire_clk clk vss 10f
cwire_clk_comparator clk_comparator vss 5f
cwire_ref_ok ref_ok vss 5f
cwire_cmp cmp vss 5f
cwire_outside outside vss 5f
cwire_above above vss 5f
cwire_az az vss 10f
cwire_hold hold vss 10f
cwire_done done vss 5f
cwire_awake awake vss 5f
cwire_refclock_pd refclock_pd vss 5f
cwire_preset1 preset1 vss 5f
cwire_preset0 preset0 vss 5f
cwire_code4 code4 vss 30f
cwire_code3 code3 vss 30f
cwire_code2 code2 vss 30f
cwire_code1 code1 vss 30f
cwire_code0 code0 vss 30f
cwire_tune_test0 tune_test0 vss 5f
cwire_tune_test1 tune_test1 vss 5f
cwire_pd pd vss 20f
.ends hadvane_lvt_open
