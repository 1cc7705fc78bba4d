Interpolator layout
===================

The interpolator core is drawn by ``layout/interpolator.tcl``, a Magic script
run by ``make layout``, which writes ``build/layout/interpolator.gds``. Every
HBT is the kit's npn13G2 cell from ``sg13g2_pr.gds``, read after
``gds readonly true``. Each emitter resistor sits under its transistor on a
7.1 µm tile. The I core is drawn on the left and the Q core is its mirror image,
with the summing load between the two output channels. The picture
(``doc/layout.png``) is generated from the GDS by ``make layout-png``.

.. image:: layout.png
   :width: 600

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Quads (4 transistors of 4 units)
     - Four rows ABBA, CDDC, DCCD, BAAB, so that each transistor's centroid is
       the quad's centre. Rows face each other in pairs over the out_p, gnd
       and out_n tracks.
   * - Input pair (8 units a side)
     - One row, ABBA repeated, above the tail.
   * - Tail (20 units) and reference
     - Three rows of seven, with the reference unit at the centre. The bases
       share the tail_base bus and trunk, and the reference collector has its
       own tail_i bus and trunk.
   * - Row ends
     - An empty tile at each end of every row, with the gnd bus tap and no
       transistor. Dummy HBTs with no current stalled every operating point
       (``doc/failures.rst``).
   * - Bypass capacitors
     - Beside each quad.
   * - Bleed resistors (rsil, 1 µm by 20.4 µm, 150 Ω)
     - Upright above the input-pair row, beyond the capacitors' gnd trunk,
       one on each side of a tile boundary and clear of the pair's collector
       straps.

Bleed resistors
---------------

Each bleed resistor feeds the DC current of the bleed array into one
common-emitter node of a quad. Its lower end sits on that node's collector
bus above the input pair, and the upper end carries the bl port on metal3.
The strap at the node is a stack of two via1 and two via2 cuts on the
resistor's head, so it has no metal length. The metal3 gnd bus at 158.8 µm
crosses over the resistor bodies. Every port has a clear metal3 path at its
own height to the core's outer edge, for the bleed array outside the core.
The Q core's resistors are the mirror image. Positions are in the layout's
coordinates, with x = 0 on the centre line.

.. list-table::
   :header-rows: 1

   * - Port
     - Node
     - x (µm)
     - Lower end on the bus (µm)
     - Port label (µm)
     - Strap (µm)
   * - bl_ip
     - ci_p
     - −86.1
     - 139.4
     - 160.2
     - 0.0
   * - bl_in
     - ci_n
     - −88.1
     - 142.4
     - 163.2
     - 0.0
   * - bl_qp
     - cq_p
     - 86.1
     - 139.4
     - 160.2
     - 0.0
   * - bl_qn
     - cq_n
     - 88.1
     - 142.4
     - 163.2
     - 0.0

``make layout`` prints these positions and strap lengths after the other
route lengths. The resistor size is ``bleed_resistor`` at the top of
``layout/interpolator.tcl``. Note that each end carries up to 2.4 mA through
the rsil head's three contacts and two via1 cuts. Current density is not
checked by the sign-off.

Sign-off
--------

``signoff run signoff/interpolator.toml`` runs the kit's KLayout DRC, the
netgen LVS match, the C-only extraction and the one row of the drawn core,
``phase_error`` on the ``sparam`` testbench with the extracted core in the
chain. It lists the drawn core alone. The other blocks are not drawn, as the
architecture has it, and are the bench's fixture, included from
``build/netlist/fixture_leaves.spice``; the run ends SIGNOFF PASS. The core measures 285.2 µm by 206.8 µm
(``interpolator.area_um2`` = 58957), the same as before the bleed resistors,
which fit inside it. ``signoff run signoff/interpolator.toml --only drc,lvs
-j 2`` gives zero DRC errors and an LVS match with 240 devices on each side.

The extracted netlist (``signoff extract signoff/interpolator.toml
interpolator``, ``build/extracted/interpolator.spice``) was read once for the
quad units. QI1 to QI4 and QQ1 to QQ4 come back as four separate nx = 1
devices each, every emitter on its own net through its own rsil to ci_p, ci_n,
cq_p or cq_n, so each unit keeps its own mismatch draw. The extraction holds
106 npn13G2 and 112 rsil, and its port list ends in bl_ip, bl_in, bl_qp,
bl_qn, vcc and gnd.

Extracted wiring capacitance on the core's nets, in fF, to ground and to the
other nets (the Q core's nets are the same). It is the sum of the ``Cw``
elements on each net in ``build/extracted/interpolator.spice``, written by
``signoff extract signoff/interpolator.toml interpolator --to build/extracted
--out build/signoff/extract``. The bleed resistors' heads and vias added
0.3 fF to each of ci_p and ci_n (35.1 fF and 28.5 fF before).

.. list-table::
   :header-rows: 1

   * - i_p
     - i_n
     - out_p
     - out_n
     - ci_p
     - ci_n
     - ti
     - pd_ip
     - tail_i
     - tail_base_i
     - bl_ip
     - bl_in
   * - 14.8
     - 15.6
     - 32.6
     - 32.1
     - 35.4
     - 28.8
     - 61.4
     - 28.4
     - 4.0
     - 34.5
     - 0.4
     - 0.4

Route inductance
----------------

Magic extracts no inductance, so ``make layout`` prints the length of every
emitter, base and collector route, and ``make route_inductance`` runs the
schematic chain at typical once without and once with an inductor of
1 pH/µm in series with each route (``scripts/route_inductance.py``; the input
pair's base trunk is a ladder with a tap at each unit). The schematic chain
carries the core's extracted wiring capacitance as its estimate.

.. list-table::
   :header-rows: 1

   * - Route
     - Length (µm)
     - Mean (µm)
   * - Input-pair emitter to the tail
     - 13.2 to 42.6
     - 22.5
   * - Quad emitter to the input pair
     - 13.2 to 83.2
     - 46.4
   * - Input-pair base to its port
     - 15.3 to 121.8
     - 69.8
   * - Quad base to its trunk
     - 17.3 to 43.1
     - 30.2
   * - Quad collector to the out_p load
     - 24.0 to 78.1
     - 51.7
   * - Quad collector to the out_n load
     - 24.4 to 74.5
     - 48.7

.. list-table:: Schematic chain at typical, 60 GHz quadrature and mean gain
   :header-rows: 1

   * - Routes with inductance
     - Mean gain (dB)
     - Quadrature at 60 GHz (deg)
     - Worst quadrature, 57 to 64 GHz (deg)
     - RMS phase error (deg)
   * - None
     - −4.92
     - 1.30
     - 1.30
     - 3.56
   * - Emitter routes only
     - −4.82
     - 0.70
     - 1.43
     - 3.93
   * - Input-pair base trunks only
     - −5.83
     - −0.48
     - 2.75
     - 2.83
   * - All
     - −5.57
     - −1.12
     - 3.53
     - 3.37

The emitter routes stay within 0.5 dB and 1° (+0.10 dB, −0.6° at 60 GHz).
The input-pair base trunks do not: they lie in series with the hybrid's
172 pH and 183 pH match inductors and cost 0.9 dB and 1.8° at 1 pH/µm. The
match is tuned on the C-only extraction, so the trunk inductance is not taken
out of it yet. This stays open in ``signoff/pending`` (``base_route_inductance``).
In the rows with one group alone the other routes keep an inductor of 1 fH.
