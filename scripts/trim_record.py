# ---------------------------------------------------------------------------
# trim_record.py  picked codes and spread of the 100-sample trim runs
# ---------------------------------------------------------------------------
"""Write the trim record from a ``signoff sim`` run of the trim bench.

Reads RUN/CORNER/spec/trim/CORNER_..._sample_N/command.log of each corner,
where the bench printed the code that trim picked and Q1's current at code 8
and at the picked code, and writes a reStructuredText record: for each
process, the codes picked, the range left beyond them and the spread before
and after trim against the target. A corner with no samples, or a log that
lacks a figure, ends the run non-zero.

    python3 scripts/trim_record.py RUN OUTPUT.rst SAMPLES CORNER...
"""

import collections
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from larlna import trim  # noqa: E402

FIGURE = re.compile(r"^\s*(trim_code|ic_code8_ma|ic_trimmed_ma)\s*=\s*(\S+)\s*$", re.M)


class RecordError(RuntimeError):
    """A run folder or figure that is missing."""


def samples(run, corner):
    """Figures of each sample of one corner: [(sample, code, ic8_ma, ic_ma)]."""
    folder = run / corner / "spec" / "trim"
    pattern = re.compile(rf"^{re.escape(corner)}_temp_[^_]+_vdd_[^_]+_sample_(\d+)$")
    found = []
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = pattern.match(path.name)
        if not match:
            continue
        log = (path / "command.log").read_text()
        figures = dict(FIGURE.findall(log))
        if len(figures) != 3:
            raise RecordError(f"{path}/command.log lacks a figure: has {sorted(figures)}")
        found.append((int(match.group(1)), int(figures["trim_code"]),
                      float(figures["ic_code8_ma"]), float(figures["ic_trimmed_ma"])))
    if not found:
        raise RecordError(f"no samples of {corner} under {folder}")
    return sorted(found)


def summary(rows):
    """Codes, range left and spread of one corner's samples."""
    target_ma = 1e3 * trim.TARGET_A
    codes = collections.Counter(code for _, code, _, _ in rows)
    before = [100 * (ic8 / target_ma - 1) for _, _, ic8, _ in rows]
    after = [100 * (ic / target_ma - 1) for _, _, _, ic in rows]
    left_low = min(code - trim.CODE_LOWEST for _, code, _, _ in rows)
    left_high = min(trim.CODE_HIGHEST - code for _, code, _, _ in rows)
    return codes, (left_low, left_high), (min(before), max(before)), (min(after), max(after))


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    run, output, wanted, corners = pathlib.Path(argv[1]), pathlib.Path(argv[2]), int(argv[3]), argv[4:]

    try:
        table = {corner: samples(run, corner) for corner in corners}
    except (RecordError, OSError, ValueError) as failure:
        print(f"trim_record: {failure}", file=sys.stderr)
        return 1
    short = [f"{corner} ({len(rows)})" for corner, rows in table.items() if len(rows) != wanted]
    if short:
        print(f"trim_record: not {wanted} samples at {', '.join(short)}", file=sys.stderr)
        return 1

    lines = [
        "..",
        "   trim_record.rst  written by scripts/trim_record.py (make trim-record), do not edit",
        "",
        "==================",
        "larlna trim record",
        "==================",
        "",
        "1. Run",
        "======",
        "",
        "``make trim-record`` runs the trim bench of signoff/larlna.toml on the core",
        "extracted with its wire and via resistance, at each process corner of the",
        f"trim row, with {wanted} mismatch samples of fixed seeds:",
        "",
        "::",
        "",
        f"   signoff sim signoff/larlna.toml trim --corner CORNER --samples {wanted} "
        f"--out {run}/CORNER",
        "",
        "The procedure reads each part at code 8 at 1.5 V and 27 C, picks a code from the",
        "committed trim table and verifies it, as in production. The spread is Q1's",
        f"current against the target of {1e3 * trim.TARGET_A:g} mA, before trim (at code 8)",
        "and after it (at the picked code). Range left is the fewest steps between a",
        "picked code and either end of the range, 0 and 15.",
        "",
        "2. Results",
        "==========",
        "",
        "The table gives each process's picked codes, the range left below and above",
        "them and the spread.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - samples",
        "     - codes picked",
        "     - range left below, above",
        "     - before trim, %",
        "     - after trim, %",
    ]
    for corner, rows in table.items():
        codes, (low, high), before, after = summary(rows)
        spread = ", ".join(f"{code}: {count}" for code, count in sorted(codes.items()))
        lines += [
            f"   * - {corner}",
            f"     - {len(rows)}",
            f"     - {spread}",
            f"     - {low}, {high}",
            f"     - {before[0]:+.2f} to {before[1]:+.2f}",
            f"     - {after[0]:+.2f} to {after[1]:+.2f}",
        ]
    lines.append("")
    output.write_text("\n".join(lines))

    for corner, rows in table.items():
        codes, (low, high), before, after = summary(rows)
        print(f"{corner}: codes {min(codes)} to {max(codes)}, range left {low} below and "
              f"{high} above, before {before[0]:+.2f} to {before[1]:+.2f} %, "
              f"after {after[0]:+.2f} to {after[1]:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
