hadvane acquire: lock from either end of the tuning range, then a 1% reference step
.param fref=2e6 tune_start=0 tpd_release=2.02u trelease=6u
.param release={tune_start > 0.5 ? trelease + 20n : tpd_release}
* the reference steps 46 us after pd falls and the run ends 20 us later; a later tpd_release
* holds pd until the power-down state has settled
.param tstep={tpd_release + 46u} tstop={tstep + 20u}
.include spice/hadvane.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 0 1u {vdd} {tpd_release - 20n} {vdd} {tpd_release} 0)

* phase-continuous 1% frequency step of the reference at tstep
brefp refs_p 0 v = 0.9 + 0.1 * sin(2 * pi * ({fref} * time + 0.01 * {fref} * max(time - {tstep}, 0)))
brefn refs_n 0 v = 0.9 - 0.1 * sin(2 * pi * ({fref} * time + 0.01 * {fref} * max(time - {tstep}, 0)))
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

vsigp sigs_p 0 dc 0.9
vsign sigs_n 0 dc 0.9
rsigp sigs_p in_p 1k
rsign sigs_n in_n 1k

xdut in_p in_n ref_p ref_n out_p out_n vtune pd vdd 0 hadvane

cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

* with tune_start = 1 the bench holds vtune at the top of its range until trelease
vtop vtop 0 dc {vdd - 0.3}

* record constants for the post script
vfref fref 0 dc {fref}
vrelease release 0 dc {release}
vtstep tstep 0 dc {tstep}
vtstop tstop 0 dc {tstop}
vpreset preset 0 pwl(0 {tune_start} {trelease} {tune_start} {trelease + 20n} 0)
spreset vtop vtune preset 0 presetswitch
.model presetswitch sw vt=0.5 vh=0.05 ron=100 roff=1e12

.options method=gear klu
.save v(fref) v(release) v(tstep) v(tstop) v(vtune) v(xdut.xloop.hp_p) v(xdut.xloop.hp_n) v(xdut.xloop.refc_p) v(xdut.xloop.refc_n)
.tran 5n {tstop} 0 5n

.control
run
let hp = v(xdut.xloop.hp_p) - v(xdut.xloop.hp_n)
let refc = v(xdut.xloop.refc_p) - v(xdut.xloop.refc_n)
set wr_singlescale
set wr_vecnames
wrdata acquire.dat hp refc v(vtune) v(fref) v(release) v(tstep) v(tstop)
.endc
.end
