.. ---------------------------------------------------------------------------
.. design_notes.rst  design failures of larlna, with cause and fix
.. ---------------------------------------------------------------------------

==================
larlna design notes
==================

Each note records a failure met while sizing the first cut, its cause and its
fix. The figures of each failure come from ngspice runs of the circuit netlist
while sizing, at the corner named, which are not kept. The figures after each
fix come from the schematic: in the sign-off run (``signoff run
signoff/larlna.toml``) for single figures, in ``make plots`` for the band of
note 2, in the committed trim table for note 4, in a hand run of the sparam
deck with two more measures for note 5, and in ``signoff sim`` of the faulted
copy for note 6.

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
so the planted fault is now a pair of swapped coupling capacitors, which
leaves the bias alone. S21 then falls to 2.9 to 3.4 dB, against the 9 dB
limit, at every corner.

7. No ground impedance in ngspice
=================================

ngspice treats a node named GND as ground, so the GND port of each leaf is
always node 0, whatever the bench connects to the macro's GND pin. A ground
bond wire cannot be modelled until the port is renamed. The benches put the
pad and wire on VCC and VCCL only.

8. Device currents missing from the transient
=============================================

The first start-up deck printed no collector current, because a transient
saves no device parameters by default. The deck now saves
@q.xdut.xcore.xstage.xq1.qnpn13g2[ic] before the run.
