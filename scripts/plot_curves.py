# ---------------------------------------------------------------------------
# plot_curves.py  main curves of larlna at the typical corner
# ---------------------------------------------------------------------------
"""Plot S21, S11, Rollett K and NF of the typical schematic at code 8.

Runs the plain sparam and noise decks by hand (typical corner, code 8, the
code that trim picks at tt), with the noise analysis widened to a sweep, and
writes doc/curves_tt.png. Needs the cell netlists in build/xschem and
SPICE_USERINIT_DIR with the kit's OSDI models (make plots sets both up).
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larlna.bench import FIGURES, simulate  # noqa: E402

CODE = 8    # the decks' own code, which trim picks at tt

NOISE_POINT = "noise v(OUT,VSS) VSIGNAL lin 1 4G 4G 1"
NOISE_SWEEP = "noise v(OUT,VSS) VSIGNAL lin 81 1G 9G 1"


def run(bench, workdir, edits, outputs, figures):
    """Run a deck by hand with text edits, the vectors to write and its figures."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        if old not in text:
            raise RuntimeError(f"{bench}: no line '{old}' to edit")
        text = text.replace(old, new)
    data = workdir / f"{bench}.txt"
    text = text.replace(".endc", f"wrdata {data} {' '.join(outputs)}\n.endc")

    simulate(text, bench, workdir, figures)

    # wrdata writes an abscissa before every vector
    rows = [[float(value) for value in line.split()] for line in data.read_text().splitlines()]
    return [[row[0] for row in rows]] + [[row[2*i + 1] for row in rows] for i in range(len(outputs))]


def main(argv):
    if len(argv) != 3:
        print("usage: plot_curves.py WORKDIR OUTPUT.png", file=sys.stderr)
        return 2
    workdir = pathlib.Path(argv[1]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    frequency, s21, s11, rollett = run("sparam", workdir, [], ["s21_db", "s11_db", "rollett"],
                                          FIGURES["sparam"])
    # the sweep prints nf_db as a vector, so no single figure is due
    noise_frequency, nf = run("noise", workdir, [(NOISE_POINT, NOISE_SWEEP)], ["nf_db"], ())

    # ---------------------------------------------------------------------------
    # Figure
    # ---------------------------------------------------------------------------
    figure, (gain_axes, stability_axes, noise_axes) = plt.subplots(1, 3, figsize=(11, 3.6), dpi=100)
    gigahertz = [f/1e9 for f in frequency]
    gain_axes.semilogx(gigahertz, s21, label="S21")
    gain_axes.semilogx(gigahertz, s11, label="S11")
    gain_axes.axvspan(2, 6, color="0.92")
    gain_axes.set(xlabel="frequency (GHz)", ylabel="dB", xlim=(0.1, 30), ylim=(-30, 30))
    gain_axes.grid(True, which="both", linewidth=0.3)
    gain_axes.legend(loc="lower left", fontsize=8)

    stability_axes.loglog(gigahertz, rollett)
    stability_axes.axhline(1.0, color="r", linewidth=0.8)
    stability_axes.set(xlabel="frequency (GHz)", ylabel="Rollett K", xlim=(0.1, 30))
    stability_axes.grid(True, which="both", linewidth=0.3)

    noise_axes.plot([f/1e9 for f in noise_frequency], nf)
    noise_axes.axvspan(2, 6, color="0.92")
    noise_axes.axhline(4.0, color="r", linewidth=0.8)
    noise_axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 6))
    noise_axes.grid(True, linewidth=0.3)

    figure.suptitle(f"larlna, schematic, tt, 1.5 V, 27 C, code {CODE} (make plots)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
