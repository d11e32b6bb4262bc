"""Datasheet tables of the Python model from the model testbench runs in build/model/<corner>/,
written to doc/tables/."""

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ilmrefbuffer import model  # noqa: E402
from ilmrefbuffer.measure import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ss_3v0_m40", "ss_3v6_m40", "ss_3v0_105", "ff_3v6_105")
COLUMNS = range(17)
RANGE_EVERY = 4             # trim sweep points, 50 mV apart, so one row each 200 mV
NOISE_POINTS = 57           # 1 Hz to 100 MHz, seven a decade
FINISHED = "settle_us_16col ="


class TableError(ValueError):
    """A model run that the tables cannot be written from."""


# RUNS
def run_folder(base, corner):
    return base / corner / "spec" / "model" / corner


def corners_found(base):
    if not base.is_dir():
        raise TableError(f"{base}: no such folder, run make model-tables first")
    found = [entry.name for entry in base.iterdir() if entry.is_dir()]
    if not found:
        raise TableError(f"{base}: holds no model runs")
    known = [corner for corner in CORNERS if corner in found]
    return known + sorted(set(found) - set(known))


def read_run(base, corner):
    """Parameters and the three trim sweeps of one corner."""
    folder = run_folder(base, corner)
    if not folder.is_dir():
        raise TableError(f"{corner}: {folder} is missing")
    log = folder / "command.log"
    if not log.is_file() or FINISHED not in log.read_text():
        raise TableError(f"{corner}: the model testbench did not finish ({log} has no {FINISHED.rstrip(' =')})")
    try:
        p = model.read_parameters((folder / "model_parameters.txt").read_text())
    except OSError as error:
        raise TableError(f"{corner}: {folder / 'model_parameters.txt'}: {error.strerror}") from None
    except model.ModelError as error:
        raise TableError(f"{corner}: model_parameters.txt: {error}") from None

    sweeps = {}
    for name in model.TEMPERATURES:
        path = folder / f"trim_{name}.txt"
        try:
            table = read_table(path, ["v-sweep", "error16"])
        except MeasureError as error:
            raise TableError(f"{corner}: {error}") from None
        vin = table["v-sweep"]
        if (len(vin) < 10 or np.any(np.diff(vin) <= 0) or abs(vin[0] - 0.2) > 1e-6
                or abs(vin[-1] - (p.vdd - 0.2)) > 1e-6):
            raise TableError(f"{corner}: {path} does not sweep 0.2 V to VDD-0.2 V")
        sweeps[name] = (vin, table["error16"])
    return p, sweeps


# TABLES
def settle_rows(corner, p):
    rows = []
    for kind, start, final in model.events(p):
        direction = "rising" if final > start else "falling"
        for columns in COLUMNS:
            settle = model.settle_time(p, columns, start, final, kind)
            rows.append((corner, kind, direction, columns, f"{settle * 1e6:.3f}"))
    return rows


def offset_rows(corner, p):
    return [(corner, f"{model.offset_before_trim(p) * 1e3:.3f}", f"{model.offset_after_trim(p) * 1e3:.3f}",
             f"{model.held_offset(p) * 1e3:.3f}", f"{p.trim_step_room * 1e3:.4f}",
             f"{model.trim_tempco(p) * 1e6:.0f}", f"{model.gain_error(p) * 1e6:.2f}",
             f"{model.gain_error_span(p) * 1e3:.4f}")]


def range_rows(corner, sweeps):
    rows = []
    for name, temperature in model.TEMPERATURES.items():
        vin, error = sweeps[name]
        keep = sorted(set(range(0, len(vin), RANGE_EVERY)) | {len(vin) - 1})
        rows += [(corner, f"{temperature:g}", f"{vin[k]:.2f}", f"{error[k] * 1e3:.4f}") for k in keep]
    return rows


def noise_rows(p):
    low, high = p.noise[0, 0], p.noise[-1, 0]
    frequencies = np.geomspace(low, high, NOISE_POINTS)
    return [(f"{frequency:.4g}", f"{model.noise_density(p, frequency) * 1e9:.4g}") for frequency in frequencies]


def write(path, comment, header, rows):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {comment}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


def main():
    base = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "tables")
    corners = corners_found(base)

    # Every corner is read and every table built before any file is written, so that a bad
    # run leaves the previous tables untouched.
    runs = {corner: read_run(base, corner) for corner in corners}
    if "tt" not in runs:
        raise TableError(f"{base}: no tt run, which the noise table needs")
    settle, offset, ranges = [], [], []
    for corner, (p, sweeps) in runs.items():
        try:
            settle += settle_rows(corner, p)
        except model.ModelError as error:
            raise TableError(f"{corner}: {error}") from None
        offset += offset_rows(corner, p)
        ranges += range_rows(corner, sweeps)
    noise = noise_rows(runs["tt"][0])

    source = f"written by benches/model_tables.py from the model testbench runs in {base}"
    out.mkdir(parents=True, exist_ok=True)
    write(out / "settle_model.csv", f"{source} ({', '.join(corners)})",
          ["corner", "kind", "direction", "columns", "settle_us"], settle)
    write(out / "offset_model.csv", f"{source} ({', '.join(corners)}), 3 sigma, 27 C trim",
          ["corner", "before_trim_mv", "after_trim_mv", "held_mv", "trim_step_mv", "trim_tempco_ppm_per_k",
           "gain_error_ppm", "gain_error_mv"], offset)
    write(out / "offset_range.csv", f"{source} ({', '.join(corners)}), code 16, no mismatch",
          ["corner", "temperature_c", "vin_v", "offset_mv"], ranges)
    write(out / "noise_tt.csv", f"{source} (tt), column end, 16 columns, tap at VDD/2, code 16",
          ["frequency_hz", "density_nv_per_rt_hz"], noise)
    print(f"model tables: {len(corners)} corners ({', '.join(corners)}) into {out}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, OSError) as error:
        sys.exit(f"model_tables: {error}")
