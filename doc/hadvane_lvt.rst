Whole IP, held-overdrive design
===============================

``spice/hadvane_lvt.spice`` assembles the held-overdrive design from its blocks as the
architecture's diagram shows, and every whole-IP bench runs it. ``hadvane_lvt`` ties vtune to
``hadvane_lvt_open``, in which the loop amplifier's output (``amp``, with the hold, the window and
the pin) and the V-to-I input (``ctl``) are separate pins for the loop-gain bench. The band
calibration logic runs inside the subcircuit through ngspice's d_cosim, so the subcircuit has
only analog pins. The native design's ``hadvane`` and ``hadvane_open`` are unchanged beside it.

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

Benches
-------

Every whole-IP deck ramps vdd in 1 us and releases pd at 2 us through 1 kOhm, drives the 2 MHz
reference (200 mV peak differential) through 1 kOhm a side, loads the outputs with 2 pF a side
and vtune with 10 pF, and runs with KLU and the gear method. The logic finds the code in the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Figures
   * - ``function``
     - a 2.1 MHz tone of 20 mV peak differential, 75 us
     - code, the time ``done`` rises, vtune's swing over 65 to 75 us and its distance from vcal;
       ``scripts/post_function.py`` gives gain, power and feedthrough over 65 to 75 us and fails
       when vtune moves by more than 10 mV there or the replica's lead leaves 90 degrees by more
       than 8 degrees
   * - ``ac``
     - 60 us to lock, then vtune and the five code lines held at what the run reached, because
       the logic's outputs read zero in .op and .ac; a held bit follows vdd through a behavioural
       source, as its buffer's output does
     - code, the locked common mode, centre, bandwidth, noise and supply rejection; fails when
       the calibration has not finished, vtune moves by more than 10 mV over the last 4 us, or a
       code line sits between the rails
   * - ``im3``
     - two tones at 1.95 and 2.05 MHz, 85 us
     - IM3 over 65 to 85 us with the lock checked through the window
   * - ``acquire``
     - tune_test releases the fine loop at the floor (tune_start 0) or the ceiling (1); the
       reference steps by 1% 76 us after pd release
     - lock time from the release (``done``), overshoot of vtune after the step
   * - ``overrange``
     - locked at 2 MHz, the reference at 12 MHz from 50 to 75 us (above the range at every corner),
       then 2 MHz with continuous phase, to 125 us
     - code and vtune before the excursion and at the return, which must find code 0 with the
       fine loop released and vtune above the window; lock time from the return until the
       replica's lead stays within 8 degrees of 90 and vtune within 12 mV of its lock before
       (``scripts/post_overrange.py``)
   * - ``relock``, ``pdpulse``, ``loopgain``
     - reference absent until 25 us; a 2 us pd pulse at 60 us; tones injected between ``amp``
       and ``ctl`` from 40 us and read over 80 to 160 us
     - converted to this design and not yet run

Results
-------

Runs of the whole IP with the drawn core as its merged extraction, one run a condition
(``runs/function_<corner>.txt``, ``runs/function_crossings.txt``): the four corners and every
crossing of 1.62 and 1.98 V with -40 and 85 C that the corners leave out, with typical, slow and
fast transistors and each corner's resistors and capacitors. Every run locked, with the replica's
lead within 1.1 degrees of 90 over the window. In the CI run on commit 3e48755, after the window
gained its ``above`` gate, the feedthrough read 0.45, 2.27, 0.07 and 5.84 uV at tt, slow, fast and
slow_cold, and the code, gain and power of the four corners were unchanged at the table's
precision.

.. list-table::
   :header-rows: 1

   * - Condition
     - Code
     - Gain at 2.1 MHz (dB)
     - Power (mW)
     - Feedthrough (uV)
   * - tt, 1.8 V, 27 C
     - 8
     - -0.58
     - 0.869
     - 0.44
   * - slow (ss, 1.62 V, 85 C)
     - 2
     - +0.14
     - 0.530
     - 1.43
   * - fast (ff, 1.98 V, -40 C)
     - 24
     - -1.50
     - 1.702
     - 0.07
   * - slow_cold (ss, 1.62 V, -40 C)
     - 9
     - -1.10
     - 0.741
     - 5.72
   * - tt, 1.8 V, 85 C
     - 5
     - -0.15
     - 0.793
     - 0.38
   * - tt, 1.62 V, 85 C
     - 4
     - -0.18
     - 0.625
     - 0.58
   * - tt, 1.98 V, 85 C
     - 6
     - -0.22
     - 0.992
     - 0.49
   * - tt, 1.62 V, -40 C
     - 13
     - -1.30
     - 0.850
     - 1.12
   * - tt, 1.98 V, -40 C
     - 18
     - -1.31
     - 1.538
     - 0.67
   * - ss, 1.98 V, 85 C
     - 4
     - -0.06
     - 0.900
     - 3.06
   * - ss, 1.98 V, -40 C
     - 13
     - -1.09
     - 1.353
     - 2.63
   * - ff, 1.62 V, 85 C
     - 6
     - -0.29
     - 0.715
     - 0.14
   * - ff, 1.98 V, 85 C
     - 9
     - -0.52
     - 1.171
     - 0.15
   * - ff, 1.62 V, -40 C
     - 19
     - -1.64
     - 1.021
     - 0.07

The locked gain holds -1.64 to +0.14 dB at every condition. The search releases the fine loop
25.5 to 28.5 us after pd release (``done`` at 27.5 to 30.5 us), and vtune then settles 5 to 93 mV
below vcal.

CPU time
--------

Magic's extraction of the drawn core has 2,104 MOSFET fingers with dummies and 2,586 MIM units,
each unit a subcircuit with two internal nodes, against 499 MOSFETs in the schematic, and a
function transient on it took 1,321 to 1,531 s of analysis time on a loaded machine
(``runs/function_lvt_extracted.txt``). ``make layout-lvt`` therefore merges the extraction's
parallel fingers and MIM units (same nets, model and size) into one instance each, with m and the
kit's mult or mf set to the count, so a mismatch sample draws once for the sum with the sum's
spread, and averages the junction areas, which m multiplies again. The 4,690 devices become 411,
and signoff checks that the netlist still matches the schematic. The tt transient then took 330 s
(``runs/cputime_function_lvt_tt.txt``), against 301 s on the schematic core. At tt, 85 C and at
slow the merged netlist gave -0.15 and +0.14 dB against -0.17 and +0.14 dB on the unmerged one,
with the same codes (``runs/function_tt.txt``, ``runs/function_slow.txt``,
``runs/function_lvt_extracted.txt``; the layout changed between the two, see the drawn core's
document).
