# ----------------------------------------------------------------------------
# trim.py  production trim procedure of larlna
# ----------------------------------------------------------------------------
"""Bias trim of the larlna gain stage from bias-sense readings.

The tester holds VCCL at 1.5 V through RT with a force-sense loop and reads
the voltage across RT, which is RT (Ic + Ib) of the gain stage. Ib is under
0.3 % of Ic and is not corrected.

A reading that a part can give but that lies outside the range (an open part
reads near 0 V, a shorted one far above) fails the part with TrimFailure,
which carries the readings taken. Only malformed input raises TrimError: a
missing, non-numeric, non-finite or negative reading (no part drives current
back into the tester's supply), or a bad RT, target, window or table.
"""

from __future__ import annotations

import csv
import math
import numbers
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence


# ---- constants -------------------------------------------------------------

RT_OHM              = 10.0      # reference resistor on VCCL
TARGET_A            = 7.0e-3    # collector current target
VERIFY_WINDOW       = 0.04      # relative, either side of target

CODE_LOWEST         = 0
CODE_HIGHEST        = 15
CODE_REFERENCE      = 8         # code of the first reading
TABLE_LENGTH        = CODE_HIGHEST - CODE_LOWEST + 1
REFERENCE_TOLERANCE = 1e-9      # ratio(8) against 1.0

# implied current V / RT, in units of the target
RANGE_LOW_FACTOR    = 0.25      # below: open part
RANGE_HIGH_FACTOR   = 4.0       # above: shorted part or reading in mV

# Widen every limit by this relative amount so that a reading exactly on a
# limit (4.00 % off, say) is not rejected by float rounding.
ROUNDING_SLACK      = 1e-9


# ---- errors and result -----------------------------------------------------

class TrimError(ValueError):
    """Malformed input: reading, RT, target, window or table."""


class TrimFailure(RuntimeError):
    """Part fails trim; readings holds ((code, volts), ...) as taken."""

    def __init__(self, message: str, readings: Sequence = ()):
        super().__init__(message)
        self.readings = tuple(readings)


@dataclass(frozen=True)
class TrimResult:
    """Outcome of a passing trim."""

    code:          int          # code that passed verification
    first_code:    int          # code picked from the code-8 reading
    ic_code8_a:    float        # reading(8) / RT
    ic_verified_a: float        # reading(code) / RT
    error_pct:     float        # 100 * (ic_verified_a / target - 1)
    readings:      tuple        # ((code, volts), ...) in order taken


# ---- checks ----------------------------------------------------------------

def _positive_finite(value, name: str) -> float:
    """Return value as float, or raise TrimError unless positive and finite."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"{name} {value!r} is not a number")

    try:
        number = float(value)
    except (OverflowError, ValueError, TypeError):
        raise TrimError(f"{name} {value!r} is not a float") from None

    if not math.isfinite(number) or number <= 0.0:
        raise TrimError(f"{name} {value!r} is not positive and finite")
    return number


def _check_table(table) -> tuple[float, ...]:
    """Return the table as floats, or raise TrimError."""
    try:
        entries = tuple(table)
    except TypeError:
        raise TrimError(f"table {table!r} is not a sequence") from None

    if len(entries) != TABLE_LENGTH:
        raise TrimError(f"table has {len(entries)} ratios, needs {TABLE_LENGTH}")

    ratios = tuple(_positive_finite(entry, f"ratio({code})")
                   for code, entry in enumerate(entries))

    for code in range(1, TABLE_LENGTH):
        if ratios[code] <= ratios[code - 1]:
            raise TrimError(f"table not strictly increasing at code {code}")

    if abs(ratios[CODE_REFERENCE] - 1.0) > REFERENCE_TOLERANCE:
        raise TrimError(f"ratio({CODE_REFERENCE}) is {ratios[CODE_REFERENCE]!r}, "
                        f"not 1.0")
    return ratios


def _within(value: float, low: float, high: float) -> bool:
    """Inclusive range test widened by ROUNDING_SLACK."""
    return low * (1.0 - ROUNDING_SLACK) <= value <= high * (1.0 + ROUNDING_SLACK)


# ---- table -----------------------------------------------------------------

TABLE_HEADERS = (["code", "ratio"], ["code", "ratio", "schematic"])


def load_table(path) -> tuple[float, ...]:
    """Read the trim table CSV: '#' comments, header 'code,ratio', codes 0 to 15.

    A third column 'schematic' may stand beside the ratio, for the reader; the
    procedure uses the ratio alone. A missing or unreadable file raises
    OSError; bad contents raise TrimError.
    """
    # utf-8-sig: tolerate a byte-order mark from a spreadsheet
    text = Path(path).read_text(encoding="utf-8-sig")
    lines = [line for line in text.splitlines()
             if line.strip() and not line.startswith("#")]
    rows = [[cell.strip() for cell in row] for row in csv.reader(lines)]

    if not rows or rows[0] not in TABLE_HEADERS:
        raise TrimError(f"{path}: header is not 'code,ratio' or 'code,ratio,schematic'")
    fields = len(rows[0])

    ratios = []
    for index, row in enumerate(rows[1:]):
        if len(row) != fields:
            raise TrimError(f"{path}: row of code {index} has {len(row)} fields")

        code_text, ratio_text = row[:2]
        if code_text != str(CODE_LOWEST + index):
            raise TrimError(f"{path}: code {code_text!r} where "
                            f"{CODE_LOWEST + index} is due")

        try:
            ratios.append(float(ratio_text))
        except ValueError:
            raise TrimError(f"{path}: ratio {ratio_text!r} of code {code_text} "
                            f"is not a number") from None

    try:
        return _check_table(ratios)
    except TrimError as error:
        raise TrimError(f"{path}: {error}") from None


# ---- procedure -------------------------------------------------------------

def reading_volts(value) -> float:
    """A reading as volts, or TrimError unless a finite number of 0 V or more.

    Accepts a real number or a numeric string.
    """
    # type
    if value is None:
        raise TrimError("reading missing")
    if isinstance(value, str):
        try:
            volts = float(value)
        except ValueError:
            raise TrimError(f"reading {value!r} is not a number") from None
    elif isinstance(value, numbers.Real) and not isinstance(value, bool):
        try:
            volts = float(value)
        except (OverflowError, ValueError, TypeError):
            raise TrimError(f"reading {value!r} is not a float") from None
    else:
        raise TrimError(f"reading {value!r} is not a number")

    # value
    if not math.isfinite(volts):
        raise TrimError(f"reading {value!r} is not finite")
    if volts < 0.0:
        raise TrimError(f"reading {value!r} is negative")
    return volts


def range_fault(volts: float, rt: float, target: float):
    """Why a reading lies outside the range of a working part, or None."""
    current = volts / rt
    if _within(current / target, RANGE_LOW_FACTOR, RANGE_HIGH_FACTOR):
        return None

    part = "open" if current < RANGE_LOW_FACTOR * target else "shorted"
    return (f"reading {volts:.6g} V implies {current * 1e3:.4g} mA, outside "
            f"{RANGE_LOW_FACTOR * target * 1e3:.4g} to "
            f"{RANGE_HIGH_FACTOR * target * 1e3:.4g} mA: {part} part")


def parse_reading(value, rt_ohm, target_a, code=CODE_REFERENCE) -> float:
    """Validate one bias-sense reading at a code; return it in volts.

    Malformed input raises TrimError, a reading out of range TrimFailure.
    """
    rt = _positive_finite(rt_ohm, "RT")
    target = _positive_finite(target_a, "target")
    volts = reading_volts(value)

    fault = range_fault(volts, rt, target)
    if fault:
        raise TrimFailure(f"code {code}: {fault}", ((code, volts),))
    return volts


def predict(reading_v, rt_ohm, table) -> tuple[float, ...]:
    """Predicted Ic per code, in amperes, from the code-8 reading."""
    volts = _positive_finite(reading_v, "reading")
    rt = _positive_finite(rt_ohm, "RT")
    ratios = _check_table(table)

    ic_code8 = volts / rt
    return tuple(ic_code8 * ratio for ratio in ratios)


def pick_code(reading_v, rt_ohm, target_a, table) -> int:
    """Code whose predicted Ic is nearest the target; a tie takes the lower."""
    volts = parse_reading(reading_v, rt_ohm, target_a)
    target = float(target_a)
    predictions = predict(volts, rt_ohm, table)

    index = min(range(TABLE_LENGTH),
                key=lambda code: abs(predictions[code] - target))
    return CODE_LOWEST + index


def trim(read: Callable, rt_ohm, target_a, table,
         window=VERIFY_WINDOW) -> TrimResult:
    """Trim one part; read(code) returns the bias-sense reading at that code.

    Raises TrimError on malformed input, TrimFailure on a failing part,
    a reading out of range included.
    """
    rt = _positive_finite(rt_ohm, "RT")
    target = _positive_finite(target_a, "target")
    ratios = _check_table(table)
    window = _positive_finite(window, "verify window")
    if window >= 1.0:
        raise TrimError(f"verify window {window!r} is not below 1")

    readings = []

    def take(code: int) -> float:
        try:
            volts = reading_volts(read(code))
        except TrimError as error:
            raise TrimError(f"code {code}: {error}") from error
        readings.append((code, volts))

        fault = range_fault(volts, rt, target)
        if fault:
            raise TrimFailure(f"code {code}: {fault}", readings)
        return volts

    def verified(current: float) -> bool:
        return _within(abs(current / target - 1.0), 0.0, window)

    # pick from code 8
    volts_code8 = take(CODE_REFERENCE)
    ic_code8 = volts_code8 / rt
    first_code = pick_code(volts_code8, rt, target, ratios)

    # verify picked code
    code = first_code
    ic_verified = take(code) / rt

    # retry once, toward the target
    if not verified(ic_verified):
        first_error_pct = 100.0 * (ic_verified / target - 1.0)
        code = first_code + 1 if ic_verified < target else first_code - 1
        if not CODE_LOWEST <= code <= CODE_HIGHEST:
            raise TrimFailure(f"code {first_code} is {first_error_pct:+.2f} % "
                              f"off target, no code {code} to retry", readings)

        ic_verified = take(code) / rt
        if not verified(ic_verified):
            error_pct = 100.0 * (ic_verified / target - 1.0)
            raise TrimFailure(f"code {first_code} is {first_error_pct:+.2f} %, "
                              f"code {code} is {error_pct:+.2f} % off target",
                              readings)

    return TrimResult(code=code,
                      first_code=first_code,
                      ic_code8_a=ic_code8,
                      ic_verified_a=ic_verified,
                      error_pct=100.0 * (ic_verified / target - 1.0),
                      readings=tuple(readings))
