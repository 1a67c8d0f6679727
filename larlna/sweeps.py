# ---------------------------------------------------------------------------
# sweeps.py  model sweeps of larlna over band, temperature and trim
# ---------------------------------------------------------------------------
"""Sweep the hybrid-pi model of larlna at the trimmed code of one corner.

Called by signoff as a command bench (``python3 -m larlna.sweeps``). The
part is trimmed as in the row benches, once, at the tester's conditions;
then, at the corner and its trimmed code, the run writes into $SIGNOFF_DIR:

- band_CORNER.csv: the model from 1 to 9 GHz in 0.1 GHz steps (S21, S11,
  S22, NF, NFmin, Rn, gamma_opt, K), with the transistors' NF from the
  noise deck widened to the same sweep;
- temperature_CORNER.csv: -20 to 85 C in 5 C steps at the corner's process
  and supply, the block simulations rerun at each temperature: the model's
  S21 min and S11 max from 2 to 6 GHz and NF at 4 GHz, beside the
  transistors' NF at 4 GHz from the noise deck;
- trim_CORNER.csv: Ic(code)/Ic(8) at 1.5 V and 27 C, predicted by the
  model from the code-8 block simulations, simulated in the tester's deck
  at every code, and as the committed trim table holds it.

Each block simulation runs in its own folder under $SIGNOFF_DIR so that no
deck or log overwrites another. The run prints the trimmed code and the
worst figures; any failed simulation or missing figure ends it non-zero.
"""

import csv
import math
import pathlib
import re
import sys

import numpy

from larlna import model, model_bench, trim
from larlna.bench import TABLE, BenchError, Part, environment_corner, environment_part, trimmed
from larlna.views import CELLS, cell_line, cell_view, noise_figure

# ---------------------------------------------------------------------------
# Sweeps
# ---------------------------------------------------------------------------
SWEEP_HZ       = numpy.linspace(1e9, 9e9, 81)       # 0.1 GHz steps
TEMPERATURES_C = tuple(range(-20, 86, 5))          # 22 points
REFERENCE_CODE = trim.CODE_REFERENCE
CODES          = range(trim.CODE_LOWEST, trim.CODE_HIGHEST + 1)

TEMP_LINE      = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)

BAND_COLUMNS   = ("frequency_ghz", "s21_db", "s11_db", "s22_db", "nf_db", "nfmin_db",
                  "rn_ohm", "gamma_opt_mag", "gamma_opt_deg", "k", "nf_transistors_db")
TEMP_COLUMNS   = ("temp_c", "s21_min_db", "s11_max_db", "nf_4g_db",
                  "nf_transistors_4g_db", "nf_err_db")
TRIM_COLUMNS   = ("code", "ic_simulated_ma", "simulated_ratio", "model_ratio",
                  "table_ratio", "model_err_pct", "table_err_pct")


# ---------------------------------------------------------------------------
# Pure steps
# ---------------------------------------------------------------------------
def temperature_header(header_text, celsius):
    """The header with its one .temp line set to celsius."""
    text, count = TEMP_LINE.subn(f".temp {celsius:g}", header_text)
    if count != 1:
        raise BenchError(f"the header has {count} .temp lines, not 1")
    return text


def temperature_folder(celsius):
    """Folder name of one temperature; m for minus keeps a dash off the front."""
    return f"temp_{'m' if celsius < 0 else ''}{abs(celsius):g}"


def relative_pct(value, reference):
    return 100 * (value / reference - 1)


def finite_rows(rows, name):
    """The rows, or BenchError if a value is not a finite number."""
    for row in rows:
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{name}: a value is not finite in {row}")
    return rows


def write_csv(path, comments, columns, rows, formats):
    with open(path, "w", newline="") as stream:
        for line in comments:
            stream.write(f"# {line}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns)
        for row in rows:
            writer.writerow([format(value, spec) for value, spec in zip(row, formats)])


# ---------------------------------------------------------------------------
# Sweeps of one part
# ---------------------------------------------------------------------------
def sub_part(part, folder, header_text=None):
    """The part's netlist with its own header and folder under the run's."""
    return Part(header_text or part.header_text, part.netlist_path, part.workdir / folder)


def band_rows(part, code):
    """Model over 1 to 9 GHz at the corner, with the transistors' NF."""
    band = sub_part(part, "band")
    macro = model_bench.simulate_blocks(band, code).macro()

    network = model.s_parameters(macro, SWEEP_HZ)
    s_db = 20 * numpy.log10(numpy.abs(network.s))
    nf = model.noise_figure_db(macro, SWEEP_HZ)
    noise = model.noise_parameters(macro, SWEEP_HZ)
    k, _ = model.stability(network)
    gamma = noise.gamma_opt

    frequency, nf_transistors = noise_figure(band, code)
    if not numpy.allclose(frequency, SWEEP_HZ, rtol=1e-9, atol=0):
        raise BenchError("the noise sweep is not on the model's frequencies")

    rows = list(zip(SWEEP_HZ / 1e9, s_db[:, 1, 0], s_db[:, 0, 0], s_db[:, 1, 1], nf,
                    noise.nfmin_db, noise.rn_ohm, numpy.abs(gamma),
                    numpy.angle(gamma, deg=True), k, nf_transistors))
    return finite_rows([tuple(float(value) for value in row) for row in rows], "band")


def temperature_rows(part, code):
    """Model and transistor figures at each temperature, code held."""
    rows = []
    for celsius in TEMPERATURES_C:
        header = temperature_header(part.header_text, celsius)
        point = sub_part(part, pathlib.Path("temperature") / temperature_folder(celsius), header)
        figures = model.band_figures(model_bench.simulate_blocks(point, code).macro())
        transistors = point.run_deck("noise", code, ("nf_4g_db",))["nf_4g_db"]
        rows.append((celsius, figures["s21_min_db"], figures["s11_max_db"],
                     figures["nf_4g_db"], transistors,
                     model_bench.nf_error_db(figures["nf_4g_db"], transistors)))
    return finite_rows(rows, "temperature")


def trim_rows(part, table):
    """Model, tester deck and committed table at every code, 1.5 V and 27 C."""
    tester = sub_part(part, "trim_model")
    blocks = model_bench.simulate_blocks(tester, REFERENCE_CODE, part.tester_header)
    predicted = model.trim_ratios(blocks.bias_point(), blocks.ladder_at, CODES, REFERENCE_CODE)

    for code in CODES:
        part.read(code)
    reference = part.readings[REFERENCE_CODE]["ic_a"]

    rows = []
    for code, ratio, table_ratio in zip(CODES, predicted, table):
        current = part.readings[code]["ic_a"]
        simulated = current / reference
        rows.append((code, 1e3 * current, simulated, ratio, table_ratio,
                     relative_pct(ratio, simulated), relative_pct(simulated, table_ratio)))
    return finite_rows(rows, "trim")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m larlna.sweeps", file=sys.stderr)
        return 2
    try:
        part = environment_part()
        corner = environment_corner()
    except BenchError as failure:
        print(f"sweeps: {failure}", file=sys.stderr)
        return 2

    cells = {cell: cell_view(part.netlist_text, cell) for cell in CELLS}
    try:
        table = trim.load_table(TABLE)
        result = trimmed(part)
        band = band_rows(part, result.code)
        temperature = temperature_rows(part, result.code)
        trim_table = trim_rows(part, table)
    except (trim.TrimError, trim.TrimFailure, BenchError, model.ModelError) as failure:
        print(f"sweeps: {failure}", file=sys.stderr)
        return 1

    # Provenance, read back by scripts/record_sweeps.py
    comments = [f"larlna sweeps, corner {corner}, trim code {result.code}",
                cell_line(cells),
                "written by python3 -m larlna.sweeps"]
    write_csv(part.workdir / f"band_{corner}.csv",
              comments + ["model, except nf_transistors_db from the noise deck"],
              BAND_COLUMNS, band, (".1f",) + (".6f",) * 10)
    write_csv(part.workdir / f"temperature_{corner}.csv",
              comments + [f"corner's process and supply, trim code {result.code} held; "
                          "model, except nf_transistors_4g_db from the noise deck"],
              TEMP_COLUMNS, temperature, ("d",) + (".6f",) * 5)
    write_csv(part.workdir / f"trim_{corner}.csv",
              comments + ["tester's conditions, 1.5 V and 27 C; Ic of Q1 from the tester deck, "
                          "model_ratio from the code-8 blocks, table_ratio committed"],
              TRIM_COLUMNS, trim_table, ("d", ".6f", ".6f", ".6f", ".6f", ".4f", ".4f"))

    model_nf = [row[3] for row in temperature]
    transistor_nf = [row[4] for row in temperature]
    figures = {
        "model_nf_4g_worst_db":      max(model_nf),
        "transistor_nf_4g_worst_db": max(transistor_nf),
        "nf_err_max_db":             max(row[5] for row in temperature),
        "model_s21_min_worst_db":    min(row[1] for row in temperature),
        "model_s11_max_worst_db":    max(row[2] for row in temperature),
        "trim_model_err_pct":        max(abs(row[5]) for row in trim_table),
        "trim_table_err_pct":        max(abs(row[6]) for row in trim_table),
    }
    print(f"trim_code = {result.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
