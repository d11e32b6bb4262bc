"""Stability testbench: every A1 and A2 case of benches/stability.sp, through ngspice's pipe mode.

The cases come in groups that share a tap level and an A2 current and differ in the column
count. A seed session finds one operating point for each group by DC sweeps: A1's levels
along one sweep of the tap, and A2's currents at each level along one sweep of the held
current in each direction. Each sweep is solved from scratch by dynamic gmin stepping at its
first point only, and follows the circuit from point to point after that. The points become
the nodesets of each group's deck, from which ngspice reaches each case of the group by
Newton iteration. A case whose Newton iteration fails goes on to gmin stepping, whose first
step still holds the nodesets, and ends at a true operating point like any other. Where the
stepping stalls, ngspice falls back to a short transient whose end need not be an operating
point, so such an attempt is thrown away and the analysis is solved again with another gmin
step ratio. The ratios are tried in a fixed order.

STABILITY_CASES=a2_10u runs A2's 10 uA cases alone, for the mismatch seeds.
"""

import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ilmrefbuffer.measure import MeasureError  # noqa: E402
from ilmrefbuffer.ngspice import Session, SimulationError, fell_back  # noqa: E402
import stability_figures  # noqa: E402
from stability_figures import (A1_COLUMNS, A1_LEVELS, A2_COLUMNS, A2_LEVELS, A2_PEAK, LEVEL_NAMES,  # noqa: E402
                               a2_currents, tap)

GMIN_FACTORS = (3, 10, 30, 2, 5, 20)
# KLU reports singular steps inside gmin stepping as warnings, and the stepping goes on.
FAILURES = re.compile(r"\berror\b|no convergence", re.I)
STEPPING = "Starting dynamic gmin stepping"
# VSPARE drives nothing, so the first select of the list leaves 0 columns on.
SELECTS = ["vspare"] + [f"vsel{k}" for k in range(15, -1, -1)]
TAP_STEP = 0.05
CURRENT_STEP = 10e-6
# A2's held current may miss its target by this fraction at a seed point.
HOLD_TOLERANCE = 1e-3
# Nodes that the column count sets get no nodeset. A nodeset holds a switch that a case turns
# on at its seed's off state until the other nodes have settled, and from there Newton
# iteration failed for A1 at VDD-0.3 V with 5 or more columns at ss_3v6_m40.
SWITCHED = re.compile(r"^(s\d+|spare|.*\.xline\.(col\d+|g\d+|xs\d+\..*))$")


@dataclass
class Case:
    loop: int
    level: int
    columns: int
    current: float = 0.0

    @property
    def name(self):
        if self.loop == 1:
            return f"A1 at {LEVEL_NAMES[self.level]}, {self.columns} columns"
        return f"A2 at {self.current:g} A, {LEVEL_NAMES[self.level]}, {self.columns} columns"

    def settings(self, supply):
        """Every bench source, so that a case does not depend on the one before."""
        injection = {1: "a", 2: "b"}[self.loop]
        other = {1: "b", 2: "a"}[self.loop]
        commands = [f"alter @v.xv.vbreak{injection}[acmag]=1", f"alter @i.xi.ibreak{injection}[acmag]=1",
                    f"alter @v.xv.vbreak{other}[acmag]=0", f"alter @i.xi.ibreak{other}[acmag]=0",
                    f"alter vtap dc={tap(self.level, supply):.6g}", f"alter vhold dc={int(self.loop == 2)}",
                    f"alter vtarget dc={self.current:.6g}"]
        for count, select in enumerate(SELECTS):
            commands.append(f"alter {select} dc={supply if count <= self.columns else 0:.6g}")
        return commands


@dataclass(eq=False)
class Sweep:
    """One DC sweep of the seed session, from the settings of its first case."""
    first: Case
    source: str
    start: float
    stop: float
    step: float

    @property
    def points(self):
        return round((self.stop - self.start) / self.step) + 1

    def index(self, value):
        """The sweep point nearest to value."""
        return min(max(round((value - self.start) / self.step), 0), self.points - 1)

    def value(self, index):
        return self.start + index * self.step

    def command(self):
        return f"dc {self.source} {self.start:.6g} {self.stop:.6g} {self.step:.6g}"


def groups(supply, selection):
    """Cases that share an operating point apart from the column count, each group with the
    sweep and sweep point that seed it. A1 at three levels, the middle one A1's current-switch
    point; A2 held by the bench servo at each current and level."""
    result = []
    if selection == "all":
        sweep = Sweep(Case(1, A1_LEVELS[0], 0), "vtap", 0.3, supply - 0.3, TAP_STEP)
        for level in A1_LEVELS:
            result.append((sweep, sweep.index(tap(level, supply)),
                           [Case(1, level, columns) for columns in A1_COLUMNS]))
    for level in A2_LEVELS:
        currents = a2_currents(level, selection)
        # Each direction is swept from its own side of A2's dead zone, since continuation
        # across the dead zone stalls. The sinking sweep starts at the peak current even for
        # the 10 uA cases alone, because a scratch solve there takes less than half the time
        # of one at 10 uA.
        peak = A2_PEAK[level]
        sweeps = {1: Sweep(Case(2, level, 0, CURRENT_STEP), "vtarget", CURRENT_STEP, max(currents), CURRENT_STEP),
                  -1: Sweep(Case(2, level, 0, -peak), "vtarget", -peak, -CURRENT_STEP, CURRENT_STEP)}
        for current in currents:
            sweep = sweeps[1 if current > 0 else -1]
            result.append((sweep, sweep.index(current),
                           [Case(2, level, columns, current) for columns in A2_COLUMNS]))
    return result


def read_sweep(path, indexes):
    """Every variable at the given points of an ASCII raw file of a DC sweep, as {index: {name:
    value}}. The sweep's own scale is kept under its name."""
    try:
        handle = open(path)
    except OSError as error:
        raise SimulationError(f"{path}: {error.strerror}") from None
    wanted = set(indexes)
    with handle:
        header = {}
        for line in handle:
            line = line.rstrip("\n")
            if line == "Variables:":
                break
            name, _, value = line.partition(":")
            header[name] = value.strip()
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
            names = [next(handle).split()[1] for _ in range(count)]
            if next(handle).strip() != "Values:":
                raise ValueError
        except (KeyError, ValueError, IndexError, StopIteration):
            raise SimulationError(f"{path}: not an ASCII raw file") from None
        if not wanted or max(wanted) >= points or min(wanted) < 0:
            raise SimulationError(f"{path}: {points} points, asked for {sorted(wanted)}")

        result, values, point = {}, [], 0
        try:
            for line in handle:
                if not line.strip():
                    continue
                if point in wanted:
                    values.append(float(line.split()[-1]))
                else:
                    values.append(None)
                if len(values) == count:
                    if point in wanted:
                        result[point] = dict(zip(names, values))
                    values, point = [], point + 1
                    if point > max(wanted):
                        break
        except ValueError:
            raise SimulationError(f"{path}: unreadable value at point {point}") from None
    missing = wanted - set(result)
    if missing:
        raise SimulationError(f"{path}: ends before point {min(missing)}")
    return result


def nodesets(point):
    """Nodeset lines for the circuit nodes of one point that the column count leaves alone.
    Device-internal nodes (named with #) cannot take a nodeset, and branch currents and the
    sweep's scale are no nodes."""
    return "".join(f".nodeset v({name[2:-1]})={value:.9g}\n" for name, value in point.items()
                   if name.startswith("v(") and name.endswith(")") and "#" not in name
                   and name != "v(v-sweep)" and not SWITCHED.match(name[2:-1]))


class Bench:
    def __init__(self, folder, header, netlist, code, supply):
        self.folder = folder
        self.supply = supply
        self.circuit = (f".include {header}\n.include {netlist}\n.param trim_code={code:g}\n"
                        f".include {ROOT / 'benches' / 'stability.sp'}\n")
        self.cases = 0
        self.stepped = []
        self.retried = []
        self.lines = []

    def deck(self, name, extra=""):
        path = self.folder / name
        path.write_text(f"ilmrefbuffer stability\n{self.circuit}{extra}.end\n")
        return path

    def analyse(self, session, analysis, plot, name):
        """One analysis from a true operating point, trying the gmin ratios in turn; returns
        whether gmin stepping was needed. Every analysis starts with only the const plot left,
        so its result is the first plot of its kind."""
        for factor in GMIN_FACTORS:
            lines = session.run(f"option gminfactor={factor}", analysis, "echo plot $curplot",
                                failures=None)
            if fell_back(lines):
                session.run("destroy all")
                continue
            errors = [line for line in lines if FAILURES.search(line)]
            if errors:
                raise SimulationError(f"ngspice: {errors[0].strip()} ({name})")
            if f"plot {plot}" not in lines:
                raise SimulationError(f"no {analysis.split()[0]} result for {name}")
            if factor != GMIN_FACTORS[0]:
                self.retried.append((name, factor))
            return sum(STEPPING in line for line in lines)
        raise SimulationError(f"no operating point for {name} with any gmin ratio {GMIN_FACTORS}")

    def seeds(self, plan):
        """The seed point of every group, from one session that runs each sweep in turn."""
        sweeps = list(dict.fromkeys(sweep for sweep, _, _ in plan))
        points = {}
        with Session(self.deck("stability_seed.sp"), self.folder, log="ngspice_seed.log") as session:
            session.run("option noopiter")
            for number, sweep in enumerate(sweeps):
                name = f"the sweep of {sweep.source} from {sweep.first.name}"
                started = time.monotonic()
                session.run(*sweep.first.settings(self.supply))
                stepped = self.analyse(session, sweep.command(), "dc1", name)
                self.lines.append(f"{name}: {sweep.points} points in {time.monotonic() - started:.1f} s, "
                                  f"{stepped} solved by gmin stepping")
                raw = f"stability_seed_{number}.raw"
                session.run("set filetype=ascii", f"write {raw}", "destroy all")
                indexes = [index for other, index, _ in plan if other is sweep]
                for index, point in read_sweep(self.folder / raw, indexes).items():
                    points[sweep, index] = point
                (self.folder / raw).unlink()
        for sweep, index, cases in plan:
            if cases[0].loop == 2:
                self.held(sweep, points[sweep, index], cases[0])
        return [points[sweep, index] for sweep, index, _ in plan]

    def held(self, sweep, point, case):
        """A2 must carry its target at the seed, or else the case is not the one named."""
        scale = point["v(v-sweep)"]
        if abs(scale - case.current) > 1e-3 * sweep.step:
            raise SimulationError(f"the seed of {case.name} lies at {scale:g} A")
        carried = -point["i(v.xv.vbreakb)"]
        if abs(carried - case.current) > HOLD_TOLERANCE * abs(case.current):
            raise SimulationError(f"A2 carries {carried:.4g} A instead of {case.current:g} A at "
                                  f"{LEVEL_NAMES[case.level]}")
        self.lines.append(f"A2 at {case.current:g} A, {LEVEL_NAMES[case.level]}: line at "
                          f"{point['v(xv.out)']:.4g} V, A1OUT at {point['v(xv.a1out)']:.4g} V")

    def group(self, index, seed, cases):
        with Session(self.deck(f"stability_group_{index}.sp", nodesets(seed)), self.folder,
                     log=f"ngspice_group_{index}.log") as session:
            session.run("set wr_singlescale", "set wr_vecnames", "set appendwrite",
                        "save xv.a1out xv.fb xv.a2out xv.out v.xi.vbreaka#branch v.xi.vbreakb#branch")
            for case in cases:
                session.run(*case.settings(self.supply))
                if self.analyse(session, "ac dec 20 10 1g", "ac1", case.name):
                    self.stepped.append(case.name)
                self.write(session, case)

    def write(self, session, case):
        """Append one case, then drop its plot, since 87 whole plots took ngspice past 11 GB."""
        probe_a, probe_b, brk = {1: ("xv.a1out", "xv.fb", "vbreaka"),
                                 2: ("xv.a2out", "xv.out", "vbreakb")}[case.loop]
        session.run(
            f"let loop = {case.loop} + 0*real(frequency)",
            f"let case_level = {case.level} + 0*real(frequency)",
            f"let case_ncol = {case.columns} + 0*real(frequency)",
            f"let case_iload = {case.current:.6g} + 0*real(frequency)",
            f"let va_re = real(v({probe_a}))",
            f"let va_im = imag(v({probe_a}))",
            f"let vb_re = real(v({probe_b}))",
            f"let vb_im = imag(v({probe_b}))",
            "wrdata stability_voltage.txt loop case_level case_ncol case_iload va_re va_im vb_re vb_im",
            f"let ib_re = -real(i(v.xi.{brk}))",
            f"let ib_im = -imag(i(v.xi.{brk}))",
            "wrdata stability_current.txt ib_re ib_im",
            "destroy all")
        self.cases += 1


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    code = float(os.environ.get("SIGNOFF_TRIM_CODE", os.environ.get("SIGNOFF_trim_code", "16")))
    selection = stability_figures.selected()
    for name in ("stability_voltage.txt", "stability_current.txt"):
        (folder / name).unlink(missing_ok=True)

    bench = Bench(folder, header, netlist, code, supply)
    plan = groups(supply, selection)
    started = time.monotonic()
    seeds = bench.seeds(plan)
    seeded = time.monotonic()
    for index, ((_, _, cases), seed) in enumerate(zip(plan, seeds)):
        bench.group(index, seed, cases)
    bench.lines.insert(0, f"seeds in {seeded - started:.0f} s, cases in {time.monotonic() - seeded:.0f} s")

    print(f"stability: {bench.cases} cases of selection {selection} in {len(plan)} groups, "
          f"{len(bench.stepped)} needed gmin stepping, {len(bench.retried)} solved with another gmin ratio")
    for line in bench.lines:
        print(f"stability: {line}")
    for name in bench.stepped:
        print(f"stability: {name} needed gmin stepping")
    for name, factor in bench.retried:
        print(f"stability: {name} solved with gmin ratio {factor} after a transient fallback")
    stability_figures.main()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, OSError) as error:
        sys.exit(f"stability bench: {error}")
