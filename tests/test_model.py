import math

import numpy as np
import pytest

from ilmrefbuffer import model
from ilmrefbuffer.model import ModelError

UA = 1e-6


def transfer(zone_source=0.03, zone_sink=0.02, g_source=2e-3, g_sink=4e-3):
    """Piecewise-linear A2: no current inside its dead zone, g per volt beyond it."""
    dv = np.linspace(-1, 1, 2001)
    current = np.where(dv > zone_source, g_source * (dv - zone_source), 0.0)
    current = np.where(dv < -zone_sink, g_sink * (dv + zone_sink), current)
    return np.column_stack([dv, current])


def flat_noise(density=10e-9):
    frequency = np.geomspace(1, 100e6, 41)
    return np.column_stack([frequency, np.full_like(frequency, density)])


def values(**changes):
    base = {
        "vdd": 3.3, "temperature": 27.0,
        "a1_slew_rise": 3e6, "a1_slew_fall": 2e6, "a1_delay": 0.1e-6, "a1_ugb": 2e6, "a1_gain_db": 100.0,
        "a2_source_dead": 0.2e-6, "a2_source_half_on": 0.6e-6, "a2_source_gate_charge": 20e-12,
        "a2_source_clamp": 1.5e-6,
        "a2_sink_dead": 0.2e-6, "a2_sink_half_on": 0.6e-6, "a2_sink_gate_charge": 20e-12,
        "a2_sink_clamp": 1.5e-6,
        "rz": 2.5e3, "switch_resistance": 1.5e3, "line_capacitance": 10e-12, "column_capacitance": 30e-12,
        "pair_p_area": 100e-12, "pair_n_area": 200e-12, "load_area": 80e-12, "source_area": 48e-12,
        "load_ratio_low": 0.8, "load_ratio_high": 0.6, "source_ratio_low": 0.3, "source_ratio_high": 0.3,
        "trim_step_cold": 0.8e-3, "trim_step_room": 1e-3, "trim_step_hot": 1.2e-3,
        "systematic_cold": 0.25e-3, "systematic_room": 0.3e-3, "systematic_hot": 0.4e-3,
        "spread_cold": 0.07e-3, "spread_room": 0.06e-3, "spread_hot": 0.08e-3,
    }
    base.update(changes)
    return base


def params(table=None, noise=None, **changes):
    return model.Parameters(values(**changes), transfer() if table is None else table,
                            flat_noise() if noise is None else noise)


# LOAD
def test_load_capacitance_and_tail():
    p = params()
    assert model.load_capacitance(p, 16) == pytest.approx(490e-12)
    assert model.tail_time_constant(p, 0) == pytest.approx(2.5e3 * 10e-12)
    assert model.tail_time_constant(p, 16) == pytest.approx(2.5e3 * 490e-12 + 1.5e3 * 30e-12)


# BOOSTER
def test_dead_zone_each_side():
    p = params()
    assert model.dead_zone(p, 1) == pytest.approx(0.03 + UA / 2e-3, abs=1e-6)
    assert model.dead_zone(p, -1) == pytest.approx(0.02 + UA / 4e-3, abs=1e-6)


def test_handoff_each_side():
    p = params()
    # g (dv - V0) = dv / Rz
    for direction, zone, g in ((1, 0.03, 2e-3), (-1, 0.02, 4e-3)):
        expected = g * zone / (g - 1 / 2.5e3)
        assert model.handoff(p, direction) == pytest.approx(expected, rel=1e-3)


def test_peak_current_each_side():
    p = params()
    assert model.peak_current(p, 1) == pytest.approx(2e-3 * 0.97)
    assert model.peak_current(p, -1) == pytest.approx(4e-3 * 0.98)


def test_slew_rate_takes_the_smaller_limit_in_both_orders():
    p = params()
    # A2 limits at 16 columns: 1.94 mA / 490 pF = 3.96 V/us against SR_A1 of 3 V/us
    assert model.slew_rate(p, 16, 1) == pytest.approx(3e6)
    slow_a2 = params(table=transfer(g_source=0.5e-3))
    assert model.slew_rate(slow_a2, 16, 1) == pytest.approx(0.5e-3 * 0.97 / 490e-12)
    assert model.slew_rate(p, 0, -1) == pytest.approx(2e6)


def test_direction_must_be_a_sign():
    with pytest.raises(ModelError):
        model.dead_zone(params(), 0)


# SETTLING
def test_step_inside_the_dead_zone_is_one_rz_c_tail():
    # A2 never conducts for 0.2 V and A1OUT jumps, so OUT closes with Rz C_line alone
    p = params(table=transfer(zone_source=0.9, zone_sink=0.9), rz=10e3, line_capacitance=100e-12,
               a1_slew_rise=1e12, a1_slew_fall=1e12, a1_delay=1e-12, a1_ugb=1e12)
    expected = 1e-6 * math.log(0.2 / 5e-3)
    assert model.settle_time(p, 0, 0.3, 0.5, "step") == pytest.approx(expected, rel=0.01)
    assert model.settle_time(p, 0, 0.5, 0.3, "step") == pytest.approx(expected, rel=0.01)


def test_line_change_shares_charge_then_closes_with_rz_c_load():
    # the columns (80 pF at 0.3 V) meet the line (20 pF at 0.5 V) through 1 ohm: 0.16 V short
    p = params(table=transfer(zone_source=0.9, zone_sink=0.9), rz=10e3, line_capacitance=20e-12,
               column_capacitance=5e-12, switch_resistance=1.0)
    expected = 10e3 * 100e-12 * math.log(0.16 / 5e-3)
    assert model.settle_time(p, 16, 0.3, 0.5, "line") == pytest.approx(expected, rel=0.01)
    assert model.settle_time(p, 0, 0.3, 0.5, "line") == 0.0


def test_small_step_follows_a1_slew():
    # no A2, a fast tail: settles when A1OUT, ramping at SR after its delay, is 5 mV short
    p = params(table=transfer(zone_source=0.9, zone_sink=0.9), rz=10.0, a1_ugb=1e9)
    rise = model.settle_time(p, 0, 0.3, 0.5, "step")
    fall = model.settle_time(p, 0, 0.5, 0.3, "step")
    assert rise == pytest.approx(0.1e-6 + 0.195 / 3e6, rel=0.03)
    assert fall == pytest.approx(0.1e-6 + 0.195 / 2e6, rel=0.03)


def test_a2_shortens_a_large_line_change():
    without = params(table=transfer(zone_source=0.99, zone_sink=0.99))
    with_a2 = params()
    slow = model.settle_time(without, 16, 0.3, 0.8, "line")
    fast = model.settle_time(with_a2, 16, 0.3, 0.8, "line")
    assert fast < 0.8 * slow


def test_a2_gate_charge_pushes_the_line_past_and_slows_it():
    short = params(a2_source_gate_charge=5e-12, a2_source_clamp=3e-6)
    long = params(a2_source_gate_charge=50e-12, a2_source_clamp=3e-6)
    _, quick = model.settle_waveform(short, 16, 0.3, 3.0, "line")
    _, slow = model.settle_waveform(long, 16, 0.3, 3.0, "line")
    assert np.max(slow) - 3.0 > np.max(quick) - 3.0 > -1e-3
    assert model.settle_time(long, 16, 0.3, 3.0, "line") > model.settle_time(short, 16, 0.3, 3.0, "line")


def test_bad_event_is_refused():
    with pytest.raises(ModelError):
        model.settle_time(params(), 16, 0.3, 3.0, "ramp")
    with pytest.raises(ModelError):
        model.settle_time(params(), 2.5, 0.3, 3.0)


def test_settle_error_both_orders():
    assert model.settle_error(5.75, 5.0) == pytest.approx(15.0)
    assert model.settle_error(5.0, 5.75) == pytest.approx(13.0435, rel=1e-4)
    with pytest.raises(ModelError):
        model.settle_error(5.0, 0.0)


# OFFSET
def test_pair_sigma_from_the_kit_coefficients():
    assert model.pair_sigma(100e-12, "pmos") == pytest.approx(math.sqrt(2) * 0.45e-3)
    assert model.pair_sigma(200e-12, "nmos") == pytest.approx(math.sqrt(2) * 7e-3 / math.sqrt(200))


def test_offset_sigma_adds_shared_pairs_by_their_gm_ratio():
    p = params(load_ratio_low=0.0, source_ratio_low=0.0)
    assert model.offset_sigma(p, "low") == pytest.approx(model.pair_sigma(100e-12, "pmos"))
    p = params(load_ratio_low=1.0, source_ratio_low=0.0)
    expected = math.hypot(model.pair_sigma(100e-12, "pmos"), model.pair_sigma(80e-12, "nmos"))
    assert model.offset_sigma(p, "low") == pytest.approx(expected)


def test_offset_before_trim_takes_the_worse_region_in_both_orders():
    low = params(load_ratio_low=2.0, load_ratio_high=0.1)
    high = params(load_ratio_low=0.1, load_ratio_high=2.0)
    assert model.offset_before_trim(low) > model.offset_before_trim(params(load_ratio_low=0.1, load_ratio_high=0.1))
    expected_low = 3 * model.offset_sigma(low, "low") + 0.3e-3 + 0.06e-3
    expected_high = 3 * model.offset_sigma(high, "high") + 0.3e-3 + 0.06e-3
    assert model.offset_before_trim(low) == pytest.approx(expected_low)
    assert model.offset_before_trim(high) == pytest.approx(expected_high)


def test_trim_leaves_half_the_pair_difference():
    p = params(load_ratio_low=0.7, load_ratio_high=0.7, source_ratio_low=0.3, source_ratio_high=0.3)
    pairs = math.hypot(model.pair_sigma(100e-12, "pmos"), model.pair_sigma(200e-12, "nmos")) / 2
    assert model.residual_sigma(p) == pytest.approx(pairs)
    assert model.offset_after_trim(p) == pytest.approx(3 * pairs + 0.5e-3 + 0.06e-3)


def test_held_offset_grows_with_the_trim_step_drift():
    flat = params(trim_step_cold=1e-3, trim_step_hot=1e-3, systematic_cold=0.3e-3, systematic_hot=0.3e-3,
                  spread_cold=0.06e-3, spread_hot=0.06e-3)
    assert model.held_offset(flat) == pytest.approx(model.offset_after_trim(flat))
    drifting = params(trim_step_cold=1e-3, trim_step_hot=1.26e-3, systematic_cold=0.3e-3, systematic_hot=0.3e-3,
                      spread_cold=0.06e-3, spread_hot=0.06e-3)
    correction = 3 * max(model.offset_sigma(drifting, r) for r in ("low", "high")) + 0.3e-3
    assert model.held_offset(drifting) == pytest.approx(model.offset_after_trim(drifting) + 0.26 * correction)


def test_trim_tempco_of_a_straight_line():
    p = params(trim_step_cold=1e-3 * (1 - 67 * 0.003), trim_step_hot=1e-3 * (1 + 78 * 0.003))
    assert model.trim_tempco(p) == pytest.approx(0.003, rel=1e-6)


# GAIN ERROR AND NOISE
def test_gain_error():
    p = params(a1_gain_db=60.0)
    assert model.gain_error(p) == pytest.approx(1 / 1001)
    assert model.gain_error_span(p) == pytest.approx(2.9 / 1001)


def test_output_noise_of_a_flat_density():
    p = params()
    assert model.output_noise(p) == pytest.approx(10e-9 * math.sqrt(100e6 - 1), rel=1e-3)
    assert model.output_noise(p, (1, 1e4)) == pytest.approx(10e-9 * math.sqrt(1e4 - 1), rel=1e-3)
    with pytest.raises(ModelError):
        model.output_noise(p, (0.1, 1e3))


def test_output_noise_of_a_single_pole():
    frequency = np.geomspace(1, 100e6, 801)
    density = 100e-9 / np.sqrt(1 + (frequency / 1e5) ** 2)
    p = params(noise=np.column_stack([frequency, density]))
    assert model.output_noise(p) == pytest.approx(100e-9 * math.sqrt(math.pi / 2 * 1e5), rel=0.01)


# BLOCK TESTBENCH READINGS
def test_a1_slew_both_directions():
    time = np.linspace(0, 10e-6, 10001)
    edge, delay, rate = 2e-6, 0.15e-6, 3e6
    ramp = np.clip((time - edge - delay) * rate, 0, 2.7)
    rise, rise_delay = model.a1_slew(time, 0.3 + ramp, edge, 0.3, 3.0)
    fall, fall_delay = model.a1_slew(time, 3.0 - ramp, edge, 3.0, 0.3)
    for found, found_delay in ((rise, rise_delay), (fall, fall_delay)):
        assert found == pytest.approx(rate, rel=1e-3)
        assert found_delay == pytest.approx(delay, abs=2e-9)
    with pytest.raises(ModelError):
        model.a1_slew(time, np.full_like(time, 0.3), edge, 0.3, 3.0)


def synthetic_a2_step(direction, dead=0.2e-6, tau=0.5e-6, charge=30e-12, clamp=1.6e-6, final=2e-3):
    time = np.arange(0, 12e-6, 5e-9)
    step_at, return_at = 2e-6, 5e-6
    dv = np.where(time < step_at, 0.0, 0.5)
    dv = np.where(time > return_at, np.clip(0.5 - (time - return_at) * 0.5e6, 0, 0.5), dv)
    current = np.where(time > step_at + dead, final * (1 - np.exp(-(time - step_at - dead) / tau)), 0.0)
    release = return_at + (0.5 - 0.03) / 0.5e6
    at_release = float(np.interp(release, time, current))
    after = time >= release
    current = np.where(after, 1 / (1 / at_release + (time - release) / charge), current)
    current = np.where(time >= release + clamp, 0.0, current)
    return time, dv * direction, current * direction, step_at, return_at


@pytest.mark.parametrize("direction", [1, -1])
def test_a2_step_readings(direction):
    time, dv, current, step_at, return_at = synthetic_a2_step(direction)
    found = model.a2_step(time, dv, current, step_at, return_at, 0.03, direction)
    # half current: dead + tau ln 2
    assert found["half_on"] == pytest.approx(0.2e-6 + 0.5e-6 * math.log(2), abs=10e-9)
    assert found["dead"] == pytest.approx(0.2e-6 + 0.5e-6 * -math.log(0.95), abs=15e-9)
    assert found["gate_charge"] == pytest.approx(30e-12, rel=0.02)
    assert found["clamp"] == pytest.approx(1.6e-6, abs=10e-9)


def test_a2_step_in_the_wrong_direction_fails():
    time, dv, current, step_at, return_at = synthetic_a2_step(1)
    with pytest.raises(ModelError):
        model.a2_step(time, dv, current, step_at, return_at, 0.03, -1)


# PARAMETER FILE
def parameter_text(**changes):
    return model.write_parameters(values(**changes), transfer(), flat_noise())


def test_parameters_round_trip():
    p = model.read_parameters(parameter_text())
    assert p.rz == pytest.approx(2.5e3)
    assert p.transfer.shape == (2001, 2)
    assert model.dead_zone(p, 1) == pytest.approx(0.0305, abs=1e-6)


def test_missing_parameter_fails():
    text = "\n".join(line for line in parameter_text().splitlines() if not line.startswith("rz ="))
    with pytest.raises(ModelError, match="rz"):
        model.read_parameters(text)


def test_garbled_parameter_fails():
    text = parameter_text().replace("rz = 2500", "rz = 2.5k")
    with pytest.raises(ModelError, match="rz"):
        model.read_parameters(text)
    text = parameter_text().replace("rz = 2500", "rz = nan")
    with pytest.raises(ModelError, match="rz"):
        model.read_parameters(text)


def test_duplicate_unknown_and_negative_parameters_fail():
    with pytest.raises(ModelError, match="twice"):
        model.read_parameters(parameter_text() + "rz = 2500\n")
    with pytest.raises(ModelError, match="unknown"):
        model.read_parameters(parameter_text() + "rzz = 2500\n")
    with pytest.raises(ModelError, match="positive"):
        model.read_parameters(parameter_text(rz=-2500.0))


def test_short_or_garbled_tables_fail():
    text = "\n".join(line for line in parameter_text().splitlines() if not line.startswith("noise"))
    with pytest.raises(ModelError, match="noise"):
        model.read_parameters(text)
    with pytest.raises(ModelError, match="transfer"):
        model.read_parameters(parameter_text() + "transfer 0.1\n")
