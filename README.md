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
collector current. An emitter follower Q2 (Nx 6), AC-coupled from the
collector, drives the 50 ohm output; its collector and divider hang on VCCB,
which a PMOS header of about 10 ohm feeds from VCC. The coils Lch (3 nH) and Le are lumped,
with Q of 12 at 2.4 GHz, and lie outside the drawn core. Le returns to VSSIN,
a ground pin of its own that keeps the input loop apart from the current of
the buffer and the bypasses on VSS. Le counts 0.3 nH from Q1's emitter to the
board's ground: a 0.2 nH coil and 0.1 nH of VSSIN's bond.

```
 VCCL ──┬─────────────────────────  VCC ── header (PD) ── VCCB ──┬──────────────┐
        │ lna_sense: rppd ─► SENSE                               │              │
   lna_trim (CODE[3:0], PD, hv PMOS, rsil)                       rppd divider   Q2 npn13G2 (EF)
        │ LADB                                                   │   base ◄─ Cc ─┤ COL
        RC (rsil)                                 │              E2 ── RE ── VSS
        │ LT ──[Lch ∥ RD]── COL                                  └─ Cout ─► OUT
 IN ─ Cin ─► B ── RB ── COL
 (50 ohm, 80 fF pad)   Q1A, Q1B npn13G2, E ──[Le]── VSSIN
 lna_esd at IN (VSSIN both rails), OUT (VSS both rails), SENSE (VCCL, VSS)
```

The trim ladder is built from one unit rsil segment (w 1 um, l 158 um): a fixed
branch of ten units in parallel and four binary branches of two units in
series, one unit, two and four in parallel, each switched at its rail end by an
sg13_hv PMOS. Four hv inverters on VCCL drive the bit switches rail to rail
from the CODE pins, and a higher code gives more current. A weak hv NMOS on each
CODE pin and on PD, gated by VCCL, holds an open pin low, so an open code is
code 0 and an open PD leaves the part running. At production trim the tester
reads the bias-sense voltage across its reference resistor on VCCL at code 8,
and the procedure in larlna/trim.py picks the code from the trim table of the
extracted core and verifies it with a second reading; a part whose reading lies
outside the range fails, and only malformed input is an error.

PD high (1.2 V logic) powers the macro down: it turns off the fixed branch's
switch, holds the bit switches off whatever the CODE pins read, and turns off
the buffer's header, which cuts Q2's collector and divider from VCC. No switch
sits in an RF path, and no npn13G2 keeps a collector-emitter voltage in
power-down. Each supply then draws nanoamperes.

Both supplies are decoupled on chip by 14.7 pF that returns to VSS through an
rsil of about 8 ohm, which damps the resonance of the bond wires with the
bypass. The core has one VSS pin, on a column up its right edge, where both
damping resistors return and the load returns: the buffer is an emitter
follower, and any inductance between its collector's bypass and its load's
ground gives its input a negative resistance. The VCC pin sits over the
buffer's header. IN, OUT and SENSE each carry a pair of the kit's 2 kV ESD diodes
(lna_esd): IN's with both rails on VSSIN and OUT's with both on VSS, since
each pin sits at 0 V DC behind its coupling capacitor, and SENSE's on VCCL
and VSS. A pair on a supply couples its pin to what that rail carries.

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
| S21, 2 to 6 GHz | at least 9 dB | 9.89 dB | slow_hot_fast_rc |
| S11, 2 to 6 GHz | at most -9 dB | -11.9 dB | slow_hot |
| NF at 4 GHz | at most 4.0 dB | 3.65 dB | slow_hot_fast_rc |
| Rollett K, 0.1 to 30 GHz | above 1 | 4.03 | fast_cold |
| \|Delta\|, 0.1 to 30 GHz | below 1 | 0.969 | fast_cold |
| Ic 1 us after the ramp | within 2 % | 0.00 % | all |
| VCE of any npn13G2 | at most 1.4 V | 1.101 V | fast_cold |
| Ic after trim, 20 samples | within 5 % | 1.73 % | slow_hot_fast_rc |
| supply power | at most 20 mW | 17.0 mW | tt only |
| transient gain at 4 GHz, tt | at least 9 dB | 12.45 dB | tt only |
| transient gain at 4 GHz | at least 9 dB | 9.90 dB | slow_hot_fast_rc |
| IIP3 (stretch) | at least -12 dBm | -6.5 dBm | tt only |
| NF at 4 GHz (stretch) | under 3.5 dB | 2.52 dB | tt only |
| model NF against transistors | within 0.5 dB | 0.187 dB | slow_hot_fast_rc |
| model NF at 4 GHz (own row) | at most 4.0 dB | 3.46 dB | slow_hot_fast_rc |

Every NF from .noise reads 0.2 to 0.3 dB high, because ngspice's VBIC places
the thermal noise of rbp across re; the model follows it. Magic ties each
npn13G2's base to the head of the resistor on its base net, so that the
head's contacts stand in the extracted base feed (1.60 ohm from Cin's plate,
0.28 ohm of it drawn), which makes the extracted figures slightly
pessimistic. Four budgets of the plan are missed, though the limits hold:
S21 of 10.5 dB at every corner (9.89 dB at slow_hot_fast_rc, this run), NF
of 3.6 dB at 4 GHz (3.65 dB at slow_hot_fast_rc, this run), the extracted
base feed of 1 ohm (1.60 ohm), and the bypass
returns of 0.05 nH for each capacitor (the far capacitor of each bypass
reaches its damping resistor across its neighbour's plate, 0.089 and
0.11 nH by the 1 nH/mm rule, though each bypass closes on the VSS pin
through about 0.015 and 0.05 nH; doc/current_density.rst, section 3.3).

The configuration adds rows of its own, each met at every corner in the
same run. sense_alone holds the tester's reading to within 0.5 % of RT times
the collector current of Q1 (0.25 % worst). below_band_peak holds S21
below 2 GHz to within 0.1 dB of the greatest in-band S21 (0.088 dB
worst, slow_hot). The board rows hold K, Delta, S11 and S21 at the worst
bonding that the datasheet allows, VSS on 0.5 nH and VSSIN on 0.11 nH (K
6.97, S11 -11.6 dB, S21 9.59 dB worst). The coil-tolerance
rows hold S21 and NF with Le 10 % high and Lch 10 % low (9.12 dB
and 3.77 dB worst, slow_hot_fast_rc), and the Le and Lch that those
runs simulated (0.33 and 2.7 nH). The model rows compare the hybrid-pi model
of larlna/model.py, fed by block simulations of the same netlist, with the
noise deck. views_noise_parameters holds the NF at 50 ohm that each corner's
Touchstone noise parameters give, read back by scikit-rf, to the noise
deck's (0.0003 dB worst).

The power-down rows hold, at every corner in the same run, each supply's
current with PD high under 1 uA (pd_vcc and pd_vccl, from the transient, 2.87
and 13.9 nA worst, slow_hot_fast_rc), the loss from IN to OUT with PD high at
30 dB or more from 2 to 6 GHz (pd_isolation, 41.6 dB worst, slow_hot_fast_rc),
Q1's current 1 us after PD falls within 2 % of its final value (pd_wake, 0.00
% at every corner), and VCE of every npn13G2 through power-down and both edges
of PD at 1.4 V or less (pd_vce, 1.105 V worst, fast_cold). A planted fault
whose footer is gated from VCCL leaves a bit branch on in power-down, and row
pd_vccl catches it. `make trim-record` runs the trim over 100 fixed-seed
samples at each process on the extracted layout: every process keeps at least
one step of range at both ends, and every sample ends within 1.81 % of the
target (doc/trim_record.rst).

Each drawn cell passes DRC, LVS and its LEF check in a configuration of its
own, with one or more rows on the cell alone: signoff/larlna_core.toml (S21 of
the core with its coils at code 8, 10.53 dB worst, slow_hot),
signoff/lna_sense.toml (the tap's resistance, 1.91 to 2.35 kohm) and
signoff/lna_esd.toml (the capacitance that the pair adds at its pad with one
diode reverse-biased by the supply, as at SENSE, 84.8 fF worst, and its
clamping with 5 mA forced, 0.99 V worst). The datasheet, doc/datasheet.rst,
gives every row with its source and run, the figures of every corner and the
integration, protection and trim details. What is not yet met or built is
listed in signoff/pending, which `make test` prints: the returns of RE and of
Q1's substrate ring, 0.25 nH each by hand, which the extraction joins to VSS
and no bench carries (`make returns` runs them in copies: K moves by 0.07 or
less, S21 by 0.01 dB or less), and below_band_peak at two crossings of the
ranges with the coils at their tolerance, 0.104 dB against 0.1 dB (`make
crossings`).

The main curves of the typical schematic at code 8 are shown below (`make
plots`, schematic, tt, 1.5 V, 27 C).

![S21, S11, Rollett K and NF of the typical schematic](doc/curves_tt.png)

## 3. Integration

The pins of the macro are listed below.

| pin | function |
|---|---|
| IN | RF input, 50 ohm, DC-blocked on chip |
| OUT | RF output, 50 ohm, DC-blocked on chip |
| VCC | buffer and divider supply through their header, 1.4 to 1.6 V |
| VCCL | gain-stage supply through the trim ladder, and the code inverters' |
| VSS | ground of the supplies, the output and the substrate |
| VSSIN | return of Le alone, bonded to the board's ground |
| SENSE | bias-sense test pin, left open in use |
| CODE0 to CODE3 | trim code, CODE0 the least significant bit, 1.2 V or VCC-level logic; open reads 0 |
| PD | power-down, high for power-down, 1.2 V or VCC-level logic; open reads 0, the part runs |

Each macro's VCCL must have its own pad and join VCC off chip, after trim. The
tester reads the gain stage's current through VCCL alone, so a wire from VCCL to
VCC on chip would put the buffer and divider into the reading and fail the trim.
Bring VCCL up with or before VCC. With the CODE pins and PD open either order
is safe: with VCC first, PD has followed VCC up and holds the part powered
down until the pull-downs take every pin low, and Q1 never exceeds its
settled current by more than 2.2 % (7.60 mA at most, fast_cold, `make
power-order`, extracted). IN, OUT and SENSE carry
the kit's 2 kV ESD diodes. SENSE's pair, with one diode reverse-biased by VCCL,
adds 80 to 85 fF; IN's and OUT's pairs, with both diodes at zero bias, add
more and fail the 90 fF of row pad_capacitance. IN's and OUT's clamp their
pins at about 0.7 V either side of their grounds, and SENSE's lean on the
chip's supply clamps.

The source and the input pad refer to the board's ground, to which VSSIN is
bonded; the load refers to VSS, as the next stage on the same chip does, and
that stage's ground joins VSS at its pin. Each ground pin has a bond of its
own: VSS on several ground pads in parallel, 0.2 nH and at most 0.5 nH, and
VSSIN on its own pad, 0.1 nH and at most 0.11 nH, counted in Le. The row
decks simulate the first figures, the board deck the second; both feed VCC
and VCCL through 0.5 ohm and 1 nH of pad and wire. Le counts the emitter's
whole path from Q1's pin to the board's ground, 0.3 nH: a 0.2 nH coil and
VSSIN's bond. With both ports on the board's ground, as on a test chip, K
falls below 1 (doc/crossings.rst).

The core's pins E, COL and LT, at its bottom edge beside Q1, take the off-core
coils Le (E to VSSIN) and Lch (LT to COL); the wire to E may add 0.03 nH at
most. IN is on the core's left edge and OUT on its right edge; VCCL and
CODE0 to CODE3 and PD are on its top edge. VCC lands from above on TopMetal1
over the buffer's header, and VSS on TopMetal1 over the column at the right edge, from
y 177 to 208 um. The sense tap and the three ESD pairs abut the core at
their pins, and each one's ground runs to its pin in at most 100 um (250 um
for the sense tap's and SENSE's pair), as larlna.spice carries them
(datasheet, section 8).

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

`make typical` builds the netlists and layout and runs every bench of
signoff/larlna.toml at tt at once, without mismatch samples, which stay in
CI; on the design before power-down it took 9 min 55 s on 8 cores, and it
has not been timed since.

`make layout` builds the GDS and LEF of the core, the sense tap and the ESD
pair into build/layout from the layout scripts, and `make picture` the
committed doc/larlna_core.png from the core's GDS. `make hand BENCH=noise
CODE=5` runs one plain deck by hand at the typical corner with a given code
from 0 to 15, on the cells' schematics. `make table` rebuilds the committed trim
table larlna/trim_table.csv from the core as signoff extracts it at tt, with the
schematic's ratios beside, and `make trim-record` runs the trim over 100
fixed-seed samples at each process on the extracted layout and writes
doc/trim_record.rst; `make plots` draws the
committed curves doc/curves_tt.png, which needs matplotlib. `make crossings`,
`make currents`, `make power-order` and `make returns` run the records kept
outside CI (doc/crossings.rst, doc/current_density.rst; `make returns` reruns
the sparam and board decks with one ground return changed and solves the
core's wiring resistance), and `make supplies` each supply's current after
trim, running and in power-down, against temperature and supply. `make views` writes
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
| scripts/ | generators of the trim table, the curves, the layout picture, the sweeps record and the datasheet tables; the return cases and the wiring resistance of make returns |
| signoff/ | sign-off configurations of the macro and of each drawn cell, locked limits and pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet, design review, design notes, crossings, current densities, sweeps, trim record, curves and layout picture |
