* Terminated form: tie tp to outp and tn to outn. The termination pair is then a positive
* differential conductance of one unit gm, so Q is 7 with the seven-unit pair.
* Unterminated form: tie tp and tn both to vcm, the output common mode of an integrator with every
* pin on that node. The termination pair then draws its current and loads the outputs, but adds no
* conductance.
* outp rises with inp.

.subckt integrator inp inn outp outn tp tn vctl vbp vdd vss

* input pair, seven units a side, a unit is two native devices in parallel
* L = 8 um is the kit bin nearest the phase-error optimum; W/L of 1/4 a unit puts the gate at
* 1.19 V at the slow corner's ceiling current, 16.4 uA (intsweep).
xinp0a outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn0a outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp0b outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn0b outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp1a outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn1a outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp1b outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn1b outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp2a outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn2a outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp2b outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn2b outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp3a outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn3a outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp3b outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn3b outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp4a outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn4a outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp4b outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn4b outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp5a outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn5a outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp5b outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn5b outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp6a outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn6a outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp6b outn inp src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn6b outp inn src vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* termination pair, one unit
xtermpa outp tp srct vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtermna outn tn srct vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtermpb outp tp srct vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtermnb outn tn srct vss sky130_fd_pr__nfet_05v0_nvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail units, one per unit pair, long for matching, wide for 27 mV or more beyond saturation (intsweep)
xtail0 src vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail1 src vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail2 src vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail3 src vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail4 src vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail5 src vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtail6 src vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xtailt srct vctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* load units, 1.1 times the half-tail each, about 0.4 V of overdrive at the slow ceiling
xloadp0 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn0 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp1 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn1 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp2 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp3 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn3 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn4 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp5 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn5 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp6 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn6 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp7 outp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadn7 outn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58

* common-mode loads
* Each output sinks the excess load current through two native devices gated by itself and two gated
* by the other output, so they conduct only on the common mode and add no differential conductance.
* Their current density, about 1.25 times the pair's, puts the output common mode one tail margin
* above the pair's gate-source voltage at every current.
xsenseppa outp outp vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensepna outp outn vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenseppb outp outp vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensepnb outp outn vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensenna outn outn vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensenpa outn outp vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensennb outn outn vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsensenpb outn outp vss vss sky130_fd_pr__nfet_05v0_nvt w=1 l=25 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends integrator
