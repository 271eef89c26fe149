import numpy as np
import pytest

from benches import measure
from benches.measure import MeasurementError


def square(frequency, duty=0.5, delay=0.0, stop=None, points=20000, edge=20e-12):
    """A trapezoid clock between 0 and 1.8 V."""
    stop = stop or 20 / frequency
    t = np.linspace(0, stop, points)
    phase = np.mod((t - delay) * frequency, 1.0)
    period = 1 / frequency
    rise = edge / period
    v = np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0, 1)
    return t, 1.8 * v


def test_frequency_of_a_known_clock():
    t, v = square(1e9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(1e9, rel=1e-3)
    t, v = square(250e6, stop=100e-9)
    assert measure.frequency(t, v, 0.9) == pytest.approx(250e6, rel=1e-3)


def test_rising_and_falling_edges_are_told_apart():
    t, v = square(100e6, duty=0.25, stop=50e-9, points=50001)
    rises = measure.crossings(t, v, 0.9, "rise")
    falls = measure.crossings(t, v, 0.9, "fall")
    assert rises[0] == pytest.approx(10e-12, abs=2e-12)
    assert falls[0] == pytest.approx(2.5e-9 + 10e-12, abs=2e-12)


def test_duty_of_a_quarter_and_three_quarters():
    t, v = square(200e6, duty=0.25, stop=100e-9, points=40001)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.25, abs=0.005)
    t, v = square(200e6, duty=0.75, stop=100e-9, points=40001)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.75, abs=0.005)


def test_pulse_duty_adds_both_pulses():
    t, up = square(250e6, duty=0.1, stop=40e-9, points=40001)
    _, dn = square(250e6, duty=0.05, delay=2e-9, stop=40e-9, points=40001)
    assert measure.pulse_duty(t, up, dn, 0.9, 4e-9, 36e-9) == pytest.approx(0.15, abs=0.005)


def test_phase_error_sign_follows_the_lagging_edge():
    reference = np.array([0.0, 32e-9, 64e-9])
    late = reference + 150e-12
    early = reference - 40e-12
    assert np.allclose(measure.phase_error(reference, late), 150e-12)
    assert np.allclose(measure.phase_error(reference, early), -40e-12)


def test_edge_spacing_error_finds_the_worst_either_way():
    nominal = 4e-9
    edges = np.arange(9) * nominal
    edges[3] += 50e-12
    assert measure.edge_spacing_error(edges, nominal) == pytest.approx(50e-12, rel=1e-6)
    edges = np.arange(9) * nominal
    edges[5] -= 120e-12
    edges[2] += 30e-12
    assert measure.edge_spacing_error(edges, nominal) == pytest.approx(120e-12, rel=1e-6)
    edges = np.arange(9) * nominal
    edges[2] -= 120e-12
    edges[5] += 30e-12
    assert measure.edge_spacing_error(edges, nominal) == pytest.approx(120e-12, rel=1e-6)


def test_tone_amplitude_of_a_known_ripple():
    t = np.linspace(0, 320e-9, 32001)
    v = 0.9 + 2e-3 * np.sin(2 * np.pi * 31.25e6 * t + 0.3) + 5e-3 * np.sin(2 * np.pi * 62.5e6 * t)
    assert measure.tone_amplitude(t, v, 31.25e6) == pytest.approx(2e-3, rel=0.01)
    assert measure.tone_amplitude(t, v, 62.5e6) == pytest.approx(5e-3, rel=0.01)


def test_spur_of_a_known_modulation():
    # 1 mV at 31.25 MHz through 1 GHz/V gives beta = 0.032 and a sideband of -35.9 dBc
    assert measure.spur_dbc(1e-3, 1e9, 31.25e6) == pytest.approx(20 * np.log10(0.016), abs=0.01)
    assert measure.spur_dbc(2e-3, -1e9, 31.25e6) == pytest.approx(20 * np.log10(0.032), abs=0.01)


def test_missing_and_garbled_inputs_fail():
    with pytest.raises(MeasurementError):
        measure.frequency(np.array([0.0, 1.0]), np.array([0.0, 0.0]), 0.9)
    with pytest.raises(MeasurementError):
        measure.crossings(np.arange(4.0), np.arange(3.0), 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings(np.array([0.0, 1.0, np.nan]), np.array([0.0, 1.0, 2.0]), 0.5)
    with pytest.raises(MeasurementError):
        measure.phase_error([], [1.0])
    with pytest.raises(MeasurementError):
        measure.edge_spacing_error([0.0, 1.0], 1.0)
    with pytest.raises(MeasurementError):
        measure.tone_amplitude(np.linspace(0, 1e-9, 10), np.zeros(10), 31.25e6)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(0.0, 1e9, 31.25e6)
    with pytest.raises(MeasurementError):
        measure.time_above(np.linspace(0, 1, 10), np.zeros(10), 0.5, 0.5, 2.0)


def ramp_load(rise_farads, fall_farads, swing=1.8):
    """A 100 ps ramp up at 2 ns and down at 6 ns, and the current of a load with a charge for each edge."""
    t = np.linspace(0, 10e-9, 20001)
    v = swing * (np.clip((t - 2e-9) / 100e-12, 0, 1) - np.clip((t - 6e-9) / 100e-12, 0, 1))
    slope = np.gradient(v, t)
    current = np.where(slope > 0, rise_farads, fall_farads) * slope
    return t, current, v


def test_switched_capacitance_of_a_capacitor():
    t, current, v = ramp_load(6e-15, 6e-15)
    assert measure.switched_capacitance(t, current, v, 1.8, 0, 0.5e-9, 1.2e-9) == pytest.approx(6e-15, rel=1e-3)
    t, current, v = ramp_load(12e-15, 12e-15)
    assert measure.switched_capacitance(t, current, v, 1.8, 0, 0.5e-9, 1.2e-9) == pytest.approx(12e-15, rel=1e-3)


def test_switched_capacitance_averages_rise_and_fall_in_either_order():
    t, current, v = ramp_load(4e-15, 8e-15)
    assert measure.switched_capacitance(t, current, v, 1.8, 0, 0.5e-9, 1.2e-9) == pytest.approx(6e-15, rel=1e-3)
    t, current, v = ramp_load(8e-15, 4e-15)
    assert measure.switched_capacitance(t, current, v, 1.8, 0, 0.5e-9, 1.2e-9) == pytest.approx(6e-15, rel=1e-3)


def test_switched_capacitance_fails_on_garbled_input():
    t, current, v = ramp_load(6e-15, 6e-15)
    with pytest.raises(measure.MeasurementError):
        measure.switched_capacitance(t, -current, v, 1.8, 0, 0.5e-9, 1.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.switched_capacitance(t, current, v, 1.8, 5e-9, 0.5e-9, 1.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.switched_capacitance(t, current, v, 0, 0, 0.5e-9, 1.2e-9)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.switched_capacitance(t, broken, v, 1.8, 0, 0.5e-9, 1.2e-9)
    with pytest.raises(measure.MeasurementError):
        measure.switched_capacitance(t, current[:-1], v, 1.8, 0, 0.5e-9, 1.2e-9)
