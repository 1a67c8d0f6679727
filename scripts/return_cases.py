# ---------------------------------------------------------------------------
# return_cases.py  ground-return cases in copies of composed decks
# ---------------------------------------------------------------------------
"""Rerun the composed sparam and board decks with one ground return changed.

Reads the decks that ``signoff sim`` composed in RUN_DIR (spec/BENCH/CORNER/
BENCH_codeN.sp beside its cells.spice), and runs each case below on a copy:
the netlist of the copy is edited, the signed-off one never. Prints one line
a case, bench and corner with K, |Delta|, S21 and S11, and ends non-zero if
a deck is missing, a device is not found once, or a run fails.

The cases are those of the landed core's review, carried over to this
layout (the bypass returns through the column's 0.28 and 0.35 nH, and each
bypass on a ground pad of its own), and the returns that the extraction
cannot see and the benches do not carry (RE's return up the bar and column,
Q1's substrate ring, the substrate between VSSIN and VSS under IN's ESD pair,
and the next stage's ground wire from OUT to the VSS pin).

    python3 scripts/return_cases.py RUN_DIR [JOBS]
"""

import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT     = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larlna.bench import BenchError, simulate  # noqa: E402

BENCHES  = ("sparam", "board")
FIGURES  = ("k_min", "delta_max", "s21_min_db", "s11_max_db")

# Devices whose VSS end a case moves: the instance line of each, by its
# first net and its kit model and size in the extracted netlist
RETURNS = {
    "vcc":  re.compile(r"(?m)^(X\S+) (xbuffer_dampv\S*) (VSS\S*) \S+ rsil l=4u w=4u\b.*$"),
    "vccl": re.compile(r"(?m)^(X\S+) (xtrim_dampl\S*) (VSS\S*) \S+ rsil l=4u w=4u\b.*$"),
    "re":   re.compile(r"(?m)^(X\S+) (xbuffer_e2\S*) (VSS\S*) \S+ rsil l=0\.112m w=8u\b.*$"),
    "q1":   re.compile(r"(?m)^(X\S+) (COL\S* xstage_b\S* E\S*) (VSS\S*) npn13g2\b.*$"),
}
COUNTS  = {"q1": 2}     # Q1's two halves share their substrate's return

# name, [(return, "series" or "pad", henry)], deck lines replaced or added
LOAD_PORT = ("VPORT2  OUT VSS", "VPORT2  OUT LOAD_RETURN")
CASES = [
    ("as signed off", [], []),
    ("landed column: VCC bypass +0.28 nH, VCCL bypass +0.35 nH",
     [("vcc", "series", 0.28e-9), ("vccl", "series", 0.35e-9)], []),
    ("both bypasses on ground pads of their own, 1 nH each",
     [("vcc", "pad", 1e-9), ("vccl", "pad", 1e-9)], []),
    ("VCC bypass alone on a ground pad of its own, 1 nH",
     [("vcc", "pad", 1e-9)], []),
    ("VCCL bypass alone on a ground pad of its own, 1 nH",
     [("vccl", "pad", 1e-9)], []),
    ("RE's return up the bar and column, +0.25 nH",
     [("re", "series", 0.25e-9)], []),
    ("Q1's substrate ring along the bar and column, +0.25 nH",
     [("q1", "series", 0.25e-9)], []),
    ("every return of this layout by hand: VCC +0.015, VCCL +0.05, RE and Q1 +0.25 nH",
     [("vcc", "series", 0.015e-9), ("vccl", "series", 0.05e-9), ("re", "series", 0.25e-9),
      ("q1", "series", 0.25e-9)], []),
    ("the load's ground 80 um from OUT to the VSS pin, +0.08 nH",
     [], [LOAD_PORT, "LLOAD_RETURN LOAD_RETURN VSS 0.08n"]),
    ("VSSIN to VSS through the substrate, 100 ohm",
     [], ["RSUBSTRATE VSSIN VSS 100"]),
    ("VSSIN to VSS through the substrate, 20 ohm",
     [], ["RSUBSTRATE VSSIN VSS 20"]),
]


class CaseError(RuntimeError):
    """A deck, device or figure that a case needs and cannot find."""


# ---------------------------------------------------------------------------
# Edits
# ---------------------------------------------------------------------------
def moved_return(cells, name, kind, henry, index):
    """The netlist with a device's VSS end on a node of its own."""
    found = list(RETURNS[name].finditer(cells))
    if len(found) != COUNTS.get(name, 1):
        raise CaseError(f"{len(found)} devices match the {name} return, not "
                        f"{COUNTS.get(name, 1)}")
    grounds = {match.group(3) for match in found}
    if len(grounds) != 1:
        raise CaseError(f"the {name} devices return to {len(grounds)} nets, not 1")
    (ground,) = grounds
    node = f"return_{name}_{index}"
    other = ground if kind == "series" else "0"
    for number, match in enumerate(found):
        line = match.group(0)
        instance, first = match.group(1), match.group(2)
        moved = line.replace(f"{instance} {first} {ground} ", f"{instance} {first} {node} ", 1)
        inductor = f"L{node} {node} {other} {henry:g}\n" if number == 0 else ""
        cells = cells.replace(line, inductor + moved, 1)
    return cells


def case_deck(deck_path, number, edits, deck_lines):
    """Write the edited netlist of a case; return its folder and deck text."""
    deck = deck_path.read_text()
    cells_path = deck_path.parent / "cells.spice"
    if not cells_path.is_file():
        raise CaseError(f"no {cells_path}")
    cells = cells_path.read_text()
    for index, (name, kind, henry) in enumerate(edits):
        cells = moved_return(cells, name, kind, henry, index)

    folder = deck_path.parent / "returns" / f"case{number}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    include = re.compile(r"(?m)^\.include \S*cells\.spice$")
    if len(include.findall(deck)) != 1:
        raise CaseError(f"{deck_path}: no single include of cells.spice")
    deck = include.sub(f".include {folder / 'cells.spice'}", deck)
    added = []
    for line in deck_lines:
        if isinstance(line, tuple):
            old, new = line
            if deck.count(old) != 1:
                raise CaseError(f"{deck_path}: no single '{old}'")
            deck = deck.replace(old, new)
        else:
            added.append(line)
    if added:
        deck = deck.replace("\n.control", "\n" + "\n".join(added) + "\n.control", 1)
    return folder, deck


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def run(case):
    """Figures of one case's deck, run by the bench driver's simulate."""
    folder, deck, stem = case
    return simulate(deck, stem, folder, FIGURES)


def composed_decks(run_dir):
    """(bench, corner, deck path) of every composed deck of the two benches."""
    found = []
    for bench in BENCHES:
        # nominal coils only: the tolerance runs' folders carry their scales
        for corner_dir in sorted((run_dir / "spec" / bench).glob("*")):
            if "_scale_" in corner_dir.name:
                continue
            decks = sorted(corner_dir.glob(f"{bench}_code*.sp"))
            if len(decks) != 1:
                raise CaseError(f"{corner_dir}: {len(decks)} composed {bench} decks, not 1")
            found.append((bench, corner_dir.name, decks[0]))
    if not found:
        raise CaseError(f"no composed decks under {run_dir}/spec")
    return found


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    run_dir = pathlib.Path(argv[1])
    jobs = int(argv[2]) if len(argv) == 3 else 8

    try:
        decks = composed_decks(run_dir)
        work = [(number, name, bench, corner,
                 (*case_deck(path, number, edits, extra), path.stem))
                for number, (name, edits, extra) in enumerate(CASES)
                for bench, corner, path in decks]
        with ThreadPoolExecutor(jobs) as pool:
            results = list(pool.map(lambda item: run(item[4]), work))
    except (CaseError, BenchError, OSError) as failure:
        print(f"return_cases: {failure}", file=sys.stderr)
        return 1

    print("larlna ground-return cases on copies of the composed decks "
          "(python3 scripts/return_cases.py)")
    print(f"run: {run_dir}")
    print()
    print(f"{'case':<82} {'bench':<7} {'corner':<18} {'K min':>8} {'|D| max':>8} "
          f"{'S21 min':>8} {'S11 max':>8}")
    for (number, name, bench, corner, _), figures in zip(work, results):
        print(f"{name:<82} {bench:<7} {corner:<18} {figures['k_min']:>8.3f} "
              f"{figures['delta_max']:>8.4f} {figures['s21_min_db']:>8.2f} "
              f"{figures['s11_max_db']:>8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
