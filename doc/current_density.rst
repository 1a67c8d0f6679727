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
the bench driver), on the schematic of the core, at the five corners and the
three crossings of benches/outside.toml, each at the code that trim picks
for it from the committed table. The worst is fast_cold (code 3) for the
buffer and the fixed branch, and the crossing of ss bipolars with bcs
passives at 1.6 V and -20 C (code 5) for Q1's paths. The contacts, vias and
widths are those drawn by the layout scripts (``layout/*.tcl``), as counted
in their GDS; where a count was not made again after the power-down change,
the row says so.

.. list-table::
   :header-rows: 1

   * - path
     - worst current
     - corner
     - contacts or emitters
     - vias and metal
   * - RC, LADB to LT
     - 8.77 mA
     - slow_fast_rc_cold_high
     - 35 contacts an end (10.5 mA)
     - Via1 across RC's width at both ends, past Metal1; LT on Metal2 11.9 um
       wide, LADB on Metal2 of RC's width
   * - Q1 collectors to COL
     - 8.75 mA (4.38 mA a half)
     - slow_fast_rc_cold_high
     - 16 emitters (0.55 mA each)
     - 108 Via1 a collector strip, 324 Via2 (Q1A) and 96 Via2 (Q1B); Metal2 straps 4.9 and
       3.8 um, Metal3 bus 6 um with Metal4
   * - Q1 emitters to E
     - 8.77 mA
     - slow_fast_rc_cold_high
     - 16 emitters
     - 64 Via1 and 108 Via2 a half; Metal3 plate 14.8 um wide
   * - RFIX unit
     - 0.75 mA
     - fast_cold
     - 3 contacts an end (0.9 mA)
     - Via1 past each end; Metal1 and Metal2 1.2 um wide (cuts not counted again)
   * - fixed branch, SFA and SFB to the ten units
     - 7.49 mA
     - fast_cold
     - 10 units, 30 contacts an end
     - 160 fingers, Via2 on every strip; NF on a Metal3 plate with Metal4 over
       it and a Metal3 track (cuts not counted again)
   * - ladder total, VCCL to LADB
     - 8.77 mA
     - slow_fast_rc_cold_high
     - 10 RFIX units and the branches
     - VCCL on TopMetal1 over the switch row; LADB riser 12 um of TopMetal1,
       stacked at both ends
   * - bit 3 branch and switch
     - 2.03 mA
     - tt (code 8)
     - 4 units, 12 contacts an end
     - 287 Via2 on the fingers, Metal3 strap 3.2 um with Metal4; N3 track with Metal4
   * - bit 2 branch and switch
     - 1.43 mA
     - slow_fast_rc_cold_high
     - 2 units, 6 contacts an end
     - 147 Via2 on the fingers, Metal3 strap 3.2 um; N2 track 1.5 um
   * - bit 0 branch and switch
     - 0.38 mA
     - fast_cold
     - 2 units in series, 3 contacts an end
     - 42 Via2 on the fingers; N0 track 1.5 um
   * - RE, E2 to VSS
     - 6.58 mA
     - fast_cold
     - 23 contacts an end (6.9 mA)
     - 19 Via1 an end; Metal2 4 um into RE, 7.8 um out to the VSS strap
   * - header SHA to SHD, VCC to VCCB
     - 6.58 mA
     - fast_cold
     - 160 fingers of 7.5 um
     - Via2 on every strip; drain straps of Metal3 3.2 um into the VCCB column,
       about 126 Via3 a row, Via4 and TopVia1 over the column
   * - Q2 collector from VCCB
     - 6.58 mA
     - fast_cold
     - 6 emitters (1.1 mA each)
     - 66 Via1, Metal2 10.9 um; 110 cuts a level Via2 to Via4, 24 TopVia1
   * - core VSS pin
     - 6.58 mA
     - fast_cold
     - buffer VSS strap
     - Metal2 28 um wide to the VSS bar (6 um, Metal1 with upper levels), beside the
       pin on TopMetal1

The bit 3 switch runs at tt and the slow corners, where trim picks codes of 8
or more; at fast_cold it is off. Every path is within its limit; RE has the
least margin, 6.58 mA against 6.9 mA, since its divider now sets Q2 about
30 mV higher behind the header (design notes, 41). The bit 0 switch's finger
strips are 0.2 um of Metal2 each and would exceed 0.4 mA a strip only above
2 mA in the switch, which bit 0 never carries.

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

The table below gives the effective resistance of the extracted wiring
between the two ends of each path, from ``make returns``: the script
scripts/path_resistance.py solves the network of the core's wiring
resistors, as the sign-off extracts them, in that run's netlist at tt. Where
a path ends on a resistor, the contacts of that resistor's head are
included, since Magic puts them in the path.

.. list-table::
   :header-rows: 1

   * - path
     - extracted
     - of which the resistor's head
   * - Cin's plate to Q1's bases, tied at RB's lower terminal
     - 1.60 ohm
     - RB, 14 contacts (about 1.07 ohm)
   * - Cc's plate to Q2's base, tied at RBOT's upper terminal
     - 24.5 ohm
     - RBOT, 0.62 um wide, its contacts and Via1 (not split out)
   * - Cout's plate to Q2's emitter
     - 0.19 ohm
     - none
   * - COL pin to Cc's plate
     - 4.40 ohm
     - none; the 2 um Metal5 riser from the stage to the buffer
   * - Q2's collector (VCCB) to the bypass capacitors' top plates
     - 0.38 and 0.42 ohm
     - none
   * - VCC bypass: each capacitor to the damping resistor
     - 1.62 and 1.71 ohm
     - RDAMP, 11 contacts (1.37 ohm)
   * - VCC bypass: damping resistor to the VSS pin
     - 1.46 ohm
     - RDAMP, 11 contacts (1.37 ohm)
   * - VCCL bypass: each capacitor to the damping resistor
     - 1.62 and 1.71 ohm
     - RDAMP, 11 contacts (1.37 ohm)
   * - VCCL bypass: damping resistor to the VSS pin
     - 1.45 ohm
     - RDAMP, 11 contacts (1.37 ohm)
   * - RE's lower end to the VSS pin
     - 1.72 ohm
     - RE, 23 contacts (about 0.66 ohm)

Without the damping resistors' contacts, each bypass has 0.25 to 0.35 ohm
of wiring from its capacitors to the resistor and 0.08 to 0.09 ohm on to
the VSS pin. The VCC bypass sits on VCCB, behind the header, 0.38 to 0.42
ohm from Q2's collector; the VCC pin lands on the header over it. Drawn at
the core's top edge, the VCC pin was 4.4 ohm from the bypass, which the
extraction put between Q2's collector and its bypass (design review, L5).
Q2's base is tied to the head of a divider resistor in the same way as
Q1's to RB's: before the header it was RTOP's (10.1 ohm from Cc's plate),
and with the header's divider it is RBOT's, 0.62 um wide, whose head lies
in the 24.5 ohm; the head's share was not split out. Moving the tie onto Cc's plate in an edited copy
of the netlist raised S21 at slow_hot_fast_rc by 0.11 dB on the core before
the header (design note 23); that edit was not run again.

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
   * - Q2's collector from VCCB
     - strip to CBYP1's top plate and the VCCB column; counted before the
       header and not counted again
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

3.3 Returns
-----------

The core has one VSS pin, on TopMetal1 over the VSS column at the right
edge, from y 177 to 208 um. The buffer's damping resistor returns under its
lower end and the trim's strap lands on its upper end; the load, the next stage on the same chip, returns at the
pin. The table below gives each return's drawn path, its width and levels,
and its inductance at about 1 nH/mm of its length, which overstates a plate
as wide as it is long. The damping resistor's own 4.7 um is counted in each
bypass. The resistances are those of table 3.1.

.. list-table::
   :header-rows: 1

   * - return
     - drawn path
     - width and levels
     - inductance
   * - VCC bypass, the capacitor beside RDAMP
     - 12 um to RDAMP, whose VSS pad lies under the pin
     - pads 6.5 and 13.9 um on Metal1 to Metal5 and TopMetal1
     - 0.017 nH
   * - VCC bypass, the far capacitor
     - 84 um, 72 um of it across the other's joined plate, then as above
     - plate 71 um wide on Metal5
     - 0.089 nH
   * - VCCL bypass, the capacitor beside RDAMP
     - 3 um to RDAMP, then 42 um on the strap to the pin's upper end
     - strap 14.75 um on Metal1 to Metal5 and TopMetal1
     - 0.050 nH
   * - VCCL bypass, the far capacitor
     - 62 um across the other's plate, then as above
     - plate 71 um wide on Metal5
     - 0.11 nH
   * - RE, Q2's emitter resistor
     - 255 um from its lower end along the VSS bar and up the column
     - bar 6 to 20 um on Metal1 to TopMetal1; column 10 um on every level
     - 0.25 nH
   * - Q1's substrate ring
     - 255 um from the stage's VSS strap along the bar and up the column
     - as RE's
     - 0.25 nH
   * - the load, at the next stage
     - 72 um from OUT's pin to the VSS pin, the integrator's wire
     - not drawn in the core
     - 0.08 nH

Each bypass capacitor pair is in parallel, so each bypass closes on the pin
through about 0.02 nH (VCC) and 0.05 nH (VCCL). The far capacitors' paths
exceed the plan's 0.05 nH by the 1 nH/mm rule, across plates 71 um wide.
RE's return and Q1's substrate ring are one net with VSS in the extraction,
which gives them no inductance, so the benches do not carry them; they stand
in the open list, signoff/pending.

``make returns`` runs each of these returns, and the landed core's cases,
in edited copies of the composed sparam and board decks at every corner
(scripts/return_cases.py; build/returns.txt), on the design with the
power-down switches. With every return of the table put in series at once
(VCC 0.015 nH, VCCL 0.05 nH, RE and Q1's ring 0.25 nH each) K is 4.01 or
more and S21 moves by 0.03 to 0.06 dB. RE's return alone moves K by 0.07 or
less and S21 by 0.01 dB or less, Q1's ring K by 0.04 or less and S21 by
under 0.005 dB; the load's 0.08 nH moves S21 by 0.03 dB or less. A
substrate path of 20 ohm from VSSIN to VSS under IN's ESD pair, which taps
the substrate, leaves K at 3.06 or more and moves S21 by 0.22 dB or less.

4. Supply order
===============

The currents below come from ``make power-order`` (benches/power_order.sp
through the bench driver) on the extracted layout of every cell, at the five
corners and the three crossings of benches/outside.toml. Each run ramps one
supply from zero in 10 ns, the other 1 us later, with the CODE pins and PD
open; each open pin leaks through 10 Mohm toward the higher supply, as an
undriven net would. The settled figures are read 1 us after each ramp; the
peaks span the whole run and hold each supply's bypass inrush.

.. list-table::
   :header-rows: 1

   * - order
     - settled current, VCCL
     - settled current, VCC
     - peak, VCCL
     - peak, Q1's collectors (RC)
     - time over 110 % of settled
   * - VCCL first
     - 3.60 to 7.46 mA (fast_cold)
     - 3.06 to 6.50 mA (fast_cold)
     - 7.47 mA (fast_cold)
     - 7.60 mA (fast_cold)
     - none
   * - VCC first
     - as VCCL first
     - as VCCL first
     - 7.46 mA (fast_cold)
     - 7.45 mA (fast_cold)
     - none

In either order the ladder settles at the trimmed part's current with every
open pin under 0.06 V, so an open CODE pin reads 0 and an open PD leaves the
part running. With VCCL first no path exceeds its settled current by more
than 2.2 %. With VCC first the open CODE pins and PD have followed VCC up
when VCCL ramps: PD holds the part powered down, every branch off, until
the pull-downs that VCCL turns on take all the pins low together, so the
code-15 pulse that the design before power-down showed (11.0 mA for 97 ns)
does not occur. Both orders keep Q1's collectors well under the 10.5 mA
that RC's 35 contacts an end are rated for. The greatest
collector-to-emitter voltage in these runs is 1.169 V, at fast_cold with
VCC first. A PD driven low with open CODE pins, VCC first, was not run; the
datasheet keeps VCCL with or before VCC (in use they are one supply,
joined off chip).
