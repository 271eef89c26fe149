"""Model bench: block fits at this corner, then the linear loop on every channel, then the logic
closed around the real-number model.

Every figure here comes from the model, fitted to this corner's runs of the schematic. The loop
figures (narrow_bw_mhz, narrow_pm_deg, wide_bw_mhz and wide_pm_deg on each channel) come from the
linear loop on each channel's fits (benches/blocks.py), and jitter_ps from the noise budget
(benches/noise_budget.py). The narrow loop's Icp is pump_narrow's as the loop sees it, from its net
charge a reference cycle with the feedback 200 ps late and 200 ps early (blocks.pump_gain). The
relock and monitor figures come from koulock_logic closed around the real-number model
(benches/relock.py) on this corner's parameter set (benches/parameter_sets.py), started warm with
each channel's band and pump code from the calibration of its fit:
- relock_us, the worst of the six channel changes, and relock_us_A_B of each change from A to B
- monitor_count, each count read in lock on every channel
- monitor_lock_flag, on every channel: the monitor's flag in lock
- monitor_offset_flag, on every channel, with the ring 1 % high and 1 % low
Figures printed once a channel, a count or a side share one name, so that every one is judged.

The parameter set takes the bench's own reset pulse and the three channels' calibration runs, which
are the same decks as its own, since every channel calibrates at the logic's prescaler select, P = 4.
It runs the rest.
"""

from concurrent.futures import Future, ThreadPoolExecutor
import sys

import numpy as np

from benches import blocks, calibration, noise_budget, parameter_sets, relock, settling
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError, print_figures
from model import linear

JITTER_CHANNEL = 2
# runs of the parameter set side by side, beside the channel fits
PARAMETER_JOBS = 2
# the top, and the noise decks' cells from their schematics
CELLS = settling.TOP_CELLS + noise_budget.NOISE_CELLS


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Measurements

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

def jitter(bench, params, choice, lock_vctl):
    """The noise budget's figures at 1 GHz, jitter_ps among them."""
    try:
        figures = noise_budget.jitter_at_1ghz(bench, params, choice=choice, lock_vctl=lock_vctl)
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


def parameter_set(corner_name, given=None):
    """This corner's parameter set of the real-number model, from runs of its own and the bench's given
    ones (parameter_sets.Given), and the CPU seconds of its own runs."""
    set_bench = parameter_sets.CountedBench("model", cells=CELLS, corner_name=corner_name,
                                            jobs=PARAMETER_JOBS)
    values = parameter_sets.corner_values(set_bench, given)
    return values, set_bench.counted[0]


def given_runs(reset_s, calibrated, vdd):
    """The bench's runs that the parameter set makes as well: the reset pulse at the window centre, and
    the ring runs of every channel's calibration, once calibrated holds them all.

    Every channel calibrates at the logic's prescaler select, the select of the set's table. Where two
    calibrations ran the same band and vctl, the set's channel's run is taken, then the lower channel's.
    """
    if calibration.LOGIC_PSEL != parameter_sets.TABLE_PSEL:
        raise SimulationError("the calibration runs at another prescaler select than the set's table")
    order = [parameter_sets.SET_CHANNEL] + [c for c in range(len(calibrated)) if c != parameter_sets.SET_CHANNEL]

    def rings():
        merged = {}
        for channel in order:
            for key, hz in calibration_rings(calibrated[channel].result(), vdd).items():
                merged.setdefault(key, hz)
        return merged

    return parameter_sets.Given(reset_width=reset_s, rings=rings)


def logic_runs(bench, values, fits):
    """The logic around the model on this corner's set, each channel on its fit's band and code."""
    codes = [(choice.band, choice.code) for choice, *_ in fits]
    header = parameter_sets.corner_header(bench.corner.name, values) + [
        "The model bench's runs of the logic take each channel's band and code from the calibration of its "
        "fit: " + ", ".join(f"channel {c} band {band} code {code}" for c, (band, code) in enumerate(codes)) + ".",
        "The reset pulse and the table points that the channels' calibrations measured are "
        "the model bench's own runs of the same decks."]
    folder = bench.folder / "logic"
    parameter_sets.write_set(folder / relock.PARAMETER_FILE, values, header)
    log(f"parameter set written to {folder / relock.PARAMETER_FILE}")
    return relock.run(folder, codes)


def main(corner_name="tt"):
    bench = Bench("model", cells=CELLS, corner_name=corner_name)
    try:
        reset_s = blocks.reset_pulse(bench, calibration.window_centre(bench.corner.vdd))
        # The channels share no run, so they are fitted side by side, and the parameter set beside
        # them. In a fault's reruns, which come last in signoff's queue, this cuts the bench's time on
        # otherwise idle cores. The set takes the reset pulse and the channels' calibration runs from here.
        calibrated = [Future() for _ in blocks.CHANNELS]

        def fit(channel):
            try:
                return blocks.fit_channel(bench, channel, reset_s, calibrated[channel].set_result)
            except BaseException as err:
                if not calibrated[channel].done():
                    calibrated[channel].set_exception(err)
                raise

        set_pool = ThreadPoolExecutor(1)
        values = set_pool.submit(parameter_set, corner_name, given_runs(reset_s, calibrated, bench.corner.vdd))
        set_pool.shutdown(wait=False)
        with ThreadPoolExecutor(len(blocks.CHANNELS)) as pool:
            fits = list(pool.map(fit, range(len(blocks.CHANNELS))))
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
    for channel, (choice, vctl, narrow, wide, passives) in enumerate(fits):
        prefix = f"channel{channel}"
        figures.update({
            f"{prefix}_band": choice.band,
            f"{prefix}_code": choice.code,
            f"{prefix}_lock_vctl_v": vctl,
            f"{prefix}_kvco_per_v": narrow.kvco_hz_per_v / narrow.output_hz,
            f"{prefix}_secant_gain_per_v": choice.gain_per_v,
            f"{prefix}_icp_ua": narrow.icp_a * 1e6,
            f"{prefix}_icp_dc_ua": passives["icp_dc_a"] * 1e6,
            f"{prefix}_icp_wide_ua": wide.icp_a * 1e6,
            f"{prefix}_tau_ns": narrow.tau_s * 1e9,
            f"{prefix}_fast_share": narrow.fast_share,
            f"{prefix}_damping": narrow.damping,
            f"{prefix}_filter_r_ohm": narrow.r_ohm,
            f"{prefix}_filter_rs_ohm": passives["rs_ohm"],
            f"{prefix}_filter_c1_pf": narrow.c1_f * 1e12,
            f"{prefix}_filter_c2_pf": narrow.c2_f * 1e12,
            f"{prefix}_filter_wide_c2_pf": wide.c2_f * 1e12,
            f"{prefix}_filter_misfit_pct": passives["misfit"] * 100,
            f"{prefix}_monitor_offset_count_high": monitors[channel].offset_counts["high"],
            f"{prefix}_monitor_offset_count_low": monitors[channel].offset_counts["low"],
        })
    figures["pfd_reset_ps"] = reset_s * 1e12
    figures["parameter_set_cpu_s"] = set_cpu
    figures["logic_cpu_s"] = logic_cpu
    figures.update(noise_figures)
    return figures
