# ---------------------------------------------------------------------------
# datasheet_tables.py  datasheet tables from the sign-off runs
# ---------------------------------------------------------------------------
"""Write the figure tables of doc/datasheet.rst from the last sign-off runs.

Reads the rows of every configuration in signoff/ (signoff/larlna.toml with
its locked limits), the figures of their last runs
(build/signoff/NAME/spec/values.csv), the printed figures of each bench at
each corner (build/signoff/larlna/spec/BENCH/CORNER/command.log), those
of the supply-current run of make supplies
(build/supplies/spec/BENCH/tt_temp_T_vdd_V/command.log, BENCH startup and pd)
and those of the
views run of make views (build/signoff/views/spec/views/CORNER/command.log).
Each table replaces the block between its two markers in the datasheet:

    .. begin table NAME
    .. end table NAME

Run by make datasheet after make test, make supplies and make views; fails on
a missing run, row, corner or marker. Names after the datasheet fill those
tables alone.
"""

import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"

CORNERS = ("tt", "slow_hot", "fast_cold", "slow_cold", "slow_hot_fast_rc")

# Configurations, the source of their rows and the run that made them
CONFIGS = (
    ("larlna",      "extracted layout",          "signoff/larlna.toml"),
    ("larlna_core", "extracted core alone",      "signoff/larlna_core.toml"),
    ("lna_sense",   "extracted tap alone",       "signoff/lna_sense.toml"),
    ("lna_esd",     "ESD pair alone, estimated", "signoff/lna_esd.toml"),
)

# Supply currents after trim at tt, running and in power-down
SUPPLY_RUNS   = ROOT / "build" / "supplies" / "spec" / "startup"
PD_RUNS       = ROOT / "build" / "supplies" / "spec" / "pd"
SUPPLY_TEMPS  = (-20, 27, 85)
SUPPLY_VOLTS  = (1.4, 1.5, 1.6)

# Power-down figures per corner: (bench, figure, heading, format)
PD_FIGURES = (
    ("pd", "trim_code",    "trimmed code",                         "{:.0f}"),
    ("pd", "vcc_na",       "VCC in power-down (nA)",               "{:.3f}"),
    ("pd", "vccl_na",      "VCCL in power-down (nA)",              "{:.2f}"),
    ("pd", "isolation_db", "isolation IN to OUT, 2 to 6 GHz (dB)", "{:.1f}"),
    ("pd", "ic_err_pct",   "Ic 1 us after PD falls, error (%)",    "{:.3f}"),
    ("pd", "ic_final_ma",  "Ic after wake-up (mA)",                "{:.3f}"),
    ("pd", "wake_ns",      "Ic within 2 % after PD falls (ns)",    "{:.0f}"),
    ("pd", "vce_max_v",    "VCE max over PD's edges (V)",          "{:.3f}"),
)

# Noise parameters of the views at 2, 4 and 6 GHz
VIEW_RUNS     = ROOT / "build" / "signoff" / "views" / "spec" / "views"
VIEW_SPOTS    = (2, 4, 6)
VIEW_FIGURES  = ("nfmin_{}g_db", "gamma_opt_{}g_mag", "gamma_opt_{}g_deg", "rn_{}g_ohm")
VIEW_FORMATS  = ("{:.2f}", "{:.3f}", "{:.1f}", "{:.1f}")

# Rows whose figure is the model's, and the model's agreement row
MODEL_ROWS = {"model_nf_4g": "model", "model_nf": "model against extracted"}

# Printed figures per corner: (bench, figure, heading, format)
CORNER_FIGURES = (
    ("sparam", "trim_code",        "trimmed code",                      "{:.0f}"),
    ("sparam", "s21_min_db",       "S21 min, 2 to 6 GHz (dB)",          "{:.2f}"),
    ("model",  "s21_min_db",       "S21 min, model (dB)",               "{:.2f}"),
    ("sparam", "s11_max_db",       "S11 max, 2 to 6 GHz (dB)",          "{:.2f}"),
    ("model",  "s11_max_db",       "S11 max, model (dB)",               "{:.2f}"),
    ("sparam", "s22_max_db",       "S22 max, 2 to 6 GHz (dB)",          "{:.2f}"),
    ("model",  "s22_max_db",       "S22 max, model (dB)",               "{:.2f}"),
    ("sparam", "k_min",            "Rollett K min, 0.1 to 30 GHz",      "{:.2f}"),
    ("sparam", "delta_max",        "abs(Delta) max, 0.1 to 30 GHz",     "{:.3f}"),
    ("noise",  "nf_4g_db",         "NF at 4 GHz (dB)",                  "{:.2f}"),
    ("model",  "nf_4g_db",         "NF at 4 GHz, model (dB)",           "{:.2f}"),
    ("model",  "nfmin_4g_db",      "NFmin at 4 GHz, model (dB)",        "{:.2f}"),
    ("model",  "rn_4g_ohm",        "Rn at 4 GHz, model (ohm)",          "{:.1f}"),
    ("amplify", "gain_db",         "transient gain at 4 GHz (dB)",      "{:.2f}"),
    ("startup", "vce_max_v",       "VCE max of any npn13G2 (V)",        "{:.3f}"),
    ("startup", "power_mw",        "supply power (mW)",                 "{:.2f}"),
)


class TableError(RuntimeError):
    """A run, row, corner or marker that the tables need and lack."""


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------
def rows(config):
    """[[spec]] rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def values(name):
    """Figures of the last run: row -> [(where, value, unit)]."""
    path = RUNS / name / "spec" / "values.csv"
    if not path.exists():
        raise TableError(f"no run of {name}: {path} is missing")
    table = {}
    with path.open() as handle:
        for line in csv.DictReader(handle):
            table.setdefault(line["row"], []).append(
                (line["where"], float(line["value"]), line["unit"]))
    return table


def printed(bench, corner, runs=None):
    """Figures that a bench printed at a corner in the last run of the macro."""
    path = (runs or RUNS / "larlna" / "spec" / bench) / corner / "command.log"
    if not path.exists():
        raise TableError(f"no log of {bench} at {corner}: {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def number(value):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = ", ".join(parts) or "none"
    return text + (" (stretch)" if row.get("stretch") else "")


def worst_of(row, figures):
    """Worst and typical figure of a row, with the corner of the worst."""
    pick = min if "min" in row else max
    worst = pick(figures, key=lambda item: item[1])
    typical = [value for where, value, _ in figures if where.split()[0] == "tt"]
    typical_value = pick(typical) if typical else None
    return worst, typical_value


def grid(headings, lines):
    """An RST simple table; a bar in a cell is escaped, as RST reads |x| as a substitution."""
    headings = [str(cell).replace("|", "\\|") for cell in headings]
    lines = [[str(cell).replace("|", "\\|") for cell in line] for line in lines]
    widths = [max(len(str(cell)) for cell in column) for column in zip(headings, *lines)]
    rule = "  ".join("=" * width for width in widths)
    def text(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    out = [rule, text(headings), rule] + [text(line) for line in lines]
    return out + [rule]


def characteristics():
    """Every row of every configuration: limit, typical, worst, corner, source, run."""
    lines = []
    for name, layout_source, config in CONFIGS:
        figures = values(name)
        for row in rows(config):
            if row["name"] not in figures:
                raise TableError(f"row {row['name']} has no figure in the run of {name}")
            (where, value, unit), typical = worst_of(row, figures[row["name"]])
            samples = row.get("samples")
            corner = where.split()[0] + (f", {samples} samples" if samples else "")
            source = MODEL_ROWS.get(row["name"], layout_source)
            unit_text = f" {unit}" if unit else ""
            lines.append((row["name"], limit_text(row),
                          number(typical) + unit_text if typical is not None else "",
                          number(value) + unit_text, corner, source, config,
                          row.get("about", "")))
    return grid(("row", "limit", "typical", "worst", "worst at", "source", "run", "about"),
                lines)


def corner_grid(items):
    """Printed figures of every corner: items of (bench, figure, heading, format)."""
    logs = {(bench, corner): printed(bench, corner)
            for bench in {item[0] for item in items} for corner in CORNERS}
    lines = []
    for bench, figure, heading, form in items:
        cells = []
        for corner in CORNERS:
            if figure not in logs[(bench, corner)]:
                raise TableError(f"{bench} printed no {figure} at {corner}")
            cells.append(form.format(logs[(bench, corner)][figure]))
        lines.append((heading, *cells))
    return grid(("figure", *CORNERS), lines)


def corners():
    """Printed figures of every corner, transistors and model side by side."""
    return corner_grid(CORNER_FIGURES)


def power_down():
    """Power-down figures of every corner, from the sign-off run."""
    return corner_grid(PD_FIGURES)


def supply_grid(bench, runs, unit, form):
    """Each supply's current at tt from the supply run of one bench, against
    temperature and supply: VCC's columns, then VCCL's."""
    names = (f"vcc_{unit.lower()}", f"vccl_{unit.lower()}")
    lines = []
    for temp in SUPPLY_TEMPS:
        cells = {}
        for volts in SUPPLY_VOLTS:
            figures = printed(bench, f"tt_temp_{temp:.1f}_vdd_{volts:.1f}", runs)
            for supply in names:
                if supply not in figures:
                    raise TableError(f"the supply run printed no {supply} of {bench} "
                                     f"at {temp} C, {volts} V")
                cells[(supply, volts)] = form.format(figures[supply])
        lines.append((f"{temp}", *(cells[(names[0], v)] for v in SUPPLY_VOLTS),
                      *(cells[(names[1], v)] for v in SUPPLY_VOLTS)))
    headings = ("temp (C)", *(f"VCC at {v} V ({unit})" for v in SUPPLY_VOLTS),
                *(f"VCCL at {v} V ({unit})" for v in SUPPLY_VOLTS))
    return grid(headings, lines)


def supplies():
    """Each supply's current after trim at tt, against temperature and supply."""
    return supply_grid("startup", SUPPLY_RUNS, "mA", "{:.2f}")


def power_down_supplies():
    """Each supply's current in power-down at tt, against temperature and supply."""
    return supply_grid("pd", PD_RUNS, "nA", "{:.3f}")


def trim_table():
    """The committed trim table, extracted ratio and the schematic's beside it."""
    path = ROOT / "larlna" / "trim_table.csv"
    rows = [line.split(",") for line in path.read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if not rows or rows[0] != ["code", "ratio", "schematic"] or len(rows) != 17:
        raise TableError(f"{path} is not a table of 16 codes with the schematic beside")
    body = rows[1:]
    lines = [(low[0], f"{float(low[1]):.4f}", f"{float(low[2]):.4f}",
              high[0], f"{float(high[1]):.4f}", f"{float(high[2]):.4f}")
             for low, high in zip(body[:8], body[8:])]
    return grid(("code", "Ic/Ic(8)", "schematic", "code", "Ic/Ic(8)", "schematic"), lines)


def noise_parameters():
    """NFmin, optimum source and Rn at 2, 4 and 6 GHz, at tt and the worst corner."""
    logs = {corner: printed("views", corner, VIEW_RUNS) for corner in CORNERS}
    for corner, figures in logs.items():
        for spot in VIEW_SPOTS:
            for name in VIEW_FIGURES:
                if name.format(spot) not in figures:
                    raise TableError(f"the views run printed no {name.format(spot)} at {corner}")

    # The worst corner has the greatest NFmin at 4 GHz
    worst = max(CORNERS, key=lambda corner: logs[corner]["nfmin_4g_db"])
    lines = []
    for corner in dict.fromkeys(("tt", worst)):
        for spot in VIEW_SPOTS:
            lines.append((corner, f"{spot}", *(form.format(logs[corner][name.format(spot)])
                                                for name, form in zip(VIEW_FIGURES, VIEW_FORMATS))))
    return grid(("corner", "frequency (GHz)", "NFmin (dB)", "abs(Gamma_opt)", "angle (deg)",
                 "Rn (ohm)"), lines)


TABLES = {"characteristics": characteristics, "corners": corners, "supplies": supplies,
          "power_down": power_down, "power_down_supplies": power_down_supplies,
          "trim_table": trim_table,
          "noise_parameters": noise_parameters}


def replace(text, name, table):
    pattern = re.compile(rf"(?ms)^(\.\. begin table {name}\n).*?^(\.\. end table {name}\n)")
    if not pattern.search(text):
        raise TableError(f"the datasheet has no markers of table {name}")
    body = "\n".join(table)
    return pattern.sub(lambda match: f"{match.group(1)}\n{body}\n\n{match.group(2)}", text)


def main(argv):
    if len(argv) < 2 or any(name not in TABLES for name in argv[2:]):
        print(f"usage: datasheet_tables.py DATASHEET [{'|'.join(TABLES)} ...]", file=sys.stderr)
        return 2
    path = pathlib.Path(argv[1])
    try:
        text = path.read_text()
        for name in argv[2:] or TABLES:
            text = replace(text, name, TABLES[name]())
    except (TableError, OSError) as failure:
        print(f"datasheet_tables: {failure}", file=sys.stderr)
        return 1
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
