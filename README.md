# Hadvane

Hadvane is a frequency-locked fourth-order gm-C bandpass filter for the IF strip of a low-IF receiver, on SKY130 at transistor level. It is centred at 2 MHz with a 400 kHz bandwidth and 0 dB passband gain. A replica resonator built from the same integrators is driven by a 2 MHz reference, and a phase-locked loop moves the integrators' tail current until the replica resonates at the reference frequency, which locks the main filter's centre as well (Khorramabadi and Gray, "High-Frequency CMOS Continuous-Time Filters", Section IV).

```
 in_p/in_n --Cc--+--[gm_in, 2 units]--> X1 ==[resonator 1]== X1 --Ck-- X2 ==[resonator 2]== X2 --> out_p/out_n
                 vcm                                                                       main filter
 ref_p/ref_n --Cc--+--Cin--> Xr ==[replica resonator]== Xr --+
                   |                                         |
                   +--[limiter]--+        +---[limiter]------+
                                 [Gilbert phase detector]--RC, RC--[loop amplifier, lag-lead]--> vtune
 pd --> [bias: beta multiplier, start-up]                                                         |
                 vctl, vbp <-- [V-to-I: floor, ceiling] <---------------------------------------+
                 vctl and vbp drive every integrator, gm_in and the replica
```

## Results

This is the first transistor-level cut, simulated on the schematic with estimated wire loads. Nothing is drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built, so none comes from the model. A run leaves its full table in `build/signoff/hadvane/spec/table.md`, and the open rows are in `signoff/pending`.

Figures below are from the CI run of this circuit (`signoff run signoff/hadvane.toml` in a clean clone, schematic). Rows with mismatch give the worst of 8 fixed-seed samples; "none" means no lock within the record (46 us from the floor, 42 us from the top).

| Row | Specification | tt | slow | fast | slow_cold |
|---|---|---|---|---|---|
| function_typical, gain at 2.1 MHz locked from power-up | -3 to 3 dB | -0.71 | | | |
| function | -3 to 3 dB | -0.71 | -16.3 | -1.08 | -5.2 |
| centre_error, with mismatch | at most 2% | 1.03 | 11.1 | 2.17 | 15.9 |
| lock_range, 1.8 / 2.2 MHz | at most 2% | 0.17 / 0.16 | 0.69 / 5.7 | 1.19 / 1.21 | 0.56 / 9.4 |
| bandwidth | 320 to 500 kHz | 407 | 697 | 399 | 407 |
| noise, 1.8 to 2.2 MHz | at most 300 uV | 292 | 123 | 244 | 234 |
| im3, 20 mV tones | at most -40 dBc | -53.7 | -14.3 | -40.7 | -13.5 |
| psrr, with mismatch | at least 35 dB | 51.0 | 5.3 | 43.3 | 45.5 |
| power | at most 1.4 mW | 1.14 | | | |
| acquisition, from floor / top | at most 40 us | 21.5 / none | none / none | 34.0 / none | none / none |
| loop_stability, 1% reference step | at most 30% | 0.09 | 4.0 | 14.6 | 1.2 |
| cmfb_stability | at most 30% | 0 | 0 | 0 | 0 |
| startup | at most 10 us | 0.58 | 0.63 | 0.50 | 0.54 |
| feedthrough (stretch) | at most 50 uV | 0.32 | 228 | 4.1 | 1093 |
| model_agreement, dynamic_range (stretch) | 5%, 50 dB | not built | | | |

Review runs, recorded in `runs/` by `make -k review` (schematic):

| Run | Figure |
|---|---|
| filterac, tt / fast / slow | main centre against the replica's 90-degree point: -0.09% / -1.44% / +1.13% |
| relock, tt | reference held off for 30 us (vtune stays at 0.07 V), then relock in 26.4 us |
| pdetmm, tt, 8 samples | detector zero -0.107 to +0.027 degree; 0.35 to 0.37 V output with 0.7 mV input |
| twotone, fast | one input pair, 20 mV tones: -66.4 dBc at the lock overdrive |
| loopamp_ac, tt | dc gain 68 dB, systematic offset 7.7 mV, slew 8 mV/us |
| intsweep, slow | tail and load margins -17 and -68 mV at the top of the tuning range |

Power, noise, IM3, supply rejection and the lock rows are measured at every corner. The slow corner does not work yet: the integrator's stack (pair, tail, cascoded load) does not fit in 1.62 V at the 2.2 MHz lock current, so its dc gain collapses there. Lock from the top of the tuning range is slew-limited to about 90 us. Both are listed in `signoff/pending` with their best figures, and their analysis is in `doc/failures.rst`.

One whole-IP transient (function bench, 55 us, tt) takes 52 CPU-seconds (`runs/cputime_function_tt.txt`); the whole `.ci/run`, `signoff run` included, took 8.7 minutes on 8 cores (66 CPU-minutes). The relock review run is 75 us long, over the 70 us aim for whole-IP transients, because the reference is held off for 30 us before the 40 us lock window; it is a make target, not part of CI.

![Locked response](doc/response_tt.png)
![Lock and reference step](doc/acquire_tt.png)

The two plots are written by `scripts/plots.py` from the waveforms of that run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |
| in_p, in_n | input | IF input, differential, through 1 kOhm per side; AC-coupled on chip (5 pF, 50 kHz corner) |
| ref_p, ref_n | input | sine reference, 1.8 to 2.2 MHz, 200 mV peak differential through 1 kOhm per side; AC-coupled |
| pd | input | power-down, active high, CMOS levels |
| out_p, out_n | output | bandpass output, loaded by 2 pF per side by the next IF stage |
| vtune | output | loop-amplifier output, for observation; the benches load it with 10 pF |

## Blocks

One block a file in `spice/`, each a hand-written subcircuit with the reason for each size beside the device. The leaf cells judged by `signoff` are `core`, `pdet`, `loopamp`, `vtoi` and `bias`; `hadvane.spice` and `inputs.spice` are included by the benches.

| Block | File | Function |
|---|---|---|
| integrator | integrator.spice | source-coupled nfet_01v8_lvt pair of 7 units a side (0.77/7, L from eq. (14), see `doc/input_pair_length.rst`), one termination unit a side, tail units on vctl, cascoded PMOS loads on vbp, NMOS common-mode sinks |
| main filter | filter.spice | 2-unit input transconductor into X1, two resonators, capacitive coupling Ck (k = 0.141), node capacitors 1.0% above the replica's, counted in 53 fF MIM units |
| replica | replica.spice | one resonator like resonator 2; the reference enters the high-pass node through Cin |
| core | core.spice | filter and replica, the block that is to be drawn |
| input network | inputs.spice | MIM coupling and res_high_po bias for the IF input and the reference; vcm from an integrator with every pin on one node |
| phase detector | pdet.spice | two identical five-stage AC-coupled limiters, two Gilbert cells sharing poly loads, RC poles at 386 and 902 kHz |
| loop amplifier | loopamp.spice | two-stage Miller amplifier, 48 pF with a 55 kOhm zero resistor, degenerated input, power-down released 2 us after pd |
| V-to-I | vtoi.spice | vtune steers a bias-derived current between a floor and a ceiling into the vctl diode and the vbp diode |
| bias | bias.spice | beta multiplier on res_high_po with start-up; pd stops it |

Hadvane has no logic: pd drives transistor switches only, so no logic bench, OpenROAD flow or logic fault applies.

## Set-up

Two commands, from the repository root. The first runs the main job (the function bench at the typical corner, which locks the whole circuit from power-up and prints gain, power and feedthrough); the second passes the tests that CI runs.

```
make
make check
```

`make check` runs the pytest suite of the measurement scripts, prints `signoff/pending` and then `signoff run signoff/hadvane.toml` whole. Single benches run with `make BENCH CORNER=tt` (ac, im3, function, acquire, cmfb, startup and the review benches), and `make -k review` records the review runs in `runs/`, failures too (a missed row makes its target fail, and -k goes on with the rest).

## Tools

- `signoff`, the project's sign-off: it runs every bench at every corner and holds each figure to the specification. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the pending list in `signoff/pending`.
- ngspice 45 with the SKY130 kit under `$PDK_ROOT` (sky130A).
- Python 3 with numpy for the measurement scripts, pytest for their tests and matplotlib for the plots.
- Magic, Netgen, KLayout and OpenVAF will be needed for the drawn core and the model, which are not built yet.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
- `doc/input_pair_length.rst`: the input-pair length from eq. (14) with the kit's parameters.
