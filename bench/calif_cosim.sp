hadvane calif_cosim: band calibration RTL in d_cosim with the reference squarer, comparator, window and hold
.include spice/refclock.spice
.include spice/calcomp.spice
.include spice/window.spice
.include spice/vhold.spice
.include spice/logicbuf.spice
.param fref=2e6 amplitude=0.2 vcm=0.9 target=13 unit=0.1194 tstop=32u
* the stand-in resonates at strength / (1 + unit x code) MHz, half a step above the reference at the target
.param strength={fref / 1e6 * sqrt((1 + unit * target) * (1 + unit * (target + 1)))}

vsupply vdd 0 {vdd}

* two bias blocks stand in for the outputs that these blocks will take from the bias block
vsupply_bias vdd_bias 0 {vdd}
xbias_a pd ib_refclock ib_calcomp ib_window vdd_bias 0 bias
xbias_b pd ib_loop ib_spare ib_vtoi vdd_bias 0 bias
xload_spare ib_spare ib_spare 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_vtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pd released at 1 us through 1 kohm
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
rpd pd_source pd 1k

* reference through 1 kohm a side and the input network's coupling
bref_p source_p 0 v={vcm} + {amplitude / 2} * sin(6.283185307 * {fref} * time)
bref_n source_n 0 v={vcm} - {amplitude / 2} * sin(6.283185307 * {fref} * time)
rsource_p source_p ref_p 1k
rsource_n source_n ref_n 1k
xcref_p ref_p refc_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref_n ref_n refc_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrref_p refc_p vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
xrref_n refc_n vcm 0 sky130_fd_pr__res_high_po_0p35 l=700
vcommon vcm 0 {vcm}

xsquarer_off pd awake refclock_pd vdd 0 squarer_off
xrefclock refc_p refc_n clk ref_ok refclock_pd ib_refclock vdd 0 refclock

* detector stand-in
* The replica frequency follows the code lines with a 300 ns lag. The output is positive while the
* replica sits below the reference, 150 mV at full scale with a 10 mV ripple at twice the
* reference, behind the detector's output resistance and pole capacitors.
bcode code_value 0 v={(16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / vdd}
bfreq freq_drive 0 v={strength} / (1 + {unit} * v(code_value))
rfreq freq_drive freq 30k
cfreq freq 0 10p
bdet det 0 v=0.15 * tanh(({fref / 1e6} - v(freq)) / 0.02) + 0.01 * sin(6.283185307 * {2 * fref} * time)
bdet_p det_p 0 v={vdd - 0.38} + 0.5 * v(det)
bdet_n det_n 0 v={vdd - 0.38} - 0.5 * v(det)
rdet_p det_p err_p 1meg
rdet_n det_n err_n 1meg
cdet_p err_p 0 40f
cdet_n err_n 0 40f

* comparator on the falling reference edge, half a period before the logic reads it, with its
* inputs crossed so that a replica above the reference keeps the trial bit
xclock_inv clk clk_comparator vdd 0 logicinv
xcalcomp err_n err_p clk_comparator az cmp ib_calcomp vdd 0 calcomp

* loop amplifier, window and hold on vtune
xloopamp err_p err_n vtune pd hold preset0 ib_loop vdd 0 loopamp
cpin vtune 0 10p
xload_gate 0 vtune 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow vtune vcal outside above pd ib_window vdd 0 window
xvhold vtune vcal hold preset0 preset1 pd vdd 0 vhold

vtest1 tune_test1 0 dc 0
vtest0 tune_test0 0 dc 0

* logic
ain [above tune_test1 tune_test0 outside cmp ref_ok pd clk]
+ [above_d tune_test1_d tune_test0_d outside_d cmp_d ref_ok_d pd_d clk_d] input_bridge
* one threshold, because a band between in_low and in_high gives the RTL an unknown state, and
* 0 to x then x to 1 are two rising clock edges
.model input_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2}

abandcal [above_d tune_test1_d tune_test0_d outside_d cmp_d ref_ok_d pd_d clk_d]
+ [awake_d done_d az_d preset1_d preset0_d hold_d code4_d code3_d code2_d code1_d code0_d] bandcal
.model bandcal d_cosim simulation="$ROOT/build/rtl/bandcal_cosim.so"

aout [awake_d done_d az_d preset1_d preset0_d hold_d code4_d code3_d code2_d code1_d code0_d]
+ [awake_logic done_logic az_logic preset1_logic preset0_logic hold_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

* every bridge output reaches the analog side through transistor buffers
xbuf_awake awake_logic awake vdd 0 logicbuf
xbuf_done done_logic done vdd 0 logicbuf
xbuf_az az_logic az vdd 0 logicbuf
xbuf_preset1 preset1_logic preset1 vdd 0 logicbuf
xbuf_preset0 preset0_logic preset0 vdd 0 logicbuf
xbuf_hold hold_logic hold vdd 0 logicbuf
xbuf_code4 code4_logic code4 vdd 0 logicbuf
xbuf_code3 code3_logic code3 vdd 0 logicbuf
xbuf_code2 code2_logic code2 vdd 0 logicbuf
xbuf_code1 code1_logic code1 vdd 0 logicbuf
xbuf_code0 code0_logic code0 vdd 0 logicbuf
* code lines: gates of one bank's first buffers and their wire
ccode4 code4 0 50f
ccode3 code3 0 50f
ccode2 code2 0 50f
ccode1 code1 0 50f
ccode0 code0 0 50f

.csparam tstop={tstop}
.csparam supply={vdd}

.control
save v(clk) v(ref_ok) v(cmp) v(az) v(hold) v(done) v(code_value) v(vtune) v(vcal) v(outside) v(freq)
tran 2n $&tstop 0 5n
let half = supply / 2
let last = tstop - 100n
meas tran code find v(code_value) at=$&last
meas tran ref_ok_time when v(ref_ok)=$&half rise=1
meas tran done_time when v(done)=$&half rise=1
meas tran release_time when v(hold)=$&half fall=1
meas tran first_decision when v(az)=$&half fall=1
meas tran vtune_first find v(vtune) at=first_decision
meas tran vcal_first find v(vcal) at=first_decision
let first_decision_error_mv = 1e3 * (vtune_first - vcal_first)
let before = release_time - 100n
meas tran vtune_at_release find v(vtune) at=$&before
meas tran vcal_at_release find v(vcal) at=$&before
let held_error_mv = 1e3 * (vtune_at_release - vcal_at_release)
meas tran outside_time when v(outside)=$&half rise=1 td=$&release_time
let outside_after_release_us = 1e6 * (outside_time - release_time)
echo "first_decision_error_mv = $&first_decision_error_mv"
echo "held_error_mv = $&held_error_mv"
echo "outside_after_release_us = $&outside_after_release_us"
.endc
.end
