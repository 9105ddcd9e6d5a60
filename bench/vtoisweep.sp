V-to-I transfer over the tuning range with the gate loads of the whole filter
.include spice/integrator.spice

vsupply vdd 0 {vdd}
ibias vdd ibias 5u
vpd pd 0 0
vtune tune 0 0 ac 1
rtune tune vtune 1k
ctune vtune 0 10p

xvtoi vtune vctl vbp ibias pd vdd 0 vtoi

* integrator unit that the figures are read from, every pin on its own output common mode
xrep cmn cmn cmn cmn cmn cmn vctl vbp vdd 0 integrator

* rest of the gate loads: 60 tail units and 85 load units, drains at working voltages
vtaildrain taildrain 0 0.25
vloaddrain loaddrain 0 0.9
xtailload0 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload1 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload2 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload3 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload4 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload5 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload6 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload7 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload8 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload9 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload10 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload11 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload12 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload13 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload14 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload15 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload16 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload17 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload18 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload19 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload20 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload21 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload22 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload23 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload24 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload25 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload26 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload27 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload28 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload29 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload30 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload31 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload32 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload33 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload34 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload35 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload36 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload37 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload38 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload39 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload40 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload41 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload42 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload43 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload44 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload45 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload46 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload47 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload48 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload49 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload50 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload51 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload52 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload53 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload54 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload55 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload56 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload57 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload58 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailload59 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadload0 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload1 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload2 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload3 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload4 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload5 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload6 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload7 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload8 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload9 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload10 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload11 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload12 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload13 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload14 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload15 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload16 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload17 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload18 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload19 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload20 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload21 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload22 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload23 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload24 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload25 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload26 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload27 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload28 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload29 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload30 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload31 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload32 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload33 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload34 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload35 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload36 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload37 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload38 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload39 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload40 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload41 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload42 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload43 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload44 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload45 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload46 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload47 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload48 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload49 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload50 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload51 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload52 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload53 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload54 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload55 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload56 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload57 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload58 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload59 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload60 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload61 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload62 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload63 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload64 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload65 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload66 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload67 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload68 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload69 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload70 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload71 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload72 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload73 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload74 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload75 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload76 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload77 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload78 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload79 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload80 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload81 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload82 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload83 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadload84 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

.save v(vtune) v(vctl) v(vbp) v(vdd) v(cmn)
.save @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] @m.xrep.xinn0a.msky130_fd_pr__nfet_05v0_nvt[gm]
.save @m.xvtoi.xclampsink0.msky130_fd_pr__nfet_01v8[id]

.control
op
let top = v(vdd) - 0.3
dc vtune 0 $&top 0.01

* f0 follows the unit pair's gm, since the capacitors are fixed
let iu = @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id]
let f0 = 2*@m.xrep.xinn0a.msky130_fd_pr__nfet_05v0_nvt[gm]
let clamp = 4*@m.xvtoi.xclampsink0.msky130_fd_pr__nfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata vtoisweep.dat iu f0 clamp
let n = length(f0)
let iu_floor_ua = 1e6*iu[0]
let iu_ceiling_ua = 1e6*iu[n-1]
let gm_ratio = f0[n-1]/f0[0]
let clamp_top_ua = 1e6*clamp[n-1]

* log gain by central differences, over the whole range and over the tail currents of the lowest
* and highest lock points of all corners (fast at 1.8 MHz, slow at 2.2 MHz)
let lnf = ln(f0)
let k = 1
let inrange = 0
let gmax = 0
let gmin = 1e9
let wmax = 0
let wmin = 1e9
let falls = 0
let vlock = -1
while k < n - 1
  let g = (lnf[k+1] - lnf[k-1])/0.02
  if g > wmax
    let wmax = g
  end
  if g < wmin
    let wmin = g
  end
  if iu[k] >= 1.06e-6
    if iu[k] <= 11.2e-6
      let inrange = inrange + 1
      if g > gmax
        let gmax = g
      end
      if g < gmin
        let gmin = g
      end
    end
  end
  if f0[k] < f0[k-1]*(1 - 1e-6)
    let falls = falls + 1
  end
  if vlock < 0
    if iu[k] >= 3.63e-6
      let vlock = 0.01*k
    end
  end
  let k = k + 1
end
if inrange < 2
  echo "error: the tail current does not cross the lock range"
  quit 1
end
if vlock < 0
  echo "error: the tail current does not reach the typical lock point"
  quit 1
end
let gain_spread = gmax/gmin
let range_spread = wmax/wmin
let log_gain_min_per_v = gmin
let log_gain_max_per_v = gmax
let range_log_gain_min_per_v = wmin
let range_log_gain_max_per_v = wmax
let monotonic = 1
if falls > 0
  let monotonic = 0
end

echo "iu_floor_ua = $&iu_floor_ua"
echo "iu_ceiling_ua = $&iu_ceiling_ua"
echo "gm_ratio = $&gm_ratio"
echo "clamp_top_ua = $&clamp_top_ua"
echo "gain_spread = $&gain_spread"
echo "log_gain_min_per_v = $&log_gain_min_per_v"
echo "log_gain_max_per_v = $&log_gain_max_per_v"
echo "range_spread = $&range_spread"
echo "range_log_gain_min_per_v = $&range_log_gain_min_per_v"
echo "range_log_gain_max_per_v = $&range_log_gain_max_per_v"
echo "monotonic = $&monotonic"
echo "vtune_typical_lock_v = $&vlock"

* vtune to vctl bandwidth at the typical lock current
alter vtune dc = $&vlock
op
ac dec 50 1k 1g
let h = abs(v(vctl)/v(vtune))
let h0 = h[0]
let m = length(h)
let j = 0
let bw = -1
while j < m
  if bw < 0
    if h[j] < h0/sqrt(2)
      let bw = frequency[j]
    end
  end
  let j = j + 1
end
if bw < 0
  echo "error: vctl bandwidth not found"
  quit 1
end
let vctl_bw_mhz = 1e-6*real(bw)

echo "vctl_bw_mhz = $&vctl_bw_mhz"
.endc
.end
