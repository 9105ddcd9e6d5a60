Constant-overdrive reference: Ical and the unit's overdrive from power-up
.param vsrc=0.15 kov=0.247
.include spice/ovref.spice

vsupply vdd 0 pwl(0 0 2u {vdd})
vpd pdsource 0 pwl(0 0 2u {vdd} 5u {vdd} 5.02u 0)
rpd pdsource pd 1k
cpd pd 0 20f

xdut pd ical vdd 0 ovref

* V-to-I diode, and one tail unit copying it with its drain at the pair's source level
vsense ical diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
vtaildrain taildrain 0 {vsrc}
xtail taildrain diode 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* unit devices at half the delivered and half the tail current, source at the tail level
vcheck checksrc 0 {vsrc}
icheck 0 checkgate dc 2u
xcheck checkgate checkgate checksrc 0 sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
itailcheck 0 tailgate dc 2u
xtailcheck tailgate tailgate checksrc 0 sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

bdesign design 0 v='{kov}*{vdd}'

.options method=gear

.control
save time v(vdd) v(pd) i(vsupply) i(vsense) i(vtaildrain) v(design) v(xdut.da) v(xdut.daf) v(xdut.db) v(xdut.src) v(xdut.vg)
tran 5n 60u

let release = -1
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran release when v(pd)=$&half fall=1
if release < 4.5e-6
  echo "pd release not found"
  quit 1
end

* power-down figures just before release
meas tran ical_pd find i(vsense) at=4.9u
meas tran idd_pd find i(vsupply) at=4.9u
let ical_pd_na = 1e9 * ical_pd
let idd_pd_na = -1e9 * idd_pd
echo "ical_pd_na = $&ical_pd_na"
echo "idd_pd_na = $&idd_pd_na"

* settling: last instant outside 1% of the final current
let n = length(time) - 1
let ical = i(vsense)
let final = ical[n]
if final < 0.5e-6
  echo "reference did not start"
  quit 1
end
let outside = abs(ical - final) gt 0.01 * final
let settled = vecmax(outside * time)
let settle_us = (settled - release) * 1e6
echo "settle_us = $&settle_us"
let at2 = release + 2u
meas tran ical_2us find i(vsense) at=$&at2
let error_2us_pct = 100 * (ical_2us - final) / final
echo "ical_error_2us_pct = $&error_2us_pct"

let ical_ua = 1e6 * final
let tail = -i(vtaildrain)
let tail_ua = 1e6 * tail[n]
let power_uw = -1e6 * i(vsupply)[n] * v(vdd)[n]
let target_mv = 1000 * v(design)[n]
set target = $&target_mv
echo "ical_ua = $&ical_ua"
echo "tail_ua = $&tail_ua"
echo "power_uw = $&power_uw"
echo "target_mv = $&target_mv"
let da = v(xdut.da)[n]
let daf = v(xdut.daf)[n]
let db = v(xdut.db)[n]
let src = v(xdut.src)[n]
let vg = v(xdut.vg)[n]
let replica = 2e6 * @m.xdut.xreplica_a1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "replica_ua = $&replica"
echo "nodes da=$&da daf=$&daf db=$&db src=$&src vg=$&vg"

* overdrive of a unit at half of each current
let half_ical = final / 2
let half_tail = tail[n] / 2
set iu = $&half_ical
set it = $&half_tail
alter icheck dc = $iu
alter itailcheck dc = $it
op
let vov = 2 * @m.xcheck.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xcheck.msky130_fd_pr__nfet_01v8_lvt[gm]
let vov_tail = 2 * @m.xtailcheck.msky130_fd_pr__nfet_01v8_lvt[id] / @m.xtailcheck.msky130_fd_pr__nfet_01v8_lvt[gm]
let vov_mv = 1000 * vov
let vov_tail_mv = 1000 * vov_tail
let error_pct = 100 * (vov_mv - $target) / $target
let tail_error_pct = 100 * (vov_tail_mv - $target) / $target
echo "vov_mv = $&vov_mv"
echo "vov_error_pct = $&error_pct"
echo "vov_tail_mv = $&vov_tail_mv"
echo "vov_tail_error_pct = $&tail_error_pct"
.endc
.end
