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
MOS, so that the 60 GHz gain of each path is linear in its code. A PMOS
bleed array on each VGA, switched by the magnitude pins, feeds the quad's
common-emitter nodes with about 0.78·(7 − m)/7 of the input transistor's
current at code magnitude m, so the quad of a VGA at code 0 runs on a fifth of
its current and adds little noise. The VGAs, the quads, the bleed's isolating
resistors and the load form the interpolator core, which is the drawn part of
the IP.

.. code-block:: text

               balun           hybrid + VGA input match   interpolator
    rf_in ──> [50 Ω to   ]──> [two lumped    ]──I──> [VGA I ]──┐
              [39 Ω diff ]    [90° hybrids   ]──Q──> [VGA Q ]──┴─> load ──> out_p, out_n
                                                     ^  ^  ^  ^
                           bleed I (i_mag2..0) ──────┘  │  │  └────── bleed Q (q_mag2..0)
                                 predistortion I ───────┘  └──── predistortion Q
                                        ^                               ^
                                   DAC I (i_sign, i_mag2..0)       DAC Q (q_sign, q_mag2..0)
                         bias (iref) ──> tails, input-pair bases, DAC unit current, bleed gate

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
     - DC coupled, 0.26 to 0.65 V below vcc over the states and corners (``common_mode``)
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

Performance
-----------

Every figure below comes from one sign-off run, ``signoff run
signoff/rubiqa.toml -j 7``, at the five corners of the specification. The
interpolator core is simulated from its extracted layout (capacitance only),
and the balun, hybrid, predistortion cells, DACs and bias from their
schematics with estimated wire loads. The column "Kind" says so: "extracted"
is this mix, and "model" is the Verilog-A model fitted at the same corner.
Typical is tt, 3.3 V, 25 °C; slow is ss with the slow resistor, capacitor and
HBT corners at 3.135 V, and fast is ff with the fast ones at 3.465 V; cold is
−20 °C and hot 85 °C.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - Kind, testbench
   * - RMS phase error, 57 to 64 GHz (at most 7°)
     - 4.26°
     - 4.38°
     - 4.00°
     - 4.41°
     - 3.87°
     - extracted, ``sparam``
   * - Same, worst of 20 mismatch samples (at most 7°)
     - 5.75°
     - 5.93°
     - 5.65°
     - 5.26°
     - 4.90°
     - extracted, ``sparam``
   * - RMS gain error at 60 GHz (at most 1.0 dB)
     - 0.30 dB
     - 0.31 dB
     - 0.31 dB
     - 0.45 dB
     - 0.45 dB
     - extracted, ``sparam``
   * - Mean gain at 60 GHz (at least −10 dB)
     - −5.64 dB
     - −6.64 dB
     - −9.39 dB
     - −2.48 dB
     - −5.16 dB
     - extracted, ``sparam``
   * - S11, 57 to 64 GHz (at most −9 dB)
     - −19.6 dB
     - −18.1 dB
     - −18.5 dB
     - −13.7 dB
     - −14.2 dB
     - extracted, ``sparam``
   * - Noise figure at 60 GHz, worst state (at most 16 dB)
     - 14.47 dB
     - 15.03 dB
     - **17.81 dB**
     - 11.83 dB
     - 14.61 dB
     - extracted, ``noise``
   * - Stability factor µ, 1 to 150 GHz (at least 1)
     - 1.095
     - 1.101
     - 1.093
     - 1.113
     - 1.090
     - extracted, ``stability``
   * - States in their bins with live code switching (16)
     - 16
     - 16
     - 16
     - 16
     - 16
     - extracted, ``function``
   * - Highest HBT collector-emitter voltage, at the operating point of each
       state (at most 1.5 V)
     - 1.20 V
     - 1.32 V
     - 1.04 V
     - 1.38 V
     - 1.21 V
     - extracted, ``function``
   * - Output common mode, spread over the 16 states (project, at most 0.15 V)
     - 0.081 V
     - 0.077 V
     - 0.093 V
     - 0.066 V
     - 0.082 V
     - extracted, ``common_mode``
   * - Gain law error of one VGA (project, at most 0.25 LSB)
     - 0.16 LSB
     - 0.23 LSB
     - 0.17 LSB
     - 0.18 LSB
     - 0.06 LSB
     - extracted, ``vga_law``
   * - Quadrature error at the output (project, at most 3°)
     - **3.05°**
     - 1.88°
     - 2.55°
     - **4.51°**
     - **3.84°**
     - extracted, ``quadrature``
   * - I/Q amplitude error at the output (project, at most 0.5 dB)
     - **0.72 dB**
     - **0.60 dB**
     - **0.57 dB**
     - **0.61 dB**
     - **0.66 dB**
     - extracted, ``quadrature``
   * - Model's own rms phase error at 60 GHz (project, at most 7°)
     - 3.72°
     - 3.97°
     - 3.73°
     - 3.85°
     - 3.45°
     - model, ``model``

A code change that swaps the I and Q paths briefly lifts the VCE of core HBTs
past 1.5 V at fast_cold, for some tens of picoseconds, and further with stiffer
pin drivers.

The figures specified at typical alone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Kind, testbench
   * - Supply power
     - at most 55 mW
     - 54.5 mW
     - extracted, ``power``
   * - Input P1dB, 0° state
     - at least −15 dBm
     - −7.53 dBm
     - extracted, ``p1db``
   * - Noise figure, stretch
     - at most 13 dB
     - **14.47 dB**
     - extracted, ``noise``
   * - Phase drift from 25 to 85 °C, stretch
     - at most 7°
     - 0.74°
     - extracted, ``drift``
   * - Model against transistors, 16 state phases at 60 GHz
     - at most 3° rms
     - 0.40°
     - model and extracted, ``model``
   * - Gain left at code 0, worst of 20 mismatch samples (project)
     - at most 0.37 LSB
     - 0.30 LSB
     - extracted, ``vga_law``
   * - Quadrature error, worst of 20 mismatch samples (project)
     - at most 9°
     - 7.32°
     - extracted, ``quadrature``

Power-on, from the supply and reference ramped from 0 in 1 ns with the codes
held at state 0 (``make bias``, ``power_on``, core as a schematic, with the
bleed): the output common mode is within 10 mV of its settled value after
8.6 ns at typical, 8.2 ns at slow_cold, 8.8 ns at slow_hot, 7.9 ns at
fast_cold and 9.2 ns at fast_hot. The bleed itself is within 1 % of its value
after 8.9 ns at typical and 10.4 ns at slow_cold, and never exceeds 0.77 of
its input transistor's current on the way (``make bleed``, ``doc/bleed.rst``).

Figures in bold miss their limit. The noise figure at slow_hot, the
quadrature error and amplitude and the stretch noise figure are open, each
with its reason in ``signoff/pending``. The
16-state phase and gain at typical:

.. image:: states.png
   :width: 640

The rms phase error against frequency at every corner, and the worst S11 of
the 16 states:

.. image:: phase_error.png
   :width: 480

.. image:: input_match.png
   :width: 480

The noise figure of each state. The axis states are the best, because the
bled quad of the idle VGA adds little noise, and the states with a code of 3
or 6 are the worst:

.. image:: noise.png
   :width: 480

Model
-----

``model/rubiqa.va`` is a Verilog-A model of the whole phase shifter for
OpenVAF, with the ports of ``rubiqa`` in the same order. It holds the input
impedance and noise, a tanh input compression, the quadrature split with its
amplitude and phase imbalance, a delay and a pole in each path, each path's
gain as tanh of the predistorted control of its code magnitude, and the
output source. The ``model`` testbench fits it at each corner from the
transistors (extracted core) and compares the two. At typical the 16 state
phases agree within 0.40° rms at 60 GHz, 0.96° at 57 GHz and 0.97° at 64 GHz
(limit 3° at 60 GHz), and the model's own rms phase error is 3.72° against the
transistors' 3.72° at 60 GHz (model testbench, same sign-off run). The model
has no temperature law, so a card describes the corner that it was fitted at.

.. image:: constellation.png
   :width: 320

Code table
----------

The nominal codes are not the best that the 256 codes allow. ``make table``
characterises the typical model card over all 256 pin settings at 60 GHz and
picks the 16 codes with the least rms phase error among the tables whose rms
gain error is at most 1.0 dB. From the card of the sign-off run it gives
0.76° and 0.97 dB, against 3.72° and 0.27 dB for the nominal codes (model):

.. list-table:: Code table, 60 GHz, typical (model)
   :header-rows: 1

   * - State
     - I
     - Q
     - State
     - I
     - Q
   * - 0
     - 5
     - 0
     - 8
     - −5
     - 0
   * - 1
     - 6
     - 2
     - 9
     - −6
     - −2
   * - 2
     - 4
     - 4
     - 10
     - −4
     - −4
   * - 3
     - 2
     - 5
     - 11
     - −2
     - −5
   * - 4
     - 0
     - 5
     - 12
     - 0
     - −5
   * - 5
     - −2
     - 5
     - 13
     - 2
     - −5
   * - 6
     - −5
     - 5
     - 14
     - 5
     - −5
   * - 7
     - −5
     - 2
     - 15
     - 5
     - −2

The map below was made with the table and cards of the design before the
bleed, and ``make table-map`` was not rerun with the bleed.
``make table-map`` fits the model at −20 and 85 °C as well (typical process
and supply, ``signoff sim signoff/rubiqa.toml model --corner typical --at
temp=-20,85``) and evaluates that one table from 57 to 64 GHz at the three
temperatures (model). Its rms phase error stays between 0.67° (60 GHz,
−20 °C) and 1.25° (64 GHz, 85 °C), against 2.82° to 3.70° for the nominal
codes. Its rms gain error, chosen at 0.99 dB, moves from 0.96 dB at −20 °C to
1.02 dB at 85 °C, so at the hot end the table is 0.02 dB over the gain window
that it was chosen within. Because the table sits on the edge of that window,
a table chosen with some margin under 1.0 dB would hold it over temperature;
this was not run.

.. image:: table_map.png
   :width: 640

Area
----

The drawn interpolator core is 285.2 µm by 206.8 µm, 58 957 µm²
(``interpolator.area_um2`` of ``signoff run signoff/interpolator.toml``).
The other blocks are not drawn, and ``make area`` estimates them from their
netlists. Each inductor is taken as a one-turn octagon of 5 µm metal whose
inductance the modified Wheeler expression gives (Mohan et al., "Simple
accurate expressions for planar spiral inductances", IEEE Journal of
Solid-State Circuits, 1999, section II), with 15 µm of clearance all round.
Each MIM capacitor and resistor is its plate or body with a 2 µm margin, each
HBT unit takes the core's own area per unit (which holds its emitter resistor
and wiring), and each MOS transistor four times its gate area. The front end
is raised by 20 % for its wiring.

.. list-table::
   :header-rows: 1

   * - Part
     - Area
     - Basis
   * - Interpolator core
     - 58 957 µm²
     - drawn
   * - Balun and hybrid
     - 114 704 µm²
     - estimate, most of it the 14 inductors
   * - Predistortion cells, DACs, bias and bleed arrays
     - 42 239 µm²
     - estimate
   * - Whole IP
     - about 0.22 mm²
     - estimate

.. image:: layout.png
   :width: 600

Files for system design
-----------------------

``make touchstone`` writes one Touchstone 2.0 file a nominal state
(``build/touchstone/rubiqa_stateKK.s2p``) from the typical ``sparam`` run,
with the 50 Ω input and the 100 Ω differential output as the two ports'
reference impedances. The output is not matched to 100 Ω (S22 about −2 dB),
since the load is the next stage's input. ``make model`` compiles the model,
and the card of each corner is written into the ``model`` testbench's run
folder (``rubiqa_card.spice``, with the parameters and their units in
``rubiqa_card.json``).
