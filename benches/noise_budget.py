"""Noise budget at 1 GHz (channel 2): device noise at bias points, the ring's ISF, the loop's transfers.

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an
estimate: .noise of each block at its bias point gives the sources, charge kicks in a noiseless
transient give the ring's impulse sensitivity, and model/noise.py carries both through the loop
of model/linear.py. The noise bench (benches/noise.py) and the model bench run it on their own fits.
"""

import dataclasses
import math
import re
import sys
from typing import NamedTuple

import numpy as np

from benches import calibration, measure, reference
from benches import sim
from benches.measure import MeasurementError
from benches.sim import SimulationError, deck
from model import noise
from model.noise import NoiseError

TARGET_HZ = 1e9
CHANNEL = 2
PSEL = 2
JITTER_LOW_HZ = 100e3
JITTER_HIGH_HZ = 15e6

# the reference side's runs need the delay line as well
LINE_LEVEL = "delay_line"
# The held-cell and bias decks take one delay cell and one replica bias at a time, from their schematics.
# The drawn ring's flat extraction holds neither as a cell.
NOISE_CELLS = ["delay_cell", "replica_bias"]

# Ring nodes, in the names of spice/ring_oscillator.spice: each stage's inputs, then its outputs, p before n
RING_INSTANCE = "xring"
RING_STAGES = [("outp", "outn", "stage1p", "stage1n"),
               ("stage1p", "stage1n", "stage2p", "stage2n"),
               ("stage2p", "stage2n", "outn", "outp")]
# the ring's ports as the decks name them
RING_PORTS = {"outp": "ring_p", "outn": "ring_n"}


class RingNodes(NamedTuple):
    """A node type of the ring: the node that the kicks and the held cell measure, the ring nodes that it
    stands for, and its load in noise_ring_load.sp."""
    kicked: str
    like: tuple
    load: str


# Each stage's outputs are one type: outp and outn of a stage are one node half a cycle apart. The
# stages differ: the ring's outputs carry ring_to_cmos and output_buffer as well as the next stage,
# and the first stage is driven by those loaded nodes.
RING_NODE_TYPES = {"output": RingNodes("outp", ("outp", "outn"), "output"),
                   "first": RingNodes("stage1p", ("stage1p", "stage1n"), "inner"),
                   "second": RingNodes("stage2p", ("stage2p", "stage2n"), "inner")}
# node loads of noise_ring_load.sp, each driven by its holder vdrive_NAME
RING_LOADS = ["inner", "output"]
# replica_bias outputs, each a bias node of the ring whose noise and steps count, held at its operating
# value in the held cell. noise_ring_cell.sp has a holder vhold_NAME for each. The band select lines
# carry vbpb or vdd, by band bit, to the band slices' gates.
RING_REPLICA_NODES = ["vbn", "vbpb"]
RING_SELECT_NODES = ["sel0", "sel1", "sel2"]
RING_BIAS_NODES = RING_REPLICA_NODES + RING_SELECT_NODES
RING_HELD_NODES = RING_BIAS_NODES
# Weighted sums of noise_ring_bias.sp, each on the replica fed by beta_bias and on the one with a
# noiseless reference (prefix quiet_): vbn and vbpb with the select lines of the band's set bits
# following vbpb exactly, and every bias node
BIAS_SUMS = {"follow": RING_REPLICA_NODES, "all": RING_BIAS_NODES}
# the quiet replica's reference must carry beta_bias's current and give the same bias to this
REFERENCE_MATCH_V = 1e-4

# .noise sweep of every deck
NOISE_SWEEP = "dec 10 1e3 1e10"
# white floor of a ring node's current noise
WHITE_FROM_HZ = 10e6
WHITE_TO_HZ = 1e9
# points of the cycle at which a ring node's noise is taken
CYCLE_POINTS = 16

# Kick run: 24 kicks of 0.5 fC on each node type, taking turns nine cycles apart, four edges to settle
# and four to fit on each side
KICKS = 24
KICK_SPACING_CYCLES = 9
FIT_EDGES = 4
SETTLE_EDGES = 4
KICK_CURRENT_A = 33.3e-6
KICK_RISE_S = 5e-12
KICK_FLAT_S = 10e-12
KICK_CHARGE_C = KICK_CURRENT_A * (KICK_FLAT_S + KICK_RISE_S)
# An edge that comes during a kick is moved by part of its charge, so the fit leaves it out.
KICK_WIDTH_S = 2 * KICK_RISE_S + KICK_FLAT_S
KICK_SETTLE_S = 20e-9
# drift of the kicks' phases over the schedule, in cycles, past which the run goes again
SCHEDULE_DRIFT_CYCLES = 0.25 / KICKS
# 100 points a cycle at 1 GHz
KICK_STEP_S = 10e-12
# The schedule's period: the kick run's deck with the kicks' mean current on each kicked node, over
# 30 cycles once the ring has left its start. The ring_loads run's period, at its own step and with
# the replica bias free, missed the kick run's by 0.16 to 0.31 % at tt, ss_hot and ff_cold. The kicks
# themselves shorten the period by 1.5 to 3 in 100,000, more than the drift check allows.
PERIOD_FROM_S = 10e-9
PERIOD_TO_S = 40e-9

# Bias steps after the kicks, one for each ring bias node and one for the converter's bias, each with
# 8 cycles before and 12 measured after 8 to settle
BIAS_STEP_V = 5e-3
CONVERTER_STEP_A = 1e-6
# the converter's bias pin in the ring's deck, which the step sinks from
CONVERTER_BIAS = "ibias_converter"
STEP_RAMP_S = 100e-12
STEP_BEFORE_CYCLES = 8
STEP_SETTLE_CYCLES = 8
STEP_AFTER_CYCLES = 12
STEP_SPACING_CYCLES = 28

# divider8 and ref_retimer running at 250 MHz
EDGE_S = 60e-12
RUN_STOP_S = 44e-9
RUN_START_S = 4e-9
RUN_STEP_S = 5e-12

class Stage(NamedTuple):
    """An inverting stage on an edge's path: its loop source, the input that it forces, the output,
    the run and node of its slew, the edge's direction there (None for the slower), and how often it
    comes on the path: once, or once for each line stage before the combiner's pulse."""
    name: str
    source: str | None
    forced: str | None
    output: str
    run: str
    slew_node: str
    direction: str | None = None
    repeat: str = "once"


CONVERTER_STAGES = [
    Stage("pair", None, None, "xconverter_pair.dn", "kick", "xconverter.dn"),
    Stage("out", "econverter_out", "xconverter_out.en", "converter_out", "kick", "ring_clk"),
]
PRESCALER_STAGES = [
    Stage("q1", "eprescaler_q1", "xprescaler_q1.b1", "xprescaler_q1.q1", "kick", "xprescaler.q1"),
    Stage("out_n", "eprescaler_out_n", "xprescaler_out_n.q1", "xprescaler_out_n.out_n", "kick", "xprescaler.out_n"),
    Stage("out", "eprescaler_out", "xprescaler_out.out_n", "prescaler_out", "kick", "prescaled"),
]
RETIMER_STAGES = [
    Stage("clock", "eretimer_clock", "retimer_clock", "xretimer_clock.out_clk_bar", "edges", "xretimer.out_clk_bar"),
    Stage("buffer", "eretimer_buffer", "xretimer_buffer.out_clk_bar", "xretimer_buffer.out_clk_buf", "edges",
          "xretimer.out_clk_buf"),
    Stage("out", "eretimer_out", "xretimer_out.out_slave", "retimer_out", "edges", "retimer_out"),
]
DIVIDER_STAGES = [
    Stage("clock", "edivider_clock", "divider_clock", "xdivider_clock.out_clk_bar", "edges", "xdivider.out_clk_bar"),
    Stage("buffer", "edivider_buffer", "xdivider_buffer.out_clk_bar", "xdivider_buffer.out_clk_buf", "edges",
          "xdivider.out_clk_buf"),
    Stage("out", "edivider_out", "xdivider_out.out_slave", "divider_out", "edges", "divider_out"),
]
PFD_STAGES = [
    Stage("q", "epfd_q", "xpfd_q.u_s1", "xpfd_q.u_q", "edges", "xpfd.u_q"),
    Stage("qb", "epfd_qb", "xpfd_qb.u_q", "xpfd_qb.u_qb", "edges", "xpfd.u_qb"),
    Stage("up", "epfd_up", "xpfd_up.u_qb", "up_up", "edges", "up"),
]
TIMING_DECKS = {"converter": CONVERTER_STAGES, "prescaler": PRESCALER_STAGES,
                "retimer": RETIMER_STAGES, "divider": DIVIDER_STAGES, "pfd": PFD_STAGES}
# the PFD's up and dn edges each pass through the same stages
EDGE_PATHS = {"pfd": 2}

# Reference side: ref_buffer, the delay line and edge_combiner, up to ref_retimer's clock.
# The reference's rising edge passes ref_buffer's two inverters, the line's stages up to tap 2k and
# edge_combiner's pulse k, whose edge clocks the retimed edge. The line run finds k. Every line stage
# on the path is alike, so each of the six inverting stages of one stage counts k times.
LINE_INSTANCE = "xline"
LINE_CONTROL = "control"
LINE_BIAS_NODES = ["nbias", "pbias"]
# the line stage whose nodes give the slews: xstage1, between tap 2 and tap 4
LINE_SLEW_STAGE = 1
REFERENCE_STAGES = [
    Stage("buffer_first", "ebuffer_first", "buffer_first", "xbuffer_first.middle", "line", "xref_buffer.middle",
          "fall"),
    Stage("buffer_second", "ebuffer_second", "xbuffer_second.middle", "buffer_second", "line", "ref_clk", "rise"),
    Stage("line_slow1", "eline_slow1", "line_slow1", "xline_slow1.slow1", "line", "{stage}.slow1", "fall", "line"),
    Stage("line_sharp1", "eline_sharp1", "xline_sharp1.slow1", "xline_sharp1.sharp1", "line", "{stage}.sharp1",
          "rise", "line"),
    Stage("line_middle", "eline_middle", "xline_middle.sharp1", "line_middle", "line", "{middle}", "fall",
          "line"),
    Stage("line_slow2", "eline_slow2", "line_slow2", "xline_slow2.slow2", "line", "{stage}.slow2", "rise", "line"),
    Stage("line_sharp2", "eline_sharp2", "xline_sharp2.slow2", "xline_sharp2.sharp2", "line", "{stage}.sharp2",
          "fall", "line"),
    Stage("line_out", "eline_out", "xline_out.sharp2", "line_out", "line", "{out}", "rise", "line"),
    Stage("combiner_pulse", "ecombiner_pulse", "combiner_pulse", "xcombiner_pulse.pulse4_b", "line",
          "xcombiner.pulse{pulse}_b", "fall"),
    Stage("combiner_pair", "ecombiner_pair", "xcombiner_pair.pulse4_b", "xcombiner_pair.pair2", "line",
          "xcombiner.pair{pair}", "rise"),
    Stage("combiner_half", "ecombiner_half", "xcombiner_half.pair2", "xcombiner_half.half1_b", "line",
          "xcombiner.half{half}_b", "fall"),
    Stage("combiner_out", "ecombiner_out", "xcombiner_out.half1_b", "combiner_out", "line", "combined", "rise"),
]
# Line runs: the control forced at two values, then where tap16 spans one reference period, which
# stands for lock. The retimed edge of the second reference edge comes at 1.5 periods.
LINE_CONTROLS = (0.38, 0.42)
LINE_STOP_PERIODS = 1.75
LINE_STEP_S = 20e-12
LINE_MAXIMUM_STEP_S = 80e-12
# the lock run's line delay must lie this near one period
LINE_DELAY_TOLERANCE = 0.02

# a stage's output must sit this near half supply at its threshold point
THRESHOLD_TOLERANCE_V = 0.05


def log(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


# Measurements

def edge_slew(t, v, level, direction=None):
    """Median |dv/dt| at the crossings of level, from the two samples around each crossing.

    direction "rise" or "fall" takes only the crossings of that edge. None takes the slower of the
    two edges' medians: a median over both edges at once jumps between them with the count of each.
    """
    t, v = measure._check(t, v)
    above = v > level
    crossing = {"rise": above[1:] & ~above[:-1], "fall": ~above[1:] & above[:-1]}
    if direction is not None and direction not in crossing:
        raise MeasurementError(f"edge direction {direction!r} is neither rise nor fall")
    slopes = np.abs(np.diff(v) / np.diff(t))
    chosen = [direction] if direction else list(crossing)
    found = {edge: slopes[crossing[edge]] for edge in chosen}
    count = sum(values.size for values in found.values())
    if count < 2:
        raise MeasurementError(f"only {count} {direction or 'crossing'} edges at {level:.3g} V, need two")
    return float(min(np.median(values) for values in found.values() if values.size))


def mid_level(v):
    """Half-way between a node's lowest and highest value."""
    v = np.asarray(v, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)) or np.ptp(v) <= 0:
        raise MeasurementError("node does not swing")
    return 0.5 * (v.min() + v.max())


def mean_period(edges, start, stop):
    """Straight-line period of the rising edges between start and stop."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 4:
        raise MeasurementError(f"only {inside.size} edges between {start:.4g} and {stop:.4g} s")
    return float(np.polyfit(np.arange(inside.size), inside, 1)[0])


def settled_period(t, ring, start, stop):
    """Straight-line period of the rising zero crossings of the ring's differential output between start and stop."""
    return mean_period(measure.crossings(t, ring, 0.0, "rise"), start, stop)


def mean_kick_current(types, period):
    """Mean current of the kicks on one node: one kick every types x KICK_SPACING_CYCLES cycles of period."""
    if isinstance(types, bool) or not isinstance(types, int) or types < 1 or not period > 0:
        raise MeasurementError(f"need one node type or more and a positive period, got {types} and {period}")
    return KICK_CHARGE_C / (types * KICK_SPACING_CYCLES * period)


def schedule_drift(edges, kicks, period):
    """Cycles by which the kicks' phases drift over the schedule, from the run's own period.

    The schedule spaces the kicks by whole cycles of the period it was given, so a ring that runs a
    little off that period moves every later kick's phase, and the phases can bunch in part of the cycle.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 2 or not period > 0:
        raise MeasurementError(f"need two kicks and a positive period, got {kicks.size} and {period}")
    measured = mean_period(edges, kicks[0], kicks[-1])
    return float((kicks[-1] - kicks[0]) / period * (period / measured - 1)), measured


def frequency_step(edges, step_time, period):
    """Frequency after a step at step_time less the frequency before it, from edge fits."""
    before = mean_period(edges, step_time - STEP_BEFORE_CYCLES * period, step_time)
    start = step_time + STEP_SETTLE_CYCLES * period
    after = mean_period(edges, start, start + STEP_AFTER_CYCLES * period)
    return 1 / after - 1 / before


def mean_delay(from_edges, to_edges, start, stop):
    """Mean time from each edge of from_edges to the next edge of to_edges, between start and stop."""
    from_edges = np.asarray(from_edges, dtype=float)
    to_edges = np.asarray(to_edges, dtype=float)
    delays = []
    for edge in from_edges[(from_edges >= start) & (from_edges < stop)]:
        later = to_edges[to_edges > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 4:
        raise MeasurementError(f"only {len(delays)} delays between {start:.4g} and {stop:.4g} s")
    return float(np.mean(delays))


def delay_step(from_edges, to_edges, step_time, period):
    """Delay after a step at step_time less the delay before it."""
    before = mean_delay(from_edges, to_edges, step_time - STEP_BEFORE_CYCLES * period, step_time)
    start = step_time + STEP_SETTLE_CYCLES * period
    after = mean_delay(from_edges, to_edges, start, start + STEP_AFTER_CYCLES * period)
    return after - before


def captured_pulse(retimed_edges, combined_edges, even_tap_edges, after):
    """Index k of edge_combiner's pulse whose edge clocks ref_retimer's last rising edge after `after`.

    Pulse k starts at the rising edge of tap 2k (even_tap_edges[k], tap 0 being ref_clk), so the
    pulse is the one whose tap rose last before the combined edge that clocked the retimed edge.
    """
    retimed = np.asarray(retimed_edges, dtype=float)
    retimed = retimed[retimed > after]
    if retimed.size == 0:
        raise MeasurementError(f"no retimed edge after {after:.4g} s")
    combined = np.asarray(combined_edges, dtype=float)
    combined = combined[combined < retimed[-1]]
    if combined.size == 0:
        raise MeasurementError("no combined edge before the retimed edge")
    latest = []
    for edges in even_tap_edges:
        edges = np.asarray(edges, dtype=float)
        before = edges[edges < combined[-1]]
        latest.append(before[-1] if before.size else -np.inf)
    if not latest or not np.isfinite(max(latest)):
        raise MeasurementError("no tap rose before the combined edge")
    return int(np.argmax(latest))


# Runs

def noise_lines(output, name):
    return [f"noise v({output}) vnoise_input {NOISE_SWEEP}", "setplot previous", f"wrdata {name}.txt onoise_spectrum"]


def read_density(run, name):
    """One-sided density in unit^2/Hz from an onoise_spectrum file (ngspice writes unit/sqrt(Hz))."""
    wave = run.wave(f"{name}.txt")
    if "frequency" not in wave or "onoise_spectrum" not in wave:
        raise SimulationError(f"{run.folder}/{name}.txt holds no noise spectrum")
    return wave["frequency"], wave["onoise_spectrum"] ** 2


def control_header():
    return [".control", "set wr_singlescale", "set wr_vecnames"]


def figure(run, name):
    if name not in run.figures:
        raise SimulationError(f"{run.folder}: the run printed no {name}")
    return run.figures[name]


def ring_net(node):
    """A ring node's net in the decks."""
    return RING_PORTS.get(node, f"{RING_INSTANCE}.{node}")


def driver(node):
    """The stage that drives a ring node, and which of its outputs the node is, p or n."""
    for stage in RING_STAGES:
        if node in stage[2:]:
            return stage, "p" if stage[2] == node else "n"
    raise SimulationError(f"no ring stage drives {node}")


def ring_cell(bench, band, vctl):
    """Current noise into a ring node at the crossing point, each node type's capacitance, the bias noise."""
    bits = calibration.bits(band, 3)
    body = deck("noise_ring_cell", supply=bench.corner.vdd, control=round(vctl, 4),
                band_bit0=bits[0], band_bit1=bits[1], band_bit2=bits[2]) + deck("noise_ring_load")
    lines = control_header() + ["op", "let level = v(crossing)"]
    for node in RING_HELD_NODES:
        lines.append(f"alter vhold_{node} dc = v({node})")
    for node in ("level", "in_p", "in_n", "out_p", "out_n"):
        lines.append(f"alter vhold_{node} dc = level")
    lines += ["op", "let crossing_v = v(crossing)",
              "let held_error_v = abs(v(next_p) - v(crossing)) + abs(v(next_n) - v(crossing))",
              "let reference_a = i(vprobe_reference)", "print crossing_v held_error_v reference_a"]
    for node in RING_BIAS_NODES:
        lines += [f"let bias_{node}_v = v({node})", f"print bias_{node}_v"]
    lines += noise_lines("probe_p", "node_p") + noise_lines("probe_n", "node_n")
    lines.append("ac lin 1 1e9 1e9")
    for load in RING_LOADS:
        lines += [f"let {load}_capacitance_f = -imag(i(vdrive_{load})) / (2 * pi * 1e9)",
                  f"print {load}_capacitance_f"]
    lines.append(".endc")
    run = bench.run("ring_cell", body + "\n".join(lines) + "\n", klu=False)
    if figure(run, "held_error_v") > 1e-3:
        raise SimulationError(f"{run.folder}: the held cell's outputs leave the crossing level")
    f, node_p = read_density(run, "node_p")
    _, node_n = read_density(run, "node_n")
    if not figure(run, "reference_a") > 0:
        raise SimulationError(f"{run.folder}: beta_bias gives the ring's reference no current")
    out = {"f": f, "node": 0.5 * (node_p + node_n), "crossing_v": figure(run, "crossing_v"),
           "reference_a": figure(run, "reference_a"), "bias_v": {}, "capacitance_f": {}, "cpu_s": run.cpu_s}
    for node in RING_BIAS_NODES:
        out["bias_v"][node] = figure(run, f"bias_{node}_v")
    for load in RING_LOADS:
        capacitance = figure(run, f"{load}_capacitance_f")
        if not capacitance > 0:
            raise SimulationError(f"{run.folder}: {load} node capacitance {capacitance} is not positive")
        out["capacitance_f"][load] = capacitance
    return out


def cycle_points(t, waves, edges, period, before):
    """Node voltages at CYCLE_POINTS phases of the cycle, each the mean over the whole cycles before `before`."""
    edges = np.asarray(edges, dtype=float)
    starts = edges[(edges + period < before) & (edges >= t[0])]
    if starts.size < 2:
        raise MeasurementError(f"only {starts.size} whole cycles before {before:.4g} s")
    phases = 2 * math.pi * np.arange(CYCLE_POINTS) / CYCLE_POINTS
    times = starts[:, None] + phases[None, :] / (2 * math.pi) * period
    return phases, {name: np.interp(times, t, v).mean(axis=0) for name, v in waves.items()}


def ring_cycle(bench, band, vctl, points):
    """Current noise into each node type's node at each point of the cycle, from its stage held there.

    The cell under test takes the driving stage's inputs and outputs at the ring's own voltages.
    """
    bits = calibration.bits(band, 3)
    body = deck("noise_ring_cell", supply=bench.corner.vdd, control=round(vctl, 4),
                band_bit0=bits[0], band_bit1=bits[1], band_bit2=bits[2])
    lines = control_header() + ["op"]
    for node in RING_HELD_NODES:
        lines.append(f"alter vhold_{node} dc = v({node})")
    lines.append("alter vhold_level dc = v(crossing)")
    for kind, nodes in RING_NODE_TYPES.items():
        stage, side = driver(nodes.kicked)
        held = dict(zip(("in_p", "in_n", "out_p", "out_n"), stage))
        for k in range(CYCLE_POINTS):
            for holder, name in held.items():
                lines.append(f"alter vhold_{holder} dc = {points[name][k]:.6f}")
            lines += ["op"] + noise_lines(f"probe_{side}", f"{kind}{k:02d}")
    lines.append(".endc")
    run = bench.run("ring_cycle", body + "\n".join(lines) + "\n", klu=False)
    out = {"density": {}, "cpu_s": run.cpu_s}
    for kind in RING_NODE_TYPES:
        spectra = [read_density(run, f"{kind}{k:02d}") for k in range(CYCLE_POINTS)]
        out.setdefault("f", spectra[0][0])
        if any(not np.array_equal(g, out["f"]) for g, _ in spectra):
            raise SimulationError(f"{run.folder}: the cycle's noise runs have other frequencies")
        out["density"][kind] = np.array([density for _, density in spectra])
    return out


def follow_weight(band, hz_per_v):
    """vbpb's weight in GHz per volt with the select lines of the band's set bits following it exactly."""
    bits = calibration.bits(band, 3)
    return (float(hz_per_v["vbpb"]) + sum(float(hz_per_v[node]) for node, bit in zip(RING_SELECT_NODES, bits)
                                          if bit)) / 1e9


def bias_noise(bench, band, vctl, hz_per_v):
    """Noise of the ring's frequency from its bias nodes, in Hz^2/Hz: each sum of BIAS_SUMS weighted by
    the ring's sensitivity to each node, on the replica fed by beta_bias and on the quiet one, and each
    replica node of the quiet replica alone."""
    missing = [node for node in RING_BIAS_NODES if node not in hz_per_v]
    if missing:
        raise SimulationError(f"no sensitivity of the ring to {', '.join(missing)}")
    bits = calibration.bits(band, 3)
    body = deck("noise_ring_cell", supply=bench.corner.vdd, control=round(vctl, 4),
                band_bit0=bits[0], band_bit1=bits[1], band_bit2=bits[2])
    body += deck("noise_ring_bias", weight_follow_vbpb=follow_weight(band, hz_per_v),
                 **{f"weight_{node}": float(hz_per_v[node]) / 1e9 for node in RING_BIAS_NODES})
    # each op makes a plot of its own, so the reference's current is printed before the second
    lines = control_header() + ["op", "let reference_a = i(vprobe_reference)", "print reference_a",
                                "alter isink_quiet dc = reference_a",
                                "op", "let match_v = " + " + ".join(f"abs(v(quiet_{node}) - v({node}))"
                                                                    for node in RING_BIAS_NODES),
                                "print match_v"]
    names = {}
    for total in BIAS_SUMS:
        for prefix in ("", "quiet_"):
            names[f"{prefix}{total}"] = f"{prefix}bias_{total}"
    for node in RING_REPLICA_NODES:
        names[f"quiet_{node}"] = f"quiet_{node}"
    for name, output in names.items():
        lines += noise_lines(output, f"sum_{name}")
    lines.append(".endc")
    run = bench.run("bias_noise", body + "\n".join(lines) + "\n", klu=False)
    if not figure(run, "reference_a") > 0:
        raise SimulationError(f"{run.folder}: beta_bias gives the ring's reference no current")
    if figure(run, "match_v") > REFERENCE_MATCH_V:
        raise SimulationError(f"{run.folder}: the quiet replica's bias misses the other's by "
                              f"{figure(run, 'match_v') * 1e3:.3f} mV")
    out = {"cpu_s": run.cpu_s, "reference_a": figure(run, "reference_a"), "band": band}
    for name in names:
        f, density = read_density(run, f"sum_{name}")
        out.setdefault("f", f)
        if not np.array_equal(f, out["f"]):
            raise SimulationError(f"{run.folder}: the noise of {name} has other frequencies")
        # the sums are in GHz
        out[name] = density * (1e18 if name.split("_")[-1] in BIAS_SUMS else 1.0)
    return out


def sources(bench, code, vctl):
    """pump_narrow with and without its reference's noise, loop_filter at vctl, beta_bias into the converter."""
    body = deck("noise_sources", supply=bench.corner.vdd, control=round(vctl, 4),
                **{f"code_bit{k}": (code >> k) & 1 for k in range(7)})
    lines = control_header() + ["op", "alter vhold_bias dc = v(pump_bias)", "op",
                                "let converter_bias_a = -i(vprobe_converter)", "print converter_bias_a"]
    lines += noise_lines("probe_pump", "pump") + noise_lines("probe_quiet", "pump_quiet")
    lines += noise_lines("filter_vctl", "filter") + noise_lines("probe_converter", "converter_bias")
    lines.append(".endc")
    run = bench.run("sources", body + "\n".join(lines) + "\n", klu=False)
    if not figure(run, "converter_bias_a") > 0:
        raise SimulationError(f"{run.folder}: beta_bias gives the converter no current")
    out = {"cpu_s": run.cpu_s}
    for name in ("pump", "pump_quiet", "filter", "converter_bias"):
        out["f"], out[name] = read_density(run, name)
    return out


def timing_stages(bench, cell, stages, **params):
    """Output noise of each stage of one deck at its threshold."""
    body = deck(f"noise_{cell}", supply=bench.corner.vdd, **params)
    loops = [stage for stage in stages if stage.source]
    lines = control_header() + ["op"]
    lines += [f"let input_{stage.name} = v({stage.forced})" for stage in loops]
    for stage in loops:
        lines += [f"alter {stage.source} gain = 0", f"alter vfix_{cell}_{stage.name} dc = input_{stage.name}"]
    lines.append("op")
    for stage in stages:
        lines += [f"let level_{stage.name} = v({stage.output})", f"print level_{stage.name}"]
    for stage in stages:
        lines += noise_lines(stage.output, f"stage_{stage.name}")
    lines.append(".endc")
    run = bench.run(f"timing_{cell}", body + "\n".join(lines) + "\n", klu=False)
    out = {"cpu_s": run.cpu_s, "stages": {}}
    for stage in stages:
        level = figure(run, f"level_{stage.name}")
        if stage.source and abs(level - bench.corner.vdd / 2) > THRESHOLD_TOLERANCE_V:
            raise SimulationError(f"{run.folder}: stage {stage.name} sits at {level:.3f} V, not at its threshold")
        f, density = read_density(run, f"stage_{stage.name}")
        out["stages"][stage.name] = {"f": f, "density": density, "slew_from": stage.slew_node}
    return out


def edge_slews(bench):
    """Slews of the ref_retimer, divider8 and pfd stages, running at 250 MHz into pump_narrow."""
    nodes = [stage.slew_node for stages in (RETIMER_STAGES, DIVIDER_STAGES, PFD_STAGES) for stage in stages]
    body = deck("noise_edges", supply=bench.corner.vdd, edge=EDGE_S)
    lines = control_header() + [f"tran {RUN_STEP_S / 5:g} {RUN_STOP_S:g} {RUN_START_S:g} {RUN_STEP_S:g}",
                                "wrdata edges.txt " + " ".join(f"v({node})" for node in nodes), ".endc"]
    run = bench.run("edges", body + "\n".join(lines) + "\n")
    wave = run.wave("edges.txt")
    slews = {}
    for node in nodes:
        v = wave[f"v({node})"]
        slews[node] = edge_slew(wave["time"], v, mid_level(v))
    return slews


def kick_schedule(period, types=len(RING_NODE_TYPES), steps=len(RING_BIAS_NODES) + 1):
    """Kick instants, the node type of each, the bias step times and the run's end, from the ring's period.

    The types take turns, and each type's kicks spread evenly over the cycle.
    """
    start = KICK_SETTLE_S + 0.5 * period
    count = KICKS * types
    index = np.arange(count)
    kicks = start + (index * KICK_SPACING_CYCLES + (index // types + 0.5) / KICKS) * period
    first_step = start + (count * KICK_SPACING_CYCLES + STEP_BEFORE_CYCLES + 2) * period
    step_times = first_step + STEP_SPACING_CYCLES * period * np.arange(steps)
    if steps:
        stop = step_times[-1] + (STEP_SETTLE_CYCLES + STEP_AFTER_CYCLES + 2) * period
    else:
        stop = kicks[-1] + (SETTLE_EDGES + FIT_EDGES + 2) * period
    return kicks, index % types, step_times, stop


def pwl_kicks(kicks):
    points = ["0 0"]
    for t in kicks:
        points += [f"{t:.6e} 0", f"{t + KICK_RISE_S:.6e} {KICK_CURRENT_A:g}",
                   f"{t + KICK_RISE_S + KICK_FLAT_S:.6e} {KICK_CURRENT_A:g}",
                   f"{t + 2 * KICK_RISE_S + KICK_FLAT_S:.6e} 0"]
    return "pwl(" + "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4)) + ")"


def pwl_step(value, step_time, size):
    return f"pwl(0 {value:.6g} {step_time:.6e} {value:.6g} {step_time + STEP_RAMP_S:.6e} {value + size:.6g})"


def held_bias(bias_v, step_times=None):
    """Lines that hold the replica bias outputs at their operating values, stepped at step_times where given."""
    lines = ["* replica bias outputs held at their operating values" + (", then stepped" if step_times is not None
                                                                       else ""),
             "* Held, they can't follow a kick through their own coupling, which the bias caps keep small anyway."]
    for k, node in enumerate(RING_BIAS_NODES):
        value = f"{bias_v[node]:.6g}" if step_times is None else pwl_step(bias_v[node], step_times[k], BIAS_STEP_V)
        lines.append(f"vforce_{node} {RING_INSTANCE}.{node} 0 {value}")
    return lines


def kick_period(bench, band, vctl, bias_v, kicked, tag="kick_period"):
    """The ring's period in the kick run's deck, with the kicks' mean current on each kicked node, and its CPU seconds.

    Kicks spread evenly over the cycle move the ring's phase by the mean of its ISF, as a steady current
    of the same charge a cycle does. The current is taken at the loop's 1 GHz.
    """
    current = mean_kick_current(len(kicked), 1 / TARGET_HZ)
    body = calibration.ring_body(bench.corner.vdd, band, round(vctl, 4), PSEL)
    lines = ["* the kicks' mean current on each kicked node"]
    lines += [f"ikick_{kind} 0 {ring_net(node)} dc {current:.6g}" for kind, node in kicked.items()]
    lines += held_bias(bias_v)
    lines += [*control_header(), f"tran {KICK_STEP_S / 10:g} {PERIOD_TO_S:g} {PERIOD_FROM_S:g} {KICK_STEP_S:g}",
              f"wrdata period.txt v({ring_net('outp')}) v({ring_net('outn')})", ".endc", ""]
    run = bench.run(tag, body + "\n".join(lines))
    wave = run.wave("period.txt")
    missing = [name for name in ("time", f"v({ring_net('outp')})", f"v({ring_net('outn')})") if name not in wave]
    if missing:
        raise SimulationError(f"{run.folder}: the period run wrote no {', '.join(missing)}")
    ring = wave[f"v({ring_net('outp')})"] - wave[f"v({ring_net('outn')})"]
    return settled_period(wave["time"], ring, PERIOD_FROM_S, PERIOD_TO_S), run.cpu_s


def kick_run(bench, band, vctl, period, bias_v, kicked, steps=True, tag="kicks"):
    """The ring with its loads and charge kicks on one node of each type, then steps of its bias.

    kicked maps each node type to the ring node that it kicks. With steps, each ring bias node and
    the converter's bias step in turn after the kicks.
    """
    kinds = list(kicked)
    kicks, kind_of, step_times, stop = kick_schedule(period, len(kinds), len(RING_BIAS_NODES) + 1 if steps else 0)
    body = calibration.ring_body(bench.corner.vdd, band, round(vctl, 4), PSEL)
    # ngspice takes a source on a node that nothing else touches, and that node's neighbours then read zero.
    if steps and not re.search(r"^\S+ .*\b{}\b".format(CONVERTER_BIAS), body, re.MULTILINE):
        raise SimulationError(f"the ring's deck has no node {CONVERTER_BIAS} for the converter's bias step")
    lines = ["* charge kicks, the node types taking turns"]
    for k, kind in enumerate(kinds):
        lines.append(f"ikick_{kind} 0 {ring_net(kicked[kind])} {pwl_kicks(kicks[kind_of == k])}")
    lines += held_bias(bias_v, step_times if steps else None)
    if steps:
        # A source into beta_bias's own nodes would move the ring's reference too.
        lines += ["* converter bias stepped beside beta_bias's sink",
                  f"istep_converter {CONVERTER_BIAS} 0 {pwl_step(0.0, step_times[-1], CONVERTER_STEP_A)}"]
    ring_nodes = sorted({node for stage in RING_STAGES for node in stage})
    recorded = ["ring_clk", "xconverter.dn", "prescaled", "xprescaler.q1", "xprescaler.out_n"]
    recorded += [ring_net(node) for node in ring_nodes if ring_net(node) not in recorded]
    lines += [*control_header(),
              f"tran {KICK_STEP_S / 10:g} {stop:.6e} {KICK_SETTLE_S - (FIT_EDGES + 2) * period:.6e} {KICK_STEP_S:g}",
              "wrdata kick.txt " + " ".join(f"v({net})" for net in recorded), ".endc", ""]
    run = bench.run(tag, body + "\n".join(lines))
    wave = run.wave("kick.txt")
    t = wave["time"]
    ring = wave[f"v({ring_net('outp')})"] - wave[f"v({ring_net('outn')})"]
    edges = measure.crossings(t, ring, 0.0, "rise")
    # kick centres, where half the charge is in
    centres = kicks + KICK_RISE_S + 0.5 * KICK_FLAT_S
    phases, isf = noise.isf_from_kicks(edges, centres, KICK_CHARGE_C, FIT_EDGES, SETTLE_EDGES, KICK_WIDTH_S)
    out = {"isf": {kind: (phases[kind_of == k], isf[kind_of == k]) for k, kind in enumerate(kinds)},
           "swing_v": {kind: float(np.ptp(wave[f"v({ring_net(kicked[kind])})"][t < kicks[0]])) for kind in kinds},
           "edges": edges, "kicks": centres, "cpu_s": run.cpu_s}
    waves = {node: wave[f"v({ring_net(node)})"] for node in ring_nodes}
    out["cycle_phases"], out["cycle_points"] = cycle_points(t, waves, edges, period, kicks[0])
    if not steps:
        return out
    clk_edges = measure.crossings(t, wave["v(ring_clk)"], bench.corner.vdd / 2, "rise")
    # the kicks move an edge by a few ps, which leaves the slews alone
    slews = {}
    for node in ("ring_clk", "xconverter.dn", "prescaled", "xprescaler.q1", "xprescaler.out_n"):
        v = wave[f"v({node})"]
        slews[node] = edge_slew(t, v, mid_level(v))
    out.update(slews=slews,
               bias_hz_per_v={node: frequency_step(edges, step_times[k], period) / BIAS_STEP_V
                              for k, node in enumerate(RING_BIAS_NODES)},
               converter_s_per_a=delay_step(edges, clk_edges, step_times[-1], period) / CONVERTER_STEP_A,
               converter_hz_per_a=frequency_step(edges, step_times[-1], period) / CONVERTER_STEP_A)
    return out


def line_bench(bench):
    """The bench with the delay line's level beside its own."""
    if LINE_LEVEL in bench.levels:
        return bench
    return dataclasses.replace(bench, levels=[*bench.levels, LINE_LEVEL])


def path_node(template, pulse):
    """The line run's net for a reference stage's slew, with edge_combiner's pulse on the path.

    The line stage's own nodes sit inside its instance, and its middle and out are taps.
    """
    return template.format(stage=f"{LINE_INSTANCE}.xstage{LINE_SLEW_STAGE}", middle=f"tap{2 * LINE_SLEW_STAGE + 1}",
                           out=f"tap{2 * LINE_SLEW_STAGE + 2}", pulse=pulse, pair=pulse // 2, half=pulse // 4)


def line_nodes():
    """Nets that the line run records: the taps, the retimed edge, the line's bias and the path's nodes."""
    nodes = ["ref_clk", "tap16", "combined", "ref_retimed"] + [f"tap{2 * k}" for k in range(1, 8)]
    nodes += [f"{LINE_INSTANCE}.{node}" for node in LINE_BIAS_NODES]
    for pulse in range(8):
        for item in REFERENCE_STAGES:
            node = path_node(item.slew_node, pulse)
            if node not in nodes:
                nodes.append(node)
    return nodes


def line_run(bench, tag, control):
    """The reference side from its operating point with the line's control forced, over two reference edges."""
    vdd = bench.corner.vdd
    period = reference.REFERENCE_PERIOD
    stop = LINE_STOP_PERIODS * period
    body = reference.reference_side(vdd, 0, reference.reference_pulse(vdd, 0, 2))
    lines = [f"vforce_line {LINE_INSTANCE}.{LINE_CONTROL} 0 {control:.6g}", *control_header(),
             f"tran {LINE_STEP_S:g} {stop:g} 0 {LINE_MAXIMUM_STEP_S:g}",
             "wrdata line.txt " + " ".join(f"v({node})" for node in line_nodes()), ".endc", ""]
    run = line_bench(bench).run(tag, body + "\n" + "\n".join(lines))
    wave = run.wave("line.txt")
    delay = reference.line_delays(reference.edges_of(wave, "v(ref_clk)", vdd / 2),
                                  reference.edges_of(wave, "v(tap16)", vdd / 2))[0]
    return delay, wave, run


def reference_path(bench):
    """The line near lock: its control, bias and delay, the combiner's pulse on the path, and each stage's slew."""
    vdd = bench.corner.vdd
    period = reference.REFERENCE_PERIOD
    points, cpu = [], 0.0
    for index, control in enumerate(LINE_CONTROLS):
        delay, _, run = line_run(bench, f"line_estimate_{index}", control)
        points.append((control, delay))
        cpu += run.cpu_s
    control = reference.control_for(*points[-1], reference.delay_slope(*points), period)
    if not 0 < control < vdd:
        raise MeasurementError(f"line control {control:.3f} V for one period lies outside the supply")
    delay, wave, run = line_run(bench, "line", control)
    cpu += run.cpu_s
    if abs(delay / period - 1) > LINE_DELAY_TOLERANCE:
        raise MeasurementError(f"the line spans {delay * 1e9:.2f} ns at {control:.4f} V, not one period")
    t = wave["time"]
    edges = {node: reference.edges_of(wave, f"v({node})", vdd / 2)
             for node in ["ref_clk", "combined", "ref_retimed"] + [f"tap{2 * k}" for k in range(1, 8)]}
    pulse = captured_pulse(edges["ref_retimed"], edges["combined"],
                           [edges["ref_clk"]] + [edges[f"tap{2 * k}"] for k in range(1, 8)], period)
    slews = {}
    for item in REFERENCE_STAGES:
        v = wave[f"v({path_node(item.slew_node, pulse)})"]
        slews[item.slew_node] = edge_slew(t, v, mid_level(v), item.direction)
    # the line's bias over its last period
    last = t > t[-1] - period
    bias = {node: float(np.mean(wave[f"v({LINE_INSTANCE}.{node})"][last])) for node in LINE_BIAS_NODES}
    return {"control_v": control, "delay_s": delay, "pulse": pulse, "slews": slews, "bias_v": bias,
            "counts": {item.name: pulse if item.repeat == "line" else 1 for item in REFERENCE_STAGES},
            "cpu_s": cpu}


# Budget

def on_time_duty(params):
    """Share of the reference period in which both pump halves conduct in lock: the PFD reset pulse."""
    reset = getattr(params, "reset_s", 0.0)
    if not reset > 0:
        raise NoiseError("the loop parameters carry no PFD reset pulse, so the pump's on-time is unknown")
    return reset * params.compare_hz


def stage_timing(f, stages, slews, sample_hz, counts=None):
    """Sum over a cell's stages of count (S_v + 2 sigma_v^2 / fs) / SR^2 at the frequencies f.

    counts gives the times that each stage comes on the edge's path, once where it names none.
    """
    total = np.zeros_like(f)
    for name, stage in stages.items():
        if not np.array_equal(stage["f"], f):
            raise NoiseError(f"stage {name} was swept on other frequencies")
        count = (counts or {}).get(name, 1)
        if not (isinstance(count, int) and count >= 0):
            raise NoiseError(f"stage {name} counts {count!r} times on the path")
        if stage["slew_from"] not in slews:
            raise NoiseError(f"no slew for stage {name} at {stage['slew_from']}")
        variance = noise.integrate_power_law(f, stage["density"], f[0], f[-1])
        total = total + count * noise.edge_timing_density(stage["density"], variance, slews[stage["slew_from"]],
                                                          sample_hz)
    return total


def ring_parts(f, cycle, kicks):
    """Free-running S_phi of each node type: its own ISF and its own noise at each point of the cycle."""
    parts = {}
    for kind, nodes in RING_NODE_TYPES.items():
        phases, isf = kicks["isf"][kind]
        splits = [noise.split_white_flicker(f, density, WHITE_FROM_HZ, WHITE_TO_HZ)
                  for density in cycle["density"][kind]]
        white = noise.periodic_interpolate(phases, kicks["cycle_phases"], np.array([w for w, _ in splits]))
        flicker = noise.periodic_interpolate(phases, kicks["cycle_phases"], np.array([fl for _, fl in splits]))
        parts[kind] = noise.ring_phase_density(f, phases, isf, white, flicker, len(nodes.like))
    return parts


def bias_parts(bias, hz_per_v, kvco, follow_hz_per_v):
    """The ring's bias noise as vctl noise in V^2/Hz, the bias nodes' correlation counted.

    replica_bias is vbn and vbpb on the noiseless reference, with the select lines of the band's set bits
    following vbpb exactly. band_select is what the select lines add to that, their own noise through
    their switches and capacitors and its correlation with vbn and vbpb. beta_bias_reference is what
    beta_bias adds through the ring's reference. Each difference is held at zero where it falls below
    zero. Beside them, replica_in_power adds vbn's and vbpb's shares in power, the select lines
    following vbpb, for comparison alone.
    """
    names = ["quiet_follow", "quiet_all", "all"] + [f"quiet_{node}" for node in RING_REPLICA_NODES]
    missing = [name for name in names if name not in bias] + [node for node in RING_REPLICA_NODES
                                                               if node not in hz_per_v]
    if missing:
        raise NoiseError(f"the bias noise has no {', '.join(missing)}")
    if isinstance(follow_hz_per_v, bool) or not isinstance(follow_hz_per_v, (int, float)) \
            or not math.isfinite(follow_hz_per_v):
        raise NoiseError(f"vbpb's sensitivity with the select lines is {follow_hz_per_v!r}")
    if not kvco > 0:
        raise NoiseError(f"Kvco must be positive, got {kvco}")
    values = {name: np.asarray(bias[name], dtype=float) for name in names}
    if any(not np.all(np.isfinite(v)) or np.any(v < 0) for v in values.values()):
        raise NoiseError("a bias noise density is negative or not finite")
    return {"replica_bias": values["quiet_follow"] / kvco ** 2,
            "band_select": np.maximum(values["quiet_all"] - values["quiet_follow"], 0.0) / kvco ** 2,
            "beta_bias_reference": np.maximum(values["all"] - values["quiet_all"], 0.0) / kvco ** 2,
            "replica_in_power": (values["quiet_vbn"] * hz_per_v["vbn"] ** 2
                                 + values["quiet_vbpb"] * follow_hz_per_v ** 2) / kvco ** 2}


def budget(params, cell, cycle, pumps, timing, kicks, line, bias):
    """Jitter of each source and in all, with the output L(f) of each, from the runs' results."""
    f = cell["f"]
    if not (np.array_equal(pumps["f"], f) and np.array_equal(cycle["f"], f) and np.array_equal(bias["f"], f)):
        raise NoiseError("the sources were swept on other frequencies than the ring cell")

    # ring: each node type's own ISF and noise over the cycle
    ring_by_kind = ring_parts(f, cycle, kicks)
    ring = sum(ring_by_kind.values())
    crossing_white, _ = noise.split_white_flicker(f, cell["node"], WHITE_FROM_HZ, WHITE_TO_HZ)
    isf_figures = {}
    for kind, (phases, isf) in kicks["isf"].items():
        q_max = cell["capacitance_f"][RING_NODE_TYPES[kind].load] * kicks["swing_v"][kind]
        mean, rms = noise.isf_moments(phases, isf)
        white = noise.periodic_interpolate(phases, kicks["cycle_phases"], np.array(
            [noise.split_white_flicker(f, density, WHITE_FROM_HZ, WHITE_TO_HZ)[0]
             for density in cycle["density"][kind]]))
        effective = math.sqrt(noise.cycle_mean(phases, isf ** 2 * white) / crossing_white)
        isf_figures[kind] = {"q_max_c": q_max, "rms": rms * q_max, "mean": mean * q_max,
                             "effective_rms": effective * q_max}

    # the ring's bias noise as vctl noise
    kvco = params.kvco_hz_per_v
    biases = bias_parts(bias, kicks["bias_hz_per_v"], kvco, 1e9 * follow_weight(bias["band"], kicks["bias_hz_per_v"]))

    # beta_bias moves the ring's frequency through its loads' input capacitance, and the converter's delay.
    # The step moved both loads' bias at once, so the noise of the converter's output counts for both.
    beta_load = pumps["converter_bias"] * kicks["converter_hz_per_a"] ** 2 / kvco ** 2

    # pumps: the on-time in lock, shared between pump_narrow and pump_reference
    duty = on_time_duty(params)
    pump_own = noise.pump_timing_density(pumps["pump_quiet"], duty, params.icp_a, params.compare_hz)
    pump_reference = noise.pump_timing_density(np.maximum(pumps["pump"] - pumps["pump_quiet"], 0.0), duty,
                                               params.icp_a, params.compare_hz)

    sample = params.compare_hz
    slews = {**kicks["slews"], **line["slews"]}
    timing_parts = {"pump": pump_own, "pump_reference": pump_reference,
                    "beta_bias_delay": pumps["converter_bias"] * kicks["converter_s_per_a"] ** 2}
    for name, result in timing.items():
        counts = line["counts"] if name == "reference" else None
        timing_parts[name] = EDGE_PATHS.get(name, 1) * stage_timing(f, result["stages"], slews, sample, counts)
    sources_by_group = {"timing": timing_parts,
                        "control": {"filter": pumps["filter"], "replica_bias": biases["replica_bias"],
                                    "band_select": biases["band_select"],
                                    "beta_bias_reference": biases["beta_bias_reference"],
                                    "beta_bias_load": beta_load},
                        "ring": {"ring": ring}}
    parts, total, ssb = noise.jitter_by_source(f, params, JITTER_LOW_HZ, JITTER_HIGH_HZ, **sources_by_group)
    source_ssb = {name: 0.5 * density
                  for name, density in noise.output_phase_density(f, params, **sources_by_group).items()}
    ring_jitter, _, _ = noise.jitter_by_source(f, params, JITTER_LOW_HZ, JITTER_HIGH_HZ, ring=ring_by_kind)
    in_power, _, _ = noise.jitter_by_source(f, params, JITTER_LOW_HZ, JITTER_HIGH_HZ,
                                            control={"replica_in_power": biases["replica_in_power"]})
    return {"f": f, "ssb": ssb, "source_ssb": source_ssb, "ring_ssb": 0.5 * ring, "jitter_s": parts,
            "total_s": total, "ring_jitter_s": ring_jitter, "isf": isf_figures, "duty": duty,
            "crossing_white_a2_per_hz": crossing_white, "replica_in_power_s": in_power["replica_in_power"]}


def run_budget(bench, params, choice=None, lock_vctl=None):
    """Every run of the budget at this bench's corner. choice and lock_vctl skip the band search."""
    cpu = sim.CPU_SECONDS[0]
    if choice is None:
        choice = calibration.calibrate(bench, TARGET_HZ)
    vctl = choice.lock_vctl if lock_vctl is None else lock_vctl
    cell = ring_cell(bench, choice.band, vctl)
    pumps = sources(bench, choice.code, vctl)
    timing = {name: timing_stages(bench, name, stages, **({"common": round(cell["crossing_v"], 4)}
                                                           if name == "converter" else {}))
              for name, stages in TIMING_DECKS.items()}
    kicked = {kind: nodes.kicked for kind, nodes in RING_NODE_TYPES.items()}
    period, period_cpu = kick_period(bench, choice.band, vctl, cell["bias_v"], kicked)
    hz = 1 / period
    kicks = kick_run(bench, choice.band, vctl, period, cell["bias_v"], kicked)
    # A period off by 2 in 100,000 moves the last kicks' phases by more than a quarter of their spacing
    # over the schedule's 648 cycles. A run that drifted more than that goes again on its own period.
    drift, measured = schedule_drift(kicks["edges"], kicks["kicks"], period)
    if abs(drift) > SCHEDULE_DRIFT_CYCLES:
        log(f"kick phases drifted {drift:.4f} cycles on {hz / 1e6:.3f} MHz, run again at {1 / measured / 1e6:.3f} MHz")
        first_cpu = kicks["cpu_s"]
        kicks = kick_run(bench, choice.band, vctl, measured, cell["bias_v"], kicked, tag="kicks_again")
        kicks["cpu_s"] += first_cpu
        log(f"kick phases drifted {schedule_drift(kicks['edges'], kicks['kicks'], measured)[0]:.4f} cycles "
            "in the run again")
    else:
        log(f"kick phases drifted {drift:.4f} cycles on {hz / 1e6:.3f} MHz, the ring ran at {1 / measured / 1e6:.3f} MHz")
    kicks["slews"].update(edge_slews(bench))
    bias = bias_noise(bench, choice.band, vctl, kicks["bias_hz_per_v"])
    log(f"ring's reference {bias['reference_a'] * 1e6:.2f} uA from beta_bias, ring "
        + ", ".join(f"{node} {kicks['bias_hz_per_v'][node] / 1e9:.4g}" for node in RING_BIAS_NODES) + " GHz/V")
    cycle = ring_cycle(bench, choice.band, vctl, kicks["cycle_points"])
    line = reference_path(bench)
    timing["reference"] = timing_stages(bench, "reference", REFERENCE_STAGES,
                                        **{node: round(value, 5) for node, value in line["bias_v"].items()})
    runs = {"ring_cell": cell, "kick_period": {"cpu_s": period_cpu}, "ring_cycle": cycle, "sources": pumps,
            "kicks": kicks, "bias_noise": bias, "line": line,
            **{f"timing_{name}": result for name, result in timing.items()}}
    log("CPU s of each run: " + ", ".join(f"{name} {run['cpu_s']:.1f}" for name, run in runs.items())
        + f", band search and edges {sim.CPU_SECONDS[0] - cpu - sum(run['cpu_s'] for run in runs.values()):.1f}")
    result = budget(params, cell, cycle, pumps, timing, kicks, line, bias)
    result.update(band=choice.band, code=choice.code, vctl=vctl, ring_hz=hz, kicks=kicks, line=line, cell=cell,
                  cpu_s=sim.CPU_SECONDS[0] - cpu)
    return result


def figures_of(result):
    """The budget's figures: jitter in ps of each source and in all, every one an estimate."""
    out = {"jitter_ps": result["total_s"] * 1e12}
    for name, value in result["jitter_s"].items():
        out[f"jitter_{name}_ps"] = value * 1e12
    for kind, value in result["ring_jitter_s"].items():
        out[f"jitter_ring_{kind}_ps"] = value * 1e12
    # vbn's and vbpb's shares added in power, not in the total
    out["jitter_replica_bias_in_power_ps"] = result["replica_in_power_s"] * 1e12
    for node, value in result["kicks"]["bias_hz_per_v"].items():
        out[f"ring_gain_{node}_ghz_per_v"] = value / 1e9
    out["ring_reference_ua"] = result["cell"]["reference_a"] * 1e6
    one_mhz = np.array([1e6])
    out["ring_free_1mhz_dbc"] = float(noise.dbc_from_ssb(noise.log_interpolate(one_mhz, result["f"],
                                                                               result["ring_ssb"]))[0])
    out["output_1mhz_dbc"] = float(noise.dbc_from_ssb(noise.log_interpolate(one_mhz, result["f"],
                                                                            result["ssb"]))[0])
    for kind, isf in result["isf"].items():
        out[f"isf_rms_{kind}"] = isf["rms"]
        out[f"isf_mean_{kind}"] = isf["mean"]
        out[f"isf_effective_rms_{kind}"] = isf["effective_rms"]
        out[f"q_max_{kind}_fc"] = isf["q_max_c"] * 1e15
    out["line_control_v"] = result["line"]["control_v"]
    out["reference_pulse"] = result["line"]["pulse"]
    out["pump_on_duty_pct"] = result["duty"] * 100
    out["noise_cpu_s"] = result["cpu_s"]
    return out


def jitter_at_1ghz(bench, params, choice=None, lock_vctl=None):
    """Integrated jitter at 1 GHz from 100 kHz to 15 MHz, estimated, in ps: total and each source.

    params is the narrow loop of model.linear at channel 2. choice (calibration.Choice) and
    lock_vctl, when the caller has them, save the band search.
    """
    if abs(params.output_hz / TARGET_HZ - 1) > 1e-6:
        raise SimulationError(f"noise: the loop runs at {params.output_hz / 1e6:g} MHz, not at 1 GHz")
    try:
        return figures_of(run_budget(bench, params, choice, lock_vctl))
    except (MeasurementError, NoiseError) as err:
        raise SimulationError(f"noise: {err}") from err
