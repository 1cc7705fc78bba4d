Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it by hand. The table keeps every finding with the fix that the design
took and the testbench or run that covers it. Figures are from the schematic at
the typical corner unless a corner is named, and come from the runs named in the
last column (``signoff sim signoff/rubiqa.toml BENCH --corner CORNER`` for a
testbench). A later review of the plan added case 14, and two later sections
keep the reviews of the two bleeds.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - 1
     - The RF signal splits by the quad's incremental conductance, not by the
       DC ratio, so the kit's ohmic emitter resistance bends the gain law and
       the nominal table's gain error and mean gain fail.
     - high
     - A leg in series with every predistortion diode unit, swept for the
       straightest 60 GHz gain against code, and small quad emitter
       resistors (12.5 Ω a unit). The leg is rsil in series with rhigh
       (711 Ω at 25 °C), so that it tracks the quad over temperature
       (``doc/failures.rst``).
     - ``vga_law`` testbench, project row ``vga_law_error`` (at most
       0.25 LSB), extracted core: 0.15 LSB at typical and 0.24 LSB at worst
       (slow_cold) in the sign-off run. Locked rows ``gain_error`` (0.42 dB
       typical, 0.57 dB worst) and ``gain_mean`` (−6.01 dB typical,
       −9.94 dB worst) are met.
   * - 2
     - The hybrid's outputs see the transistor VGA input, not 100 Ω, and the
       quadrature moves to 95 to 98°.
     - high
     - The hybrid is sized on the simulated VGA input (11.8 − j90 Ω per side
       at 60 GHz, not the plan's estimate) with Zh = 19.5 Ω and a series
       match inductor at each output. No shunt resistor terminates the
       inputs. The arms send about 1 dB more to the Q ports, which balances
       I and Q into the real inputs.
     - ``quadrature`` testbench (state 4 against state 0 at the output), which
       replaced the ``hybrid`` testbench that measured the same, with project
       rows ``quadrature_error`` and ``quadrature_amplitude``, open (see case
       C1). Locked row ``phase_error``: 3.76° at typical, 4.66° worst, met,
       with the extracted core.
   * - 3
     - In an axis state the idle VGA's balanced quad adds partition and
       base-resistance noise with no signal, and the noise figure fails.
     - high
     - Quad emitter resistance and I0 chosen from an early ``.noise`` run of
       the interpolator in the 0° state at slow_hot. Larger quad emitter
       resistors were tried on the whole chain and did not help, because the
       gain falls with the noise (see below).
     - Early run recorded below, and ``make noise_contrib`` on the final
       design (``doc/noise.rst``). Locked rows ``noise_figure`` and
       ``noise_figure_stretch``: 15.62 dB at typical, 18.77 dB at slow_hot,
       open.
   * - 4
     - The gain budget left out the ohmic emitter resistance, the law's bend
       and the roll-off at slow_hot, so the worst mean gain fails.
     - high
     - Input devices of Nx = 8, the diode-leg correction, a narrow load.
     - Early AC run recorded below. Locked row ``gain_mean`` at every corner,
       extracted core: −5.83 dB at typical, −9.41 dB at slow_hot, met. The
       crossing of slow devices with fast passives misses it
       (``doc/crossings.rst``).
   * - 5
     - Extraction pools a quad transistor's units into one device when the
       cell uses an Nx that divides their count, leaving one mismatch draw.
     - high
     - Quad units are Nx = 1 and no Nx of 2 or 4 is used in the interpolator
       (it uses 1, 8 and 10), so four units stay four devices.
     - Read once in the extracted netlist (``signoff extract
       signoff/interpolator.toml interpolator``): each quad transistor is four
       separate nx = 1 devices, each emitter on its own net through its own
       rsil (``doc/layout.rst``). Locked row ``phase_error_mismatch`` runs on
       the extracted core.
   * - 6
     - The mismatch budget used 1σ where the row needs every one of 20
       samples.
     - medium
     - Eight diode units a bank and four quad units a transistor, each a
       separate instance with its own resistor.
     - Project row ``vga_zero_mismatch`` (20 samples of ``vga_law`` at
       typical). Locked row ``phase_error_mismatch`` (20 samples at every
       corner, extracted core): 5.74° worst at typical, 6.43° at slow_cold,
       the worst run.
   * - 7
     - The noise testbench counted the bench load's own noise.
     - medium
     - The bench load and the source resistor are noiseless, and the
       source's 290 K noise is added in the figure.
     - ``noise_known`` testbench: a matched 7.66 dB pad at 290 K reads its own
       loss within 1e-6 dB (project row, at most 0.1 dB), and a unit test
       shows that twice the noise power reads 1.76 dB high.
   * - 8
     - With a fixed input-pair base, the input-pair VCE rose to 1.5 V at
       fast_hot.
     - medium
     - The base voltage comes from a replica stack hung from vcc (diode unit,
       leg, quad resistor drop and a follower).
     - Locked row ``hbt_vce``: 1.23 V at worst (fast_cold) in the sign-off
       run, and 1.14 V at worst at the crossings (``doc/crossings.rst``).
   * - 9
     - A compression sweep up to 0 dBm cuts the input transistor off and
       stalls the self-heating model.
     - medium
     - The sweep never goes above −5 dBm, and an uncompressed result is
       printed as a lower bound. It now steps from the −30 dBm reference to
       −10 and −5 dBm and then halves the bracket to 0.5 dB.
     - ``p1db`` testbench, locked row ``input_p1db``: −5.38 dBm at typical in
       the sign-off run, met.
   * - 10
     - A DAC bit with the wrong weight fails ``phase_error`` instead of the
       row that its fault names.
     - medium
     - The fault is a bit that always splits equally: the I DAC's mag1 input
       wired to gnd (``tests/faults/i_dac_bit.patch``).
     - ``[[fault]]`` ``i_dac_bit`` in ``signoff/rubiqa.toml``, which must fail
       ``gain_error``. On the patched copy the rms gain error is 1.45 to
       1.65 dB at the five corners against 0.35 to 0.57 dB without it
       (``signoff sim signoff/rubiqa.toml sparam``). The mag2 bit was tried
       first and gave 2.9 dB at typical, but its operating point failed at
       fast_cold, and a crash is no catch. The second circuit fault, four of
       the eight diode units in one bank of the Q predistortion cell, must
       fail ``phase_error`` (``q_diode_bank``) and the model's own phase
       error (``q_diode_bank_model``), since the model fitted to the faulty
       blocks carries the Q offset. Both are caught in the sign-off run:
       16.0 to 16.9° of phase error at the five corners against 3.6 to 4.2°,
       and 13.0 to 15.7° of the model's own phase error against 3.2 to 3.9°.
   * - 11
     - The HBTs' 5 ns thermal time constant leaves 1 ns states unsettled.
     - low
     - ``function`` settles 10 ns from power-on and takes each 0.75 ns state
       as a snapshot over its last 0.2 ns; settled states are judged by
       ``sparam``.
     - Locked rows ``function_typical`` and ``function``: 16 states at every
       corner in the sign-off run. The three failing states at fast_cold of
       the first cut were the quadrature error of case C1.
   * - 12
     - A model with constant quadrature misses the hybrid's drift over the
       band.
     - low
     - The model's I and Q paths get their own pole or delay.
     - ``model`` testbench: each path's delay and pole are fitted at 57, 60
       and 64 GHz. The 16 state phases agree within 0.26° rms at 60 GHz and
       1.06° and 0.92° at 57 and 64 GHz at typical; at the slow corners the
       band edges agree within 1.50° (``README.md``, model section).
   * - 13
     - The tail VCE was one figure for every corner.
     - low
     - The ``function`` testbench prints the lowest VCE of any HBT.
     - Figure ``vce_min_v``: 0.36 V at slow_cold, where the lowest is the
       tail, with 0.52 V forward on its base-collector junction. Analysed
       under case C3.
   * - 14
     - The model is characterised and compared on the schematic interpolator,
       so a code-dependent phase that the layout adds goes unseen, and
       ``power`` is also specified on the extracted core.
     - high
     - ``model`` (characterisation and comparison) and ``power`` take the
       extracted interpolator, as ``sparam``, ``noise``, ``function`` and
       ``stability`` do.
     - ``sparam``, ``noise``, ``function``, ``stability``, ``power``,
       ``drift``, ``quadrature``, ``vga_law`` and ``model`` simulate the
       extracted core (``signoff/rubiqa.toml``). Locked row
       ``model_agreement``: 0.26° at typical, met.

Review of the first cut
-----------------------

The first cut was read as netlists and rerun outside CI: a clean clone's CI
run, the ``sparam`` mismatch samples state by state, the ``function`` waveform
at fast_cold and a ``.noise`` run at slow_hot with every device's contribution
listed. Its findings and their status:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - C1
     - The I/Q quadrature moves with mismatch and with the corner (−1.8° at
       typical, −10.7° at fast_cold, −22° in one fast_cold sample, 60 GHz),
       and it is the error of every failing mismatch sample and of the three
       failing ``function`` states at fast_cold.
     - high
     - Input pairs and tails built from Nx = 1 units, each with its own
       emitter resistor. The corner term was the hybrid's rsil isolated-port
       loads, now rppd, and the hybrid was re-centred. The series match was
       retuned to the extracted core.
     - ``quadrature`` testbench (state 4 against state 0 at the output) with
       project rows ``quadrature_error`` (at most 3°, every corner),
       ``quadrature_amplitude`` (at most 0.5 dB) and ``quadrature_mismatch``
       (at most 9°, 20 samples at typical). Locked rows
       ``phase_error_mismatch`` and ``function``. Figures in the README's
       results table.
   * - C2
     - The front end costs about 3 dB of noise figure, and even lossless
       passives leave 16.4 dB at slow_hot, because the idle quad gives over
       half of the added noise.
     - high
     - Budgeted contribution by contribution (``make noise_contrib``). Three
       attempts on the quads (a bleed around them, the bleed with two units a
       transistor, doubled emitter resistors) and the retuned match were run.
       None closes 16 dB at slow_hot, see ``doc/noise.rst``.
     - Locked row ``noise_figure``, open at the slow corners with its best
       figure in ``signoff/pending``.
   * - C3
     - The VGA tail's VCE falls to 0.36 V at slow_cold.
     - medium
     - Shown to hold: 0.52 V forward on the base-collector junction, inside
       the 0.55 V margin, and a tail deck at slow_cold gives 5.885 mA at
       0.36 V against 5.941 mA at 0.86 V with the same output conductance down
       to 0.2 V. No circuit change.
     - ``function`` figure ``vce_min_v``; the crossing runs (``doc/crossings.rst``).
   * - C4
     - ``p1db`` took about 20 of CI's minutes.
     - low
     - Levels of 0.5 ns measured from 0.2 ns, the −30 dBm reference, then
       −10 and −5 dBm, then a halved bracket down to 0.5 dB (seven levels,
       2.8 minutes at typical).
     - Locked row ``input_p1db``; the CI time in the README.
   * - C5
     - A free transient step ran the −30 dBm reference on longer steps, which
       Gear damps more at 60 GHz, so compression read low.
     - low
     - ``p1db`` and ``model`` hold the step at 0.25 ps.
     - ``p1db`` at typical: −7.53 dBm, met.

Review of the new direction
---------------------------

One reviewer worked cases through the plan of this work by hand before it was
built. Its findings changed the work as follows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - D1
     - Lowering the loaded Q at the VGA inputs costs gain or phase, and a
       larger input device costs 3.4 dB of gain.
     - high
     - Mismatch taken from the unit count at today's current density (fT of
       a unit at 375 µA is 275 GHz against 278 GHz for the Nx = 8 device).
     - Locked row ``phase_error_mismatch``. Note that the retuned match of the
       extracted core did raise the loaded Q, and the quadrature now moves
       about 6° per 10 pH of difference between the I and Q match.
   * - D2
     - The named noise levers do not close 16 dB at slow_hot, and two break
       the mean gain.
     - high
     - Budgeted first; three attempts recorded; the best figure and the
       analysis are in ``doc/noise.rst`` and ``signoff/pending``.
     - Locked row ``noise_figure``, open.
   * - D3
     - Magic extracts no inductance, and the emitter routes of a unit-built
       input pair are the largest layout parasitic.
     - high
     - The layout script prints every route length, and ``make
       route_inductance`` runs the schematic chain with 1 pH/µm in series.
     - ``doc/layout.rst``: the emitter routes cost +0.10 dB and −0.6°, within
       0.5 dB and 1°. The input-pair base trunks cost 0.9 dB and 1.8° and are
       open (``base_route_inductance`` in ``signoff/pending``).
   * - D4
     - The least-rms table on an ideal constellation is not the nominal one.
     - medium
     - The code-table generator minimises the rms phase error among tables
       whose rms gain error is at most 1.0 dB.
     - The table tests in ``tests/``: on the ideal linear constellation the
       search must return the hand-computed table of 0.462° and 0.923 dB
       (against 2.874° and 0.209 dB for the nominal codes), which a separate
       enumeration in the test also finds; with the Q axis turned by 10° it
       must return 0.847° against 4.270°. Both pass in CI. The table from the
       model's own constellation is listed in ``signoff/pending``.
   * - D5
     - The rule on Nx forbids Nx = 1 units.
     - low
     - Restated: no two units share all three nets, and the unit count of
       each quad transistor is read in the extracted netlist.
     - Read once: each quad transistor is four separate nx = 1 devices
       (``doc/layout.rst``).

Review of the quad-current bleed
--------------------------------

A bleed from vcc into each quad's common-emitter node, taking a fraction of
the input pair's current around the quad, was proposed as a noise lever and
reviewed by hand before it was built, from the specification, the
architecture and the change alone. It was then tried on the schematic as an
attempt (``doc/noise.rst``) and not adopted, because it lost the mean gain at
slow_hot and gave back 0.15 dB of noise figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - B1
     - The bleed current bypasses the load, so the quad collectors rise by
       2·b·I0·R_L, and the quad VCE reaches 1.50 to 1.56 V at fast_cold for
       b = 0.4.
     - high
     - Raise the load to 100/(1 − b) Ω, or keep b ≤ 0.27.
     - Not adopted. The attempt's operating point gave about 1.40 V (37 %
       bleed) and 1.51 V (53 %) at fast_cold.
   * - B2
     - Even with the idle quad removed the floor is 15.6 dB at slow_hot, and
       the bleed alone reaches only 17.4 to 18.0 dB.
     - high
     - Not the bleed alone: the idle quad's current would have to fall to a
       few per cent at code 0.
     - Confirmed by the attempt: 18.95 dB at slow_hot (``doc/noise.rst``).
   * - B3
     - An rsil bleed from vcc drifts the quad current with the corner and
       breaks the gain law (4.3° rms at fast_cold).
     - high
     - A PMOS mirrored from the reference, or rppd.
     - The attempt used rppd. Not adopted.
   * - B4
     - The bleed's impedance at the input-pair collector and the lower quad
       current cost 0.5 to 0.9 dB at slow_hot.
     - medium
     - Budget the collector node from the extraction.
     - Confirmed by the attempt: mean gain −10.06 dB at slow_hot.
   * - B5
     - A narrow rppd bleed heats itself by about 80 K, which the benches do
       not show.
     - low
     - At least 2 µm wide.
     - Not adopted.


Review of the code-following bleed
----------------------------------

Before it was built, the code-following bleed was reviewed by one reviewer who
had only the specification, the architecture and a sketch of the change:
binary-weighted sg13_hv PMOS units on one gate bias, each in series with a
PMOS switch on its magnitude pin, a 200 Ω isolating resistor into each
common-emitter node, k = 0.8 and full scale 7/8. The reviewer ran small decks
of kit devices (the bleed array, and a half-cell of one quad pair with its
diode banks and input transistor) at the five corners and stopped at five
findings, F1 to F5. The findings E1 to E4 and E7 come from the review of the
drawn design. The runs named in the last column are ``signoff sim
signoff/rubiqa.toml BENCH --corner CORNER`` on the extracted core unless
stated; ``make bleed CORNER=NAME`` and ``make bias`` are the recorded checks of
``doc/bleed.rst`` and ``doc/bias.rst``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Coverage and status
   * - F1
     - With L = 1 µm units the bleed gate carries about 13 pF, and a 0.1 mA
       diode slews it so slowly that the bleed is 2 µA of 2.4 mA at 10 ns
       and settles after 170 ns. Code steps kick the gate by up to 21 mV.
     - high
     - Units of 1.5 µm by 0.5 µm at 50 µA (0.67 pF on the gate), and the gate
       driven by a follower pair in a loop with 60 µA standing, its reference
       delayed by 0.8 ns so that the bleed comes up after the tails.
     - ``make bleed``: the bleed is within 1 % at 8.9 ns at typical and a
       kick recovers in a few hundred picoseconds. At slow_cold the bleed
       passed the input transistor's current between about 6 and 7.5 ns,
       while the tails stalled during their warm-up; the tail followers of
       ``doc/bias.rst`` were merged after that run, and ``function`` at every
       corner judges the states. With the followers, ``make bleed
       CORNER=slow_cold`` shows the bleed at most 0.76 of the input
       transistor's current on the way up and within 1 % at 10.4 ns;
       ``function`` counts 16 states at every corner (sign-off run).
   * - F2
     - The isolating resistor is a shunt from the common-emitter node to the
       array's capacitance, which costs 0.6 to 0.8 dB of gain in the
       half-cell, and a larger resistor is bounded by headroom.
     - medium
     - 150 Ω, with the gain taken back by the full scale (fixed DAC units of
       12.5 µA, 28/29) and a shorter series match (145 and 146 pH).
     - ``sparam`` gain_mean at slow_hot: −10.16 dB with the first cut,
       −9.39 dB with the retune (sign-off run).
   * - F3
     - At code 0 the bled quad loses most of its degeneration, so the zero
       error from area mismatch grows by 1.3 to 1.4 times.
     - medium
     - Checked by the mismatch rows before more diode units were added.
     - ``vga_zero_mismatch`` (20 samples at typical): 0.30 LSB, met, so
       the banks stay at 8 units. ``phase_error_mismatch`` (20 samples at
       every corner): 5.93° at worst (slow_cold), against 6.51° before the
       bleed.
   * - F4
     - Each magnitude pin drives the bleed switches besides the DAC
       switches, and the pin edge through the bench's 1 kΩ is slow.
     - low
     - Switches sized for 90 mV of source headroom at slow_hot, which makes
       the mag2 edge 0.34 ns (10 to 90 %).
     - ``make bleed`` (bleed_steps) and ``function`` at every corner.
   * - F5
     - The sketch gave the DAC currents as 50 + 100m µA, not 400 ± 50m µA.
     - low
     - The sketch was wrong, not the DAC. The legs were swept in the chain
       with the DAC cell itself.
     - ``vga_law`` at every corner.
   * - E1
     - The DAC's off units are not spare current.
     - high
     - The bleed is its own array, biased from vbn through its own
       reference (150 µA, 0.5 mW).
     - ``power``: 54.51 mW at typical (55 mW limit); ``vga_law`` at most
       0.23 LSB (slow_cold); ``function`` 16 states at every corner.
   * - E2
     - The bled quad's zero error grows.
     - high
     - As F3.
     - As F3.
   * - E3
     - The VGA input impedance moves with the quad's current.
     - high
     - Measured, then the law, the hybrid's isolated-port loads (24 Ω) and
       its series match were retuned in the chain.
     - Differential input impedance of the I VGA at 60 GHz, block with the
       extracted core (``make bleed CORNER=NAME``, ``input_impedance``),
       final design: 27.6 − j99.8 Ω at code 0, 19.9 − j100.2 at code 3,
       19.7 − j100.2 at code 5, 19.2 − j100.5 at code 6 and 19.3 − j100.6 at
       code 7 at typical; 27.0 − j99.0, 22.7 − j98.2, 22.7 − j98.2,
       22.2 − j98.2 and 22.3 − j98.3 Ω at slow_hot. Only code 0 moves by
       more than 1 Ω, and it carries no signal. ``sparam`` judges the
       phase.
   * - E4
     - The bleed alone does not close the noise budget.
     - high
     - Three attempts recorded in ``doc/noise.rst``.
     - ``noise`` at every corner: 17.81 dB at slow_hot (19.09 before),
       15.03 dB at slow_cold, now met; ``noise_figure`` stays open.
   * - E7
     - The output common mode moves with the state.
     - medium
     - Bounded by the project row ``output_common_mode_range`` (at most
       0.15 V over the 16 states, every corner).
     - ``common_mode`` at every corner: 0.066 to 0.093 V (slow_hot);
       ``hbt_vce`` 1.38 V at fast_cold, met.


Early interpolator runs
-----------------------

These runs were made on the interpolator and predistortion cells alone, with
ideal bench sinks for the DAC currents, before the chain was assembled. The
deck drives the input pair from 50 Ω a side through 10 pF and loads the output
with a noiseless 100 Ω. The command was ``ngspice -b early_slow_hot.sp`` at the
slow_hot corner, in the 0° state (I code +7, Q code 0). The last column is the
same deck with the quad resistors and legs changed. That deck was a scratch
file of the first cut and was not kept, so these figures cannot be rerun as
they stand; ``make noise_contrib CORNER=slow_hot`` gives the same breakdown on
the whole chain.

.. list-table::
   :header-rows: 1

   * - Figure at 60 GHz
     - 80 Ω quad units, 361 Ω legs
     - 80 Ω quad units, 1.94 kΩ legs
     - 12.5 Ω quad units, 720 Ω legs
   * - Gain, output over base voltage
     - 0.221
     - 0.478
     - 0.553
   * - Output noise (nV/√Hz)
     - 1.62
     - 1.57
     - 1.63
   * - Input-referred noise (nV/√Hz)
     - not recorded
     - 5.10
     - 4.33

The idle Q quad gave 52 to 58 % of the output noise in the first two columns.
I0 stayed at 3 mA a side. The 12.5 Ω quad units were chosen because their
larger full-scale gain more than pays for their idle-quad noise, and because
the 80 Ω units moved the insertion phase by 11° over the nominal magnitudes.

Quad emitter resistance on the whole chain
------------------------------------------

The same comparison on the assembled chain at typical, with the leg swept for
each resistor with ``vga_law``, gave the table below. These runs used the first
bias cell and the first hybrid, before the hybrid's arms were rebalanced.

.. list-table::
   :header-rows: 1

   * - Quad unit resistor, leg
     - Law error (LSB)
     - Phase error (deg)
     - Mean gain (dB)
     - Worst noise figure (dB)
   * - 12.5 Ω, 790 Ω
     - 0.21
     - 4.6
     - −5.3
     - 16.05
   * - 25 Ω, 1.0 kΩ
     - 0.26
     - 4.4
     - −5.7
     - 16.06
   * - 40 Ω, 1.14 kΩ
     - 0.37
     - 3.9
     - −6.6
     - 16.24
