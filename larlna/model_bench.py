# ---------------------------------------------------------------------------
# model_bench.py  block simulations feeding the larlna model
# ---------------------------------------------------------------------------
"""Command bench "model": the hybrid-pi model against the transistors.

Called by signoff as ``python3 -m larlna.model_bench`` at each corner. The
part is trimmed as in every row bench; then, at the corner and the trimmed
code, two block simulations of the same netlist give the model its values:

- benches/model_op.sp, the operating point of every npn13G2 and of the
  ladder's switches;
- a deck written here with one copy of each passive element of the netlist
  (kit resistors, MIMs and the coils of spice/larlna.spice), whose
  admittances at 1 GHz give R, C and L with their end capacitances;
- a deck written here with two copies of each ESD pair of spice/larlna.spice
  at its bias, whose admittances at 1 GHz give its capacitances.

The extracted capacitances are read from the netlist itself. The noise deck
runs on the same netlist, corner and code, and the bench prints the model's
NF at 4 GHz, its error against the transistors and the model's S21, S11 and
S22 over the band. Any failed simulation ends the run with a non-zero exit.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from larlna import model, trim
from larlna.bench import (BenchError, PARAMETER_LINE, ROOT, environment_part, simulate,
                          trimmed)

MACRO_NETLIST = ROOT / "spice" / "larlna.spice"
COIL_NETLIST  = ROOT / "spice" / "coil.spice"

BLOCK_HZ      = 1e9        # frequency of the passive block
DEFAULT_GROUND_H = 0.2e-9  # the decks' own lground
COIL_SCALES   = {"le_scale": 1, "lch_scale": 1}   # the decks' own coil scales

TRANSISTORS   = ("q1a", "q1b", "q2")
OP_DEVICE     = ("ic", "ib", "gm", "gpi", "gx", "cbe", "cbc", "cbep", "cbcp")
OP_MODEL      = ("rbx", "rcx", "rci", "re", "rbp", "cbeo", "cbco", "xrbx", "xrcx", "xre", "tnom")
OP_CIRCUIT    = ("rsub", "csub", "rise")
OP_NODES      = ("vccl_v", "ladb_v", "col_v", "n0_v", "n1_v", "n2_v", "n3_v", "nf_v",
                 "vcc_v", "vccb_v", "vcc_a")
OP_FIGURES    = tuple(f"{q}_{p}" for q in TRANSISTORS for p in OP_DEVICE + OP_MODEL + OP_CIRCUIT) \
                + OP_NODES

# Nets that the model keeps; a capacitance to any other net goes to VSS
MODEL_NETS = {"in", "out", "vcc", "vccl", "vss", "e", "col", "lt", "ladb", "sense",
              "xstage_b", "xbuffer_b2", "xbuffer_e2", "xbuffer_dampv", "xbuffer_vccb",
              "xtrim_dampl", "xtrim_n0", "xtrim_n1", "xtrim_n2", "xtrim_n3", "xtrim_nf"}

# Passive elements by kit model and the nets they join
PASSIVES = {
    ("rppd", frozenset({"col", "xstage_b"})):          "rb",
    ("rppd", frozenset({"col", "lt"})):                "rd",
    ("rsil", frozenset({"ladb", "lt"})):               "rc",
    ("rppd", frozenset({"xbuffer_vccb", "xbuffer_b2"})): "rtop",
    ("rppd", frozenset({"xbuffer_b2", "vss"})):        "rbot",
    ("rsil", frozenset({"xbuffer_e2", "vss"})):        "re",
    ("rsil", frozenset({"xbuffer_dampv", "vss"})):     "rdamp_vcc",
    ("rsil", frozenset({"xtrim_dampl", "vss"})):       "rdamp_vccl",
    ("rppd", frozenset({"vccl", "sense"})):            "rtap",
    ("cap_cmim", frozenset({"xstage_b", "in"})):       "cin",
    ("cap_cmim", frozenset({"xbuffer_b2", "col"})):    "cc",
    ("cap_cmim", frozenset({"xbuffer_e2", "out"})):    "cout",
    ("cap_cmim", frozenset({"xbuffer_vccb", "xbuffer_dampv"})): "cbyp_vcc",
    ("cap_cmim", frozenset({"vccl", "xtrim_dampl"})):  "cbyp_vccl",
    ("coil", frozenset({"lt", "col"})):                "lch",
    ("coil", frozenset({"e", "vssin"})):               "le",
}
PAIRED   = {"cbyp_vcc": 2, "cbyp_vccl": 2}      # MIMs in parallel

# DC of each pin that an ESD pair guards: IN and OUT sit behind Cin and Cout
# at the board's and VSS's 0 V, SENSE at VCCL, which it taps
PAD_BIAS = {"in": "0", "out": "0", "sense": "{vdd}"}
GROUND_PINS = ("vss", "vssin")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


# ---------------------------------------------------------------------------
# Netlist reading
# ---------------------------------------------------------------------------
def spice_number(text):
    """A SPICE number with an optional scale suffix (3n, 0.158m, 1.5e-6)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?\w*",
                         text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuits(text):
    """Each .subckt of a netlist: name -> (pins, element lines)."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found, current = {}, None
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            pins = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), pins, [])
        elif keyword == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and not keyword.startswith("."):
            current[2].append(line)
    return found


def split_instance(line):
    """Name, nets, model and parameter text of an X line."""
    fields = line.split()
    plain = [index for index, field in enumerate(fields) if "=" not in field]
    model_index = plain[-1]
    params = " ".join(fields[model_index + 1:])
    return fields[0].lower(), [net.lower() for net in fields[1:model_index]], \
        fields[model_index].lower(), params


def flat_elements(cells, name, prefix="", nets=None):
    """Devices and capacitors of a cell, flattened with extracted-style names.

    An inner net n of instance XLEAF becomes xleaf_n, as Magic names it.
    """
    pins, lines = cells[name]
    mapping = dict(zip(pins, nets)) if nets else {pin: pin for pin in pins}

    def outer(net):
        return mapping.get(net, f"{prefix}{net}")

    devices, capacitors = [], []
    for line in lines:
        kind = line[0].lower()
        if kind == "x":
            instance, inner, model_name, params = split_instance(line)
            outer_nets = [outer(net) for net in inner]
            if model_name in cells:
                more = flat_elements(cells, model_name, f"{prefix}{instance}_", outer_nets)
                devices += more[0]
                capacitors += more[1]
            else:
                devices.append((f"{prefix}{instance}", model_name, outer_nets, params))
        elif kind == "c":
            fields = line.split()
            capacitors.append((outer(fields[1].lower()), outer(fields[2].lower()),
                               spice_number(fields[3])))
    return devices, capacitors


def normalised(params):
    """Parameter text without the defaults that do not change a device.

    A value in braces is an expression of the deck's parameters (a coil's
    tolerance scale) and is kept as written.
    """
    kept = [field for field in params.lower().split() if field not in ("m=1", "b=0")]
    values = {}
    for field in kept:
        key, _, value = field.partition("=")
        values[key] = value if value.startswith("{") else f"{spice_number(value):.6g}"
    return " ".join(f"{key}={values[key]}" for key in sorted(values))


def find_passives(devices):
    """The named passive elements and the ladder unit, by model and nets."""
    found, units = {}, []
    for instance, model_name, nets, params in devices:
        if model_name in ("rppd", "rsil", "cap_cmim", "coil"):
            key = (model_name, frozenset(nets[:2]))
            if model_name == "rsil" and "l=0.000158" in normalised(params):
                if len(set(nets[:2])) == 2:
                    units.append((instance, model_name, nets, params))
                continue
            name = PASSIVES.get(key)
            if name:
                found.setdefault(name, []).append((instance, model_name, nets, params))

    for name in set(PASSIVES.values()):
        want = PAIRED.get(name, 1)
        if len(found.get(name, [])) != want:
            raise BenchError(f"the netlist has {len(found.get(name, []))} of {name}, not {want}")
        if len({normalised(item[3]) for item in found[name]}) != 1:
            raise BenchError(f"the parts of {name} differ")
    expected = model.LADDER_FIXED_UNITS + sum(model.LADDER_BIT_UNITS)
    if len(units) != expected:
        raise BenchError(f"the ladder has {len(units)} units, not {expected}")
    if len({normalised(unit[3]) for unit in units}) != 1:
        raise BenchError("the ladder units differ")
    found["unit"] = units[:1]
    return found


def whole_net(net):
    """The net that a piece of an extraction with resistance belongs to.

    With wire resistance Magic splits a net into pieces named NET__*, joined
    by its wire resistors; the model keeps the net whole.
    """
    return net.split("__")[0]


def whole_nets(devices, capacitors):
    """Devices and capacitors with every net piece put back into its net."""
    devices = [(instance, model_name, [whole_net(net) for net in nets], params)
               for instance, model_name, nets, params in devices]
    capacitors = [(whole_net(a), whole_net(b), farad) for a, b, farad in capacitors]
    return devices, capacitors


def base_feed_ohm(netlist_text):
    """Wire resistance from Cin's plate to Q1's bases in a flat extraction.

    Zero for a hierarchical core, whose wires carry no resistance. The bases
    of both halves are taken as one node.
    """
    _, lines = subcircuits(netlist_text)["larlna_core"]
    wires, plate, bases = [], None, set()
    for line in lines:
        kind = line[0].lower()
        if kind == "r":
            fields = line.split()
            wires.append((fields[1].lower(), fields[2].lower(), spice_number(fields[3])))
        elif kind == "x":
            _, nets, model_name, _ = split_instance(line)
            whole = [whole_net(net) for net in nets]
            if model_name == "lna_stage":
                return 0.0
            if model_name == "cap_cmim" and set(whole[:2]) == {"xstage_b", "in"}:
                plate = nets[whole.index("xstage_b")]
            if model_name == "npn13g2" and whole[0] == "col" and whole[2] == "e":
                bases.add(nets[1])
    if plate is None or not bases:
        raise BenchError("the core has no Cin plate or no Q1 base")
    if plate in bases:
        return 0.0

    # The plate's piece of the net, with the bases as one node
    node = lambda name: "base" if name in bases else name
    neighbours = {}
    for a, b, _ in wires:
        neighbours.setdefault(node(a), set()).add(node(b))
        neighbours.setdefault(node(b), set()).add(node(a))
    reached, frontier = {plate}, [plate]
    while frontier:
        for other in neighbours.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if "base" not in reached:
        raise BenchError("no wire joins Cin's plate to Q1's bases")

    # Effective resistance: the bases held at 0 V, 1 A into the plate
    names = sorted(reached - {"base"})
    index = {name: i for i, name in enumerate(names)}
    conductance = np.zeros((len(names), len(names)))
    for a, b, ohm in wires:
        ends = [index.get(node(a)), index.get(node(b))]
        g = 1.0 / max(ohm, 1e-6)
        for i in ends:
            if i is not None:
                conductance[i, i] += g
        if None not in ends:
            conductance[ends[0], ends[1]] -= g
            conductance[ends[1], ends[0]] -= g
    current = np.zeros(len(names))
    current[index[plate]] = 1.0
    return float(np.linalg.solve(conductance, current)[index[plate]])


def read_netlists(netlist_text, macro_text):
    """Passive elements and the capacitances between the model's nets.

    The capacitances are the extracted ones and any estimated wire load
    (cparasitic) that a schematic leaf still holds.
    """
    cells = subcircuits(netlist_text)
    if "larlna_core" not in cells or "lna_sense" not in cells:
        raise BenchError("the netlist needs larlna_core and lna_sense")
    devices, capacitors = [], []
    for cell in ("larlna_core", "lna_sense"):
        more = whole_nets(*flat_elements(cells, cell))
        devices += more[0]
        capacitors += more[1]

    loads = [item for item in devices if item[1] == "cparasitic"]
    for _, _, nets, params in loads:
        farad = re.search(r"(?i)\bc=(\S+)", params)
        if not farad:
            raise BenchError(f"a wire load has no C: {params!r}")
        capacitors.append((nets[0], nets[1], spice_number(farad.group(1))))

    macro_cells = subcircuits(macro_text)
    if "larlna" not in macro_cells:
        raise BenchError("spice/larlna.spice holds no larlna")
    coils = [item for item in flat_elements(macro_cells, "larlna")[0] if item[1] == "coil"]
    devices += coils

    parasitics = {}
    for net_a, net_b, farad in capacitors:
        a = net_a if net_a in MODEL_NETS else "vss"
        b = net_b if net_b in MODEL_NETS else "vss"
        if a != b:
            key = tuple(sorted((a, b)))
            parasitics[key] = parasitics.get(key, 0.0) + farad
    return find_passives(devices), tuple((a, b, c) for (a, b), c in parasitics.items())


# ---------------------------------------------------------------------------
# Passive block
# ---------------------------------------------------------------------------
def passive_deck(header_text, elements):
    """One copy of each passive driven at each end in turn, at BLOCK_HZ."""
    lines = ["* model_passives  admittances of the passive elements", header_text.rstrip()]
    set_by_header = set(PARAMETER_LINE.findall(header_text))
    lines += [f".param {name}={value}" for name, value in COIL_SCALES.items()
              if name not in set_by_header]
    lines += [f".include {COIL_NETLIST}", ""]
    names = []
    for name, items in sorted(elements.items()):
        _, model_name, _, params = items[0]
        for end in ("a", "b"):
            drive, held = (f"{name}_{end}1", f"{name}_{end}2")
            first, second = (drive, held) if end == "a" else (held, drive)
            lines += [f"X{name}_{end} {first} {second} 0 {model_name} {params}"
                      if model_name not in ("cap_cmim", "coil")
                      else f"X{name}_{end} {first} {second} {model_name} {params}",
                      f"V{name}_{end}D {drive} 0 dc 0 ac 1",
                      f"V{name}_{end}H {held} 0 dc 0"]
        names.append(name)

    lines += ["", ".control", f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}"]
    figures = []
    for name in names:
        for label, expression in (("drive_a_re", f"real(-i(V{name}_aD))"),
                                  ("drive_a_im", f"imag(-i(V{name}_aD))"),
                                  ("held_b_re", f"real(-i(V{name}_aH))"),
                                  ("held_b_im", f"imag(-i(V{name}_aH))"),
                                  ("drive_b_im", f"imag(-i(V{name}_bD))"),
                                  ("held_a_im", f"imag(-i(V{name}_bH))")):
            lines += [f"let value = {expression}", f'echo "{name}_{label} = $&value"']
            figures.append(f"{name}_{label}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names, figures


def passive_values(figures, names):
    """R or C or L with end capacitances of each element, from its admittances."""
    omega = 2 * math.pi * BLOCK_HZ
    values = {}
    for name in names:
        series = -complex(figures[f"{name}_held_b_re"], figures[f"{name}_held_b_im"])
        if series == 0:
            raise BenchError(f"{name} passes no current")
        impedance = 1 / series
        end_a = (figures[f"{name}_drive_a_im"] + figures[f"{name}_held_b_im"]) / omega
        end_b = (figures[f"{name}_drive_b_im"] + figures[f"{name}_held_a_im"]) / omega
        values[name] = {"impedance": impedance, "end_a": max(end_a, 0.0),
                        "end_b": max(end_b, 0.0)}
    return values


# ---------------------------------------------------------------------------
# Protection block
# ---------------------------------------------------------------------------
def routed_nets(macro_cells):
    """Each inner net of larlna that a route inductor joins to a pin: net -> pin.

    The model takes a cell's ground at the pin that its route reaches; the
    routes' 0.1 to 0.25 nH on the pairs' 30 fF resonate above 90 GHz.
    """
    pins, lines = macro_cells["larlna"]
    routes = {}
    for line in lines:
        fields = line.lower().split()
        if fields[0].startswith("l") and len(fields) >= 4:
            net_a, net_b = fields[1:3]
            if net_b in pins and net_a not in pins:
                routes[net_a] = net_b
            elif net_a in pins and net_b not in pins:
                routes[net_b] = net_a
    return routes


def protected_pins(macro_text):
    """(pad, rail, ground) nets of each ESD pair that larlna places."""
    macro_cells = subcircuits(macro_text)
    if "larlna" not in macro_cells:
        raise BenchError("spice/larlna.spice holds no larlna")
    routes = routed_nets(macro_cells)
    pairs = [tuple(routes.get(net, net) for net in nets)
             for _, model_name, nets, _ in flat_elements(macro_cells, "larlna")[0]
             if model_name == "lna_esd"]
    for pad, _, _ in pairs:
        if pad not in PAD_BIAS:
            raise BenchError(f"no bias known for the ESD pair at {pad}")
    return tuple(pairs)


def protection_deck(header_text, netlist_path, pairs):
    """Each pair twice at its bias: pad driven, then rail driven, at BLOCK_HZ."""
    lines = ["* model_protection  admittances of the ESD pairs", header_text.rstrip(),
             f".include {netlist_path}", ""]
    for index, (pad, rail, _) in enumerate(pairs):
        bias = PAD_BIAS[pad]
        rail_bias = "0" if rail in GROUND_PINS else "{vdd}"
        for copy, (pad_ac, rail_ac) in (("p", (" ac 1", "")), ("r", ("", " ac 1"))):
            name = f"{copy}{index}"
            lines += [f"X{name} {name}_pad {name}_rail {name}_ground lna_esd",
                      f"V{name}PAD {name}_pad 0 dc {bias}{pad_ac}",
                      f"V{name}RAIL {name}_rail 0 dc {rail_bias}{rail_ac}",
                      f"V{name}GROUND {name}_ground 0 dc 0"]

    lines += ["", ".control", f"ac lin 1 {BLOCK_HZ:g} {BLOCK_HZ:g}"]
    figures = []
    for index in range(len(pairs)):
        for label, source in (("pad_rail_im", f"Vp{index}RAIL"),
                              ("pad_ground_im", f"Vp{index}GROUND"),
                              ("rail_ground_im", f"Vr{index}GROUND")):
            lines += [f"let value = imag(i({source}))", f'echo "esd{index}_{label} = $&value"']
            figures.append(f"esd{index}_{label}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), figures


def protection_values(figures, pairs):
    """(net, net, farad) of each pair: pad to rail, pad to ground, rail to ground."""
    omega = 2 * math.pi * BLOCK_HZ
    found = []
    for index, (pad, rail, ground) in enumerate(pairs):
        for (net_a, net_b), label in (((pad, rail), "pad_rail_im"),
                                      ((pad, ground), "pad_ground_im"),
                                      ((rail, ground), "rail_ground_im")):
            farad = figures[f"esd{index}_{label}"] / omega
            if farad < 0:
                raise BenchError(f"the ESD pair at {pad} has {farad:.3g} F from {net_a} to {net_b}")
            if net_a != net_b:
                found.append((net_a, net_b, farad))
    return tuple(found)


# ---------------------------------------------------------------------------
# The model's parameters
# ---------------------------------------------------------------------------
def transistor(op, name, ambient_k):
    """Hybrid-pi of one npn13G2 from its operating point."""
    def value(parameter, signed=False):
        key = f"{name}_{parameter}"
        if key not in op:
            raise model.ModelError(f"operating point lacks {key}")
        return model._checked(op[key], key, positive=False, signed=signed)

    junction_k = ambient_k + value("rise")
    ratio = junction_k / (value("tnom") + model.KELVIN)
    return model.Transistor(
        gm=value("gm"), rpi=1 / value("gpi"),
        cbe=value("cbe") + value("cbeo"), cbc=value("cbc"),
        cbcx=value("cbep") + value("cbco"), ccs=value("cbcp"),
        rbx=value("rbx") * ratio ** value("xrbx", signed=True), rbi=1 / value("gx"),
        re=value("re") * ratio ** value("xre", signed=True),
        rc=value("rcx") * ratio ** value("xrcx", signed=True) + value("rci"),
        rbp=value("rbp"), rsub=value("rsub"), csub=value("csub"),
        ic=value("ic"), ib=value("ib"), temp_k=junction_k)


def fixed_resistance(op, unit_ohm):
    """On-resistance of the fixed branch's switch, from NF's voltage."""
    current = (op["nf_v"] - op["ladb_v"]) / (unit_ohm / model.LADDER_FIXED_UNITS)
    if current <= 0:
        raise model.ModelError("the fixed branch carries no current")
    return (op["vccl_v"] - op["nf_v"]) / current


def header_resistance(op):
    """On-resistance of the buffer's header, from its drop and VCC's current."""
    drop = op["vcc_v"] - op["vccb_v"]
    if op["vcc_a"] <= 0 or drop <= 0:
        raise model.ModelError("the header carries no current")
    return drop / op["vcc_a"]


def switch_resistances(op, unit_ohm, code):
    """On-resistance of each switch that is on, from the ladder's node voltages."""
    switches = []
    for bit, units in enumerate(model.LADDER_BIT_UNITS):
        if not (code >> bit) & 1:
            switches.append(None)
            continue
        branch = unit_ohm * units if model.LADDER_BIT_SERIES[bit] else unit_ohm / units
        current = (op[f"n{bit}_v"] - op["ladb_v"]) / branch
        if current <= 0:
            raise model.ModelError(f"switch {bit} is on but carries no current")
        switches.append((op["vccl_v"] - op[f"n{bit}_v"]) / current)
    return tuple(switches)


def resistor(passives, name):
    """A kit resistor from the passive block: R and its end capacitances."""
    item = passives[name]
    return model.Resistor(item["impedance"].real, item["end_a"], item["end_b"])


def capacitor(passives, name, count=1):
    """count equal MIMs in parallel from the passive block."""
    z = passives[name]["impedance"]
    omega = 2 * math.pi * BLOCK_HZ
    return model.Capacitor(count * -1 / (omega * z.imag), z.real / count)


def coil(passives, name):
    z = passives[name]["impedance"]
    return model.Coil(z.imag / (2 * math.pi * BLOCK_HZ), z.real)


def header_value(header_text, pattern, default=None):
    match = re.search(pattern, header_text, re.IGNORECASE | re.MULTILINE)
    if match:
        return spice_number(match.group(1))
    if default is None:
        raise BenchError(f"the header lacks {pattern}")
    return default


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Blocks:
    """What the block simulations and the netlist give at one corner and code."""

    op:         dict
    passives:   dict
    parasitics: tuple
    code:       int
    ambient_k:  float
    ground_h:   float
    base_feed:  float
    vssin_h:    float
    protection: tuple

    def macro(self):
        """The Macro at the blocks' corner and code."""
        op, passives = self.op, self.passives
        unit = resistor(passives, "unit")
        return model.Macro(
            q1a=transistor(op, "q1a", self.ambient_k), q1b=transistor(op, "q1b", self.ambient_k),
            q2=transistor(op, "q2", self.ambient_k),
            rb=resistor(passives, "rb"), rc=resistor(passives, "rc"),
            rd=resistor(passives, "rd"), rtop=resistor(passives, "rtop"),
            rbot=resistor(passives, "rbot"), re=resistor(passives, "re"),
            rdamp_vcc=resistor(passives, "rdamp_vcc"),
            rdamp_vccl=resistor(passives, "rdamp_vccl"), rtap=resistor(passives, "rtap"),
            cin=capacitor(passives, "cin"), cc=capacitor(passives, "cc"),
            cout=capacitor(passives, "cout"), cbyp_vcc=capacitor(passives, "cbyp_vcc", 2),
            cbyp_vccl=capacitor(passives, "cbyp_vccl", 2),
            ladder=model.Ladder(unit, self.code, switch_resistances(op, unit.r, self.code),
                                fixed_resistance(op, unit.r)),
            header_on=header_resistance(op),
            lch=coil(passives, "lch"), le=coil(passives, "le"),
            temp_k=self.ambient_k, ground_h=self.ground_h, vssin_h=self.vssin_h,
            parasitics=self.parasitics, base_feed=self.base_feed,
            protection=self.protection)

    def bias_point(self):
        """DC state of the gain stage, for the trim table."""
        op, passives = self.op, self.passives
        ic = op["q1a_ic"] + op["q1b_ic"]
        ib = op["q1a_ib"] + op["q1b_ib"]
        gm = op["q1a_gm"] + op["q1b_gm"]
        lch, rd = coil(passives, "lch").r, resistor(passives, "rd").r
        return model.BiasPoint(
            vccl=op["vccl_v"], vcol=op["col_v"], ic=ic, beta=ic / ib,
            slope=ic / gm + ib * resistor(passives, "rb").r + (ic + ib) * coil(passives, "le").r,
            r_series=resistor(passives, "rc").r + lch * rd / (lch + rd))

    def ladder_at(self, code):
        """The ladder at any code, each switch scaled from those on here."""
        unit = resistor(self.passives, "unit")
        measured = switch_resistances(self.op, unit.r, self.code)
        fixed = fixed_resistance(self.op, unit.r)
        return model.Ladder(unit, code, model.scaled_switches(measured, fixed), fixed)


def simulate_blocks(part, code, header_text=None):
    """Block simulations at the code, at the part's corner or another header."""
    header_text = header_text or part.header_text
    op = part.run_deck("model_op", code, OP_FIGURES, header_text)

    macro_text = MACRO_NETLIST.read_text()
    elements, parasitics = read_netlists(part.netlist_text, macro_text)
    deck, names, figures = passive_deck(header_text, elements)
    passives = passive_values(simulate(deck, "model_passives", part.workdir, figures), names)

    pairs = protected_pins(macro_text)
    deck, figures = protection_deck(header_text, part.netlist_path, pairs)
    protection = protection_values(simulate(deck, "model_protection", part.workdir, figures),
                                   pairs)

    ambient_k = header_value(header_text, r"^\.temp\s+(\S+)") + model.KELVIN
    ground_h = header_value(header_text, r"^\.param\s+lground\s*=\s*(\S+)",
                            DEFAULT_GROUND_H)
    le_scale = header_value(header_text, r"^\.param\s+le_scale\s*=\s*(\S+)",
                            COIL_SCALES["le_scale"])
    vssin_h = header_value(header_text, r"^\.param\s+lvssin\s*=\s*(\S+)", model.VSSIN_H)
    return Blocks(op, passives, parasitics, code, ambient_k, ground_h,
                  base_feed_ohm(part.netlist_text), vssin_h * le_scale, protection)


def simulate_model(part, code, header_text=None):
    """The Macro from the block simulations at the code."""
    return simulate_blocks(part, code, header_text).macro()


def nf_error_db(model_db, transistor_db):
    """Model NF against the transistors, either side."""
    return abs(model_db - transistor_db)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m larlna.model_bench", file=sys.stderr)
        return 2
    try:
        part = environment_part()
    except BenchError as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 2

    try:
        result = trimmed(part)
        macro = simulate_model(part, result.code)
        transistors = part.run("noise", result.code)["nf_4g_db"]
        figures = model.band_figures(macro)
    except (trim.TrimError, trim.TrimFailure, BenchError, model.ModelError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    print(f"trim_code = {result.code}")
    print(f"transistor_nf_4g_db = {transistors:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"nf_err_db = {nf_error_db(figures['nf_4g_db'], transistors):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
