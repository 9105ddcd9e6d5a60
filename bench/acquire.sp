hadvane acquire: lock from either end of the tuning range, then a 1% reference step
.param fref=2e6 tune_start=0 tpd_release=2.02u
* the calibration ends and holds vtune at the floor (tune_start 0) or the ceiling (1) for its preset
* time about 32 us after pd falls, so the reference steps 76 us after pd falls and the run ends
* 20 us later; a later tpd_release holds pd until the power-down state has settled
.param tstep={tpd_release + 76u} tstop={tstep + 20u}
.include spice/hadvane_lvt.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_source 0 pwl(0 0 1u {vdd} {tpd_release - 20n} {vdd} {tpd_release} 0)
rpd pd_source pd 1k

* test input: fine loop released from the floor (1) or the ceiling (2) after the search
vtest0 test0 0 dc {tune_start < 0.5 ? vdd : 0}
vtest1 test1 0 dc {tune_start > 0.5 ? vdd : 0}
rtest0 test0 tune_test0 1k
rtest1 test1 tune_test1 1k

* phase-continuous 1% frequency step of the reference at tstep
brefp refs_p 0 v = 0.9 + 0.1 * sin(2 * pi * ({fref} * time + 0.01 * {fref} * max(time - {tstep}, 0)))
brefn refs_n 0 v = 0.9 - 0.1 * sin(2 * pi * ({fref} * time + 0.01 * {fref} * max(time - {tstep}, 0)))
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
vtstep tstep 0 dc {tstep}
vtstop tstop 0 dc {tstop}

.csparam supply={vdd}

.options method=gear klu
.save v(fref) v(tstep) v(tstop) v(vtune) v(xdut.xloop.done) v(xdut.xloop.hp_p) v(xdut.xloop.hp_n) v(xdut.xloop.refc_p) v(xdut.xloop.refc_n)
.tran 5n {tstop} 0 5n

.control
run
* the fine loop is released when done rises
let half = supply / 2
meas tran done_time when v(xdut.xloop.done)=$&half rise=1
let released = 0 * time + done_time
let release_us = 1e6 * done_time
echo "release_us = $&release_us"
let hp = v(xdut.xloop.hp_p) - v(xdut.xloop.hp_n)
let refc = v(xdut.xloop.refc_p) - v(xdut.xloop.refc_n)
set wr_singlescale
set wr_vecnames
wrdata acquire.dat hp refc v(vtune) v(fref) released v(tstep) v(tstop)
.endc
.end
