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
     - 8.83 mA
     - fast_cold
     - 35 contacts an end (10.5 mA)
     - 29 Via1 an end; LT on Metal2 11.9 um wide, LADB on Metal2 6 um wide
   * - Q1 collectors to COL
     - 8.83 mA (4.42 mA a half)
     - fast_cold
     - 16 emitters (0.55 mA each)
     - 108 Via1 a collector strip, 324 Via2 (Q1A) and 96 Via2 (Q1B); Metal2 straps 4.9 and
       3.8 um, Metal3 bus 6 um with Metal4
   * - Q1 emitters to E
     - 8.83 mA
     - fast_cold
     - 16 emitters
     - 64 Via1 and 108 Via2 a half; Metal3 plate 14.8 um wide
   * - RFIX unit
     - 0.81 mA
     - fast_cold
     - 3 contacts an end (0.9 mA)
     - 8 Via1 an end; Metal1 and Metal2 0.96 um wide
   * - ladder total, VCCL to LADB
     - 8.83 mA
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
     - 66 Via1, Metal2 10.9 um; 110 cuts a level Via2 to Via4, 24 TopVia1
   * - core VSS pin
     - 6.06 mA
     - fast_cold
     - buffer VSS strap
     - Metal2 28 um wide to the VSS bar (6 um, Metal1 with upper levels), beside the
       pin on TopMetal1

The bit 3 switch runs at tt and the slow corners, where trim picks codes of 8
or more; at fast_cold it is off. Every path is within its limit. The bit 0
switch's finger strips are 0.2 um of Metal2 each and would exceed 0.4 mA
a strip only above 2 mA in the switch, which bit 0 never carries.

3. Wiring resistance and returns
================================

The core is extracted with the resistance of its wires and vias. Magic
extracts none in the wires that touch an npn13G2 and no inductance, so the
straps of Q1 and Q2 are estimated by hand from their squares and cuts, and
each return's inductance from its drawn length at about 1 nH/mm. The hand
estimates take the extraction's typical sheet and cut values: 0.110 ohm/sq
for Metal1, 0.088 ohm/sq for Metal2 to Metal5, 0.018 ohm/sq for TopMetal1,
9 ohm a cut of Via1 to Via4 and 2.2 ohm a cut of TopVia1. The cuts are
counted in the GDS of ``make layout``.

3.1 Extracted paths
-------------------

The table below gives the effective resistance of the extracted resistor
network between the two ends of each path, from ``signoff extract
signoff/larlna_core.toml larlna_core`` on this design, with the
network solved by numpy. Where a path ends on a resistor, the contacts of
that resistor's head are included, since Magic puts them in the path.

.. list-table::
   :header-rows: 1

   * - path
     - extracted
     - of which the resistor's head
   * - Cin's plate to Q1's bases, tied at RB's lower terminal
     - 1.60 ohm
     - RB, 14 contacts (about 1.07 ohm)
   * - Cc's plate to Q2's base, tied at RTOP's lower terminal
     - 10.1 ohm
     - RTOP, 3 contacts and its Via1 (about 9.5 ohm)
   * - Cout's plate to Q2's emitter
     - 0.19 ohm
     - none
   * - COL pin to Cc's plate
     - 4.40 ohm
     - none; the 2 um Metal5 riser from the stage to the buffer
   * - VCCL bypass: each capacitor to the damping resistor
     - 1.63 ohm
     - RDAMP, 11 contacts (1.37 ohm)
   * - VCCL bypass: damping resistor to the VSS port
     - 1.79 ohm
     - RDAMP, 11 contacts (1.37 ohm)
   * - VCC bypass: CBYP1 and CBYP2 to the damping resistor
     - 1.62 and 1.71 ohm
     - RDAMP, 11 contacts (1.37 ohm)
   * - VCC bypass: damping resistor to the VSS port
     - 1.72 ohm
     - RDAMP, 11 contacts (1.37 ohm)

Without the damping resistors' contacts, each bypass return has 0.6 to
0.7 ohm of wiring from its capacitors to the bench's VSS port, which is the
bottom VSS pin. Q2's base is tied to RTOP's head in the same way as Q1's to
RB's; moving it onto Cc's plate in an edited copy of the netlist raised S21
at slow_hot_fast_rc by 0.11 dB (design note 23).

3.2 Straps estimated by hand
----------------------------

The straps that Magic does not extract are listed below.

.. list-table::
   :header-rows: 1

   * - path
     - drawn
     - cuts and squares
     - estimate
   * - Cin's plate to Q1's base strips
     - TopMetal1 9.3 by 9.0 um, stack of 7.1 by 8.8 um, Metal2 strap over a
       Metal1 fill 3.7 by 14.9 um between the strips
     - 63 TopVia1, 270 cuts at each of Via2 to Via4, 217 Via1; strap about
       4 squares, fed along its length
     - 0.28 ohm
   * - Q1's emitters to E, at the core's edge
     - Metal3 plate 14.8 um wide over both emitter bands, down to the pin
     - 64 Via1 (in the kit's cell) and 108 Via2 a half; plate about
       1.2 squares
     - 0.19 ohm
   * - Q1's collectors to COL, at the core's edge
     - strips widened to three Via1 rows; Q1A strap Metal2 4.9 um under
       Metal3 4.5 um, Q1B strap Metal2 3.8 um; COL bus Metal3 with Metal4
     - 108 Via1 a strip, 324 Via2 (Q1A) and 96 Via2 (Q1B)
     - 0.26 ohm
   * - Q2's collector from VCC
     - strip to CBYP1's top plate and the VCC strap on TopMetal1
     - 66 Via1, 110 cuts at each of Via2 to Via4, 24 TopVia1
     - 0.50 ohm
   * - Q2's base to Cc
     - Metal2 with Metal3, 2.7 um, to Cc's top plate
     - 75 Via1, 269 Via2, 100 cuts at Via3 and Via4, 33 TopVia1
     - 0.72 ohm
   * - Q2's base to the divider
     - the same strap to RTOP and RBOT
     - 75 Via1; strap 2.4 squares on two levels
     - 0.22 ohm
   * - Q2's emitter to Cout
     - Metal3 over the emitter strip, stack of 16 by 5 um to Cout's top plate
     - 78 Via2, 363 cuts at Via3 and Via4, 80 TopVia1
     - 0.28 ohm
   * - Q2's emitter to RE
     - Metal2 to RE's end
     - 310 Via2; 0.5 squares
     - 0.25 ohm

3.3 Bypass returns
------------------

Each bypass runs from its capacitors through its damping resistor to VSS.
The table below gives each return's drawn length from the capacitors' plate
to the VSS pin beside it, its width and levels, and its inductance at about
1 nH/mm, with the damping resistor's own 4.7 um in brackets. The
resistances are those of table 3.1.

.. list-table::
   :header-rows: 1

   * - return
     - drawn length
     - width and levels
     - inductance
   * - VCCL bypass (trim)
     - 45 um
     - 9.3 um pad on Metal5 and Via1 to Via4; 14.25 um strap on Metal1 to
       Metal5 and TopMetal1
     - 0.045 nH (0.050 nH)
   * - VCC bypass, CBYP2 (buffer)
     - 12 um
     - pads 6.5 and 13.9 um on Metal1 to Metal5 and TopMetal1
     - 0.012 nH (0.017 nH)
   * - VCC bypass, CBYP1 (buffer)
     - 84 um, 72 um of it across CBYP2's joined bottom plate
     - plate 71 um wide on Metal5, then as CBYP2
     - 0.084 nH (0.089 nH)

CBYP1's return exceeds the 0.05 nH budget by the 1 nH/mm rule, which
overstates the inductance of a plate 71 um wide. Each return's budget holds
only where the VSS pin beside it has a ground pad of its own; through the
core's VSS column to the bottom pin the returns are about 0.35 nH (trim) and
0.28 nH (buffer). With the estimated inductances of the three returns put in
series with the damping resistors in an edited copy of the extracted
netlist, K at fast_cold was 2.21 against 2.35 without them (source and pad
then on VSS; the copy is not kept).

4. Supply order
===============

The currents below come from ``make power-order`` (benches/power_order.sp
through the bench driver) on the extracted layout of every cell, at the five
corners and the three crossings of benches/outside.toml. Each run ramps one
supply from zero in 10 ns, the other 1 us later, with the CODE pins open;
each open pin leaks through 10 Mohm toward the higher supply, as an undriven
net would. The settled figures are read 1 us after each ramp; the peaks
span the whole run and hold each supply's bypass inrush.

.. list-table::
   :header-rows: 1

   * - order
     - settled current, VCCL
     - settled current, VCC
     - peak, VCCL
     - peak, Q1's collectors (RC)
     - time over 110 % of settled
   * - VCCL first
     - 3.5 to 7.0 mA (fast_cold)
     - 2.9 to 6.2 mA (fast_cold)
     - 9.08 mA (fast_cold)
     - 7.05 mA (fast_cold)
     - none
   * - VCC first
     - as VCCL first
     - as VCCL first
     - 13.01 mA (fast_cold)
     - 11.00 mA (fast_cold); 10.51 mA at the crossing of ss bipolars with
       bcs passives at 1.6 V and -20 C
     - 97 to 197 ns

In either order the ladder settles at code 0, with every open CODE pin under
0.06 V. With VCCL first, no path exceeds its current in the trimmed part.
With VCC first, an open CODE pin that has followed VCC up gives code 15 from
the moment VCCL ramps until the pull-downs, which VCCL turns on, take the pin
low; Q1's collectors and RC then carry up to 11.00 mA for 97 ns at
fast_cold, against the 10.5 mA that RC's 35 contacts an end are rated for.
That rating is a lifetime average over 11 years at 105 C, which such a pulse
at each power-up does not approach; the datasheet prescribes VCCL with or
before VCC (in use they are one supply, joined off chip). The greatest
collector-to-emitter voltage in these runs is 1.233 V, at that crossing.
The peaks on VCCL hold the bypass's inrush, which does not pass RC.
