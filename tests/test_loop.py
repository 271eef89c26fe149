import math
import re
import subprocess

import numpy as np
import pytest

from benches import alignment, loop, settling
from benches.measure import MeasurementError
from benches.settling import REFERENCE_PERIOD
from benches.sim import Run, SimulationError, read_wrdata

VDD = 1.8
STEP = 10e-12


def clock(t, frequency, delay=0.0, duty=0.5, edge=50e-12):
    phase = np.mod((t - delay) * frequency, 1.0)
    rise = edge * frequency
    level = np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0, 1)
    return VDD * np.where(t < delay, 0.0, level)


def edges_clock(t, edges, width=1e-9, edge=50e-12):
    """A clock with rising edges at the given times, each high for width."""
    v = np.zeros_like(t)
    for start in edges:
        v = np.maximum(v, np.clip(np.minimum((t - start) / edge + 0.5, (start + width - t) / edge + 0.5), 0, 1))
    return VDD * v


# Rest judge

def rest_wave(offset_ps=50.0, drift_ps=0.0, cycles=12, wide_until=0.0):
    t = np.arange(0, (cycles + 0.5) * REFERENCE_PERIOD, STEP)
    reference = 1e-9 + REFERENCE_PERIOD * np.arange(cycles + 1)
    feedback = reference + (offset_ps + drift_ps * np.arange(cycles + 1)) * 1e-12
    return {
        "time": t,
        "v(wide)": np.where(t < wide_until, VDD, 0.0),
        "v(xchip.ref_retimed)": edges_clock(t, reference),
        "v(xchip.divided)": edges_clock(t, feedback),
    }


def test_drift_per_cycle_known_answer_and_sign():
    assert settling.drift_per_cycle([10.0, 12.0, 14.0, 16.0]) == pytest.approx(2.0)
    assert settling.drift_per_cycle([16.0, 14.0, 12.0, 10.0]) == pytest.approx(-2.0)
    with pytest.raises(MeasurementError):
        settling.drift_per_cycle([1.0, 2.0])
    with pytest.raises(MeasurementError):
        settling.drift_per_cycle([1.0, np.nan, 2.0])


def test_rest_of_a_steady_loop():
    judged = settling.rest(rest_wave(offset_ps=50.0), VDD)
    assert judged.at_rest and judged.narrow
    assert judged.errors_ps.size == settling.REST_CYCLES
    assert judged.mean_ps == pytest.approx(50.0, abs=1.0)
    assert judged.drift_ps == pytest.approx(0.0, abs=0.2)


def test_rest_sees_drift_of_either_sign():
    judged = settling.rest(rest_wave(offset_ps=-20.0, drift_ps=5.0), VDD)
    assert judged.drift_ps == pytest.approx(5.0, abs=0.2)
    assert not judged.at_rest
    judged = settling.rest(rest_wave(offset_ps=20.0, drift_ps=-5.0), VDD)
    assert judged.drift_ps == pytest.approx(-5.0, abs=0.2)
    assert not judged.at_rest
    # 2 ps a cycle is under the limit
    judged = settling.rest(rest_wave(offset_ps=0.0, drift_ps=2.0), VDD)
    assert judged.at_rest
    # the mean is taken over the last eight cycles: 2 ps a cycle from 0 at cycle 0, cycles 5 to 12 judged
    assert judged.mean_ps == pytest.approx(2.0 * np.mean(np.arange(5, 13)), abs=1.0)


def test_rest_needs_the_loop_narrow():
    judged = settling.rest(rest_wave(wide_until=9 * REFERENCE_PERIOD), VDD)
    assert not judged.narrow and not judged.at_rest
    judged = settling.rest(rest_wave(wide_until=2 * REFERENCE_PERIOD), VDD)
    assert judged.narrow and judged.at_rest


def test_rest_fails_on_short_or_garbled_records():
    with pytest.raises(MeasurementError):
        settling.rest(rest_wave(cycles=6), VDD)
    wave = rest_wave()
    wave["v(xchip.divided)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasurementError):
        settling.rest(wave, VDD)
    wave = rest_wave()
    del wave["v(wide)"]
    with pytest.raises(KeyError):
        settling.rest(wave, VDD)
    wave = rest_wave()
    wave["v(xchip.divided)"] = wave["v(xchip.divided)"][:-3]
    with pytest.raises(MeasurementError):
        settling.rest(wave, VDD)


# Oscillator table and phase

def test_vctl_for_reads_the_falling_table():
    vctl, freq = (0.6, 0.8, 1.0), (1.2e9, 1.0e9, 0.9e9)
    assert settling.vctl_for(vctl, freq, 1.0e9) == pytest.approx(0.8)
    assert settling.vctl_for(vctl, freq, 1.1e9) == pytest.approx(0.7)
    assert settling.vctl_for(vctl, freq, 0.95e9) == pytest.approx(0.9)
    with pytest.raises(MeasurementError):
        settling.vctl_for(vctl, freq, 1.3e9)
    with pytest.raises(MeasurementError):
        settling.vctl_for(vctl, (0.9e9, 1.0e9, 1.2e9), 1.0e9)
    with pytest.raises(MeasurementError):
        settling.vctl_for((0.6,), (1.0e9,), 1.0e9)


def test_fit_slope_and_lock():
    fit = settling.Fit(2, 3, 47, 0.9, (0.6, 0.8, 1.0), (1.2e9, 1.0e9, 0.8e9), 30e-9, 0.5)
    assert fit.divide == 32 and fit.prescale == 4
    assert fit.target_hz == pytest.approx(1e9)
    assert fit.lock_vctl == pytest.approx(0.8)
    assert fit.slope(0.8) == pytest.approx(-1e9)


def test_oscillator_phase_places_the_next_edge():
    # rises every 4 ns, state at 9 ns: next crossing at 12 ns, its digital edge 30 ps before
    phase = settling.oscillator_phase([0.0, 4e-9, 8e-9], 9e-9)
    following = 12e-9 - settling.OUTPUT_CROSSING_DELAY - 9e-9
    assert phase == pytest.approx(180.0 - 360.0 * following / 4e-9 + 360.0)
    # d_osc's first rise from init_phase: ((180 - phase) mod 360) / 360 of a period
    assert np.mod(180.0 - phase, 360.0) / 360.0 * 4e-9 == pytest.approx(following)
    # state just after a rise: the next edge lies almost a period away
    late = settling.oscillator_phase([0.0, 4e-9, 8e-9], 8.1e-9)
    assert np.mod(180.0 - late, 360.0) / 360.0 * 4e-9 == pytest.approx(3.9e-9 - settling.OUTPUT_CROSSING_DELAY)
    with pytest.raises(MeasurementError):
        settling.oscillator_phase([4e-9, 0.0], 9e-9)
    with pytest.raises(MeasurementError):
        settling.oscillator_phase([4e-9], 9e-9)


def test_joined_records_shift_time():
    first = {"time": np.array([0.0, 1.0, 2.0]), "v(a)": np.array([0.0, 1.0, 2.0])}
    second = {"time": np.array([0.0, 1.0]), "v(a)": np.array([2.0, 3.0])}
    record = settling.joined([first, second], [0.0, 2.0])
    assert record["time"].tolist() == [0.0, 1.0, 2.0, 3.0]
    assert record["v(a)"].tolist() == [0.0, 1.0, 2.0, 3.0]
    # the second run starts before the first one's last sample, which is dropped
    record = settling.joined([first, second], [0.0, 1.5])
    assert record["time"].tolist() == [0.0, 1.0, 1.5, 2.5]
    assert record["v(a)"].tolist() == [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(SimulationError):
        settling.joined([first, second], [2.0, 0.0])
    with pytest.raises(SimulationError):
        settling.joined([first, {"time": np.array([0.0, 1.0])}], [0.0, 2.0])
    with pytest.raises(SimulationError):
        settling.joined([], [])


def test_end_state_needs_its_file(tmp_path):
    wave = rest_wave()
    wave["v(xchip.prescaled)"] = clock(wave["time"], 250e6)
    with pytest.raises(SimulationError):
        settling.end_state(tmp_path, wave, VDD, 1e-9, 0.0)
    (tmp_path / "end.txt").write_text(" time xchip.vctl xchip.xfilter.zero\n0 0.8 0.8\n1e-9 0.8 0.8\n")
    with pytest.raises(SimulationError):
        settling.end_state(tmp_path, wave, VDD, 1e-9, 0.0)


def test_end_state_takes_the_last_row(tmp_path):
    t = np.arange(0, 100e-9, STEP)
    wave = {"time": t, "v(xchip.prescaled)": clock(t, 250e6, delay=1e-9)}
    names = [settling.VCTL, settling.FILTER_C1, settling.LINE_CONTROL, settling.INDICATOR_CAP,
             settling.OSCILLATOR_LAG, "vsupply_chip#branch"]
    rows = "\n".join(f"{time:g} " + " ".join(f"{value:g}" for value in values)
                     for time, values in ((98e-9, [0.7] * 6), (99e-9, [0.81, 0.82, 0.5, 0.1, 0.8, -1e-3])))
    (tmp_path / "end.txt").write_text(" time " + " ".join(names) + "\n" + rows + "\n")
    state = settling.end_state(tmp_path, wave, VDD, 2e-9, 1e-6)
    assert state.nodes[settling.VCTL] == pytest.approx(0.81)
    assert state.nodes[settling.INDICATOR_CAP] == pytest.approx(0.1)
    assert not any("#" in name for name in state.nodes)
    assert state.reference_rise == pytest.approx(2e-9 - 99e-9)
    assert state.elapsed == pytest.approx(1e-6 + 99e-9)


def test_settling_top_swaps_the_oscillator(tmp_path):
    text = settling.settling_top(tmp_path).read_text()
    assert "xoscillator vctl prescaled oscillator_model" in text
    for name in ("xring ", "xconverter ", "xoutput ", "xprescaler "):
        assert name not in text
    assert "xdivider prescaled" in text
    assert "vnarrow_current narrow_output vctl 0" in text


def test_reference_starts_part_way_through_a_period():
    period = REFERENCE_PERIOD
    # Rise 10 ns before the start: high at t = 0, falling at 6 ns, rising again at 22 ns
    times, values = settling.reference_points(VDD, -10e-9, 40e-9)
    assert times[0] == 0 and values[0] == pytest.approx(VDD)
    t = np.linspace(0, 40e-9, 40001)
    wave = np.interp(t, times, values)
    falls = t[1:][(wave[:-1] >= VDD / 2) & (wave[1:] < VDD / 2)]
    rises = t[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    assert falls[0] == pytest.approx(period / 2 - 10e-9 + settling.EDGE / 2, abs=2e-12)
    assert rises[0] == pytest.approx(period - 10e-9 + settling.EDGE / 2, abs=2e-12)
    # Rise 20 ns before the start: low at t = 0, rising at 12 ns
    times, values = settling.reference_points(VDD, -20e-9, 40e-9)
    assert values[0] == pytest.approx(0.0)
    wave = np.interp(t, times, values)
    rises = t[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    assert rises[0] == pytest.approx(12e-9 + settling.EDGE / 2, abs=2e-12)
    assert np.all(np.diff(times) > 0)


# Settling figures

def settling_wave(frequency_error=0.0, handover=1.0e-6, wide_duty=0.08, stop=2.0e-6):
    t = np.arange(0, stop, STEP)
    up = clock(t, 8 / REFERENCE_PERIOD, delay=0.3e-9, duty=wide_duty)
    return {
        "time": t,
        "v(wide)": np.where(t < handover, VDD, 0.0),
        "v(xchip.prescaled)": clock(t, 1e9 / 4 * (1 + frequency_error)),
        "v(xchip.up_wide)": up,
        "v(xchip.dn_wide)": np.zeros_like(t),
    }


def test_settling_figures_of_a_known_lock():
    figures = settling.settling_figures(settling_wave(frequency_error=2e-4), VDD, loop.CHANNEL)
    assert figures["handover_us"] == pytest.approx(1.0, abs=0.001)
    assert figures["frequency_error_ppm"] == pytest.approx(200, abs=20)
    assert figures["wide_duty_pct"] == pytest.approx(8, abs=0.5)
    figures = settling.settling_figures(settling_wave(frequency_error=-3e-3), VDD, loop.CHANNEL)
    assert figures["frequency_error_ppm"] == pytest.approx(-3000, abs=30)


def test_settling_without_handover_fails():
    wave = settling_wave()
    wave["v(wide)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(SimulationError):
        settling.settling_figures(wave, VDD, loop.CHANNEL)
    wave = settling_wave()
    del wave["v(xchip.prescaled)"]
    with pytest.raises(KeyError):
        settling.settling_figures(wave, VDD, loop.CHANNEL)


# Transistor run

def transistor_wave(ring_per_divided=32, offset=200e-12, current=None):
    t = np.arange(0, 11.2 * REFERENCE_PERIOD, 5e-12)
    reference = 1 / REFERENCE_PERIOD
    ring = reference * ring_per_divided
    wave = {
        "time": t,
        "v(xchip.ring_clk)": clock(t, ring, delay=0.95e-9),
        "v(clk_out)": clock(t, ring * (1 + 1e-4), delay=1.2e-9),
        "v(mon_clk)": clock(t, ring / 16, delay=1.15e-9),
        "v(xchip.ref_retimed)": clock(t, reference, delay=1.1e-9 + offset),
        "v(xchip.divided)": clock(t, reference * ring_per_divided / 32, delay=1.1e-9),
        "i(vsupply_chip)": np.full_like(t, -5e-3),
        "v(xchip.vctl)": 0.8 + 1e-3 * t / REFERENCE_PERIOD,
    }
    return wave


def test_cycle_figures_count_and_error():
    figures = loop.cycle_figures(transistor_wave(), VDD, 32)
    assert np.all(figures["counts"] == 32)
    assert np.all(figures["monitor_counts"] == 2)
    assert figures["frequency_error_ppm"] == pytest.approx(100, abs=10)
    # reference late: the feedback leads, a negative error
    assert np.allclose(figures["phase_error_ps"], -200, atol=2)
    figures = loop.cycle_figures(transistor_wave(offset=-150e-12), VDD, 32)
    assert np.allclose(figures["phase_error_ps"], 150, atol=2)


def test_a_divider_that_drops_a_cycle_is_seen():
    wave = transistor_wave()
    wave["v(xchip.divided)"] = clock(wave["time"], 1e9 / 31, delay=1.1e-9)
    figures = loop.cycle_figures(wave, VDD, 32)
    assert np.all(figures["counts"] == 31)
    wave = transistor_wave()
    wave["v(xchip.divided)"] = wave["v(xchip.divided)"][: wave["time"].size // 2]
    with pytest.raises(MeasurementError):
        loop.cycle_figures(wave, VDD, 32)


def test_supply_power():
    wave = transistor_wave()
    assert loop.supply_power(wave, VDD, 10e-9, 300e-9) == pytest.approx(9.0, rel=1e-3)
    with pytest.raises(MeasurementError):
        loop.supply_power(wave, VDD, 1.0, 2.0)
    del wave["i(vsupply_chip)"]
    with pytest.raises(KeyError):
        loop.supply_power(wave, VDD, 10e-9, 300e-9)


def correction_wave(dn_width, up_width, current, start=10e-9):
    """PFD pulses at start and the pump's current through its source while dn alone is high."""
    t = np.arange(0, 30e-9, 1e-12)
    dn = edges_clock(t, [start], width=dn_width, edge=10e-12)
    up = edges_clock(t, [start + dn_width - up_width], width=up_width, edge=10e-12)
    alone = (t >= start) & (t < start + dn_width - up_width)
    return {"time": t, "v(xchip.dn_narrow)": dn, "v(xchip.up_narrow)": up,
            "i(v.xchip.vnarrow_current)": np.where(alone, current, 0.0)}


def test_first_correction_charge_known_answer():
    # 94 uA: 200 ps of dn alone is 18.8 fC
    wave = correction_wave(300e-12, 100e-12, 94e-6)
    charge, asked, width = loop.first_correction(wave, VDD, 10e-9, 94e-6)
    assert width == pytest.approx(200, abs=1)
    assert asked == pytest.approx(18.8, rel=0.01)
    assert charge == pytest.approx(18.8, rel=0.01)
    # half the current reads half the charge, the same asked
    charge, asked, _ = loop.first_correction(correction_wave(300e-12, 100e-12, 47e-6), VDD, 10e-9, 94e-6)
    assert charge == pytest.approx(9.4, rel=0.01) and asked == pytest.approx(18.8, rel=0.01)
    # the asked charge follows the measured Icp
    _, asked, _ = loop.first_correction(wave, VDD, 10e-9, 47e-6)
    assert asked == pytest.approx(9.4, rel=0.01)
    # up longer than dn asks for a negative charge
    _, asked, width = loop.first_correction(correction_wave(100e-12, 300e-12, 94e-6), VDD, 10e-9, 94e-6)
    assert width == pytest.approx(-200, abs=1) and asked == pytest.approx(-18.8, rel=0.01)
    for icp in (0.0, -94e-6, float("nan")):
        with pytest.raises(MeasurementError):
            loop.first_correction(wave, VDD, 10e-9, icp)
    with pytest.raises(MeasurementError):
        loop.first_correction(wave, VDD, 29.5e-9, 94e-6)
    del wave["i(v.xchip.vnarrow_current)"]
    with pytest.raises(KeyError):
        loop.first_correction(wave, VDD, 10e-9, 94e-6)


def test_correction_judge():
    errors = [-200.0, -80.0, -30.0]
    assert loop.corrected(errors, 2.0)
    # a dead pump: the error moves by the walk alone
    assert not loop.corrected([-200.0, -198.0, -196.0], 2.0)
    # a walk as large as the correction
    assert not loop.corrected(errors, 70.0)
    # a walk away from zero makes the pump's own part larger
    assert loop.corrected(errors, -70.0)
    # a correction under the floor
    assert not loop.corrected([-200.0, -190.0], 0.0)
    # feedback that starts lagging, or a correction of the wrong sign
    assert not loop.corrected([150.0, 30.0], 0.0)
    assert not loop.corrected([-200.0, -320.0], 0.0)
    with pytest.raises(MeasurementError):
        loop.corrected([-200.0], 2.0)
    with pytest.raises(MeasurementError):
        loop.corrected(errors, float("nan"))


def test_charge_ratio():
    assert loop.charge_ratio(18.0, 18.0) == pytest.approx(1.0)
    # a pump at half current, and one at twice its current
    assert loop.charge_ratio(9.4, 18.8) == pytest.approx(0.5)
    assert loop.charge_ratio(37.6, 18.8) == pytest.approx(2.0)
    # a dead pump
    assert loop.charge_ratio(0.1, 18.8) < 0.01
    # no pulse asks for nothing, which can't be judged
    with pytest.raises(MeasurementError):
        loop.charge_ratio(18.0, 0.0)
    with pytest.raises(MeasurementError):
        loop.charge_ratio(float("nan"), 18.8)


def test_read_wrdata_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n0 0\n1e-9 1.8\n")
    assert read_wrdata(good)["v(a)"][1] == pytest.approx(1.8)
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a) v(b)\n0 0\n1e-9 1.8\n")
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(bad)
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "missing.txt")


# Line and alignment state

def line_wave(first_retimed=5e-9):
    t = np.arange(0, 60e-9, STEP)
    wave = {"time": t, "ref_retimed": clock(t, 1 / REFERENCE_PERIOD, delay=first_retimed),
            "xline.control": np.full_like(t, 0.4), "xline.xstage0.slow1": t * 1e7,
            "vdd#branch": np.zeros_like(t), "xload_wide.up": np.ones_like(t)}
    for name in ("ref_in", "ref_clk", "combined", *(f"tap{k}" for k in range(1, 17))):
        wave[name] = np.full_like(t, 0.9)
    return wave


def test_line_state_is_taken_before_the_last_retimed_edge():
    # Retimed edges at 5 and 37 ns: 3.2 ns before the one at 37 ns is 33.8 ns.
    state, rise = alignment.line_state(line_wave(), VDD, 3.2e-9)
    instant = 37e-9 + 25e-12 - 3.2e-9
    assert state["xchip.xline.xstage0.slow1"] == pytest.approx(instant * 1e7, abs=2e-3)
    assert rise == pytest.approx(alignment.LINE_FIRST_RISE - instant, abs=2e-12)
    assert state["xchip.xline.control"] == pytest.approx(0.4)
    assert state["ref_clk"] == pytest.approx(0.9) and state["xchip.tap16"] == pytest.approx(0.9)
    assert "xchip.xload_wide.up" not in state and not any("#" in name for name in state)


def test_line_state_needs_every_reference_net():
    wave = line_wave()
    del wave["tap7"]
    with pytest.raises(SimulationError):
        alignment.line_state(wave, VDD, 3.2e-9)
    wave = line_wave()
    wave["ref_retimed"] = np.zeros_like(wave["time"])
    with pytest.raises(SimulationError):
        alignment.line_state(wave, VDD, 3.2e-9)


def test_steady_edge_skips_the_start_up_cycles():
    prescaled = np.arange(1, 200) * 4e-9
    # A short start-up cycle of five, then cycles of eight
    divided = np.array([10.5e-9, 30.5e-9, 62.5e-9, 94.5e-9, 126.5e-9])
    assert alignment.steady_edge(divided, prescaled) == pytest.approx(94.5e-9)
    divided = np.array([6.5e-9, 38.5e-9, 70.5e-9, 102.5e-9])
    assert alignment.steady_edge(divided, prescaled) == pytest.approx(70.5e-9)
    with pytest.raises(SimulationError):
        alignment.steady_edge(np.array([10.5e-9, 30.5e-9, 62.5e-9]), prescaled)
    with pytest.raises(SimulationError):
        alignment.steady_edge(np.array([]), prescaled)


def test_continuation_leaves_source_driven_nodes():
    assert settling.continued("xchip.vctl") and settling.continued("xchip.xline.control")
    assert settling.continued(settling.OSCILLATOR_LAG)
    assert settling.continued("wide") and settling.continued("ref_clk")
    for node in ("vdd", "band0", "code6", "force_wide", "reference_source", "xchip.xoscillator.control",
                 "xchip.xoscillator.control_copy"):
        assert not settling.continued(node)


def test_joined_record_reads_back(tmp_path):
    record = {"time": np.array([0.0, 1e-9, 2e-9]), "v(xchip.vctl)": np.array([0.8, 0.81, 0.82])}
    settling.write_record(tmp_path / "record.txt", record)
    back = read_wrdata(tmp_path / "record.txt")
    assert back["time"].tolist() == pytest.approx(record["time"].tolist())
    assert back["v(xchip.vctl)"].tolist() == pytest.approx([0.8, 0.81, 0.82])


def test_oscillator_body_carries_the_table_and_the_lag():
    fit = settling.Fit(2, 3, 47, 0.9, (0.6, 0.8, 1.0), (1.2e9, 1.0e9, 0.8e9), 12e-9, 1.1)
    text = settling.oscillator_body(fit, VDD, phase_deg=90.0)
    assert ".param oscillator_time_constant=1.2e-08" in text
    assert ".param oscillator_fast_share=1.1" in text
    # P = 4: the table runs at the prescaler's frequency
    assert "freq_array=[3e+08 2.5e+08 2e+08]" in text
    assert "cntl_array=[0.6 0.8 1]" in text and "init_phase=90" in text
    # brace expressions enter a B source as bare text, so each stands in parentheses
    assert "v=({oscillator_fast_share})*v(vctl)+({1-oscillator_fast_share})*v(lag)" in text
    assert f".param oscillator_damping={settling.blocks.DAMPING_RANGE[1]:.10g}" in text


@pytest.mark.parametrize("damping", [0.3, 8.0])
def test_oscillator_lag_is_the_second_order_lag(tmp_path, damping):
    """The lag network's gain at 1 / tau and at the natural frequency, from ngspice's ac run."""
    fit = settling.Fit(2, 3, 47, 0.9, (0.6, 0.8, 1.0), (1.2e9, 1.0e9, 0.8e9), 2e-9, -0.3, damping)
    natural = 2 * damping / 2e-9 / (2 * math.pi)
    deck = (settling.oscillator_body(fit, VDD) + "vvctl vctl 0 dc 0.8 ac 1\nxoscillator vctl prescaled oscillator_model\n"
            + ".control\n" + "".join(f"ac lin 1 {f:.6g} {f:.6g}\nprint mag(v(xoscillator.lag))\n"
                                      for f in (natural, 2 * natural)) + ".endc\n.end\n")
    (tmp_path / "lag.sp").write_text("* lag test\n" + deck)
    out = subprocess.run(["ngspice", "-b", "lag.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    read = [float(value) for value in re.findall(r"mag\(v\(xoscillator\.lag\)\) = (\S+)", out.stdout)]
    assert len(read) == 2, out.stdout + out.stderr
    s = 2j * math.pi * np.array([natural, 2 * natural])
    expected = np.abs(1 / (1 + s * 2e-9 + (s * 2e-9 / (2 * damping)) ** 2))
    assert read == pytest.approx(expected, rel=1e-3)


def test_ring_state_names_keeps_the_ring_and_dividers_alone():
    header = ["time", *loop.RING_NETS, "xchip.xring.x0.tail", "xchip.xdivider.count1_slave",
              "xchip.xline.control", "xchip.vctl", "v.xchip.xring.vsense#branch", "xchip.xprescaler.a"]
    names = loop.ring_state_names(header)
    assert set(names) == {*loop.RING_NETS, "xchip.xring.x0.tail", "xchip.xdivider.count1_slave",
                          "xchip.xprescaler.a"}
    with pytest.raises(SimulationError):
        loop.ring_state_names([name for name in header if name != "xchip.divided"])


def test_state_writes_split_the_names_and_keep_them_all():
    names = [f"xchip.xring.n{k}" for k in range(85)]
    lines = alignment.state_writes(names, chunk=40).splitlines()
    assert [line.split()[1] for line in lines] == ["state0.txt", "state1.txt", "state2.txt"]
    assert [len(line.split()) - 2 for line in lines] == [40, 40, 5]
    assert sum((line.split()[2:] for line in lines), []) == names


def write_state(folder, names, t, rows, chunk=2):
    """state0.txt, state1.txt and so on, chunk names a file, as state_writes has ngspice write them."""
    for index, start in enumerate(range(0, len(names), chunk)):
        chunk_names = names[start:start + chunk]
        table = np.column_stack([t] + [rows[name] for name in chunk_names])
        np.savetxt(folder / f"state{index}.txt", table, header=" ".join(["time", *chunk_names]), comments=" ")


def test_state_at_interpolates_every_chunk_and_strips_vector_names(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9])
    names = ["xchip.divided", "mon_clk", "v(xchip.xdivider.count1_slave)"]
    rows = {"xchip.divided": np.array([0.0, 1.0, 1.8]), "mon_clk": np.array([1.8, 0.8, 0.0]),
            "v(xchip.xdivider.count1_slave)": np.array([0.2, 0.4, 1.6])}
    write_state(tmp_path, names, t, rows)
    run = Run("align", tmp_path, "", {}, 0.0, 0.0)
    state = alignment.state_at(run, names, 1.5e-9, chunk=2)
    assert state == pytest.approx({"xchip.divided": 1.4, "mon_clk": 0.4, "xchip.xdivider.count1_slave": 1.0})
    assert alignment.state_at(run, names, 0.25e-9, chunk=2)["mon_clk"] == pytest.approx(1.55)


def test_state_at_fails_on_a_missing_node_or_file(tmp_path):
    t = np.array([0.0, 1e-9, 2e-9])
    names = ["xchip.divided", "mon_clk", "xchip.prescaled"]
    rows = {name: np.zeros(3) for name in names}
    write_state(tmp_path, names, t, rows)
    run = Run("align", tmp_path, "", {}, 0.0, 0.0)
    with pytest.raises(SimulationError):
        alignment.state_at(run, names + ["xchip.xdivider.out_slave"], 1e-9, chunk=2)
    (tmp_path / "state1.txt").unlink()
    with pytest.raises(SimulationError):
        alignment.state_at(run, names, 1e-9, chunk=2)


def test_lead_shift_moves_divider8_by_the_miss():
    # retimed 170 ps after divider8: divider8 starts 30 ps earlier
    assert loop.lead_shift(3.17e-9, 3.0e-9) == pytest.approx(-30e-12, abs=1e-16)
    assert loop.lead_shift(3.26e-9, 3.0e-9) == pytest.approx(60e-12, abs=1e-16)
    # the edges swapped read a divider8 far off
    assert loop.lead_shift(3.0e-9, 3.17e-9) == pytest.approx(-370e-12, abs=1e-16)
    with pytest.raises(MeasurementError):
        loop.lead_shift(3.0e-9, 4.8e-9)
    with pytest.raises(MeasurementError):
        loop.lead_shift(float("nan"), 3.0e-9)


def aligned_state(folder):
    t = np.arange(0, 20e-9, 1e-9)
    names = list(loop.RING_NETS)
    rows = {name: np.full_like(t, 0.1) for name in names}
    # divider8 rises at 15 ns
    rows["xchip.divided"] = np.where(t < 15e-9, 0.0, VDD)
    rows["xchip.ring_p"] = t * 1e8
    write_state(folder, names, t, rows, chunk=alignment.STATE_CHUNK)
    return {"vctl": 0.85, "edge": 15e-9, "names": names, "run": Run("align_start", folder, "", {}, 0.0, 0.0)}


def test_transistor_start_takes_the_ring_lead_before_the_edge_and_the_pfd_idle(tmp_path):
    aligned = aligned_state(tmp_path)
    line = {"xchip.ref_retimed": 0.0, "xchip.tap1": 1.8}
    values = loop.transistor_start(aligned, line, VDD, 3e-9)
    assert values["xchip.ring_p"] == pytest.approx(1.2)
    assert loop.transistor_start(aligned, line, VDD, 2.5e-9)["xchip.ring_p"] == pytest.approx(1.25)
    assert values[settling.VCTL] == 0.85 and values[settling.FILTER_C1] == 0.85
    assert values["xchip.tap1"] == 1.8 and values["xchip.up_narrow"] == 0 and values["xchip.dn_narrow"] == 0
    assert values["xchip.xpfd_narrow.rstb"] == pytest.approx(VDD)


def test_transistor_start_needs_both_pfd_inputs_low(tmp_path):
    aligned = aligned_state(tmp_path)
    with pytest.raises(SimulationError):
        loop.transistor_start(aligned, {"xchip.ref_retimed": VDD}, VDD, 3e-9)
    # taken after divider8's edge
    with pytest.raises(SimulationError):
        loop.transistor_start(aligned, {"xchip.ref_retimed": 0.0}, VDD, -1e-9)


def test_operating_point_takes_the_first_row_less_held_and_source_nodes(tmp_path):
    names = ["time", "xchip.vctl", "xchip.xbias.tail", "v(xchip.xpump.out)", "vdd", "band0", "wide",
             "vsupply_chip#branch", "xchip.xoscillator.control"]
    table = np.array([[0.0, 0.85, 0.61, 0.9, 1.8, 1.8, 0.0, -1e-3, 0.85],
                      [1e-12, 0.86, 0.62, 1.0, 1.8, 1.8, 0.1, -2e-3, 0.86]])
    np.savetxt(tmp_path / "op.txt", table, header=" ".join(names), comments=" ")
    guess = settling.operating_point(tmp_path / "op.txt", {"xchip.vctl": 0.85})
    assert guess == pytest.approx({"xchip.xbias.tail": 0.61, "xchip.xpump.out": 0.9, "wide": 0.0})


def test_operating_point_fails_off_the_start_or_without_its_file(tmp_path):
    table = np.array([[2e-13, 0.85, 0.61], [4e-13, 0.86, 0.62]])
    np.savetxt(tmp_path / "op.txt", table, header="time xchip.vctl xchip.xbias.tail", comments=" ")
    with pytest.raises(SimulationError):
        settling.operating_point(tmp_path / "op.txt", {})
    with pytest.raises(SimulationError):
        settling.operating_point(tmp_path / "missing.txt", {})
    table[:, 0] = [0.0, 1e-12]
    np.savetxt(tmp_path / "op.txt", table, header="time xchip.vctl xchip.xbias.tail", comments=" ")
    with pytest.raises(SimulationError):
        settling.operating_point(tmp_path / "op.txt", {"xchip.vctl": 0.8, "xchip.xbias.tail": 0.6})


def test_nodesets_carry_every_value_ten_a_line():
    values = {f"xchip.n{k}": 0.1 * k for k in range(12)}
    lines = settling.nodesets(values).splitlines()
    assert [line.split()[0] for line in lines] == [".nodeset", ".nodeset"]
    assert [len(line.split()) - 1 for line in lines] == [10, 2]
    assert "v(xchip.n3)=0.3" in lines[0] and lines[1].endswith("v(xchip.n11)=1.1")
