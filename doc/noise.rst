Noise figure
============

Each VGA's quad carries a code-following bleed (``doc/bleed.rst``), so the
quad of a VGA at code 0 runs on about a fifth of the input transistor's
current, and its partition and base-resistance noise, which reached the load
with no signal, falls with it. The axis states (0°, 90°, 180°, 270°), which
were the worst before the bleed, are now the best. The worst states hold a
code of 3 or 6 on either path (states 1, 3, 7, 9, 11 and 15), where both quads
carry signal and the code-3 quad runs on about half its current. The locked
row ``noise_figure`` (at most 16 dB at every corner) is met at typical, at
the fast corners and at slow_cold, and still missed at slow_hot, so it stays
open in ``signoff/pending``. The sign-off run (``signoff run
signoff/rubiqa.toml``, interpolator extracted) gives the worst state at
14.47 dB at typical, 15.03 dB at slow_cold, 17.81 dB at slow_hot, 11.83 dB at
fast_cold and 14.61 dB at fast_hot, against 15.75, 16.29, 19.09, 12.80 and
15.55 dB before the bleed.

Contributions
-------------

``make noise_contrib CORNER=NAME`` runs the 0° state (I code 7, Q code 0) at
60 GHz at one corner, lists every noise generator with ngspice, and prints the
share of each group of devices and the noise figure that would remain without
it. It runs the chain with the interpolator as a schematic
(``benches/schematic_core.toml``), because the groups are read from the
schematic's instance names, and carries the core's extracted wiring as its
estimated wire load. The bleed group holds the bleed arrays, their gate
driver's reference and the isolating resistors in the core. The figures below
are from that run on the final design.

.. list-table::
   :header-rows: 1

   * - Group
     - Share, typical
     - NF without it, typical
     - Share, slow_hot
     - NF without it, slow_hot
   * - Idle quad (Q, code 0, bled)
     - 16.2 %
     - 11.36 dB
     - 25.9 %
     - 14.24 dB
   * - Active quad (I, code 7)
     - 30.2 %
     - 10.62 dB
     - 35.8 %
     - 13.64 dB
   * - Input pairs
     - 21.6 %
     - 11.09 dB
     - 17.4 %
     - 14.70 dB
   * - Loads
     - 7.8 %
     - 11.74 dB
     - 7.0 %
     - 15.20 dB
   * - Balun and hybrid
     - 22.7 %
     - 11.03 dB
     - 12.6 %
     - 14.94 dB
   * - Bleed
     - 1.5 %
     - 12.01 dB
     - 1.2 %
     - 15.45 dB
   * - Noise figure of the state
     - 12.07 dB
     -
     - 15.50 dB
     -

The bleed's own noise is about 1 % of the added noise, because a balanced
quad turns it into common mode and the array's drain capacitance shunts it.
In state 0 the quads still give 46 % (typical) and 62 % (slow_hot) of the
added noise, mostly collector shot noise and the intrinsic base resistance of
the active quad, whose 60 GHz noise reaches the output through the capacitance
of its common-emitter node. That capacitance is mostly the drawn core's
emitter routing, which the schematic chain above carries only as an estimate:
the extracted chain reads about 1.3 dB more at slow_hot.

Attempts with the code-following bleed
--------------------------------------

The bleed is a change of the architecture, so its attempts are counted afresh.
Each row was run on the chain with the extracted core (``signoff sim
signoff/rubiqa.toml noise sparam --corner CORNER``; the third with its bleed
netlist swapped in). The noise figure of every state is given, states 0 to
15, and the worst is in bold.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Attempt
     - Noise figure of states 0 to 15 (dB), typical over slow_hot
     - Mean gain, typical / slow_hot
   * - 1. k = 0.78 at code 0 (bit weights 7, 14 and 28 units of 50 µA), full
       scale 7/8, 150 Ω isolating resistor, legs 711 Ω, vbp from a diode
     - 13.79 **14.54** 14.26 14.48 13.24 13.71 13.62 14.29 13.77 14.52 14.24
       14.46 13.22 13.70 13.62 14.30 / 17.11 **17.84** 17.55 17.75 16.36
       16.72 16.68 17.46 17.10 17.82 17.53 17.72 16.34 16.71 16.68 17.47
     - −6.22 / −10.16 dB. Missed the mean gain at slow_hot and the phase
       error with mismatch (7.13° at typical, 7.42° at slow_hot).
   * - 2. The final design: bit weights 7, 17 and 25 (k = 0.785 at typical),
       full scale 28/29 (fixed DAC units of 12.5 µA), 150 Ω, legs 527 Ω, the
       hybrid's isolated-port loads at 24 Ω and series match at 145 and
       146 pH, vbp from a driver loop, tails with base followers
     - 13.09 14.14 13.66 14.07 12.60 13.90 13.72 14.46 13.08 14.12 13.64
       14.05 12.60 13.89 13.72 **14.47** / 16.67 **17.81** 17.24 17.69 16.24
       17.29 16.96 17.75 16.66 17.78 17.22 17.67 16.23 17.28 16.96 17.76
     - −5.64 / −9.39 dB. Every other locked row met at every corner; the
       slow_cold noise figure is met (15.03 dB).
   * - 3. As 2 with k raised to 0.88 (bit weights 8, 19 and 28)
     - 12.77 13.94 13.56 14.00 12.30 13.70 13.62 **14.38** 12.76 13.92 13.54
       13.98 12.29 13.69 13.62 14.39 / 16.37 17.60 17.12 17.59 15.97 17.10
       16.84 17.65 16.35 17.58 17.09 17.57 15.96 17.10 16.84 **17.66**
     - −5.62 / −9.35 dB, phase error 4.30° at typical, 0.08 and
       0.15 dB less noise than 2.

The bleed took the worst state at slow_hot from 19.09 dB to 17.81 dB and at
typical from 15.75 dB to 14.47 dB. The states with a code of 3 or 6 stay
within about 0.6 dB of each other, and more bleed in them moves them together:
a larger bleed at code 3 lowers states 1 and 3, a larger one at code 5 lowers
state 2, and each costs law straightness at slow_cold, which the gain law's
tuning traded against (``cells/bleed.sch``). Closing 16 dB at slow_hot needs
the common-emitter node's capacitance to fall, which is the redraw of the core
around its RF path.

The k of the third attempt leaves only about 10 % between the bleed and the
input transistor's current at fast_cold, where k is highest, and its 12 %
more current adds about 40 mV across each isolating resistor at code 0
(estimated, not run), against the array's 91 mV of saturation margin at
slow_hot. It was not adopted.

Attempts before the bleed
-------------------------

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
worst state at slow_hot from 19.1 dB to 19.09 dB with the extracted core,
before the bleed.
