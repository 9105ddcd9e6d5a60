V-to-I for the LVT integrator: tail current per unit pair against vtune, fed by the constant-overdrive reference
.include spice/ovref.spice
.include spice/integrator_lvt.spice
.include spice/vtoi_lvt.spice

vsupply vdd 0 pwl(0 0 2u {vdd})
vpd pdsource 0 pwl(0 0 2u {vdd} 5u {vdd} 5.02u 0)
rpd pdsource pd 1k
cpd pd 0 20f

* reference, with a sense source on its output
xref pd icalout vdd 0 ovref
vsense icalout ical 0

* vtune held at vcal after release, a 10 mV step at 30 us, then 0 to vdd from 40 to 240 us
btune tune 0 v = time < 30u ? v(vcal) : time < 35u ? v(vcal) + 0.01 : time < 40u ? 0 : time < 240u ? {vdd}*(time - 40u)/200u : {vdd}
rtune tune vtune 1k
ctune vtune 0 10p

xdut vtune vctl vbp vcal ical pd vdd 0 vtoi_lvt

* from 245 us, a bench current into vctl of up to 12 Ical beyond the ceiling, to show the clamp
binject vdd vctl i = time < 245u ? 0 : 12*i(vsense)*min(1, (time - 245u)/35u)

* integrator unit that the figures are read from, every pin on its own output common mode
xrep cmn cmn cmn cmn cmn cmn vctl vbp vdd 0 integrator_lvt

* tail unit on the reference's diode with its drain at the unit's tail node, the current that the
* calibration assumes
ecopy refdrain 0 xrep.src 0 1
xreftail refdrain ical 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* rest of the gate loads: 42 tail units, 16 buffer sinks and 84 load units, drains at working voltages
vtaildrain taildrain 0 0.15
vsinkdrain sinkdrain 0 0.5
vloaddrain loaddrain 0 0.9
xtailload0 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload1 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload2 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload3 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload4 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload5 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload6 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload7 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload8 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload9 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload10 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload11 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload12 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload13 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload14 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload15 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload16 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload17 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload18 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload19 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload20 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload21 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload22 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload23 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload24 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload25 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload26 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload27 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload28 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload29 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload30 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload31 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload32 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload33 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload34 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload35 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload36 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload37 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload38 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload39 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload40 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailload41 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload0 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload1 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload2 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload3 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload4 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload5 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload6 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload7 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload8 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload9 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload10 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload11 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload12 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload13 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload14 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsinkload15 sinkdrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xloadload0 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload1 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload2 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload3 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload4 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload5 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload6 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload7 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload8 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload9 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload10 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload11 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload12 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload13 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload14 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload15 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload16 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload17 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload18 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload19 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload20 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload21 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload22 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload23 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload24 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload25 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload26 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload27 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload28 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload29 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload30 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload31 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload32 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload33 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload34 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload35 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload36 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload37 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload38 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload39 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload40 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload41 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload42 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload43 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload44 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload45 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload46 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload47 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload48 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload49 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload50 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload51 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload52 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload53 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload54 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload55 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload56 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload57 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload58 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload59 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload60 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload61 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload62 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload63 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload64 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload65 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload66 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload67 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload68 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload69 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload70 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload71 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload72 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload73 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload74 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload75 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload76 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload77 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload78 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload79 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload80 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload81 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload82 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload83 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

.options method=gear

.control
save time v(vtune) v(vctl) v(vbp) v(vcal) v(vdd) i(vsense) i(ecopy) v(cmn)
save @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] @m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]
save @m.xdut.xclampsink0.msky130_fd_pr__nfet_01v8[id] @m.xdut.xctl0.msky130_fd_pr__nfet_01v8[id]
save @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[vds] @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrep.xtailt.msky130_fd_pr__nfet_01v8[vds] @m.xrep.xtailt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xtermp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xtermp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xrep.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xrep.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xrep.xsensepp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xrep.xsensepp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 0.02u 280u
linearize

let supply = v(vdd)[length(time) - 1]
set supply = $&supply
let ical = i(vsense)
let iu = @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id]
let iref = -i(ecopy)
let gm = @m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]
let clamp = 2*@m.xdut.xclampsink0.msky130_fd_pr__nfet_01v8[id]
let share = clamp/(clamp + 6*@m.xdut.xctl0.msky130_fd_pr__nfet_01v8[id] + 1e-15)

* worst saturation margin of the unit's devices at each instant
let margin = @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[vds] - @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[vdsat]
let m = @m.xrep.xtailt.msky130_fd_pr__nfet_01v8[vds] - @m.xrep.xtailt.msky130_fd_pr__nfet_01v8[vdsat]
let margin = margin*(margin le m) + m*(m lt margin)
let m = @m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = margin*(margin le m) + m*(m lt margin)
let m = @m.xrep.xtermp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep.xtermp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = margin*(margin le m) + m*(m lt margin)
let m = abs(@m.xrep.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrep.xloadp0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin = margin*(margin le m) + m*(m lt margin)
let m = @m.xrep.xsensepp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xrep.xsensepp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let margin = margin*(margin le m) + m*(m lt margin)

* held at vcal, just before the step
let step = 0.02u
let khold = floor(29.9u/step + 0.5)
let ical_ua = 1e6*ical[khold]
let vcal_v = v(vcal)[khold]
let vcal_over_vdd = vcal_v/$supply
let unit_ua = 1e6*iu[khold]
let unit_over_ical = iu[khold]/ical[khold]
let unit_over_reference = iu[khold]/iref[khold]
echo "ical_ua = $&ical_ua"
echo "vcal_v = $&vcal_v"
echo "vcal_over_vdd = $&vcal_over_vdd"
echo "unit_at_vcal_ua = $&unit_ua"
echo "unit_at_vcal_over_ical = $&unit_over_ical"
echo "unit_at_vcal_over_reference = $&unit_over_reference"

* tail current's response to the 10 mV step, 10 to 90%
let before = iu[khold]
let after = iu[floor(34.9u/step + 0.5)]
let low = before + 0.1*(after - before)
let high = before + 0.9*(after - before)
let kk = khold
let t10 = -1
let t90 = -1
while kk < floor(34.9u/step + 0.5)
  if t10 < 0
    if iu[kk] ge low
      let t10 = time[kk]
    end
  end
  if t90 < 0
    if iu[kk] ge high
      let t90 = time[kk]
    end
  end
  let kk = kk + 1
end
let overshoot_pct = 100*(vecmax(iu[khold,floor(34.9u/step + 0.5)]) - after)/(after - before)
echo "step_overshoot_pct = $&overshoot_pct"
let rise_ns = 1e9*(t90 - t10)
let vctl_bw_mhz = 0.35/(t90 - t10)/1e6
echo "vctl_rise_ns = $&rise_ns"
echo "vctl_bw_mhz = $&vctl_bw_mhz"

* sweep, read against vtune on the ramp; currents relative to the reference's tail unit
let kstart = floor(40u/step + 0.5)
let n = floor(200u/step + 0.5)
let ratio = iu/(iref + 1e-15)
let lngm = ln(abs(gm) + 1e-15)
let vstep = $supply*step/200u
let top = $supply - 0.3
let k = 1
let falls = 0
let gmin = 1e9
let gmax = 0
let wmin = 1e9
let wmax = 0
let vlow = -1
let vmid = -1
let vhigh = -1
let floor_ratio = -1
let top_ratio = -1
let top_margin = -1
while k < n
  let j = kstart + k
  let vt = k*vstep
  if gm[j] < gm[j-1]*(1 - 1e-3)
    let falls = falls + 1
  end
  if vt ge 0.1
    if floor_ratio < 0
      let floor_ratio = ratio[j]
    end
    if vt le top
      let top_ratio = ratio[j]
      let top_margin = margin[j]
      let g = (lngm[j+1] - lngm[j-1])/(2*vstep)
      if g > wmax
        let wmax = g
      end
      if g < wmin
        let wmin = g
      end
      if ratio[j] ge 0.6
        if ratio[j] le 1.3
          if g > gmax
            let gmax = g
          end
          if g < gmin
            let gmin = g
          end
        end
      end
    end
  end
  if vlow < 0
    if ratio[j] ge 1/1.27
      let vlow = vt
    end
  end
  if vmid < 0
    if ratio[j] ge 1
      let vmid = vt
    end
  end
  if vhigh < 0
    if ratio[j] ge 1.27
      let vhigh = vt
    end
  end
  let k = k + 1
end
if vhigh < 0
  echo "error: the current does not reach 1.27 Ical"
  quit 1
end
let monotonic = 1
if falls > 0
  let monotonic = 0
end
let slope_spread = gmax/gmin
echo "floor_over_ical = $&floor_ratio"
echo "ceiling_over_ical = $&top_ratio"
echo "vtune_low_v = $&vlow"
echo "vtune_cal_v = $&vmid"
echo "vtune_high_v = $&vhigh"
echo "log_gain_min_per_v = $&gmin"
echo "log_gain_max_per_v = $&gmax"
echo "log_gain_spread = $&slope_spread"
echo "sweep_log_gain_min_per_v = $&wmin"
echo "sweep_log_gain_max_per_v = $&wmax"
echo "monotonic = $&monotonic"
let ceiling_margin_mv = 1000*top_margin
echo "ceiling_margin_mv = $&ceiling_margin_mv"

* clamp: share of the vctl current at the top of the sweep, then with the bench current pushed in
let kend = kstart + n - 1
let clamp_top_na = 1e9*clamp[kend]
let clamp_top_share = share[kend]
echo "clamp_top_na = $&clamp_top_na"
echo "clamp_top_share = $&clamp_top_share"
let last = length(time) - 1
let k = kstart
let engage = -1
let engage_margin = -1
let least_margin = 1
let share_below = 0
while k le last
  if share[k] ge 0.02
    if engage < 0
      let engage = ratio[k]
      let engage_margin = margin[k]
    end
  end
  if ratio[k] le 1.3
    if share[k] > share_below
      let share_below = share[k]
    end
  end
  if margin[k] < least_margin
    let least_margin = margin[k]
  end
  let k = k + 1
end
let clamp_engage_over_ical = engage
let clamp_engage_margin_mv = 1000*engage_margin
let clamp_share_below_1p3 = share_below
let least_margin_mv = 1000*least_margin
let pushed_over_ical = ratio[last]
let pushed_share = share[last]
echo "clamp_engage_over_ical = $&clamp_engage_over_ical"
echo "clamp_engage_margin_mv = $&clamp_engage_margin_mv"
echo "clamp_share_below_1p3 = $&clamp_share_below_1p3"
echo "pushed_over_ical = $&pushed_over_ical"
echo "pushed_clamp_share = $&pushed_share"
echo "least_margin_mv = $&least_margin_mv"
.endc
.end
