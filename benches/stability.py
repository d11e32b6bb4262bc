"""Stability testbench: every A1 and A2 case of benches/stability.sp, through ngspice's pipe mode.

The cases come in groups that share a tap level and an A2 current and differ in the column
count. The first case of each group is solved from scratch by dynamic gmin stepping. Its
node voltages become the nodesets of a second deck, from which ngspice reaches each case
of the group by Newton iteration in about a tenth of the time. A case whose Newton
iteration fails goes on to gmin stepping, whose first step still holds the nodesets, and
ends at a true operating point like any other. Where the stepping stalls, ngspice falls
back to a short transient whose end need not be an operating point, so such an attempt is
thrown away and the case is solved again with another gmin step ratio. The ratios are
tried in a fixed order.
"""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ilmrefbuffer.measure import MeasureError  # noqa: E402
from ilmrefbuffer.ngspice import Session, SimulationError, fell_back, read_operating_point  # noqa: E402
import stability_figures  # noqa: E402

GMIN_FACTORS = (3, 10, 30, 2, 5, 20)
# KLU reports singular steps inside gmin stepping as warnings, and the stepping goes on.
FAILURES = re.compile(r"\berror\b|no convergence", re.I)
STEPPING = "Starting dynamic gmin stepping"
# VSPARE drives nothing, so the first select of the list leaves 0 columns on.
SELECTS = ["vspare"] + [f"vsel{k}" for k in range(15, -1, -1)]
A2_CURRENTS = ("10e-6", "-10e-6", "100e-6", "-100e-6", "1.5e-3", "-1.5e-3")


@dataclass
class Case:
    loop: int
    level: int
    tap: float
    columns: int
    current: str = "0"

    @property
    def name(self):
        if self.loop == 1:
            return f"A1 at level {self.level}, {self.columns} columns"
        return f"A2 at {self.current} A, {self.columns} columns"

    def settings(self, supply):
        """Every bench source, so that a case does not depend on the one before."""
        injection = {1: "a", 2: "b"}[self.loop]
        other = {1: "b", 2: "a"}[self.loop]
        commands = [f"alter @v.xv.vbreak{injection}[acmag]=1", f"alter @i.xi.ibreak{injection}[acmag]=1",
                    f"alter @v.xv.vbreak{other}[acmag]=0", f"alter @i.xi.ibreak{other}[acmag]=0",
                    f"alter vtap dc={self.tap:.6g}", f"alter vhold dc={int(self.loop == 2)}",
                    f"alter vtarget dc={self.current}"]
        for count, select in enumerate(SELECTS):
            commands.append(f"alter {select} dc={supply if count <= self.columns else 0:.6g}")
        return commands


def groups(supply):
    """A1 at three levels, the middle one A1's current-switch point; A2 held by the bench
    servo at each target current with the tap at VDD-0.3 V."""
    result = []
    for level, tap in ((1, 0.3), (2, supply - 0.9), (3, supply - 0.3)):
        result.append([Case(1, level, tap, columns) for columns in range(len(SELECTS))])
    for current in A2_CURRENTS:
        result.append([Case(2, stability_figures.A2_LEVEL, supply - 0.3, columns, current)
                       for columns in stability_figures.A2_COLUMNS])
    return result


class Bench:
    def __init__(self, folder, header, netlist, code, supply):
        self.folder = folder
        self.supply = supply
        self.circuit = (f".include {header}\n.include {netlist}\n.param trim_code={code:g}\n"
                        f".include {ROOT / 'benches' / 'stability.sp'}\n")
        self.cases = 0
        self.stepped = []
        self.retried = []

    def deck(self, name, extra=""):
        path = self.folder / name
        path.write_text(f"ilmrefbuffer stability\n{self.circuit}{extra}.end\n")
        return path

    def analyse(self, session, analysis, plot, name):
        """One analysis from a true operating point, trying the gmin ratios in turn; returns
        whether gmin stepping was needed. Every case starts with only the const plot left,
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
            return any(STEPPING in line for line in lines)
        raise SimulationError(f"no operating point for {name} with any gmin ratio {GMIN_FACTORS}")

    def nodesets(self, index, first):
        """The first case solved from scratch, written as nodesets for its group's deck."""
        with Session(self.deck(f"stability_scratch_{index}.sp"), self.folder,
                     log=f"ngspice_scratch_{index}.log") as session:
            session.run("option noopiter", *first.settings(self.supply))
            self.analyse(session, "op", "op1", first.name)
            session.run("set filetype=ascii", f"write stability_op_{index}.raw")
        voltages = read_operating_point(self.folder / f"stability_op_{index}.raw")
        return "".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items())

    def group(self, index, cases):
        extra = self.nodesets(index, cases[0])
        with Session(self.deck(f"stability_group_{index}.sp", extra), self.folder,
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
            f"let case_iload = {case.current} + 0*real(frequency)",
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
    for name in ("stability_voltage.txt", "stability_current.txt"):
        (folder / name).unlink(missing_ok=True)

    bench = Bench(folder, header, netlist, code, supply)
    plan = groups(supply)
    for index, cases in enumerate(plan):
        bench.group(index, cases)

    print(f"stability: {bench.cases} cases in {len(plan)} groups, {len(bench.stepped)} needed gmin "
          f"stepping, {len(bench.retried)} solved with another gmin ratio")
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
