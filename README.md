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
                                            ^ outside, above [window on vtune against vcal] <-------+
 pd --> [bias, start-up, Vov reference: Ical]   vctl, vbp <-- [V-to-I: exponential, Ical at vcal] <--+
```

## Results

The figures below are from the CI run of this design (`.ci/run`, which calls `make check`, in a clean clone with an empty HOME on commit 3e48755: `signoff run signoff/hadvane.toml`, `signoff run signoff/core_lvt.toml`, then `signoff run signoff/core.toml`). That run had hadvane SIGNOFF OPEN with only the three pending flow rows failing and faults 3 of 3 caught, core_lvt SIGNOFF PASS and core SIGNOFF PASS, and took 74 minutes of wall time on 8 cores. Most of the same figures were first taken by `signoff sim` one bench at a time and are recorded in `runs/` (`runs/ac_<corner>.txt`, `runs/ac_slow_samples.txt`, `runs/im3_<corner>.txt`, `runs/function_<corner>.txt`, `runs/acquire_<corner>.txt`, `runs/overrange_<corner>.txt`, `runs/model_<corner>.txt`, `runs/core_lvt_signoff.txt`, `runs/cmfb_lvt_<corner>.txt`). Every whole-IP figure comes from the extracted core (Magic's capacitance-only extraction of the drawn core_lvt with its parallel fingers merged) with the other blocks as schematics; signoff's own table labels these rows "on the schematic", although the decks' netlists hold the extracted core. The integrator-only row (cmfb) and the bias (startup) are schematic runs, since those benches include their blocks directly. Rows with mismatch give the worst of 8 fixed-seed samples. At slow the sample that locks at code 1 has 294 uV of in-band noise, against 273 uV nominal (`runs/ac_slow_samples.txt`; the noise row is read without mismatch). The window's added gate for `above` moved the small figures of the earlier records: the centre error with mismatch (0.35 to 0.36% at slow, 0.36 to 0.37% at fast, 0.28 to 0.27% at slow_cold), the loop_stability overshoot (0.32 to 0.18% at tt) and the feedthrough (1.43 to 2.27 uV at slow, 5.72 to 5.84 uV at slow_cold); the table gives this CI run's figures, and the `runs/` records of ac, acquire and function hold the earlier ones. A run leaves its full table in `build/signoff/hadvane/spec/table.md`, and the open rows are in `signoff/pending`.

| Row | Specification | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| centre_error, with mismatch | at most 2% | 0.21 | 0.36 | 0.37 | 0.27 |
| lock_range, 1.8 / 2.2 MHz | at most 2% | 0.08 / 0.15 | 0.11 / 0.05 | 0.32 / 0.12 | 0.03 / 0.07 |
| bandwidth | 320 to 500 kHz | 428 | 463 | 408 | 447 |
| noise, 1.8 to 2.2 MHz | at most 300 uV | 200 | 273 | 126 | 153 |
| im3, two tones of 20 mV peak differential each, window 65 to 85 us | at most -40 dBc | -47.8 | -46.8 | -50.2 | -47.1 |
| psrr, with mismatch | at least 35 dB | 46.8 | 42.6 | 48.4 | 47.8 |
| power | at most 1.4 mW | 0.87 | | | |
| function_typical, gain at 2.1 MHz locked from power-up | -3 to 3 dB | -0.58 | | | |
| function, window 65 to 75 us | -3 to 3 dB | -0.58 | +0.14 | -1.50 | -1.10 |
| function_hot, the same at 85 C (tt at 1.8 V, fast at 1.98 V) | -3 to 3 dB | -0.15 | | -0.52 | |
| acquisition, from floor / ceiling, timed from the fine loop's release | at most 40 us | 18.0 / 19.5 | 20.0 / 21.0 | 18.5 / 17.0 | 27.0 / 25.5 |
| acquisition_settled_pd, from the floor with pd held 20 us | at most 40 us | 18.0 | 20.0 | 18.5 | 27.0 |
| acquisition_from_top, from the top end that the loop reaches by itself, timed from the reference's return | at most 40 us | 33.0 | 37.0 | 29.0 | 36.0 |
| loop_stability, 1% reference step | at most 30% | 0.18 | 0.34 | 0.13 | 0.85 |
| cmfb_stability, 0.7 and 1.4 Ical | at most 30% | 0 | 0 | 0 | 0 |
| startup | at most 10 us | 2.10 | 2.08 | 1.93 | 1.93 |
| feedthrough (stretch) | at most 50 uV | 0.45 | 2.27 | 0.07 | 5.84 |
| model_agreement, model bandwidth against the transistors | at most 5% | 0.36 | 0.37 | 0.23 | 0.40 |
| dynamic_range (stretch), from the model | at least 50 dB | **40.3** | **37.2** | **44.9** | **41.3** |
| core_lvt_offset, `signoff/core_lvt.toml` (Magic's extraction of the core, ideal bias, `runs/core_lvt_signoff.txt`) | -0.3 to 0.3% | +0.042 | +0.199 | -0.118 | -0.149 |

Bold figures miss the specification. dynamic_range is a stretch row, which signoff reports as a note. Acquisition from the floor and the ceiling is timed from the moment the band calibration releases the fine loop at the floor or the ceiling of the code it found (tune_test), 28.5 to 29.5 us after pd release, because the search comes first; from pd release the filter is locked 45.5 to 56.5 us later in those runs (`signoff/pending`, acquisition_from_reset). acquisition_from_top (bench overrange) starts from the top end of the whole range: the loop is locked at 2 MHz, a 12 MHz reference from 50 to 75 us leaves it resting at code 0 with vtune above the window, and the lock after the return to 2 MHz counts only once vtune also stands within 12 mV of its lock before (`runs/overrange_<corner>.txt`). At fast the whole IP draws 1.70 mW, which no row limits, since the specification gives power at the typical corner only. At slow with a 2.2 MHz reference the bandwidth is 517 kHz, since the bandwidth is a fixed fraction of the reference (`runs/ac_slow.txt`); the bandwidth row is read at 2 MHz.

The locked gain at 2.1 MHz holds -1.64 to +0.14 dB at the four corners and at every crossing of 1.62 / 1.98 V and -40 / 85 C with typical, slow and fast transistors (`runs/function_<corner>.txt`, `runs/function_crossings.txt`, extracted).

| Condition | Code | Gain at 2.1 MHz (dB) | Power (mW) |
|---|---|---|---|
| tt, 1.8 V, 27 C | 8 | -0.58 | 0.869 |
| slow (ss, 1.62 V, 85 C) | 2 | +0.14 | 0.530 |
| fast (ff, 1.98 V, -40 C) | 24 | -1.50 | 1.702 |
| slow_cold (ss, 1.62 V, -40 C) | 9 | -1.10 | 0.741 |
| tt, 1.8 V, 85 C | 5 | -0.15 | 0.793 |
| tt, 1.62 V, 85 C | 4 | -0.18 | 0.625 |
| tt, 1.98 V, 85 C | 6 | -0.22 | 0.992 |
| tt, 1.62 V, -40 C | 13 | -1.30 | 0.850 |
| tt, 1.98 V, -40 C | 18 | -1.31 | 1.538 |
| ss, 1.98 V, 85 C | 4 | -0.06 | 0.900 |
| ss, 1.98 V, -40 C | 13 | -1.09 | 1.353 |
| ff, 1.62 V, 85 C | 6 | -0.29 | 0.715 |
| ff, 1.98 V, 85 C | 9 | -0.52 | 1.171 |
| ff, 1.62 V, -40 C | 19 | -1.64 | 1.021 |

The drawn core passes drc (kit KLayout deck and Magic), lvs (netgen) and pex in `signoff run signoff/core_lvt.toml`: area 649,530 um2 (2,067 x 314 um). Its layout is described in `doc/core_lvt_layout.rst`. One whole-IP function transient at tt takes 330 s of analysis time on the merged extraction, against 301 s on the schematic core and 1,321 to 1,531 s on Magic's unmerged extraction (`runs/cputime_function_lvt_tt.txt`).

![Locked response](doc/response.png)
![Output noise](doc/noise.png)
![Lock and reference step](doc/acquire_tt.png)
![Drawn core](doc/core_lvt_layout.png)

The three plots are written by `scripts/plots.py` from the waveforms of the CI run (extracted core), and the layout picture by `make layout-lvt`.

## Model

`model/hadvane.va` is the behavioural model for system simulation, compiled by OpenVAF. Its transconductor module gives each unit gm(iu), an excess-phase pole, the compression of eq. (17) of Khorramabadi and Gray, "High-frequency CMOS continuous-time filters" (held flat beyond its peak) and input-referred white noise, each a local power law of iu, the tail current per unit pair; a follower module gives the output buffer's gain and pole. `model/hadvane_model.spice` builds the integrators (seven units, one termination unit, output conductance, input and output capacitance), the main filter, the replica and the buffers from them as the circuit is, with the extracted core's capacitance matrix between its nodes. The held-overdrive design needed no change to the equations or to this topology, because its integrators and buffers keep the structure of the native ones and its banks are passive at a held code.

The model bench (`signoff sim signoff/hadvane.toml model`, the command `scripts/model_bench.py`) runs on the held-overdrive design and takes every parameter at the corner it runs at. `scripts/model_blocks.py` sweeps one schematic integrator_lvt and the output buffer from 1 to 16 uA per unit pair (gm, pole, output conductance, capacitances, compression, noise), biased by a tail-unit diode and a load-unit diode at 0.55 of the unit current as in the V-to-I. The transistor lock is `bench/ac.sp` on hadvane_lvt, with core_lvt as its extraction and the rest of the IP as schematics. It gives the reference bandwidth, together with the band code and the common mode at which the small-signal runs were held. `scripts/model_caps.py` then reads the extracted core_lvt at that code, with its nodes found from the devices. Its MIM and wiring capacitors are kept, and so is every bank switch, with its gate on the rail that its code line sits at and the nodes at the locked common mode. An on switch therefore ties its group's plate to vss (a coupling group's plate to the far node), and an off switch leaves the plate on its own junction and overlap capacitance. Every other transistor is dropped, since the block runs carry it. The detector's input load is read from the pdet schematic. `scripts/model_run.py` then locks the model's replica at 90 degrees, and prints its bandwidth, noise and IM3 against tone amplitude. bw_error_pct is the magnitude of the difference from the transistors' bandwidth, and dr_db the output at -40 dBc IM3 over the in-band noise.

The bench gives the figures below (`runs/model_<corner>.txt`). The transistor bandwidth is the whole IP on the extracted core_lvt, and the model bandwidth and dr_db come from the model.

| Corner | Locked code | Transistors, bw_khz | Model, model_bw_khz | bw_error_pct (at most 5) | dr_db (stretch, at least 50) |
|---|---|---|---|---|---|
| tt | 8 | 428.09 | 426.56 | 0.36 | **40.3** |
| slow | 2 | 463.43 | 461.69 | 0.37 | **37.2** |
| fast | 24 | 408.11 | 407.18 | 0.23 | **44.9** |
| slow_cold | 9 | 446.82 | 445.02 | 0.40 | **41.3** |

The model's centre lies within 0.17% of the transistors' at every corner, and its in-band noise within 1.7%. dr_db misses the stretch goal at every corner.

The long records that `make model` writes (`runs/model_records.txt`: the lock at 1.8, 2.0 and 2.2 MHz, IM3 over 16 amplitudes, the noise density) and `doc/model_im3.png` are from the native design and were not rerun on the held-overdrive one, so the model's IM3 has not been compared with the held-overdrive transistors (`signoff/pending`, model_records).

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
| band calibration | rtl/bandcal.sv | successive-approximation search of the code, clocked by the squared reference, 44 cycles from reference present to release; clock gated off after the search and woken by the window; beyond code 0 or 31 it rests and reads the comparator every 5 cycles, and recalibrates when the reference returns | logic (Icarus), bandcal_cosim (`doc/bandcal.rst`) |
| bias | bias.spice | beta multiplier on res_high_po with start-up; pd stops it | startup |

The native design that preceded this one, with a thick-oxide native pair and fixed capacitors, is still in `spice/hadvane.spice` and its blocks, and its drawn core (`layout/core.py`, `doc/core_layout.rst`) is the cell that `signoff/core.toml` judges alone. No whole-IP row runs it. Why it was replaced is recorded in `doc/design_review.rst` (R8, D1) and `doc/failures.rst`.

## Set-up

Two commands, from the repository root. The first runs the main job (the function bench at the typical corner, which locks the whole circuit from power-up and prints gain, power and feedthrough); the second passes the tests that CI runs.

```
make
make check
```

`make check` runs the pytest suite of the measurement scripts, prints `signoff/pending`, draws both cores (`make layout` and `make layout-lvt`, which also writes the merged extraction of core_lvt), builds the band calibration for d_cosim (`make rtl`), and then runs `signoff run signoff/hadvane.toml`, `signoff run signoff/core_lvt.toml` and `signoff run signoff/core.toml` whole. Every whole-IP bench needs `make layout-lvt rtl` once before it. Single benches run with `make BENCH CORNER=tt` (ac, im3, function, acquire, overrange, cmfb, startup, loopgain, pdpulse, relock and the review benches). `make fault-corners` runs the planted termination fault on a copy at every corner, and `make crossings` runs the native block benches at the crossings of the specification's ranges (`review/crossings.toml`, outside CI). The other review targets (`make -k review`, `make integrator-review`, `make loopgain-runs`, `make pdpulse-runs`, `make acquire-ceiling-mismatch`, `make loopamp-mismatch`) record runs of the native design or of the converted whole-IP benches in `runs/`, failures too.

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
