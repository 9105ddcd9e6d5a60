hadvane window_dc: vtune window comparator thresholds and hysteresis on a slow ramp
.include spice/window.spice
.param span=0.15 ramp=300u settle=10u
.param tstop={settle + 2 * ramp}

* bias output standing in for one of the bias block's own
vsupply_bias vdd_bias 0 {vdd}
vpd_bias pd_bias 0 0
xbias pd_bias ib_vtoi ib_pdet ib_loop vdd_bias 0 bias
xload_vtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_loop ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vtune at vcal while the quiescent current is read, then up through both thresholds and back,
* 1 mV/us, through 1 kohm into the 10 pF pin load
vramp ramp_source 0 pwl(0 {vdd / 2} {settle / 2} {vdd / 2} {settle} {vdd / 2 - span}
+ {settle + ramp} {vdd / 2 + span} {settle + 2 * ramp} {vdd / 2 - span})
rsource ramp_source vtune 1k
cpin vtune 0 10p

vpd pd 0 0
vsupply vdd 0 {vdd}
xdut vtune vcal outside above pd ib_pdet vdd 0 window
cload outside 0 10f
cload_above above 0 10f

.csparam tstop={tstop}
.csparam settle={settle}
.csparam ramp={ramp}
.csparam supply={vdd}

.control
save v(vtune) v(vcal) v(outside) v(above) i(vsupply)
tran 20n $&tstop 0 50n
let half = supply / 2
let quiet_end = settle / 2
meas tran current avg i(vsupply) from=1u to=$&quiet_end
meas tran vcal_v find v(vcal) at=$&quiet_end
meas tran outside_quiet max v(outside) from=1u to=$&quiet_end
* vtune at vcal again halfway up the ramp, below the upper threshold
let rise_mid = settle + ramp / 2
meas tran above_low max v(above) from=1u to=$&rise_mid
* edges: out through the lower threshold while settling, in and out on the way up, in and out
* on the way down
meas tran t1 when v(outside)=$&half fall=1
meas tran t2 when v(outside)=$&half rise=2
meas tran t3 when v(outside)=$&half fall=2
meas tran t4 when v(outside)=$&half rise=3
meas tran v1 find v(vtune) at=t1
meas tran v2 find v(vtune) at=t2
meas tran v3 find v(vtune) at=t3
meas tran v4 find v(vtune) at=t4
* above follows the upper edges only
meas tran t5 when v(above)=$&half rise=1
meas tran t6 when v(above)=$&half fall=1
meas tran v5 find v(vtune) at=t5
meas tran v6 find v(vtune) at=t6
let upper_mv = 1e3 * (v2 - vcal_v)
let lower_mv = 1e3 * (vcal_v - v4)
let upper_hysteresis_mv = 1e3 * (v2 - v3)
let lower_hysteresis_mv = 1e3 * (v1 - v4)
let vcal_offset_mv = 1e3 * (vcal_v - supply / 2)
let supply_ua = -1e6 * current
let above_rise_offset_mv = 1e3 * (v5 - v2)
let above_fall_offset_mv = 1e3 * (v6 - v3)
echo "vcal_v = $&vcal_v"
echo "vcal_offset_mv = $&vcal_offset_mv"
echo "upper_mv = $&upper_mv"
echo "lower_mv = $&lower_mv"
echo "upper_hysteresis_mv = $&upper_hysteresis_mv"
echo "lower_hysteresis_mv = $&lower_hysteresis_mv"
echo "outside_at_vcal_v = $&outside_quiet"
echo "supply_ua = $&supply_ua"
echo "above_rise_offset_mv = $&above_rise_offset_mv"
echo "above_fall_offset_mv = $&above_fall_offset_mv"
echo "above_below_upper_v = $&above_low"
.endc
.end
