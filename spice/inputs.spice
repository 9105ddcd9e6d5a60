.subckt inputs in_p in_n ref_p ref_n inb_p inb_n refc_p refc_n vcm vctl vbp vdd vss

* if input coupling, 5.0 pF against 697 kohm for a 45 kHz corner (bench passives, tt)
xcin_p in_p inb_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcin_n in_n inb_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrin_p inb_p vcm vss sky130_fd_pr__res_high_po_0p35 l=700
xrin_n inb_n vcm vss sky130_fd_pr__res_high_po_0p35 l=700

* reference coupling, same corner
xcref_p ref_p refc_p sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref_n ref_n refc_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrref_p refc_p vcm vss sky130_fd_pr__res_high_po_0p35 l=700
xrref_n refc_n vcm vss sky130_fd_pr__res_high_po_0p35 l=700

* common-mode level
* One unit of the integrator's input side with its inputs on its outputs: a tail unit, one pair
* unit a side, two load units and one common-mode device, which carries the unit's excess load
* current at the same density as the integrators' own. vcm then sits at the output common mode
* of an integrator whose inputs are at that level.
xcmtail cmsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmpair0 vcm vcm cmsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpair1 vcm vcm cmsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpair2 vcm vcm cmsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmpair3 vcm vcm cmsrc vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcmload0 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcmload1 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcmsense vcm vcm vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
cwire_cmsrc cmsrc vss 3f
.ends inputs
