Crossing corners
================

The five corners of the specification hold the process, the passives, the
supply and the temperature together. Each block's shortest testbench was run
once more, outside CI, at the crossings that the specification's ranges
allow, with the drawn core extracted. The corners are defined in
``benches/crossings.toml`` and the runs are made by ``make crossings``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors and capacitors
     - Supply
     - Temperature
   * - slow_cold_high
     - ss, HBT wcs
     - wcs
     - 3.465 V
     - −20 °C
   * - fast_hot_low
     - ff, HBT bcs
     - bcs
     - 3.135 V
     - 85 °C
   * - slow_devices_fast_passives
     - ss, HBT wcs
     - bcs
     - 3.135 V
     - 85 °C
   * - fast_devices_slow_passives
     - ff, HBT bcs
     - wcs
     - 3.465 V
     - −20 °C

The command was ``make crossings``, which runs ``signoff sim
benches/crossings.toml sparam quadrature vga_law function -j 5 --out
build/signoff/crossings`` on the final design (rsil and rhigh diode legs). It
took about 15 minutes on 8 cores. The seeds hold only the five corners of the
specification, and a run picks them by its supply and temperature, so a
crossing starts from the seed of the corner with the same supply and
temperature, whatever its process (fast_hot_low from slow_hot, slow_cold_high
from fast_cold).

.. list-table:: Chain and block figures at the crossings (extracted core)
   :header-rows: 1

   * - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - RMS phase error, deg (7)
     - 3.58
     - 3.64
     - 3.25
     - 5.75
   * - Mean gain, dB (−10)
     - −6.72
     - −5.82
     - **−11.36**
     - −1.19
   * - RMS gain error, dB (1.0)
     - 0.57
     - 0.35
     - 0.29
     - 0.85
   * - S11, dB (−9)
     - −17.7
     - −14.4
     - −13.6
     - −17.3
   * - States in their bins (16)
     - 16
     - 16
     - 16
     - 16
   * - Highest HBT VCE at the states' operating points, V (1.5)
     - 1.15
     - 0.90
     - 1.01
     - 1.04
   * - Lowest HBT VCE at the states' operating points, V
     - 0.68
     - 0.64
     - 0.66
     - 0.72
   * - Quadrature error, deg (3, project)
     - 4.03
     - 5.24
     - 6.27
     - 7.74
   * - I/Q amplitude error, dB (0.5, project)
     - 1.18
     - 0.84
     - 0.41
     - 1.69
   * - Gain law error, LSB (0.25, project)
     - 0.24
     - 0.10 (no figure before the block fix below)
     - 0.11
     - **0.59**

The chain works at every crossing, and ``function`` lands all 16 states at
each of them. Two figures miss:

- The mean gain misses the specification's −10 dB with slow devices and fast
  passives at 85 °C and the low supply, by 1.36 dB. The slow HBTs lower the
  VGA's gain, the fast capacitors detune the series match that was centred at
  typical, and the rsil and rhigh diode legs, which follow the resistor
  corner, are low there (−10.65 dB with the all-rsil legs before).
- The gain law reads 0.59 LSB with fast devices and slow passives, because
  the legs follow the slow resistor corner while the quad's emitter
  resistance follows the fast HBTs.

Both are kept open in ``signoff/pending`` (``crossing_gain``). The
quadrature and amplitude figures miss their project rows here as they do at
the five corners.

``vga_law`` at fast_hot_low first gave no figure: one operating point failed
in gmin and source stepping and in the transient fallback. The slow_hot
(ss) seed that this ff crossing starts from was taken for the cause; the run
now converges from that same seed. What failed was the block testbench, which
instantiated the drawn cell at its top level; signoff renames the paths below such an instance
(``xcore.xqiref.t`` becomes ``xcore.xqiref_t``), so the thermal nodes of the
kit HBTs inside the extracted core had no seed, and every code at slow_hot and
fast_hot went into gmin stepping (``doc/failures.rst``). With the block held in
a subcircuit, ``signoff sim benches/crossings.toml vga_law --samples 0 -j 8``
gave, with no gmin stepping at any crossing: 0.236 LSB at slow_cold_high,
0.096 at fast_hot_low, 0.113 at slow_devices_fast_passives and 0.586 at
fast_devices_slow_passives (extracted core; the other three as before).
