"""Oscillator bench: every band of the transistor ring at the window ends, with its converters and prescaler.

The band and pump code for 1 GHz come from the shared calibration. At that lock point a small vctl
step through the loop filter's R and C2 gives the time constant of the ring's control path.
"""

import csv
import sys

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal import lfilter

from benches import calibration, measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

CELLS = ["delay_cell", "replica_bias", "ring_to_cmos", "output_buffer", "tspc_prescaler"]
LEVELS = ["ring_oscillator"]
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

# control step at the lock point, through the loop filter's R and C2
CONTROL_STEP_V = 0.02
CONTROL_STEP_AT_S = 60e-9
# The replica bias settles from the kick within 40 ns, so the fit starts there.
CONTROL_FIT_FROM_S = 40e-9
CONTROL_RECORD_FROM_S = 38e-9
CONTROL_STOP_S = 260e-9
CONTROL_TIME_STEP_S = 20e-12
TIME_CONSTANT_RANGE_S = (0.5e-9, 2e-6)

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


def windowed_frequency(edges, cycles):
    """Mean frequency over every run of cycles consecutive periods, with each window's start and stop.

    A window of one prescaler cycle hides the prescaler's load pattern, which moves single periods by 1 %.
    """
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or edges.ndim != 1 or edges.size < cycles + 2:
        raise MeasurementError(f"need more than {cycles + 1} edges, got {edges.size}")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must be finite and rising")
    start, stop = edges[:-cycles], edges[cycles:]
    return start, stop, cycles / (stop - start)


def lag(u, time_constant, dt):
    """First-order lag of u on a uniform grid, starting at rest."""
    decay = np.exp(-dt / time_constant)
    middle = np.concatenate(([u[0]], 0.5 * (u[1:] + u[:-1])))
    return lfilter([1 - decay], [1, -decay], middle)


def fit_control_response(t, vctl, edges, step_time, fit_from, cycles=4):
    """Single pole plus an immediate part from the ring's edges after a vctl step.

    The model is f = f0 + a u + b lag(u, tau), with u the measured vctl less its value before the step,
    compared with the measured frequency as a mean over each window of cycles periods.
    Returns the time constant, the immediate share a / (a + b), |a + b| / f0 per volt and the rms residual in Hz.
    """
    t = np.asarray(t, dtype=float)
    vctl = np.asarray(vctl, dtype=float)
    if t.ndim != 1 or t.shape != vctl.shape or t.size < 10:
        raise MeasurementError(f"time and vctl must be equal records, got {t.shape} and {vctl.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vctl))) or np.any(np.diff(t) <= 0):
        raise MeasurementError("vctl record is not finite or its time does not rise")
    if not t[0] <= fit_from < step_time < t[-1]:
        raise MeasurementError(f"step at {step_time:g} s and fit from {fit_from:g} s lie outside the record")
    start, stop, freq = windowed_frequency(edges, cycles)
    inside = (start >= fit_from) & (stop <= t[-1])
    start, stop, freq = start[inside], stop[inside], freq[inside]
    before = stop <= step_time
    after = start >= step_time
    if before.sum() < 3 or after.sum() < 10:
        raise MeasurementError(f"{before.sum()} windows before the step and {after.sum()} after it are too few")

    dt = float(np.median(np.diff(t)))
    grid = np.arange(fit_from, t[-1], dt)
    level = np.interp(grid, t, vctl)
    u = level - np.mean(level[grid <= step_time])
    settled = u[grid >= grid[-1] - 0.1 * (grid[-1] - step_time)]
    if abs(np.mean(settled)) < 1e-3:
        raise MeasurementError(f"vctl moved by {np.mean(settled) * 1e3:.3g} mV, no step to fit")

    def window_means(x):
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * dt)))
        return (np.interp(stop, grid, integral) - np.interp(start, grid, integral)) / (stop - start)

    immediate = window_means(u)

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(freq), immediate, window_means(lag(u, np.exp(log_tau), dt))])
        coefficients, *_ = np.linalg.lstsq(basis, freq, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - freq) ** 2)))

    low, high = np.log(TIME_CONSTANT_RANGE_S[0]), np.log(TIME_CONSTANT_RANGE_S[1])
    trial = np.linspace(low, high, 49)
    residuals = [solve(x)[1] for x in trial]
    best = int(np.argmin(residuals))
    bracket = (trial[max(best - 1, 0)], trial[min(best + 1, trial.size - 1)])
    refined = minimize_scalar(lambda x: solve(x)[1], bounds=bracket, method="bounded",
                              options={"xatol": 1e-4})
    log_tau = float(refined.x) if refined.fun <= residuals[best] else float(trial[best])
    (f0, a, b), residual = solve(log_tau)
    total = a + b
    if not (np.isfinite(total) and f0 > 0) or abs(total) * abs(np.mean(settled)) < 10 * residual:
        raise MeasurementError(f"the frequency step ({total * np.mean(settled):.4g} Hz) is lost in the fit's "
                               f"residual ({residual:.4g} Hz)")
    time_constant = float(np.exp(log_tau))
    # A best fit on the range's floor resolves no lag: the whole step is immediate, and a share of
    # one makes the doublet (1 + s share tau) / (1 + s tau) exactly one.
    if log_tau <= low + 1e-3:
        return TIME_CONSTANT_RANGE_S[0], 1.0, float(abs(total) / f0), residual
    if time_constant > (t[-1] - step_time) / 3 or log_tau >= high - 1e-3:
        raise MeasurementError(f"time constant {time_constant:.3g} s is too long for the record after the step")
    fast_share = float(a / total)
    if -1 <= fast_share <= 3:
        return time_constant, fast_share, float(abs(total) / f0), residual
    # Near the range's floor the lag and the immediate part look alike, and their shares run apart. For an
    # input as slow as the filter's RC the record then fixes only the product tau (1 - share), which a
    # single lag with no immediate part carries, so the fit goes again with the share held at zero.

    def solve_lag(log_tau):
        basis = np.column_stack([np.ones_like(freq), window_means(lag(u, np.exp(log_tau), dt))])
        coefficients, *_ = np.linalg.lstsq(basis, freq, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - freq) ** 2)))

    residuals = [solve_lag(x)[1] for x in trial]
    best = int(np.argmin(residuals))
    if best in (0, trial.size - 1):
        raise MeasurementError(f"immediate share {fast_share:.3g} is out of reason, and a single lag fits "
                               f"best at the end of the time constant's range")
    bracket = (trial[best - 1], trial[best + 1])
    refined = minimize_scalar(lambda x: solve_lag(x)[1], bounds=bracket, method="bounded", options={"xatol": 1e-4})
    log_tau = float(refined.x) if refined.fun <= residuals[best] else float(trial[best])
    (f0, b), residual = solve_lag(log_tau)
    if not (f0 > 0 and np.isfinite(b)) or abs(b) * abs(np.mean(settled)) < 10 * residual:
        raise MeasurementError(f"immediate share {fast_share:.3g} is out of reason, and a single lag does not fit")
    return float(np.exp(log_tau)), 0.0, float(abs(b) / f0), residual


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


# Control path

def control_run(bench, band, vctl, psel=2):
    """A 20 mV vctl step at the lock point: the ring's response, its current and the run's CPU time."""
    vdd = bench.corner.vdd
    ratio = psel + 2
    body = calibration.ring_body(vdd, band, vctl, psel, control_step=CONTROL_STEP_V,
                                 step_time=CONTROL_STEP_AT_S) + f"""
.control
set wr_singlescale
set wr_vecnames
tran {CONTROL_TIME_STEP_S:g} {CONTROL_STOP_S:g} {CONTROL_RECORD_FROM_S:g} {CONTROL_TIME_STEP_S:g}
wrdata control.txt v(ring_clk) v(vctl) i(vring)
.endc
"""
    run = bench.run(f"control_band{band}_v{int(round(vctl * 1000)):04d}_p{ratio}", body)
    wave = run.wave("control.txt")
    t = wave["time"]
    edges = measure.crossings(t, wave["v(ring_clk)"], vdd / 2, "rise")
    time_constant, fast_share, gain, residual = fit_control_response(
        t, wave["v(vctl)"], edges, CONTROL_STEP_AT_S, CONTROL_FIT_FROM_S, cycles=ratio)
    before = t <= CONTROL_STEP_AT_S
    return {"time_constant_s": time_constant, "fast_share": fast_share, "gain_per_v": gain,
            "residual_hz": residual, "current_a": -float(np.mean(wave["i(vring)"][before])),
            "ring_hz": float(np.mean(windowed_frequency(edges[edges <= CONTROL_STEP_AT_S], ratio)[2])),
            "cpu_s": run.cpu_s}


def control_response(bench, band, vctl, psel=2):
    """Time constant and immediate share of the ring frequency's response to a small vctl step."""
    result = control_run(bench, band, vctl, psel)
    return result["time_constant_s"], result["fast_share"], result["cpu_s"]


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
        control = control_run(bench, choice.band, choice.lock_vctl)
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
