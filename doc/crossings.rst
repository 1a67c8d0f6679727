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
     - 4
   * - fast_slow_rc
     - ff, bcs, wcs
     - 1.4 V, 85 C
     - 11
   * - slow_fast_rc_cold_high
     - ss, wcs, bcs
     - 1.6 V, -20 C
     - 6 (5 with the coils at tolerance)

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
     - 11.15, 10.47 dB
     - -13.2, -14.2 dB
     - 6.22, 6.03
     - 3.02, 3.10 dB
     - 0.946 V
     - 13.7 mW
   * - fast_slow_rc
     - 11.83, 10.97 dB
     - -13.1, -12.4 dB
     - 6.14, 5.89
     - 2.72, 2.78 dB
     - 0.953 V
     - 12.4 mW
   * - slow_fast_rc_cold_high
     - 11.85, 11.10 dB
     - -11.9, -13.8 dB
     - 4.86, 4.82
     - 2.50, 2.58 dB
     - 1.105 V
     - 23.7 mW

Every row of the specification holds at each crossing. The power row is the
specification's at the typical corner alone; the 23.7 mW of the cold, high
supply crossing is printed as missed by ``signoff sim``, which applies every
row at the corners it is given, and it is no limit there. The start-up
current settled within 0.00 % at each crossing.

The project's own row below_band_peak holds at each crossing with nominal
coils (0.082 dB worst, fast_slow_rc). With Le 10 % high and Lch 10 % low
it does not: S21 below 2 GHz rises over the band's greatest by 0.104 dB at
fast_slow_rc and 0.101 dB at slow_fast_rc_cold_high, against 0.1 dB
(0.064 dB at fast_hot_low). The open list, signoff/pending, holds it. These figures, and those of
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
     - 2.27
     - 0.969
     - 13.39 dB
     - -12.4 dB
   * - 0.1 nH
     - 3.08
     - 0.969
     - 13.22 dB
     - -12.5 dB
   * - 0.2 nH
     - 4.03
     - 0.969
     - 13.08 dB
     - -12.4 dB
   * - 0.3 nH
     - 5.08
     - 0.969
     - 12.96 dB
     - -12.2 dB
   * - 0.4 nH
     - 6.10
     - 0.969
     - 12.87 dB
     - -12.0 dB
   * - 0.5 nH
     - 6.97
     - 0.969
     - 12.80 dB
     - -11.8 dB

The run also took the steps of 0.05 nH between these, which lie between
their neighbours. K rises with the VSS return across the sweep and is least,
2.27, with none at all; the input loop returns through VSSIN alone.

3. Both ports on the board's ground
===================================

On a test chip the load too returns to the board's ground, so the output
current flows back to VSS through the VSS return, in the loop of every
current on VSS. With both ports on the board's ground and 0.1 nH of VSS
return (``signoff sim benches/outside.toml both_ports --corner fast_cold
--at lground=0.1n``), the extracted layout gives K of -0.49, so the macro is
not unconditionally stable there, with a greatest Delta magnitude of 0.969,
S21 13.65 dB and S11 -12.0 dB in band. The macro is specified with the load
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
     - 10.40 dB
     - slow_hot_fast_rc
   * - S11 max
     - -10.6 dB
     - slow_fast_rc_cold_high
   * - K min
     - 4.09
     - fast_cold
   * - Delta max
     - 0.969
     - fast_cold
   * - NF at 4 GHz
     - 3.57 dB
     - slow_hot_fast_rc
   * - below_band_peak
     - 0.065 dB
     - slow_hot

The run prints the rows that hold the simulated coils at 0.33 and 2.7 nH as
missed, since it simulated 0.27 and 3.3 nH, which confirms that the scales
reached the coils.
