"""Oscillator bench: every band of the transistor ring at the window ends, with its converters and prescaler."""

import csv
import sys

import numpy as np

from benches import measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

CELLS = ["delay_cell", "replica_bias", "ring_to_cmos", "output_buffer", "tspc_prescaler"]
LEVELS = ["ring_oscillator"]
BANDS = range(8)
CHANNELS_HZ = (500e6, 750e6, 1000e6)
TARGET_HZ = 1e9

WINDOW_LOW = 0.45
WINDOW_HEADROOM = 0.65
CURVE_POINTS = 5

# 8 ps keeps about 50 steps a cycle up to 2.5 GHz
STEP_S = 8e-12
SETTLE_S = 4e-9
STOP_S = 16e-9
SOURCE_OHM = 1000

DIVISION_TOLERANCE = 0.005
SWING_MARGIN = 0.1
GROUND_STEPS = (0.0, 0.1, 0.2, 0.3, WINDOW_LOW)


def log(text):
    print(text, file=sys.stderr, flush=True)


# Measurements

def window(vdd):
    """Both ends of the vctl window at this supply."""
    high = vdd - WINDOW_HEADROOM
    if high <= WINDOW_LOW:
        raise MeasurementError(f"empty vctl window at vdd = {vdd}")
    return WINDOW_LOW, high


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


def divides_by(ring_hz, divided_hz, ratio, tolerance=DIVISION_TOLERANCE):
    """True when divided_hz is ring_hz / ratio within the relative tolerance."""
    if ring_hz <= 0 or ratio < 1:
        raise MeasurementError(f"ring frequency {ring_hz} or ratio {ratio} out of range")
    return bool(abs(divided_hz * ratio / ring_hz - 1) <= tolerance)


def full_swing(v, vdd, margin=SWING_MARGIN):
    """True when v reaches within margin x vdd of both rails."""
    v = np.asarray(v, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("no samples to judge the swing")
    return bool(v.min() <= margin * vdd and v.max() >= (1 - margin) * vdd)


def band_for(target_hz, ends):
    """Band whose window holds target_hz with the lock voltage nearest the window centre.

    ends maps band to (low vctl, f there, high vctl, f there). The lock voltage is interpolated on log f.
    """
    best, best_distance = None, None
    for band, (low, f_low, high, f_high) in ends.items():
        if not f_high <= target_hz <= f_low:
            continue
        lock = low + (high - low) * np.log(f_low / target_hz) / np.log(f_low / f_high)
        distance = abs(lock - 0.5 * (low + high))
        if best_distance is None or distance < best_distance:
            best, best_distance = band, distance
    if best is None:
        raise MeasurementError(f"no band reaches {target_hz / 1e6:g} MHz")
    return best


# Decks

def body(vdd, band, vctl, ratio=4):
    bits = [(band >> k) & 1 for k in range(3)]
    psel = ratio - 2
    lines = ["* supplies, ring apart for its current",
             "vring ring_vdd 0 {vdd}", "vsupply vdd 0 {vdd}",
             "* control and selects through a source resistance",
             f"vcontrol control_source 0 {vctl:.4f}", f"rcontrol control_source vctl {SOURCE_OHM}"]
    for k, bit in enumerate(bits):
        lines += [f"vband{k} band{k}_source 0 {vdd * bit:g}", f"rband{k} band{k}_source band{k} {SOURCE_OHM}"]
    for k in range(2):
        lines += [f"vpsel{k} psel{k}_source 0 {vdd * ((psel >> k) & 1):g}", f"rpsel{k} psel{k}_source psel{k} {SOURCE_OHM}"]
    fet = ("sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 "
           "sa=0 sb=0 sd=0 mult=1")
    lines += ["* 20 uA sinks for the converters' ibias, a kit mirror",
              "ireference vdd bias_reference 20u",
              f"xreference bias_reference bias_reference 0 0 {fet}",
              f"xsink_converter ibias_converter bias_reference 0 0 {fet}",
              f"xsink_output ibias_output bias_reference 0 0 {fet}",
              "* ring, converters, prescaler and loads",
              "xring vctl band0 band1 band2 ring_p ring_n ring_vdd 0 ring_oscillator",
              "xconverter ring_p ring_n ibias_converter clk vdd 0 ring_to_cmos",
              "xoutput ring_p ring_n ibias_output clk_out vdd 0 output_buffer",
              "cclk_out clk_out 0 100f",
              "xprescaler clk psel0 psel1 prescaled vdd 0 tspc_prescaler",
              "cprescaled prescaled 0 5f",
              "* start-up kick",
              "ikick 0 ring_p pulse(0 100u 0 10p 10p 30p 1)",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}",
              "wrdata wave.txt v(ring_p) v(ring_n) v(clk) v(prescaled) v(clk_out) i(vring)",
              ".endc"]
    return "\n".join(lines)


def tag(band, vctl, ratio=4):
    return f"band{band}_v{int(round(vctl * 1000)):04d}_p{ratio}"


def point(run, vdd, ratio=4):
    """Frequencies, duty, swings and ring current of one run, after settling."""
    wave = run.wave()
    t = wave["time"]
    late = t >= SETTLE_S
    if late.sum() < 10:
        raise SimulationError(f"{run.tag}: record ends before the settling time")
    t = t[late]
    ring = wave["v(ring_p)"][late] - wave["v(ring_n)"][late]
    clk = wave["v(clk)"][late]
    result = {"ring_hz": measure.frequency(t, ring, 0.0),
              "current_a": -float(np.mean(wave["i(vring)"][late]))}
    try:
        result["clk_hz"] = measure.frequency(t, clk, 0.5 * vdd)
        result["clk_duty"] = measure.duty(t, clk, 0.5 * vdd)
        result["clk_full"] = full_swing(clk, vdd)
    except MeasurementError:
        result.update(clk_hz=0.0, clk_duty=0.0, clk_full=False)
    try:
        result["out_duty"] = measure.duty(t, wave["v(clk_out)"][late], 0.5 * vdd)
    except MeasurementError:
        result["out_duty"] = 0.0
    try:
        result["divided_hz"] = measure.frequency(t, wave["v(prescaled)"][late], 0.5 * vdd)
    except MeasurementError:
        result["divided_hz"] = 0.0
    result["divides"] = result["clk_full"] and divides_by(result["ring_hz"], result["divided_hz"], ratio)
    return result


class Sweep:
    """Runs (band, vctl, P) points once each and keeps their results."""

    def __init__(self, bench):
        self.bench = bench
        self.vdd = bench.corner.vdd
        self.results = {}
        self.cpu_s = 0.0

    def measure(self, points, strict=True):
        wanted = [p for p in dict.fromkeys(points) if p not in self.results]
        runs = self.bench.run_many([(tag(*p), body(self.vdd, *p)) for p in wanted])
        for p, run in zip(wanted, runs):
            try:
                self.results[p] = point(run, self.vdd, p[2])
            except MeasurementError as err:
                if strict:
                    raise SimulationError(f"{run.tag}: {err}") from err
                self.results[p] = None
            self.cpu_s += run.cpu_s
        return [self.results[p] for p in points]

    def ends(self, bands=BANDS):
        low, high = (round(v, 4) for v in window(self.vdd))
        self.measure([(b, v, 4) for b in bands for v in (low, high)])
        return {b: (low, self.results[(b, low, 4)]["ring_hz"], high, self.results[(b, high, 4)]["ring_hz"])
                for b in bands}


def find_band(bench, target_hz):
    """Band for target_hz and its measured f(vctl) as (vctl, Hz) pairs across the window."""
    sweep = Sweep(bench)
    try:
        band = band_for(target_hz, sweep.ends())
    except MeasurementError as err:
        raise SimulationError(str(err)) from err
    low, high = window(sweep.vdd)
    points = [(band, round(v, 4), 4) for v in np.linspace(low, high, CURVE_POINTS)]
    return band, [(p[1], r["ring_hz"]) for p, r in zip(points, sweep.measure(points))]


def tuning_curves(corner_name="tt"):
    """Five points a band across the window, written as tuning.csv in the bench folder."""
    bench = Bench("osc", CELLS, LEVELS, corner_name, jobs=2)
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
    bench = Bench("osc", CELLS, LEVELS, corner_name, jobs=2)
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

    # converter at the window points
    window_points = [result[p] for p in points]
    duties = [r["clk_duty"] for r in window_points]
    output_duties = [r["out_duty"] for r in window_points]
    swing = all(r["clk_full"] for r in window_points)

    # operating point nearest 1 GHz
    nearest = min(points, key=lambda p: abs(result[p]["ring_hz"] - TARGET_HZ))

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

    fastest_ring = result[(7, 0.0, 4)]
    log(f"{bench.corner.name}: {len(sweep.results)} runs, {sweep.cpu_s:.0f} s CPU, "
        f"nearest 1 GHz at band {nearest[0]}, vctl {nearest[1]} V")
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
        "ring_current_ma": result[nearest]["current_a"] * 1e3,
        "converter_duty_min_pct": min(duties) * 100,
        "converter_duty_max_pct": max(duties) * 100,
        "converter_full_swing": int(swing),
        "output_duty_min_pct": min(output_duties) * 100,
        "output_duty_max_pct": max(output_duties) * 100,
        "cpu_s": sweep.cpu_s,
    }
    if fastest_ring is not None:
        figures["ring_fastest_mhz"] = fastest_ring["ring_hz"] / 1e6
    else:
        log("band 7 does not oscillate at vctl 0 V, so the ring's fastest frequency is not reported")
    return figures
