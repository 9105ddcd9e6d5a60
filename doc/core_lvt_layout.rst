Drawn held-overdrive core
=========================

The held-overdrive core (cell ``core_lvt`` of ``spice/core_lvt.spice``) is drawn by
``layout/core_lvt.py`` with klayout.db alone. The script imports the drawing class, the device
rows, the strap channel, the finger patterns and the output buffer cell from ``layout/core.py``,
which is unchanged and still draws the native core. ``make layout-lvt`` writes
``build/layout/core_lvt.gds``, the picture ``doc/core_lvt_layout.png``, Magic's extraction
through ``signoff/core_lvt.toml`` and that extraction with its parallel fingers and MIM units
merged (``scripts/merge_fingers.py``). ``signoff/hadvane.toml`` gives ``core_lvt`` the merged
netlist as its extraction, so the benches that instantiate it simulate the drawn core, and the
schematics of the drawn blocks carry no estimated wire loads. ``signoff/core_lvt.toml`` judges
the core alone: drc, lvs, pex and the row core_lvt_offset (filterac_lvt on Magic's extraction,
main-to-replica offset within 0.3% at the picked code). ``signoff/core.toml`` still judges the
native core.

.. image:: core_lvt_layout.png

Floorplan
---------

The replica lies right of a vertical axis. Resonator 2 is its mirror image about the axis, and
resonator 1 is a translated copy of it, so every main node has the replica's integrator cell,
bank cell, straps, risers and bus track shape. The coupling banks lie between resonator 1's x1
banks and resonator 2's x2 banks. From the left, the block line holds the input transconductor and
resonator 1's y1 and x1 integrators, then a gap over the coupling banks, then the x2 and y2 integrators,
the output buffer, the twin buffer, the replica's y and x integrators and the high-pass load. The
input transconductor takes the place that the twin buffer has in the replica.

The met4 buses under the blocks are those of the native core, in the same order, with a vss
shield on either side of every p/n pair. Each bank rises to its node bus on one met3 riser from
its top-plate comb. Risers keep clear of the block straps of all three resonators at once, so
the replica and its two copies place their risers at the same spots. The x buses end where the
replica's hp buses end, and beyond that they reach the coupling banks as 0.4 um lines. Below the
banks a second bus stack carries vss, vdd, the five buffered code lines of each resonator (each
within its resonator's span) and the code inputs b0 to b4. The two stacks' vdd and vss are tied
at the left edge of the core.

Blocks
------

The integrator is one cell, placed six times, built from the rows of the native core's
integrator. The rows are listed from the bottom.

.. list-table::
   :header-rows: 1

   * - Row
     - Device
     - Fingers
     - Pattern
   * - tails
     - nfet_01v8 L = 4 um
     - 48 of W = 6.67 um
     - termination's unit fourth from the left
   * - input pair
     - nfet_01v8_lvt W = 0.72, L = 7 um
     - 14, and a dummy at each end
     - ABBAABBAABBAAB
   * - termination pair
     - nfet_01v8_lvt W = 0.72, L = 7 um
     - 2, and a dummy at each end
     - AB
   * - common-mode sense
     - nfet_01v8_lvt W = 0.42, L = 12 um
     - 4
     - ABCD
   * - loads, four rows
     - pfet_01v8_lvt L = 8 um
     - 24 a row of W = 5.33 um
     - ABBA, BAAB, BAAB, ABBA by unit

Seven units a side have no exact common centroid in one row, and a narrower finger would fall
below the device's least width. The pair's centroids are therefore a seventh of a finger apart.
The input transconductor's pair is one row with two segments, ABBA at L = 7 um and AB at
L = 14 um, each between dummies, because netgen merges only devices of one length. Its tails are
14 fingers of W = 7.14 um and its loads two rows of 12 fingers of W = 6.06 um. Finger widths are
kept on a 10 nm grid, so contact columns centre on the 5 nm grid. The drawn sums differ from the
schematic by at most 0.07% (tails 40.02 um against 40 um, loads 31.98 um against 32 um). The output
buffer and its twin are the native core's buffer cell.

Node banks
----------

Each node and side is one bank cell. From the left it holds a slot column for the node's
trim or Cin, two base columns, and the five binary groups of 6, 12, 24, 48 and 96 units, in
columns of up to twelve units. The base and a vss trim share one met3 bottom plate. Every group
stands on its own met3 plate, and its switch (nfet_01v8, 8n/0.15, drawn as 2n fingers of 4 um)
lies directly under that plate, with its drain strap rising into the plate. Its gate and source
straps drop to the code line and the vss line below. The top plates are met4 straps over the
columns, joined by one met4 comb.

.. list-table::
   :header-rows: 1

   * - Cell
     - Nodes
     - Unit (um)
     - Base
     - Slot
   * - ``bank_yr``
     - yp, yn
     - 5 x 5
     - 20 units
     - empty
   * - ``bank_hp``
     - hpp, hpn
     - 5 x 5
     - 12 units
     - Cin 5.15 x 5.15 on its own plate to refp or refn
   * - ``bank_y1``
     - y1p, y1n
     - 5.03 x 5.035
     - 20 units
     - trim 2.62 x 2.62
   * - ``bank_y2``
     - y2p, y2n
     - 5.03 x 5.035
     - 20 units
     - trim 2.3 x 2.3
   * - ``bank_x1``
     - x1p, x1n
     - 4.63 x 4.615
     - 7 units and one of 4.89 x 4.89
     - trim 3.66 x 3.66
   * - ``bank_x2``
     - x2p, x2n
     - 4.63 x 4.615
     - 7 units and one of 4.89 x 4.89
     - trim 6.32 x 6.32

Every bank cell places its columns, plates, switches and comb at the same positions, so the
cells differ only in their unit sizes.

Coupling banks
--------------

One coupling bank cell a side joins x1 (a) and x2 (b). Its units stand in columns: the
two base columns of 2.833 um units (forward units with top plates on a and the plate on b, reverse
units the other way), then for each group a reverse column of 3.175 um units left of a forward column, with the group's cell
(complement inverter, pass pair and hold device each way) underneath. Forward top plates join a
met4 comb on a, and reverse top plates join a higher comb on b through met3 jumpers. The jumpers
start 1.34 um above the capm, because met3 of another net must keep that distance. Below the
columns run an a line and a b line on met4, 0.4 um wide, tied to the base plates. Each bank
rises to x1 from the left end of its a comb and to x2 from the right end of its b comb, so the x1
buses cross the left bank and the x2 buses the right one and the left bank's last 26 um, which
hold only its largest group cell.

Every fixed capacitance from a to b adds to Ck at every code, so a and b never run side by side.
Their bottom lines are 4 um apart, and the group cells keep a vss strap or an internal track
between them. An extraction of one coupling bank alone gave 38.0 fF from a to b with 1 um lines,
against 58.6 fF with adjacent tracks and lines. Of the 38.0 fF, about 20 fF is the base units'
own met4 straps over the opposite plate (1.24 fF a unit, from the forward group of 16 in the same
extraction). The base units keep the right edge of a 3.175 um unit, so the reverse jumpers stay
as far from the plate stubs as before. In the core's extraction x1 and x2 of one side have 37.1
to 37.2 fF between them.

High-pass load
--------------

Each replica high-pass node carries a metal load (cell ``wire_load``), placed in the block line
right of the replica's x integrator. A side is 17 met4 fingers on the node, 0.35 um wide on a
0.7 um pitch and 90 um long, between 18 vss fingers, over a met3 sheet on vss. It takes the place
of eight of the hp bank's base units (430 fF at tt), so the replica's node weighs about the same
at tt but carries as large a share of capacitance outside its MIMs as x1 and x2 do. The main
filter and the replica then move together when the MIMs follow the cap corner. The load has no
counterpart in resonators 1 and 2, which leave its place empty.

Code lines
----------

Each resonator has five code-bit cells (two inverters each) below the bottom buses. Resonator 2's
bits are the mirror image of the replica's, and resonator 1's are a translated copy. Their outputs
are the resonator's code lines. Resonator 1's lines also reach the coupling banks.

Pins
----

The pins are met4 pin shapes and labels at the left end of each bus, in the top cell.

.. list-table::
   :header-rows: 1

   * - Pin
     - Net
   * - inp, inn
     - input transconductor gates
   * - outp, outn
     - output buffer sources
   * - refp, refn
     - bottom plates of the injection capacitors
   * - hpp, hpn
     - replica high-pass node
   * - vcm
     - termination gates of the y integrators
   * - vctl, vbp
     - tail and load gate lines, buffer sinks on vctl
   * - b0 to b4
     - code inputs of the three code-bit sets, on the bottom buses
   * - vdd, vss
     - supplies on the top stack, tied to the bottom stack at the left edge (vss is also the
       substrate and the base plates)

Verification
------------

The table is from a configuration that equals ``signoff/core.toml`` except for
``cells = ["core_lvt"]`` and ``layout = "build/layout/core_lvt.gds"``
(``signoff run ... --only drc,lvs -j 1``, ``runs/core_lvt_drc_lvs.txt``); ``signoff run
signoff/core_lvt.toml`` runs the same checks in CI.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc (the kit's KLayout deck and Magic's full rules)
     - no violation
     - 52 s
   * - lvs (Magic extraction, netgen)
     - 3,073 devices (499 MOSFETs, 2,574 MIMs) and 18 ports match
     - 68 s
   * - extraction
     - capacitance only, 2,104 MOSFET fingers with dummies and 2,574 MIMs
     -
   * - area (bounding box)
     - 649,530 um2 (2,067 x 314 um)
     -
   * - wiring capacitance
     - 22,474 fF, every net
     -

Extracted wiring capacitance of each node to every other net, in fF, from Magic's extraction of
this layout as ``make layout-lvt`` writes it, which the filterac_lvt runs below simulate. The
earlier columns are the extraction of the layout before the coupling banks' buses, lines and
risers were changed and the high-pass load was added.

.. list-table::
   :header-rows: 1

   * - Node
     - p
     - n
     - p, earlier
     - n, earlier
   * - x1
     - 820.8
     - 827.8
     - 826.1
     - 833.2
   * - y1
     - 577.8
     - 577.4
     - 577.8
     - 577.4
   * - x2
     - 791.0
     - 795.2
     - 809.1
     - 813.4
   * - y2
     - 581.1
     - 580.6
     - 581.1
     - 580.6
   * - hp (replica), with its load
     - 1,050.9
     - 1,054.3
     - 629.1
     - 632.8
   * - y (replica)
     - 580.8
     - 580.2
     - 580.8
     - 580.2

The load adds 421.8 fF to hpp and 421.5 fF to hpn. The layout changes take 5 fF out of x1 and
18 fF out of x2. With the b risers at the right end of each bank the x2 buses are 117 um shorter,
which saves 12 fF at about 0.1 fF a micrometre, and the 0.4 um lines over and inside the banks
save 6 to 7 fF on each x node. Removal reaches no further, because most of the x nodes' extra
capacitance belongs to the coupling banks' switch cells, mid plates, combs and lines, and on x1
to the input transconductor. With each coupling group's mid plate counted on the node that its
hold device keeps it at, the x nodes' wiring at code 8 stands 239 fF (x1) and 217 fF (x2) above
1.013 times hp's own, against 245 and 235 fF before. The y nodes fall 7 to 11 fF short of 1.013
times the replica's y. The node-to-plate wiring of the switched groups is part of each code's
step and stands at about 0.99 of the replica's in every bank.

A first load of 220 fF, equal to that wiring excess alone (hp base of 16 units, x trims of 4.57
and 6.89 um), held the offset at tt (+0.031%) and slow_cold (+0.063%) but left slow at +0.538%
and fast at -0.306% (``runs/filterac_lvt_extracted_wiring_*.txt``, extracted layout). The x
nodes also carry the coupling switches' source, drain and overlap capacitance, which does not
follow the MIM corner either: counting the mid plates held on them, x2 has about 250 um and x1
about 320 um (with the input transconductor's drains) more pfet_01v8_lvt source and drain than
hp. The load was therefore raised to 422 fF and the hp base cut to 12 units.

Trim on the extraction
----------------------

The main nodes are trimmed so that the main filter's centre follows the replica's 90-degree point
on this extraction at tt, with the replica's high-pass nodes carrying their load. Against the
schematic with estimated wire loads, each x node has three base units fewer and a smaller trim,
each y trim grows, and the coupling bank's base units shrink, because the drawn core adds about
52 fF of fixed x1 to x2 coupling (37 fF of wiring and the off reverse plates). The x units grow by
0.75% in capacitance, because the extracted x steps were 0.65% light (two filterac_lvt trials at
tt on an earlier extraction with hand-set sizes gave about 2 fF per code).

.. list-table::
   :header-rows: 1

   * - MIM
     - Schematic (um)
     - Drawn core (um)
   * - x bank unit (base and groups)
     - 4.61 x 4.6
     - 4.63 x 4.615
   * - x base
     - 10 units and one of 4.89
     - 7 units and one of 4.89
   * - x1 trim
     - 6.28 x 6.28
     - 3.66 x 3.66
   * - x2 trim
     - 7.14 x 7.14
     - 6.32 x 6.32
   * - y1 trim
     - 1.37 x 1.37
     - 2.62 x 2.62
   * - y2 trim
     - 1.37 x 1.37
     - 2.3 x 2.3
   * - coupling base unit (16 a side)
     - 3.175 x 3.175
     - 2.833 x 2.833
   * - hp base (replica)
     - 20 units of 5 x 5
     - 12 units of 5 x 5, and the metal load

filterac_lvt on the extraction (``runs/filterac_lvt_extracted_*.txt``), against the schematic with
estimated wire loads (``runs/filterac_lvt_*.txt``). Codes whose lock lies outside 0.25 to 4 times
Ical are left out by the bench. The limit on the main-to-replica offset is 0.3%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Offset, extraction (%)
     - Offset, schematic (%)
     - Bandwidth, extraction (kHz)
     - Peak, extraction (dB)
   * - tt
     - 8 (picked)
     - +0.089
     - -0.009
     - 428.6
     - -0.35
   * - tt
     - 15
     - +0.041
     - +0.021
     - 433.9
     - -2.50
   * - slow
     - 2 (picked; schematic 1)
     - +0.144
     - +0.093
     - 464.4
     - +0.29
   * - slow
     - 0
     - +0.547
     - +0.186
     - 474.2
     - +1.14
   * - fast
     - 25 (picked; schematic 24)
     - -0.119
     - +0.035
     - 410.1
     - -1.05
   * - fast
     - 15
     - -0.009
     - +0.053
     - 417.9
     - -0.56
   * - fast
     - 31
     - -0.198
     - not printed
     - 412.6
     - -1.37
   * - slow_cold
     - 10 (picked; schematic 9)
     - -0.147
     - +0.165
     - 443.7
     - -1.16
   * - slow_cold
     - 15
     - +1.165
     - +0.194
     - 495.8
     - -6.69

The offset holds at the picked code at every corner, with at least 0.15% of margin. Of the other
printed codes, slow's code 0 (+0.55%, a lock at 0.54 times Ical that slow does not pick) and
slow_cold's code 15 are outside 0.3%.

At slow_cold and code 15 the replica's Q falls to 4.0 (5.8 on the schematic) and the main
filter's peak to -6.7 dB. The extracted integrators sit at an output common mode 117 to 140 mV
above the schematic's (1,160 mV at tt, 1,096 mV at slow and 1,222 mV at slow_cold), which leaves
the loads little margin at 1.62 V and the lock current of code 15. The finger widths cause it.
At the gate voltage that the bench's 40 um diode sets (0.56 V at tt with 4.2 uA), the tails' six
6.67 um fingers carry 18% less than one 40 um device (25% less at slow_cold), and the loads' six
5.33 um fingers carry 5% more than one 32 um device at the 32 um diode's gate. The loads' excess
over the tails then grows from a tenth of the half-tail to about a third, and the common-mode
devices lift the outputs. A terminated integrator with its inputs at 1.05 V sits 257 mV higher
with the drawn fingers than with the schematic's devices, 199 mV of it from the tails (ngspice
operating points at tt with the kit's models, by hand, not kept). At a 0.6 V gate the tails'
fingers differ by only 2.3%. This is not mended here.

The replica input unit's overdrive, which sets Ical, is read in filterac_lvt and
filter_twotone_lvt from a bench copy of that device held at the unit's terminal voltages, because
the extraction renumbers its devices. On the schematic this gives the Ical of the device itself
(4.2072 uA at tt).
