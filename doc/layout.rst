Layout of the output core
=========================

Only ``ample_core`` is drawn. ``make core`` runs ``layout/ample_core.tcl`` in batch
Magic, which writes ``build/layout/ample_core.gds``, draws the PNG below and runs
``signoff run signoff/core.toml`` (DRC, LVS, extraction with capacitance only and
the ratio row on the extracted core). ``make core-gds`` writes the GDS alone.

Every unit is an instance of a cell made by the kit's own device generator
(``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``, without
their own guard rings). The script places them from three placement maps
typed at its top, one character a tile, and draws only straps, taps and
rings. It has no router.

Tiles
-----

A mirror tile is a unit with its cascode directly above it in the same
column. The unit's source contact drops to a first-metal source rail below
the unit, and its gate contact joins a first-metal gate row above it. The tap
node between unit and cascode runs on local interconnect just outside the
unit's drain contact and under the gate row. The cascode's gate and drain
reach the second-metal tracks of the column through short first-metal stubs
and vias. A trim tile is three series units of W 0.5 um, L 20 um stacked in
one column, joined on local interconnect, with the top drain on its track.

Dummy tiles hold the same devices with every terminal on the source rail.
LVS drops them as shorted devices.

Arrays
------

+----------------+-------------------------------+--------------------+------------------+
| Array          | Tiles, inside and with ring   | Tile pitch (um)    | Outline (um)     |
+================+===============================+====================+==================+
| Sink (NMOS)    | 9 by 9, 11 by 11              | 10.0 by 13.02      | 114.4 by 147.4   |
+----------------+-------------------------------+--------------------+------------------+
| Source (PMOS)  | 13 by 6, 15 by 8              | 10.0 by 18.27      | 153.8 by 150.3   |
+----------------+-------------------------------+--------------------+------------------+
| Trim           | 5 by 16, 7 by 18              | 21.8 by 5.5        | 156.8 by 103.4   |
+----------------+-------------------------------+--------------------+------------------+

The core is 271.3 um by 316.7 um (86,046 um2 of bounding box), above the
0.06 mm2 of the plan. The source array is narrower than the sink and trim
arrays side by side, so about 120 um by 150 um at the upper right is empty.

Every group is placed point-symmetric about its array's centre. The maps are
printed by ``scripts/core_maps.py``, which fills mirror pairs from the centre
outwards, and the script checks the count of every group and its centroid
before it draws.
The sink diode has the centre tile and the tiles above and below it. The
copy and segment 0 each have one unpaired unit, and these two sit on a
mirror pair next to the centre, so their centroids are off by a third and a
fifth of a pitch. The source array has no centre tile. Its diode holds the
two centre tiles, and its third unit and the fifth unit of segment 0 share
the next mirror pair. The trim diode's 16 units form a cross about the
centre. Bit 0 is a single unit, so it cannot be centred, and it shares a
mirror pair next to the diode with the one inner dummy of the trim array.

Wiring
------

+---------------------+----------------------------------------------------------------+
| Layer               | Use                                                            |
+=====================+================================================================+
| Local interconnect  | Tap node of each tile, series links of the trim units          |
+---------------------+----------------------------------------------------------------+
| First metal         | Unit gate rows, source rails over tap strips, stubs to tracks  |
+---------------------+----------------------------------------------------------------+
| Second metal        | One vertical track a net in every inner column (0.46 um pitch),|
|                     | and a gate strap at each end of the gate rows                  |
+---------------------+----------------------------------------------------------------+
| Third metal         | Buses at the array edge (1 um pitch), carrying the port labels |
+---------------------+----------------------------------------------------------------+

The sink and source arrays face each other across one field of 13 buses, so
``out`` and ``src_gate`` need no further wiring. Their tracks use different
offsets in a column (sink from -3.6 um, source from -0.1 um about the unit
centre), so a track running up from the sink array never meets one running
down from the source array. In every column and in the bus field ``out`` lies
between cascode gates, away from ``iref`` and ``src_gate``. The trim array sits beside the sink array with
the two p+ rings merged along one edge, and has its own 11 buses above it.
``vss`` is labelled on the sink ring and ``vdd`` on the source ring.

Each source rail lies over a tap strip (p+ under the NMOS and trim rails, n+
under the PMOS rails), so no diffusion is more than 15 um from a tap.

Results
-------

From ``signoff run signoff/core.toml`` in the CI run of f323ebd (``make test`` on a clean clone,
about one minute):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, kit KLayout deck and Magic full rules
     - no violation
   * - LVS, netgen on Magic's flat extraction
     - match, 581 devices and 26 ports (netgen's count)
   * - Extraction, capacitance only
     - 8,580 fF of wiring
   * - ``core_ratio.sink_ratio``, extracted layout
     - 25.039 (tt), 25.060 (ss), 25.029 (ff)
   * - Layout fault ``core_strap``
     - caught by LVS (``snk_casc0`` gains and ``snk_casc1`` loses ten gates)

Density and antenna rules were not run.

The compliance rows of the stimulator on the extracted core, from the same CI
run (``signoff run signoff/ample.toml``, VDD 3.0 V, the rest of the stimulator
from the schematic), against the schematic core at tt before the layout:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Schematic core, tt
     - Limit
   * - ``compliance.sink_dev_pct``
     - 0.333 %
     - 0.389 %
     - 0.284 %
     - 0.202 %
     - at most 2 %
   * - ``compliance.source_dev_pct``
     - 0.156 %
     - 0.350 %
     - 0.128 %
     - 0.115 %
     - at most 2 %

At tt the worst point is the start of the ramp (40 us), where the electrode
has just fallen from VDD/2 to 0.8 V at 70 V/ms and the current still carries
that edge. A copy of the deck with more measures, run in plain ngspice on the
schematic core and on the first extracted core, showed that over the slow ramp
itself the sink current moves by about 0.22 uA (0.18 %) on either netlist.

The mismatch rows of the calibration bench also run on the extracted core in
CI, at 30 kit mismatch seeds at each corner. The README gives their figures
beside those of the schematic core.

.. figure:: ample_core_layout.png

   The GDS written by ``make core``, drawn by ``scripts/layout_png.py``: the
   source array at the top, the shared bus field, the sink array at the lower
   left and the trim array at the lower right.

The design failures met while drawing the core are kept with the other design notes.
