# ---------------------------------------------------------------------------
# views.py  Touchstone and noise-figure views of larlna
# ---------------------------------------------------------------------------
"""Write the S-parameters, noise parameters and noise figure of larlna.

Called by signoff as a command bench (``python3 -m larlna.views``). The part
is trimmed as in the row benches; the plain sparam deck, with noise added to
its sp analysis, then writes its S-parameters and noise parameters from 0.1
to 30 GHz, and the noise deck, widened to a sweep from 1 to 9 GHz, writes its
noise figure. The run leaves larlna_CORNER.s2p (Touchstone v1, 50 ohm, GHz,
with the noise block for a 290 K source) and nf_CORNER.csv in $SIGNOFF_DIR.
It reads the Touchstone back, compares its NF at 50 ohm with the noise deck's
at every shared frequency, and prints the greatest difference with the
trimmed code, the figures at 4 GHz and the noise parameters at 2, 4 and 6 GHz.

``python3 -m larlna.views summary DIR CORNER...`` prints the band figures and
noise parameters of the views that make views collects in DIR.
"""

import csv
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy
import skrf

from larlna import trim
from larlna.model import BAND_HZ, KELVIN, SPOT_HZ, T0_K, Z0_OHM
from larlna.bench import ROOT, BenchError, compose, environment_corner, environment_part, \
    flat_probes, simulate, trimmed

# ---------------------------------------------------------------------------
# Sweeps and figures
# ---------------------------------------------------------------------------
SPARAM_SWEEP  = "sp lin 300 0.1G 30G"
SPARAM_NOISE  = "sp lin 300 0.1G 30G 1"
SPARAM_POINTS = 300
SPARAM_NAMES  = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")
SPARAM_DECK   = ("s21_min_db", "s11_max_db", "s22_max_db")

# Noise vectors of the sp analysis, all complex in ngspice
NOISE_VECTORS = ("re(NFmin)", "re(Rn)", "re(SOpt)", "im(SOpt)")
NOISE_SPOTS   = (2e9, 4e9, 6e9)
NOISE_HEADING = ("! Noise parameters for a 290 K source: frequency (GHz), NFmin (dB), "
                 "|Gamma_opt|, angle of Gamma_opt (deg), Rn/50")
TEMP_LINE     = re.compile(r"(?m)^Doing analysis at TEMP = (\S+)")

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


def run_name(bench, code):
    return f"views_{bench}_code{code}"


def run_deck(part, bench, code, text, figures):
    """Run an edited deck on the part at a code; return its figures."""
    deck = flat_probes(text, part.netlist_text)
    composed = compose(deck, part.header_text, part.netlist_path, code)
    return simulate(composed, run_name(bench, code), part.workdir, figures)


# ---------------------------------------------------------------------------
# Noise parameters
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class NoiseParameters:
    """Two-port noise parameters over frequency."""

    frequency: numpy.ndarray  # Hz
    nfmin_db:  numpy.ndarray
    gamma_opt: numpy.ndarray  # against 50 ohm
    rn_ohm:    numpy.ndarray


def analysis_kelvin(log_text):
    """The circuit temperature of every analysis in an ngspice log, in K."""
    temperatures = {float(value) for value in TEMP_LINE.findall(log_text)}
    if len(temperatures) != 1:
        raise BenchError(f"the log gives {len(temperatures)} analysis temperatures, not 1")
    return temperatures.pop() + KELVIN


def source_at_290_k(nfmin_db, rn_ohm, kelvin):
    """NFmin in dB and Rn in ohm for a 290 K source, from those at kelvin.

    ngspice's sp noise divides the noise correlation by 4 k T at the circuit's
    temperature, so its F - 1 and Rn are the two-port's noise temperature over
    that T (tests/cases/pad_sp_noise.sp shows it). Both scale by T/290; the
    optimum source does not change.
    """
    if not kelvin > 0:
        raise BenchError(f"{kelvin} K is no temperature")
    scale = kelvin / T0_K
    fmin = 10**(numpy.asarray(nfmin_db)/10)
    return 10*numpy.log10(1 + (fmin - 1)*scale), numpy.asarray(rn_ohm)*scale


def checked_noise(noise):
    """The noise parameters, or BenchError where one is not physical."""
    if not all(len(values) == len(noise.frequency)
               for values in (noise.nfmin_db, noise.gamma_opt, noise.rn_ohm)):
        raise BenchError("noise parameters of unequal lengths")
    if not all(numpy.isfinite(values).all()
               for values in (noise.frequency, noise.nfmin_db, noise.gamma_opt, noise.rn_ohm)):
        raise BenchError("a noise parameter is not finite")
    if (numpy.diff(noise.frequency) <= 0).any():
        raise BenchError("the noise frequencies do not rise")
    if (noise.nfmin_db < 0).any() or (noise.rn_ohm <= 0).any() \
            or (numpy.abs(noise.gamma_opt) >= 1).any():
        raise BenchError("a noise parameter is out of range "
                         "(NFmin < 0, Rn <= 0 or |Gamma_opt| >= 1)")
    return noise


# ---------------------------------------------------------------------------
# Views of one part
# ---------------------------------------------------------------------------
def spot(frequency, values, hertz=SPOT_HZ):
    """The value at a frequency of the sweep, which must hold it."""
    index = numpy.flatnonzero(numpy.isclose(frequency, hertz, rtol=1e-9, atol=0))
    if len(index) != 1:
        raise BenchError(f"the sweep holds no point at {hertz/1e9:g} GHz")
    return values[index[0]]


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
    """Frequency in Hz, S as (n, 2, 2), noise parameters at 290 K and the analysis's K."""
    data = "views_sparam.txt"
    outputs = [f"{component}({name})" for name in SPARAM_NAMES for component in ("re", "im")]

    # Keep the deck's own sweep, 0.1 to 30 GHz, and add noise to it
    text = edited_deck("sparam", [(SPARAM_SWEEP, SPARAM_NOISE)], data,
                       outputs + list(NOISE_VECTORS))

    (part.workdir / data).unlink(missing_ok=True)
    figures = run_deck(part, "sparam", code, text, SPARAM_DECK)
    frequency, columns = read_data(part.workdir / data, len(outputs) + len(NOISE_VECTORS),
                                   SPARAM_POINTS)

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

    # Refer the noise to a 290 K source at the temperature that ngspice ran at
    log = part.workdir / f"{run_name('sparam', code)}.log"
    kelvin = analysis_kelvin(log.read_text())
    nfmin_db, rn_ohm, sopt_re, sopt_im = columns[len(outputs):]
    nfmin_db, rn_ohm = source_at_290_k(nfmin_db, rn_ohm, kelvin)
    noise = NoiseParameters(frequency=frequency, nfmin_db=nfmin_db,
                            gamma_opt=sopt_re + 1j*sopt_im, rn_ohm=rn_ohm)
    return frequency, s, checked_noise(noise), kelvin


def noise_figure(part, code):
    """Frequency in Hz and NF in dB of the noise deck widened to a sweep."""
    data = "views_noise.txt"

    # Drop the spot echo: over the sweep it would print a vector under a figure's name
    text = edited_deck("noise", [(NOISE_POINT, NOISE_SWEEP), (NOISE_ECHO, "")], data, ["nf_db"])

    (part.workdir / data).unlink(missing_ok=True)
    run_deck(part, "noise", code, text, ())
    frequency, (nf,) = read_data(part.workdir / data, 1, NOISE_POINTS)
    return frequency, nf


def write_touchstone(path, frequency, s, noise, comments):
    """Write a two-port Touchstone v1 file, 50 ohm and GHz, with its noise block.

    The noise block follows the S-parameters; readers find it where the
    frequency falls back, so its first frequency must lie below the last of S.
    """
    checked_noise(noise)
    if s.shape != (len(frequency), 2, 2):
        raise BenchError(f"S is {s.shape}, not {len(frequency)} two-port points")
    if not noise.frequency[0] < frequency[-1]:
        raise BenchError("the noise block starts above the last S frequency")

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency/1e9, unit="ghz"),
                           s=s, z0=Z0_OHM, comments=comments)
    network.write_touchstone(str(path), form="ri", format_spec_freq="{:.9g}",
                             format_spec_A="{:.9e}", format_spec_B="{:.9e}")

    with open(path, "a") as stream:
        stream.write(NOISE_HEADING + "\n")
        for hertz, nfmin, gamma, rn in zip(noise.frequency, noise.nfmin_db, noise.gamma_opt,
                                           noise.rn_ohm):
            stream.write(f"{hertz/1e9:.9g} {nfmin:.6f} {abs(gamma):.6f} "
                         f"{numpy.degrees(numpy.angle(gamma)):.4f} {rn/Z0_OHM:.6f}\n")


def write_views(workdir, corner, code, cells, frequency, s, noise, kelvin, noise_frequency, nf):
    """Write larlna_CORNER.s2p and nf_CORNER.csv into the run's folder."""
    comments = (f"larlna, corner {corner}, trim code {code}\n"
                f"{cell_line(cells)}\n"
                f"50 ohm ports at the pads of the sparam fixture, 80 fF on IN, 100 fF on OUT\n"
                f"noise parameters from ngspice's sp noise at {kelvin - KELVIN:g} C, "
                f"referred to a 290 K source\n"
                f"written by python3 -m larlna.views")
    write_touchstone(workdir / f"larlna_{corner}.s2p", frequency, s, noise, comments)

    with open(workdir / f"nf_{corner}.csv", "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["frequency_hz", "nf_db"])
        for hertz, value in zip(noise_frequency, nf):
            writer.writerow([f"{hertz:.0f}", f"{value:.6f}"])


# ---------------------------------------------------------------------------
# Views read back
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class View:
    """The written views of one corner, as scikit-rf reads them."""

    corner:          str
    code:            int
    core:            str            # extracted or schematic
    frequency:       numpy.ndarray  # Hz
    s:               numpy.ndarray  # (n, 2, 2)
    noise:           NoiseParameters
    nf_50_db:        numpy.ndarray  # from the noise parameters, on frequency
    noise_frequency: numpy.ndarray  # Hz, of the noise deck
    nf:              numpy.ndarray  # dB, of the noise deck

    def s_db(self, row, column):
        return decibels(self.s[:, row - 1, column - 1])


def read_touchstone(path):
    """The network of a Touchstone file with its noise block on the S frequencies."""
    network = skrf.Network(str(path))
    if not network.noisy:
        raise BenchError(f"{path}: no noise block")
    if len(network.f_noise.f) != len(network.f) or \
            not numpy.allclose(network.f_noise.f, network.f, rtol=1e-9, atol=0):
        raise BenchError(f"{path}: the noise block is not on the S-parameters' frequencies")

    noise = NoiseParameters(frequency=network.f, nfmin_db=network.nfmin_db,
                            gamma_opt=network.g_opt, rn_ohm=network.rn)
    nf_50_db = 10*numpy.log10(numpy.real(network.nf(Z0_OHM)))
    return network, noise, nf_50_db


def load_view(directory, corner):
    """Read larlna_CORNER.s2p and nf_CORNER.csv from a folder."""
    directory = pathlib.Path(directory)
    touchstone = directory / f"larlna_{corner}.s2p"
    table = directory / f"nf_{corner}.csv"
    for path in (touchstone, table):
        if not path.is_file():
            raise BenchError(f"no {path}: run make views first")

    network, noise, nf_50_db = read_touchstone(touchstone)
    code = CODE_COMMENT.search(network.comments or "")
    core = CORE_COMMENT.search(network.comments or "")
    if not code or not core:
        raise BenchError(f"{touchstone}: no trim code or core in its comments")

    with open(table, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["frequency_hz", "nf_db"] or len(rows) < 2:
        raise BenchError(f"{table}: header is not 'frequency_hz,nf_db' or no rows follow")
    try:
        values = numpy.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise BenchError(f"{table}: {error}")

    return View(corner=corner, code=int(code.group(1)), core=core.group(1),
                frequency=network.f, s=network.s, noise=noise, nf_50_db=nf_50_db,
                noise_frequency=values[:, 0], nf=values[:, 1])


def nf_error(view):
    """Greatest |NF at 50 ohm from the noise parameters - noise deck NF|, and where.

    Every frequency of the noise deck must be one of the Touchstone's.
    """
    index = []
    for hertz in view.noise_frequency:
        match = numpy.flatnonzero(numpy.isclose(view.frequency, hertz, rtol=1e-9, atol=0))
        if len(match) != 1:
            raise BenchError(f"{view.corner}: the Touchstone holds no point at "
                             f"{hertz/1e9:g} GHz of the noise deck")
        index.append(match[0])

    error = numpy.abs(view.nf_50_db[index] - view.nf)
    if not numpy.isfinite(error).all():
        raise BenchError(f"{view.corner}: an NF at 50 ohm is not finite")
    worst = int(numpy.argmax(error))
    return float(error[worst]), float(view.noise_frequency[worst])


def spot_noise(view, hertz):
    """NFmin in dB, |Gamma_opt|, its angle in degrees and Rn in ohm at a frequency."""
    gamma = spot(view.frequency, view.noise.gamma_opt, hertz)
    return (float(spot(view.frequency, view.noise.nfmin_db, hertz)), float(abs(gamma)),
            float(numpy.degrees(numpy.angle(gamma))),
            float(spot(view.frequency, view.noise.rn_ohm, hertz)))


def summary(directory, corners):
    """Tables of the band figures and noise parameters of every corner's views."""
    views = [load_view(directory, corner) for corner in corners]
    lines = ["larlna views at the trimmed code, S from 2 to 6 GHz, NF at 4 GHz "
             "(python3 -m larlna.views summary)",
             "",
             f"{'corner':<18} {'core':<10} {'code':>4} {'S21 min':>9} {'S11 max':>9} "
             f"{'S22 max':>9} {'NF 4 GHz':>9}",
             f"{'':<18} {'':<10} {'':>4} {'dB':>9} {'dB':>9} {'dB':>9} {'dB':>9}"]
    for view in views:
        lines.append(f"{view.corner:<18} {view.core:<10} {view.code:>4} "
                     f"{band(view.frequency, view.s_db(2, 1)).min():>9.2f} "
                     f"{band(view.frequency, view.s_db(1, 1)).max():>9.2f} "
                     f"{band(view.frequency, view.s_db(2, 2)).max():>9.2f} "
                     f"{spot(view.noise_frequency, view.nf):>9.2f}")

    lines += ["",
              "Noise parameters for a 290 K source at 2, 4 and 6 GHz. NF error is the "
              "greatest gap,",
              "1 to 9 GHz, between NF at 50 ohm from them and the noise deck's NF.",
              "",
              f"{'corner':<18} {'GHz':>4} {'NFmin':>7} {'|Gopt|':>7} {'angle':>7} "
              f"{'Rn':>7} {'NF error':>9}",
              f"{'':<18} {'':>4} {'dB':>7} {'':>7} {'deg':>7} {'ohm':>7} {'dB':>9}"]
    for view in views:
        error, _ = nf_error(view)
        for order, hertz in enumerate(NOISE_SPOTS):
            nfmin, magnitude, angle, rn = spot_noise(view, hertz)
            corner, error_text = (view.corner, f"{error:>9.5f}") if order == 0 else ("", "")
            lines.append(f"{corner:<18} {hertz/1e9:>4g} {nfmin:>7.2f} {magnitude:>7.3f} "
                         f"{angle:>7.1f} {rn:>7.1f} {error_text:>9}".rstrip())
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
        frequency, s, noise, kelvin = sparameters(part, result.code)
        noise_frequency, nf = noise_figure(part, result.code)
        write_views(part.workdir, corner, result.code, cells, frequency, s, noise, kelvin,
                    noise_frequency, nf)

        # Judge the files as a reader gets them
        view = load_view(part.workdir, corner)
        error, error_hz = nf_error(view)
        figures = {"s21_4g_db":        spot(view.frequency, view.s_db(2, 1)),
                   "s11_4g_db":        spot(view.frequency, view.s_db(1, 1)),
                   "s22_4g_db":        spot(view.frequency, view.s_db(2, 2)),
                   "nf_4g_db":         spot(view.noise_frequency, view.nf),
                   "np_nf_4g_db":      spot(view.frequency, view.nf_50_db),
                   "np_nf_error_db":   error,
                   "np_nf_error_ghz":  error_hz/1e9,
                   "sp_noise_temp_c":  kelvin - KELVIN}
        for hertz in NOISE_SPOTS:
            name = f"{hertz/1e9:g}g"
            nfmin, magnitude, angle, rn = spot_noise(view, hertz)
            figures.update({f"nfmin_{name}_db":      nfmin,
                            f"gamma_opt_{name}_mag": magnitude,
                            f"gamma_opt_{name}_deg": angle,
                            f"rn_{name}_ohm":        rn})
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
