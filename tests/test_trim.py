from pathlib import Path

import numpy as np
import pytest

from ilmrefbuffer.trim import TrimError, choose_code, offset_table, parse_readings, trim

CASES = Path(__file__).parent / "cases"


def load(name):
    return parse_readings((CASES / name).read_text())


# KNOWN BEST CODES
@pytest.mark.parametrize("name, code, worst", [
    ("trim_positive.txt", 12, 0.2),
    ("trim_negative.txt", 24, 0.6),
    ("trim_unequal_low.txt", 15, 2.0),
    ("trim_unequal_high.txt", 15, 2.0),
])
def test_known_code(name, code, worst):
    chosen, offset = trim(load(name))
    assert chosen == code
    assert offset == pytest.approx(worst, abs=1e-9)


def test_one_level_alone_would_pick_another_code():
    table = offset_table(load("trim_unequal_low.txt"))
    assert int(np.argmin(np.abs(table[:, 0]))) == 13
    assert int(np.argmin(np.abs(table[:, 1]))) == 17
    assert choose_code(table) == 15


def test_order_of_records_does_not_matter():
    readings = load("trim_negative.txt")
    assert trim(readings[::-1]) == trim(readings)


def test_tie_goes_to_middle_code():
    table = np.ones((32, 2))
    assert choose_code(table) == 16


# REFUSED READINGS
@pytest.mark.parametrize("name, words", [
    ("trim_missing.txt", "code 20 high"),
    ("trim_duplicate.txt", "read twice"),
    ("trim_out_of_range.txt", "beyond"),
])
def test_bad_set_fails(name, words):
    with pytest.raises(TrimError, match=words):
        trim(load(name))


def test_garbled_line_fails():
    with pytest.raises(TrimError, match="not a number"):
        load("trim_garbled.txt")


@pytest.mark.parametrize("record, words", [
    ((32, "low", 0.0), "outside"),
    ((-1, "low", 0.0), "outside"),
    ((3.0, "low", 0.0), "not an integer"),
    ((3, "middle", 0.0), "level"),
    ((3, "low", float("nan")), "not a number"),
    ((3, "low", "x"), "not a number"),
    ((3, "low"), "not \\(code"),
])
def test_bad_record_fails(record, words):
    with pytest.raises(TrimError, match=words):
        offset_table([record])


def test_empty_set_fails():
    with pytest.raises(TrimError, match="64 readings missing"):
        trim([])


def test_table_with_hole_fails():
    table = np.zeros((32, 2))
    table[5, 1] = np.nan
    with pytest.raises(TrimError):
        choose_code(table)
