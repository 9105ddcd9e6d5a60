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
     - ``vtune`` against ``vcal``, ``halfwidth=0.26``, ``centre=0.4444``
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
from vcal at tt, 0.20 V at slow, 0.17 V at slow_cold and 0.18 to 0.19 V at fast. The search
leaves the lock up to one code step below Ical, and the step is 1.27 in current at the lowest
codes, so the half-width of 0.26 V at 1.8 V (0.234 V at 1.62 V, 0.286 V at 1.98 V) holds that
whole step with margin. At 0.18 V, a search one step low at slow (code 0 for 1) and at tt, 85 C
(3 for 4) put the lock outside the window, and the recalibration it started had not ended 75 us
into the run.

While ``hold`` is high the loop amplifier is preset: its first stage sits where the output stage
carries exactly its own sink current, and its integrating capacitor charges to the held vtune, so
at release the fine loop continues from vcal. With ``tune_test`` at 1 or 2 the logic then raises
``preset0`` (floor) or ``preset1`` (ceiling) for four reference cycles. The hold switches vtune to
vss or vdd, and at the floor the loop amplifier's first stage rests at its power-down clamp, so
the fine loop is released from either end of the V-to-I's range. Wire loads outside the core are
estimates in the manner of ``hadvane.spice``. The core is simulated as the extraction of its
layout (Drawn held-overdrive core).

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

Schematic runs of the netlist at b54f761, recorded in ``runs/function_lvt_crossings.txt``: the
four corners and every crossing of 1.62 and 1.98 V with -40 and 85 C that the corners leave out,
with typical, slow and fast transistors and each corner's resistors and capacitors. Lock is the
time from pd release until vtune stays within 5 mV of its mean over 70 to 75 us, read from the
run's waveform. Every run locked with the replica's lead within 0.9 degrees of 90 over the
window.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Gain at 2.1 MHz (dB)
     - Lock (us)
     - Power (mW)
     - Feedthrough (uV)
   * - tt, 1.8 V, 27 C
     - 8
     - -0.74
     - 50.6
     - 0.902
     - 7.3
   * - slow (ss, 1.62 V, 85 C)
     - 1
     - +0.43
     - 51.8
     - 0.503
     - 11.8
   * - fast (ff, 1.98 V, -40 C)
     - 24
     - -1.60
     - 38.6
     - 1.694
     - 0.07
   * - slow_cold (ss, 1.62 V, -40 C)
     - 9
     - -0.86
     - 52.4
     - 0.761
     - 23.0
   * - tt, 1.8 V, 85 C
     - 4
     - -0.20
     - 48.3
     - 0.759
     - 2.6
   * - tt, 1.62 V, 85 C
     - 3
     - -0.07
     - 43.0
     - 0.598
     - 0.68
   * - tt, 1.98 V, 85 C
     - 5
     - -0.34
     - 45.6
     - 0.949
     - 0.49
   * - tt, 1.62 V, -40 C
     - 13
     - -1.17
     - 42.7
     - 0.862
     - 2.2
   * - tt, 1.98 V, -40 C
     - 17
     - -1.30
     - 41.1
     - 1.449
     - 1.1
   * - ss, 1.98 V, 85 C
     - 3
     - +0.01
     - 53.1
     - 0.852
     - 15.7
   * - ss, 1.98 V, -40 C
     - 12
     - -1.02
     - 34.6
     - 1.267
     - 1.3
   * - ff, 1.62 V, 85 C
     - 5
     - -0.48
     - 36.8
     - 0.689
     - 0.09
   * - ff, 1.98 V, 85 C
     - 8
     - -0.77
     - 41.3
     - 1.126
     - 1.0
   * - ff, 1.62 V, -40 C
     - 18
     - -1.46
     - 26.6
     - 0.972
     - 0.05

The locked gain holds -1.60 to +0.43 dB at every condition, against -6.18 dB (tt, 85 C) and
-8.13 dB (ff, 1.98 V, 85 C) for the landed native design on its extracted core. The run at tt,
1.62 V, -40 C was voided by signoff for a d_cosim message (ngspice stepped back 0.24 ns before
pd release after Icarus had advanced); its transient ran to the end, and its figures above come
from ``scripts/post_function.py`` run by hand on its records. The logic now runs as a Verilator
build (see the band calibration's document). Rerun with it through ``signoff sim``, the same
crossing printed no error and gave code 13, -1.17 dB, done at 29.02 us and 0.862 mW, as above.

Lock took 26.6 to 53.1 us from pd release in those runs, over the specification's 40 us at ten
of the fourteen conditions. The search ends 26 to 28.5 us after pd release (``ref_ok`` 3.1 to
6.1 us after release, then 44 cycles), and on release vtune jumped towards the rail and took
about 10 us to come back, because the loop amplifier's first stage was left where the held loop
drove it (design review N12, N17).

The loop amplifier's hold preset has since been added (above), and the drawn core now replaces
the schematic core with its wire estimates. On that netlist (drawn core as its extraction,
``runs/function_lvt_extracted.txt``) three conditions were run to the end:

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Gain at 2.1 MHz (dB)
     - Lock (us)
     - vtune - vcal (mV)
     - Power (mW)
     - Feedthrough (uV)
   * - tt, 1.8 V, 85 C
     - 5
     - -0.17
     - 33.0
     - -54
     - 0.792
     - 0.95
   * - slow
     - 2
     - +0.14
     - 41.8
     - -51
     - 0.536
     - 1.5
   * - slow_cold
     - 9
     - -1.04
     - 43.8
     - -72
     - 0.747
     - 5.3

The release no longer jumps, but lock still takes over 40 us at slow and slow_cold, because the
search itself ends 27.5 us after pd release. The runs at fast, ff 1.98 V 85 C, tt 1.62 and 1.98 V
85 C and ff 1.62 V 85 C did not end within signoff's 30-minute limit of a run, five of them
sharing eight cores with a full CI run, and the rest of the crossings were not run on the
extraction.

CPU time
--------

The tt transient took 301 s of ngspice analysis time on a lightly loaded machine with one switch a
bank group and the squarer asleep after calibration, against 1,603 s for a 55 us run before both
changes (``runs/cputime_function_lvt_tt.txt``). With the longer search, the runs above took 397 to
601 s each, eight sharing eight cores. With the Verilator build of the logic the tt run (schematic
core) took 480 s in 117,287 iterations (code 8, -0.735 dB). The same netlist with the Icarus build,
run by hand on the same machine minutes later, took 471 s in 117,006 iterations. Both ran beside
other simulations, so the logic's simulator makes no measurable difference. With the drawn core
as its extraction (2,104 MOSFET fingers in the core against 499 devices in its schematic) the runs
above took 1,321 to 1,531 s each on a fully loaded machine.
