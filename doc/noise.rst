Noise figure
============

The noise figure is worst in the axis states (0°, 90°, 180°, 270°), where one
VGA carries the signal and the other sits at code 0 with its quad balanced.
The idle quad's base-resistance and collector shot noise then reach the load
with no signal, and it gives more than half of the added noise at every
corner. The locked row ``noise_figure`` (at most 16 dB at every corner) is met
at typical and at the fast corners and missed at the slow corners, and stays
open in ``signoff/pending``.

Contributions
-------------

``make noise_contrib CORNER=NAME`` runs the 0° state (I code 7, Q code 0) at
60 GHz at one corner, lists every noise generator with ngspice, and prints the
share of each group of devices and the noise figure that would remain without
it. It runs the chain with the interpolator as a schematic
(``benches/schematic_core.toml``), because the groups are read from the
schematic's instance names, and carries the core's extracted wiring as its
estimated wire load. The figures below are from that run on the final design.

.. list-table::
   :header-rows: 1

   * - Group
     - Share, typical
     - NF without it, typical
     - Share, slow_hot
     - NF without it, slow_hot
   * - Idle quad (Q)
     - 56.3 %
     - 11.32 dB
     - 58.1 %
     - 13.95 dB
   * - Active quad (I)
     - 15.7 %
     - 14.02 dB
     - 18.7 %
     - 16.75 dB
   * - Input pairs
     - 10.5 %
     - 14.27 dB
     - 10.0 %
     - 17.18 dB
   * - Loads
     - 4.9 %
     - 14.53 dB
     - 5.0 %
     - 17.41 dB
   * - Balun and hybrid
     - 12.6 %
     - 14.17 dB
     - 8.2 %
     - 17.26 dB
   * - Noise figure of the state
     - 14.73 dB
     -
     - 17.63 dB
     -

At slow_hot the idle quad's noise is the intrinsic base resistance (14.7 % of
all added noise), collector shot noise (14.6 %), the other base-resistance
parts (18.1 %) and the ohmic emitter resistance (7.0 %). Without the idle quad
the state would reach 13.95 dB, so its noise must fall to about 0.45 of today's
at the same gain to close 16 dB there.

Attempts
--------

Each attempt was run on the schematic chain of the first cut with the 249 pH
match, at typical and slow_hot (``signoff sim signoff/rubiqa.toml BENCH
--corner CORNER``), with the leg of each predistortion diode resized by a
``vga_law`` sweep so that the gain law stayed straight.

.. list-table::
   :header-rows: 1

   * - Attempt
     - NF typical / slow_hot (dB)
     - Mean gain typical / slow_hot (dB)
     - Outcome
   * - First cut
     - 15.72 / 19.10
     - −5.11 / −8.71
     -
   * - 1. rppd bleed from vcc into each quad's common emitter, 37 % of the
       input pair's current, legs 440 Ω
     - 15.48 / 18.95
     - −6.38 / −10.06
     - Misses the mean gain at slow_hot.
   * - 2. The same bleed at 53 %, two quad units a transistor
     - 16.22 / 19.64
     - −6.82 / −9.94
     - Worse, and the quad VCE reaches about 1.51 V at fast_cold.
   * - 3. Quad emitter resistors doubled to 25 Ω, legs 920 Ω
     - 15.80 / 19.21
     - −5.82 / −9.40
     - Worse.

Every change that lowered the quads' noise lowered the active VGA's 60 GHz
gain by about as much. A DC model of the law predicts only 0.24 dB of
full-scale loss for the bleed, so the loss is a 60 GHz effect: the quad's
input impedance reflects through the input pair and moves the VGA input
(36.0 − j132.7 Ω differential in the first cut, 44.1 − j108.9 Ω with the
stronger bleed), which detunes the hybrid's series match. With the match
retuned for each attempt the quad levers still gave back at most 0.1 dB at
slow_hot.

The lever that did help is the match itself. The first cut's 249 pH
over-resonated the VGA input, and after the drawn core's wiring was added the
match was retuned to 183 pH (I) and 172 pH (Q) for the mean gain. That took the
worst state at slow_hot from 19.1 dB to the figure in the README's results
table, which still misses 16 dB at the slow corners.

What is left
------------

No lever inside the architecture closes 16 dB at slow_hot with margin. A bleed
that follows the code, taking most of the idle VGA's quad current at code 0
and none at full scale, would act on the idle quad alone. It needs steering
from the DAC and is a change of the architecture that has not been reviewed or
built.

The contribution tables above were run before the diode legs became rsil in
series with rhigh (``doc/failures.rst``). With those legs the sign-off run
reads 15.75 dB at typical, 16.29 dB at slow_cold and 19.09 dB at slow_hot
(``signoff run signoff/rubiqa.toml -j 8``). At slow_hot the mean gain is
0.5 dB lower than with the compressive law of the all-rsil legs, and the tail
current is 10 % low. The tables were not rerun, so the share of each group at
that corner is not known for the final design.
