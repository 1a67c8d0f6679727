.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the plan and their status
.. ---------------------------------------------------------------------------

====================
larlna design review
====================

1. Findings of the plan
=======================

The plan of larlna was reviewed before design by reviewers who had no part in
it, working cases by hand from the kit's model parameters. A second reading
of the plan added case S1. The table below gives each failing case, its
severity, the fix in the design, the test or run that covers it, and its
status. Statuses come from the sign-off run on the extracted core (``signoff
run signoff/larlna.toml`` and ``signoff run signoff/larlna_core.toml``) unless
they name another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - R1
     - Supply ramp at fast_cold: Cc drags Q2's base below its divider as Q1
       turns on, and VCE2 peaks at 1.41 to 1.51 V; a late Q1 turn-on also
       takes Q1 to about 1.45 V.
     - serious
     - Divider ratio 0.84 with a 0.75 kohm Thevenin resistance and Cc of
       0.4 pF (about 0.35 ns), RE near 100 ohm, RB Cin near 1.8 ns.
     - startup.vce_max_v at every corner; the crossing of ss bipolars with
       bcs passives at 1.6 V and -20 C
     - met (1.197 V worst, fast_cold); 1.226 V at the crossing
       (``make crossings``, extracted)
   * - R2
     - A drawn core judged under kind models runs no DRC or LVS, so a core
       with errors would pass every extracted row.
     - serious
     - The core's layout key is in signoff/larlna.toml, and
       signoff/larlna_core.toml (kind analog) holds the drawn core alone.
     - signoff run of both configurations
     - met: drc and lvs pass, and the report notes only lna_sense as
       simulated from its SPICE netlist
   * - R3
     - Trim at the slow_hot process: code 15 reaches only +15 %, so a
       mismatch sample ends outside the verify window.
     - serious
     - The ladder is specified by its simulated Ic table (0.739 at code 0,
       1.212 at code 15, largest step 3.37 % of Ic(8)); the procedure uses
       that table, a 4 % window and one retry.
     - trim.ic_trim_err_pct over 20 samples at tt, slow_hot, fast_cold and
       slow_hot_fast_rc; tests/test_trim.py
     - met (1.68 % worst, fast_cold); tests pass
   * - R4
     - Rows at a fixed code 8: at fast_cold the collector resonates near
       20 GHz and K falls below 1.
     - moderate
     - Every row runs at the code that trim picks for its process; Lch
       3 nH, Le 0.3 nH and RD of about 590 ohm across Lch.
     - sparam.k_min and sparam.s11_max_db at every corner
     - met (K 1.86 worst, S11 -14.9 dB worst)
   * - R5
     - NF at slow_hot with Q1 of Nx 4 reaches 4.6 to 4.8 dB.
     - moderate
     - Q1 is two halves of Nx 8.
     - noise.nf_4g_db at every corner
     - met (3.15 dB worst, slow_hot_fast_rc)
   * - R6
     - A model without the thermal noise of re uses most of the 0.5 dB
       agreement allowance.
     - moderate
     - The model's noise must include rbx, rbi, re, every resistor and coil
       loss and both shot noises, at each device's junction temperature.
     - model.nf_err_db at every corner
     - met (0.028 dB worst, slow_hot_fast_rc, extracted); the model also
       keeps ngspice's rbp noise across re, worth 0.20 to 0.30 dB
   * - R7
     - ngspice's default step can stride over the 10 ns ramp or crawl.
     - minor
     - The start-up deck caps the step at 50 ps.
     - CI time
     - the sign-off run of the macro took 4 min 45 s on 8 cores with the
       extracted core
   * - S1
     - VCCL tied to VCC on chip puts Q2 and the divider into the tester's
       reading, and trim fails every part.
     - serious
     - Each macro's VCCL has its own pad and joins VCC off chip after trim;
       every bench feeds both supplies through 0.5 ohm and 1 nH.
     - the project's row sense_alone at every trim corner
     - met (0.24 % worst, slow_hot_fast_rc)

2. Findings of the first cut
============================

The first cut was read and run at the five corners, at the crossings and with
a ground-return inductance. The table below gives those findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - G1
     - fast_cold: the supply wires and the undamped bypasses resonate at
       1.45 GHz, and with a ground return K falls below zero.
     - serious
     - Each bypass returns through an rsil of about 8 ohm; the ground pin is
       VSS; the benches return VSS through 0.2 nH, with ports and loads on VSS.
     - sparam.k_min at every corner; the sweep of 0 to 1 nH at fast_cold
     - met (K 1.86 worst); the sweep holds K at 1.85 or more from 0 to
       1 nH (``make crossings``, extracted)
   * - G2
     - Slow transistors with fast passives at 1.4 V and 85 C: NF 3.85 dB on
       the schematic.
     - serious
     - slow_hot_fast_rc is a locked corner; Q1 is two halves of Nx 8, with
       three attempts recorded in the design notes.
     - noise.nf_4g_db at every corner, schematic and extracted
     - met: 3.09 dB on the schematic, 3.15 dB extracted, at
       slow_hot_fast_rc
   * - G3
     - S21 peaks 1.7 to 1.9 dB above the in-band S21 near 1.4 GHz.
     - moderate
     - The damped bypasses of G1.
     - the project's row below_band_peak at every corner
     - met (0.009 dB worst, slow_hot)
   * - G4
     - S22 is -4.4 dB at tt and -2.7 dB at fast_cold in band; no limit
       covers it.
     - minor
     - None in the circuit; the sparam bench prints S22 for the datasheet.
     - sparam.s22_max_db at every corner
     - printed, and given at every corner in the datasheet (-2.78 dB worst,
       fast_cold, extracted)
   * - G5
     - lna_sense ties its resistor body and wire load to node 0.
     - minor
     - lna_sense has a VSS pin.
     - netlist reading
     - fixed; the netlist of lna_sense holds no node 0

3. Findings of the revised plan
===============================

The revised plan was read once more before the core was drawn. The table
below gives those findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - H1
     - The core's configuration, with no locked limits file, would fail the
       lock check.
     - wrong
     - None needed.
     - lock check of signoff/larlna_core.toml
     - passes, with a note that its limits are its own
   * - H2
     - Once the core is drawn, a fault in a leaf's schematic no longer
       reaches the simulated netlist.
     - serious
     - The circuit fault patches spice/larlna.spice (Le written as 3n);
       the layout fault patches layout/larlna_core.tcl (a Via4 left out of
       the LADB riser).
     - the faults check of both configurations
     - met: emitter_coil_decade fails s21, ladb_via_missing fails lvs
   * - H3
     - RC, RFIX and RE carry more than the contacts at their ends allow.
     - serious
     - RC w 12 um (35 contacts), RE w 8 um (23 contacts), the fixed branch
       nine units of 3 contacts; straps and vias sized to the current table.
     - doc/current_density.rst from ``make currents``
     - met on every path (schematic currents, drawn contacts and vias)
   * - H4
     - After extraction the core is flat, so the probes of the benches and
       the trim-table generator lose their nets.
     - moderate
     - The bench driver renames the core's probes for a flat netlist and
       finds the two Q1 halves by their connections; the trim-table
       generator and the hand runs include the core's schematic themselves.
     - every row on the extracted core; ``make table``; tests/test_probes.py
     - met
   * - H5
     - A ladder from one unit segment needs a fixed branch of U/8.5.
     - moderate
     - Unit of w 1 um and l 158 um: fixed branch of 9 units, bits of two in
       series, one, two and four in parallel, with RC of w 12 um and l 6 um.
     - ``make table``; the trim row at every process corner
     - met: table from 0.739 to 1.212, largest step 3.37 %
   * - H6
     - The extraction allowance of NF was set at 3.8 dB against a schematic
       target of 3.6 dB.
     - minor
     - None; the difference is measured at slow_hot_fast_rc.
     - noise bench at slow_hot_fast_rc, schematic and extracted
     - 0.07 dB (3.09 dB schematic without wire loads, 3.15 dB extracted)
