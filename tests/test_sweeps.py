# ---------------------------------------------------------------------------
# test_sweeps.py  pure steps of the model sweeps and their record
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from larlna.bench import BenchError
from larlna.sweeps import (TEMPERATURES_C, relative_pct, temperature_folder,
                           temperature_header)

SCRIPT = Path(__file__).parent.parent / "scripts" / "record_sweeps.py"

HEADER = """* slow_hot
.lib cornerHBT.lib hbt_wcs
.option seed=1 reltol=1e-4
.temp 85
.param vdd=1.4
.param vlogic=1.08
"""

LIMITS = {"nf": 4.0, "s21": 9.0, "s11": -9.0}


def record_script():
    spec = importlib.util.spec_from_file_location("record_sweeps", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ---------------------------------------------------------------------------
# Temperature header
# ---------------------------------------------------------------------------
def test_temperature_header_replaces_the_one_temp_line():
    text = temperature_header(HEADER, -20)
    assert text == HEADER.replace(".temp 85\n", ".temp -20\n")


def test_temperature_header_keeps_every_other_line():
    lines = temperature_header(HEADER, 40).splitlines()
    assert lines[3] == ".temp 40"
    assert lines[:3] + lines[4:] == HEADER.splitlines()[:3] + HEADER.splitlines()[4:]


def test_temperature_header_refuses_a_header_without_temp():
    with pytest.raises(BenchError, match="0 .temp lines"):
        temperature_header(HEADER.replace(".temp 85\n", ""), 27)


def test_temperature_header_refuses_two_temp_lines():
    with pytest.raises(BenchError, match="2 .temp lines"):
        temperature_header(HEADER + ".TEMP 27\n", 27)


def test_temperature_header_leaves_a_temp_parameter_alone():
    header = HEADER.replace(".param vlogic=1.08", ".param tempco=1m")
    assert ".param tempco=1m" in temperature_header(header, 0)


# ---------------------------------------------------------------------------
# Sweep points and folders
# ---------------------------------------------------------------------------
def test_temperatures_run_from_minus_20_to_85_in_5_c_steps():
    assert len(TEMPERATURES_C) == 22
    assert (TEMPERATURES_C[0], TEMPERATURES_C[-1]) == (-20, 85)
    assert {high - low for low, high in zip(TEMPERATURES_C, TEMPERATURES_C[1:])} == {5}


def test_temperature_folders_are_distinct_and_start_with_no_dash():
    folders = [temperature_folder(celsius) for celsius in TEMPERATURES_C]
    assert len(set(folders)) == len(folders)
    assert (temperature_folder(-20), temperature_folder(0), temperature_folder(85)) == \
        ("temp_m20", "temp_0", "temp_85")


def test_relative_pct():
    assert relative_pct(1.01, 1.0) == pytest.approx(1.0)
    assert relative_pct(0.75, 0.8) == pytest.approx(-6.25)


# ---------------------------------------------------------------------------
# Record
# ---------------------------------------------------------------------------
def test_a_point_within_every_limit_misses_none():
    assert record_script().misses(3.9, 4.0, 9.0, -9.0, LIMITS) == []


def test_each_missed_limit_is_named():
    missed = record_script().misses(4.1, 4.2, 8.9, -8.5, LIMITS)
    assert missed == ["NF (model)", "NF (transistors)", "S21", "S11"]


def test_signed_prints_no_negative_zero():
    signed = record_script().signed
    assert signed(-0.00004, 4) == "+0.0000"
    assert signed(-0.0214, 3) == "-0.021"
    assert signed(0.291, 3) == "+0.291"
