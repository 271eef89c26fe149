import numpy as np
import pytest

from benches import blocks, indicator
from benches.measure import MeasurementError


def step(times, levels, stop, points=20001):
    """Piecewise-constant waveform with 10 ps ramps, levels[i] from times[i]."""
    t = np.linspace(0, stop, points)
    v = np.full_like(t, levels[0], dtype=float)
    for when, before, after in zip(times[1:], levels[:-1], levels[1:]):
        ramp = np.clip((t - when) / 10e-12, 0, 1)
        v = np.where(t >= when, before + (after - before) * ramp, v)
    return t, v


def test_dwell_counts_from_force_wide_falling_to_wide_falling():
    t, force = step([0, 20e-9], [1.8, 0.0], 1e-6)
    _, wide = step([0, 190e-9], [1.8, 0.0], 1e-6)
    assert blocks.dwell_time(t, force, wide, 0.9) == pytest.approx(170e-9, abs=1e-9)


def test_dwell_ignores_rising_edges():
    t, force = step([0, 10e-9, 30e-9, 50e-9], [0.0, 1.8, 1.8, 0.0], 1e-6)
    _, wide = step([0, 5e-9, 120e-9, 400e-9, 600e-9], [0.0, 1.8, 1.8, 0.0, 1.8], 1e-6)
    assert blocks.dwell_time(t, force, wide, 0.9) == pytest.approx(350e-9, abs=1e-9)


def test_dwell_fails_when_wide_was_never_preset():
    t, force = step([0, 20e-9], [1.8, 0.0], 1e-6)
    _, wide = step([0, 100e-9], [0.0, 1.8], 1e-6)
    with pytest.raises(MeasurementError):
        blocks.dwell_time(t, force, wide, 0.9)


def test_dwell_fails_when_wide_never_falls():
    t, force = step([0, 20e-9], [1.8, 0.0], 1e-6)
    wide = np.full_like(t, 1.8)
    with pytest.raises(MeasurementError):
        blocks.dwell_time(t, force, wide, 0.9)


def test_event_time_keeps_to_its_window_and_edge():
    t, v = step([0, 100e-9, 300e-9, 700e-9], [0.0, 1.8, 0.0, 1.8], 1e-6)
    assert blocks.event_time(t, v, 0.9, "rise", 0, 1e-6) == pytest.approx(100e-9, abs=1e-9)
    assert blocks.event_time(t, v, 0.9, "fall", 0, 1e-6) == pytest.approx(300e-9, abs=1e-9)
    assert blocks.event_time(t, v, 0.9, "rise", 200e-9, 1e-6) == pytest.approx(700e-9, abs=1e-9)
    assert blocks.event_time(t, v, 0.9, "fall", 400e-9, 1e-6) is None


def test_highest_and_lowest_duty_in_either_order():
    results = {50: None, 45: None, 20: 1.2e-6, 15: 0.4e-6}
    reverse = dict(reversed(list(results.items())))
    assert indicator.highest_duty_with_event(results) == 20
    assert indicator.highest_duty_with_event(reverse) == 20
    results = {5: None, 40: None, 45: 0.3e-6, 50: 0.1e-6}
    reverse = dict(reversed(list(results.items())))
    assert indicator.lowest_duty_with_event(results) == 45
    assert indicator.lowest_duty_with_event(reverse) == 45


def test_no_event_fails():
    with pytest.raises(MeasurementError):
        indicator.highest_duty_with_event({50: None, 45: None})
    with pytest.raises(MeasurementError):
        indicator.lowest_duty_with_event({})


def test_spread_picks_the_worst_output_in_either_order():
    assert indicator.spread_pct([20, 20, 20, 16]) == pytest.approx(3 / 19 * 100)
    assert indicator.spread_pct([16, 20, 20, 20]) == pytest.approx(3 / 19 * 100)
    assert indicator.spread_pct([22, 20, 20, 18]) == pytest.approx(10)
    assert indicator.spread_pct([18, 20, 20, 22]) == pytest.approx(10)


def test_spread_fails_on_missing_or_garbled_values():
    with pytest.raises(MeasurementError):
        indicator.spread_pct([20])
    with pytest.raises(MeasurementError):
        indicator.spread_pct([20, float("nan"), 20])
    with pytest.raises(MeasurementError):
        indicator.spread_pct([-20, -20])


def test_window_mean_of_a_ramp_and_a_step():
    t = np.linspace(0, 1e-6, 1001)
    assert indicator.window_mean(t, t * 1e6, 0, 1e-6) == pytest.approx(0.5, abs=1e-6)
    _, v = step([0, 0.75e-6], [-20e-6, -10e-6], 1e-6, points=1001)
    assert indicator.window_mean(t, v, 0.5e-6, 1e-6) == pytest.approx(-15e-6, rel=0.01)


def test_sink_current_is_positive_for_a_sinking_output():
    t = np.linspace(0, 1e-6, 11)
    wave = {"time": t}
    for i, load in enumerate(indicator.BIAS_LOADS):
        wave[f"i(v{load})"] = np.full_like(t, -(19 + i) * 1e-6)
    assert indicator.sink_currents(wave, "", 0.5e-6, 1e-6) == pytest.approx([19, 20, 21, 22, 23])


def test_window_mean_fails_outside_the_record_or_on_garbled_input():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        indicator.window_mean(t, t, 0.5e-6, 2e-6)
    with pytest.raises(MeasurementError):
        indicator.window_mean(t, t[:50], 0, 0.5e-6)
    with pytest.raises(MeasurementError):
        indicator.sink_currents({"time": t}, "", 0, 1e-6)


def test_fine_duties_lie_between_the_last_two_coarse_duties():
    coarse = [5, 10, 15, 20, 25, 30]
    assert indicator.fine_duties(coarse, 20, descending=True) == [24, 23, 22, 21]
    assert indicator.fine_duties(coarse, 20, descending=False) == [16, 17, 18, 19]
    assert indicator.fine_duties(coarse, 30, descending=True) == []
    with pytest.raises(MeasurementError):
        indicator.fine_duties(coarse, 22, descending=True)


def test_sweep_finds_a_threshold_between_coarse_steps(monkeypatch):
    monkeypatch.setattr(indicator, "DUTIES", [5, 10, 15, 20, 25, 30])
    # handover falls at 22 % and below
    results = indicator.sweep(lambda duty: 1e-7 if duty <= 22 else None, descending=True)
    assert indicator.highest_duty_with_event(results) == 22
    # return rises at 43 % and above
    monkeypatch.setattr(indicator, "DUTIES", [5, 10, 15, 20, 25, 30, 35, 40, 45, 50])
    results = indicator.sweep(lambda duty: 1e-7 if duty >= 43 else None, descending=False)
    assert indicator.lowest_duty_with_event(results) == 43


def test_sweep_without_any_event_fails_to_judge(monkeypatch):
    monkeypatch.setattr(indicator, "DUTIES", [10, 20])
    results = indicator.sweep(lambda duty: None, descending=True)
    with pytest.raises(MeasurementError):
        indicator.highest_duty_with_event(results)


def trip_record():
    """force_wide falls at 20 ns, wide falls at 190 ns and rises at 700 ns, the capacitor a ramp of 1 mV a ns."""
    stop = 1e-6
    t, force = step([0, 20e-9], [1.8, 0.0], stop)
    _, wide = step([0, 190e-9, 700e-9], [1.8, 0.0, 1.8], stop)
    cap = t * 1e6
    return t, force, wide, cap


def test_trip_points_read_the_capacitor_at_each_edge_of_wide():
    t, force, wide, cap = trip_record()
    dwell, low, high = blocks.trip_points(t, force, wide, cap, 0.9, 420e-9)
    assert dwell == pytest.approx(170e-9, abs=0.2e-9)
    assert low == pytest.approx(0.190, abs=0.001)
    assert high == pytest.approx(0.700, abs=0.001)


def test_trip_points_fail_out_of_order_or_without_a_rise():
    t, force, wide, cap = trip_record()
    with pytest.raises(MeasurementError):
        blocks.trip_points(t, force, wide, 1.0 - cap, 0.9, 420e-9)
    _, flat = step([0, 190e-9], [1.8, 0.0], 1e-6)
    with pytest.raises(MeasurementError):
        blocks.trip_points(t, force, flat, cap, 0.9, 420e-9)
    with pytest.raises(MeasurementError):
        blocks.trip_points(t, force, wide, cap, 0.9, 100e-9)
