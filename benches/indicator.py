"""Lock indicator bench: duty thresholds, dwell and the bias that feeds it.

The pulse period, edge, preset and time step, and the dwell, are those of the thresholds run for the
model (benches/blocks.py, model_values), which the step bench and the parameter sets take.
"""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import blocks, measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError, deck

WINDOW = 2e-6
SETTLE = 400e-9
DUTIES = [5, 10, 15, 20, 25, 30, 35, 40, 45, 50]
# Each threshold is then found to 1 % between the last two coarse duties
FINE_STEP = 1
BIAS_LOADS = ["line", "indicator", "converter", "output", "ring"]


def indicator_deck(vdd, pulsed, duty, duty_start, stop):
    """Bias and indicator, duty % pulses on pulsed (up or dn) from duty_start, force_wide high for its preset."""
    body = deck(f"indicator_{pulsed}_pulses", supply=vdd, period=blocks.INDICATOR_PERIOD, edge=blocks.INDICATOR_EDGE,
                duty=duty, duty_start=duty_start, pulses=round((stop - duty_start) / blocks.INDICATOR_PERIOD),
                preset=blocks.INDICATOR_PRESET)
    return body + blocks.indicator_control(f"20p {stop:.6e} 0 {blocks.INDICATOR_MAXIMUM_STEP}",
                                           ["v(wide)", "v(force_wide)", "v(up)", "v(dn)", "i(vline)", "i(vindicator)",
                                            "i(vconverter)", "i(voutput)", "i(vring)"])


def startup_deck(vdd):
    """Two copies of beta_bias: one powered up from 0 V, one with every node starting at vdd."""
    vectors = [f"i(v{copy}_{load})" for copy in ("zero", "high") for load in BIAS_LOADS]
    return deck("indicator_startup", supply=vdd) + blocks.indicator_control("1n 2u 0 10n uic", vectors)


# measurements

def highest_duty_with_event(results):
    """Highest duty whose window showed the event. results maps duty to a time or None."""
    hits = [duty for duty, time in results.items() if time is not None]
    if not hits:
        raise MeasurementError(f"no swept duty showed the event: {sorted(results)}")
    return max(hits)


def lowest_duty_with_event(results):
    hits = [duty for duty, time in results.items() if time is not None]
    if not hits:
        raise MeasurementError(f"no swept duty showed the event: {sorted(results)}")
    return min(hits)


def window_mean(t, v, start, stop):
    """Time-weighted mean of v over start..stop."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) < 0):
        raise MeasurementError(f"garbled waveform: time {t.shape}, values {v.shape}")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start}..{stop} lies outside the record {t[0]}..{t[-1]}")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def spread_pct(values):
    """Worst deviation of a value from the mean of all, in % of the mean."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"need two or more finite values, got {values}")
    mean = values.mean()
    if mean <= 0:
        raise MeasurementError(f"mean {mean} is not positive")
    return float(np.max(np.abs(values - mean)) / mean * 100)


def sink_currents(wave, prefix, start, stop):
    """Mean sink current of each bias output in uA. The ammeters read the current into the sink as negative."""
    names = ["time"] + [f"i(v{prefix}{load})" for load in BIAS_LOADS]
    missing = [name for name in names if name not in wave]
    if missing:
        raise MeasurementError(f"waveform lacks {missing}")
    return [-1e6 * window_mean(wave["time"], wave[name], start, stop) for name in names[1:]]


# runs

def log(text):
    print(f"indicator: {text}", file=sys.stderr, flush=True)


def handover_window(bench, duty):
    """Starting wide, time from force_wide falling to wide falling at duty, or None within WINDOW."""
    stop = blocks.INDICATOR_PRESET + WINDOW + 5e-9
    run = bench.run(f"handover_{duty:02d}", indicator_deck(bench.corner.vdd, "up", duty, blocks.INDICATOR_PRESET, stop))
    wave = run.wave()
    level = bench.corner.vdd / 2
    t = wave["time"]
    release = measure.crossings(t, wave["v(force_wide)"], level, "fall")
    if release.size == 0 or np.interp(release[0], t, wave["v(wide)"]) <= level:
        raise MeasurementError(f"handover at {duty} %: force_wide did not preset wide")
    fall = blocks.event_time(t, wave["v(wide)"], level, "fall", release[0], release[0] + WINDOW)
    log(f"handover {duty} %: fall {'none' if fall is None else f'{(fall - release[0]) * 1e9:.0f} ns'}")
    return None if fall is None else fall - release[0]


def return_window(bench, duty):
    """Starting narrow, time from the duty step to wide rising, or None within WINDOW."""
    stop = SETTLE + WINDOW + 5e-9
    run = bench.run(f"return_{duty:02d}", indicator_deck(bench.corner.vdd, "up", duty, SETTLE, stop))
    wave = run.wave()
    level = bench.corner.vdd / 2
    t = wave["time"]
    if np.interp(SETTLE, t, wave["v(wide)"]) >= level:
        raise MeasurementError(f"return at {duty} %: wide still high after {SETTLE * 1e9:.0f} ns at 0 %")
    rise = blocks.event_time(t, wave["v(wide)"], level, "rise", SETTLE, SETTLE + WINDOW)
    log(f"return {duty} %: rise {'none' if rise is None else f'{(rise - SETTLE) * 1e9:.0f} ns'}")
    return None if rise is None else rise - SETTLE


def fine_duties(coarse, hit, descending):
    """Duties in 1 % steps strictly between the coarse hit and the coarse duty swept before it."""
    coarse = sorted(coarse, reverse=descending)
    if hit not in coarse:
        raise MeasurementError(f"{hit} % is not a coarse duty")
    index = coarse.index(hit)
    if index == 0:
        return []
    before = coarse[index - 1]
    step = -FINE_STEP if descending else FINE_STEP
    return list(range(before + step, hit, step))


def sweep(window, descending):
    """Coarse duties until the first event, then 1 % steps back towards the last duty without one."""
    results = {}
    for duty in sorted(DUTIES, reverse=descending):
        results[duty] = window(duty)
        if results[duty] is not None:
            break
    else:
        return results
    for duty in fine_duties(DUTIES, duty, descending):
        results[duty] = window(duty)
        if results[duty] is not None:
            break
    return results


def handover_sweep(bench):
    """Descending from 50 %: the first duty whose window falls is the highest."""
    return sweep(lambda duty: handover_window(bench, duty), descending=True)


def return_sweep(bench):
    """Ascending from 5 %: the first duty whose window rises is the lowest."""
    return sweep(lambda duty: return_window(bench, duty), descending=False)


def dwell_run(bench, pulsed):
    """Dwell and bias currents with blocks.DWELL_DUTY pulses on pulsed (up or dn)."""
    stop = 1e-6
    tag = f"dwell_{pulsed}"
    run = bench.run(tag, indicator_deck(bench.corner.vdd, pulsed, blocks.DWELL_DUTY, blocks.INDICATOR_PRESET, stop))
    wave = run.wave()
    level = bench.corner.vdd / 2
    dwell = blocks.dwell_time(wave["time"], wave["v(force_wide)"], wave["v(wide)"], level)
    currents = sink_currents(wave, "", stop - 200e-9, stop)
    log(f"{tag}: dwell {dwell * 1e9:.1f} ns, bias {', '.join(f'{value:.2f}' for value in currents)} uA")
    return dwell, currents


def main(corner_name):
    bench = Bench("indicator", cells=["beta_bias", "lock_indicator"], corner_name=corner_name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with ThreadPoolExecutor(2) as pool:
            handover = pool.submit(handover_sweep, bench)
            returning = pool.submit(return_sweep, bench)
            handover, returning = handover.result(), returning.result()
            dwell_up = pool.submit(dwell_run, bench, "up")
            dwell_dn = pool.submit(dwell_run, bench, "dn")
            (dwell, currents), (dwell_dn, _) = dwell_up.result(), dwell_dn.result()
        start = bench.run("startup", startup_deck(bench.corner.vdd)).wave()
        startup_zero = np.mean(sink_currents(start, "zero_", 1.8e-6, 2e-6))
        startup_high = np.mean(sink_currents(start, "high_", 1.8e-6, 2e-6))
        figures = {
            "handover_duty_pct": highest_duty_with_event(handover),
            "return_duty_pct": lowest_duty_with_event(returning),
            "dwell_ns": dwell * 1e9,
            "dwell_dn_ns": dwell_dn * 1e9,
            "bias_ua": float(np.mean(currents)),
            "bias_spread_pct": spread_pct(currents),
            "startup_zero_ua": float(startup_zero),
            "startup_vdd_ua": float(startup_high),
        }
    except MeasurementError as err:
        raise SimulationError(f"indicator at {bench.corner.name}: {err}") from err
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    # Run.cpu_s mixes runs that overlap, so the bench's own total is logged
    log(f"{bench.corner.name}: cpu {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.0f} s")
    return figures
