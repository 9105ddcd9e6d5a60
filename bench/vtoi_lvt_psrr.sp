V-to-I for the LVT integrator: tail-current ripple for 10 mV of supply ripple at 2 MHz
.include spice/ovref.spice
.include spice/integrator_lvt.spice
.include spice/vtoi_lvt.spice

vsupply vclean 0 pwl(0 0 2u {vdd})
vripple vdd vclean sin(0 0 2meg 25u)
vripref refsupply vclean sin(0 0 2meg 25u)
vpd pdsource 0 pwl(0 0 2u {vdd} 5u {vdd} 5.02u 0)
rpd pdsource pd 1k
cpd pd 0 20f

xref pd icalout refsupply 0 ovref
vsense icalout ical 0

* vtune follows vcal until 20 us, then the bench holds it on 10 pF, clean of supply ripple
ecal calcopy 0 vcal 0 1
vhold hold 0 pwl(0 1 20u 1 20.01u 0)
shold calcopy vtune hold 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=1k roff=1e13)
ctune vtune 0 10p

vsvtoi vdd vddvtoi 0
xdut vtune vctl vbp vcal ical pd vddvtoi 0 vtoi_lvt

xrep cmn cmn cmn cmn cmn cmn vctl vbp vdd 0 integrator_lvt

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

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save time v(vdd) v(vctl) v(vbp) v(vcal) i(vsense) i(vsvtoi) @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id]

* no ripple: operating point, block current and the numerical floor
tran 5n 35u
let supply = v(vdd)[length(time) - 1]
set supply = $&supply
meas tran idd_block avg i(vsvtoi) from=31u to=35u
meas tran ical_mean avg i(vsense) from=31u to=35u
meas tran unit_mean avg @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran unit_max0 max @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran unit_min0 min @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
let power_uw = 1e6*idd_block*$supply
let block_over_ical = idd_block/ical_mean
let floor_ppm_per_mv = 1e6*(unit_max0 - unit_min0)/2/unit_mean/10
echo "power_uw = $&power_uw"
echo "block_current_over_ical = $&block_over_ical"
echo "floor_ppm_per_mv = $&floor_ppm_per_mv"

* ripple on the V-to-I, the unit and the gate loads; reference on a clean supply
alter @vripple[sin] = [ 0 10m 2meg 25u ]
tran 5n 35u
meas tran umax max @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran umin min @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran umean avg @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran cmax max v(vctl) from=31u to=35u
meas tran cmin min v(vctl) from=31u to=35u
let bpgate = v(vdd) - v(vbp)
meas tran bmax max bpgate from=31u to=35u
meas tran bmin min bpgate from=31u to=35u
meas tran pmax max v(vbp) from=31u to=35u
meas tran pmin min v(vbp) from=31u to=35u
let own_ppm_per_mv = 1e6*(umax - umin)/2/umean/10
let own_vctl_uv = 1e6*(cmax - cmin)/2
let own_vbp_gate_uv = 1e6*(bmax - bmin)/2
let own_vbp_mv = 1e3*(pmax - pmin)/2
echo "own_ppm_per_mv = $&own_ppm_per_mv"
echo "own_vctl_uv = $&own_vctl_uv"
echo "own_vbp_source_gate_uv = $&own_vbp_gate_uv"
echo "own_vbp_mv = $&own_vbp_mv"

* ripple on every supply, the reference's too
alter @vripref[sin] = [ 0 10m 2meg 25u ]
tran 5n 35u
meas tran umax_all max @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran umin_all min @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran umean_all avg @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] from=31u to=35u
meas tran cmax_all max v(vctl) from=31u to=35u
meas tran cmin_all min v(vctl) from=31u to=35u
meas tran imax max i(vsense) from=31u to=35u
meas tran imin min i(vsense) from=31u to=35u
meas tran imean avg i(vsense) from=31u to=35u
let all_ppm_per_mv = 1e6*(umax_all - umin_all)/2/umean_all/10
let all_vctl_uv = 1e6*(cmax_all - cmin_all)/2
let ical_ppm_per_mv = 1e6*(imax - imin)/2/imean/10
echo "all_ppm_per_mv = $&all_ppm_per_mv"
echo "all_vctl_uv = $&all_vctl_uv"
echo "ical_ppm_per_mv = $&ical_ppm_per_mv"
.endc
.end
