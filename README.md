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
   lna_trim (CODE[3:0], hv PMOS, rsil) ◄── VCC    rppd divider   Q2 npn13G2 (EF)
        │ LADB                                    │   base ◄─ Cc ─┤ COL
        RC (rsil)                                 │              E2 ── RE ── VSS
        │ LT ──[Lch ∥ RD]── COL                                  └─ Cout ─► OUT
 IN ─ Cin ─► B ── RB ── COL
 (50 ohm, 80 fF pad)   Q1A, Q1B npn13G2, E ──[Le]── VSSIN
```

The trim ladder is built from one unit rsil segment (w 1 um, l 158 um): a fixed
branch of nine units in parallel and four binary branches of two units in
series, one unit, two and four in parallel, each switched at its rail end by an
sg13_hv PMOS. Four hv inverters on VCC drive the switch gates rail to rail from
the CODE pins, and a higher code gives more current. At production trim the
tester reads the bias-sense voltage across its reference resistor on VCCL at
code 8, and the procedure in larlna/trim.py picks the code from the simulated
trim table and verifies it with a second reading.

Both supplies are decoupled on chip by 14.7 pF that returns to VSS through an
rsil of about 8 ohm, which damps the resonance of the bond wires with the
bypass. Each damping resistor sits beside its capacitors and returns on every
metal level to a VSS column on the core's right edge. The core (gain stage,
buffer and trim ladder) is drawn in Magic by the scripts in layout/ and
extracted with its wire and via resistance; the sense tap and the coils stay
outside it. Q1's base is fed along both base strips of both halves on full
via arrays, 0.28 ohm from Cin's plate by hand.

![Layout of the drawn core, 259 um by 422 um](doc/larlna_core.png)

## 2. Results

The table below gives each row of the specification at its worst corner, on
the schematic and on the extracted core. Each bench runs at the code that the
trim procedure picks for its corner's process. The source and the input pad
sit on the board's ground and the load on VSS (section 3). The extracted
figures come from `signoff run signoff/larlna.toml` in the CI run of this
design, which simulates the core's netlist extracted with its wire and via
resistance, with lna_sense on its schematic; signoff marks these rows "on the
schematic" because lna_sense is not drawn, and its report notes lna_sense
alone as simulated from SPICE. The schematic figures come from `signoff sim
signoff/larlna.toml BENCH --schematic` on the same design; the trim rows were
not rerun on the schematic.

| row | limit | schematic | extracted | worst corner |
|---|---|---|---|---|
| S21, 2 to 6 GHz | at least 9 dB | 10.82 dB | 10.25 dB | slow_hot_fast_rc |
| S11, 2 to 6 GHz | at most -9 dB | -12.6 dB | -13.2 dB | fast_cold |
| NF at 4 GHz | at most 4.0 dB | 3.10 dB | 3.38 dB | slow_hot_fast_rc |
| Rollett K, 0.1 to 30 GHz | above 1 | 1.74 (fast_cold) | 6.02 (slow_cold) | as given |
| \|Delta\|, 0.1 to 30 GHz | below 1 | 0.974 | 0.973 | fast_cold |
| Ic 1 us after the ramp | within 2 % | 0.00 % | 0.00 % | all |
| VCE of any npn13G2 | at most 1.4 V | 1.196 V | 1.203 V | fast_cold |
| Ic after trim, 20 samples | within 5 % | not rerun | 2.13 % | fast_cold |
| supply power | at most 20 mW | 16.9 mW | 16.7 mW | tt only |
| transient gain at 4 GHz, tt | at least 9 dB | 13.47 dB | 12.88 dB | tt only |
| transient gain at 4 GHz | at least 9 dB | 11.00 dB | 10.38 dB | slow_hot_fast_rc |
| IIP3 (stretch) | at least -12 dBm | -7.7 dBm | -7.4 dBm | tt only |
| NF at 4 GHz (stretch) | under 3.5 dB | 2.10 dB | 2.34 dB | tt only |
| model NF against transistors | within 0.5 dB | 0.014 dB | 0.052 dB | slow_cold on the schematic, slow_hot extracted |
| model NF at 4 GHz (own row) | at most 4.0 dB | 3.10 dB | 3.33 dB | slow_hot_fast_rc |

Every NF from .noise reads 0.2 to 0.3 dB high, because ngspice's VBIC places
the thermal noise of rbp across re; the model follows it. Magic ties each
npn13G2's base to the head of the resistor on its base net, so that the
head's contacts stand in the extracted base feed (1.60 ohm from Cin's plate,
0.28 ohm of it drawn), which makes the extracted figures slightly
pessimistic.

The configuration adds rows of its own, each met at every corner in the
same run. sense_alone holds the tester's reading to within 0.5 % of RT times
the collector current of Q1 (0.24 % worst, slow_hot_fast_rc). below_band_peak
holds S21 below 2 GHz to within 0.1 dB of the greatest in-band S21 (0.031 dB
worst, slow_hot). The board rows hold K, Delta, S11 and S21 on a bench of
their own with the source on the board's ground (K 6.02, S11 -13.2 dB, S21
10.25 dB worst). The coil-tolerance rows hold S21 and NF with Le 10 % high
and Lch 10 % low (9.55 dB and 3.44 dB worst, slow_hot_fast_rc; 10.12 dB and
3.15 dB on the schematic), and the Le and Lch that those runs simulated
(0.33 and 2.7 nH). The drawn core passes DRC and LVS in `signoff run
signoff/larlna_core.toml`, whose own row holds S21 of the core with its
coils at code 8 (10.41 dB worst, slow_hot). The model rows compare the
hybrid-pi model of larlna/model.py, fed by block simulations of the same
netlist, with the noise deck. The datasheet, doc/datasheet.rst, gives every
row with its source and run, the figures of every corner and the integration
and trim details. What is not yet met or built would be listed in
signoff/pending, which is empty.

The main curves of the typical schematic at code 8 are shown below (`make
plots`, schematic, tt, 1.5 V, 27 C).

![S21, S11, Rollett K and NF of the typical schematic](doc/curves_tt.png)

## 3. Integration

The pins of the macro are listed below.

| pin | function |
|---|---|
| IN | RF input, 50 ohm, DC-blocked on chip |
| OUT | RF output, 50 ohm, DC-blocked on chip |
| VCC | buffer, divider and inverter supply, 1.4 to 1.6 V |
| VCCL | gain-stage supply through the trim ladder |
| VSS | ground of the supplies, the output and the substrate |
| VSSIN | return of Le alone, bonded to the board's ground |
| SENSE | bias-sense test pin, left open in use |
| CODE0 to CODE3 | trim code, CODE0 the least significant bit, 1.2 V or VCC-level logic |

Each macro's VCCL must have its own pad and join VCC off chip, after trim. The
tester reads the gain stage's current through VCCL alone, so a wire from VCCL to
VCC on chip would put the buffer and divider into the reading and fail the trim.
The source and the input pad refer to the board's ground, to which VSSIN is
bonded through 0.1 nH; the load refers to VSS, as the next stage on the same
chip does. Every bench feeds VCC and VCCL through 0.5 ohm and 1 nH of pad and
wire, returns VSS to the board's ground through 0.2 nH and VSSIN through
0.1 nH. Le counts the emitter's whole path from Q1's pin to the board's
ground, 0.3 nH: a 0.2 nH coil and VSSIN's bond. With the source on the board's
ground, K stays above 2.1 at fast_cold for a VSS return from 0 to 0.5 nH;
with the load on the board's ground too, as on a test chip, K falls to -0.60
at 0.1 nH (extracted, doc/crossings.rst).

The core's pins E, COL and LT, at its bottom edge beside Q1, take the off-core
coils Le (E to VSSIN) and Lch (LT to COL). IN is on the core's left edge, OUT
on its right edge, and VCC, VCCL and CODE0 to CODE3 on its top edge. VSS has
three pins on TopMetal1, one at the bottom edge and one beside each bypass on
the right edge; each wants a ground pad of its own, which keeps the bypass
returns near 0.05 nH (doc/current_density.rst).

## 4. Use

The commands below assume the machine's tools (ngspice, xschem, Magic, KLayout,
the IHP SG13G2 kit under PDK_ROOT) and the sign-off command `signoff`, which the
project needs and does not contain. Only a run whose last line is SIGNOFF PASS
is signed off; both configurations end SIGNOFF PASS on this commit.

```
make typical      # every bench at the typical corner, with its results
bash .ci/run      # the tests as CI runs them: pytest, then signoff run of both configurations
```

`make layout` builds build/layout/larlna_core.gds from the layout scripts, and
`make picture` the committed doc/larlna_core.png from it. `make hand BENCH=noise
CODE=5` runs one plain deck by hand at the typical corner with a given code, on
the core's schematic. `make table` rebuilds the committed trim table
larlna/trim_table.csv from the typical schematic, and `make plots` the committed
curves doc/curves_tt.png, which needs matplotlib. `make crossings` and `make
currents` run the records kept outside CI (doc/crossings.rst,
doc/current_density.rst). `make views` writes a Touchstone file and an NF sweep
of the extracted core at every corner into build/views, `make curves` draws
doc/curves_corners.png from them (matplotlib), and `make sweeps` runs the model
over band, temperature and trim at every corner into doc/sweeps.rst. `make
datasheet` writes the figure tables of doc/datasheet.rst from the last runs of
`make test`. CI installs pytest, numpy, scipy and scikit-rf, which the tests
and the model import.

## 5. Files

The repository holds the following.

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna_stage, lna_buffer, lna_trim, lna_sense |
| spice/ | coil model, larlna_core and larlna, above the leaves |
| layout/ | Magic scripts of the three drawn leaves and the core, the npn13G2 PCell step and the GDS finishing step |
| benches/ | plain ngspice decks, their fixture and the configuration of the runs outside CI |
| larlna/ | trim procedure, trimmed bench driver, trim table, hybrid-pi model and its bench, views and sweeps benches |
| scripts/ | generators of the trim table, the curves, the layout picture, the sweeps record and the datasheet tables |
| signoff/ | sign-off configurations of the macro and of the drawn core, locked limits and pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, crossings, current densities, sweeps, curves and layout picture |
