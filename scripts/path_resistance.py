# ---------------------------------------------------------------------------
# path_resistance.py  wiring resistance of the core's main paths
# ---------------------------------------------------------------------------
"""Solve the extracted wiring network of larlna_core between path ends.

Reads a netlist that holds the core extracted with resistance (the
cells.spice of a ``signoff sim`` run of signoff/larlna.toml), takes its
wiring resistors (Magic's Rw elements) as a conductance network, and prints
the effective resistance between the two ends of each path below. A device's
end is the net on that terminal of the one instance that its selector
finds; the heads of a kit resistor sit in the path where Magic puts them.
Any selector that finds no instance or more than one, or two ends that the
wiring does not join, ends the run non-zero.

    python3 scripts/path_resistance.py CELLS_SPICE
"""

import pathlib
import re
import sys

import numpy

# Selectors: (kit model, size text, pattern of the first net) -> instance
DEVICES = {
    "cin":          ("cap_cmim", "l=45u w=45u",   r"xstage_b"),
    "cc":           ("cap_cmim", "l=16u w=16u",   r"xbuffer_b2"),
    "cout":         ("cap_cmim", "l=70u w=70u",   r"xbuffer_e2"),
    "rdamp_vcc":    ("rsil",     "l=4u w=4u",     r"xbuffer_dampv"),
    "rdamp_vccl":   ("rsil",     "l=4u w=4u",     r"xtrim_dampl"),
    "re":           ("rsil",     "l=0.112m w=8u", r"xbuffer_e2"),
}
PAIRS = {
    "cbyp_vcc":     ("cap_cmim", "l=70u w=70u",   r"xbuffer_vccb\b|xbuffer_vccb__"),
    "cbyp_vccl":    ("cap_cmim", "l=70u w=70u",   r"VCCL\b|VCCL__"),
}

# name, (device or net, terminal), (device or net, terminal); a bare net
# name stands for itself. The two capacitors of a bypass are numbered in the
# order of their nets' names, which does not follow the drawing's.
PATHS = [
    ("Cin's plate to Q1's bases",                  ("cin", 0),        ("xstage_b", None)),
    ("Cc's plate to Q2's base",                    ("cc", 0),         ("xbuffer_b2", None)),
    ("Cout's plate to Q2's emitter",               ("cout", 0),       ("xbuffer_e2", None)),
    ("COL pin to Cc's plate",                      ("COL", None),     ("cc", 1)),
    ("Q2's collector to bypass capacitor 1's top plate", ("xbuffer_vccb", None), ("cbyp_vcc.0", 0)),
    ("Q2's collector to bypass capacitor 2's top plate", ("xbuffer_vccb", None), ("cbyp_vcc.1", 0)),
    ("VCC bypass: capacitor 1's plate to RDAMP",   ("cbyp_vcc.0", 1), ("rdamp_vcc", 0)),
    ("VCC bypass: capacitor 2's plate to RDAMP",   ("cbyp_vcc.1", 1), ("rdamp_vcc", 0)),
    ("VCC bypass: RDAMP to the VSS pin",           ("rdamp_vcc", 1),  ("VSS", None)),
    ("VCCL bypass: capacitor 1's plate to RDAMP",  ("cbyp_vccl.0", 1), ("rdamp_vccl", 0)),
    ("VCCL bypass: capacitor 2's plate to RDAMP",  ("cbyp_vccl.1", 1), ("rdamp_vccl", 0)),
    ("VCCL bypass: RDAMP to the VSS pin",          ("rdamp_vccl", 1), ("VSS", None)),
    ("RE's lower end to the VSS pin",              ("re", 1),         ("VSS", None)),
]


class PathError(RuntimeError):
    """A device, net or path that the netlist does not give once."""


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
def core_lines(text):
    """The element lines of the .subckt larlna_core, continuations joined."""
    match = re.search(r"(?ims)^\.subckt\s+larlna_core\b.*?$(.*?)^\.ends", text)
    if not match:
        raise PathError("the netlist holds no .subckt larlna_core")
    lines = []
    for raw in match.group(1).splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def instances(lines, model, size, first):
    """Net lists of the instances of a kit model and size whose first net matches."""
    found = []
    for line in lines:
        fields = line.split()
        if not fields[0].upper().startswith("X") or model not in fields:
            continue
        nets = fields[1:fields.index(model)]
        if size in line and re.match(first, nets[0]):
            found.append(nets)
    return found


def ends(lines):
    """Each selector's nets: name -> nets, pairs as name.0 and name.1."""
    nets = {}
    for name, selector in DEVICES.items():
        found = instances(lines, *selector)
        if len(found) != 1:
            raise PathError(f"{len(found)} instances for {name}, not 1")
        nets[name] = found[0]
    for name, selector in PAIRS.items():
        found = sorted(instances(lines, *selector))
        if len(found) != 2:
            raise PathError(f"{len(found)} instances for {name}, not 2")
        for index, item in enumerate(found):
            nets[f"{name}.{index}"] = item
    return nets


def wiring(lines):
    """Conductance matrix of the Rw resistors, and the index of each net."""
    resistors = [line.split()[1:4] for line in lines if line.startswith("Rw")]
    if not resistors:
        raise PathError("the core has no wiring resistors: not extracted with resistance")
    index = {}
    for a, b, _ in resistors:
        index.setdefault(a, len(index))
        index.setdefault(b, len(index))
    matrix = numpy.zeros((len(index), len(index)))
    for a, b, ohm in resistors:
        g = 1.0 / float(ohm)
        i, j = index[a], index[b]
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    return matrix, index


def resistance(matrix, index, a, b):
    """Effective resistance between two nets, b grounded."""
    for net in (a, b):
        if net not in index:
            raise PathError(f"no wiring reaches {net}")
    keep = [i for i in range(len(index)) if i != index[b]]
    reduced = matrix[numpy.ix_(keep, keep)]
    current = numpy.zeros(len(keep))
    current[keep.index(index[a])] = 1.0
    volts = numpy.linalg.lstsq(reduced, current, rcond=None)[0]
    value = volts[keep.index(index[a])]
    if not numpy.isfinite(value) or value <= 0 or value > 1e6:
        raise PathError(f"{a} and {b} are not joined by the wiring")
    return value


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        lines = core_lines(pathlib.Path(argv[1]).read_text())
        nets = ends(lines)
        matrix, index = wiring(lines)
        rows = []
        for name, (a, ta), (b, tb) in PATHS:
            net_a = a if ta is None else nets[a][ta]
            net_b = b if tb is None else nets[b][tb]
            rows.append((name, net_a, net_b, resistance(matrix, index, net_a, net_b)))
    except (PathError, OSError) as failure:
        print(f"path_resistance: {failure}", file=sys.stderr)
        return 1

    print("larlna_core wiring resistance between path ends "
          "(python3 scripts/path_resistance.py)")
    print(f"netlist: {argv[1]}")
    print()
    width = max(len(name) for name, _, _ in PATHS)
    print(f"{'path':<{width}} {'ohm':>7}  ends")
    for name, net_a, net_b, ohm in rows:
        print(f"{name:<{width}} {ohm:>7.3f}  {net_a} to {net_b}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
