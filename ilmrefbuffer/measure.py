"""Figures taken from waveforms that the testbenches write.

Every function raises MeasureError on data it cannot judge, so that a bench never
prints a figure from a missing or broken waveform.
"""

import io

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_table(path, names):
    """Columns of an ngspice wrdata file (one time scale, vector names on the first line)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            text = handle.read()
        if not text.strip():
            raise MeasureError(f"{path}: no data")
        data = np.loadtxt(io.StringIO(text), ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable numbers ({error})") from None
    if not header or data.size == 0:
        raise MeasureError(f"{path}: no data")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    lowered = [name.lower() for name in header]
    columns = {}
    for name in names:
        if name.lower() not in lowered:
            raise MeasureError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = data[:, lowered.index(name.lower())]
    return columns


def read_blocks(path):
    """Blocks of an ngspice wrdata file written with appendwrite: one header line per block."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    blocks, header, rows = [], None, []

    def close():
        if header is None:
            return
        if not rows:
            raise MeasureError(f"{path}: block {len(blocks) + 1} has no data")
        data = np.array(rows)
        if not np.all(np.isfinite(data)):
            raise MeasureError(f"{path}: block {len(blocks) + 1} holds nan or inf")
        blocks.append({name.lower(): data[:, k] for k, name in enumerate(header)})

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            close()
            header, rows = fields, []
            if len(set(header)) != len(header):
                raise MeasureError(f"{path}: line {number} repeats a column name") from None
            continue
        if header is None or len(values) != len(header):
            raise MeasureError(f"{path}: line {number} does not fit its header")
        rows.append(values)
    close()
    if not blocks:
        raise MeasureError(f"{path}: no data")
    return blocks


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in one direction, linearly interpolated."""
    time, signal = _pair(time, signal)
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, signal, at):
    time, signal = _pair(time, signal)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:.6g} s is outside the waveform ({time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(at, time, signal))


def _window(time, signal, start, stop):
    """The samples of signal within [start, stop], with both ends interpolated."""
    time, signal = _pair(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the waveform")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return grid, np.interp(grid, time, signal)


def window_mean(time, signal, start, stop):
    """Time average of signal over [start, stop]."""
    grid, values = _window(time, signal, start, stop)
    return float(np.trapezoid(values, grid) / (stop - start))


def ripple(time, signal, start, stop):
    """Peak-to-peak of signal over [start, stop], with the ends interpolated."""
    _, values = _window(time, signal, start, stop)
    return float(np.max(values) - np.min(values))


def window_charge(time, current, start, stop):
    """Integral of current over [start, stop]."""
    return window_mean(time, current, start, stop) * (stop - start)


def settle_time(time, signal, event, span=14e-6, mean_from=12e-6, band=5e-3, drift=0.5e-3,
                target=None, target_band=None):
    """Settling time after event: the last exit from band around the mean of the window's tail.

    A signal that still moves by more than drift across the tail, or whose mean lies
    farther than target_band from target, has not settled and gives span.
    """
    time, signal = _pair(time, signal)
    stop = event + span
    if not time[0] <= event < stop <= time[-1]:
        raise MeasureError(f"event at {event:.6g} s has no full {span:.3g} s window")
    final = window_mean(time, signal, event + mean_from, stop)
    moved = abs(value_at(time, signal, stop) - value_at(time, signal, event + mean_from))
    if moved > drift:
        return span
    if target is not None and abs(final - target) > target_band:
        return span

    inside = (time >= event) & (time <= stop)
    t, v = time[inside], signal[inside]
    outside = np.abs(v - final) > band
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last == len(t) - 1:
        return span
    # interpolate the exit between the last sample outside and the next one inside
    edge = final + np.sign(v[last] - final) * band
    t_exit = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(t_exit - event)


def _event(time, current, line, start, stop, sign):
    """A2's current and the line over one event window, checked."""
    if sign not in (1, -1):
        raise MeasureError(f"event direction {sign!r} is neither +1 nor -1")
    time, current = _pair(time, current)
    _, line = _pair(time, line)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the waveform")
    return time, current, line


def opposite_charge(time, current, line, final, start, stop, sign, band=5e-3):
    """Charge that A2 conducts against the direction of an event, once the line has arrived.

    current is A2's output current, positive when it sources into the line. sign +1 is a
    rising event, so sinking current counts. The count starts where the line last enters
    the settling band around final, since until then the Miller capacitors' displacement
    current has the opposite sign as a matter of course. A line that never arrives is counted over the
    whole window, which overstates the charge rather than hiding it.
    """
    time, current, line = _event(time, current, line, start, stop, sign)
    window = np.nonzero((time >= start) & (time <= stop))[0]
    away = np.nonzero(np.abs(line[window] - final) > band)[0]
    begin = start
    if len(away) and away[-1] < len(window) - 1:
        begin = float(time[window[away[-1] + 1]])
    against = np.maximum(0.0, -sign * current)
    return window_charge(time, against, begin, stop)


def slewing_opposite_charge(time, current, line, final, start, stop, sign, band=5e-3):
    """Charge that A2 conducts against the direction of an event before the line arrives.

    The count runs from start to the first entry of line into band around final. A line
    that is inside the band at start gives 0, and one that never enters it raises, since a
    count over the whole window would pass for a charge measured to an arrival.
    """
    time, current, line = _event(time, current, line, start, stop, sign)
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    error = np.abs(np.interp(grid, time, line) - final) - band
    inside = np.nonzero(error <= 0)[0]
    if len(inside) == 0:
        raise MeasureError(f"line never comes within {band * 1e3:.3g} mV of {final:.6g} V "
                           f"between {start:.6g} and {stop:.6g} s")
    first = inside[0]
    if first == 0:
        return 0.0
    # interpolate the entry between the last point outside and the first one inside
    t0, t1 = grid[first - 1], grid[first]
    entry = t0 + error[first - 1] * (t1 - t0) / (error[first - 1] - error[first])
    if entry <= start:
        return 0.0
    against = np.maximum(0.0, -sign * current)
    return window_charge(time, against, start, entry)


def overshoot(time, signal, start, stop, final, sign):
    """How far signal passes final in the direction of the event over [start, stop], at least 0."""
    if sign not in (1, -1):
        raise MeasureError(f"event direction {sign!r} is neither +1 nor -1")
    time, signal = _pair(time, signal)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the waveform")
    inside = (time >= start) & (time <= stop)
    return max(0.0, float(np.max(sign * (signal[inside] - final))))


def loop_margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain T(f) (positive at DC for negative feedback).

    The crossover is the last fall of |T| through 1. Phase is unwrapped from the lowest
    frequency. A loop that never reaches unity, or starts below it, cannot be judged.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 3:
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasureError("loop gain holds nan or inf")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies do not rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency is not above 1")
    if gain[0].real <= 0:
        raise MeasureError("loop gain is not positive at the lowest frequency (positive feedback)")
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through unity")
    k = falls[-1]
    # interpolate on log scales
    x0, x1 = np.log10(frequency[k]), np.log10(frequency[k + 1])
    y0, y1 = np.log10(magnitude[k]), np.log10(magnitude[k + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_at = np.interp(x, [x0, x1], [phase[k], phase[k + 1]])
    return float(10 ** x), float(180.0 + phase_at)


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from Tian's two injections at a break between driver node a and load node b.

    voltage_run: (v_a, v_b) with a voltage source from a to b (b = a + v).
    current_run: (i_a, i_b), the injected current split into the driver side (i_a) and
    the load side (i_b), both flowing away from the injection point.
    """
    v_a, v_b = (np.asarray(x, dtype=complex) for x in voltage_run)
    i_a, i_b = (np.asarray(x, dtype=complex) for x in current_run)
    with np.errstate(divide="ignore", invalid="ignore"):
        t_voltage = -v_a / v_b
        t_current = i_a / i_b
        gain = (t_voltage * t_current - 1) / (t_voltage + t_current + 2)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("Tian's formula divides by zero: an injection run is empty")
    return gain


def _pair(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("waveform needs matching time and value vectors")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time does not rise")
    return time, signal
