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


def test_lock_point_of_a_falling_line():
    # f falls by 800 MHz/V through 1 GHz at 0.7 V
    curve = [(v, 1.56e9 - 0.8e9 * v) for v in (0.45, 0.625, 0.8, 0.975, 1.15)]
    lock, kvco = pump.lock_point(curve, 1e9)
    assert lock == pytest.approx(0.7, abs=1e-6)
    assert kvco == pytest.approx(0.8e9, rel=1e-6)
    # the same curve given high to low
    lock, kvco = pump.lock_point(curve[::-1], 1e9)
    assert lock == pytest.approx(0.7, abs=1e-6)
    assert kvco == pytest.approx(0.8e9, rel=1e-6)


def test_lock_point_follows_the_local_slope():
    # f = 1.3 GHz - a (v - 0.45)^2 style bend, steeper at high vctl
    curve = [(v, 1.3e9 - 1e9 * (v - 0.45) ** 2) for v in (0.45, 0.625, 0.8, 0.975, 1.15)]
    lock, kvco = pump.lock_point(curve, 1.3e9 - 1e9 * 0.5 ** 2)
    assert lock == pytest.approx(0.95, abs=0.01)
    assert kvco == pytest.approx(2 * 1e9 * 0.5, rel=0.02)


def test_lock_point_needs_a_reachable_target():
    curve = [(0.45, 1.2e9), (0.8, 1.0e9), (1.15, 0.8e9)]
    with pytest.raises(MeasurementError):
        pump.lock_point(curve, 1.3e9)
    with pytest.raises(MeasurementError):
        pump.lock_point(curve[:2], 1.1e9)
    with pytest.raises(MeasurementError):
        pump.lock_point([(0.45, 1.2e9), (0.8, 0.9e9), (1.15, 1.1e9)], 1.0e9)
    with pytest.raises(MeasurementError):
        pump.lock_point([(0.45, 1.2e9), (0.8, -1.0), (1.15, 0.8e9)], 1.0e9)


def test_channel_code_scales_inversely_with_gain():
    assert pump.channel_code(1e9) == 44
    assert pump.channel_code(2e9) == 22
    assert pump.channel_code(0.5e9) == 88
    assert pump.channel_code(0.1e9) == 127
    with pytest.raises(MeasurementError):
        pump.channel_code(0.0)


class FakeSweep:
    """Ring whose frequency rises by 100 MHz a band and falls by 400 MHz/V."""

    vdd = 1.8

    def __init__(self, base_hz=0.6e9):
        self.base_hz = base_hz
        self.points = []

    def measure(self, points):
        self.points += points
        return [{"ring_hz": self.base_hz + 100e6 * band - 400e6 * (vctl - 0.8)} for band, vctl, _ in points]


def test_ring_curve_finds_the_band_that_holds_the_target():
    sweep = FakeSweep()
    band, curve = pump.ring_curve(sweep, 1e9)
    # band 4 reaches 1.0 GHz at 0.8 V exactly, band 3 would need 0.55 V
    assert band == 4
    assert [v for v, _ in curve] == pytest.approx([0.45, 0.625, 0.8, 0.975, 1.15])
    lock, kvco = pump.lock_point(curve, 1e9)
    assert lock == pytest.approx(0.8, abs=1e-6)
    assert kvco == pytest.approx(400e6, rel=1e-6)


def test_ring_curve_fails_when_no_band_reaches():
    with pytest.raises(SimulationError):
        pump.ring_curve(FakeSweep(base_hz=0.1e9), 1e9)
    with pytest.raises(SimulationError):
        pump.ring_curve(FakeSweep(base_hz=1.6e9), 1e9)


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
