"""Settling time of each event in the settle testbench, the charge that A2 conducts against it,
and the column end's overshoot past the tap."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilmrefbuffer.measure import (MeasureError, crossings, opposite_charge, overshoot,  # noqa: E402
                                  read_table, settle_time, slewing_opposite_charge, value_at)

EVENTS = 16
SPAN = 14e-6
TARGET_BAND = 10e-3  # a column that ends farther than this from the tap has not followed it
GROUPS = {"v(s1)": 1, "v(s4)": 4, "v(s11)": 11}
PROBE = {0: "v(xline.n4)", 1: "v(xline.col15)", 4: "v(xline.col14)", 16: "v(xline.col15)"}
LOADED = (4, 16)


def events(wave, vdd):
    """Time, kind, direction and column count of every step and line change after power-up."""
    time, tap = wave["time"], wave["v(tap)"]
    powered = crossings(time, wave["v(vdd)"], 0.99 * vdd)
    if len(powered) == 0:
        raise MeasureError("the supply never reaches 99 % of its level")
    found = []
    for rising in (True, False):
        for t in crossings(time, tap, vdd / 2, rising):
            found.append((t, "step", 1 if rising else -1))
    rises = sorted(t for name in GROUPS for t in crossings(time, wave[name], vdd / 2))
    for t in rises:
        if found and any(kind == "line" and abs(t - other) < 100e-9 for other, kind, _ in found):
            continue
        found.append((t, "line", 0))
    found = sorted(event for event in found if event[0] > powered[0])

    described = []
    for t, kind, sign in found:
        columns = sum(size for name, size in GROUPS.items() if value_at(time, wave[name], t + 1e-6) > vdd / 2)
        if columns not in PROBE:
            raise MeasureError(f"event at {t * 1e6:.3f} us has {columns} columns on")
        probe = PROBE[columns]
        if kind == "line":
            before = value_at(time, wave[probe], t - 50e-9)
            sign = 1 if value_at(time, tap, t) > before else -1
        described.append((t, kind, sign, columns, probe))
    return described


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["time", "v(vdd)", "v(tap)", "v(out)", *GROUPS, *sorted(set(PROBE.values())), "a2_current"]
    wave = read_table(folder / "settle.txt", names)

    found = events(wave, vdd)
    if len(found) != EVENTS:
        raise MeasureError(f"found {len(found)} events, expected {EVENTS}")

    rows = []
    for t, kind, sign, columns, probe in found:
        time = wave["time"]
        target = value_at(time, wave["v(tap)"], t + SPAN)
        settle = settle_time(time, wave[probe], t, span=SPAN, target=target, target_band=TARGET_BAND)
        charge = opposite_charge(time, wave["a2_current"], wave["v(out)"], target, t, t + SPAN, sign)
        slewing = slewing_opposite_charge(time, wave["a2_current"], wave[probe], target, t, t + SPAN, sign)
        rise = overshoot(time, wave[probe], t, t + SPAN, target, sign)
        rows.append({"event_us": t * 1e6, "kind": kind, "direction": sign, "columns": columns,
                     "settle_us": settle * 1e6, "opposite_charge_pc": charge * 1e12, "overshoot_mv": rise * 1e3,
                     "overshoot_loaded_mv": rise * 1e3 if columns in LOADED else "",
                     "slewing_opposite_charge_pc": slewing * 1e12})

    with open(folder / "settle_events.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for name in ("settle_us", "opposite_charge_pc", "overshoot_mv"):
        for row in rows:
            print(f"{name} = {abs(row[name]):.6g}")
    for row in rows:
        if row["columns"] in LOADED:
            print(f"overshoot_loaded_mv = {row['overshoot_loaded_mv']:.6g}")
    for row in rows:
        print(f"slewing_opposite_charge_pc = {row['slewing_opposite_charge_pc']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"settle_figures: {error}")
