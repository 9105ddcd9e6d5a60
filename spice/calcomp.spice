.subckt calcomp_inverter out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire out vss 1f
.ends calcomp_inverter

* keeper, long so that a transmission gate overwrites it at once
.subckt calcomp_keeper out in vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends calcomp_keeper

* transmission gate, on while on is high
.subckt calcomp_gate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a onb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends calcomp_gate

.subckt calcomp inp inn clk az out vbias vdd vss

* mirror diode, five 1 uA units for the 5 uA reference
xdiode_1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_2 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_3 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_4 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode_5 vbias vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* auto-zero phases
xinv_az azb az vdd vss calcomp_inverter
xinv_azi azi azb vdd vss calcomp_inverter

* input selection
* while az is high both preamplifier gates sit on inn, so the output coupling capacitors store
* the preamplifier's own offset at the detector's common mode
xsel_signal inp gate_p azb azi vdd vss calcomp_gate
xsel_zero inn gate_p azi azb vdd vss calcomp_gate
* the inn side is switched alike, so the gates' charge injection is common mode
xsel_signal_n inn gate_n azb azi vdd vss calcomp_gate
xsel_zero_n inn gate_n azi azb vdd vss calcomp_gate

* preamplifier, gain near 10
* wide pair, so its offset times the gain stays well inside the second stage's range
xpre_p pre_n gate_p pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpre_n pre_p gate_n pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 370 kohm at 1 uA a side
xpre_load_p vdd pre_p vss sky130_fd_pr__res_high_po_0p35 l=332
xpre_load_n vdd pre_n vss sky130_fd_pr__res_high_po_0p35 l=332
xpre_tail_1 pre_tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_tail_2 pre_tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output offset storage, 0.2 pF a side
xstore_p pre_p store_p sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7
xstore_n pre_n store_n sky130_fd_pr__cap_mim_m3_1 w=9.7 l=9.7

* reset level, an nmos gate-source voltage at 1 uA, low enough for the second stage to swing
* below the inverter threshold
xlevel_sink level_mirror vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_mirror level_mirror level_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_source level level_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_diode level level vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlevel_cap level vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xreset_p store_p azi level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xreset_n store_n azi level vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage to a single end, 1 uA
* its offset over the preamplifier gain is most of the residual offset, so the mirror is long
xamp_p amp_mirror store_p amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_n amp_out store_n amp_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_load_p amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_load_n amp_out amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_tail amp_tail vbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_data datab amp_out vdd vss calcomp_inverter
xinv_datai data datab vdd vss calcomp_inverter

* rising-edge flop
xinv_clk clkb clk vdd vss calcomp_inverter
xinv_clki clki clkb vdd vss calcomp_inverter
xmaster_in data master clkb clki vdd vss calcomp_gate
xinv_master masterb master vdd vss calcomp_inverter
xinv_masterk masterk masterb vdd vss calcomp_keeper
xmaster_keep masterk master clki clkb vdd vss calcomp_gate
* the slave is driven by its own inverter of the master, because sharing masterb with the
* master's keeper let an old slave state write back into the master at the clock edge
xinv_master_out master_out master vdd vss calcomp_inverter
xslave_in master_out slave clki clkb vdd vss calcomp_gate
xinv_slave slaveb slave vdd vss calcomp_inverter
xinv_slavek slavek slaveb vdd vss calcomp_keeper
xslave_keep slavek slave clkb clki vdd vss calcomp_gate
xinv_out out slave vdd vss calcomp_inverter

cwire_inp inp vss 3f
cwire_inn inn vss 3f
cwire_gate_p gate_p vss 3f
cwire_gate_n gate_n vss 3f
cwire_pre_p pre_p vss 3f
cwire_pre_n pre_n vss 3f
cwire_store_p store_p vss 3f
cwire_store_n store_n vss 3f
cwire_amp_out amp_out vss 2f
cwire_vbias vbias vss 5f
cwire_out out vss 5f
.ends calcomp
