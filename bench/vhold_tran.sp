hadvane vhold_tran: vtune held at vcal with the loop amplifier preset, its input at either full scale, then released
.include spice/window.spice
.include spice/vhold.spice
.param release=62u tstop=70u

* bias block feeding the amplifier and the window
vsupply_bias vdd_bias 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
xbias pd ib_vtoi ib_pdet ib_loop vdd_bias 0 bias
xload_vtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector stand-in: full scale up from 2 us, down from 40 us, balanced from 60 us, through the
* detector's output resistance
vdiff diff 0 pwl(0 0 2u 0 2.1u 0.45 40u 0.45 40.1u -0.45 60u -0.45 60.1u 0)
bdrive_p drive_p 0 v={vdd - 0.38} + 0.5 * v(diff)
bdrive_n drive_n 0 v={vdd - 0.38} - 0.5 * v(diff)
rdet_p drive_p err_p 1meg
rdet_n drive_n err_n 1meg
cdet_p err_p 0 40f
cdet_n err_n 0 40f
vsupply_amp vdd_amp 0 {vdd}
xamp err_p err_n vtune pd hold 0 ib_loop vdd_amp 0 loopamp

* vtune load: the observation pin and the v-to-i gate
cpin vtune 0 10p
xload_gate 0 vtune 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcal from the window block
vsupply_window vdd_window 0 {vdd}
xwindow vtune vcal outside pd ib_pdet vdd_window 0 window

* hold from the logic through an inverter's source resistance
vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release + 2n} 0)
rhold hold_source hold 1k
vsupply vdd 0 {vdd}

* a second hold on an undriven 10 pF node: its step at release is the hold's own kick
vsupply_quiet vdd_quiet 0 {vdd}
cquiet quiet 0 10p
xquiet quiet vcal hold 0 0 pd vdd_quiet 0 vhold
vreturn vss_hold 0 0
xdut vtune vcal hold 0 0 pd vdd vss_hold vhold

.csparam release={release}
.csparam tstop={tstop}

.control
save v(quiet) v(vtune) v(vcal) v(hold) v(outside) i(vsupply) i(vreturn) i(vsupply_amp)
tran 5n $&tstop 0 20n
let error = v(vtune) - v(vcal)
meas tran up_max max error from=15u to=40u
meas tran up_min min error from=15u to=40u
meas tran down_max max error from=45u to=60u
meas tran down_min min error from=45u to=60u
meas tran sink_current avg i(vreturn) from=38u to=40u
meas tran hold_supply avg i(vsupply) from=38u to=40u
meas tran at_release find error at=$&release
let after = release + 100n
meas tran step_100ns find error at=$&after
let after = release + 1u
meas tran step_1us find error at=$&after
let after = release + 5u
meas tran vtune_at_release find v(vtune) at=$&release
meas tran released_max max v(vtune) from=$&release to=$&after
meas tran released_min min v(vtune) from=$&release to=$&after
meas tran step_5us find error at=$&after
meas tran quiet_before find v(quiet) at=$&release
let after = release + 2u
meas tran quiet_after find v(quiet) at=$&after
let kick_mv = 1e3 * (quiet_after - quiet_before)
meas tran idle_supply avg i(vsupply) from=65u to=$&tstop
* power-down with hold high, as from the logic's reset
meas tran pd_supply avg i(vsupply) from=0.2u to=0.45u
let held_error_source_mv = 1e3 * max(abs(up_max), abs(up_min))
let held_error_sink_mv = 1e3 * max(abs(down_max), abs(down_min))
let ripple_source_mv = 1e3 * (up_max - up_min)
let release_error_mv = 1e3 * at_release
let release_100ns_mv = 1e3 * step_100ns
let release_1us_mv = 1e3 * step_1us
let release_5us_mv = 1e3 * step_5us
* vtune itself, since the hold's release also kicks vcal for about 1 us
let release_step_mv = 1e3 * max(abs(released_max - vtune_at_release), abs(released_min - vtune_at_release))
* what the hold returns beyond its own supply current comes from the amplifier
let amp_source_ua = 1e6 * (sink_current + hold_supply)
let hold_supply_ua = -1e6 * hold_supply
let released_supply_na = -1e9 * idle_supply
let pd_supply_na = -1e9 * pd_supply
echo "held_error_source_mv = $&held_error_source_mv"
echo "held_error_sink_mv = $&held_error_sink_mv"
echo "ripple_source_mv = $&ripple_source_mv"
echo "amp_source_ua = $&amp_source_ua"
echo "hold_supply_ua = $&hold_supply_ua"
echo "release_error_mv = $&release_error_mv"
echo "release_100ns_mv = $&release_100ns_mv"
echo "release_1us_mv = $&release_1us_mv"
echo "release_5us_mv = $&release_5us_mv"
echo "release_step_mv = $&release_step_mv"
echo "kick_mv = $&kick_mv"
echo "released_supply_na = $&released_supply_na"
echo "pd_supply_na = $&pd_supply_na"
.endc
.end
