# ---------------------------------------------------------------------------
# bench.py  trimmed bench runs of larlna under sign-off
# ---------------------------------------------------------------------------
"""Run a row bench at the code that production trim picks for its process.

Called by signoff as a command bench (``python3 -m larlna.bench BENCH``). The
tester's reading is simulated at the corner's process at 1.5 V and 27 C,
the trim procedure picks and verifies the code, and the row's plain deck then
runs at the corner with that code. Every figure of the deck is printed with
the code, and any failed simulation ends the run with a non-zero exit.
"""

import math
import os
import pathlib
import re
import subprocess
import sys

from larlna import trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLE = ROOT / "larlna" / "trim_table.csv"

# ---------------------------------------------------------------------------
# Benches and the figures each must print
# ---------------------------------------------------------------------------
# Le and Lch as simulated, read back from the inductors: a tolerance row
# shows that its scales reached the coils
COILS = ("le_nh", "lch_nh")

FIGURES = {
    "sparam":     ("s21_min_db", "s11_max_db", "s22_max_db", "s21_low_peak_db",
                   "s21_low_excess_db", "k_min", "delta_max") + COILS,
    "noise":      ("nf_4g_db",) + COILS,
    "board":      ("s21_min_db", "s11_max_db", "k_min", "delta_max") + COILS,
    "both_ports": ("s21_min_db", "s11_max_db", "k_min", "delta_max") + COILS,
    "startup":    ("ic_err_pct", "vce_max_v", "power_mw", "q2_emitter_v", "vcc_ma",
                   "vccl_ma"),
    "amplify":    ("gain_db",),
    "linearity":  ("iip3_dbm",),
    "tester":     ("bias_sense_v", "ic_a", "sense_v"),
    "table":      ("ic_a",),
    "currents":   ("rc_ma", "re_ma", "rfix_unit_ma", "bit0_ma", "bit1_ma", "bit2_ma",
                   "bit3_ma", "q1_ic_ma", "q1_ie_ma", "q2_ic_ma", "q2_ie_ma"),
    "power_order": ("vccl_ma", "vcc_ma", "q1_ic_ma", "q2_ic_ma", "vccl_peak_ma",
                    "vcc_peak_ma", "q1_peak_ma", "q1_excess_ns", "vce_max_v", "code_open_v"),
    "pd":         ("vcc_na", "vccl_na", "in_v", "isolation_db", "ic_err_pct", "ic_final_ma",
                   "wake_ns", "vce_max_v"),
}

TRIM_VDD  = 1.5
TRIM_TEMP = 27

HAND_RUN_LINE = ".include benches/typical.inc"
PARAMETER_LINE = re.compile(r"(?m)^\.param\s+([A-Za-z_]\w*)\s*=[^=]*$")
FIGURE_LINE   = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE_LINE  = re.compile(r"^\s*error\b|\bfailed\b|timestep too small|singular matrix",
                           re.IGNORECASE)


class BenchError(RuntimeError):
    """A deck that could not be built, run or read."""


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def compose(deck_text, header_text, netlist_path, code):
    """Put the sign-off header, the leaf netlists and the code into a deck."""
    if not (isinstance(code, int) and 0 <= code <= 15):
        raise BenchError(f"code {code!r} is not 0 to 15")

    lines = deck_text.splitlines()
    hand = [i for i, line in enumerate(lines) if line.strip() == HAND_RUN_LINE]
    codes = [i for i, line in enumerate(lines) if re.match(r"^\.param\s+code\s*=", line)]
    if len(hand) != 1 or len(codes) != 1:
        raise BenchError("a deck needs one hand-run include and one code parameter")

    lines[codes[0]] = f".param code={code}"

    # ngspice keeps the last of two .param lines, so drop the deck's default
    # of any parameter that the header sets (a swept ground return, say)
    overridden = set(PARAMETER_LINE.findall(header_text)) - {"code"}
    for index, line in enumerate(lines):
        match = PARAMETER_LINE.match(line)
        if match and match.group(1) in overridden:
            lines[index] = f"* {line.strip()}, set by the header"

    lines[hand[0]] = f"{header_text.rstrip()}\n.include {netlist_path}"
    return "\n".join(lines) + "\n"


def trim_header(header_text):
    """The corner's header at the trim conditions, 1.5 V and 27 C."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {TRIM_TEMP}", header_text)
    text, vdds = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TRIM_VDD}", text)
    if temps != 1 or vdds != 1:
        raise BenchError("the header needs one .temp line and one .param vdd line")
    return text


# ---------------------------------------------------------------------------
# Probes of an extracted core
# ---------------------------------------------------------------------------
# The decks probe the core by its schematic names. An extracted core is flat:
# an inner net x1/n becomes x1_n, a lone npn13G2 keeps its name as x1_xq2,
# and the two parallel halves of Q1 come back with numbered names, so they
# are found by their connections (collector COL, emitter E).
CORE = "xdut.xcore."
Q1_HALVES = ("xstage.xq1a", "xstage.xq1b")


def core_devices(netlist_text):
    """The flat core's npn13G2 instances, or None for a hierarchical core."""
    match = re.search(r"(?ims)^\.subckt\s+larlna_core\b(.*?)^\.ends", netlist_text)
    if not match:
        raise BenchError("the netlist holds no larlna_core")
    body = match.group(1)
    if re.search(r"(?im)^x\S*\s.*\blna_stage\s*$", body):
        return None

    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2":
            devices.append((fields[0].lower(), [field.upper() for field in fields[1:5]]))
    return devices


def flat_probes(deck_text, netlist_text):
    """The deck with its core probes renamed for a flat, extracted core."""
    devices = core_devices(netlist_text)
    if devices is None:
        return deck_text

    halves = sorted(name for name, pins in devices if pins[0] == "COL" and pins[2] == "E")
    if len(halves) != len(Q1_HALVES):
        raise BenchError(f"the extracted core has {len(halves)} npn13G2 on COL and E, not 2")

    text = deck_text
    for schematic, extracted in zip(Q1_HALVES, halves):
        text = re.sub(re.escape(CORE + schematic) + r"\b", CORE + extracted, text,
                      flags=re.IGNORECASE)
    return re.sub(r"(?i)(xdut\.xcore\.)(x[a-z]+)\.(\w+)", r"\1\2_\3", text)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def read_figures(log_text, names):
    """Figures printed by a deck, or BenchError for any sign of failure."""
    figures = {}
    for line in log_text.splitlines():
        if FAILURE_LINE.search(line):
            raise BenchError(f"simulation failed: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise BenchError(f"figure {match.group(1)} is {value}")
            figures[match.group(1)] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"figures missing: {', '.join(missing)}")
    return figures


def simulate(deck_text, name, workdir, names):
    """Run one deck in ngspice and return its figures."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck_text)

    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log_path.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"ngspice exit {result.returncode} on {deck_path}")
    return read_figures(result.stdout, names)


class Part:
    """One simulated part: a corner, a sample, its netlist and its runs."""

    def __init__(self, header_text, netlist_path, workdir):
        self.header_text = header_text
        self.tester_header = trim_header(header_text)
        self.netlist_path = netlist_path
        self.netlist_text = pathlib.Path(netlist_path).read_text()
        self.workdir = pathlib.Path(workdir)
        self.readings = {}

    def run(self, bench, code, header_text=None):
        return self.run_deck(bench, code, FIGURES[bench], header_text)

    def run_deck(self, bench, code, names, header_text=None):
        """Run benches/BENCH.sp at a code and return the figures it must print."""
        deck = flat_probes((ROOT / "benches" / f"{bench}.sp").read_text(), self.netlist_text)
        text = compose(deck, header_text or self.header_text, self.netlist_path, code)
        return simulate(text, f"{bench}_code{code}", self.workdir, names)

    def read(self, code):
        """The tester's bias-sense reading at a code, in volts."""
        if code not in self.readings:
            self.readings[code] = self.run("tester", code, self.tester_header)
        return self.readings[code]["bias_sense_v"]


# ---------------------------------------------------------------------------
# Command benches
# ---------------------------------------------------------------------------
def environment_part():
    """The part that signoff's environment gives a command bench."""
    try:
        header_path = os.environ["SIGNOFF_HEADER"]
        netlist_path = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set") from None
    return Part(pathlib.Path(header_path).read_text(), netlist_path, workdir)


def environment_corner():
    """The corner's name that signoff gives a command bench."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise BenchError("SIGNOFF_CORNER is not set")
    return corner


def trimmed(part):
    """Trim the part as production does; a trim.TrimResult."""
    return trim.trim(part.read, trim.RT_OHM, trim.TARGET_A, trim.load_table(TABLE))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------
def main(argv):
    if len(argv) != 2 or argv[1] not in set(FIGURES) | {"trim"}:
        print(f"usage: python3 -m larlna.bench {{{'|'.join(sorted(FIGURES))}|trim}}",
              file=sys.stderr)
        return 2
    bench = argv[1]

    try:
        part = environment_part()
    except BenchError as failure:
        print(f"bench: {failure}", file=sys.stderr)
        return 2

    try:
        result = trimmed(part)
    except (trim.TrimError, trim.TrimFailure, BenchError) as failure:
        print(f"bench: trim failed: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {result.code}")
    print(f"trim_first_code = {result.first_code}")
    for order, (code, volts) in enumerate(result.readings, start=1):
        print(f"reading{order}_code = {code}")
        print(f"reading{order}_mv = {1e3*volts:.4f}")

    try:
        if bench == "trim":
            ic_code8 = part.readings[8]["ic_a"]
            ic_trimmed = part.readings[result.code]["ic_a"]
            print(f"ic_code8_ma = {1e3*ic_code8:.5f}")
            print(f"ic_trimmed_ma = {1e3*ic_trimmed:.5f}")
            print(f"ic_trim_err_pct = {100*abs(ic_trimmed/trim.TARGET_A - 1):.4f}")
            print(f"ic_untrimmed_err_pct = {100*abs(ic_code8/trim.TARGET_A - 1):.4f}")
            reading = part.readings[result.code]["bias_sense_v"]
            print(f"sense_excess_pct = {100*(reading/(trim.RT_OHM*ic_trimmed) - 1):.4f}")
        else:
            for name, value in part.run(bench, result.code).items():
                print(f"{name} = {value:.6g}")
    except BenchError as failure:
        print(f"bench: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
