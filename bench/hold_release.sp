hadvane hold_release: vtune held at vcal, preset to the floor and to the ceiling, then released into a closed stand-in loop
.include spice/window.spice
.include spice/vhold.spice
.param preset_start=20u release=22u tstop=50u

* hold from the logic through an inverter's source resistance; preset for four reference cycles
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rhold hold_source hold 1k
vpreset preset_source 0 pwl(0 0 {preset_start} 0 {preset_start + 2n} {vdd})
rfloor preset_source to_floor 1k
rceiling preset_source to_ceiling 1k
vsupply vdd 0 {vdd}

* one copy released from the floor and one from the ceiling, each with its own bias, window
* (for vcal), amplifier and hold. The detector stand-in is closed around vtune, 0.45 V full scale and
* 15 V/V at vcal, behind the detector's output resistance, so the loop locks at vcal.
xbias_floor pd ib_vtoi_floor ib_window_floor ib_loop_floor vdd 0 bias
xload_floor ib_vtoi_floor ib_vtoi_floor 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
bdet_floor_p det_floor_p 0 v={vdd - 0.38} + 0.225 * tanh((v(vcal_floor) - v(vtune_floor)) / 0.03)
bdet_floor_n det_floor_n 0 v={vdd - 0.38} - 0.225 * tanh((v(vcal_floor) - v(vtune_floor)) / 0.03)
rdet_floor_p det_floor_p err_floor_p 1meg
rdet_floor_n det_floor_n err_floor_n 1meg
cdet_floor_p err_floor_p 0 40f
cdet_floor_n err_floor_n 0 40f
xamp_floor err_floor_p err_floor_n vtune_floor pd hold to_floor ib_loop_floor vdd 0 loopamp
xwindow_floor vtune_floor vcal_floor outside_floor above_floor pd ib_window_floor vdd 0 window
xhold_floor vtune_floor vcal_floor hold to_floor 0 pd vdd 0 vhold
cpin_floor vtune_floor 0 10p
xgate_floor 0 vtune_floor 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias_ceiling pd ib_vtoi_ceiling ib_window_ceiling ib_loop_ceiling vdd 0 bias
xload_ceiling ib_vtoi_ceiling ib_vtoi_ceiling 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
bdet_ceiling_p det_ceiling_p 0 v={vdd - 0.38} + 0.225 * tanh((v(vcal_ceiling) - v(vtune_ceiling)) / 0.03)
bdet_ceiling_n det_ceiling_n 0 v={vdd - 0.38} - 0.225 * tanh((v(vcal_ceiling) - v(vtune_ceiling)) / 0.03)
rdet_ceiling_p det_ceiling_p err_ceiling_p 1meg
rdet_ceiling_n det_ceiling_n err_ceiling_n 1meg
cdet_ceiling_p err_ceiling_p 0 40f
cdet_ceiling_n err_ceiling_n 0 40f
xamp_ceiling err_ceiling_p err_ceiling_n vtune_ceiling pd hold 0 ib_loop_ceiling vdd 0 loopamp
xwindow_ceiling vtune_ceiling vcal_ceiling outside_ceiling above_ceiling pd ib_window_ceiling vdd 0 window
xhold_ceiling vtune_ceiling vcal_ceiling hold 0 to_ceiling pd vdd 0 vhold
cpin_ceiling vtune_ceiling 0 10p
xgate_ceiling 0 vtune_ceiling 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam preset_start={preset_start}
.csparam release={release}
.csparam tstop={tstop}
.csparam supply={vdd}

.options method=gear

.control
save v(vtune_floor) v(vtune_ceiling) v(vcal_floor) v(vcal_ceiling) v(hold)
tran 5n $&tstop 0 20n
let floor_error = v(vtune_floor) - v(vcal_floor)
let ceiling_error = v(vtune_ceiling) - v(vcal_ceiling)
let before = preset_start - 100n
meas tran floor_held find floor_error at=$&before
meas tran ceiling_held find ceiling_error at=$&before
let before = release - 10n
meas tran floor_at_release find v(vtune_floor) at=$&before
meas tran ceiling_at_release find v(vtune_ceiling) at=$&before
let after = release + 200n
meas tran floor_200ns find v(vtune_floor) at=$&after
meas tran ceiling_200ns find v(vtune_ceiling) at=$&after
let after = release + 1u
meas tran floor_1us find v(vtune_floor) at=$&after
meas tran ceiling_1us find v(vtune_ceiling) at=$&after

* lock: last time vtune is more than 10 mV from vcal
let floor_far = abs(floor_error) - 0.01
let ceiling_far = abs(ceiling_error) - 0.01
meas tran floor_last when floor_far=0 fall=last
meas tran ceiling_last when ceiling_far=0 fall=last
let last = tstop - 20n
meas tran floor_end find floor_error at=$&last
meas tran ceiling_end find ceiling_error at=$&last

let floor_held_mv = 1e3 * floor_held
let ceiling_held_mv = 1e3 * ceiling_held
let floor_preset_mv = 1e3 * floor_at_release
let ceiling_preset_below_vdd_mv = 1e3 * (supply - ceiling_at_release)
let floor_200ns_mv = 1e3 * floor_200ns
let floor_1us_mv = 1e3 * floor_1us
let ceiling_200ns_below_vdd_mv = 1e3 * (supply - ceiling_200ns)
let ceiling_1us_below_vdd_mv = 1e3 * (supply - ceiling_1us)
let floor_lock_us = 1e6 * (floor_last - release)
let ceiling_lock_us = 1e6 * (ceiling_last - release)
let floor_end_mv = 1e3 * floor_end
let ceiling_end_mv = 1e3 * ceiling_end
echo "floor_held_mv = $&floor_held_mv"
echo "ceiling_held_mv = $&ceiling_held_mv"
echo "floor_preset_mv = $&floor_preset_mv"
echo "ceiling_preset_below_vdd_mv = $&ceiling_preset_below_vdd_mv"
echo "floor_200ns_mv = $&floor_200ns_mv"
echo "floor_1us_mv = $&floor_1us_mv"
echo "ceiling_200ns_below_vdd_mv = $&ceiling_200ns_below_vdd_mv"
echo "ceiling_1us_below_vdd_mv = $&ceiling_1us_below_vdd_mv"
echo "floor_lock_us = $&floor_lock_us"
echo "ceiling_lock_us = $&ceiling_lock_us"
echo "floor_end_mv = $&floor_end_mv"
echo "ceiling_end_mv = $&ceiling_end_mv"
.endc
.end
