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
1.5 V and 27 C, with ``make crossings`` (benches/outside.toml). The figures
below come from the schematic of the core without wire loads, before the core
was drawn, and from that command.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS, hbt, res and cap
     - supply, temperature
     - code
     - S21 min
     - S11 max
     - K min
     - NF at 4 GHz
     - VCE max
     - power
   * - fast_hot_low
     - ff, bcs, bcs
     - 1.4 V, 85 C
     - 4
     - 12.21 dB
     - -16.9 dB
     - 2.07
     - 2.49 dB
     - 1.054 V
     - 13.6 mW
   * - fast_slow_rc
     - ff, bcs, wcs
     - 1.4 V, 85 C
     - 11
     - 12.78 dB
     - -19.2 dB
     - 1.90
     - 2.26 dB
     - 1.061 V
     - 12.2 mW
   * - slow_fast_rc_cold_high
     - ss, wcs, bcs
     - 1.6 V, -20 C
     - 5
     - 12.86 dB
     - -14.6 dB
     - 1.90
     - 2.09 dB
     - 1.225 V
     - 23.6 mW

Every row of the specification holds at each crossing. The power row is the
specification's at the typical corner alone; the 23.6 mW of the cold, high
supply crossing is printed as missed by ``signoff sim``, which applies every
row at the corners it is given, and it is no limit there. The start-up
current settled within 0.00 % at each crossing.

2. Ground-return sweep
======================

The return of VSS to the supplies' ground was swept from 0 to 1 nH at
fast_cold, the corner of least K, with ``make crossings`` (its last step,
``signoff sim benches/outside.toml sparam --corner fast_cold --at
lground=...``). The figures come from the same schematic.

.. list-table::
   :header-rows: 1

   * - ground return
     - K min
     - delta max
     - S21 min
     - S11 max
     - S22 max
   * - 0 nH
     - 1.507
     - 0.974
     - 14.09 dB
     - -13.3 dB
     - -2.83 dB
   * - 0.25 nH
     - 1.509
     - 0.974
     - 14.09 dB
     - -13.5 dB
     - -2.81 dB
   * - 0.5 nH
     - 1.510
     - 0.974
     - 14.10 dB
     - -13.6 dB
     - -2.80 dB
   * - 0.75 nH
     - 1.510
     - 0.973
     - 14.10 dB
     - -13.5 dB
     - -2.79 dB
   * - 1 nH
     - 1.510
     - 0.973
     - 14.10 dB
     - -13.5 dB
     - -2.77 dB

K stays above 1 throughout, so the damped bypasses leave the output port
passive with any ground return up to 1 nH.
