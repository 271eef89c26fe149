import numpy as np
import pytest

from benches import model
from benches.measure import MeasurementError
from benches.sim import SimulationError


def pulses(widths, period=32e-9, edge=20e-12, points=200001, level=1.8, start=8e-9):
    """Trapezoid pulses, one each period, with the given widths at half height."""
    t = np.linspace(0, period * (len(widths) + 1), points)
    v = np.zeros_like(t)
    for k, width in enumerate(widths):
        rise_at = start + period * k
        rise = np.clip((t - rise_at) / edge + 0.5, 0, 1)
        fall = np.clip((rise_at + width - t) / edge + 0.5, 0, 1)
        v = np.maximum(v, level * np.minimum(rise, fall))
    return t, v


# Lock point

def test_lock_point_on_a_straight_line():
    # 1040 MHz at 0.77 V and 980 MHz at 0.83 V put 1 GHz at 0.81 V with 1 GHz/V
    vctl, slope = model.lock_point(0.77, 1040e6, 0.83, 980e6, 1e9)
    assert vctl == pytest.approx(0.81)
    assert slope == pytest.approx(1e9)


def test_lock_point_needs_a_falling_straddling_pair():
    with pytest.raises(MeasurementError):
        model.lock_point(0.77, 980e6, 0.83, 1040e6, 1e9)
    with pytest.raises(MeasurementError):
        model.lock_point(0.77, 1040e6, 0.83, 1010e6, 1e9)
    with pytest.raises(MeasurementError):
        model.lock_point(0.83, 1040e6, 0.77, 980e6, 1e9)
    with pytest.raises(MeasurementError):
        model.lock_point(0.77, float("nan"), 0.83, 980e6, 1e9)
    with pytest.raises(MeasurementError):
        model.lock_point(0.77, None, 0.83, 980e6, 1e9)


# Filter fit

def impedance(f, r, c1, c2):
    return 1 / model.filter_admittance(f, r, c1, c2)


FREQUENCIES = np.logspace(4, 8, 41)


def test_filter_fit_recovers_the_plan_values():
    r, c1, c2, misfit = model.fit_filter(FREQUENCIES, impedance(FREQUENCIES, 5e3, 58e-12, 2.4e-12))
    assert r == pytest.approx(5e3, rel=1e-4)
    assert c1 == pytest.approx(58e-12, rel=1e-4)
    assert c2 == pytest.approx(2.4e-12, rel=1e-4)
    assert misfit < 1e-4


def test_filter_fit_tells_c1_from_c2():
    # the same total with the capacitors swapped moves the zero and the pole
    r, c1, c2, _ = model.fit_filter(FREQUENCIES, impedance(FREQUENCIES, 5e3, 2.4e-12, 58e-12))
    assert c1 == pytest.approx(2.4e-12, rel=1e-3)
    assert c2 == pytest.approx(58e-12, rel=1e-3)


def test_filter_fit_of_the_wide_resistance():
    parallel = 5e3 * 744 / 5744
    r, _, _, _ = model.fit_filter(FREQUENCIES, impedance(FREQUENCIES, parallel, 58e-12, 2.4e-12))
    assert r == pytest.approx(parallel, rel=1e-4)
    assert model.parallel_partner(5e3, r) == pytest.approx(744, rel=1e-3)
    with pytest.raises(MeasurementError):
        model.parallel_partner(5e3, 5e3)


def test_filter_fit_rejects_garbled_sweeps():
    z = impedance(FREQUENCIES, 5e3, 58e-12, 2.4e-12)
    with pytest.raises(MeasurementError):
        model.fit_filter(FREQUENCIES[:5], z[:5])
    with pytest.raises(MeasurementError):
        model.fit_filter(FREQUENCIES, z[:-1])
    broken = z.copy()
    broken[7] = np.nan
    with pytest.raises(MeasurementError):
        model.fit_filter(FREQUENCIES, broken)
    with pytest.raises(MeasurementError):
        model.fit_filter(FREQUENCIES[::-1], z[::-1])
    # a plain resistor is not R and C1 shunted by C2
    with pytest.raises(MeasurementError):
        model.fit_filter(FREQUENCIES, np.full(FREQUENCIES.size, 5e3 + 0j))
    # an extra pole that the network can't hold leaves a misfit
    with pytest.raises(MeasurementError):
        model.fit_filter(FREQUENCIES, z / (1 + 1j * FREQUENCIES / 3e6))


# Pump and PFD

def test_pump_current_is_the_mean_of_both_halves():
    assert model.pump_current(90e-6, 86e-6) == pytest.approx(88e-6)
    assert model.pump_current(86e-6, 90e-6) == pytest.approx(88e-6)
    with pytest.raises(MeasurementError):
        model.pump_current(88e-6, -88e-6)
    with pytest.raises(MeasurementError):
        model.pump_current(0.0, 88e-6)
    with pytest.raises(MeasurementError):
        model.pump_current(float("nan"), 88e-6)


def test_reset_width_of_equal_pulses():
    t, up = pulses([270e-12] * 3)
    _, dn = pulses([260e-12] * 3)
    assert model.reset_width(t, up, dn, 0.9) == pytest.approx(265e-12, abs=2e-12)
    assert model.reset_width(t, dn, up, 0.9) == pytest.approx(265e-12, abs=2e-12)


def test_reset_width_needs_pulses():
    t = np.linspace(0, 100e-9, 1001)
    flat = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        model.reset_width(t, flat, flat, 0.9)
    _, up = pulses([270e-12] * 3)
    with pytest.raises(MeasurementError):
        model.reset_width(t, up[:1001] * np.nan, flat, 0.9)


def test_code_bits():
    assert model.code_bits(44) == {"code_bit0": 0, "code_bit1": 0, "code_bit2": 1, "code_bit3": 1,
                                   "code_bit4": 0, "code_bit5": 1, "code_bit6": 0}
    with pytest.raises(SimulationError):
        model.code_bits(128)


# Worst channel

def test_worst_channel_in_both_orders():
    values = [2.1, 1.4, 3.3]
    assert model.worst(values, "low") == (1, 1.4)
    assert model.worst(values, "high") == (2, 3.3)
    assert model.worst(values[::-1], "low") == (1, 1.4)
    assert model.worst(values[::-1], "high") == (0, 3.3)
    assert model.worst([3.3, 2.1, 1.4], "low") == (2, 1.4)


def test_worst_channel_of_missing_or_garbled_values():
    with pytest.raises(MeasurementError):
        model.worst([], "low")
    with pytest.raises(MeasurementError):
        model.worst([2.1, float("nan"), 3.3], "high")
    with pytest.raises(MeasurementError):
        model.worst([2.1, 3.3], "middle")


# Lock point search on a ring that falls 1 GHz/V through 1 GHz at 0.85 V

class Prediction:
    band = 2

    def __init__(self, lock_vctl):
        self.lock_vctl = lock_vctl


def linear_ring(monkeypatch, lock=0.85, slope=1e9):
    calls = []

    def ring_at(bench, channel, band, vctl, psel):
        calls.append(round(vctl, 4))
        return 1e9 - slope * (vctl - lock)

    monkeypatch.setattr(model, "ring_at", ring_at)
    return calls


@pytest.mark.parametrize("predicted, runs", [(0.85, 2), (0.70, 4), (1.00, 4)])
def test_lock_slope_moves_its_pair_to_the_lock(monkeypatch, predicted, runs):
    calls = linear_ring(monkeypatch)
    vctl, slope = model.lock_slope(None, 2, Prediction(predicted), 1e9, 2)
    assert vctl == pytest.approx(0.85)
    assert slope == pytest.approx(1e9)
    assert len(calls) == runs


def test_lock_slope_fails_when_the_lock_is_out_of_reach(monkeypatch):
    linear_ring(monkeypatch, lock=1.5)
    with pytest.raises(MeasurementError):
        model.lock_slope(None, 2, Prediction(0.85), 1e9, 2)


class Corner:
    vdd = 1.8


class Run:
    def __init__(self, figures):
        self.figures = figures
        self.folder = "run"
        self.cpu_s = 1.0


class PumpBench:
    corner = Corner()

    def __init__(self, figures):
        self.figures = figures

    def run(self, tag, body):
        assert ".param code_bit2=1" in body and ".param control=0.8" in body
        return Run(self.figures)


def test_pump_currents_from_the_run():
    figures = {"narrow_up_a": 90e-6, "narrow_dn_a": 86e-6, "wide_up_a": 700e-6, "wide_dn_a": 708e-6}
    narrow, wide = model.pump_currents(PumpBench(figures), 2, 44, 0.8)
    assert narrow == pytest.approx(88e-6)
    assert wide == pytest.approx(704e-6)


def test_pump_currents_missing_or_reversed_fail():
    figures = {"narrow_up_a": 90e-6, "narrow_dn_a": 86e-6, "wide_up_a": 700e-6}
    with pytest.raises(SimulationError):
        model.pump_currents(PumpBench(figures), 2, 44, 0.8)
    figures["wide_dn_a"] = -708e-6
    with pytest.raises(MeasurementError):
        model.pump_currents(PumpBench(figures), 2, 44, 0.8)
