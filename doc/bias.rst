Tail currents and power-on
==========================

Each VGA's tail is a mirror of 20 Nx = 1 units in the drawn core, each unit
with its own 302 Ω rsil emitter resistor, and one reference unit with RIREF
(774 Ω) at the centre of the array. The bias cell feeds the reference
collector (``tail_i``, ``tail_q``) with 150 µA from the PMOS mirror, and a
follower in the bias cell (QHI, QHQ) drives the 21 bases (``tail_base_i``,
``tail_base_q``). The reference therefore gets the whole PMOS current but the
follower's own base current, whatever the HBTs' β. A cascode HBT (QCI, QCQ)
with its base on ``vbin`` holds the reference collector one VBE below the
input-pair bases, as the input pairs hold the tail collectors, so the
reference works at a tail unit's VCE over supply and temperature and heats
with it. CHI and CHQ (0.2 pF) on the follower bases make that node the loop's
dominant pole, and the loop shows no peaking at any corner.

The tails carry 312 µA a unit, 6.25 mA a tail, at typical. They are meant to
be flat over the corners, within ±3 % of the typical current.

The input-pair bases are fed from ``vbin`` through 2.5 kΩ behind each 1 pF
coupling capacitor of the hybrid. That time constant, about 3 ns, sets how
soon the input pairs, and through their emitters the tail units' VCE, reach
their level after power-on.

Running the checks
------------------

``make bias`` runs two testbenches at the five corners with the core as a
schematic (``benches/schematic_core.toml``), since their probes use the
schematic's node names:

- ``tail_current`` solves state 0 and prints each tail's collector current
  (``tail_i_ma``, ``tail_q_ma``), taken from the emitter currents of its
  input pair, the reference currents and the supply power.
- ``power_on`` ramps the supply, the reference current and state 0's code
  pins from 0 in 1 ns, as ``function`` does, and prints the last time at which
  each quantity lies outside its band around the settled operating point of
  state 0: 10 mV on the output common mode (``power_on_ns``), 1 % on one unit
  of each tail, and 1 % of the current of a 4 µm by 1 µm sink on ``vbn``
  (``vbn_settle_ns``, from MSR's gm, about 2.1 to 2.8 mV).

The drawn core's extraction changes none of these by more than 0.1 ns, and
the ``function`` testbench, which steps its codes from 10 ns on, shows the
same output common mode.

Results
-------

Tail current of each tail in state 0 (``tail_current``), and the same
figure before the followers, the 150 µA reference and the cascodes were added:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail current
     - Against typical
     - Before
     - Against typical, before
   * - typical
     - 6.251 mA
     -
     - 6.243 mA
     -
   * - slow_cold
     - 6.222 mA
     - −0.5 %
     - 6.153 mA
     - −1.4 %
   * - slow_hot
     - 6.363 mA
     - +1.8 %
     - 5.569 mA
     - −10.8 %
   * - fast_cold
     - 6.157 mA
     - −1.5 %
     - 6.489 mA
     - +3.9 %
   * - fast_hot
     - 6.242 mA
     - −0.1 %
     - 6.306 mA
     - +1.0 %

The I and Q tails agree within 0.1 µA. What remains is the mirror ratio of a
150 µA reference against 312 µA units, whose VT ln 2 offset between the two
emitter drops moves it with the rsil corner (fast −1.5 %), and a rise of
about 2 % from cold to hot.

Power-on settling (``power_on``, schematic core), run before the bleed was
merged. With the bleed, and the step held to 5 ps because the slow_hot run
stopped at the end of the supply ramp with 10 ps, the output common mode
settles at 8.6 ns at typical, 8.2 ns at slow_cold, 8.8 ns at slow_hot, 7.9 ns
at fast_cold and 9.2 ns at fast_hot:

.. list-table::
   :header-rows: 1

   * - Corner
     - Output common mode
     - Tails
     - vbn
     - Output common mode, before
     - Tails, before
   * - typical
     - 6.6 ns
     - 7.8 ns
     - 6.3 ns
     - 10.8 ns
     - 12.2 ns
   * - slow_cold
     - 6.6 ns
     - 7.5 ns
     - 6.5 ns
     - 12.1 ns
     - 15.1 ns
   * - slow_hot
     - 7.6 ns
     - 8.1 ns
     - 6.9 ns
     - 14.7 ns
     - 16.0 ns
   * - fast_cold
     - 5.8 ns
     - 8.4 ns
     - 5.8 ns
     - 7.6 ns
     - 9.1 ns
   * - fast_hot
     - 6.9 ns
     - 8.9 ns
     - 6.3 ns
     - 8.6 ns
     - 9.5 ns

``vbn`` settles before the tails at every corner, so a current source biased
from it comes up no later than the tails. The last part of the tails'
approach is thermal: the units heat by 1.3 to 3.8 K with the kit's 4.9 ns
thermal time constant, and the reference by about half as much.
