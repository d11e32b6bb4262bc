"""Ripple and settling of the column end after each step of the steady_load testbench."""

import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilmrefbuffer.measure import (MeasureError, crossings, read_table, ripple, settle_time,  # noqa: E402
                                  value_at, window_mean)

PASSES = {"source": "steady_load_source.txt", "sink": "steady_load_sink.txt"}
STEPS = [(1, 16), (-1, 16), (1, 0), (-1, 0)]  # direction and column count, in the deck's order
PROBE = {0: "v(xline.n4)", 16: "v(xline.col15)"}
SPAN = 14e-6
RIPPLE_FROM = 10e-6
RIPPLE_WINDOW = 2e-6


def steps(wave, vdd):
    time, tap = wave["time"], wave["v(tap)"]
    found = sorted([(t, 1) for t in crossings(time, tap, vdd / 2, rising=True)]
                   + [(t, -1) for t in crossings(time, tap, vdd / 2, rising=False)])
    described = []
    for t, sign in found:
        columns = 16 if value_at(time, wave["v(sel)"], t) > vdd / 2 else 0
        described.append((t, sign, columns))
    if [(sign, columns) for _, sign, columns in described] != STEPS:
        raise MeasureError(f"found steps {[(sign, columns) for _, sign, columns in described]}, expected {STEPS}")
    return described


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = ["time", "v(tap)", "v(sel)", "v(out)", *PROBE.values(), "a2_current"]

    rows = []
    for load, file in PASSES.items():
        wave = read_table(folder / file, names)
        time = wave["time"]
        for t, sign, columns in steps(wave, vdd):
            probe = wave[PROBE[columns]]
            start = t + RIPPLE_FROM
            stop = start + RIPPLE_WINDOW
            settle = settle_time(time, probe, t, span=SPAN)
            error = window_mean(time, probe, start, stop) - value_at(time, wave["v(tap)"], stop)
            rows.append({"load": load, "step_us": t * 1e6, "direction": sign, "columns": columns,
                         "ripple_mv": ripple(time, probe, start, stop) * 1e3,
                         "load_settle_us": settle * 1e6, "error_mv": error * 1e3,
                         "a2_ua": window_mean(time, wave["a2_current"], start, stop) * 1e6})

    with open(folder / "steady_load_steps.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    for name in ("ripple_mv", "load_settle_us"):
        for row in rows:
            print(f"{name} = {row[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"steady_load_figures: {error}")
