# ----------------------------------------------------------------------------
# test_trim.py  tests of the larlna production trim
# ----------------------------------------------------------------------------
"""Tests of larlna.trim on a linear table, 1 + 0.035 (code - 8)."""

from pathlib import Path

import pytest

from larlna.trim import (RANGE_HIGH_FACTOR, RANGE_LOW_FACTOR, RT_OHM,
                         TARGET_A, VERIFY_WINDOW, TrimError, TrimFailure,
                         load_table, parse_reading, pick_code, predict, trim)


# ---- fixtures --------------------------------------------------------------

CASES  = Path(__file__).parent / "cases"
LINEAR = tuple(1.0 + 0.035 * (code - 8) for code in range(16))


class ScriptedTester:
    """Scripted readings per code; logs the codes read."""

    def __init__(self, readings):
        self.readings = dict(readings)
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.readings[code]


def run(readings, window=VERIFY_WINDOW):
    tester = ScriptedTester(readings)
    return tester, trim(tester, RT_OHM, TARGET_A, LINEAR, window)


# ---- known answer ----------------------------------------------------------

def test_constants():
    assert (RT_OHM, TARGET_A, VERIFY_WINDOW) == (10.0, 7.0e-3, 0.04)
    assert (RANGE_LOW_FACTOR, RANGE_HIGH_FACTOR) == (0.25, 4.0)


def test_known_answer():
    # 6.00 mA at code 8 needs ratio 1.1667: code 12 gives 6.84 mA, 13 7.05 mA
    predictions = predict(0.0600, 10.0, LINEAR)
    assert predictions[12] == pytest.approx(6.84e-3, rel=1e-9)
    assert predictions[13] == pytest.approx(7.05e-3, rel=1e-9)
    assert pick_code(0.0600, 10.0, 7.0e-3, LINEAR) == 13

    tester, result = run({8: 0.0600, 13: 0.0705})
    assert tester.codes == [8, 13]
    assert (result.code, result.first_code) == (13, 13)
    assert result.ic_code8_a == pytest.approx(6.00e-3, rel=1e-9)
    assert result.ic_verified_a == pytest.approx(7.05e-3, rel=1e-9)
    assert result.error_pct == pytest.approx(100.0 / 140.0, rel=1e-9)
    assert result.readings == ((8, 0.0600), (13, 0.0705))


def test_numeric_string_accepted():
    assert parse_reading("0.0612", RT_OHM, TARGET_A) == 0.0612
    tester, result = run({8: "0.0600", 13: " 0.0705 "})
    assert result.code == 13


# ---- unequal readings ------------------------------------------------------

@pytest.mark.parametrize("verify_v, code, error_pct", [
    (0.0658, 14, +3.0),     # 6 % low, retry up to 3 % high
    (0.0742, 12, -3.0),     # 6 % high, retry down to 3 % low
])
def test_retry_direction(verify_v, code, error_pct):
    tester, result = run({8: 0.0600, 12: 0.0679, 13: verify_v, 14: 0.0721})
    assert tester.codes == [8, 13, code]
    assert (result.code, result.first_code) == (code, 13)
    assert result.error_pct == pytest.approx(error_pct, abs=1e-9)
    assert result.readings[1] == (13, verify_v)


@pytest.mark.parametrize("code8_v, code, verify_v", [
    (0.0800, 4, 0.0688),    # 8.00 mA at code 8; code 4 gives 6.88 mA
    (0.0600, 13, 0.0705),   # 6.00 mA at code 8; code 13 gives 7.05 mA
])
def test_code8_reading_above_and_below_verify(code8_v, code, verify_v):
    tester, result = run({8: code8_v, code: verify_v})
    assert (result.code, result.first_code) == (code, code)
    assert result.ic_code8_a == pytest.approx(code8_v / 10.0, rel=1e-9)
    assert result.ic_verified_a == pytest.approx(verify_v / 10.0, rel=1e-9)
    assert result.readings == ((8, code8_v), (code, verify_v))


@pytest.mark.parametrize("verify_v, code", [
    (0.0672, 13),           # -4.00 %, on the window
    (0.0671, 14),           # -4.14 %, retry
    (0.0728, 13),           # +4.00 %, on the window
    (0.0729, 12),           # +4.14 %, retry
])
def test_window_edge(verify_v, code):
    tester, result = run({8: 0.0600, 12: 0.0700, 13: verify_v, 14: 0.0700})
    assert result.code == code


# ---- bad readings ----------------------------------------------------------

MALFORMED = {
    "none":       None,
    "empty":      "",
    "text":       "abc",
    "two_points": "1.2.3",
    "object":     object(),
    "bool":       True,
    "nan":        float("nan"),
    "inf":        float("inf"),
    "minus_inf":  float("-inf"),
    "negative":   -0.0600,
}

# Readings that a part can give: open (near 0 V) or shorted (far above)
OUT_OF_RANGE = {
    "zero":       0.0,
    "too_low":    0.0170,   # 1.70 mA, under 1.75 mA
    "too_high":   0.2900,   # 29.0 mA, over 28.0 mA
    "millivolts": 60.0,
}

STEPS = {
    "code8":  lambda bad: {8: bad},
    "verify": lambda bad: {8: 0.0600, 13: bad},
    "retry":  lambda bad: {8: 0.0600, 13: 0.0658, 14: bad},
}


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name", MALFORMED)
def test_malformed_reading_raises_error(step, name):
    readings = STEPS[step](MALFORMED[name])
    tester = ScriptedTester(readings)
    with pytest.raises(TrimError):
        trim(tester, RT_OHM, TARGET_A, LINEAR)
    assert tester.codes == list(readings)


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("name", OUT_OF_RANGE)
def test_out_of_range_reading_fails_part(step, name):
    readings = STEPS[step](OUT_OF_RANGE[name])
    tester = ScriptedTester(readings)
    with pytest.raises(TrimFailure) as failure:
        trim(tester, RT_OHM, TARGET_A, LINEAR)
    assert not isinstance(failure.value, TrimError)
    assert tester.codes == list(readings)
    assert failure.value.readings == tuple((code, float(volts))
                                           for code, volts in readings.items())


@pytest.mark.parametrize("first, second, raised, taken", [
    (0.0,   "abc",  TrimFailure, 1),    # open part, then garbled: stops at the open part
    ("abc", 0.0,    TrimError,   1),    # garbled, then open: stops at the garbled one
    (0.0600, 0.0,   TrimFailure, 2),    # good, then open at verify
    (0.0600, "abc", TrimError,   2),    # good, then garbled at verify
    (0.2900, 0.0,   TrimFailure, 1),    # shorted first
    (0.0170, 0.2900, TrimFailure, 1),   # open first
])
def test_first_bad_reading_decides(first, second, raised, taken):
    tester = ScriptedTester({8: first, 13: second})
    with pytest.raises(raised) as failure:
        trim(tester, RT_OHM, TARGET_A, LINEAR)
    assert len(tester.codes) == taken
    if raised is TrimFailure:
        assert len(failure.value.readings) == taken


@pytest.mark.parametrize("value, part", [(0.0170, "open"), (0.2900, "shorted")])
def test_parse_reading_out_of_range(value, part):
    with pytest.raises(TrimFailure) as failure:
        parse_reading(value, RT_OHM, TARGET_A)
    assert part in str(failure.value)
    assert failure.value.readings == ((8, value),)
    with pytest.raises(TrimFailure):
        pick_code(value, RT_OHM, TARGET_A, LINEAR)


@pytest.mark.parametrize("name", MALFORMED)
def test_parse_reading_malformed(name):
    with pytest.raises(TrimError):
        parse_reading(MALFORMED[name], RT_OHM, TARGET_A)


@pytest.mark.parametrize("value", [0.0180, 0.2750])
def test_reading_inside_range(value):
    assert parse_reading(value, RT_OHM, TARGET_A) == value


@pytest.mark.parametrize("bad", [0.0, -10.0, float("nan"), float("inf"),
                                 None, "10"])
def test_bad_rt_or_target_raises(bad):
    with pytest.raises(TrimError):
        parse_reading(0.0600, bad, TARGET_A)
    with pytest.raises(TrimError):
        parse_reading(0.0600, RT_OHM, bad)
    with pytest.raises(TrimError):
        trim(ScriptedTester({8: 0.0600, 13: 0.0705}), bad, TARGET_A, LINEAR)


# ---- failing parts ---------------------------------------------------------

def test_fails_after_retry():
    tester = ScriptedTester({8: 0.0600, 13: 0.0658, 14: 0.0658})
    with pytest.raises(TrimFailure) as failure:
        trim(tester, RT_OHM, TARGET_A, LINEAR)
    assert tester.codes == [8, 13, 14]
    assert failure.value.readings == ((8, 0.0600), (13, 0.0658), (14, 0.0658))


@pytest.mark.parametrize("code8_v, edge, verify_v", [
    (0.0570, 15, 0.0650),   # code 15 still 7.1 % low, no code 16
    (0.0950, 0, 0.0750),    # code 0 still 7.1 % high, no code -1
])
def test_fails_beyond_code_range(code8_v, edge, verify_v):
    tester = ScriptedTester({8: code8_v, edge: verify_v})
    with pytest.raises(TrimFailure):
        trim(tester, RT_OHM, TARGET_A, LINEAR)
    assert tester.codes == [8, edge]


# ---- table -----------------------------------------------------------------

def write_table(path, rows, header="code,ratio"):
    text = "# test table\n" + header + "\n"
    text += "".join(f"{code},{ratio}\n" for code, ratio in rows)
    path.write_text(text)
    return path


def test_load_table_good():
    table = load_table(CASES / "trim_table_linear.csv")
    assert table == pytest.approx(LINEAR, rel=1e-12)


GOOD_ROWS = [(code, f"{ratio:.3f}") for code, ratio in enumerate(LINEAR)]

BAD_TABLES = {
    "rows_15":       GOOD_ROWS[:15],
    "rows_17":       GOOD_ROWS + [(16, "1.280")],
    "not_monotonic": GOOD_ROWS[:3] + [(3, "0.860"), (4, "0.825")] + GOOD_ROWS[5:],
    "ratio8_not_1":  GOOD_ROWS[:8] + [(8, "1.001")] + GOOD_ROWS[9:],
    "garbled":       GOOD_ROWS[:5] + [(5, "0.8x5")] + GOOD_ROWS[6:],
    "nan":           GOOD_ROWS[:5] + [(5, "nan")] + GOOD_ROWS[6:],
    "negative":      [(0, "-0.720")] + GOOD_ROWS[1:],
    "codes_swapped": GOOD_ROWS[:3] + [(4, "0.825"), (3, "0.860")] + GOOD_ROWS[5:],
}


@pytest.mark.parametrize("name", BAD_TABLES)
def test_load_table_bad(tmp_path, name):
    path = write_table(tmp_path / f"{name}.csv", BAD_TABLES[name])
    with pytest.raises(TrimError):
        load_table(path)


def test_load_table_schematic_beside(tmp_path):
    rows = [(code, f"{ratio},{float(ratio) * 1.01:.3f}") for code, ratio in GOOD_ROWS]
    path = write_table(tmp_path / "beside.csv", rows, header="code,ratio,schematic")
    assert load_table(path) == pytest.approx([float(r) for _, r in GOOD_ROWS], rel=1e-12)


def test_load_table_short_row_beside(tmp_path):
    rows = [(code, f"{ratio},1.0") for code, ratio in GOOD_ROWS[:7]] + GOOD_ROWS[7:]
    path = write_table(tmp_path / "short.csv", rows, header="code,ratio,schematic")
    with pytest.raises(TrimError):
        load_table(path)


def test_load_table_bad_header(tmp_path):
    path = write_table(tmp_path / "header.csv", GOOD_ROWS, header="code,gain")
    with pytest.raises(TrimError):
        load_table(path)


def test_trim_bad_table_raises():
    with pytest.raises(TrimError):
        trim(ScriptedTester({8: 0.0600}), RT_OHM, TARGET_A, LINEAR[:15])
