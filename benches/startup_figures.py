"""Start-up time and start-up branch current from the startup testbench's two runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ilmrefbuffer.measure import MeasureError, read_table, settle_time, value_at, window_mean  # noqa: E402

PROBE = "startup_branch"
TARGET_BAND = 10e-3  # a column that ends farther than this from the tap did not start
TAIL = 2e-6

# run file, end of the ramp or dip, end of the observed window
CASES = (
    ("startup_fast.txt", 10e-6, 59e-6),
    ("startup_fast.txt", 82e-6, 129e-6),
    ("startup_slow.txt", 10e-3, 10.049e-3),
)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    times, currents = [], []
    for name, ramp_end, stop in CASES:
        wave = read_table(folder / name, ["time", "v(vin)", "v(xline.col15)", PROBE])
        time = wave["time"]
        span = stop - ramp_end
        target = value_at(time, wave["v(vin)"], stop)
        settle = settle_time(time, wave["v(xline.col15)"], ramp_end, span=span, mean_from=span - TAIL,
                             target=target, target_band=TARGET_BAND)
        times.append(max(0.0, settle))
        currents.append(abs(window_mean(time, wave[PROBE], stop - TAIL, stop)))
    for value in times:
        print(f"startup_us = {value * 1e6:.6g}")
    for value in currents:
        print(f"startup_branch_ua = {value * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"startup_figures: {error}")
