Calibration analog blocks
=========================

Four analog blocks connect the band calibration logic to the loop. The reference squarer gives the
logic its clock and tells it whether the reference is present. The clocked comparator reads the
sign of the phase detector's output. The window comparator flags vtune more than one code step
from vcal and makes vcal itself. The hold amplifier keeps vtune at vcal while the code is searched.
Each logic output reaches the analog side through a ``logicbuf``. The blocks are schematics, not
yet instantiated in ``hadvane.spice``, and every figure below comes from a schematic run recorded
in ``runs/``.

.. list-table::
   :header-rows: 1

   * - Block
     - Subcircuit
     - Bias
   * - reference squarer
     - ``refclock refp refn clk ref_ok pd vbias vdd vss``
     - 5 uA into ``vbias``, 1 uA units
   * - clocked comparator
     - ``calcomp inp inn clk az out vbias vdd vss``
     - 5 uA into ``vbias``, 1 uA units
   * - window comparator and vcal
     - ``window vtune vcal outside above pd vbias vdd vss halfwidth=0.06 centre=0.5``
     - 5 uA into ``vbias``, 1 uA units
   * - hold amplifier
     - ``vhold vtune vcal hold floor ceiling pd vdd vss``
     - own, 540 um of res_high_po from vdd while holding
   * - logic buffers
     - ``logicbuf in out vdd vss``, ``logicinv in out vdd vss``
     - none

The bias block has three 5 uA outputs, all taken by the V-to-I, the detector and the loop
amplifier, so the three blocks with a ``vbias`` pin need three more outputs of the same kind.
Their benches take them from extra bias instances.

Reference squarer
-----------------

Two resistor-loaded LVT pairs (4/0.5, 1 uA a side, 220 kOhm loads) take the reference straight
from ``refc_p``/``refc_n`` at the input network's common mode. Followers drop their outputs by one
gate-source voltage into a symmetrical OTA, whose output swings from rail to rail. Four gates,
one of them a NOR with ``pd``, drive ``clk``. The pins see only the first pair's gates, 7.6 to
7.7 fF per pin at 2 MHz.

``ref_ok`` comes from a 1 pF MIM capacitor charged by 0.5 uA. A pulse of some tens of ns after
each rising clock edge (``clk`` and a copy delayed and inverted by three long inverters) discharges it
through two series NMOS devices. A Schmitt trigger reads the capacitor. A clock stopped at either
level therefore reads as absent. With the reference removed, ``clk`` stops at the level of the
limiter's offset. ``pd`` holds ``clk`` low, presets the capacitor to vdd and so holds ``ref_ok``
low.

Clocked comparator
------------------

A preamplifier (LVT 8/1 pair, 370 kOhm loads, gain near 7) drives two 0.2 pF MIM capacitors, and a
mirror-loaded LVT stage follows them. While ``az`` is high both preamplifier gates sit on ``inn``
and the capacitors' far plates are reset to an NMOS gate-source voltage (about 0.74 V), so the
capacitors store the preamplifier's offset at the detector's own common mode. When ``az`` falls the
``inp`` gate is switched to ``inp``. The ``inn`` gate goes through a matching pair of gates, so the
charge injection is common mode. A static master-slave flop latches on the rising edge of ``clk``
and holds ``out`` to the next edge.

The logic reads ``cmp`` on the rising reference edge that ends a bit's wait, which is also the
edge that ends ``az``'s low cycle. The comparator's ``clk`` must therefore be the inverted
reference clock (``logicinv``), which latches half a period after ``az`` falls and half a period
before the logic reads ``out``. Its ``inp`` takes ``err_n`` and its ``inn`` takes ``err_p``,
so that a replica above the reference gives 1 and keeps the trial bit.

Half a code step is about 0.18 V of detector output near lock, so the offset budget is 5 mV, under
3% of half a step.

Window comparator and vcal
--------------------------

A ladder of res_high_po from vdd makes vcal and both thresholds: a leg above, a leg below and two
30.1 kOhm steps around vcal, 2 uA at 1.8 V with the default half-width. vcal is the instance
parameter ``centre`` times vdd (vdd/2 by default) from a ratio of like resistors, so it does not
move with the resistor corner, and it follows vdd as the loop amplifier's range and the V-to-I's
own reference divider do. In ``hadvane_lvt`` the ladder is centred at 4/9 of vdd and shares vcal
with the V-to-I's divider, so the two dividers agree and the window, the hold and the V-to-I refer
to one node. A 1.9 pF MIM capacitor holds it against kick. The half-width is the instance
parameter ``halfwidth`` in volts at vdd = 1.8 V (for example ``halfwidth=0.08``), and it scales with
vdd. A PMOS switch opens the ladder in power-down.

Each side is an LVT pair with a PMOS mirror (1 uA tail) into a Schmitt trigger with weak feedback
devices. The trigger's hysteresis divided by the stage gain gives a few mV at the input. An
and-or-invert gate gives ``outside``, and a NOR gate on the upper trigger gives ``above``, which
tells the logic on which side vtune has left. Both are low in power-down.

Hold amplifier
--------------

While ``hold`` is high the loop amplifier presets itself (its ``hold`` input), so its output
stage carries its own sink current and neither sources nor sinks against the hold. The hold is an
amplifier that closes its loop on vtune: an LVT pair (2/2) with long PMOS loads (4/8) drives four
5/0.5 NMOS sinks on vtune, and ten PMOS units source about 35 uA at tt against them. A 1.9 pF
Miller capacitor with an 11 kOhm zero resistor compensates the loop against the 10 pF pin load.
When ``hold`` falls, a transmission gate cuts the capacitor from vtune first, and two long
inverters later the sink gate is grounded and the bias, loads and pull-up are switched off, so the
block draws no current after release. The amplifier runs only while ``hold`` is high and ``pd`` is
low. It is off in power-down, where ``hold`` is high from the logic's reset.

``floor`` and ``ceiling`` (``preset[0]`` and ``preset[1]``) select the level for ``tune_test``.
The LVT pair needs about 0.75 V of input common mode, which the floor does not give, so either
preset turns the amplifier off and closes a rail switch on vtune instead: an NMOS (2/0.15) to vss
for the floor and a PMOS (4/0.15) to vdd for the ceiling. vtune at vss gives the V-to-I's floor,
and anything above about vcal + 0.25 V gives its ceiling. Both inputs high hold at vcal, so the
two switches never conduct together. The loop amplifier's own preset follows ``preset[0]``: at
the ceiling it is the same as at vcal, and at the floor its first stage rests at its power-down
clamp, where the output sits at vss.

The native whole IP ties the loop amplifier's ``hold`` and ``floor`` to vss. At tt
loopamp_ac's offset moved from 0.626 to 0.627 mV, its dc gain from 74.265 to 74.263 dB, its phase
peak from 223.84 to 223.78 kHz and its power-down supply from 62.30 to 62.51 nA, loopamp_pd's
current from 0.38197 to 0.38223 uA, and the function bench's gain from -1.9845 to -1.9842 dB,
with its reference feedthrough from 0.187 to 0.161 uV (``runs/loopamp_hold_input_tt.txt``,
``runs/function_native_hold_input_tt.txt``; function on the extracted core).

Logic buffers
-------------

``logicbuf`` is a minimum inverter (1/0.15 PMOS, 0.5/0.15 NMOS) followed by one four times wider,
so the bridge output sees one small gate and the line is driven by a real transistor. Every
dac_bridge output (code, hold, az, preset, done) goes through one. ``logicinv`` is the output
inverter alone and inverts the reference clock for the comparator.

Results
-------

Reference squarer (``refclock_tran``, 200 mV peak differential unless noted). The delays are
from the reference stopping or restarting within half a period. Supply current excludes the 5 uA
taken by ``vbias``.

.. list-table::
   :header-rows: 1

   * - Run
     - Duty (%)
     - Rise / fall (ns)
     - ref_ok low after stop (us)
     - ref_ok high after restart (us)
     - Supply (uA)
   * - tt, 2 MHz
     - 49.8
     - 1.37 / 1.63
     - 2.14
     - 0.02
     - 11.7
   * - slow, 2 MHz
     - 50.0
     - 1.43 / 1.49
     - 2.32
     - 0.03
     - 10.9
   * - fast, 2 MHz
     - 49.9
     - 0.19 / 0.17
     - 2.07
     - 0.02
     - 11.9
   * - slow_cold, 2 MHz
     - 50.2
     - 1.51 / 1.32
     - 3.68
     - 0.03
     - 7.2
   * - tt, 1.8 MHz
     - 49.7
     - 1.16 / 2.55
     - 2.14
     - 0.02
     - 11.7
   * - tt, 2.2 MHz
     - 49.9
     - 1.30 / 1.39
     - 2.14
     - 0.02
     - 11.8
   * - slow, 1.8 MHz
     - 49.7
     - 1.50 / 1.43
     - 2.32
     - 0.03
     - 10.8
   * - slow_cold, 100 mV peak differential
     - 49.8
     - 1.52 / 1.63
     - 3.68
     - 0.03
     - 7.2
   * - ff, 85 C, 1.62 V, 2 MHz
     - 49.9
     - 1.48 / 1.64
     - 1.10
     - 0.02
     - 17.7
   * - ff, 85 C, 1.62 V, 1.8 MHz
     - 49.8
     - 1.67 / 1.38
     - 1.10
     - 0.02
     - 17.6

In every run ``ref_ok`` stayed at the rail between its edges (``ref_ok_min_present_v``,
``ref_ok_max_absent_v`` and ``ref_ok_min_restored_v``, each taken from 0.5 us after the edge), and
``clk`` stopped low while the reference was absent. ``ref_ok`` rises on the first clock edge, 0.07
to 0.19 us after pd falls. With ``pd`` high, ``clk`` and ``ref_ok`` stayed below 60 uV and the
block drew 0.1 to 5.8 nA (245 nA at ff, 85 C, 1.62 V). With a discharge pulse of about 10 ns,
part of the charge was left at ff, 85 C, 1.62 V and 1.8 MHz, and ``ref_ok`` fell with the reference
present. The delay inverters are therefore long (0.42/2 with 20 fF).

Clocked comparator (``calcomp_tran``, 1 MOhm and 40 fF per side, 30 mV of 4 MHz common-mode
ripple, offset to 0.5 mV resolution from a staircase). Every corner decided +-2, +-5 and +-20 mV
correctly, and so did ff, 85 C, 1.62 V (offset 0.25 mV, 14.5 uA). Eight mismatch samples at tt
(``--samples 8``) all decided correctly, with a residual offset from -0.75 to 0.25 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (mV)
     - Supply (uA)
   * - tt
     - 0.25
     - 8.2
   * - slow
     - 0.25
     - 7.1
   * - fast
     - -0.25
     - 9.8
   * - slow_cold
     - -0.25
     - 3.5

Window comparator (``window_dc``, vtune ramped at 1 mV/us through 1 kOhm into 10 pF). Thresholds
are where ``outside`` rises, and hysteresis is measured to where it falls again. At every corner
``above`` rises and falls with the upper edges of ``outside`` to within 0.01 mV of vtune, and it
stays under 20 uV below the upper threshold.

.. list-table::
   :header-rows: 1

   * - Corner
     - vcal - vdd/2 (mV)
     - Upper / lower threshold (mV)
     - Hysteresis upper / lower (mV)
     - Supply (uA)
   * - tt
     - -0.36
     - 55.7 / 55.8
     - 6.1 / 5.8
     - 4.3
   * - slow
     - -0.36
     - 51.2 / 51.2
     - 5.5 / 5.3
     - 3.7
   * - fast
     - -0.38
     - 60.4 / 60.5
     - 7.2 / 6.9
     - 4.9
   * - slow_cold
     - -0.38
     - 55.1 / 55.0
     - 9.6 / 9.1
     - 3.1

The thresholds sit about 4 mV inside the ladder's taps (60 mV x vdd/1.8) because the stage gain
is finite. At ff, 85 C, 1.62 V they were 48.6 and 48.7 mV with 4.9 and 4.6 mV of hysteresis and
5.4 uA.

Hold amplifier (``vhold_tran``, loop amplifier with its hold preset, its input at full scale up
for 38 us, then down for 20 us, then balanced 2 us before release, 10 pF on vtune). Held errors
are taken from 15 us on, once the start-up has passed. The release step is the largest move of
vtune itself within 5 us of release. The error against vcal is not used for it, because the
hold's release also kicks the window's vcal by up to 13 mV for about 1 us (fast).

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplifier source while held (uA)
     - Held error, input up / down (mV)
     - Hold supply (uA)
     - Kick on a quiet 10 pF node (mV)
     - Release step (mV)
     - vtune 5 us after release, from its value at release (mV)
   * - tt
     - 2.4
     - 3.6 / 3.6
     - 40
     - 0.3
     - 8.3
     - +2.8
   * - slow
     - 1.9
     - 2.6 / 2.7
     - 30
     - 2.9
     - 6.8
     - +2.6
   * - fast
     - 3.1
     - 4.4 / 4.5
     - 53
     - 3.5
     - 5.6
     - +2.8
   * - slow_cold
     - 2.3
     - 0.2 / 0.3
     - 30
     - -1.6
     - 6.6
     - -0.6

At ff, 85 C, 1.62 V the held error was 3.9 / 4.0 mV and the released leakage 167 nA. vtune
stepped 7.4 mV within 0.5 us of release and then drifted 0.6 mV/us, with about 11 nA through rz
into cc (stage1 1 mV below the plate, read from the same deck run by hand). The source of that
current was not traced. With 8 mismatch samples the release step was 5.2 to 9.5 mV at slow_cold
and 6.2 to 12.7 mV at fast (``runs/vhold_tran_samples_*.txt``).

Without the preset (same bench on the design before it), vtune moved -332 mV (tt), -292 mV
(slow), -576 mV (fast) and -459 mV (slow_cold) within 1 us of release, and the hold sank 0.21 to
0.73 mA from the loop amplifier while held. The tt and slow figures are ``signoff sim`` runs, fast
and slow_cold hand runs of the same deck under signoff's corner header. The release step left
with the preset comes from the hold's own kick, the charge of the preset's switches and the first
stage settling, which were not separated further. With the detector away from balance at release
vtune moves at once by the loop filter's proportional part, 87.5 kOhm times the first stage's
current, as in any lag-lead loop.

Floor and ceiling (``hold_release``). Two copies, each with its own bias, window, loop amplifier
and hold, are held at vcal, preset to the floor or the ceiling at 20 us for 2 us (the logic's four
reference cycles at 2 MHz), and released into a stand-in detector closed around vtune (0.45 V full
scale, 15 V/V at vcal, behind 1 MOhm and 40 fF a side), so that each loop then locks at vcal.
Lock is the last time vtune is more than 10 mV from vcal, from release. The stand-in has none of
the replica's delay, so the lock times describe the loop amplifier's slew and not the whole IP.

.. list-table::
   :header-rows: 1

   * - Corner
     - Floor at release (mV above vss)
     - vtune 1 us later (mV)
     - Lock from the floor (us)
     - Ceiling at release (mV below vdd)
     - vtune 1 us later (mV below vdd)
     - Lock from the ceiling (us)
   * - tt
     - 1.3
     - 105
     - 16.2
     - 13
     - 334
     - 13.5
   * - slow
     - 2.3
     - 89
     - 20.8
     - 16
     - 330
     - 16.2
   * - fast
     - 0.8
     - 178
     - 11.5
     - 11
     - 379
     - 10.1
   * - slow_cold
     - 1.4
     - 196
     - 14.7
     - 12
     - 470
     - 8.4

From the ceiling vtune falls about 0.1 to 0.17 V within 200 ns, to where the output device leaves
triode, which is still above the V-to-I's ceiling. From the floor the acquisition path raises
vtune from the first microsecond.

Logic in d_cosim (``calif_cosim``). The RTL ran through d_cosim with these blocks, the landed loop
amplifier and a detector stand-in whose sign follows the code. The reference enters at 2 MHz
through 1 kOhm a side and the input network's coupling, and pd falls at 1 us. The stand-in's
target is code 13. ``outside`` rises after release because the stand-in does not close the loop
and vtune leaves vcal.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ref_ok (us)
     - vtune - vcal at the first decision (mV)
     - done and hold released (us)
     - vtune - vcal before release (mV)
     - CPU time with the earlier, shorter waits (s)
   * - tt
     - 13
     - 1.13
     - -3.7
     - 23.51
     - -3.8
     - 157
   * - slow_cold
     - 13
     - 1.17
     - 18.1
     - 23.52
     - -0.4
     - 175
   * - fast
     - 13
     - 1.08
     - -4.5
     - 23.51
     - -4.6
     - 280

At slow_cold vtune is still settling at the first decision (7.0 us). The loop amplifier holds
vtune at vss for its delayed release after pd, and the hold then brings it up. Through the landed
V-to-I, whose exponent sees 0.136 of vtune, 18.1 mV is about 9% of current at -40 C by hand
estimate, most of a code step, so the first decision can fall a step wrong near its threshold. A stronger pull-up in the hold, or a
longer start wait in the logic, would remove it.

The table comes from runs before the loop amplifier had its hold preset. Rerun at tt with the
preset, the search again found code 13 with vtune held 3.6 mV below vcal, and ``outside`` rose
4.6 us after release instead of 0.1 us, since vtune no longer jumps when the hold lets go; the
run took 73 s (``runs/calif_cosim_preset_tt.txt``). fast and slow_cold were not rerun. The
longer search ends at 23.5 us, so the run now stops at 32 us. With the logic's end-code rest it
found code 13 with vtune 2.9 mV below vcal at the first decision and 3.6 mV below at release, and
``outside`` rose 4.6 us after release (``runs/calif_cosim_rest_tt.txt``, 67 s).

CPU time is the user time of the whole ``signoff sim`` run for 26 us of simulated time, against
0.27 s of analysis for the logic alone with a behavioural stand-in. It must be counted in the
whole-IP transient budget.
