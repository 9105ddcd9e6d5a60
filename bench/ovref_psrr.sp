Constant-overdrive reference: Ical ripple for 10 mV of supply ripple
.param ripple=10m
.include spice/ovref.spice

vsupply vclean 0 pwl(0 0 2u {vdd})
vripple vdd vclean sin(0 0 2meg 20u) ac 1
vpd pdsource 0 pwl(0 0 2u {vdd} 5u {vdd} 5.02u 0)
rpd pdsource pd 1k
cpd pd 0 20f

xdut pd ical vdd 0 ovref

vsense ical diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

.options method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
save time i(vsense) v(vdd)

* 2 MHz: ripple from 20 us, read over the last 2 us of 10
alter @vripple[sin] = [ 0 10m 2meg 20u ]
tran 2n 30u
meas tran ical_mean avg i(vsense) from=28u to=30u
meas tran ical_max max i(vsense) from=28u to=30u
meas tran ical_min min i(vsense) from=28u to=30u
let rel = (ical_max - ical_min) / 2 / ical_mean
let ppm_2mhz = 1e6 * rel / 10
let supply = v(vdd)[length(time) - 1]
set supply = $&supply
let db_2mhz = 20 * log10(rel * $supply / 10m)
let ical_ua = 1e6 * ical_mean
echo "ical_ua = $&ical_ua"
echo "ripple_2mhz_ppm_per_mv = $&ppm_2mhz"
echo "ripple_2mhz_over_supply_db = $&db_2mhz"

* 10 kHz: two periods after settling
alter @vripple[sin] = [ 0 10m 10k 20u ]
tran 50n 220u
meas tran ical_mean10 avg i(vsense) from=120u to=220u
meas tran ical_max10 max i(vsense) from=120u to=220u
meas tran ical_min10 min i(vsense) from=120u to=220u
let rel10 = (ical_max10 - ical_min10) / 2 / ical_mean10
let ppm_10k = 1e6 * rel10 / 10
let db_10k = 20 * log10(rel10 * $supply / 10m)
echo "ripple_10khz_ppm_per_mv = $&ppm_10k"
echo "ripple_10khz_over_supply_db = $&db_10k"

* no ripple, same window, for the numerical floor at 2 MHz
alter @vripple[sin] = [ 0 0 2meg 20u ]
tran 2n 30u
meas tran floor_max max i(vsense) from=28u to=30u
meas tran floor_min min i(vsense) from=28u to=30u
meas tran floor_mean avg i(vsense) from=28u to=30u
let floor_ppm = 1e6 * (floor_max - floor_min) / 2 / floor_mean / 10
echo "floor_2mhz_ppm_per_mv = $&floor_ppm"
.endc
.end
