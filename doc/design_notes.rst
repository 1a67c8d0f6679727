.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures of larlna, with cause and fix
.. ---------------------------------------------------------------------------

===================
larlna design notes
===================

Each note records a failure met while sizing, its cause and its fix. Notes 1
to 8 come from the first cut, notes 9 to 15 from the repairs before the core
was drawn, and notes 16 to 19 from drawing it. The figures of each failure
come from runs of the bench driver (``python3 -m larlna.bench``) on edited
copies of the netlist while sizing, at the corner named, which are not kept.
The figures after each fix come from the schematic. In notes 1 to 8 they come
from the first cut's sign-off run (``signoff run signoff/larlna.toml``), from
``make plots`` for the band of note 2, from the first trim table for note 4,
from a hand run of the sparam deck for note 5 and from ``signoff sim`` of the
faulted copy for note 6. In notes 9 to 15 they come from ``signoff sim
signoff/larlna.toml BENCH`` on the schematic with its estimated wire loads,
before the drawn leaves lost them. Notes 16 to 19 come from ``make layout``,
``signoff run signoff/larlna_core.toml`` and the sign-off run of the macro on
the extracted core. Notes 20 and 21 come from the model's tests
(tests/test_model.py), a hand run of the noise deck at tt on the schematic
that printed each noise source, and the model bench on the extracted core.
Notes 22 to 27 come from extracting the core with its wire and via
resistance: ``signoff sim signoff/larlna.toml BENCH --corner CORNER`` on the
core so extracted, ``signoff extract signoff/larlna_core.toml larlna_core``
and the effective resistance of the extracted resistor network between the
two nodes named, solved with numpy. Runs on hand-edited copies of an
extracted netlist are named as such and are not kept. Notes 29 to 32 come
from drawing the sense tap, the ESD pair and the trim leaf's control states,
with the runs that each names.

1. Input match of the first sizing
==================================

With RB near 1 kohm, Cin of 2.4 pF and Le of 0.2 nH, S11 reached -8.1 dB at
2 GHz (tt). The input impedance was 56 to 78 ohm with -36 to -46 ohm of
reactance across the band, because the Miller capacitance of Q1 at a voltage
gain near 24 dominates the base. RB was cut to about 460 ohm, which lowers
both the gain and the real part, Le raised to 0.3 nH and Cin to 3.8 pF. S11
is now -19 dB at tt, and RB Cin stays near 1.8 ns.

2. Gain lost to the switch capacitance
======================================

With the PMOS switches between each ladder resistor and LADB, S21 fell from
13.4 dB at 2 GHz to 10.5 dB at 6 GHz (tt). About 1.1 mm of hv PMOS drain
hung on LADB and shunted the collector load through RC and Lch. Each switch
now sits at the rail end of its branch, so its capacitance is behind the
branch resistor, and the source at VCCL also gives the gate its full drive.
S21 is now 12.5 to 13.2 dB across the band at tt.

3. Collector resonance near 29 GHz
==================================

At fast_cold the Rollett K fell to 0.74 at 29 GHz, where Lch resonates with
the collector capacitance. A rppd resistor of about 590 ohm across Lch (RD in
lna_stage) damps it. K is now 2.0 or more to 30 GHz at every corner, and the
in-band gain rose slightly, because RD also flattens the peaking of Lch.

4. Trim range compressed by the series resistance
=================================================

The first ladder gave Ic(0)/Ic(8) of 0.76 and Ic(15)/Ic(8) of 1.19 (tt),
outside the 0.75 and 1.20 of the trim budget. RC, the coil loss of Lch and
the VBE shift all compress the upper codes. RC was cut to about 7 ohm and the
fixed and binary branches were sized together. The table now runs from 0.742
to 1.207 with a largest step of 3.45 % of Ic(8). Note that a binary
conductance ladder gives its largest step at code 0, 4.6 % of the local
current there, so the step budget is held against Ic(8).

5. Supply resonance with the bond wires
=======================================

With 1 nH of pad and wire on each supply and the on-chip bypasses, S21 peaks
at 14.9 dB near 1.4 GHz (tt), below the band, where the wires resonate with
the bypass capacitance. K is 6.2 there at tt, and the stability rows hold
from 0.1 to 30 GHz at every corner. The peak must be looked at again if the
bypass or the package changes.

6. A fault that failed the trim instead of its row
==================================================

A first planted fault drew RB a decade long. At slow_hot the bias then fell
far enough that code 15 was still 4.4 % low, so the trim failed and the
sparam bench exited instead of printing a missed S11. A crash is no catch,
so the planted fault became a pair of swapped coupling capacitors in
lna_buffer, which leaves the bias alone. S21 then fell to 2.9 to 3.4 dB at
every corner. Once the core is drawn, its rows simulate the extracted layout,
where a schematic patch no longer reaches, so the circuit fault now enters
the emitter coil a decade large in the level above the core (note 15).

7. No ground impedance in ngspice
=================================

ngspice treats a node named GND as ground, so the GND port of each leaf was
always node 0, whatever the bench connected to the macro's GND pin. The
ground pin is now VSS in every leaf and level, and the benches return VSS to
the supplies' ground through 0.2 nH, with the source, the pads and the load
on VSS.

8. Device currents missing from the transient
=============================================

The first start-up deck printed no collector current, because a transient
saves no device parameters by default. The deck now saves
@q.xdut.xcore.xstage.xq1.qnpn13g2[ic] before the run.

9. Output port active with a ground return
==========================================

With VSS returned through 0.2 nH, K fell to -0.04 at fast_cold, and S21 rose
2.5 dB above the in-band S21 near 1.4 GHz, where the 1 nH supply wires
resonate with the 14.7 pF bypasses at a Q near 16. Each bypass now returns
through an rsil of about 8 ohm (w 4 um, l 4 um), near the characteristic
impedance of its wire and capacitor. K rose to 1.98 at fast_cold and the
below-band excess to -0.03 dB. A further undamped MIM of 1.4 to 3.8 pF beside
the damped one moved S11 and K by a few tenths only, so none was added.

10. Noise figure at slow_hot_fast_rc
====================================

The first cut gave 3.81 dB at slow_hot_fast_rc with the damped bypasses,
against the 3.6 dB target. Q1's base resistance made 39 % of the output
noise, RB 17 %, the emitter resistance 8 %, Q2 13 % and Q1's collector shot
noise 11 %. Three attempts were recorded, each at slow_hot_fast_rc.

.. list-table::
   :header-rows: 1

   * - attempt
     - NF
     - S21
     - S11
     - note
   * - Q2 of Nx 8
     - 3.66 dB
     - 11.0 dB
     - -16.1 dB
     - K fell to 1.65 at tt
   * - Q1 as two Nx 10 in parallel
     - 3.00 dB
     - 10.1 dB
     - -14.7 dB
     - the same 7 mA shared by 20 emitters
   * - Q1 as two Nx 8 in parallel
     - 3.21 dB
     - 10.3 dB
     - -15.7 dB
     - kept

Two devices halve the base resistance of one Nx 10 and bring the optimum
source resistance toward 50 ohm; the kit's PCell stops at Nx 10, so Q1 is
two instances, Q1A and Q1B, of Nx 8 each. The tester deck and the start-up
deck take Ic as the sum of both.

11. Ladder capacitance on the collector load
============================================

A ladder built from 32 parallel units of w 1 um and l 285 um (fixed branch
of 17 units, bits of 1, 2, 4 and 8) met the contact budget and the table
budgets, but S21 fell from 12.5 to 10.3 dB at tt. The rsil model carries
0.09 fF/um2 and 0.025 fF/um to the body, so the ladder put about 1.3 pF on
LADB, which is part of the collector load and bypassed the ladder's own
resistance at 4 GHz. Parallel units cost area as the square of their count,
so the ladder now uses a unit of w 1 um and l 158 um: fixed branch 9 units in
parallel, bit 3 four in parallel, bit 2 two, bit 1 one and bit 0 two in
series, 18 units in all. The fixed branch's 27 end contacts carry its 7.3 mA
at fast_cold, and S21 at tt lost 0.7 dB against the undersized first ladder.

12. Gain at the slow corners
============================

With the ladder of note 11, S21 at slow_hot_fast_rc was 9.3 dB, 0.3 dB above
the limit before any extraction. Lch was raised from 2.5 to 3 nH, the top of
its budget, which lifts the load toward 6 GHz, and Q2 from Nx 4 to Nx 6. S21
rose to 10.7 dB there. Q2 of Nx 8 gave 11.0 dB but K of 1.45 at fast_cold,
under its 1.5 budget.

13. Singular matrix at the series ladder units
==============================================

The two units of bit 0 meet at N0MID, and the first Newton step of the
operating point found the r3_cmc internal node there singular (ngspice
printed a warning and went on with gmin stepping). The bench driver takes any
singular-matrix line as a failed run. Every simulation now sets
rshunt=1e12, a 1 Tohm shunt on each node, which removes the warning and moves
no figure (tester reading 95.758 mV with and without it).

14. Emitter resistor over its contacts
======================================

The current table showed RE carrying 6.06 mA at fast_cold, against the
5.1 mA of the 17 contacts a w 6 um rsil has at each end. RE is now w 8 um
and l 112 um, with 23 contacts (6.9 mA).

15. Circuit fault after drawing
===============================

Once the rows simulate the extracted core, a fault in a drawn leaf's
schematic no longer reaches them. The planted circuit fault now writes the
emitter coil Le as 3n in spice/larlna.spice, a dropped decimal point. S21
falls to 0.6 dB at fast_cold, and the trim still passes, so the row is
missed rather than the run crashing.

16. Magic's generators in a fresh session
=========================================

The first gencell of a Magic session drew an empty cell, and a leaf script
rerun in build/layout read its previous .mag back and painted over it. Each
leaf script now spends its first gencell on a scratch cell and deletes its
own .mag before it starts. Magic's cap_cmim generator also stops at 30 um a
side, so the scripts pass wmax and lmax for the 50 and 70 um MIMs, which the
kit's deck accepts (MIM.g limits the area to 5625 um2).

17. The two halves of Q1 after extraction
=========================================

The extracted core keeps the name of a lone npn13G2 (XBUFFER_XQ2), but the
two parallel halves of Q1 come back as numbered devices, so the tester and
start-up decks lost their collector-current probes. The bench driver now
finds the halves in the flat netlist by their collector COL and emitter E and
renames the probes, and renames inner nets such as XBUFFER.E2 to the flat
XBUFFER_E2. A hierarchical netlist is left as it is.

18. Start-up run time on the extracted core
===========================================

The start-up transient runs 2 us at a 50 ps step and took about 90 s a corner
on the extracted core, against seconds on the schematic, because the switch
PMOS are extracted finger by finger (154 devices). The whole sign-off run of
the macro took 4 min 45 s on 8 cores, inside the CI budget, so the step was
kept.

19. A rebuilt core with a smaller NMOS
======================================

A second run of the core script in the same build/layout, after only the core
script had changed, failed LVS: the trim's four inverter NMOS came back as w
0.99 um and l 0.44 um against 1 and 0.45 um, while a build from an empty
folder passed. The core script ended with writeall, which rewrote the leaves'
.mag files, and the rerun read those back. The core script now saves the core
cell alone; two reruns in the same folder and a build from nothing all pass
LVS.

20. S-parameters of a port that floats
======================================

The model's first S-parameters came from the open-circuit Z matrix of its
two ports. The test cases of a bare series resistor and of a common-emitter
stage with an ideal collector current have no such matrix, and the solution
stopped on a singular matrix. The model now terminates each port in 50 ohm
and drives it in turn through a Norton source, with S = 2 V / Es - 1, and
the noise parameters put a noiseless 50 ohm across the output, which moves
none of them.

21. ngspice's noise of rbp
==========================

The noise deck's per-source summary at tt gave each Q1 half an rbp term as
large as its rb and re terms, though rbp (2.75 ohm at Nx 8) is the base
resistance of the parasitic substrate transistor. ngspice's VBIC places the
thermal noise of rbp across the emitter resistance. The model keeps that
source there, so that it follows the transistor figure; without it the
model's NF at 4 GHz reads 0.20 dB lower at tt and 0.30 dB lower at
slow_hot_fast_rc on the extracted core. Every NF figure of the transistors
includes the term.

22. Base feed under resistance extraction
==========================================

With resistance extracted, the first drawn core had 13.5 ohm between Cin's
top plate and Q1's bases. The base feed was one bar at the left end of the
two base strips, one Via1 on it, a 0.5 um Metal2 strap fed from one end and
a stack with one TopVia1. At slow_hot_fast_rc, with the source and pad still
on VSS, NF at 4 GHz rose to 4.22 dB (limit 4.0) and S21 fell to 9.61 dB.
The extraction took about 10 s, with Magic's resistance simplification on,
and did not stall. The gap between the two base strips is now filled with
Metal1, which feeds each strip along its whole length, under a Metal2 strap
on 217 Via1 cuts. The stack to Cin's TopMetal1 has 270 cuts at each of Via2
to Via4 and 63 TopVia1 cuts, 0.28 ohm from the plate to the strips by hand.

23. Q1's base tied to RB's head
===============================

The redrawn feed still extracted at 5.57 ohm. Magic cannot find the base
terminal of an npn13G2 ("Missing gate connection" in its extraction log), so
it ties the base to the first terminal of the net, RB's lower end on its
poly. RB (rppd, w 1 um, l 1.5 um) had one row of three contacts at each
head, which the kit's rule Rppd.c does not allow to grow, and those 5.0 ohm
stood in the extracted base path. RB is now w 5 um and l 8.51 um, with 14
contacts a head and the same 455.5 ohm at tt (operating point of a single
rppd in ngspice); it adds 3.1 fF to B and COL. The extracted feed fell to
1.44 ohm, and at slow_hot_fast_rc NF went from 3.69 to 3.37 dB and S21 from
9.91 to 10.27 dB. Q2's base is tied to RTOP's head in the same way (10.1 ohm
extracted from Cc's plate). Moving that base onto Cc's plate in an edited
copy of the netlist raised S21 at slow_hot_fast_rc by 0.11 dB, so RTOP keeps
its size.

24. Model blind to the wiring
=============================

With resistance extracted, each net of the core comes in pieces (NET__*)
joined by wire resistors, and the model bench found no passive element by
its nets. Once the pieces were joined, the model read 3.19 dB at
slow_hot_fast_rc on the first drawn core against 4.22 dB from the noise
deck, an error of 1.03 dB, because it took the base feed as a short. The
model bench now solves the extracted wires between Cin's plate and Q1's
bases and puts that resistance, with its thermal noise, in series with Cin.
On the same netlist the error fell to 0.004 dB.

25. Input loop on the shared ground return
==========================================

With the source on the board's ground, the load on VSS and Le returned to
VSS, the 0.2 nH return of VSS carried the buffer's and the bypasses'
current inside the input loop. K fell to 0.48 at fast_cold on the
schematic. Le now returns to VSSIN, a ground pin of the macro outside the
core, which the fixture bonds to the board's ground through 0.1 nH. The
coil is 0.2 nH, so that Le counts 0.3 nH from Q1's emitter to the board.
K at fast_cold rose to 1.69 on the schematic.

26. Bypass returns on thin Metal1
=================================

The VCCL bypass and its damping resistor reached the core's VSS bar only
through a 2 um by 208 um Metal1 column, and the VCC bypass's damping
resistor through 15 um of 0.5 um Metal1. Extracted from each capacitor to
the bench's VSS port, the returns were 18.3 ohm (trim) and 13.2 ohm
(buffer), against about 8 ohm of damping resistor. Both damping resistors
now sit beside their capacitors and return on every metal level to a VSS
column on the core's right edge, which has a VSS pin beside each of them.
The same paths extract at 3.3 to 3.4 ohm with the resistors' end contacts.


27. A base-feed fault behind the tied base
==========================================

With RB's lower head on the B stack, Magic's tie of the bases to RB's
terminal left the base bar, Via1 and strap out of the extracted path. The
landed base feed, planted as a layout fault, extracted at about 6 ohm and
gave NF 3.73 dB at slow_hot_fast_rc, under the limit, though it is about
14 ohm by hand. RB's lower head now joins the Metal1 fill between the base
strips on Metal1, across a bare span of the ring's left side, so that the
whole feed lies between Cin's plate and the tie. The clean core extracts at
1.60 ohm (0.28 ohm of feed and RB's 14 contacts), and the planted landed
feed at 15.1 ohm, with NF 4.39 dB at slow_hot_fast_rc.

28. Trim range at slow_hot with wiring resistance
=================================================

On the core extracted with resistance, the collector current at code 8 and
1.5 V, 27 C is 6.54 mA at tt (mean of the 20 samples of the sign-off's trim
row), against 6.98 mA on the schematic, from which the trim table comes. The
wiring of the ladder's supply path takes about 6 % of the current. Trim then
picks code 10 at tt, and at the slow_hot process every sample trims to code
15, the end of the range, with the spread before trim at 18.4 % worst against
the 21 % that code 15 reaches. The trim row holds, 2.13 % worst at fast_cold,
but the range's margin at slow_hot is about 3 %. The supply path's wiring is
not yet drawn lower. The wiring also compresses the upper codes: on the
extracted core the simulated ratio at code 15 falls up to 3.1 % short of
the committed table (``make sweeps``, slow_hot_fast_rc), which the verify
reading absorbs.

29. The input's ESD pair on VCC
===============================

With the ESD pairs placed at IN and OUT on VCC and VSS, and SENSE's on VCCL,
K at fast_cold fell from 6.63 to 0.82 at 15.2 GHz; IN's pair alone gave
0.74 at 15.4 GHz, OUT's alone 6.34 and SENSE's alone 6.60. The buffer's
collector current flows in VCC's damped bypass, whose 8 ohm turns it into a
voltage on VCC, and IN's pair (15 fF of wiring and a reverse-biased
junction from IN to VCC) carried that voltage back into IN. With IN's pair
on an ideal quiet rail K was 14.6. IN's pair now sits on VCCL, where the
gain stage's load current reaches the bypass only through Lch: K is 6.49
at fast_cold, and S21 at slow_hot_fast_rc 9.96 dB against 10.02 dB on the
quiet rail and 10.16 dB with no pair at IN. These figures come from the
composed sparam deck of ``signoff sim signoff/larlna.toml sparam``, run by
hand with the pairs' placement edited; those runs are not kept.

30. A sense tap whose body floated
==================================

The first drawing of lna_sense joined its VSS pin to the substrate tie
through a via stack 0.6 um wide, in which Magic cut no TopVia1. VSS was
then joined to nothing and RTAP's body sat on an untied substrate, yet LVS
passed, since the sign-off does not compare resistor bodies. The stack is
now 0.9 um wide, and the extracted netlist puts the body on VSS (``signoff
extract``, read by hand).

31. Magic's capacitance of the kit's ESD cells
==============================================

Magic extracts no ESD diode, so lna_esd signs off on a netlist of the
project's own, the kit's two subcircuits with the wiring's capacitance
estimated from the drawing (spice/lna_esd_extracted.spice). Extracting the
kit's cells as read from sg13g2_pr.gds, or as drawn by Magic's own
generator, Magic gave 0.4 to 6.4 pF between PAD, VDD and VSS, from its
fringe term, about a hundred times what their metal can hold. On the layout
flattened by KLayout, as the sign-off extracts it, Magic gives 15.5, 14.3
and 30.9 fF, against 14.6, 13.8 and 30 fF estimated; the sign-off's pex
check holds the netlist to at least half of Magic's capacitance.

32. A CODE pull-down that coupled the ramp
==========================================

The first pull-downs on the CODE pins were hv NMOS of w 0.3 um and l 20 um,
gated by VCCL. Their gate capacitance coupled a 10 ns ramp of VCCL into an
open CODE pin, which rose to 2.4 V and turned the ladder on before the
pull-downs could take it low. At l 10 um an open pin stays under 0.06 V
after either supply order, and a driven pin loses at most 1.9 uA at
fast_cold (benches/power_order.sp by hand on the schematic, then ``make
power-order`` on the extracted layout).

33. Bypass returns through the VSS column
=========================================

In the landed core both damping resistors returned to side pins on a VSS
column up the right edge, 200 um from the bottom pin where the benches bond
VSS; the extraction joins same-named pins into one port and gives no
inductance, so the benches saw the bypasses closed on the bond. With the
column's estimated 0.28 nH in the VCC bypass's return and 0.35 nH in
VCCL's, K at fast_cold fell below 1, and with the side pins bonded on their
own 1 nH pads to -0.37 (design review, L1). The buffer is an emitter
follower: an inductance between its collector's bypass and the ground of
its load gives its input a negative resistance. The core now has one VSS
pin, on the column beside the buffer's damping resistor, where the load
returns and the bench bonds; the trim's damping resistor moved to the lower
corner of its capacitors, 25 um above the pin. On this layout the landed
cases give the figures of ``make returns`` (design review, L1), and the
design holds K 5.16 on the row decks and 8.30 at the worst bonding.

34. A ground of the buffer's own
================================

Before the single pin, the buffer's returns (the VCC bypass, RE and the
load) were given a ground pin of their own, with no substrate tap, and the
VCCL bypass another, each bonded apart from VSS. K at fast_cold fell to 0.35 with 0.2 nH on each bond: Q2's
base reference (RBOT and the substrate) stayed on VSS, so both bonds sat in
the follower's base-emitter loop. With the VCCL bypass alone on a pin of
its own, K held (8.7), but at the worst bonding S21 at slow_hot_fast_rc fell
to 9.20 dB, against 9.69 dB with that return joined to VSS on the chip.
Both bypasses therefore return to the one VSS pin. These figures come from
edited copies of the composed sparam decks, which are not kept; ``make
returns`` keeps the two own-pad cases on the final layout.

35. A bypass beside the input's ESD pair
========================================

With IN's pair on VCCL and VSSIN, a damped bypass from VCCL to VSSIN beside
the pair (2 pF with 50 ohm, or 5 pF with 20 ohm) gave K 4.07 and 2.83 at
fast_cold at the worst bonding, against 3.62 without it, and cost 0.3 to
0.4 dB of S21 at slow_hot_fast_rc: the bypass joins the gain stage's load
current, which VCCL carries, to the input loop's ground. IN sits at 0 V DC
behind Cin, so its pair now has both rails on VSSIN, where neither rail
carries another loop's current: K 9.80 at fast_cold and S21 9.73 dB at
slow_hot_fast_rc at the worst bonding. OUT's pair has both rails on VSS for
the same reason. These figures come from edited copies of the composed
decks, which are not kept; the rows hold the final placement.

36. A first run that took twelve minutes
========================================

``make typical`` ran each bench's ``signoff sim`` in turn and took 12 min
on a fresh clone. Run together, the benches still took 8 min 19 s, since
the slowest decks capped the step far below what they resolve: the
start-up run held 50 ps over 2 us (350 s), the tester's reading, which
every bench makes twice to trim, 100 ps over 200 ns at the operating point
(21 s), and the tone decks 1 ps. The start-up deck now runs the first
100 ns at 50 ps, where the supplies ring and VCE peaks at the end of the
ramp, and the whole 2 us at 1 ns; the tester caps at 1 ns, the tone decks
at 2 ps. Each was checked against the old cap on the same composed deck:
the start-up and tester figures at tt agree to the printed digits, and the
gain and IIP3 at tt, fast_cold and slow_hot_fast_rc move 0.0035 dB or less.

37. The trim centred on the schematic
=====================================

The trim table came from the schematic, and on the core extracted with
resistance the ladder's supply path added 8.3 ohm to about 80 ohm at code
8: 5 ohm from the units' lower ends along the trim's LADB strap, its 6 um
Metal5 exit and the core's riser to RC, 1.4 ohm from the VCCL pin to the
units' upper ends and 1.3 ohm from RC to LT. The typical part trimmed to
code 10 and every slow part to code 15 (design review, L2). The fixed branch
now has a tenth unit and its own switch, SFA and SFB (1200 um, about 8.5
ohm), the supply path was cut to 2.8 ohm, and ``make table`` takes the
table from the core that signoff extracts, with the schematic's ratios
beside it. The typical part reads 6.93 mA at code 8 and trims to code 8.

38. RC's end contacts
=====================

Magic counts RC's poly contacts and its Via1 as wiring: they took 1.19 and
1.77 ohm, the upper end fed by a 6 um strap on a 12 um end. Metal1 past
each end, Via1 across RC's width and a strap of RC's full width bring each
end to about 0.6 ohm; the poly contacts, about 15 ohm a cut, set the floor.

39. Plates over 30 um and overlapping TopVia1
=============================================

A 31.8 um VCC plate in the buffer failed Slt.c on Metal4, Metal5 and
TopMetal1: the kit asks for slits past 30 um. The plates stay under 30 um.
The core's TopVia1 band over the LADB riser overlapped the trim's own array
and gave TV1.a and TV1.b errors, since the two cut grids do not line up;
the core's band stopped below the trim, and the riser later lost it (note
41).

40. LADB's area costs S21
=========================

The first cut of the supply path widened LADB: a 29 um riser on Metal5 and
TopMetal1, the stage's column stacked to TopMetal1 and the trim's strap
stacked along its length. LADB's capacitance to VSS rose from 37 to 99 fF,
and S21 fell 0.6 to 1.05 dB at every corner, to 8.97 dB at
slow_hot_fast_rc. LADB is Lch's cold end, where the ladder, about 70 ohm,
is all that holds it; a copy of the composed deck with LADB's capacitance
removed gained 0.53 dB. The riser is now 12 um of TopMetal1 alone, and
the stage's column and the trim's strap are stacked only where the riser
lands: 61 fF, and the ladder's wiring still 2.8 ohm in all.

41. The buffer's header and the gain below the band
===================================================

The header puts its on-resistance in series with VCC, so Q2's collector and
its bypass no longer see the bond wire's parallel resonance near 1.3 GHz,
which had held the gain there down. With a 20 ohm header S21 below 2 GHz
rose over the band's top by 0.12 dB at tt and 0.135 dB at slow_hot (row
below_band_peak, at most 0.1); with the header shorted in a copy, 0.02.
Shortening RTOP to set B2 behind the header's drop cost 0.3 dB of S21
instead, as the divider's lower Thevenin resistance loads B2. The header is
now four rows (about 10 ohm), RTOP is back at 3.2 um with RBOT 0.62 um wide,
so that B2 sits about 30 mV over its old place, and Cin is 45 um (3.0 pF),
which raises the input's corner: the excess is 0.09 dB at worst
(slow_hot) and S21 9.88 dB at slow_hot_fast_rc. Each step was tried in a
copy of the composed decks before it was drawn.

42. VCCB's label and the collector
==================================

VCCB was first labelled on the header's drain strap at its column. The rc
extraction puts a port's or label's node where the label sits, so Q2's
collector joined the column's far end and the column's resistance stood
on the wrong side of Q2. The label sits on Q2's collector stack, as E2 sits
on its emitter's, and the header's resistance with its wiring lies between
VCC and the collector.

43. A singular first step at slow_cold
======================================

With Q2's collector behind the header, the operating point's first Newton
step at slow_cold met a singular matrix inside Q2 (its internal collector
and substrate nodes); gmin stepping then converged, but the bench driver
fails any run whose log shows a singular matrix. ``noopiter`` starts the
operating point at gmin stepping in every configuration; the solution is
the same one.

44. A fault that no longer applied
==================================

The core's LADB fault dropped a Via4 from the old riser's stack, which the
new riser does not have. The planted slip is now a riser drawn 1 um short
of the trim (ladb_riser_short), which LVS still catches.

45. A trim table that two extractions did not repeat
====================================================

The table was read at the end of the tester's transient at the sign-off's
reltol. Two extractions of one layout, whose nets Magic numbers
differently, read Ic about 1e-6 apart, enough to change the committed
table's sixth decimal at two codes, and the sign-off's rebuilt check
failed. The table's deck (benches/table.sp) reads the operating point of
the same tester circuit instead; two extractions agree there to 1e-10,
and the ratios moved by at most 2e-6. A tighter reltol made some codes
fail gmin stepping, so the sign-off's is kept.

46. A fault patch behind its layout
===================================

The LADB riser was redrawn narrow on TopMetal1 alone after its planted
fault had been written against the wider riser of Metal5 and TopMetal1, so
the patch no longer applied and the core's faults check failed in CI. The
patch is written again against the drawn riser and stops it 1 um short of
the trim, as before.

47. Unit tests without the ngspice set-up
=========================================

The trim table's rule stopped depending on build/spice/.spiceinit when the
table moved to the extracted core, so ``make test`` on a clean clone no
longer wrote it, and the two tests that simulate a composed deck failed
for want of it. ``make all`` now writes it.

48. A power-down bench that held CI past 30 minutes
===================================================

The pd bench capped its transient step at 1 ns over 8.2 us, about 5 min a
corner on the extracted layout, and the planted fault that it catches ran
it at every corner again, two at a time; CI took 30 min 41 s. The step is
now capped at 10 ns, with PD's edges as breakpoints. At tt (-20 C, 1.6 V)
and at fast_cold every figure moved by 0.2 % or less (wake-up 30.02 to
30.05 ns, VCE unchanged) and a run took 1 min 45 s with its trim.

49. Space beside wide metal in the stage and the buffer
=======================================================

Beside a wide line the kit asks for more than the minimum space: 0.22 um on
Metal1 beside a line wider than 0.3 um (M1.e) and 0.24 um on Metal2 beside
one wider than 0.39 um (M2.e), over a run of more than 1 um. The stage's
base strap lay 0.215 um from the emitter Metal2 of both halves of Q1; in the
buffer the base Metal1 lay 0.18 um from Q2's ptap ring, and the base and
collector Metal2 lay 0.235 and 0.23 um from Q2's emitter Metal2. Each had
been drawn to the minimum space alone. The kit's KLayout deck, which the
sign-off's drc check runs, reported none of these (``run_drc.py`` by hand on
the core, 0 errors), and it also passes two Metal1 lines 1 um wide and 0.18
um apart over 5 um. The stage's strap and the buffer's Metal2 are now 0.24
um clear, and the buffer's base Metal1 0.22 um. A script run by hand that
measures the space beside wide metal on Metal1 to Metal5 (M1.e to M5.e, M1.f
to M5.f) finds no other case in the core, the sense tap or the ESD pair; it
is not kept, and CI runs no such check.
