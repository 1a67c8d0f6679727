# ---------------------------------------------------------------------------
# views.py  Touchstone and noise-figure views of larlna
# ---------------------------------------------------------------------------
"""Write the S-parameters and noise figure of larlna at the trimmed code.

Called by signoff as a command bench (``python3 -m larlna.views``). The part
is trimmed as in the row benches; the plain sparam deck then writes its
S-parameters from 0.1 to 30 GHz and the noise deck, widened to a sweep from
1 to 9 GHz, writes its noise figure. The run leaves larlna_CORNER.s2p
(Touchstone, 50 ohm, GHz) and nf_CORNER.csv in $SIGNOFF_DIR and prints the
trimmed code and the figures at 4 GHz.

``python3 -m larlna.views summary DIR CORNER...`` prints the band figures of
the views that make views collects in DIR.
"""

import csv
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy
import skrf

from larlna import trim
from larlna.model import BAND_HZ, SPOT_HZ, Z0_OHM
from larlna.bench import ROOT, BenchError, compose, environment_corner, environment_part, \
    flat_probes, simulate, trimmed

# ---------------------------------------------------------------------------
# Sweeps and figures
# ---------------------------------------------------------------------------
SPARAM_SWEEP  = "sp lin 300 0.1G 30G"
SPARAM_POINTS = 300
SPARAM_NAMES  = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
SPARAM_DECK   = ("s21_min_db", "s11_max_db", "s22_max_db")

NOISE_POINT   = "noise v(OUT,VSS) VSIGNAL lin 1 4G 4G 1"
NOISE_SWEEP   = "noise v(OUT,VSS) VSIGNAL lin 81 1G 9G 1"
NOISE_ECHO    = 'echo "nf_4g_db = $&nf_db"'
NOISE_POINTS  = 81

# The deck's own band figures and those read back from the written data agree
# to the printed digits; a larger gap means the columns were misread.
READBACK_DB   = 1e-3

CELLS          = ("larlna_core", "lna_sense", "lna_esd")
CODE_COMMENT   = re.compile(r"\btrim code (\d+)\b")
CORE_COMMENT   = re.compile(r"\bcore: (extracted|schematic)\b")


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def edited_deck(bench, edits, data_name, outputs):
    """A committed deck with text edits and a wrdata of its outputs."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise BenchError(f"{bench}: no single line '{old}' to edit")
        text = text.replace(old, new)
    if text.count(".endc") != 1:
        raise BenchError(f"{bench}: no single .endc to write data before")

    # Write ten digits whatever the run's .spiceinit sets
    write = f"set numdgt=10\nwrdata {data_name} {' '.join(outputs)}\n.endc"
    return text.replace(".endc", write)


def read_data(path, count, points):
    """The abscissa and count vectors of a wrdata file, checked."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"no data from the deck: {error}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines if line.strip()]
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if len(rows) != points or any(len(row) != 2*count for row in rows):
        raise BenchError(f"{path}: not {points} rows of {2*count} columns")

    # wrdata writes an abscissa before every vector
    values = numpy.array(rows)
    frequency = values[:, 0]
    if not numpy.isfinite(values).all():
        raise BenchError(f"{path}: a value is not finite")
    if any(not numpy.array_equal(values[:, 2*i], frequency) for i in range(count)):
        raise BenchError(f"{path}: the vectors do not share one frequency axis")
    return frequency, [values[:, 2*i + 1] for i in range(count)]


def cell_view(netlist_text, cell):
    """How the run's netlist gives a cell, from signoff's line above it."""
    extracted = re.search(rf"(?im)^\*\s*{cell}, extracted by (.+?)\s*$", netlist_text)
    return f"extracted layout ({extracted.group(1)})" if extracted else "schematic"


def cell_line(cells):
    """Provenance of the leaves, as scripts/record_sweeps.py reads it back."""
    return (f"core: {cells['larlna_core']}; lna_sense: {cells['lna_sense']}; "
            f"lna_esd: {cells['lna_esd']}")


def run_deck(part, bench, code, text, figures):
    """Run an edited deck on the part at a code; return its figures."""
    deck = flat_probes(text, part.netlist_text)
    composed = compose(deck, part.header_text, part.netlist_path, code)
    return simulate(composed, f"views_{bench}_code{code}", part.workdir, figures)


# ---------------------------------------------------------------------------
# Views of one part
# ---------------------------------------------------------------------------
def spot(frequency, values, hertz=SPOT_HZ):
    """The value at a frequency of the sweep, which must hold it."""
    index = numpy.flatnonzero(numpy.isclose(frequency, hertz, rtol=1e-9, atol=0))
    if len(index) != 1:
        raise BenchError(f"the sweep holds no point at {hertz/1e9:g} GHz")
    return float(values[index[0]])


def band(frequency, values):
    """The values from 2 to 6 GHz, ends included."""
    low, high = BAND_HZ
    inside = (frequency >= low*(1 - 1e-9)) & (frequency <= high*(1 + 1e-9))
    if not inside.any():
        raise BenchError("the sweep holds no point from 2 to 6 GHz")
    return values[inside]


def decibels(s):
    return 20*numpy.log10(numpy.abs(s))


def sparameters(part, code):
    """Frequency in Hz and S as an (n, 2, 2) array, checked against the deck."""
    data = "views_sparam.txt"
    outputs = [f"{component}({name})" for name in SPARAM_NAMES for component in ("re", "im")]

    # keep the deck's own sweep, 0.1 to 30 GHz, but insist on it
    text = edited_deck("sparam", [(SPARAM_SWEEP, SPARAM_SWEEP)], data, outputs)

    (part.workdir / data).unlink(missing_ok=True)
    figures = run_deck(part, "sparam", code, text, SPARAM_DECK)
    frequency, columns = read_data(part.workdir / data, len(outputs), SPARAM_POINTS)

    s = numpy.empty((len(frequency), 2, 2), dtype=complex)
    for index, name in enumerate(SPARAM_NAMES):
        row, column = int(name[2]) - 1, int(name[4]) - 1
        s[:, row, column] = columns[2*index] + 1j*columns[2*index + 1]

    readback = {"s21_min_db": band(frequency, decibels(s[:, 1, 0])).min(),
                "s11_max_db": band(frequency, decibels(s[:, 0, 0])).max(),
                "s22_max_db": band(frequency, decibels(s[:, 1, 1])).max()}
    for name, value in readback.items():
        if abs(value - figures[name]) > READBACK_DB:
            raise BenchError(f"{name} is {value:.4f} dB from the data, "
                             f"{figures[name]:.4f} dB from the deck")
    return frequency, s


def noise_figure(part, code):
    """Frequency in Hz and NF in dB of the noise deck widened to a sweep."""
    data = "views_noise.txt"

    # Drop the spot echo: over the sweep it would print a vector under a figure's name
    text = edited_deck("noise", [(NOISE_POINT, NOISE_SWEEP), (NOISE_ECHO, "")], data, ["nf_db"])

    (part.workdir / data).unlink(missing_ok=True)
    run_deck(part, "noise", code, text, ())
    frequency, (nf,) = read_data(part.workdir / data, 1, NOISE_POINTS)
    return frequency, nf


def write_views(workdir, corner, code, cells, frequency, s, noise_frequency, nf):
    """Write larlna_CORNER.s2p and nf_CORNER.csv into the run's folder."""
    comments = (f"larlna, corner {corner}, trim code {code}\n"
                f"{cell_line(cells)}\n"
                f"50 ohm ports at the pads of the sparam fixture, 80 fF on IN, 100 fF on OUT\n"
                f"written by python3 -m larlna.views")
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency/1e9, unit="ghz"),
                           s=s, z0=Z0_OHM, name=f"larlna_{corner}", comments=comments)
    network.write_touchstone(str(workdir / f"larlna_{corner}.s2p"), form="ri",
                             format_spec_freq="{:.9g}", format_spec_A="{:.9e}",
                             format_spec_B="{:.9e}")

    with open(workdir / f"nf_{corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["frequency_hz", "nf_db"])
        for hertz, value in zip(noise_frequency, nf):
            writer.writerow([f"{hertz:.0f}", f"{value:.6f}"])


# ---------------------------------------------------------------------------
# Views collected by make views
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class View:
    """The written views of one corner."""

    corner:          str
    code:            int
    core:            str            # extracted or schematic
    frequency:       numpy.ndarray  # Hz
    s:               numpy.ndarray  # (n, 2, 2)
    noise_frequency: numpy.ndarray  # Hz
    nf:              numpy.ndarray  # dB

    def s_db(self, row, column):
        return decibels(self.s[:, row - 1, column - 1])


def load_view(directory, corner):
    """Read larlna_CORNER.s2p and nf_CORNER.csv from a folder."""
    directory = pathlib.Path(directory)
    touchstone = directory / f"larlna_{corner}.s2p"
    table = directory / f"nf_{corner}.csv"
    for path in (touchstone, table):
        if not path.is_file():
            raise BenchError(f"no {path}: run make views first")

    network = skrf.Network(str(touchstone))
    code = CODE_COMMENT.search(network.comments or "")
    core = CORE_COMMENT.search(network.comments or "")
    if not code or not core:
        raise BenchError(f"{touchstone}: no trim code or core in its comments")

    with open(table, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["frequency_hz", "nf_db"] or len(rows) < 2:
        raise BenchError(f"{table}: header is not 'frequency_hz,nf_db' or no rows follow")
    try:
        noise = numpy.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{table}: {error}")

    return View(corner=corner, code=int(code.group(1)), core=core.group(1),
                frequency=network.f, s=network.s,
                noise_frequency=noise[:, 0], nf=noise[:, 1])


def summary(directory, corners):
    """A table of the band figures of every corner's views."""
    lines = ["larlna views at the trimmed code, S from 2 to 6 GHz, NF at 4 GHz "
             "(python3 -m larlna.views summary)",
             "",
             f"{'corner':<18} {'core':<10} {'code':>4} {'S21 min':>9} {'S11 max':>9} "
             f"{'S22 max':>9} {'NF 4 GHz':>9}",
             f"{'':<18} {'':<10} {'':>4} {'dB':>9} {'dB':>9} {'dB':>9} {'dB':>9}"]
    for corner in corners:
        view = load_view(directory, corner)
        lines.append(f"{corner:<18} {view.core:<10} {view.code:>4} "
                     f"{band(view.frequency, view.s_db(2, 1)).min():>9.2f} "
                     f"{band(view.frequency, view.s_db(1, 1)).max():>9.2f} "
                     f"{band(view.frequency, view.s_db(2, 2)).max():>9.2f} "
                     f"{spot(view.noise_frequency, view.nf):>9.2f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def bench():
    try:
        part = environment_part()
        corner = environment_corner()
    except BenchError as failure:
        print(f"views: {failure}", file=sys.stderr)
        return 2

    cells = {cell: cell_view(part.netlist_text, cell) for cell in CELLS}

    try:
        result = trimmed(part)
    except (trim.TrimError, trim.TrimFailure, BenchError) as failure:
        print(f"views: trim failed: {failure}", file=sys.stderr)
        return 1

    try:
        frequency, s = sparameters(part, result.code)
        noise_frequency, nf = noise_figure(part, result.code)
        write_views(part.workdir, corner, result.code, cells, frequency, s, noise_frequency, nf)
        figures = {"s21_4g_db": spot(frequency, decibels(s[:, 1, 0])),
                   "s11_4g_db": spot(frequency, decibels(s[:, 0, 0])),
                   "s22_4g_db": spot(frequency, decibels(s[:, 1, 1])),
                   "nf_4g_db":  spot(noise_frequency, nf)}
    except BenchError as failure:
        print(f"views: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {result.code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) == 1:
        return bench()
    if len(argv) >= 4 and argv[1] == "summary":
        try:
            sys.stdout.write(summary(argv[2], argv[3:]))
        except BenchError as failure:
            print(f"views: {failure}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m larlna.views [summary DIR CORNER...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
