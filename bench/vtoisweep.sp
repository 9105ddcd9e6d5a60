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

* one 5 pF mim for the capacitance corner
vcap capref 0 dc 0 ac 1
xcapref capref 0 sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* rest of the gate loads: 42 tail units and 83 load units, drains at working voltages
vtaildrain taildrain 0 0.25
vloaddrain loaddrain 0 1.2
xtailload0 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload1 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload2 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload3 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload4 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload5 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload6 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload7 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload8 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload9 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload10 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload11 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload12 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload13 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload14 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload15 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload16 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload17 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload18 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload19 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload20 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload21 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload22 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload23 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload24 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload25 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload26 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload27 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload28 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload29 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload30 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload31 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload32 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload33 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload34 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload35 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload36 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload37 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload38 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload39 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload40 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailload41 taildrain vctl 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xloadload0 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload1 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload2 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload3 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload4 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload5 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload6 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload7 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload8 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload9 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload10 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload11 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload12 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload13 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload14 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload15 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload16 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload17 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload18 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload19 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload20 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload21 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload22 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload23 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload24 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload25 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload26 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload27 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload28 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload29 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload30 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload31 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload32 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload33 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload34 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload35 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload36 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload37 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload38 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload39 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload40 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload41 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload42 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload43 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload44 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload45 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload46 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload47 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload48 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload49 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload50 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload51 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload52 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload53 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload54 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload55 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload56 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload57 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload58 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload59 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload60 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload61 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload62 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload63 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload64 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload65 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload66 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload67 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload68 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload69 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload70 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload71 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload72 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload73 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload74 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload75 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload76 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload77 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload78 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload79 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload80 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload81 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadload82 loaddrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

.save v(vtune) v(vctl) v(vbp) v(vdd) v(cmn) i(vcap)
.save @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id] @m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]
.save @m.xvtoi.xclampsink0.msky130_fd_pr__nfet_01v8[id]

.control
* capacitance corner against the 2 fF/um2 nominal
ac lin 1 1meg 1meg
let capf = mag(i(vcap)) / (2 * pi * 1e6 * 5e-12)
let cap_factor = real(capf)
echo "cap_factor = $&cap_factor"
set cap_factor = "$&cap_factor"

op
let top = v(vdd) - 0.3
dc vtune 0 $&top 0.01

* f0 of a resonator of seven units on a 6 pF node at this corner
let iu = @m.xrep.xtail0.msky130_fd_pr__nfet_01v8[id]
let f0 = 7*@m.xrep.xinn0.msky130_fd_pr__nfet_01v8_lvt[gm]/(2*pi*6e-12*$cap_factor)
let clamp = 4*@m.xvtoi.xclampsink0.msky130_fd_pr__nfet_01v8[id]
let n = length(f0)
let iu_floor_ua = 1e6*iu[0]
let iu_ceiling_ua = 1e6*iu[n-1]
let f0_floor_mhz = 1e-6*f0[0]
let f0_ceiling_mhz = 1e-6*f0[n-1]
let clamp_top_ua = 1e6*clamp[n-1]

* log gain by central differences, over the whole range and where f0 lies in 1.8 to 2.2 MHz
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
  if f0[k] >= 1.8e6
    if f0[k] <= 2.2e6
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
    if f0[k] >= 2e6
      let vlock = 0.01*k
    end
  end
  let k = k + 1
end
if inrange < 2
  echo "error: f0 does not cross the lock range"
  quit 1
end
if vlock < 0
  echo "error: f0 does not reach 2 MHz"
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
echo "f0_floor_mhz = $&f0_floor_mhz"
echo "f0_ceiling_mhz = $&f0_ceiling_mhz"
echo "clamp_top_ua = $&clamp_top_ua"
echo "gain_spread = $&gain_spread"
echo "log_gain_min_per_v = $&log_gain_min_per_v"
echo "log_gain_max_per_v = $&log_gain_max_per_v"
echo "range_spread = $&range_spread"
echo "range_log_gain_min_per_v = $&range_log_gain_min_per_v"
echo "range_log_gain_max_per_v = $&range_log_gain_max_per_v"
echo "monotonic = $&monotonic"
echo "vtune_2mhz_v = $&vlock"

* vtune to vctl bandwidth where f0 is 2 MHz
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
