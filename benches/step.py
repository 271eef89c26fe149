"""Step bench: the narrow loop at channel 0 on a reference phase step and a frequency step, run
against the real-number model of model/*.sv fitted from the same blocks.

The run is the settling form (benches/settling.py): every block on transistors except the ring,
its converters and the prescaler. It starts at rest: vctl and the filter's zero node at the fitted
lock voltage, wide low, the reference side from the line run, divider8 and monitor_divider from an
alignment run (benches/alignment.py), the narrow PFD idle, and the narrow PFD's edges apart by the
static phase error that the pump charge runs predict, placed by a first run of a few ns. After eight
baseline cycles the reference takes a 0.5 ns phase step and, 16 reference cycles later, a 0.2 %
frequency step, and runs 16 cycles more.
The model gets the same band, code, oscillator table and control lag, the pump currents, filter,
PFD reset and the pumps' net charge at zero phase error from short transistor runs (benches/blocks.py),
and the reference side's delays from the line run. Its parameter file is written as the parameter sets
are (benches/parameter_sets.py). It takes the same steps after a run-in of its own to rest.
"""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import blocks, measure, parameter_sets, settling, sim
from benches.alignment import (ALIGNMENT_STOP, DIVIDER_LEAD, FIRST_EDGE_MARGIN, LINE_FIRST_RISE, first_edges,
                               line_lock, line_state, pfd_idle, state_at, state_writes, steady_edge)
from benches.measure import MeasurementError
from benches.settling import REFERENCE_PERIOD
from benches.sim import ROOT, Bench, SimulationError, run_counted

CHANNEL = 0
PHASE_STEP = 0.5e-9
FREQUENCY_STEP = 0.002
BASELINE_CYCLES = 8
STEP_CYCLES = 16

# model's reference
FIRST_RISE = 2e-9
# The last cycle's retimed edge and a lagging divider8 edge must fit in the record.
STEP_MARGIN = 3e-9

# run started at rest
# the names run lists the nodes from a few time steps
NAMES_STOP = 60e-12
DIVIDER_PREFIXES = ("xchip.xdivider.", "xchip.xmonitor.")
DIVIDER_NETS = ("xchip.prescaled", "xchip.divided", "mon_clk")

# model
MODEL_FOLDER = ROOT / "model"
MODEL_TOP = "koulock_stimulus"
MODEL_RUN_IN_CYCLES = 64
MODEL_RECORD = "model_record.txt"
PARAMETER_FILE = "koulock_parameters.svh"

# Block values that the step bench does not fit: the plan's line, whose bounds and gain act only if
# the line leaves lock. The indicator takes blocks.MODEL_SHARES and its own run's dwell and trip points.
LINE = {"LINE_MINIMUM_DELAY": 14.2e-9, "LINE_MAXIMUM_DELAY": 61.1e-9, "LINE_GAIN": 0.3}
PUMP_ENABLE_TIME_CONSTANT = 8e-9
PRESET_RESISTANCE = 10e3
# every band but the fitted one scales by the plan's band step
BAND_RATIO = 1.12
RING_STEP = 10e-12


def log(text):
    print(f"step: {text}", file=sys.stderr, flush=True)


# Reference with its steps

def reference_rise(k, first_rise, period=REFERENCE_PERIOD, phase_step=PHASE_STEP, frequency_step=FREQUENCY_STEP,
                   frequency_cycle=STEP_CYCLES):
    """Rising edge of reference cycle k. Cycle 0 is the first one late by phase_step, and from cycle
    frequency_cycle on the period is period / (1 + frequency_step). koulock_stimulus.sv holds the same rule."""
    k = np.asarray(k)
    before = first_rise + k * period
    after_phase = before + phase_step
    stepped = first_rise + frequency_cycle * period + phase_step
    after_frequency = stepped + (k - frequency_cycle) * period / (1 + frequency_step)
    return np.where(k < 0, before, np.where(k < frequency_cycle, after_phase, after_frequency))


def stepped_reference_points(vdd, first_rise, stop, edge=settling.EDGE):
    """Corners of the stepped reference from t = 0 to stop: 100 ps edges, high for half of each cycle."""
    if not stop > 0:
        raise MeasurementError(f"reference record must be positive, got {stop}")
    return settling.reference_points(vdd, first_rise, stop, lambda k: reference_rise(k, first_rise), edge)


def stepped_reference_pwl(vdd, first_rise, stop):
    """The stepped reference through its 200 Ohm source into ref_in."""
    times, values = stepped_reference_points(vdd, first_rise, stop)
    pairs = " ".join(f"{t:.9g} {v:.4g}" for t, v in zip(times, values))
    return f"vreference reference_source 0 pwl({pairs})\nrreference reference_source ref_in {settling.SOURCE_OHMS}"


# Measurements

def cycle_errors(retimed, feedback, rises, period=REFERENCE_PERIOD):
    """Narrow phase error of each reference cycle: the nearest divider8 edge less the retimed edge.

    The retimed edge of a cycle is the first one within half a period after the cycle's rise.
    """
    retimed = np.asarray(retimed, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    rises = np.asarray(rises, dtype=float)
    for name, edges in (("retimed", retimed), ("feedback", feedback), ("reference", rises)):
        if edges.ndim != 1 or edges.size == 0 or not np.all(np.isfinite(edges)):
            raise MeasurementError(f"{name} edges are missing or not finite")
        if np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"{name} edges are not in order")
    edges = []
    for rise in rises:
        inside = retimed[(retimed >= rise) & (retimed < rise + period / 2)]
        if inside.size == 0:
            raise MeasurementError(f"no retimed edge after the reference rise at {rise * 1e9:.3f} ns")
        edges.append(inside[0])
    return measure.phase_error(np.array(edges), feedback)


def deviation(errors, baseline=BASELINE_CYCLES):
    """A trace less its own mean over its first baseline cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size <= baseline or not np.all(np.isfinite(errors)):
        raise MeasurementError(f"need more than {baseline} finite phase errors, got {errors.size}")
    return errors - np.mean(errors[:baseline])


def step_error_pct(model_deviation, run_deviation):
    """RMS of the model's deviation less the run's, as a share of the RMS of the run's deviation, in %."""
    model_deviation = np.asarray(model_deviation, dtype=float)
    run_deviation = np.asarray(run_deviation, dtype=float)
    if model_deviation.ndim != 1 or model_deviation.shape != run_deviation.shape or model_deviation.size < 2:
        raise MeasurementError(f"need two equal traces, got {model_deviation.shape} and {run_deviation.shape}")
    if not (np.all(np.isfinite(model_deviation)) and np.all(np.isfinite(run_deviation))):
        raise MeasurementError("a trace holds a non-finite value")
    scale = np.sqrt(np.mean(run_deviation ** 2))
    if not scale > 0:
        raise MeasurementError("the run's trace does not move")
    return float(100 * np.sqrt(np.mean((model_deviation - run_deviation) ** 2)) / scale)


def static_difference(model_errors, run_errors, baseline=BASELINE_CYCLES):
    """Mean phase error of the model less that of the run over the baseline cycles."""
    model_errors = np.asarray(model_errors, dtype=float)
    run_errors = np.asarray(run_errors, dtype=float)
    for trace in (model_errors, run_errors):
        if trace.ndim != 1 or trace.size < baseline or not np.all(np.isfinite(trace[:baseline])):
            raise MeasurementError(f"need {baseline} finite baseline cycles in each trace")
    return float(np.mean(model_errors[:baseline]) - np.mean(run_errors[:baseline]))


def step_figures(model_errors, run_errors, baseline=BASELINE_CYCLES, cycles=STEP_CYCLES):
    """Phase and frequency step errors in % and the static difference, from per-cycle phase errors.

    Each trace runs over baseline cycles before the phase step, cycles after it, and cycles after
    the frequency step.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    run_errors = np.asarray(run_errors, dtype=float)
    need = baseline + 2 * cycles
    if model_errors.shape != (need,) or run_errors.shape != (need,):
        raise MeasurementError(f"need {need} cycles in each trace, got {model_errors.shape} and {run_errors.shape}")
    model_deviation = deviation(model_errors, baseline)
    run_deviation = deviation(run_errors, baseline)
    # The phase step's own cycle is left out. Its divider8 edge comes before the late reference edge,
    # so the run and the model both read the step exactly there, which only dilutes the error. The
    # frequency step's own cycle stays in, because its reference edge is not moved yet and it reads
    # the phase step's tail, which is the loop's.
    phase = slice(baseline + 1, baseline + cycles)
    frequency = slice(baseline + cycles, need)
    return {
        "phase_step_error_pct": step_error_pct(model_deviation[phase], run_deviation[phase]),
        "frequency_step_error_pct": step_error_pct(model_deviation[frequency], run_deviation[frequency]),
        "static_phase_difference_ps": static_difference(model_errors, run_errors, baseline) * 1e12,
    }


def rose(times, levels, start, threshold):
    """1 if levels lie above threshold anywhere from start on, else 0."""
    times = np.asarray(times, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if times.ndim != 1 or times.shape != levels.shape or times.size == 0:
        raise MeasurementError("wide record is missing")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels))):
        raise MeasurementError("wide record holds a non-finite value")
    if times[-1] < start:
        raise MeasurementError("wide record ends before the steps")
    # the level that holds at start counts as well
    held = levels[times <= start]
    watched = levels[times >= start]
    if held.size:
        watched = np.concatenate((held[-1:], watched))
    return int(bool(np.any(watched > threshold)))


def rose_in_events(events, start):
    """1 if a record of (time, level) changes holds wide high anywhere from start on, else 0."""
    events = np.asarray(events, dtype=float)
    if events.ndim != 2 or events.shape[1] != 2 or events.shape[0] == 0:
        raise MeasurementError("wide record is missing")
    if not np.all(np.isfinite(events)) or np.any(np.diff(events[:, 0]) < 0):
        raise MeasurementError("wide record is not finite or not in order")
    if not np.all((events[:, 1] == 0) | (events[:, 1] == 1)):
        raise MeasurementError("wide record holds a level other than 0 or 1")
    held = events[events[:, 0] <= start, 1]
    later = events[events[:, 0] > start, 1]
    return int(bool((held.size and held[-1] == 1) or np.any(later == 1)))


def either_rose(run_rose, model_rose):
    """The wide_rose figure: 1 if wide rose in the run or in the model."""
    for value in (run_rose, model_rose):
        if value not in (0, 1):
            raise MeasurementError(f"wide rose must read 0 or 1, got {value!r}")
    return int(run_rose or model_rose)


# Model

def read_model_record(path):
    """Edges and samples of koulock_stimulus's record: retimed and divider8 rises, wide and vctl."""
    if not path.is_file():
        raise MeasurementError(f"missing model record {path}")
    record = {"reference": [], "feedback": [], "wide": [], "vctl": [], "start": [], "end": []}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in record:
            raise MeasurementError(f"{path}:{number}: unknown record {fields[0]!r}")
        width = {"wide": 3, "vctl": 3}.get(fields[0], 2)
        if len(fields) != width:
            raise MeasurementError(f"{path}:{number}: garbled line {line!r}")
        try:
            values = [float(x) for x in fields[1:]]
        except ValueError as err:
            raise MeasurementError(f"{path}:{number}: garbled line {line!r}") from err
        if not all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        record[fields[0]].append(values if width == 3 else values[0])
    if len(record["start"]) != 1 or len(record["end"]) != 1:
        raise MeasurementError(f"{path}: the model run did not finish its record")
    if not record["reference"] or not record["feedback"] or not record["vctl"]:
        raise MeasurementError(f"{path}: no narrow PFD edges or vctl samples")
    out = {name: np.array(values, dtype=float) for name, values in record.items()}
    out["wide"] = out["wide"].reshape(-1, 2)
    out["vctl"] = out["vctl"].reshape(-1, 2)
    return out


def parameter_text(values):
    """koulock_parameters.svh: one localparam a value, integers for the integer parameters."""
    return parameter_sets.set_text(values, ["Written by benches/step.py for one model run."])


def simulate(folder):
    """Compiles model/*.sv with Icarus against the parameter file in folder, runs it there and reads its record."""
    if not (folder / PARAMETER_FILE).is_file():
        raise SimulationError(f"missing {folder / PARAMETER_FILE}")
    sources = sorted(str(path) for path in MODEL_FOLDER.glob("*.sv"))
    if not sources:
        raise SimulationError(f"no model sources in {MODEL_FOLDER}")
    for stale in (folder / MODEL_RECORD, folder / "model.vvp"):
        stale.unlink(missing_ok=True)
    code, compile_cpu = run_counted(["iverilog", "-g2012", "-I", str(folder), "-s", MODEL_TOP, "-o", "model.vvp"]
                                    + sources, folder, "iverilog.log")
    if code != 0:
        raise SimulationError(f"iverilog failed in {folder}:\n{(folder / 'iverilog.log').read_text()[-2000:]}")
    code, run_cpu = run_counted(["vvp", "-n", "model.vvp"], folder, "vvp.log")
    text = (folder / "vvp.log").read_text(errors="replace")
    if code != 0 or "fatal" in text.lower() or "error" in text.lower():
        raise SimulationError(f"model run failed in {folder}:\n{text[-2000:]}")
    return read_model_record(folder / MODEL_RECORD), compile_cpu + run_cpu


def run_model(folder, values):
    """The model with these parameters, in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / PARAMETER_FILE).write_text(parameter_text(values))
    return simulate(folder)


def ring_table(fit):
    """The oscillator table as model parameters: the fitted band at the fit's points, and every other
    band the fitted one times BAND_RATIO per band code. The run never leaves the fitted band."""
    rows = [[f * BAND_RATIO ** (band - fit.band) for f in fit.frequency] for band in range(parameter_sets.BANDS)]
    try:
        return parameter_sets.table_values(fit.vctl, rows)
    except MeasurementError as err:
        raise SimulationError(f"oscillator table: {err}") from err


def model_parameters(fit, vdd, fitted, line, stop):
    """Every parameter of koulock_stimulus and koulock_model for this corner's fits."""
    values = {"RING_STEP": RING_STEP, "RING_CONTROL_TIME_CONSTANT": fit.time_constant_s,
              "RING_CONTROL_DAMPING": fit.damping, "RING_CONTROL_FAST_SHARE": fit.fast_share,
              "RING_CONVERTER_DELAY": settling.OUTPUT_CROSSING_DELAY}
    values.update(ring_table(fit))
    values.update({
        "OUTPUT_BUFFER_DELAY": 0.0,
        # the behavioural oscillator is the prescaler's output
        "PRESCALER_CLOCK_TO_OUTPUT": 0.0,
        "DIVIDER_CLOCK_TO_OUTPUT": line["retimer_clock_to_output"],
        "MONITOR_CLOCK_TO_OUTPUT": line["retimer_clock_to_output"],
        "REFERENCE_BUFFER_DELAY": line["buffer_delay"],
        "LINE_START_DELAY": REFERENCE_PERIOD,
        **LINE,
        "COMBINER_DELAY": line["combiner_delay"],
        **{f"EDGE_ERROR_{k}": line["edge_errors"][k] for k in range(8)},
        "RETIMER_CLOCK_TO_OUTPUT": line["retimer_clock_to_output"],
        "PFD_CLOCK_TO_OUTPUT": 100e-12,
        "PFD_RESET_WIDTH": fitted["reset_width"],
        "NARROW_UP_UNIT_CURRENT": fitted["narrow_up"] / fit.code,
        "NARROW_DOWN_UNIT_CURRENT": fitted["narrow_dn"] / fit.code,
        "WIDE_UP_UNIT_CURRENT": fitted["wide_up"] / fit.code,
        "WIDE_DOWN_UNIT_CURRENT": fitted["wide_dn"] / fit.code,
        "NARROW_OFFSET_CURRENT": fitted["offset_current"],
        "PUMP_ENABLE_TIME_CONSTANT": PUMP_ENABLE_TIME_CONSTANT,
        "FILTER_R": fitted["r_ohm"],
        "FILTER_RS": fitted["rs_ohm"],
        "FILTER_C1": fitted["c1_f"],
        "FILTER_C2": fitted["c2_f"],
        "PRESET_RESISTANCE": PRESET_RESISTANCE,
        "VDD": vdd,
        "START_VCTL": fit.lock_vctl,
        **blocks.MODEL_SHARES,
        "INDICATOR_DWELL": fitted["INDICATOR_DWELL"],
        "INDICATOR_THRESHOLD_LOW": fitted["INDICATOR_THRESHOLD_LOW"],
        "INDICATOR_THRESHOLD_HIGH": fitted["INDICATOR_THRESHOLD_HIGH"],
        # stimulus
        "BAND": int(fit.band),
        "PSEL": int(fit.prescale - 2),
        "CODE": int(fit.code),
        "FORCE_WIDE_TIME": 5e-9,
        "REFERENCE_PERIOD": REFERENCE_PERIOD,
        "REFERENCE_EDGE": settling.EDGE,
        "FIRST_RISE": 2e-9,
        "RUN_IN_CYCLES": MODEL_RUN_IN_CYCLES,
        "PHASE_STEP_CYCLE": 0,
        "PHASE_STEP": PHASE_STEP,
        "FREQUENCY_STEP_CYCLE": STEP_CYCLES,
        "FREQUENCY_STEP": FREQUENCY_STEP,
        "RECORD_STEP": 1e-9,
        "STOP": stop,
    })
    return values


def model_trace(record, first_rise):
    """Per-cycle phase errors of the model over the baseline and both steps, and whether wide rose."""
    cycles = np.arange(-BASELINE_CYCLES, 2 * STEP_CYCLES)
    rises = reference_rise(cycles, first_rise)
    errors = cycle_errors(record["reference"], record["feedback"], rises)
    wide_rose = rose_in_events(record["wide"], float(rises[BASELINE_CYCLES]) - REFERENCE_PERIOD)
    narrow = not rose_in_events(record["wide"], float(rises[0]) - REFERENCE_PERIOD)
    return rises, errors, wide_rose, narrow


# Block fits

def line_parameters(wave, vdd):
    """Delays of ref_buffer, edge_combiner and ref_retimer, and the combined clock's edge errors,
    over the line run's last reference period."""
    t = wave["time"]
    half = vdd / 2
    for name in ("ref_in", "ref_clk", "combined", "ref_retimed"):
        if name not in wave:
            raise SimulationError(f"line run has no {name}")
    reference = measure.crossings(t, wave["ref_in"], half, "rise")
    buffered = measure.crossings(t, wave["ref_clk"], half, "rise")
    combined = measure.crossings(t, wave["combined"], half, "rise")
    retimed = measure.crossings(t, wave["ref_retimed"], half, "rise")
    if reference.size == 0:
        raise SimulationError("no reference edge in the kept part of the line run")
    start = reference[0]
    buffered = buffered[buffered > start]
    if buffered.size == 0:
        raise SimulationError("no ref_clk edge after the reference edge in the line run")
    combined = combined[combined > buffered[0]][:8]
    retimed = retimed[retimed > combined[0]] if combined.size else retimed[:0]
    if combined.size < 8 or retimed.size == 0:
        raise SimulationError(f"line run keeps {combined.size} combined and {retimed.size} retimed edges, "
                              "need a whole period")
    spacing = REFERENCE_PERIOD / 8
    return {
        "buffer_delay": float(buffered[0] - start),
        "combiner_delay": float(combined[0] - buffered[0]),
        "retimer_clock_to_output": float(retimed[0] - combined[0]),
        "edge_errors": [float(combined[k] - combined[0] - k * spacing) for k in range(8)],
    }


# Start at rest

def rest_phase(offset_current, up, dn, period=REFERENCE_PERIOD):
    """Narrow phase error at which the narrow pump's net charge a cycle is zero, in s.

    offset_current is the pumps' mean current into vctl at zero phase error, up and dn the narrow
    pump's halves as the loop sees them. A late feedback (positive error) lengthens up, which sinks
    from vctl, so a positive offset rests at offset times period over up, a negative one over dn.
    """
    values = np.array([offset_current, up, dn, period], dtype=float)
    if not np.all(np.isfinite(values)) or not (up > 0 and dn > 0 and period > 0):
        raise MeasurementError(f"rest phase needs a finite offset and positive halves and period: {values}")
    return float(offset_current * period / (up if offset_current >= 0 else dn))


def divider_names(header):
    """divider8's and monitor_divider's nodes and nets among a wrdata header's names."""
    names = [name for name in header if "#" not in name and name != "time"
             and (name in DIVIDER_NETS or name.startswith(DIVIDER_PREFIXES))]
    missing = [net for net in DIVIDER_NETS if net not in names]
    if missing:
        raise SimulationError(f"names run has no {', '.join(missing)}")
    if not any(name.startswith(DIVIDER_PREFIXES[0]) for name in names):
        raise SimulationError("names run has no node inside divider8")
    return names


def alignment_body(bench, fit, nodes, stop, control, guess=None):
    """Settling form with the pumps off and force_wide low, a periodic reference, control's writes.

    guess, when given, is the operating point's first guess.
    """
    vdd = bench.corner.vdd
    top = settling.settling_top(bench.folder / "settling_top")
    return f"""
{settling.top_body(vdd, fit.band, fit.code, fit.prescale, pumps_off=True)}
* reference
{settling.reference_pwl(vdd, LINE_FIRST_RISE, stop)}
.include {top}
{settling.oscillator_body(fit, vdd)}
{settling.initial_conditions(nodes)}
{settling.nodesets(guess) if guess else ""}
.control
set wr_singlescale
set wr_vecnames
tran {settling.STEP:g} {stop:g} 0 {settling.MAX_STEP:g}
{control}
.endc
"""


def divider_state(bench, fit, line_control):
    """divider8's and monitor_divider's state a little before a divider8 edge in steady counting.

    Two settling-form runs with the pumps off at the fitted lock voltage, as the loop bench's
    alignment. The first lists the nodes. The second writes them throughout and finds an edge that
    ends two divider8 cycles of eight prescaler cycles, and the state DIVIDER_LEAD before it
    is kept with the oscillator's phase there.
    """
    vdd = bench.corner.vdd
    nodes = settling.lock_start(fit.lock_vctl, line_control).nodes
    first = bench.run("align_names", alignment_body(bench, fit, nodes, NAMES_STOP, "wrdata names.txt all"))
    names = divider_names(first.wave("names.txt"))
    record = "wrdata align.txt v(xchip.divided) v(xchip.prescaled)"
    # the names run is the same circuit from the same state, so its first row is this run's operating point
    guess = settling.operating_point(first.folder / "names.txt", nodes)
    second = bench.run("align", alignment_body(bench, fit, nodes, ALIGNMENT_STOP,
                                               f"{record}\n{state_writes(names)}\n"
                                               f"{settling.OPERATING_POINT_WRITES}", guess))
    wave = second.wave("align.txt")
    t = wave["time"]
    divided = measure.crossings(t, wave["v(xchip.divided)"], vdd / 2, "rise")
    prescaled = measure.crossings(t, wave["v(xchip.prescaled)"], vdd / 2, "rise")
    edge = steady_edge(divided, prescaled)
    instant = edge - DIVIDER_LEAD
    phase = settling.oscillator_phase(prescaled[prescaled <= instant][-3:], instant)
    state = state_at(second, names, instant)
    log(f"alignment: divider8 edge at {edge * 1e9:.3f} ns, {len(state)} nodes kept at {instant * 1e9:.3f} ns, "
        f"oscillator phase {phase:.1f} deg, {first.cpu_s + second.cpu_s:.0f} CPU s")
    return {"state": state, "phase_deg": phase, "lead": float(edge - instant), "folder": second.folder,
            "cpu_s": first.cpu_s + second.cpu_s}


def baseline_rise(retimed_edge, rise, period=REFERENCE_PERIOD):
    """The reference rise of the cycle whose retimed edge comes at retimed_edge, for a reference
    with a rise at rise: the last rise at or before the edge."""
    if not (np.isfinite(retimed_edge) and np.isfinite(rise)):
        raise MeasurementError("edge and rise must be finite")
    return float(rise + np.floor((retimed_edge - rise) / period) * period)


def rest_start(fit, aligned, line_wave, vdd, phase):
    """StartState at rest and the phase step's reference rise.

    vctl, the filter's zero node and the oscillator's control lag sit at the fitted lock voltage and
    the indicator's capacitor is empty, so wide is low: the narrow pump enabled and the wide one off.
    divider8 and monitor_divider come from the alignment run with the oscillator's phase there, and
    the reference side from the line run at the instant that puts the retimed edge phase before
    divider8's first edge. The narrow PFD starts idle. That edge's cycle is the first baseline cycle.
    """
    retimed_edge = aligned["lead"] - phase
    line, rise = line_state(line_wave, vdd, retimed_edge)
    nodes = settling.lock_start(fit.lock_vctl, line[settling.LINE_CONTROL]).nodes
    nodes.update(line)
    nodes.update(aligned["state"])
    for net in ("xchip.ref_retimed", "xchip.divided"):
        if not nodes[net] < vdd / 2:
            raise SimulationError(f"{net} starts high at {nodes[net]:.3f} V, where the idle PFD needs it low")
    nodes.update(pfd_idle(vdd))
    first = baseline_rise(retimed_edge, rise)
    return settling.StartState(nodes, aligned["phase_deg"], reference_rise=first), first + BASELINE_CYCLES * REFERENCE_PERIOD


def shifted_phase(phase_deg, delay, period):
    """d_osc init_phase that delays every oscillator edge by delay."""
    values = np.array([phase_deg, delay, period], dtype=float)
    if not np.all(np.isfinite(values)) or not period > 0:
        raise MeasurementError(f"phase shift needs finite values and a positive period: {values}")
    if not abs(delay) < period / 4:
        raise MeasurementError(f"a shift of {delay * 1e12:.0f} ps is a quarter of the oscillator's period or more")
    return float(np.mod(phase_deg - 360.0 * delay / period, 360.0))


def placed_start(bench, fit, start, first_rise, aligned, phase):
    """The start with divider8's first edge phase after the retimed edge, from a first run of a few ns.

    The line run keeps its record at up to 100 ps steps, so the retimed edge lands some tens of ps off
    the line run's own reading. The first run from the start reads both first edges, and the
    oscillator's phase moves divider8's edges by the difference. Its operating point starts from the
    alignment run's, and it writes its own for the step run.
    """
    vdd = bench.corner.vdd
    stop = aligned["lead"] + FIRST_EDGE_MARGIN
    guess = settling.operating_point(aligned["folder"] / "op.txt", start.nodes)
    body = settling.settling_body(bench, fit, start, stepped_reference_pwl(vdd, first_rise, stop), stop,
                                  settling.SIGNALS, None, "first.txt", guess=guess, write_operating_point=True)
    run = bench.run("first_edges", body)
    wave = run.wave("first.txt")
    for name in ("v(xchip.up_narrow)", "v(xchip.dn_narrow)"):
        if not wave[name][0] < vdd / 2:
            raise SimulationError(f"{name} starts high: the narrow PFD did not start idle")
    retimed, divided = first_edges(wave, vdd)
    delay = retimed + phase - divided
    placed = settling.StartState(dict(start.nodes), shifted_phase(start.phase_deg, delay, fit.prescale / fit.target_hz),
                                 start.reference_rise, start.elapsed)
    log(f"first run: retimed edge at {retimed * 1e9:.4f} ns, divider8 at {divided * 1e9:.4f} ns, divider8 moved "
        f"by {delay * 1e12:.1f} ps, {run.cpu_s:.0f} CPU s")
    return placed, delay, run


# Run

def run_trace(record, first_rise, vdd):
    """Per-cycle phase errors of the run over the baseline and both steps, and whether wide rose."""
    t = record["time"]
    half = vdd / 2
    cycles = np.arange(-BASELINE_CYCLES, 2 * STEP_CYCLES)
    rises = reference_rise(cycles, first_rise)
    retimed = measure.crossings(t, record["v(xchip.ref_retimed)"], half, "rise")
    divided = measure.crossings(t, record["v(xchip.divided)"], half, "rise")
    errors = cycle_errors(retimed, divided, rises)
    baseline = t <= rises[BASELINE_CYCLES]
    narrow = bool(np.all(record["v(wide)"][baseline & (t >= rises[0] - REFERENCE_PERIOD)] < half))
    wide_rose = rose(t, record["v(wide)"], float(rises[BASELINE_CYCLES]) - REFERENCE_PERIOD, half)
    return rises, errors, wide_rose, narrow


def write_traces(path, run_rises, run_errors, model_errors):
    """Both traces a cycle, for the plot."""
    cycles = np.arange(-BASELINE_CYCLES, 2 * STEP_CYCLES)
    run_deviation = deviation(run_errors)
    model_deviation = deviation(model_errors)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "time_s", "run_error_ps", "model_error_ps", "run_deviation_ps",
                         "model_deviation_ps"])
        for row in zip(cycles, run_rises, run_errors, model_errors, run_deviation, model_deviation):
            writer.writerow([int(row[0]), f"{row[1]:.6e}"] + [f"{value * 1e12:.3f}" for value in row[2:]])


def main(corner_name):
    bench = Bench("step", settling.TOP_CELLS, settling.TOP_LEVELS, corner_name, jobs=1)
    vdd = bench.corner.vdd

    # line run and oscillator fit side by side
    with ThreadPoolExecutor(2) as pool:
        line_job = pool.submit(line_lock, bench)
        fit_job = pool.submit(settling.fit, bench, CHANNEL)
        line_control, line_wave, line_cpu = line_job.result()
        fit = fit_job.result()
    line = line_parameters(line_wave, vdd)
    log(f"band {fit.band}, code {fit.code}, lock at {fit.lock_vctl:.4f} V, control lag "
        f"{fit.time_constant_s * 1e9:.2f} ns, damping {fit.damping:.3f} ({fit.fast_share:.2f} at once), reference path "
        f"{line['buffer_delay'] * 1e12:.0f} + {line['combiner_delay'] * 1e12:.0f} + "
        f"{line['retimer_clock_to_output'] * 1e12:.0f} ps, edge errors "
        + " ".join(f"{e * 1e12:.0f}" for e in line["edge_errors"]) + " ps")

    # block runs beside the alignment run
    with ThreadPoolExecutor(2) as pool:
        align_job = pool.submit(divider_state, bench, fit, line_control)
        currents, _ = blocks.pump_halves(bench, fit.code, fit.lock_vctl)
        passives = blocks.filter_values(bench, CHANNEL, fit.lock_vctl)
        charge, _ = blocks.pump_charge(bench, fit.code, fit.lock_vctl)
        late, _ = blocks.pump_charge(bench, fit.code, fit.lock_vctl, narrow_offset=blocks.CHARGE_OFFSET_S,
                                    tag="pump_charge_late")
        early, _ = blocks.pump_charge(bench, fit.code, fit.lock_vctl, narrow_offset=-blocks.CHARGE_OFFSET_S,
                                     tag="pump_charge_early")
        trips = blocks.model_values(bench)
        aligned = align_job.result()
    effective = blocks.effective_halves(charge["offset_current"], late["offset_current"], early["offset_current"],
                                       blocks.CHARGE_OFFSET_S)
    log(f"narrow pump halves as the loop sees them {effective['narrow_up'] * 1e6:.2f} and "
        f"{effective['narrow_dn'] * 1e6:.2f} uA")
    fitted = {**currents, **passives, **charge, **effective, **trips}
    log(f"pump halves narrow {currents['narrow_up'] * 1e6:.2f} and {currents['narrow_dn'] * 1e6:.2f} uA, wide "
        f"{currents['wide_up'] * 1e6:.1f} and {currents['wide_dn'] * 1e6:.1f} uA, net {charge['offset_current'] * 1e9:.1f} "
        f"nA at zero phase error, R {passives['r_ohm']:.0f}, Rs {passives['rs_ohm']:.0f} Ohm, C1 "
        f"{passives['c1_f'] * 1e12:.2f}, C2 {passives['c2_f'] * 1e12:.3f} pF, PFD reset {charge['reset_width'] * 1e12:.0f} ps")

    # the run from rest, the model beside it
    phase = rest_phase(charge["offset_current"], effective["narrow_up"], effective["narrow_dn"])
    start, first_rise = rest_start(fit, aligned, line_wave, vdd, phase)
    start, delay, first = placed_start(bench, fit, start, first_rise, aligned, phase)
    first_cpu = first.cpu_s
    stop = float(reference_rise(2 * STEP_CYCLES - 1, first_rise) + STEP_MARGIN)
    log(f"run from rest: phase error {phase * 1e12:.1f} ps at the start, phase step at {first_rise * 1e9:.1f} ns, "
        f"{stop * 1e6:.3f} us in all")
    # the first run is the same circuit from the same state, so its operating point is this run's
    body = settling.settling_body(bench, fit, start, stepped_reference_pwl(vdd, first_rise, stop), stop,
                                  settling.SIGNALS, None, "step.txt",
                                  guess=settling.operating_point(first.folder / "op.txt", start.nodes))
    model_first_rise = FIRST_RISE
    model_stop = float(reference_rise(2 * STEP_CYCLES - 1, model_first_rise) + STEP_MARGIN)
    values = model_parameters(fit, vdd, fitted, line, model_stop)
    with ThreadPoolExecutor(1) as pool:
        step_job = pool.submit(bench.run, "steps", body)
        model_record, model_cpu = run_model(bench.folder / "model", values)
        step_run = step_job.result()

    record = step_run.wave("step.txt")
    run_rises, run_errors, run_wide, run_narrow = run_trace(record, first_rise, vdd)
    run_drift = settling.drift_per_cycle(run_errors[:BASELINE_CYCLES] * 1e12)
    log(f"run: phase step at {first_rise * 1e6:.3f} us, baseline drift {run_drift:.2f} ps a cycle, "
        f"{'narrow' if run_narrow else 'not narrow'}, {step_run.cpu_s:.0f} CPU s")

    # model
    model_rises, model_errors, model_wide, model_narrow = model_trace(model_record, model_first_rise)
    model_drift = settling.drift_per_cycle(model_errors[:BASELINE_CYCLES] * 1e12)
    log("run deviation, ps: " + " ".join(f"{x:.0f}" for x in deviation(run_errors) * 1e12))
    log("model deviation, ps: " + " ".join(f"{x:.0f}" for x in deviation(model_errors) * 1e12))
    write_traces(bench.folder / "traces.csv", run_rises - first_rise, run_errors, model_errors)
    for name, narrow, drift in (("run", run_narrow, run_drift), ("model", model_narrow, model_drift)):
        if not narrow or abs(drift) > settling.REST_DRIFT_PS:
            raise SimulationError(f"the {name} is not at rest before the phase step: drift {drift:.2f} ps a "
                                  f"cycle, {'narrow' if narrow else 'not narrow'}")

    figures = step_figures(model_errors, run_errors)
    figures["wide_rose"] = either_rose(run_wide, model_wide)
    figures.update({
        "run_static_phase_ps": float(np.mean(run_errors[:BASELINE_CYCLES])) * 1e12,
        "run_static_phase_magnitude_ps": abs(float(np.mean(run_errors[:BASELINE_CYCLES]))) * 1e12,
        "model_static_phase_ps": float(np.mean(model_errors[:BASELINE_CYCLES])) * 1e12,
        "run_baseline_drift_ps": run_drift,
        "model_baseline_drift_ps": model_drift,
        "run_wide_rose": run_wide,
        "model_wide_rose": model_wide,
        "band": fit.band,
        "pump_code": fit.code,
        "lock_vctl_v": fit.lock_vctl,
        "control_time_constant_ns": fit.time_constant_s * 1e9,
        "control_fast_share": fit.fast_share,
        "control_damping": fit.damping,
        "icp_narrow_ua": 0.5 * (currents["narrow_up"] + currents["narrow_dn"]) * 1e6,
        "narrow_effective_up_ua": effective["narrow_up"] * 1e6,
        "narrow_effective_dn_ua": effective["narrow_dn"] * 1e6,
        "pump_offset_na": charge["offset_current"] * 1e9,
        "pfd_reset_ps": charge["reset_width"] * 1e12,
        "fit_cpu_s": fit.cpu_s,
        "line_cpu_s": line_cpu,
        "rest_phase_ps": phase * 1e12,
        "alignment_cpu_s": aligned["cpu_s"],
        "first_run_cpu_s": first_cpu,
        "divider_moved_ps": delay * 1e12,
        "step_run_cpu_s": step_run.cpu_s,
        "step_run_us": stop * 1e6,
        "model_cpu_s": model_cpu,
    })
    # the block runs: every ngspice run of this bench less the runs counted above
    figures["block_cpu_s"] = sim.CPU_SECONDS[0] - fit.cpu_s - line_cpu - aligned["cpu_s"] - first_cpu - step_run.cpu_s
    return figures
