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

The commands were ``signoff sim benches/crossings.toml sparam quadrature
vga_law -j 4 --out build/signoff/crossings`` and ``signoff sim
benches/crossings.toml function --corner slow_cold_high,fast_hot_low -j 2
--out build/signoff/crossings_function``. The ``function`` testbench, the
longest, was started at the two supply crossings only, where the highest and
lowest HBT VCE are expected. Both runs stopped at the 30-minute time-out,
because the core still had zero-current dummy transistors that stalled every
operating point (``doc/failures.rst``), so the crossings have no ``function``
or VCE figure yet. That stays open in ``signoff/pending``
(``crossing_function``).

The figures below were taken with the layout before its row-end dummy
transistors were removed. The dummies carried no current and changed the
extracted wiring little, but these runs were not repeated on the final layout.

.. list-table:: Chain and block figures at the crossings (extracted core)
   :header-rows: 1

   * - Figure (limit)
     - slow_cold_high
     - fast_hot_low
     - slow_devices_fast_passives
     - fast_devices_slow_passives
   * - RMS phase error, deg (7)
     - 3.40
     - 4.30
     - 3.75
     - 5.33
   * - Mean gain, dB (−10)
     - −7.18
     - −5.19
     - **−10.66**
     - −1.56
   * - RMS gain error, dB (1.0)
     - 0.54
     - 0.42
     - 0.34
     - 0.80
   * - S11, dB (−9)
     - −17.7
     - −14.4
     - −13.6
     - −17.3
   * - Quadrature error, deg (3, project)
     - 4.06
     - 5.28
     - 6.29
     - 7.76
   * - I/Q amplitude error, dB (0.5, project)
     - 1.18
     - 0.84
     - 0.40
     - 1.69
   * - Gain law error, LSB (0.25, project)
     - 0.37
     - 0.37
     - 0.26
     - 0.34

Every block that was run works at every crossing. The mean gain misses the specification's
−10 dB with slow devices and fast passives at 85 °C and the low supply, by
0.66 dB, because the slow HBTs lower the VGA's gain while the fast capacitors
detune the series match that was centred at typical. This case is kept open in
``signoff/pending`` (``crossing_gain``). The quadrature, amplitude and gain-law
figures miss their project rows here as they do at the five corners.
