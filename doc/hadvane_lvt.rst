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
     - ``err_p``/``err_n`` to ``vtune``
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
     - holds ``vtune`` at ``vcal`` while ``hold`` is high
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

The hold's floor and ceiling presets are not built, so ``preset1`` and ``preset0`` end at their
buffers, and ``tune_test`` at 1 or 2 holds vtune at vcal. The loop amplifier's integrating
capacitor has no preset input, so the fine loop starts from the state that the held loop left.
Wire loads outside the core are estimates in the manner of ``hadvane.spice``. The core is simulated
as the extraction of its layout (Drawn held-overdrive core).

Function bench
--------------

``bench/function_lvt.sp`` (bench ``function_lvt``) follows the function bench: vdd ramps in
1 us, pd falls at 2 us through 1 kOhm, the 2 MHz reference (200 mV peak differential) and a
2.1 MHz tone (20 mV peak differential) enter through 1 kOhm a side, the outputs carry 2 pF a side
and vtune 10 pF, and the transient runs 75 us with KLU and the gear method. The deck prints the
code found, the time ``done`` rises, vtune's swing over 65 to 75 us and its distance from vcal at
the end. ``scripts/post_function.py`` then prints the gain at 2.1 MHz, power and reference
feedthrough over 65 to 75 us, and fails when vtune moves by more than 10 mV there or the
replica's lead leaves 90 degrees by more than 8 degrees. The runs below were made with the
earlier 55 us deck, whose window was 45 to 55 us, and were not rerun on this one.

Results
-------

Schematic runs, recorded in ``runs/function_lvt_*.txt``. Lock is the time from pd release until
vtune stays within 5 mV of its final value, read from the run's waveform.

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

At tt the search found code 7 where the ideal search of ``filterac_lvt`` at Ical finds 8, whose
f90 at Ical is only 0.35% above the reference. The fine loop absorbed the step: vtune settled
127 mV below vcal, inside the window, near 0.83 Ical by the V-to-I's sweep. Which of the
detector's offset, the held vtune's error and the replica's settling decided the last bit was not
traced. While held, vtune stayed within 4 mV of vcal.

At slow the search found code 1, the ideal search's code. On release vtune rose from vcal to
1.39 V within 0.5 us and came back down over about 10 us, so the lock took 44.3 us from pd
release against the specification's 40 us, and vtune still drifted 6.6 mV (one way) over 45 to
55 us. The release transient is the one seen in the hold amplifier's own runs, where the loop
amplifier's first stage is left where the held loop drove it, and it calls for the loop filter's
preset that the architecture describes. The reference feedthrough at the output was 200 uV at
slow against 13.6 uV at tt. Its path was not traced. Candidates are the reference squarer and
the comparator, which keep switching at the reference rate after the logic's clock has stopped.

``ref_ok`` rose 6.0 us after pd release, against 1.5 to 2.0 us in the calibration's d_cosim
runs (``calif_cosim``), where the reference's common mode came from an ideal source. The calibration still ended 31 reference cycles later, as the
logic intends. In a 4 us run at tt the squared clock had not started by 4 us, while the
loop amplifier still held vtune at ground. The cause of the late ``ref_ok`` was not traced
further.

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
