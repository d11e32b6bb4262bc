"""Trim testbench: the production trim routine on one mismatch sample, in one ngspice process.

All 32 codes are read at 0.3 V and VDD - 0.3 V, the routine picks a code, and the input
range is swept at code 16 and at the chosen code, at 27 C and over supply and temperature.
Every reading lies on one walk of the supply, the tap and the code, which a swept bench
source drives through behavioural tables, so that each point starts from the last and only
the first point of each temperature starts from scratch.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ilmrefbuffer.measure import MeasureError, read_table  # noqa: E402
from ilmrefbuffer.ngspice import FAILURES, Session, SimulationError, fell_back  # noqa: E402
from ilmrefbuffer.trim import CODES, LEVELS, MID_CODE, TrimError, trim  # noqa: E402

SUPPLIES = (3.0, 3.3, 3.6)
TEMPERATURES = (-40.0, 27.0, 105.0)
TRIM_LEVEL = 0.3  # readings at this far from each rail
RANGE_EDGE = 0.2
STEP = 0.05
MOVE_STEP = 0.1  # tap and supply moves between readings
CODE_FRACTIONS = (0.25, *(np.arange(9, 25) / 32), 1.0)  # of each whole code step
CHOSEN = -1  # code placeholder, replaced by the bench source vchosen
# A walk's first point is solved from scratch by gmin stepping. Where the stepping stalls,
# ngspice falls back to a short transient whose end need not be an operating point, so
# the walk is run again with the next gmin step ratio.
GMIN_FACTORS = (10, 3, 30, 2, 5, 20)


class Walk:
    """Points of (supply, tap, code) with a tag on each point that is read."""

    def __init__(self, vdd, tap, code):
        self.points = [(vdd, tap, code, None)]

    @property
    def last(self):
        return self.points[-1]

    def move(self, vdd=None, tap=None, code=None, step=MOVE_STEP):
        """Go to a new supply, tap or code, with supply and tap in steps no larger than step."""
        v0, t0, c0, _ = self.last
        v1 = v0 if vdd is None else vdd
        t1 = t0 if tap is None else tap
        c1 = c0 if code is None else code
        if (v1, t1, c1) == (v0, t0, c0):
            return
        count = max(1, int(np.ceil(max(abs(v1 - v0), abs(t1 - t0)) / step - 1e-9)))
        for k in range(1, count + 1):
            fraction = k / count
            self.points.append((v0 + (v1 - v0) * fraction, t0 + (t1 - t0) * fraction, c1, None))

    def code_walk(self, codes, tag):
        """Step the code through codes, tagging each whole code with (tag, code)."""
        for code in codes:
            self.code_to(code)
            vdd, tap, _, _ = self.last
            self.points[-1] = (vdd, tap, code, (tag, code))

    def code_to(self, code):
        """Move the code one whole step at a time, finely where the pins cross the inverters.

        The DAC's bit inverters switch at about 0.4 VDD and turn their unit current over
        within some 30 mV of pin voltage. A pin that crosses there in a quarter step often
        leaves the DC solution unable to follow from the last point, so the middle half of
        each step is taken in steps of 1/32.
        """
        vdd, tap, now, _ = self.last
        start = float(now)
        while abs(code - start) > 1e-9:
            step = float(np.clip(code - start, -1, 1))
            for fraction in CODE_FRACTIONS:
                self.points.append((vdd, tap, start + step * fraction, None))
            start += step

    def range(self, vdd, upward, tag):
        """Sweep the tap over the input range at vdd, tagging each point with (tag, vdd)."""
        taps = np.arange(RANGE_EDGE, vdd - RANGE_EDGE + STEP / 2, STEP)
        taps = taps if upward else taps[::-1]
        self.move(tap=taps[0])
        vdd_now, _, code, _ = self.last
        self.points[-1] = (vdd_now, taps[0], code, (tag, vdd))
        for tap in taps[1:]:
            self.points.append((vdd, float(tap), code, (tag, vdd)))


def plan(nominal):
    """The walks: readings, the 27 C ranges, and the ranges held at another temperature."""
    # Each walk starts one step short of its first reading, because a point solved from
    # scratch can leave A2's replica gates off their DC value (0.1 mV of offset at -40 C).
    # The next point either follows to the DC value or is solved again.
    readings = Walk(nominal, TRIM_LEVEL + STEP, 0)
    readings.move(tap=TRIM_LEVEL)
    readings.code_walk(range(CODES), "low")
    readings.move(tap=nominal - TRIM_LEVEL)
    readings.code_walk(range(CODES - 1, -1, -1), "high")

    typical = Walk(nominal, RANGE_EDGE + STEP, MID_CODE)
    typical.range(nominal, True, "untrimmed")
    for fraction in np.linspace(1 / 32, 1, 32):
        vdd, tap, _, _ = typical.last
        typical.points.append((vdd, tap, (CHOSEN, float(fraction)), None))
    typical.range(nominal, False, "held")
    for vdd in SUPPLIES:
        if vdd != nominal:
            typical.move(vdd=vdd)
            typical.range(vdd, True, "held")
            typical.move(tap=RANGE_EDGE)

    held = Walk(SUPPLIES[0], RANGE_EDGE + STEP, CHOSEN)
    for index, vdd in enumerate(SUPPLIES):
        held.move(vdd=vdd)
        held.range(vdd, index % 2 == 0, "held")
    return readings, typical, held


def sources(walks):
    """Bench sources for the walks, laid end to end on one swept source.

    Supply and tap are each a plain source at the walk's first value in series with a
    behavioural step from there, so that ngspice's source stepping still ramps every
    supply when it solves a walk's first point from scratch.
    """
    index = np.arange(sum(len(walk.points) for walk in walks))

    def table(values):
        pairs = [f"{k}, {value:.6g}" for k, value in zip(index, values)]
        rows = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
        return ",\n+ ".join(rows)

    supply, tap, fixed, chosen = [], [], [], []
    for walk in walks:
        vdd0, tap0 = walk.points[0][:2]
        for vdd, level, code, _ in walk.points:
            supply.append(vdd - vdd0)
            tap.append(level - tap0)
            share = selected(code)
            fixed.append(MID_CODE if share else code)
            chosen.append(share)
    vdd0, tap0 = walks[0].points[0][:2]
    return (
        "* WALK\n"
        "VWALK walk 0 0\n"
        "VCHOSEN chosen 0 0\n"
        f"VDD vdd supply_step {vdd0:.6g}\n"
        f"BVDD supply_step 0 v=pwl(v(walk),\n+ {table(supply)})\n"
        "BVDDB vddb 0 v=v(vdd)\n"
        "VSSB vssb 0 0\n"
        f"VTAP tap tap_step {tap0:.6g}\n"
        f"BTAP tap_step 0 v=pwl(v(walk),\n+ {table(tap)})\n"
        f"BFIXED fixed 0 v=pwl(v(walk),\n+ {table(fixed)})\n"
        f"BSELECT select 0 v=pwl(v(walk),\n+ {table(chosen)})\n"
        "BCODE code 0 v=v(fixed)*(1 - v(select)) + v(select)*v(chosen)\n"
    )


def selected(code):
    """Share of the chosen code in a point's code: 1 for CHOSEN, a fraction on the way to it."""
    if isinstance(code, tuple):
        return code[1]
    return 1.0 if code == CHOSEN else 0.0


class Bench:
    def __init__(self, session, folder):
        self.session = session
        self.folder = folder
        self.retried = []

    def walk(self, first, walk, temperature, name):
        """Offsets in mV along one walk, keyed by the tags of its points."""
        last = first + len(walk.points) - 1
        vdd0, tap0 = walk.points[0][:2]
        for factor in GMIN_FACTORS:
            lines = self.session.run(
                f"alter vdd dc={vdd0:.6g}",
                f"alter vtap dc={tap0:.6g}",
                f"option temp={temperature}",
                f"option gminfactor={factor}",
                f"dc vwalk {first} {last} 1",
                "let offset_mv = 1000*(v(xline.col15) - v(tap))",
                "let code_v = v(code)",
                f"wrdata {name} offset_mv code_v", failures=None)
            if not fell_back(lines):
                break
            self.retried.append((name, factor))
        else:
            raise SimulationError(f"{name}: every gmin ratio {GMIN_FACTORS} needed the transient fallback")
        errors = [line for line in lines if FAILURES.search(line)]
        if errors:
            raise SimulationError(f"ngspice: {errors[0].strip()} ({name})")
        ran_at = self.session.temperatures(lines)
        if not ran_at or any(abs(t - temperature) > 1e-6 for t in ran_at):
            raise SimulationError(f"walk ran at {ran_at} C, not at {temperature} C")
        table = read_table(self.folder / name, ["v-sweep", "offset_mv", "code_v"])
        if len(table["v-sweep"]) != len(walk.points):
            raise MeasureError(f"{name}: {len(table['v-sweep'])} points, expected {len(walk.points)}")
        return table


def tagged(walk, table, code=None):
    found = {}
    for k, (_, _, planned, tag) in enumerate(walk.points):
        if tag is None:
            continue
        expected = code if selected(planned) == 1 else planned
        if abs(table["code_v"][k] - expected) > 1e-6:
            raise MeasureError(f"point {k} ran at code {table['code_v'][k]:.6g}, not {expected}")
        found.setdefault(tag[0], []).append((tag[1], float(table["offset_mv"][k])))
    return found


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
    if nominal_vdd not in SUPPLIES:
        raise MeasureError(f"the corner's supply {nominal_vdd} V is not one of {SUPPLIES}")

    walks = plan(nominal_vdd)
    deck = folder / "trim_run.sp"
    # Under KLU the walk's gmin steps print singular-matrix warnings, which the session takes
    # as failures, so the walk keeps ngspice's sparse solver.
    deck.write_text(f"ilmrefbuffer trim\n.include {header}\n.option sparse\n.include {netlist}\n{sources(walks)}"
                    f".include {ROOT / 'benches' / 'trim.sp'}\n.end\n")
    starts = np.cumsum([0] + [len(walk.points) for walk in walks])
    readings_walk, typical_walk, held_walk = walks

    with Session(deck, folder) as session:
        session.run("set wr_singlescale", "set wr_vecnames")
        bench = Bench(session, folder)

        # readings of the production routine
        table = bench.walk(starts[0], readings_walk, nominal_temperature, "readings.txt")
        found = tagged(readings_walk, table)
        readings = [(code, level, value) for level in LEVELS for code, value in found[level]]
        code, _ = trim(readings)
        offsets = np.zeros((CODES, len(LEVELS)))
        for record in readings:
            offsets[record[0], LEVELS.index(record[1])] = record[2]

        # ranges at 27 C, then held at the other temperatures
        session.run(f"alter vchosen dc={code}")
        found = tagged(typical_walk, bench.walk(starts[1], typical_walk, nominal_temperature, "range_27c.txt"), code)
        untrimmed = max(abs(value) for _, value in found["untrimmed"])
        trimmed = max(abs(value) for vdd, value in found["held"] if abs(vdd - nominal_vdd) < 1e-9)
        held = max(abs(value) for _, value in found["held"])
        covered = {round(vdd, 3) for vdd, _ in found["held"]}
        for temperature in TEMPERATURES:
            if temperature == nominal_temperature:
                continue
            name = f"range_{temperature:g}c.txt"
            found = tagged(held_walk, bench.walk(starts[2], held_walk, temperature, name), code)
            held = max(held, max(abs(value) for _, value in found["held"]))
            covered |= {round(vdd, 3) for vdd, _ in found["held"]}
        if covered != set(SUPPLIES):
            raise MeasureError(f"held ranges cover {sorted(covered)} V, not {SUPPLIES}")

    for name, factor in bench.retried:
        print(f"trim: {name} needed the transient fallback with gmin ratio {factor} and was run again")
    print(f"untrimmed_mv = {untrimmed:.6g}")
    print(f"range_margin_mv = {reach_margin(offsets):.6g}")
    print(f"trimmed_mv = {trimmed:.6g}")
    print(f"held_mv = {held:.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, TrimError, KeyError, OSError) as error:
        sys.exit(f"trim bench: {error}")
