Bleed array
===========

Each VGA's quad has a code-following bleed: ``cells/bleed.sch`` feeds
k·(7 − m)/7 of the input transistor's current into each of the quad's two
common-emitter nodes, through the 150 Ω rsil resistors drawn in the core
(``RBIP``, ``RBIN``, ``RBQP``, ``RBQN``). A bleed unit is a 1.5 µm by 0.5 µm
PMOS source at 50 µA, and bits 0, 1 and 2 have 7, 17 and 25 units a node
(7, 14 and 28 when the tables below were run). Each
weight's switch sits below its source and takes the magnitude pin on its gate,
so a low pin turns the weight on. The load carries 12 mA less the total
bleed, so the output common mode moves with the state.

Gate bias
---------

All 196 bleed sources of the two VGAs share one gate line, vbp, with about
0.67 pF on it. vbp is made in ``cells/bias.sch`` by a loop rather than by a
diode:

.. list-table::
   :header-rows: 1
   :widths: 14 36 50

   * - Device
     - Size
     - Role
   * - ``MBD``
     - 4.5 µm by 0.5 µm (3 bleed units)
     - Senses vbp. Its drain ``bref`` carries the 150 µA reference and sits
       one VBE above vbp, close to the bleed sources' own drain voltage.
   * - ``MBS[2:0]``
     - 3 DAC half-units, 4 µm by 1 µm
     - The 150 µA reference, mirrored from vbn through ``RBF`` and ``CBF``.
   * - ``RBF``, ``CBF``
     - 5 kΩ rppd, 96 fF
     - Delay the reference by about 0.8 ns at power-on, so that the bleed
       comes up after the tails.
   * - ``QBF``, ``QBC``
     - npn13G2, Nx = 1
     - ``QBF`` pulls vbp up from ``bref``. ``QBC`` holds its VCE near 1 V.
   * - ``QBD``, ``MBL``
     - npn13G2; 72 µm by 0.5 µm
     - Shift ``bref`` down to the gate of ``MBP``.
   * - ``MBP``
     - 24 µm by 0.5 µm
     - Pulls vbp down. With ``MBL`` three times wider, the followers stand at
       about 60 µA.
   * - ``RBX``, ``CBX``, ``CBY``
     - 5 kΩ, 150 fF, 54 fF
     - Compensate the loop at ``bref``. Both capacitors go to vcc, so ``bref``
       starts at the supply and the bleed starts off.

The followers take a code step's gate kick, which MBD alone restored with a
2.2 ns time constant. Because MBD's drain no longer sits at its own gate, the
bleed ratio k moved from 0.742 to 0.785 at typical, which is the intended 50 µA
a unit.

The switches are 2 µm a unit (50, 34 and 14 µm for bits 2, 1 and 0) at the
0.4 µm minimum length of the 3.3 V PMOS. Narrower switches leave the sources in
triode at slow_hot (``doc/failures.rst``).

Checks
------

The checks run outside CI, one corner at a time:

.. code-block:: sh

   make bleed CORNER=slow_cold

This runs the testbenches of ``benches/bleed.toml``
(``scripts/bleed.py``) on the chain with the extracted core. Each finds the
input transistors, the tail units and the bleed devices in the netlist by their
nets and writes its decks into its run folder.

- ``bleed_power_on`` ramps the supply and the reference over 1 ns, as the
  ``function`` testbench does, with the code pins held at state 0 (Q at code 0,
  the largest bleed) and then at state 1 (6, 3). Each current is compared
  with the operating point of the same state.
- ``bleed_steps`` steps the codes as ``function`` does, without the tone.
- ``bleed_headroom`` takes the operating points at codes (0, 3) and (3, 0).

A bleed has settled at power-on when it stays within 1 % of its own final
value. After a code step, the bleed takes its share out of the input
transistor's current, so it has settled when it stays within 1 % of that
current (about 31 µA). The bleed must stay below the input transistor's
current from the time that current passes 5 % of its value. Before that, the
array only passes the charge that the supply ramp couples into its drains.

Results
-------

These are from the commit that added the checks, with the core extracted.
Times are from the start of the supply ramp.

Power-on, state 0 (state 1 in parentheses where it differs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tails at half
     - Tails within 1 %
     - Bleed at half
     - Bleed within 1 %
     - Bleed error at 10 ns
     - Highest bleed/input
     - Final k
   * - typical
     - 4.9 ns
     - 12.5 ns
     - 6.4 ns
     - 8.9 (9.0) ns
     - +0.3 (+0.4) %
     - 0.784
     - 0.785
   * - slow_cold
     - 8.3 ns
     - 15.6 ns
     - 7.4 (6.9) ns
     - 10.0 (10.2) ns
     - +0.8 (−1.2) %
     - 1.70, open
     - 0.766
   * - slow_hot
     - 6.0 ns
     - after 16 ns
     - 7.1 ns
     - 9.2 ns
     - −0.3 %
     - 0.776
     - 0.782

During the supply ramp the array passes up to 188 µA (typical), 253 µA
(slow_cold) and 148 µA (slow_hot) of junction charge into the common-emitter
nodes, before any HBT conducts. vbn is within 1 mV at 8.2, 8.7 and 9.5 ns. The
tails themselves are still 2.1 % high at 10 ns at typical and 2.6 % at
slow_hot, from self-heating, and 18 % low at slow_cold (``doc/failures.rst``).

Code steps. The worst over the 15 steps and the four nodes:

.. list-table::
   :header-rows: 1

   * - Corner
     - vbp kick
     - Settling to 1 % of the input current
     - Error at the end of the state, of the bleed itself
     - mag2 pin, 10 to 90 %
     - mag1 pin
     - mag0 pin
   * - typical
     - 34 mV
     - 0.39 ns
     - 1.15 %
     - 344 ps rising, 320 ps falling
     - 184 ps
     - 102 ps
   * - slow_cold
     - 36 mV
     - 0.45 ns
     - 1.01 %
     - 309 ps rising, 285 ps falling
     - 163 ps
     - 92 ps
   * - slow_hot
     - 30 mV
     - 0.26 ns
     - 1.22 %
     - 332 ps rising, 324 ps falling
     - 184 ps
     - 99 ps

The largest kicks come with the steps out of the axis states (into states 1,
5, 9 and 13), where one VGA goes from code 0 to code 3 and the other from code
7 to code 6.

Headroom at code 0, where every weight is on and the node is at its highest,
and the ratio k at codes 0 and 3:

.. list-table::
   :header-rows: 1

   * - Corner
     - Source VDS
     - Source VDSAT
     - Margin
     - Switch drop, mag2
     - k at code 0
     - k at code 3
   * - typical
     - 1.006 V
     - 0.672 V
     - 0.334 V
     - 0.226 V
     - 0.785
     - 0.455
   * - slow_cold
     - 1.049 V
     - 0.633 V
     - 0.416 V
     - 0.317 V
     - 0.766
     - 0.441
   * - slow_hot
     - 0.815 V
     - 0.725 V
     - 0.091 V
     - 0.245 V
     - 0.782
     - 0.462
   * - fast_cold
     - 1.178 V
     - 0.628 V
     - 0.549 V
     - 0.198 V
     - 0.805
     - 0.463
   * - fast_hot
     - 0.900 V
     - 0.722 V
     - 0.178 V
     - 0.172 V
     - 0.781
     - 0.458

The switches of one node share one drop, so every weight has the margin of
the table. At code 3 the margins are larger (0.234 V at slow_hot). k spreads
from 0.766 to 0.805 at code 0, ±2.5 % about its typical value. At the slow
corners the reference sinks' drains sit at 0.45 V and carry 140 to 142 µA,
against 152 µA at the fast corners.

Output common mode
------------------

The ``common_mode`` testbench takes the operating point of each of the 16
states and prints the lowest, the highest and the range of
(v(out_p) + v(out_n))/2, with the highest and lowest VCE of any HBT. The states
fall into three groups:

.. list-table::
   :header-rows: 1

   * - Corner
     - Axis states (0, 4, 8, 12)
     - States with codes 6 and 3
     - States with codes 5 and 5
     - Range
     - Highest quad VCE
   * - typical
     - 2.926 V
     - 2.860 V
     - 2.825 V
     - 0.101 V
     - 1.224 V
   * - slow_cold
     - 2.770 V
     - 2.707 V
     - 2.675 V
     - 0.096 V
     - 1.342 V
   * - slow_hot
     - 2.687 V
     - 2.612 V
     - 2.571 V
     - 0.116 V
     - 1.054 V
   * - fast_cold
     - 3.180 V
     - 3.126 V
     - 3.098 V
     - 0.081 V
     - 1.380 V
   * - fast_hot
     - 3.075 V
     - 3.008 V
     - 2.973 V
     - 0.102 V
     - 1.064 V

The highest VCE is in a quad unit of the active VGA in an axis state, where the
other VGA's bleed lifts the outputs most. The quad VCE falls to 1.175 V and
1.141 V in the other two groups at typical. The common mode now sits 0.29 to
0.56 V below vcc, against the 0.6 V of the port description, and the project
row ``output_common_mode_range`` bounds its spread at 0.15 V at every corner.

Live code switching
-------------------

The ``function`` testbench at typical counts 14 states in their bins. States 7
and 15, where the Q VGA turns its largest weight on, land at −11.8° and
−11.4° against the ±11.25° bin. With the bleed as it was drawn before the gate
driver (a diode, 1 µm switches) they landed at −11.3° and −11.1° (15 states),
and with the driver and the 1 µm switches at −11.4° and −11.1° (15 states). The
settled S-parameters put state 7 at −9.0° from state 0 in both designs, so most
of the error is the bleed's effect on the gain law, which is being retuned,
and the wider switches add about 0.4° in the transient.
