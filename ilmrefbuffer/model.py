import math
from dataclasses import dataclass

import numpy as np

from ilmrefbuffer.measure import MeasureError, settle_time as last_exit

BAND = 5e-3                   # settled within 5 mV at the column end
SPAN = 14e-6                  # an event's window, as in the settle testbench
STEP = 2e-9                   # integration step
IDLE_CURRENT = 1e-6           # A2 counts as conducting above this
NOISE_BAND = (1.0, 100e6)     # Hz

# kit mismatch per device, V m
MISMATCH = {"nmos": 7e-3 * 1e-6, "pmos": 4.5e-3 * 1e-6}

# offset contributors of A1: the input pair of each region, then the devices that both
# regions share (folding loads XM9/XM10, summing sources XM5/XM6)
PAIRS = {"low": ("pair_p", "pmos"), "high": ("pair_n", "nmos")}
SHARED = {"load": "nmos", "source": "pmos"}

SCALARS = (
    "vdd", "temperature",
    "a1_slew_rise", "a1_slew_fall", "a1_delay", "a1_ugb", "a1_gain_db",
    "a2_source_dead", "a2_source_half_on", "a2_source_gate_charge", "a2_source_clamp",
    "a2_sink_dead", "a2_sink_half_on", "a2_sink_gate_charge", "a2_sink_clamp",
    "rz", "switch_resistance", "line_capacitance", "column_capacitance",
    "pair_p_area", "pair_n_area", "load_area", "source_area",
    "load_ratio_low", "load_ratio_high", "source_ratio_low", "source_ratio_high",
    "trim_step_cold", "trim_step_room", "trim_step_hot",
    "systematic_cold", "systematic_room", "systematic_hot",
    "spread_cold", "spread_room", "spread_hot",
)
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 105.0}
TABLES = {"transfer": 2, "noise": 2}
MIN_POINTS = {"transfer": 20, "noise": 20}


class ModelError(ValueError):
    """A parameter set that the model refuses to work from."""


@dataclass
class Parameters:
    """Block figures of one corner in SI units, with A2's DC transfer (A1OUT - OUT in V
    against A2's current in A, positive when sourcing) and the output noise density at the
    column end (Hz against V/sqrt(Hz))."""
    values: dict
    transfer: np.ndarray
    noise: np.ndarray

    def __getattr__(self, name):
        try:
            return self.__dict__["values"][name]
        except KeyError:
            raise AttributeError(name) from None


# PARAMETER FILE
def read_parameters(text):
    """Parameters from lines 'name = value', 'transfer dv current' and 'noise f density'."""
    values = {}
    tables = {name: [] for name in TABLES}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" in line:
            name, _, value = (part.strip() for part in line.partition("="))
            if name not in SCALARS:
                raise ModelError(f"line {number}: unknown parameter {name!r}")
            if name in values:
                raise ModelError(f"line {number}: {name} is given twice")
            values[name] = _number(value, f"line {number}: {name}")
            continue
        fields = line.split()
        if fields[0] not in TABLES or len(fields) != TABLES[fields[0]] + 1:
            raise ModelError(f"line {number}: cannot read {line!r}")
        tables[fields[0]].append([_number(field, f"line {number}: {fields[0]}") for field in fields[1:]])

    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    for name, rows in tables.items():
        if len(rows) < MIN_POINTS[name]:
            raise ModelError(f"{name} table has {len(rows)} points, at least {MIN_POINTS[name]} needed")
    positive = [name for name in SCALARS if name != "temperature" and not name.startswith("systematic")
                and values[name] <= 0]
    if positive:
        raise ModelError(f"parameters must be positive: {', '.join(positive)}")

    transfer = np.array(sorted(tables["transfer"]))
    if np.any(np.diff(transfer[:, 0]) <= 0):
        raise ModelError("transfer table repeats a voltage")
    if transfer[0, 0] > -0.5 or transfer[-1, 0] < 0.5:
        raise ModelError("transfer table must span at least -0.5 V to 0.5 V")
    noise = np.array(sorted(tables["noise"]))
    if np.any(np.diff(noise[:, 0]) <= 0) or np.any(noise <= 0):
        raise ModelError("noise table needs rising frequencies and positive densities")
    return Parameters(values, transfer, noise)


def write_parameters(values, transfer, noise):
    lines = [f"{name} = {values[name]:.9g}" for name in SCALARS]
    lines += [f"transfer {dv:.9g} {current:.9g}" for dv, current in transfer]
    lines += [f"noise {frequency:.9g} {density:.9g}" for frequency, density in noise]
    return "\n".join(lines) + "\n"


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {text!r} is not a number")
    return value


# LOAD
def load_capacitance(p, columns):
    """C_L = C_line + n C_column."""
    return p.line_capacitance + columns * p.column_capacitance


def tail_time_constant(p, columns):
    """Rz C_L, plus R_on C_column once a column hangs behind its switch."""
    tau = p.rz * load_capacitance(p, columns)
    return tau + (p.switch_resistance * p.column_capacitance if columns else 0.0)


# BOOSTER
def a2_current(p, dv):
    """A2's DC current at A1OUT - OUT = dv, positive when sourcing."""
    return float(np.interp(dv, p.transfer[:, 0], p.transfer[:, 1]))


def _side(direction):
    if direction not in (1, -1):
        raise ModelError(f"direction {direction!r} is neither +1 (source) nor -1 (sink)")
    return "source" if direction == 1 else "sink"


def _one_side(p, direction):
    _side(direction)
    dv, current = p.transfer[:, 0] * direction, p.transfer[:, 1] * direction
    keep = dv >= 0
    return dv[keep][np.argsort(dv[keep])], current[keep][np.argsort(dv[keep])]


def _first_crossing(x, y, level):
    below = np.nonzero(y < level)[0]
    above = np.nonzero(y >= level)[0]
    above = above[above > below[0]] if len(below) else above[:0]
    if len(above) == 0:
        raise ModelError(f"A2's transfer never crosses {level:.3g} from below")
    k = above[0]
    return float(x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))


def dead_zone(p, direction):
    """|A1OUT - OUT| at which A2's current reaches 1 uA."""
    dv, current = _one_side(p, direction)
    return _first_crossing(dv, current, IDLE_CURRENT)


def peak_current(p, direction, swing=1.0):
    """A2's current at a 1 V difference, the largest that a step gives it."""
    dv, current = _one_side(p, direction)
    return float(np.interp(swing, dv, current))


def handoff(p, direction):
    """|A1OUT - OUT| at which A2's current falls to A1's share dV/Rz. Below it the line
    closes mostly through Rz."""
    dv, current = _one_side(p, direction)
    return _first_crossing(dv, current - dv / p.rz, 0.0)


def slew_rate(p, columns, direction):
    """Line slew rate while A2 conducts, min(SR_A1, I_A2/C_L), in V/s."""
    sr = p.a1_slew_rise if direction == 1 else p.a1_slew_fall
    return min(sr, peak_current(p, direction) / load_capacitance(p, columns))


# SETTLING
def settle_waveform(p, columns, start, final, kind="step", span=SPAN, step=STEP):
    """Column-end voltage after a full-scale step (kind 'step') or a line change (kind 'line',
    the columns precharged to start while OUT already sits at final).

    A1OUT moves at SR_A1 after A1's delay and ends with A1's own time constant 1/(2 pi UGB).
    A2 turns on after its dead time with a first-order rise towards its DC transfer, and
    when its DC current falls below what it carries, its output gate discharges through its
    mirror diode, so dI/dt = -I^2/q. Its idle clamp returns a fixed delay after its input
    falls inside the dead zone. OUT carries the line capacitance, Rz and A2's current, and each
    column hangs on OUT through R_on.
    """
    if kind not in ("step", "line"):
        raise ModelError(f"event kind {kind!r} is neither 'step' nor 'line'")
    if columns < 0 or columns != int(columns):
        raise ModelError(f"column count {columns!r} is not a whole number of columns")
    direction = 1 if final > start else -1
    side = _side(direction)
    dead, half_on, charge, clamp = (p.values[f"a2_{side}_{name}"] for name in ("dead", "half_on", "gate_charge", "clamp"))
    rise_tau = max(half_on - dead, step) / math.log(2)
    zone = dead_zone(p, direction)
    a1_decay = -math.expm1(-step * 2 * math.pi * p.a1_ugb)
    a1_rate = p.a1_slew_rise if direction == 1 else p.a1_slew_fall

    count = int(round(span / step)) + 1
    time = np.arange(count) * step
    column_wave = np.empty(count)
    a1 = start if kind == "step" else final
    out, column = a1, start
    current, engaged, conducted, released, idle = 0.0, None, False, None, False
    g_rz, g_sw = 1 / p.rz, columns / p.switch_resistance
    c_line, c_column = p.line_capacitance, p.column_capacitance

    for k, t in enumerate(time):
        # A1
        if t >= p.a1_delay:
            a1 += float(np.clip((final - a1) * a1_decay, -a1_rate * step, a1_rate * step))

        # A2
        dv = a1 - out
        if not idle:
            if engaged is None and direction * dv > zone:
                engaged = t
            target = a2_current(p, dv) * direction
            if engaged is not None and t - engaged >= dead and target > current:
                current += (target - current) * step / rise_tau
            elif current > 0:
                current = 1 / (1 / current + step / charge)
            conducted = conducted or current > IDLE_CURRENT
            if conducted and released is None and direction * dv < zone:
                released = t
            if released is not None and t - released >= clamp:
                current, idle = 0.0, True

        # OUT and the columns, backward Euler
        if columns:
            a11 = c_line / step + g_rz + g_sw
            a12 = -g_sw
            a21 = -1 / p.switch_resistance
            a22 = c_column / step + 1 / p.switch_resistance
            b1 = c_line / step * out + direction * current + g_rz * a1
            b2 = c_column / step * column
            det = a11 * a22 - a12 * a21
            out, column = (b1 * a22 - a12 * b2) / det, (a11 * b2 - a21 * b1) / det
            column_wave[k] = column
        else:
            out = (c_line / step * out + direction * current + g_rz * a1) / (c_line / step + g_rz)
            column_wave[k] = out
    return time, column_wave


def settle_time(p, columns, start, final, kind="step"):
    """Last exit of the column end from 5 mV of its final value, as the testbench measures it."""
    time, wave = settle_waveform(p, columns, start, final, kind)
    try:
        return last_exit(time, wave, 0.0, span=SPAN, band=BAND)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def events(p):
    """The four 16-column events of the model testbench: steps and line changes each way."""
    low, high = 0.3, p.vdd - 0.3
    return [("step", low, high), ("step", high, low), ("line", low, high), ("line", high, low)]


def settle_error(model, transistors):
    """|model - transistors| / transistors in %."""
    if transistors <= 0:
        raise ModelError(f"transistor settling time {transistors!r} is not positive")
    return abs(model - transistors) / transistors * 100


# OFFSET
def device_sigma(area, kind):
    """Threshold mismatch of one device, A_VT / sqrt(W L)."""
    return MISMATCH[kind] / math.sqrt(area)


def pair_sigma(area, kind):
    """Offset of a matched pair, sqrt(2) times one device's."""
    return math.sqrt(2) * device_sigma(area, kind)


def offset_sigma(p, region):
    """Input-referred offset sigma in one input region: the active pair, plus each shared pair
    scaled by its gm over the input device's gm."""
    pair, kind = PAIRS[region]
    total = pair_sigma(p.values[f"{pair}_area"], kind) ** 2
    for name, shared_kind in SHARED.items():
        ratio = p.values[f"{name}_ratio_{region}"]
        total += (ratio * pair_sigma(p.values[f"{name}_area"], shared_kind)) ** 2
    return math.sqrt(total)


def offset_before_trim(p, sigmas=3.0):
    """Worst untrimmed offset of the two regions at 3 sigma, with the systematic offset at 27 C
    and its spread over the range."""
    random = max(offset_sigma(p, region) for region in PAIRS) * sigmas
    return random + abs(p.systematic_room) + p.spread_room


def residual_sigma(p):
    """What a correction common to both regions leaves: half the difference of the two regions'
    offsets. Each pair enters alone, the shared pairs by half the difference of their ratios."""
    total = sum((pair_sigma(p.values[f"{pair}_area"], kind) / 2) ** 2 for pair, kind in PAIRS.values())
    for name, kind in SHARED.items():
        spread = (p.values[f"{name}_ratio_low"] - p.values[f"{name}_ratio_high"]) / 2
        total += (spread * pair_sigma(p.values[f"{name}_area"], kind)) ** 2
    return math.sqrt(total)


def offset_after_trim(p, sigmas=3.0):
    """Trimmed worst case at 27 C: the residual at 3 sigma, half a trim step, and the systematic
    spread over the range, which a single code cannot remove."""
    return residual_sigma(p) * sigmas + p.trim_step_room / 2 + p.spread_room


def trim_tempco(p):
    """Relative change of the trim step per kelvin, a straight line through the three readings."""
    temperatures = np.array(list(TEMPERATURES.values()))
    steps = np.array([p.values[f"trim_step_{name}"] for name in TEMPERATURES])
    slope = np.polyfit(temperatures, steps, 1)[0]
    return float(slope / p.trim_step_room)


def held_offset(p, sigmas=3.0):
    """Worst offset over temperature with the 27 C code held. The correction cancels the
    untrimmed random offset at 27 C and scales with the trim step elsewhere, and the
    systematic offset that it also cancelled moves by its own drift."""
    correction = max(offset_sigma(p, region) for region in PAIRS) * sigmas + abs(p.systematic_room)
    worst = 0.0
    for name in TEMPERATURES:
        drift = correction * abs(p.values[f"trim_step_{name}"] / p.trim_step_room - 1)
        systematic = abs(p.values[f"systematic_{name}"] - p.systematic_room)
        worst = max(worst, drift + systematic + p.values[f"spread_{name}"])
    return residual_sigma(p) * sigmas + p.trim_step_room / 2 + worst


# GAIN ERROR
def gain_error(p):
    """Follower gain error 1/(1 + A) from A1's open-loop gain."""
    gain = 10 ** (p.a1_gain_db / 20)
    return 1 / (1 + gain)


def gain_error_span(p, edge=0.2):
    """Output error that the gain error adds across 0.2 V to VDD-0.2 V."""
    return gain_error(p) * (p.vdd - 2 * edge)


# NOISE
def output_noise(p, band=NOISE_BAND):
    """RMS output noise at the column end, the density squared integrated over band. The
    density comes from .noise, so the buffer's own roll-off sets the effective bandwidth."""
    frequency, density = p.noise[:, 0], p.noise[:, 1]
    low, high = band
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise ModelError(f"band {low:g} to {high:g} Hz is outside the noise table")
    grid = np.geomspace(low, high, 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density))) ** 2
    return float(math.sqrt(np.trapezoid(values, grid)))


def noise_density(p, frequency):
    return float(np.exp(np.interp(math.log(frequency), np.log(p.noise[:, 0]), np.log(p.noise[:, 1]))))



# BLOCK TESTBENCH READINGS
def a1_slew(time, signal, edge, low, high):
    """Slew rate between 20 % and 80 % of a step from low to high (either order) that starts
    at edge, and A1's delay: where that ramp, extended, leaves the starting level."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    swing = high - low
    if abs(swing) < 0.1:
        raise ModelError(f"step of {swing:.3g} V is too small to read a slew rate")
    after = time >= edge
    levels = [low + fraction * swing for fraction in (0.2, 0.8)]
    found = []
    for level in levels:
        crossed = np.nonzero(after & (np.sign(swing) * (signal - level) >= 0))[0]
        if len(crossed) == 0 or crossed[0] == 0:
            raise ModelError(f"A1OUT never reaches {level:.3g} V after {edge:.3g} s")
        k = crossed[0]
        found.append(time[k - 1] + (level - signal[k - 1]) * (time[k] - time[k - 1]) / (signal[k] - signal[k - 1]))
    rate = 0.6 * abs(swing) / (found[1] - found[0])
    delay = found[0] - edge - 0.2 * abs(swing) / rate
    return float(rate), float(max(delay, 0.0))


def a2_step(time, dv, current, step_at, return_at, zone, direction):
    """A2's dead time, time to half its current, gate charge and clamp delay, from the block
    testbench: A1OUT - OUT steps at step_at well past the dead zone and returns to zero in a
    ramp from return_at. Currents and voltages are taken in the direction of the step.

    The dead time is the last moment before half current at which A2 carried less than 5 %
    of its final current. After the ramp brings dv inside the dead zone (the release), the
    gate discharge makes 1/I rise linearly at 1/q, which is fitted over the first 60 % of
    the time to the idle clamp, leaving out 0.1 us. The clamp delay runs from the release
    to A2's current falling below 1 uA."""
    _side(direction)
    time = np.asarray(time, dtype=float)
    dv = np.asarray(dv, dtype=float) * direction
    current = np.asarray(current, dtype=float) * direction
    held = (time > return_at - 0.2e-6) & (time <= return_at)
    if not held.any() or not step_at < return_at <= time[-1]:
        raise ModelError("the step is not held before its return")
    final = float(np.mean(current[held]))
    if final < 100 * IDLE_CURRENT:
        raise ModelError(f"A2 carries only {final:.3g} A on its step")

    rising = np.nonzero((time > step_at) & (time < return_at) & (current >= final / 2))[0]
    if len(rising) == 0:
        raise ModelError("A2 never reaches half its current")
    half_on = time[rising[0]]
    low = np.nonzero((time > step_at) & (time < half_on) & (current < 0.05 * final))[0]
    dead = time[low[-1]] if len(low) else step_at

    inside = np.nonzero((time > return_at) & (dv < zone))[0]
    if len(inside) == 0:
        raise ModelError("A1OUT - OUT never returns inside the dead zone")
    release = time[inside[0]]
    idle = np.nonzero((time > release) & (current < IDLE_CURRENT))[0]
    if len(idle) == 0:
        raise ModelError("A2 never returns to idle after its release")
    clamp = time[idle[0]] - release
    window = (time > release + 0.1e-6) & (time < release + 0.6 * clamp) & (current > IDLE_CURRENT)
    if window.sum() < 5:
        raise ModelError("too few points between release and clamp to fit the gate discharge")
    slope = np.polyfit(time[window], 1 / current[window], 1)[0]
    if slope <= 0:
        raise ModelError("A2's current does not fall after its release")
    return {"dead": float(dead - step_at), "half_on": float(half_on - step_at),
            "gate_charge": float(1 / slope), "clamp": float(clamp)}
