"""Model bench: block fits at this corner, then the linear loop on every channel, then the logic
closed around the real-number model.

Every figure here comes from the model, fitted to this corner's runs of the schematic. The loop
figures (narrow_bw_mhz, narrow_pm_deg, wide_bw_mhz and wide_pm_deg on each channel) come from the
linear loop on each channel's fits, and jitter_ps from the noise budget. The narrow loop's Icp is
pump_narrow's as the loop sees it, from its net charge a reference cycle with the feedback 200 ps late
and 200 ps early (pump_gain). The relock and monitor figures come from koulock_logic closed around the
real-number model (benches/relock.py) on this corner's parameter set (benches/parameters.py), started
warm with each channel's band and pump code from the calibration of its fit:
- relock_us, the worst of the six channel changes, and relock_us_A_B of each change from A to B
- monitor_count, each count read in lock on every channel
- monitor_lock_flag, on every channel: the monitor's flag in lock
- monitor_offset_flag, on every channel, with the ring 1 % high and 1 % low
Figures printed once a channel, a count or a side share one name, so that every one is judged.

The parameter set takes the bench's own reset pulse and channel 2's calibration runs, which are the
same decks as its own, and runs the rest.
"""

import importlib
from concurrent.futures import Future, ThreadPoolExecutor
import math
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import least_squares

from benches import calibration, measure, osc, relock
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError, deck, print_figures
from model import linear

REFERENCE_HZ = 31.25e6
CHANNELS = (16, 24, 32)
JITTER_CHANNEL = 2
# runs of the parameter set side by side, beside the channel fits
PARAMETER_JOBS = 2

CELLS = ["delay_cell", "replica_bias", "ring_to_cmos", "output_buffer", "tspc_prescaler", "divider8",
         "monitor_divider", "ref_buffer", "ref_retimer", "pfd", "pump_reference", "pump_narrow", "pump_wide",
         "loop_filter", "dll_stage", "dll_detector", "dll_pump", "edge_combiner", "lock_indicator", "beta_bias"]
LEVELS = ["ring_oscillator"]

# Lock point from ring runs either side of the predicted lock voltage
SLOPE_HALF_SPAN_V = 0.03
SLOPE_MOVES = 3

# Filter impedance fit
FIT_LOWEST_HZ = 1e4
FIT_HIGHEST_HZ = 1e8
FIT_RESIDUAL = 0.05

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


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Measurements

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


def worst(values, side):
    """Index and value of the lowest (side 'low') or highest (side 'high') of per-channel values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need finite per-channel values, got {values}")
    if side not in ("low", "high"):
        raise MeasurementError(f"unknown side {side!r}")
    index = int(np.argmin(values) if side == "low" else np.argmax(values))
    return index, float(values[index])


# Runs

def code_bits(code):
    if not 0 <= code <= 127:
        raise SimulationError(f"pump code {code} out of range")
    return {f"code_bit{k}": (code >> k) & 1 for k in range(7)}


def ring_at(bench, channel, band, vctl, psel):
    tag = f"channel{channel}_band{band}_v{int(round(vctl * 1000)):04d}"
    hz, _ = calibration.ring_frequency(bench, band, round(vctl, 4), tag, psel)
    return hz


def lock_slope(bench, channel, choice, target_hz, psel):
    """Lock voltage and |Kvco| from ring runs either side of the predicted lock, moved until they straddle it."""
    low = choice.lock_vctl - SLOPE_HALF_SPAN_V
    high = choice.lock_vctl + SLOPE_HALF_SPAN_V
    f_low = ring_at(bench, channel, choice.band, low, psel)
    f_high = ring_at(bench, channel, choice.band, high, psel)
    for _ in range(SLOPE_MOVES):
        if f_high <= target_hz <= f_low:
            break
        step = 2 * SLOPE_HALF_SPAN_V
        if target_hz > f_low:
            low, high, f_high = low - step, low, f_low
            f_low = ring_at(bench, channel, choice.band, low, psel)
        else:
            low, high, f_low = high, high + step, f_high
            f_high = ring_at(bench, channel, choice.band, high, psel)
    return lock_point(low, f_low, high, f_high, target_hz)


def pump_halves(bench, code, vctl, tag):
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


def pump_currents(bench, channel, code, vctl):
    """Icp of pump_narrow and of pump_wide at this code, the mean of both halves."""
    halves, _ = pump_halves(bench, code, vctl, f"channel{channel}_pump")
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


def control_path(bench, band, vctl, psel):
    """Time constant of the ring's control path and the share of a vctl step that acts at once."""
    tau, share, _ = osc.control_response(bench, band, round(vctl, 4), psel)
    for name, value in (("time constant", tau), ("immediate share", share)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise SimulationError(f"control_response gave a {name} of {value!r}")
    return float(tau), float(share)


def jitter(bench, params, choice, lock_vctl):
    """The noise budget's figures at 1 GHz, jitter_ps among them, or None while it is not built."""
    try:
        noise = importlib.import_module("benches.noise")
    except ModuleNotFoundError as err:
        if err.name != "benches.noise":
            raise
        log("benches.noise is not built yet, so jitter_ps is not printed")
        return None
    if not hasattr(noise, "jitter_at_1ghz"):
        log("benches.noise has no jitter_at_1ghz yet, so jitter_ps is not printed")
        return None
    try:
        figures = noise.jitter_at_1ghz(bench, params, choice=choice, lock_vctl=lock_vctl)
    except ValueError as err:
        raise SimulationError(f"noise budget: {err}") from err
    if not isinstance(figures, dict) or "jitter_ps" not in figures:
        raise SimulationError(f"noise budget gave {figures!r}, not its figures with jitter_ps")
    return figures


# Bench

def calibration_rings(choice, vdd):
    """Ring frequencies that a calibration measured, by (band, vctl): the middle tap of each band it
    searched, and both outer taps of each band it walked."""
    tap_low, middle, tap_high = calibration.tap_voltages(vdd)
    rings = {(band, middle): float(hz) for band, hz in choice.searched.items()}
    for band, (f_low, f_high, _) in choice.candidates.items():
        rings[(band, tap_low)] = float(f_low)
        rings[(band, tap_high)] = float(f_high)
    return rings


def fit_channel(bench, channel, reset_s, calibrated=None):
    """Band, code, lock point, pump currents, filter and control pole of one channel.

    The narrow loop takes Icp as the loop sees it (pump_gain), the wide loop the DC mean of its halves.
    The narrow pump's DC mean is kept beside the filter's values for the figures. calibrated, where
    given, takes the channel's calibration as soon as it is made.
    """
    n = CHANNELS[channel]
    psel = n // 8 - 2
    target = n * REFERENCE_HZ
    choice = calibration.calibrate(bench, target, psel=psel)
    if calibrated is not None:
        calibrated(choice)
    vctl, kvco = lock_slope(bench, channel, choice, target, psel)
    icp_dc, icp_wide = pump_currents(bench, channel, choice.code, vctl)
    icp, _ = pump_gain(bench, channel, choice.code, vctl)
    passives = filter_values(bench, channel, vctl)
    tau, share = control_path(bench, choice.band, vctl, psel)
    narrow = linear.Params(icp_a=icp, r_ohm=passives["r_ohm"], c1_f=passives["c1_f"], c2_f=passives["c2_f"],
                           kvco_hz_per_v=kvco, divide=n, compare_hz=REFERENCE_HZ, tau_s=tau,
                           fast_share=share, reset_s=reset_s)
    # Rs's transmission gate loads vctl in wide mode, so the wide loop takes its capacitors from the wide fit.
    wide = replace(linear.wide_params(narrow, passives["rs_ohm"], icp_wide),
                   c1_f=passives["wide_c1_f"], c2_f=passives["wide_c2_f"])
    log(f"channel {channel}: band {choice.band}, code {choice.code}, lock {vctl:.3f} V, "
        f"|Kvco|/f {kvco / target:.3f} /V (secant {choice.gain_per_v:.3f}), Icp {icp * 1e6:.1f} uA "
        f"(DC {icp_dc * 1e6:.1f}), "
        f"wide {icp_wide * 1e6:.0f} uA, R {passives['r_ohm']:.0f}, Rs {passives['rs_ohm']:.0f} Ohm, "
        f"C1 {passives['c1_f'] * 1e12:.2f}, C2 {passives['c2_f'] * 1e12:.3f} pF, tau {tau * 1e9:.2f} ns, "
        f"immediate share {share:.2f}")
    return choice, vctl, narrow, wide, {**passives, "icp_dc_a": icp_dc}


def parameter_set(corner_name, given=None):
    """This corner's parameter set of the real-number model, from runs of its own and the bench's given
    ones (parameters.Given), and the CPU seconds of its own runs."""
    # benches.parameters imports this module
    from benches import parameters
    set_bench = parameters.CountedBench("model", cells=CELLS, levels=LEVELS, corner_name=corner_name,
                                        jobs=PARAMETER_JOBS)
    values = parameters.corner_values(set_bench, given)
    return values, set_bench.counted[0]


def given_runs(reset_s, calibrated, vdd):
    """The bench's runs that the parameter set makes as well: the reset pulse at the window centre, and
    the ring runs of the calibration of the set's channel, once calibrated holds it."""
    from benches import parameters
    channel = parameters.SET_CHANNEL
    if CHANNELS[channel] // 8 - 2 != parameters.TABLE_PSEL:
        raise SimulationError(f"channel {channel} calibrates at another prescaler select than the set's table")
    return parameters.Given(reset_width=reset_s, rings=lambda: calibration_rings(calibrated[channel].result(), vdd))


def logic_runs(bench, values, fits):
    """The logic around the model on this corner's set, each channel on its fit's band and code."""
    from benches import parameters
    codes = [(choice.band, choice.code) for choice, *_ in fits]
    header = parameters.corner_header(bench.corner.name, values) + [
        "The model bench's runs of the logic take each channel's band and code from the calibration of its "
        "fit: " + ", ".join(f"channel {c} band {band} code {code}" for c, (band, code) in enumerate(codes)) + ".",
        f"The reset pulse and the table points that channel {parameters.SET_CHANNEL}'s calibration measured are "
        "the model bench's own runs of the same decks."]
    folder = bench.folder / "logic"
    parameters.write_set(folder / relock.PARAMETER_FILE, values, header)
    log(f"parameter set written to {folder / relock.PARAMETER_FILE}")
    return relock.run(folder, codes)


def main(corner_name="tt"):
    bench = Bench("model", cells=CELLS, levels=LEVELS, corner_name=corner_name)
    try:
        reset_s = reset_pulse(bench, calibration.window_centre(bench.corner.vdd))
        # The channels share no run, so they are fitted side by side, and the parameter set beside
        # them. In a fault's reruns, which come last in signoff's queue, this cuts the bench's time on
        # otherwise idle cores. The set takes the reset pulse and channel 2's calibration runs from here.
        calibrated = [Future() for _ in CHANNELS]

        def fit(channel):
            try:
                return fit_channel(bench, channel, reset_s, calibrated[channel].set_result)
            except BaseException as err:
                if not calibrated[channel].done():
                    calibrated[channel].set_exception(err)
                raise

        set_pool = ThreadPoolExecutor(1)
        values = set_pool.submit(parameter_set, corner_name, given_runs(reset_s, calibrated, bench.corner.vdd))
        set_pool.shutdown(wait=False)
        with ThreadPoolExecutor(len(CHANNELS)) as pool:
            fits = list(pool.map(fit, range(len(CHANNELS))))
        loops = []
        for choice, vctl, narrow, wide, passives in fits:
            loops.append({"narrow_bw_mhz": linear.unity_gain_frequency(narrow) / 1e6,
                          "narrow_pm_deg": linear.phase_margin(narrow),
                          "wide_bw_mhz": linear.unity_gain_frequency(wide) / 1e6,
                          "wide_pm_deg": linear.phase_margin(wide)})
        # The noise budget counts its CPU time from the bench's total, so the set ends first.
        values, set_cpu = values.result()
        log(f"parameter set from {set_cpu:.0f} CPU-s of runs")
        choice, vctl, narrow, _, _ = fits[JITTER_CHANNEL]
        noise_figures = jitter(bench, narrow, choice, vctl)
        for name, side, word in (("narrow_bw_mhz", "low", "lowest"), ("narrow_bw_mhz", "high", "highest"),
                                 ("narrow_pm_deg", "low", "lowest")):
            channel, value = worst([loop[name] for loop in loops], side)
            log(f"{word} {name} {value:.3f} at channel {channel}")
        relocks, monitors, logic_cpu = logic_runs(bench, values, fits)
        for change in relocks:
            locked = "never locked" if change.locked_seconds is None else \
                f"locked after {change.locked_seconds * 1e6:.2f} us"
            log(f"channel {change.start} to {change.to}: within 0.1 % after {change.seconds * 1e6:.2f} us, {locked}")
        for monitor in monitors:
            log(f"channel {monitor.channel}: counts in lock {monitor.counts}, flag {monitor.lock_flag}; ring at "
                + ", ".join(f"{monitor.offset_ratios[side]:.5f} counts {monitor.offset_counts[side]}, flag "
                            f"{monitor.offset_flags[side]}" for side in relock.SIDES))
    except (MeasurementError, linear.ModelError) as err:
        raise SimulationError(f"model: {err}") from err

    # each channel's loop figures under one name, so every one is judged
    for loop in loops:
        print_figures(loop)
    # and each monitor figure of each channel and side
    for monitor in monitors:
        for count in monitor.counts:
            print_figures({"monitor_count": count})
        print_figures({"monitor_lock_flag": monitor.lock_flag})
        for side in relock.SIDES:
            print_figures({"monitor_offset_flag": monitor.offset_flags[side]})
    figures = relock.relock_figures(relocks)
    for channel, (choice, vctl, narrow, wide, blocks) in enumerate(fits):
        prefix = f"channel{channel}"
        figures.update({
            f"{prefix}_band": choice.band,
            f"{prefix}_code": choice.code,
            f"{prefix}_lock_vctl_v": vctl,
            f"{prefix}_kvco_per_v": narrow.kvco_hz_per_v / narrow.output_hz,
            f"{prefix}_secant_gain_per_v": choice.gain_per_v,
            f"{prefix}_icp_ua": narrow.icp_a * 1e6,
            f"{prefix}_icp_dc_ua": blocks["icp_dc_a"] * 1e6,
            f"{prefix}_icp_wide_ua": wide.icp_a * 1e6,
            f"{prefix}_tau_ns": narrow.tau_s * 1e9,
            f"{prefix}_fast_share": narrow.fast_share,
            f"{prefix}_filter_r_ohm": narrow.r_ohm,
            f"{prefix}_filter_rs_ohm": blocks["rs_ohm"],
            f"{prefix}_filter_c1_pf": narrow.c1_f * 1e12,
            f"{prefix}_filter_c2_pf": narrow.c2_f * 1e12,
            f"{prefix}_filter_wide_c2_pf": wide.c2_f * 1e12,
            f"{prefix}_filter_misfit_pct": blocks["misfit"] * 100,
            f"{prefix}_monitor_offset_count_high": monitors[channel].offset_counts["high"],
            f"{prefix}_monitor_offset_count_low": monitors[channel].offset_counts["low"],
        })
    figures["pfd_reset_ps"] = reset_s * 1e12
    figures["parameter_set_cpu_s"] = set_cpu
    figures["logic_cpu_s"] = logic_cpu
    if noise_figures is not None:
        figures.update(noise_figures)
    return figures
