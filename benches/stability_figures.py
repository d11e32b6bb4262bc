"""Phase margins of A1's and A2's loops from the stability testbench's two injection runs."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ilmrefbuffer.measure import MeasureError, loop_margin, read_blocks, tian_loop_gain  # noqa: E402

# CASES
# A level is one tap voltage, and means the same for both loops. A1 keeps codes 1 to 3, which
# the datasheet's plots read.
LEVEL_NAMES = {1: "0.3 V", 2: "VDD-0.9 V", 3: "VDD-0.3 V", 4: "VDD/2"}
A1_LEVELS = (1, 2, 3)
A1_COLUMNS = range(17)
A2_LEVELS = (1, 4, 3)
A2_COLUMNS = (0, 1, 2, 4, 8, 16)
A2_LOW_CURRENTS = (10e-6, 100e-6)
# A2 carries 1.5 mA both ways at every level (DC sweeps of the held current in runs of this
# testbench at tt and ss_3v6_m40). The bench's load then takes the line to -37 mV at tt when
# A2 sources 1.5 mA at 0.3 V, and to 3.52 V (of 3.6 V) at ss_3v6_m40 when it sinks 1.5 mA at
# VDD-0.3 V. The testbench fails should A2 fall short of a held current.
A2_PEAK = {1: 1.5e-3, 4: 1.5e-3, 3: 1.5e-3}
SELECTIONS = ("all", "a2_10u")
NO_CROSSOVER_DEG = 180.0
PM_LIMIT_DEG = 50.0


def tap(level, supply):
    return {1: 0.3, 2: supply - 0.9, 3: supply - 0.3, 4: supply / 2}[level]


def a2_currents(level, selection="all"):
    """A2's held currents at one level, sourcing positive, in the order they are run."""
    magnitudes = (10e-6,) if selection == "a2_10u" else (*A2_LOW_CURRENTS, A2_PEAK[level])
    return tuple(sign * value for sign in (1, -1) for value in magnitudes)


def selected():
    """The case selection of this run, from STABILITY_CASES (all when unset)."""
    name = os.environ.get("STABILITY_CASES", "all") or "all"
    if name not in SELECTIONS:
        raise MeasureError(f"STABILITY_CASES={name} is none of {', '.join(SELECTIONS)}")
    return name


def key(loop, level, columns, current):
    return (int(loop), int(level), int(columns), round(float(current), 12))


def expected_cases(selection):
    """Every case that a run of this selection must hold, as (loop, level, columns, current)."""
    cases = set()
    if selection == "all":
        cases |= {key(1, level, columns, 0) for level in A1_LEVELS for columns in A1_COLUMNS}
    for level in A2_LEVELS:
        cases |= {key(2, level, columns, current)
                  for current in a2_currents(level, selection) for columns in A2_COLUMNS}
    return cases


# FIGURES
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
    supply = float(os.environ["SIGNOFF_VDD"])
    selection = selected()
    voltage = read_blocks(folder / "stability_voltage.txt")
    current = read_blocks(folder / "stability_current.txt")
    if len(voltage) != len(current):
        raise MeasureError(f"{len(voltage)} voltage runs against {len(current)} current runs")
    found = [key(block["loop"][0], block["case_level"][0], block["case_ncol"][0], block["case_iload"][0])
             for block in voltage]
    expected = expected_cases(selection)
    if len(found) != len(expected) or set(found) != expected:
        missing = sorted(expected - set(found))
        raise MeasureError(f"found {len(found)} cases for the {len(expected)} of selection {selection}, "
                           f"first missing {missing[:3]}")

    rows = []
    for case, run_v, run_i in zip(found, voltage, current):
        frequency = run_v["frequency"]
        if not np.array_equal(frequency, run_i["frequency"]):
            raise MeasureError("the two injection runs of a case have different frequencies")
        v_a = run_v["va_re"] + 1j * run_v["va_im"]
        v_b = run_v["vb_re"] + 1j * run_v["vb_im"]
        i_b = run_i["ib_re"] + 1j * run_i["ib_im"]
        gain = tian_loop_gain((v_a, v_b), (1 - i_b, i_b))
        loop, level, columns, load = case
        ugf, pm = margin(loop, frequency, gain)
        rows.append((loop, level, f"{tap(level, supply):.4g}", columns, load, abs(gain[0]), ugf, pm))

    with open(folder / "stability_cases.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["loop", "level", "tap_v", "columns", "a2_current_a", "dc_gain", "ugf_hz", "pm_deg"])
        writer.writerows(rows)
    for loop, *_, pm in rows:
        if loop == 1:
            print(f"pm_deg = {pm:.6g}")
    for loop, *_, pm in rows:
        if loop == 2:
            print(f"booster_pm_deg = {pm:.6g}")


# MISMATCH SEEDS
def seed_rows(run, corner, count):
    """A2's cases of every sample of one corner in a signoff sim run, as table rows."""
    folder = run / "spec" / "stability"
    samples = sorted((int(match.group(1)), entry) for entry in folder.glob(f"{corner}_sample_*")
                     for match in [re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", entry.name)] if match)
    if len(samples) != count:
        raise MeasureError(f"{folder}: {len(samples)} of {count} samples at {corner}")
    rows = []
    for seed, entry in samples:
        path = entry / "stability_cases.csv"
        try:
            with open(path, newline="") as handle:
                cases = [row for row in csv.DictReader(handle) if row["loop"] == "2"]
        except OSError as error:
            raise MeasureError(f"{path}: {error.strerror}, seed {seed} did not finish") from None
        except KeyError:
            raise MeasureError(f"{path}: no loop column") from None
        if not cases:
            raise MeasureError(f"{path}: no A2 cases")
        for row in cases:
            load = float(row["a2_current_a"])
            rows.append((seed, corner, LEVEL_NAMES[int(row["level"])], "source" if load > 0 else "sink",
                         int(row["columns"]), float(row["pm_deg"])))
    return rows


def seed_table(builds, count, corners, table):
    """doc/tables/booster_seeds.csv and doc/booster_seeds.md from the runs under builds/CORNER."""
    rows = []
    for corner in corners:
        rows += seed_rows(builds / corner, corner, count)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    with open(table, "w", newline="") as handle:
        handle.write(f"# written by benches/stability_figures.py from the stability runs in {builds} "
                     f"({', '.join(corners)}), STABILITY_CASES=a2_10u, extracted core, commit {commit}\n")
        writer = csv.writer(handle)
        writer.writerow(["seed", "corner", "level", "direction", "columns", "pm_deg"])
        writer.writerows((*row[:5], f"{row[5]:.4g}") for row in rows)

    lines = [
        "# A2's loop over mismatch seeds",
        "",
        "We ran the stability testbench with only A2's 10 uA cases (`STABILITY_CASES=a2_10u`), "
        "sourcing and sinking at the three tap levels and 0 to 16 columns, once for each of "
        f"{count} mismatch seeds at {' and '.join(corners)}. The runs are in {builds}, made at "
        f"commit {commit} on the extracted core with the schematic bias, trim DAC and switches. "
        "Every case is listed in doc/tables/booster_seeds.csv.",
        "",
        "| corner | seeds | worst pm_deg | worst case |",
        "|---|---|---|---|",
    ]
    for corner in corners:
        own = [row for row in rows if row[1] == corner]
        worst = min(own, key=lambda row: row[5])
        lines.append(f"| {corner} | {len({row[0] for row in own})} | {worst[5]:.1f} | seed {worst[0]}, "
                     f"{worst[3]} at {worst[2]}, {worst[4]} columns |")
    lines += ["", "## Failing seeds", ""]
    failing = sorted({(row[1], row[0]) for row in rows if row[5] < PM_LIMIT_DEG})
    if failing:
        lines += [f"A seed fails when any of its cases has less than {PM_LIMIT_DEG:g} degrees.", "",
                  "| corner | seed | cases under the limit | least pm_deg |", "|---|---|---|---|"]
        for corner, seed in failing:
            own = [row for row in rows if row[1] == corner and row[0] == seed]
            under = [row for row in own if row[5] < PM_LIMIT_DEG]
            lines.append(f"| {corner} | {seed} | {len(under)} of {len(own)} | {min(row[5] for row in own):.1f} |")
    else:
        lines.append(f"Every case of every seed has at least {PM_LIMIT_DEG:g} degrees.")
    Path(ROOT / "doc" / "booster_seeds.md").write_text("\n".join(lines) + "\n")
    return rows


if __name__ == "__main__":
    try:
        if len(sys.argv) > 1 and sys.argv[1] == "--seeds":
            seed_table(Path(sys.argv[2]), int(sys.argv[3]), sys.argv[4:], ROOT / "doc" / "tables" / "booster_seeds.csv")
        else:
            main()
    except (MeasureError, KeyError, ValueError) as error:
        sys.exit(f"stability_figures: {error}")
