# ---------------------------------------------------------------------------
# test_grounds.py  short tests of the ground pins and coil tolerance
# ---------------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import pytest

from larlna.bench import COILS, FIGURES, ROOT, BenchError, compose, read_figures, simulate

CASES = Path(__file__).parent / "cases"
BENCHES = ROOT / "benches"
FIXTURE = (BENCHES / "fixture.inc").read_text()
MACRO = (ROOT / "spice" / "larlna.spice").read_text()
TOLERANCE = (CASES / "header_coil_tolerance.spice").read_text()

FIXTURE_DECKS = sorted(path.name for path in BENCHES.glob("*.sp")
                       if ".include benches/fixture.inc" in path.read_text())
SCALES = ("le_scale", "lch_scale")

# The elements that drive IN in each deck, with the node they return to
SOURCE_LINE = re.compile(r"(?im)^(VPORT1|VSIGNAL|VTONE1|RSOURCE\s+IN)\s+(\S+)\s+(\S+)")
INCLUDE_LINE = re.compile(r"(?im)^\.include\s+(benches/\S+)\s*$")


def with_includes(deck):
    """A deck's text with the benches' own includes written in."""
    text = (BENCHES / deck).read_text()
    return INCLUDE_LINE.sub(lambda match: (ROOT / match.group(1)).read_text(), text)

CELLS = [ROOT / "build" / "xschem" / f"{cell}.spice"
         for cell in ("larlna_core", "lna_sense", "lna_esd")]
SPICEINIT = ROOT / "build" / "spice"


def active_parameters(text, name):
    return re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)


def elements(text, name):
    return [line.split() for line in text.splitlines() if line.split()[:1] == [name]]


# ---------------------------------------------------------------------------
# Ground pins
# ---------------------------------------------------------------------------
def test_the_decks_are_found():
    assert {"sparam.sp", "noise.sp", "board.sp", "both_ports.sp", "tester.sp"} \
        <= set(FIXTURE_DECKS)


def test_le_returns_to_its_own_ground_pin():
    (xle,) = elements(MACRO, "XLE")
    assert xle[1:3] == ["E", "VSSIN"]
    header = re.search(r"(?im)^\.subckt\s+larlna\s+(.*)$", MACRO).group(1).split()
    assert "VSSIN" in header and "VSS" in header


def test_the_core_keeps_one_ground():
    (xcore,) = elements(MACRO, "XCORE")
    assert "VSSIN" not in xcore


def test_every_ground_pin_has_an_inductance_to_the_board():
    (xdut,) = elements(FIXTURE, "XDUT")
    grounds = [pin for pin in xdut if pin.startswith("VSS")]
    assert grounds == ["VSS", "VSSIN"]
    returns = {fields[1]: fields for fields in (line.split() for line in FIXTURE.splitlines())
               if fields and fields[0].upper().startswith("L") and fields[2:3] == ["0"]}
    assert set(grounds) <= set(returns)


def test_the_input_pad_sits_on_the_board():
    (pad,) = elements(FIXTURE, "CPADIN")
    assert pad[1:3] == ["IN", "0"]


@pytest.mark.parametrize("deck", FIXTURE_DECKS)
def test_every_source_returns_to_the_board(deck):
    text = with_includes(deck)
    sources = SOURCE_LINE.findall(text)
    assert sources, f"{deck} drives IN from nothing"
    for name, plus, minus in sources:
        assert "VSS" not in (plus.upper(), minus.upper()), f"{deck}: {name} on VSS"


def test_the_board_deck_loads_vss_and_the_test_chip_deck_the_board():
    board = elements((BENCHES / "board.sp").read_text(), "VPORT2")[0]
    both = elements((BENCHES / "both_ports.sp").read_text(), "VPORT2")[0]
    assert board[1:3] == ["OUT", "VSS"]
    assert both[1:3] == ["OUT", "0"]


# ---------------------------------------------------------------------------
# Coil scales
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("deck", FIXTURE_DECKS)
def test_every_deck_sets_each_bond_and_scale_together(deck):
    lines = (BENCHES / deck).read_text().splitlines()
    (ground,) = [index for index, line in enumerate(lines) if line.startswith(".param lground=")]
    assert lines[ground + 1].startswith(".param lvssin=")
    assert lines[ground + 2:ground + 4] == [".param le_scale=1", ".param lch_scale=1"]


@pytest.mark.parametrize("deck", FIXTURE_DECKS)
def test_the_board_deck_alone_bonds_at_the_worst(deck):
    text = (BENCHES / deck).read_text()
    bonds = (active_parameters(text, "lground"), active_parameters(text, "lvssin"))
    if deck == "board.sp":
        assert bonds == (["0.5n"], ["0.11n"])
    else:
        assert bonds == (["0.2n"], ["0.1n"])


def test_each_pair_and_the_tap_reach_their_ground_through_a_route():
    routes = {fields[1]: fields[2] for fields in (line.split() for line in MACRO.splitlines())
              if fields and fields[0].upper().startswith("L")}
    pairs = {fields[1]: fields[2:4] for fields in elements(MACRO, "XESDIN")
             + elements(MACRO, "XESDOUT") + elements(MACRO, "XESDSENSE")}
    assert [routes[net] for net in pairs["IN"]] == ["VSSIN", "VSSIN"]
    assert [routes[net] for net in pairs["OUT"]] == ["VSS", "VSS"]
    assert pairs["SENSE"][0] == "VCCL" and routes[pairs["SENSE"][1]] == "VSS"


def test_the_macro_holds_no_default_of_a_scale():
    for name in SCALES:
        assert not active_parameters(MACRO, name)
        assert not active_parameters(FIXTURE, name)
    assert "le_scale" in " ".join(elements(MACRO, "XLE")[0])
    assert "lch_scale" in " ".join(elements(MACRO, "XLCH")[0])


@pytest.mark.parametrize("deck", FIXTURE_DECKS)
def test_compose_leaves_the_header_scales_alone(deck):
    text = compose((BENCHES / deck).read_text(), TOLERANCE, "cells.spice", 8)
    assert active_parameters(text, "le_scale") == ["1.1"]
    assert active_parameters(text, "lch_scale") == ["0.9"]


@pytest.mark.parametrize("bench", ["sparam", "noise", "board", "both_ports"])
def test_the_coil_benches_print_the_coils(bench):
    assert set(COILS) <= set(FIGURES[bench])
    text = (BENCHES / f"{bench}.sp").read_text()
    assert "@l.xdut.xle.l1[inductance]" in text and "@lvssin[inductance]" in text
    assert "@l.xdut.xlch.l1[inductance]" in text


def test_read_figures_fails_without_the_coils():
    log = "s21_min_db = 10\ns11_max_db = -12\nk_min = 2\ndelta_max = 0.9\nle_nh = 0.33\n"
    with pytest.raises(BenchError):
        read_figures(log, FIGURES["board"])


# ---------------------------------------------------------------------------
# Simulated coils at the tolerance
# ---------------------------------------------------------------------------
def simulated_coils(tmp_path, monkeypatch, header_text):
    missing = [str(path) for path in CELLS + [SPICEINIT / ".spiceinit"] if not path.is_file()]
    if missing or not shutil.which("ngspice"):
        pytest.fail(f"needs ngspice and make all: {', '.join(missing) or 'ngspice'}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(SPICEINIT))

    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f".include {path}\n" for path in CELLS))
    deck = compose((BENCHES / "sparam.sp").read_text(), header_text, cells, 8)
    return simulate(deck, "sparam", tmp_path, FIGURES["sparam"])


def test_a_tolerance_deck_simulates_the_scaled_coils(tmp_path, monkeypatch):
    figures = simulated_coils(tmp_path, monkeypatch, TOLERANCE)
    assert figures["le_nh"] == pytest.approx(0.33, abs=1e-6)
    assert figures["lch_nh"] == pytest.approx(2.7, abs=1e-6)


def test_a_nominal_deck_simulates_the_nominal_coils(tmp_path, monkeypatch):
    nominal = re.sub(r"(?m)^\.param\s+l(e|ch)_scale=.*\n", "", TOLERANCE)
    figures = simulated_coils(tmp_path, monkeypatch, nominal)
    assert figures["le_nh"] == pytest.approx(0.3, abs=1e-6)
    assert figures["lch_nh"] == pytest.approx(3.0, abs=1e-6)
