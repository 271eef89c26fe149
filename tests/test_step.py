import shutil
from dataclasses import replace

import numpy as np
import pytest
from scipy.linalg import expm

from benches import alignment, step
from benches.measure import MeasurementError
from benches.sim import ROOT, SimulationError
from model import linear

PERIOD = step.REFERENCE_PERIOD
NEED = step.BASELINE_CYCLES + 2 * step.STEP_CYCLES


def second_order(natural_hz, damping=0.7, size=step.STEP_CYCLES, amplitude=-500e-12):
    """Phase error of a type-2 loop after a phase step, sampled once a reference cycle."""
    t = np.arange(size) * PERIOD
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping ** 2)
    return amplitude * np.exp(-damping * omega * t) * (np.cos(damped * t)
                                                       - damping / np.sqrt(1 - damping ** 2) * np.sin(damped * t))


def trace(natural_hz, static=0.0):
    """Baseline, a phase step and a smaller second step, as the bench's trace."""
    return np.concatenate([np.zeros(step.BASELINE_CYCLES), second_order(natural_hz),
                           second_order(natural_hz, amplitude=150e-12)]) + static


# Reference

def test_reference_rises_carry_both_steps():
    first = 2e-9
    assert step.reference_rise(-1, first) == pytest.approx(first - PERIOD)
    assert step.reference_rise(0, first) == pytest.approx(first + 0.5e-9)
    assert step.reference_rise(16, first) == pytest.approx(first + 16 * PERIOD + 0.5e-9)
    assert step.reference_rise(17, first) - step.reference_rise(16, first) == pytest.approx(PERIOD / 1.002)
    assert step.reference_rise(15, first) - step.reference_rise(14, first) == pytest.approx(PERIOD)


def test_stepped_reference_crosses_half_supply_mid_edge():
    from benches import measure
    first, stop = 20e-9, 40 * PERIOD
    times, values = step.stepped_reference_points(1.8, first, stop)
    assert times[0] == 0 and np.all(np.diff(times) > 0) and times[-1] <= stop
    rises = measure.crossings(times, values, 0.9, "rise")
    expected = step.reference_rise(np.arange(-1, 40), first) + step.settling.EDGE / 2
    expected = expected[(expected > 0) & (expected < stop)]
    assert rises == pytest.approx(expected, abs=1e-15)


# Per-cycle phase error

def test_cycle_errors_pair_each_rise_with_its_retimed_edge():
    rises = 2e-9 + PERIOD * np.arange(6)
    retimed = rises + 0.45e-9
    errors = np.array([10e-12, -20e-12, 0.0, 40e-12, -5e-12, 1e-12])
    feedback = retimed + errors
    assert step.cycle_errors(retimed, feedback, rises) == pytest.approx(errors, abs=1e-18)


def test_cycle_errors_fail_on_a_missing_or_garbled_edge():
    rises = 2e-9 + PERIOD * np.arange(4)
    retimed = rises + 0.45e-9
    with pytest.raises(MeasurementError):
        step.cycle_errors(retimed[:-1], retimed, rises)
    with pytest.raises(MeasurementError):
        step.cycle_errors(np.array([]), retimed, rises)
    garbled = retimed.copy()
    garbled[2] = np.nan
    with pytest.raises(MeasurementError):
        step.cycle_errors(garbled, retimed, rises)
    with pytest.raises(MeasurementError):
        step.cycle_errors(retimed[::-1], retimed, rises)


# Step figures

def test_equal_responses_offset_by_40_ps_read_zero():
    run = trace(1.0e6)
    figures = step.step_figures(run + 40e-12, run)
    assert figures["phase_step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["frequency_step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["static_phase_difference_ps"] == pytest.approx(40.0)


def test_a_response_at_half_the_bandwidth_reads_over_20_pct():
    figures = step.step_figures(trace(0.5e6), trace(1.0e6))
    assert figures["phase_step_error_pct"] > 20
    assert figures["frequency_step_error_pct"] > 20


def test_swapped_traces_keep_the_static_magnitude():
    model, run = trace(1.0e6, static=30e-12), trace(1.0e6, static=-10e-12)
    forward = step.step_figures(model, run)["static_phase_difference_ps"]
    backward = step.step_figures(run, model)["static_phase_difference_ps"]
    assert forward == pytest.approx(40.0)
    assert backward == pytest.approx(-40.0)


def test_the_error_is_a_share_of_the_run_trace():
    run = trace(1.0e6)
    assert step.step_figures(run / 2, run)["phase_step_error_pct"] == pytest.approx(50.0)
    assert step.step_figures(run, run / 2)["phase_step_error_pct"] == pytest.approx(100.0)


def test_a_missing_or_garbled_trace_fails():
    run = trace(1.0e6)
    with pytest.raises(MeasurementError):
        step.step_figures(run[:-1], run)
    with pytest.raises(MeasurementError):
        step.step_figures(run, np.array([]))
    garbled = run.copy()
    garbled[12] = np.nan
    with pytest.raises(MeasurementError):
        step.step_figures(run, garbled)
    with pytest.raises(MeasurementError):
        step.step_figures(run, np.zeros(NEED))


def test_the_phase_window_starts_after_the_step_and_the_frequency_window_on_it():
    run = trace(1.0e6)
    for cycle, phase_moves, frequency_moves in ((0, False, False), (1, True, False), (15, True, False),
                                                (16, False, True), (31, False, True)):
        model = run.copy()
        model[step.BASELINE_CYCLES + cycle] += 50e-12
        figures = step.step_figures(model, run)
        assert (figures["phase_step_error_pct"] > 1) == phase_moves, cycle
        assert (figures["frequency_step_error_pct"] > 1) == frequency_moves, cycle


# The narrow loop once a reference cycle

# Narrow loop at channel 0: schematic fits of the step bench at tt (signoff sim signoff/koulock.toml step
# --corner tt). Icp is the mean of the pump halves as the loop sees them (53.83 and 52.32 uA), Kvco the
# oscillator table's slope at the lock voltage of 0.9705 V.
TT_CHANNEL0 = linear.Params(icp_a=53.07e-6, r_ohm=4999.0, c1_f=58.23e-12, c2_f=2.462e-12,
                            kvco_hz_per_v=966.8e6, divide=16, compare_hz=1 / PERIOD,
                            tau_s=5.89e-9, fast_share=1.15)


def loop_matrices(p):
    """vctl, C1's voltage, the ring's lagged control and the feedback edge's delay in s, driven by
    the pump current into vctl."""
    a, tau = p.fast_share, p.tau_s
    # feedback delay gained a second per volt of control
    gain = p.kvco_hz_per_v / (p.divide * p.compare_hz)
    rc1, rc2 = p.r_ohm * p.c1_f, p.r_ohm * p.c2_f
    states = np.array([[-1 / rc2, 1 / rc2, 0, 0],
                       [1 / rc1, -1 / rc1, 0, 0],
                       [1 / tau, 0, -1 / tau, 0],
                       [gain * a, 0, gain * (1 - a), 0]])
    pump = np.array([1 / p.c2_f, 0, 0, 0])
    return states, pump


def narrow_trace(p, frequency_step=step.FREQUENCY_STEP):
    """Feedback edge less reference edge of each cycle over the bench's baseline and both steps.

    The pump puts Icp times the cycle's error in s onto vctl at the reference edge, which linear.py
    stands in for with exp(-s Td). The samples keep the unstepped period.
    """
    cycles = np.arange(-step.BASELINE_CYCLES, 2 * step.STEP_CYCLES)
    reference = step.reference_rise(cycles, 0.0, frequency_step=frequency_step) - cycles * PERIOD
    states, pump = loop_matrices(p)
    period = expm(states * PERIOD)
    state, errors = np.zeros(4), []
    for delay in reference:
        error = state[3] - delay
        errors.append(error)
        state = period @ (state - pump * p.icp_a * error)
    return np.array(errors)


def with_pump_current(scale):
    return replace(TT_CHANNEL0, icp_a=scale * TT_CHANNEL0.icp_a)


def phase_error_pct_with_the_steps_own_cycle(model, run):
    model_deviation, run_deviation = step.deviation(model), step.deviation(run)
    window = slice(step.BASELINE_CYCLES, step.BASELINE_CYCLES + step.STEP_CYCLES)
    return step.step_error_pct(model_deviation[window], run_deviation[window])


def test_loop_matrices_carry_the_linear_models_filter_and_oscillator():
    states, pump = loop_matrices(TT_CHANNEL0)
    for f in (1e5, 2e6, 3e7):
        s = 2j * np.pi * f
        delay = np.linalg.solve(s * np.eye(4) - states, pump)[3]
        expected = (linear.filter_impedance(np.array([f]), TT_CHANNEL0)
                    * linear.oscillator_gain(np.array([f]), TT_CHANNEL0))[0] / (TT_CHANNEL0.divide * 2 * np.pi
                                                                                * TT_CHANNEL0.compare_hz)
        assert delay == pytest.approx(expected, rel=1e-9)


def test_the_sampled_loop_reads_the_step_at_once_and_settles():
    errors = narrow_trace(TT_CHANNEL0)
    baseline = step.BASELINE_CYCLES
    assert errors[:baseline] == pytest.approx(np.zeros(baseline), abs=1e-18)
    assert errors[baseline] == pytest.approx(-step.PHASE_STEP, rel=1e-12)
    assert abs(errors[baseline + 1]) < step.PHASE_STEP
    assert abs(errors[-1]) < np.max(np.abs(errors[baseline + step.STEP_CYCLES:])) / 3
    # the frequency step first moves the edge after its own cycle, by the shorter period
    moved = errors - narrow_trace(TT_CHANNEL0, frequency_step=0.0)
    first = baseline + step.STEP_CYCLES + 1
    assert moved[:first] == pytest.approx(np.zeros(first), abs=1e-18)
    assert moved[first] == pytest.approx(PERIOD - PERIOD / (1 + step.FREQUENCY_STEP), rel=1e-9)


def test_the_nominal_loop_against_itself_reads_zero():
    nominal = narrow_trace(TT_CHANNEL0)
    figures = step.step_figures(nominal, nominal.copy())
    assert figures["phase_step_error_pct"] == 0
    assert figures["frequency_step_error_pct"] == 0
    assert figures["static_phase_difference_ps"] == 0


@pytest.mark.parametrize("scale", [0.8, 1.25])
@pytest.mark.parametrize("nominal_is_run", [True, False])
def test_a_loop_with_another_pump_current_fails_both_steps(scale, nominal_is_run):
    nominal, other = narrow_trace(TT_CHANNEL0), narrow_trace(with_pump_current(scale))
    model, run = (other, nominal) if nominal_is_run else (nominal, other)
    figures = step.step_figures(model, run)
    assert figures["phase_step_error_pct"] > 20
    assert figures["frequency_step_error_pct"] > 20
    # Counting the step's own cycle, where both read the step exactly, dilutes the same error under 20 %.
    assert phase_error_pct_with_the_steps_own_cycle(model, run) < 20


# wide

def test_rose_reads_a_sampled_wide():
    t = np.linspace(0, 100e-9, 101)
    low = np.zeros_like(t)
    assert step.rose(t, low, 50e-9, 0.9) == 0
    assert step.rose(t, np.where(t > 70e-9, 1.8, 0.0), 50e-9, 0.9) == 1
    assert step.rose(t, np.where(t < 30e-9, 1.8, 0.0), 50e-9, 0.9) == 0
    with pytest.raises(MeasurementError):
        step.rose(t, low, 200e-9, 0.9)
    with pytest.raises(MeasurementError):
        step.rose(t, low[:-1], 50e-9, 0.9)


def test_rose_in_events_holds_the_last_level():
    handover = np.array([[0.0, 1], [200e-9, 0]])
    assert step.rose_in_events(handover, 300e-9) == 0
    assert step.rose_in_events(handover, 100e-9) == 1
    assert step.rose_in_events(np.array([[0.0, 1], [200e-9, 0], [400e-9, 1]]), 300e-9) == 1
    with pytest.raises(MeasurementError):
        step.rose_in_events(np.zeros((0, 2)), 0.0)
    with pytest.raises(MeasurementError):
        step.rose_in_events(np.array([[0.0, 0.5]]), 0.0)


def test_wide_rose_in_either_trace_counts_in_both_orders():
    assert step.either_rose(0, 0) == 0
    assert step.either_rose(1, 0) == 1
    assert step.either_rose(0, 1) == 1
    with pytest.raises(MeasurementError):
        step.either_rose(0, 2)


# Model record and parameters

RECORD = """start -2.000000e-06
wide -2.000000e-06 1
reference 1.000000e-09
feedback 1.010000e-09
vctl 1.000000e-09 0.800000
wide 1.000000e-08 0
end 2.000000e-08
"""


def test_model_record_reads_back(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(RECORD)
    record = step.read_model_record(path)
    assert record["reference"] == pytest.approx([1e-9])
    assert record["feedback"] == pytest.approx([1.01e-9])
    assert record["wide"].tolist() == [[-2e-6, 1.0], [1e-8, 0.0]]
    assert record["vctl"].tolist() == [[1e-9, 0.8]]


@pytest.mark.parametrize("text", [
    RECORD.replace("end 2.000000e-08\n", ""),
    RECORD.replace("feedback 1.010000e-09", "feedback 1.01e-09 3"),
    RECORD.replace("vctl 1.000000e-09 0.800000", "vctl 1.000000e-09 nan"),
    RECORD.replace("reference 1.000000e-09", "reference one"),
    RECORD + "phase 1e-9\n",
    "",
])
def test_a_garbled_or_short_model_record_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        step.read_model_record(path)


def test_missing_model_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        step.read_model_record(tmp_path / "none.txt")


def test_parameter_text_keeps_integers_and_refuses_nan():
    text = step.parameter_text({"CODE": 47, "FILTER_R": 5e3})
    assert "localparam integer CODE = 47;" in text
    assert "localparam real FILTER_R = 5000;" in text
    with pytest.raises(MeasurementError):
        step.parameter_text({"FILTER_R": float("nan")})


# Line run

def square(t, rise, width, vdd=1.8, edge=20e-12):
    return vdd * np.clip(np.minimum((t - rise) / edge, (rise + width + edge - t) / edge), 0, 1)


def test_line_parameters_read_delays_and_edge_errors():
    t = np.arange(0, 45e-9, 2e-12)
    errors = [0.0, 10e-12, -20e-12, 0.0, 35e-12, 0.0, -5e-12, 0.0]
    combined = sum(square(t, 5.25e-9 + k * PERIOD / 8 + errors[k], 2e-9) for k in range(8))
    wave = {"time": t, "ref_in": square(t, 5.0e-9, 16e-9), "ref_clk": square(t, 5.1e-9, 16e-9),
            "combined": combined, "ref_retimed": square(t, 5.45e-9, 16e-9)}
    line = step.line_parameters(wave, 1.8)
    assert line["buffer_delay"] == pytest.approx(100e-12, abs=1e-13)
    assert line["combiner_delay"] == pytest.approx(150e-12, abs=1e-13)
    assert line["retimer_clock_to_output"] == pytest.approx(200e-12, abs=1e-13)
    assert line["edge_errors"] == pytest.approx(errors, abs=1e-13)
    wave.pop("ref_retimed")
    with pytest.raises(SimulationError):
        step.line_parameters(wave, 1.8)


# The model alone

def test_model_locks_at_channel_2_from_3_pct_off(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "model_channel2.svh", tmp_path / step.PARAMETER_FILE)
    record, cpu_s = step.simulate(tmp_path)
    wide = record["wide"]
    assert wide[-1, 1] == 0 and wide[-1, 0] < 1e-6
    late = record["reference"][-9:-1]
    errors = step.cycle_errors(record["reference"], record["feedback"], late - 0.4e-9)
    assert np.ptp(errors) < 3e-12
    assert abs(np.mean(errors)) < 50e-12
    feedback = record["feedback"][-9:]
    assert np.mean(np.diff(feedback)) == pytest.approx(PERIOD, rel=1e-4)
    # the case's ring gives 1 GHz at 0.806 V
    assert record["vctl"][-1, 1] == pytest.approx(0.806, abs=0.01)


# Start at rest

def test_rest_phase_known_answer_on_each_half():
    # 18 nA into vctl rests with the feedback late by 18 nA x 32 ns / 54 uA of up
    assert step.rest_phase(18e-9, 54e-6, 52e-6, 32e-9) == pytest.approx(10.667e-12, rel=1e-4)
    # a negative offset rests early, on dn
    assert step.rest_phase(-18e-9, 54e-6, 27e-6, 32e-9) == pytest.approx(-21.333e-12, rel=1e-4)
    # the halves in the other order pick the other half
    assert step.rest_phase(18e-9, 27e-6, 54e-6, 32e-9) == pytest.approx(21.333e-12, rel=1e-4)
    assert step.rest_phase(0.0, 54e-6, 52e-6, 32e-9) == 0.0


@pytest.mark.parametrize("values", [(float("nan"), 54e-6, 52e-6), (18e-9, 0.0, 52e-6), (18e-9, 54e-6, -52e-6),
                                    (18e-9, float("inf"), 52e-6)])
def test_rest_phase_refuses_garbled_or_dead_input(values):
    with pytest.raises(MeasurementError):
        step.rest_phase(*values)


def test_divider_names_keep_the_dividers_alone():
    header = {"time": [], "xchip.xdivider.count0": [], "xchip.xdivider.xflop.q": [], "xchip.xmonitor.q1": [],
              "xchip.prescaled": [], "xchip.divided": [], "mon_clk": [], "xchip.vctl": [], "xchip.xpfd_narrow.u_q": [],
              "xchip.xdivider.xm1#dbody": []}
    assert step.divider_names(header) == ["xchip.xdivider.count0", "xchip.xdivider.xflop.q", "xchip.xmonitor.q1",
                                          "xchip.prescaled", "xchip.divided", "mon_clk"]


@pytest.mark.parametrize("drop", ["xchip.divided", "mon_clk", "xchip.xdivider.count0"])
def test_divider_names_fail_on_a_missing_net(drop):
    header = ["time", "xchip.xdivider.count0", "xchip.xmonitor.q1", "xchip.prescaled", "xchip.divided", "mon_clk"]
    with pytest.raises(SimulationError):
        step.divider_names([name for name in header if name != drop])


def test_baseline_rise_is_the_last_rise_before_the_edge():
    rise = -700.25e-9
    # an edge 1.5 ns after a rise belongs to that rise, whichever rise of the reference is given
    edge = rise + 22 * PERIOD + 1.5e-9
    assert step.baseline_rise(edge, rise) == pytest.approx(rise + 22 * PERIOD, abs=1e-15)
    assert step.baseline_rise(edge, rise + 40 * PERIOD) == pytest.approx(rise + 22 * PERIOD, abs=1e-15)
    # an edge just before a rise belongs to the cycle before
    assert step.baseline_rise(rise + 5 * PERIOD - 1e-12, rise) == pytest.approx(rise + 4 * PERIOD, abs=1e-15)
    with pytest.raises(MeasurementError):
        step.baseline_rise(float("nan"), rise)


def test_pfd_idle_holds_both_outputs_low_and_the_reset_released():
    nodes = alignment.pfd_idle(1.8)
    assert nodes["xchip.up_narrow"] == 0 and nodes["xchip.dn_narrow"] == 0
    assert nodes["xchip.xpfd_narrow.u_q"] == 0 and nodes["xchip.xpfd_narrow.d_q"] == 0
    assert nodes["xchip.xpfd_narrow.rst"] == 0 and nodes["xchip.xpfd_narrow.rstb"] == pytest.approx(1.8)
    assert all(name.startswith(("xchip.xpfd_narrow.", "xchip.up_narrow", "xchip.dn_narrow")) for name in nodes)


def test_first_edges_read_each_net_in_its_own_order():
    t = np.arange(0, 6e-9, 5e-12)
    wave = {"time": t, "v(xchip.ref_retimed)": square(t, 2.95e-9, 2e-9), "v(xchip.divided)": square(t, 3.0e-9, 2e-9)}
    retimed, divided = alignment.first_edges(wave, 1.8)
    assert retimed == pytest.approx(2.96e-9, abs=1e-13) and divided == pytest.approx(3.01e-9, abs=1e-13)
    swapped = {"time": t, "v(xchip.ref_retimed)": wave["v(xchip.divided)"], "v(xchip.divided)": wave["v(xchip.ref_retimed)"]}
    assert alignment.first_edges(swapped, 1.8) == pytest.approx((divided, retimed), abs=1e-13)
    wave["v(xchip.divided)"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        alignment.first_edges(wave, 1.8)
    with pytest.raises(KeyError):
        alignment.first_edges({"time": t}, 1.8)


def test_shifted_phase_delays_the_edges():
    # a delay of a tenth of the period takes 36 degrees off the start phase
    assert step.shifted_phase(100.0, 0.4e-9, 4e-9) == pytest.approx(64.0)
    assert step.shifted_phase(100.0, -0.4e-9, 4e-9) == pytest.approx(136.0)
    assert step.shifted_phase(10.0, 0.2e-9, 4e-9) == pytest.approx(352.0)
    assert step.shifted_phase(350.0, -0.2e-9, 4e-9) == pytest.approx(8.0)


@pytest.mark.parametrize("values", [(100.0, float("nan"), 4e-9), (100.0, 1e-9, 4e-9), (100.0, 10e-12, 0.0)])
def test_shifted_phase_refuses_garbled_or_large_shifts(values):
    with pytest.raises(MeasurementError):
        step.shifted_phase(*values)
