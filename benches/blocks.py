"""Block runs and fits that several benches share.

- the ring's control path: a 20 mV vctl step at the channel's control point and the second-order lag
  fitted to it (osc bench, settling fit, model bench, parameter sets)
- pump_narrow and pump_wide: their DC halves, their net charge with the feedback on time, late and
  early, and Icp as the loop sees it (model, step and loop benches, parameter sets)
- the narrow PFD's reset pulse, and loop_filter's R, Rs, C1 and C2 from its impedance (model and step
  benches, parameter sets)
- one channel's fit for the linear loop: band, code, lock point, pumps, filter and control path
  (model and noise benches)
- the lock indicator's dwell and trip points for the model, and its duty shares (indicator and step
  benches, parameter sets)
"""

import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import least_squares, minimize, minimize_scalar
from scipy.signal import cont2discrete, lfilter

from benches import calibration, measure
from benches.measure import MeasurementError
from benches.sim import SimulationError, deck
from model import linear

REFERENCE_HZ = 31.25e6
CHANNELS = (16, 24, 32)


def log(bench, text):
    """A log line under a bench's name: the channel fits print as the model bench's, the thresholds run as
    the indicator bench's."""
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


# Ring control path

# control step at the lock point
CONTROL_STEP_V = 0.02
# The replica bias settles from the kick within 40 ns, so the fit starts there.
CONTROL_FIT_FROM_S = 40e-9
CONTROL_RECORD_FROM_S = 38e-9
CONTROL_TIME_STEP_S = 20e-12
TIME_CONSTANT_RANGE_S = (0.5e-9, 2e-6)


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


# The control path's one fit, for every bench and the parameter sets. An ideal source steps vctl itself,
# so the step is far sharper than the replica loop's ringing, and each period of the ring's differential
# output gives one frequency: the ring's own periods carry no prescaler pattern. Through the filter's R
# and C2 the step rose with a 12 ns time constant, and a lag and an immediate part of the same
# tau (1 - share) could not be told apart (doc/notes/osc-control-path-one-fit.md).
CONTROL_FIT_STEP_AT_S = 60e-9
CONTROL_FIT_STOP_S = 160e-9
CONTROL_FIT_RAMP_S = 50e-12
CONTROL_FIT_CYCLES = 1
RINGING_TIME_CONSTANT_RANGE_S = (0.1e-9, 30e-9)
# At the damping's ceiling the second pole lies 256 times above the first: a single lag.
DAMPING_RANGE = (0.1, 8.0)
SHARE_RANGE = (-1.0, 3.0)
# a fit held at the share's bound may end this far past it
SHARE_TOLERANCE = 0.01


def ringing_lag(u, time_constant, damping, dt):
    """u on a uniform grid through 1 / (1 + s tau + (s tau / (2 damping))^2), starting at rest.

    tau is the lag's mean delay, as a single pole's time constant, and damping the poles' damping
    ratio: below 1 they ring, and at a large damping the lag is a single pole of tau.
    """
    if not (time_constant > 0 and damping > 0 and dt > 0):
        raise MeasurementError(f"lag needs a positive time constant, damping and step, got "
                               f"{time_constant}, {damping} and {dt}")
    second = (time_constant / (2 * damping)) ** 2
    numerator, denominator, _ = cont2discrete(([1.0], [second, time_constant, 1.0]), dt, method="foh")
    return lfilter(np.ravel(numerator), denominator, u)


def ringing_hz(time_constant, damping):
    """Frequency at which the lag rings, 0 for damping 1 and above."""
    if damping >= 1:
        return 0.0
    natural = 2 * damping / time_constant
    return float(natural * math.sqrt(1 - damping ** 2) / (2 * math.pi))


def fit_control_ringing(t, vctl, edges, step_time, fit_from, cycles=CONTROL_FIT_CYCLES):
    """Second-order lag plus an immediate part from the ring's edges after a vctl step.

    The model is f = f0 + a u + b ringing_lag(u, tau, damping), with u the measured vctl less its value
    before the step, compared with the measured frequency as a mean over each window of cycles periods.
    Returns a dict: time_constant_s, damping, fast_share a / (a + b), gain_per_v |a + b| / f0 and
    residual_hz, the rms residual.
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
    if (stop <= step_time).sum() < 3 or (start >= step_time).sum() < 10:
        raise MeasurementError(f"{(stop <= step_time).sum()} windows before the step and "
                               f"{(start >= step_time).sum()} after it are too few")
    dt = float(np.median(np.diff(t)))
    grid = np.arange(fit_from, t[-1], dt)
    u = np.interp(grid, t, vctl)
    u = u - np.mean(u[grid <= step_time])
    settled = float(np.mean(u[grid >= grid[-1] - 0.1 * (grid[-1] - step_time)]))
    if abs(settled) < 1e-3:
        raise MeasurementError(f"vctl moved by {settled * 1e3:.3g} mV, no step to fit")

    def window_means(x):
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * dt)))
        return (np.interp(stop, grid, integral) - np.interp(start, grid, integral)) / (stop - start)

    immediate = window_means(u)
    low = np.log([RINGING_TIME_CONSTANT_RANGE_S[0], DAMPING_RANGE[0]])
    high = np.log([RINGING_TIME_CONSTANT_RANGE_S[1], DAMPING_RANGE[1]])

    def solve(point):
        log_tau, log_damping = np.clip(point, low, high)
        lagged = window_means(ringing_lag(u, np.exp(log_tau), np.exp(log_damping), dt))
        basis = np.column_stack([np.ones_like(freq), immediate, lagged])
        coefficients, *_ = np.linalg.lstsq(basis, freq, rcond=None)
        return coefficients, float(np.sqrt(np.mean((basis @ coefficients - freq) ** 2)))

    # A lag faster than a window, or than its own ringing, can pair with an immediate part of the other
    # sign and several times the step. Such a pair fits the windows and nothing between them, so a
    # share outside SHARE_RANGE costs ten times the frequency's whole span a unit.
    span = float(np.ptp(freq))

    def cost(point):
        (_, a, b), residual = solve(point)
        share = a / (a + b) if a + b else np.inf
        outside = max(SHARE_RANGE[0] - share, share - SHARE_RANGE[1], 0.0)
        return residual + 10 * span * min(outside, 1e3)

    trials = [(x, y) for x in np.linspace(low[0], high[0], 41) for y in np.linspace(low[1], high[1], 15)]
    costs = [cost(point) for point in trials]
    best = np.array(trials[int(np.argmin(costs))])
    refined = minimize(cost, best, method="Nelder-Mead",
                       options={"xatol": 1e-4, "fatol": 1e-9 * float(np.ptp(freq) + 1), "maxiter": 400})
    point = np.clip(refined.x, low, high) if refined.fun <= min(costs) else best
    (f0, a, b), residual = solve(point)
    total = a + b
    if not (np.isfinite(total) and f0 > 0) or abs(total) * abs(settled) < 10 * residual:
        raise MeasurementError(f"the frequency step ({total * settled:.4g} Hz) is lost in the fit's "
                               f"residual ({residual:.4g} Hz)")
    time_constant, damping = (float(x) for x in np.exp(point))
    # A lag on the range's floor is resolved from no immediate part: the whole step acts at once.
    if point[0] <= low[0] + 1e-3:
        return {"time_constant_s": RINGING_TIME_CONSTANT_RANGE_S[0], "damping": DAMPING_RANGE[1],
                "fast_share": 1.0, "gain_per_v": float(abs(total) / f0), "residual_hz": residual}
    if point[0] >= high[0] - 1e-3 or time_constant > (t[-1] - step_time) / 3:
        raise MeasurementError(f"time constant {time_constant:.3g} s is too long for the record after the step")
    fast_share = float(a / total)
    if not SHARE_RANGE[0] - SHARE_TOLERANCE <= fast_share <= SHARE_RANGE[1] + SHARE_TOLERANCE:
        raise MeasurementError(f"immediate share {fast_share:.3g} is out of reason")
    return {"time_constant_s": time_constant, "damping": damping, "fast_share": fast_share,
            "gain_per_v": float(abs(total) / f0), "residual_hz": residual}


def control_point(choice):
    """The control path's fit point: the channel's calibrated band at the lock voltage that the
    calibration predicts from its two tap counts, to the millivolt, at the logic's prescaler select."""
    vctl = round(float(choice.lock_vctl), 3)
    if not (choice.band in calibration.BANDS and math.isfinite(vctl) and vctl > 0):
        raise MeasurementError(f"no control point at band {choice.band}, {vctl} V")
    return choice.band, vctl, calibration.LOGIC_PSEL


def control_fit(bench, choice):
    """The ring's control path at control_point(choice): a 20 mV step of vctl, the second-order fit, the
    single-pole fit of the same record beside it, the ring's current and the run's CPU time."""
    band, vctl, psel = control_point(choice)
    vdd = bench.corner.vdd
    step_at, ramp = CONTROL_FIT_STEP_AT_S, CONTROL_FIT_RAMP_S
    body = calibration.ring_body(vdd, band, vctl, psel) + f"""
* vctl stepped at the node itself, past the filter's R and C2
vstep_control vctl 0 pwl(0 {vctl:.6g} {step_at:.6e} {vctl:.6g} {step_at + ramp:.6e} {vctl + CONTROL_STEP_V:.6g})
.control
set wr_singlescale
set wr_vecnames
tran {CONTROL_TIME_STEP_S:g} {CONTROL_FIT_STOP_S:g} {CONTROL_RECORD_FROM_S:g} {CONTROL_TIME_STEP_S:g}
wrdata control.txt v(ring_p) v(ring_n) v(vctl) i(vring)
.endc
"""
    run = bench.run(f"control_fit_band{band}_v{int(round(vctl * 1000)):04d}_p{psel + 2}", body)
    wave = run.wave("control.txt")
    t = wave["time"]
    edges = measure.crossings(t, wave["v(ring_p)"] - wave["v(ring_n)"], 0.0, "rise")
    result = fit_control_ringing(t, wave["v(vctl)"], edges, step_at, CONTROL_FIT_FROM_S)
    single = fit_control_response(t, wave["v(vctl)"], edges, step_at, CONTROL_FIT_FROM_S,
                                  cycles=CONTROL_FIT_CYCLES)
    before = t <= step_at
    result.update(band=band, vctl=vctl, psel=psel, ringing_hz=ringing_hz(result["time_constant_s"], result["damping"]),
                  single_time_constant_s=single[0], single_fast_share=single[1], single_residual_hz=single[3],
                  current_a=-float(np.mean(wave["i(vring)"][before])),
                  ring_hz=float(np.mean(windowed_frequency(edges[edges <= step_at], CONTROL_FIT_CYCLES)[2])),
                  cpu_s=run.cpu_s)
    return result


def checked_control(result):
    """Time constant, damping and immediate share of a control_fit result, each a finite number."""
    values = tuple(result.get(name) for name in ("time_constant_s", "damping", "fast_share"))
    for name, value in zip(("time constant", "damping", "immediate share"), values):
        if isinstance(value, bool) or not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise SimulationError(f"control fit gave a {name} of {value!r}")
    if not (values[0] > 0 and values[1] > 0):
        raise SimulationError(f"control fit gave a time constant of {values[0]!r} s and damping {values[1]!r}")
    return tuple(float(x) for x in values)


# Pumps and PFD

# PFD reset run
PFD_CYCLES = 3
PFD_EDGE_S = 60e-12
PFD_STEP_S = 20e-12


@dataclass(frozen=True)
class ChargeForm:
    """Reference cycles before the window and in it, and the step limit, of a pump charge run."""
    settle_cycles: int
    cycles: int
    step_s: float


# Pump charge runs. The narrow pump's halves as the loop sees them come from the net charge with the
# feedback this much late and early. A pulse's current outlasts the PFD's pulse, so these differ from
# the DC halves.
CHARGE_OFFSET_S = 200e-12
CHARGE_EDGE_S = 60e-12
# the step bench and the parameter sets
CHARGE_FULL = ChargeForm(settle_cycles=2, cycles=3, step_s=10e-12)
# The linear loop's. Its halves lie within 0.5 % of the full form's at tt on every channel, each run at
# a fifth of the CPU time. A 25 ps limit already read dn 2.2 % high.
CHARGE_LOOP = ChargeForm(settle_cycles=1, cycles=1, step_s=20e-12)


def pump_current(up_a, dn_a):
    """Icp, the mean of the sinking and sourcing halves."""
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in (up_a, dn_a)):
        raise MeasurementError(f"pump currents must be finite numbers, got {up_a} and {dn_a}")
    if not (up_a > 0 and dn_a > 0):
        raise MeasurementError(f"a pump half is off or reversed: up {up_a:.4g} A, dn {dn_a:.4g} A")
    return 0.5 * (up_a + dn_a)


def window_mean(t, current, start, length):
    """Mean of current over start to start + length: the net charge there over length."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape:
        raise MeasurementError(f"time and current must be one record, got {t.shape} and {current.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))) or np.any(np.diff(t) <= 0):
        raise MeasurementError("current record must be finite with rising times")
    if not length > 0 or t.size == 0 or start < t[0] or start + length > t[-1]:
        raise MeasurementError(f"window of {length:.4g} s from {start:.4g} s leaves the record")
    inside = (t > start) & (t < start + length)
    times = np.concatenate(([start], t[inside], [start + length]))
    values = np.interp(times, t, current)
    return float(np.trapezoid(values, times) / length)


def effective_halves(zero, late, early, offset, period=1 / REFERENCE_HZ):
    """Up and dn currents of the narrow pump from its mean currents with the feedback on time, late and early.

    A late feedback lengthens up, which sinks from vctl, so the mean current falls by the up half
    times offset / period. An early feedback lengthens dn, which sources into vctl.
    """
    values = np.array([zero, late, early, offset, period], dtype=float)
    if not np.all(np.isfinite(values)) or not offset > 0 or not period > 0:
        raise MeasurementError(f"pump charge figures must be finite with a positive offset: {values}")
    up = (zero - late) * period / offset
    dn = (early - zero) * period / offset
    if not (up > 0 and dn > 0):
        raise MeasurementError(f"the narrow pump's halves read {up:.4g} and {dn:.4g} A: a half is off or reversed")
    return {"narrow_up": float(up), "narrow_dn": float(dn)}


def effective_current(late, early, offset, period=1 / REFERENCE_HZ):
    """Icp of the narrow pump as the loop sees it, the mean of effective_halves.

    The on-time run drops out of the mean: (up + dn) / 2 = (early - late) period / (2 offset).
    """
    values = np.array([late, early, offset, period], dtype=float)
    if not np.all(np.isfinite(values)) or not offset > 0 or not period > 0:
        raise MeasurementError(f"pump charge figures must be finite with a positive offset: {values}")
    icp = (early - late) * period / (2 * offset)
    if not icp > 0:
        raise MeasurementError(f"the narrow pump reads {icp:.4g} A between late and early: off or reversed")
    return float(icp)


def reset_width(t, up, dn, level):
    """Median width of the overlapping up and dn pulses of a PFD with equal inputs."""
    widths = []
    for v in (up, dn):
        rises = measure.crossings(t, v, level, "rise")
        falls = measure.crossings(t, v, level, "fall")
        for rise in rises:
            after = falls[falls > rise]
            if after.size:
                widths.append(after[0] - rise)
    if len(widths) < 2:
        raise MeasurementError("no whole reset pulse on up and dn")
    return float(np.median(widths))


def code_bits(code):
    if not 0 <= code <= 127:
        raise SimulationError(f"pump code {code} out of range")
    return {f"code_bit{k}": (code >> k) & 1 for k in range(7)}


def pump_operating_point(bench, code, vctl, tag):
    """Both halves of pump_narrow and pump_wide at this code, vctl at the lock voltage, in A."""
    body = deck("model_pump", supply=bench.corner.vdd, control=round(vctl, 4), **code_bits(code))
    # sinking on up is a negative probe current, sourcing on dn a positive one
    body += """
.control
op
let narrow_up_a = -i(vnarrow_up)
let narrow_dn_a = i(vnarrow_dn)
let wide_up_a = -i(vwide_up)
let wide_dn_a = i(vwide_dn)
print narrow_up_a narrow_dn_a wide_up_a wide_dn_a
.endc
"""
    run = bench.run(tag, body)
    names = ("narrow_up_a", "narrow_dn_a", "wide_up_a", "wide_dn_a")
    missing = [name for name in names if name not in run.figures]
    if missing:
        raise SimulationError(f"{run.folder}: pump run printed no {', '.join(missing)}")
    return {name[:-2]: run.figures[name] for name in names}, run.cpu_s


def pump_halves(bench, code, vctl):
    """Both halves of pump_narrow and pump_wide at the code, each of them on."""
    currents, cpu = pump_operating_point(bench, code, vctl, "pump")
    for name, value in currents.items():
        if not value > 0:
            raise SimulationError(f"pump half {name} is off or reversed: {value:.4g} A")
    return currents, cpu


def pump_currents(bench, channel, code, vctl):
    """Icp of pump_narrow and of pump_wide at this code, the mean of both halves."""
    halves, _ = pump_operating_point(bench, code, vctl, f"channel{channel}_pump")
    return (pump_current(halves["narrow_up"], halves["narrow_dn"]),
            pump_current(halves["wide_up"], halves["wide_dn"]))


def pump_charge(bench, code, vctl, narrow_offset=0.0, wide_offset=0.0, tag="pump_charge", form=CHARGE_FULL):
    """PFD reset width and the pumps' mean current into vctl, each PFD's feedback late by its offset.

    The mean is the net charge of form.cycles reference cycles over their time, after
    form.settle_cycles. With no offsets it is the switching charge of both pumps and their leakage,
    which the loop cancels with a static phase error.
    """
    period = 1 / REFERENCE_HZ
    if form.settle_cycles < 1 or form.cycles < 1 or not form.step_s > 0:
        raise SimulationError(f"pump charge run needs a settling cycle, a measured cycle and a step: {form}")
    body = deck("model_pump_charge", supply=bench.corner.vdd, control=round(vctl, 4), period=period,
                edge=CHARGE_EDGE_S, narrow_offset=narrow_offset, wide_offset=wide_offset, **code_bits(code))
    # The reference rises a quarter period into each cycle, so the window runs from midway between two
    # rises to midway between two others.
    start = (form.settle_cycles - 0.25) * period
    length = form.cycles * period
    body += f"""
.control
set wr_singlescale
set wr_vecnames
tran {form.step_s / 2:g} {start + length + form.step_s:g} 0 {form.step_s:g}
wrdata charge.txt v(up_narrow) v(dn_narrow) i(vprobe)
.endc
"""
    run = bench.run(tag, body)
    wave = run.wave("charge.txt")
    missing = [name for name in ("time", "v(up_narrow)", "v(dn_narrow)", "i(vprobe)") if name not in wave]
    if missing:
        raise SimulationError(f"{run.folder}: pump charge run wrote no {', '.join(missing)}")
    t = wave["time"]
    try:
        current = window_mean(t, wave["i(vprobe)"], start, length)
        settled = t >= start
        reset = reset_width(t[settled], wave["v(up_narrow)"][settled], wave["v(dn_narrow)"][settled],
                            bench.corner.vdd / 2)
    except MeasurementError as err:
        raise SimulationError(f"{run.folder}: {err}") from err
    return {"offset_current": current, "reset_width": reset}, run.cpu_s


def pump_gain(bench, channel, code, vctl, form=CHARGE_LOOP):
    """Icp of pump_narrow as the loop sees it, from charge runs with the feedback late and early, and their CPU seconds."""
    runs = {side: pump_charge(bench, code, vctl, narrow_offset=offset, tag=f"channel{channel}_charge_{side}",
                              form=form)
            for side, offset in (("late", CHARGE_OFFSET_S), ("early", -CHARGE_OFFSET_S))}
    icp = effective_current(runs["late"][0]["offset_current"], runs["early"][0]["offset_current"], CHARGE_OFFSET_S)
    return icp, sum(cpu for _, cpu in runs.values())


def reset_pulse(bench, vctl):
    """Reset pulse width of the narrow PFD with equal inputs, loaded by pump_narrow."""
    period = 1 / REFERENCE_HZ
    body = deck("model_pfd", supply=bench.corner.vdd, control=round(vctl, 4), period=period, edge=PFD_EDGE_S)
    body += f"""
.control
set wr_singlescale
set wr_vecnames
tran {PFD_STEP_S / 2:g} {period * (PFD_CYCLES + 0.5):g} 0 {PFD_STEP_S:g}
wrdata pfd.txt v(up) v(dn)
.endc
"""
    run = bench.run("pfd", body)
    wave = run.wave("pfd.txt")
    t = wave["time"]

    # the first cycle carries the start-up
    late = t >= period
    return reset_width(t[late], wave["v(up)"][late], wave["v(dn)"][late], bench.corner.vdd / 2)


# Loop filter

# Filter impedance fit
FIT_LOWEST_HZ = 1e4
FIT_HIGHEST_HZ = 1e8
FIT_RESIDUAL = 0.05


def filter_admittance(f, r_ohm, c1_f, c2_f):
    """Y = s C2 + s C1 / (1 + s R C1) of loop_filter at vctl."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c2_f + s * c1_f / (1 + s * r_ohm * c1_f)


def fit_filter(f, z):
    """R, C1 and C2 fitted to the impedance z at frequencies f, and the worst relative misfit.

    The start comes from the asymptotes: C1 + C2 at the lowest frequency, 1/R and C2 at the highest.
    """
    f = np.asarray(f, dtype=float)
    z = np.asarray(z, dtype=complex)
    if f.ndim != 1 or f.shape != z.shape or f.size < 10:
        raise MeasurementError(f"need ten or more impedance points, got {f.shape} and {z.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasurementError("impedance sweep must be finite with rising positive frequencies")
    y = 1 / z
    omega = 2 * np.pi * f
    total = y[0].imag / omega[0]
    r_start = 1 / y[-1].real if y[-1].real > 0 else 0.0
    c2_start = y[-1].imag / omega[-1]
    if not (total > 0 and r_start > 0 and 0 < c2_start < total):
        raise MeasurementError("impedance does not look like R and C1 shunted by C2")
    start = np.log([r_start, total - c2_start, c2_start])

    def misfit(log_values):
        r, c1, c2 = np.exp(log_values)
        relative = filter_admittance(f, r, c1, c2) / y - 1
        return np.concatenate([relative.real, relative.imag])

    result = least_squares(misfit, start, x_scale=1.0)
    r, c1, c2 = (float(v) for v in np.exp(result.x))
    worst = float(np.max(np.abs(filter_admittance(f, r, c1, c2) / y - 1)))
    if not result.success or worst > FIT_RESIDUAL:
        raise MeasurementError(f"R, C1, C2 fit misses the impedance by {worst * 100:.1f} %")
    return r, c1, c2, worst


def parallel_partner(r_ohm, parallel_ohm):
    """Rs such that R || Rs is parallel_ohm."""
    if not 0 < parallel_ohm < r_ohm:
        raise MeasurementError(f"R {r_ohm:.4g} and R || Rs {parallel_ohm:.4g} Ohm leave no Rs path")
    return 1 / (1 / parallel_ohm - 1 / r_ohm)


def filter_values(bench, channel, vctl):
    """R, Rs, C1 and C2 of loop_filter from its impedance at vctl, narrow and wide."""
    body = deck("model_filter", supply=bench.corner.vdd, control=round(vctl, 4))
    body += f"""
.control
set wr_singlescale
set wr_vecnames
ac dec 10 {FIT_LOWEST_HZ:g} {FIT_HIGHEST_HZ:g}
let narrow_real = real(v(narrow_vctl))
let narrow_imag = imag(v(narrow_vctl))
let wide_real = real(v(wide_vctl))
let wide_imag = imag(v(wide_vctl))
wrdata filter.txt narrow_real narrow_imag wide_real wide_imag
.endc
"""
    run = bench.run(f"channel{channel}_filter", body)
    wave = run.wave("filter.txt")
    f = wave["frequency"]
    r, c1, c2, narrow_misfit = fit_filter(f, wave["narrow_real"] + 1j * wave["narrow_imag"])
    parallel, wide_c1, wide_c2, wide_misfit = fit_filter(f, wave["wide_real"] + 1j * wave["wide_imag"])
    return {"r_ohm": r, "rs_ohm": parallel_partner(r, parallel), "c1_f": c1, "c2_f": c2,
            "wide_c1_f": wide_c1, "wide_c2_f": wide_c2, "misfit": max(narrow_misfit, wide_misfit)}


# Channel fit

# Lock point from ring runs either side of the predicted lock voltage
SLOPE_HALF_SPAN_V = 0.03
SLOPE_MOVES = 3


def lock_point(v_low, f_low, v_high, f_high, target_hz):
    """Lock voltage and |df/dvctl| in Hz/V from two ring runs that straddle target_hz."""
    values = (v_low, f_low, v_high, f_high, target_hz)
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in values):
        raise MeasurementError(f"lock point needs finite numbers, got {values}")
    if not v_high > v_low:
        raise MeasurementError(f"vctl points must rise, got {v_low} and {v_high}")
    if not f_low > f_high > 0:
        raise MeasurementError(f"frequency must fall with vctl, got {f_low:.6g} and {f_high:.6g} Hz")
    if not f_high <= target_hz <= f_low:
        raise MeasurementError(f"{target_hz / 1e6:g} MHz lies outside {f_high / 1e6:.2f} to {f_low / 1e6:.2f} MHz")
    slope = (f_low - f_high) / (v_high - v_low)
    return v_low + (f_low - target_hz) / slope, slope


def ring_at(bench, channel, band, vctl, psel):
    tag = f"channel{channel}_band{band}_v{int(round(vctl * 1000)):04d}"
    hz, _ = calibration.ring_frequency(bench, band, round(vctl, 4), tag, psel)
    return hz


def lock_slope(bench, channel, band, predicted, target_hz, psel):
    """Lock voltage and |Kvco| from ring runs either side of the predicted lock, moved until they straddle it."""
    low = predicted - SLOPE_HALF_SPAN_V
    high = predicted + SLOPE_HALF_SPAN_V
    f_low = ring_at(bench, channel, band, low, psel)
    f_high = ring_at(bench, channel, band, high, psel)
    for _ in range(SLOPE_MOVES):
        if f_high <= target_hz <= f_low:
            break
        step = 2 * SLOPE_HALF_SPAN_V
        if target_hz > f_low:
            low, high, f_high = low - step, low, f_low
            f_low = ring_at(bench, channel, band, low, psel)
        else:
            low, high, f_low = high, high + step, f_high
            f_high = ring_at(bench, channel, band, high, psel)
    return lock_point(low, f_low, high, f_high, target_hz)


def fit_channel(bench, channel, reset_s, calibrated=None):
    """Band, code, lock point, pump currents, filter and control pole of one channel.

    The narrow loop takes Icp as the loop sees it (pump_gain), the wide loop the DC mean of its halves.
    The narrow pump's DC mean is kept beside the filter's values for the figures. calibrated, where
    given, takes the channel's calibration as soon as it is made.
    """
    n = CHANNELS[channel]
    psel = n // 8 - 2
    target = n * REFERENCE_HZ
    choice = calibration.calibrate(bench, target)
    if calibrated is not None:
        calibrated(choice)
    # The lock predicted at the logic's select starts the pair of runs at the channel's own.
    vctl, kvco = lock_slope(bench, channel, choice.band, choice.lock_vctl, target, psel)
    icp_dc, icp_wide = pump_currents(bench, channel, choice.code, vctl)
    icp, _ = pump_gain(bench, channel, choice.code, vctl)
    passives = filter_values(bench, channel, vctl)
    tau, damping, share = checked_control(control_fit(bench, choice))
    narrow = linear.Params(icp_a=icp, r_ohm=passives["r_ohm"], c1_f=passives["c1_f"], c2_f=passives["c2_f"],
                           kvco_hz_per_v=kvco, divide=n, compare_hz=REFERENCE_HZ, tau_s=tau,
                           fast_share=share, damping=damping, reset_s=reset_s)
    # Rs's transmission gate loads vctl in wide mode, so the wide loop takes its capacitors from the wide fit.
    wide = replace(linear.wide_params(narrow, passives["rs_ohm"], icp_wide),
                   c1_f=passives["wide_c1_f"], c2_f=passives["wide_c2_f"])
    log("model", f"channel {channel}: band {choice.band}, code {choice.code}, lock {vctl:.3f} V, "
        f"|Kvco|/f {kvco / target:.3f} /V (secant {choice.gain_per_v:.3f}), Icp {icp * 1e6:.1f} uA "
        f"(DC {icp_dc * 1e6:.1f}), "
        f"wide {icp_wide * 1e6:.0f} uA, R {passives['r_ohm']:.0f}, Rs {passives['rs_ohm']:.0f} Ohm, "
        f"C1 {passives['c1_f'] * 1e12:.2f}, C2 {passives['c2_f'] * 1e12:.3f} pF, tau {tau * 1e9:.2f} ns, "
        f"damping {damping:.3f}, immediate share {share:.2f}")
    return choice, vctl, narrow, wide, {**passives, "icp_dc_a": icp_dc}


# Lock indicator

# pulse period and edge, force_wide's preset, as the indicator bench's runs take them
INDICATOR_PERIOD = 4e-9
INDICATOR_EDGE = 50e-12
INDICATOR_PRESET = 20e-9
DWELL_DUTY = 6
# The pulse edges already force about 40 points a cycle. On the schematic at tt, dwell_ns
# read 168.93 with a 200 ps limit and 168.89 with 400 ps, and the other figures matched.
# The same deck with its source times written to 16 digits, as .param values reach ngspice,
# read 168.76, since ngspice parses the two forms to slightly different times. So dwell_ns
# is good to about 0.15 ns.
INDICATOR_MAXIMUM_STEP = "400p"
# The model's duty shares: the indicator bench's handover and return figures, 20 and 42 % at every
# corner, with the dwell read at DWELL_DUTY. The parameter sets and the step bench's model take them.
MODEL_SHARES = {"INDICATOR_HANDOVER_DUTY": 0.20, "INDICATOR_RETURN_DUTY": 0.42,
                "INDICATOR_DWELL_DUTY": DWELL_DUTY / 100}
# The thresholds run for the model: the dwell at DWELL_DUTY, then a duty well above the return duty,
# which charges the capacitor slowly enough that wide switches where the capacitor crosses the trip point.
RETURN_TEST_DUTY = 50
THRESHOLD_HIGH_START = 420e-9
THRESHOLD_STOP = 1e-6


def indicator_control(tran, vectors):
    """The .control block of a lock indicator run: tran, then vectors to wave.txt."""
    return "\n".join([".control", "set wr_singlescale", "set wr_vecnames", f"tran {tran}",
                      f"wrdata wave.txt {' '.join(vectors)}", ".endc"])


def thresholds_deck(vdd):
    """Preset wide, DWELL_DUTY on dn until THRESHOLD_HIGH_START, then RETURN_TEST_DUTY on up to THRESHOLD_STOP."""
    body = deck("indicator_thresholds", supply=vdd, period=INDICATOR_PERIOD, edge=INDICATOR_EDGE,
                low_duty=DWELL_DUTY, low_pulses=round((THRESHOLD_HIGH_START - INDICATOR_PRESET) / INDICATOR_PERIOD),
                high_duty=RETURN_TEST_DUTY, high_start=THRESHOLD_HIGH_START,
                high_pulses=round((THRESHOLD_STOP - THRESHOLD_HIGH_START) / INDICATOR_PERIOD), preset=INDICATOR_PRESET)
    return body + indicator_control(f"20p {THRESHOLD_STOP:.6e} 0 {INDICATOR_MAXIMUM_STEP}",
                                    ["v(wide)", "v(force_wide)", "v(xindicator.cap)"])


def event_time(t, v, level, edge, start, stop):
    """First crossing of level on edge in (start, stop], or None."""
    times = measure.crossings(t, v, level, edge)
    times = times[(times > start) & (times <= stop)]
    return float(times[0]) if times.size else None


def dwell_time(t, force, wide, level):
    """Time from force_wide falling to wide falling. wide must be high when force_wide falls."""
    release = measure.crossings(t, force, level, "fall")
    if release.size == 0:
        raise MeasurementError("force_wide never falls")
    release = float(release[0])
    if np.interp(release, t, wide) <= level:
        raise MeasurementError("wide is low when force_wide falls, so the preset failed")
    fall = event_time(t, wide, level, "fall", release, t[-1])
    if fall is None:
        raise MeasurementError("wide never falls after force_wide")
    return fall - release


def trip_points(t, force, wide, cap, level, high_start):
    """Dwell and the capacitor's voltage where wide falls after force_wide and where it rises after high_start.

    Returns (dwell, low, high). wide must fall before high_start and rise after it, and low must lie below high.
    """
    dwell = dwell_time(t, force, wide, level)
    release = float(measure.crossings(t, force, level, "fall")[0])
    fall = release + dwell
    if fall >= high_start:
        raise MeasurementError(f"wide falls at {fall * 1e9:.1f} ns, after the high duty starts at {high_start * 1e9:.1f}")
    rise = event_time(t, wide, level, "rise", high_start, t[-1])
    if rise is None:
        raise MeasurementError("wide never rises at the high duty")
    low = float(np.interp(fall, t, cap))
    high = float(np.interp(rise, t, cap))
    if not 0 < low < high:
        raise MeasurementError(f"trip points {low:.3f} V falling and {high:.3f} V rising are not in order")
    return dwell, low, high


def model_values(bench, tag="indicator_thresholds"):
    """The lock indicator's values for the model's parameter sets: dwell and trip points at the bench's corner."""
    run = bench.run(tag, thresholds_deck(bench.corner.vdd))
    wave = run.wave()
    for name in ("time", "v(wide)", "v(force_wide)", "v(xindicator.cap)"):
        if name not in wave:
            raise MeasurementError(f"{tag}: waveform lacks {name}")
    dwell, low, high = trip_points(wave["time"], wave["v(force_wide)"], wave["v(wide)"], wave["v(xindicator.cap)"],
                                   bench.corner.vdd / 2, THRESHOLD_HIGH_START)
    log("indicator", f"{tag}: dwell {dwell * 1e9:.1f} ns, trip points {low:.3f} V falling and {high:.3f} V rising")
    return {"INDICATOR_DWELL": dwell, "INDICATOR_THRESHOLD_LOW": low, "INDICATOR_THRESHOLD_HIGH": high}
