import math

import numpy as np
import pytest

from model import linear
from model import noise
from model.noise import NoiseError

F_LOW = 100e3
F_HIGH = 15e6


def offsets(points_per_decade=10):
    return np.logspace(3, 9, 6 * points_per_decade + 1)


# Integration

def test_flat_profile_gives_its_known_jitter():
    # -100 dBc/Hz flat: phi_rms = sqrt(2 x 1e-10 x 14.9 MHz) = 0.05459 rad, 8.688 ps at 1 GHz
    f = offsets()
    ssb = noise.ssb_from_dbc(np.full(f.shape, -100.0))
    assert noise.rms_phase_rad(f, ssb, F_LOW, F_HIGH) == pytest.approx(0.054589, rel=1e-4)
    assert noise.rms_jitter_s(f, ssb, 1e9, F_LOW, F_HIGH) == pytest.approx(8.6882e-12, rel=1e-4)


def test_falling_profile_gives_its_known_jitter():
    # -100 dBc/Hz at 1 MHz falling as 1/f^2: 2 x 1e-10 x 1e12 x (1/100 kHz - 1/15 MHz) = 1.9867e-3 rad^2
    f = offsets(3)
    ssb = 1e-10 * (1e6 / f) ** 2
    assert noise.rms_phase_rad(f, ssb, F_LOW, F_HIGH) == pytest.approx(0.044572, rel=1e-4)
    assert noise.rms_jitter_s(f, ssb, 1e9, F_LOW, F_HIGH) == pytest.approx(7.0939e-12, rel=1e-4)


def test_jitter_scales_with_carrier_period_not_cycles():
    f = offsets()
    ssb = noise.ssb_from_dbc(np.full(f.shape, -100.0))
    at_1ghz = noise.rms_jitter_s(f, ssb, 1e9, F_LOW, F_HIGH)
    at_500mhz = noise.rms_jitter_s(f, ssb, 500e6, F_LOW, F_HIGH)
    assert at_500mhz == pytest.approx(2 * at_1ghz, rel=1e-9)


def test_band_outside_the_spectrum_fails():
    f = np.logspace(5.5, 9, 20)
    with pytest.raises(NoiseError):
        noise.rms_phase_rad(f, np.full(f.shape, 1e-10), F_LOW, F_HIGH)


@pytest.mark.parametrize("garble", ["nan", "negative", "unsorted", "short"])
def test_garbled_spectrum_fails(garble):
    f = offsets()
    ssb = np.full(f.shape, 1e-10)
    if garble == "nan":
        ssb[5] = np.nan
    elif garble == "negative":
        ssb[5] = -1e-10
    elif garble == "unsorted":
        f = f[::-1].copy()
    else:
        f, ssb = f[:1], ssb[:1]
    with pytest.raises(NoiseError):
        noise.rms_phase_rad(f, ssb, F_LOW, F_HIGH)


# Impulse sensitivity function

def kicked_edges(isf, kicks=30, period=1e-9, spacing=9, charge=1e-16):
    """Rising edges of a ring whose phase steps by isf(x) charge at each kick, x its phase."""
    count = kicks * spacing + 12
    edges = np.arange(count) * period
    kick_times = []
    for k in range(kicks):
        edge = 4 + k * spacing
        x = 2 * math.pi * (k + 0.37) / kicks
        kick_times.append(edges[edge] + x / (2 * math.pi) * period)
        edges[edge + 1:] -= isf(x) * charge * period / (2 * math.pi)
    return edges, np.array(kick_times), charge


def test_isf_of_known_kicks():
    # Gamma / q_max = (0.2 + cos x + 0.5 sin 2x) x 1e14 rad/C: mean 0.2, rms sqrt(0.04 + 0.5 + 0.125)
    isf = lambda x: (0.2 + np.cos(x) + 0.5 * np.sin(2 * x)) * 1e14
    edges, kicks, charge = kicked_edges(isf)
    phases, values = noise.isf_from_kicks(edges, kicks, charge)
    assert values == pytest.approx(isf(phases), rel=1e-6, abs=1e8)
    mean, rms = noise.isf_moments(phases, values)
    assert mean == pytest.approx(0.2e14, abs=0.01e14)
    assert rms == pytest.approx(math.sqrt(0.665) * 1e14, rel=0.01)


def test_isf_sign_follows_the_edge_shift():
    # a kick that makes the edges earlier advances the phase
    edges, kicks, charge = kicked_edges(lambda x: np.full_like(np.asarray(x, float), 3e14))
    _, values = noise.isf_from_kicks(edges, kicks, charge)
    assert np.all(values > 0)
    edges, kicks, charge = kicked_edges(lambda x: np.full_like(np.asarray(x, float), -3e14))
    _, values = noise.isf_from_kicks(edges, kicks, charge)
    assert np.all(values < 0)


def test_too_few_kicks_fail():
    edges, kicks, charge = kicked_edges(lambda x: np.cos(x) * 1e14, kicks=10)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges, kicks, charge)


def test_kicks_too_close_fail():
    edges, kicks, charge = kicked_edges(lambda x: np.cos(x) * 1e14, spacing=5)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges, kicks, charge)


def test_phases_with_a_gap_fail():
    phases = np.linspace(0, math.pi, 30)
    with pytest.raises(NoiseError):
        noise.isf_moments(phases, np.cos(phases))


def test_garbled_edges_fail():
    edges, kicks, charge = kicked_edges(lambda x: np.cos(x) * 1e14)
    edges[50] = np.nan
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges, kicks, charge)
    with pytest.raises(NoiseError):
        noise.isf_from_kicks(edges[:5], kicks, charge)


# Sources

def test_ring_phase_noise_by_the_formula():
    # one node, Gamma/q_max 1e14 rad/C everywhere, 1e-24 A^2/Hz white at 1 MHz: L = 1e28 1e-24 / (8 pi^2 1e12)
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    isf = np.full(24, 1e14)
    density = noise.ring_phase_density(np.array([1e6]), phases, isf, np.full(24, 1e-24), np.zeros((24, 1)), 1)
    assert density[0] / 2 == pytest.approx(1e4 / (8 * math.pi ** 2 * 1e12), rel=1e-9)
    # six nodes give six times the noise
    six = noise.ring_phase_density(np.array([1e6]), phases, isf, np.full(24, 1e-24), np.zeros((24, 1)), 6)
    assert six[0] == pytest.approx(6 * density[0], rel=1e-12)


def test_stationary_noise_gives_rms_and_mean_of_the_isf():
    phases = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    isf = (0.2 + np.cos(phases)) * 1e14
    mean, rms = noise.isf_moments(phases, isf)
    f = np.array([1e5, 1e6])
    white = noise.ring_phase_density(f, phases, isf, np.full(48, 1e-24), np.zeros((48, 2)), 1)
    # the mean of Gamma^2 by straight segments, against the rms of a straight-segment Gamma
    assert white / 2 == pytest.approx(rms ** 2 * 1e-24 / (8 * math.pi ** 2 * f ** 2), rel=0.01)
    # flicker goes through the mean alone: 1e-22 A^2/Hz of it counts as 0.2^2 of its size
    flicker = noise.ring_phase_density(f, phases, isf, np.zeros(48), np.full((48, 2), 1e-22), 1)
    assert flicker / 2 == pytest.approx(mean ** 2 * 1e-22 / (8 * math.pi ** 2 * f ** 2), rel=1e-9)
    assert mean == pytest.approx(0.2e14, rel=0.01)


def test_noise_that_flows_where_the_isf_is_zero_adds_nothing():
    phases = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    isf = np.where(np.cos(phases) > 0, 1e14, 0.0)
    quiet = np.where(np.cos(phases) > 0, 0.0, 1e-24)
    density = noise.ring_phase_density(np.array([1e6]), phases, isf, quiet, np.zeros((48, 1)), 1)
    assert density[0] == 0.0


def test_ring_noise_of_mismatched_shapes_fails():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    with pytest.raises(NoiseError):
        noise.ring_phase_density(np.array([1e6]), phases, np.ones(24), np.ones(12), np.zeros((24, 1)), 1)


def test_periodic_interpolation_wraps_round_the_cycle():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 4.0])
    # half-way from 6.0 to 0.5 + 2 pi
    middle = 0.5 * (6.0 + 0.5 + 2 * math.pi)
    assert noise.periodic_interpolate([middle], phases, values)[0] == pytest.approx(2.5)
    assert noise.periodic_interpolate([3.0], phases, values)[0] == pytest.approx(2.5)


def test_white_floor_and_flicker_excess():
    f = np.logspace(3, 9, 61)
    density = 1e-23 * (1 + 1e6 / f)
    white, flicker = noise.split_white_flicker(f, density, 1e8, 1e9)
    assert white == pytest.approx(1e-23, rel=0.01)
    at_10khz = np.argmin(np.abs(f - 1e4))
    assert flicker[at_10khz] == pytest.approx(1e-21, rel=0.02)
    assert np.all(flicker[f >= 1e8] == 0)
    with pytest.raises(NoiseError):
        noise.split_white_flicker(f, density, 2e9, 3e9)


def test_edge_timing_is_noise_over_slew():
    density = noise.edge_timing_density(1e-16, 0.0, 1e10, 31.25e6)
    assert density == pytest.approx(1e-36)
    folded = noise.edge_timing_density(0.0, 1e-6, 1e10, 31.25e6)
    assert folded == pytest.approx(2e-6 / 31.25e6 / 1e20)


def test_pump_timing_scales_with_duty():
    # 1e-22 A^2/Hz for 1 % of a 31.25 MHz period at 100 uA: 1e-24 / (3125 A/s)^2
    assert noise.pump_timing_density(1e-22, 0.01, 1e-4, 31.25e6) == pytest.approx(1.024e-31)
    with pytest.raises(NoiseError):
        noise.pump_timing_density(1e-22, 0.0, 1e-4, 31.25e6)


def test_pump_timing_matches_the_continuous_pump_transfer():
    # the duty-averaged current through Z Kvco / s / (1 + G) gives the same output phase
    p = plan_loop()
    f = np.array([1e5, 1e6])
    density = 1e-22
    timing = noise.pump_timing_density(density, 0.01, p.icp_a, p.compare_hz)
    parts = noise.output_phase_density(f, p, timing={"pump": np.full(2, timing)})
    continuous = np.abs(linear.pump_to_output(f, p)) ** 2 * 0.01 * density
    assert parts["pump"] == pytest.approx(continuous, rel=0.02)


def plan_loop():
    return linear.Params(icp_a=88e-6, r_ohm=5e3, c1_f=58e-12, c2_f=2.4e-12, kvco_hz_per_v=1e9,
                         divide=32, compare_hz=31.25e6)


def test_ring_noise_is_high_passed_and_timing_low_passed():
    p = plan_loop()
    f = np.array([1e3, 1e9])
    parts = noise.output_phase_density(f, p, timing={"reference": np.ones(2)}, ring={"ring": np.ones(2)})
    assert parts["ring"][0] < 1e-4 and parts["ring"][1] == pytest.approx(1, rel=0.05)
    assert parts["reference"][0] == pytest.approx((2 * math.pi * p.output_hz) ** 2, rel=1e-3)
    assert parts["reference"][1] < 1e-3 * parts["reference"][0]


def test_jitter_by_source_adds_in_power():
    p = plan_loop()
    f = offsets()
    flat = np.full(f.shape, 1e-30)
    parts, total, _ = noise.jitter_by_source(f, p, F_LOW, F_HIGH, timing={"a": flat, "b": 3 * flat})
    assert parts["b"] == pytest.approx(math.sqrt(3) * parts["a"], rel=1e-9)
    assert total == pytest.approx(2 * parts["a"], rel=1e-9)


def test_a_source_given_twice_fails():
    f = offsets()
    with pytest.raises(NoiseError):
        noise.output_phase_density(f, plan_loop(), timing={"a": np.ones(f.shape)}, ring={"a": np.ones(f.shape)})


# Bench measurements

from benches import noise as bench_noise  # noqa: E402
from benches.measure import MeasurementError  # noqa: E402
from benches.sim import SimulationError  # noqa: E402


def trapezoid(period=1e-9, rise=40e-12, fall=20e-12, cycles=10, step=1e-12):
    """0 to 1.8 V clock with a rise of 1.8 V in rise and a fall in fall."""
    t = np.arange(0, cycles * period, step)
    phase = np.mod(t, period)
    high = period / 2
    v = np.where(phase < rise, phase / rise,
                 np.where(phase < high, 1.0, np.where(phase < high + fall, 1 - (phase - high) / fall, 0.0)))
    return t, 1.8 * v


def test_edge_slew_of_known_edges():
    # equal rise and fall of 1.8 V in 40 ps, then in 20 ps
    t, v = trapezoid(rise=40e-12, fall=40e-12)
    assert bench_noise.edge_slew(t, v, 0.9) == pytest.approx(1.8 / 40e-12, rel=1e-6)
    t, v = trapezoid(rise=20e-12, fall=20e-12)
    assert bench_noise.edge_slew(t, v, 0.9) == pytest.approx(1.8 / 20e-12, rel=1e-6)


def test_edge_slew_without_edges_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        bench_noise.edge_slew(t, np.full(t.shape, 1.8), 0.9)
    with pytest.raises(MeasurementError):
        bench_noise.edge_slew(t, np.full(t.shape[0] - 1, 1.8), 0.9)


def test_mid_level_of_a_swing():
    assert bench_noise.mid_level([1.2, 1.8, 1.5]) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        bench_noise.mid_level([1.0, 1.0, 1.0])


def test_frequency_step_of_known_edges():
    # 1 GHz, then 1.01 GHz from 50 ns: +10 MHz, and the reverse order gives -10 MHz
    before = np.arange(50) * 1e-9
    after = before[-1] + np.arange(1, 50) / 1.01e9
    edges = np.concatenate((before, after))
    assert bench_noise.frequency_step(edges, 49.5e-9, 1e-9) == pytest.approx(10e6, rel=1e-6)
    before = np.arange(50) / 1.01e9
    after = before[-1] + np.arange(1, 50) * 1e-9
    edges = np.concatenate((before, after))
    assert bench_noise.frequency_step(edges, before[-1] + 0.5e-9, 1e-9) == pytest.approx(-10e6, rel=1e-3)


def test_delay_step_of_known_edges():
    ring = np.arange(60) * 1e-9
    clk = ring + np.where(ring < 30e-9, 100e-12, 103e-12)
    assert bench_noise.delay_step(ring, clk, 29.5e-9, 1e-9) == pytest.approx(3e-12, rel=1e-6)
    clk = ring + np.where(ring < 30e-9, 103e-12, 100e-12)
    assert bench_noise.delay_step(ring, clk, 29.5e-9, 1e-9) == pytest.approx(-3e-12, rel=1e-6)


def test_step_without_edges_after_it_fails():
    ring = np.arange(30) * 1e-9
    with pytest.raises(MeasurementError):
        bench_noise.frequency_step(ring, 29.5e-9, 1e-9)


def test_kick_schedule_keeps_kicks_apart_and_covers_the_cycle():
    kicks, steps, stop = bench_noise.kick_schedule(1e-9)
    assert kicks.size == bench_noise.KICKS
    assert np.all(np.diff(kicks) > bench_noise.KICK_SPACING_CYCLES * 1e-9)
    phases = np.sort(np.mod(kicks - bench_noise.KICK_SETTLE_S - 0.5e-9, 1e-9) / 1e-9)
    assert np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))) < noise.LARGEST_PHASE_GAP
    assert kicks[-1] < steps[0] < steps[1] < steps[2] < stop


class FakeRun:
    def __init__(self, folder):
        self.folder = folder

    def wave(self, name):
        from benches.sim import read_wrdata
        return read_wrdata(self.folder / name)


def test_noise_spectrum_is_squared_from_its_file(tmp_path):
    (tmp_path / "node.txt").write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n")
    f, density = bench_noise.read_density(FakeRun(tmp_path), "node")
    assert density == pytest.approx([4e-18, 1e-18])


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n1e3\n", "frequency inoise_spectrum\n1e3 1\n1e4 1\n"])
def test_garbled_or_missing_noise_file_fails(tmp_path, text):
    if text:
        (tmp_path / "node.txt").write_text(text)
    with pytest.raises((SimulationError, ValueError)):
        bench_noise.read_density(FakeRun(tmp_path), "node")


def test_pump_duty_needs_the_reset_pulse():
    p = plan_loop()
    with pytest.raises(NoiseError):
        bench_noise.on_time_duty(p)


def test_cycle_points_of_a_known_wave():
    # v = sin of the phase after each rising edge, sampled at its sixteen points
    period = 1e-9
    t = np.linspace(0, 20e-9, 20001)
    v = np.sin(2 * math.pi * t / period)
    edges = np.arange(20) * period
    phases, points = bench_noise.cycle_points(t, {"node": v, "inverse": -v}, edges, period, 10e-9)
    assert phases.size == bench_noise.CYCLE_POINTS
    assert points["node"] == pytest.approx(np.sin(phases), abs=1e-4)
    assert points["inverse"] == pytest.approx(-np.sin(phases), abs=1e-4)


def test_cycle_points_without_whole_cycles_fail():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasurementError):
        bench_noise.cycle_points(t, {"node": np.sin(t)}, np.array([0.5e-9]), 1e-9, 1.2e-9)


def test_a_loop_off_1ghz_is_refused():
    p = linear.Params(icp_a=88e-6, r_ohm=5e3, c1_f=58e-12, c2_f=2.4e-12, kvco_hz_per_v=1e9,
                      divide=24, compare_hz=31.25e6)
    with pytest.raises(SimulationError):
        bench_noise.jitter_at_1ghz(None, p)
