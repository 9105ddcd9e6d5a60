hadvane refclock_tran: reference squarer and reference-present detector, reference present, removed and restored
.include spice/refclock.spice
.param fref=2e6 amplitude=0.2 vcm=0.9
.param tstop=30u tstop_ref=10u tstart_ref=20u

* bias output standing in for one of the bias block's own
vsupply_bias vdd_bias 0 {vdd}
vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.52u 0)
xbias pd ib_vtoi ib_pdet ib_loop vdd_bias 0 bias
xload_vtoi ib_vtoi ib_vtoi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_loop ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sine reference through 1 kohm a side and the input network's coupling to its common mode
* the envelope stops the reference within one period and restarts it the same way
venvelope envelope 0 pwl(0 1 {tstop_ref} 1 {tstop_ref + 0.5 / fref} 0 {tstart_ref} 0 {tstart_ref + 0.5 / fref} 1)
bref_p raw_p 0 v={vcm} + {amplitude / 2} * v(envelope) * sin(6.283185307 * {fref} * time)
bref_n raw_n 0 v={vcm} - {amplitude / 2} * v(envelope) * sin(6.283185307 * {fref} * time)
vac_p source_p raw_p dc 0 ac 0.5
vac_n source_n raw_n dc 0 ac -0.5
rsource_p source_p ref_p 1k
rsource_n source_n ref_n 1k
xcref_p ref_p refc_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref_n ref_n refc_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrref_p refc_p cm vss sky130_fd_pr__res_high_po_0p35 l=700
xrref_n refc_n cm vss sky130_fd_pr__res_high_po_0p35 l=700
vcommon cm 0 {vcm}
vss vss 0 0

* current sense at the pins, for the input load
vsense_p refc_p pin_p 0
vsense_n refc_n pin_n 0

vsupply vdd 0 {vdd}
xdut pin_p pin_n clk ref_ok pd ib_pdet vdd 0 refclock
* next stage: the logic's clock pin and a comparator clock inverter
cload_clk clk 0 20f
cload_ok ref_ok 0 10f

.csparam fref={fref}
.csparam supply={vdd}
.csparam tstop={tstop}
.csparam tstop_ref={tstop_ref}
.csparam tstart_ref={tstart_ref}

.control
save v(clk) v(ref_ok) v(pin_p) v(pin_n) i(vsupply) v(xdut.idle) i(vsense_p)

* input load at the reference frequency
op
ac lin 1 $&fref $&fref
let load_ff = 1e15 * imag(i(vsense_p)) / (0.5 * 2 * 3.14159265 * $&fref)
echo "input_load_ff = $&load_ff"

tran 2n $&tstop
let half = supply / 2
meas tran rise_a when v(clk)=$&half rise=10
meas tran fall_a when v(clk)=$&half fall=10
meas tran rise_b when v(clk)=$&half rise=11
let duty = 100 * ((fall_a - rise_a) / (rise_b - rise_a))
if fall_a lt rise_a
  let duty = 100 * (1 - (rise_a - fall_a) / (rise_b - rise_a))
end
let lo = 0.1 * supply
let hi = 0.9 * supply
meas tran edge10 when v(clk)=$&lo rise=10
meas tran edge90 when v(clk)=$&hi rise=10
meas tran fedge90 when v(clk)=$&hi fall=10
meas tran fedge10 when v(clk)=$&lo fall=10
let clk_rise_ns = 1e9 * (edge90 - edge10)
let clk_fall_ns = 1e9 * (fedge10 - fedge90)
let clk_duty_pct = duty

meas tran first_ok when v(ref_ok)=$&half rise=1
meas tran lost_ok when v(ref_ok)=$&half fall=1
meas tran again_ok when v(ref_ok)=$&half rise=2
let ref_ok_start_us = 1e6 * (first_ok - 0.52e-6)
let ref_ok_deassert_us = 1e6 * (lost_ok - $&tstop_ref)
let ref_ok_assert_us = 1e6 * (again_ok - $&tstart_ref)

let absent_from = tstop_ref + 4e-6
let restored_from = again_ok + 0.5e-6

* no chatter: ref_ok stays at its level between its edges
let present_from = first_ok + 0.5e-6
meas tran ref_ok_min_present_v min v(ref_ok) from=$&present_from to=$&tstop_ref
meas tran ref_ok_max_absent_v max v(ref_ok) from=$&absent_from to=$&tstart_ref
meas tran ref_ok_min_restored_v min v(ref_ok) from=$&restored_from to=$&tstop
meas tran clk_max_absent max v(clk) from=$&absent_from to=$&tstart_ref
meas tran current avg i(vsupply) from=5u to=$&tstop_ref
meas tran clk_in_pd_v max v(clk) from=0.1u to=0.5u
meas tran ref_ok_in_pd_v max v(ref_ok) from=0.1u to=0.5u
meas tran current_pd avg i(vsupply) from=0.1u to=0.5u
let pd_supply_na = -1e9 * current_pd
let supply_ua = -1e6 * current

echo "clk_duty_pct = $&clk_duty_pct"
echo "clk_rise_ns = $&clk_rise_ns"
echo "clk_fall_ns = $&clk_fall_ns"
echo "ref_ok_start_us = $&ref_ok_start_us"
echo "ref_ok_deassert_us = $&ref_ok_deassert_us"
echo "ref_ok_assert_us = $&ref_ok_assert_us"
echo "supply_ua = $&supply_ua"
echo "pd_supply_na = $&pd_supply_na"
.endc
.end
