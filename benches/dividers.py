"""Dividers bench: tspc_prescaler, divider8, monitor_divider and ref_retimer on the schematic."""

import resource
import sys

import numpy as np

from benches import measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError, deck

CELLS = ["tspc_prescaler", "divider8", "monitor_divider", "ref_retimer"]

# Highest ring frequency the prescaler must follow, by process
PRESCALER_FMAX = {"ss": 1.6e9, "tt": 2.0e9, "ff": 2.5e9}

REFERENCE_PERIOD = 32e-9
CLOCK_PERIOD = 4e-9
GATE = 8 * REFERENCE_PERIOD
COUNT_INPUTS = (400e6, 750e6, 1100e6)
SKIPPED_CYCLES = (0, 3, 6)
EDGE = 60e-12
STEPS_PER_CYCLE = 50
COUNT_START = 8e-9
REALIGN_SETTLE = 2.5 * REFERENCE_PERIOD
REALIGN_STOP = 6 * REFERENCE_PERIOD - 1e-9


# Measurements

def divides_by(clock_edges, output_edges, ratio, start, tolerance=0.1, minimum_periods=4):
    """True when every output period after start is ratio clock periods, within tolerance of one clock period."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if clock_edges.size < 3:
        raise MeasurementError(f"only {clock_edges.size} clock edges")
    if ratio < 1:
        raise MeasurementError(f"ratio {ratio} is below 1")
    clock_period = float(np.median(np.diff(clock_edges)))
    late = output_edges[output_edges > start]
    if late.size < minimum_periods + 1:
        return False
    periods = np.diff(late) / clock_period
    return bool(np.all(np.abs(periods - ratio) <= tolerance))


def count_in_gate(edges, start, length, record_end):
    """Number of edges in [start, start + length)."""
    if length <= 0:
        raise MeasurementError("gate length must be positive")
    if start + length > record_end:
        raise MeasurementError(f"gate ends at {start + length:.4g} s, after the record ({record_end:.4g} s)")
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < start + length)))


def period_error_cycles(output_edges, clock_edges, ratio, skip=2):
    """Worst deviation of the output period from ratio clock periods, in clock periods."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)[skip:]
    if clock_edges.size < 3:
        raise MeasurementError(f"only {clock_edges.size} clock edges")
    if output_edges.size < 3:
        raise MeasurementError(f"only {output_edges.size} output edges after the first {skip}")
    clock_period = float(np.mean(np.diff(clock_edges)))
    return float(np.max(np.abs(np.diff(output_edges) / clock_period - ratio)))


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    return float(values[np.argmax(np.abs(values))])


def aligned_delay(anchor_edges, clock_edges, output_edges):
    """Clock-to-output at each anchor: the nearest output edge less the clock edge nearest the anchor."""
    anchor_edges = np.asarray(anchor_edges, dtype=float)
    aligned = anchor_edges + measure.phase_error(anchor_edges, clock_edges)
    return measure.phase_error(aligned, output_edges)


# Decks

def control(step, stop, signals):
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                      f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                      f"wrdata wave.txt {' '.join(f'v({name})' for name in signals)}", ".endc"])


# Runs

def rising(wave, name, threshold):
    key = f"v({name})"
    if key not in wave:
        raise SimulationError(f"waveform has no {key}")
    return measure.crossings(wave["time"], wave[key], threshold, "rise")


def prescaler_frequency(corner):
    frequency = PRESCALER_FMAX.get(corner.process)
    if frequency is None:
        raise SimulationError(f"no prescaler frequency for process {corner.process!r}")
    return frequency


def prescaler_job(vdd, frequency, ratio):
    period = 1 / frequency
    psel = ratio - 2
    body = deck("dividers_prescaler", supply=vdd, period=period, edge=EDGE,
                psel_bit0=psel & 1, psel_bit1=psel >> 1)
    return f"prescaler_p{ratio}", body + control(period / STEPS_PER_CYCLE, 32 * period, ["clk", "pre"])


def count_job(vdd, frequency):
    # The gate opens on the first reference edge, just after COUNT_START
    period = 1 / frequency
    body = deck("dividers_count", supply=vdd, period=period, reference_period=REFERENCE_PERIOD,
                count_start=COUNT_START, edge=EDGE)
    return (f"count_{frequency / 1e6:.0f}",
            body + control(period / STEPS_PER_CYCLE, COUNT_START + GATE + 3e-9, ["ref", "mon_clk"]))


def pair_body(vdd, skipped, align, stop):
    """divider8 and ref_retimer, the clocks starting skipped cycles late, align and wide both at align."""
    body = deck("dividers_pair", supply=vdd, clock_period=CLOCK_PERIOD, reference_period=REFERENCE_PERIOD,
                clock_start=1e-9 + skipped * CLOCK_PERIOD, edge=EDGE, align=int(align), wide=int(align))
    return body + control(CLOCK_PERIOD / STEPS_PER_CYCLE, stop, ["clk", "combined", "ref", "div_out", "ret_out"])


def free_job(vdd):
    return "divider8_free", pair_body(vdd, 0, align=False, stop=1e-9 + 64 * CLOCK_PERIOD + 4e-9)


def realign_job(vdd, skipped):
    return f"realign_skip{skipped}", pair_body(vdd, skipped, align=True, stop=REALIGN_STOP)


def prescaler_divides(run, frequency, ratio, threshold):
    wave = run.wave()
    return divides_by(rising(wave, "clk", threshold), rising(wave, "pre", threshold), ratio, start=8 / frequency)


def count_error(run, frequency, threshold):
    wave = run.wave()
    references = rising(wave, "ref", threshold)
    if references.size == 0:
        raise SimulationError(f"{run.tag}: no reference edge")
    count = count_in_gate(rising(wave, "mon_clk", threshold), references[0], GATE, wave["time"][-1])
    expected = frequency * GATE / 16
    log(f"{run.tag}: {count} monitor edges against {expected:g}")
    return abs(count - expected)


def realign_figures(run, threshold):
    """Realignment error, retimer delay, copy mismatch and clock offset at each reference edge."""
    wave = run.wave()
    references = rising(wave, "ref", threshold)
    # A load in the first two reference cycles can come from the samplers' power-up state
    references = references[references > REALIGN_SETTLE]
    if references.size < 2:
        raise SimulationError(f"{run.tag}: only {references.size} reference edges after realignment")
    clock = rising(wave, "clk", threshold)
    divider_out = rising(wave, "div_out", threshold)
    retimer_delay = aligned_delay(references, rising(wave, "combined", threshold), rising(wave, "ret_out", threshold))
    divider_delay = aligned_delay(references, clock, divider_out)
    error = measure.phase_error(references, divider_out) - retimer_delay
    return error, retimer_delay, np.abs(divider_delay - retimer_delay), measure.phase_error(references, clock)


def log(text):
    print(f"dividers: {text}", file=sys.stderr, flush=True)


def main(corner_name="tt"):
    bench = Bench("dividers", cells=CELLS, corner_name=corner_name, jobs=2)
    threshold = bench.corner.vdd / 2
    fmax = prescaler_frequency(bench.corner)

    vdd = bench.corner.vdd
    jobs = [count_job(vdd, frequency) for frequency in reversed(COUNT_INPUTS)]
    jobs += [prescaler_job(vdd, fmax, ratio) for ratio in (2, 3, 4)]
    jobs += [free_job(vdd)] + [realign_job(vdd, skipped) for skipped in SKIPPED_CYCLES]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    runs = dict(zip([tag for tag, _ in jobs], bench.run_many(jobs)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    log(f"{len(jobs)} runs, {cpu:.0f} CPU seconds at {bench.corner.name}")

    try:
        divides = [prescaler_divides(runs[f"prescaler_p{ratio}"], fmax, ratio, threshold) for ratio in (2, 3, 4)]
        counts = [count_error(runs[f"count_{frequency / 1e6:.0f}"], frequency, threshold)
                  for frequency in COUNT_INPUTS]
        free = runs["divider8_free"].wave()
        period_error = period_error_cycles(rising(free, "div_out", threshold), rising(free, "clk", threshold), 8)
        parts = [realign_figures(runs[f"realign_skip{skipped}"], threshold) for skipped in SKIPPED_CYCLES]
    except MeasurementError as err:
        raise SimulationError(f"dividers: {err}") from err
    errors, retimer, mismatch, offsets = (np.concatenate(column) for column in zip(*parts))
    return {
        "prescaler_fmax_ok": 1.0 if all(divides) else 0.0,
        "count_error": float(max(counts)),
        "divider8_count_error": period_error,
        "realign_error_ns": worst_signed(errors) * 1e9,
        "realign_clock_offset_ps": worst_signed(offsets) * 1e12,
        "retimer_delay_ps": float(np.mean(retimer)) * 1e12,
        "flop_copy_mismatch_ps": float(np.max(mismatch)) * 1e12,
    }
