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
     - Three rows of seven, with the reference unit at the centre.
   * - Row ends
     - An empty tile at each end of every row, with the gnd bus tap and no
       transistor. Dummy HBTs with no current stalled every operating point
       (``doc/failures.rst``).
   * - Bypass capacitors
     - Beside each quad.

Sign-off
--------

``signoff run signoff/interpolator.toml`` runs the kit's KLayout DRC, the
netgen LVS match, the C-only extraction and the one row of the drawn core,
``phase_error`` on the ``sparam`` testbench with the extracted core in the
chain. The other blocks are not drawn, as the architecture has it, and stay
schematics there. The core measures 285.2 µm by 206.8 µm
(``interpolator.area_um2`` = 58957).

The extracted netlist (``signoff extract signoff/interpolator.toml
interpolator``, ``build/extracted/interpolator.spice``) was read once for the
quad units. QI1 to QI4 and QQ1 to QQ4 come back as four separate nx = 1
devices each, every emitter on its own net through its own rsil to ci_p, ci_n,
cq_p or cq_n, so each unit keeps its own mismatch draw. The extraction holds
106 npn13G2 and 108 rsil.

Extracted wiring capacitance on the core's nets, in fF, to ground and to the
other nets (the Q core's nets are the same):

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
   * - 14.8
     - 15.6
     - 32.6
     - 32.1
     - 35.1
     - 28.5
     - 61.4
     - 28.4
     - 38.0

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
