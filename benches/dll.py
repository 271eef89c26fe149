"""Delay-locked loop bench: lock from minimum delay, edge spacing of the combined clock, delay range."""

import math
import os
import sys

import numpy as np

from benches import measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

PERIOD = 32e-9
SPACING = PERIOD / 8
EDGE = 100e-12
FIRST_EDGE = 2e-9
HOLD = 50e-9
LOCK_WINDOW = 26
TOLERANCE = 100e-12
SETTLED_EDGES = 6
SPACING_PERIODS = 4
RANGE_STOP = 70e-9
MAXIMUM_STEP = "80p"
TAPS = 17


def kit_fet(name, kind, drain, gate, source, bulk, width, length):
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} W={width} L={length} nf=1 "
            f"ad={width * 0.29:g} as={width * 0.29:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g} "
            f"nrd={0.29 / width:g} nrs={0.29 / width:g} sa=0 sb=0 sd=0 mult=1")


def line_deck(stop, forced_control=None):
    """Reference through ref_buffer into the line, combiner with its loads, and the 20 uA bias sink."""
    taps = " ".join(["reference"] + [f"tap{k}" for k in range(1, TAPS)])
    combined = " ".join(["reference"] + [f"tap{k}" for k in range(1, TAPS - 1)])
    count = int(stop / PERIOD) + 1
    lines = ["Vsupply vdd 0 {vdd}",
             f"Vreference reference_source 0 pulse(0 {{vdd}} {FIRST_EDGE:g} {EDGE:g} {EDGE:g} "
             f"{PERIOD / 2 - EDGE:g} {PERIOD:g} {count})",
             "Rreference reference_source reference_in 300",
             "Xbuffer reference_in reference vdd 0 ref_buffer",
             "* logic clock and divider8 sampling input",
             "Clogic reference 0 10f",
             "Cdivider reference 0 3f"]
    if forced_control is None:
        lines.append(f"Vhold hold_source 0 pwl(0 {{vdd}} {HOLD:g} {{vdd}} {HOLD + EDGE:g} 0)")
    else:
        lines.append("Vhold hold_source 0 0")
    lines += ["Rhold hold_source hold 300",
              "* 20 uA sink in place of beta_bias",
              "Ireference vdd bias_reference 20u",
              kit_fet("bias_diode", "nfet_01v8", "bias_reference", "bias_reference", "0", "0", 4, 2),
              kit_fet("bias_sink", "nfet_01v8", "ibias", "bias_reference", "0", "0", 4, 2),
              f"Xline reference hold ibias {taps} vdd 0 delay_line"]
    if forced_control is not None:
        lines.append(f"Vforce xline.control 0 {forced_control}")
    lines += [f"Xcombiner {combined} clock vdd 0 edge_combiner",
              "Xretimer clock tap15 retimed vdd 0 ref_retimer",
              "* narrow and wide PFD inputs",
              "Cretimed retimed 0 10f",
              "Cwide clock 0 10f",
              "* The default truncation tolerance moved tap16 by up to 100 ps from cycle to cycle at ff_cold,",
              "* as much as the lock tolerance, so the local error is held seven times tighter.",
              ".options trtol=1",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:g} 0 {MAXIMUM_STEP}",
              "wrdata wave.txt v(reference) v(tap16) v(clock) v(xline.control)",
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


def stage_delay(reference_edges, line_edges, stages):
    """Mean stage delay from the first reference edge to the first line edge."""
    if len(reference_edges) == 0 or len(line_edges) == 0:
        raise MeasurementError("no edge at one end of the line")
    delay = line_edges[0] - reference_edges[0]
    if delay <= 0:
        raise MeasurementError(f"line edge {line_edges[0]:g} s comes before reference edge {reference_edges[0]:g} s")
    return delay / stages


def edges_of(wave, name, level):
    if name not in wave:
        raise SimulationError(f"waveform has no {name}")
    return measure.crossings(wave["time"], wave[name], level, "rise")


def main(corner_name):
    bench = Bench("dll", cells=["ref_buffer", "dll_stage", "dll_detector", "dll_pump", "edge_combiner",
                                "ref_retimer"], levels=["delay_line"], corner_name=corner_name)
    level = bench.corner.vdd / 2
    stop = HOLD + LOCK_WINDOW * PERIOD
    try:
        lock = bench.run("lock", line_deck(stop))
        wave = lock.wave()
        reference = edges_of(wave, "v(reference)", level)
        times, errors = tracking_error(reference, edges_of(wave, "v(tap16)", level), HOLD)
        # Lock is judged against the error the loop settles to: under mismatch the static error alone
        # can reach 100 ps while the line holds still.
        final = float(np.median(errors[-SETTLED_EDGES:]))
        cycles, first_inside = lock_cycles(times, errors - final, HOLD, TOLERANCE, PERIOD, SETTLED_EDGES)
        settled = errors[max(first_inside, errors.size - SETTLED_EDGES):]
        combined = last_periods(edges_of(wave, "v(clock)", level), reference, SPACING_PERIODS, PERIOD)
        figures = {"edge_error_ps": measure.edge_spacing_error(combined, SPACING) * 1e12,
                   "lock_cycles": cycles,
                   "static_error_ps": float(np.mean(settled)) * 1e12}
        cpu = lock.cpu_s
        # The delay range is a nominal figure: mismatch samples, which signoff seeds, skip its two runs.
        ranges = () if os.environ.get("SIGNOFF_SEED") else (("stage_min_ns", 0), ("stage_max_ns", "{vdd}"))
        for name, control in ranges:
            run = bench.run(name.split("_")[1], line_deck(RANGE_STOP, control))
            cpu += run.cpu_s
            wave = run.wave()
            delay = stage_delay(edges_of(wave, "v(reference)", level), edges_of(wave, "v(tap16)", level), 8)
            figures[name] = delay * 1e9
    except MeasurementError as err:
        raise SimulationError(f"dll: {err}") from err
    print(f"dll {bench.corner.name}: {cpu:.0f} s CPU, lock run {lock.cpu_s:.0f} s in {lock.folder}", file=sys.stderr)
    return figures
