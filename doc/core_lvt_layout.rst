Drawn held-overdrive core
=========================

The held-overdrive core (cell ``core_lvt`` of ``spice/core_lvt.spice``) is drawn by
``layout/core_lvt.py`` with klayout.db alone. The script imports the drawing class, the device
rows, the strap channel, the finger patterns and the output buffer cell from ``layout/core.py``,
which is unchanged and still draws the native core. ``make layout-lvt`` writes
``build/layout/core_lvt.gds`` and the picture ``doc/core_lvt_layout.png``. No configuration
simulates this layout yet. ``signoff/hadvane.toml`` and ``signoff/core.toml`` still use the native core.

.. image:: core_lvt_layout.png

Floorplan
---------

The replica lies right of a vertical axis. Resonator 2 is its mirror image about the axis, and
resonator 1 is a translated copy of it, so every main node has the replica's integrator cell,
bank cell, straps, risers and bus track shape. The coupling banks lie between resonator 1's x1
banks and resonator 2's x2 banks. From the left, the block line holds the input transconductor and
resonator 1's y1 and x1 integrators, then a gap over the coupling banks, then the x2 and y2 integrators,
the output buffer, the twin buffer and the replica's y and x integrators. The input transconductor
takes the place that the twin buffer has in the replica.

The met4 buses under the blocks are those of the native core, in the same order, with a vss
shield on either side of every p/n pair. Each bank rises to its node bus on one met3 riser from
its top-plate comb. Risers keep clear of the block straps of all three resonators at once, so
the replica and its two copies place their risers at the same spots. Below the banks a second
bus stack carries vss, vdd, the five buffered code lines of each resonator (each within its
resonator's span) and the code inputs b0 to b4. The two stacks' vdd and vss are tied at the
left edge of the core.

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
     - 20 units
     - Cin 5.15 x 5.15 on its own plate to refp or refn
   * - ``bank_y``
     - y1p, y1n, y2p, y2n
     - 5.03 x 5.035
     - 20 units
     - trim 1.37 x 1.37
   * - ``bank_x1``
     - x1p, x1n
     - 4.61 x 4.6
     - 10 units and one of 4.89 x 4.89
     - trim 6.28 x 6.28
   * - ``bank_x2``
     - x2p, x2n
     - 4.61 x 4.6
     - 10 units and one of 4.89 x 4.89
     - trim 7.14 x 7.14

Every bank cell places its columns, plates, switches and comb at the same positions, so the
cells differ only in their unit sizes.

Coupling banks
--------------

One coupling bank cell a side joins x1 (a) and x2 (b). Its 3.175 um units stand in columns: the
two base columns (forward units with top plates on a and the plate on b, reverse units the other
way), then for each group a reverse column left of a forward column, with the group's cell
(complement inverter, pass pair and hold device each way) underneath. Forward top plates join a
met4 comb on a, and reverse top plates join a higher comb on b through met3 jumpers. The jumpers
start 1.34 um above the capm, because met3 of another net must keep that distance. Below the
columns run an a line and a b line on met4, tied to the base plates.

Every fixed capacitance from a to b adds to Ck at every code, so a and b never run side by side.
Their bottom lines are 4 um apart, and the group cells keep a vss strap or an internal track
between them. An extraction of one coupling bank alone gives 38.0 fF from a to b, against 58.6 fF
with adjacent tracks and lines. Of the 38.0 fF, about 20 fF is the base units' own met4 straps over the
opposite plate (1.24 fF a unit, from the forward group of 16 in the same extraction).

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

The layout was checked with a configuration that equals ``signoff/core.toml`` except for
``cells = ["core_lvt"]`` and ``layout = "build/layout/core_lvt.gds"``. Its schematic is a copy of
the netlists from which only the estimated wire loads (``cwire_*``) are removed, since lvs refuses
ideal elements. Each check ran alone (``signoff run ... --only drc``, then lvs, then pex,
``-j 1``) on the layout as committed with this page. The core_ac bench was not run, and no bench has
simulated this extraction.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Time
   * - drc (the kit's KLayout deck and Magic's full rules)
     - no violation
     - 45 s
   * - lvs (Magic extraction, netgen)
     - 3,101 devices (499 MOSFETs, 2,602 MIMs) and 18 ports match
     - 14 s
   * - pex
     - extracted, capacitance only, 2,104 MOSFET fingers with dummies and 2,602 MIMs
     - 15 s
   * - area (bounding box)
     - 649,530 um2 (2,067 x 314 um)
     -
   * - core_lvt.wiring_fF
     - 21,687 fF, every net
     -

Extracted wiring capacitance of each node to every other net, in fF, from that pex netlist.

.. list-table::
   :header-rows: 1

   * - Node
     - p
     - n
     - p over replica
     - n over replica
   * - x1
     - 832.3
     - 839.4
     - 1.323 (hp)
     - 1.327 (hp)
   * - y1
     - 577.5
     - 577.0
     - 0.994 (y)
     - 0.995 (y)
   * - x2
     - 815.2
     - 819.5
     - 1.296 (hp)
     - 1.295 (hp)
   * - y2
     - 580.8
     - 580.3
     - 1.000 (y)
     - 1.000 (y)
   * - hp (replica)
     - 629.1
     - 632.8
     -
     -
   * - y (replica)
     - 580.8
     - 580.2
     -
     -

The main nodes' wiring should stand at 1.013 times the replica's, as their units and trims do. The
y nodes fall 1.3 to 1.9% short of that, about 8 to 11 fF a side. With the drawn MIMs at the kit's
typical area and perimeter terms, base, trim and wiring of y1 and y2 come to 1.009 and 1.011 times
the replica's at code 0, and 1.012 at code 31. Device loads and off-group junctions are not
counted there. The x nodes carry 186 to 207 fF more than hp: the coupling bank's wiring
(38 fF from x1 to x2, its plates, combs and lines, and the bus over it) and on x1 the input
transconductor's tracks. The x bank units deduct only the coupling share that the schematic gives,
so they must be re-trimmed on this extraction before the main filter follows the replica.
