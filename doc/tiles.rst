Tile library
============

The tile library holds the matched primitives that the transconductor is built from. Each cell is drawn by ``gatil`` from a description under ``tiles/``, with every shape placed from the kit's drawing layers and rules. This release holds the common-centroid nfet_01v8 pair at three sizes.

Common-centroid pair
--------------------

A pair cell is one or more rows of nfet_01v8 fingers. Each letter of the pattern is one finger, and neighbouring fingers share their diffusion. A unit finger is flipped so that it shares a net with its neighbour, and a dummy finger takes its neighbour's net on the near side, with its gate and far side on ``vss``. Both units have their centroid at the middle of the pattern, and the two rows of the medium and large cells swap the units, so that gradients along and across the rows cancel to first order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - ``outn``, ``outp``
     - metal 2
     - drains of units A and B
   * - ``inp``, ``inn``
     - metal 1
     - gates of units A and B
   * - ``tail1``
     - metal 2
     - common source
   * - ``vss``
     - metal 1
     - body, dummies and the p-tap ring

Every source and drain diffusion carries a column of contacts under a local interconnect strip, and a metal 1 strap rises from it to its net's metal 2 track above the row. The drain current therefore runs in local interconnect only across the width of the finger, and ``outn`` and ``outp`` see the same series resistance whichever track they sit on. Gates are contacted below the row, each on its own net's metal 1 track, inside one nitride poly cut band. Odd rows take their tracks in the reverse order, so that over a pair of rows each drain has the same strap lengths and each gate the same poly lengths. Nets that appear in several rows are joined by metal 1 jumpers on the left of the rows, for the metal 2 tracks, and by local interconnect jumpers on the right, for the gate tracks. A net that is both a drain and a gate, such as a mirror's reference, has its gate tracks joined to its metal 2 tracks by the right-hand jumper, and its port sits on metal 2, so that the drain current does not pass through the jumper. A closed p-tap ring, tied to ``vss``, surrounds the cell with contacts along its whole length, and the ``vss`` metal 2 track lands on it.

Contacts and vias are written as array references of one-cut cells. The netlist has one kit device for each finger, and dummies are netlisted as devices, so that LVS counts them.

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - W (um)
     - L (um)
     - Pattern
     - Fingers A, B, D
     - Size (um)
     - GDS (bytes)
     - Area (um\ :sup:`2`)
     - Wiring (fF)
   * - ``pair_small``
     - 1.0
     - 0.25
     - ``DABBAD``
     - 2, 2, 2
     - 5.665 by 6.26
     - 6,774
     - 35.46
     - 5.22
   * - ``pair_medium``
     - 2.0
     - 0.5
     - ``DABBAD`` over ``DBAABD``
     - 4, 4, 4
     - 9.31 by 13.02
     - 10,874
     - 121.2
     - 18.87
   * - ``pair_large``
     - 4.0
     - 1.0
     - ``DABBAABBAD`` over ``DBAABBAABD``
     - 8, 8, 4
     - 17.43 by 16.86
     - 14,696
     - 293.9
     - 42.20

The sizes and GDS bytes come from ``make views`` at commit b569faa, and the area and wiring capacitance from ``signoff run signoff/tiles.toml`` on the same build. Each pair passes the kit's KLayout and Magic rules, LVS against its own netlist, extraction and the LEF check in that run. OpenROAD reads each LEF back with the kit's technology LEF (``make lef-read``), and the size it reads is compared with the drawn one in a cargo test.

The two halves are not perfectly balanced in capacitance. Summed from ``signoff extract signoff/tiles.toml pair_medium pair_large`` at commit b569faa, the wiring capacitance is 5.29 fF on ``outn`` and 5.85 fF on ``outp`` in ``pair_medium``, and 11.55 and 12.12 fF in ``pair_large``, because the ``outp`` jumper lies outermost on the left, beside the ring. The gates are within 0.06 fF of each other (4.95 and 5.01 fF in ``pair_medium``). The one-row ``pair_small`` cannot reverse its tracks, so its ``inn`` poly runs one track pitch further than its ``inp`` poly, and its single ``outp`` strip serves two fingers where ``outn`` has two strips. An rc extraction of ``pair_small`` as drawn now (commit ac211b9) gave 44 and 79 Ohm of effective drain resistance on ``outn`` and ``outp``, and an ngspice DC run of that netlist at tt and 27 C, with 3 kOhm loads and a 0.3 mA tail, put the input offset it causes at 0.034 mV.

Limits
------

A GDS file over 50,000 bytes is refused. The finger pitch grows where the gate is shorter than a poly contact head, so that heads on neighbouring fingers keep their spacing, and a pattern with an empty site keeps the diffusion spacing across the gap. A dummy between two dummies would have both sides on ``vss``, so such a pattern is refused, and so is a pattern in which two neighbouring units share no net.
