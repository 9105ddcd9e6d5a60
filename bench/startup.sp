bias start-up after supply ramp and power-down release

vsupply vdd 0 pwl(0 0 1u {vdd})
vpd pdsource 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)
rpd pdsource pd 1k
cpd pd 0 20f

xbias pd ib_vtoi ib_pdet ib_loop vdd 0 bias

* next-stage diodes
vsense_vtoi ib_vtoi load_vtoi 0
vsense_pdet ib_pdet load_pdet 0
vsense_loop ib_loop load_loop 0
xload_vtoi load_vtoi load_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pdet load_pdet load_pdet 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_loop load_loop load_loop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gear integration, because trapezoidal steps ring on the diode gate current by a few percent
.options method=gear

.control
save time v(vdd) v(pd) i(vsupply) i(vsense_vtoi) i(vsense_pdet) i(vsense_loop) v(ib_vtoi)
tran 5n 25u

* release instant at half supply
let release = -1
let half = 0.5 * v(vdd)[length(time) - 1]
meas tran release when v(pd)=$&half fall=1
if release < 1.5e-6
  echo "pd release not found"
  quit 1
end

* last instant outside 10% of the final current
let ivtoi = i(vsense_vtoi)
let final = ivtoi[length(time) - 1]
if final < 1e-6
  echo "bias did not start"
  quit 1
end
let outside = abs(ivtoi - final) gt 0.1 * final
let settled = vecmax(outside * time)
if settled < release
  echo "no settling edge found"
  quit 1
end
let start_us = (settled - release) * 1e6
echo "start_us = $&start_us"

* final currents and supply power
let n = length(time) - 1
let ib_vtoi_ua = 1e6 * ivtoi[n]
let ib_pdet_ua = 1e6 * i(vsense_pdet)[n]
let ib_loop_ua = 1e6 * i(vsense_loop)[n]
let bias_power_uw = -1e6 * i(vsupply)[n] * v(vdd)[n]
echo "ib_vtoi_ua = $&ib_vtoi_ua"
echo "ib_pdet_ua = $&ib_pdet_ua"
echo "ib_loop_ua = $&ib_loop_ua"
echo "bias_power_uw = $&bias_power_uw"

* leakage while powered down
let leak = -1
meas tran leak find i(vsense_vtoi) at=1.9u
if leak < -0.5
  echo "leakage sample not found"
  quit 1
end
let off_na = 1e9 * leak
echo "off_na = $&off_na"
.endc
.end
