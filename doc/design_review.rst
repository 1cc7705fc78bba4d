Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases
through it by hand. The table keeps every finding with the fix that the design
took and the testbench or run that covers it. Figures are from the schematic at
the typical corner unless a corner is named, and come from the runs named in the
last column (``signoff sim signoff/rubiqa.toml BENCH --corner CORNER`` for a
testbench). A later review of the plan added case 14.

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
     - A rsil leg in series with every predistortion diode unit (790 Ω),
       swept for the straightest 60 GHz gain against code, and small quad
       emitter resistors (12.5 Ω a unit).
     - ``vga_law`` testbench, project row ``vga_law_error`` (at most
       0.25 LSB): 0.17 LSB at typical, 0.46 and 0.35 LSB at slow_cold and
       slow_hot, open. Locked rows ``gain_error`` (0.30 dB typical, 0.66 dB
       worst) and ``gain_mean`` (−5.1 dB typical, −8.7 dB worst) are met.
   * - 2
     - The hybrid's outputs see the transistor VGA input, not 100 Ω, and the
       quadrature moves to 95 to 98°.
     - high
     - The hybrid is sized on the simulated VGA input (11.8 − j90 Ω per side
       at 60 GHz, not the plan's estimate) with Zh = 19.5 Ω and a series
       match inductor at each output. No shunt resistor terminates the
       inputs. The arms send about 1 dB more to the Q ports, which balances
       I and Q into the real inputs.
     - ``hybrid`` testbench (balun, hybrid and the real interpolator), project
       rows ``hybrid_quadrature`` (at most 3°) and ``hybrid_amplitude`` (at
       most 0.5 dB): 3.4° and 0.33 dB at typical, up to 14.4° and 1.18 dB
       over the corners, open. Locked row ``phase_error``: 2.8° at typical,
       5.4° worst, met.
   * - 3
     - In an axis state the idle VGA's balanced quad adds partition and
       base-resistance noise with no signal, and the noise figure fails.
     - high
     - Quad emitter resistance and I0 chosen from an early ``.noise`` run of
       the interpolator in the 0° state at slow_hot. Larger quad emitter
       resistors were tried on the whole chain and did not help, because the
       gain falls with the noise (see below).
     - Early run recorded below. Locked rows ``noise_figure`` and
       ``noise_figure_stretch``: 15.7 dB at typical, 19.1 dB at slow_hot,
       open.
   * - 4
     - The gain budget left out the ohmic emitter resistance, the law's bend
       and the roll-off at slow_hot, so the worst mean gain fails.
     - high
     - Input devices of Nx = 8, the diode-leg correction, a narrow load.
     - Early AC run recorded below. Locked row ``gain_mean`` at every corner:
       −5.1 dB at typical, −8.7 dB at slow_hot, met.
   * - 5
     - Extraction pools a quad transistor's units into one device when the
       cell uses an Nx that divides their count, leaving one mismatch draw.
     - high
     - Quad units are Nx = 1 and no Nx of 2 or 4 is used in the interpolator
       (it uses 1, 8 and 10), so four units stay four devices.
     - Holds in the schematic. The unit count in the extracted netlist is read
       once the layout exists; the layout is not built yet and is listed in
       ``signoff/pending``.
   * - 6
     - The mismatch budget used 1σ where the row needs every one of 20
       samples.
     - medium
     - Eight diode units a bank and four quad units a transistor, each a
       separate instance with its own resistor.
     - Project row ``vga_zero_mismatch`` (20 samples of ``vga_law`` at
       typical): 0.32 LSB worst, met. Locked row ``phase_error_mismatch``
       (20 samples at every corner): 6.2° worst at typical, 9.9° at
       fast_cold, open.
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
     - Locked row ``hbt_vce``: 1.03 V at typical, 1.23 V worst, met. The
       crossing runs are not run yet.
   * - 9
     - A compression sweep up to 0 dBm cuts the input transistor off and
       stalls the self-heating model.
     - medium
     - 1 dB steps from −30 dBm, stopping at the first level past 1 dB
       compression and never above −5 dBm. An uncompressed result is printed
       as a lower bound.
     - ``p1db`` testbench, locked row ``input_p1db``: no compression up to
       −5 dBm, printed as a lower bound of −5 dBm, met.
   * - 10
     - A DAC bit with the wrong weight fails ``phase_error`` instead of the
       row that its fault names.
     - medium
     - The fault is a bit that always splits equally.
     - Not built yet. The planted faults are listed in ``signoff/pending``.
   * - 11
     - The HBTs' 5 ns thermal time constant leaves 1 ns states unsettled.
     - low
     - ``function`` settles 10 ns from power-on and takes each 1 ns state as a
       snapshot from 0.5 ns to 1 ns; settled states are judged by ``sparam``.
     - Locked rows ``function_typical`` (16 states at typical, met) and
       ``function`` (13 at fast_cold, open).
   * - 12
     - A model with constant quadrature misses the hybrid's drift over the
       band.
     - low
     - The model's I and Q paths get their own pole or delay.
     - Not built yet. The model is listed in ``signoff/pending``.
   * - 13
     - The tail VCE was one figure for every corner.
     - low
     - The ``function`` testbench prints the lowest VCE of any HBT.
     - Figure ``vce_min_v``: 0.67 V at typical, 0.36 V at slow_cold, where
       the lowest is the Q tail. Its margin to quasi-saturation at slow_cold
       is not analysed yet and is listed in ``signoff/pending``.
   * - 14
     - The model is characterised and compared on the schematic interpolator,
       so a code-dependent phase that the layout adds goes unseen, and
       ``power`` is also specified on the extracted core.
     - high
     - ``model`` (characterisation and comparison) and ``power`` take the
       extracted interpolator, as ``sparam``, ``noise``, ``function`` and
       ``stability`` do.
     - Not built yet. The rule stands in the layout and model entries of
       ``signoff/pending``.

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
