"""Trim testbench: the production trim routine on one mismatch sample, in one ngspice process.

All 32 codes are read at 0.3 V and VDD - 0.3 V, the routine picks a code, and the input
range is swept at code 16 and at the chosen code, at 27 C and over supply and temperature.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ilmrefbuffer.measure import MeasureError, read_table  # noqa: E402
from ilmrefbuffer.ngspice import Session, SimulationError  # noqa: E402
from ilmrefbuffer.trim import CODES, LEVELS, TrimError, trim  # noqa: E402

SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40.0, 27.0, 105.0)
TRIM_LEVEL = 0.3  # readings at this far from each rail
RANGE_EDGE = 0.2
STEP = 0.05
READING_STEP = 0.1  # the sweep walks between the two readings, since one 2.7 V jump may not converge


class Bench:
    """The trim testbench's circuit. Interactive ngspice commands are case-sensitive, so
    element names are written in lower case."""

    def __init__(self, session, folder):
        self.session = session
        self.folder = folder
        self.vdd = None

    def set_supply(self, vdd):
        self.session.run(f"alter vdd dc={vdd}", f"alter vddb dc={vdd}", f"alter vsel1 dc={vdd}")
        self.vdd = vdd

    def set_temperature(self, temperature):
        self.session.run(f"option temp={temperature}")
        self.temperature = temperature

    def set_code(self, code):
        bits = [f"alter vb{bit} dc={self.vdd if code >> bit & 1 else 0}" for bit in range(5)]
        self.session.run(*bits)

    def sweep(self, start, stop, step, name):
        """Offset in mV (column 15 minus tap) along a DC sweep of the tap."""
        points = int(round((stop - start) / step)) + 1
        lines = self.session.run(
            f"dc vtap {start:.6g} {stop:.6g} {step:.6g}",
            "let offset_mv = 1000*(v(xline.col15) - v(tap))",
            f"wrdata {name} offset_mv")
        ran_at = self.session.temperatures(lines)
        if not ran_at or any(abs(t - self.temperature) > 1e-6 for t in ran_at):
            raise SimulationError(f"sweep ran at {ran_at} C, not at {self.temperature} C")
        table = read_table(self.folder / name, ["v-sweep", "offset_mv"])
        if len(table["v-sweep"]) != points:
            raise MeasureError(f"{name}: {len(table['v-sweep'])} points, expected {points}")
        return table["v-sweep"], table["offset_mv"]

    def range_offset(self, name):
        """Worst |offset| over 0.2 V to VDD - 0.2 V."""
        _, offset = self.sweep(RANGE_EDGE, self.vdd - RANGE_EDGE, STEP, name)
        return float(np.max(np.abs(offset)))


def reach_margin(table):
    """How far zero lies inside the offsets reached by codes 0 and 31, the smaller over both levels."""
    margins = []
    for level in range(len(LEVELS)):
        low, high = sorted((table[0, level], table[CODES - 1, level]))
        margins.append(min(high, -low))
    return min(margins)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    nominal_vdd = float(os.environ["SIGNOFF_VDD"])
    nominal_temperature = float(os.environ["SIGNOFF_TEMP"])

    deck = folder / "trim_run.sp"
    deck.write_text(f"ilmrefbuffer trim\n.include {header}\n.include {netlist}\n"
                    f".include {ROOT / 'benches' / 'trim.sp'}\n.end\n")

    with Session(deck, folder) as session:
        session.run("set wr_singlescale", "set wr_vecnames")
        bench = Bench(session, folder)
        bench.set_supply(nominal_vdd)
        bench.set_temperature(nominal_temperature)

        # readings of the production routine
        readings = []
        table = np.zeros((CODES, len(LEVELS)))
        for code in range(CODES):
            bench.set_code(code)
            _, offset = bench.sweep(TRIM_LEVEL, nominal_vdd - TRIM_LEVEL, READING_STEP, f"readings_{code}.txt")
            for level, value in zip(LEVELS, offset[[0, -1]]):
                readings.append((code, level, float(value)))
        code, _ = trim(readings)
        for record in readings:
            table[record[0], LEVELS.index(record[1])] = record[2]

        bench.set_code(16)
        untrimmed = bench.range_offset("range_code16.txt")
        bench.set_code(code)
        trimmed = bench.range_offset("range_trimmed.txt")

        held = trimmed
        for vdd in SUPPLIES:
            for temperature in TEMPERATURES:
                if (vdd, temperature) == (nominal_vdd, nominal_temperature):
                    continue
                bench.set_supply(vdd)
                bench.set_temperature(temperature)
                bench.set_code(code)
                held = max(held, bench.range_offset(f"range_{vdd:g}v_{temperature:g}c.txt"))

    print(f"untrimmed_mv = {untrimmed:.6g}")
    print(f"range_margin_mv = {reach_margin(table):.6g}")
    print(f"trimmed_mv = {trimmed:.6g}")
    print(f"held_mv = {held:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, TrimError, KeyError, OSError) as error:
        sys.exit(f"trim bench: {error}")
