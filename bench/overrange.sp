hadvane overrange: locked at 2 MHz, the reference above the tuning range, then back to 2 MHz
.param fref=2e6 fabove=12e6 tabove=50u treturn=75u tstop={treturn + 50u}
.include spice/hadvane_lvt.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)
rpd pd_source pd 1k

* normal operation
vtest pd_test 0 dc 0
rtest0 pd_test tune_test0 1k
rtest1 pd_test tune_test1 1k

* reference at fref, at fabove from tabove to treturn, with continuous phase
.func cycles(t) {fref * t + (fabove - fref) * min(max(t - tabove, 0), treturn - tabove)}
brefp refs_p 0 v = 0.9 + 0.1 * sin(2 * pi * cycles(time))
brefn refs_n 0 v = 0.9 - 0.1 * sin(2 * pi * cycles(time))
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

vsigp sigs_p 0 dc 0.9
vsign sigs_n 0 dc 0.9
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k

xdut in_p in_n ref_p ref_n out_p out_n vtune pd tune_test0 tune_test1 vdd 0 hadvane_lvt

cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

* record constants for the post script
vfref fref 0 dc {fref}
vtabove tabove 0 dc {tabove}
vtreturn treturn 0 dc {treturn}

.csparam supply={vdd}

.options method=gear klu
.save v(fref) v(tabove) v(treturn) v(vtune) v(xdut.xloop.vcal) v(xdut.xloop.done)
+ v(xdut.xloop.code4) v(xdut.xloop.code3) v(xdut.xloop.code2) v(xdut.xloop.code1) v(xdut.xloop.code0)
+ v(xdut.xloop.hp_p) v(xdut.xloop.hp_n) v(xdut.xloop.refc_p) v(xdut.xloop.refc_n)
.tran 5n {tstop} 0 5n

.control
run
let hp = v(xdut.xloop.hp_p) - v(xdut.xloop.hp_n)
let refc = v(xdut.xloop.refc_p) - v(xdut.xloop.refc_n)
let code = (16 * v(xdut.xloop.code4) + 8 * v(xdut.xloop.code3) + 4 * v(xdut.xloop.code2) + 2 * v(xdut.xloop.code1) + v(xdut.xloop.code0)) / supply
let done_level = v(xdut.xloop.done) / supply
* vtune over the window's upper edge, the instance's 0.26 V at 1.8 V scaled with vdd
let above_window = v(vtune) - v(xdut.xloop.vcal) - 0.26 * supply / 1.8
set wr_singlescale
set wr_vecnames
wrdata overrange.dat hp refc code v(vtune) above_window done_level v(fref) v(tabove) v(treturn)
.endc
.end
