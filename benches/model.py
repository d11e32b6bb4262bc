"""Model testbench: the block testbenches that give the Python model its parameters at this
corner, the model's own figures, and the 16-column settle events on the transistors, against
which the model's settling time is judged."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ilmrefbuffer import model  # noqa: E402
from ilmrefbuffer.measure import MeasureError, loop_margin, read_table, settle_time  # noqa: E402
from trim import GMIN_FACTORS  # noqa: E402
from ilmrefbuffer.ngspice import Session, SimulationError, fell_back  # noqa: E402

# KLU reports singular steps inside gmin stepping as warnings, and the stepping goes on.
FAILURES = re.compile(r"\berror\b|no convergence", re.I)
LOW = 0.3
STEP_AT, RETURN_AT = 2e-6, 5e-6      # A2 block: OUT moves at 2 us and ramps back from 5 us
A2_STEP = 0.5                        # V past the tap
SLEW_EDGES = (2e-6, 10e-6)
EVENT_START = 15e-6
EVENTS = (("step", 1, 2e-6), ("step", -1, 18e-6), ("line", 1, 50e-6), ("line", -1, 82e-6))
TARGET_BAND = 10e-3
COLUMN_COUNTS = (0, 1, 2, 4, 8, 16)


class Bench:
    def __init__(self, folder, header, netlist, vdd, temperature):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.high = vdd - 0.3
        self.temperature = temperature

    def deck(self, name, fragment, options=""):
        path = self.folder / f"model_{name}_run.sp"
        path.write_text(f"ilmrefbuffer model {name}\n.include {self.header}\n{options}.include {self.netlist}\n"
                        f".include {ROOT / 'benches' / fragment}\n.end\n")
        return path

    def session(self, name, fragment):
        return Session(self.deck(name, fragment), self.folder, log=f"ngspice_{name}.log")

    def run(self, session, *commands):
        lines = session.run(*commands, failures=FAILURES)
        if fell_back(lines):
            raise SimulationError(f"{commands[-1]} needed the transient fallback")
        return lines

    def batch(self, name, fragment, options=""):
        """A fragment with its own .control section, run once in batch mode."""
        deck = self.deck(name, fragment, options)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / f"ngspice_{name}.log").write_text(output)
        if result.returncode != 0:
            raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
        errors = [line for line in output.splitlines() if FAILURES.search(line)]
        if errors:
            raise SimulationError(f"{name}: {errors[0].strip()}")
        if fell_back(output.splitlines()):
            raise SimulationError(f"{name} needed the transient fallback")
        return output

    # BLOCKS
    def a2(self):
        """A2's DC transfer on each side, and its step, release and clamp."""
        transfer, figures = [], {}
        with self.session("a2", "model_a2.sp") as session:
            self.run(session, "set wr_singlescale", "set wr_vecnames")
            for side, level, direction in (("source", self.high, 1), ("sink", LOW, -1)):
                self.run(session, f"alter vtap dc={level:.6g}", f"alter vlevel dc={level:.6g}",
                         "alter vscale dc=0", "alter vshift dc=0")
                self.run(session, f"dc vshift 0 {-direction:.6g} {-direction * 0.002:.6g}")
                self.run(session, f"wrdata a2_transfer_{side}.txt v(a1out) v(out) i(va2)", "destroy all")
                table = read_table(self.folder / f"a2_transfer_{side}.txt", ["v(a1out)", "v(out)", "i(va2)"])
                dv = table["v(a1out)"] - table["v(out)"]
                transfer += [(x, i) for x, i in zip(dv, table["i(va2)"]) if direction * x > 0]

                self.run(session, f"alter vscale dc={-direction * A2_STEP:.6g}", "tran 5n 12u")
                self.run(session, f"wrdata a2_step_{side}.txt v(a1out) v(out) i(va2)", "destroy all")
                figures[side] = read_table(self.folder / f"a2_step_{side}.txt", ["time", "v(a1out)", "v(out)", "i(va2)"])

        transfer.append((0.0, 0.0))
        transfer = np.array(sorted(transfer))
        values = {}
        probe = model.Parameters({"rz": 1.0}, transfer, np.ones((2, 2)))
        for side, direction in (("source", 1), ("sink", -1)):
            wave = figures[side]
            step = model.a2_step(wave["time"], wave["v(a1out)"] - wave["v(out)"], wave["i(va2)"],
                                 STEP_AT, RETURN_AT, model.dead_zone(probe, direction), direction)
            values.update({f"a2_{side}_{name}": value for name, value in step.items()})
        return values, transfer

    def a1(self):
        values = {}
        with self.session("a1_loop", "model_a1_loop.sp") as session:
            self.run(session, "set wr_singlescale", "set wr_vecnames")
            self.run(session, "ac dec 20 0.1 1g")
            self.run(session, "let loop_re = real(-v(a1out)/v(fb))", "let loop_im = imag(-v(a1out)/v(fb))",
                     "wrdata a1_loop.txt loop_re loop_im", "destroy all")
        table = read_table(self.folder / "a1_loop.txt", ["frequency", "loop_re", "loop_im"])
        gain = table["loop_re"] + 1j * table["loop_im"]
        values["a1_ugb"], values["a1_phase_margin"] = loop_margin(table["frequency"], gain)
        values["a1_gain_db"] = 20 * math.log10(abs(gain[0]))

        with self.session("a1_slew", "model_a1_slew.sp") as session:
            self.run(session, "set wr_singlescale", "set wr_vecnames")
            self.run(session, "tran 2n 18u", "wrdata a1_slew.txt v(a1out)", "destroy all")
        wave = read_table(self.folder / "a1_slew.txt", ["time", "v(a1out)"])
        rise, rise_delay = model.a1_slew(wave["time"], wave["v(a1out)"], SLEW_EDGES[0], LOW, self.high)
        fall, fall_delay = model.a1_slew(wave["time"], wave["v(a1out)"], SLEW_EDGES[1], self.high, LOW)
        values.update(a1_slew_rise=rise, a1_slew_fall=fall, a1_delay=(rise_delay + fall_delay) / 2)
        return values

    def passives(self):
        with self.session("line", "model_line.sp") as session:
            self.run(session, "op")
            lines = self.run(session, "print -i(vrz) v(linelo)-v(collo) v(linehi)-v(colhi)")
            forward = _printed(lines, ["-i(vrz)", "v(linelo)-v(collo)", "v(linehi)-v(colhi)"])
            self.run(session, "alter itestlo dc=-1u", "alter itesthi dc=-1u", "op")
            backward = _printed(self.run(session, "print v(linelo)-v(collo) v(linehi)-v(colhi)"),
                                ["v(linelo)-v(collo)", "v(linehi)-v(colhi)"])
            self.run(session, "ac lin 1 10k 10k")
            lines = self.run(session, "print imag(-i(vloff))/(2*pi*10e3) imag(-i(vlon))/(2*pi*10e3)")
            line_off, line_on = _printed(lines, ["imag(-i(vloff))/(2*pi*10e3)", "imag(-i(vlon))/(2*pi*10e3)"])
        switch = max(abs(f - b) / 2e-6 for f, b in zip(forward[1:], backward))
        return {"rz": 1 / forward[0], "switch_resistance": switch,
                "line_capacitance": line_off, "column_capacitance": (line_on - line_off) / 16}

    def offset(self):
        devices = {"pair_p": ("xlow", "xm1", "pmos"), "pair_n": ("xhigh", "xm3", "nmos"),
                   "load": ("xlow", "xm9", "nmos"), "source": ("xlow", "xm5", "pmos")}
        with self.session("offset", "model_offset.sp") as session:
            self.run(session, "op")
            names = []
            for copy in ("xlow", "xhigh"):
                for device, kind in (("xm1", "pmos"), ("xm3", "nmos"), ("xm9", "nmos"), ("xm5", "pmos")):
                    names.append(f"@n.{copy}.xa1.{device}.nsg13_hv_{kind}[gm]")
            for copy, device, kind in devices.values():
                names += [f"@n.{copy}.xa1.{device}.nsg13_hv_{kind}[w]", f"@n.{copy}.xa1.{device}.nsg13_hv_{kind}[l]"]
            found = dict(zip(names, _printed(self.run(session, "print " + " ".join(names)), names)))

        def gm(copy, device, kind):
            return found[f"@n.{copy}.xa1.{device}.nsg13_hv_{kind}[gm]"]

        values = {}
        for name, (copy, device, kind) in devices.items():
            values[f"{name}_area"] = (found[f"@n.{copy}.xa1.{device}.nsg13_hv_{kind}[w]"]
                                      * found[f"@n.{copy}.xa1.{device}.nsg13_hv_{kind}[l]"])
        for region, copy, device, kind in (("low", "xlow", "xm1", "pmos"), ("high", "xhigh", "xm3", "nmos")):
            active = gm(copy, device, kind)
            values[f"load_ratio_{region}"] = gm(copy, "xm9", "nmos") / active
            values[f"source_ratio_{region}"] = gm(copy, "xm5", "pmos") / active
        return values

    def trim(self):
        values = {}
        with self.session("trim", "model_trim.sp") as session:
            self.run(session, "set wr_singlescale", "set wr_vecnames")
            for name, temperature in model.TEMPERATURES.items():
                lines = self.sweep_trim(session, name, temperature)
                ran_at = session.temperatures(lines)
                if not ran_at or any(abs(t - temperature) > 1e-6 for t in ran_at):
                    raise SimulationError(f"trim block ran at {ran_at} C, not at {temperature:g} C")
                table = read_table(self.folder / f"trim_{name}.txt", ["v-sweep", "error16", "step"])
                values[f"trim_step_{name}"] = float(np.mean(table["step"]))
                values[f"systematic_{name}"] = float(np.mean(table["error16"]))
                values[f"spread_{name}"] = float(np.ptp(table["error16"]) / 2)
        return values

    def sweep_trim(self, session, name, temperature):
        """The tap sweep at one temperature. An attempt whose first point fell back to a
        transient is thrown away and solved again with the next gmin step ratio, as in the
        trim testbench."""
        for factor in GMIN_FACTORS:
            lines = session.run(f"option temp={temperature:g}", f"option gminfactor={factor}",
                                f"dc vtap 0.2 {self.vdd - 0.2:.6g} 0.05",
                                "let error16 = v(out16) - v(vin)", "let step = v(out16) - v(out15)",
                                f"wrdata trim_{name}.txt error16 step", "destroy all", failures=FAILURES)
            if not fell_back(lines):
                if factor != GMIN_FACTORS[0]:
                    print(f"model: trim sweep at {temperature:g} C solved with gmin ratio {factor} "
                          "after a transient fallback")
                return lines
        raise SimulationError(f"trim sweep at {temperature:g} C: every gmin ratio {GMIN_FACTORS} "
                              "needed the transient fallback")

    def noise(self):
        output = self.batch("noise", "model_noise.sp")
        printed = {}
        for line in output.splitlines():
            match = re.match(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$", line)
            if match:
                printed[match.group(1)] = float(match.group(2))
        for name in ("rppd_noise_ratio", "rz_noise_share", "onoise_total_col15"):
            if name not in printed:
                raise MeasureError(f"noise run printed no {name}")
        table = read_table(self.folder / "noise.txt", ["frequency", "onoise_col15"])
        return printed, np.column_stack([table["frequency"], table["onoise_col15"]])

    # TRANSISTORS
    def settle(self):
        self.batch("settle", "model_settle.sp")
        wave = read_table(self.folder / "model_settle.txt", ["time", "v(tap)", "v(xline.col15)"])
        times = []
        for kind, direction, offset in EVENTS:
            event = EVENT_START + offset
            target = np.interp(event + 14e-6, wave["time"], wave["v(tap)"])
            times.append(settle_time(wave["time"], wave["v(xline.col15)"], event, target=target,
                                     target_band=TARGET_BAND))
        return times


def _printed(lines, names):
    """Values that ngspice printed as 'name = value', in the order of names."""
    found = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        if value:
            found[name.strip().lower()] = value.strip()
    try:
        return [float(found[name.lower()]) for name in names]
    except KeyError as error:
        raise MeasureError(f"ngspice printed no {error.args[0]}") from None
    except ValueError as error:
        raise MeasureError(f"unreadable printed value ({error})") from None


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, temperature)

    values = {"vdd": vdd, "temperature": temperature}
    a2_values, transfer = bench.a2()
    values.update(a2_values)
    a1_values = bench.a1()
    phase_margin = a1_values.pop("a1_phase_margin")
    values.update(a1_values)
    values.update(bench.passives())
    values.update(bench.offset())
    values.update(bench.trim())
    printed, noise = bench.noise()
    text = model.write_parameters(values, transfer, noise)
    (folder / "model_parameters.txt").write_text(text)
    p = model.read_parameters(text)

    transistors = bench.settle()
    for (kind, start, final), measured in zip(model.events(p), transistors):
        predicted = model.settle_time(p, 16, start, final, kind)
        direction = "rising" if final > start else "falling"
        print(f"model: {kind} {direction} at 16 columns, model {predicted * 1e6:.3f} us, "
              f"transistors {measured * 1e6:.3f} us")
        print(f"settle_error_pct = {model.settle_error(predicted, measured):.6g}")

    report(p, phase_margin, printed)


def report(p, phase_margin, printed):
    """The model's own figures at this corner."""
    print(f"ugb_mhz = {p.a1_ugb / 1e6:.6g}")
    print(f"a1_phase_margin_deg = {phase_margin:.6g}")
    print(f"slew_v_per_us = {p.a1_slew_rise / 1e6:.6g}")
    print(f"slew_v_per_us = {p.a1_slew_fall / 1e6:.6g}")
    for direction in (1, -1):
        print(f"dead_zone_mv = {model.dead_zone(p, direction) * 1e3:.6g}")
    for direction in (1, -1):
        print(f"handoff_mv = {model.handoff(p, direction) * 1e3:.6g}")
    for direction in (1, -1):
        print(f"peak_ma = {model.peak_current(p, direction) * 1e3:.6g}")
    print(f"rz_kohm = {p.rz / 1e3:.6g}")
    print(f"switch_kohm = {p.switch_resistance / 1e3:.6g}")
    for columns in COLUMN_COUNTS:
        worst = max(model.settle_time(p, columns, start, final, kind) for kind, start, final in model.events(p))
        print(f"settle_us_{columns}col = {worst * 1e6:.6g}")
    print(f"offset_before_trim_mv = {model.offset_before_trim(p) * 1e3:.6g}")
    print(f"offset_after_trim_mv = {model.offset_after_trim(p) * 1e3:.6g}")
    print(f"held_offset_mv = {model.held_offset(p) * 1e3:.6g}")
    print(f"trim_step_mv = {p.trim_step_room * 1e3:.6g}")
    print(f"trim_tempco_ppm = {model.trim_tempco(p) * 1e6:.6g}")
    print(f"gain_error_ppm = {model.gain_error(p) * 1e6:.6g}")
    print(f"gain_error_mv = {model.gain_error_span(p) * 1e3:.6g}")
    print(f"noise_uv = {model.output_noise(p) * 1e6:.6g}")
    print(f"noise_nv_1khz = {model.noise_density(p, 1e3) * 1e9:.6g}")
    print(f"rz_noise_share = {printed['rz_noise_share']:.6g}")
    print(f"rppd_noise_ratio = {printed['rppd_noise_ratio']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, model.ModelError, KeyError, OSError) as error:
        sys.exit(f"model bench: {error}")
