hadvane function: locked gain of a 2.1 MHz tone from supply ramp and pd release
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
+ v(xdut.xloop.done) v(xdut.xloop.hold) v(xdut.xloop.ref_ok) v(xdut.xloop.outside) v(xdut.xloop.cmp) v(xdut.xloop.vcal)
+ v(xdut.xloop.code4) v(xdut.xloop.code3) v(xdut.xloop.code2) v(xdut.xloop.code1) v(xdut.xloop.code0)
+ v(xdut.xloop.err_p) v(xdut.xloop.err_n) v(xdut.xloop.clk) v(xdut.xloop.az) v(xdut.xloop.vctl) v(xdut.xloop.ical) v(xdut.xloop.xvhold.en)
+ v(xdut.xloop.hp_p) v(xdut.xloop.hp_n) v(xdut.xloop.refc_p) v(xdut.xloop.refc_n)
.tran 5n {tstop} 0 5n

.control
run
rusage time totiter
let half = supply / 2
let last = tstop - 100n
let code_level = (16 * v(xdut.xloop.code4) + 8 * v(xdut.xloop.code3) + 4 * v(xdut.xloop.code2) + 2 * v(xdut.xloop.code1) + v(xdut.xloop.code0)) / supply
meas tran code find code_level at=$&last
meas tran ref_ok_time when v(xdut.xloop.ref_ok)=$&half rise=1
meas tran done_time when v(xdut.xloop.done)=$&half rise=1
meas tran vtune_max max v(vtune) from=65u to=75u
meas tran vtune_min min v(vtune) from=65u to=75u
meas tran vcal_end find v(xdut.xloop.vcal) at=$&last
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
let hp = v(xdut.xloop.hp_p) - v(xdut.xloop.hp_n)
let refc = v(xdut.xloop.refc_p) - v(xdut.xloop.refc_n)
set wr_singlescale
set wr_vecnames
wrdata function.dat vin vout v(vdd) idd v(vtune) hp refc
wrdata function_lvt.dat v(xdut.xloop.hold) v(xdut.xloop.done) v(xdut.xloop.ref_ok) v(xdut.xloop.outside) v(xdut.xloop.cmp) v(xdut.xloop.vcal)
+ code_level v(xdut.xloop.err_p) v(xdut.xloop.err_n) v(xdut.xloop.clk) v(xdut.xloop.az) v(xdut.xloop.vctl) v(xdut.xloop.ical) v(xdut.xloop.xvhold.en)
.endc
.end
