<!-- ------------------------------------------------------------------------
     README.md  larlna, a trimmed 2 to 6 GHz LNA macro
     ------------------------------------------------------------------------ -->
# larlna

larlna is a trimmed 2 to 6 GHz low-noise amplifier hard macro on IHP SG13G2. It
is the first gain stage of each channel of a microwave imaging receiver, and it
runs from 1.4 to 1.6 V (1.5 V typical) over -20 to 85 C. Its headline limit is a
noise figure of at most 4 dB at 4 GHz at the worst corner.

## 1. Design

The gain stage Q1 is a common-emitter npn13G2 with collector-feedback self-bias,
drawn as two halves of Nx 8 in parallel (Q1A and Q1B), which halve the base
resistance of one Nx 10 for noise. RB, from collector to base, sets both the
base bias and the wideband input match. The collector is fed from VCCL through
the 4-bit trim ladder, RC and the supply choke Lch, so the ladder sets the
collector current. An emitter follower Q2 (Nx 6) on VCC, AC-coupled from the
collector, drives the 50 ohm output. The coils Lch (3 nH) and Le are lumped,
with Q of 12 at 2.4 GHz, and lie outside the drawn core. Le returns to VSSIN,
a ground pin of its own that keeps the input loop apart from the current of
the buffer and the bypasses on VSS. Le counts 0.3 nH from Q1's emitter to the
board's ground: a 0.2 nH coil and 0.1 nH of VSSIN's bond.

```
 VCCL ──┬─────────────────────────  VCC ──────────┬──────────────┐
        │ lna_sense: rppd ─► SENSE                │              │
   lna_trim (CODE[3:0], hv PMOS, rsil)            rppd divider   Q2 npn13G2 (EF)
        │ LADB                                    │   base ◄─ Cc ─┤ COL
        RC (rsil)                                 │              E2 ── RE ── VSS
        │ LT ──[Lch ∥ RD]── COL                                  └─ Cout ─► OUT
 IN ─ Cin ─► B ── RB ── COL
 (50 ohm, 80 fF pad)   Q1A, Q1B npn13G2, E ──[Le]── VSSIN
 lna_esd at IN and SENSE (VCCL, VSS) and at OUT (VCC, VSS)
```

The trim ladder is built from one unit rsil segment (w 1 um, l 158 um): a fixed
branch of nine units in parallel and four binary branches of two units in
series, one unit, two and four in parallel, each switched at its rail end by an
sg13_hv PMOS. Four hv inverters on VCCL drive the switch gates rail to rail from
the CODE pins, and a higher code gives more current. A weak hv NMOS on each CODE
pin, gated by VCCL, holds an open pin low, so an open code is code 0. At
production trim the tester reads the bias-sense voltage across its reference
resistor on VCCL at code 8, and the procedure in larlna/trim.py picks the code
from the simulated trim table and verifies it with a second reading; a part
whose reading lies outside the range fails, and only malformed input is an
error.

Both supplies are decoupled on chip by 14.7 pF that returns to VSS through an
rsil of about 8 ohm, which damps the resonance of the bond wires with the
bypass. Each damping resistor sits beside its capacitors and returns on every
metal level to a VSS column on the core's right edge. IN, OUT and SENSE each
carry a pair of the kit's 2 kV ESD diodes (lna_esd): IN's and SENSE's to VCCL
and VSS, OUT's to VCC and VSS. On VCC, IN's pair carried the buffer's supply
current back into the input and K fell below 1.

The macro is three drawn cells and two coils, each cell drawn in Magic by a
script in layout/ with its LEF abstract: the core (gain stage, buffer and trim
ladder), extracted with its wire and via resistance; the sense tap, extracted
with its capacitance; and the ESD pair, placed three times, whose extraction is
the project's netlist of the drawing, since Magic extracts no ESD diode. Q1's
base is fed along both base strips of both halves on full via arrays, 0.28 ohm
from Cin's plate by hand.

![Layout of the drawn core, 259 um by 422 um](doc/larlna_core.png)

## 2. Results

The table below gives each row of the specification at its worst corner, on
the extracted layout of every drawn cell. Each bench runs at the code that the
trim procedure picks for its corner's process. The source and the input pad
sit on the board's ground and the load on VSS (section 3). The figures come
from `signoff run signoff/larlna.toml` on this design, which simulates the core
extracted with its wire and via resistance, the sense tap extracted with its
capacitance and the three ESD pairs on the project's netlist of their drawing;
no row is simulated on a schematic.

| row | limit | extracted | worst corner |
|---|---|---|---|
| S21, 2 to 6 GHz | at least 9 dB | 9.95 dB | slow_hot_fast_rc |
| S11, 2 to 6 GHz | at most -9 dB | -11.6 dB | slow_hot |
| NF at 4 GHz | at most 4.0 dB | 3.47 dB | slow_hot_fast_rc |
| Rollett K, 0.1 to 30 GHz | above 1 | 5.58 | fast_cold |
| \|Delta\|, 0.1 to 30 GHz | below 1 | 0.973 | fast_cold |
| Ic 1 us after the ramp | within 2 % | 0.00 % | all |
| VCE of any npn13G2 | at most 1.4 V | 1.203 V | fast_cold |
| Ic after trim, 20 samples | within 5 % | 2.61 % | slow_hot |
| supply power | at most 20 mW | 16.7 mW | tt only |
| transient gain at 4 GHz, tt | at least 9 dB | 12.73 dB | tt only |
| transient gain at 4 GHz | at least 9 dB | 10.20 dB | slow_hot_fast_rc |
| IIP3 (stretch) | at least -12 dBm | -7.3 dBm | tt only |
| NF at 4 GHz (stretch) | under 3.5 dB | 2.40 dB | tt only |
| model NF against transistors | within 0.5 dB | 0.059 dB | slow_hot_fast_rc |
| model NF at 4 GHz (own row) | at most 4.0 dB | 3.41 dB | slow_hot_fast_rc |

Every NF from .noise reads 0.2 to 0.3 dB high, because ngspice's VBIC places
the thermal noise of rbp across re; the model follows it. Magic ties each
npn13G2's base to the head of the resistor on its base net, so that the
head's contacts stand in the extracted base feed (1.60 ohm from Cin's plate,
0.28 ohm of it drawn), which makes the extracted figures slightly
pessimistic. The ESD pairs cost 0.3 dB of S21 and 0.09 dB of NF at
slow_hot_fast_rc and 4.4 dB of S11 at slow_hot against the design before
them (datasheet, section 7.2). Three budgets of the plan are missed, though
the limits hold: S21 of 10.5 dB at every corner (9.95 dB at
slow_hot_fast_rc, this run), the extracted base feed of 1 ohm (1.60 ohm) and
the bypass returns of 0.05 nH (0.084 nH to the side pin by hand, about
0.3 nH through the VSS column to the bench's pin).

The configuration adds rows of its own, each met at every corner in the
same run. sense_alone holds the tester's reading to within 0.5 % of RT times
the collector current of Q1 (0.25 % worst, slow_hot_fast_rc). below_band_peak
holds S21 below 2 GHz to within 0.1 dB of the greatest in-band S21 (0.033 dB
worst, slow_hot). The board rows hold K, Delta, S11 and S21 on a bench of
their own with the source on the board's ground (K 5.58, S11 -11.6 dB, S21
9.95 dB worst). The coil-tolerance rows hold S21 and NF with Le 10 % high
and Lch 10 % low (9.23 dB and 3.53 dB worst, slow_hot_fast_rc), and the Le
and Lch that those runs simulated (0.33 and 2.7 nH). The model rows compare
the hybrid-pi model of larlna/model.py, fed by block simulations of the same
netlist, with the noise deck.

Each drawn cell passes DRC, LVS and its LEF check in a configuration of its
own, with one or more rows on the cell alone: signoff/larlna_core.toml (S21 of
the core with its coils at code 8, 10.40 dB worst, slow_hot),
signoff/lna_sense.toml (the tap's resistance, 1.91 to 2.35 kohm) and
signoff/lna_esd.toml (the pair's capacitance at its pad, 84.8 fF worst, and its
clamping with 5 mA forced, 0.99 V worst). The datasheet, doc/datasheet.rst,
gives every row with its source and run, the figures of every corner and the
integration, protection and trim details. What is not yet met or built would
be listed in signoff/pending, which is empty.

The main curves of the typical schematic at code 8 are shown below (`make
plots`, schematic, tt, 1.5 V, 27 C).

![S21, S11, Rollett K and NF of the typical schematic](doc/curves_tt.png)

## 3. Integration

The pins of the macro are listed below.

| pin | function |
|---|---|
| IN | RF input, 50 ohm, DC-blocked on chip |
| OUT | RF output, 50 ohm, DC-blocked on chip |
| VCC | buffer and divider supply, 1.4 to 1.6 V |
| VCCL | gain-stage supply through the trim ladder, and the code inverters' |
| VSS | ground of the supplies, the output and the substrate |
| VSSIN | return of Le alone, bonded to the board's ground |
| SENSE | bias-sense test pin, left open in use |
| CODE0 to CODE3 | trim code, CODE0 the least significant bit, 1.2 V or VCC-level logic; open reads 0 |

Each macro's VCCL must have its own pad and join VCC off chip, after trim. The
tester reads the gain stage's current through VCCL alone, so a wire from VCCL to
VCC on chip would put the buffer and divider into the reading and fail the trim.
Bring VCCL up with or before VCC: with VCC first, an open CODE pin that has
followed VCC up gives code 15 for up to 200 ns once VCCL rises (11.0 mA in Q1
for 97 ns at fast_cold, `make power-order`, extracted). IN, OUT and SENSE carry
the kit's 2 kV ESD diodes, which add 80 to 85 fF each; the chip's supply clamps
carry a discharge on from the rails.
The source and the input pad refer to the board's ground, to which VSSIN is
bonded through 0.1 nH; the load refers to VSS, as the next stage on the same
chip does. Every bench feeds VCC and VCCL through 0.5 ohm and 1 nH of pad and
wire, returns VSS to the board's ground through 0.2 nH and VSSIN through
0.1 nH. Le counts the emitter's whole path from Q1's pin to the board's
ground, 0.3 nH: a 0.2 nH coil and VSSIN's bond. With the source on the board's
ground, K stays above 2.0 at fast_cold for a VSS return from 0 to 0.5 nH;
with the load on the board's ground too, as on a test chip, K falls to -0.79
at 0.1 nH (extracted, doc/crossings.rst).

The core's pins E, COL and LT, at its bottom edge beside Q1, take the off-core
coils Le (E to VSSIN) and Lch (LT to COL); the wire to E may add 0.03 nH at
most. IN is on the core's left edge, OUT on its right edge, and VCC, VCCL and
CODE0 to CODE3 on its top edge. The sense tap and the three ESD pairs abut
the core at their pins (datasheet, section 8). VSS has
three pins on TopMetal1, one at the bottom edge and one beside each bypass on
the right edge; each wants a ground pad of its own, which keeps the bypass
returns near 0.05 nH (doc/current_density.rst).

## 4. Use

The commands below assume the machine's tools (ngspice, xschem, Magic, KLayout,
the IHP SG13G2 kit under PDK_ROOT) and the sign-off command `signoff`, which the
project needs and does not contain. Only a run whose last line is SIGNOFF PASS
is signed off; all four configurations in signoff/ end SIGNOFF PASS on this
commit.

```
make typical      # every bench at the typical corner, with its results
bash .ci/run      # the tests as CI runs them: pytest, then signoff run of every configuration
```

`make layout` builds the GDS and LEF of the core, the sense tap and the ESD
pair into build/layout from the layout scripts, and `make picture` the
committed doc/larlna_core.png from the core's GDS. `make hand BENCH=noise
CODE=5` runs one plain deck by hand at the typical corner with a given code
from 0 to 15, on the cells' schematics. `make table` rebuilds the committed trim
table larlna/trim_table.csv from the typical schematic, and `make plots` the
committed curves doc/curves_tt.png, which needs matplotlib. `make crossings`,
`make currents` and `make power-order` run the records kept outside CI
(doc/crossings.rst, doc/current_density.rst), and `make supplies` each
supply's current after trim against temperature and supply. `make views` writes
a Touchstone file with noise parameters and an NF sweep of the extracted
layout at every corner into build/views, `make curves` draws
doc/curves_corners.png from them (matplotlib), and `make sweeps` runs the
model over band, temperature and trim at every corner into doc/sweeps.rst.
`make datasheet` writes the figure tables of doc/datasheet.rst from the last
runs of `make test`, `make supplies` and `make views`. CI installs pytest,
numpy, scipy and scikit-rf, which the tests and the model import.

## 5. Files

The repository holds the following.

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna_stage, lna_buffer, lna_trim, lna_sense, lna_esd |
| spice/ | coil model, larlna_core and larlna above the leaves, and the ESD pair's extracted netlist |
| layout/ | Magic scripts of the core's three leaves, the core, the sense tap and the ESD pair, the npn13G2 PCell step and the GDS finishing step |
| benches/ | plain ngspice decks, their fixture and the configuration of the runs outside CI |
| larlna/ | trim procedure, trimmed bench driver, trim table, hybrid-pi model and its bench, views and sweeps benches |
| scripts/ | generators of the trim table, the curves, the layout picture, the sweeps record and the datasheet tables |
| signoff/ | sign-off configurations of the macro and of each drawn cell, locked limits and pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, crossings, current densities, sweeps, curves and layout picture |
