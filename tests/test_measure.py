import numpy as np
import pytest

from ilmrefbuffer.measure import (MeasureError, crossings, loop_margin, read_blocks, read_table, ripple,
                                  opposite_charge, overshoot, settle_time, slewing_opposite_charge,
                                  tian_loop_gain, window_mean)


def exponential(tau, step=2.7, start=0.3, event=1e-6, stop=20e-6, points=40001):
    time = np.linspace(0, stop, points)
    value = np.where(time < event, start, start + step * (1 - np.exp(-(time - event) / tau)))
    return time, value


# SETTLING
@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(tau, sign):
    time, value = exponential(tau, step=2.7 * sign, start=1.65)
    expected = tau * np.log(2.7 / 5e-3)
    assert settle_time(time, value, 1e-6) == pytest.approx(expected, rel=2e-3)


def test_settle_time_counts_a_late_glitch():
    time, value = exponential(0.5e-6)
    value = value + np.where((time > 8e-6) & (time < 8.2e-6), 20e-3, 0)
    assert settle_time(time, value, 1e-6) == pytest.approx(7.2e-6, abs=20e-9)


def test_settle_time_drifting_tail_is_not_settled():
    time, value = exponential(5e-6)
    assert settle_time(time, value, 1e-6) == 14e-6


def test_settle_time_far_from_target_is_not_settled():
    time, value = exponential(0.5e-6)
    assert settle_time(time, value, 1e-6, target=3.0, target_band=10e-3) < 5e-6
    assert settle_time(time, value, 1e-6, target=3.1, target_band=10e-3) == 14e-6


def test_settle_time_quiet_signal_is_zero():
    time = np.linspace(0, 20e-6, 101)
    assert settle_time(time, np.full_like(time, 1.0), 1e-6) == 0.0


def test_settle_time_needs_whole_window():
    time, value = exponential(0.5e-6, stop=10e-6)
    with pytest.raises(MeasureError):
        settle_time(time, value, 1e-6)


# CROSSINGS, MEANS, CHARGE
def test_crossings_both_directions():
    time = np.linspace(0, 4, 401)
    value = np.sin(np.pi * time)
    assert crossings(time, value, 0.5, rising=True) == pytest.approx([1 / 6, 2 + 1 / 6], abs=1e-3)
    assert crossings(time, value, 0.5, rising=False) == pytest.approx([5 / 6, 2 + 5 / 6], abs=1e-3)


def test_window_mean_of_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert window_mean(time, time * 2, 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        window_mean(time, time, 3.0, 5.0)


def test_ripple_of_a_sine_on_a_level():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.5 + 0.4e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert ripple(time, value, 2e-6, 4e-6) == pytest.approx(0.8e-3, rel=1e-4)
    assert ripple(time, np.full_like(time, 1.5), 2e-6, 4e-6) == 0.0


def test_ripple_interpolates_the_window_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 3.0, 3.0])
    # the window holds only the sample at 2, so the ends at 1.5 and 2.5 set the figure
    assert ripple(time, value, 1.5, 2.5) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        ripple(time, value, 2.5, 3.5)


def arrival(sign):
    """A line that arrives 2 mV from its final value at 2 us; A2 sources, then sinks 1 uA."""
    time = np.linspace(0, 4e-6, 4001)
    line = np.where(time < 2e-6, 1.0 - 0.1 * sign, 1.0 + 0.002 * sign)
    current = sign * np.where(time < 2e-6, 3e-6, -1e-6)
    return time, line, current


@pytest.mark.parametrize("sign", [1, -1])
def test_opposite_charge_counts_after_arrival(sign):
    time, line, current = arrival(sign)
    # 1 uA against the event from 2 us to 4 us; the 6 pC that A2 carried first is its own direction
    assert opposite_charge(time, current, line, 1.0, 0, 4e-6, sign) == pytest.approx(2e-12, rel=2e-3)


def test_opposite_charge_of_the_wrong_direction_differs():
    time, line, current = arrival(1)
    assert opposite_charge(time, -current, line, 1.0, 0, 4e-6, 1) == pytest.approx(0.0, abs=1e-15)


def test_opposite_charge_of_a_line_that_never_arrives_counts_everything():
    time = np.linspace(0, 4e-6, 4001)
    line = np.full_like(time, 0.5)
    current = np.full_like(time, -1e-6)
    assert opposite_charge(time, current, line, 1.0, 0, 4e-6, 1) == pytest.approx(4e-12, rel=1e-3)


def test_opposite_charge_needs_direction_and_window():
    with pytest.raises(MeasureError):
        opposite_charge([0, 1], [0, 0], [0, 0], 0, 0, 1, 0)
    with pytest.raises(MeasureError):
        opposite_charge([0, 1], [0, 0], [0, 0], 0, 0, 2, 1)


def slewing(sign, passes):
    """A line that ramps 0.1 V onto 1 V in 2 us, entering the 5 mV band at 1.9 us.

    A2 sinks 1 uA against the event for the first microsecond, sources 3 uA up to 2 us and
    sinks 2 uA from 2.5 us. A line that passes goes on 20 mV past 1 V by 3 us.
    """
    time = np.linspace(0, 4e-6, 4001)
    ramp = np.clip(time / 2e-6, 0, 1) * 0.1
    if passes:
        ramp = ramp + np.clip((time - 2e-6) / 1e-6, 0, 1) * 0.02
    line = 1.0 + sign * (ramp - 0.1)
    current = sign * np.select([time < 1e-6, time < 2e-6, time < 2.5e-6], [-1e-6, 3e-6, 0.0], -2e-6)
    return time, line, current


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("passes", [False, True])
def test_slewing_opposite_charge_stops_at_first_entry(sign, passes):
    time, line, current = slewing(sign, passes)
    # 1 uA for 1 us; the sinking from 2.5 us comes after the entry, and after the line leaves the band
    charge = slewing_opposite_charge(time, current, line, 1.0, 0, 4e-6, sign)
    assert charge == pytest.approx(1e-12, rel=2e-3)


def test_slewing_opposite_charge_counts_to_the_entry():
    time, line, _ = slewing(1, False)
    current = np.full_like(time, -1e-6)
    assert slewing_opposite_charge(time, current, line, 1.0, 0, 4e-6, 1) == pytest.approx(1.9e-12, rel=1e-3)
    assert slewing_opposite_charge(time, -current, line, 1.0, 0, 4e-6, 1) == pytest.approx(0.0, abs=1e-15)


def test_slewing_opposite_charge_of_a_line_already_inside_is_zero():
    time, line, current = slewing(1, False)
    assert slewing_opposite_charge(time, current, line, 1.0, 3e-6, 4e-6, 1) == 0.0


def test_slewing_opposite_charge_of_a_line_that_never_arrives_fails():
    time = np.linspace(0, 4e-6, 4001)
    line = np.full_like(time, 0.9)
    current = np.full_like(time, -1e-6)
    with pytest.raises(MeasureError, match="never comes within"):
        slewing_opposite_charge(time, current, line, 1.0, 0, 4e-6, 1)
    with pytest.raises(MeasureError):
        slewing_opposite_charge(time, current, line, 1.0, 0, 4e-6, 0)
    with pytest.raises(MeasureError):
        slewing_opposite_charge(time, current, line, 1.0, 0, 5e-6, 1)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("passes, expected", [(False, 0.0), (True, 0.02)])
def test_overshoot_of_a_ramp_onto_the_tap(sign, passes, expected):
    time, line, _ = slewing(sign, passes)
    assert overshoot(time, line, 0, 4e-6, 1.0, sign) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sign, expected", [(1, 0.02), (-1, 0.05)])
def test_overshoot_in_both_directions(sign, expected):
    time = np.linspace(0, 1, 101)
    signal = np.where(time < 0.5, 1.02, 0.95)   # above final first, then below
    assert overshoot(time, signal, 0, 1, 1.0, sign) == pytest.approx(expected)


def test_overshoot_of_a_clean_step_is_zero():
    time = np.linspace(0, 1, 101)
    assert overshoot(time, 1 - np.exp(-10 * time), 0, 1, 1.0, 1) == 0.0
    with pytest.raises(MeasureError):
        overshoot(time, time, 0, 1, 1.0, 0)


# LOOPS
def two_pole(frequency, dc_gain=1e5, first=20.0, second=4e6):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_margin_of_two_pole_loop():
    frequency = np.logspace(0, 9, 500)
    ugf, pm = loop_margin(frequency, two_pole(frequency))
    expected_ugf = 1.8203e6
    assert ugf == pytest.approx(expected_ugf, rel=5e-3)
    assert pm == pytest.approx(90 - np.degrees(np.arctan(expected_ugf / 4e6)), abs=0.2)


def test_loop_margin_takes_last_crossing():
    frequency = np.logspace(0, 9, 900)
    s = 2j * np.pi * frequency
    # a notch dips below unity at 1 kHz before the main crossover near 1.8 MHz
    notch = (1 + (s / (2 * np.pi * 1e3)) ** 2 / 1e-1 + s / (2 * np.pi * 1e3) * 0.01) / (1 + s / (2 * np.pi * 1e3)) ** 2
    gain = two_pole(frequency) * np.abs(notch) / np.max(np.abs(notch))
    ugf, _ = loop_margin(frequency, gain)
    assert ugf > 1e5


def test_loop_margin_refuses_positive_feedback_and_low_gain():
    frequency = np.logspace(0, 9, 100)
    with pytest.raises(MeasureError, match="positive feedback"):
        loop_margin(frequency, -two_pole(frequency))
    with pytest.raises(MeasureError, match="not above 1"):
        loop_margin(frequency, two_pole(frequency) * 1e-6)


def test_tian_matches_ideal_loop():
    frequency = np.logspace(1, 8, 50)
    amplifier = two_pole(frequency)
    output_resistance, load = 1e3, 1 / (2j * np.pi * frequency * 1e-12) + 5e3
    true_gain = amplifier * load / (load + output_resistance)

    # voltage run: b = a + 1, the driver is -A v_b behind its output resistance
    v_b = 1 / (1 + amplifier + output_resistance / load)
    v_a = v_b - 1
    # current run: one unit into the joined node, split between driver and load
    node = 1 / ((1 + amplifier) / output_resistance + 1 / load)
    i_a, i_b = node * (1 + amplifier) / output_resistance, node / load

    gain = tian_loop_gain((v_a, v_b), (i_a, i_b))
    assert np.allclose(gain, true_gain, rtol=1e-9)
    assert not np.allclose(-v_a / v_b, true_gain, rtol=1e-3)


# FILES
def test_read_table_and_blocks(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1 3 4\n")
    table = read_table(path, ["time", "V(b)"])
    assert list(table["V(b)"]) == [2, 4]
    with pytest.raises(MeasureError, match="no column"):
        read_table(path, ["v(c)"])

    path.write_text(" frequency x\n 1 2\n 2 3\n frequency x\n 1 5\n")
    blocks = read_blocks(path)
    assert [list(block["x"]) for block in blocks] == [[2, 3], [5]]


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1\n 1 x\n", " time v(a)\n 0 1 2\n",
                                  " time v(a)\n 0 nan\n"])
def test_broken_files_fail(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt", ["time"])
    with pytest.raises(MeasureError):
        read_blocks(tmp_path / "none.txt")
