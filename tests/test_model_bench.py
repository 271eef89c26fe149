import math

import numpy as np
import pytest

from benches import blocks, model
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
    vctl, slope = blocks.lock_point(0.77, 1040e6, 0.83, 980e6, 1e9)
    assert vctl == pytest.approx(0.81)
    assert slope == pytest.approx(1e9)


def test_lock_point_needs_a_falling_straddling_pair():
    with pytest.raises(MeasurementError):
        blocks.lock_point(0.77, 980e6, 0.83, 1040e6, 1e9)
    with pytest.raises(MeasurementError):
        blocks.lock_point(0.77, 1040e6, 0.83, 1010e6, 1e9)
    with pytest.raises(MeasurementError):
        blocks.lock_point(0.83, 1040e6, 0.77, 980e6, 1e9)
    with pytest.raises(MeasurementError):
        blocks.lock_point(0.77, float("nan"), 0.83, 980e6, 1e9)
    with pytest.raises(MeasurementError):
        blocks.lock_point(0.77, None, 0.83, 980e6, 1e9)


# Filter fit

def impedance(f, r, c1, c2):
    return 1 / blocks.filter_admittance(f, r, c1, c2)


FREQUENCIES = np.logspace(4, 8, 41)


def test_filter_fit_recovers_the_plan_values():
    r, c1, c2, misfit = blocks.fit_filter(FREQUENCIES, impedance(FREQUENCIES, 5e3, 58e-12, 2.4e-12))
    assert r == pytest.approx(5e3, rel=1e-4)
    assert c1 == pytest.approx(58e-12, rel=1e-4)
    assert c2 == pytest.approx(2.4e-12, rel=1e-4)
    assert misfit < 1e-4


def test_filter_fit_tells_c1_from_c2():
    # the same total with the capacitors swapped moves the zero and the pole
    r, c1, c2, _ = blocks.fit_filter(FREQUENCIES, impedance(FREQUENCIES, 5e3, 2.4e-12, 58e-12))
    assert c1 == pytest.approx(2.4e-12, rel=1e-3)
    assert c2 == pytest.approx(58e-12, rel=1e-3)


def test_filter_fit_of_the_wide_resistance():
    parallel = 5e3 * 744 / 5744
    r, _, _, _ = blocks.fit_filter(FREQUENCIES, impedance(FREQUENCIES, parallel, 58e-12, 2.4e-12))
    assert r == pytest.approx(parallel, rel=1e-4)
    assert blocks.parallel_partner(5e3, r) == pytest.approx(744, rel=1e-3)
    with pytest.raises(MeasurementError):
        blocks.parallel_partner(5e3, 5e3)


def test_filter_fit_rejects_garbled_sweeps():
    z = impedance(FREQUENCIES, 5e3, 58e-12, 2.4e-12)
    with pytest.raises(MeasurementError):
        blocks.fit_filter(FREQUENCIES[:5], z[:5])
    with pytest.raises(MeasurementError):
        blocks.fit_filter(FREQUENCIES, z[:-1])
    broken = z.copy()
    broken[7] = np.nan
    with pytest.raises(MeasurementError):
        blocks.fit_filter(FREQUENCIES, broken)
    with pytest.raises(MeasurementError):
        blocks.fit_filter(FREQUENCIES[::-1], z[::-1])
    # a plain resistor is not R and C1 shunted by C2
    with pytest.raises(MeasurementError):
        blocks.fit_filter(FREQUENCIES, np.full(FREQUENCIES.size, 5e3 + 0j))
    # an extra pole that the network can't hold leaves a misfit
    with pytest.raises(MeasurementError):
        blocks.fit_filter(FREQUENCIES, z / (1 + 1j * FREQUENCIES / 3e6))


# Pump and PFD

def test_pump_current_is_the_mean_of_both_halves():
    assert blocks.pump_current(90e-6, 86e-6) == pytest.approx(88e-6)
    assert blocks.pump_current(86e-6, 90e-6) == pytest.approx(88e-6)
    with pytest.raises(MeasurementError):
        blocks.pump_current(88e-6, -88e-6)
    with pytest.raises(MeasurementError):
        blocks.pump_current(0.0, 88e-6)
    with pytest.raises(MeasurementError):
        blocks.pump_current(float("nan"), 88e-6)


def test_reset_width_of_equal_pulses():
    t, up = pulses([270e-12] * 3)
    _, dn = pulses([260e-12] * 3)
    assert blocks.reset_width(t, up, dn, 0.9) == pytest.approx(265e-12, abs=2e-12)
    assert blocks.reset_width(t, dn, up, 0.9) == pytest.approx(265e-12, abs=2e-12)


def test_reset_width_needs_pulses():
    t = np.linspace(0, 100e-9, 1001)
    flat = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        blocks.reset_width(t, flat, flat, 0.9)
    _, up = pulses([270e-12] * 3)
    with pytest.raises(MeasurementError):
        blocks.reset_width(t, up[:1001] * np.nan, flat, 0.9)


def test_code_bits():
    assert blocks.code_bits(44) == {"code_bit0": 0, "code_bit1": 0, "code_bit2": 1, "code_bit3": 1,
                                   "code_bit4": 0, "code_bit5": 1, "code_bit6": 0}
    with pytest.raises(SimulationError):
        blocks.code_bits(128)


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

def linear_ring(monkeypatch, lock=0.85, slope=1e9):
    calls = []

    def ring_at(bench, channel, band, vctl, psel):
        calls.append(round(vctl, 4))
        return 1e9 - slope * (vctl - lock)

    monkeypatch.setattr(blocks, "ring_at", ring_at)
    return calls


@pytest.mark.parametrize("predicted, runs", [(0.85, 2), (0.70, 4), (1.00, 4)])
def test_lock_slope_moves_its_pair_to_the_lock(monkeypatch, predicted, runs):
    calls = linear_ring(monkeypatch)
    vctl, slope = blocks.lock_slope(None, 2, 5, predicted, 1e9, 2)
    assert vctl == pytest.approx(0.85)
    assert slope == pytest.approx(1e9)
    assert len(calls) == runs


def test_lock_slope_fails_when_the_lock_is_out_of_reach(monkeypatch):
    linear_ring(monkeypatch, lock=1.5)
    with pytest.raises(MeasurementError):
        blocks.lock_slope(None, 2, 5, 0.85, 1e9, 2)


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
    narrow, wide = blocks.pump_currents(PumpBench(figures), 2, 44, 0.8)
    assert narrow == pytest.approx(88e-6)
    assert wide == pytest.approx(704e-6)


def test_pump_currents_missing_or_reversed_fail():
    figures = {"narrow_up_a": 90e-6, "narrow_dn_a": 86e-6, "wide_up_a": 700e-6}
    with pytest.raises(SimulationError):
        blocks.pump_currents(PumpBench(figures), 2, 44, 0.8)
    figures["wide_dn_a"] = -708e-6
    with pytest.raises(MeasurementError):
        blocks.pump_currents(PumpBench(figures), 2, 44, 0.8)


# Pump charge runs

def test_effective_halves_known_answer():
    # 40 uA up and 44 uA dn, 200 ps of 32 ns: the mean moves by 250 and 275 nA
    halves = blocks.effective_halves(5e-9, 5e-9 - 250e-9, 5e-9 + 275e-9, 200e-12, 32e-9)
    assert halves["narrow_up"] == pytest.approx(40e-6, rel=1e-6)
    assert halves["narrow_dn"] == pytest.approx(44e-6, rel=1e-6)
    # late and early swapped reads both halves reversed, which fails
    with pytest.raises(MeasurementError):
        blocks.effective_halves(5e-9, 5e-9 + 275e-9, 5e-9 - 250e-9, 200e-12, 32e-9)
    # a twice wider offset for the same currents reads half the halves
    halves = blocks.effective_halves(0.0, -250e-9, 275e-9, 400e-12, 32e-9)
    assert halves["narrow_up"] == pytest.approx(20e-6, rel=1e-6)


@pytest.mark.parametrize("values", [(float("nan"), -250e-9, 275e-9, 200e-12), (0.0, -250e-9, 275e-9, 0.0),
                                    (0.0, 0.0, 275e-9, 200e-12)])
def test_effective_halves_refuse_garbled_or_dead_input(values):
    with pytest.raises(MeasurementError):
        blocks.effective_halves(*values)


def test_effective_current_is_the_mean_of_the_halves():
    # the halves above, 40 and 44 uA, whatever the on-time run read
    assert blocks.effective_current(5e-9 - 250e-9, 5e-9 + 275e-9, 200e-12, 32e-9) == pytest.approx(42e-6, rel=1e-6)
    halves = blocks.effective_halves(-3e-9, -3e-9 - 250e-9, -3e-9 + 275e-9, 200e-12, 32e-9)
    assert blocks.effective_current(-3e-9 - 250e-9, -3e-9 + 275e-9, 200e-12, 32e-9) == \
        pytest.approx(0.5 * (halves["narrow_up"] + halves["narrow_dn"]), rel=1e-9)
    # twice the offset for the same charge is half the current
    assert blocks.effective_current(-250e-9, 275e-9, 400e-12, 32e-9) == pytest.approx(21e-6, rel=1e-6)


@pytest.mark.parametrize("values", [(275e-9, -250e-9, 200e-12), (0.0, 0.0, 200e-12), (-250e-9, 275e-9, -200e-12),
                                    (-250e-9, float("nan"), 200e-12), (-250e-9, 275e-9, 0.0)])
def test_effective_current_refuses_swapped_dead_or_garbled_input(values):
    # the first is late and early swapped
    with pytest.raises(MeasurementError):
        blocks.effective_current(*values)


def ramped(phase, start, stop, edge=10e-12):
    """1 from start to stop at half height, with straight edges, else 0."""
    return np.clip((phase - start) / edge + 0.5, 0, 1) * np.clip((stop - phase) / edge + 0.5, 0, 1)


def test_window_mean_known_answer():
    # 10 nA with a 50 uA pulse of 200 ps in each 32 ns cycle
    t = np.linspace(0, 96e-9, 96001)
    current = 50e-6 * ramped(np.mod(t - 4e-9, 32e-9), 4e-9, 4.2e-9) + 10e-9
    assert blocks.window_mean(t, current, 24e-9, 64e-9) == pytest.approx(10e-9 + 50e-6 * 200e-12 / 32e-9, rel=1e-3)
    # a window between the pulses holds the leakage alone
    assert blocks.window_mean(t, current, 10e-9, 20e-9) == pytest.approx(10e-9, rel=1e-9)


@pytest.mark.parametrize("start, length", [(-1e-9, 32e-9), (80e-9, 32e-9), (0.0, 0.0)])
def test_window_mean_must_lie_in_the_record(start, length):
    t = np.linspace(0, 96e-9, 961)
    with pytest.raises(MeasurementError):
        blocks.window_mean(t, np.zeros_like(t), start, length)


def test_window_mean_refuses_garbled_records():
    t = np.linspace(0, 96e-9, 961)
    with pytest.raises(MeasurementError):
        blocks.window_mean(t, np.zeros(960), 0.0, 32e-9)
    current = np.zeros_like(t)
    current[5] = np.nan
    with pytest.raises(MeasurementError):
        blocks.window_mean(t, current, 0.0, 32e-9)
    with pytest.raises(MeasurementError):
        blocks.window_mean(t[::-1], np.zeros_like(t), 0.0, 32e-9)


class ChargeRun:
    def __init__(self, wave):
        self.folder = "run"
        self.cpu_s = 2.0
        self._wave = wave

    def wave(self, name):
        assert name == "charge.txt"
        return self._wave


class ChargeBench:
    """Stands in for the charge deck: up sinks UP and dn sources DN for the offset, after the PFD's shared reset.

    The first cycle starts with a large current, which a window that took it in would read.
    """
    corner = Corner()
    UP = 54e-6
    DN = 52e-6
    LEAK = 18e-9
    RESET = 270e-12

    def __init__(self, swapped=False, drop=None):
        self.swapped = swapped
        self.drop = drop
        self.bodies = []

    def run(self, tag, body):
        self.bodies.append(body)
        params = dict(line.split()[1].split("=") for line in body.splitlines() if line.startswith(".param"))
        offset = float(params["narrow_offset"])
        if self.swapped:
            offset = -offset
        stop = float(next(line.split()[2] for line in body.splitlines() if line.startswith("tran")))
        period = float(params["period"])
        t = np.linspace(0, stop, int(round(stop / 1e-12)) + 1)
        # each cycle's pulses from a quarter period in, clear of the cycle's start
        phase = np.mod(t - period / 8, period)
        rise = period / 8
        # both pulses last the reset, the late side's longer by the offset
        up_width = self.RESET + max(offset, 0.0)
        dn_width = self.RESET + max(-offset, 0.0)
        up = 1.8 * ramped(phase, rise, rise + up_width)
        dn = 1.8 * ramped(phase, rise, rise + dn_width)
        # the shared reset's charges cancel, and the longer pulse's half acts alone beyond it
        current = np.full_like(t, self.LEAK)
        if offset > 0:
            current -= self.UP * ramped(phase, rise + self.RESET, rise + up_width)
        elif offset < 0:
            current += self.DN * ramped(phase, rise + self.RESET, rise + dn_width)
        current = current + 1e-3 * ramped(t, 1e-9, 5e-9)
        wave = {"time": t, "v(up_narrow)": up, "v(dn_narrow)": dn, "i(vprobe)": current}
        if self.drop:
            wave.pop(self.drop)
        return ChargeRun(wave)


@pytest.mark.parametrize("form", [blocks.CHARGE_FULL, blocks.CHARGE_LOOP])
def test_pump_charge_known_answer(form):
    bench = ChargeBench()
    charge, cpu_s = blocks.pump_charge(bench, 24, 0.97, form=form)
    assert charge["offset_current"] == pytest.approx(18e-9, rel=1e-3)
    assert charge["reset_width"] == pytest.approx(270e-12, abs=2e-12)
    assert cpu_s == 2.0
    late, _ = blocks.pump_charge(bench, 24, 0.97, narrow_offset=200e-12, form=form)
    assert late["offset_current"] == pytest.approx(18e-9 - 54e-6 * 200e-12 / 32e-9, rel=1e-3)
    assert ".param code_bit3=1" in bench.bodies[0] and ".param control=0.97" in bench.bodies[0]


def test_pump_gain_known_answer():
    bench = ChargeBench()
    icp, cpu_s = blocks.pump_gain(bench, 0, 24, 0.97)
    assert icp == pytest.approx(53e-6, rel=1e-3)
    assert cpu_s == 4.0
    assert len(bench.bodies) == 2


def test_pump_gain_with_late_and_early_swapped_fails():
    with pytest.raises(MeasurementError):
        blocks.pump_gain(ChargeBench(swapped=True), 0, 24, 0.97)


@pytest.mark.parametrize("drop", ["i(vprobe)", "v(up_narrow)", "time"])
def test_pump_charge_with_a_missing_column_fails(drop):
    with pytest.raises(SimulationError):
        blocks.pump_charge(ChargeBench(drop=drop), 24, 0.97)


def test_pump_charge_needs_a_settling_and_a_measured_cycle():
    for form in (blocks.ChargeForm(0, 1, 20e-12), blocks.ChargeForm(1, 0, 20e-12), blocks.ChargeForm(1, 1, 0.0)):
        with pytest.raises(SimulationError):
            blocks.pump_charge(ChargeBench(), 24, 0.97, form=form)


# The calibration's runs that the parameter set takes

def test_calibration_rings_are_every_run_of_the_calibration():
    from benches import calibration
    made = {}

    def measure_at(band, vctl):
        made[(band, vctl)] = 1.2e9 * 1.08 ** band * (1 - 0.45 * vctl)
        return made[(band, vctl)]

    choice = calibration.choose_band(measure_at, 1e9, 1.8)
    rings = model.calibration_rings(choice, 1.8)
    assert rings == made
    # search at bands 4, 6 and 5, then the walk down from band 5 to band 3
    assert len(rings) == len(choice.searched) + 2 * len(choice.candidates) == 9
    # the taps' own voltages, as the set's table holds them
    assert {v for _, v in rings} == set(calibration.tap_voltages(1.8))


def test_given_runs_wait_for_every_channels_calibration():
    from concurrent.futures import Future
    from benches import calibration, parameter_sets

    def measure_at(band, vctl):
        return 500e6 * 1.2 ** band * math.exp(-(vctl - 0.8))

    def slower(band, vctl):
        return 0.99 * measure_at(band, vctl)

    calibrated = [Future() for _ in blocks.CHANNELS]
    given = model.given_runs(270e-12, calibrated, 1.8)
    assert given.reset_width == 270e-12
    choices = [calibration.choose_band(measure_at, target, 1.8) for target in (500e6, 750e6, 1e9)]
    for channel in (0, 1):
        calibrated[channel].set_result(choices[channel])
    # the set's channel last: the rings wait for it
    pending = given.rings
    calibrated[parameter_sets.SET_CHANNEL].set_result(choices[parameter_sets.SET_CHANNEL])
    merged = {}
    for choice in choices:
        merged.update(model.calibration_rings(choice, 1.8))
    assert pending() == merged
    assert len(merged) > len(model.calibration_rings(choices[2], 1.8))
    # where two calibrations ran the same band and vctl, the set's channel's run is taken, in either order
    for first, second in ((measure_at, slower), (slower, measure_at)):
        calibrated = [Future() for _ in blocks.CHANNELS]
        calibrated[0].set_result(calibration.choose_band(first, 1e9, 1.8))
        calibrated[1].set_result(calibration.choose_band(first, 750e6, 1.8))
        calibrated[2].set_result(calibration.choose_band(second, 1e9, 1.8))
        rings = model.given_runs(270e-12, calibrated, 1.8).rings()
        own = [model.calibration_rings(calibrated[c].result(), 1.8) for c in range(3)]
        assert set(rings) == set(own[0]) | set(own[1]) | set(own[2])
        assert set(own[0]) & set(own[2])
        for key, hz in rings.items():
            source = 2 if key in own[2] else 0 if key in own[0] else 1
            assert hz == own[source][key]
    # a calibration that failed fails the set, whichever channel it was
    for channel in range(len(blocks.CHANNELS)):
        calibrated = [Future() for _ in blocks.CHANNELS]
        for other in range(len(blocks.CHANNELS)):
            if other != channel:
                calibrated[other].set_result(choices[other])
        calibrated[channel].set_exception(MeasurementError("no band"))
        with pytest.raises(MeasurementError):
            model.given_runs(270e-12, calibrated, 1.8).rings()
