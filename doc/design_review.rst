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
status. Statuses come from the sign-off run of this design on the extracted
layout of every drawn cell, the core with its wire and via resistance
(``signoff run`` of signoff/larlna.toml, larlna_core.toml, lna_sense.toml and
lna_esd.toml), unless they name another run.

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
     - met (1.101 V worst, fast_cold, sign-off run); 1.105 V at the
       crossing (``make crossings``, extracted); 1.169 V in ``make
       power-order``
   * - R2
     - A drawn core judged under kind models runs no DRC or LVS, so a core
       with errors would pass every extracted row.
     - serious
     - The core's layout key is in signoff/larlna.toml, and
       signoff/larlna_core.toml (kind analog) holds the drawn core alone.
     - signoff run of both configurations
     - met: drc and lvs pass in the configuration of each drawn cell, and
       every cell of the macro is simulated on its extracted layout
   * - R3
     - Trim at the slow_hot process: code 15 reaches only +15 %, so a
       mismatch sample ends outside the verify window.
     - serious
     - The ladder is specified by its simulated Ic table (now of the
       extracted core: 0.746 at code 0, 1.207 at code 15, largest step
       3.32 % of Ic(8)); the procedure uses that table, a 4 % window and
       one retry.
     - trim.ic_trim_err_pct over 20 samples at tt, slow_hot, fast_cold and
       slow_hot_fast_rc; tests/test_trim.py
     - met (1.73 % worst, slow_hot_fast_rc); tests pass. With the ladder
       centred on the drawn core slow_hot trims to code 13 or 14 (L2)
   * - R4
     - Rows at a fixed code 8: at fast_cold the collector resonates near
       20 GHz and K falls below 1.
     - moderate
     - Every row runs at the code that trim picks for its process; Lch
       3 nH, Le 0.3 nH and RD of about 590 ohm across Lch.
     - sparam.k_min and sparam.s11_max_db at every corner
     - met (K 4.03 worst, fast_cold; S11 -11.9 dB worst, slow_hot)
   * - R5
     - NF at slow_hot with Q1 of Nx 4 reaches 4.6 to 4.8 dB.
     - moderate
     - Q1 is two halves of Nx 8.
     - noise.nf_4g_db at every corner
     - met (3.65 dB worst, slow_hot_fast_rc)
   * - R6
     - A model without the thermal noise of re uses most of the 0.5 dB
       agreement allowance.
     - moderate
     - The model's noise must include rbx, rbi, re, every resistor and coil
       loss and both shot noises, at each device's junction temperature.
     - model.nf_err_db at every corner
     - met (0.187 dB worst, slow_hot_fast_rc, extracted); the model also keeps
       ngspice's rbp noise across re, worth 0.20 to 0.30 dB
   * - R7
     - ngspice's default step can stride over the 10 ns ramp or crawl.
     - minor
     - The start-up deck caps the step at 50 ps.
     - CI time
     - the whole CI run (``bash .ci/run`` in a clean clone, empty HOME)
       took 25 min 5 s on 8 cores with every drawn cell extracted and the
       ESD pairs in place
   * - S1
     - VCCL tied to VCC on chip puts Q2 and the divider into the tester's
       reading, and trim fails every part.
     - serious
     - Each macro's VCCL has its own pad and joins VCC off chip after trim;
       every bench feeds both supplies through 0.5 ohm and 1 nH.
     - the project's row sense_alone at every trim corner
     - met (0.25 % worst, slow_hot_fast_rc)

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
     - met (K 4.03 worst); with the source on the board's ground the
       sweep holds K at 2.27 or more from 0 to 0.5 nH (``make
       crossings``, extracted)
   * - G2
     - Slow transistors with fast passives at 1.4 V and 85 C: NF 3.85 dB on
       the schematic.
     - serious
     - slow_hot_fast_rc is a locked corner; Q1 is two halves of Nx 8, with
       three attempts recorded in the design notes.
     - noise.nf_4g_db at every corner, schematic and extracted
     - met: 3.10 dB on the schematic before the ESD pairs, 3.65 dB
       extracted with resistance, the pairs and the power-down switches,
       at slow_hot_fast_rc
   * - G3
     - S21 peaks 1.7 to 1.9 dB above the in-band S21 near 1.4 GHz.
     - moderate
     - The damped bypasses of G1.
     - the project's row below_band_peak at every corner
     - met (0.033 dB worst, slow_hot)
   * - G4
     - S22 is -4.4 dB at tt and -2.7 dB at fast_cold in band; no limit
       covers it.
     - minor
     - None in the circuit; the sparam bench prints S22 for the datasheet.
     - sparam.s22_max_db at every corner
     - printed, and given at every corner in the datasheet (-3.29 dB worst,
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
     - The circuit fault patches spice/larlna.spice (Le written as 2n);
       the layout fault patches layout/larlna_core.tcl (the LADB riser
       drawn 1 um short of the trim).
     - the faults check of both configurations
     - met: emitter_coil_decade fails s21, ladb_riser_short fails lvs
   * - H3
     - RC, RFIX and RE carry more than the contacts at their ends allow.
     - serious
     - RC w 12 um (35 contacts), RE w 8 um (23 contacts), the fixed branch
       ten units of 3 contacts; straps and vias sized to the current table.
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
     - 0.28 dB with wire and via resistance (3.10 dB schematic, 3.38 dB
       extracted); 0.06 dB with capacitance alone before it

4. Findings of the drawn core
=============================

The landed macro was run again from a clean clone with one change at a time,
and its netlists, layout scripts and extracted netlist were read, by a
reviewer who had no part in the design. The table below gives those
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - J1
     - Extracted with resistance, the core has 13.5 ohm between Cin's plate
       and Q1's bases; NF at slow_hot_fast_rc rises above 4 dB.
     - serious
     - Both configurations extract the core with resistance. The base feed
       runs along both strips of both halves on full via arrays, and RB's
       head, where Magic attaches the base, joins the base side.
     - every row of signoff/larlna.toml on the core extracted with
       resistance; the hand table of the current-density record
     - met: NF 3.65 dB and S21 9.89 dB at
       slow_hot_fast_rc (the plan's 10.5 dB aim for S21 missed); base feed
       1.60 ohm extracted, 0.28 ohm of it drawn (the rest RB's contacts,
       where Magic ties the bases)
   * - J2
     - With the source on the board's ground, the 0.2 nH VSS return sits in
       the input loop: K 0.57 at fast_cold.
     - serious
     - Le returns to VSSIN, a pin outside the core with 0.1 nH of its own;
       every bench puts the source and the input pad on the board's ground.
     - rows board_k, board_delta, board_s11 and board_s21 at every corner;
       ``make crossings`` records the sweep and both ports on the board
     - met: board_k 6.97 (fast_cold), S11 -11.6 dB
       and S21 9.59 dB worst, now at the worst bonding (L3);
       the sweep and the test-chip case are in the crossings record
   * - J3
     - The bypass returns run through long thin Metal1; with their estimated
       resistance and inductance K falls to 1.00 at fast_cold.
     - serious
     - Each damping resistor sits beside its capacitors and returns on
       every level to a VSS column with a VSS pin beside it.
     - stability_k and board_k at every corner; the table of returns
     - met, then found to hold only on the bench's one port (L1): the
       returns are redrawn onto one VSS pin, K 4.03 worst
   * - J4
     - With Le 10 % high and Lch 10 % low, S21 at slow_hot_fast_rc is
       8.91 dB and NF 4.31 dB.
     - moderate
     - Le counts the emitter's path to the board; rows hold S21 and NF at
       that tolerance, and the benches print the coils they simulated.
     - rows coil_tolerance_s21 and coil_tolerance_nf at every corner
     - met: S21 9.12 dB and NF 3.77 dB at
       slow_hot_fast_rc, Le 0.33 nH and Lch 2.7 nH read back
   * - J5
     - IN, OUT and SENSE reach pads with no ESD protection.
     - serious
     - The kit's 2 kV dual diodes as a drawn leaf of their own, lna_esd,
       placed at IN and SENSE on VCCL and VSS and at OUT on VCC and VSS;
       IN's pair on VCC made K 0.74 at fast_cold (design note 29).
     - every row of signoff/larlna.toml at every corner with the pairs in
       place; signoff/lna_esd.toml
     - met: every row holds with the pairs, IN's and OUT's now on their
       loops' grounds (L7); S21 9.89 dB, NF 3.65 dB
       (slow_hot_fast_rc) and S11 -11.9 dB worst
   * - J6
     - With VCCL up and VCC off the ladder runs at code 15; the CODE pins
       float until a code is loaded.
     - minor
     - The inverters sit on VCCL with their well, and a weak hv NMOS on
       each CODE pin, gated by VCCL, holds an open pin low (code 0); the
       datasheet gives the power-up order.
     - ``make power-order``: both supply orders with the CODE pins and PD
       open at every corner and crossing, extracted
     - met: an open CODE pin settles at code 0 and an open PD low in either
       order at every corner; Q1 peaks at 7.60 mA (fast_cold, VCCL first),
       and with VCC first PD, having followed VCC up, holds every branch off
       until the pull-downs act, so Q1 stays at its settled current
       (current-density record, section 4); the datasheet keeps VCCL with
       or before VCC
   * - J7
     - An open or shorted part raises TrimError, which the procedure keeps
       for bad input.
     - minor
     - A reading that a real part can give out of range is a failing part.
     - tests/test_trim.py, both kinds at each reading and in both orders
     - met: an open or shorted part raises TrimFailure with its readings;
       only malformed input raises TrimError; tests pass
   * - J8
     - signoff labels every row "on the schematic" because lna_sense is not
       drawn.
     - minor
     - lna_sense drawn, with its own configuration and row.
     - the labels of the sign-off report; signoff/lna_sense.toml
     - met: every cell of the macro is simulated on its extracted
       layout and the report labels no row "on the schematic"

5. Findings of the plan for the drawn core
==========================================

The plan of the work after the drawn core was read against the findings
above, the landed design and the sign-off command's documentation. The table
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
   * - K1
     - Magic cannot extract the kit's ESD diodes; a cell that holds them
       needs the project's own netlist, which would replace the core's
       resistance extraction.
     - serious
     - The diodes form a leaf of their own with its own configuration,
       which signs off on the project's netlist of the drawing
       (spice/lna_esd_extracted.spice).
     - signoff run of each configuration
     - met: lna_esd signs off in signoff/lna_esd.toml; the core
       keeps its resistance extraction in signoff/larlna.toml
   * - K2
     - An input ground inside the core is one net with VSS, and a new pin
       left out of the locked benches would put the shared return in their
       input loop.
     - serious
     - VSSIN is a pin of larlna outside the core; every bench, the locked
       ones included, puts the source and the input pad on the board's
       ground, and the fixture gives VSS 0.2 nH and VSSIN 0.1 nH to it,
       counted in Le.
     - the sparam and board benches at every corner; tests/test_grounds.py
     - met: every bench on the board's ground; tests pass
   * - K3
     - A coil scale given in the header could be undone by a default read
       later, and signoff does not check that a command bench took it.
     - serious
     - Each deck holds the scales' defaults, the macro none; the benches
       print the simulated Le and Lch, which rows hold.
     - rows coil_tolerance_le, _lch, _noise_le and _noise_lch; a test that
       simulates a composed deck at the tolerance
     - met: the rows read 0.33 and 2.7 nH at every corner; tests pass
   * - K4
     - A layout fault of a single Via1 in the redrawn feed may stay under
       the NF limit.
     - moderate
     - The fault restores the landed base feed whole.
     - the faults check of signoff/larlna.toml (base_feed_single_via)
     - met: the landed feed extracts at 15.1 ohm and fails row nf (4.39
       dB at slow_hot_fast_rc by hand); the clean copy passes
   * - K5
     - The model bench needs one wire load in lna_sense and finds passives
       by net names, which resistance extraction splits.
     - moderate
     - The model bench joins each net's pieces and models the extracted
       base feed; it takes the drawn tap's capacitance from its
       extraction, and the ESD pairs' from a block simulation at their
       bias.
     - row model_nf at every corner
     - met: 0.187 dB worst (slow_hot_fast_rc)
   * - K6
     - ngspice's S-parameter noise takes the source at the circuit's
       temperature.
     - moderate
     - Noise parameters for Touchstone converted to 290 K.
     - row views_noise_parameters at every corner: the NF at 50 ohm from
       each Touchstone file's noise block, read back by scikit-rf, against
       the noise deck; tests/test_views.py
     - met: 0.0003 dB worst
   * - K7
     - A LEF of the core alone says nothing of the wires to the coils,
       though 0.1 nH more on E costs 0.7 dB of S21.
     - moderate
     - The datasheet gives the placement of the drawn cells and the
       largest inductance on each connection outside them.
     - the coil-tolerance rows; the coils' other direction in ``make
       crossings``; the datasheet's integration section
     - met: datasheet, sections 7.4 and 8: 0.03 nH on E, 0.3 nH on
       LT and COL together; the cells abut

6. Findings of the core extracted with resistance
=================================================

The landed core, extracted with its wire and via resistance, was read with
the sign-off run's decks, and single decks were rerun with one change each.
L2 and L7 came from those runs and from the composed decks with the kit's ESD
diodes added. The table below gives the findings, with the figures of the
landed core as found and, for L1, the same cases rerun on this layout by
``make returns``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - L1
     - The three VSS pins of the core are one port of the extraction, and the
       benches bond only the bottom one, so the bypasses' returns through the
       200 um column carry no inductance. With the column's 0.28 nH in the
       VCC bypass's return and 0.35 nH in VCCL's, K at fast_cold falls from
       6.63 to 1.23; with each side pin on a 1 nH pad of its own to 0.30,
       with the VCC bypass's pad alone to 0.07, with VCCL's alone to 2.24.
     - serious
     - The core has one VSS pin, on the column where both bypasses return:
       the buffer's damping resistor under its lower end, the trim's, moved
       to its capacitors' lower corner, on a strap onto its upper end; the
       load returns at the pin. The VCC pin sits over Q2's collector. The
       fixture bonds VSS and VSSIN each on its own (0.2 and 0.1 nH), the
       board deck at their worst (0.5 and 0.11 nH). Design notes 33 and 34.
     - rows stability_k and board_k at every corner; ``make returns``, the
       landed cases on this layout and every return of the current-density
       record, section 3.3
     - met: K 4.03 on the row decks and 6.97 at the worst bonding (both
       fast_cold), over the plan's 1.5. The landed cases on this layout,
       sparam and board decks at fast_cold: the column's 0.28 and 0.35 nH
       give 3.64 and 1.20, both pads of their own 0.10 and -0.53, the VCC
       bypass's pad alone -0.22 and -0.72, VCCL's alone 3.52 and 4.23. No
       pin of this layout lets a bypass return apart, and its returns by
       hand (0.015 and 0.05 nH, with RE's and Q1's ring) leave K at 4.03
       or more. RE's
       return and Q1's substrate ring (0.25 nH each) are not benched:
       signoff/pending
   * - L2
     - The trim is centred on the schematic; on the extracted core tt trims
       to code 10 and every slow part to code 15, 0.9 to 2.7 % short of the
       target over 100 samples at slow_hot.
     - serious
     - The plan, section 11.6: the ladder and the table centred on the drawn
       core.
     - the trim row over 100 samples at each process (``make
       trim-record``, the trim record); the trim row in CI
     - met: the ladder and the table are centred on the extracted core;
       tt trims to code 8 or 9, slow_hot to 13 or 14, fast_cold to 4 and
       slow_hot_fast_rc to 5 or 6 over 100 samples each, with at least one
       step of range left at both ends (slow_hot: one above), and every
       sample within 1.81 % of the target after trim; the trim row holds
       1.73 % worst over 20 samples
   * - L3
     - The board deck equals the sparam deck, and its four rows equal the
       locked rows to every digit.
     - moderate
     - The board deck is the bench at the worst bonding that the datasheet
       allows: VSS on 0.5 nH, VSSIN on 0.11 nH; it states which place of
       each supply's port it simulates.
     - rows board_k, board_delta, board_s11 and board_s21 at every corner
     - met: K 6.97, S11 -11.6 dB and S21 9.59 dB worst, against 4.03,
       -11.9 dB and 9.89 dB on the row decks
   * - L4
     - Budgets of the plan, section 11.1, are recorded as met though
       missed, and the current-density record quotes K from a run that is
       not kept.
     - moderate
     - Each budget of section 11.1 is written with its figure, met or
       missed; every figure of the current-density record names a kept
       run.
     - this table, the design notes, the README and the current-density
       record against the CI run and ``make returns``
     - met: S21 9.89 dB at slow_hot_fast_rc against the
       10.5 dB aim (missed); the base feed 1.60 ohm against 1 ohm (missed);
       the bypass returns about 0.015 and 0.05 nH against 0.05 nH (met),
       the far capacitors' paths across their plates 0.089 and 0.11 nH by
       the 1 nH/mm rule (missed); NF 3.65 dB against 3.6 dB (missed since
       the power-down switches and the header, 3.47 dB before).
       The record's K figures from an unkept run are gone
   * - L5
     - The extraction puts Q2's collector at the VCC port, 4.4 ohm from
       the buffer's bypass at the top edge, while it sits on the bypass's
       plate; with the collector on the plate K at fast_cold drops from
       6.63 to 4.82.
     - moderate
     - The VCC pin is drawn over Q2's collector, 0.01 to 0.06 ohm from the
       bypass capacitors; the supply lands on it from above.
     - rows stability_k and board_k at every corner; the path table of
       ``make returns``
     - met: K as L1, with the pin where the collector sits
   * - L6
     - S21 at slow_hot_fast_rc falls with the coils: 9.55 dB with Le 10 %
       high and Lch 10 % low, 8.76 dB at 20 %; the datasheet states no
       coil tolerance.
     - minor
     - The datasheet states the coils' tolerance for which the rows hold.
     - rows coil_tolerance_s21 and coil_tolerance_nf at every corner; the
       other direction in ``make crossings``
     - met: datasheet, section 7.4: 10 % either way; S21
       9.12 dB and NF 3.77 dB at slow_hot_fast_rc with
       Le 10 % high and Lch 10 % low
   * - L7
     - The kit's ESD diodes couple IN to the rail and ground they sit on:
       with IN's pair on VCC and VSS and L1's returns, K at fast_cold is
       -0.02; a bypass from VCCL to VSSIN beside the pair brings it to 1.35
       to 1.52 at up to 1.5 dB of S21.
     - serious
     - IN's pair has both rails on VSSIN, the input loop's ground, and OUT's
       both on VSS, since each pin sits at 0 V DC behind its coupling
       capacitor; a VCCL bypass to VSSIN cost 0.3 to 0.4 dB of S21 (design
       note 35). Each pair's ground reaches its pin through a route that
       larlna.spice carries at its estimated inductance.
     - every row of signoff/larlna.toml at every corner with the pairs and
       every bond in place
     - met: K as L1; S21 9.89 dB, NF 3.65 dB at
       slow_hot_fast_rc
   * - L8
     - The README and datasheet gave row pad_capacitance, run at SENSE's
       bias, as every pair's; IN's and OUT's diodes sit at zero bias and add
       more.
     - minor
     - Both give it for SENSE's pair alone.
     - none; documents alone
     - closed
