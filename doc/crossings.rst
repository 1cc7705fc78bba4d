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
benches/crossings.toml sparam quadrature vga_law function -j 6 --out
build/signoff/crossings`` on the final layout. It took 9.3 minutes on 8 cores.
The seeds hold only the five corners of the specification, so at the
crossings every operating point starts from the typical seed and some need
gmin stepping.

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
     - −7.17
     - −5.18
     - **−10.65**
     - −1.55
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
   * - States in their bins (16)
     - 16
     - 16
     - 16
     - 16
   * - Highest HBT VCE, V (1.5)
     - 1.14
     - 0.90
     - 1.02
     - 1.04
   * - Lowest HBT VCE, V
     - 0.68
     - 0.64
     - 0.66
     - 0.73
   * - Quadrature error, deg (3, project)
     - 4.06
     - 5.28
     - 6.29
     - 7.77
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

Every block works at every crossing, and ``function`` lands all 16 states at
each of them. The mean gain misses the specification's −10 dB with slow
devices and fast passives at 85 °C and the low supply, by 0.65 dB, because the
slow HBTs lower the VGA's gain while the fast capacitors detune the series
match that was centred at typical. This case is kept open in
``signoff/pending`` (``crossing_gain``). The quadrature, amplitude and gain-law
figures miss their project rows here as they do at the five corners.
