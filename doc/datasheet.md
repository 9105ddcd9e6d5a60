# Hadvane datasheet

Hadvane is a fourth-order gm-C bandpass filter for the IF strip of a low-IF receiver, on SKY130 at transistor level. Two coupled resonators of source-coupled LVT-pair integrators give a 2 MHz centre, a 400 kHz bandwidth and about 0 dB of passband gain. At power-down release a band calibration sets the five-bit code of the switched MIM banks on every resonator node, with the tail current held at a calibration current that keeps the pair at a fixed overdrive. A replica resonator, a Gilbert phase detector, a two-stage loop amplifier and an exponential V-to-I converter then lock the filter's centre to a 1.8 to 2.2 MHz reference, so the centre tracks the reference over process, supply and temperature while the pair's overdrive stays near its design value.

Every figure below names the run that made it and whether it comes from the extracted core (Magic extraction of the drawn filter, banks, replica and buffers, capacitance only, parallel fingers merged, with the other blocks as schematics), the schematic or the Verilog-A model. "CI run" is `.ci/run` in a clean clone, which runs `signoff run` on `signoff/hadvane.toml`, `signoff/core_lvt.toml` and `signoff/core.toml`; the other runs are `signoff sim` of one bench, one run a condition, recorded in `runs/`. The CI run is on commit 3e48755. Most `runs/` records predate the window's added gate for `above` and gave the same figures as the CI run, except the feedthrough (1.43 against 2.27 uV at slow), the overshoot after the reference step (0.32 against 0.18% at tt) and the centre error with mismatch (within 0.01 points), which are given from the CI run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | input | IF input, differential, AC-coupled on chip (5.0 pF against 697 kOhm, 45 kHz corner at tt, bench passives); the benches drive it through 1 kOhm per side |
| ref_p, ref_n | input | sine reference, 1.8 to 2.2 MHz, 200 mV peak differential, AC-coupled; the benches drive it through 1 kOhm per side |
| pd | input | power-down, active high, CMOS levels; its falling edge starts a band calibration, and the fine loop is released 28.5 to 29.5 us later at 2 MHz (`runs/acquire_<corner>.txt`) |
| tune_test0, tune_test1 | input | test only, low in operation; high releases the fine loop after calibration from the floor (tune_test0) or the ceiling (tune_test1) of its range |
| out_p, out_n | output | bandpass output from native source followers, for a load of 2 pF per side |
| vtune | output | loop-amplifier output, for observation only; the benches load it with 10 pF |

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| supply | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| reference frequency | 1.8 MHz | 2.0 MHz | 2.2 MHz |
| reference amplitude | | 200 mV peak differential | |
| output load | | 2 pF per side | |

The corners are tt (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 85 C, resistors and capacitors high), fast (ff, 1.98 V, -40 C, resistors and capacitors low) and slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high). Rows with mismatch give the worst of 8 fixed-seed samples.

## Performance

Minimum and maximum are over the four corners. Bold figures miss the specification.

| Row | Specification | Min | tt | Max | Source |
|---|---|---|---|---|---|
| centre error, with mismatch | at most 2% | 0.21 (tt) | 0.21 | 0.37 (fast) | extracted, CI run (ac, worst of 8 samples) |
| lock range, 1.8 and 2.2 MHz | at most 2% | 0.03 (slow_cold) | 0.15 | 0.32 (fast) | extracted, `runs/ac_<corner>.txt` |
| -3 dB bandwidth | 320 to 500 kHz | 408 (fast) | 428 | 463 (slow) | extracted, `runs/ac_<corner>.txt` |
| in-band output noise, 1.8 to 2.2 MHz | at most 300 uV | 126 (fast) | 200 | 273 (slow) | extracted, `runs/ac_<corner>.txt` |
| IM3, two tones of 20 mV peak differential each, read 65 to 85 us with the lock held | at most -40 dBc | -50.2 (fast) | -47.8 | -46.8 (slow) | extracted, `runs/im3_<corner>.txt` |
| PSRR at 2 MHz, with mismatch | at least 35 dB | 42.6 (slow) | 46.8 | 48.4 (fast) | extracted, CI run (ac, worst of 8 samples) |
| power | at most 1.4 mW | | 0.869 mW | | extracted, `runs/function_tt.txt` |
| gain at 2.1 MHz, locked from power-up, read 65 to 75 us | -3 to 3 dB | -1.50 (fast) | -0.58 | +0.14 (slow) | extracted, `runs/function_<corner>.txt` |
| gain at 2.1 MHz at 85 C, tt at 1.8 V and ff at 1.98 V | -3 to 3 dB | -0.52 (ff) | -0.15 | | extracted, `runs/function_tt.txt`, `runs/function_fast.txt` |
| acquisition from the floor, from the fine loop's release until the replica's high-pass output stays within 8 degrees of 90 degrees (about 1% of frequency) | at most 40 us | 18.0 (tt) | 18.0 | 27.0 (slow_cold) | extracted, `runs/acquire_<corner>.txt` |
| acquisition from the floor after pd is held 20 us past the supply ramp, timed as above | at most 40 us | 18.0 (tt) | 18.0 | 27.0 (slow_cold) | extracted, `runs/acquire_<corner>.txt` |
| acquisition from the ceiling of the code found, with vtune preset to vdd by the calibration (tune_test), timed as above; this starts at the found code and not at the top end of the whole range (next row) | at most 40 us | 17.0 (fast) | 19.5 | 25.5 (slow_cold) | extracted, `runs/acquire_<corner>.txt` |
| acquisition from the top end that the loop reaches by itself: locked at 2 MHz, the reference at 12 MHz from 50 to 75 us, which leaves the loop resting at code 0 with vtune above the window (1.15 V at slow_cold, within 0.11 V of vdd at the other corners), then 2 MHz again; timed from the return until the replica's lead stays within 8 degrees of 90 and vtune within 12 mV (1% of frequency) of its lock before | at most 40 us | 29.0 (fast) | 33.0 | 37.0 (slow) | extracted, `runs/overrange_<corner>.txt` |
| overshoot of vtune after a 1% reference step | at most 30% | 0.07 (fast) | 0.18 | 0.85 (slow_cold) | extracted, CI run (acquire) |
| common-mode overshoot at 0.7 and 1.4 Ical | at most 30% | 0 | 0 | 0 | schematic, `runs/cmfb_lvt_<corner>.txt` |
| bias start-up | at most 10 us | 1.93 (fast) | 2.10 | 2.10 (tt) | schematic, CI run (startup) |
| reference feedthrough at the output (stretch), read 65 to 75 us | at most 50 uV | 0.07 (fast) | 0.45 | 5.84 (slow_cold) | extracted, CI run (function) |
| model bandwidth error | at most 5% | 0.23 (fast) | 0.36 | 0.40 (slow_cold) | model against extracted, `runs/model_<corner>.txt` |
| dynamic range (stretch) | at least 50 dB | **37.2** (slow) | **40.3** | **44.9** (fast) | model, `runs/model_<corner>.txt` |

The acquisition rows from the floor and the ceiling are timed from the release of the fine loop at the end of its range, because the band calibration searches first. In those runs the fine loop is released 28.5 to 29.5 us after pd falls, and the filter is locked 45.5 to 56.5 us after pd falls. No row limits that time.

A reference above the tuning range ends the search at code 0 with vtune at the ceiling, and one below it at code 31 with vtune at the floor. The calibration then rests there and reads its comparator every five reference cycles. When the reference returns into the range, a new calibration starts 2.0 to 3.5 us later, and the acquisition from the top end takes 29.0 to 37.0 us, of which the search is 21 us. A reference that returns while a search is running at the excursion's frequency leaves the bits decided before the return cleared. If that puts the code more than one step from the right one, vtune runs outside the window and the next calibration waits for the window time (64 cycles, 32 us at 2 MHz). No row covers that case. It was run once at tt, with the return 1.9 us into that search: the code came out one step low (7 against 8), and the replica's lead held within 8 degrees of 90 from 18.5 us after the return, with vtune inside the window (`runs/overrange_mid_search_tt.txt`).

The locked gain at 2.1 MHz holds -1.64 to +0.14 dB at the four corners and at every crossing of 1.62 and 1.98 V with -40 and 85 C with typical, slow and fast transistors, each with its corner's resistors and capacitors (extracted, `runs/function_<corner>.txt`, `runs/function_crossings.txt`). The code found runs from 2 at slow to 24 at fast.

At slow with a 2.2 MHz reference the bandwidth is 517 kHz, because the bandwidth is a fixed fraction of the reference frequency (385 and 481 kHz at 1.8 and 2.2 MHz at tt, `runs/ac_<corner>.txt`). The bandwidth row is read at 2 MHz. At fast the whole IP draws 1.70 mW, and 1.54 mW at tt, 1.98 V, -40 C (`runs/function_fast.txt`, `runs/function_crossings.txt`). The power row holds at the typical corner only, as the specification gives it.

## Error budgets

### Centre frequency

The locked centre follows the replica, so its error is the offset between the main filter and the replica's 90-degree point plus the loop's static phase error.

| Term | Size | Source |
|---|---|---|
| main filter against the replica, at the picked code | +0.089% tt, +0.144% slow, -0.119% fast, -0.147% slow_cold; at other codes up to +0.55% (slow, code 0) and +1.16% (slow_cold, code 15) | extracted, filterac_lvt (`runs/filterac_lvt_extracted_*.txt`) |
| detector phase error with mismatch (sigma) | 0.044 degrees | schematic, pdetmm, 8 samples, tt (`runs/pdetmm_samples_tt.txt`) |
| loop-amplifier offset (sigma) | 6.5 mV, 14.8 mrad at the detector's 0.44 V/rad | schematic, loopamp_ac, 8 samples, slow (`runs/loopamp_ac_samples_slow.txt`) |
| whole, nominal | 0.02% slow to 0.17% fast | extracted, `runs/ac_<corner>.txt` |
| whole, worst of 8 samples | 0.21% tt, 0.36% slow, 0.37% fast, 0.27% slow_cold | extracted, CI run (ac) |

### Bandwidth

The bandwidth is set by the coupling capacitor against the node totals and by the termination units (Q of 7 per resonator), both ratios of like elements, since the coupling capacitor is banked with the nodes' code. The integrators' dc gain stays at 60 or more at every lock (schematic, `runs/intsweep_lvt_*.txt`), so the passband keeps its shape over the corners: 408 to 463 kHz (extracted, `runs/ac_<corner>.txt`). The model locked on each corner's block parameters gives the same within 0.4% (`runs/model_<corner>.txt`).

### Noise

The in-band output noise is 126 to 273 uV over the corners (extracted, `runs/ac_<corner>.txt`). With mismatch at slow, one of 8 samples locks at code 1 and gives 294 uV (`runs/ac_slow_samples.txt`). It is highest at slow, where the code, and with it the node capacitance, is lowest. A breakdown by device group has been run on the native design only (`doc/noise.rst`).

### IM3

For one integrator, eq. (16) of Khorramabadi and Gray, "High-frequency CMOS continuous-time filters", gives IM3 = 3/32 (v/(VGS - Vth))^2. The calibration holds the pair's overdrive near 0.247 vdd at every corner, so the whole IP gives -46.8 to -50.2 dBc over the corners (extracted, `runs/im3_<corner>.txt`), against -45.9 to -49.9 dBc for the filter alone at its calibrated code (schematic, `runs/filter_twotone_lvt_*.txt`).

## Power by block

| Block | Power at tt | Source |
|---|---|---|
| whole IP, locked | 869 uW | extracted, `runs/function_tt.txt` |
| bias, two blocks | about 74 uW, 37.0 uW for one | schematic, loopamp_ac, tt (`runs/loopamp_ac.txt`, bias_power_uw) |
| loop amplifier | 32.4 uW | schematic, loopamp_ac, tt (`runs/loopamp_ac.txt`, amp_power_uw) |
| filter, replica, buffers, detector, V-to-I, reference, calibration blocks and input network | 763 uW, the remainder | difference of the above; not separated by block |

## Area

The drawn core (filter, banks, coupling banks, replica, output buffer, twin buffer and code-line buffers) is 649,530 um2 (2,067 x 314 um), from `signoff run signoff/core_lvt.toml`. The detector, loop amplifier, V-to-I, reference, calibration blocks, logic and bias are not drawn.

## Plots

![Locked response at the four corners](response.png)
![Output noise density](noise.png)
![Lock after calibration from both ends of the range, and a 1% reference step](acquire_tt.png)
![Drawn core](core_lvt_layout.png)

The first three are written by `scripts/plots.py` from the waveforms of the CI run (extracted core), and the layout picture by `make layout-lvt`.
