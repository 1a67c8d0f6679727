.. ---------------------------------------------------------------------------
.. crossings.rst  crossings of the ranges and the ground-return sweep
.. ---------------------------------------------------------------------------

=================================
larlna crossings of the ranges
=================================

1. Crossings
============

This record was made on the design before power-down: before the trim was
centred on the drawn core, the fixed branch got its switch and the buffer
its header. It has not been run again since; the rows of the sign-off, at
the five corners, are the current figures (datasheet, section 3).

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
     - 11.30, 10.58 dB
     - -14.5, -16.1 dB
     - 7.30, 7.09
     - 2.84, 2.89 dB
     - 1.054 V
     - 13.6 mW
   * - fast_slow_rc
     - 11.84, 11.06 dB
     - -14.8, -13.7 dB
     - 7.21, 6.92
     - 2.56, 2.60 dB
     - 1.062 V
     - 12.4 mW
   * - slow_fast_rc_cold_high
     - 11.98, 11.25 dB
     - -12.8, -14.5 dB
     - 5.51, 5.42
     - 2.39, 2.44 dB
     - 1.223 V
     - 23.2 mW

Every row of the specification holds at each crossing. The power row is the
specification's at the typical corner alone; the 23.2 mW of the cold, high
supply crossing is printed as missed by ``signoff sim``, which applies every
row at the corners it is given, and it is no limit there. The start-up
current settled within 0.00 % at each crossing. These figures, and those of
the sections below, come from the extracted layout of every drawn cell: the
core with its wire and via resistance, the sense tap with its capacitance and
the three ESD pairs on the project's netlist of their drawing.

2. Ground-return sweep
======================

The return of VSS to the board's ground was swept from 0 to 0.5 nH at
fast_cold, the corner of least K on the row decks, on the board bench, with
the source and the input pad on the board's ground, the load on VSS and
VSSIN's bond at its worst, 0.11 nH (``signoff sim benches/outside.toml
board --corner fast_cold --at lground=...``, a step of ``make crossings``).
The figures come from the extracted layout.

.. list-table::
   :header-rows: 1

   * - VSS return
     - K min
     - delta max
     - S21 min
     - S11 max
   * - 0 nH
     - 2.72
     - 0.973
     - 13.50 dB
     - -12.7 dB
   * - 0.1 nH
     - 3.80
     - 0.973
     - 13.33 dB
     - -12.8 dB
   * - 0.2 nH
     - 5.16
     - 0.973
     - 13.19 dB
     - -12.6 dB
   * - 0.3 nH
     - 6.64
     - 0.973
     - 13.09 dB
     - -12.5 dB
   * - 0.4 nH
     - 7.93
     - 0.973
     - 13.00 dB
     - -12.3 dB
   * - 0.5 nH
     - 8.76
     - 0.973
     - 12.93 dB
     - -12.1 dB

The run also took the steps of 0.05 nH between these, which lie between
their neighbours. K rises with the VSS return across the sweep and is least,
2.72, with none at all; the input loop returns through VSSIN alone.

3. Both ports on the board's ground
===================================

On a test chip the load too returns to the board's ground, so the output
current flows back to VSS through the VSS return, in the loop of every
current on VSS. With both ports on the board's ground and 0.1 nH of VSS
return (``signoff sim benches/outside.toml both_ports --corner fast_cold
--at lground=0.1n``), the extracted layout gives K of -0.54, so the macro is
not unconditionally stable there, with a greatest Delta magnitude of 0.973,
S21 13.77 dB and S11 -12.3 dB in band. The macro is specified with the load
on VSS, as the next stage on the same chip; a test chip needs its own output
return.

4. The coils off the other way
==============================

The coil-tolerance rows hold the macro with Le 10 % high and Lch 10 % low,
the direction that costs gain and noise. The other direction, Le 10 % low
(0.27 nH) and Lch 10 % high (3.3 nH), costs match and stability. The last
step of ``make crossings`` runs the sparam and noise benches there at the
five corners and the three crossings (``signoff sim benches/outside.toml
sparam noise --at le_scale=0.9 --at lch_scale=1.1``). Its worst figures are
given below; every row of the specification holds.

.. list-table::
   :header-rows: 1

   * - figure
     - worst
     - where
   * - S21 min
     - 10.58 dB
     - slow_hot_fast_rc
   * - S11 max
     - -11.0 dB
     - fast_cold
   * - K min
     - 5.23
     - fast_cold
   * - Delta max
     - 0.973
     - fast_cold
   * - NF at 4 GHz
     - 3.42 dB
     - slow_hot_fast_rc

The run prints the rows that hold the simulated coils at 0.33 and 2.7 nH as
missed, since it simulated 0.27 and 3.3 nH, which confirms that the scales
reached the coils.
