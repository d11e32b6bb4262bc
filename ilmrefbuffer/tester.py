import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ilmrefbuffer.trim import CODES, FULL_SCALE_MV, LEVELS, MID_CODE, TrimError, offset_table, trim

VDD = 3.3
TRIM_LEVELS_V = (0.3, VDD - 0.3)  # in the order of LEVELS
VERIFY_LEVELS_V = (0.2, VDD / 2, VDD - 0.2)
LEVEL_TOLERANCE_V = 1e-3

SUPPLY_MAX_UA = 60.0
# About half the 49.1 uA at tt, because a dead or open bias leaves the buffer next to nothing.
SUPPLY_MIN_UA = 25.0
SUPPLY_FULL_SCALE_UA = 1000.0  # a reading beyond this is a broken measurement, not a current
OFFSET_MAX_MV = 3.0

# BINS
PASS_BIN = 1
SUPPLY_BIN = 2
RANGE_BIN = 3
OFFSET_BIN = 4
FAULT_BIN = 5
BIN_NAMES = {
    PASS_BIN: "pass",
    SUPPLY_BIN: "supply current",
    RANGE_BIN: "beyond trim range",
    OFFSET_BIN: "trimmed offset",
    FAULT_BIN: "tester fault",
}


class RecordError(ValueError):
    """A tester record with a line that cannot be read."""


@dataclass
class Record:
    supply_ua: list  # every supply_ua reading, in file order
    offsets: list  # (code, level, offset_mv) as trim() takes them
    verify: list  # (level_v, offset_mv)


@dataclass
class Result:
    device: str
    bin: int
    name: str
    message: str
    supply_ua: float | None = None
    code: int | None = None
    untrimmed_mv: tuple | None = None  # at code 16, in the order of LEVELS
    verified_mv: tuple | None = None  # in the order of VERIFY_LEVELS_V

    @property
    def passed(self):
        return self.bin == PASS_BIN


class _Stop(Exception):
    def __init__(self, number, message):
        super().__init__(message)
        self.number = number
        self.message = message


# RECORD FORMAT
def parse_record(text):
    """Read one device's lines: 'supply_ua I', 'code C LEVEL mV' and 'verify V mV'.

    Blank lines and # comments are skipped. Only the form of each line is checked here, and
    the sequence judges what is missing, repeated or out of range.
    """
    record = Record([], [], [])
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.replace(",", " ").split()
        kind, values = fields[0], fields[1:]
        where = f"line {number}"

        if kind == "supply_ua":
            _expect(values, 1, "supply_ua current_ua", where, line)
            record.supply_ua.append(_number(values[0], f"{where}: supply_ua"))

        elif kind == "code":
            _expect(values, 3, "code code level offset_mv", where, line)
            code, level, offset = values
            try:
                code = int(code)
            except ValueError:
                raise RecordError(f"{where}: code {code!r} is not an integer") from None
            record.offsets.append((code, level, _number(offset, f"{where}: code {code} {level} offset")))

        elif kind == "verify":
            _expect(values, 2, "verify level_v offset_mv", where, line)
            level = _number(values[0], f"{where}: verify level")
            record.verify.append((level, _number(values[1], f"{where}: verify {level:g} offset")))

        else:
            raise RecordError(f"{where}: unknown reading {kind!r} in {line!r}")
    return record


def _expect(values, count, form, where, line):
    if len(values) != count:
        raise RecordError(f"{where}: expected '{form}', got {line!r}")


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{what} {text!r} is not a number")
    return value


# SEQUENCE
def run_device(text, device=""):
    """Bin one device from the text of its tester record."""
    try:
        record = parse_record(text)
    except RecordError as error:
        return Result(device, FAULT_BIN, BIN_NAMES[FAULT_BIN], f"garbled record, {error}")
    return run_record(record, device)


def run_record(record, device=""):
    """Run the steps in order and stop at the first that fails."""
    result = Result(device, PASS_BIN, BIN_NAMES[PASS_BIN], "")
    try:
        _supply_step(record, result)
        table = _trim_step(record, result)
        _range_step(table)
        _verify_step(record, result)
    except _Stop as stop:
        result.bin = stop.number
        result.name = BIN_NAMES[stop.number]
        result.message = stop.message
        return result

    low, high = result.untrimmed_mv
    worst = max(result.verified_mv, key=abs)
    result.message = (f"code {result.code}, untrimmed {low:+.2f} and {high:+.2f} mV, "
                      f"worst {worst:+.2f} mV after trim")
    return result


def _supply_step(record, result):
    if not record.supply_ua:
        raise _Stop(FAULT_BIN, "supply_ua reading is missing")
    if len(record.supply_ua) > 1:
        raise _Stop(FAULT_BIN, f"supply_ua is read {len(record.supply_ua)} times")
    current = record.supply_ua[0]
    if not 0 <= current <= SUPPLY_FULL_SCALE_UA:
        raise _Stop(FAULT_BIN, f"supply_ua {current:g} uA is outside 0 to {SUPPLY_FULL_SCALE_UA:g} uA")

    result.supply_ua = current
    if not SUPPLY_MIN_UA <= current <= SUPPLY_MAX_UA:
        raise _Stop(SUPPLY_BIN, f"supply current {current:g} uA is outside "
                                f"{SUPPLY_MIN_UA:g} to {SUPPLY_MAX_UA:g} uA")


def _trim_step(record, result):
    try:
        table = offset_table(record.offsets)
        result.code, _ = trim(record.offsets)
    except TrimError as error:
        raise _Stop(FAULT_BIN, f"offset readings refused, {error}") from None
    result.untrimmed_mv = tuple(float(value) for value in table[MID_CODE])
    return table


def _range_step(table):
    # Zero must lie between the offsets of codes 0 and 31 at each level, so that some code
    # brings the untrimmed offset at code 16 back through zero.
    for column, (level, volts) in enumerate(zip(LEVELS, TRIM_LEVELS_V)):
        bottom, top = sorted((table[0, column], table[CODES - 1, column]))
        if not bottom <= 0 <= top:
            raise _Stop(RANGE_BIN, f"offset at {volts:g} V ({level}) is "
                                   f"{table[MID_CODE, column]:+.2f} mV at code {MID_CODE}, and codes "
                                   f"0 and {CODES - 1} reach only {bottom:+.2f} to {top:+.2f} mV")


def _verify_step(record, result):
    verified = [None] * len(VERIFY_LEVELS_V)
    for level, offset in record.verify:
        matches = [k for k, volts in enumerate(VERIFY_LEVELS_V) if abs(level - volts) <= LEVEL_TOLERANCE_V]
        if not matches:
            expected = ", ".join(f"{volts:g}" for volts in VERIFY_LEVELS_V)
            raise _Stop(FAULT_BIN, f"verify reading at {level:g} V is not at one of {expected} V")
        k = matches[0]
        if verified[k] is not None:
            raise _Stop(FAULT_BIN, f"verify {VERIFY_LEVELS_V[k]:g} V is read twice")
        if abs(offset) > FULL_SCALE_MV:
            raise _Stop(FAULT_BIN, f"verify {VERIFY_LEVELS_V[k]:g} V offset {offset:g} mV "
                                   f"is beyond {FULL_SCALE_MV:g} mV")
        verified[k] = offset

    missing = [f"{volts:g} V" for volts, offset in zip(VERIFY_LEVELS_V, verified) if offset is None]
    if missing:
        raise _Stop(FAULT_BIN, f"verify reading missing at {', '.join(missing)}")

    result.verified_mv = tuple(verified)
    k = int(np.argmax(np.abs(verified)))
    if abs(verified[k]) > OFFSET_MAX_MV:
        raise _Stop(OFFSET_BIN, f"offset at {VERIFY_LEVELS_V[k]:g} V is {verified[k]:+.2f} mV "
                                f"at code {result.code}, beyond {OFFSET_MAX_MV:g} mV")


# LOT
def run_devices(devices, out=None):
    """Bin each (device, text) pair and print one line a device."""
    out = sys.stdout if out is None else out
    results = []
    for device, text in devices:
        result = run_device(text, device)
        print(f"{device}: bin {result.bin} ({result.name}), {result.message}", file=out)
        results.append(result)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilmrefbuffer.tester",
                                     description="Bin devices from their tester records, one file a device.")
    parser.add_argument("files", nargs="+", type=Path)
    args = parser.parse_args(argv)

    devices = []
    unread = 0
    for path in args.files:
        try:
            devices.append((str(path), path.read_text()))
        except (OSError, UnicodeDecodeError) as error:
            print(f"{path}: cannot be read, {error}", file=sys.stderr)
            unread += 1

    run_devices(devices)
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
