.include integrator.spice

.subckt inputs in_p in_n ref_p ref_n inb_p inb_n refc_p refc_n vcm vctl vbp vdd vss

* if input coupling, 5 pF against 640 kohm for a 50 kHz corner
xcin_p in_p inb_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_n in_n inb_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrin_p inb_p vcm vss sky130_fd_pr__res_high_po_0p35 l=700
xrin_n inb_n vcm vss sky130_fd_pr__res_high_po_0p35 l=700

* reference coupling, same corner
xcref_p ref_p refc_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref_n ref_n refc_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrref_p refc_p vcm vss sky130_fd_pr__res_high_po_0p35 l=700
xrref_n refc_n vcm vss sky130_fd_pr__res_high_po_0p35 l=700

* common-mode level: an integrator with every pin on vcm sits at the output
* common mode of the filter's integrators with their inputs at that level, and
* it is ground-referred like them
xcmref vcm vcm vcm vcm vcm vcm vctl vbp vdd vss integrator
xcmdecap vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

cwire_in_p in_p vss 20f
cwire_in_n in_n vss 20f
cwire_ref_p ref_p vss 20f
cwire_ref_n ref_n vss 20f
cwire_inb_p inb_p vss 10f
cwire_inb_n inb_n vss 10f
cwire_refc_p refc_p vss 10f
cwire_refc_n refc_n vss 10f
cwire_vcm vcm vss 20f
.ends inputs
