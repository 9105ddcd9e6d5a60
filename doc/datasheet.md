# Hadvane datasheet

Hadvane is a fourth-order gm-C bandpass filter for the IF strip of a low-IF receiver, on SKY130 at transistor level. Two coupled resonators of source-coupled native-pair integrators give a 2 MHz centre, a 400 kHz bandwidth and about 0 dB of passband gain. A replica resonator, a Gilbert phase detector, a two-stage loop amplifier and an exponential V-to-I converter lock the filter's centre to a 1.8 to 2.2 MHz reference, so the centre tracks the reference over process, supply and temperature.

Every figure below names the run that made it and whether it comes from the extracted core (Magic extraction of the drawn filter, replica and buffers, capacitance only, with the detector, loop amplifier, V-to-I, bias and input network as schematics), the schematic or the Verilog-A model. "CI run" is `.ci/run` in a clean clone on commit 33f8977, which runs `signoff run signoff/hadvane.toml` and `signoff run signoff/core.toml`; review runs are recorded in `runs/`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| in_p, in_n | input | IF input, differential, AC-coupled on chip (5.0 pF against 697 kOhm, 45 kHz corner at tt, bench passives); the benches drive it through 1 kOhm per side |
| ref_p, ref_n | input | sine reference, 1.8 to 2.2 MHz, 200 mV peak differential, AC-coupled; the benches drive it through 1 kOhm per side |
| pd | input | power-down, active high, CMOS levels; the loop amplifier is released about 2 us after pd falls; in power-down the loop amplifier draws 0.26 to 0.53 uA 20 us after the supply ramp, decaying (schematic, `runs/loopamp_pd.txt`) |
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

Minimum and maximum are over the four corners. Bold figures miss the specification and stand in `signoff/pending`.

| Row | Specification | Min | tt | Max | Source |
|---|---|---|---|---|---|
| centre error, with mismatch | at most 2% | 0.41 (tt) | 0.41 | 1.48 (slow) | extracted, CI run (ac) |
| lock range, 1.8 and 2.2 MHz | at most 2% | 0.14 (tt) | 0.27 | 1.37 (slow) | extracted, CI run (ac) |
| -3 dB bandwidth | 320 to 500 kHz | 409 (fast) | 415 | 448 (slow) | extracted, CI run (ac, core_ac) |
| in-band output noise, 1.8 to 2.2 MHz | at most 300 uV | 134 (slow) | 148 | 148 (tt) | extracted, CI run (ac) |
| IM3, two tones of 20 mV peak differential each, read 65 to 85 us with the lock held | at most -40 dBc | **-24.3** (fast) | -45.5 | -54.6 (slow) | extracted, CI run (im3) |
| PSRR at 2 MHz, with mismatch | at least 35 dB | 47.7 (slow) | 51.7 | 53.4 (fast) | extracted, CI run (ac) |
| power | at most 1.4 mW | | 0.758 mW | | extracted, CI run (function, tt) |
| gain at 2.1 MHz, locked from power-up, read 65 to 75 us | -3 to 3 dB | **-4.79** (slow) | -1.98 | -0.28 (slow_cold) | extracted, CI run (function) |
| gain at 2.1 MHz at 85 C, tt at 1.8 V and ff at 1.98 V | -3 to 3 dB | **-8.13** (ff) | **-6.18** | | extracted, CI run (function_hot) |
| acquisition from the floor, from pd release until the replica's high-pass output stays within 8 degrees of 90 degrees (about 1% of frequency) | at most 40 us | 12.0 (fast) | 17.0 | 28.0 (slow_cold) | extracted, CI run (acquire) |
| acquisition from the floor after pd is held 20 us past the supply ramp, timed as above | at most 40 us | 17.5 (tt) | 17.5 | 36.0 (slow_cold) | extracted, CI run (acquire, row acquisition_settled_pd) |
| acquisition from the top, from the release of vtune preset to vdd - 0.3 V until the replica's high-pass output stays within 8 degrees of 90 degrees (about 1% of frequency) | at most 40 us | 13.0 (fast) | 17.5 | 26.0 (slow) | extracted, CI run (acquire) |
| overshoot of vtune after a 1% reference step | at most 30% | 0.25 (tt) | 0.27 | 7.7 (fast) | extracted, CI run (acquire) |
| common-mode overshoot, the V-to-I's floor and ceiling current | at most 30% | 0 | 0 | 0 | schematic, CI run (cmfb) |
| bias start-up | at most 10 us | 1.93 (fast) | 2.10 | 2.10 (tt) | schematic, CI run (startup) |
| reference feedthrough at the output (stretch), read 65 to 75 us | at most 50 uV | 0.04 (fast) | 0.19 | 1.50 (slow_cold) | extracted, CI run (function) |
| model bandwidth error | at most 5% | 0.05 (tt) | 0.05 | 0.98 (slow_cold) | model against extracted, CI run (model) |
| dynamic range (stretch) | at least 50 dB | **31.4** (fast) | **40.6** | **47.7** (slow) | model, CI run (model) |

IM3 at fast and the passband gain at slow come from one cause: the native pair's saturation margin is only its threshold, which caps the integrators' dc gain near 21 at the slow lock, and the overdrive that IM3 needs at fast does not fit one pair together with the slow corner's gate voltage (design review, finding R8). The model bench's figures are from the CI run (model parameters from schematic block runs and the extracted core's capacitors); the model's dynamic range is optimistic at slow and pessimistic at slow_cold, where its IM3 is 8.3 dB below and 6.7 dB above the transistors' (see IM3 below).

The same cause fails the locked gain at 85 C with typical and fast transistors, which the four corners leave out: at 2.1 MHz it is -6.18 dB at tt, 1.8 V, 85 C and -8.13 dB at ff, 1.98 V, 85 C, against -3 to 3 dB (extracted, row function_hot, `runs/function_settled_window.txt`). Those conditions fail; they stand in `signoff/pending`.

Acquisition from the floor after pd has been held 20 us past the supply ramp takes 36.0 us at slow_cold, 17.5 us at tt, 28.0 us at slow and 20.0 us at fast (extracted, row acquisition_settled_pd, `runs/acquire_pd_clamp.txt`). In power-down the loop amplifier holds its first stage near the output device's threshold, so the time does not grow with the length of power-down. With 8 mismatch samples at slow_cold it takes 30.5 to 43.5 us, and one sample has not locked 46 us after release (`runs/acquire_settled_pd_slow_cold_samples.txt`); that spread is open in `signoff/pending`.

## Error budgets

### Centre frequency

The locked centre follows the replica, so its error is the offset between the main filter and the replica's 90-degree point plus the loop's static phase error.

| Term | Size | Source |
|---|---|---|
| main filter against the replica, systematic | +0.08% tt, +0.91% slow, +0.18% fast | extracted, filterac (`runs/filterac_extracted_*.txt`) |
| main filter against the replica, mismatch (sigma) | tails 0.074%, loads 0.069%, natives 0.009%, MIM 0.005% | schematic, filter_mismatch one group at a time, tt (`runs/filter_mismatch_groups_tt.txt`) |
| detector phase error with mismatch (sigma) | 0.044 degrees | schematic, pdetmm, 8 samples, tt (`runs/pdetmm_samples_tt.txt`) |
| loop-amplifier offset (sigma) | 6.5 mV, 14.8 mrad at the detector's 0.44 V/rad; with each corner's replica Q (6.20 tt, 4.85 slow, 7.00 fast, 6.95 slow_cold) that is 0.12%, 0.15%, 0.11% and 0.11% of centre; the worst of 8 samples at slow, -13.3 mV, is 0.31% | schematic, loopamp_ac, 8 samples, slow (`runs/loopamp_ac_samples_slow.txt`); replica Q from the phase slope at lock, extracted, filterac (`runs/filterac_extracted_*.txt`); centre error = phase error / 2Q |
| whole, worst of 8 samples | 0.41% tt, 1.48% slow, 0.74% fast, 0.77% slow_cold | extracted, CI run (ac) |

### Bandwidth

The bandwidth is set by the coupling capacitor against the node totals and by the termination units (Q of 7 per resonator), both ratios of like elements. The extracted core has 14.9, 12.8 and 12.5 units of wiring on x1, x2 and hp on top of about 90 MIM units a node (model_caps, tt). Finite integrator gain, which is near 43 at tt and falls to about 21 at the slow lock, widens the passband and lowers its peak, which is why slow gives 448 kHz against 415 kHz at tt (extracted, CI run).

The model locked on the corner's block parameters reproduces the transistors' bandwidth within 0.9% (model bench), and locked at 1.8, 2.0 and 2.2 MHz it gives 374, 414 and 455 kHz at tt and 406, 448 and 495 kHz at slow (`runs/model_records.txt`), so the bandwidth scales with the reference as a constant fraction of it.

| Term | Size | Source |
|---|---|---|
| coupling and termination ratios (design) | 400 kHz at 2 MHz nominally | schematic unit counts |
| wiring on the resonator nodes | 11 to 15 units of about 90 per node | model_caps on the extracted core, tt |
| finite integrator gain | about 43 at tt, about 21 at the slow lock; slow is 448 kHz against 415 at tt | block runs (model bench); extracted, CI run |
| whole | 409 to 448 kHz over the corners | extracted, CI run |

### Noise

In-band output noise from 1.8 to 2.2 MHz by device group (schematic, filter_noise, `doc/noise.rst`): input pairs 99.1 uV and PMOS loads 95.9 uV at tt (49% and 46% of the power), 78.0 and 97.7 uV at slow; common-mode devices, buffers and bias resistors together under 6% of the power. The whole IP gives 134 to 148 uV over the corners (extracted, CI run).

### IM3

For one integrator, eq. (16) of Khorramabadi and Gray, "High-frequency CMOS continuous-time filters", gives IM3 = 3/32 (v/(VGS - Vth))^2. The filter raises the swing at the integrator inputs above the tone amplitude by the resonators' gain, and the native pair locks at fast with about 0.18 V of overdrive, so the filter alone gives -23.3 dBc at fast with the tail current held at the fast lock (schematic, filter_twotone, `runs/filter_twotone_fast.txt`) and the whole IP -24.3 dBc (extracted, CI run).

The model, which carries only the pair's compression of eq. (17), gives -44.3, -23.4, -39.7 and -62.9 dBc at 20 mV tones at tt, fast, slow_cold and slow (`runs/model_records.txt`, interpolated), against the transistors' -45.5, -24.3, -46.4 and -54.6 dBc with the lock settled (extracted, im3 bench, `runs/im3_settled_window.txt`): within 1.2 dB at tt and fast, 6.7 dB high at slow_cold and 8.3 dB low at slow. What else sets IM3 on the transistors at slow and slow_cold was not isolated. Its -40 dBc point is at 25.6, 75.2, 7.6 and 19.6 mV tones at tt, slow, fast and slow_cold.

## Power by block

| Block | Power at tt | Source |
|---|---|---|
| whole IP, locked | 758 uW | extracted, CI run (function) |
| bias | 37.0 uW | schematic, loopamp_ac, tt (`runs/loopamp_ac.txt`, bias_power_uw) |
| loop amplifier | 32.4 uW | schematic, loopamp_ac, tt (`runs/loopamp_ac.txt`, amp_power_uw) |
| filter, replica, buffers, detector, V-to-I and input network | 689 uW, the remainder | difference of the above; not separated by block |

## Area

The drawn core (filter, replica, output buffer and twin buffer) is 279,388 um2 (1,231 x 227 um), with 12,336 fF of wiring capacitance summed over every net (CI run, `signoff run signoff/core.toml`). The detector, loop amplifier, V-to-I and bias are not drawn.

## Plots

![Locked response at the four corners](response.png)
![Output noise density](noise.png)
![Lock from both ends and a 1% reference step](acquire_tt.png)
![Drawn core](core_layout.png)

The first three are written by `scripts/plots.py` from the waveforms of the CI run and the layout picture by `make layout`.

![IM3 against tone amplitude, model](model_im3.png)

The IM3 plot is written by `scripts/model_records.py` (`make model`).
