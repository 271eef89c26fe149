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


def test_isf_of_kicks_at_the_bench_spacing():
    # the bench's kicks, taking turns on the node types, come this many cycles apart
    isf = lambda x: (0.2 + np.cos(x)) * 1e14
    edges, kicks, charge = kicked_edges(isf, spacing=bench_noise_spacing())
    phases, values = noise.isf_from_kicks(edges, kicks, charge)
    assert values == pytest.approx(isf(phases), rel=1e-6, abs=1e8)


def straddled_edges(value=2e14, kicks=24, period=1e-9, spacing=9, charge=1e-16, after_edge=2e-12):
    """Edges of kicks centred after_edge past an edge, which moves by half the step, the later ones by all of it."""
    edges = np.arange(kicks * spacing + 14) * period
    kick_times = []
    for k in range(kicks):
        edge = 5 + k * spacing
        kick_times.append(edges[edge] + after_edge)
        step = value * charge * period / (2 * math.pi)
        edges[edge] -= 0.5 * step
        edges[edge + 1:] -= step
    return edges, np.array(kick_times), charge


def test_isf_of_a_kick_across_an_edge():
    # 20 ps kicks centred 2 ps after an edge: the width leaves that edge out of the fit
    edges, kicks, charge = straddled_edges()
    _, values = noise.isf_from_kicks(edges, kicks, charge, kick_width_s=20e-12)
    assert values == pytest.approx(np.full(kicks.size, 2e14), rel=1e-6)
    # without it the half-moved edge falls in the fit before the kick
    _, values = noise.isf_from_kicks(edges, kicks, charge)
    assert np.all(np.abs(values / 2e14 - 1) > 0.05)


def test_kick_width_of_a_period_or_negative_fails():
    edges, kicks, charge = straddled_edges()
    for width in (-1e-12, 1e-9):
        with pytest.raises(NoiseError):
            noise.isf_from_kicks(edges, kicks, charge, kick_width_s=width)


def bench_noise_spacing():
    from benches import noise_budget
    return noise_budget.KICK_SPACING_CYCLES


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
from benches import noise_budget  # noqa: E402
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
    assert noise_budget.edge_slew(t, v, 0.9) == pytest.approx(1.8 / 40e-12, rel=1e-6)
    t, v = trapezoid(rise=20e-12, fall=20e-12)
    assert noise_budget.edge_slew(t, v, 0.9) == pytest.approx(1.8 / 20e-12, rel=1e-6)


def test_edge_slew_of_one_direction():
    # rise of 1.8 V in 40 ps, fall in 20 ps: each direction gives its own, swapped they differ by 2
    t, v = trapezoid(rise=40e-12, fall=20e-12)
    assert noise_budget.edge_slew(t, v, 0.9, "rise") == pytest.approx(1.8 / 40e-12, rel=1e-6)
    assert noise_budget.edge_slew(t, v, 0.9, "fall") == pytest.approx(1.8 / 20e-12, rel=1e-6)
    t, v = trapezoid(rise=20e-12, fall=40e-12)
    assert noise_budget.edge_slew(t, v, 0.9, "rise") == pytest.approx(1.8 / 20e-12, rel=1e-6)
    assert noise_budget.edge_slew(t, v, 0.9, "fall") == pytest.approx(1.8 / 40e-12, rel=1e-6)


def test_edge_slew_of_both_directions_is_the_slower_edge():
    # rise in 40 ps and fall in 20 ps, then the other way round: the 40 ps edge either way
    t, v = trapezoid(rise=40e-12, fall=20e-12)
    assert noise_budget.edge_slew(t, v, 0.9) == pytest.approx(1.8 / 40e-12, rel=1e-6)
    t, v = trapezoid(rise=20e-12, fall=40e-12)
    assert noise_budget.edge_slew(t, v, 0.9) == pytest.approx(1.8 / 40e-12, rel=1e-6)
    # one more edge of one kind leaves it there
    t, v = trapezoid(rise=20e-12, fall=40e-12, cycles=10)
    keep = t < 9.3e-9
    assert noise_budget.edge_slew(t[keep], v[keep], 0.9) == pytest.approx(1.8 / 40e-12, rel=1e-6)


def test_edge_slew_of_an_unknown_direction_or_one_edge_fails():
    t, v = trapezoid(rise=40e-12, fall=20e-12)
    with pytest.raises(MeasurementError):
        noise_budget.edge_slew(t, v, 0.9, "up")
    # one rising edge alone
    t, v = trapezoid(cycles=1)
    with pytest.raises(MeasurementError):
        noise_budget.edge_slew(t, v, 0.9, "rise")


def test_edge_slew_without_edges_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        noise_budget.edge_slew(t, np.full(t.shape, 1.8), 0.9)
    with pytest.raises(MeasurementError):
        noise_budget.edge_slew(t, np.full(t.shape[0] - 1, 1.8), 0.9)


def test_mid_level_of_a_swing():
    assert noise_budget.mid_level([1.2, 1.8, 1.5]) == pytest.approx(1.5)
    with pytest.raises(MeasurementError):
        noise_budget.mid_level([1.0, 1.0, 1.0])


def test_frequency_step_of_known_edges():
    # 1 GHz, then 1.01 GHz from 50 ns: +10 MHz, and the reverse order gives -10 MHz
    before = np.arange(50) * 1e-9
    after = before[-1] + np.arange(1, 50) / 1.01e9
    edges = np.concatenate((before, after))
    assert noise_budget.frequency_step(edges, 49.5e-9, 1e-9) == pytest.approx(10e6, rel=1e-6)
    before = np.arange(50) / 1.01e9
    after = before[-1] + np.arange(1, 50) * 1e-9
    edges = np.concatenate((before, after))
    assert noise_budget.frequency_step(edges, before[-1] + 0.5e-9, 1e-9) == pytest.approx(-10e6, rel=1e-3)


def test_delay_step_of_known_edges():
    ring = np.arange(60) * 1e-9
    clk = ring + np.where(ring < 30e-9, 100e-12, 103e-12)
    assert noise_budget.delay_step(ring, clk, 29.5e-9, 1e-9) == pytest.approx(3e-12, rel=1e-6)
    clk = ring + np.where(ring < 30e-9, 103e-12, 100e-12)
    assert noise_budget.delay_step(ring, clk, 29.5e-9, 1e-9) == pytest.approx(-3e-12, rel=1e-6)


def test_step_without_edges_after_it_fails():
    ring = np.arange(30) * 1e-9
    with pytest.raises(MeasurementError):
        noise_budget.frequency_step(ring, 29.5e-9, 1e-9)


def test_kick_schedule_keeps_kicks_apart_and_covers_the_cycle_for_each_type():
    kicks, kind, steps, stop = noise_budget.kick_schedule(1e-9, types=2, steps=3)
    assert kicks.size == 2 * noise_budget.KICKS
    assert np.all(np.diff(kicks) > (noise_budget.KICK_SPACING_CYCLES - 1e-6) * 1e-9)
    # the types take turns
    assert list(kind[:4]) == [0, 1, 0, 1]
    for k in range(2):
        phases = np.sort(np.mod(kicks[kind == k] - noise_budget.KICK_SETTLE_S - 0.5e-9, 1e-9) / 1e-9)
        assert phases.size == noise_budget.KICKS
        assert np.max(np.diff(np.concatenate((phases, [phases[0] + 1])))) < noise.LARGEST_PHASE_GAP
    assert steps.size == 3
    assert kicks[-1] < steps[0] < steps[1] < steps[2] < stop


def test_kick_schedule_without_steps_ends_after_the_last_kick_settles():
    kicks, _, steps, stop = noise_budget.kick_schedule(1e-9, types=2, steps=0)
    assert steps.size == 0
    edges_after = (stop - kicks[-1]) / 1e-9
    settle_and_fit = noise_budget.SETTLE_EDGES + noise_budget.FIT_EDGES
    assert settle_and_fit < edges_after < settle_and_fit + 3


class FakeRun:
    def __init__(self, folder):
        self.folder = folder

    def wave(self, name):
        from benches.sim import read_wrdata
        return read_wrdata(self.folder / name)


def test_noise_spectrum_is_squared_from_its_file(tmp_path):
    (tmp_path / "node.txt").write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n")
    f, density = noise_budget.read_density(FakeRun(tmp_path), "node")
    assert density == pytest.approx([4e-18, 1e-18])


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n1e3\n", "frequency inoise_spectrum\n1e3 1\n1e4 1\n"])
def test_garbled_or_missing_noise_file_fails(tmp_path, text):
    if text:
        (tmp_path / "node.txt").write_text(text)
    with pytest.raises((SimulationError, ValueError)):
        noise_budget.read_density(FakeRun(tmp_path), "node")


def test_pump_duty_needs_the_reset_pulse():
    p = plan_loop()
    with pytest.raises(NoiseError):
        noise_budget.on_time_duty(p)


def test_cycle_points_of_a_known_wave():
    # v = sin of the phase after each rising edge, sampled at its sixteen points
    period = 1e-9
    t = np.linspace(0, 20e-9, 20001)
    v = np.sin(2 * math.pi * t / period)
    edges = np.arange(20) * period
    phases, points = noise_budget.cycle_points(t, {"node": v, "inverse": -v}, edges, period, 10e-9)
    assert phases.size == noise_budget.CYCLE_POINTS
    assert points["node"] == pytest.approx(np.sin(phases), abs=1e-4)
    assert points["inverse"] == pytest.approx(-np.sin(phases), abs=1e-4)


def test_cycle_points_without_whole_cycles_fail():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasurementError):
        noise_budget.cycle_points(t, {"node": np.sin(t)}, np.array([0.5e-9]), 1e-9, 1.2e-9)


def test_a_loop_off_1ghz_is_refused():
    p = linear.Params(icp_a=88e-6, r_ohm=5e3, c1_f=58e-12, c2_f=2.4e-12, kvco_hz_per_v=1e9,
                      divide=24, compare_hz=31.25e6)
    with pytest.raises(SimulationError):
        noise_budget.jitter_at_1ghz(None, p)


# Ring nodes

def test_every_ring_node_counts_once_in_one_type():
    nodes = sorted(node for kind in noise_budget.RING_NODE_TYPES.values() for node in kind.like)
    assert nodes == sorted({node for stage in noise_budget.RING_STAGES for node in stage})
    assert len(nodes) == 6
    for name, kind in noise_budget.RING_NODE_TYPES.items():
        assert kind.kicked in kind.like and kind.load in noise_budget.RING_LOADS
        assert bench_noise.SYMMETRY_NODES[name] in kind.like and bench_noise.SYMMETRY_NODES[name] != kind.kicked
        # one stage's outputs make a type
        assert noise_budget.driver(kind.like[0])[0] == noise_budget.driver(kind.like[1])[0]


def test_driver_of_each_node_type():
    # outp is the third stage's n output (the stage is crossed), stage1p the first stage's p output
    assert noise_budget.driver("outp") == (("stage2p", "stage2n", "outn", "outp"), "n")
    assert noise_budget.driver("outn") == (("stage2p", "stage2n", "outn", "outp"), "p")
    assert noise_budget.driver("stage1p") == (("outp", "outn", "stage1p", "stage1n"), "p")
    assert noise_budget.driver("stage2n") == (("stage1p", "stage1n", "stage2p", "stage2n"), "n")
    with pytest.raises(SimulationError):
        noise_budget.driver("vbn")


def test_ring_nets_in_the_decks():
    assert noise_budget.ring_net("outp") == "ring_p"
    assert noise_budget.ring_net("outn") == "ring_n"
    assert noise_budget.ring_net("stage1p") == "xring.stage1p"


def flat_cycle(f, white_by_kind):
    return {"f": f, "density": {kind: np.full((noise_budget.CYCLE_POINTS, f.size), white)
                                for kind, white in white_by_kind.items()}}


def flat_kicks(isf_by_kind, points=24):
    phases = 2 * math.pi * (np.arange(points) + 0.5) / points
    return {"isf": {kind: (phases, np.full(points, value)) for kind, value in isf_by_kind.items()},
            "cycle_phases": 2 * math.pi * np.arange(noise_budget.CYCLE_POINTS) / noise_budget.CYCLE_POINTS}


def test_ring_parts_count_each_type_with_its_own_isf_and_noise():
    # two nodes a type: 1e14 rad/C and 1e-24 A^2/Hz, 2e14 and 3e-24, 1e14 and 5e-24
    f = np.logspace(3, 9, 61)
    parts = noise_budget.ring_parts(f, flat_cycle(f, {"output": 1e-24, "first": 3e-24, "second": 5e-24}),
                                   flat_kicks({"output": 1e14, "first": 2e14, "second": 1e14}))
    at_1mhz = np.argmin(np.abs(f - 1e6))
    each = 1e-24 * 1e28 / (8 * math.pi ** 2 * f[at_1mhz] ** 2)
    assert parts["output"][at_1mhz] / 2 == pytest.approx(2 * each, rel=1e-9)
    assert parts["first"][at_1mhz] / 2 == pytest.approx(2 * 3 * 4 * each, rel=1e-9)
    assert parts["second"][at_1mhz] / 2 == pytest.approx(2 * 5 * each, rel=1e-9)
    # the ISF of one type and the noise of another give other figures
    swapped = noise_budget.ring_parts(f, flat_cycle(f, {"output": 3e-24, "first": 1e-24, "second": 5e-24}),
                                     flat_kicks({"output": 1e14, "first": 2e14, "second": 1e14}))
    assert swapped["output"][at_1mhz] == pytest.approx(3 * parts["output"][at_1mhz], rel=1e-9)
    assert swapped["first"][at_1mhz] == pytest.approx(parts["first"][at_1mhz] / 3, rel=1e-9)


def test_ring_parts_take_the_noise_at_the_kicks_phases():
    # noise only in the first half cycle, ISF only in the second: nothing
    f = np.logspace(3, 9, 61)
    points = noise_budget.CYCLE_POINTS
    cycle_phases = 2 * math.pi * np.arange(points) / points
    quiet = np.where(cycle_phases < math.pi, 1e-24, 0.0)
    cycle = {"f": f, "density": {kind: np.repeat(quiet[:, None], f.size, axis=1)
                                 for kind in noise_budget.RING_NODE_TYPES}}
    phases = 2 * math.pi * (np.arange(48) + 0.5) / 48
    isf = np.where((phases > 1.2 * math.pi) & (phases < 1.8 * math.pi), 1e14, 0.0)
    kicks = {"isf": {kind: (phases, isf) for kind in noise_budget.RING_NODE_TYPES}, "cycle_phases": cycle_phases}
    parts = noise_budget.ring_parts(f, cycle, kicks)
    assert all(np.all(part == 0) for part in parts.values())


def test_ring_parts_of_a_missing_type_fail():
    f = np.logspace(3, 9, 61)
    with pytest.raises(KeyError):
        noise_budget.ring_parts(f, flat_cycle(f, {"output": 1e-24}), flat_kicks({"output": 1e14, "first": 1e14}))


# Stages on an edge's path

def flat_stage(f, density, slew_node):
    return {"f": f, "density": np.full(f.shape, density), "slew_from": slew_node}


def test_stage_timing_counts_each_stage_on_the_path():
    # 1e-16 V^2/Hz over 1e10 V/s, with the folded variance: each stage once, or three times
    f = np.logspace(3, 10, 71)
    stages = {"a": flat_stage(f, 1e-16, "node_a"), "b": flat_stage(f, 4e-16, "node_b")}
    slews = {"node_a": 1e10, "node_b": 2e10}
    one_a = noise.edge_timing_density(np.full(f.shape, 1e-16), 1e-16 * (f[-1] - f[0]), 1e10, 31.25e6)
    one_b = noise.edge_timing_density(np.full(f.shape, 4e-16), 4e-16 * (f[-1] - f[0]), 2e10, 31.25e6)
    once = noise_budget.stage_timing(f, stages, slews, 31.25e6)
    assert once == pytest.approx(one_a + one_b, rel=1e-6)
    counted = noise_budget.stage_timing(f, stages, slews, 31.25e6, {"a": 3, "b": 0})
    assert counted == pytest.approx(3 * one_a, rel=1e-6)


def test_stage_timing_with_a_bad_count_or_missing_slew_fails():
    f = np.logspace(3, 10, 71)
    stages = {"a": flat_stage(f, 1e-16, "node_a")}
    for counts in ({"a": -1}, {"a": 1.5}, {"a": "2"}):
        with pytest.raises(NoiseError):
            noise_budget.stage_timing(f, stages, {"node_a": 1e10}, 31.25e6, counts)
    with pytest.raises(NoiseError):
        noise_budget.stage_timing(f, stages, {"node_b": 1e10}, 31.25e6)


def test_captured_pulse_of_known_edges():
    # taps 0, 2, .., 14 rise 4 ns apart; the combined edge 0.3 ns after tap 8 clocks the retimed edge
    taps = [np.array([0.0, 32.0]) * 1e-9 + 4e-9 * k for k in range(8)]
    combined = np.sort(np.concatenate([tap + 0.3e-9 for tap in taps]))
    assert noise_budget.captured_pulse([48.6e-9], combined, taps, 32e-9) == 4
    assert noise_budget.captured_pulse([32.6e-9], combined, taps, 32e-9) == 0
    # the last retimed edge after the start counts, whichever order the taps come in
    assert noise_budget.captured_pulse([0.6e-9, 44.6e-9], combined, taps[::-1], 32e-9) == 4
    assert noise_budget.captured_pulse([0.6e-9, 44.6e-9], combined, taps, 32e-9) == 3


def test_captured_pulse_without_edges_fails():
    taps = [np.array([4e-9 * k]) for k in range(8)]
    with pytest.raises(MeasurementError):
        noise_budget.captured_pulse([], [1e-9], taps, 0.0)
    with pytest.raises(MeasurementError):
        noise_budget.captured_pulse([5e-9], [6e-9], taps, 0.0)
    with pytest.raises(MeasurementError):
        noise_budget.captured_pulse([5e-9], [1e-9], [np.array([2e-9])] * 8, 0.0)


def test_path_nodes_of_the_line_and_the_combiner():
    # the slew stage's middle and out are taps, its inner nodes sit in its instance
    assert noise_budget.path_node("{middle}", 0) == f"tap{2 * noise_budget.LINE_SLEW_STAGE + 1}"
    assert noise_budget.path_node("{out}", 0) == f"tap{2 * noise_budget.LINE_SLEW_STAGE + 2}"
    assert noise_budget.path_node("{stage}.slow1", 0) == f"xline.xstage{noise_budget.LINE_SLEW_STAGE}.slow1"
    assert noise_budget.path_node("xcombiner.pair{pair}", 5) == "xcombiner.pair2"
    assert noise_budget.path_node("xcombiner.half{half}_b", 3) == "xcombiner.half0_b"
    nodes = noise_budget.line_nodes()
    assert len(nodes) == len(set(nodes))
    assert "xcombiner.pulse7_b" in nodes and "xline.nbias" in nodes


# ISF of like nodes

def test_isf_match_finds_the_shift_of_a_like_node():
    # b(x) = a(x - 2 pi / 3) sampled at other phases: shift 120 degrees, little left over
    a = lambda x: np.cos(x) + 0.3 * np.sin(2 * x) + 0.1
    phases_a = 2 * math.pi * (np.arange(24) + 0.37) / 24
    phases_b = 2 * math.pi * (np.arange(24) + 0.81) / 24
    shift, difference = noise.isf_match(phases_a, a(phases_a), phases_b, a(phases_b - 2 * math.pi / 3))
    assert math.degrees(shift) == pytest.approx(120, abs=2)
    assert difference < 0.02
    # the other way round
    shift, _ = noise.isf_match(phases_b, a(phases_b - 2 * math.pi / 3), phases_a, a(phases_a))
    assert math.degrees(shift) == pytest.approx(240, abs=2)


def test_isf_match_shows_a_doubled_or_negated_node():
    a = lambda x: np.cos(x) + 0.3 * np.sin(2 * x) + 0.1
    phases = 2 * math.pi * (np.arange(24) + 0.5) / 24
    _, doubled = noise.isf_match(phases, a(phases), phases, 2 * a(phases))
    assert doubled == pytest.approx(1.0, abs=0.02)
    _, negated = noise.isf_match(phases, a(phases), phases, -a(phases))
    assert negated > 0.3


def test_isf_match_of_garbled_samples_fails():
    phases = 2 * math.pi * (np.arange(24) + 0.5) / 24
    values = np.cos(phases)
    with pytest.raises(NoiseError):
        noise.isf_match(phases, values, phases[:10], values[:10])
    garbled = values.copy()
    garbled[3] = np.nan
    with pytest.raises(NoiseError):
        noise.isf_match(phases, values, phases, garbled)
    with pytest.raises(NoiseError):
        noise.isf_match(phases, np.zeros(24), phases, values)


# Names that the decks and the bench share

def deck_text(name):
    return (noise_budget.sim.DECKS / f"{name}.sp").read_text()


def test_every_reference_stage_has_its_loop_in_the_deck():
    text = deck_text("noise_reference")
    for stage in noise_budget.REFERENCE_STAGES:
        assert f"\nvfix_reference_{stage.name} " in text
        assert f"\n{stage.source} " in text
        assert stage.repeat in ("once", "line")
        assert stage.direction in ("rise", "fall")


def test_every_held_ring_bias_node_and_load_has_its_source_in_the_decks():
    cell = deck_text("noise_ring_cell")
    for node in noise_budget.RING_HELD_NODES:
        assert f"\nvhold_{node} " in cell
    load = deck_text("noise_ring_load")
    for name in noise_budget.RING_LOADS:
        assert f"\nvdrive_{name} " in load


def test_the_plot_draws_every_source_of_the_budget():
    from benches import plot_noise
    budget_sources = {"ring", "reference", "pump", "pump_reference", "beta_bias_delay", "filter", "replica_bias",
                      "band_select", "beta_bias_reference", "beta_bias_load"} | set(noise_budget.TIMING_DECKS)
    assert set(plot_noise.SOURCES) == budget_sources


def test_schedule_drift_reads_the_phase_drift_of_a_ring_off_its_period():
    kicks, _, _, _ = noise_budget.kick_schedule(1e-9, types=3, steps=0)
    span = (kicks[-1] - kicks[0]) / 1e-9
    for error in (1e-3, -2e-3):
        edges = np.arange(0.0, kicks[-1] + 10e-9, 1e-9 * (1 + error))
        drift, measured = noise_budget.schedule_drift(edges, kicks, 1e-9)
        assert measured == pytest.approx(1e-9 * (1 + error), rel=1e-9)
        # a slower ring puts later kicks at earlier phases of its own cycle
        assert drift == pytest.approx(span * (1 / (1 + error) - 1), rel=1e-6)
    edges = np.arange(0.0, kicks[-1] + 10e-9, 1e-9)
    assert noise_budget.schedule_drift(edges, kicks, 1e-9)[0] == pytest.approx(0.0, abs=1e-9)


def test_schedule_drift_needs_edges_and_kicks():
    kicks, _, _, _ = noise_budget.kick_schedule(1e-9, types=3, steps=0)
    with pytest.raises(MeasurementError):
        noise_budget.schedule_drift(np.array([1e-9, 2e-9]), kicks, 1e-9)
    with pytest.raises(MeasurementError):
        noise_budget.schedule_drift(np.arange(0.0, 1e-6, 1e-9), kicks[:1], 1e-9)


# The schedule's period

def ring_wave(period, start_period=None, change_at=0.0, stop=45e-9, step=2e-12):
    """Differential sine of the ring, with start_period before change_at where given."""
    t = np.arange(0.0, stop, step)
    if start_period is None:
        phase = t / period
    else:
        phase = np.where(t < change_at, t / start_period, change_at / start_period + (t - change_at) / period)
    return t, 0.6 * np.sin(2 * math.pi * phase)


def test_settled_period_of_a_known_ring():
    for period in (0.999e-9, 1.0013e-9):
        t, ring = ring_wave(period)
        assert noise_budget.settled_period(t, ring, 10e-9, 40e-9) == pytest.approx(period, rel=1e-6)


def test_settled_period_leaves_out_the_start():
    # 10 % slow before 8 ns, as a ring leaving its start
    t, ring = ring_wave(1e-9, start_period=1.1e-9, change_at=8e-9)
    assert noise_budget.settled_period(t, ring, 10e-9, 40e-9) == pytest.approx(1e-9, rel=1e-6)
    assert noise_budget.settled_period(t, ring, 0.0, 40e-9) > 1.005e-9


def test_settled_period_without_edges_or_of_a_garbled_record_fails():
    t, ring = ring_wave(1e-9)
    with pytest.raises(MeasurementError):
        noise_budget.settled_period(t, ring, 40e-9, 42e-9)
    with pytest.raises(MeasurementError):
        noise_budget.settled_period(t, np.zeros_like(t) - 0.1, 10e-9, 40e-9)
    ring[100] = np.nan
    with pytest.raises(MeasurementError):
        noise_budget.settled_period(t, ring, 10e-9, 40e-9)


def test_mean_kick_current_is_the_schedule_charge_over_its_time():
    assert noise_budget.mean_kick_current(3, 1e-9) == pytest.approx(noise_budget.KICK_CHARGE_C / 27e-9, rel=1e-12)
    # the schedule's kicks on one node, charge over the time between the first and the one after the last
    kicks, kind, _, _ = noise_budget.kick_schedule(1e-9, types=3, steps=0)
    own = kicks[kind == 1]
    spacing = (own[-1] - own[0]) / (own.size - 1)
    assert noise_budget.mean_kick_current(3, 1e-9) == pytest.approx(noise_budget.KICK_CHARGE_C / spacing, rel=1e-2)
    assert noise_budget.mean_kick_current(1, 1e-9) == pytest.approx(3 * noise_budget.mean_kick_current(3, 1e-9))


@pytest.mark.parametrize("types, period", [(0, 1e-9), (3, 0.0), (3, -1e-9), (True, 1e-9), (2.0, 1e-9)])
def test_mean_kick_current_refuses_bad_input(types, period):
    with pytest.raises(MeasurementError):
        noise_budget.mean_kick_current(types, period)


class PeriodBench:
    """Writes a ring of 0.9994 ns for the period run and keeps its deck."""

    class corner:
        vdd = 1.8

    def __init__(self, tmp_path, columns=("time", "v(ring_p)", "v(ring_n)")):
        self.tmp_path = tmp_path
        self.columns = columns
        self.bodies = []

    def run(self, tag, body):
        self.bodies.append(body)
        t, ring = ring_wave(0.9994e-9, start_period=1.05e-9, change_at=5e-9, stop=noise_budget.PERIOD_TO_S)
        keep = t >= noise_budget.PERIOD_FROM_S
        data = {"time": t[keep], "v(ring_p)": 0.9 + ring[keep] / 2, "v(ring_n)": 0.9 - ring[keep] / 2}
        folder = self.tmp_path / tag
        folder.mkdir()
        lines = [" ".join(self.columns)] + [" ".join(f"{data[name][k]:.9e}" for name in self.columns)
                                            for k in range(keep.sum())]
        (folder / "period.txt").write_text("\n".join(lines) + "\n")
        run = FakeRun(folder)
        run.cpu_s = 2.5
        return run


# operating values of the ring's bias nodes at band 5
BIAS_V = {"vbn": 0.559, "vbpb": 0.7657, "sel0": 0.7657, "sel1": 1.8, "sel2": 0.7657}


def test_kick_period_runs_the_kick_deck_with_the_mean_current(tmp_path):
    bench = PeriodBench(tmp_path)
    kicked = {kind: nodes.kicked for kind, nodes in noise_budget.RING_NODE_TYPES.items()}
    period, cpu = noise_budget.kick_period(bench, 5, 0.83378, BIAS_V, kicked)
    assert period == pytest.approx(0.9994e-9, rel=1e-6)
    assert cpu == 2.5
    body, = bench.bodies
    current = noise_budget.mean_kick_current(3, 1e-9)
    for node in ("ring_p", "xring.stage1p", "xring.stage2p"):
        assert f" 0 {node} dc {current:.6g}" in body
    assert "pwl" not in body
    assert "vforce_vbn xring.vbn 0 0.559" in body and "vforce_vbpb xring.vbpb 0 0.7657" in body
    # band 5 puts sel0 and sel2 at vbpb and sel1 at vdd, and every select line is held
    assert "vforce_sel0 xring.sel0 0 0.7657" in body and "vforce_sel1 xring.sel1 0 1.8" in body
    assert ".param control=0.8338" in body
    assert f"tran {noise_budget.KICK_STEP_S / 10:g} {noise_budget.PERIOD_TO_S:g} {noise_budget.PERIOD_FROM_S:g} " \
           f"{noise_budget.KICK_STEP_S:g}" in body


def test_kick_period_without_its_record_fails(tmp_path):
    kicked = {kind: nodes.kicked for kind, nodes in noise_budget.RING_NODE_TYPES.items()}
    bench = PeriodBench(tmp_path, columns=("time", "v(ring_p)"))
    with pytest.raises(SimulationError):
        noise_budget.kick_period(bench, 5, 0.83378, BIAS_V, kicked)


def test_plot_leaves_out_a_curves_zero_points_only():
    from benches import plot_noise
    drawn = plot_noise.drawn_dbc([1e-10, 0.0, 1e-13])
    assert drawn[0] == pytest.approx(-100.0)
    assert np.isnan(drawn[1])
    assert drawn[2] == pytest.approx(-130.0)
    for bad in ([1e-10, -1e-20], [1e-10, float("nan")], [0.0, 0.0]):
        with pytest.raises(NoiseError):
            plot_noise.drawn_dbc(bad)


# The ring's bias noise, its nodes' correlation counted

def bias_densities(quiet_follow, quiet_all, beta_all, quiet_vbn=1e-12, quiet_vbpb=4e-12, f=np.logspace(3, 10, 8)):
    return {"f": f, "quiet_follow": np.full(f.shape, quiet_follow), "quiet_all": np.full(f.shape, quiet_all),
            "all": np.full(f.shape, beta_all), "quiet_vbn": np.full(f.shape, quiet_vbn),
            "quiet_vbpb": np.full(f.shape, quiet_vbpb)}


GAINS = {"vbn": -2e9, "vbpb": 1e9, "sel0": 0.5e9, "sel1": 0.0, "sel2": 1.5e9}


def test_follow_weight_adds_the_select_lines_of_the_bands_set_bits():
    # band 5 sets bits 0 and 2
    assert noise_budget.follow_weight(5, GAINS) == pytest.approx(3.0)
    assert noise_budget.follow_weight(2, GAINS) == pytest.approx(1.0)
    assert noise_budget.follow_weight(0, GAINS) == pytest.approx(1.0)
    assert noise_budget.follow_weight(7, GAINS) == pytest.approx(3.0)


def test_bias_parts_split_the_sums_into_their_sources():
    # Hz^2/Hz of the ring's frequency, over Kvco 1 GHz/V squared
    parts = noise_budget.bias_parts(bias_densities(4e6, 9e6, 25e6), GAINS, 1e9, 3e9)
    assert parts["replica_bias"] == pytest.approx(np.full(8, 4e-12))
    assert parts["band_select"] == pytest.approx(np.full(8, 5e-12))
    assert parts["beta_bias_reference"] == pytest.approx(np.full(8, 16e-12))
    # in power: 1e-12 x 4 + 4e-12 x 9, each node's own density times its gain squared
    assert parts["replica_in_power"] == pytest.approx(np.full(8, 40e-12))
    # a doubled Kvco quarters every part
    halved = noise_budget.bias_parts(bias_densities(4e6, 9e6, 25e6), GAINS, 2e9, 3e9)
    assert halved["beta_bias_reference"] == pytest.approx(np.full(8, 4e-12))


def test_bias_parts_hold_a_difference_below_zero_at_zero():
    # lines that cancel part of vbpb's noise, and a beta_bias that adds nothing
    parts = noise_budget.bias_parts(bias_densities(9e6, 4e6, 4e6), GAINS, 1e9, 3e9)
    assert np.all(parts["band_select"] == 0.0) and np.all(parts["beta_bias_reference"] == 0.0)
    assert parts["replica_bias"] == pytest.approx(np.full(8, 9e-12))


def test_bias_parts_fail_on_missing_or_garbled_densities():
    for name in ("quiet_follow", "quiet_all", "all", "quiet_vbn"):
        bias = bias_densities(4e6, 9e6, 25e6)
        del bias[name]
        with pytest.raises(NoiseError):
            noise_budget.bias_parts(bias, GAINS, 1e9, 3e9)
    bias = bias_densities(4e6, 9e6, 25e6)
    bias["all"][2] = np.nan
    with pytest.raises(NoiseError):
        noise_budget.bias_parts(bias, GAINS, 1e9, 3e9)
    with pytest.raises(NoiseError):
        noise_budget.bias_parts(bias_densities(4e6, -9e6, 25e6), GAINS, 1e9, 3e9)
    with pytest.raises(NoiseError):
        noise_budget.bias_parts(bias_densities(4e6, 9e6, 25e6), {"vbn": 1e9}, 1e9, 3e9)
    with pytest.raises(NoiseError):
        noise_budget.bias_parts(bias_densities(4e6, 9e6, 25e6), GAINS, 0.0, 3e9)
    with pytest.raises(NoiseError):
        noise_budget.bias_parts(bias_densities(4e6, 9e6, 25e6), GAINS, 1e9, float("nan"))


def test_every_ring_bias_node_has_its_weight_in_both_sums():
    text = deck_text("noise_ring_bias")
    for node in noise_budget.RING_BIAS_NODES:
        assert f"\n.param weight_{node}=" in text
        assert f"\neweight_{node} " in text and f" {node} 0 {{weight_{node}}}" in text
        assert f"\nequiet_{node} " in text and f" quiet_{node} 0 {{weight_{node}}}" in text
    assert "\n.param weight_follow_vbpb=" in text
    assert " vbpb 0 {weight_follow_vbpb}" in text and " quiet_vbpb 0 {weight_follow_vbpb}" in text
    for total in noise_budget.BIAS_SUMS:
        assert f" bias_{total} " in text and f" quiet_bias_{total} " in text
    cell = deck_text("noise_ring_cell")
    # the ring's reference from beta_bias, as in the top, and the quiet copy's sink
    assert "\nxbias vctl band0 band1 band2 ring_reference " in cell and "\nvprobe_reference ring_reference " in cell
    assert " beta_ring vdd 0 beta_bias" in cell and "\nisink_quiet quiet_reference 0 " in cell
    assert "isink_ring" not in cell


def test_kick_run_refuses_a_deck_without_the_converters_bias_pin(monkeypatch):
    class FakeBench:
        corner = type("Corner", (), {"vdd": 1.8})()

        def run(self, tag, body):
            raise AssertionError("the deck must be refused before it runs")

    monkeypatch.setattr(noise_budget.calibration, "ring_body",
                        lambda *args, **kwargs: "ireference vdd bias_reference 20u\n")
    kicked = {kind: noise_budget.RING_NODE_TYPES[kind].kicked for kind in noise_budget.RING_NODE_TYPES}
    with pytest.raises(SimulationError):
        noise_budget.kick_run(FakeBench(), 5, 0.8, 1e-9, {}, kicked)
