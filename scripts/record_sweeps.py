# ---------------------------------------------------------------------------
# record_sweeps.py  datasheet record of the larlna model sweeps
# ---------------------------------------------------------------------------
"""Write doc/sweeps.rst from the sweeps that make sweeps collects.

Reads band_CORNER.csv, temperature_CORNER.csv and trim_CORNER.csv of every
corner from build/sweeps (extracted core) and trim_tt.csv from
build/sweeps/schematic (schematic core), with the corners and limits of
signoff/larlna.limits.toml, and writes the record. Any missing file, column,
corner or limit ends the run non-zero.

    python3 scripts/record_sweeps.py SWEEPS_DIR OUTPUT.rst CORNER...
"""

import csv
import math
import pathlib
import re
import sys
import tomllib
from dataclasses import dataclass

ROOT   = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "larlna.limits.toml"

# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
SPOTS_GHZ       = (2.0, 3.0, 4.0, 5.0, 6.0)
NOISE_SPOTS_GHZ = (2.0, 4.0, 6.0)
BAND_GHZ        = (2.0, 6.0)
NF_SPOT_GHZ     = 4.0
SCHEMATIC       = "schematic"
SCHEMATIC_CORNER = "tt"

# Specification rows whose limits mark a miss, with the sense of each
LIMIT_ROWS      = {"nf": "max", "s21": "min", "s11": "max"}

PROVENANCE      = re.compile(r"^larlna sweeps, corner (\w+), trim code (\d+)$")
CORE            = re.compile(r"^core: (.+); lna_sense: (.+); lna_esd: (.+)$")


class RecordError(RuntimeError):
    """A sweep file or limit that is missing or cannot be read."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Sweep:
    """One CSV of a sweeps run: its provenance and its columns."""

    corner:  str
    code:    int
    core:    str
    sense:   str
    esd:     str
    columns: dict       # name -> list of floats

    def at(self, key, value, column):
        """The column's value in the row where key equals value."""
        matches = [index for index, found in enumerate(self.columns[key])
                   if math.isclose(found, value, rel_tol=0, abs_tol=1e-6)]
        if len(matches) != 1:
            raise RecordError(f"{self.corner}: no single row with {key} = {value:g}")
        return self.columns[column][matches[0]]


def read_sweep(path, corner):
    """A sweeps CSV, checked against the corner it should hold."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError(f"no {path}: run make sweeps first")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]

    provenance = PROVENANCE.match(comments[0]) if comments else None
    core = CORE.match(comments[1]) if len(comments) > 1 else None
    if not provenance or not core:
        raise RecordError(f"{path}: no corner, code or core in its first comments")
    if provenance.group(1) != corner:
        raise RecordError(f"{path}: holds corner {provenance.group(1)}, not {corner}")

    rows = list(csv.reader(body))
    if len(rows) < 2:
        raise RecordError(f"{path}: no rows under the header")
    header = rows[0]
    try:
        values = [[float(value) for value in row] for row in rows[1:]]
    except ValueError as error:
        raise RecordError(f"{path}: {error}")
    if any(len(row) != len(header) for row in values):
        raise RecordError(f"{path}: a row does not match the header")
    if not all(math.isfinite(value) for row in values for value in row):
        raise RecordError(f"{path}: a value is not finite")

    columns = {name: [row[index] for row in values] for index, name in enumerate(header)}
    return Sweep(corner, int(provenance.group(2)), core.group(1), core.group(2), core.group(3),
                 columns)


def read_run(directory, corner, view):
    """The three CSVs of one run, every leaf in the expected view."""
    run = {kind: read_sweep(pathlib.Path(directory) / f"{kind}_{corner}.csv", corner)
           for kind in ("band", "temperature", "trim")}
    for kind, sweep in run.items():
        for cell, found in (("core", sweep.core), ("lna_sense", sweep.sense),
                            ("lna_esd", sweep.esd)):
            if not found.startswith(view):
                raise RecordError(f"{kind}_{corner}.csv: {cell} is {found}, not {view}")
        if sweep.code != run["band"].code:
            raise RecordError(f"{corner}: the files disagree on the trim code")
    return run


def read_limits(path=LIMITS):
    """Corners and the limits of the rows that mark a miss."""
    try:
        limits = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}")
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    rows = {row["name"]: row for row in limits.get("spec", [])}
    found = {}
    for name, sense in LIMIT_ROWS.items():
        if name not in rows or sense not in rows[name]:
            raise RecordError(f"{path}: no {sense} of row {name}")
        found[name] = float(rows[name][sense])
    return corners, found


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def in_band(sweep, column):
    values = [value for ghz, value in zip(sweep.columns["frequency_ghz"], sweep.columns[column])
              if BAND_GHZ[0] - 1e-6 <= ghz <= BAND_GHZ[1] + 1e-6]
    if not values:
        raise RecordError(f"{sweep.corner}: no frequency from 2 to 6 GHz")
    return values


def misses(nf_model, nf_transistors, s21_min, s11_max, limits):
    """Names of the limits that one temperature point misses."""
    missed = []
    if nf_model > limits["nf"]:
        missed.append("NF (model)")
    if nf_transistors > limits["nf"]:
        missed.append("NF (transistors)")
    if s21_min < limits["s21"]:
        missed.append("S21")
    if s11_max > limits["s11"]:
        missed.append("S11")
    return missed


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------
def table(header, rows):
    """An RST simple table; the first column must never be blank."""
    cells = [list(header)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row, first):
        parts = [cell.ljust(width) if index == 0 or first else cell.rjust(width)
                 for index, (cell, width) in enumerate(zip(row, widths))]
        return "  ".join(parts).rstrip()

    body = [line(row, False) for row in cells[1:]]
    return [rule, line(cells[0], True), rule] + body + [rule, ""]


def signed(value, digits):
    """A signed figure; one that rounds to zero prints as +0."""
    rounded = round(value, digits) + 0.0
    return f"{rounded:+.{digits}f}"


def section(title, number):
    text = f"{number}. {title}"
    return [text, "=" * len(text), ""]


def subsection(title, number):
    text = f"{number} {title}"
    return [text, "-" * len(text), ""]


def paragraph(text):
    """Text wrapped at 78 columns, then a blank line."""
    words, lines, current = text.split(), [], ""
    for word in words:
        if current and len(current) + 1 + len(word) > 78:
            lines.append(current)
            current = word
        else:
            current = f"{current} {word}" if current else word
    return lines + [current, ""]


def corner_words(corner):
    """Process, corners of the devices, supply and temperature of a corner."""
    devices = ", ".join(corner.get(key, "typ") for key in ("hbt", "res", "cap"))
    return f"{corner['process']}; {devices}", f"{corner['vdd']:g} V, {corner['temp']:g} C"


def same_sweeps(corners, definitions, codes):
    """Groups of corners that differ only in temperature and trim to one code."""
    groups = {}
    for corner in corners:
        key = tuple(sorted((name, str(value)) for name, value in definitions[corner].items()
                           if name not in ("name", "temp"))) + (codes[corner],)
        groups.setdefault(key, []).append(corner)
    return [group for group in groups.values() if len(group) > 1]


def words(items):
    """Names joined as in a sentence."""
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def record(directory, corners, limits_path=LIMITS):
    directory = pathlib.Path(directory)
    definitions, limits = read_limits(limits_path)
    for corner in corners:
        if corner not in definitions:
            raise RecordError(f"corner {corner} is not in {limits_path.name}")
    runs = {corner: read_run(directory, corner, "extracted") for corner in corners}
    schematic = read_run(directory / SCHEMATIC, SCHEMATIC_CORNER, SCHEMATIC)
    temperatures = runs[corners[0]]["temperature"].columns["temp_c"]
    for corner, run in runs.items():
        if run["temperature"].columns["temp_c"] != temperatures:
            raise RecordError(f"{corner}: the temperatures differ from {corners[0]}'s")

    out = [".. " + "-" * 75,
           ".. sweeps.rst  model sweeps of larlna over band, temperature and trim",
           ".. " + "-" * 75,
           ".. Generated by scripts/record_sweeps.py from build/sweeps (make sweeps);",
           ".. do not edit.",
           "",
           "=" * 26, "larlna model sweeps", "=" * 26, ""]
    out += paragraph(
        "scripts/record_sweeps.py wrote this record from the runs of make sweeps "
        "(bench sweeps of benches/outside.toml, outside CI). The netlist is the extracted "
        "layout of every leaf: the core, the sense tap and the ESD pairs; section 3 also uses "
        "one run on the schematics at the typical corner, since the committed trim table "
        "comes from it. "
        "All figures come from the hybrid-pi system model unless a column says transistors; "
        "those come from the noise deck on the same netlist, corner, temperature and code.")
    out += paragraph(
        "Each run trims the part once, at 1.5 V and 27 C as the tester does, and holds the "
        "code it picks. The model takes its values from block simulations of the netlist "
        "(the operating point of every transistor and switch, and the passive elements) at "
        "each corner and temperature. The runs are listed below.")
    out += table(("corner", "MOS; hbt, res, cap", "supply, temperature", "code"),
                 [(corner, *corner_words(definitions[corner]), runs[corner]["band"].code)
                  for corner in corners])
    out += paragraph(
        f"Each corner was run at its own process and supply over {temperatures[0]:g} to "
        f"{temperatures[-1]:g} C in {temperatures[1] - temperatures[0]:g} C steps, and the "
        "model over 1 to 9 GHz in 0.1 GHz steps. Not run here: mismatch samples, the "
        "crossings of the ranges, other supplies, codes other than the trimmed one but for "
        "the trim table, and the sparam deck; the S-parameter figures below are the "
        "model's alone.")

    # Band
    out += section("Band", 1)
    out += paragraph(
        "The table below gives the model's NF at the corner's own temperature and the "
        "trimmed code, with the transistors' NF at 4 GHz and the model's error there.")
    rows = []
    for corner in corners:
        band = runs[corner]["band"]
        model_4g = band.at("frequency_ghz", NF_SPOT_GHZ, "nf_db")
        transistors_4g = band.at("frequency_ghz", NF_SPOT_GHZ, "nf_transistors_db")
        rows.append((corner, *(f"{band.at('frequency_ghz', ghz, 'nf_db'):.2f}"
                               for ghz in SPOTS_GHZ),
                     f"{transistors_4g:.2f}", signed(model_4g - transistors_4g, 3)))
    out += table(("corner", *(f"{ghz:g} GHz" for ghz in SPOTS_GHZ),
                  "4 GHz transistors", "model error"), rows)
    out += paragraph(
        "NF is in dB. The next table gives the model's S21 at the same points, with the "
        "least S21 and the greatest S11 from 2 to 6 GHz on the 0.1 GHz grid, all in dB.")
    rows = []
    for corner in corners:
        band = runs[corner]["band"]
        rows.append((corner, *(f"{band.at('frequency_ghz', ghz, 's21_db'):.2f}"
                               for ghz in SPOTS_GHZ),
                     f"{min(in_band(band, 's21_db')):.2f}",
                     f"{max(in_band(band, 's11_db')):.2f}"))
    out += table(("corner", *(f"{ghz:g} GHz" for ghz in SPOTS_GHZ), "S21 min", "S11 max"),
                 rows)

    # Temperature
    out += section("Temperature", 2)
    out += paragraph(
        f"Each table below gives one corner at its trimmed code over temperature: the NF at "
        f"4 GHz of the model and of the transistors, the model's error, and the model's "
        f"least S21 and greatest S11 from 2 to 6 GHz, all in dB. A point misses when an NF "
        f"exceeds {limits['nf']:g} dB, S21 falls below {limits['s21']:g} dB or S11 exceeds "
        f"{limits['s11']:g} dB, the limits of the specification.")
    codes = {corner: run["band"].code for corner, run in runs.items()}
    for group in same_sweeps(corners, definitions, codes):
        out += paragraph(f"{words(group)} differ only in temperature and trim to the same "
                         f"code, so their tables below are the same.")
    missed = []
    for number, corner in enumerate(corners, start=1):
        sweep = runs[corner]["temperature"]
        columns = sweep.columns
        rows = []
        points = zip(columns["temp_c"], columns["nf_4g_db"], columns["nf_transistors_4g_db"],
                     columns["s21_min_db"], columns["s11_max_db"])
        for celsius, nf_model, nf_transistors, s21_min, s11_max in points:
            found = misses(nf_model, nf_transistors, s21_min, s11_max, limits)
            missed += [(corner, celsius, name) for name in found]
            rows.append((f"{celsius:g}", f"{nf_model:.2f}", f"{nf_transistors:.2f}",
                         signed(nf_model - nf_transistors, 3), f"{s21_min:.2f}",
                         f"{s11_max:.2f}", "miss" if found else ""))
        out += subsection(f"{corner}, code {sweep.code}", f"2.{number}")
        out += paragraph(f"The table below gives {corner} over temperature.")
        out += table(("temperature (C)", "NF model", "NF transistors", "model error",
                      "S21 min", "S11 max", "limit"), rows)

    errors = [(abs(run["temperature"].columns["nf_4g_db"][index]
                   - run["temperature"].columns["nf_transistors_4g_db"][index]), corner, celsius)
              for corner, run in runs.items()
              for index, celsius in enumerate(run["temperature"].columns["temp_c"])]
    worst_error = max(errors)
    out += subsection("Misses and model error", f"2.{len(corners) + 1}")
    points = len(corners) * len(temperatures)
    if missed:
        out += paragraph(f"{len(missed)} limits are missed among the {points} points:")
        out += [f"- {corner} at {celsius:g} C: {name}" for corner, celsius, name in missed]
        out += [""]
    else:
        out += paragraph(f"None of the {points} points misses a limit.")
    out += paragraph(
        f"The model's greatest NF error against the transistors is {worst_error[0]:.3f} dB, "
        f"at {worst_error[1]} and {worst_error[2]:g} C.")

    # Trim table
    out += section("Trim table", 3)
    out += paragraph(
        "The trim table holds Ic(code)/Ic(8) of the gain stage at the tester's conditions, "
        "1.5 V and 27 C with VCCL held through RT. The model predicts it from the block "
        "simulations at code 8; the tester deck simulates it at every code. The table below "
        "compares both, on the schematic of the core at the typical corner, with the "
        "committed table; differences are relative, in percent.")
    trim = schematic["trim"].columns
    rows = [(f"{code:g}", f"{committed:.4f}", f"{simulated:.4f}", f"{predicted:.4f}",
             signed(model_error, 3), signed(table_error, 4))
            for code, committed, simulated, predicted, model_error, table_error in
            zip(trim["code"], trim["table_ratio"], trim["simulated_ratio"], trim["model_ratio"],
                trim["model_err_pct"], trim["table_err_pct"])]
    out += table(("code", "committed", "simulated", "model", "model error (%)",
                  "simulated against committed (%)"), rows)

    out += paragraph(
        "The next table gives the simulated ratio on the extracted core at each corner's "
        "process beside the committed table; supply and temperature are the tester's, so "
        "corners that differ only there give the same table.")
    codes = runs[corners[0]]["trim"].columns["code"]
    committed = runs[corners[0]]["trim"].columns["table_ratio"]
    out += table(("code", "committed", *corners),
                 [(f"{code:g}", f"{committed[index]:.4f}",
                   *(f"{runs[corner]['trim'].columns['simulated_ratio'][index]:.4f}"
                     for corner in corners))
                  for index, code in enumerate(codes)])
    spread = max((max(abs(value) for value in runs[corner]["trim"].columns["table_err_pct"]),
                  corner) for corner in corners)
    out += paragraph(f"Against the committed table, the simulated ratios differ by at most "
                     f"{spread[0]:.2f} % ({spread[1]}).")

    out += paragraph("The model's error against those ratios, in percent, is below.")
    out += table(("code", *corners),
                 [(f"{code:g}", *(signed(runs[corner]["trim"].columns["model_err_pct"][index], 3)
                                  for corner in corners))
                  for index, code in enumerate(codes)])

    model_worst = max((abs(value), corner, int(code))
                      for corner, run in list(runs.items()) + [(f"{SCHEMATIC_CORNER} "
                                                                f"{SCHEMATIC}", schematic)]
                      for code, value in zip(run["trim"].columns["code"],
                                             run["trim"].columns["model_err_pct"]))
    table_worst = max(abs(value) for value in trim["table_err_pct"])
    out += paragraph(
        f"The model's greatest difference from the simulated table is {model_worst[0]:.3f} % "
        f"({model_worst[1]}, code {model_worst[2]}). The schematic's simulated table differs "
        f"from the committed one by at most {table_worst:.4f} %.")

    # Noise parameters
    out += section("Noise parameters", 4)
    out += paragraph(
        "The table below gives the model's noise parameters at the IN pad, its 80 fF "
        "included, at each corner's temperature and trimmed code; gamma_opt is referred "
        "to 50 ohm. No deck here gives the transistors' noise parameters.")
    rows = []
    for corner in corners:
        band = runs[corner]["band"]
        for ghz in NOISE_SPOTS_GHZ:
            rows.append((corner, f"{ghz:g}",
                         f"{band.at('frequency_ghz', ghz, 'nfmin_db'):.2f}",
                         f"{band.at('frequency_ghz', ghz, 'rn_ohm'):.1f}",
                         f"{band.at('frequency_ghz', ghz, 'gamma_opt_mag'):.3f}",
                         f"{band.at('frequency_ghz', ghz, 'gamma_opt_deg'):.1f}"))
    out += table(("corner", "frequency (GHz)", "NFmin (dB)", "Rn (ohm)", "gamma_opt magnitude",
                  "angle (degrees)"), rows)
    return "\n".join(out).rstrip() + "\n"


def main(argv):
    if len(argv) < 4:
        print("usage: record_sweeps.py SWEEPS_DIR OUTPUT.rst CORNER...", file=sys.stderr)
        return 2
    try:
        text = record(argv[1], argv[3:])
    except RecordError as failure:
        print(f"record_sweeps: {failure}", file=sys.stderr)
        return 1
    except KeyError as missing:
        print(f"record_sweeps: no column {missing} in a sweeps file", file=sys.stderr)
        return 1
    pathlib.Path(argv[2]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
