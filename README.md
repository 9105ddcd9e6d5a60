# Hadvane

Hadvane is a frequency-locked fourth-order gm-C bandpass filter for the IF strip of a low-IF receiver, on SKY130 at transistor level. It is centred at 2 MHz with a 400 kHz bandwidth and 0 dB passband gain. A replica resonator built from the same integrators and capacitor banks is driven by a 2 MHz reference, and a phase-locked loop moves the integrators' tail current until the replica resonates at the reference frequency, which locks the main filter's centre as well (Khorramabadi and Gray, "High-Frequency CMOS Continuous-Time Filters", Section IV). Every integrator is a source-coupled pair of nfet_01v8_lvt unit devices with triode common-mode loads. At power-down release a band calibration in synthesisable SystemVerilog holds the tail current at a calibration current Ical, which a constant-overdrive reference sets so that the unit's 2Id/gm is 0.247 vdd, and searches the five-bit code of the switched MIM banks on every resonator node and on the coupling capacitor until the replica resonates at the reference. The fine loop then trims the current by at most about one code step, so the pair's overdrive, and with it the integrators' dc gain and IM3, hardly moves with process, supply and temperature. Native followers drive the output pins, and an identical unloaded follower hangs on the replica's high-pass node. The core (filter, banks, buffers and replica) is drawn and extracted, and every whole-IP bench simulates the extraction.

```
 in_p/in_n --Cc--+--[gm_in]--> X1 ==[res 1]== X1 --Ck[code]-- X2 ==[res 2]== X2 --[buffer]--> out_p/out_n (2 pF)
                 vcm          (every resonator node: C0 + bank[code])                   main filter
 ref_p/ref_n --Cc--+--Cin--> Xr ==[replica res]== Xr --[twin buffer, unloaded]
                   |                             |
                   +--[limiter]--+   +--[limiter]+
                                 [Gilbert PD] --RC--> [loop amp, lag-lead, acquisition, hold preset] --> vtune
                                      | sign                         ^ held at vcal during calibration  |
       [squarer] clk, ref_ok -------> +--> [bandcal, SAR, d_cosim] -- code --> every bank            |
                                            ^ outside   [window on vtune against vcal] <------------+
 pd --> [bias, start-up, Vov reference: Ical]   vctl, vbp <-- [V-to-I: exponential, Ical at vcal] <--+
```

## Results

Figures below are from the CI run of this design (`.ci/run`, which calls `make check`, in a clean clone with an empty HOME on commit 33f8977: `signoff run signoff/hadvane.toml`, then `signoff run signoff/core.toml`). That run had hadvane SIGNOFF OPEN with only pending rows failing, faults 3 of 3 caught, and core SIGNOFF PASS. Every whole-IP figure comes from the extracted core (Magic extraction, capacitance only) with the detector, loop amplifier, V-to-I, bias and input network as schematics. The integrator-only rows (cmfb) and the bias (startup) are schematic runs, since those benches include their blocks directly. Note that signoff's own table labels the whole-IP figures "on the schematic", although its run log names only bias, pdet, loopamp and vtoi as schematics and the decks' netlists hold the extracted core. Rows with mismatch give the worst of 8 fixed-seed samples. A run leaves its full table in `build/signoff/hadvane/spec/table.md`, and the open rows are in `signoff/pending`.

| Row | Specification | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| centre_error, with mismatch | at most 2% | 0.41 | 1.48 | 0.74 | 0.77 |
| lock_range, 1.8 / 2.2 MHz | at most 2% | 0.14 / 0.27 | 0.91 / 1.37 | 0.48 / 0.31 | 0.45 / 0.46 |
| bandwidth | 320 to 500 kHz | 415 | 448 | 409 | 425 |
| noise, 1.8 to 2.2 MHz | at most 300 uV | 148 | 134 | 146 | 134 |
| im3, two tones of 20 mV peak differential each, window 65 to 85 us | at most -40 dBc | -45.5 | -54.6 | **-24.3** | -46.4 |
| psrr, with mismatch | at least 35 dB | 51.7 | 47.7 | 53.4 | 53.0 |
| power | at most 1.4 mW | 0.76 | | | |
| function_typical, gain at 2.1 MHz locked from power-up | -3 to 3 dB | -1.98 | | | |
| function, window 65 to 75 us | -3 to 3 dB | -1.98 | **-4.79** | -0.54 | -0.28 |
| function_hot, the same at 85 C (tt at 1.8 V, fast at 1.98 V) | -3 to 3 dB | **-6.18** | | **-8.13** | |
| acquisition, from floor / top | at most 40 us | 17.0 / 17.5 | 24.0 / 26.0 | 12.0 / 13.0 | 28.0 / 22.0 |
| acquisition_settled_pd, from the floor with pd held 20 us | at most 40 us | 17.5 | 28.0 | 20.0 | 36.0 |
| loop_stability, 1% reference step | at most 30% | 0.27 | 0.65 | 7.7 | 0.82 |
| cmfb_stability, the V-to-I's floor and ceiling current | at most 30% | 0 | 0 | 0 | 0 |
| startup | at most 10 us | 2.10 | 2.08 | 1.93 | 1.93 |
| feedthrough (stretch) | at most 50 uV | 0.19 | 0.96 | 0.04 | 1.50 |
| core_bandwidth, `signoff/core.toml` (layout netlist) | 320 to 500 kHz | 415 | 448 | 409 | 425 |
| model_agreement, model bandwidth against the transistors | at most 5% | 0.05 | 0.08 | 0.76 | 0.98 |
| dynamic_range (stretch), from the model | at least 50 dB | **40.6** | **47.7** | **31.4** | **40.4** |

Bold figures miss the specification and stand in `signoff/pending`, except the stretch rows feedthrough and dynamic_range, which signoff reports as notes. IM3 at fast and the slow corner's passband gain come from one cause, analysed as finding R8 in `doc/design_review.rst`: the native pair's saturation margin is only its threshold, which caps the integrators' dc gain at slow, and the overdrive that IM3 needs at fast does not fit one pair together with the slow corner's gate voltage. The loop amplifier's output sinks 10 uA and its acquisition path pushes and pulls with three units each, the balance that locks every fast mismatch sample from both ends without a limit cycle (`doc/failures.rst`). The same cause fails the locked gain at 85 C with typical transistors (-6.18 dB at 1.8 V) and fast ones (-8.13 dB at 1.98 V), row function_hot, which the corners leave out (design review D1). Acquisition from the floor after pd has been held 20 us (row acquisition_settled_pd) takes 36.0 us at slow_cold since the loop amplifier's power-down clamp, against 43.0 us before it; with 8 mismatch samples it takes up to 43.5 us, and one sample has not locked 46 us after release (`signoff/pending`, `runs/acquire_settled_pd_slow_cold_samples.txt`).

The drawn core passes drc (kit KLayout deck and Magic), lvs (netgen, 1513 devices and 13 ports) and pex in the same run: area 279,388 um2 (1,231 x 227 um), wiring capacitance 12,336 fF summed over every net (core.area_um2 and core.wiring_fF). Its layout is described in `doc/core_layout.rst`.

Review runs, recorded in `runs/` (each file names the design it ran on where that differs from the final one):

| Run | Figure | Core |
|---|---|---|
| filterac_extracted, tt / slow / fast | main centre against the replica's 90-degree point: +0.08% / +0.91% / +0.18%; peak -1.73 / -4.45 / -0.30 dB | extracted |
| intsweep, slow / slow_cold / fast | margins positive from floor to ceiling; dc gain 13 to 38 at slow, at least 67 at slow_cold and 71 at fast | schematic |
| filter_twotone, fast | filter IM3 -23.3 dBc with the tail current held at the fast lock | schematic |
| filter_noise, tt / slow | 141 / 128 uV, pairs and loads about half each (`doc/noise.rst`) | schematic |
| filter_mismatch, tt, one group at a time | tails 0.074%, loads 0.069%, natives 0.009%, MIM 0.005% (sigma of the main-to-replica offset) | schematic |
| loopgain, tt / slow / fast / slow_cold | unity gain at 39.3 / 30.2 / 88.5 / 26.8 kHz, phase margin 84.9 / 90.6 / 59.8 / 89.6 degrees; gain at 25 kHz +3.3 / +1.5 / +10.2 / +0.7 dB, 2.98:1 from fast to slow_cold | extracted |
| pdpulse, tt / slow / fast / slow_cold (`runs/pdpulse_*.txt`) | relock 19.0 / 24.5 / 11.5 / 30.0 us after a 2 us power-down pulse at 45 us | extracted |
| relock, tt | relock 19.9 us after the reference returns, vtune held at 0.008 V while it is absent; run on the loop amplifier before its output sink and acquisition units were changed, not rerun | extracted |
| loopamp_ac, tt / slow / fast / slow_cold | systematic offset 0.63 / 0.76 / 0.55 / 0.33 mV, dc gain 74 dB | schematic |
| loopamp_ac, slow, 8 samples | offset -13.3 to +3.0 mV, sigma 6.5 mV | schematic |
| acquire from the ceiling, 8 samples, slow / fast (`runs/acquire_*_ceiling_samples.txt`) | every sample locks, in 18.5 to 35.0 / 10.0 to 19.5 us, settled lead 89.3 to 93.1 / 87.8 to 93.2 degrees; before the power-down clamp slow took at most 15.0 us | extracted |
| acquire from the floor after pd held 20 us, slow_cold, 8 samples (`runs/acquire_settled_pd_slow_cold_samples.txt`) | 30.5 to 43.5 us, one sample not locked 46 us after release; before the power-down clamp 36.5 to 43.0 us and three not locked | extracted |
| loopamp_pd, four corners (`runs/loopamp_pd.txt`) | 20 us into power-down stage1 sits 361 to 604 mV below vdd and the Miller capacitor's plate at 1.00 V at slow_cold (1.62 V before the clamp); the loop amplifier draws 0.26 to 0.53 uA, decaying | schematic |
| function_hot (`runs/function_settled_window.txt`) | locked gain at 2.1 MHz -6.18 dB at tt, 1.8 V, 85 C and -8.13 dB at ff, 1.98 V, 85 C | extracted |
| intsweep_lvt at 85 C, tt and ff at 1.98 V (`runs/intsweep_lvt_hot.txt`) | the held-overdrive unit keeps 464 / 449 mV of drain margin and a dc gain of at least 62.6 / 63.6 | schematic |
| planted termination swap (`make fault-corners`) | cmfb overshoot 27.8 / 15.5 / 45.3 / 130.6% at tt / slow / fast / slow_cold, so the row catches it at fast and slow_cold only | schematic |
| crossings (`runs/crossings.txt`), block benches before the loop amplifier's power-down clamp | ff, 1.62 V, 85 C: pair margin -23 mV, main filter 2.2% above the replica with its peak 8.8 dB low; ss, 1.62 V, 85 C, res and cap low: peak 4.7 dB low; loop amplifier offset at most 7.0 mV and gain at least 69 dB at the crossings | schematic and extracted |

The whole CI run on commit 33f8977, alone on the machine, took 29 minutes 24 seconds of wall time on 8 cores (187 CPU-minutes). The whole-IP transients run on ngspice's KLU solver (about 20% faster than Sparse with the same figures; the ac deck returns to Sparse for .noise, which KLU lacks). One whole-IP transient on the extracted core (function bench, then 55 us long, tt) took 150 CPU-seconds with KLU against 188 with Sparse, run side by side outside CI and not recorded in `runs/`; `runs/cputime_function_tt.txt` still holds the earlier 180 CPU-second Sparse record.

![Locked response](doc/response.png)
![Output noise](doc/noise.png)
![Lock and reference step](doc/acquire_tt.png)
![Drawn core](doc/core_layout.png)

The three plots are written by `scripts/plots.py` from the waveforms of that CI run, and the layout picture by `make layout`.

## Model

`model/hadvane.va` is the behavioural model for system simulation, compiled by OpenVAF. Its transconductor module gives each unit gm(iu), an excess-phase pole, the compression of eq. (17) of Khorramabadi and Gray, "High-frequency CMOS continuous-time filters" (held flat beyond its peak) and input-referred white noise, each a local power law of iu, the tail current per unit pair; a follower module gives the output buffer's gain and pole. `model/hadvane_model.spice` builds the integrators (seven units, one termination unit, output conductance, input and output capacitance), the main filter, the replica and the buffers from them as the circuit is, with the extracted core's capacitance matrix between its nodes. The held-overdrive design needed no change to the equations or to this topology, because its integrators and buffers keep the structure of the native ones and its banks are passive at a held code.

The model bench (`signoff sim signoff/hadvane.toml model`, the command `scripts/model_bench.py`) runs on the held-overdrive design and takes every parameter at the corner it runs at. `scripts/model_blocks.py` sweeps one schematic integrator_lvt and the output buffer from 1 to 16 uA per unit pair (gm, pole, output conductance, capacitances, compression, noise), biased by a tail-unit diode and a load-unit diode at 0.55 of the unit current as in the V-to-I. The transistor lock is `bench/ac.sp` on hadvane_lvt, with core_lvt as its extraction and the rest of the IP as schematics. It gives the reference bandwidth, together with the band code and the common mode at which the small-signal runs were held. `scripts/model_caps.py` then reads the extracted core_lvt at that code, with its nodes found from the devices. Its MIM and wiring capacitors are kept, and so is every bank switch, with its gate on the rail that its code line sits at and the nodes at the locked common mode. An on switch therefore ties its group's plate to vss (a coupling group's plate to the far node), and an off switch leaves the plate on its own junction and overlap capacitance. Every other transistor is dropped, since the block runs carry it. The detector's input load is read from the pdet schematic. `scripts/model_run.py` then locks the model's replica at 90 degrees, and prints its bandwidth, noise and IM3 against tone amplitude. bw_error_pct is the magnitude of the difference from the transistors' bandwidth, and dr_db the output at -40 dBc IM3 over the in-band noise.

On the held-overdrive design the bench gives the figures below (`runs/model_lvt_<corner>.txt`). The transistor bandwidth is the whole IP on the extracted core_lvt, and the model bandwidth and dr_db come from the model. signoff labels these rows "on the schematic", as it does the whole-IP rows.

| Corner | Locked code | Transistors, bw_khz | Model, model_bw_khz | bw_error_pct (at most 5) | dr_db (stretch, at least 50) |
|---|---|---|---|---|---|
| tt | 8 | 427.10 | 425.56 | 0.36 | **40.3** |
| slow | 2 | 466.63 | 464.83 | 0.39 | **37.2** |
| fast | 24 | 406.13 | 405.18 | 0.23 | **44.8** |
| slow_cold | 9 | 448.61 | 446.79 | 0.41 | **41.3** |

The model's centre lies within 0.17% of the transistors' at every corner, and its in-band noise within 2%. dr_db misses the stretch goal at every corner.

The planted fault `tests/faults/sense_gates_swapped.patch` gates the cross-gated common-mode devices of integrator_lvt by their own output. On a patched copy, signoff refuses the given core_lvt extraction at every corner because it no longer matches the schematic, so model_agreement is not measured rather than missed (`runs/fault_sense_gates_swapped_lvt.txt`). Run outside signoff on the same copy, against the clean transistor lock (which simulates the extracted core and so does not see the patch), the model's bandwidth is 663 to 694 kHz, 42 to 71% above the transistors'. Whether the fault check of a whole sign-off run counts that refusal as a catch has not been established, because that check was not run.

The model_agreement and dynamic_range figures in the results table, the long records that `make model` writes (`runs/model_records.txt`: the lock at 1.8, 2.0 and 2.2 MHz, IM3 over 16 amplitudes, the noise density) and `doc/model_im3.png` are from the native design and were not rerun on the held-overdrive one. On the native design the model's IM3 at 20 mV tones, interpolated in the record, is -44.3, -23.4, -39.7 and -62.9 dBc at tt, fast, slow_cold and slow, against the transistors' -45.5, -24.3, -46.4 and -54.6 dBc with the lock settled (im3 bench, `runs/im3_settled_window.txt`, extracted native core): within 1.2 dB at tt and fast, 6.7 dB high at slow_cold and 8.3 dB low at slow. The model carries only the pair's compression. What else sets IM3 on the transistors at slow and slow_cold was not isolated, so the native dr_db is pessimistic at slow_cold and optimistic at slow. The model's IM3 has not been compared with the held-overdrive transistors.

![IM3 against tone amplitude, model](doc/model_im3.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| in_p, in_n | input | IF input, differential, through 1 kOhm per side; AC-coupled on chip (5.0 pF against 697 kOhm, 45 kHz corner at tt) |
| ref_p, ref_n | input | sine reference, 1.8 to 2.2 MHz, 200 mV peak differential through 1 kOhm per side; AC-coupled |
| pd | input | power-down, active high, CMOS levels; its falling edge starts a calibration |
| tune_test0, tune_test1 | input | test only, both low in operation; tune_test0 high releases the fine loop from the floor of its range after calibration, tune_test1 high from the ceiling |
| out_p, out_n | output | bandpass output from the native followers, loaded by 2 pF per side by the next IF stage |
| vtune | output | loop-amplifier output, for observation; the benches load it with 10 pF |

## Blocks

One block a file in `spice/`, each a hand-written subcircuit with the reason for each size beside the device, and the band calibration in `rtl/`. `spice/hadvane_lvt.spice` assembles the whole IP (`doc/hadvane_lvt.rst`) with the logic inside through ngspice's d_cosim, built by Verilator (`make rtl`). The core `core_lvt` is drawn by `layout/core_lvt.py` (`make layout-lvt`, see `doc/core_lvt_layout.rst`). `make layout-lvt` also writes Magic's extraction of it and merges its parallel fingers and MIM units into one instance each (`scripts/merge_fingers.py`, with the kit's mult and mf set so that a mismatch sample keeps the spread of the sum), and `signoff/hadvane.toml` simulates that netlist in place of `core_lvt.spice`. The figures are from schematic runs of one block with ideal bias, recorded in `runs/`.

| Block | File | Function | Bench and record |
|---|---|---|---|
| integrator | integrator_lvt.spice | 7 units a side and one termination unit, a unit one nfet_01v8_lvt of 0.72/7 um (L from eq. (14), see `doc/input_pair_length.rst`), 40/4 tail units on vctl, 32/8 PMOS loads on vbp, cross-gated LVT common-mode sinks. Every device saturated from 0.7 to 1.4 Ical at every corner, dc gain 60.3 to 72.4 except 53.5 at the slow_cold ceiling | intsweep_lvt, cmfb, lvt_device (`runs/intsweep_lvt_*.txt`, `runs/cmfb_lvt_*.txt`, `runs/lvt_device_*.txt`) |
| capacitor bank | bank.spice, bank_lvt.spice | base MIM and five binary groups of 6 to 96 units a node and side, one nfet switch a group to vss; main banks 1.013 times the replica's. Range 4.88 at tt with 1.2 pF fixed, first step 1.125 | bank_ac (`runs/bank_ac_*.txt`) |
| coupling bank | ckbank.spice | Ck banked on resonator 1's code lines through CMOS pass pairs, so k = 0.141 at every code at tt (0.146 to 0.157 at slow_cold) | ckbank_ac (`runs/ckbank_ac_*.txt`) |
| main filter | filter_lvt.spice | 2.5-unit input transconductor into X1, two resonators, banked Ck, every node's base and bank a copy of the replica's | filterac_lvt, filter_twotone_lvt (`runs/filterac_lvt_*.txt`, `runs/filter_twotone_lvt_*.txt`) |
| replica | replica_lvt.spice | one resonator like resonator 2 with the same banks; the reference enters the high-pass node through Cin, which also carries a metal load for the capacitance outside the MIMs that the main x nodes carry (`doc/core_lvt_layout.rst`) | filterac_lvt |
| output buffer | buffer.spice | one native follower a side (10/2) into 2 pF, sinks of tail units on vctl; its twin on the replica's high-pass node is unloaded | filterac_lvt |
| core | core_lvt.spice | filter, output buffer, replica, twin buffer and the code-line buffers: the drawn block | core_lvt_offset (`signoff/core_lvt.toml`) |
| input network | inputs_lvt.spice | MIM coupling and res_high_po bias for the IF input and the reference; vcm from one LVT unit of the input side | passives |
| constant-overdrive reference | ovref.spice | Ical from two LVT unit replicas at densities 1 and 4 on a vdd divider: overdrive within -1.4% to +1.9% of 0.247 vdd at seven corners, settled within 2.5 us, 291 ppm/mV of 2 MHz supply ripple | ovref_dc, ovref_psrr (`runs/ovref_*.txt`) |
| V-to-I | vtoi_lvt.spice | exponential in vtune with Ical at vcal (4/9 vdd) within 3% at six corners, floor 0.33 to 0.48 Ical, ceiling 1.47 to 1.55 Ical | vtoisweep_lvt, vtoi_lvt_psrr (`runs/vtoisweep_lvt_*.txt`, `runs/vtoi_lvt_psrr_*.txt`) |
| phase detector | pdet.spice | two identical five-stage AC-coupled limiters, two Gilbert cells sharing poly loads, RC poles near 550 kHz and 1.1 MHz | pdetmm (`runs/pdetmm_*.txt`) |
| loop amplifier | loopamp.spice | two-stage Miller amplifier, 24 pF with an 87.5 kOhm zero resistor, an acquisition pair that drives the first stage only above about a third of the detector's full scale, a 10 uA output sink, power-down released 2 us after pd; while the calibration holds vtune, its first stage is preset so that the loop continues from the held vtune at release | loopamp_ac, loopamp_pd, vhold_tran (`runs/loopamp_*.txt`, `runs/vhold_tran_*.txt`) |
| calibration interface | refclock.spice, calcomp.spice, window.spice, vhold.spice, logicbuf.spice | reference squarer and reference-present detector, auto-zeroed clocked comparator on the detector output, window comparator of vtune against vcal (half-width 0.26 V at 1.8 V), hold of vtune at vcal, the floor or the ceiling, logic output buffers | refclock_tran, calcomp_tran, window_dc, vhold_tran, hold_release, calif_cosim (`doc/calibration_blocks.rst`) |
| band calibration | rtl/bandcal.sv | successive-approximation search of the code, clocked by the squared reference, 44 cycles from reference present to release; clock gated off after the search and woken by the window | logic (Icarus), bandcal_cosim (`doc/bandcal.rst`) |
| bias | bias.spice | beta multiplier on res_high_po with start-up; pd stops it | startup |

The native design that preceded this one, with a thick-oxide native pair and fixed capacitors, is still in `spice/hadvane.spice` and its blocks, and its drawn core (`layout/core.py`, `doc/core_layout.rst`) is the cell that `signoff/core.toml` judges alone. No whole-IP row runs it. Why it was replaced is recorded in `doc/design_review.rst` (R8, D1) and `doc/failures.rst`.

## Set-up

Two commands, from the repository root. The first runs the main job (the function bench at the typical corner, which locks the whole circuit from power-up and prints gain, power and feedthrough); the second passes the tests that CI runs.

```
make
make check
```

`make check` runs the pytest suite of the measurement scripts, prints `signoff/pending`, draws the core (`make layout`, which writes `build/layout/core.gds` and `doc/core_layout.png`), and then runs `signoff run signoff/hadvane.toml` and `signoff run signoff/core.toml` whole. The function bench and every whole-IP bench need the drawn core, so run `make layout` once before them. Single benches run with `make BENCH CORNER=tt` (ac, im3, function, acquire, cmfb, startup, loopgain, pdpulse and the review benches). `make -k review`, `make integrator-review`, `make loopgain-runs`, `make pdpulse-runs`, `make acquire-ceiling-mismatch`, `make loopamp-mismatch` and `make fault-corners` (the planted circuit fault on a copy, its row at every corner) record review runs in `runs/`, failures too, and `make crossings` runs the block benches at the crossings of the specification's ranges (`review/crossings.toml`, outside CI; `CROSSING_BENCHES` and `CROSSINGS_RECORD` select benches and the record).

## Tools

- `signoff`, the project's sign-off: it runs every bench at every corner, checks the drawn core (drc, lvs, pex) and holds each figure to the specification. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list in `signoff/pending`.
- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130A).
- KLayout's Python module (`$PYTHON_EXE`, or `/opt/eda/bin/python3`) for `layout/core.py`; Magic and Netgen, which `signoff` runs for extraction and lvs.
- Python 3 with numpy for the measurement scripts, pytest for their tests and matplotlib for the plots.
- OpenVAF, which compiles the Verilog-A model for ngspice (`osdi` in a `.spiceinit` of each model run).
- Icarus Verilog (iverilog, vvp) for the band calibration's benches.
- Verilator and g++, which ngspice's vlnggen script uses to build the RTL into the library that d_cosim loads in an analog bench (`make rtl`).

## Documents

- `doc/datasheet.md`: the datasheet, with every row over the corners, the error budgets, power by block and area.
- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/input_pair_length.rst`: the input-pair length from eq. (14) for the native unit, with the kit's parameters.
- `doc/noise.rst`: in-band noise by device group at tt and slow.
- `doc/core_layout.rst`: the drawn core, its floorplan, matching, symmetry and extracted figures.
- `doc/core_lvt_layout.rst`: the drawn held-overdrive core, its banks, coupling banks, checks and extracted node wiring.
- `doc/bandcal.rst`: the band calibration's ports, sequence, parameters and benches.
- `doc/calibration_blocks.rst`: the analog blocks around the band calibration.
- `doc/hadvane_lvt.rst`: the held-overdrive whole IP, its connections, function bench and CPU time.
