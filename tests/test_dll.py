import numpy as np
import pytest

from benches import dll
from benches.measure import MeasurementError
from benches.reference import control_for, delay_slope, line_delays

PERIOD = 32e-9


def reference(count, start=2e-9):
    return start + PERIOD * np.arange(count)


def test_tracking_error_signs_a_late_line_positive():
    ref = reference(10)
    line = ref[1:] + 150e-12
    times, errors = dll.tracking_error(ref, line, 0)
    assert np.allclose(errors, 150e-12, atol=1e-15)
    assert np.allclose(times, line)


def test_tracking_error_signs_an_early_line_negative():
    ref = reference(10)
    line = ref[1:] - 3e-9
    _, errors = dll.tracking_error(ref, line, 0)
    assert np.allclose(errors, -3e-9, atol=1e-15)


def test_tracking_error_skips_edges_before_release():
    ref = reference(10)
    line = ref[1:] + 50e-12
    times, _ = dll.tracking_error(ref, line, 100e-9)
    assert times[0] == pytest.approx(ref[4] + 50e-12)
    assert times.size == 6


def test_tracking_error_fails_without_line_edges():
    with pytest.raises(MeasurementError):
        dll.tracking_error(reference(10), [], 0)
    with pytest.raises(MeasurementError):
        dll.tracking_error(reference(10), reference(10)[:3], 1e-6)


def test_lock_cycles_counts_from_release_to_first_edge_that_stays_inside():
    times = 50e-9 + PERIOD * np.arange(1, 21)
    errors = np.full(20, 20e-12)
    errors[:7] = [-12e-9, -8e-9, -4e-9, -1e-9, 300e-12, -150e-12, 99e-12]
    errors[6] = 120e-12
    cycles, first = dll.lock_cycles(times, errors, 50e-9, 100e-12, PERIOD, 6)
    assert first == 7
    assert cycles == 8


def test_lock_cycles_finds_the_last_excursion_in_either_order():
    times = 50e-9 + PERIOD * np.arange(1, 21)
    early = np.full(20, 10e-12)
    early[[3, 9]] = [-500e-12, 150e-12]
    late = np.full(20, 10e-12)
    late[[3, 9]] = [150e-12, -500e-12]
    assert dll.lock_cycles(times, early, 50e-9, 100e-12, PERIOD, 6)[0] == 11
    assert dll.lock_cycles(times, late, 50e-9, 100e-12, PERIOD, 6)[0] == 11


def test_lock_cycles_fails_when_the_run_ends_outside():
    times = 50e-9 + PERIOD * np.arange(1, 21)
    errors = np.full(20, 10e-12)
    errors[-3] = 200e-12
    with pytest.raises(MeasurementError):
        dll.lock_cycles(times, errors, 50e-9, 100e-12, PERIOD, 6)
    with pytest.raises(MeasurementError):
        dll.lock_cycles([], [], 50e-9, 100e-12, PERIOD, 6)


def test_last_periods_takes_the_33_edges_that_end_on_the_last_reference_edge():
    ref = reference(12)
    edges = np.concatenate([r + 4e-9 * np.arange(8) for r in ref[:-1]] + [[ref[-1]]])
    window = dll.last_periods(edges, ref, 4, PERIOD)
    assert window.size == 33
    assert window[0] == pytest.approx(ref[-5])
    assert window[-1] == pytest.approx(ref[-1])


def test_last_periods_fails_on_a_missing_edge():
    ref = reference(12)
    edges = np.concatenate([r + 4e-9 * np.arange(8) for r in ref[:-1]] + [[ref[-1]]])
    with pytest.raises(MeasurementError):
        dll.last_periods(np.delete(edges, -10), ref, 4, PERIOD)
    with pytest.raises(MeasurementError):
        dll.last_periods([], ref, 4, PERIOD)


def test_stage_delay_is_the_line_delay_over_eight():
    assert dll.stage_delay([2e-9, 34e-9], [34e-9, 66e-9], 8) == pytest.approx(4e-9)
    assert dll.stage_delay([2e-9], [22e-9], 8) == pytest.approx(2.5e-9)


def test_stage_delay_fails_on_a_swapped_or_missing_edge():
    with pytest.raises(MeasurementError):
        dll.stage_delay([30e-9], [2e-9], 8)
    with pytest.raises(MeasurementError):
        dll.stage_delay([2e-9], [], 8)


def test_control_drift_is_the_span_of_the_control_at_one_phase():
    times = np.linspace(0, 200e-9, 2001)
    # 0.2 mV of ripple within each period on a ramp of 0.1 mV a period
    control = 0.4 + 0.1e-3 * times / PERIOD + 0.2e-3 * np.sin(2 * np.pi * times / PERIOD)
    instants = 10e-9 + PERIOD * np.arange(5)
    assert dll.control_drift(times, control, instants) == pytest.approx(0.4e-3, rel=1e-3)


def test_control_drift_takes_a_fall_as_a_rise():
    times = np.linspace(0, 200e-9, 2001)
    instants = 10e-9 + PERIOD * np.arange(5)
    rising = 0.4 + 2e-3 * times / 200e-9
    falling = 0.4 - 2e-3 * times / 200e-9
    assert dll.control_drift(times, rising, instants) == pytest.approx(1.28e-3, rel=1e-3)
    assert dll.control_drift(times, falling, instants) == pytest.approx(1.28e-3, rel=1e-3)


def test_control_drift_fails_on_missing_or_garbled_input():
    times = np.linspace(0, 200e-9, 2001)
    control = np.full(times.size, 0.4)
    with pytest.raises(MeasurementError):
        dll.control_drift(times, control, [10e-9])
    with pytest.raises(MeasurementError):
        dll.control_drift(times, control, [10e-9, 250e-9])
    with pytest.raises(MeasurementError):
        dll.control_drift(times, control[:-1], [10e-9, 42e-9])
    control[5] = np.nan
    with pytest.raises(MeasurementError):
        dll.control_drift(times, control, [10e-9, 42e-9])


def test_check_settled_fails_a_moving_control():
    dll.check_settled(0.1e-3, 0.3e-3)
    with pytest.raises(dll.NotSettled):
        dll.check_settled(0.4e-3, 0.3e-3)
    with pytest.raises(MeasurementError):
        dll.check_settled(0.5e-3, 0.3e-3)
    with pytest.raises(MeasurementError):
        dll.check_settled(float("nan"), 0.3e-3)


def test_delay_slope_and_control_for_meet_the_target_on_a_straight_line():
    # 70 ns of delay a volt through 32 ns at 0.42 V
    def delay(control):
        return 32e-9 + 70e-9 * (control - 0.42)
    for first, second in ((0.40, 0.45), (0.45, 0.40)):
        slope = delay_slope((first, delay(first)), (second, delay(second)))
        assert slope == pytest.approx(70e-9)
        assert control_for(second, delay(second), slope, 32e-9) == pytest.approx(0.42, abs=1e-9)


def test_control_for_moves_a_late_line_down_and_an_early_line_up():
    assert control_for(0.40, 32.7e-9, 70e-9, 32e-9) == pytest.approx(0.39)
    assert control_for(0.40, 31.3e-9, 70e-9, 32e-9) == pytest.approx(0.41)


def test_delay_slope_fails_where_the_delay_does_not_rise():
    with pytest.raises(MeasurementError):
        delay_slope((0.4, 33e-9), (0.5, 31e-9))
    with pytest.raises(MeasurementError):
        delay_slope((0.4, 33e-9), (0.4, 33e-9))
    with pytest.raises(MeasurementError):
        control_for(0.4, 33e-9, 0.0, 32e-9)


def test_line_delays_pair_the_kth_edges():
    ref = reference(5, start=0.2e-9)
    line = ref[:4] + np.array([31.5e-9, 32.2e-9, 32.6e-9, 32.7e-9])
    delays = line_delays(ref, line)
    assert delays.size == 4
    assert delays[0] == pytest.approx(31.5e-9)
    assert delays[-1] == pytest.approx(32.7e-9)


def test_line_delays_fail_on_missing_or_garbled_edges():
    ref = reference(5, start=0.2e-9)
    with pytest.raises(MeasurementError):
        line_delays(ref, [])
    with pytest.raises(MeasurementError):
        line_delays(ref, ref[:3] - 1e-9)
    with pytest.raises(MeasurementError):
        line_delays(ref[:1], ref[:1] + 70e-9)
