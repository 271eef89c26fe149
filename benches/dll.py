"""Delay-locked loop bench: lock from minimum delay, edge spacing of the combined clock, delay range.

The reference side is the top's (benches/reference.py). The nominal run at each corner
releases the line from minimum delay, measures its lock and the edge spacing, and takes the
delay range with the control forced to each rail. A mismatch sample (signoff sets
SIGNOFF_SEED) measures the edge spacing alone, from a start near its own lock: two short
runs with the control forced find the control at which the line spans one period, and a
free run from that control settles and measures. In a sample the top's load cells, which sit
still in this bench, are capacitors that draw the charge an edge that the cells draw in a run
of their own at the sample's corner and seed.
"""

import math
import os
import sys

import numpy as np

from benches import measure, reference
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

PERIOD = reference.REFERENCE_PERIOD
SPACING = PERIOD / 8
FIRST_EDGE = 2e-9
HOLD = 50e-9
LOCK_WINDOW = 26
TOLERANCE = 100e-12
SETTLED_EDGES = 6
SPACING_PERIODS = 4
RANGE_STOP = 70e-9
MAXIMUM_STEP = "80p"
CELLS = ["ref_buffer", "dll_stage", "dll_detector", "dll_pump", "edge_combiner", "ref_retimer", "pfd", "divider8"]

# The line is settled when its control moves by less than this over the measured periods. It is
# about 35 ps of line delay at tt, and twice the control's jitter in the nominal run at ff_cold.
CONTROL_SETTLED = 0.5e-3

# Start of a mismatch sample
ESTIMATE_CONTROLS = (0.38, 0.42)
ESTIMATE_STOP = 1.5 * PERIOD
# From the operating point the line's bias takes some five periods to settle once the reference
# runs, and the line slows by about 0.9 ns at tt meanwhile. The loop follows it, and its control
# creeps by tenths of a millivolt a period until about the sixteenth (sample 1 at ss_hot).
SETTLE_PERIODS = 16
# At ff_cold the control of some samples still wanders by 0.5 to 0.9 mV over four periods after the
# sixteenth. Such a sample runs once more from its start, settling this many periods.
LONGER_SETTLE_PERIODS = 32

WAVE_SIGNALS = "v(ref_clk) v(tap16) v(combined) v(xline.control)"

# The default truncation tolerance moved tap16 by up to 100 ps from cycle to cycle at ff_cold,
# as much as the lock tolerance, so the local error is held seven times tighter.
TIGHT_TRUNCATION = ".options trtol=1"


def line_run_body(vdd, hold_release, stop, first_edge, extra=(), truncation=TIGHT_TRUNCATION, loads=None):
    """Reference side driven by the 31.25 MHz reference, with the bench's lines and the .control block.

    loads holds the load capacitances, or is None for the load cells.
    """
    count = int((stop - first_edge) / PERIOD) + 2
    lines = [reference.reference_side(vdd, hold_release, reference.reference_pulse(vdd, first_edge, count), loads)]
    lines += list(extra)
    if truncation:
        lines.append(truncation)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:g} 0 {MAXIMUM_STEP}",
              f"wrdata wave.txt {WAVE_SIGNALS}",
              ".endc"]
    return "\n".join(lines)


def tracking_error(reference_edges, line_edges, start):
    """Each line edge after start less the nearest reference edge, with the line edge's time."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    line_edges = np.asarray(line_edges, dtype=float)
    line_edges = line_edges[line_edges > start]
    if reference_edges.size < 2 or line_edges.size == 0:
        raise MeasurementError(f"{reference_edges.size} reference and {line_edges.size} line edges after release")
    index = np.clip(np.searchsorted(reference_edges, line_edges), 1, reference_edges.size - 1)
    before, after = reference_edges[index - 1], reference_edges[index]
    nearest = np.where(after - line_edges < line_edges - before, after, before)
    return line_edges, line_edges - nearest


def lock_cycles(times, errors, release, tolerance, period, settled):
    """Reference cycles from release until the error stays inside tolerance, and the index of that edge.

    At least settled edges inside tolerance must close the run, or the loop is not shown to hold.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size == 0:
        raise MeasurementError("no tracking errors to judge")
    outside = np.nonzero(np.abs(errors) >= tolerance)[0]
    first_inside = outside[-1] + 1 if outside.size else 0
    if times.size - first_inside < settled:
        raise MeasurementError(f"only {times.size - first_inside} edges inside {tolerance:g} s at the end, "
                               f"need {settled}")
    return math.ceil((times[first_inside] - release) / period), first_inside


def last_periods(edges, reference_edges, periods, period):
    """Rising edges of the combined clock over the last whole reference periods that it covers."""
    edges = np.asarray(edges, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if edges.size == 0 or reference_edges.size == 0:
        raise MeasurementError("no edges")
    margin = period / 16
    closing = reference_edges[reference_edges <= edges[-1] + margin]
    if closing.size == 0:
        raise MeasurementError("no reference edge inside the combined clock's record")
    stop = closing[-1]
    start = stop - periods * period
    window = edges[(edges > start - margin) & (edges < stop + margin)]
    if start < edges[0] - margin or window.size != 8 * periods + 1:
        raise MeasurementError(f"{window.size} combined edges over the last {periods} periods, "
                               f"need {8 * periods + 1}")
    return window


def control_drift(times, control, instants):
    """Largest less smallest control over the given instants, which lie one period apart.

    Sampled at one phase of the reference, the control of a settled line repeats, so this is
    the control's movement over those periods and leaves out its ripple within a period.
    """
    times = np.asarray(times, dtype=float)
    control = np.asarray(control, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if times.size < 2 or times.size != control.size:
        raise MeasurementError("no control waveform")
    if not np.all(np.isfinite(control)):
        raise MeasurementError("control waveform holds a non-finite sample")
    if instants.size < 2:
        raise MeasurementError(f"{instants.size} sampling instants, need 2")
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise MeasurementError(f"sampling instants {instants[0]:g} to {instants[-1]:g} s lie outside the record")
    samples = np.interp(instants, times, control)
    return float(samples.max() - samples.min())


class NotSettled(MeasurementError):
    pass


def check_settled(drift, limit):
    if not drift < limit:
        raise NotSettled(f"line control still moves by {drift * 1e3:.3f} mV over the measured periods, "
                               f"more than {limit * 1e3:.3f} mV")


def stage_delay(reference_edges, line_edges, stages):
    """Mean stage delay from the first reference edge to the first line edge."""
    if len(reference_edges) == 0 or len(line_edges) == 0:
        raise MeasurementError("no edge at one end of the line")
    delay = line_edges[0] - reference_edges[0]
    if delay <= 0:
        raise MeasurementError(f"line edge {line_edges[0]:g} s comes before reference edge {reference_edges[0]:g} s")
    return delay / stages


def spacing_figures(wave, level, periods):
    """Edge error of the combined clock over the last periods, and the control's drift over them."""
    reference_edges = reference.edges_of(wave, "v(ref_clk)", level)
    combined = last_periods(reference.edges_of(wave, "v(combined)", level), reference_edges, periods, PERIOD)
    # One period apart, half a spacing before each reference edge of the window
    instants = combined[::8] - SPACING / 2
    drift = control_drift(wave["time"], wave["v(xline.control)"], instants)
    check_settled(drift, CONTROL_SETTLED)
    return measure.edge_spacing_error(combined, SPACING), drift, combined


def nominal(bench, level):
    """Lock from minimum delay, edge spacing at its end, and the delay range."""
    vdd = bench.corner.vdd
    stop = HOLD + LOCK_WINDOW * PERIOD
    lock = bench.run("lock", line_run_body(vdd, HOLD, stop, FIRST_EDGE))
    wave = lock.wave()
    reference_edges = reference.edges_of(wave, "v(ref_clk)", level)
    times, errors = tracking_error(reference_edges, reference.edges_of(wave, "v(tap16)", level), HOLD)
    # Lock is judged against the error the loop settles to: under mismatch the static error alone
    # can reach 100 ps while the line holds still.
    final = float(np.median(errors[-SETTLED_EDGES:]))
    cycles, first_inside = lock_cycles(times, errors - final, HOLD, TOLERANCE, PERIOD, SETTLED_EDGES)
    settled = errors[max(first_inside, errors.size - SETTLED_EDGES):]
    edge_error, drift, _ = spacing_figures(wave, level, SPACING_PERIODS)
    figures = {"edge_error_ps": edge_error * 1e12,
               "lock_cycles": cycles,
               "static_error_ps": float(np.mean(settled)) * 1e12,
               "control_drift_mv": drift * 1e3,
               "lock_control_v": float(np.mean(wave["v(xline.control)"][wave["time"] > stop - PERIOD]))}
    runs = [lock]
    for name, control in (("stage_min_ns", 0), ("stage_max_ns", vdd)):
        run = bench.run(name.split("_")[1], line_run_body(vdd, 0, RANGE_STOP, FIRST_EDGE,
                                                          [f"vforce xline.control 0 {control:g}"]))
        runs.append(run)
        wave = run.wave()
        delay = stage_delay(reference.edges_of(wave, "v(ref_clk)", level),
                            reference.edges_of(wave, "v(tap16)", level), 8)
        figures[name] = delay * 1e9
    return figures, runs


def load_capacitances(bench):
    """Capacitance that stands for each load cell, from a run of the cells alone."""
    vdd = bench.corner.vdd
    run = bench.run("loads", reference.load_charge_body(vdd, reference.LOAD_STOP))
    return reference.load_capacitances(run.wave(reference.LOAD_RECORD), vdd, reference.LOAD_START), run


def forced_delay(bench, tag, control, level, loads=None):
    """Delay of the first reference edge to tap16 with the control forced, from the operating point."""
    vdd = bench.corner.vdd
    # An estimate only: the default truncation tolerance serves at about 60 % of the CPU time.
    run = bench.run(tag, line_run_body(vdd, 0, ESTIMATE_STOP, 0, [f"vforce xline.control 0 {control:.6g}"],
                                       truncation=None, loads=loads))
    wave = run.wave()
    delays = reference.line_delays(reference.edges_of(wave, "v(ref_clk)", level),
                                   reference.edges_of(wave, "v(tap16)", level))
    return delays[0], run


def sample(bench, level):
    """Edge spacing of one mismatch sample, from a start near its own lock.

    Two runs with the control forced give the line's delay at two controls from the operating
    point, and so the control at which it spans one period. The free run starts there with the
    detector ready, settles and measures. Every run of a sample has the same transistors in the
    same order, so a seeded header gives all of them the same mismatch.
    """
    vdd = bench.corner.vdd
    loads, loads_run = load_capacitances(bench)
    points, runs = [], [loads_run]
    for index, control in enumerate(ESTIMATE_CONTROLS):
        delay, run = forced_delay(bench, f"estimate_{index}", control, level, loads)
        points.append((control, delay))
        runs.append(run)
    start = reference.control_for(*points[-1], reference.delay_slope(*points), PERIOD)
    if not 0 < start < vdd:
        raise MeasurementError(f"start control {start:.3f} V lies outside the supply")
    # The detector starts as if tap16 had just come, so it pairs the reference edge at t = 0 with
    # that, and every later tap16 edge with the next reference edge whichever comes first.
    detector = "xline.xdetector"
    start_state = (f".ic v(xline.control)={start:.6g} v({detector}.armed)={vdd:g} "
                   f"v({detector}.reference_seen)=0 v({detector}.feedback_seen)={vdd:g}")
    for settle_periods, tag in ((SETTLE_PERIODS, "settle"), (LONGER_SETTLE_PERIODS, "settle_longer")):
        periods = settle_periods + SPACING_PERIODS
        settle = bench.run(tag, line_run_body(vdd, 0, periods * PERIOD + SPACING / 4, 0, [start_state],
                                              loads=loads))
        runs.append(settle)
        wave = settle.wave()
        try:
            edge_error, drift, combined = spacing_figures(wave, level, SPACING_PERIODS)
            break
        except NotSettled as err:
            if settle_periods == LONGER_SETTLE_PERIODS:
                raise
            print(f"dll {bench.corner.name}: {err} after {settle_periods} periods, settling "
                  f"{LONGER_SETTLE_PERIODS}", file=sys.stderr)
    if combined[0] < settle_periods * PERIOD - SPACING:
        raise MeasurementError(f"measured periods start at {combined[0]:g} s, inside the settling periods")
    reference_edges = reference.edges_of(wave, "v(ref_clk)", level)
    line_edges = reference.edges_of(wave, "v(tap16)", level)
    _, errors = tracking_error(reference_edges, line_edges, combined[0])
    figures = {"edge_error_ps": edge_error * 1e12,
               "static_error_ps": float(np.mean(errors)) * 1e12,
               "control_drift_mv": drift * 1e3,
               "start_control_v": start,
               "start_error_ps": float(reference.line_delays(reference_edges, line_edges)[0] - PERIOD) * 1e12,
               "lock_control_v": float(np.mean(wave["v(xline.control)"][wave["time"] > combined[0]])),
               "settle_periods": settle_periods,
               **{f"load_{name}_ff": loads[net] * 1e15 for net, name in reference.LOAD_NETS.items()}}
    return figures, runs


def main(corner_name):
    bench = Bench("dll", cells=CELLS, levels=["delay_line"], corner_name=corner_name)
    level = bench.corner.vdd / 2
    seeded = bool(os.environ.get("SIGNOFF_SEED"))
    try:
        figures, runs = sample(bench, level) if seeded else nominal(bench, level)
    except MeasurementError as err:
        raise SimulationError(f"dll: {err}") from err
    cpu = sum(run.cpu_s for run in runs)
    kind = f"sample {os.environ['SIGNOFF_SEED']}" if seeded else "nominal"
    parts = ", ".join(f"{run.tag} {run.cpu_s:.0f} s" for run in runs)
    print(f"dll {bench.corner.name} {kind}: {cpu:.0f} s CPU ({parts}) in {bench.folder}", file=sys.stderr)
    return figures
