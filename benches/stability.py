"""Stability testbench: every A1 and A2 case of benches/stability.sp in one ngspice process.

Each case needs the whole buffer's operating point from scratch, which ngspice reaches by
dynamic gmin stepping. Where the stepping stalls, ngspice falls back to a short transient
whose end need not be an operating point, so such an attempt is thrown away and the case
is solved again with another gmin step ratio. The ratios are tried in a fixed order.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ilmrefbuffer.measure import MeasureError  # noqa: E402
from ilmrefbuffer.ngspice import Session, SimulationError, fell_back  # noqa: E402
import stability_figures  # noqa: E402

GMIN_FACTORS = (3, 10, 30, 2, 5, 20)
AC_PLOT = "ac1"  # every case starts with only the const plot left
# KLU reports singular steps inside gmin stepping as warnings, and the stepping goes on.
FAILURES = re.compile(r"\berror\b|no convergence", re.I)
SELECTS = ["vspare"] + [f"vsel{k}" for k in range(15, -1, -1)]
A2_CURRENTS = ("10e-6", "-10e-6", "100e-6", "-100e-6", "1.5e-3", "-1.5e-3")


class Bench:
    def __init__(self, session, supply):
        self.session = session
        self.supply = supply
        self.cases = 0
        self.retried = []

    def solve(self, name):
        """One AC run from a true operating point, trying the gmin ratios in turn."""
        for factor in GMIN_FACTORS:
            lines = self.session.run(f"option gminfactor={factor}", "ac dec 20 10 1g", "echo plot $curplot",
                                     failures=None)
            if fell_back(lines):
                self.session.run("destroy all")
                continue
            errors = [line for line in lines if FAILURES.search(line)]
            if errors:
                raise SimulationError(f"ngspice: {errors[0].strip()} ({name})")
            if f"plot {AC_PLOT}" not in lines:
                raise SimulationError(f"no AC result for {name}")
            if factor != GMIN_FACTORS[0]:
                self.retried.append((name, factor))
            return
        raise SimulationError(f"no operating point for {name} with any gmin ratio {GMIN_FACTORS}")

    def write(self, loop, level, columns, current, probe_a, probe_b, brk):
        """Append one case, then drop its plot, since 87 whole plots took ngspice past 11 GB."""
        self.session.run(
            f"let loop = {loop} + 0*real(frequency)",
            f"let case_level = {level} + 0*real(frequency)",
            f"let case_ncol = {columns} + 0*real(frequency)",
            f"let case_iload = {current} + 0*real(frequency)",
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

    def columns_off(self):
        self.session.run(*(f"alter {select} dc=0" for select in SELECTS))

    def a1(self):
        """Columns switched on one at a time from the far end, at three levels; the middle
        level is A1's current-switch point."""
        self.session.run("alter @v.xv.vbreaka[acmag]=1", "alter @i.xi.ibreaka[acmag]=1")
        for level, tap in ((1, 0.3), (2, self.supply - 0.9), (3, self.supply - 0.3)):
            self.session.run(f"alter vtap dc={tap:.6g}")
            self.columns_off()
            for columns, select in enumerate(SELECTS):
                self.session.run(f"alter {select} dc={self.supply:.6g}")
                self.solve(f"A1 at level {level}, {columns} columns")
                self.write(1, level, columns, 0, "xv.a1out", "xv.fb", "vbreaka")
        self.session.run("alter @v.xv.vbreaka[acmag]=0", "alter @i.xi.ibreaka[acmag]=0")

    def a2(self):
        """A2 held at each target current by the bench servo, tap at VDD-0.3 V."""
        self.session.run("alter @v.xv.vbreakb[acmag]=1", "alter @i.xi.ibreakb[acmag]=1",
                         f"alter vtap dc={self.supply - 0.3:.6g}", "alter vhold dc=1")
        for current in A2_CURRENTS:
            self.session.run(f"alter vtarget dc={current}")
            self.columns_off()
            for columns, select in enumerate(SELECTS):
                self.session.run(f"alter {select} dc={self.supply:.6g}")
                if columns in stability_figures.A2_COLUMNS:
                    self.solve(f"A2 at {current} A, {columns} columns")
                    self.write(2, 3, columns, current, "xv.a2out", "xv.out", "vbreakb")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    supply = float(os.environ["SIGNOFF_VDD"])
    code = float(os.environ.get("SIGNOFF_TRIM_CODE", os.environ.get("SIGNOFF_trim_code", "16")))
    for name in ("stability_voltage.txt", "stability_current.txt"):
        (folder / name).unlink(missing_ok=True)

    deck = folder / "stability_run.sp"
    deck.write_text(f"ilmrefbuffer stability\n.include {header}\n.include {netlist}\n"
                    f".param trim_code={code:g}\n.include {ROOT / 'benches' / 'stability.sp'}\n.end\n")
    with Session(deck, folder) as session:
        session.run("set wr_singlescale", "set wr_vecnames", "set appendwrite",
                    "save xv.a1out xv.fb xv.a2out xv.out v.xi.vbreaka#branch v.xi.vbreakb#branch")
        bench = Bench(session, supply)
        bench.a1()
        bench.a2()

    print(f"stability: {bench.cases} cases, {len(bench.retried)} solved with another gmin ratio")
    for name, factor in bench.retried:
        print(f"stability: {name} solved with gmin ratio {factor} after a transient fallback")
    stability_figures.main()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, OSError) as error:
        sys.exit(f"stability bench: {error}")
