"""Phase margins of A1's and A2's loops from the stability testbench's two injection runs."""

import csv
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilmrefbuffer.measure import MeasureError, loop_margin, read_blocks, tian_loop_gain  # noqa: E402

A1_LEVELS = (1, 2, 3)
A1_COLUMNS = range(17)
A2_LEVEL = 3
A2_COLUMNS = (0, 1, 2, 4, 8, 16)
A2_CURRENTS = (10e-6, -10e-6, 100e-6, -100e-6, 1.5e-3, -1.5e-3)
A1_CASES = len(A1_LEVELS) * len(A1_COLUMNS)
A2_CASES = len(A2_COLUMNS) * len(A2_CURRENTS)
NO_CROSSOVER_DEG = 180.0


def margin(loop, frequency, gain):
    """Unity-gain frequency and phase margin.

    A2's loop gain can stay below unity at its lowest current, where it has no crossover and
    cannot ring; it then prints 180 degrees. A1's loop always must cross unity.
    """
    if loop == 2 and np.max(np.abs(gain)) < 1:
        return float("nan"), NO_CROSSOVER_DEG
    return loop_margin(frequency, gain)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    voltage = read_blocks(folder / "stability_voltage.txt")
    current = read_blocks(folder / "stability_current.txt")
    if len(voltage) != len(current):
        raise MeasureError(f"{len(voltage)} voltage runs against {len(current)} current runs")
    loops = [int(block["loop"][0]) for block in voltage]
    if loops.count(1) != A1_CASES or loops.count(2) != A2_CASES:
        raise MeasureError(f"found {loops.count(1)} A1 and {loops.count(2)} A2 cases, "
                           f"expected {A1_CASES} and {A2_CASES}")
    cases = {(int(block["loop"][0]), int(block["case_level"][0]), int(block["case_ncol"][0]),
              float(block["case_iload"][0])) for block in voltage}
    a1_cases = {(1, level, columns, 0.0) for level in A1_LEVELS for columns in A1_COLUMNS}
    a2_cases = {(2, A2_LEVEL, columns, current) for columns in A2_COLUMNS for current in A2_CURRENTS}
    if cases != a1_cases | a2_cases:
        missing = sorted((a1_cases | a2_cases) - cases)
        raise MeasureError(f"the case set is not complete, first missing {missing[:3]}")

    rows = []
    for run_v, run_i in zip(voltage, current):
        frequency = run_v["frequency"]
        if not np.array_equal(frequency, run_i["frequency"]):
            raise MeasureError("the two injection runs of a case have different frequencies")
        v_a = run_v["va_re"] + 1j * run_v["va_im"]
        v_b = run_v["vb_re"] + 1j * run_v["vb_im"]
        i_b = run_i["ib_re"] + 1j * run_i["ib_im"]
        gain = tian_loop_gain((v_a, v_b), (1 - i_b, i_b))
        ugf, pm = margin(int(run_v["loop"][0]), frequency, gain)
        rows.append((int(run_v["loop"][0]), run_v["case_level"][0], int(run_v["case_ncol"][0]),
                     run_v["case_iload"][0], abs(gain[0]), ugf, pm))

    with open(folder / "stability_cases.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["loop", "level", "columns", "a2_current_a", "dc_gain", "ugf_hz", "pm_deg"])
        writer.writerows(rows)
    for loop, *_, pm in rows:
        if loop == 1:
            print(f"pm_deg = {pm:.6g}")
    for loop, *_, pm in rows:
        if loop == 2:
            print(f"booster_pm_deg = {pm:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"stability_figures: {error}")
