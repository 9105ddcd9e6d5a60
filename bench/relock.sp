hadvane relock: reference held off from power-up, then restored
.param fref=2e6 tref_on=25u tstop=85u
.include spice/hadvane_lvt.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)
rpd pd_source pd 1k

* normal operation
vtest pd_test 0 dc 0
rtest0 pd_test tune_test0 1k
rtest1 pd_test tune_test1 1k

* the reference is absent until tref_on, then rises over 100 ns
venv env 0 pwl(0 0 {tref_on} 0 {tref_on + 100n} 1)
brefp refs_p 0 v = 0.9 + 0.1 * v(env) * sin(2 * pi * {fref} * time)
brefn refs_n 0 v = 0.9 - 0.1 * v(env) * sin(2 * pi * {fref} * time)
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

vsigp sigs_p 0 dc 0.9
vsign sigs_n 0 dc 0.9
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k

* record constants for the post script; the reference is off from the start, so the event is at 1 ns
vfref fref 0 dc {fref}
vrestore restore 0 dc {tref_on + 100n}
vevent event 0 dc 1n

xdut in_p in_n ref_p ref_n out_p out_n vtune pd tune_test0 tune_test1 vdd 0 hadvane_lvt

cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

.options method=gear klu
.save v(fref) v(restore) v(event) v(vtune) v(xdut.xloop.hp_p) v(xdut.xloop.hp_n) v(xdut.xloop.refc_p) v(xdut.xloop.refc_n)
.tran 5n {tstop} 0 5n

.control
run
let hp = v(xdut.xloop.hp_p) - v(xdut.xloop.hp_n)
let refc = v(xdut.xloop.refc_p) - v(xdut.xloop.refc_n)
set wr_singlescale
set wr_vecnames
wrdata relock.dat hp refc v(vtune) v(fref) v(restore) v(event)
.endc
.end
