hadvane im3: two tones at 1.95 and 2.05 MHz, 20 mV peak each, locked
.param fref=2e6 f1=1.95e6 f2=2.05e6 atone=0.02 tstop=85u
.include spice/hadvane_lvt.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)
rpd pd_source pd 1k

* normal operation
vtest pd_test 0 dc 0
rtest0 pd_test tune_test0 1k
rtest1 pd_test tune_test1 1k

vrefp refs_p 0 sin(0.9 0.1 {fref})
vrefn refs_n 0 sin(0.9 -0.1 {fref})
rrefp refs_p ref_p 1k
rrefn refs_n ref_n 1k

* two tones, each atone peak differential
vsigp sigs_p 0 sin(0.9 {atone/2} {f1})
vsig2p sigs_p sigt_p sin(0 {atone/2} {f2})
vsign sigs_n 0 sin(0.9 {-atone/2} {f1})
vsig2n sigs_n sigt_n sin(0 {-atone/2} {f2})
rsigp sigt_p in_p 1k
rsign sigt_n in_n 1k

xdut in_p in_n ref_p ref_n out_p out_n vtune pd tune_test0 tune_test1 vdd 0 hadvane_lvt

cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

.options method=gear klu reltol=1e-4
.save v(out_p) v(out_n) v(in_p) v(in_n) v(xdut.xloop.hp_p) v(xdut.xloop.hp_n) v(xdut.xloop.refc_p) v(xdut.xloop.refc_n)
.tran 5n {tstop} 0 5n

.control
run
let vout = v(out_p) - v(out_n)
let vin = v(in_p) - v(in_n)
let hp = v(xdut.xloop.hp_p) - v(xdut.xloop.hp_n)
let refc = v(xdut.xloop.refc_p) - v(xdut.xloop.refc_n)
set wr_singlescale
set wr_vecnames
wrdata im3.dat vin vout hp refc
.endc
.end
