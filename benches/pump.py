"""Charge pump bench: pump currents, filter switch, PFD reset, enable transients, the wide pump's dummy node,
and the reference spur and drift null in narrow lock at the loop's own band and code."""

import sys

import numpy as np

from benches import calibration, measure
from benches.sim import Bench, SimulationError, deck

CELLS = ["pfd", "pump_reference", "pump_narrow", "pump_wide", "loop_filter"]
REFERENCE_HZ = 31.25e6
WIDE_HZ = 250e6
CODE = 44
WINDOW_LOW = 0.45
WINDOW_HEADROOM = 0.65
WINDOW_POINTS = 5
EDGE_S = 60e-12
SOURCE_OHM = 300

# spur and null at channel 2, the channel with the highest Kvco
CHANNEL_HZ = 1e9
# local gain from the ring either side of the lock voltage
GAIN_STEP_V = 0.05

# Enable runs: pumps_off falls, wide rises, wide falls, each held for ENABLE_GAP_S
ENABLE_START_S = 20e-9
ENABLE_GAP_S = 300e-9
ENABLE_DELAY_S = 20e-9
ENABLE_EDGE_S = 100e-12
ENABLE_STEP_S = 0.1e-9
# final current and bias from the last 20 ns before the next event
SETTLED_S = 20e-9
# bias line recovered within 1 mV, about 1 % of the sink current
BIAS_BAND_V = 1e-3

# Dummy runs: one-sided wide PFD pulses of 1 ns each 4 ns cycle for a microsecond, at the code's top
DUMMY_CODE = 127
DUMMY_LAG_S = 1e-9
DUMMY_CYCLES = 250
DUMMY_START_S = 20e-9
DUMMY_STEP_S = 20e-12

# Narrow lock runs
SETTLE_CYCLES = 5
TRIAL_CYCLES = 4
MEASURE_CYCLES = 8
TRIAL_OFFSETS_S = (-40e-12, -20e-12, 0.0, 20e-12, 40e-12, 60e-12)
RESET_CYCLES = 8


# Measurements

def window(vdd):
    """The vctl window over which the pumps hold their current."""
    high = vdd - WINDOW_HEADROOM
    if high <= WINDOW_LOW:
        raise measure.MeasurementError(f"empty vctl window at vdd = {vdd}")
    return np.linspace(WINDOW_LOW, high, WINDOW_POINTS)


def _currents(up, dn):
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.ndim != 1 or up.shape != dn.shape or up.size < 3 or up.size % 2 == 0:
        raise measure.MeasurementError(f"need two equal odd-length current sweeps, got {up.shape} and {dn.shape}")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise measure.MeasurementError("current sweep holds a non-finite value")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise measure.MeasurementError("a pump current is zero or of the wrong sign")
    return up, dn


def mismatch_pct(up, dn):
    """Worst |Iup - Idn| over their mean across the sweep, in %."""
    up, dn = _currents(up, dn)
    return float(np.max(np.abs(up - dn) / (0.5 * (up + dn))) * 100)


def flatness_pct(up, dn):
    """Worst deviation of Iup and Idn from their own value at the sweep's middle point, in %."""
    up, dn = _currents(up, dn)
    middle = up.size // 2
    return float(max(np.max(np.abs(up / up[middle] - 1)), np.max(np.abs(dn / dn[middle] - 1))) * 100)


def pulse_widths(t, v, level):
    """Widths of the whole high pulses of v, from each rising crossing to the next falling one."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    if not widths:
        raise measure.MeasurementError("no whole high pulse")
    return np.array(widths)


def most_pulses_per_cycle(t, v, level, edges):
    """Most rising crossings of v between consecutive input edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise measure.MeasurementError("need two or more input edges")
    rises = measure.crossings(t, v, level, "rise")
    return int(np.max(np.histogram(rises, bins=edges)[0]))


def cycle_samples(t, v, period, start, count):
    """v at start + k period for k = 0 .. count - 1."""
    t, v = measure._check(t, v)
    times = start + period * np.arange(count)
    if count < 2 or times[0] < t[0] or times[-1] > t[-1]:
        raise measure.MeasurementError(f"{count} samples from {start} every {period} leave the record")
    return np.interp(times, t, v)


def drift_per_cycle(samples):
    """Straight-line slope of once-a-cycle samples, in the samples' unit per cycle."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 3 or not np.all(np.isfinite(samples)):
        raise measure.MeasurementError("need three or more finite samples")
    return float(np.polyfit(np.arange(samples.size), samples, 1)[0])


def detrended(t, v, drift, period):
    """v less a straight drift of drift a period, so a residual drift adds nothing at the reference."""
    t, v = measure._check(t, v)
    if period <= 0 or not np.isfinite(drift):
        raise measure.MeasurementError("period must be positive and drift finite")
    return v - drift * (t - t[0]) / period


def fitted_null_offset(offsets, drifts):
    """Offset where the straight line fitted to drift against offset crosses zero.

    The drift of a few cycles carries some 10 uV a cycle of numerical noise, a few ps of offset,
    so the line is fitted through several trial offsets rather than drawn through two.
    """
    offsets = np.asarray(offsets, dtype=float)
    drifts = np.asarray(drifts, dtype=float)
    if offsets.size != drifts.size or offsets.size < 3 or np.unique(offsets).size < 3:
        raise measure.MeasurementError("need three or more distinct trial offsets, each with its drift")
    if not np.all(np.isfinite(drifts)):
        raise measure.MeasurementError("trial drifts must be finite")
    slope, intercept = np.polyfit(offsets, drifts, 1)
    change = abs(slope) * np.ptp(offsets)
    scatter = np.std(drifts - (slope * offsets + intercept))
    if not np.isfinite(slope) or change <= 1e-3 * np.max(np.abs(drifts)) or scatter > change / 4:
        raise measure.MeasurementError("drift does not follow the offset along a line")
    return float(-intercept / slope)


def _window_mean(t, v, start, stop):
    keep = (t >= start) & (t < stop)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError(f"fewer than two samples between {start} and {stop}")
    return float(np.mean(v[keep]))


def enable_error_pct(t, current, enable_time, end_time, delay=ENABLE_DELAY_S, settled=SETTLED_S):
    """Deviation of the current delay after enable from its final value, in % of the final value.

    The final value is the mean over the last settled seconds before end_time. It must agree within 1 %
    with the mean over a stretch four times as long before that, or the current has not come to rest
    and there is no figure.
    """
    t, current = measure._check(t, current)
    if not t[0] <= enable_time < enable_time + delay < end_time - 5 * settled and end_time <= t[-1]:
        raise measure.MeasurementError(f"enable at {enable_time} and end at {end_time} leave no room in the record")
    final = _window_mean(t, current, end_time - settled, end_time)
    earlier = _window_mean(t, current, end_time - 5 * settled, end_time - 4 * settled)
    if final == 0:
        raise measure.MeasurementError("final current is zero")
    if abs(earlier / final - 1) > 0.01:
        raise measure.MeasurementError(f"current moved from {earlier:.4g} to {final:.4g} A at the end: not settled")
    return float(abs(np.interp(enable_time + delay, t, current) / final - 1) * 100)


def worst_enable_error(errors):
    """Largest of the named enable errors, with its name."""
    if not errors:
        raise measure.MeasurementError("no enable errors")
    values = {name: float(value) for name, value in errors.items()}
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise measure.MeasurementError(f"enable errors must be finite and not negative, got {values}")
    name = max(values, key=values.get)
    return values[name], name


def kick(t, v, event_time, end_time, band=BIAS_BAND_V, settled=SETTLED_S):
    """Largest deviation of v from its value before event_time, and the time it takes to stay within band.

    The value before is the mean over settled seconds before the event. v must be back within band
    by the end of the window, or it has not recovered and there is no figure.
    """
    t, v = measure._check(t, v)
    if not t[0] <= event_time - settled and event_time + 2 * settled < end_time <= t[-1]:
        raise measure.MeasurementError(f"event at {event_time} and end at {end_time} leave no room in the record")
    before = _window_mean(t, v, event_time - settled, event_time)
    inside = (t >= event_time) & (t <= end_time)
    deviation = v[inside] - before
    late = _window_mean(t, v, end_time - settled, end_time) - before
    if abs(late) > band:
        raise measure.MeasurementError(f"still {late * 1e3:.2f} mV off at the end: not recovered")
    outside = np.nonzero(np.abs(deviation) > band)[0]
    recovery = float(t[inside][outside[-1]] - event_time) if outside.size else 0.0
    return float(np.max(np.abs(deviation))), recovery


def excursion(t, v, start):
    """Largest distance of v from its mean before start, over the record after start."""
    t, v = measure._check(t, v)
    before = t < start
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < 2:
        raise measure.MeasurementError(f"need samples both before and after {start}")
    rest = np.mean(v[before])
    return float(np.max(np.abs(v[~before] - rest)))


def local_gain(f_below, f_above, step):
    """|df/dvctl| in Hz/V from the ring frequency step volts below and above the lock voltage."""
    if not (f_below > 0 and f_above > 0 and step > 0):
        raise measure.MeasurementError(f"need positive frequencies and step, got {f_below}, {f_above}, {step}")
    if not f_below > f_above:
        raise measure.MeasurementError("the ring's frequency must fall as vctl rises")
    return float((f_below - f_above) / (2 * step))


# Decks

def code_levels(code):
    if not 0 <= code <= 127:
        raise SimulationError(f"pump code {code} out of range")
    return " ".join("hi" if code >> bit & 1 else "0" for bit in range(7))


def clock(name, node, frequency_hz, delay_s):
    """Pulse source through a real source impedance, rising at delay_s."""
    period = 1 / frequency_hz
    high = period / 2 - EDGE_S
    return (f"V{name} {name}_source 0 PULSE(0 {{vdd}} {delay_s:.6g} {EDGE_S:g} {EDGE_S:g} {high:.6g} {period:.6g})\n"
            f"R{name} {name}_source {node} {SOURCE_OHM}")


def dc_body(vdd):
    levels = window(vdd)
    middle = levels[WINDOW_POINTS // 2]
    code = code_levels(CODE)
    lines = ["Vsupply vdd 0 {vdd}", "Vhigh hi 0 {vdd}", "Xreference bias vdd 0 pump_reference",
             f"Vforce force 0 {middle:.6g}"]

    # one pump for each direction and mode
    for pump, wide in (("narrow", "0"), ("wide", "hi")):
        for direction, up, dn in (("up", "hi", "0"), ("dn", "0", "hi")):
            node = f"{pump}_{direction}"
            lines.append(f"X{node} {up} {dn} {wide} 0 {code} bias {node} vdd 0 pump_{pump}")
            lines.append(f"V{node} {node} force 0")

    # both pumps on one node with pumps_off high
    case = 0
    for wide in ("0", "hi"):
        for up, dn in (("hi", "0"), ("0", "hi"), ("hi", "hi")):
            node = f"off{case}"
            lines.append(f"X{node}_narrow {up} {dn} {wide} hi {code} bias {node} vdd 0 pump_narrow")
            lines.append(f"X{node}_wide {up} {dn} {wide} hi {code} bias {node} vdd 0 pump_wide")
            lines.append(f"V{node} {node} force 0")
            case += 1

    # filter R, then R with the Rs path across it; the zero node is held through its hierarchical name
    for name, wide in (("filter_narrow", "0"), ("filter_wide", "hi")):
        lines.append(f"X{name} {name}_vctl {wide} 0 0 vdd 0 loop_filter")
        lines.append(f"V{name} {name}_vctl 0 {middle:.6g}")
        lines.append(f"V{name}_zero x{name}.zero 0 {middle - 0.1:.6g}")

    probes = ["i(vnarrow_up)", "i(vnarrow_dn)", "i(vwide_up)", "i(vwide_dn)"]
    probes += [f"i(voff{k})" for k in range(case)]
    probes += ["i(vfilter_narrow)", "i(vfilter_wide)"]
    step = (levels[-1] - levels[0]) / (WINDOW_POINTS - 1)
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc Vforce {levels[0]:.6g} {levels[-1] + step / 2:.6g} {step:.6g}",
              "wrdata dc.txt " + " ".join(probes), ".endc"]
    return "\n".join(lines)


def lock_body(vctl, offset_s, cycles, code):
    """Narrow lock: the narrow PFD and both pumps, the filter held near vctl by .ic, fb late by offset_s."""
    levels = code_levels(code)
    period = 1 / REFERENCE_HZ
    start = period / 4
    stop = start + period * (SETTLE_CYCLES + cycles) + period / 2
    # the narrow pump's pulses are the fastest signal, so the step follows them and not the reference
    step = 1 / WIDE_HZ / 50
    lines = ["Vsupply vdd 0 {vdd}", "Vhigh hi 0 {vdd}", "Xreference bias vdd 0 pump_reference",
             clock("ref", "ref", REFERENCE_HZ, start),
             clock("fb", "fb", REFERENCE_HZ, start + offset_s),
             "Xnarrow_pfd ref fb up dn vdd 0 pfd",
             f"Xnarrow_pump up dn 0 0 {levels} bias vctl vdd 0 pump_narrow",
             f"Xwide_pump 0 0 0 0 {levels} bias vctl vdd 0 pump_wide",
             "Xfilter vctl 0 0 0 vdd 0 loop_filter",
             f".ic v(vctl)={vctl:.6g} v(xfilter.zero)={vctl:.6g}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step / 4:.6g} {stop:.6g} 0 {step:.6g}",
             "wrdata lock.txt v(vctl) v(ref) v(fb) v(up) v(dn)", ".endc"]
    return "\n".join(lines)


def reset_body():
    """The wide PFD at 250 MHz with equal inputs, loaded by the wide pump."""
    code = code_levels(CODE)
    period = 1 / WIDE_HZ
    step = period / 200
    lines = ["Vsupply vdd 0 {vdd}", "Xreference bias vdd 0 pump_reference",
             clock("combined", "combined", WIDE_HZ, period / 4),
             clock("prescaled", "prescaled", WIDE_HZ, period / 4),
             "Xwide_pfd combined prescaled up dn vdd 0 pfd",
             f"Xwide_pump up dn vdd 0 {code} bias vctl vdd 0 pump_wide",
             "Xfilter vctl vdd 0 0 vdd 0 loop_filter",
             f".ic v(vctl)={{vdd/2}} v(xfilter.zero)={{vdd/2}}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {step:.6g} {period * (RESET_CYCLES + 0.5):.6g} 0 {step:.6g}",
             "wrdata reset.txt v(up) v(dn)", ".endc"]
    return "\n".join(lines)


def code_bits(code):
    """code_bit0 .. code_bit6 for a deck, least bit first."""
    code_levels(code)
    return {f"code_bit{bit}": code >> bit & 1 for bit in range(7)}


def enable_times():
    """pumps_off falls, wide rises, wide falls, end of record."""
    return tuple(ENABLE_START_S + ENABLE_GAP_S * k for k in range(4))


ENABLE_PROBES = ["i(vsource_narrow)", "i(vsink_narrow)", "i(vsource_wide)", "i(vsink_wide)",
                 "v(source_bias)", "v(sink_bias)"]


def enable_body(vdd, vctl, code):
    pumps_on, wide_on, wide_off, stop = enable_times()
    body = deck("pump_enable", supply=vdd, control=vctl, pumps_on_time=pumps_on, wide_on_time=wide_on,
                wide_off_time=wide_off, edge=ENABLE_EDGE_S, **code_bits(code))
    return body + "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                             f"tran {ENABLE_STEP_S / 2:.6g} {stop:.6g} 0 {ENABLE_STEP_S:.6g}",
                             "wrdata enable.txt " + " ".join(ENABLE_PROBES), ".endc"])


def dummy_body(vdd, vctl, code, lag_s):
    stop = DUMMY_START_S + DUMMY_CYCLES / WIDE_HZ + abs(lag_s)
    body = deck("pump_dummy", supply=vdd, control=vctl, period=1 / WIDE_HZ, start=DUMMY_START_S, lag=lag_s,
                edge=EDGE_S, **code_bits(code))
    return body + "\n".join([".control", "set wr_singlescale", "set wr_vecnames",
                             f"tran {DUMMY_STEP_S / 2:.6g} {stop:.6g} 0 {DUMMY_STEP_S:.6g}",
                             "wrdata dummy.txt v(xwide.vx) v(up) v(dn)", ".endc"])


# Runs

def _column(wave, name):
    if name not in wave:
        raise SimulationError(f"waveform has no {name}; it has {sorted(wave)}")
    return wave[name]


def pump_figures(bench):
    run = bench.run("dc", dc_body(bench.corner.vdd))
    wave = run.wave("dc.txt")
    levels = window(bench.corner.vdd)
    sweep = _column(wave, "v-sweep")
    if sweep.size != WINDOW_POINTS or not np.allclose(sweep, levels, atol=1e-6):
        raise SimulationError(f"dc sweep ran at {sweep}, not at {levels}")
    middle = WINDOW_POINTS // 2

    # sinking on up is a negative source current, sourcing on dn a positive one
    narrow_up = -_column(wave, "i(vnarrow_up)")
    narrow_dn = _column(wave, "i(vnarrow_dn)")
    wide_up = -_column(wave, "i(vwide_up)")
    wide_dn = _column(wave, "i(vwide_dn)")
    filter_narrow = -_column(wave, "i(vfilter_narrow)")
    filter_wide = -_column(wave, "i(vfilter_wide)")

    r_ohm = 0.1 / filter_narrow[middle]
    parallel_ohm = 0.1 / filter_wide[middle]
    if not 0 < parallel_ohm < r_ohm:
        raise SimulationError(f"filter R {r_ohm:.4g} and R with Rs {parallel_ohm:.4g} Ohm make no Rs path")
    icp1 = 0.5 * (narrow_up[middle] + narrow_dn[middle])
    icp2 = 0.5 * (wide_up[middle] + wide_dn[middle])
    leak = max(float(np.max(np.abs(_column(wave, f"i(voff{k})")))) for k in range(6))
    figures = {
        "icp_r_v": icp1 * r_ohm,
        "mismatch_pct": mismatch_pct(narrow_up, narrow_dn),
        "current_flatness_pct": flatness_pct(narrow_up, narrow_dn),
        "wide_ratio": icp2 / icp1,
        "off_leak_na": leak * 1e9,
        "rs_switch_ohm": 1 / (1 / parallel_ohm - 1 / r_ohm),
        "icp1_ua": icp1 * 1e6,
        "filter_r_ohm": r_ohm,
    }
    return figures, run.cpu_s


def loop_choice(corner_name):
    """The loop's band and code at channel 2 from the shared calibration, and |Kvco| at the lock voltage."""
    ring = Bench("pump", cells=calibration.RING_CELLS, corner_name=corner_name)
    choice = calibration.calibrate(ring, CHANNEL_HZ)
    below, below_cpu = calibration.ring_frequency(ring, choice.band, choice.lock_vctl - GAIN_STEP_V, "gain_below")
    above, above_cpu = calibration.ring_frequency(ring, choice.band, choice.lock_vctl + GAIN_STEP_V, "gain_above")
    kvco = local_gain(below, above, GAIN_STEP_V)
    return choice, kvco, choice.cpu_s + below_cpu + above_cpu


def enable_figures(bench, vctl, code):
    run = bench.run("enable", enable_body(bench.corner.vdd, vctl, code))
    wave = run.wave("enable.txt")
    t = _column(wave, "time")
    pumps_on, wide_on, wide_off, stop = enable_times()
    narrow, wide = {}, {}
    for half in ("source", "sink"):
        current = _column(wave, f"i(v{half}_narrow)")
        narrow[f"{half} after pumps_off falls"] = enable_error_pct(t, current, pumps_on, wide_on)
        narrow[f"{half} after wide falls"] = enable_error_pct(t, current, wide_off, stop)
        wide[f"{half} after wide rises"] = enable_error_pct(t, _column(wave, f"i(v{half}_wide)"), wide_on, wide_off)
    narrow_error, narrow_case = worst_enable_error(narrow)
    wide_error, wide_case = worst_enable_error(wide)
    kicks = [kick(t, _column(wave, f"v({half}_bias)"), wide_on, wide_off) for half in ("source", "sink")]
    print(f"pump: worst enable of pump_narrow {narrow_case}, of pump_wide {wide_case}", file=sys.stderr)
    figures = {
        "narrow_enable_error_pct": narrow_error,
        "wide_enable_error_pct": wide_error,
        "bias_kick_mv": max(size for size, _ in kicks) * 1e3,
        "bias_recovery_ns": max(time for _, time in kicks) * 1e9,
    }
    return figures, run.cpu_s


def dummy_figures(bench, vctl):
    worst, cpu = 0.0, 0.0
    for name, lag in (("late", DUMMY_LAG_S), ("early", -DUMMY_LAG_S)):
        run = bench.run(f"dummy_{name}", dummy_body(bench.corner.vdd, vctl, DUMMY_CODE, lag))
        wave = run.wave("dummy.txt")
        worst = max(worst, excursion(_column(wave, "time"), _column(wave, "v(xwide.vx)"), DUMMY_START_S))
        cpu += run.cpu_s
    return {"dummy_excursion_mv": worst * 1e3, "dummy_code": DUMMY_CODE}, cpu


def lock_run(bench, tag, vctl, offset_s, cycles, code):
    run = bench.run(tag, lock_body(vctl, offset_s, cycles, code))
    wave = run.wave("lock.txt")
    t = _column(wave, "time")
    period = 1 / REFERENCE_HZ

    # sample just before each reference edge, once the bias has settled
    first = period / 4 + SETTLE_CYCLES * period - period / 8
    samples = cycle_samples(t, _column(wave, "v(vctl)"), period, first, cycles + 1)

    # the first cycle after the start still carries the initial kick
    return run, wave, drift_per_cycle(samples[1:])


def spur_figures(bench, vctl, kvco, code):
    period = 1 / REFERENCE_HZ
    trials = [lock_run(bench, f"lock_trial_{index}", vctl, offset, TRIAL_CYCLES, code)
              for index, offset in enumerate(TRIAL_OFFSETS_S)]
    offset = fitted_null_offset(TRIAL_OFFSETS_S, [trial[2] for trial in trials])
    if abs(offset) > period / 20:
        raise SimulationError(f"drift nulls only at an fb offset of {offset * 1e12:.0f} ps")
    run, wave, drift = lock_run(bench, "lock", vctl, offset, MEASURE_CYCLES, code)
    cpu = sum(trial[0].cpu_s for trial in trials) + run.cpu_s
    t = _column(wave, "time")
    vctl_wave = _column(wave, "v(vctl)")

    # whole reference cycles at the end of the record
    end = t[-1] - period / 2 - period / 8
    keep = (t >= end - MEASURE_CYCLES * period) & (t <= end)
    flat = detrended(t[keep], vctl_wave[keep], drift, period)
    amplitude = measure.tone_amplitude(t[keep], flat, REFERENCE_HZ, periods=MEASURE_CYCLES)
    figures = {
        "spur_dbc": measure.spur_dbc(amplitude, kvco, REFERENCE_HZ),
        "ripple_uv": amplitude * 1e6,
        "kvco_per_v": kvco / CHANNEL_HZ,
        "lock_vctl_v": vctl,
        "channel_code": code,
        "null_ps": offset * 1e12,
        "residual_drift_uv": drift * 1e6,
    }
    return figures, cpu


def reset_figures(bench):
    run = bench.run("reset", reset_body())
    wave = run.wave("reset.txt")
    t = _column(wave, "time")

    # skip the first two cycles
    late = t >= 2 / WIDE_HZ
    level = bench.corner.vdd / 2
    widths = np.concatenate([pulse_widths(t[late], _column(wave, name)[late], level) for name in ("v(up)", "v(dn)")])
    if widths.size < 2 * (RESET_CYCLES - 3):
        raise SimulationError(f"only {widths.size} reset pulses in {RESET_CYCLES} cycles")
    # A PFD whose flops are not cleared within the reset pulse fires again while both inputs stay high.
    period = 1 / WIDE_HZ
    edges = period / 4 + period * np.arange(2, RESET_CYCLES + 1)
    pulses = max(most_pulses_per_cycle(t, _column(wave, name), level, edges) for name in ("v(up)", "v(dn)"))
    return {"pfd_reset_ps": float(np.max(widths)) * 1e12, "pfd_pulses_per_cycle": pulses}, run.cpu_s


def main(corner_name="tt"):
    bench = Bench("pump", cells=CELLS, corner_name=corner_name)
    try:
        figures, dc_cpu = pump_figures(bench)
        reset, reset_cpu = reset_figures(bench)
        choice, kvco, ring_cpu = loop_choice(corner_name)
        enable, enable_cpu = enable_figures(bench, choice.lock_vctl, choice.code)
        dummy, dummy_cpu = dummy_figures(bench, choice.lock_vctl)
        spur, lock_cpu = spur_figures(bench, choice.lock_vctl, kvco, choice.code)
    except measure.MeasurementError as err:
        raise SimulationError(f"pump: {err}") from err
    figures.update(reset)
    figures.update(enable)
    figures.update(dummy)
    figures.update(spur)
    figures["band"] = choice.band
    figures["secant_gain_per_v"] = choice.gain_per_v
    print(f"pump: cpu {dc_cpu:.1f} s dc, {reset_cpu:.1f} s reset, {ring_cpu:.1f} s ring, {enable_cpu:.1f} s enable, "
          f"{dummy_cpu:.1f} s dummy, {lock_cpu:.1f} s lock", file=sys.stderr)
    return figures
