Rubiqa datasheet
================

Rubiqa is an active vector-interpolation phase shifter for the receive element
of a 57 to 64 GHz phased array in IHP SG13G2. It sets the phase of a 50 Ω
input in 16 states of 22.5° over the full circle and drives a 100 Ω
differential load. It runs from 3.3 V ± 5 % over −20 to 85 °C and takes a
100 µA bias reference. The phase is chosen by two 4-bit sign-magnitude codes
on static pins, one for the I and one for the Q path, and there is no logic.

A lumped balun turns the input differential, and a lumped quadrature hybrid
splits it into I and Q. Two Gilbert-type VGAs on npn13G2 weight I and Q and sum
their collector currents into one resistive load. Each VGA's quad is steered
by an inverse-tanh predistortion cell fed by a current-steering DAC in sg13_hv
MOS, so that the 60 GHz gain of each path is linear in its code. The VGAs, the
quads and the load form the interpolator core, which is the drawn part of the
IP.

.. code-block:: text

               balun           hybrid + VGA input match   interpolator
    rf_in ──> [50 Ω to   ]──> [two lumped    ]──I──> [VGA I ]──┐
              [39 Ω diff ]    [90° hybrids   ]──Q──> [VGA Q ]──┴─> load ──> out_p, out_n
                                                       ^    ^
                                  predistortion I ─────┘    └──── predistortion Q
                                        ^                               ^
                                   DAC I (i_sign, i_mag2..0)       DAC Q (q_sign, q_mag2..0)
                         bias (iref) ──> tails, input-pair bases, DAC unit current

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - ``rf_in``
     - input
     - 50 Ω, AC coupled
     - RF input
   * - ``out_p``, ``out_n``
     - output
     - DC coupled, about vcc − 0.6 V
     - Output into the next stage's 100 Ω differential input
   * - ``vcc``, ``gnd``
     - supply
     - 3.3 V ± 5 %
     - Supply and ground (also substrate)
   * - ``iref``
     - input
     - 100 µA into the pin, pin near 0.9 V
     - Bias reference current
   * - ``i_sign``, ``i_mag2``, ``i_mag1``, ``i_mag0``
     - input
     - 0 or vcc
     - I code, sign and magnitude (``i_mag2`` is the MSB, sign high is negative)
   * - ``q_sign``, ``q_mag2``, ``q_mag1``, ``q_mag0``
     - input
     - 0 or vcc
     - Q code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.135 to 3.465 V
   * - Temperature
     - −20 to 85 °C
   * - Frequency
     - 57 to 64 GHz
   * - Source
     - 50 Ω
   * - Load
     - 100 Ω differential
   * - Bias reference
     - 100 µA into ``iref``
   * - Code pins
     - 0 V or vcc, driven through up to 1 kΩ

Setting the phase
-----------------

State k sets the phase k·22.5° against state 0. Its nominal code is the one
nearest a circle of radius 7, (I, Q) = (round(7 cos θ), round(7 sin θ)). A
code is sign and magnitude: magnitude m on ``i_mag2..0`` gives m/7 of the full
I gain, and ``i_sign`` high inverts it. Q is the same.

.. list-table:: Nominal codes
   :header-rows: 1

   * - State
     - Phase (deg)
     - I
     - Q
     - State
     - Phase (deg)
     - I
     - Q
   * - 0
     - 0.0
     - 7
     - 0
     - 8
     - 180.0
     - −7
     - 0
   * - 1
     - 22.5
     - 6
     - 3
     - 9
     - 202.5
     - −6
     - −3
   * - 2
     - 45.0
     - 5
     - 5
     - 10
     - 225.0
     - −5
     - −5
   * - 3
     - 67.5
     - 3
     - 6
     - 11
     - 247.5
     - −3
     - −6
   * - 4
     - 90.0
     - 0
     - 7
     - 12
     - 270.0
     - 0
     - −7
   * - 5
     - 112.5
     - −3
     - 6
     - 13
     - 292.5
     - 3
     - −6
   * - 6
     - 135.0
     - −5
     - 5
     - 14
     - 315.0
     - 5
     - −5
   * - 7
     - 157.5
     - −6
     - 3
     - 15
     - 337.5
     - 6
     - −3

The nominal codes alone leave 2.87° of rms phase error from their rounding. A
code table chosen from all 256 codes can do better, and ``make table`` picks
one from the model (see the code table below).
