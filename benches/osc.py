"""Oscillator bench: every band of the transistor ring at the window ends, with its converters and prescaler.

The band and pump code for 1 GHz come from the shared calibration. At that lock point a small vctl
step through the loop filter's R and C2 gives the time constant of the ring's control path
(benches/blocks.py, which the settling fit, the model bench and the parameter sets take too).
"""

import csv
import sys

import numpy as np

from benches import blocks, calibration, measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

BANDS = range(8)
CHANNELS_HZ = (500e6, 750e6, 1000e6)
TARGET_HZ = 1e9

WINDOW_LOW = calibration.WINDOW_LOW
CURVE_POINTS = 5

# 8 ps keeps about 50 steps a cycle up to 2.5 GHz
STEP_S = 8e-12
# Band 0 at vctl 0 V runs near 430 MHz at ss_hot, so its prescaler output at P = 4 needs 36 ns after
# the settling for three rising edges.
SETTLE_S = 8e-9
STOP_S = 44e-9

DIVISION_TOLERANCE = 0.005
SWING_MARGIN = 0.1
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


# Decks

def body(vdd, band, vctl, ratio=4):
    """The ring with its loads from the shared deck, recorded for the sweep's checks."""
    return calibration.ring_body(vdd, band, vctl, psel=ratio - 2) + f"""
.control
set wr_singlescale
set wr_vecnames
tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}
wrdata wave.txt v(ring_p) v(ring_n) v(ring_clk) v(prescaled) v(clk_out) i(vring)
.endc
"""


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
    clk = wave["v(ring_clk)"][late]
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


def tuning_curves(corner_name="tt"):
    """Five points a band across the window, written as tuning.csv in the bench folder."""
    bench = Bench("osc", calibration.RING_CELLS, calibration.RING_LEVELS, corner_name, jobs=2)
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
    bench = Bench("osc", calibration.RING_CELLS, calibration.RING_LEVELS, corner_name, jobs=2)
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
        f"{control['time_constant_s'] * 1e9:.2f} ns, immediate share {control['fast_share']:.3f}, "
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
        "control_gain_per_v": control["gain_per_v"],
        "calibration_cpu_s": choice.cpu_s,
        "control_cpu_s": control["cpu_s"],
        "sweep_cpu_s": sweep.cpu_s,
    }
    if fastest_ring is not None:
        figures["ring_fastest_mhz"] = fastest_ring["ring_hz"] / 1e6
    else:
        log("band 7 does not oscillate at vctl 0 V, so the ring's fastest frequency is not reported")
    return figures
