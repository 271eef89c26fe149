"""Noise budget at 1 GHz (channel 2): device noise at bias points, the ring's ISF, the loop's transfers.

ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an
estimate: .noise of each block at its bias point gives the sources, charge kicks in a noiseless
transient give the ring's impulse sensitivity, and model/noise.py carries both through the loop
of model/linear.py.

    python3 -m benches.noise --corner tt
"""

import argparse
import math
import sys

import numpy as np

from benches import calibration, measure
from benches import sim
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError, deck, print_figures
from model import linear
from model import noise
from model.noise import NoiseError

TARGET_HZ = 1e9
CHANNEL = 2
PSEL = 2
JITTER_LOW_HZ = 100e3
JITTER_HIGH_HZ = 15e6

LEVELS = ["ring_oscillator"]

# .noise sweep of every deck
NOISE_SWEEP = "dec 10 1e3 1e10"
# white floor of a ring node's current noise
WHITE_FROM_HZ = 10e6
WHITE_TO_HZ = 1e9
# three stages, two outputs each
RING_NODES = 6
# points of the cycle at which a ring node's noise is taken
CYCLE_POINTS = 16

# Kick run: 24 kicks of 0.5 fC, nine cycles apart, four to settle and four to fit on each side
KICKS = 24
KICK_SPACING_CYCLES = 9
FIT_EDGES = 4
SETTLE_EDGES = 4
KICK_CURRENT_A = 33.3e-6
KICK_RISE_S = 5e-12
KICK_FLAT_S = 10e-12
KICK_CHARGE_C = KICK_CURRENT_A * (KICK_FLAT_S + KICK_RISE_S)
KICK_SETTLE_S = 20e-9
# 100 points a cycle at 1 GHz
KICK_STEP_S = 10e-12

# Bias steps after the kicks, each with 8 cycles before and 12 measured after 8 to settle
BIAS_STEP_V = 5e-3
CONVERTER_STEP_A = 1e-6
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

# Timing stages: stage, loop source, forced input, output, and the run and node of its slew
CONVERTER_STAGES = [
    ("pair", None, None, "xconverter_pair.dn", ("kick", "xconverter.dn")),
    ("out", "econverter_out", "xconverter_out.en", "converter_out", ("kick", "ring_clk")),
]
PRESCALER_STAGES = [
    ("q1", "eprescaler_q1", "xprescaler_q1.b1", "xprescaler_q1.q1", ("kick", "xprescaler.q1")),
    ("out_n", "eprescaler_out_n", "xprescaler_out_n.q1", "xprescaler_out_n.out_n", ("kick", "xprescaler.out_n")),
    ("out", "eprescaler_out", "xprescaler_out.out_n", "prescaler_out", ("kick", "prescaled")),
]
RETIMER_STAGES = [
    ("clock", "eretimer_clock", "retimer_clock", "xretimer_clock.out_clk_bar", ("edges", "xretimer.out_clk_bar")),
    ("buffer", "eretimer_buffer", "xretimer_buffer.out_clk_bar", "xretimer_buffer.out_clk_buf",
     ("edges", "xretimer.out_clk_buf")),
    ("out", "eretimer_out", "xretimer_out.out_slave", "retimer_out", ("edges", "retimer_out")),
]
DIVIDER_STAGES = [
    ("clock", "edivider_clock", "divider_clock", "xdivider_clock.out_clk_bar", ("edges", "xdivider.out_clk_bar")),
    ("buffer", "edivider_buffer", "xdivider_buffer.out_clk_bar", "xdivider_buffer.out_clk_buf",
     ("edges", "xdivider.out_clk_buf")),
    ("out", "edivider_out", "xdivider_out.out_slave", "divider_out", ("edges", "divider_out")),
]
PFD_STAGES = [
    ("q", "epfd_q", "xpfd_q.u_s1", "xpfd_q.u_q", ("edges", "xpfd.u_q")),
    ("qb", "epfd_qb", "xpfd_qb.u_q", "xpfd_qb.u_qb", ("edges", "xpfd.u_qb")),
    ("up", "epfd_up", "xpfd_up.u_qb", "up_up", ("edges", "up")),
]
TIMING_DECKS = {"converter": CONVERTER_STAGES, "prescaler": PRESCALER_STAGES,
                "retimer": RETIMER_STAGES, "divider": DIVIDER_STAGES, "pfd": PFD_STAGES}
# the PFD's up and dn edges each pass through the same stages
EDGE_PATHS = {"pfd": 2}
# a stage's output must sit this near half supply at its threshold point
THRESHOLD_TOLERANCE_V = 0.05


def log(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


# Measurements

def edge_slew(t, v, level):
    """Median |dv/dt| at the crossings of level, from the two samples around each crossing."""
    t, v = measure._check(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size < 2:
        raise MeasurementError(f"only {index.size} crossings of {level:.3g} V, need two")
    slopes = np.abs(np.diff(v)[index] / np.diff(t)[index])
    return float(np.median(slopes))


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


def ring_cell(bench, band, vctl):
    """Current noise into a ring node at the crossing point, its capacitance, and the replica's noise."""
    bits = calibration.bits(band, 3)
    body = deck("noise_ring_cell", supply=bench.corner.vdd, control=round(vctl, 4),
                band_bit0=bits[0], band_bit1=bits[1], band_bit2=bits[2])
    lines = control_header() + ["op", "let level = v(crossing)"]
    for node in ("vbn", "vbpb", "sel0", "sel1", "sel2"):
        lines.append(f"alter vhold_{node} dc = v({node})")
    for node in ("level", "in_p", "in_n", "out_p", "out_n"):
        lines.append(f"alter vhold_{node} dc = level")
    lines += ["op",
              "let crossing_v = v(crossing)", "let vbn_v = v(vbn)", "let vbpb_v = v(vbpb)",
              "let held_error_v = abs(v(next_p) - v(crossing)) + abs(v(next_n) - v(crossing))",
              "print crossing_v vbn_v vbpb_v held_error_v"]
    lines += noise_lines("probe_p", "node_p") + noise_lines("probe_n", "node_n")
    lines += noise_lines("vbn", "vbn") + noise_lines("vbpb", "vbpb")
    lines += ["ac lin 1 1e9 1e9", "let node_capacitance_f = -imag(i(vdrive_p)) / (2 * pi * 1e9)",
              "print node_capacitance_f", ".endc"]
    run = bench.run("ring_cell", body + "\n".join(lines) + "\n", klu=False)
    if figure(run, "held_error_v") > 1e-3:
        raise SimulationError(f"{run.folder}: the held cell's outputs leave the crossing level")
    f, node_p = read_density(run, "node_p")
    _, node_n = read_density(run, "node_n")
    _, vbn = read_density(run, "vbn")
    _, vbpb = read_density(run, "vbpb")
    capacitance = figure(run, "node_capacitance_f")
    if not capacitance > 0:
        raise SimulationError(f"{run.folder}: node capacitance {capacitance} is not positive")
    return {"f": f, "node": 0.5 * (node_p + node_n), "vbn": vbn, "vbpb": vbpb, "capacitance_f": capacitance,
            "crossing_v": figure(run, "crossing_v"), "vbn_v": figure(run, "vbn_v"),
            "vbpb_v": figure(run, "vbpb_v"), "cpu_s": run.cpu_s}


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
    """Current noise into ring_p at each point of the cycle, from the last stage held at the ring's voltages.

    The last stage takes stage2p and stage2n, and its outputs outp and outn are ring_n and ring_p.
    """
    bits = calibration.bits(band, 3)
    body = deck("noise_ring_cell", supply=bench.corner.vdd, control=round(vctl, 4),
                band_bit0=bits[0], band_bit1=bits[1], band_bit2=bits[2])
    lines = control_header() + ["op"]
    for node in ("vbn", "vbpb", "sel0", "sel1", "sel2"):
        lines.append(f"alter vhold_{node} dc = v({node})")
    lines.append("alter vhold_level dc = v(crossing)")
    held = {"in_p": "xring.stage2p", "in_n": "xring.stage2n", "out_p": "ring_n", "out_n": "ring_p"}
    for k in range(CYCLE_POINTS):
        for holder, node in held.items():
            lines.append(f"alter vhold_{holder} dc = {points[node][k]:.6f}")
        lines += ["op"] + noise_lines("probe_n", f"cycle{k:02d}")
    lines.append(".endc")
    run = bench.run("ring_cycle", body + "\n".join(lines) + "\n", klu=False)
    spectra = [read_density(run, f"cycle{k:02d}") for k in range(CYCLE_POINTS)]
    f = spectra[0][0]
    if any(not np.array_equal(g, f) for g, _ in spectra):
        raise SimulationError(f"{run.folder}: the cycle's noise runs have other frequencies")
    return {"f": f, "density": np.array([density for _, density in spectra]), "cpu_s": run.cpu_s}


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


def timing_stages(bench, cell, common_v):
    """Output noise of each stage of one cell at its threshold."""
    stages = TIMING_DECKS[cell]
    params = {"supply": bench.corner.vdd}
    if cell == "converter":
        params["common"] = round(common_v, 4)
    body = deck(f"noise_{cell}", **params)
    loops = [(name, source, node) for name, source, node, _, _ in stages if source]
    lines = control_header() + ["op"]
    lines += [f"let input_{name} = v({node})" for name, _, node in loops]
    for name, source, _ in loops:
        lines += [f"alter {source} gain = 0", f"alter vfix_{cell}_{name} dc = input_{name}"]
    lines.append("op")
    for name, _, _, output, _ in stages:
        lines += [f"let level_{name} = v({output})", f"print level_{name}"]
    for name, _, _, output, _ in stages:
        lines += noise_lines(output, f"stage_{name}")
    lines.append(".endc")
    run = bench.run(f"timing_{cell}", body + "\n".join(lines) + "\n", klu=False)
    out = {"cpu_s": run.cpu_s, "stages": {}}
    for name, source, _, output, where in stages:
        level = figure(run, f"level_{name}")
        if source and abs(level - bench.corner.vdd / 2) > THRESHOLD_TOLERANCE_V:
            raise SimulationError(f"{run.folder}: stage {name} sits at {level:.3f} V, not at its threshold")
        f, density = read_density(run, f"stage_{name}")
        out["stages"][name] = {"f": f, "density": density, "slew_from": where}
    return out


def edge_slews(bench):
    """Slews of the ref_retimer, divider8 and pfd stages, running at 250 MHz into pump_narrow."""
    nodes = [where[1] for stages in (RETIMER_STAGES, DIVIDER_STAGES, PFD_STAGES) for *_, where in stages]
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


def kick_schedule(period):
    """Kick instants and the three bias step times, from the ring's measured period."""
    start = KICK_SETTLE_S + 0.5 * period
    kicks = np.array([start + (k * KICK_SPACING_CYCLES + (k + 0.5) / KICKS) * period for k in range(KICKS)])
    first_step = start + (KICKS * KICK_SPACING_CYCLES + STEP_BEFORE_CYCLES + 2) * period
    steps = first_step + STEP_SPACING_CYCLES * period * np.arange(3)
    stop = steps[-1] + (STEP_SETTLE_CYCLES + STEP_AFTER_CYCLES + 2) * period
    return kicks, steps, stop


def pwl_kicks(kicks):
    points = ["0 0"]
    for t in kicks:
        points += [f"{t:.6e} 0", f"{t + KICK_RISE_S:.6e} {KICK_CURRENT_A:g}",
                   f"{t + KICK_RISE_S + KICK_FLAT_S:.6e} {KICK_CURRENT_A:g}",
                   f"{t + 2 * KICK_RISE_S + KICK_FLAT_S:.6e} 0"]
    return "pwl(" + "\n+ ".join(" ".join(points[k:k + 4]) for k in range(0, len(points), 4)) + ")"


def pwl_step(value, step_time, size):
    return f"pwl(0 {value:.6g} {step_time:.6e} {value:.6g} {step_time + STEP_RAMP_S:.6e} {value + size:.6g})"


def kick_run(bench, band, vctl, period, vbn_v, vbpb_v):
    """The ring with its loads and charge kicks on ring_p, then steps of vbn, vbpb and the converter bias."""
    kicks, steps, stop = kick_schedule(period)
    body = calibration.ring_body(bench.corner.vdd, band, round(vctl, 4), PSEL)
    body += "\n".join([
        "* charge kicks into ring_p",
        f"ikick 0 ring_p {pwl_kicks(kicks)}",
        "* replica bias outputs held at their operating values, then stepped",
        "* Held, they can't follow a kick through their own coupling, which the bias caps keep small anyway.",
        f"vforce_vbn xring.vbn 0 {pwl_step(vbn_v, steps[0], BIAS_STEP_V)}",
        f"vforce_vbpb xring.vbpb 0 {pwl_step(vbpb_v, steps[1], BIAS_STEP_V)}",
        "* converter bias stepped beside the reference",
        f"istep_converter vdd bias_reference {pwl_step(0.0, steps[2], CONVERTER_STEP_A)}",
        *control_header(),
        f"tran {KICK_STEP_S / 10:g} {stop:.6e} {KICK_SETTLE_S - (FIT_EDGES + 2) * period:.6e} {KICK_STEP_S:g}",
        "wrdata kick.txt v(ring_p) v(ring_n) v(ring_clk) v(xconverter.dn) v(prescaled) v(xprescaler.q1) "
        "v(xprescaler.out_n) v(xring.stage2p) v(xring.stage2n)",
        ".endc", ""])
    run = bench.run("kicks", body)
    wave = run.wave("kick.txt")
    t = wave["time"]
    ring = wave["v(ring_p)"] - wave["v(ring_n)"]
    edges = measure.crossings(t, ring, 0.0, "rise")
    # kick centres, where half the charge is in
    centres = kicks + KICK_RISE_S + 0.5 * KICK_FLAT_S
    phases, isf = noise.isf_from_kicks(edges, centres, KICK_CHARGE_C, FIT_EDGES, SETTLE_EDGES)
    clk_edges = measure.crossings(t, wave["v(ring_clk)"], bench.corner.vdd / 2, "rise")
    # the kicks move an edge by a few ps, which leaves the slews alone
    slews = {}
    for node in ("ring_clk", "xconverter.dn", "prescaled", "xprescaler.q1", "xprescaler.out_n"):
        v = wave[f"v({node})"]
        slews[node] = edge_slew(t, v, mid_level(v))
    swing = float(np.ptp(wave["v(ring_p)"][t < kicks[0]]))
    waves = {node: wave[f"v({node})"] for node in ("ring_p", "ring_n", "xring.stage2p", "xring.stage2n")}
    cycle_phases, points = cycle_points(t, waves, edges, period, kicks[0])
    return {"phases": phases, "isf": isf, "edges": edges, "kicks": centres,
            "cycle_phases": cycle_phases, "cycle_points": points,
            "vbn_hz_per_v": frequency_step(edges, steps[0], period) / BIAS_STEP_V,
            "vbpb_hz_per_v": frequency_step(edges, steps[1], period) / BIAS_STEP_V,
            "converter_s_per_a": delay_step(edges, clk_edges, steps[2], period) / CONVERTER_STEP_A,
            "converter_hz_per_a": frequency_step(edges, steps[2], period) / CONVERTER_STEP_A,
            "slews": slews, "swing_v": swing, "cpu_s": run.cpu_s}


# Budget

def on_time_duty(params):
    """Share of the reference period in which both pump halves conduct in lock: the PFD reset pulse."""
    reset = getattr(params, "reset_s", 0.0)
    if not reset > 0:
        raise NoiseError("the loop parameters carry no PFD reset pulse, so the pump's on-time is unknown")
    return reset * params.compare_hz


def stage_timing(f, stages, slews, sample_hz):
    """Sum over a cell's stages of (S_v + 2 sigma_v^2 / fs) / SR^2 at the frequencies f."""
    total = np.zeros_like(f)
    for name, stage in stages.items():
        if not np.array_equal(stage["f"], f):
            raise NoiseError(f"stage {name} was swept on other frequencies")
        slew = slews[stage["slew_from"][1]]
        variance = noise.integrate_power_law(f, stage["density"], f[0], f[-1])
        total = total + noise.edge_timing_density(stage["density"], variance, slew, sample_hz)
    return total


def budget(params, cell, cycle, pumps, timing, kicks):
    """Jitter of each source and in all, with the output L(f), from the runs' results."""
    f = cell["f"]
    if not (np.array_equal(pumps["f"], f) and np.array_equal(cycle["f"], f)):
        raise NoiseError("the sources were swept on other frequencies than the ring cell")

    # ring: white floor and flicker excess of ring_p at each point of the cycle, through the ISF
    isf_mean, isf_rms = noise.isf_moments(kicks["phases"], kicks["isf"])
    splits = [noise.split_white_flicker(f, density, WHITE_FROM_HZ, WHITE_TO_HZ) for density in cycle["density"]]
    white = noise.periodic_interpolate(kicks["phases"], kicks["cycle_phases"], np.array([w for w, _ in splits]))
    flicker = noise.periodic_interpolate(kicks["phases"], kicks["cycle_phases"], np.array([fl for _, fl in splits]))
    ring = noise.ring_phase_density(f, kicks["phases"], kicks["isf"], white, flicker, RING_NODES)
    crossing_white, _ = noise.split_white_flicker(f, cell["node"], WHITE_FROM_HZ, WHITE_TO_HZ)
    effective_rms = math.sqrt(noise.cycle_mean(kicks["phases"], kicks["isf"] ** 2 * white) / crossing_white)

    # replica bias noise as vctl noise, through the ring's sensitivities to vbn and vbpb
    kvco = params.kvco_hz_per_v
    replica = (cell["vbn"] * kicks["vbn_hz_per_v"] ** 2 + cell["vbpb"] * kicks["vbpb_hz_per_v"] ** 2) / kvco ** 2

    # beta_bias moves the ring's frequency through its loads' input capacitance, and the converter's delay.
    # The step moved both loads' bias at once, so the noise of the converter's output counts for both.
    beta_load = pumps["converter_bias"] * kicks["converter_hz_per_a"] ** 2 / kvco ** 2

    # pumps: the on-time in lock, shared between pump_narrow and pump_reference
    duty = on_time_duty(params)
    pump_own = noise.pump_timing_density(pumps["pump_quiet"], duty, params.icp_a, params.compare_hz)
    pump_reference = noise.pump_timing_density(np.maximum(pumps["pump"] - pumps["pump_quiet"], 0.0), duty,
                                               params.icp_a, params.compare_hz)

    sample = params.compare_hz
    timing_parts = {"pump": pump_own, "pump_reference": pump_reference,
                    "beta_bias_delay": pumps["converter_bias"] * kicks["converter_s_per_a"] ** 2}
    for name, result in timing.items():
        timing_parts[name] = EDGE_PATHS.get(name, 1) * stage_timing(f, result["stages"], kicks["slews"], sample)
    parts, total, ssb = noise.jitter_by_source(
        f, params, JITTER_LOW_HZ, JITTER_HIGH_HZ, timing=timing_parts,
        control={"filter": pumps["filter"], "replica_bias": replica, "beta_bias_load": beta_load},
        ring={"ring": ring})
    q_max = cell["capacitance_f"] * kicks["swing_v"]
    return {"f": f, "ssb": ssb, "ring_ssb": 0.5 * ring, "jitter_s": parts, "total_s": total,
            "isf_rms": isf_rms * q_max, "isf_mean": isf_mean * q_max, "isf_effective_rms": effective_rms * q_max,
            "q_max_c": q_max, "duty": duty, "crossing_white_a2_per_hz": crossing_white}


def run_budget(bench, params, choice=None, lock_vctl=None):
    """Every run of the budget at this bench's corner. choice and lock_vctl skip the band search."""
    cpu = sim.CPU_SECONDS[0]
    if choice is None:
        choice = calibration.calibrate(bench, TARGET_HZ, psel=PSEL)
    vctl = choice.lock_vctl if lock_vctl is None else lock_vctl
    hz, _ = calibration.ring_frequency(bench, choice.band, round(vctl, 4), "ring_period", PSEL)
    cell = ring_cell(bench, choice.band, vctl)
    pumps = sources(bench, choice.code, vctl)
    timing = {name: timing_stages(bench, name, cell["crossing_v"]) for name in TIMING_DECKS}
    kicks = kick_run(bench, choice.band, vctl, 1 / hz, cell["vbn_v"], cell["vbpb_v"])
    kicks["slews"].update(edge_slews(bench))
    cycle = ring_cycle(bench, choice.band, vctl, kicks["cycle_points"])
    runs = {"ring_cell": cell, "ring_cycle": cycle, "sources": pumps, "kicks": kicks,
            **{f"timing_{name}": result for name, result in timing.items()}}
    log("CPU s of each run: " + ", ".join(f"{name} {run['cpu_s']:.1f}" for name, run in runs.items())
        + f", band search, ring_period and edges {sim.CPU_SECONDS[0] - cpu - sum(run['cpu_s'] for run in runs.values()):.1f}")
    result = budget(params, cell, cycle, pumps, timing, kicks)
    result.update(band=choice.band, code=choice.code, vctl=vctl, ring_hz=hz, kicks=kicks,
                  cpu_s=sim.CPU_SECONDS[0] - cpu)
    return result


def figures_of(result):
    """The budget's figures: jitter in ps of each source and in all, every one an estimate."""
    out = {"jitter_ps": result["total_s"] * 1e12}
    for name, value in result["jitter_s"].items():
        out[f"jitter_{name}_ps"] = value * 1e12
    one_mhz = np.array([1e6])
    out["ring_free_1mhz_dbc"] = float(noise.dbc_from_ssb(noise.log_interpolate(one_mhz, result["f"],
                                                                               result["ring_ssb"]))[0])
    out["output_1mhz_dbc"] = float(noise.dbc_from_ssb(noise.log_interpolate(one_mhz, result["f"],
                                                                            result["ssb"]))[0])
    out["isf_rms"] = result["isf_rms"]
    out["isf_mean"] = result["isf_mean"]
    out["isf_effective_rms"] = result["isf_effective_rms"]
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


# Bench

def fitted_loop(bench):
    """The narrow loop at channel 2 from the model bench's own block fits at this corner."""
    from benches import model
    reset_s = model.reset_pulse(bench, calibration.window_centre(bench.corner.vdd))
    choice, vctl, narrow, _, _ = model.fit_channel(bench, CHANNEL, reset_s)
    return choice, vctl, narrow


def main(corner_name="tt"):
    from benches import model
    bench = Bench("noise", cells=model.CELLS, levels=LEVELS, corner_name=corner_name)
    choice, vctl, params = fitted_loop(bench)
    result = run_budget(bench, params, choice, vctl)
    figures = figures_of(result)
    log(f"band {result['band']}, code {result['code']}, vctl {vctl:.3f} V, ring {result['ring_hz'] / 1e6:.2f} MHz, "
        f"ISF rms {result['isf_rms']:.3f} mean {result['isf_mean']:.4f}, q_max {result['q_max_c'] * 1e15:.1f} fC")
    return figures, result


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m benches.noise")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        figures, _ = main(args.corner)
        figures["cpu_s"] = sim.CPU_SECONDS[0]
        print_figures(figures)
    except (SimulationError, MeasurementError, NoiseError, linear.ModelError) as err:
        print(f"noise: {err}", file=sys.stderr)
        sys.exit(1)
