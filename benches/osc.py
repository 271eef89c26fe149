"""Oscillator bench: every band of the transistor ring at the window ends, with its converters and prescaler.

The band and pump code for 1 GHz come from the shared calibration. At that lock point a small vctl
step through the loop filter's R and C2 gives the time constant of the ring's control path
(benches/blocks.py, which the settling fit, the model bench and the parameter sets take too).
The replica loop's phase margin comes from AC runs at both window ends of every band, on the
bench's own copy of the drawn ring with the loop broken at the replica tail's gate.
"""

import csv
import sys

import numpy as np

from benches import blocks, calibration
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

BANDS = range(8)
CHANNELS_HZ = (500e6, 750e6, 1000e6)
TARGET_HZ = 1e9

WINDOW_LOW = calibration.WINDOW_LOW
CURVE_POINTS = 5

# Replica loop: AC sweep of the loop gain, broken where the amplifier drives the tail gates
LOOP_START_HZ = 1e4
LOOP_STOP_HZ = 1e10
LOOP_POINTS_PER_DECADE = 40
PROBE_FILE = "replica_loop_probe.spice"

GROUND_STEPS = (0.0, 0.1, 0.2, 0.3, WINDOW_LOW)


def log(text):
    print(text, file=sys.stderr, flush=True)


# Measurements

window = calibration.window


def gain_per_volt(vctl, freq):
    """|Kvco|/f at each of three points, from the parabola through f over vctl."""
    vctl = np.asarray(vctl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctl.shape != (3,) or freq.shape != (3,):
        raise MeasurementError(f"need three points, got {vctl.shape} and {freq.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(freq > 0)):
        raise MeasurementError(f"frequencies must be positive, got {freq}")
    if np.any(np.diff(vctl) <= 0):
        raise MeasurementError(f"vctl points must rise, got {vctl}")
    slope = np.polyder(np.polyfit(vctl, freq, 2))
    return np.abs(np.polyval(slope, vctl)) / freq


def smallest_overlap_pct(band_top_hz, band_bottom_hz):
    """Smallest 100 (top of band k / bottom of band k+1 - 1) over adjacent bands.

    band_top_hz[k] is band k at the low window end (its highest frequency), band_bottom_hz[k] at the high end.
    """
    top = np.asarray(band_top_hz, dtype=float)
    bottom = np.asarray(band_bottom_hz, dtype=float)
    if top.ndim != 1 or top.shape != bottom.shape or top.size < 2:
        raise MeasurementError(f"need two equal lists of at least two bands, got {top.shape} and {bottom.shape}")
    if not (np.all(np.isfinite(top)) and np.all(np.isfinite(bottom))) or np.any(top <= 0) or np.any(bottom <= 0):
        raise MeasurementError("a band end is missing or not positive")
    return float(np.min(100 * (top[:-1] / bottom[1:] - 1)))


def channels_reached(band_top_hz, band_bottom_hz, channels_hz=CHANNELS_HZ):
    """How many channel frequencies lie inside some band's window."""
    top = np.asarray(band_top_hz, dtype=float)
    bottom = np.asarray(band_bottom_hz, dtype=float)
    if top.size == 0 or top.shape != bottom.shape:
        raise MeasurementError("band ends are missing or unequal")
    return sum(1 for f in channels_hz if np.any((bottom <= f) & (f <= top)))


def band_step_min_pct(centre_hz):
    """Smallest 100 (f of band k+1 / f of band k - 1) over consecutive band codes at one vctl.

    Negative when a higher code runs slower, which the binary search can't survive.
    """
    freq = np.asarray(centre_hz, dtype=float)
    if freq.ndim != 1 or freq.size < 2:
        raise MeasurementError(f"need at least two bands, got {freq.shape}")
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise MeasurementError("a band frequency is missing or not positive")
    return float(np.min(100 * (freq[1:] / freq[:-1] - 1)))


def loop_margin(freq_hz, gain):
    """Crossover frequency, phase margin in degrees and DC gain in dB of a complex loop gain.

    gain is the loop gain T (negative feedback reads T > 0 at the lowest frequency). The crossover
    is the first fall of |T| through 1, interpolated in log frequency. The margin is 180 degrees plus
    the phase of T there, the phase unwrapped from the lowest frequency.
    """
    freq = np.asarray(freq_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise MeasurementError(f"need equal lists of at least three points, got {freq.shape} and {gain.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))) or np.any(np.diff(freq) <= 0):
        raise MeasurementError("loop gain has a missing point or frequencies that don't rise")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz has no crossover to find")
    if abs(phase[0]) > 30:
        raise MeasurementError(f"loop gain phase {phase[0]:.1f} deg at {freq[0]:.3g} Hz: not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError(f"loop gain stays above 1 up to {freq[-1]:.3g} Hz")
    k = below[0]
    db = 20 * np.log10(magnitude[k - 1:k + 1])
    share = db[0] / (db[0] - db[1])
    logf = np.log10(freq[k - 1:k + 1])
    crossover = 10 ** (logf[0] + share * (logf[1] - logf[0]))
    margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    return {"crossover_hz": float(crossover), "margin_deg": float(margin),
            "dc_gain_db": float(20 * np.log10(magnitude[0]))}


def worst_margin(margins):
    """The entry with the smallest phase margin among (key, loop_margin result) pairs."""
    entries = list(margins)
    if not entries:
        raise MeasurementError("no replica loop margin to judge")
    return min(entries, key=lambda entry: entry[1]["margin_deg"])


def subcircuit_lines(text, name):
    """The one .subckt block of name in a netlist's text, a device to a line (continuations joined)."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise MeasurementError(f"netlist has {len(starts)} {name} subcircuits, needs one")
    ends = [i for i in range(starts[0] + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise MeasurementError(f"{name} has no .ends")
    joined = []
    for line in lines[starts[0]:ends[0] + 1]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


# The replica tail's drain in the drawn ring's flat extraction: replica_bias's rtail under xbias
REPLICA_TAIL_NET = "xbias_rtail"
SUPPLIES = ("vdd", "vss")


def probed_ring(netlist_text):
    """The drawn ring as ring_oscillator_probe, its replica loop broken by vloop_probe at the replica
    tail's gate.

    The flat extraction splits the replica tail into fingers under names of its own, so the tail is
    every nfet with its drain or source on REPLICA_TAIL_NET and its gate off the supplies (the replica
    pair's gates are at vdd). They take their gate from loop_forward in the copy, and vloop_probe (AC 1)
    joins the net that drove them to loop_forward. That net carries the amplifier's output and, through
    RZERO, the large capacitance of the ring's tail gates, so it is the low-impedance side of the break
    and the loop gain is -v(return) / v(loop_forward). iloop_probe injects current at the same break for
    the second sweep, which removes what is left of the impedance ratio. The copy lives in the bench's
    own netlist only: the schematic carries no source. Returns the copy's text and the return net.
    """
    joined = subcircuit_lines(netlist_text, "ring_oscillator")
    tails = []
    for index, line in enumerate(joined):
        words = line.split()
        if (len(words) >= 6 and words[0][0].upper() == "X" and "nfet" in words[5]
                and REPLICA_TAIL_NET in (words[1], words[3]) and words[2] not in SUPPLIES):
            tails.append(index)
    gates = {joined[index].split()[2] for index in tails}
    if len(gates) != 1:
        raise MeasurementError(f"the replica tail on {REPLICA_TAIL_NET} has gates {sorted(gates)}, needs one")
    returned = gates.pop()
    for index in tails:
        words = joined[index].split()
        words[2] = "loop_forward"
        joined[index] = " ".join(words)
    joined[0] = joined[0].replace("ring_oscillator", "ring_oscillator_probe", 1)
    joined[-1] = ".ends ring_oscillator_probe"
    joined.insert(-1, f"vloop_probe loop_forward {returned} dc 0 ac 1")
    joined.insert(-1, "iloop_probe 0 loop_forward dc 0 ac 0")
    return "\n".join(joined) + "\n", returned


# The schematic ring (signoff sim --schematic): its level on the cells' subcircuits

def probed_replica(netlist_text):
    """replica_bias as replica_bias_probe, its loop broken by vloop_probe at the replica tail's gate.

    The replica tail XMRTAIL takes its gate from loop_forward in the copy, and vloop_probe (AC 1)
    joins the net that drove it to loop_forward. That net carries the amplifier's output and the large
    capacitance of the ring's tail gates, so it is the low-impedance side of the break and the loop
    gain is -v(return) / v(loop_forward). iloop_probe injects current at the same break for the second
    sweep, which removes what is left of the impedance ratio. The copy lives in the bench's own netlist only: the
    schematic carries no source. Returns the copy's text and the return net's name inside the cell.
    """
    joined = subcircuit_lines(netlist_text, "replica_bias")
    tails = [i for i, line in enumerate(joined) if line.split() and line.split()[0].upper() == "XMRTAIL"]
    if len(tails) != 1 or len(joined[tails[0]].split()) < 6:
        raise MeasurementError(f"replica_bias has {len(tails)} replica tails XMRTAIL, needs one")
    words = joined[tails[0]].split()
    returned = words[2]
    words[2] = "loop_forward"
    joined[tails[0]] = " ".join(words)
    joined[0] = joined[0].replace("replica_bias", "replica_bias_probe", 1)
    joined.insert(-1, f"vloop_probe loop_forward {returned} dc 0 ac 1")
    joined.insert(-1, "iloop_probe 0 loop_forward dc 0 ac 0")
    return "\n".join(joined) + "\n", returned


def probed_level(level_text):
    """The schematic ring level as ring_oscillator_probe, on replica_bias_probe."""
    if level_text.count("replica_bias") != 1 or ".subckt ring_oscillator " not in level_text:
        raise MeasurementError("ring level must hold one ring_oscillator with one replica_bias")
    return level_text.replace(".subckt ring_oscillator ", ".subckt ring_oscillator_probe ").replace(
        ".ends ring_oscillator", ".ends ring_oscillator_probe").replace("replica_bias", "replica_bias_probe")


# Decks

def write_probe(bench):
    """The bench's own copy of the ring with the loop probe: the drawn ring's flat extraction, or under
    --schematic the ring level on replica_bias. Returns the copy's path, the probe's instance and the
    return net, each as the deck names it."""
    texts = [path.read_text() for path in bench.netlists]
    holders = [text for text in texts if ".subckt ring_oscillator " in text.lower()]
    if len(holders) != 1:
        raise SimulationError(f"{len(holders)} netlists hold ring_oscillator, need one")
    path = bench.folder / PROBE_FILE
    bench.folder.mkdir(parents=True, exist_ok=True)
    try:
        level = subcircuit_lines(holders[0], "ring_oscillator")
    except MeasurementError as err:
        raise SimulationError(str(err)) from err
    if any(line.split()[-1:] == ["replica_bias"] for line in level[1:]):
        replicas = [text for text in texts if ".subckt replica_bias " in text.lower()]
        if len(replicas) != 1:
            raise SimulationError(f"{len(replicas)} netlists hold replica_bias, need one")
        replica, returned = probed_replica(replicas[0])
        path.write_text("* replica loop probe, the bench's own copy of the schematic ring\n" + replica
                        + probed_level("\n".join(level) + "\n"))
        # a port of the cell is a net of the ring level
        net = f"xring.{returned}" if returned in ("vbn", "vbpb") else f"xring.xbias.{returned}"
        return path, "xring.xbias", net
    ring, returned = probed_ring(holders[0])
    path.write_text("* replica loop probe, the bench's own copy of the drawn ring\n" + ring)
    return path, "xring", f"xring.{returned}"


def loop_body(vdd, band, vctl, probe_path, probe_at, ret):
    """The ring_loads deck on the probed ring, its replica loop gain over frequency."""
    body = calibration.ring_body(vdd, band, vctl, psel=calibration.LOGIC_PSEL)
    ring_lines = [line for line in body.splitlines() if line.startswith("xring ")]
    if len(ring_lines) != 1 or not ring_lines[0].endswith(" ring_oscillator"):
        raise SimulationError("ring_loads must hold one xring of ring_oscillator")
    body = body.replace(ring_lines[0], ring_lines[0] + "_probe")

    forward = f"{probe_at}.loop_forward"
    sweep = f"ac dec {LOOP_POINTS_PER_DECADE} {LOOP_START_HZ:g} {LOOP_STOP_HZ:g}"
    return f""".include {probe_path}
{body}
.control
op
{sweep}
set wr_singlescale
set wr_vecnames
wrdata loop_voltage.txt real(v({ret})) imag(v({ret})) real(v({forward})) imag(v({forward}))
alter @v.{probe_at}.vloop_probe[acmag]=0
alter @i.{probe_at}.iloop_probe[acmag]=1
{sweep}
wrdata loop_current.txt real(i(v.{probe_at}.vloop_probe)) imag(i(v.{probe_at}.vloop_probe))
.endc
"""


def combined_loop_gain(voltage_gain, current_gain):
    """Loop gain from the voltage and the current injection at one break (Middlebrook).

    Each alone carries the ratio of the impedances on the two sides of the break. Their combination
    (Tv Ti - 1) / (Tv + Ti + 2) does not.
    """
    tv = np.asarray(voltage_gain, dtype=complex)
    ti = np.asarray(current_gain, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasurementError(f"injections of unequal length, {tv.shape} and {ti.shape}")
    denominator = tv + ti + 2
    if np.any(denominator == 0) or not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasurementError("injection gains are missing or cancel")
    return (tv * ti - 1) / denominator


def replica_margins(bench, levels):
    """Replica loop margin at both window ends of every band: ((band, vctl), loop_margin) pairs."""
    probe, probe_at, ret = write_probe(bench)
    keys = [(b, v) for b in BANDS for v in (levels[0], levels[-1])]
    jobs = [(f"loop_band{b}_v{int(round(v * 1000)):04d}", loop_body(bench.corner.vdd, b, v, probe, probe_at, ret))
            for b, v in keys]
    runs = bench.run_many(jobs)
    out, cpu_s = [], 0.0
    for key, run in zip(keys, runs):
        voltage = run.wave("loop_voltage.txt")
        current = run.wave("loop_current.txt")
        names, current_names = list(voltage), list(current)
        if len(names) != 5 or len(current_names) != 3:
            raise SimulationError(f"{run.tag}: loop records have columns {names} and {current_names}")
        if not np.array_equal(voltage[names[0]], current[current_names[0]]):
            raise SimulationError(f"{run.tag}: the two injections have different frequencies")
        ret = voltage[names[1]] + 1j * voltage[names[2]]
        forward = voltage[names[3]] + 1j * voltage[names[4]]
        # current from the break into the return side, and the rest of the injected 1 A into the forward side
        into_return = current[current_names[1]] + 1j * current[current_names[2]]
        into_forward = 1 - into_return
        if np.any(np.abs(forward) == 0) or np.any(np.abs(into_forward) == 0):
            raise SimulationError(f"{run.tag}: the probe's forward side reads zero")
        try:
            gain = combined_loop_gain(-ret / forward, -into_return / into_forward)
            out.append((key, loop_margin(voltage[names[0]], gain)))
        except MeasurementError as err:
            raise SimulationError(f"{run.tag}: {err}") from err
        cpu_s += run.cpu_s
    return out, cpu_s


class Sweep:
    """Runs (band, vctl, P) points once each and keeps their results."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.corner.vdd
        self.results = {}
        self.cpu_s = 0.0

    def measure(self, points, strict=True):
        wanted = [p for p in dict.fromkeys(points) if p not in self.results]
        runs = self.bench.run_many([(calibration.sweep_tag(*p), calibration.sweep_body(self.vdd, *p))
                                    for p in wanted])
        for p, run in zip(wanted, runs):
            try:
                self.results[p] = calibration.sweep_point(run, self.vdd, p[2])
            except MeasurementError as err:
                if strict:
                    raise SimulationError(f"{run.tag}: {err}") from err
                self.results[p] = None
            self.cpu_s += run.cpu_s
        return [self.results[p] for p in points]


def tuning_curves(corner_name="tt"):
    """Five points a band across the window, written as tuning.csv in the bench folder."""
    bench = Bench("osc", calibration.RING_CELLS, corner_name=corner_name, jobs=2)
    sweep = Sweep(bench)
    low, high = window(sweep.vdd)
    points = [(b, round(v, 4), 4) for b in BANDS for v in np.linspace(low, high, CURVE_POINTS)]
    sweep.measure(points)
    path = bench.folder / "tuning.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctl_v", "frequency_mhz"])
        for b, v, _ in points:
            writer.writerow([b, f"{v:.4f}", f"{sweep.results[(b, v, 4)]['ring_hz'] / 1e6:.3f}"])
    return path


# Bench

def ground_check(sweep, vctl, bands):
    """Bands that oscillate with full converter swing and divide by 4 at this vctl."""
    results = sweep.measure([(b, vctl, 4) for b in bands], strict=False)
    return [b for b, r in zip(bands, results) if r is not None and r["divides"]]


def main(corner_name):
    bench = Bench("osc", calibration.RING_CELLS, corner_name=corner_name, jobs=2)
    sweep = Sweep(bench)
    low, high = window(sweep.vdd)
    middle = 0.5 * (low + high)

    # window ends and middle
    levels = [round(v, 4) for v in (low, middle, high)]
    points = [(b, v, 4) for b in BANDS for v in levels]
    sweep.measure(points)
    result = sweep.results
    top = [result[(b, levels[0], 4)]["ring_hz"] for b in BANDS]
    bottom = [result[(b, levels[2], 4)]["ring_hz"] for b in BANDS]
    gains = np.concatenate([gain_per_volt(levels, [result[(b, v, 4)]["ring_hz"] for v in levels]) for b in BANDS])
    for b in BANDS:
        if not top[b] > bottom[b]:
            raise SimulationError(f"band {b} does not fall with vctl: {top[b]:.4g} Hz at {low} V, "
                                  f"{bottom[b]:.4g} Hz at {high} V")

    # replica loop at both window ends of every band
    margins, loop_cpu_s = replica_margins(bench, levels)
    for (b, v), m in margins:
        log(f"replica loop band {b} vctl {v} V: crossover {m['crossover_hz'] / 1e6:.1f} MHz, margin "
            f"{m['margin_deg']:.1f} deg, DC gain {m['dc_gain_db']:.1f} dB")
    (worst_band, worst_vctl), worst = worst_margin(margins)

    # converter at the window points
    window_points = [result[p] for p in points]
    duties = [r["clk_duty"] for r in window_points]
    output_duties = [r["out_duty"] for r in window_points]
    swing = all(r["clk_full"] for r in window_points)

    # smallest step between band codes at the window centre
    centre = [result[(b, levels[1], 4)]["ring_hz"] for b in BANDS]

    # top band at vctl 0: the ring's highest frequency, divided by 2, 3 and 4
    fastest = sweep.measure([(7, 0.0, ratio) for ratio in (2, 3, 4)], strict=False)
    divides = all(r is not None and r["divides"] for r in fastest)

    # every band at vctl 0, then upwards while some band fails
    lowest = None
    failing = list(BANDS)
    for vctl in GROUND_STEPS:
        working = ground_check(sweep, vctl, failing)
        failing = [b for b in failing if b not in working]
        if not failing:
            lowest = vctl
            break
        log(f"at vctl {vctl} V bands {failing} fail to oscillate, convert or divide by 4")
    if lowest is None:
        raise SimulationError(f"bands {failing} fail at the low window end as well")

    # channel 2 as the benches calibrate it, and its control path at the lock point
    try:
        choice = calibration.calibrate(bench, TARGET_HZ)
        control = blocks.control_fit(bench, choice)
    except MeasurementError as err:
        raise SimulationError(f"channel 2: {err}") from err
    log(f"channel 2: band {choice.band}, predicted lock {choice.lock_vctl:.4f} V, secant |Kvco|/f "
        f"{choice.gain_per_v:.3f} /V, code {choice.code}, {choice.cpu_s:.0f} s CPU")
    log(f"control step at the lock point: {control['ring_hz'] / 1e6:.2f} MHz before it, time constant "
        f"{control['time_constant_s'] * 1e9:.2f} ns, damping {control['damping']:.3f}, immediate share {control['fast_share']:.3f}, "
        f"|Kvco|/f {control['gain_per_v']:.3f} /V, residual {control['residual_hz'] / 1e3:.1f} kHz, "
        f"{control['cpu_s']:.0f} s CPU")

    fastest_ring = result[(7, 0.0, 4)]
    log(f"{bench.corner.name}: {len(sweep.results)} sweep runs, {sweep.cpu_s:.0f} s CPU")
    figures = {
        "fmin_mhz": min(bottom) / 1e6,
        "fmax_mhz": max(top) / 1e6,
        "overlap_pct": smallest_overlap_pct(top, bottom),
        "kvco_min_per_v": float(gains.min()),
        "kvco_max_per_v": float(gains.max()),
        "channels_in_window": channels_reached(top, bottom),
        "prescaler_divides": int(divides),
        "ground_oscillates": int(lowest == 0.0),
        "ground_lowest_vctl_v": lowest,
        "ring_current_ma": control["current_a"] * 1e3,
        "converter_duty_min_pct": min(duties) * 100,
        "converter_duty_max_pct": max(duties) * 100,
        "converter_full_swing": int(swing),
        "output_duty_min_pct": min(output_duties) * 100,
        "output_duty_max_pct": max(output_duties) * 100,
        "band_step_min_pct": band_step_min_pct(centre),
        "channel2_band": choice.band,
        "channel2_lock_vctl_v": choice.lock_vctl,
        "channel2_gain_per_v": choice.gain_per_v,
        "channel2_pump_code": choice.code,
        "control_time_constant_ns": control["time_constant_s"] * 1e9,
        "control_fast_share": control["fast_share"],
        "control_damping": control["damping"],
        "control_gain_per_v": control["gain_per_v"],
        "calibration_cpu_s": choice.cpu_s,
        "control_cpu_s": control["cpu_s"],
        "sweep_cpu_s": sweep.cpu_s,
        "replica_margin_deg": worst["margin_deg"],
        "replica_margin_band": worst_band,
        "replica_margin_vctl_v": worst_vctl,
        "replica_crossover_max_mhz": max(m["crossover_hz"] for _, m in margins) / 1e6,
        "replica_crossover_min_mhz": min(m["crossover_hz"] for _, m in margins) / 1e6,
        "replica_loop_cpu_s": loop_cpu_s,
    }
    if fastest_ring is not None:
        figures["ring_fastest_mhz"] = fastest_ring["ring_hz"] / 1e6
    else:
        log("band 7 does not oscillate at vctl 0 V, so the ring's fastest frequency is not reported")
    return figures
