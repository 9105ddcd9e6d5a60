Band calibration
================

The band calibration (``rtl/bandcal.sv``) sets the five-bit capacitor-bank code that brings the
replica's resonance to the reference while the tail current is held at Ical. It is a
successive-approximation search clocked by the squared-up reference itself. Each bit is tried from
the top down. The trial waits a counted number of reference cycles for the replica to settle and
is kept or cleared by a clocked comparator on the phase detector's output. The loop amplifier is
then released to the fine loop, and the logic gates its own clock off. A window comparator on
vtune wakes the clock when the lock drifts more than one code step from vcal, and a new
calibration starts if vtune stays outside. Beyond the top or bottom code vtune rests at the end of
its range until the reference comes back.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - reference clock from the reference limiter (1.8 to 2.2 MHz); no clock runs while the
       reference is absent
   * - ``pd``
     - in
     - power-down, active high, asynchronous reset of everything
   * - ``ref_ok``
     - in
     - reference present, from the analog detector; synchronised inside
   * - ``cmp``
     - in
     - comparator decision at the rising edge that ends a bit's wait or a read at an end code:
       1 when the replica resonates above the reference (the trial bit is kept), 0 when below
       (cleared)
   * - ``outside``
     - in
     - vtune more than one code step from vcal, asynchronous; wakes the gated clock
   * - ``above``
     - in
     - vtune more than one code step above vcal; synchronised inside
   * - ``tune_test[1:0]``
     - in
     - test only: 0 normal, 1 and 2 release the fine loop from the floor or the ceiling of its
       range
   * - ``code[4:0]``
     - out
     - bank code
   * - ``hold``
     - out
     - 1 holds vtune at the level that ``preset`` selects
   * - ``preset[1:0]``
     - out
     - held level: 0 vcal, 1 floor, 2 ceiling
   * - ``az``
     - out
     - comparator auto-zero, high while the replica settles and low in the cycle before each
       decision
   * - ``done``
     - out
     - calibration finished and fine loop released
   * - ``awake``
     - out
     - the clock gate's enable; the reference squarer is powered down while it is low

``rtl/bandcal_cosim.sv`` wraps the block for ngspice's d_cosim with one input vector,
``din[7:0] = {above, tune_test, outside, cmp, ref_ok, pd, clk}``, and one output vector,
``dout[10:0] = {awake, done, az, preset, hold, code}``, because Verilator's vlnggen reorders ports. The
d_cosim instance lists each vector's bits from the most significant down.

Sequence
--------

pd resets the code to the first trial (10000), with ``hold`` = 1, ``preset`` = 0, ``az`` = 1 and
``done`` = 0, so the replica already settles at the first trial while the bias starts. The reset
is asserted asynchronously and released through a two-flop synchroniser. Once ``ref_ok`` has
passed its own synchroniser, the start wait is counted, and the search begins with the trial bit
already set. For each bit the wait of that bit position is counted, ``az`` falls for the last
cycle, and the edge that ends the wait writes ``cmp`` into the trial bit and sets the next bit
down. After the last bit ``hold`` falls and ``done`` rises on the same edge. From ``ref_ok``
seen to ``done`` the search takes 2 + 5 + 37 = 44 reference cycles, 22 us at 2 MHz.

With ``tune_test`` at 1 or 2, ``preset`` selects the floor or the ceiling at the last decision,
vtune is held there for the preset time, and then ``hold`` falls and ``done`` rises. ``preset``
keeps its value until the next calibration, since it only acts while ``hold`` is high. The value
3 behaves as 0.

While ``ref_ok`` (synchronised) is low, the start and bit waits are held at zero, so a lost
reference restarts the current bit's wait when it returns and no decision is taken without it.
Because ``ref_ok`` needs two cycles to pass its synchroniser, a reference lost within two cycles
of a decision can still be read once.

Clock gating and recalibration
------------------------------

Every flop runs on a gated clock made by a latch that is transparent while ``clk`` is low and an
AND gate. Yosys maps the latch to ``sky130_fd_sc_hd__dlxtn``. The gate is enabled outside the
idle state, while ``outside`` is high, and while the ``outside`` synchroniser or the window count
is not yet clear. ``outside`` drives the enable directly, so it wakes a stopped clock at the next
rising edge of ``clk`` without any clocked element. An edge of ``outside`` close to a rising
``clk`` edge can make the latch resolve late and shorten that one gated pulse. The flops see
``outside`` only through its synchroniser.

``awake`` is the gate's enable itself. In the whole IP the reference squarer, which makes
``clk``, is powered down while pd is high or ``awake`` is low, so the squarer and the comparator
it clocks stop switching once the search ends, and ``outside`` starts them again. Locked, their
edges would otherwise reach the output and double the time points of a whole-IP transient.

In the idle state the synchronised ``outside`` is counted. If it stays high for the window time a
new calibration starts from the first trial, through the start wait, which lets the replica settle
at 10000. If it falls first, the count clears, and the clock stops again after three more edges.
pd restarts the calibration at any time, with or without a running clock.

A reference above the tuning range ends the search at code 0 with vtune above the window, and one
below it ends at code 31 with vtune below. No other code comes nearer, so in those two places the
window count does not run and the logic rests with its clock running. While it rests, ``az`` falls
for the last of every ``POLL_CYCLES`` cycles and ``cmp`` is read as in a search. When the
replica reads on the other side of the reference (above it at code 0, below it at code 31), or
vtune leaves that place, the reference has come back into the range and a new calibration starts on
the next edge. Waiting for the window time instead would add 32 us at 2 MHz, and vtune on its way
down from the ceiling passes through the window, which clears the count. vtune alone takes 6 to 8
us to come down from the rail to the window at tt and slow, and the comparator reads the return
2.0 to 3.5 us after it (``runs/overrange_<corner>.txt``).

A lock between an end code's window edge and its ceiling or floor would rest there, and a
comparator read on the other side would start a calibration that finds the same code. By the
codes that the ac runs pick (2 at slow, 24 at fast) and the bank's 0.1194 per code, that needs a
reference above 2.8 MHz for code 0 or below 1.5 MHz for code 31 at every corner, outside the
reference's 1.8 to 2.2 MHz.

A reference that comes back while a search runs at the excursion's frequency leaves the bits
decided before the return cleared. If that puts the code more than one step low, vtune runs to the
floor at a code that is not an end, and the next calibration waits for the window time. At tt,
with the return 1.9 us into the search, the code came out one step low (7 against 8) and the loop
locked there inside the window (``runs/overrange_mid_search_tt.txt``).

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Reason
   * - ``START_CYCLES``
     - 5
     - bias start-up of about 2 us: 2.3 us at 2.2 MHz, 2.8 us at 1.8 MHz
   * - ``WAIT_BIT4`` to ``WAIT_BIT0``
     - 5, 8, 8, 8, 8
     - replica and detector settling. A trial next to the answer starts from the detector's
       opposite full scale, and at tt, 85 C its output had not crossed zero 2.5 us into the trial,
       so the search came out one step low with waits of 5, 6, 5, 4 and 4 (whole IP,
       function_lvt). 37 cycles in all, 18.5 us at 2 MHz and 20.6 us at 1.8 MHz. The first trial
       has also settled through the start wait.
   * - ``DECIDE_CYCLES``
     - 1
     - comparator evaluation after auto-zero
   * - ``PRESET_CYCLES``
     - 4
     - time for the loop filter to reach the floor or ceiling in test
   * - ``WINDOW_CYCLES``
     - 64
     - longer than the fine loop's 20 us acquisition from either end of its range: 29 us at
       2.2 MHz
   * - ``POLL_CYCLES``
     - 5
     - comparator reads while resting beyond an end code; auto-zero as long as in the shortest
       bit's wait

Verification
------------

``make logic`` (the command bench ``logic``, ``scripts/logic_bench.sh``) compiles and runs both
Icarus benches and prints ``failures`` and ``unknown_outputs``, the figures of the rows
logic_bench and logic_reset. It exits non-zero when iverilog or vvp fails or a figure is missing.

The self-checking bench ``bench/bandcal_tb.sv`` models the replica as a resonance at
strength x current / (1 + 0.1194 x code), a 4.7:1 capacitance over the bank. A fine loop moves
the current towards the lock with a 5 us time constant between 1/1.4 and 1.4 Ical, and the window
comparator flags a current more than one code step from Ical. The comparator gives the sign of the
replica against the reference while ``az`` is low, and the wrong sign while ``az`` is high or
``ref_ok`` is low, so a decision read at the wrong time gives a wrong code. On every cycle the
bench checks that the code only moves after ``az`` was low, that ``done`` and ``hold`` are never
both high, that ``az`` falls only in a search or a rest beyond an end code, and that ``preset``
stays at vcal in normal operation.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - every code: 32 targets, the reference stepped from 1.8 to 2.2 MHz over them and the
       replica's strength set so that each target lies half a step above the reference
     - exact code, five decisions, each bit's wait equal to its parameter
   * - one wrong comparator decision, at each trial next to the target (62 runs)
     - code within one step of the target
   * - reference absent with the clock toggling, then present
     - no search while absent; first decision exactly 2 + START + WAIT_BIT4 - DECIDE cycles after
       ``ref_ok``; exact code
   * - reference absent with no clock, then present
     - reset outputs while absent; exact code
   * - reference lost after two decisions, toggling for 40 cycles, then stopped for 10 us
     - no decision while absent; exact code
   * - pd during the third bit, then another target
     - reset outputs at once; the new target's code
   * - reference stepped from 1.8 to 2.2 MHz while locked at code 20
     - clock gated and ``awake`` low before the step; recalibration after 64 to 68 cycles of ``outside``, starting
       from the reset outputs; the new code (15); back in the window with the clock gated
   * - ``outside`` forced high for 40 cycles twice, 5 cycles apart
     - ``awake`` high within one cycle; the clock wakes; no recalibration; the clock gated again
   * - ``tune_test`` 1 and 2
     - exact code; ``preset`` at the floor or ceiling for ``PRESET_CYCLES`` with ``hold`` high;
       vtune outside the window at release, inside and no recalibration 150 cycles later
   * - locked at code 12, then the reference 1.5 times above the top code's ceiling, then 2 MHz;
       the same below the bottom code's floor
     - code 0 (31) reached; no recalibration in 300 cycles beyond it; a new calibration at most
       ``POLL_CYCLES`` + 1 cycles after the reference's return; code 12
   * - resting beyond code 0, then the reference at code 0's own resonance at Ical
     - one calibration, to the ideal code; no other in the next 300 cycles; in the window with the
       clock gated

The reset test ``bench/bandcal_reset_tb.sv`` runs the clock with every input undriven, then asserts
pd with ``ref_ok``, ``cmp`` and ``outside`` unknown and ``tune_test`` undriven. After release the
comparator output is unknown except while ``az`` is low. pd is asserted again with the clock
gated, then with the clock stopped. Every output bit that is unknown or floating at any sample from
the first assertion of pd on is counted.

Both ran with Icarus 13 (``signoff sim signoff/hadvane.toml logic``): failures = 0 and
unknown_outputs = 0. ``yosys -p "read_slang rtl/bandcal.sv; synth -top bandcal"`` runs with no Yosys
warning. Mapped to the sky130hd typical library with ``dfflibmap`` and ``abc`` it gives 33 flops
and one latch, 1,643 um2 of cells before placement. Timing and layout come from the flow script, which is not built yet.

The d_cosim deck ``bench/bandcal_cosim.sp`` (bench ``bandcal_cosim``, no row) loads the wrapper
built by ``make rtl`` into ``build/rtl/bandcal_cosim.so``. Verilator compiles it through ngspice's
vlnggen script, and d_cosim loads the library by its path, here as in ``calif_cosim`` and the whole
IP (``spice/hadvane_lvt.spice``). The wrapper first ran through Icarus (``ivlng``), which was
dropped for two faults. Its shim runs only once in an ngspice process, so a deck that follows its
transient with .op, .ac or .noise fails on mismatched input counts, and the held-overdrive ac deck
needs that sequence. It also voided function_lvt at tt, 1.62 V, -40 C with a time-reversal error
when ngspice stepped back 0.24 ns.

Verilator starts every flop at zero, so the first low of ``reset_n`` would be no falling edge and
the outputs would stay at zero until the first clock edge. The build therefore uses
``--x-initial-edge``, which makes it a falling edge as in Icarus. Hand runs of this deck with both
builds printed the same values of every output and of the stand-in's code at every time point of
the 30 us transient. Verilator is two-state and keeps an input's last value when a bridge reports
it unknown, but the single-threshold bridges below never report one.

A 2 MHz clock with 10 ns edges, a pd release at 1 us and ``ref_ok`` at 1.5 us enter through
adc_bridge inputs with their threshold at half the supply. A single threshold is used because an
unknown band between two thresholds would show the RTL a rising edge from 0 to x and a second from x
to 1. The outputs leave through dac_bridge outputs with 2 ns edges. A behavioural stand-in turns the
code into a replica frequency with a 300 ns lag and compares it with the reference while ``az`` is
low.

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Icarus build
     - Verilator build
   * - bandcal_cosim: code, ``done``
     - 13, 23.61 us
     - 13, 23.61 us
   * - bandcal_cosim: analysis time, whole ``signoff sim``
     - 0.36 s, 3.0 s
     - 0.10 s, 1.2 s
   * - calif_cosim (schematic blocks): code, ``done``, first decision error, held error
     - 13, 23.514 us, -3.70 mV, -3.82 mV
     - 13, 23.514 us, -3.70 mV, -3.82 mV
   * - calif_cosim: CPU time
     - 73 s
     - 62 s

The Icarus column is the record of ``make runs/bandcal_cosim_tt.txt`` and
``make runs/calif_cosim_tt.txt``. The Verilator column comes from ``signoff sim
signoff/hadvane.toml BENCH --corner tt`` on the same RTL. Every other figure of calif_cosim was
also the same to the last printed digit. The code 13 is the stand-in's target, and ``done``
follows 1.02 us of pd release, 44 cycles and the phase of the clock.

A transient followed by .op and .ac was run by hand, outside signoff, on this deck and on the whole
IP (function_lvt's netlist at tt, schematic core, 32 us transient with the supply given a dc value
of 1.8 V). With the Verilator build both ran to the end with no d_cosim message, and the whole IP
found code 8 with ``done`` at 29.01 us, as in function_lvt. On this deck the Icarus build printed
the mismatched input and output counts (7/0, 11/0) at the .op. In .op and .ac the d_cosim outputs
stay at zero with either build, also in a deck that runs .op alone, so a deck that follows its
transient with them must hold the code lines and vtune itself.

Planted fault
-------------

``tests/faults/az_late.patch`` registers ``az`` from the present state and count instead of the
next ones. ``az`` then falls one cycle late, at the edge that takes the decision, and the
comparator is read while it still auto-zeroes. The [[fault]] entry expects it to fail
logic_bench. On a copy of the project it gave failures = 665 (every search reads the wrong sign).
It also gave unknown_outputs = 5, because the reset test's comparator is unknown during auto-zero.
