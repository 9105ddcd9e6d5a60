Whole IP, held-overdrive design
===============================

``spice/hadvane_lvt.spice`` assembles the held-overdrive design from its blocks as the
architecture's diagram shows. The landed ``hadvane`` and ``hadvane_open`` (native design) are
unchanged beside it. The band calibration logic runs inside the subcircuit through ngspice's
d_cosim, so the subcircuit has only analog pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
   * - ``in_p``, ``in_n``
     - IF input, AC-coupled in ``inputs_lvt``
   * - ``ref_p``, ``ref_n``
     - reference, AC-coupled in ``inputs_lvt``
   * - ``out_p``, ``out_n``
     - output followers
   * - ``vtune``
     - loop amplifier output
   * - ``pd``
     - power-down, active high; its falling edge starts a calibration
   * - ``tune_test0``, ``tune_test1``
     - test release from the floor or ceiling, 0 in normal operation
   * - ``vdd``, ``vss``
     - supply

Blocks and connections
----------------------

.. list-table::
   :header-rows: 1

   * - Instance
     - Block
     - Connections
   * - ``xinputs``
     - ``inputs_lvt``
     - coupling and bias resistors of ``inputs``, with vcm from one LVT unit of the input side
       (tail, two pair devices, two load units, two stacked common-mode devices)
   * - ``xcore``
     - ``core_lvt``
     - main filter, output buffer, replica and twin buffer; code lines from the logic buffers
   * - ``xpdet``
     - ``pdet``
     - AC-coupled reference (``refc_p``/``refc_n``) against the replica's high-pass node
       (``hp_p``/``hp_n``); output ``err_p``/``err_n``
   * - ``xloopamp``
     - ``loopamp``
     - ``err_p``/``err_n`` to ``vtune``; preset by ``hold`` and ``preset0``
   * - ``xvtoi``
     - ``vtoi_lvt``
     - ``vtune`` to ``vctl`` and ``vbp``; makes ``vcal`` at 4/9 of vdd; Ical from ``xovref``
   * - ``xovref``
     - ``ovref``
     - Ical into ``ical``
   * - ``xrefclock``
     - ``refclock``
     - AC-coupled reference to ``clk`` and ``ref_ok``
   * - ``xcalcomp``
     - ``calcomp``
     - ``err_n`` on ``inp`` and ``err_p`` on ``inn``, clocked by the inverted ``clk``
   * - ``xwindow``
     - ``window``
     - ``vtune`` against ``vcal``, ``halfwidth=0.18``, ``centre=0.4444``
   * - ``xvhold``
     - ``vhold``
     - holds ``vtune`` at ``vcal`` while ``hold`` is high, or at vss (``preset0``) or vdd
       (``preset1``)
   * - ``abandcal``
     - ``rtl/bandcal_cosim.sv`` in d_cosim
     - inputs through one adc_bridge, outputs through one dac_bridge and a ``logicbuf`` each
   * - ``xbias``, ``xbias_cal``
     - ``bias``
     - the first feeds the reference squarer, detector and loop amplifier; the second feeds the
       comparator and the window, and its third output is loaded by a diode

The window's ladder is centred at 4/9 of vdd and shares ``vcal`` with the V-to-I's divider. The
two dividers then agree at every corner, and the window, the hold and the V-to-I refer to one
node. The V-to-I runs (``vtoisweep_lvt``) put the vtune of 1/1.27 and 1.27 Ical 0.19 and 0.20 V
from vcal at tt, 0.20 V at slow, 0.17 V at slow_cold and 0.18 to 0.19 V at fast. The half-width
of 0.18 V at 1.8 V (0.162 V at 1.62 V, 0.198 V at 1.98 V) sits inside that span at tt, slow and
slow_cold and just outside it at fast.

While ``hold`` is high the loop amplifier is preset: its first stage sits where the output stage
carries exactly its own sink current, and its integrating capacitor charges to the held vtune, so
at release the fine loop continues from vcal. With ``tune_test`` at 1 or 2 the logic then raises
``preset0`` (floor) or ``preset1`` (ceiling) for four reference cycles. The hold switches vtune to
vss or vdd, and at the floor the loop amplifier's first stage rests at its power-down clamp, so
the fine loop is released from either end of the V-to-I's range. Wire loads are estimates in the
manner of ``hadvane.spice``.

Function bench
--------------

``bench/function_lvt.sp`` (bench ``function_lvt``) follows the function bench: vdd ramps in
1 us, pd falls at 2 us through 1 kOhm, the 2 MHz reference (200 mV peak differential) and a
2.1 MHz tone (20 mV peak differential) enter through 1 kOhm a side, the outputs carry 2 pF a side
and vtune 10 pF, and the transient runs 75 us with KLU and the gear method. The deck prints the
code found, the time ``done`` rises, vtune's swing over 65 to 75 us and its distance from vcal at
the end. ``scripts/post_function.py`` then prints the gain at 2.1 MHz, power and reference
feedthrough over 65 to 75 us, and fails when vtune moves by more than 10 mV there or the
replica's lead leaves 90 degrees by more than 8 degrees.

Results
-------

Schematic runs with the loop amplifier's hold preset, on the 75 us deck, recorded in
``runs/function_lvt_preset_*.txt``. Lock is the time from pd release until vtune stays within
5 mV of its final value, read from the run's waveform.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ref_ok (us)
     - done (us)
     - Lock (us)
     - vtune swing, 65 to 75 us (mV)
     - vtune - vcal at the end (mV)
     - Gain at 2.1 MHz (dB)
     - Power (mW)
     - Feedthrough (uV)
   * - tt
     - 8
     - 7.07
     - 23.01
     - 30.8
     - 0.65
     - -30
     - -0.74
     - 0.918
     - 0.96
   * - slow
     - 1
     - 7.13
     - 23.02
     - 32.6
     - 0.40
     - -110
     - +0.39
     - 0.518
     - 4.9
   * - fast
     - 24
     - 6.06
     - 22.01
     - 25.5
     - 1.05
     - -6
     - -1.60
     - 1.710
     - 0.19
   * - slow_cold
     - 8
     - 7.26
     - 23.02
     - 40.35
     - 0.33
     - -118
     - -0.72
     - 0.703
     - 3.3

At tt and slow the search found the ideal search's code. At slow vtune was 0.715 V at release and
never rose above it afterwards. It fell 19 mV within 0.2 us, the loop filter's proportional
response to the detector's -167 mV, and locked 110 mV below vcal. At tt the detector still read
+247 mV at release, left from the last trial (code 9) while the replica settled at code 8, so
vtune first rose 41 mV over 0.5 us and then came down to lock 30 mV below vcal. At fast the
detector read +126 mV at release and vtune rose 26 mV before it came back. The power at tt is
higher than in the earlier run because the lock current is higher at code 8.

At slow_cold the release was clean (vtune never more than 1 mV above its held 0.717 V), but the
fine loop had to move 118 mV, and its settling tail kept vtune more than 5 mV from its final value
until 42.4 us. Lock took 40.35 us from pd release against the specification's 40 us. The
checks of ``post_function.py`` (vtune within 10 mV over 65 to 75 us, lead within 8 degrees)
held at all four corners.

Releases from the floor and the ceiling were run at slow by hand, on the deck that ``signoff sim``
wrote, with ``tune_test0`` or ``tune_test1`` tied to vdd through 1 kOhm
(``runs/function_lvt_floor_slow.txt``, ``runs/function_lvt_ceiling_slow.txt``). The post script
was not run on them.

.. list-table::
   :header-rows: 1

   * - Start
     - vtune at release (V)
     - done, hold released (us)
     - Lock from release (us)
     - Lock from pd release (us)
     - vtune - vcal at the end (mV)
   * - floor
     - 0.002
     - 25.02
     - 21.2
     - 46.2
     - -110
   * - ceiling
     - 1.602
     - 25.02
     - 20.1
     - 45.1
     - -110

Both end at the same vtune as the normal run. While vtune is held at a rail, the V-to-I's tuning
divider pulls vcal by 19 mV (floor) and 24 mV (ceiling).

Earlier runs without the preset, on the 55 us deck (``runs/function_lvt_tt.txt``,
``runs/function_lvt_slow.txt``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ref_ok (us)
     - done (us)
     - Lock (us)
     - vtune swing, 45 to 55 us (mV)
     - vtune - vcal at the end (mV)
     - Gain at 2.1 MHz (dB)
     - Power (mW)
     - Feedthrough (uV)
   * - tt
     - 7
     - 8.02
     - 23.51
     - 34.1
     - 1.1
     - -127
     - -0.58
     - 0.841
     - 13.6
   * - slow
     - 1
     - 8.11
     - 23.52
     - 44.3
     - 6.9
     - -109
     - +0.38
     - 0.519
     - 200

In those runs the search at tt found code 7 where the ideal search of ``filterac_lvt`` at Ical
finds 8, whose f90 at Ical is only 0.35% above the reference, and vtune settled 127 mV below
vcal. At slow vtune rose from vcal to 1.39 V within 0.5 us of release and came back down over
about 10 us, because the loop amplifier's first stage had been left where the held loop drove it,
so the lock took 44.3 us against the specification's 40 us. The reference feedthrough of 200 uV
at slow was read over 45 to 55 us, while vtune still drifted 6.6 mV. Its path was not traced.
Candidates are the reference squarer and the comparator, which keep switching at the reference
rate after the logic's clock has stopped.

``ref_ok`` rose 6.0 us after pd release in the earlier runs and 5.1 us in the runs with the
preset, against 1.5 to 2.0 us in the calibration's d_cosim runs (``calif_cosim``), where the
reference's common mode came from an ideal source. The calibration still ended 31 reference
cycles later, as the logic intends. In a 4 us run at tt the squared clock had not started by
4 us, while the loop amplifier still held vtune at ground. The cause of the late ``ref_ok`` was
not traced further.

The loop amplifier holds vtune at ground for about 3 us after pd falls, its own release delay,
so the hold amplifier only brings vtune to vcal about 5 us into the run, before the first
decision.

CPU time
--------

The tt transient took 1,603 s of ngspice analysis time (124,100 iterations) and 1,609 s of user
time for the whole ``signoff sim`` on one thread (``runs/cputime_function_lvt_tt.txt``). The
landed native function bench takes 180 s (``runs/cputime_function_tt.txt``), so one held-overdrive
whole-IP transient costs about nine times as much. A first 4 us run cost 15 s of analysis a
microsecond through the supply ramp and bias start-up, so the calibration and lock, with the
logic's clock running, cost about 30 s a microsecond. The slow transient took 1,530 s of
analysis time. The fast and slow_cold transients did not end within the sign-off tool's 30-minute
time-out of a run (1,785 s and 1,759 s of user time, ``runs/function_lvt_fast.txt`` and
``runs/function_lvt_slow_cold.txt``), so those corners have no figures. One whole-IP
transient of this design therefore takes 25 to over 30 minutes of one core, against a CI budget
of 30 minutes on 8 cores for every bench, and its cost must come down before the other whole-IP
benches are rebuilt on it.

With the loop amplifier's hold preset, the 75 us transient took 770 s (tt), 723 s (slow),
1,128 s (fast) and 836 s (slow_cold) of analysis time, and every corner ended
(``runs/function_lvt_preset_*.txt``). While the code is searched the loop amplifier no longer
drives up to 0.9 mA into the hold, but whether that is what saves the time was not traced.
