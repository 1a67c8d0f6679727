# ---------------------------------------------------------------------------
# test_bench.py  short tests of the trimmed bench driver
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from larlna.bench import BenchError, FIGURES, compose, read_figures, trim_header

CASES = Path(__file__).parent / "cases"
SPARAM = FIGURES["sparam"]

DECK = """* deck title
.include benches/typical.inc
.param code=8
.param power_up=0
XDUT IN OUT larlna
.end
"""


# ---------------------------------------------------------------------------
# compose
# ---------------------------------------------------------------------------
def test_compose_puts_header_netlist_and_code():
    text = compose(DECK, "* header\n.temp 85\n", "/run/cells.spice", 13)
    lines = text.splitlines()
    assert lines[0] == "* deck title"
    assert lines[1:4] == ["* header", ".temp 85", ".include /run/cells.spice"]
    assert ".param code=13" in lines
    assert ".param code=8" not in lines
    assert ".include benches/typical.inc" not in text


def test_compose_lets_the_header_set_a_deck_parameter():
    deck = DECK.replace(".param power_up=0\n", ".param power_up=0\n.param lground=0.2n\n")
    text = compose(deck, "* header\n.param lground=1n\n", "cells.spice", 8)
    assert ".param lground=1n" in text.splitlines()
    assert ".param lground=0.2n" not in text.splitlines()


def test_compose_keeps_a_deck_parameter_the_header_leaves():
    deck = DECK.replace(".param power_up=0\n", ".param power_up=0\n.param lground=0.2n\n")
    text = compose(deck, "* header\n.param vdd=1.5\n", "cells.spice", 8)
    assert ".param lground=0.2n" in text.splitlines()
    assert ".param power_up=0" in text.splitlines()


@pytest.mark.parametrize("code", [-1, 16, 3.0, "8", None])
def test_compose_refuses_a_bad_code(code):
    with pytest.raises(BenchError):
        compose(DECK, "* header", "cells.spice", code)


@pytest.mark.parametrize("deck", [DECK.replace(".param code=8\n", ""),
                                  DECK.replace(".include benches/typical.inc\n", ""),
                                  DECK + ".param code=9\n"])
def test_compose_refuses_a_deck_without_one_of_each(deck):
    with pytest.raises(BenchError):
        compose(deck, "* header", "cells.spice", 8)


# ---------------------------------------------------------------------------
# trim_header
# ---------------------------------------------------------------------------
def test_trim_header_moves_only_supply_and_temperature():
    corner = (CASES / "header_slow_hot.spice").read_text()
    text = trim_header(corner)
    assert ".temp 27\n" in text and ".temp 85" not in text
    assert ".param vdd=1.5\n" in text and ".param vdd=1.4" not in text
    assert "hbt_wcs" in text and "mos_ss" in text
    assert ".param vlogic=1.08" in text


@pytest.mark.parametrize("broken", [".temp 85\n", ".param vdd=1.4\n"])
def test_trim_header_refuses_a_header_without_its_line(broken):
    corner = (CASES / "header_slow_hot.spice").read_text().replace(broken, "")
    with pytest.raises(BenchError):
        trim_header(corner)


# ---------------------------------------------------------------------------
# read_figures
# ---------------------------------------------------------------------------
def test_read_figures_known_answer():
    figures = read_figures((CASES / "sparam_good.log").read_text(), SPARAM)
    assert figures == {"s21_min_db": 12.5098, "s11_max_db": -19.3929,
                       "s22_max_db": -4.4001, "s21_low_peak_db": 13.73,
                       "s21_low_excess_db": -0.025, "k_min": 2.77851,
                       "delta_max": 0.945957, "le_nh": 0.3, "lch_nh": 3.0}


def test_read_figures_ignores_measure_lines_with_another_name():
    figures = read_figures((CASES / "sparam_good.log").read_text(), SPARAM)
    assert "s21_min" not in figures


@pytest.mark.parametrize("change", [
    ("k_min = 2.778510e+00\n", ""),                                   # missing
    ("k_min = 2.778510e+00", "k_min = 2.7.78"),                       # garbled
    ("k_min = 2.778510e+00", "k_min = nan"),                          # not finite
    ("Note:", "Error: no such vector k_min\nNote:"),                  # error line
    ("Note:", "meas sp k_min failed!\nNote:"),                        # failed measure
    ("Note:", "doAnalyses: TRAN:  Timestep too small\nNote:"),        # stalled run
])
def test_read_figures_fails_on_a_bad_log(change):
    log = (CASES / "sparam_good.log").read_text().replace(*change)
    with pytest.raises(BenchError):
        read_figures(log, SPARAM)
