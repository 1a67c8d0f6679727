.. ---------------------------------------------------------------------------
.. current_density.rst  high-current paths against the density limits
.. ---------------------------------------------------------------------------

==================================
larlna current densities
==================================

1. Limits
=========

The kit's process specification (section Maximum Current Densities, 11 years
at 105 C) allows 0.3 mA per contact, 0.4 mA per via of Via1 to Via4, 1 mA/um
of Metal1, 2 mA/um of Metal2 to Metal5 and 15 mA/um of TopMetal1. An rsil
resistor's current is limited by the contacts at its ends, and an npn13G2 may
carry 3.5 mA per emitter.

2. Paths
========

The currents below come from ``make currents`` (benches/currents.sp through
the bench driver), on the schematic of the core, at every corner at the code
that trim picks for it. The worst is fast_cold at code 4 for every path but
the bit branches. The contacts, vias and widths are those drawn by the layout
scripts (``layout/*.tcl``), as counted in their GDS.

.. list-table::
   :header-rows: 1

   * - path
     - worst current
     - corner
     - contacts or emitters
     - vias and metal
   * - RC, LADB to LT
     - 8.82 mA
     - fast_cold
     - 35 contacts an end (10.5 mA)
     - 29 Via1 an end; LT on Metal2 11.9 um wide, LADB on Metal2 6 um wide
   * - Q1 collectors to COL
     - 8.82 mA (4.41 mA a half)
     - fast_cold
     - 16 emitters (0.55 mA each)
     - 36 Via1 a collector strip, 72 Via2 a strap; Metal2 straps 3 um, Metal3 bus 6 um
   * - Q1 emitters to E
     - 8.82 mA
     - fast_cold
     - 16 emitters
     - 64 Via1 and 108 Via2 a half; Metal3 plate 14.8 um wide
   * - RFIX unit
     - 0.81 mA
     - fast_cold
     - 3 contacts an end (0.9 mA)
     - 8 Via1 an end; Metal1 and Metal2 0.96 um wide
   * - ladder total, VCCL to LADB
     - 8.82 mA
     - fast_cold
     - 9 RFIX units and the branches
     - TopMetal1 6 um, 40 TopVia1, 176 Via4, 81 Via3; LADB 99 Via3 and 99 Via4, Metal5 6 um
   * - bit 3 branch and switch
     - 2.04 mA
     - tt (code 8)
     - 4 units, 12 contacts an end
     - 287 Via2 on the fingers, Metal3 strap 3.2 um; N3 track 1.5 um
   * - bit 2 branch and switch
     - 1.52 mA
     - fast_cold
     - 2 units, 6 contacts an end
     - 147 Via2 on the fingers, Metal3 strap 3.2 um; N2 track 1.5 um
   * - bit 0 branch and switch
     - 0.36 mA
     - slow_fast_rc_cold_high
     - 2 units in series, 3 contacts an end
     - 42 Via2 on the fingers; N0 track 1.5 um
   * - RE, E2 to VSS
     - 6.06 mA
     - fast_cold
     - 23 contacts an end (6.9 mA)
     - 19 Via1 an end; Metal2 4 um into RE, 7.8 um out to the VSS strap
   * - Q2 collector from VCC
     - 6.06 mA
     - fast_cold
     - 6 emitters (1.0 mA each)
     - 26 Via1, Metal2 10.9 um; 88 cuts a level Via2 to Via4, 24 TopVia1
   * - core VSS pin
     - 6.06 mA
     - fast_cold
     - buffer VSS strap
     - Metal2 28 um wide to the Metal1 bar (6 um), beside the pin

The bit 3 switch runs at tt and the slow corners, where trim picks codes of 8
or more; at fast_cold it is off. Every path is within its limit. The bit 0
switch's finger strips are 0.2 um of Metal2 each and would exceed 0.4 mA
a strip only above 2 mA in the switch, which bit 0 never carries.
