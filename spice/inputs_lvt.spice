.subckt inputs_lvt in_p in_n ref_p ref_n inb_p inb_n refc_p refc_n vcm vctl vbp vdd vss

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

* common-mode level from one lvt unit of the input side
* The two stacked common-mode devices, half of one in W/L, carry the unit's 0.1 of excess load
* current at the density of the integrator's four, so vcm sits at the lvt integrator's output
* common mode.
xcmtail cmsrc vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcmpair0 vcm vcm cmsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcmpair1 vcm vcm cmsrc vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xcmload0 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmload1 vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcmsense0 vcm vcm cmmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmsense1 cmmid vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
cwire_cmmid cmmid vss 2f
.ends inputs_lvt
