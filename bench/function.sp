hadvane function: locked gain of a 2.1 MHz tone from supply ramp and pd release
.param fref=2e6 fsig=2.1e6 asig=0.02 tstop=75u
.include spice/hadvane.spice

* supply ramp, then power-down release at 2 us
vdd vdd 0 pwl(0 0 1u {vdd})
vpd pd 0 pwl(0 0 1u {vdd} 2u {vdd} 2.02u 0)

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

xdut in_p in_n ref_p ref_n out_p out_n vtune pd vdd 0 hadvane

* next IF stage and vtune observation load
cloadp out_p 0 2p
cloadn out_n 0 2p
cvtune vtune 0 10p

.options method=gear klu
.save v(in_p) v(in_n) v(out_p) v(out_n) v(vtune) v(vdd) i(vdd)
+ v(xdut.xloop.hp_p) v(xdut.xloop.hp_n) v(xdut.xloop.refc_p) v(xdut.xloop.refc_n)
.tran 5n {tstop} 0 5n

.control
run
let idd = -i(vdd)
let vin = v(in_p) - v(in_n)
let vout = v(out_p) - v(out_n)
let hp = v(xdut.xloop.hp_p) - v(xdut.xloop.hp_n)
let refc = v(xdut.xloop.refc_p) - v(xdut.xloop.refc_n)
set wr_singlescale
set wr_vecnames
wrdata function.dat vin vout v(vdd) idd v(vtune) hp refc
.endc
.end
