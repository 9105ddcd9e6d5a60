Drawn core
==========

The core (cell ``core`` of ``spice/core.spice``) is drawn by ``layout/core.py`` with klayout.db
alone. ``make layout`` writes ``build/layout/core.gds`` and the picture ``doc/core_layout.png``. It runs
the script with ``$PYTHON_EXE``, or with ``python3`` or ``/opt/eda/bin/python3`` when that is unset
or lacks the klayout module, and stops with an error when none of them has it.
Device sizes, finger patterns and capacitor counts are constants at the top of the script, so a
resize is a change of one line there.

.. image:: core_layout.png

Floorplan
---------

The blocks stand in one line along the top. From the left they are the input transconductor,
the four integrators of the main filter (x1, y1, x2, y2), the output buffer, the twin buffer and
the replica's two integrators. The replica side is the mirror image of resonator 2 and its
buffer about a vertical axis, so the replica's high-pass node (hpp, hpn) sees the same
integrator straps, buffer gate and bus track as x2. One integrator cell is placed six times,
and one buffer cell twice.

Below the blocks, horizontal met4 buses carry the core's nets. Each block brings every port
down on its own met3 strap, which meets its bus through a via3. The MIM columns hang below the
buses and rise to them the same way. Resonator 1's capacitors start at the left edge, resonator
2's run leftwards from the axis and the replica's rightwards from it, and the p and n columns of
each node alternate.

The vdd, vbp, vctl and vcm buses lie on top, next to the blocks, so their straps cross no node
bus. Every p/n pair of buses below them (inputs, the four node pairs, outputs) has a vss shield
on either side, and the two buses of a pair are drawn to the same length, so each side of a node
sees the same neighbours over the same stretch. The shields span the whole vss bus and are tied
to it by the vss risers of the capacitor sheets that pass them. This order was chosen for supply
rejection, which on the extracted core is set by how evenly vbp, vdd, vctl and vcm couple into
the p and n sides of every node.

Blocks
------

Every block is a stack of device rows with a channel of met3 straps on its left (on its right
when mirrored). In the channel each p strap mirrors its n strap about the middle, between a vss
strap at each end, and the bias and supply straps lie beyond the outer vss strap. The integrator's
order, from the rows outwards, is vss, tp, inp, outp, outn, inn, tn, vss, vctl, vbp, vdd. A row is one diffusion strip per segment, with vertical poly fingers joined by a
poly bar above or below the strip, source and drain columns on li and met1, and met2 tracks
above and below that run to the channel. A body tap strip runs under every row, so no finger is
more than 15 um from a tap. The upper track of a row lies next to the tap of the row above, so
the order of the two output tracks alternates from row to row in the load rows and the input pair
rows. Fingers are at most 6 um wide, except those of the long tail and sink
units, which are 8 um wide to keep their rows about as long as the load rows. The native rows of each block sit in one thick-oxide (hvi) region,
with lvtn over each row.

.. list-table:: Rows of the integrator, from the bottom
   :header-rows: 1

   * - Row
     - Device
     - Fingers
     - Pattern
   * - tails
     - nfet_01v8 L = 4 um
     - 32 of W = 8 um
     - termination's unit in the middle
   * - input pair, two rows
     - nfet_05v0_nvt W = 1, L = 8 um
     - 14 a row, and a dummy at each end
     - ABBAABBAABBAAB over BAABBAABBAABBA
   * - termination pair
     - nfet_05v0_nvt W = 1, L = 8 um
     - 4, and a dummy at each end
     - ABBA
   * - common-mode sense, two rows
     - nfet_05v0_nvt W = 1, L = 25 um
     - 4 a row
     - ABCD over CDAB
   * - loads, four rows
     - pfet_01v8_lvt L = 8 um
     - 16 a row of W = 6 um
     - ABBA, BAAB, BAAB, ABBA by unit

The input transconductor's pair is one row of ten fingers in the pattern ABBXAABBAAB, where X is
a dummy between two source columns, because five units a side have no common centroid in one row
otherwise. Its tail and trim units are drawn as ten equal fingers of W = 8 um, and its loads as two
rows of twelve. Only the sums matter to the match, since parallel devices are merged. The buffer
has two rows of current sinks (16 fingers of W = 8 um at L = 4 um each, ABBA over BAAB by unit)
under the two followers. A native finger must keep
a width that the model bins hold, so each follower is one finger of W = 10 um at L = 2 um.

Every dummy has its gate tied through li to the diffusion on both sides, so lvs drops it as a
shorted device.

Capacitors
----------

A unit is a 5 x 5 um capm (the injection capacitors 5.5 x 5.5 um) on a met3 bottom plate, with a
3 x 12 array of via3 under a met4 strap 1.3 um wide. Columns hold ten units. Columns whose bottom
plates share a net stand on one met3 sheet, and each sheet rises to its bus at its left edge.
The straps are kept narrow because a strap as wide as the unit adds about 1.3 fF a unit against
the bottom plate (Magic extraction of a single ten-unit column drawn both ways).

The unit counts are trimmed on the extracted core, because the wiring of the drawn core adds 10 to
15 units a node to the differential load (a side's capacitance in the node table under Verification,
plus its capacitance to the other side), far more than the schematic's first estimate.
Every node was cut back by about that much, so the replica locks near its earlier tail current,
and the main nodes were then set against the replica with the filterac bench. The counts were
set before the buses were shielded. The shields and the mirrored straps added 30 to 45 fF to each
side of every node and 7 to 21 fF between the sides, and the counts were kept, since the replica
gained about as much as the main nodes.

.. list-table:: Units a side
   :header-rows: 1

   * - Node
     - Units
   * - x1
     - 74
   * - y1
     - 95
   * - x2
     - 77
   * - y2
     - 97
   * - coupling, x1 to x2
     - 16
   * - hp (replica)
     - 91
   * - y (replica)
     - 94

.. list-table:: filterac at these counts (``signoff sim signoff/hadvane.toml filterac``)
   :header-rows: 1

   * - Core
     - Corner
     - Lock current (uA a unit pair)
     - Main centre against the replica (%)
     - Bandwidth (kHz)
     - Peak (dB)
   * - extracted
     - tt
     - 3.75
     - +0.08
     - 415.3
     - -1.73
   * - extracted
     - slow
     - 8.81
     - +0.75
     - 448.7
     - -4.43
   * - extracted
     - fast
     - 1.31
     - -0.01
     - 412.2
     - -0.32
   * - schematic (``--schematic``)
     - tt
     - 2.54
     - +1.21
     - 468.5
     - -1.28

The tt row is from the layout as committed with this page. The slow, fast and schematic rows
were run before the buses were shielded and have not been repeated. The counts centre tt and fast. At slow the main centre sits 0.85% above its tt offset, because the
integrators' dc gain falls at the slow lock current, so no set of counts holds tt, slow and fast
within 0.3% together. One unit on a main node moves the centre by about 0.2%. The schematic lacks
the wiring and is no longer trimmed.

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
   * - vdd, vss
     - supplies, vss also the substrate and the bottom plate of the node capacitors

Verification
------------

The estimated wire loads (``cwire_*``) are not in the schematic that lvs compares, since it
refuses ideal elements. The figures below come from one run of ``signoff run signoff/core.toml
--only drc,lvs,pex,faults -j 1`` on the layout as committed with this page.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc (the kit's KLayout deck and Magic's full rules)
     - no violation
   * - lvs (Magic extraction, netgen)
     - 1513 devices and 13 ports match
   * - pex
     - extracted, capacitance only
   * - core.area_um2
     - 279,388 um2 (1,231 x 227 um)
   * - core.wiring_fF
     - 12,336 fF, every net
   * - planted layout fault (``tests/faults/layout.patch``)
     - caught by lvs

The core_ac bench was run at tt only (``signoff sim signoff/core.toml core_ac --corner tt``), before
the buses were shielded, and has not been repeated since. It ran on a
V-to-I and loop amplifier that are still being tuned. The loop does not bring the main filter to
the 2 MHz reference there, so the bandwidth row is missed on the extracted core and on the
schematic alike.

.. list-table::
   :header-rows: 1

   * - Core at tt
     - core_bandwidth (kHz)
     - Centre (MHz), 2 MHz reference
     - vtune (V)
   * - extracted
     - 671.4
     - 3.535
     - 1.361
   * - schematic (``--schematic``)
     - 717.3
     - 3.754
     - 1.314

Extracted capacitance of each resonator node to every other net, from the pex netlist of the
same run:

.. list-table::
   :header-rows: 1

   * - Node
     - p (fF)
     - n (fF)
     - p to n (fF)
   * - x1
     - 629
     - 626
     - 161
   * - y1
     - 484
     - 479
     - 106
   * - x2
     - 558
     - 555
     - 121
   * - y2
     - 489
     - 485
     - 108
   * - hp (replica)
     - 544
     - 540
     - 120
   * - y (replica)
     - 483
     - 479
     - 107

Supply rejection depends on how evenly the bias and supply nets couple into the two sides of each
node, because vbp is a vdd-referred diode line and carries the supply ripple, as do vdd, vctl and
vcm to a lesser degree. The coupling of each node to those nets, from the same pex netlist, in fF,
p side then n side:

.. list-table::
   :header-rows: 1

   * - Node
     - vdd
     - vbp
     - vctl
     - vss
     - vcm
   * - x1
     - 12.8 / 12.9
     - 34.8 / 36.1
     - 0.7 / 1.0
     - 351.6 / 349.5
     - 3.7 / 3.3
   * - y1
     - 9.2 / 9.3
     - 26.3 / 27.1
     - 0.7 / 0.3
     - 308.9 / 306.2
     - 2.4 / 1.0
   * - x2
     - 10.6 / 10.3
     - 26.6 / 27.3
     - 0.7 / 1.1
     - 329.2 / 326.0
     - 4.1 / 3.7
   * - y2
     - 9.2 / 9.3
     - 26.3 / 27.1
     - 0.7 / 0.3
     - 308.3 / 307.0
     - 2.5 / 1.1
   * - hp (replica)
     - 10.6 / 10.3
     - 26.6 / 27.3
     - 0.8 / 1.1
     - 341.8 / 338.8
     - 3.9 / 3.5
   * - y (replica)
     - 9.2 / 9.3
     - 26.3 / 27.1
     - 0.7 / 0.3
     - 304.4 / 301.8
     - 2.4 / 1.0

The ac bench (``signoff sim signoff/hadvane.toml ac --corner tt --samples 0``) gives 52.4 dB of supply rejection on
the extracted core at tt, without mismatch samples. With the earlier bus order, which put bias
buses between node buses, it gave 34.1 dB.
