import numpy as np
import pytest

from benches import pump
from benches.measure import MeasurementError
from benches.sim import SimulationError


def pulses(widths, period=4e-9, edge=20e-12, points=40001, level=1.8):
    """A train of trapezoid pulses, one each period, with the given widths at half height."""
    t = np.linspace(0, period * (len(widths) + 1), points)
    v = np.zeros_like(t)
    for k, width in enumerate(widths):
        start = period * (k + 0.5)
        rise = np.clip((t - start) / edge + 0.5, 0, 1)
        fall = np.clip((start + width - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, level * np.minimum(rise, fall))
    return t, v


def test_window_spans_the_pump_range():
    levels = pump.window(1.8)
    assert levels[0] == pytest.approx(0.45)
    assert levels[-1] == pytest.approx(1.15)
    assert levels[2] == pytest.approx(0.8)
    assert pump.window(1.71)[-1] == pytest.approx(1.06)
    with pytest.raises(MeasurementError):
        pump.window(1.0)


def test_mismatch_is_the_worst_point_in_either_order():
    up = np.array([100.0, 100.0, 100.0, 100.0, 100.0])
    dn = np.array([100.0, 96.0, 100.0, 100.0, 90.0])
    assert pump.mismatch_pct(up, dn) == pytest.approx(10 / 95 * 100)
    assert pump.mismatch_pct(dn, up) == pytest.approx(10 / 95 * 100)
    dn_first = np.array([90.0, 96.0, 100.0, 100.0, 100.0])
    assert pump.mismatch_pct(up, dn_first) == pytest.approx(10 / 95 * 100)


def test_flatness_is_taken_from_the_middle_point():
    up = np.array([95.0, 98.0, 100.0, 101.0, 102.0])
    dn = np.array([103.0, 101.0, 100.0, 99.0, 98.0])
    assert pump.flatness_pct(up, dn) == pytest.approx(5.0)
    assert pump.flatness_pct(dn, up) == pytest.approx(5.0)
    doubled = np.array([100.0, 100.0, 100.0, 100.0, 200.0])
    assert pump.flatness_pct(doubled, dn) == pytest.approx(100.0)
    assert pump.flatness_pct(dn, doubled) == pytest.approx(100.0)


def test_pump_currents_must_be_positive_and_complete():
    good = np.array([1.0, 1.0, 1.0, 1.0, 1.0])
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(good, -good)
    with pytest.raises(MeasurementError):
        pump.mismatch_pct(good, good[:4])
    with pytest.raises(MeasurementError):
        pump.flatness_pct(good[:4], good[:4])
    with pytest.raises(MeasurementError):
        pump.flatness_pct(good, np.array([1.0, 1.0, np.nan, 1.0, 1.0]))


def test_pulse_widths_of_known_pulses():
    t, v = pulses([250e-12, 300e-12, 200e-12])
    widths = pump.pulse_widths(t, v, 0.9)
    assert widths == pytest.approx([250e-12, 300e-12, 200e-12], abs=2e-12)
    # the low time of the same train is nowhere near the pulse width
    assert np.all(pump.pulse_widths(t, 1.8 - v, 0.9) > 3e-9)


def test_pulse_widths_need_a_whole_pulse():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        pump.pulse_widths(t, np.zeros_like(t), 0.9)
    with pytest.raises(MeasurementError):
        pump.pulse_widths(t, np.where(t > 0.5e-9, 1.8, 0.0), 0.9)
    with pytest.raises(MeasurementError):
        pump.pulse_widths(t, np.zeros(50), 0.9)


def test_drift_per_cycle_keeps_its_sign():
    period = 32e-9
    t = np.linspace(0, 12 * period, 12001)
    rising = 0.8 + 50e-6 * t / period + 20e-6 * np.sin(2 * np.pi * t / period)
    samples = pump.cycle_samples(t, rising, period, period / 8, 10)
    assert pump.drift_per_cycle(samples) == pytest.approx(50e-6, rel=1e-3)
    falling = 0.8 - 50e-6 * t / period
    samples = pump.cycle_samples(t, falling, period, period / 8, 10)
    assert pump.drift_per_cycle(samples) == pytest.approx(-50e-6, rel=1e-3)


def test_cycle_samples_stay_inside_the_record():
    t = np.linspace(0, 100e-9, 101)
    v = np.ones_like(t)
    with pytest.raises(MeasurementError):
        pump.cycle_samples(t, v, 32e-9, 10e-9, 4)
    with pytest.raises(MeasurementError):
        pump.drift_per_cycle([0.8, 0.8])
    with pytest.raises(MeasurementError):
        pump.drift_per_cycle([0.8, np.nan, 0.8])


def test_fitted_null_offset_crosses_zero():
    # drift falls by 2 uV a cycle for each ps of offset, zero at 15 ps
    offsets = np.array([-40e-12, 0.0, 40e-12, 80e-12])
    drifts = 30e-6 - 2e6 * offsets
    assert pump.fitted_null_offset(offsets, drifts) == pytest.approx(15e-12)
    assert pump.fitted_null_offset(offsets[::-1], drifts[::-1]) == pytest.approx(15e-12)
    assert pump.fitted_null_offset(offsets, -drifts) == pytest.approx(15e-12)
    assert pump.fitted_null_offset(offsets, 110e-6 - 2e6 * offsets) == pytest.approx(55e-12)
    # noise of 10 uV a cycle moves the null by a few ps, not tens
    noisy = drifts + np.array([10e-6, -10e-6, 10e-6, -10e-6])
    assert pump.fitted_null_offset(offsets, noisy) == pytest.approx(15e-12, abs=5e-12)
    with pytest.raises(MeasurementError):
        pump.fitted_null_offset(offsets, np.full(4, 30e-6))
    # scatter as large as the change across the trials
    with pytest.raises(MeasurementError):
        pump.fitted_null_offset(offsets, drifts + np.array([250e-6, -250e-6, 250e-6, -250e-6]))
    with pytest.raises(MeasurementError):
        pump.fitted_null_offset(offsets[:2], drifts[:2])
    with pytest.raises(MeasurementError):
        pump.fitted_null_offset([0.0, 0.0, 40e-12], [30e-6, 31e-6, -50e-6])
    with pytest.raises(MeasurementError):
        pump.fitted_null_offset(offsets, drifts[:3])


def test_code_levels_are_least_bit_first():
    assert pump.code_levels(44).split() == ["0", "0", "hi", "hi", "0", "hi", "0"]
    assert pump.code_levels(1).split() == ["hi", "0", "0", "0", "0", "0", "0"]
    with pytest.raises(SimulationError):
        pump.code_levels(128)


def test_detrending_leaves_the_ripple_alone():
    period = 32e-9
    t = np.linspace(0, 8 * period, 16001)
    ripple = 100e-6 * np.sin(2 * np.pi * t / period)
    ramp = 200e-6 * t / period
    flat = pump.detrended(t, 0.8 + ripple + ramp, 200e-6, period)
    assert flat - 0.8 == pytest.approx(ripple, abs=1e-9)
    # the wrong sign doubles the ramp instead of removing it
    wrong = pump.detrended(t, 0.8 + ripple + ramp, -200e-6, period)
    assert np.ptp(wrong - 0.8 - ripple) == pytest.approx(2 * 200e-6 * 8, rel=1e-3)
    with pytest.raises(MeasurementError):
        pump.detrended(t, ripple[:-1], 200e-6, period)
    with pytest.raises(MeasurementError):
        pump.detrended(t, ripple, np.nan, period)


def step_response(final=100e-6, size=-90e-6, tau=100e-9, enable=20e-9, stop=1.5e-6, points=15001):
    """A current that jumps to final + size at enable and relaxes to final with time constant tau."""
    t = np.linspace(0, stop, points)
    current = np.where(t < enable, 0.0, final + size * np.exp(-(t - enable) / tau))
    return t, current


def test_enable_error_of_a_known_recovery():
    # 90 % short at enable, exp(-20/100) of that left after 20 ns
    t, current = step_response()
    expected = 90 * np.exp(-0.2)
    assert pump.enable_error_pct(t, current, 20e-9, 1.5e-6) == pytest.approx(expected, rel=1e-3)
    # an overshoot reads the same as an undershoot, and a sinking current the same as a sourcing one
    t, current = step_response(size=90e-6)
    assert pump.enable_error_pct(t, current, 20e-9, 1.5e-6) == pytest.approx(expected, rel=1e-3)
    assert pump.enable_error_pct(t, -current, 20e-9, 1.5e-6) == pytest.approx(expected, rel=1e-3)
    # a fast pump: 5 ns time constant leaves 1.6 % after 20 ns
    t, current = step_response(size=-100e-6, tau=5e-9)
    assert pump.enable_error_pct(t, current, 20e-9, 1.5e-6) == pytest.approx(100 * np.exp(-4), rel=1e-3)


def test_enable_error_needs_a_settled_current():
    # 2 us time constant is still moving at the end of the record
    t, current = step_response(tau=2e-6)
    with pytest.raises(MeasurementError):
        pump.enable_error_pct(t, current, 20e-9, 1.5e-6)
    t, current = step_response()
    with pytest.raises(MeasurementError):
        pump.enable_error_pct(t, np.zeros_like(t), 20e-9, 1.5e-6)
    with pytest.raises(MeasurementError):
        pump.enable_error_pct(t, current, 20e-9, 1.6e-6)
    with pytest.raises(MeasurementError):
        pump.enable_error_pct(t, current[:-1], 20e-9, 1.5e-6)
    garbled = current.copy()
    garbled[300] = np.nan
    with pytest.raises(MeasurementError):
        pump.enable_error_pct(t, garbled, 20e-9, 1.5e-6)


def test_worst_enable_error_in_either_order():
    assert pump.worst_enable_error({"source": 3.0, "sink": 7.5}) == (7.5, "sink")
    assert pump.worst_enable_error({"sink": 7.5, "source": 3.0}) == (7.5, "sink")
    assert pump.worst_enable_error({"sink": 3.0, "source": 7.5}) == (7.5, "source")
    with pytest.raises(MeasurementError):
        pump.worst_enable_error({})
    with pytest.raises(MeasurementError):
        pump.worst_enable_error({"source": np.nan, "sink": 1.0})


def bias_line(size=15e-3, tau=50e-9, event=100e-9, stop=600e-9, points=6001, rest=0.684):
    t = np.linspace(0, stop, points)
    v = rest + np.where(t < event, 0.0, size * np.exp(-(t - event) / tau))
    return t, v


def test_kick_size_and_recovery_of_a_known_line():
    # 15 mV decaying with 50 ns stays within 1 mV after 50 ln(15) ns
    t, v = bias_line()
    size, recovery = pump.kick(t, v, 100e-9, 600e-9)
    assert size == pytest.approx(15e-3, rel=1e-3)
    assert recovery == pytest.approx(50e-9 * np.log(15), abs=0.2e-9)
    # a downward kick reads the same
    t, v = bias_line(size=-15e-3)
    size, recovery = pump.kick(t, v, 100e-9, 600e-9)
    assert size == pytest.approx(15e-3, rel=1e-3)
    assert recovery == pytest.approx(50e-9 * np.log(15), abs=0.2e-9)
    # a kick inside the band needs no recovery
    t, v = bias_line(size=0.5e-3)
    assert pump.kick(t, v, 100e-9, 600e-9) == pytest.approx((0.5e-3, 0.0), abs=1e-6)


def test_kick_must_recover_and_have_a_record():
    t, v = bias_line(tau=500e-9)
    with pytest.raises(MeasurementError):
        pump.kick(t, v, 100e-9, 600e-9)
    t, v = bias_line()
    with pytest.raises(MeasurementError):
        pump.kick(t, v, 10e-9, 600e-9)
    with pytest.raises(MeasurementError):
        pump.kick(t, v, 100e-9, 700e-9)
    with pytest.raises(MeasurementError):
        pump.kick(t, v[::2], 100e-9, 600e-9)


def test_excursion_takes_the_larger_side():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.83 + np.where(t < 20e-9, 0.0, 0.18 * np.sin(2 * np.pi * t / 100e-9))
    v[500] = 0.83 - 0.25
    assert pump.excursion(t, v, 20e-9) == pytest.approx(0.25, abs=1e-6)
    assert pump.excursion(t, 2 * 0.83 - v, 20e-9) == pytest.approx(0.25, abs=1e-6)
    with pytest.raises(MeasurementError):
        pump.excursion(t, v, 0.0)
    with pytest.raises(MeasurementError):
        pump.excursion(t, v[:-1], 20e-9)
    with pytest.raises(MeasurementError):
        pump.excursion(t, np.full_like(t, np.nan), 20e-9)


def test_local_gain_of_a_known_ring():
    # 1.05 GHz at 0.75 V and 0.95 GHz at 0.85 V: 1 GHz per volt
    assert pump.local_gain(1.05e9, 0.95e9, 0.05) == pytest.approx(1e9)
    assert pump.local_gain(1.01e9, 0.99e9, 0.05) == pytest.approx(0.2e9)
    # the two frequencies swapped mean a ring that speeds up with vctl
    with pytest.raises(MeasurementError):
        pump.local_gain(0.95e9, 1.05e9, 0.05)
    with pytest.raises(MeasurementError):
        pump.local_gain(1.05e9, 0.0, 0.05)
    with pytest.raises(MeasurementError):
        pump.local_gain(1.05e9, 0.95e9, 0.0)


def test_code_bits_for_a_deck():
    assert pump.code_bits(49) == {"code_bit0": 1, "code_bit1": 0, "code_bit2": 0, "code_bit3": 0,
                                  "code_bit4": 1, "code_bit5": 1, "code_bit6": 0}
    assert sum(bit << k for k, bit in enumerate(pump.code_bits(127).values())) == 127
    with pytest.raises(SimulationError):
        pump.code_bits(-1)


def test_decks_carry_every_parameter():
    body = pump.enable_body(1.8, 0.81, 49)
    assert ".param code_bit4=1" in body and ".param control=0.81" in body
    assert "tran" in body and "wrdata enable.txt" in body
    body = pump.dummy_body(1.8, 0.81, 127, -1e-9)
    assert ".param lag=-1e-09" in body and ".param code_bit6=1" in body


def burst(starts, width=150e-12, step=5e-12, stop=20e-9):
    """Pulses of one width starting at each time in starts."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start in starts:
        v[(t >= start) & (t < start + width)] = 1.8
    return t, v


def test_pulses_per_cycle_counts_a_retriggering_pfd():
    edges = np.array([1e-9, 5e-9, 9e-9, 13e-9])
    t, v = burst([1.2e-9, 5.2e-9, 9.2e-9])
    assert pump.most_pulses_per_cycle(t, v, 0.9, edges) == 1
    # three pulses while both inputs stay high in the second cycle
    t, v = burst([1.2e-9, 5.2e-9, 5.7e-9, 6.2e-9, 9.2e-9])
    assert pump.most_pulses_per_cycle(t, v, 0.9, edges) == 3


def test_pulses_per_cycle_needs_two_edges():
    t, v = burst([1.2e-9])
    with pytest.raises(MeasurementError):
        pump.most_pulses_per_cycle(t, v, 0.9, [1e-9])
    with pytest.raises(MeasurementError):
        pump.most_pulses_per_cycle(t, v[:-3], 0.9, [1e-9, 5e-9])
