.include bias.spice
.include inputs.spice
.include core.spice
.include pdet.spice
.include loopamp.spice
.include vtoi.spice

.subckt hadvane in_p in_n ref_p ref_n out_p out_n vtune pd vdd vss
xloop in_p in_n ref_p ref_n out_p out_n vtune vtune pd vdd vss hadvane_open
.ends hadvane

* the whole ip with the lock loop open at vtune: amp is the loop amplifier's output and the pin,
* ctl the V-to-I input; the loop-gain bench injects between them, hadvane ties them
.subckt hadvane_open in_p in_n ref_p ref_n out_p out_n amp ctl pd vdd vss
xbias pd ib_vtoi ib_pdet ib_loop vdd vss bias
xinputs in_p in_n ref_p ref_n inb_p inb_n refc_p refc_n vcm vctl vbp vdd vss inputs
xcore inb_p inb_n out_p out_n refc_p refc_n hp_p hp_n vcm vctl vbp vdd vss core
xpdet refc_p refc_n hp_p hp_n err_p err_n ib_pdet vdd vss pdet
xloopamp err_p err_n amp pd vss vss ib_loop vdd vss loopamp
xvtoi ctl vctl vbp ib_vtoi pd vdd vss vtoi

cwire_hp_p hp_p vss 10f
cwire_hp_n hp_n vss 10f
cwire_err_p err_p vss 10f
cwire_err_n err_n vss 10f
cwire_amp amp vss 15f
cwire_ctl ctl vss 5f
cwire_vctl vctl vss 100f
cwire_vbp vbp vss 100f
.ends hadvane_open
