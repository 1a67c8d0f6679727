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
below come from that run on the core extracted with its wire and via
resistance, with the source and the input pad on the board's ground. The
table below lists the crossings.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS, hbt, res and cap
     - supply, temperature
     - code
   * - fast_hot_low
     - ff, bcs, bcs
     - 1.4 V, 85 C
     - 6
   * - fast_slow_rc
     - ff, bcs, wcs
     - 1.4 V, 85 C
     - 14
   * - slow_fast_rc_cold_high
     - ss, wcs, bcs
     - 1.6 V, -20 C
     - 7

The figures of each run are given below, with nominal coils first and with
Le 10 % high and Lch 10 % low second where the bench runs both.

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
     - 11.51, 10.79 dB
     - -15.8, -17.8 dB
     - 7.72, 7.45
     - 2.76, 2.82 dB
     - 1.061 V
     - 13.6 mW
   * - fast_slow_rc
     - 12.08, 11.31 dB
     - -17.9, -15.5 dB
     - 7.41, 7.05
     - 2.49, 2.53 dB
     - 1.070 V
     - 12.4 mW
   * - slow_fast_rc_cold_high
     - 12.11, 11.38 dB
     - -13.8, -15.6 dB
     - 6.00, 5.88
     - 2.33, 2.38 dB
     - 1.231 V
     - 23.2 mW

Every row of the specification holds at each crossing. The power row is the
specification's at the typical corner alone; the 23.2 mW of the cold, high
supply crossing is printed as missed by ``signoff sim``, which applies every
row at the corners it is given, and it is no limit there. The start-up
current settled within 0.00 % at each crossing.

2. Ground-return sweep
======================

The return of VSS to the board's ground was swept from 0 to 0.5 nH at
fast_cold, the corner of least K on the schematic, on the board bench, with
the source and the input pad on the board's ground, the load on VSS and
VSSIN's 0.1 nH unchanged (``signoff sim benches/outside.toml board --corner
fast_cold --at lground=...``, the last steps of ``make crossings``). The
figures come from the extracted core.

.. list-table::
   :header-rows: 1

   * - VSS return
     - K min
     - delta max
     - S21 min
     - S11 max
   * - 0 nH
     - 2.12
     - 0.973
     - 13.76 dB
     - -12.9 dB
   * - 0.1 nH
     - 3.70
     - 0.973
     - 13.56 dB
     - -13.2 dB
   * - 0.2 nH
     - 6.63
     - 0.973
     - 13.39 dB
     - -13.2 dB
   * - 0.3 nH
     - 10.20
     - 0.973
     - 13.26 dB
     - -13.0 dB
   * - 0.4 nH
     - 10.54
     - 0.973
     - 13.15 dB
     - -12.8 dB
   * - 0.5 nH
     - 9.89
     - 0.973
     - 13.06 dB
     - -12.6 dB

The run also took the steps of 0.05 nH between these, which lie between
their neighbours. K stays above 2.1 across the sweep and is least with no
VSS return at all; the input loop returns through VSSIN alone.

3. Both ports on the board's ground
===================================

On a test chip the load too returns to the board's ground, so the output
current flows back to VSS through the VSS return, in the loop of every
current on VSS. With both ports on the board's ground and 0.1 nH of VSS
return (``signoff sim benches/outside.toml both_ports --corner fast_cold
--at lground=0.1n``), the extracted core gives K of -0.60, so the macro is
not unconditionally stable there, with a greatest Delta magnitude of
0.973, S21 13.96 dB and S11 -13.0 dB in band. The macro is specified with the load on VSS, as the next
stage on the same chip; a test chip needs its own output return.
