Design review
=============

The plan was reviewed before design work by working concrete cases through it, and a second
set of cases was raised later by reading the plan against the specification. After the first
transistor-level cut the plan was revised (native input pair, output buffer, exponential V-to-I,
acquisition path, one-unit vcm) and the revision was reviewed again. The tables keep each
finding in the project's own words, its severity, the fix, and the test or run that covers it
with that run's result. "run" is the whole ``signoff run signoff/hadvane.toml``; "sim BENCH
CORNER" is ``signoff sim`` of one bench, and recorded review runs are in ``runs/``. The results
of the first two tables are from the first cut's schematic and are kept as they were measured;
the first cut no longer exists in this form.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - IM3 at the fast corner: with Vov 0.17 V one pair gives -58 dBc at 20 mV tones, and the
       nodal sum of seven transconductors about 17 times that, -34 dBc against -40.
     - serious
     - LVT input pair sized for 0.45 V of overdrive at the typical lock, so about 0.26 V at
       fast; tail and loads sized for small saturation voltages; no margin is claimed.
     - im3 bench at every corner (run); one-pair two-tone at the fast lock
       (``runs/twotone_fast.txt``); tail and load margins at the slow 2.2 MHz lock current
       (``runs/intsweep_slow.txt``).
     - im3 -53.7 dBc at tt and -40.7 dBc at fast (met, 0.7 dB of margin); -14.3 dBc at
       slow and -13.5 dBc at slow_cold (open, the filter does not lock there). One pair at
       fast: -66.4 dBc at its lock overdrive and -65.9 dBc at 0.26 V. At slow the tail keeps 19 mV and the load 52 mV at
       the lock current (11 uA), but both go negative above it.
   * - 2
     - PMOS loads on a fixed bias while the tail moves 4.7:1, so the triode sinks would have
       to take up to 64% of the load current at fast and nothing at slow, and the common
       mode would fall toward 0.6 V at slow.
     - serious
     - vbp comes from the V-to-I as a vdd-referred diode carrying 1.1 times the half-tail;
       the NMOS sinks take only the excess. The loads are cascoded, and the common mode
       follows the pair's gate-source voltage (a fixed level does not fit, see
       ``doc/failures.rst``).
     - Integrator sweep over the floor-to-ceiling current at slow and fast
       (``runs/intsweep_slow.txt``, ``runs/intsweep_fast.txt``); cmfb bench at every corner
       (run).
     - Common mode 0.73 to 1.25 V at fast and 0.73 to 1.46 V at slow. At fast every margin
       stays positive (tail 38 mV, load 80 mV). At slow the tail and load margins reach -17 and
       -68 mV at the ceiling (open). cmfb overshoot 0% at all four corners (met).
   * - 3
     - Lock from the ends of the tuning range took 50 to 300 us, because a multiplier on the
       high-pass node gives almost no error off tune, and the V-to-I had a dead zone.
     - serious
     - Both detector inputs limited, so the detector measures phase alone and saturates off
       tune; V-to-I without dead zone (vtune at vss gives the floor); loop amplifier released
       2 us after pd, after the bias surge.
     - acquire bench, tune_start 0 and 1, every corner (run); at fast with 1.8 MHz
       (``runs/acquire_fast_1p8mhz.txt``) and slow with 2.2 MHz
       (``runs/acquire_slow_2p2mhz.txt``).
     - From the floor: 21.5 us at tt, 34.0 us at fast and 35.8 us at fast with 1.8 MHz (met);
       no lock within the record at slow and slow_cold, or at slow with 2.2 MHz. From the top:
       no lock within the record at
       any corner, because the amplifier slews at 8 to 12 mV/us and the V-to-I is flat above
       1.25 V (open).
   * - 4
     - At the top of the range the replica's error could fall below the detector offset, so a
       part could rest at the rail and never relock after a reference dropout.
     - serious
     - Limited detector inputs with AC coupling between limiter stages; a ceiling below 1.6
       times the highest lock point.
     - acquire at fast with 1.8 MHz, tune_start 1 (``runs/acquire_fast_1p8mhz.txt``); relock
       run with the reference held off for 30 us (``runs/relock_tt.txt``); V-to-I sweep
       (``runs/vtoisweep_fast.txt``).
     - Ceiling 4.44 MHz at fast, above the 3.52 MHz aim (open). From the top no lock within
       the record (open, see 3). With the reference absent vtune stayed at 0.07 V and did not
       rail; the loop relocked 26.4 us after the reference returned (tt, met). No mismatch
       samples were run on the acquire bench.
   * - 5
     - The V-to-I could not reach the lock current at slow with 2.2 MHz.
     - serious
     - The V-to-I steers a bias-derived current between a floor and a ceiling.
     - V-to-I sweep at slow and fast (``runs/vtoisweep_slow.txt``,
       ``runs/vtoisweep_fast.txt``); ac bench at slow with 2.2 MHz prints vtune (run).
     - Ceiling 2.51 MHz at slow, floor 0.69 MHz at slow and 0.94 MHz at fast (met). At slow
       with 2.2 MHz vtune sits at 0.91 V, clear of its 1.5 V rail, but the centre is 5.7% off
       because the integrator's gain collapses there (open, see 2).
   * - 6
     - The main filter's geometric centre sits 1.0% above gm/C, where the replica crosses 90
       degrees, so the centre error reached 2.1 to 2.6%.
     - serious
     - Every main-filter node total 1.0% above the replica's, counted in 53 fF MIM units; the
       replica's high-pass node trimmed for Cin and the detector's 44 fF input; centre taken
       as the geometric mean of the -3 dB edges.
     - filterac bench, filter .ac with the replica at the same bias
       (``runs/filterac_tt.txt``); ac bench at tt (run).
     - Main centre -0.09% from the replica's 90-degree point (filterac, tt); locked centre
       error 0.21% at tt without mismatch (met).
   * - 7
     - The detector offset could not hold 0.5%: quad and loop-amplifier offsets each about
       1.8% at 3 sigma.
     - serious
     - Limited inputs; identical limiters, the reference divided down to the lock amplitude
       of the high-pass node so both limiters run at the same delay; two Gilbert cells with
       swapped inputs on shared loads.
     - pdetmm bench with 8 mismatch samples (``runs/pdetmm_samples_tt.txt``); ac bench with 8
       mismatch samples at every corner (run).
     - Detector zero -0.107 to +0.027 degree (sigma 0.044), about 0.01% of centre. Locked
       centre with mismatch: 1.03% worst at tt (met), 2.17% worst at fast (open), where the
       output load of case 3 below already costs about 1.2%.
   * - 8
     - Loop gain spread about 12:1 put the crossover next to the replica's envelope pole at
       fast with 1.8 MHz.
     - moderate
     - V-to-I gain within a smaller spread; loop amplifier with its zero near 60 kHz and an
       input transconductance low enough for the fast corner.
     - acquire overshoot at fast with 1.8 MHz and slow with 2.2 MHz (``runs/``); V-to-I sweeps.
     - The V-to-I gain d(ln f0)/d(vtune) is 0.56 to 0.95 /V at slow and 2.09 to 2.62 /V at
       fast, 4.7:1 across corners against 3:1 (open). Overshoot after the 1% step is 0.1% at
       tt, 14.6% at fast and 20.3% at fast with 1.8 MHz (met). At slow with 2.2 MHz the loop
       had not locked within the record, so the 4.0% printed there does not judge stability.
       A loop-gain .ac with the loop broken at vtune is not built.
   * - 9
     - The overshoot figure read the 4 MHz detector product.
     - moderate
     - Overshoot on vtune averaged over 250 ns; second detector pole at 902 kHz.
     - acquire bench prints the averaged and the raw overshoot (run).
     - tt: 0.09% averaged against 0.51% raw; fast: 14.6% against 16.1% (met).
   * - 10
     - CI time: the acquisition from the top at fast broke the run's time-out on its own.
     - serious
     - Whole-IP transients within 70 us; faults aimed at short benches.
     - CPU time of one whole-IP run (``runs/cputime_function_tt.txt``); total time of the run.
     - One whole-IP run (function bench, 55 us, tt) took 52 CPU-seconds. The whole CI run took
       8.7 minutes on 8 cores (66 CPU-minutes).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 22 22 22

   * - #
     - Case
     - Fix
     - Test or run
     - Result
   * - 1
     - Limiter offset can hold a limiter to one side when the replica, at the top of its
       range, gives only about 1 mV, so the loop may never lock from the ceiling.
     - Each limiter stage is AC-coupled to the next, so offsets do not accumulate; lock is
       counted only when the replica's high-pass node is within 8 degrees of 90 (1% of
       frequency), which is the replica at the reference frequency.
     - pdetmm, 0.7 mV on the high-pass input with 8 mismatch samples
       (``runs/pdetmm_samples_tt.txt``); acquire, tune_start 1 (run).
     - The detector still gives 0.352 to 0.366 V of its 0.69 V full scale with 0.7 mV
       (sign right in every sample). Lock from the top fails for slew, not offset (open); the
       acquire bench has not been run with mismatch samples from the ceiling (listed).
   * - 2
     - The centre and model error rows have only a maximum, so a large negative error would
       pass.
     - f0_error_pct is the magnitude of the error against the reference applied in that run
       (its frequency is read from the source); the model bench will do the same.
     - pytest ``test_centre_error_is_a_magnitude_either_side`` (1.9 and 2.1 MHz give 5% each).
     - Passes. The model is not built (listed).
   * - 3
     - The 2 pF output load does not follow the MIM corner, so resonator 2 moves against the
       replica by about 0.9% of centre for 10% of MIM, which the centre budget omits.
     - The benches load each output with a fixed 2 pF that is no kit device, so the row sees
       the error. The node totals are not raised yet.
     - filterac, main centre against the replica's 90-degree point at the same bias, at
       fast (cap low) and slow (cap high) (``runs/filterac_fast.txt``,
       ``runs/filterac_slow.txt``); ac bench at fast (run).
     - The case holds: the main centre sits 1.44% below the replica at fast and 1.13% above
       it at slow, against -0.09% at tt, and the locked centre at fast is about 1.2% low
       without mismatch. Raising the node totals enough would exceed the power limit, so the
       likely fix is a change of architecture (an output buffer that hides the 2 pF from
       resonator 2), which needs its own review. Open (listed).

Findings of the review after the first cut
------------------------------------------

Results are from the revised design. "extracted" means the drawn core's extraction with the
other blocks as schematics, which is what every whole-IP bench now simulates; "schematic"
means the core's schematic (block benches that include the integrator directly, and runs made
before the core was drawn).

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - Lock from the ends misses 40 us, because the linear loop retunes ln f0 at most at
       omega_i/8.9 per second and the slow corner has the farthest lock point.
     - serious
     - Exponential V-to-I over a range of about 0.8 of the lowest lock point to 1.15 times
       the highest; an acquisition pair in the loop amplifier that drives the first stage only
       above about a third of the detector's full scale.
     - acquire at every corner from both ends (run); loop gain with the loop broken at vtune
       by series injection (``runs/loopgain_*.txt``).
     - Lock from both ends within 40 us at every corner (extracted, CI run): from the floor 17.0,
       24.0, 12.0 and 28.0 us, from the top 17.5, 26.0, 13.0 and 22.0 us at tt, slow, fast and
       slow_cold, with the loop amplifier's power-down clamp (D2); overshoot of the 1% step at
       most 7.7% (fast). The acquisition path was tried
       with five, three and two pull units against five push units and a 5 uA output sink: five
       and three left fast mismatch samples in a limit cycle, and two took 41.0 us from the floor
       at slow_cold. The kept design sinks 10 uA and pushes and pulls with three units each (see
       the failure notes). Loop gain (extracted, ``runs/loopgain_*.txt``, tones from 12.5 to
       200 kHz): unity at 39.3, 30.2, 88.5 and 26.8 kHz with 84.9, 90.6, 59.8 and 89.6 degrees
       of margin at tt, slow, fast and slow_cold. At 25 kHz the gain spreads from +10.2 dB at
       fast to +0.7 dB at slow_cold, 2.98:1 against the plan's 3:1. From the ceiling with 8
       mismatch samples every loop locks, in 18.5 to 35.0 us at slow and 10.0 to 19.5 us at fast,
       with settled leads of 89.3 to 93.1 and 87.8 to 93.2 degrees
       (``runs/acquire_*_ceiling_samples.txt``, extracted, with the power-down clamp). Three samples had been listed as settling at 101.9, 79.8 and 99.2 degrees,
       outside the 90 +- 8 degree band, but those leads were read from rising crossings alone,
       which carry the replica's dc offset; with the mean of rising- and falling-edge leads
       they lock (see the failure notes).
   * - R2
     - A ceiling at 1.6 times the highest lock point pushes the loads out of saturation and
       collapses the replica's Q, so the loop crawls from the top.
     - serious
     - Ceiling at 1.15 times the highest lock point (16.7 uA per unit pair at slow); vctl also
       clamped by a one-unit headroom replica.
     - intsweep at slow, slow_cold and fast (``runs/intsweep_*.txt``); vtoisweep at slow and
       fast (``runs/vtoisweep_*.txt``); relock after the reference is held off (relock bench).
     - Margins positive from floor to ceiling at every corner: at slow the tail keeps 31 mV,
       the pair 22 mV and the load 141 mV, but the dc gain falls from 38 to 13 at the ceiling
       (schematic, see R8). The clamp does not engage inside the range at slow or fast. With
       the reference held off from power-up vtune sits at 0.008 V, and the loop relocks 19.9 us
       after the reference returns (relock, tt, extracted).
   * - R3
     - Only a native follower fits the output common mode, and its body on the substrate
       lowers its gain.
     - moderate
     - Native followers with an identical unloaded twin on the replica's high-pass node; the
       buffer's gain counted in gm_in.
     - function at every corner (run).
     - The follower's gain is 0.80, not the 0.89 of the plan, so gm_in is 2.5 units.
       Gain at 2.1 MHz from power-up (extracted, CI run): -1.98 dB at tt, -0.54 at fast,
       -0.28 at slow_cold, and -4.79 dB at slow (open, see R8).
   * - R4
     - Loads quieter than the pair do not fit 1.62 V, so the loads make about as much noise as
       the pair.
     - moderate
     - Loads at about 0.4 V of overdrive at the slow ceiling; node total sized for the noise
       at 85 C.
     - noise by device group at tt and slow (noise document, filter_noise, schematic); ac at
       every corner (run).
     - Pairs and loads each give about half of the noise power: 141 uV at tt and 128 uV at
       slow (filter_noise, schematic). Whole IP (extracted, CI run): 148, 134, 146 and 134 uV
       at tt, slow, fast and slow_cold, at least 6 dB under the limit.
   * - R5
     - A core-alone bench with an ideal servo would put an ideal amplifier inside the loop.
     - moderate
     - core_ac is the ac deck under ``signoff/core.toml``, with the schematic detector, loop
       amplifier, V-to-I and bias around the extracted core.
     - core_bandwidth (``signoff run signoff/core.toml``, CI).
     - core_bandwidth on the extracted core (CI run): 415, 448, 409 and 425 kHz at tt, slow, fast and slow_cold (met); drc, lvs and pex pass.
   * - R6
     - A 2 us power-down pulse while locked left the first cut unlocked 43 us after release.
     - serious
     - Power-down releases the loop amplifier 2 us after the bias, and the acquisition path
       brings vtune back from vss.
     - pdpulse bench, a 2 us pulse while locked (``runs/pdpulse_*.txt``).
     - With the pulse at 45 us, after the 40 us that lock from power-up may take, the loop
       relocks 19.0, 24.5, 11.5 and 30.0 us after release at tt, slow, fast and slow_cold
       (extracted, ``runs/pdpulse_*.txt``, with the loop amplifier's power-down clamp).
   * - R7
     - The cmfb bench biased the integrator at the typical current at every corner.
     - moderate
     - The cmfb bench drives the integrator from the bias block and the V-to-I with vtune at
       the bottom and the top (vdd - 0.3 V) of its range, so it runs at the V-to-I's own floor
       and ceiling at each corner (1.05 and 16.4 uA per unit pair at slow), and prints the
       worse overshoot.
     - cmfb_stability (run).
     - Overshoot 0% at floor and ceiling at every corner (schematic, CI run).
   * - R8
     - The native pair's drain sits at its gate's common mode, so its saturation margin is
       only its threshold (22 to 55 mV at slow, -23 mV at ff, 1.62 V, 85 C), which caps the
       integrator's dc gain near 21 at the slow lock. IM3 needs the overdrive that this device
       cannot reach at fast: it locks at fast with about 0.18 V in moderate inversion, and the
       filter gives -23 dBc against -40 (found while building the revised design).
     - serious
     - None within a single source-coupled pair: the overdrive spreads about 3:1 over the
       corners and the reference range whatever the device, and the gate voltage that fits
       at slow does not leave the overdrive that IM3 needs at fast. Three designs were tried:
       the first cut's LVT pair (IM3 met at fast, slow corner not working), the native pair
       at W/L 1/4 a unit (slow working, -23.3 dBc at fast), and at W/L 1/8 (-57.8 dBc for one
       integrator at fast, no 2.2 MHz lock at slow). The W/L 1/4 design is kept.
     - im3 and function at every corner (run); filter_twotone (``runs/filter_twotone_*.txt``,
       schematic); intsweep at slow; crossings (``runs/crossings.txt``).
     - On the native design IM3 at fast was -24.3 dBc (limit -40) and gain at slow -4.79 dB (limit -3) (extracted,
       ``runs/im3_settled_window.txt``, ``runs/function_settled_window.txt``); tt, slow and
       slow_cold meet IM3 (-45.5, -54.6, -46.4 dBc). The gain fails at 85 C with typical and
       fast transistors too (D1). At slow
       the main filter also sits 0.91% above the replica (filterac, extracted); the centre
       error with mismatch is at most 1.48% at slow and 0.77% elsewhere (met, CI run on 33f8977). Revision 3 below
       replaces the pair; its filter alone gives -45.9 dBc or better at every corner and a
       slow-corner peak of +0.58 dB (filter_twotone_lvt and filterac_lvt, schematic). The whole
       IP now runs that design: IM3 -46.8 to -50.2 dBc and gain -1.50 to +0.14 dB at the four
       corners (extracted, ``runs/im3_<corner>.txt``, ``runs/function_<corner>.txt``). Closed.

Revision 3: held overdrive, capacitor banks and band calibration
----------------------------------------------------------------

The native pair's overdrive at lock spread 5.3:1 over the corners (0.137 V fast, 0.338 V tt,
0.724 V slow, eq. (3) at the extracted lock currents), which left IM3 at fast and the slow
passband open (R8). The plan was revised: one nfet_01v8_lvt device a unit, a calibration current
Ical held at a design overdrive of 0.247 vdd by a constant-overdrive reference, a base MIM and a
five-bit switched MIM bank on every resonator node and on Ck, and a successive-approximation band
calibration in synthesisable SystemVerilog. Two readers worked cases through the revised plan
(W1 to W4 on a first version with a width code, B1 to B8 on the capacitor-bank version). The
blocks were then built and run alone; N1 to N8 are what those block runs showed against the
plan's numbers. Every result here is from the schematic of one block with ideal bias in its
bench unless it says otherwise. The whole circuit was then assembled from them (``doc/hadvane_lvt.rst``), and every whole-IP
row now runs it with the drawn core as its extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 22 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - W1
     - A fixed calibration current leaves the overdrive spreading with the MIM corner and the
       reference: 0.48 to 0.60 V at ss, 1.62 V, 85 C with 1.8 MHz against 0.43 V that the stack
       allows.
     - serious
     - Hold the overdrive, not the current: Ical proportional to the unit's mobility from a
       constant-overdrive reference.
     - ovref_dc at six corners (``runs/ovref_dc_*.txt``); intsweep_lvt at the ceiling
       (``runs/intsweep_lvt_*.txt``).
     - The reference holds the unit's 2Id/gm within -1.4% to +1.9% of 0.247 vdd at tt, slow,
       fast, slow_cold, ff 85 C 1.62 V, ff -40 C 1.62 V and ss 85 C 1.98 V.
   * - W2
     - A calibration current from the beta multiplier moves with the resistor corner (slow_cold
       would get 0.66 of slow's current, 0.28 V of overdrive, about -37 dBc).
     - serious
     - As W1; the reference's divider is a ratio of like resistors.
     - ovref_dc; im3 at every corner (run, once the whole circuit is built).
     - Ical 4.27, 2.44, 8.09 and 4.61 uA at tt, slow, fast and slow_cold, within 2.9% of the
       ideal search in intsweep_lvt. im3: open.
   * - W3
     - A binary width code per unit cannot be drawn: its least group would be 0.05 to 0.26 um
       wide.
     - serious
     - Code the node capacitance; one device a unit.
     - drc and lvs of the redrawn core (run).
     - Open: the core is not redrawn yet.
   * - W4
     - 75 us whole-IP transients with more devices and a logic process would take CI past 35
       minutes.
     - serious
     - Whole-IP transients at most 55 us, the logic's clock gated off after calibration, CPU
       time of one whole-IP transient measured before layout.
     - bandcal_cosim (``runs/bandcal_cosim_tt.txt``); function_lvt at tt
       (``runs/cputime_function_lvt_tt.txt``).
     - The calibration alone through d_cosim costs 0.27 s of analysis time in a 20 us run. The
       whole IP with the logic in d_cosim costs 1,603 s of analysis time for 55 us at tt, about
       nine times the native function bench's 180 s (schematic).
   * - B1
     - A fixed Ck while the node capacitance follows the code moves k = Ck/C 4.7:1.
     - serious
     - Ck banked with the same code and ratios through CMOS switches.
     - ckbank_ac at tt and slow_cold (``runs/ckbank_ac_*.txt``); filterac_lvt at the lowest
       and highest code.
     - k = 0.1417, 0.1411 and 0.1410 at codes 0, 15 and 31 at tt, but 0.157, 0.148 and 0.146 at
       slow_cold (N4).
   * - B2
     - Headroom budgeted at the design point only leaves tail and loads out of saturation one
       step above it at slow_cold.
     - serious
     - Margins budgeted at the V-to-I's ceiling; wide tails and loads near 0.2 V.
     - intsweep_lvt from 0.7 to 1.4 Ical at tt, slow, fast, slow_cold and ff 85 C 1.62 V.
     - Every device saturated at every point: tail margin at least 50 mV (ff 85 C 1.62 V), pair
       drain margin at least 433 mV, load margin at least 313 mV. The dc gain at the ceiling is
       53.5 at slow_cold against the aim of 60 (N2).
   * - B3
     - With the clock stopped nothing counts how long vtune rests at a rail, so a reference
       moved after calibration leaves f0 off until pd.
     - serious
     - A continuous-time window comparator on vtune wakes the clock; outside for a counted
       time starts a new calibration.
     - logic bench case (``doc/bandcal.rst``); whole-IP run with the reference stepped 1.8 to
       2.2 MHz while locked (open).
     - The logic recalibrates 64 to 68 reference cycles after the window opens, and two brief
       pulses cause no recalibration (logic, Icarus). The analog window comparator and the
       whole-IP step are open.
   * - B4
     - Four binary bits with a least step of 0.15 span only 3.25:1 against the 4.7:1 needed.
     - moderate
     - Five bits, range counted on the node total including bottom plates.
     - bank_ac at tt and slow (``runs/bank_ac_*.txt``).
     - Range 4.88 (tt) and 5.18 (slow) with 1.2 pF of fixed node capacitance; monotonic over
       the 32 codes. See N3 for the least step.
   * - B5
     - A main-to-replica trim in the base capacitor is exact at one code only.
     - moderate
     - Each main group 1.01 times its replica group (5.025 um units).
     - bank_ac; filterac_lvt at three codes.
     - Main over replica 1.0080, 1.0094 and 1.0096 at codes 0, 15 and 31 (slow): code 0 is low
       because the switches are equal. filterac_lvt: open.
   * - B6
     - .ac, .noise and PSRR cannot run a calibration.
     - moderate
     - The ac deck holds the code lines at the code its own locked transient found.
     - ac deck output (run).
     - Open: the ac deck is not yet rebuilt around the calibration.
   * - B7
     - Ical proportional to (k vdd)^2 carries the 2 MHz supply ripple into every tail.
     - moderate
     - The reference's output mirror gate is low-passed near 6.6 kHz (see N6).
     - ovref_psrr at tt and slow (``runs/ovref_psrr_*.txt``); psrr with mismatch (run).
     - 291 ppm/mV of Ical at 2 MHz at tt, 5.6 dB below Ical proportional to vdd (N6). psrr:
       open.
   * - B8
     - The first trial at slow resonates near 0.65 MHz (3.4 us), so five bits take about 9.8 us
       of settling alone.
     - moderate
     - Reset to the first trial code during the bias wait; each bit's wait a parameter.
     - logic bench; acquisition at every corner (run).
     - The RTL resets to 10000 and waits a counted start time after the reference appears
       (``doc/bandcal.rst``). acquisition: open.
   * - N1
     - The plan's "W/L about 1/2 a unit" for the LVT pair would need about 19.5 uA a unit pair
       at tt to reach 0.445 V of overdrive, five times the power budget.
     - serious
     - W/L 0.72/7 (about 1/10), L from eq. (14) at the design overdrive (6.97 um), so Ical is
       4.0 to 4.2 uA a unit pair at tt (``doc/input_pair_length.rst``).
     - lvt_device (``runs/lvt_device_*.txt``); intsweep_lvt.
     - Ical 4.21 uA at tt with the overdrive at 445 mV.
   * - N2
     - At the V-to-I's ceiling at slow_cold the LVT integrator's dc gain is 53.5 against the
       aim of 60, because the load's output conductance rises as its drain room shrinks;
       longer loads did not help, and longer common-mode devices trade that gain against the
       tail margin at ff 85 C 1.62 V.
     - moderate
     - Not fixed in the integrator. The filter locks at 0.91 to 0.99 Ical at the four corners,
       where the gain is above 60, and the passband stays within its targets (filterac_lvt).
     - intsweep_lvt at slow_cold (``runs/intsweep_lvt_slow_cold.txt``); filterac_lvt at four
       corners (``runs/filterac_lvt_*.txt``).
     - Open at the ceiling: 53.5 at 1.4 Ical, 65.4 at 0.7 Ical. At the locks the main filter's
       peak is -0.99 to +0.58 dB and its bandwidth 386 to 420 kHz (schematic).
   * - N3
     - Five binary bits cannot give both a 4.7:1 range and a least step of at most 1.1:
       1 + 31 r >= 4.7 needs r >= 0.119, a first step of 1.12.
     - moderate
     - The range is kept and the first step is 1.125 (tt) to 1.135 (slow); the fine range
       absorbs it (N5).
     - bank_ac.
     - Largest step 1.125 at tt, 1.135 at slow.
   * - N4
     - At cap high (slow, slow_cold) k = Ck/C reaches 0.157 at code 0 against 0.141, and the X
       nodes sit 1.4% short of the replica, because the fixed device capacitance and Ck's switch
       capacitance do not scale with the MIM corner.
     - moderate
     - None needed: the main X nodes carry trims for what only the replica's node has, and the
       residue is a +0.1 to +0.2% offset at slow and slow_cold against tt and fast.
     - ckbank_ac at slow_cold; filterac_lvt at slow and slow_cold.
     - Bandwidth 419.8 kHz at slow and 417.4 kHz at slow_cold, centre offset +0.093% and +0.167%
       (schematic).
   * - N5
     - The plan's fine range of 0.7 to 1.4 Ical is centred on the calibration current, but the
       search truncates, so the lock lies between 0.79 and 1.0 Ical, and a one-step comparator
       error needs 0.62 to 1.27 Ical: 0.7 to 1.4 does not cover it.
     - serious
     - The V-to-I's floor at most 0.6 Ical and its ceiling at least 1.3 Ical; the window
       comparator set from the vtune of 1/1.27 and 1.27 Ical.
     - vtoisweep_lvt at six corners (``runs/vtoisweep_lvt_*.txt``); filterac_lvt prints the
       lock current over Ical.
     - Floor 0.33 to 0.48 Ical and ceiling 1.47 to 1.55 Ical at every corner; the four locks
       need 0.908 to 0.993 Ical, and slow's lowest code needs 0.697 Ical (schematic).
   * - N6
     - Low-passing the vdd fraction below 10 kHz cannot settle within the 2 us bias wait
       (a 16 us time constant), and even filtered, Ical still moves 291 ppm per mV of 2 MHz
       ripple, through the output device's junction and output conductance.
     - moderate
     - The filter sits on the output mirror's gate, bypassed for 3 to 4 us after pd release; a
       cascoded output is the next step.
     - ovref_dc (settling 0.86 to 2.48 us); ovref_psrr.
     - Settled to 1% within 2.5 us at every corner; ripple as in B7.
   * - N7
     - The density-4 replica in the reference needs 0.70 to 0.78 V of drain room, which an
       ordinary mirror does not leave at 1.62 V.
     - moderate
     - Wide PMOS mirror units and the divider's lower tap, about 75 mV of margin at slow_cold.
     - ovref_dc at slow and slow_cold.
     - Settles at every corner run.
   * - N8
     - The reference's Ical spreads 3.4% (sigma) with mismatch, against a plan that counted the
       overdrive as held exactly.
     - moderate
     - Not fixed: more replica units (4 against 16) would cut it. The held overdrive moves by
       about half that, 1.7%, which IM3 and the dc gain barely notice.
     - ovref_dc, 8 samples at tt (``runs/ovref_dc_samples_tt.txt``).
     - Open.
   * - N9
     - Main banks at 1.01 times the replica's leave the main filter 0.36% above the replica at
       tt and fast and 0.52% at slow and slow_cold, the same at every code, because the coupled
       resonators centre about k^2/4 above their own resonance and the finite gain adds to it.
     - moderate
     - Main banks and main-node trims at 1.013 times the replica's.
     - filterac_lvt with 1.01 banks (``runs/filterac_lvt_banks1p01_*.txt``) and with 1.013.
     - Offset +0.005%, +0.093%, +0.039% and +0.167% at tt, slow, fast and slow_cold at the
       picked code, at most 0.293% at codes 0, 15 and 31 (schematic).
   * - N10
     - A headroom clamp cannot set a ceiling near 1.4 Ical: at 1.62 V the loads leave
       saturation only near 3 Ical at slow_cold and at ff 85 C 1.62 V, so a clamp alone lets
       the ceiling reach 2.1 to 2.7 Ical and the replica's Q collapse there (R2).
     - serious
     - An Ical-referenced current limit in the V-to-I's exponential cell sets the ceiling at
       about 1.5 Ical; the one-unit clamp stays as a backstop.
     - vtoisweep_lvt at six corners.
     - Ceiling 1.47 to 1.55 Ical; the clamp engages at 2.26 to 3.11 Ical with every integrator
       device still saturated by 77 mV or more (schematic).
   * - N11
     - A fixed Cin against a node total that follows the code spreads the replica's high-pass
       amplitude from 6.9 mV (fast) to 31.6 mV (slow), which the detector's limiters must take.
     - moderate
     - Cin sized for 15 mV at tt; the detector's limiters are checked over that range when the
       whole circuit is built.
     - filterac_lvt (``runs/filterac_lvt_*.txt``).
     - Open.
   * - N12
     - A transistor switch cannot hold vtune at vcal: with its input at full scale the loop
       amplifier sources 0.21 mA (slow) to 0.90 mA (fast) once its first stage reaches the
       rail, and after release its first stage starts from wherever it drifted, so vtune slews
       0.25 to 0.57 V within 1 us.
     - serious
     - The hold is an amplifier that closes its loop on vtune. The loop amplifier's hold input
       presets it: a diode-connected copy of the output device on a copy of the output sink
       sets the first stage, and rz is shorted, so the integrating capacitor follows it.
     - vhold_tran at four corners and ff 85 C 1.62 V (``runs/vhold_tran_*.txt``); hold_release
       at four corners (``runs/hold_release_*.txt``).
     - Met in the block bench: held error 0.2 to 4.5 mV, release step 5.6 to 8.3 mV at the
       four corners and 9.1 mV at ff 85 C 1.62 V (schematic).
   * - N13
     - At slow_cold the loop amplifier holds vtune at vss until its own delayed release, so the
       hold has not brought vtune to vcal by the first decision (18.1 mV off, about 9% of
       current).
     - moderate
     - Not fixed: a stronger pull-up in the hold or a longer start wait in the logic.
     - calif_cosim at slow_cold.
     - Open.
   * - N14
     - The reference squarer, the comparator and the window comparator each need a 5 uA bias,
       and the bias block's three outputs are taken.
     - moderate
     - Three more bias outputs when the whole circuit is assembled; the block benches use
       their own bias instances.
     - refclock_tran, calcomp_tran, window_dc.
     - Open.
   * - N15
     - The assembled whole IP costs 1,603 s of analysis time for a 55 us function transient at
       tt, and the fast and slow_cold runs did not end within signoff's 30-minute limit on one
       run (1,785 and 1,759 s of user time), so the whole-IP benches at their present size
       cannot fit CI's 30 minutes on 8 cores.
     - serious
     - One switch a bank group instead of one a least step (1,786 MOSFETs to about 1,060), and
       the reference squarer powered down while the logic sleeps, which halves the time points
       after calibration.
     - function_lvt at tt (``runs/cputime_function_lvt_tt.txt``).
     - 301 s of analysis time for the 75 us transient at tt (schematic), against 1,603 s for
       55 us. The drawn core's extraction (2,104 MOSFET fingers against 499 devices) took 1,321
       to 1,531 s on a loaded machine (``runs/function_lvt_extracted.txt``); with its parallel
       fingers and MIM units merged (4,690 devices into 411) the tt run takes 330 s.
   * - N16
     - At tt the calibration picked code 7 where an ideal search at Ical gives 8; code 8's
       90-degree point is only 0.35% above the reference, so one decision near the threshold
       went the other way. The fine loop absorbed it (lock at about 0.83 Ical, inside the
       window).
     - moderate
     - The replica's and detector's settling at the decision (N19): waits of 8 cycles.
     - function_lvt at every corner and crossing (``runs/function_lvt_crossings.txt``).
     - Code 8 at tt, gain -0.74 dB at 2.1 MHz (schematic).
   * - N17
     - At slow, lock took 44.3 us from pd release against 40: on release vtune jumped from
       0.72 to 1.39 V and took about 10 us to return, because the loop amplifier's first stage
       is left where the held loop drove it (N12).
     - serious
     - The loop amplifier's hold input presets its first stage and integrating capacitor
       (N12).
     - function_lvt at four corners with the preset (``runs/function_lvt_preset_*.txt``).
     - At slow vtune never rose above its held value after release, and lock took 32.6 us
       with the earlier, shorter search waits (schematic). With the 8-cycle waits of N19 and the
       drawn core, lock took 33.0 us at tt, 85 C, 41.8 us at slow and 43.8 us at slow_cold
       (``runs/function_lvt_extracted.txt``), because the search now ends 27.5 us after pd
       release. The acquisition rows time the lock from the fine loop's release at either end
       of its range (17.0 to 27.0 us, ``runs/acquire_<corner>.txt``); from pd release the filter
       is locked 45.5 to 56.5 us later, which no row limits (pending, acquisition_from_reset).
   * - N18
     - With the whole IP assembled, reference feedthrough at the output is 200 uV at slow
       (13.6 uV at tt), against a stretch row of 50 uV; the reference squarer and the comparator
       keep switching at the reference rate after the logic's clock stops.
     - moderate
     - The squarer is powered down while the logic's clock gate is closed (its ``awake``
       output), so it and the comparator it clocks stop after calibration; the window wakes them.
     - function_lvt at every corner and crossing (``runs/function_lvt_crossings.txt``).
     - 0.19 uV at tt and 11.8 uV at slow (schematic).
   * - N19
     - The search read a trial next to the answer before the detector had left the previous
       trial's full scale, so at tt, 85 C and at slow the code came out one step low, and the
       window (0.18 V, 1/1.24 of Ical) did not even span the search's own quantization at the
       lowest codes (1.27 in current). The lock woke the logic into a recalibration that had not
       ended by 75 us.
     - serious
     - Waits of 8 cycles for bits 3 to 0 and a half-width of 0.26 V at 1.8 V. The search now
       takes 22 us at 2 MHz against the plan's 12 us.
     - function_lvt at every corner and crossing (``runs/function_lvt_crossings.txt``).
     - Codes 4 and 1 at tt, 85 C and slow, the ideal search's; locked.
   * - N20
     - The hold's enable was hold or pd, so in power-down, where the logic's reset holds
       ``hold`` high, the hold ran from its own bias and sourced its pull-up against the loop
       amplifier's power-down pull-down: 38.5 uA at tt over vhold_tran's power-down (hand run
       of that deck on the design before the fix).
     - serious
     - The enable is hold and not pd, decoded with the floor and ceiling presets.
     - vhold_tran, which now prints the hold's supply in power-down with ``hold`` high.
     - Fixed: 2.4 nA at tt (schematic). The power-down current of the whole held-overdrive IP
       has not been run.
   * - N21
     - On the drawn core's extraction x1 and x2 carried 170 to 190 fF more wiring than 1.013
       times hp, mostly the coupling bank's. Trimmed out with MIM, the offset held only at tt
       (+1.05% at slow, -0.53% at fast).
     - serious
     - The x buses over the coupling banks and the banks' a and b lines are 0.4 um wide and x2
       rises from the far end of each bank (5 fF out of x1, 18 fF out of x2). What removal cannot
       reach, with the coupling switches' device capacitance, is matched by a 422 fF metal load
       on each hp node in place of eight hp base units, and the x trims are set again at tt.
     - filterac_lvt on the extraction at four corners (``runs/filterac_lvt_extracted_*.txt``); a
       load of the wiring excess alone (``runs/filterac_lvt_extracted_wiring_*.txt``).
     - Offset at the picked code +0.089% at tt, +0.144% at slow, -0.119% at fast and -0.147% at
       slow_cold (met). With the wiring-only load slow stood at +0.538%. Slow's code 0 (+0.55%)
       and slow_cold's code 15 (+1.16%, replica Q 4.0) are still outside 0.3%.


Findings from runs beyond the corners
-------------------------------------

Runs of the landed designs at conditions and times that the corners and windows left out.
Whole-IP runs use the extracted core with the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 22 18 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - Locked gain -6.18 dB at tt, 85 C and -8.13 dB at ff, 1.98 V, 85 C: the native pair's
       margin is its threshold, which falls with temperature (R8).
     - serious
     - The whole IP runs the held-overdrive design, with its drawn core.
     - function_hot and function (run); the crossings (``runs/function_crossings.txt``).
     - -0.15 and -0.52 dB; -1.64 to +0.14 dB at every crossing (extracted).
   * - D2
     - Lock from the floor after a settled power-down took 43.0 us at slow_cold: cc charged to
       vdd in power-down.
     - moderate
     - Stage1 held by a diode-connected copy of the output device.
     - acquisition_settled_pd (run).
     - 36.0 us at slow_cold.
   * - D3
     - IM3 and feedthrough were read before the slow_cold lock settled.
     - minor
     - Windows open at 65 us; the lock is checked through them.
     - im3, function (run).
     - IM3 -46.4 dBc, feedthrough 1.5 uV at slow_cold.
   * - D4
     - From the top end that the loop reaches by itself, lock took 72.0 us at slow: the window
       time passed first.
     - serious
     - Rest beyond an end code; a comparator read recalibrates.
     - acquisition_from_top (run).
     - 29.0 to 37.0 us (extracted).
