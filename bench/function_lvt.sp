hadvane function_lvt: held-overdrive design, band calibration in d_cosim, then the locked gain of a 2.1 MHz tone
.param fref=2e6 fsig=2.1e6 asig=0.02 tstop=75u
.include spice/hadvane_lvt.spice

* supply ramp, then power-down release at 2 us through 1 kohm
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)
rpd pd_source pd 1k

* normal operation
vtest pd_test 0 dc 0
rtest0 pd_test tune_test0 1k
rtest1 pd_test tune_test1 1k

* reference, 200 mV peak differential through 1 kOhm per side
vrefp refs_p 0 sin(0.9 0.1 {fref})
vrefn refs_n 0 sin(0.9 -0.1 {fref})
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

* IF tone, asig peak differential through 1 kOhm per side
vsigp sigs_p 0 sin(0.9 {asig/2} {fsig})
vsign sigs_n 0 sin(0.9 {-asig/2} {fsig})
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k

xdut in_p in_n ref_p ref_n out_p out_n vtune pd tune_test0 tune_test1 vdd 0 hadvane_lvt

* next IF stage and vtune observation load
cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

.csparam tstop={tstop}
.csparam supply={vdd}

.options method=gear klu
.save v(in_p) v(in_n) v(out_p) v(out_n) v(vtune) v(vdd) i(vdd)
+ v(xdut.done) v(xdut.hold) v(xdut.ref_ok) v(xdut.outside) v(xdut.cmp) v(xdut.vcal)
+ v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)
+ v(xdut.err_p) v(xdut.err_n) v(xdut.clk) v(xdut.az) v(xdut.vctl) v(xdut.ical) v(xdut.xvhold.en)
+ v(xdut.hp_p) v(xdut.hp_n) v(xdut.refc_p) v(xdut.refc_n)
.tran 5n {tstop} 0 5n

.control
run
rusage time totiter
let half = supply / 2
let last = tstop - 100n
let code_level = (16 * v(xdut.code4) + 8 * v(xdut.code3) + 4 * v(xdut.code2) + 2 * v(xdut.code1) + v(xdut.code0)) / supply
meas tran code find code_level at=$&last
meas tran ref_ok_time when v(xdut.ref_ok)=$&half rise=1
meas tran done_time when v(xdut.done)=$&half rise=1
meas tran vtune_max max v(vtune) from=65u to=75u
meas tran vtune_min min v(vtune) from=65u to=75u
meas tran vcal_end find v(xdut.vcal) at=$&last
meas tran vtune_end find v(vtune) at=$&last
let done_us = 1e6 * done_time
let vtune_swing_mv = 1e3 * (vtune_max - vtune_min)
let vtune_from_vcal_mv = 1e3 * (vtune_end - vcal_end)
echo "code = $&code"
echo "done_us = $&done_us"
echo "vtune_swing_mv = $&vtune_swing_mv"
echo "vtune_from_vcal_mv = $&vtune_from_vcal_mv"
let idd = -i(vdd)
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
let hp = v(xdut.hp_p) - v(xdut.hp_n)
let refc = v(xdut.refc_p) - v(xdut.refc_n)
set wr_singlescale
set wr_vecnames
wrdata function.dat vin vout v(vdd) idd v(vtune) hp refc
wrdata function_lvt.dat v(xdut.hold) v(xdut.done) v(xdut.ref_ok) v(xdut.outside) v(xdut.cmp) v(xdut.vcal)
+ code_level v(xdut.err_p) v(xdut.err_n) v(xdut.clk) v(xdut.az) v(xdut.vctl) v(xdut.ical) v(xdut.xvhold.en)
.endc
.end
