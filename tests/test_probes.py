# ---------------------------------------------------------------------------
# test_probes.py  short tests of the probe names for an extracted core
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from larlna.bench import BenchError, flat_probes

CASES = Path(__file__).parent / "cases"
FLAT = (CASES / "core_flat.spice").read_text()
HIERARCHICAL = (CASES / "core_hierarchical.spice").read_text()

DECK = """save @q.xdut.xcore.xstage.xq1a.qnpn13g2[ic] @q.xdut.xcore.xstage.xq1b.qnpn13g2[ic]
let vce_q2 = v(VCC) - v(XDUT.XCORE.XBUFFER.E2)
save @q.xdut.xcore.xbuffer.xq2.qnpn13g2[ie] v(XDUT.COL)
"""


def test_a_hierarchical_core_keeps_the_schematic_names():
    assert flat_probes(DECK, HIERARCHICAL) == DECK


def test_the_q1_halves_are_found_by_their_connections():
    lines = flat_probes(DECK, FLAT).splitlines()
    assert lines[0] == "save @q.xdut.xcore.x12.qnpn13g2[ic] @q.xdut.xcore.x7.qnpn13g2[ic]"


def test_inner_nets_and_the_lone_npn_take_the_flat_names():
    lines = flat_probes(DECK, FLAT).splitlines()
    assert lines[1] == "let vce_q2 = v(VCC) - v(XDUT.XCORE.XBUFFER_E2)"
    assert lines[2] == "save @q.xdut.xcore.xbuffer_xq2.qnpn13g2[ie] v(XDUT.COL)"


def test_the_halves_follow_the_netlist_in_either_order():
    swapped = FLAT.replace("X12 COL", "X99 COL").replace("X7 COL", "X12 COL").replace("X99 COL", "X7 COL")
    assert flat_probes(DECK, swapped) == flat_probes(DECK, FLAT)


def test_a_missing_half_fails():
    with pytest.raises(BenchError):
        flat_probes(DECK, FLAT.replace("X7 COL xstage_b E VSS npn13g2 nx=8\n", ""))


def test_a_netlist_without_the_core_fails():
    with pytest.raises(BenchError):
        flat_probes(DECK, "* empty\n.subckt other A B\n.ends\n")
