.. ---------------------------------------------------------------------------
.. datasheet.rst  larlna, trimmed 2 to 6 GHz LNA macro on IHP SG13G2
.. ---------------------------------------------------------------------------

=======================================
larlna, a trimmed 2 to 6 GHz LNA macro
=======================================

1. Design
=========

larlna is a low-noise amplifier hard macro on IHP SG13G2, the first gain
stage of each channel of a microwave imaging receiver. It amplifies 2 to
6 GHz from a 50 ohm source into a 50 ohm load, runs from 1.4 to 1.6 V (1.5 V
typical) over -20 to 85 C, and holds its noise figure at 4 GHz to at most
4 dB at the worst corner. Its bias current is trimmed once in production by
a 4-bit code, and a pin PD powers it down between frames or when its
channel is unused.

The gain stage Q1 is a common-emitter npn13G2 with collector-feedback
self-bias, drawn as two halves of Nx 8 in parallel. RB, from collector to
base, sets the base bias and the wideband input match, and Cin blocks the
source's DC. The collector is fed from VCCL through the trim ladder, RC and
the supply choke Lch, with RD across Lch; at DC Lch is a short, so the
ladder sets the collector current. The emitter returns through the
degeneration coil Le to VSSIN, a ground pin of its own, so that the current
of the buffer and the bypasses on VSS stays out of the input loop. An
emitter follower Q2 (Nx 6), AC-coupled from the collector through Cc and
biased by an rppd divider, drives OUT through Cout. Q2's collector and the
divider hang on VCCB, which an sg13_hv PMOS header of four rows (about 10
ohm) feeds from VCC. Both supplies are decoupled on chip by 14.7 pF that
returns to VSS through about 8 ohm, which damps the bond wires' resonance
with the bypass; VCC's bypass sits on VCCB, at Q2's collector. Both bypasses return at
the core's one VSS pin, where the load returns too: an inductance between
the follower's collector bypass and its load's ground would give its input
a negative resistance.

The trim ladder is a fixed branch of ten unit rsil segments and four binary
branches (two units in series, one unit, two and four in parallel), each
switched at its rail end by an sg13_hv PMOS: the fixed branch's (SFA and
SFB, 1200 um, about 8.5 ohm) from PD, the binary ones from the CODE pins
through four hv inverters on VCCL. A higher code gives more current. A weak
hv NMOS on each CODE pin and on PD, gated by VCCL, holds an open pin low, so
that an open code is code 0, the ladder's least current, and an open PD
leaves the part running.

Power-down takes every branch off its supply. PD, through two hv inverters
on VCCL, turns off the fixed branch's switch; pull-ups hold the four bit
switches' gates at VCCL while a footer opens the CODE inverters, so that no
CODE level turns a branch on; and an inverter on VCC turns off the buffer's
header, which cuts Q2's collector and its divider from VCC. No switch sits
in an RF path. Q1 and Q2 are then off with no collector-emitter voltage to
speak of (VCCB falls to VSS through the divider). An rppd tap from VCCL to SENSE lets
the tester hold VCCL while it reads the bias current. IN, OUT and SENSE each
carry a pair of the kit's 2 kV ESD diodes: IN's with both rails on VSSIN,
OUT's with both on VSS, SENSE's on VCCL and VSS.

::

     VCCL ──┬──────────────────────────  VCC ── header (PD) ── VCCB ──┬──────────────┐
            │ lna_sense: rppd ─► SENSE                              │              │
       lna_trim (CODE[3:0], PD, hv PMOS, rsil)                      rppd divider   Q2 npn13G2
            │ LADB                                                  │   base ◄─ Cc ┤ COL
            RC (rsil)                                  │              E2 ── RE ── VSS
            │ LT ──[Lch ∥ RD]── COL                                   └─ Cout ─► OUT
     IN ─ Cin ─► B ── RB ── COL
                 Q1A, Q1B npn13G2, E ──[Le]── VSSIN
     lna_esd at IN (VSSIN both rails), OUT (VSS both rails), SENSE (VCCL, VSS)

The macro is three drawn cells and two coils. The core (larlna_core) holds
the gain stage, the buffer and the trim ladder; the sense tap (lna_sense)
and the ESD pair (lna_esd, placed three times) are cells of their own, and
the coils Lch and Le lie outside all of them. spice/larlna.spice joins them.
The macro holds no logic: the code and PD are static pins and the only
digital parts are the hv inverters, pull-ups and footer of the trim and the
header's inverter, drawn at transistor level. The logic checks of the
sign-off (reset test, synthesis flow and a logic fault) therefore do not
apply; the power-down rows and their planted fault stand for them.

2. Pins
=======

The macro's pins are listed below with their places on the drawn cells, in
um from each cell's lower-left corner. The core's pins E, COL and LT go to
the coils. Section 8 gives the pins of the sense tap and the ESD pair, which
the integrator joins to these.

========  =========  ===========================================  ==============================================
pin       direction  function                                     place
========  =========  ===========================================  ==============================================
IN        input      RF input, AC-coupled on chip, from 50 ohm    core, left edge, y 27 to 39, Metal5
OUT       output     RF output, AC-coupled on chip, into 50 ohm   core, right edge, y 75 to 105, Metal5
VCC       supply     1.4 to 1.6 V: buffer, through its header     core, over the header, x 104 to 133.8,
                                                                  y 69.5 to 102, TopMetal1, from above
VCCL      supply     1.4 to 1.6 V: gain stage, ladder, inverters  core, top edge, x 81 to 171, TopMetal1
VSS       ground     both supplies' ground, output, substrate     core, right edge, x 249 to 259, y 177 to 208,
                                                                  TopMetal1
VSSIN     ground     return of Le alone, to the board's ground    off the cells: the far end of the Le coil
SENSE     analog     bias-sense tap of VCCL, held by the tester   sense tap, right edge, y 10.5 to 14, TopMetal1
CODE0..3  input      trim code, CODE0 least significant, static   core, top edge, x 181, 185, 189, 193, Metal2
PD        input      power-down, high for power-down              core, top edge, x 196.85 to 197.15, Metal2
E         coil       Q1 emitter, to Le                            core, bottom edge, x 59.6 to 74.4, Metal3
COL       coil       Q1 collector, to Lch                         core, bottom edge, x 77 to 83, Metal3
LT        coil       ladder side of Lch                           core, bottom edge, x 88.1 to 99.9, Metal2
========  =========  ===========================================  ==============================================

The CODE pins take 1.2 V core logic (high level 1.08 to 1.32 V at the
corners) or VCC-level logic. An open CODE pin reads 0: each is held low by
a 0.3 um by 10 um hv NMOS gated by VCCL, which takes at most 1.9 uA from a
driven pin (fast_cold). PD takes the same logic levels and has the same
pull-down: an open PD reads low, and the part runs.

The macro's state for each level of PD and the CODE pins is given below.

=====  ===========  ==========================================================
PD     CODE0..3     state
=====  ===========  ==========================================================
low    n            running at code n: the fixed branch, the bits of n and
                    the buffer on
open   n            as PD low
low    open         running at code 0, the ladder's least current
high   any or open  powered down: every branch and the buffer's header off,
                    each supply's current in nA (section 7.5)
=====  ===========  ==========================================================

3. Electrical characteristics
=============================

The table below gives every row of the specification and every row of the
project's own, with its limit, its figure at the typical corner, its worst
figure and where that worst lies. The figures come from the last ``signoff
run`` of each configuration in signoff/: larlna.toml for the macro, and
larlna_core.toml, lna_sense.toml and lna_esd.toml for each drawn cell
alone. ``make datasheet`` (scripts/datasheet_tables.py) writes the tables
from those runs.

The rows run at these corners:

- Every row of the macro runs at all five corners of section 4, at the code
  that the production trim picks for the corner's process, except those
  below.
- amplify_tt, power, iip3 and nf_stretch run at tt alone, as the
  specification names them.
- trim, trim_spread and sense_alone run at 1.5 V and 27 C, the tester's
  conditions, at the processes of tt, slow_hot, fast_cold and
  slow_hot_fast_rc (slow_cold's process is slow_hot's), each over 20
  fixed-seed mismatch samples.
- board_k, board_delta, board_s11 and board_s21 run on the board deck, with
  each ground pin's bond at its worst (section 7.3); every other deck takes
  the nominal bonds.
- views_noise_parameters compares, at every corner, the NF at 50 ohm that
  the Touchstone noise parameters give, read back by scikit-rf, with the
  noise deck's from 1 to 9 GHz.
- The rows of the drawn cells alone (core_s21, tap_resistance,
  pad_capacitance, clamp_above and clamp_below) run at tt, slow_hot and
  fast_cold.

In the source column, "extracted layout" is ngspice on the extracted netlist
of every drawn cell: the core extracted by Magic with its wire and via
resistance and capacitance, the sense tap with its capacitance, and the ESD
pairs on the project's netlist of their drawing, the kit's diode
subcircuits with the wiring's capacitance estimated and checked against
Magic's (Magic extracts no ESD diode); "ESD pair alone, estimated" is the
pair alone on that netlist. No row of the macro is simulated on a
schematic. Magic extracts no resistance in the wires that touch an
npn13G2, and it ties each transistor's base to the head of RB (Q1) or RTOP
(Q2), so that the head's contacts stand in the extracted base path (1.60
ohm from Cin's plate against 0.28 ohm drawn for Q1). The extracted figures
are therefore slightly pessimistic. Every NF from .noise reads 0.2 to 0.3 dB
high, because ngspice's VBIC places the thermal noise of rbp across re; the
model follows it. "model" is the hybrid-pi model of section 9, whose values
come from block simulations of that same extracted netlist. trim_spread and
the rows marked stretch gate nothing.

.. begin table characteristics

========================  =====================================  ==========  ==========  ============================  =========================  ========================  ======================================================================================================
row                       limit                                  typical     worst       worst at                      source                     run                       about
========================  =====================================  ==========  ==========  ============================  =========================  ========================  ======================================================================================================
amplify_tt                at least 9 dB                          12.45 dB    12.45 dB    tt                            extracted layout           signoff/larlna.toml       transient gain at 4 GHz, -30 dBm from 50 ohm, at typical alone
amplify                   at least 9 dB                          12.45 dB    9.898 dB    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       transient gain at 4 GHz, -30 dBm from 50 ohm, at every corner
s21                       at least 9 dB                          12.29 dB    9.892 dB    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       least S21 from 2 to 6 GHz, 50 ohm behind 80 fF into 50 ohm with 100 fF
s11                       at most -9 dB                          -13.82 dB   -11.93 dB   slow_hot                      extracted layout           signoff/larlna.toml       greatest S11 from 2 to 6 GHz
nf                        at most 4 dB                           2.523 dB    3.648 dB    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       noise figure at 4 GHz from .noise, source at 290 K
stability_k               at least 1                             5.122       4.035       fast_cold                     extracted layout           signoff/larlna.toml       least Rollett K from 0.1 to 30 GHz
stability_delta           at most 1                              0.9494      0.9693      fast_cold                     extracted layout           signoff/larlna.toml       greatest \|Delta\| from 0.1 to 30 GHz
startup                   at most 2 %                            0 %         0 %         tt                            extracted layout           signoff/larlna.toml       collector current 1 us after a 10 ns supply ramp, against its final value
vce                       at most 1.4 V                          1.049 V     1.101 V     fast_cold                     extracted layout           signoff/larlna.toml       greatest collector-emitter voltage of any npn13G2, start-up included
trim                      at most 5 %                            1.614 %     1.728 %     slow_hot_fast_rc, 20 samples  extracted layout           signoff/larlna.toml       collector current after trim against its target, at 1.5 V and 27 C
trim_spread               none (stretch)                         1.680 %     15.70 %     fast_cold, 20 samples         extracted layout           signoff/larlna.toml       collector current at code 8 against the target, printed beside the trimmed figure
power                     at most 20 mW                          16.98 mW    16.98 mW    tt                            extracted layout           signoff/larlna.toml       supply power at the end of the start-up transient
model_nf                  at most 0.5 dB                         0.1348 dB   0.1867 dB   slow_hot_fast_rc              model against extracted    signoff/larlna.toml       model NF at 4 GHz against the transistor NF at the same corner
iip3                      at least -12 dBm (stretch)             -6.520 dBm  -6.520 dBm  tt                            extracted layout           signoff/larlna.toml       input IP3 from two tones at 4.0 and 4.1 GHz
nf_stretch                at most 3.5 dB (stretch)               2.523 dB    2.523 dB    tt                            extracted layout           signoff/larlna.toml       noise figure at 4 GHz, typical corner
sense_alone               at most 0.5 %                          0.1382 %    0.2455 %    slow_hot_fast_rc, 20 samples  extracted layout           signoff/larlna.toml       bias-sense reading over RT times Ic of Q1, at the trimmed code
below_band_peak           at most 0.1 dB                         0.0583 dB   0.0881 dB   slow_hot                      extracted layout           signoff/larlna.toml       greatest S21 from 0.1 to 2 GHz over the greatest S21 from 2 to 6 GHz
views_noise_parameters    at most 0.1 dB                         0.0001 dB   0.0003 dB   slow_hot_fast_rc              extracted layout           signoff/larlna.toml       greatest gap, 1 to 9 GHz, between NF at 50 ohm from the Touchstone noise parameters and the noise deck
pd_vcc                    at most 1000 nA                        1.846 nA    2.873 nA    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       VCC's current in power-down
pd_vccl                   at most 1000 nA                        9.943 nA    13.92 nA    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       VCCL's current in power-down
pd_isolation              at least 30 dB                         42.75 dB    41.64 dB    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       least loss from IN to OUT in power-down, 2 to 6 GHz
pd_wake                   at most 2 %                            0 %         0 %         tt                            extracted layout           signoff/larlna.toml       collector current 1 us after PD falls, against its value 3 us after
pd_vce                    at most 1.4 V                          1.080 V     1.105 V     fast_cold                     extracted layout           signoff/larlna.toml       greatest collector-emitter voltage of any npn13G2 through power-down and both edges of PD
board_k                   at least 1                             7.761       6.966       fast_cold                     extracted layout           signoff/larlna.toml       least Rollett K from 0.1 to 30 GHz, at the worst bonding
board_delta               at most 1                              0.9494      0.9693      fast_cold                     extracted layout           signoff/larlna.toml       greatest \|Delta\| from 0.1 to 30 GHz, at the worst bonding
board_s11                 at most -9 dB                          -13.32 dB   -11.59 dB   slow_hot                      extracted layout           signoff/larlna.toml       greatest S11 from 2 to 6 GHz, at the worst bonding
board_s21                 at least 9 dB                          11.94 dB    9.585 dB    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       least S21 from 2 to 6 GHz, at the worst bonding
coil_tolerance_s21        at least 9 dB                          11.49 dB    9.116 dB    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       least S21 from 2 to 6 GHz, Le 10 % high and Lch 10 % low
coil_tolerance_nf         at most 4 dB                           2.584 dB    3.773 dB    slow_hot_fast_rc              extracted layout           signoff/larlna.toml       noise figure at 4 GHz from .noise, Le 10 % high and Lch 10 % low
coil_tolerance_le         at least 0.3299 nH, at most 0.3301 nH  0.3300 nH   0.3300 nH   tt                            extracted layout           signoff/larlna.toml       Le simulated in the tolerance run, coil and VSSIN's pin
coil_tolerance_lch        at least 2.699 nH, at most 2.701 nH    2.700 nH    2.700 nH    tt                            extracted layout           signoff/larlna.toml       Lch simulated in the tolerance run
coil_tolerance_noise_le   at least 0.3299 nH, at most 0.3301 nH  0.3300 nH   0.3300 nH   tt                            extracted layout           signoff/larlna.toml       Le simulated in the noise deck's tolerance run
coil_tolerance_noise_lch  at least 2.699 nH, at most 2.701 nH    2.700 nH    2.700 nH    tt                            extracted layout           signoff/larlna.toml       Lch simulated in the noise deck's tolerance run
model_nf_4g               at most 4 dB                           2.388 dB    3.461 dB    slow_hot_fast_rc              model                      signoff/larlna.toml       the hybrid-pi model's NF at 4 GHz, at the specification's NF limit
core_s21                  at least 9 dB                          12.53 dB    10.53 dB    slow_hot                      extracted core alone       signoff/larlna_core.toml  least S21 from 2 to 6 GHz of the core with its coils at code 8
tap_resistance            at least 1 kohm, at most 3 kohm        2.125 kohm  1.910 kohm  fast_cold                     extracted tap alone        signoff/lna_sense.toml    DC resistance of the tap from VCCL to SENSE
pad_capacitance           at most 90 fF                          82.03 fF    84.76 fF    slow_hot                      ESD pair alone, estimated  signoff/lna_esd.toml      capacitance that the pair adds at its pad at 4 GHz, pad at 0 V, VDD rail on the supply as at SENSE
clamp_above               at most 1.2 V                          0.9405 V    0.9883 V    fast_cold                     ESD pair alone, estimated  signoff/lna_esd.toml      pad above VDD with 5 mA forced into it
clamp_below               at most 1.2 V                          0.9229 V    0.9772 V    fast_cold                     ESD pair alone, estimated  signoff/lna_esd.toml      pad below VSS with 5 mA drawn out of it
========================  =====================================  ==========  ==========  ============================  =========================  ========================  ======================================================================================================

.. end table characteristics

4. Figures at every corner
==========================

The corners are those of the specification: tt (tt, 1.5 V, 27 C), slow_hot
(ss and wcs, 1.4 V, 85 C), fast_cold (ff and bcs, 1.6 V, -20 C), slow_cold
(ss and wcs, 1.4 V, -20 C) and slow_hot_fast_rc (ss, wcs bipolars, bcs
passives, 1.4 V, 85 C). The table below gives the figures that each bench
printed at each corner in the same run of signoff/larlna.toml, with the
model's figures beside the transistors'. The S-parameters are referred to
the pads, with 50 ohm behind 80 fF at IN and 50 ohm with 100 fF at OUT.

.. begin table corners

=============================  ======  ========  =========  =========  ================
figure                         tt      slow_hot  fast_cold  slow_cold  slow_hot_fast_rc
=============================  ======  ========  =========  =========  ================
trimmed code                   8       13        4          13         6
S21 min, 2 to 6 GHz (dB)       12.29   10.54     13.16      12.14      9.89
S21 min, model (dB)            12.37   10.67     13.18      12.30      9.92
S11 max, 2 to 6 GHz (dB)       -13.82  -11.93    -12.06     -13.66     -12.25
S11 max, model (dB)            -14.46  -11.96    -12.52     -13.81     -12.49
S22 max, 2 to 6 GHz (dB)       -4.22   -6.06     -2.96      -4.78      -5.12
S22 max, model (dB)            -3.92   -5.77     -2.64      -4.49      -4.80
Rollett K min, 0.1 to 30 GHz   5.12    6.53      4.03       5.34       6.81
abs(Delta) max, 0.1 to 30 GHz  0.949   0.919     0.969      0.931      0.949
NF at 4 GHz (dB)               2.52    3.33      1.95       2.35       3.65
NF at 4 GHz, model (dB)        2.39    3.16      1.83       2.24       3.46
NFmin at 4 GHz, model (dB)     2.14    2.76      1.68       1.95       3.10
Rn at 4 GHz, model (ohm)       18.7    28.8      12.3       18.4       29.9
transient gain at 4 GHz (dB)   12.45   11.04     13.15      12.34      9.90
VCE max of any npn13G2 (V)     1.049   0.962     1.101      1.065      0.974
supply power (mW)              16.98   12.05     24.39      13.39      13.21
=============================  ======  ========  =========  =========  ================

.. end table corners

No limit covers S22. It is poorest at fast_cold, which the stage that
follows sees as its source. The supply power is a row at tt alone; the other
corners' figures are printed for the supply's design.

5. Curves
=========

The curves below are S21, S11, S22 and NF of the extracted layout at each
corner, at its trimmed code, with the ESD pairs in place. They come from
``make views`` (a Touchstone file and an NF sweep of every corner, written
to build/views) and ``make curves``, which draws them.

.. image:: curves_corners.png
   :alt: S21, S11, S22 and NF of the extracted layout at every corner

NF rises below 2 GHz, outside the band; the limit applies at 4 GHz alone.

Each Touchstone file (larlna_CORNER.s2p, version 1, 50 ohm) carries the noise
parameters in its noise block at every frequency of its S-parameters, from
0.1 to 30 GHz: NFmin in dB, the magnitude and angle of the optimum source
reflection Gamma_opt, and Rn/50, all for a source at 290 K. They come from
ngspice's S-parameter analysis with noise on the sparam deck, which takes
the source at the circuit's temperature. The views bench therefore refers
NFmin and Rn to 290 K through the two-port's noise temperature: F - 1 and Rn
scale by T/290, and Gamma_opt does not change. The bench reads each file back
with scikit-rf and compares its NF at 50 ohm with the noise deck's at every
frequency from 1 to 9 GHz, and row views_noise_parameters holds the greatest
difference to 0.1 dB at every corner. The figures carry the same VBIC
placement of rbp's noise as every NF from .noise (section 3).

The table below gives the noise parameters at tt and at the corner with the
greatest NFmin at 4 GHz, from ``make views`` on the extracted layout.

.. begin table noise_parameters

================  ===============  ==========  ==============  ===========  ========
corner            frequency (GHz)  NFmin (dB)  abs(Gamma_opt)  angle (deg)  Rn (ohm)
================  ===============  ==========  ==============  ===========  ========
tt                2                2.28        0.302           51.3         20.4
tt                4                2.28        0.298           58.6         19.3
tt                6                2.27        0.323           71.5         18.5
slow_hot_fast_rc  2                3.39        0.324           50.9         34.3
slow_hot_fast_rc  4                3.29        0.322           60.2         31.2
slow_hot_fast_rc  6                3.23        0.344           73.7         28.7
================  ===============  ==========  ==============  ===========  ========

.. end table noise_parameters

6. Production trim
==================

The tester trims each part once, at 1.5 V and 27 C, with the macro biased
as in use and both RF ports terminated in 50 ohm. It feeds VCCL through its
reference resistor RT of 10.00 ohm and holds SENSE at 1.5 V with a
force-sense loop, so that the tap carries no current. The voltage across RT
is the bias-sense reading, RT times the gain stage's collector and base
currents; the base current is under 0.3 % of the collector's.

The procedure, larlna/trim.py, runs as follows:

1. Read the bias-sense voltage at code 8.
2. Predict the current at every code as the reading over RT times the trim
   table's ratio, and pick the code nearest the target of 7.0 mA.
3. Read again at that code; the part passes if the current is within 4 % of
   the target.
4. Otherwise try the next code toward the target once, and fail the part if
   it misses again.

A reading that implies less than a quarter or more than four times the
target (an open part reads near 0 V, a shorted one far above) fails the part
like a missed verification: the procedure raises TrimFailure, which carries
the readings taken, the one out of range included. Only malformed input
raises TrimError: a missing, non-numeric, non-finite or negative reading (no
part drives current back into the tester's supply, so a negative reading
means a tester fault), or a bad RT, target, window or table. A tester
program can therefore bin a TrimFailure as a failed part and keep TrimError
for its own faults. The trim table, larlna/trim_table.csv, is Ic(code)/Ic(8)
of the core as signoff extracts it, with its wire and via resistance, at tt,
1.5 V and 27 C, written by scripts/make_trim_table.py (``make table``) with
the schematic's ratios beside it for the reader; the procedure uses the
extracted ratio alone. The table below copies it.

.. begin table trim_table

====  ========  =========  ====  ========  =========
code  Ic/Ic(8)  schematic  code  Ic/Ic(8)  schematic
====  ========  =========  ====  ========  =========
0     0.7456    0.7430     8     1.0000    1.0000
1     0.7784    0.7762     9     1.0302    1.0308
2     0.8115    0.8092     10    1.0608    1.0612
3     0.8436    0.8417     11    1.0904    1.0914
4     0.8760    0.8740     12    1.1203    1.1213
5     0.9075    0.9060     13    1.1493    1.1510
6     0.9393    0.9376     14    1.1787    1.1804
7     0.9701    0.9690     15    1.2071    1.2095
====  ========  =========  ====  ========  =========

.. end table trim_table

The largest step is 3.32 % of Ic(8), so the pick lands within half of it,
1.7 %, of the target where the table holds. The sign-off's trim row holds the
trimmed current within 5 % across 20 mismatch samples at each process
corner (section 3). The typical part reads 6.93 mA at code 8 and trims to
code 8.

``make trim-record`` runs the trim over 100 fixed-seed samples at each
process corner on the extracted layout and writes the codes picked, the
range left beyond them and the spread before and after trim to
doc/trim_record.rst. Over 100 samples each, tt trims to code 8 or 9,
slow_hot to 13 or 14, fast_cold to 4 and slow_hot_fast_rc to 5 or 6, so at
every process at least one step of range is left at both ends, and every
sample ends within 1.81 % of the target.

7. Integration
==============

7.1 Supplies and power-up
-------------------------

VCCL needs its own pad, and joins VCC off chip only after trim, so that the
tester's reading is the gain stage's current alone; an on-chip tie of VCCL to
VCC would move it by tens of percent (row sense_alone). In use the two are
one supply and rise together, the case of the start-up row. In use SENSE is
left open.

Bring VCCL up with or before VCC. The trim inverters and the pull-downs
sit on VCCL, so the ladder follows the code whenever it has a supply, an
open CODE pin is code 0 and an open PD leaves the part running. With the
CODE pins and PD open, ``make power-order`` (extracted, every corner and
crossing) finds no path above the trimmed part's current by more than
2.2 % in either order: 7.60 mA peak in Q1 at fast_cold with VCCL first,
against RC's lifetime rating of 10.5 mA. With VCC first the open pins have
followed VCC up when VCCL ramps, and PD holds every branch off until the
pull-downs take all the pins low together (the current-density record,
section 4). A PD driven low with open CODE pins and VCC first was not run;
it would leave the CODE pins at code 15 until the pull-downs act. A driven
CODE pin sets its code in either order. An unpowered macro draws nothing
from a driven CODE pin or PD: the pull-downs and the inverters' gates are
off with VCCL down.

The table below gives each supply's current after trim at tt, from ``make
supplies``: the start-up bench at the code that the trim picks for the tt
process, on the extracted layout, at each temperature and supply.

.. begin table supplies

========  =================  =================  =================  ==================  ==================  ==================
temp (C)  VCC at 1.4 V (mA)  VCC at 1.5 V (mA)  VCC at 1.6 V (mA)  VCCL at 1.4 V (mA)  VCCL at 1.5 V (mA)  VCCL at 1.6 V (mA)
========  =================  =================  =================  ==================  ==================  ==================
-20       3.80               4.68               5.57               6.25                7.44                8.63
27        3.66               4.42               5.19               5.88                6.90                7.94
85        3.54               4.19               4.85               5.55                6.42                7.31
========  =================  =================  =================  ==================  ==================  ==================

.. end table supplies

The supply power is a row at tt, 1.5 V and 27 C alone; at 1.6 V it reaches
21.0 mW at 27 C and 22.7 mW at -20 C (``make supplies``, extracted).

7.2 Protection
--------------

IN, OUT and SENSE each carry one lna_esd, the kit's diodevdd_2kv and
diodevss_2kv: a diode from the pin to the pair's VDD rail and one from its
VSS rail to the pin. IN and OUT sit at 0 V DC behind Cin and Cout, so each
pair has both rails on the ground of its own loop, IN's on VSSIN and OUT's
on VSS: the two diodes clamp the pin at about 0.7 V either side of that
ground, powered or not, and a discharge goes straight into its ground pad.
SENSE's pair sits on VCCL and VSS and leans on the chip's supply clamps.
The kit states the pair's rating only in the devices' names, 2 kV; the
kit's layout rules (SG13G2 Layout Rules, section 6.8, ESD Protection
Devices) defer the protection level to ESD documents that the kit does not
hold, and no test model or current is given. SENSE's pair, with one diode
reverse-biased by VCCL, adds 80 to 85 fF at its pin at 4 GHz (row
pad_capacitance), of which 51 to 56 fF is the junctions and 28 fF the metal
of the kit's cells and straps. IN's and OUT's pairs, with both diodes at
zero bias, add more and fail the row's 90 fF. A pad then adds only its own
capacitance.

A pair on a supply couples its pin, through those femtofarads, to whatever
that rail carries. IN's pair on VCC carried the buffer's supply current
back into the input (K 0.74 at fast_cold, design note 29); on VCCL, K at
fast_cold with the worst bonding was 3.6, and a bypass from VCCL to VSSIN
beside the pair cost 0.3 to 0.4 dB of S21 (design note 35). When the pairs
were first placed, with IN's on VCCL, they cost 0.23 to 0.33 dB of S21,
0.05 to 0.09 dB of NF and up to 4.4 dB of S11 (slow_hot) against the design
before them; section 3 gives the rows with the pairs as they now sit.

7.3 Grounds
-----------

The S-parameters and NF are specified with the 50 ohm source and the 80 fF
input pad on the board's ground, to which VSSIN is bonded, and with the
load and its 100 fF on VSS, as the next stage on the same chip, whose
ground joins VSS at its pin. Every bench, the locked ones included, uses
that reference, and gives each ground pin a bond of its own to the board's
ground. The bonding below is the one the benches simulate; the row decks
take the nominal bonds, and the board deck (rows board_k, board_delta,
board_s11 and board_s21) takes each at its worst.

========  ============================================  =======  =======
pin       bond                                          nominal  worst
========  ============================================  =======  =======
VSS       several ground pads in parallel               0.2 nH   0.5 nH
VSSIN     a pad of its own, with down-bonds or a bump   0.1 nH   0.11 nH
VCC       a pad and wire, with 0.5 ohm                  1 nH     1 nH
VCCL      a pad of its own and wire, with 0.5 ohm       1 nH     1 nH
========  ============================================  =======  =======

The core has one VSS pin, on TopMetal1 over the column at its right edge
(section 2). Both bypasses' damping resistors return onto it, the buffer's
under its lower end, and with the load returning at the same pin the
buffer's loop closes on the chip: in the sign-off run K is 4.03 on the row
decks and 6.97 at the worst bonding (both fast_cold), both on the
extracted layout. Bonding a bypass's return apart from the load's would undo
that: on this layout a 1 nH pad in the VCC bypass's return alone gives K
-0.22 at fast_cold on the row deck and -0.72 at the worst bonding (``make
returns``), and no pin of the core allows it. VCC's pin sits over Q2's collector, where
the extraction places the collector. The returns on the chip that the
extraction cannot see are given in the current-density record, section 3.3,
with their effect; RE's and Q1's substrate ring's, 0.25 nH each by hand,
are not benched and stand in signoff/pending. The VSS return swept from 0
to 0.5 nH at fast_cold, and both ports on the board's ground as on a test
chip, are recorded in the crossings record.

7.4 Coils and connections
-------------------------

The coils are the integrator's and sit outside the drawn cells, on the
core's pins at its bottom edge. Lch is 3 nH from LT to COL. Le counts the
emitter's whole path from Q1's pin to the board's ground and is 0.3 nH: a
coil of 0.2 nH from E to VSSIN and 0.1 nH of VSSIN's bond to the board,
which needs several down-bonds or a bump. The benches model each coil as L
with a series loss for a Q of 12 at 2.4 GHz (3.8 ohm for Lch, 0.25 ohm for
the Le coil), and VSSIN's bond as an ideal 0.1 nH. The kit has no inductor
model, so a drawn coil needs its own model before the figures of section 3
apply to it. Rows coil_tolerance_s21 and coil_tolerance_nf hold S21 and NF
with Le 10 % high and Lch 10 % low, the direction that costs gain, and the
benches print the Le and Lch that they simulated, which rows
coil_tolerance_le, coil_tolerance_lch, coil_tolerance_noise_le and
coil_tolerance_noise_lch hold.

Each wire between the drawn cells and the coils counts in its coil. The
table below gives the largest inductance that each connection may add to
the nominal coils, from the coil-tolerance rows (Le 0.33 nH, Lch 2.7 nH)
and from the coils' other direction in ``make crossings`` (Le 0.27 nH, Lch
3.3 nH), both on the extracted layout at every corner. The connections
between the drawn cells are simulated with no inductance; they are not
swept, so the cells are meant to abut.

=============================  ===================  =========================================
connection                     largest added        basis
=============================  ===================  =========================================
E to the Le coil               0.03 nH              rows coil_tolerance_s21 and
                                                    coil_tolerance_nf (Le 0.33 nH with
                                                    VSSIN's 0.1 nH bond)
VSSIN's bond to the board      counted in Le        as E
LT and COL to the Lch coil     0.3 nH together      ``make crossings``, Le 0.27 nH and Lch
                                                    3.3 nH (S11 -10.6 dB, K 4.09 worst);
                                                    the rows hold down to Lch 2.7 nH
IN, OUT, SENSE to their pairs  none simulated       cells abut; grounds below
VCCL and SENSE, core to tap    none simulated       cells abut
=============================  ===================  =========================================

The rows hold for coils within 10 % of their nominal values, each coil
with its wires: Le from 0.27 to 0.33 nH and Lch from 2.7 to 3.3 nH. Two
combinations were run, Le high with Lch low (the coil-tolerance rows, S21
9.12 dB and NF 3.77 dB at slow_hot_fast_rc) and Le low
with Lch high (``make crossings``). A coil outside that band is outside the
datasheet: at 20 % in the costly direction S21 at slow_hot_fast_rc fell to
8.76 dB on the landed core (design review, L6).

The grounds of the ESD pairs and of the sense tap run from the cells to
their pins beside the core; spice/larlna.spice carries each at its length
at about 1 nH/mm, and the table below gives the lengths that the benches
simulate, which the integrator's routes must not exceed.

=========================================  ===========  ==========
route                                      length       simulated
=========================================  ===========  ==========
IN's pair, both rails, to VSSIN            100 um       0.1 nH
OUT's pair, both rails, to the VSS pin     100 um       0.1 nH
sense tap and SENSE's pair, VSS, to the    250 um       0.25 nH
VSS pin
=========================================  ===========  ==========


7.5 Power-down
--------------

PD high switches off the ladder's fixed branch and every bit branch, and
the buffer's header; PD low brings the part back at its trimmed code. The
CODE pins may stay at the trimmed code in power-down. IN stays at VSSIN's
0 V behind its ESD pair, whose two diodes both sit on VSSIN, so the window
in which neither conducts is about 0.7 V either side of VSSIN whether the
part is up or down, and a neighbouring channel's signal does not
forward-bias them until it reaches that.

The table below gives the power-down figures of every corner from the
sign-off run of section 3 (the pd bench, benches/pd.sp, through the bench
driver, on the extracted layout at the trimmed code). Each supply's current
is the average over the fifth microsecond after PD rises, in the
transient; the isolation is the least loss from IN to OUT with PD high
from 2 to 6 GHz; the wake-up time runs from PD's falling edge until Q1's
current first reaches 98 % of its value 3 us later, and the error is that
current 1 us after the edge against the same value. VCE is the greatest
over power-down and both edges.

.. begin table power_down

====================================  =====  ========  =========  =========  ================
figure                                tt     slow_hot  fast_cold  slow_cold  slow_hot_fast_rc
====================================  =====  ========  =========  =========  ================
trimmed code                          8      13        4          13         6
VCC in power-down (nA)                1.846  2.870     1.904      1.668      2.873
VCCL in power-down (nA)               9.94   13.67     8.79       8.46       13.92
isolation IN to OUT, 2 to 6 GHz (dB)  42.8   42.0      43.9       41.9       41.6
Ic 1 us after PD falls, error (%)     0.000  0.000     0.000      0.000      0.000
Ic after wake-up (mA)                 6.894  5.527     8.744      6.259      5.645
Ic within 2 % after PD falls (ns)     37     67        25         56         59
VCE max over PD's edges (V)           1.080  0.963     1.105      1.067      0.974
====================================  =====  ========  =========  =========  ================

.. end table power_down

The current of each supply in power-down at tt against temperature and
supply is given below, from ``make supplies`` (the pd bench at the trimmed
code, extracted layout).

.. begin table power_down_supplies

========  =================  =================  =================  ==================  ==================  ==================
temp (C)  VCC at 1.4 V (nA)  VCC at 1.5 V (nA)  VCC at 1.6 V (nA)  VCCL at 1.4 V (nA)  VCCL at 1.5 V (nA)  VCCL at 1.6 V (nA)
========  =================  =================  =================  ==================  ==================  ==================
-20       1.665              1.782              1.898              8.468               8.595               8.749
27        1.727              1.846              1.961              9.826               9.949               10.232
85        5.159              5.315              5.477              17.305              17.684              19.532
========  =================  =================  =================  ==================  ==================  ==================

.. end table power_down_supplies

The same run gives the wake-up and the edges at tt over temperature and
supply. Q1's current is within 2 % 30 to 48 ns after PD falls (48 ns at
85 C and 1.4 V) and 0.000 % off 1 us after, and the isolation stays at
42.7 to 42.8 dB. The greatest VCE over PD's edges is 1.35 V at -20 C and
1.6 V, within the 1.4 V limit by 0.05 V; at the locked corners it is
1.105 V or less.

8. Layout
=========

The macro's drawn cells are listed below, each DRC and LVS clean in its own
configuration and each with a LEF abstract that ``make layout`` writes from
its layout (build/layout/CELL.lef), held to the layout by the sign-off's lef
check. The kit's KLayout deck, which the drc check runs, does not report a
space under 0.22 um beside wide Metal1 (M1.e) or under 0.24 um beside wide
Metal2 (M2.e): run by hand, it passes two Metal1 lines 1 um wide and 0.18 um
apart. A script run by hand that measures the space beside wide metal (M1.e
to M5.e, M1.f to M5.f) finds none too small in the three cells as drawn now
(larlna design notes, note 49); CI does not run it.

===========  ================  =========  ========================================
cell         size (um)         placed     configuration
===========  ================  =========  ========================================
larlna_core  259 by 422        once       signoff/larlna_core.toml
lna_sense    10 by 14          once       signoff/lna_sense.toml
lna_esd      22.56 by 37.05    3 times    signoff/lna_esd.toml
===========  ================  =========  ========================================

In the core the stage sits bottom left, the buffer bottom right and the trim
ladder on top; its pins are given in section 2. The pins of the other two
cells, all on TopMetal1, are given below with the origin at each cell's
lower-left corner.

=========  =====  =================================
cell       pin    place (um)
=========  =====  =================================
lna_sense  VCCL   x 4.7 to 10, y 0 to 3.5
lna_sense  SENSE  x 4.7 to 10, y 10.5 to 14
lna_sense  VSS    x 0 to 3, y 0 to 14
lna_esd    VDD    x 0 to 3.6, y 3.7 to 33.3
lna_esd    PAD    x 9.46 to 13.06, y 7.7 to 29.3
lna_esd    VSS    x 18.96 to 22.56, y 3.7 to 33.3
=========  =====  =================================

The cells are placed as the benches simulate them, with no inductance
between their signal pins: the sense tap on the core's top edge, its VCCL
pin on the core's, with SENSE's pair beside it on VCCL; IN's pair against
the core's left edge at IN, its PAD on IN and both its VDD and VSS on
VSSIN; OUT's pair against the right edge at OUT, its VDD and VSS on VSS.
The grounds of the pairs and of the tap reach their pins within the
lengths of section 7.4, and the pad of each pin joins its pair's PAD.

.. image:: larlna_core.png
   :alt: layout of the drawn core

9. System model
===============

larlna/model.py is a hybrid-pi model of the whole macro in its bench
fixture. Each npn13G2 is gm, rpi, Cbe, Cbc, rbx, rbi, re and rc with its
extrinsic base-collector and substrate capacitances, at its own junction
temperature. Around them stand RB, RC, RD, the ladder at its code, the MIMs,
the divider, RE, the damped bypasses, the coils with their loss, the
extracted capacitances and base feed, the pads, the source on the board's
ground, the load on VSS and the returns of VSS and VSSIN. Nodal analysis
gives the S-parameters, and each noise source (the thermal noise of every
resistance and coil loss, the base and collector shot noise) is carried to
the output to give the NF and the noise parameters.

The model bench (``python3 -m larlna.model_bench``, bench model) trims the
part, then runs three block simulations of the same netlist at the corner
and the trimmed code: the operating point of every npn13G2 and of the
ladder; one copy of each passive element, whose admittance gives its R, C or
L and its end capacitances; and two copies of each ESD pair at its pin's
bias, whose admittances give the pair's capacitances from its pin to its
rails and between the rails. The model takes each pair as those
capacitances: its diodes conduct fA, and their 6 to 8 ohm of series
resistance is left out. The bench joins the pieces into which the
extraction with resistance splits each net, takes the sense tap's wiring
from its extraction, and solves the extracted wires from Cin's plate to
Q1's bases for the base feed. It compares the model's NF at 4 GHz with the
noise deck's on the same netlist (row model_nf) and holds the model's own NF
to the specification's limit (row model_nf_4g).

ngspice's VBIC places the thermal noise of the parasitic base resistance rbp
across the emitter resistance. The model keeps that source where ngspice has
it, so that it follows the transistor figure; it adds 0.20 dB to the model's
NF at tt and 0.30 dB at slow_hot_fast_rc. These two figures come from the
model on the extracted core's block simulations, evaluated once more with
that source taken out by hand; that run is not kept. The model takes
each npn13G2's thermal noise at its junction temperature, about 5 K over the
ambient, where ngspice takes the ambient.

The sweeps that are too long for CI (the band at every corner, -20 to 85 C
in 5 C steps, the trim table predicted against the simulated one and the
noise parameters per corner) run with ``make sweeps`` on the extracted
layout, and the model sweeps record (doc/sweeps.rst) holds their figures.
The record was written again on the design with the power-down switches
and the header; its tables give the worst NF over temperature, the model's
error against the transistors at every point and the trim table predicted
against the simulated one.

10. Verification status
=======================

The sign-off of the macro and of each drawn cell ends SIGNOFF PASS in the
run that section 3 quotes. Five planted faults, each a patch that the
sign-off applies to a copy, are caught:

====================  ================================  ==================
fault                 slip                              caught by
====================  ================================  ==================
emitter_coil_decade   Le's coil written as 2n for 0.2n  row s21
coils_exchanged       Lch and Le values exchanged       row model_nf_4g
ladb_riser_short      the LADB riser of the core        LVS of the core
                      script stops 1 um below the trim
base_feed_single_via  Q1's base fed by one Via1, one    row nf
                      TopVia1 and a strap from one end
footer_gate_on_vccl   the CODE inverters' footer gated  row pd_vccl
                      from VCCL, so a CODE pin held
                      high keeps its bit switch on in
                      power-down
====================  ================================  ==================

The crossings of the ranges (fast and hot at 1.4 V, fast transistors with
slow passives, slow transistors with fast passives at 1.6 V and -20 C), the
VSS-return sweep and the coils' other direction were run outside CI with
``make crossings`` on the extracted layout; every row of the specification
held, and the project's below_band_peak held with nominal coils but not
with Le 10 % high and Lch 10 % low at two crossings, 0.104 dB worst
against 0.1 dB (the crossings record; signoff/pending). With both ports on
the board's ground, as on a test chip, K falls to -0.49 at 0.1 nH of VSS
return; the macro is specified with the load
on VSS. ``make returns`` reran the sparam and board decks with each ground
return on the chip changed in turn (the current-density record, section
3.3).

The high-current paths were checked against the process specification's
current densities with ``make currents``, on the schematic with the
power-down switches and the header (the ESD pairs draw no DC current), and
both supply orders with ``make power-order`` on the extracted layout (the
current-density record).

signoff/pending lists what is not yet met or built. Every row is met and
every part of the specification is built; the list holds the returns of RE
and of Q1's substrate ring, 0.25 nH each by hand, which the extraction joins
to VSS with no inductance and no bench carries (section 7.3), and the
project's below_band_peak at two crossings with the coils at their
tolerance (0.104 dB against 0.1 dB, the crossings record).
