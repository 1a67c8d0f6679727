# ---------------------------------------------------------------------------
# plot_corners.py  curves of larlna at every corner
# ---------------------------------------------------------------------------
"""Plot S21, S11, S22 and NF of the extracted core at the trimmed code.

Reads the Touchstone and noise-figure views that make views collects in
build/views, one line per corner, and writes doc/curves_corners.png.
Needs matplotlib and scikit-rf (make curves runs it).
"""

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larlna.bench import BenchError  # noqa: E402
from larlna.views import load_view  # noqa: E402

# ---------------------------------------------------------------------------
# Panels
# ---------------------------------------------------------------------------
S_RANGE_GHZ  = (0.1, 10)
NF_RANGE_GHZ = (1, 9)
BAND_GHZ     = (2, 6)
NF_LIMIT_DB  = 4.0

S_TICKS_GHZ  = (0.1, 0.2, 0.5, 1, 2, 5, 10)

PANELS = (((2, 1), "S21 (dB)", (-10, 20)),
          ((1, 1), "S11 (dB)", (-35, 0)),
          ((2, 2), "S22 (dB)", (-16, 0)))


def main(argv):
    if len(argv) < 4:
        print("usage: plot_corners.py VIEWS_DIR OUTPUT.png CORNER...", file=sys.stderr)
        return 2
    try:
        views = [load_view(argv[1], corner) for corner in argv[3:]]
    except BenchError as failure:
        print(f"plot_corners: {failure}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(2, 2, figsize=(9, 6.5), dpi=100)

    # S-parameters, 0.1 to 10 GHz
    for panel, ((row, column), label, limits) in zip(axes.flat, PANELS):
        for view in views:
            gigahertz = view.frequency/1e9
            shown = gigahertz <= S_RANGE_GHZ[1]*(1 + 1e-9)
            panel.semilogx(gigahertz[shown], view.s_db(row, column)[shown], linewidth=1.0,
                           label=f"{view.corner}, code {view.code}")
        panel.axvspan(*BAND_GHZ, color="0.92")
        panel.set(xlabel="frequency (GHz)", ylabel=label, xlim=S_RANGE_GHZ, ylim=limits)
        panel.set_xticks(S_TICKS_GHZ, [f"{tick:g}" for tick in S_TICKS_GHZ])
        panel.grid(True, which="both", linewidth=0.3)

    # Noise figure, 1 to 9 GHz
    noise_axes = axes.flat[3]
    for view in views:
        noise_axes.plot(view.noise_frequency/1e9, view.nf, linewidth=1.0)
    noise_axes.axvspan(*BAND_GHZ, color="0.92")
    noise_axes.axhline(NF_LIMIT_DB, color="k", linestyle="--", linewidth=0.8)
    noise_axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", xlim=NF_RANGE_GHZ, ylim=(0, 6))
    noise_axes.grid(True, linewidth=0.3)

    axes.flat[2].legend(loc="lower right", fontsize=7)
    cores = sorted({view.core for view in views})
    figure.suptitle(f"larlna, {' and '.join(cores)} core at the trimmed code of each corner "
                    f"(make curves)", fontsize=10)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
