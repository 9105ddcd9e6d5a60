* Terminated form: tie tp to outp and tn to outn. The termination pair is then a positive
* differential conductance of one unit gm, so Q is 7 with the seven-unit pair.
* Unterminated form: tie tp and tn both to vcm, the output common mode of an integrator with every
* pin on that node. The termination pair then draws its current and loads the outputs, but adds no
* conductance.
* outp rises with inp.

.subckt integrator_lvt inp inn outp outn tp tn vctl vbp vdd vss

* input pair, seven units a side, one lvt device a unit
* L = 7 um is the phase-error optimum at the design overdrive. W/L of 1/10 puts Ical near
* 4 uA a unit pair at tt.
xinp0 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinn0 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinp1 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinn1 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinp2 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinn2 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinp3 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinn3 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinp4 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinn4 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinp5 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinn5 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinp6 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xinn6 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* termination pair, one unit
xtermp outp tp srct vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xtermn outn tn srct vss sky130_fd_pr__nfet_01v8_lvt w=0.72 l=7 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* tail units, one per unit pair, wide for about 80 mV of saturation voltage at the ceiling
xtail0 src vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail1 src vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail2 src vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail3 src vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail4 src vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail5 src vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtail6 src vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xtailt srct vctl vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* load units, 1.1 times the half-tail each, about 0.2 V of overdrive at the ceiling
xloadp0 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn0 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn5 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp6 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn6 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadp7 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xloadn7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* common-mode loads
* Each output sinks the excess load current through one lvt device gated by itself and one gated by
* the other output, so they conduct only on the common mode. Their current density, about 1.8 times
* the pair's, holds the output common mode one tail saturation margin above the pair's gate-source
* voltage, and tracks the pair's threshold over the corners.
xsensepp outp outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensepn outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensenn outn outn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensenp outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends integrator_lvt
