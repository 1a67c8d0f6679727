<!-- ------------------------------------------------------------------------
     README.md  larlna, a trimmed 2 to 6 GHz LNA macro
     ------------------------------------------------------------------------ -->
# larlna

larlna is a trimmed 2 to 6 GHz low-noise amplifier hard macro on IHP SG13G2. It
is the first gain stage of each channel of a microwave imaging receiver, and it
runs from 1.4 to 1.6 V (1.5 V typical) over -20 to 85 C. Its headline limit is a
noise figure of at most 4 dB at 4 GHz at the worst corner.

## 1. Design

The gain stage Q1 is a common-emitter npn13G2 (Nx 10) with collector-feedback
self-bias. RB, from collector to base, sets both the base bias and the wideband
input match. The collector is fed from VCCL through the 4-bit trim ladder, RC and
the supply choke Lch, so the ladder sets the collector current. An emitter
follower Q2 on VCC, AC-coupled from the collector, drives the 50 ohm output. The
coils Lch (2.5 nH) and Le (0.3 nH) are lumped, with Q of 12 at 2.4 GHz, and lie
outside the drawn core.

```
 VCCL ──┬─────────────────────────  VCC ──────────┬──────────────┐
        │ lna_sense: rppd ─► SENSE                │              │
   lna_trim (CODE[3:0], hv PMOS, rsil) ◄── VCC    rppd divider   Q2 npn13G2 (EF)
        │ LADB                                    │   base ◄─ Cc ─┤ COL
        RC (rsil)                                 │              E2 ── RE ── GND
        │ LT ──[Lch ∥ RD]── COL                                  └─ Cout ─► OUT
 IN ─ Cin ─► B ── RB ── COL
 (50 ohm, 80 fF pad)   Q1 npn13G2, E1 ──[Le]── GND
```

The trim ladder is a fixed rsil branch in parallel with four binary-weighted rsil
branches, each switched at its rail end by an sg13_hv PMOS. Four hv inverters on
VCC drive the switch gates rail to rail from the CODE pins, and a higher code
gives more current. At production trim the tester reads the bias-sense voltage
across its reference resistor on VCCL at code 8, and the procedure in
larlna/trim.py picks the code from the simulated trim table and verifies it with
a second reading.

## 2. Results

The table below gives each row of the specification at the typical corner and at
its worst corner. Every figure comes from the schematic, with estimated wire
loads, in the sign-off run `signoff run signoff/larlna.toml`; each bench runs at
the code that the trim procedure picks for its corner's process.

| row | limit | typical | worst | worst corner |
|---|---|---|---|---|
| S21, 2 to 6 GHz | at least 9 dB | 12.5 dB | 11.2 dB | slow_hot |
| S11, 2 to 6 GHz | at most -9 dB | -19.4 dB | -14.9 dB | slow_cold |
| NF at 4 GHz | at most 4.0 dB | 2.66 dB | 3.53 dB | slow_hot |
| Rollett K, 0.1 to 30 GHz | above 1 | 2.78 | 2.02 | fast_cold |
| \|Delta\|, 0.1 to 30 GHz | below 1 | 0.946 | 0.968 | fast_cold |
| Ic 1 us after the ramp | within 2 % | 0.00 % | 0.00 % | all |
| VCE of any npn13G2 | at most 1.4 V | 1.16 V | 1.22 V | fast_cold |
| Ic after trim, 20 samples | within 5 % | 1.13 % | 1.87 % | fast_cold |
| supply power | at most 20 mW | 16.6 mW | | tt only |
| transient gain at 4 GHz | at least 9 dB | 12.6 dB | 11.5 dB | slow_hot |
| IIP3 (stretch) | at least -12 dBm | -7.4 dBm | | tt only |
| NF at 4 GHz (stretch) | under 3.5 dB | 2.66 dB | | tt only |
| model NF against transistors | within 0.5 dB | not built | | |

The configuration adds one row of its own, sense_alone, which holds the tester's
reading to within 0.5 % of RT times the collector current of Q1 (0.27 % worst,
slow_hot, the base current, in the same sign-off run on the schematic). The rows still open, and the parts not built yet,
are listed in signoff/pending.

The main curves of the typical schematic at code 8 are shown below (`make
plots`, schematic, tt, 1.5 V, 27 C). The peak near 1.4 GHz, below the band, is
the supply bond wires resonating with the on-chip bypass.

![S21, S11, Rollett K and NF of the typical schematic](doc/curves_tt.png)

## 3. Integration

The pins of the macro are listed below.

| pin | function |
|---|---|
| IN | RF input, 50 ohm, DC-blocked on chip |
| OUT | RF output, 50 ohm, DC-blocked on chip |
| VCC | buffer, divider and inverter supply, 1.4 to 1.6 V |
| VCCL | gain-stage supply through the trim ladder |
| GND | ground and substrate |
| SENSE | bias-sense test pin, left open in use |
| CODE0 to CODE3 | trim code, CODE0 the least significant bit, 1.2 V or VCC-level logic |

Each macro's VCCL must have its own pad and join VCC off chip, after trim. The
tester reads the gain stage's current through VCCL alone, so a wire from VCCL to
VCC on chip would put the buffer and divider into the reading and fail the trim.
VCC and VCCL each carry 14.7 pF of on-chip bypass, and every bench feeds them
through 0.5 ohm and 1 nH of pad and wire.

## 4. Use

The commands below assume the machine's tools (ngspice, xschem, the IHP SG13G2
kit under PDK_ROOT) and the sign-off command `signoff`, which the project needs
and does not contain. Only a run whose last line is SIGNOFF PASS is signed off;
today the run ends SIGNOFF OPEN, with every open item in signoff/pending.

```
make typical      # every bench at the typical corner, with its results
bash .ci/run      # the tests as CI runs them: pytest, then signoff run
```

`make hand BENCH=noise CODE=5` runs one plain deck by hand at the typical corner
with a given code. `make table` rebuilds the committed trim table
larlna/trim_table.csv from the typical schematic, and `make plots` the committed
curves doc/curves_tt.png, which needs matplotlib. CI installs pytest alone,
because the tests import nothing else.

## 5. Files

The repository holds the following.

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols: lna_stage, lna_buffer, lna_trim, lna_sense |
| spice/ | coil model, larlna_core and larlna, above the leaves |
| benches/ | plain ngspice decks and their fixture |
| larlna/ | trim procedure, trimmed bench driver and trim table |
| scripts/ | generators of the trim table and the curves |
| signoff/ | sign-off configuration, locked limits and pending list |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | design review, design notes and the curves |
