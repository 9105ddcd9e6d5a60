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
     - Lock from both ends within 40 us at every corner (extracted, CI run): from the floor 21.0,
       28.0, 20.0 and 37.0 us, from the top 14.0, 7.5, 10.5 and 19.0 us at tt, slow, fast and
       slow_cold; overshoot of the 1% step at most 7.1% (fast). The acquisition path was tried
       with five, three and two pull units against five push units and a 5 uA output sink: five
       and three left fast mismatch samples in a limit cycle, and two took 41.0 us from the floor
       at slow_cold. The kept design sinks 10 uA and pushes and pulls with three units each (see
       the failure notes). Loop gain (extracted, ``runs/loopgain_*.txt``, tones from 12.5 to
       200 kHz): unity at 39.3, 30.2, 88.5 and 26.8 kHz with 84.9, 90.6, 59.8 and 89.6 degrees
       of margin at tt, slow, fast and slow_cold. At 25 kHz the gain spreads from +10.2 dB at
       fast to +0.7 dB at slow_cold, 2.98:1 against the plan's 3:1. From the ceiling with 8
       mismatch samples, 6 of 8 at slow and 7 of 8 at fast lock within 14.5 us; the others
       settle still at leads of 101.9, 79.8 and 99.2 degrees, outside the 90 +- 8 degree band
       that the acquire bench counts as locked (``runs/acquire_*_ceiling_samples.txt``, open).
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
       Gain at 2.1 MHz from power-up (extracted, CI run): -1.99 dB at tt, -0.54 at fast,
       -0.32 at slow_cold, and -4.83 dB at slow (open, see R8).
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
       relocks 15.0, 27.5, 20.5 and 39.0 us after release at tt, slow, fast and slow_cold
       (extracted, ``runs/pdpulse_*.txt``).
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
     - Open. IM3 at fast -24.3 dBc (limit -40) and gain at slow -4.83 dB (limit -3) (extracted,
       CI run); tt and slow meet IM3 (-45.1, -47.5 dBc), and slow_cold gives -39.3 dBc. At slow
       the main filter also sits 0.91% above the replica (filterac, extracted); the centre
       error with mismatch is at most 1.48% at slow and 0.72% elsewhere (met).
