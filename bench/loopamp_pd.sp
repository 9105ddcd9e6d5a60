hadvane loopamp_pd: the loop amplifier's state after pd has been held 20 us past the supply ramp
.include spice/loopamp.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 0 1u {vdd})
* the bias block gives no current in power-down
ib vdd ib dc 0
vinp inp 0 dc 0.9
vinn inn 0 dc 0.9
xla inp inn out pd 0 0 ib vdd 0 loopamp
cout out 0 10p

.options method=gear
.tran 10n 21u

.control
run
* supply current, stage1 and the Miller capacitor's plate (node zero) at the end of the hold
meas tran idd_avg avg i(vdd) from=18u to=21u
let pd_current_ua = -1e6 * idd_avg
meas tran stage1_v find v(xla.stage1) at=21u
meas tran zero_v find v(xla.zero) at=21u
meas tran zero_2u_v find v(xla.zero) at=2u
meas tran vtune_end find v(out) at=21u
let vtune_mv = 1e3 * vtune_end
let stage1_below_vdd_mv = 1e3 * (v(vdd)[length(v(vdd)) - 1] - stage1_v)
print pd_current_ua vtune_mv stage1_below_vdd_mv
.endc
.end
