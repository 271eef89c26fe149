"""Lock indicator bench: duty thresholds, dwell and the bias that feeds it."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

PERIOD = 4e-9
EDGE = 50e-12
WINDOW = 2e-6
PRESET = 20e-9
SETTLE = 400e-9
DUTIES = [5, 10, 15, 20, 25, 30, 35, 40, 45, 50]
# Each threshold is then found to 1 % between the last two coarse duties
FINE_STEP = 1
DWELL_DUTY = 6
# The pulse edges already force about 40 points a cycle. On the schematic at tt, dwell_ns
# read 168.93 with a 200 ps limit and 168.89 with 400 ps, and the other figures matched.
MAXIMUM_STEP = "400p"
BIAS_LOADS = ["line", "indicator", "converter", "output"]


def kit_fet(name, kind, drain, gate, source, bulk, width, length):
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} W={width} L={length} nf=1 "
            f"ad={width * 0.29:g} as={width * 0.29:g} pd={2 * (width + 0.29):g} ps={2 * (width + 0.29):g} "
            f"nrd={0.29 / width:g} nrs={0.29 / width:g} sa=0 sb=0 sd=0 mult=1")


def inverter(name, output, input_node):
    return "\n".join([kit_fet(f"{name}p", "pfet_01v8", output, input_node, "vdd", "vdd", 2, 0.15),
                      kit_fet(f"{name}n", "nfet_01v8", output, input_node, "0", "0", 1, 0.15)])


def driver(name, source_node, output):
    """300 Ohm source and a kit inverter pair, about 50 ps edges."""
    return "\n".join([f"R{name} {source_node} {name}_in 300",
                      inverter(f"{name}a", f"{name}_mid", f"{name}_in"),
                      inverter(f"{name}b", output, f"{name}_mid")])


def pulse_train(name, plus, minus, duty_pct, start, stop):
    """Pulses of duty_pct at 250 MHz from start until stop, 50 ps edges."""
    count = int(round((stop - start) / PERIOD))
    width = duty_pct / 100 * PERIOD - EDGE
    return (f"V{name} {plus} {minus} pulse(0 {{vdd}} {start:.6e} {EDGE:g} {EDGE:g} {width:.6e} "
            f"{PERIOD:g} {count})")


def indicator_deck(up_duty, dn_duty, duty_start, stop):
    """Bias, indicator, drivers and loads, with force_wide high for the first PRESET.

    A pulsed input comes through a kit inverter pair. An input held low and force_wide
    come through 300 Ohm alone, which saves eight devices in every run.
    """
    lines = ["Vsupply vdd 0 {vdd}",
             "Xbias line_bias indicator_bias converter_bias output_bias vdd 0 beta_bias"]
    for load in BIAS_LOADS:
        if load == "indicator":
            lines.append("Vindicator indicator_bias indicator_in 0")
            continue
        lines.append(f"V{load} {load}_bias {load}_load 0")
        lines.append(kit_fet(f"{load}_load", "pfet_01v8", f"{load}_load", f"{load}_load", "vdd", "vdd", 10, 1))
    for signal, duty in (("up", up_duty), ("dn", dn_duty)):
        if duty > 0:
            lines.append(pulse_train(f"{signal}_source", f"{signal}_source", "0", duty, duty_start, stop))
            lines.append(driver(f"{signal}_driver", f"{signal}_source", signal))
        else:
            lines.append(f"V{signal}_source {signal}_source 0 0")
            lines.append(f"R{signal}_source {signal}_source {signal} 300")
    lines.append(f"Vforce_source force_source 0 pwl(0 {{vdd}} {PRESET:.6e} {{vdd}} {PRESET + 2 * EDGE:.6e} 0)")
    lines.append("Rforce_source force_source force_wide 300")
    lines.append("Xindicator up dn force_wide indicator_in wide vdd 0 lock_indicator")
    lines.append("* next stage's input")
    lines.append(inverter("wide_load", "wide_b", "wide"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {stop:.6e} 0 {MAXIMUM_STEP}",
              "wrdata wave.txt v(wide) v(force_wide) v(up) v(dn) i(vline) i(vindicator) i(vconverter) i(voutput)",
              ".endc"]
    return "\n".join(lines)


def startup_deck():
    """Two copies of beta_bias: one powered up from 0 V, one with every node starting at vdd."""
    lines = ["Vsupply vdd 0 {vdd}", "Vramp ramp 0 pwl(0 0 200n {vdd})"]
    preset = []
    for copy, supply in (("zero", "ramp"), ("high", "vdd")):
        lines.append(f"X{copy} {copy}_line {copy}_indicator {copy}_converter {copy}_output {supply} 0 beta_bias")
        for load in BIAS_LOADS:
            lines.append(f"V{copy}_{load} {copy}_{load} {copy}_{load}_load 0")
            lines.append(kit_fet(f"{copy}_{load}_load", "pfet_01v8", f"{copy}_{load}_load",
                                 f"{copy}_{load}_load", supply, supply, 10, 1))
            if copy == "high":
                preset += [f"v({copy}_{load})={{vdd}}", f"v({copy}_{load}_load)={{vdd}}"]
    preset += [f"v(xhigh.{node})={{vdd}}" for node in ("vbn", "vbp", "vr", "start")]
    lines.append(".ic " + " ".join(preset))
    vectors = " ".join(f"i(v{copy}_{load})" for copy in ("zero", "high") for load in BIAS_LOADS)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "tran 1n 2u 0 10n uic",
              f"wrdata wave.txt {vectors}", ".endc"]
    return "\n".join(lines)


# measurements

def event_time(t, v, level, edge, start, stop):
    """First crossing of level on edge in (start, stop], or None."""
    times = measure.crossings(t, v, level, edge)
    times = times[(times > start) & (times <= stop)]
    return float(times[0]) if times.size else None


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
    stop = PRESET + WINDOW + 5e-9
    run = bench.run(f"handover_{duty:02d}", indicator_deck(duty, 0, PRESET, stop))
    wave = run.wave()
    level = bench.corner.vdd / 2
    t = wave["time"]
    release = measure.crossings(t, wave["v(force_wide)"], level, "fall")
    if release.size == 0 or np.interp(release[0], t, wave["v(wide)"]) <= level:
        raise MeasurementError(f"handover at {duty} %: force_wide did not preset wide")
    fall = event_time(t, wave["v(wide)"], level, "fall", release[0], release[0] + WINDOW)
    log(f"handover {duty} %: fall {'none' if fall is None else f'{(fall - release[0]) * 1e9:.0f} ns'}")
    return None if fall is None else fall - release[0]


def return_window(bench, duty):
    """Starting narrow, time from the duty step to wide rising, or None within WINDOW."""
    stop = SETTLE + WINDOW + 5e-9
    run = bench.run(f"return_{duty:02d}", indicator_deck(duty, 0, SETTLE, stop))
    wave = run.wave()
    level = bench.corner.vdd / 2
    t = wave["time"]
    if np.interp(SETTLE, t, wave["v(wide)"]) >= level:
        raise MeasurementError(f"return at {duty} %: wide still high after {SETTLE * 1e9:.0f} ns at 0 %")
    rise = event_time(t, wave["v(wide)"], level, "rise", SETTLE, SETTLE + WINDOW)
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


def dwell_run(bench, tag, up_duty, dn_duty):
    stop = 1e-6
    run = bench.run(tag, indicator_deck(up_duty, dn_duty, PRESET, stop))
    wave = run.wave()
    level = bench.corner.vdd / 2
    dwell = dwell_time(wave["time"], wave["v(force_wide)"], wave["v(wide)"], level)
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
            dwell_up = pool.submit(dwell_run, bench, "dwell_up", DWELL_DUTY, 0)
            dwell_dn = pool.submit(dwell_run, bench, "dwell_dn", 0, DWELL_DUTY)
            (dwell, currents), (dwell_dn, _) = dwell_up.result(), dwell_dn.result()
        start = bench.run("startup", startup_deck()).wave()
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
