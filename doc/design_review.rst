.. ---------------------------------------------------------------------------
.. design_review.rst  review findings of the plan and their status
.. ---------------------------------------------------------------------------

====================
larlna design review
====================

1. Findings
===========

The plan of larlna was reviewed before design by reviewers who had no part in
it, working cases by hand from the kit's model parameters. A second reading
of the plan added case S1. The table below gives each failing case, its
severity, the fix in the design, the test or run that covers it, and its
status in the sign-off run of the schematic (``signoff run
signoff/larlna.toml``).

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
     - met at the four corners (1.22 V worst, fast_cold); crossing not run
       yet, listed
   * - R2
     - A drawn core judged under kind models runs no DRC or LVS, so a core
       with errors would pass every extracted row.
     - serious
     - The core's layout key goes into signoff/larlna.toml, and a
       configuration of kind analog holds the drawn core alone.
     - signoff run of both configurations
     - not built yet (no layout), listed
   * - R3
     - Trim at the slow_hot process: code 15 reaches only +15 %, so a
       mismatch sample ends outside the verify window.
     - serious
     - The ladder is specified by its simulated Ic table (0.742 at code 0,
       1.207 at code 15, largest step 3.45 % of Ic(8)); the procedure uses
       that table, a 4 % window and one retry.
     - trim.ic_trim_err_pct over 20 samples at tt, slow_hot and fast_cold;
       tests/test_trim.py
     - met (1.87 % worst, fast_cold); tests pass
   * - R4
     - Rows at a fixed code 8: at fast_cold the collector resonates near
       20 GHz and K falls below 1.
     - moderate
     - Every row runs at the code that trim picks for its process; Lch
       2.5 nH, Le 0.3 nH and RD of about 590 ohm across Lch.
     - sparam.k_min and sparam.s11_max_db at every corner
     - met (K 2.02 worst, S11 -14.9 dB worst)
   * - R5
     - NF at slow_hot with Q1 of Nx 4 reaches 4.6 to 4.8 dB.
     - moderate
     - Q1 is Nx 10.
     - noise.nf_4g_db at every corner
     - met (3.53 dB worst, slow_hot)
   * - R6
     - A model without the thermal noise of re uses most of the 0.5 dB
       agreement allowance.
     - moderate
     - The model's noise must include rbx, rbi, re, every resistor and coil
       loss and both shot noises, at each device's junction temperature.
     - model.nf_err_db at every corner
     - not built yet (no model), listed
   * - R7
     - ngspice's default step can stride over the 10 ns ramp or crawl.
     - minor
     - The start-up deck caps the step at 50 ps.
     - CI time
     - the whole sign-off run took 39 s on 8 cores
   * - S1
     - VCCL tied to VCC on chip puts Q2 and the divider into the tester's
       reading (113 mV for a good part), and trim fails every part; tied
       off chip, each load returns through a wire of about 38 ohm at 6 GHz
       that the benches did not hold.
     - serious
     - Each macro's VCCL has its own pad and joins VCC off chip after trim.
       VCCL and VCC each have 14.7 pF of on-chip bypass, and every bench
       feeds both through 0.5 ohm and 1 nH of pad and wire, the tester's
       reading included.
     - every row at every corner, with the wires in the benches; the tester
       deck run once by hand with VCC tied to VCCL on chip read 111 mV for
       a part at 7.03 mA (tt), against 70.4 mV with VCCL on its own pad;
       the project's row sense_alone holds the reading to RT Ic within
       0.5 %
     - fixed; every row met with the wires, sense_alone met (0.27 %)
