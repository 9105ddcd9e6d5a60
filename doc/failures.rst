Design failures
===============

Each entry is a failure met while the first transistor-level cut was built, with its cause
and the fix. All runs are schematic runs (ngspice 45, kit models, estimated wire loads).

Integrator
----------

Triode devices in the tail
   Common-mode sensing by triode devices in the tail gave each stage a common-mode gain of
   -(Vgs - Vt - Vs)/Vs, from -1.4 at tt to -8 at slow, so a resonator's common-mode loop
   would latch. Found by analysis. Fix: the excess load current is sunk at the outputs,
   under cascodes.

Load units too short
   The first load units (pfet_01v8_lvt 16/2) gave a dc gain of 21 and a phase lead of 2
   degrees at 2 MHz. Fix: 48/6 load units.

Shared cascode drain node
   With both cascodes on one triode node the cascode output conductance was not
   degenerated (0.71 uS a side). Fix: one triode pair for each side.

Gain collapse at the top of the tuning range
   The output common mode follows the pair's gate-source voltage and rose to 1.45 to 1.55 V
   at high tail current, where the load units ran out of source-drain voltage. At tt the
   integrator's dc gain fell from 45 at 4 uA per unit pair to 9 at 11.7 uA, and the
   replica's Q fell to 1 or 2 at the ceiling. The detector then saw the high-pass node only
   105 to 125 degrees ahead of the reference when the replica was far above it, not the 170
   degrees of a Q of 7, and the lock could not come down from the top of the range. Fix:
   each load unit has its own cascode (48/1) biased 60 to 90 mV above the load's saturation,
   and the tail margin was cut to 20 to 50 mV. The dc gain at tt is now at least 49 from 1 to
   16 uA per unit pair (hand AC runs).

A fixed output common mode is not possible
   The pair's gate-source voltage alone exceeds 1.3 V above about 12 uA at tt (the pair is
   sized for 0.45 V of overdrive), so a common mode held at 1.2 to 1.3 V leaves no tail
   voltage. Fix: none; the common mode still follows the pair's gate-source voltage, with a
   smaller offset above it.

Common-mode latch between coupled integrators
   With the tail close to triode, one integrator's input common mode moved its output common
   mode by up to 1.6 times, and two integrators in a loop latched (at slow a 0.1 uA
   common-mode injection moved the common mode by 0.49 V). A one-integrator bench with its
   inputs on its own outputs cannot show this. Fix: two feed units on vbp for each sense node
   raise the sense transconductance 2.75 times; the common-mode gain is now at most 0.65.

Slow corner stack
   At ss, 1.62 V, 85 C the stack of pair, tail, load and cascode does not fit above about
   9.5 uA per unit pair, where the 2.2 MHz lock needs about 11 uA. Wider loads (96/6, 96/3)
   gained only 10 to 15 of dc gain. Not fixed; the slow rows stay open.

V-to-I converter
----------------

Floor and slow ceiling
   The first V-to-I gave a floor of 4 uA per unit pair and a slow-corner ceiling of only
   9.5 uA, because its steering pair and tail ran out of headroom. Fix: steering pair 80/0.5,
   mirror units 16/2, 8.5 um degeneration, a 105 um reference resistor and 13 steering units.

Fast ceiling
   The ceiling reaches 4.5 MHz at the fast corner against the 3.52 MHz aim, because the
   steered current comes from a bias that is flat over corners while the lock current is
   not. Not fixed.

Phase detector
--------------

Amplitude-dependent limiter delay
   With the full reference on the reference limiter and 15 mV on the high-pass limiter the
   detector zero sat 0.88 degree off (tt). Fix: the reference is divided by 13 by MIM units
   down to the lock amplitude of the high-pass node, so both limiters run at the same delay.

Output poles too far apart
   The second RC section loaded the first, which put the poles at 320 kHz and 1.15 MHz. Fix:
   both sections retuned, now 386 kHz and 902 kHz.

Output common mode at the edge of its window
   160 kOhm loads gave vdd - 0.246 V at ss, -40 C, low R and C. Fix: 180 kOhm loads.

Bias and loop amplifier
-----------------------

Bias current low
   The first beta-multiplier resistor (res_high_po_0p69, l = 140 um) gave 3.0 uA instead of
   5 uA. Fix: l = 105 um.

Systematic offset of the loop amplifier
   The output device's source-gate voltage did not match the degenerated mirror's, which left
   0.51 mV of systematic offset. Fix: output device width matched (10.5 um).

Leaky power-down switch
   An off pfet_01v8_lvt switch on the first-stage output leaked 0.34 uA at fs, 85 C, which
   gave -85 mV of offset. Fix: every PMOS switch and inverter is a pfet_01v8.

Lock loop limit cycle
   Closed for the first time, the loop oscillated: vtune moved by 0.2 V within a microsecond
   and the detector output swung between its rails. The amplifier's gain above its zero
   (gm1 Rz, about 2) times the detector-to-tuning gain (about 7) put the crossover near
   1 MHz, beside the replica's envelope pole and the detector poles. Fix: a 48 pF Miller
   capacitor with the zero near 60 kHz, and the input transconductance set by a resistor
   between the two sources of separately biased input devices, which carries no dc current.

Slew limited by one tail
   With one 0.6 uA tail the amplifier slewed at 8 mV/us and the first lock took over 45 us.
   Fix: four tail units a side, so the degeneration sets the current.

Underdamped lock
   With 120 kOhm between the sources the loop locked at tt but rang at about 200 kHz after a
   1% reference step (overshoot 45 to 76% at tt, a sustained oscillation at fast), because
   the gain above the zero still crossed over next to the envelope pole. A sweep of the
   source resistor (130 to 1300 um) and of Rz (15 to 120 um) at tt and fast showed that the
   zero must stay near 60 kHz and the input transconductance must fall by about ten. Fix:
   1.2 MOhm between the sources. Overshoot is now 0.1% at tt and 15% at fast.

Jump of vtune at power-up
   At pd release the bias block's start-up surge (up to 48 uA an output for 0.5 us) and the
   detector's output, not yet valid, drove vtune to 0.8 to 1.2 V within 2 us, far above the
   lock point, and the lock then had to come down again. Fix: the amplifier's power-down is
   released about 2 us after pd falls (an RC delay and two inverters), while pd rising still
   acts at once. Together with the damping above, lock from the floor at tt now takes 21 us
   (33 us before).

A preset of the Miller capacitor that failed
   Holding the first-stage output at the output device's gate level during power-down (a
   matching diode and a switch) removed the long slew of a bench that starts with the supply
   already up, but it broke the lock from a supply ramp (gain -11 dB, vtune 0.6 V at tt).
   Not kept; the ac bench now starts from a supply ramp like the other locking benches.

Slow lock from the top of the range
   With 1.2 MOhm between the sources the amplifier slews at 8 to 12 mV/us on the detector's
   full scale (loopamp_ac and acquire, tt). The V-to-I also reaches its ceiling at
   vtune = 1.25 V at tt and is flat above it, so from the amplifier's top rail (1.5 V) the
   first 0.25 V move nothing. Lock from the top then needs about 90 us. Two cures were tried
   and not kept: diode-connected LVT devices across the degeneration resistor, meant to
   bypass it on large errors, barely conduct at the detector's 0.56 V and made lock from the
   floor slower (21.5 to 29.5 us at tt); and see the output-device entry below. Not fixed.

Output device matched to the mirror
   The heavy degeneration leaves the first stage little gain, so the output device's
   gate-source mismatch against the mirror (0.33 V) shows as 7.7 mV of systematic offset
   (loopamp_ac, tt), about 0.12% of centre. Two mirror units with half the mirror's
   degeneration as output device brought the offset to -0.44 mV, but its lower
   transconductance put the second-stage pole below the zero, and the lock no longer settled
   at tt or fast. Not kept; the 7.7 mV stays in the centre budget.

Filter and replica
------------------

Main filter centre above the replica
   With the first MIM counts the main filter's centre sat 0.95% above the replica's
   90-degree point (filterac, tt). The node parasitic, 0.52 pF, had been estimated for an
   average node. Fix: one unit more on every main node (105 on y nodes, 87 on x1, 51 on x2).

Output load against the MIM corner
   The next stage's 2 pF is a third of the output node's total and does not follow the MIM
   corner, while every replica node is on-chip MIM. At fast (cap low) the main centre sits
   1.44% below the replica's 90-degree point and at slow (cap high) 1.13% above it
   (filterac), so the locked centre at fast is about 1.2% low before mismatch. Not fixed;
   node totals large enough to hide it would exceed the power limit.

Replica trimmed for the wrong detector load
   The replica's high-pass node was trimmed for a 95 fF detector input; the detector's input
   is 44 fF. Fix: one unit more on the high-pass node (101), which moved the offset from
   -0.38% to +0.07% (filterac, tt).

Benches
-------

Noise integrated to nan
   ngspice integrates a linear .noise sweep to nan (onoise_total). Fix: the ac deck writes the
   output noise density and its post script integrates it.

Parameters in control blocks
   Brace parameters in .control measures and a deck-wide .save left the ac bench with no
   tuning voltage and no output vectors. Fix: literal times, and save lists set per analysis.

Default tolerance in the detector bench
   At reltol 1e-3 the detector read 2.6 mV at 90 degrees with unequal slopes, because its
   output is a millivolt difference of two 1.5 V nodes. Fix: reltol 1e-4 in that bench.

Wrong reference period in the acquire post script
   The post script took the reference as 2 MHz in every run, so the acquire runs at 1.8 MHz
   read the replica's lead 11% high and reported no lock. Fix: the deck writes its reference
   frequency into the record and the script reads it from there.

Trapezoidal ringing in the start-up bench
   The bias diode's gate current rang on alternate steps and read 1.4% low. Fix: gear
   integration.

Native-pair revision
====================

These failures were met while the signal path was rebuilt on the thick-oxide native pair, the
lock loop rebuilt around an exponential V-to-I, and the core drawn. Runs are named with their
bench and corner; "schematic" and "extracted" say which core they simulated.

Integrator
----------

Native pair out of saturation at slow
   The input and output common modes of every integrator are equal, so the pair's VDS equals
   its VGS and VDS - VDSAT is about the native threshold with body effect: 22 to 55 mV at slow,
   130 to 180 mV at fast and slow_cold (intsweep). The dc gain at slow is 21 at the 2 MHz lock
   and 13 at the 15.4 uA ceiling. A higher common mode (half the common-mode devices) gave 34
   at 6 uA but collapsed above 8 uA as the loads left saturation. Longer loads (24/8) raised
   the gain at the slow lock from 17.6 to 22. Not fixed. At the ff, 1.62 V, 85 C crossing the
   pair margin is -23 mV and the dc gain about 10.

IM3 at the fast corner
   At W/L 1/4 a unit the native pair locks at fast with 1.3 uA per unit pair, about 0.18 V of
   overdrive in moderate inversion. One integrator gives -50 dBc with 20 mV tones (twotone,
   fast) against -66 dBc for the first cut's LVT pair, and the filter -23.3 dBc
   (filter_twotone, fast, schematic), where the first cut gave -40.7 dBc in the same bench.
   A unit of one device (W/L 1/8) gives -57.8 dBc for one integrator, but the slow corner then
   cannot reach its 2.2 MHz lock. The overdrive that IM3 needs at fast and the gate voltage
   that fits at slow do not overlap for one pair, because the overdrive spreads about 3:1 over
   the corners and the reference range whatever the device. Not fixed; see the design review.

Tail units too short for matching
   With 16/2 tail units the main-to-replica offset at slow spread from 0.21 to 1.54% over 8
   samples (filter_mismatch), and the tails were the largest group at tt (sigma 0.16%).
   Fix: 32/4 tail units, tail-only sigma 0.074% at tt.

Input transconductor loads
   x1 sat 87 mV above the other nodes (tt) because the input transconductor's loads carried
   1.1 times its pair current like every load. Fix: they carry exactly its pair current.
   Peak gain at tt rose from -2.9 to -1.6 dB.

Buffer gain
   The native follower's body effect is 0.21 V/V, so the buffer's gain is 0.80 at 2 MHz, not
   the 0.89 of the plan. Fix: gm_in of 2.5 units.

Lock loop
---------

Exponential cell output in triode
   With both dividers returned to vss the cell's common source sat at 0.49 V (tt), so its output
   device had 2 mV across it. Fix: the dividers return to a 0.55 V diode.

Triode divider legs
   Triode-device divider legs meant to follow kT/q spread the V-to-I current at vtune = 0 by
   30:1 over corners, because the bias is 38% low at slow_cold. Fix: poly divider legs.

Weak-inversion cell compressed at the top
   A 5 uA tail on the W/L = 40 cell pair reached 40% of the tail at the top of the range, and
   the slope there fell to a third. Fix: 2.5 uA tail with mirrors of 4 and 4.

Linear loop too slow
   The exponential V-to-I's gain (about 0.7 /V) halved the loop's integral gain, and lock from
   the floor at tt took 42 us. Fix: 24 pF Miller capacitor and less degeneration.

Acquisition pair in triode
   With PMOS diode loads the acquisition pair's drains sat below their gates, and the boosted
   slew was only 18 mV/us (loopamp_ac, tt). Fix: threshold sources on the drains and a diode
   that takes only the excess.

vbp lagging vctl
   Two load-unit diodes against about 150 pF of load gates put a pole near 25 kHz on vbp, so
   the loads lagged the tails while the loop retuned and slow and slow_cold did not lock from
   the floor. Fix: twelve load-unit diodes fed 6.6 tail-unit currents.

Fast corner underdamped
   The 1% step overshot by 30% at fast, with a phase margin of 47 degrees (loopgain, fast).
   The loop gain at 25 kHz spreads from +13 dB at fast to -3 dB at slow_cold. Partial fix:
   detector poles near 550 kHz and 1.1 MHz, an 80 kOhm zero resistor and 1.0 MOhm between the
   input sources (overshoot 22%, margin 56 degrees). The spread stays above 3:1.

V-to-I diodes on the old tail unit
   After the tail unit was lengthened to 32/4 the V-to-I's diodes and clamp replica were still
   16/2 units, and the whole IP railed vtune at 1.48 V with the centre at 5.2 MHz (ac, tt).
   Fix: every tail-unit copy in the V-to-I follows the integrator's unit.

Loop amplifier offset from its input tails
   With 8 mismatch samples from the ceiling, 2 samples at slow settled at 106.6 and 79.6
   degrees and never counted as locked (acquire, slow, samples 8, extracted). Each input
   device has its own tail, so the tails' mismatch current crosses the 1 MOhm degeneration:
   offsets spread from -24 to +33 mV over 8 samples at slow (loopamp_ac, a run on the earlier
   design that was not kept in runs/), and the worst ac
   sample at slow locked 2.37% high. Larger tails at the same current moved the nominal lead
   to 93 degrees and lost two fast samples, so they were not kept. Fix: half-unit tails
   (1.25 uA a side in 64 um2), with the W/L 4 mirror below. The spread at slow fell to -14.5 to
   +2.3 mV with a sigma of 6.7 mV (``runs/loopamp_ac_samples_slow.txt``), and the worst of 8 ac
   samples at slow to 1.49% (ac, slow, extracted, before the change to two pull units).

Loop amplifier out of headroom at 1.62 V
   The W/L 1 mirror needed 0.95 V of source-gate voltage at ss, 1.62 V, 85 C with low
   resistors, where the bias current is 60% higher, so the input pair's diode-side drain sat at
   0.44 V and the pair was in triode. The amplifier showed 144 mV of offset and 43 dB of gain
   at the ends of its range there, and 41 mV and 31 dB at ff, 1.62 V, 85 C, where the mirror's
   output device sat at its triode edge (loopamp_ac at the crossings). The same drop gave 12.4
   mV of systematic offset at slow (``runs/loopamp_ac.txt`` before the change). Fix: a W/L 4
   mirror of the same area. Systematic offset is now under 1.2 mV at every corner and 10 mV at
   ff, 1.62 V, 85 C, and with the tails above the nominal centre at slow moved from 1.31% to
   1.09% high (ac, slow, extracted).

Limit cycles with fast mismatch samples
   One fast sample never locked (ac, fast, sample 5, extracted): the acquisition carried vtune
   to 1.55 V, and the loop then settled into a 180 kHz limit cycle of about 0.5 V peak to peak
   around the lock point. The ac deck averages vtune over 4 us, so the same sample read 0.36%
   in one run and 6.4% in the next, and the earlier CI run had counted it as met. Cause: the
   acquisition path pulled stage1 down with five units, the output device drives vtune up at up
   to 2 V/us against about 0.15 V/us down, and the replica's envelope and the detector poles
   delay the phase by about 1 us, so each upward kick overshot past the lock point. First fix:
   two pull units, with which all 8 samples lock at every corner (ac, extracted, CI run). Three
   units still cycled in two of eight fast samples, and a larger zero resistor (120 and 160
   kOhm) with three units freed one of the two each, so the cycle depends on the trajectory
   and was not cured that way. The cost of two units was lock from the floor at slow_cold in
   41.0 us against the 40 us limit (36.5 us with three, 31.5 with five), and no relock at
   slow_cold 43 us after a power-down pulse (38.0 us with three units). The ac deck and the
   function bench now fail when vtune moves by more than 10 mV over their windows, against
   under 1.5 mV for a locked loop at every corner.

   Second fix: the output sink doubled to sixteen units (10 uA), with the output device twice as
   wide to keep its vsg matched to the mirror, so vtune falls at about 0.4 V/us; three pull
   units and three push units. A saved run of the cycling sample showed the replica and
   detector answering about 3 us after vctl passed its lock value, and vtune overshooting from
   0.66 to 1.51 V before the first reversal (ac, fast, sample 6, five pull units, extracted).
   Runs on the way, all extracted: five pull units with the 10 uA sink still cycled in that
   sample (ac, fast, 8 samples); three pull units with it locked all 16 fast samples from the
   floor (ac, fast, 16 samples); but from the ceiling the five push units, no longer held back
   by the sink, cycled in fast sample 6 (acquire, fast, 8 samples, tune_start 1), which three
   push units lock in 7.0 us. With three and three, lock at slow_cold takes 37.0 us from the
   floor and 19.0 us from the top, and the loop relocks 39.0 us after a power-down pulse
   (acquire and pdpulse, slow_cold); phase margin at fast rose from 55.4 to 59.9 degrees
   (loopgain, fast, five push units, the same linear path).

Relock after a power-down pulse at slow_cold
   On the schematic core the acquisition pair pulled vtune up at about 0.11 V/us while the
   replica's phase followed vctl about 2 us late, mostly because vbp (twelve load-unit diodes on
   about 150 pF of load gates) lags vctl at the low slow_cold lock current. vtune passed the
   lock point by 0.2 V, the lead reached 139 degrees, and the linear loop, crossing near 20
   kHz, had not relocked by 70 us (pdpulse, slow_cold, schematic). On the extracted core the
   lock point is 0.93 V and the acquisition stops about 0.1 V short of it, so the loop relocks
   in 29.0 us. Two changes were tried and not kept: twice the vbp diode (relock in 28.5 us on
   the schematic core, but on the extracted core the acquisition stopped at a 55 degree lead
   and the lock before the pulse was only 80.7 degrees), and acquisition degeneration cut from
   290 to 200 um (vtune overshot to a 130 degree lead after the pulse, relock from above in
   27.5 us).

Benches
-------

Planted fault hidden by a resonator at rest
   The cmfb bench's resonator is symmetric and starts exactly at its operating point, so the
   swapped termination pair's unstable differential mode grew from numerical noise alone
   (under 0.2 nV at the step at tt) and moved the common mode only at slow_cold. Fix: a 30 fC
   differential kick at 0.5 us, 29.5 us before the common-mode step. The good design still
   gives 0% overshoot at every corner, and the planted fault now fails the row at fast
   (45.3%) and slow_cold (130.6%) but not at tt (27.8%) or slow (15.5%) (make fault-corners).

Slew measures on the first crossing
   The loop amplifier bench read its falling acquisition ramp from the first downward crossing
   of 0.9 V, and with the half-unit tails the output dipped below 0.9 V before the first input
   step, so the ramp was reported as not found at tt and slow_cold. Fix: every ramp is searched
   only after its own input step.

Whole-IP transients over the time budget
   On the extracted core one ac run (55 us lock, then .ac and .noise) took 235 s with
   ngspice's Sparse solver, and CI took 32 minutes on 8 cores. Fix: KLU for the whole-IP
   transients, 191 s for the same run with every figure equal to five digits (ac and function
   at tt, extracted). KLU has no noise analysis, so the ac deck returns to Sparse for its
   small-signal runs.

Layout and extraction
---------------------

Contact and metal rules
   The first device rows broke ct.2 and mcon.2 (0.34 um contact pitch), met1.5 (metal end),
   met3.6 (via2 pad area), licon.7 and LU.2 in Magic's rules (tap overlap, tap distance),
   nsdm.1 (implant gaps) and met4.5a (notch between MIM top plates). Fixes: 0.36 um pitch,
   longer metal ends, 0.4 x 0.6 um via2 pads, tap strips under every row, one implant box per
   row and one met4 strip over each MIM column.

Ports shorted in the first whole core
   Every labelled bus was stretched to the core's left edge, and outp shared its track with
   hpp. Fix: each bus keeps its own span, with its pin at its left end.

Ideal wire loads in the core
   lvs refuses ideal capacitors, so the estimated wire loads inside the core's subcircuits were
   removed once the core was drawn. The core is simulated from its extraction.

Coupling between p and n
   Alternating p and n MIM columns gave 131 fF between hpp and hpn. Fix: a node's p columns
   beside its n columns (74 fF). Wide met4 straps over the vss plate added about 180 fF to each
   node; they are now 1.3 um wide.

Node totals trimmed against estimated wiring
   Magic extracts 10 to 15 MIM units of wiring a node against the estimated 0.4, so the
   extracted main filter sat 1.09% below the replica at tt and the lock current rose from 3.56
   to 4.83 uA (filterac, extracted). Fix: every node cut back by its own wiring, the replica
   included (74, 95, 77 and 97 units on the main nodes, 91 and 94 on the replica). The offset
   at slow stays 0.85 to 0.95% above tt whatever the counts, because of the integrators' gain
   at slow, so slow sat at +0.75% (filterac, extracted), and +0.91% once the wiring was made symmetric.

Supply rejection lost to p/n wiring asymmetry
   The first extracted core gave 34.1 dB of supply rejection at tt without mismatch (ac, tt,
   extracted) against 245 dB for the schematic core. The p and n sides of each resonator node
   coupled unequally to vbp (up to 24 fF apart), vctl (up to 41 fF) and vss (up to 44 fF), so
   the supply ripple carried by vbp and vctl reached the nodes differentially. In the same run
   one fast mismatch sample locked 28% high. Fix: supply, bias and vcm buses above the
   blocks, vss shields beside every p/n bus pair, mirrored p and n straps in every block's
   channel, and alternating p and n capacitor columns. Every vdd, vbp, vctl and vcm difference
   is now at most 1.4 fF and the vss differences at most 3.2 fF; supply rejection is 52.4 dB
   at tt and at least 47.6 dB over every corner with mismatch (CI run). The node totals grew
   by 30 to 45 fF a side, which moved the main filter's offset against the replica at tt from
   -0.09% to +0.08% (filterac, extracted).

Model bench
-----------

Internal nets without names under a schematic fault
   The model's capacitance run looked up the resonator nodes of the extracted core by name
   (xfilter_x1p and so on). Those names reach the extracted netlist only where lvs matches it to
   the schematic, so with the planted common-mode gate fault in the integrator schematic every
   internal net came out as net_N and the run stopped with missing nets instead of a figure
   (model, tt, planted fault on a copy). Fix: the nodes are found from the devices (the
   followers from the output and twin pins back to x2 and hp, the pairs' drains from their
   gates, x1 through the coupling MIM), which gives the same nets by name on the good design.
   The planted fault then fails model_agreement with a 53.5% bandwidth error at tt.

Coupling of the wrong sign
   The model runner took every off-diagonal term of the capacitance matrix as same-polarity
   coupling and refused a positive one, but the wiring couples x1 to y1, x2 to y2 and hp to the
   replica's y node more to the opposite side than to the same side (+4 to +5 fF, model_caps on
   the extracted core, tt). Fix: a positive term is drawn as cross coupling, p to the other
   node's n.

Review repairs
--------------

Headroom replica with eight common-mode devices
   The V-to-I's headroom replica is one integrator unit with both sides on one node, but it
   carried eight common-mode devices where a unit has one, so its common mode sat low and the
   clamp engaged later than the integrators' loads leave saturation. Fix: one common-mode
   device. The slow ceiling fell from 16.71 to 16.66 uA per unit pair and the clamp now sinks
   0.34 uA at the top of the range instead of 0.02 uA (vtoisweep, slow, schematic); fast and
   slow_cold did not move (``runs/vtoisweep_*.txt``).

Phase lead read from rising crossings only
   The acquisition bench read the replica's phase lead from rising zero crossings of hp_p -
   hp_n and of the reference. The replica's dc input offset, about 1 mV against 10 to 15 mV of
   amplitude, moves a rising crossing by up to 6 degrees, and a reference offset adds to it, so
   two slow samples and one fast sample from the ceiling were listed as settling outside the
   90 +- 8 degree band. Fix: the lead at each period is the circular mean of the rising-edge and
   the falling-edge leads, which a dc offset moves by equal and opposite amounts (tested with a
   1 mV offset on a 10 mV signal, which moves the rising-edge lead by 8.6 degrees and the mean
   by less than 0.3). Rerun from the ceiling with 8 samples, every slow sample locks
   (``runs/acquire_slow_ceiling_samples.txt``).

Held-overdrive blocks
---------------------

LVT integrator gain at the slow_cold ceiling
   At 1.4 Ical and slow_cold the LVT integrator's dc gain is 53.5 against the aim of 60
   (intsweep_lvt, schematic). The load's output conductance rises as the common mode climbs
   toward vbp; loads of 48/12 and 40/10 did not help (design runs not kept), and longer
   common-mode devices lower the gain further while they widen the tail margin at ff 85 C
   1.62 V (12, 13 and 14 um gave 53.5, 52.3 and 51.0 against 50, 59 and 68 mV). 12 um is kept.
   Not fixed (design review N2).

Constant-overdrive reference in triode at 1.62 V
   With an ordinary PMOS mirror the density-4 replica of the reference left saturation at slow
   and at ff 85 C 1.62 V, because it needs 0.70 to 0.78 V of drain room. Fix: wide PMOS mirror
   units and a lower divider tap, about 75 mV of margin at slow_cold (ovref_dc, schematic). The
   first loop also relaxed between start-up and off until 5.7 pF on its second-stage node gave
   it a dominant pole.

Replica common-mode device in the new V-to-I
   The V-to-I's headroom replica for the LVT unit, with one common-mode device for one unit
   pair, sat 36 to 57 mV below the integrator's output common mode, because its device ran in
   strong inversion at half the integrator's current per device (design run, not kept). Fix: a
   5.8/8 trim load brings it to the integrator's current density. A clamp alone also let the
   ceiling reach 2.1 to 2.7 Ical, so an Ical-referenced limit now sets it near 1.5 Ical
   (design review N10).

Slow vctl line in the new V-to-I
   Mirror units the size of load units put the V-to-I's mirror node pole near 250 kHz, so a
   step on vtune took about 2 us to reach vctl (design run, not kept). Fix: short 16/4 units at
   the same W/L; vctl now rises in 0.34 to 0.76 us (vtoisweep_lvt).

Main banks at 1.01
   With main banks at 1.01 times the replica's, the main filter sat 0.36 to 0.52% above the
   replica at every code (``runs/filterac_lvt_banks1p01_*.txt``). Fix: 1.013 (design review N9).

Reference squarer stopped at fast
   A mirror-loaded first stage could not swing below the inverter threshold at fast, so the
   clock stopped. Fix: a rail-to-rail OTA after the limiter pairs. A 10 ns discharge pulse in the
   presence detector then left charge at ff, 85 C, 1.62 V and 1.8 MHz, and ref_ok fell with the
   reference present. Fix: a longer pulse (``runs/refclock_tran_*.txt``).

Comparator slave writing back
   One mismatch sample of the clocked comparator decided 1 at every input, because the slave
   latch wrote its old state back into the master at the clock edge. Fix: the slave has its own
   driver and the keepers are weak; all 8 samples then decide correctly at +-2 mV
   (``runs/calcomp_tran_tt_samples.txt``).

Hold switch against the loop amplifier
   A transmission gate from a divider could not hold vtune: the loop amplifier sources 0.21 to
   0.90 mA once its first stage rails. Fix: a hold amplifier closing its loop on vtune (design
   review N12).

Coupling bank after one switch a group
   With the coupling bank's least steps merged into one switch set a group, each group's
   switches have fewer diffusion ends, and the coupling bank's fixed capacitance to ground fell by
   8 fF a node, so the x nodes fell from 1.0099 to 1.0036 times the replica's at code 0
   (ckbank_ac at tt, design run). Fix: the main x banks' odd base unit grows by the same 8 fF
   (1.0100 at code 0, ``runs/ckbank_ac_tt.txt``).

Band calibration read before the detector settled
   At tt, 85 C and at slow the whole IP's search came out one step low (code 3 where the ideal
   search at Ical gives 4, and 0 for 1), because a trial next to the answer starts from the
   detector's opposite full scale, and its output was still crossing zero at the decision, 2.5 us
   (bit 2) or 2 us (bit 0) into the trial. The lock then needed 0.78 and 0.66 of Ical, beyond the
   window's 0.18 V half-width, which covered only 1/1.24 of Ical and so not even the search's own
   one-step quantization at the lowest codes (1.27 in current). The window woke the logic, and
   the recalibration had not ended by 75 us, so function_lvt read vtune moving by 430 and 489 mV
   (design runs on 5d40a08, not kept). Fix: waits of 8 cycles for bits 3 to 0 and a half-width of
   0.26 V at 1.8 V; the same conditions then pick codes 4 and 1 and lock
   (``runs/function_lvt_crossings.txt``). The search now takes 22 us at 2 MHz against the plan's
   12 us (design review N19).

Loop amplifier preset offset by its switches
   The first preset ran a copy of the output sink through the power-down clamp's diode and its
   1/0.5 source switch. The switch dropped enough at 10 uA to leave stage1 low, the output stage
   sourced about 26 uA into the hold, and vtune stepped +112 mV at release (vhold_tran, tt). A
   separate copy with its switches in the drain and the gate needed a pass device at stage1's
   level, and a pfet_01v8 there did not conduct at slow_cold, where stage1 sits near 0.8 V: the
   hold sank 394 uA and vtune stepped -204 mV. With an LVT transmission gate the step was still
   -49 mV at slow_cold, because cc settled through rz (2.1 us) behind stage1 after the stand-in
   detector balanced 2 us before release. A 20/0.15 source switch then leaked 36 pA into stage1
   through the clamp at 27 C and moved the native loop amplifier's offset from 0.626 to
   0.603 mV (loopamp_ac, tt). All design runs, not kept. Fix: the clamp's diode on a 40/0.5
   source switch and rz shorted by an LVT transmission gate while held. The release step is 5.6
   to 8.3 mV at the four corners (``runs/vhold_tran_*.txt``).

Hold enabled in power-down
   The hold's enable was decoded as hold or pd, although it was meant as hold and not pd. The
   logic's reset holds ``hold`` high in power-down, so the hold ran from its own bias and sourced
   its pull-up against the loop amplifier's power-down pull-down, 38.5 uA at tt (vhold_tran's
   deck on the design before the fix, by hand). Fix: hold and not pd, 2.4 nA (design review N20).

Main filter against the replica on the drawn core
   On the extraction of the drawn held-overdrive core the x nodes carried 170 to 190 fF more
   wiring than 1.013 times the replica's high-pass node, most of it the coupling bank's, with 38 fF
   straight from x1 to x2. Trimmed out with MIM at tt, the offset held there (-0.093%) but not at
   slow (+1.05% at the picked code, +1.73% at code 0), fast (-0.53 to -0.61%) or slow_cold
   (+1.60% at code 15, where the replica's Q falls to 3.9), against 0.3% (filterac_lvt on the
   extraction before the fix, whose records the present runs replace). Cause: the MIM that
   replaces the wiring follows the cap corner and the wiring does not; the same slow deck with the
   typical MIM model gave -0.02%. Fix: narrower x buses and coupling-bank lines and x2's risers at the far end of each
   bank take 5 fF out of x1 and 18 fF out of x2. A metal load on each replica high-pass node in
   place of eight hp base units matches the rest. A load of the wiring excess alone (220 fF) still
   left slow at +0.54% and fast at -0.31% (``runs/filterac_lvt_extracted_wiring_*.txt``), since the
   coupling switches' device capacitance does not follow the MIM corner either. With 422 fF the
   offset at the picked code is -0.147 to +0.144% at the four corners
   (``runs/filterac_lvt_extracted_*.txt``).

Drawn-core row left on the converted deck
   The first CI run with the whole IP on the held-overdrive design failed in
   ``signoff/core.toml``: its bench core_ac ran ``bench/ac.sp``, which now instantiates core_lvt,
   so the row core_bandwidth found no instance of the native core it judges. Fix: core_ac runs
   ``bench/core_ac.sp``, the native whole IP's ac deck as it was.

Extraction four times slower than the schematic
   A whole-IP function transient on the drawn core's extraction took 1,321 to 1,531 s of
   analysis time against 301 s on the schematic core, and five runs did not end within signoff's
   30 minutes (``runs/function_lvt_extracted.txt``), so the rows could not move to the design.
   Cause: Magic writes every finger and every MIM unit as its own instance (2,104 MOSFETs and
   2,586 MIMs, each MIM a subcircuit with two internal nodes), where the schematic has 499
   MOSFETs. Fix: ``make layout-lvt`` merges parallel fingers and units with the same nets, model
   and size into one instance, with m and the kit's mult or mf at the count, and signoff
   simulates that netlist (4,690 devices into 411, 330 s at tt,
   ``runs/cputime_function_lvt_tt.txt``).

Schematic-only fault refused under a given extraction
   Re-made for integrator_lvt, the planted sense-gate fault changed the schematic alone. With
   the merged extraction given to signoff, the patched schematic no longer matched it, so signoff
   refused to run the model row at every corner and the fault was not measured
   (``runs/fault_sense_gates_swapped_lvt.txt`` replaces that record). Fix: the fault is drawn
   in both views, the copy is rebuilt with ``make layout-lvt rtl``, and the bandwidth row catches
   it (768 kHz at tt against 500).

Drawn tail and load fingers off their bias diodes
   On the extraction the integrators' output common mode sits 117 to 140 mV above the
   schematic's, and at slow_cold and code 15 the replica's Q falls to 4.0 and the main filter's
   peak to -6.7 dB (``runs/filterac_lvt_extracted_slow_cold.txt``). At the 0.56 V gate that the
   40 um tail diode sets at tt, the tails' six 6.67 um fingers carry 18% less than one 40 um
   device (25% less at slow_cold), and the loads' six 5.33 um fingers 5% more than one 32 um
   device, so the excess that the common-mode devices sink grows from a tenth to about a third of
   the half-tail (ngspice operating points by hand, not kept). Not mended: the bias diodes must be
   drawn from the same fingers as the tails and loads they feed.

Lock from the top end that the loop reaches by itself
   The acquire bench starts from the ceiling that the calibration presets at the code it found, not
   from the top end of the whole range. Locked at 2 MHz, then with the reference at 12 MHz (above
   the range at every corner) from 50 to 75 us and at 2 MHz again, the loop locked 66.5, 72.0, 63.5
   and 75.5 us after the return at tt, slow, fast and slow_cold
   (``runs/overrange_before_<corner>.txt``, extracted; at slow with the return at 70 us, and 80.5
   us with it at 75 us). Cause: at 12 MHz the window restarted a calibration every 64 cycles, each
   ending at code 0, so a return could find a search running, which left the upper bits cleared. A
   return that found the fine loop released at code 0 had vtune come down from the rail through the
   window, which cleared the window count, and the next calibration started 64 cycles (32 us) after
   vtune left the window below. A first fix rested the logic beyond an end code and started the
   calibration as soon as vtune left that place: 40.0, 41.0, 38.0 and 37.0 us at tt, slow, fast and
   slow_cold, because vtune took 6 to 8 us to come down from the rail to the window
   (``runs/overrange_rest_only_<corner>.txt``, extracted). Fix: the window also tells the logic
   which side vtune has left (``above``), the logic rests beyond code 0 or 31 and reads the
   comparator every five cycles, and a read on the other side of the reference starts the
   calibration 2.0 to 3.5 us after the return. The lock then takes 33.0, 37.0, 29.0 and 36.0 us
   (``runs/overrange_<corner>.txt``, extracted).

Supply, temperature and power-down defects
==========================================

These failures were found in the landed native design by runs outside the specification's four
corners and windows. Runs are named with their bench and corner; whole-IP runs use the extracted
core with the other blocks as schematics.

Passband sag at 85 C with typical and fast transistors
   The locked gain at 2.1 MHz is -6.18 dB at tt, 1.8 V, 85 C and -8.13 dB at ff, 1.98 V, 85 C
   (``runs/function_hot.txt`` before any change, ``runs/function_settled_window.txt`` after the
   window change below). Cause: the native pair's drain sits at its gate's common mode, so its
   saturation margin is its threshold, which falls by about 1 mV/K; at 85 C the integrators'
   dc gain falls and the resonators lose Q (design review R8, which had named only ss and the
   1.62 V crossings). The corners never held typical or fast transistors at 85 C, so no row
   showed it. The row function_hot now runs both conditions. The native pair's margin stays
   near its threshold whatever its size, so the fix is the held-overdrive design, whose LVT unit
   keeps 464 and 449 mV of drain margin and a dc gain of at least 62.6 at these conditions
   (``runs/intsweep_lvt_hot.txt``, schematic). With the whole IP on it the locked gain is -0.15
   and -0.52 dB at these conditions and -1.64 to +0.14 dB at every crossing of supply and
   temperature with typical, slow and fast transistors (``runs/function_tt.txt``,
   ``runs/function_fast.txt``, ``runs/function_crossings.txt``, extracted).

Acquisition slowed by a settled power-down
   With pd held 20 us past the supply ramp, lock from the floor at slow_cold took 43.0 us
   against 40 (``runs/acquire_settled_pd_slow_cold.txt``). Cause: in power-down the loop
   amplifier pulled stage1 to vdd and vtune to vss, so the 24 pF Miller capacitor charged toward
   the full supply (1.62 V on its plate after 20 us, against 0.53 V 1 us after the ramp), and
   after release stage1 had to slew down through it on the input stage's current before the
   output device conducted: vtune stayed below 50 mV for 13.2 us. The acquire bench released pd
   1 us after the ramp, its best case. Fix: stage1 is held in power-down by a diode-connected
   copy of the output device in series with the pmos switch, so the plate charges only to where
   the output device starts to conduct (1.00 V at slow_cold after 20 us, ``runs/loopamp_pd.txt``);
   vtune leaves the floor 2.9 us after release and the lock takes 36.0 us. From the top, lock at
   slow now takes 26.0 us against 6.5 before: the old power-down left stage1 at vdd, so vtune
   could fall freely once the preset let go, and now the output device starts near conduction
   (``runs/acquire_pd_clamp.txt``). The loop amplifier draws 0.26 to 0.53 uA in power-down
   20 us after the ramp, decaying, against under 0.04 uA before.

Power-down clamp with the diode before the switch
   The first cut of that fix put the diode between vdd and the pmos switch. The switch's source
   then sat a threshold below vdd, its gate drive fell to about 1 V, and at slow_cold it could
   not hold stage1 against the leakage: stage1 fell to 0.21 V, the output device drew about
   250 uA against the power-down pull-down, and the acquisition looked fast (27.0 us) only
   because vtune was kicked at release (design runs, not kept). Fix: the switch at vdd and the
   diode after it.

IM3 and feedthrough read before the lock settled
   The im3 bench read IM3 over 45 to 65 us and the function bench over 45 to 55 us, after a pd
   release at 2 us, while the lock at slow_cold was still settling: IM3 read -39.2 dBc there
   and feedthrough 105.5 uV (CI run on b415e77), so both were listed as missed. Fix: the windows
   open at 65 us (65 to 85 us for im3, 65 to 75 us for function) and both benches fail unless
   the replica's lead stays within 8 degrees of 90 through the window. At slow_cold IM3 is
   -46.4 dBc and feedthrough 1.5 uV (``runs/im3_settled_window.txt``,
   ``runs/function_settled_window.txt``).
