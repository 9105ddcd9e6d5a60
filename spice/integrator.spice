* Terminated form: tie tp to outp and tn to outn. The termination pair is then a positive
* differential conductance of one unit gm, so Q is 7 with the seven-unit pair.
* Unterminated form: tie tp and tn both to vcm, the output common mode of an integrator with every
* pin on that node. The termination pair then draws its current and loads the outputs, but adds no
* conductance.
* outp rises with inp.

.subckt integrator inp inn outp outn tp tn vctl vbp vdd vss

* input pair, l from phase-error cancellation, w for 0.45 V overdrive at lock
xinp0 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinn0 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinp1 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinn1 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinp2 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinn2 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinp3 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinn3 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinp4 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinn4 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinp5 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinn5 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinp6 outn inp src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xinn6 outp inn src vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12

* termination pair, one input unit a side
xtermp outp tp srct vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12
xtermn outn tn srct vss sky130_fd_pr__nfet_01v8_lvt w=0.77 l=7 ad=0.2233 as=0.2233 pd=2.12 ps=2.12

* tail units, one per unit pair, wide for 0.1 V at the slow-corner current
xtail0 src vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail1 src vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail2 src vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail3 src vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail4 src vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail5 src vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail6 src vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtailt srct vctl vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load units, 1.1 times the half-tail, long for output resistance, wide for headroom
xloadp0 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn0 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadp1 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn1 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadp2 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn2 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadp3 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn3 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadp4 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn4 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadp5 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn5 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadp6 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn6 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadp7 lsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58
xloadn7 lsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

* load cascodes, one per load unit, wide and short for a low saturation voltage
* They keep the output resistance at the top of the tuning range, where the load units have only
* 60 to 90 mV beyond saturation.
xcascodep0 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden0 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascodep1 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden1 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascodep2 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden2 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascodep3 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden3 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascodep4 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden4 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascodep5 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden5 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascodep6 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden6 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascodep7 outp vbc lsp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xcascoden7 outn vbc lsn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* cascode bias
xbcsink vbc vctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tenth of a tail unit
xbcdiode vbc vbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ narrow, sets the load units' drain voltage

* common-mode loads
* The triode devices sense both outputs and sink the excess load current through cascodes. The
* cascode gate is a diode at the pair's current density, so the output common mode stays one pair
* gate-source voltage above a tail drain of about 0.1 V and the rest of the supply goes to the loads.
xcmref cmref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=6 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ load unit as reference
xcmdiode cmref cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ narrow for strong inversion
xcascp outp cmref cmsp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, near weak inversion
xcascn outn cmref cmsn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The feed units add about twice the excess current to each sense node, which raises the sense
* transconductance about threefold. Without it the tail, close to triode, lets the input common mode
* move the output common mode by more than its own change, and two integrators in a loop latch.
xfeedp0 cmsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ load-unit density, short for area
xfeedn0 cmsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeedp1 cmsp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfeedn1 cmsn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsensepp cmsp outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sets the common-mode level
xsensepn cmsp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensenp cmsn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsensenn cmsn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cwire_inp inp vss 5f
cwire_inn inn vss 5f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
cwire_tp tp vss 3f
cwire_tn tn vss 3f
cwire_src src vss 3f
cwire_srct srct vss 2f
cwire_cmref cmref vss 2f
cwire_cmsp cmsp vss 5f
cwire_cmsn cmsn vss 5f
cwire_vctl vctl vss 5f
cwire_vbp vbp vss 5f
cwire_lsp lsp vss 10f
cwire_lsn lsn vss 10f
cwire_vbc vbc vss 3f

.ends integrator
