import re

import numpy as np
import pytest

from benches import settling_logic
from benches.measure import MeasurementError
from benches.settling import REFERENCE_PERIOD
from benches.sim import SimulationError

VDD = 1.8
STEP = 20e-12
RISE = 2e-9


def pwl_at(line, t):
    """Value of a PWL source line at time t."""
    numbers = [float(x) for x in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return float(np.interp(t, numbers[0::2], numbers[1::2]))


def sources(text):
    return {line.split()[1]: line for line in text.splitlines()}


def port_value(lines, prefix, bits, t):
    return sum(int(pwl_at(lines[f"{prefix}{bit}"], t) > VDD / 2) << bit for bit in range(bits))


def edges_clock(t, edges, width=16e-9, edge=50e-12):
    v = np.zeros_like(t)
    for start in edges:
        v = np.maximum(v, np.clip(np.minimum((t - start) / edge + 0.5, (start + width - t) / edge + 0.5), 0, 1))
    return VDD * v


def step(t, at):
    return np.where(t >= at, VDD, 0.0)


def logic_wave(force_at=162.5e-9, locked_at=None, wide_fall=None, stop=400e-9):
    t = np.arange(0, stop, STEP)
    reference = RISE + 0.3e-9 + REFERENCE_PERIOD * np.arange(int(stop / REFERENCE_PERIOD) + 1)
    wave = {"time": t, "v(ref_clk)": edges_clock(t, reference),
            "v(force_wide)": np.where((t >= force_at) & (t < force_at + REFERENCE_PERIOD), VDD, 0.0),
            "v(locked)": step(t, locked_at) if locked_at is not None else np.zeros_like(t),
            "v(wide)": np.where((t >= force_at) & (t < wide_fall), VDD, 0.0) if wide_fall else step(t, force_at)}
    return wave


# Deck

def test_output_timing_per_process():
    delay, ramp = settling_logic.output_timing("tt")
    assert ramp == pytest.approx(0.14e-9)
    assert delay == pytest.approx(0.30e-9)
    slow, _ = settling_logic.output_timing("ss")
    fast, _ = settling_logic.output_timing("ff")
    assert fast < delay < slow
    with pytest.raises(SimulationError):
        settling_logic.output_timing("nokit")


def test_writes_band_then_code_then_control():
    assert settling_logic.writes(2, 2, 49) == [(7, 2), (10, 49), (0, 2)]
    assert settling_logic.writes(0, 5, 3) == [(5, 5), (8, 3), (0, 0)]
    for bad in [(3, 2, 49), (2, 8, 49), (2, 2, 128)]:
        with pytest.raises(SimulationError):
            settling_logic.writes(*bad)


def test_port_sources_on_their_edges():
    lines = sources(settling_logic.port_sources(VDD, RISE, settling_logic.writes(2, 2, 49)))
    release = settling_logic.release_time(RISE)
    assert release == pytest.approx(1e-9)
    assert pwl_at(lines["rst_n"], release - 1e-12) == 0
    assert pwl_at(lines["rst_n"], release + 0.2e-9) == VDD
    assert "pwl" not in lines["warm"] and lines["warm"].split()[-1] == "1.8"
    # edge k after the release lies at RISE + (k - 1) periods
    expected = {2: None, 3: (7, 2), 4: (10, 49), 5: (0, 2), 6: None}
    for edge, write in expected.items():
        at = RISE + (edge - 1) * REFERENCE_PERIOD
        enabled = pwl_at(lines["reg_we"], at) > VDD / 2
        if write is None:
            assert not enabled
            continue
        assert enabled
        assert port_value(lines, "reg_addr", 4, at) == write[0]
        assert port_value(lines, "reg_wdata", 8, at) == write[1]
    # data steady from half a period before each edge to half a period after it
    at = RISE + 3 * REFERENCE_PERIOD
    assert port_value(lines, "reg_wdata", 8, at - 0.45 * REFERENCE_PERIOD) == 49
    assert port_value(lines, "reg_wdata", 8, at + 0.45 * REFERENCE_PERIOD) == 49


def test_port_sources_follow_the_order_given():
    lines = sources(settling_logic.port_sources(VDD, RISE, [(10, 49), (7, 2)]))
    first = RISE + 2 * REFERENCE_PERIOD
    assert port_value(lines, "reg_addr", 4, first) == 10
    assert port_value(lines, "reg_addr", 4, first + REFERENCE_PERIOD) == 7


def test_release_needs_room_before_the_reference():
    with pytest.raises(SimulationError):
        settling_logic.release_time(0.5e-9)


def test_bit_pwl_rejects_disordered_intervals():
    with pytest.raises(SimulationError):
        settling_logic.bit_pwl("x", VDD, [(50e-9, 80e-9), (40e-9, 45e-9)])
    with pytest.raises(SimulationError):
        settling_logic.bit_pwl("x", VDD, [(50e-9, 50e-9)])


# Figures

def test_edges_after_counts_the_half_open_window():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert settling_logic.edges_after(edges, 1.0, 3.0) == 2
    assert settling_logic.edges_after(edges, 0.5, 4.0) == 4
    with pytest.raises(MeasurementError):
        settling_logic.edges_after(edges, 3.0, 1.0)
    with pytest.raises(MeasurementError):
        settling_logic.edges_after(edges, np.nan, 1.0)


def test_crossing_steps_known_answer():
    t = np.array([0.0, 1.0, 1.5, 4.0, 5.0, 5.1, 7.0])
    v = np.array([0.0, 0.0, 1.8, 1.8, 1.8, 0.0, 0.0])
    assert settling_logic.crossing_steps(t, v, 0.9) == pytest.approx([0.5, 0.1])
    # the same record backwards in level
    assert settling_logic.crossing_steps(t, VDD - v, 0.9) == pytest.approx([0.5, 0.1])
    with pytest.raises(MeasurementError):
        settling_logic.crossing_steps(t, np.zeros_like(t), 0.9)
    with pytest.raises(MeasurementError):
        settling_logic.crossing_steps(t[::-1], v, 0.9)
    with pytest.raises(MeasurementError):
        settling_logic.crossing_steps(t, np.where(v > 1, np.nan, v), 0.9)


def test_logic_figures_edges_to_force_wide():
    release = settling_logic.release_time(RISE)
    figures = settling_logic.logic_figures(logic_wave(), VDD, release)
    assert figures["force_edges"] == 6
    assert figures["force_periods"] == pytest.approx((162.5e-9 - release) / REFERENCE_PERIOD, abs=STEP / REFERENCE_PERIOD)
    assert figures["locked"] == 0 and "locked_edges" not in figures
    # a force one period later reads one edge more
    later = settling_logic.logic_figures(logic_wave(force_at=194.5e-9), VDD, release)
    assert later["force_edges"] == 7


def test_logic_figures_locked_and_wide_low():
    release = settling_logic.release_time(RISE)
    figures = settling_logic.logic_figures(logic_wave(locked_at=300e-9, wide_fall=230e-9), VDD, release)
    assert figures["locked"] == 1
    assert figures["locked_edges"] == 10
    # ref_clk edges after wide's fall at 230 ns up to 400 ns: 258.3, 290.3, 322.3, 354.3, 386.3
    assert figures["wide_low_edges"] == 5
    assert figures["run_edges"] == 13


def test_logic_figures_fail_without_force_or_before_release():
    release = settling_logic.release_time(RISE)
    wave = logic_wave()
    wave["v(force_wide)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        settling_logic.logic_figures(wave, VDD, release)
    with pytest.raises(MeasurementError):
        settling_logic.logic_figures(logic_wave(force_at=0.5e-9), VDD, release)
    with pytest.raises(MeasurementError):
        settling_logic.logic_figures(logic_wave(), VDD, 1.0)


def test_code_at_reads_bits_least_significant_first():
    t = np.array([0.0, 1.0])
    names = [f"v(code{k})" for k in range(7)]
    wave = {"time": t}
    for k, name in enumerate(names):
        wave[name] = np.full(2, VDD * (49 >> k & 1))
    assert settling_logic.code_at(wave, VDD, names, 1.0) == 49
    assert settling_logic.code_at(wave, VDD, names[::-1], 1.0) == 70
    wave["v(code3)"] = np.full(2, VDD / 2)
    with pytest.raises(MeasurementError):
        settling_logic.code_at(wave, VDD, names, 1.0)
    with pytest.raises(MeasurementError):
        settling_logic.code_at(wave, VDD, ["v(missing)"], 1.0)
    with pytest.raises(MeasurementError):
        settling_logic.code_at(wave, VDD, names[:1], 2.0)
