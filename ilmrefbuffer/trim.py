"""Production trim routine.

The tester reads the output offset (VOUT - VIN) at two input levels, 0.3 V and
VDD - 0.3 V, for each of the 32 trim codes at 27 C. The code kept is the one whose
worse offset of the two is smallest.
"""

import math

import numpy as np

CODES = 32
LEVELS = ("low", "high")
MID_CODE = 16
FULL_SCALE_MV = 100.0  # a reading beyond this is a broken measurement, not an offset


class TrimError(ValueError):
    """A set of readings that the routine refuses to trim from."""


def offset_table(readings):
    """Arrange (code, level, offset_mv) records as a CODES x 2 array in mV."""
    table = np.full((CODES, len(LEVELS)), np.nan)
    seen = set()
    for record in readings:
        try:
            code, level, offset = record
        except (TypeError, ValueError):
            raise TrimError(f"reading {record!r} is not (code, level, offset_mv)") from None
        code = _code(code)
        if level not in LEVELS:
            raise TrimError(f"reading for code {code} has level {level!r}, not one of {LEVELS}")
        offset = _offset(offset, code, level)
        if (code, level) in seen:
            raise TrimError(f"code {code} at level {level} is read twice")
        seen.add((code, level))
        table[code, LEVELS.index(level)] = offset

    missing = [(code, LEVELS[j]) for code, j in zip(*np.nonzero(np.isnan(table)))]
    if missing:
        listed = ", ".join(f"code {code} {level}" for code, level in missing[:8])
        more = f" and {len(missing) - 8} more" if len(missing) > 8 else ""
        raise TrimError(f"{len(missing)} readings missing: {listed}{more}")
    return table


def choose_code(table):
    """Return the code whose worse |offset| over the two levels is smallest.

    Ties go to the smaller summed |offset|, then to the code nearer the middle.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (CODES, len(LEVELS)):
        raise TrimError(f"offset table is {table.shape}, expected {(CODES, len(LEVELS))}")
    if not np.all(np.isfinite(table)):
        raise TrimError("offset table holds a missing or non-numeric reading")

    worst = np.max(np.abs(table), axis=1)
    total = np.sum(np.abs(table), axis=1)
    distance = np.abs(np.arange(CODES) - MID_CODE)
    order = np.lexsort((distance, total, worst))
    return int(order[0])


def trim(readings):
    """Chosen code and its worse offset in mV, from raw readings."""
    table = offset_table(readings)
    code = choose_code(table)
    return code, float(np.max(np.abs(table[code])))


def parse_readings(text):
    """Read tester lines 'code level offset_mv'; blank lines and # comments are skipped."""
    readings = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.replace(",", " ").split()
        if len(fields) != 3:
            raise TrimError(f"line {number}: expected 'code level offset_mv', got {line!r}")
        code, level, offset = fields
        try:
            code = int(code)
        except ValueError:
            raise TrimError(f"line {number}: code {code!r} is not an integer") from None
        try:
            offset = float(offset)
        except ValueError:
            raise TrimError(f"line {number}: offset {offset!r} is not a number") from None
        readings.append((code, level, offset))
    return readings


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise TrimError(f"code {code!r} is not an integer")
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return int(code)


def _offset(offset, code, level):
    try:
        value = float(offset)
    except (TypeError, ValueError):
        raise TrimError(f"code {code} at level {level}: offset {offset!r} is not a number") from None
    if not math.isfinite(value):
        raise TrimError(f"code {code} at level {level}: offset {offset!r} is not a number")
    if abs(value) > FULL_SCALE_MV:
        raise TrimError(f"code {code} at level {level}: offset {value} mV is beyond {FULL_SCALE_MV} mV")
    return value
