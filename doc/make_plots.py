"""Datasheet plots in doc/plots/ from a signoff run of signoff/ilmrefbuffer.toml and the model
testbench runs of make model-tables."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ilmrefbuffer import model  # noqa: E402
from ilmrefbuffer.measure import MeasureError, read_table  # noqa: E402
from model_tables import CORNERS, run_folder  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_3v0_m40": "tab:orange", "ss_3v6_m40": "tab:red",
           "ss_3v0_105": "tab:green", "ff_3v6_105": "tab:purple"}
WAVE_CORNERS = ("tt", "ss_3v6_m40")
RISING_STEP_AT = 17e-6        # first event of the model testbench's settle run
SPAN = 14e-6
ZOOM_MV = 25
SETTLE_LIMIT_US = 8
PM_LIMIT_DEG = 50
TRIM_LIMIT_MV = 3
LEVELS = {1: "tap 0.3 V", 2: "tap VDD-0.9 V", 3: "tap VDD-0.3 V"}
SIZE = (6, 4)
DPI = 100

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "axes.grid": True, "grid.alpha": 0.3,
                     "legend.fontsize": 7, "legend.framealpha": 0.9})


class PlotError(ValueError):
    """A run that a plot cannot be drawn from."""


def ordered(names):
    known = [corner for corner in CORNERS if corner in names]
    return known + sorted(set(names) - set(known))


def colour(corner):
    return COLOURS.get(corner, "tab:gray")


def save(figure, path):
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"make_plots: {path} ({path.stat().st_size // 1024} kB)")


# RUNS
def model_run(base, corner):
    folder = run_folder(base, corner)
    try:
        return folder, model.read_parameters((folder / "model_parameters.txt").read_text())
    except OSError as error:
        raise PlotError(f"{folder / 'model_parameters.txt'}: {error.strerror}, run make model-tables first") from None
    except model.ModelError as error:
        raise PlotError(f"{folder / 'model_parameters.txt'}: {error}") from None


def spec_corners(run, bench):
    folder = run / "spec" / bench
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder, give the folder of a whole signoff run")
    return ordered([entry.name for entry in folder.iterdir() if entry.is_dir()])


def read_csv(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def number(row, name, path):
    try:
        return float(row[name])
    except (KeyError, TypeError, ValueError):
        raise PlotError(f"{path}: no readable {name} in {row}") from None


# PLOTS
def settle_16col(models, out):
    figure, (full, zoom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(1, 1.4))
    for corner in WAVE_CORNERS:
        folder, p = model_run(models, corner)
        try:
            wave = read_table(folder / "model_settle.txt", ["time", "v(tap)", "v(xline.col15)"])
        except MeasureError as error:
            raise PlotError(str(error)) from None
        keep = (wave["time"] >= RISING_STEP_AT) & (wave["time"] <= RISING_STEP_AT + SPAN)
        if keep.sum() < 100:
            raise PlotError(f"{folder / 'model_settle.txt'}: ends before the rising step")
        time = (wave["time"][keep] - RISING_STEP_AT) * 1e6
        column = wave["v(xline.col15)"][keep]
        final = np.interp(RISING_STEP_AT + SPAN, wave["time"], wave["v(tap)"])
        model_time, model_column = model.settle_waveform(p, 16, 0.3, p.vdd - 0.3, "step")
        model_time = model_time * 1e6

        full.plot(time, column, color=colour(corner), lw=1.2, label=f"{corner}, extracted core")
        full.plot(model_time, model_column, color=colour(corner), lw=1.2, ls="--", label=f"{corner}, model")
        zoom.plot(time, (column - final) * 1e3, color=colour(corner), lw=1.2)
        zoom.plot(model_time, (model_column - (p.vdd - 0.3)) * 1e3, color=colour(corner), lw=1.2, ls="--")

    zoom.axhspan(-model.BAND * 1e3, model.BAND * 1e3, color="0.85", zorder=0, label="5 mV band")
    zoom.set_ylim(-ZOOM_MV, ZOOM_MV)
    zoom.set_xlim(0, SPAN * 1e6)
    zoom.set_xlabel("time after the step (us)")
    zoom.set_ylabel("from final value (mV)")
    zoom.legend(loc="lower right")
    full.set_ylabel("column end (V)")
    full.legend(loc="lower right", ncol=2)
    full.set_title("Step 0.3 V to VDD-0.3 V at the column end, 16 columns\n"
                   "extracted core (solid) and model (dashed)")
    figure.tight_layout()
    save(figure, out / "settle_16col.png")


def settle_vs_columns(run, tables, out):
    """The model's curves from its settle table, which make model-tables writes."""
    figure, axes = plt.subplots(figsize=SIZE)
    path = tables / "settle_model.csv"
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}, run make model-tables first") from None
    curves = {}
    for row in csv.DictReader(lines):
        count = int(number(row, "columns", path))
        worst = curves.setdefault(row["corner"], {})
        worst[count] = max(worst.get(count, 0.0), number(row, "settle_us", path))
    if not curves:
        raise PlotError(f"{path}: no rows")
    for corner in ordered(curves):
        counts = sorted(curves[corner])
        axes.plot(counts, [curves[corner][count] for count in counts], color=colour(corner), lw=1.2,
                  label=f"{corner}, model")

    for corner in spec_corners(run, "settle"):
        path = run / "spec" / "settle" / corner / "settle_events.csv"
        found = {}
        for row in read_csv(path):
            count = int(number(row, "columns", path))
            found[count] = max(found.get(count, 0.0), number(row, "settle_us", path))
        counts = sorted(found)
        axes.plot(counts, [found[count] for count in counts], ls="none", marker="o", ms=5, mfc="none",
                  color=colour(corner), label=f"{corner}, extracted core")

    axes.axhline(SETTLE_LIMIT_US, color="k", ls=":", lw=1, label=f"{SETTLE_LIMIT_US} us limit")
    axes.set_xlim(-0.5, 16.5)
    axes.set_ylim(0, None)
    axes.set_xticks([0, 1, 2, 4, 6, 8, 10, 12, 14, 16])
    axes.set_xlabel("columns on")
    axes.set_ylabel("settling time to 5 mV, worst event (us)")
    axes.set_title("Settling at the column end: model (lines), extracted core (markers)")
    axes.legend(loc="lower right", ncol=2)
    figure.tight_layout()
    save(figure, out / "settle_vs_columns.png")


def phase_margin(run, out):
    cases = {}
    for corner in spec_corners(run, "stability"):
        path = run / "spec" / "stability" / corner / "stability_cases.csv"
        rows = [row for row in read_csv(path) if row.get("loop") == "1"]
        if not rows:
            raise PlotError(f"{path}: no A1 cases")
        cases[corner] = {}
        for row in rows:
            level = int(number(row, "level", path))
            cases[corner].setdefault(level, []).append((int(number(row, "columns", path)),
                                                        number(row, "pm_deg", path)))
    if "tt" not in cases:
        raise PlotError(f"{run}: no stability run at tt")
    least = {corner: min(pm for points in levels.values() for _, pm in points) for corner, levels in cases.items()}
    worst = min(least, key=least.get)
    shown = ["tt"] if worst == "tt" else ["tt", worst]

    figure, axes = plt.subplots(figsize=SIZE)
    styles = {"tt": "-", worst: "--"}
    level_colours = {1: "tab:blue", 2: "tab:green", 3: "tab:red"}
    for corner in shown:
        for level, points in sorted(cases[corner].items()):
            points.sort()
            axes.plot([count for count, _ in points], [pm for _, pm in points], marker=".", ms=4,
                      ls=styles[corner], color=level_colours.get(level, "tab:gray"),
                      label=f"{corner}, {LEVELS.get(level, f'level {level}')}")
    axes.axhline(PM_LIMIT_DEG, color="k", ls=":", lw=1, label=f"{PM_LIMIT_DEG} deg limit")
    axes.set_xlim(-0.5, 16.5)
    axes.set_ylim(PM_LIMIT_DEG - 10, 90)
    axes.set_xlabel("columns on")
    axes.set_ylabel("A1 phase margin (deg)")
    axes.set_title(f"A1 loop, extracted core: tt (solid) and worst corner {worst} (dashed)")
    axes.legend(loc="lower left", ncol=2)
    figure.tight_layout()
    save(figure, out / "phase_margin.png")


def trim_offsets(run, out):
    folder = run / "spec" / "trim"
    samples = []
    for entry in folder.glob("tt_sample_*") if folder.is_dir() else []:
        match = re.fullmatch(r"tt_sample_(\d+)", entry.name)
        if match:
            samples.append((int(match.group(1)), entry / "command.log"))
    if not samples:
        raise PlotError(f"{folder}: no tt_sample_N runs")
    seeds, untrimmed, trimmed = [], [], []
    for seed, log in sorted(samples):
        try:
            text = log.read_text()
        except OSError as error:
            raise PlotError(f"{log}: {error.strerror}") from None
        values = dict(re.findall(r"^(untrimmed_mv|trimmed_mv) = (\S+)$", text, re.M))
        if len(values) != 2:
            raise PlotError(f"{log}: no untrimmed_mv and trimmed_mv, the trim run did not finish")
        seeds.append(seed)
        untrimmed.append(float(values["untrimmed_mv"]))
        trimmed.append(float(values["trimmed_mv"]))

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(seeds, untrimmed, ls="none", marker="o", ms=5, mfc="none", color="tab:gray", label="untrimmed, code 16")
    axes.plot(seeds, trimmed, ls="none", marker="s", ms=4, color="tab:blue", label="trimmed, chosen code")
    axes.axhline(TRIM_LIMIT_MV, color="k", ls=":", lw=1, label=f"{TRIM_LIMIT_MV} mV limit, trimmed")
    axes.set_xlim(0, max(seeds) + 1)
    axes.set_ylim(0, None)
    axes.set_xlabel("mismatch seed")
    axes.set_ylabel("worst |VOUT-VIN|, 0.2 V to VDD-0.2 V (mV)")
    axes.set_title(f"Offset at tt and 27 C, {len(seeds)} mismatch seeds, extracted core")
    axes.legend(loc="upper right")
    figure.tight_layout()
    save(figure, out / "trim_offsets.png")


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ilmrefbuffer")
    models = Path(sys.argv[2] if len(sys.argv) > 2 else "build/model")
    out = Path(sys.argv[3] if len(sys.argv) > 3 else ROOT / "doc" / "plots")
    tables = ROOT / "doc" / "tables"
    out.mkdir(parents=True, exist_ok=True)
    settle_16col(models, out)
    settle_vs_columns(run, tables, out)
    phase_margin(run, out)
    trim_offsets(run, out)


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"make_plots: {error}")
