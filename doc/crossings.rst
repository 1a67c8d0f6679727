.. ---------------------------------------------------------------------------
.. crossings.rst  crossings of the ranges and the ground-return sweep
.. ---------------------------------------------------------------------------

=================================
larlna crossings of the ranges
=================================

1. Crossings
============

The crossings are the combinations of process, supply and temperature that
the ranges allow beyond the five locked corners. Each runs the sparam, noise
and startup benches once, at the code that trim picks for its process at
1.5 V and 27 C, with ``make crossings`` (benches/outside.toml). The command
was run twice: on the schematic of the core without wire loads, before the
core was drawn, and on the extracted core once it was. The table below lists
the crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS, hbt, res and cap
     - supply, temperature
     - code
   * - fast_hot_low
     - ff, bcs, bcs
     - 1.4 V, 85 C
     - 4
   * - fast_slow_rc
     - ff, bcs, wcs
     - 1.4 V, 85 C
     - 11
   * - slow_fast_rc_cold_high
     - ss, wcs, bcs
     - 1.6 V, -20 C
     - 5

The figures of each run are given below, schematic first and extracted
second in each cell.

.. list-table::
   :header-rows: 1

   * - crossing
     - S21 min
     - S11 max
     - K min
     - NF at 4 GHz
     - VCE max
     - power
   * - fast_hot_low
     - 12.21, 12.01 dB
     - -16.9, -17.8 dB
     - 2.07, 2.92
     - 2.49, 2.54 dB
     - 1.054, 1.055 V
     - 13.6, 13.6 mW
   * - fast_slow_rc
     - 12.78, 12.44 dB
     - -19.2, -17.6 dB
     - 1.90, 2.81
     - 2.26, 2.32 dB
     - 1.061, 1.061 V
     - 12.2, 12.2 mW
   * - slow_fast_rc_cold_high
     - 12.86, 12.72 dB
     - -14.6, -15.8 dB
     - 1.90, 2.54
     - 2.09, 2.13 dB
     - 1.225, 1.226 V
     - 23.6, 23.6 mW

Every row of the specification holds at each crossing in both runs. The power
row is the specification's at the typical corner alone; the 23.6 mW of the
cold, high supply crossing is printed as missed by ``signoff sim``, which
applies every row at the corners it is given, and it is no limit there. The
start-up current settled within 0.00 % at each crossing.

2. Ground-return sweep
======================

The return of VSS to the supplies' ground was swept from 0 to 1 nH at
fast_cold, the corner of least K, by the last step of ``make crossings``
(``signoff sim benches/outside.toml sparam --corner fast_cold --at
lground=...``). The figures are again schematic first and extracted second.

.. list-table::
   :header-rows: 1

   * - ground return
     - K min
     - delta max
     - S21 min
     - S11 max
     - S22 max
   * - 0 nH
     - 1.507, 1.855
     - 0.974, 0.974
     - 14.09, 14.05 dB
     - -13.3, -14.7 dB
     - -2.83, -2.80 dB
   * - 0.25 nH
     - 1.509, 1.856
     - 0.974, 0.973
     - 14.09, 14.06 dB
     - -13.5, -14.9 dB
     - -2.81, -2.77 dB
   * - 0.5 nH
     - 1.510, 1.856
     - 0.974, 0.973
     - 14.10, 14.06 dB
     - -13.6, -15.0 dB
     - -2.80, -2.75 dB
   * - 0.75 nH
     - 1.510, 1.857
     - 0.973, 0.973
     - 14.10, 14.07 dB
     - -13.5, -14.9 dB
     - -2.79, -2.73 dB
   * - 1 nH
     - 1.510, 1.857
     - 0.973, 0.973
     - 14.10, 14.07 dB
     - -13.5, -14.9 dB
     - -2.77, -2.72 dB

K stays above 1 throughout, so the damped bypasses leave the output port
passive with any ground return up to 1 nH.
