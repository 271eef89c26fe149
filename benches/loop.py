"""Closed-loop bench at channel 2 (1 GHz) in the specification's two-run form.

The settling run (benches/settling.py) keeps every block on transistors except the ring, its
converters and the prescaler, and co-simulates the control logic (benches/settling_logic.py). It
starts with vctl 3 % off frequency and the logic in reset. The logic is released warm, takes the
channel's stored codes and a control write through its register port, and acquires: it enables the
pumps and forces wide itself. The run goes through acquisition, handover and narrow settling until
the loop is at rest. The line run, which carries the reference side's control into it and its state
into the transistor run, and the alignment runs are benches/alignment.py.
The transistor run takes ten reference cycles on transistors alone, started where the top's own
ring runs at 1 GHz with a 200 ps reference phase offset and the narrow PFD idle. A first run of a few
ns reads both first edges and moves divider8 so that the offset holds. Its first correction must have
the right sign and exceed the ring's own walk, and its charge is printed against the charge its PFD
pulses ask for.
The same ten cycles with pumps_off high run beside it and must fail the correction judge.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import blocks, measure, settling, settling_logic
from benches.alignment import (ALIGNMENT_STOP, DIVIDER_LEAD, FIRST_EDGE_MARGIN, LINE_FIRST_RISE, first_edges,
                               line_lock, line_state, pfd_idle, state_at, state_writes, steady_edge)
from benches.measure import MeasurementError
from benches.settling import REFERENCE_PERIOD
from benches.sim import Bench, SimulationError

CHANNEL = 2

# settling run
SETTLING_TIME = 1.0e-6
START_OFFSET = 0.03
# The logic raises force_wide after the fifth reference edge from its release, at 130.5 ns
# (benches/settling_logic.py), and the loop comes to rest within the 0.87 us left at every corner.
EXTRA_PERIODS = 24
CHUNK_PERIODS = 12

# transistor run
PHASE_OFFSET = 200e-12
MEASURED_CYCLES = 10
# The ring's period moves by percents with a coarse step: the ring fit and the transistor runs share this one.
STEP = 20e-12
# alignment run: the replica bias settles over 40 ns from the ring's kick
ALIGNMENT_SETTLE = 60e-9
# First correction: charge window around divider8's first edge
CHARGE_BEFORE = 0.2e-9
CHARGE_AFTER = 6e-9
# The correction must exceed the ring's walk and this, a tenth of the offset.
CORRECTION_FLOOR_PS = 20.0


# ring and dividers, taken from the alignment run
RING_PREFIXES = ("xchip.xring.", "xchip.xconverter.", "xchip.xoutput.", "xchip.xprescaler.", "xchip.xdivider.",
                 "xchip.xmonitor.")
RING_NETS = ("xchip.ring_p", "xchip.ring_n", "xchip.ring_clk", "clk_out", "xchip.prescaled", "xchip.divided",
             "mon_clk")

TRANSISTOR_SIGNALS = ["v(xchip.vctl)", "v(wide)", "v(clk_out)", "v(xchip.ring_clk)", "v(mon_clk)",
                      "v(xchip.ref_retimed)", "v(xchip.divided)", "v(xchip.up_narrow)", "v(xchip.dn_narrow)",
                      "v(xchip.prescaled)", "i(v.xchip.vnarrow_current)", "i(vsupply_chip)"]


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Settling run

def settling_chain(bench, fit, line_control):
    """The settling run from 3 % below the target with the line near lock and the logic in reset.

    Returns the joined record, the rest judge, the runs' CPU time, the extra periods and the logic's
    figures from the first run.
    """
    vdd = bench.corner.vdd
    start_vctl = fit.vctl_for(fit.target_hz * (1 - START_OFFSET))
    start = settling.lock_start(start_vctl, line_control, indicator_cap=0.0)
    pins = settling_logic.pins_body(bench.corner, CHANNEL, fit.band, fit.code, start.reference_rise)
    record, judged, runs, extra = settling.run_to_rest(bench, fit, "settling", start, SETTLING_TIME,
                                                       extra_periods=EXTRA_PERIODS, chunk_periods=CHUNK_PERIODS,
                                                       first_pins=pins, first_signals=settling_logic.SIGNALS)
    wave = {**runs[0].wave("settling.txt"), **runs[0].wave("logic.txt")}
    release = settling_logic.release_time(start.reference_rise)
    logic = logic_run_figures(wave, vdd, fit, release)
    return record, judged, sum(run.cpu_s for run in runs), extra, logic


def logic_run_figures(wave, vdd, fit, release):
    """The logic's figures in the co-simulated run, and its outputs at the run's end held as a continuation holds them.

    The time steps across the crossings of ref_clk, mon_clk and wide bound the lag that the adc
    bridges give each edge.
    """
    figures = settling_logic.logic_figures(wave, vdd, release)
    end = float(wave["time"][-1])
    code = settling_logic.code_at(wave, vdd, [f"v(code{k})" for k in range(7)], end)
    controls = {name: settling_logic.code_at(wave, vdd, [f"v({name})"], end)
                for name in ("pumps_off", "align", "force_wide", "preset0", "preset1", "dll_hold")}
    expected = {"pumps_off": 0, "align": 1, "force_wide": 0, "preset0": 0, "preset1": 0, "dll_hold": 0}
    if code != fit.code or controls != expected:
        raise SimulationError(f"the logic ends its run with pump code {code} and {controls}, where a continuation "
                              f"holds pump code {fit.code} and {expected}")
    for name in ("ref_clk", "mon_clk", "wide"):
        steps = settling_logic.crossing_steps(wave["time"], wave[f"v({name})"], vdd / 2)
        figures[f"{name}_step_max_ps"] = float(np.max(steps)) * 1e12
        figures[f"{name}_step_median_ps"] = float(np.median(steps)) * 1e12
    return figures


# Alignment run

def transistor_body(bench, fit, reference_text, values, stop, pumps_off, record, keep_from=0.0, guess=None):
    """The whole top on transistors from values, with guess as its operating point's first guess.

    The run writes its operating point to op.txt for the runs after it.
    """
    vdd = bench.corner.vdd
    return f"""
{settling.top_body(vdd, fit.band, fit.code, fit.prescale, pumps_off=pumps_off)}
* reference
{reference_text.strip()}
.include {settling.TOP}
{settling.initial_conditions(values)}
{settling.nodesets(guess) if guess else ""}
.control
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:g} {keep_from:g} {STEP:g}
wrdata {record}
{settling.OPERATING_POINT_WRITES}
.endc
"""


def ring_counting(wave, vdd):
    """The ring's frequency after its replica bias has settled, and a divider8 edge in steady counting."""
    t = wave["time"]
    ring = measure.crossings(t, wave["v(xchip.ring_clk)"], vdd / 2, "rise")
    ring = ring[ring > ALIGNMENT_SETTLE]
    if ring.size < 10:
        raise SimulationError(f"only {ring.size} ring edges after the alignment run's settling")
    divided = measure.crossings(t, wave["v(xchip.divided)"], vdd / 2, "rise")
    prescaled = measure.crossings(t, wave["v(xchip.prescaled)"], vdd / 2, "rise")
    return (ring.size - 1) / (ring[-1] - ring[0]), steady_edge(divided, prescaled)


def ring_state_names(header):
    """The ring's and dividers' nodes among a wrdata header's names."""
    names = [name for name in header if "#" not in name and name != "time"
             and (name in RING_NETS or name.startswith(RING_PREFIXES))]
    missing = [net for net in RING_NETS if net not in names]
    if missing:
        raise SimulationError(f"alignment run has no {', '.join(missing)}")
    return names


def alignment(bench, fit, line_control):
    """vctl where the top's own ring runs at the target, and the ring's and dividers' state there.

    A first run at the table's lock voltage measures the top's ring with the pumps off, and vctl is
    moved by the table's slope to the target. It also lists the nodes of the ring and dividers. A
    second run at that vctl measures the ring again, finds a divider8 edge in steady counting and
    writes those nodes throughout, so the state a little before that edge comes from the same run.
    divider8's count from the operating point depends on vctl, so the edge is found at the start vctl itself.
    """
    vdd = bench.corner.vdd
    guess = fit.lock_vctl
    values = {settling.VCTL: guess, settling.FILTER_C1: guess, settling.LINE_CONTROL: line_control,
              settling.INDICATOR_CAP: 0.0, "xchip.ring_p": vdd, "xchip.ring_n": guess}
    source = settling.reference_pwl(vdd, LINE_FIRST_RISE, ALIGNMENT_STOP)
    record = "align.txt v(xchip.divided) v(xchip.prescaled) v(xchip.ring_clk)"
    # every node's name, from the last 40 ps of the run
    names_text = (f"{record}\nlet cut-tstart = {ALIGNMENT_STOP - 40e-12:g}\nlet cut-tstop = {ALIGNMENT_STOP:g}\n"
                  "cutout\nwrdata names.txt all")
    first = bench.run("align", transistor_body(bench, fit, source, values, ALIGNMENT_STOP, True, names_text))
    guess_hz, _ = ring_counting(first.wave("align.txt"), vdd)
    names = ring_state_names(first.wave("names.txt"))
    vctl = guess + (fit.target_hz - guess_hz) / fit.slope(guess)

    values.update({settling.VCTL: vctl, settling.FILTER_C1: vctl, "xchip.ring_n": vctl})
    operating = settling.operating_point(first.folder / "op.txt", values)
    second = bench.run("align_start", transistor_body(bench, fit, source, values, ALIGNMENT_STOP, True,
                                                      f"{record}\n{state_writes(names)}", guess=operating))
    hz, edge = ring_counting(second.wave("align.txt"), vdd)
    instant = edge - DIVIDER_LEAD
    log(f"alignment: top's ring at {guess_hz / 1e6:.3f} MHz at {guess:.4f} V "
        f"({(guess_hz / fit.target_hz - 1) * 1e6:.0f} ppm), at {hz / 1e6:.3f} MHz at {vctl:.4f} V "
        f"({(hz / fit.target_hz - 1) * 1e6:.0f} ppm), state kept at {instant * 1e9:.3f} ns")

    cpu = first.cpu_s + second.cpu_s
    return {"vctl": vctl, "ring_hz": hz, "edge": edge, "run": second, "names": names,
            "lead": float(edge - instant), "cpu_s": cpu}


# Transistor runs


def lead_shift(retimed, divided, offset=PHASE_OFFSET):
    """How much later divider8 must start for the first retimed edge to come offset after its first edge."""
    values = np.array([retimed, divided, offset], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"first edges must be finite: {values}")
    moved = float(retimed - divided - offset)
    # the ring and dividers are taken from the alignment run, DIVIDER_LEAD before an edge
    if not abs(moved) < DIVIDER_LEAD / 2:
        raise MeasurementError(f"the retimed edge comes {(retimed - divided) * 1e12:.0f} ps after divider8's, "
                               f"too far from {offset * 1e12:.0f} ps to move divider8")
    return moved


def transistor_start(aligned, line, vdd, lead):
    """.ic values of the transistor run: the ring and dividers lead before a divider8 edge, the PFD idle."""
    values = {settling.VCTL: aligned["vctl"], settling.FILTER_C1: aligned["vctl"], settling.INDICATOR_CAP: 0.0}
    values.update(line)
    values.update(state_at(aligned["run"], aligned["names"], aligned["edge"] - lead))
    for net in ("xchip.ref_retimed", "xchip.divided"):
        if not values[net] < vdd / 2:
            raise SimulationError(f"{net} starts high at {values[net]:.3f} V, where the idle PFD needs it low")
    values.update(pfd_idle(vdd))
    return values


def placed_lead(bench, fit, aligned, line, rise):
    """divider8's lead that puts the first retimed edge PHASE_OFFSET after divider8's first edge.

    The line run keeps its record at up to 100 ps steps, so the retimed edge lands some tens of ps off
    the line run's own reading. A first run of a few ns from the start reads both first edges, and the
    ring and dividers are taken that much earlier or later in the alignment run.
    """
    vdd = bench.corner.vdd
    lead = aligned["lead"]
    stop = lead + FIRST_EDGE_MARGIN
    signals = "v(xchip.ref_retimed) v(xchip.divided) v(xchip.up_narrow) v(xchip.dn_narrow)"
    values = transistor_start(aligned, line, vdd, lead)
    guess = settling.operating_point(aligned["run"].folder / "op.txt", values)
    run = bench.run("first_edges", transistor_body(bench, fit, settling.reference_pwl(vdd, rise, stop), values, stop,
                                                   False, f"first.txt {signals}", guess=guess))
    wave = run.wave("first.txt")
    for name in ("v(xchip.up_narrow)", "v(xchip.dn_narrow)"):
        if not wave[name][0] < vdd / 2:
            raise SimulationError(f"{name} starts high: the narrow PFD did not start idle")
    retimed, divided = first_edges(wave, vdd)
    moved = lead_shift(retimed, divided)
    log(f"first run: retimed edge at {retimed * 1e9:.4f} ns, divider8 at {divided * 1e9:.4f} ns, divider8 moved "
        f"by {moved * 1e12:.1f} ps, {run.cpu_s:.0f} CPU s")
    return lead + moved, moved, run


def transistor_run(bench, fit, aligned, line, rise, lead, pumps_off, first):
    """Ten reference cycles on transistors from the alignment state, the reference PHASE_OFFSET late.

    The operating point starts from the first run's.
    """
    vdd = bench.corner.vdd
    values = transistor_start(aligned, line, vdd, lead)
    guess = settling.operating_point(first.folder / "op.txt", values)
    stop = lead + MEASURED_CYCLES * REFERENCE_PERIOD + 2e-9
    tag = "pumps_off" if pumps_off else "transistor"
    run = bench.run(tag, transistor_body(bench, fit, settling.reference_pwl(vdd, rise, stop), values, stop,
                                         pumps_off, f"{tag}.txt {' '.join(TRANSISTOR_SIGNALS)}", guess=guess))
    log(f"{tag} run: {len(values)} nodes set, {run.cpu_s:.0f} CPU s")
    return run, run.wave(f"{tag}.txt")


def cycle_figures(wave, vdd, divide):
    """Ring cycles per divider8 cycle, phase errors and frequency over the measured cycles."""
    t = wave["time"]
    half = vdd / 2
    divided = measure.crossings(t, wave["v(xchip.divided)"], half, "rise")
    if divided.size < MEASURED_CYCLES + 1:
        raise MeasurementError(f"only {divided.size} divider8 edges in the transistor run")
    divided = divided[:MEASURED_CYCLES + 1]
    start, stop = divided[0], divided[-1]
    ring = measure.crossings(t, wave["v(xchip.ring_clk)"], half, "rise")
    monitor = measure.crossings(t, wave["v(mon_clk)"], half, "rise")
    output = measure.crossings(t, wave["v(clk_out)"], half, "rise")
    output = output[(output >= start) & (output <= stop)]
    if output.size < 3:
        raise MeasurementError("clk_out does not toggle in the transistor run")
    retimed = measure.crossings(t, wave["v(xchip.ref_retimed)"], half, "rise")
    retimed = retimed[(retimed > start - REFERENCE_PERIOD / 2) & (retimed < stop + REFERENCE_PERIOD / 2)]
    return {
        "divided": divided,
        "counts": np.histogram(ring, bins=divided)[0],
        "monitor_counts": np.histogram(monitor, bins=divided)[0],
        "frequency_error_ppm": ((output.size - 1) / (output[-1] - output[0]) / (divide * settling.REFERENCE_HZ) - 1) * 1e6,
        "phase_error_ps": measure.phase_error(retimed, divided) * 1e12,
    }


def supply_power(wave, vdd, start, stop):
    """Mean power drawn from the chip's supply between start and stop, in mW."""
    t = wave["time"]
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples in the power window")
    current = wave["i(vsupply_chip)"][window]
    return float(-np.trapezoid(current, t[window]) / (t[window][-1] - t[window][0]) * vdd * 1e3)


def first_correction(wave, vdd, first_edge, icp):
    """Charge of the narrow pump's first correction and the charge its PFD pulses ask for, in fC.

    The charge is integrated through the zero-volt source at the pump's output over the window
    around divider8's first edge, positive into vctl. The pulses ask for Icp (in A, the pump's own
    current at the corner) times dn's width less up's.
    """
    if not (np.isfinite(icp) and icp > 0):
        raise MeasurementError(f"Icp must be a positive current, not {icp}")
    t = wave["time"]
    start, stop = first_edge - CHARGE_BEFORE, first_edge + CHARGE_AFTER
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"charge window {start:.3g}..{stop:.3g} s lies outside the record")
    window = (t >= start) & (t <= stop)
    charge = float(np.trapezoid(wave["i(v.xchip.vnarrow_current)"][window], t[window]))
    half = vdd / 2
    width = (measure.time_above(t, wave["v(xchip.dn_narrow)"], half, start, stop)
             - measure.time_above(t, wave["v(xchip.up_narrow)"], half, start, stop))
    return charge * 1e15, icp * width * 1e15, width * 1e12


def corrected(error_ps, walk_ps):
    """The first correction of a leading feedback: right sign and larger than the walk.

    The feedback starts leading (negative error), so dn must source charge into vctl, which slows the
    ring, and the first cycle's change of error, less the ring's own walk a cycle, must exceed both
    the walk and a floor.
    """
    error_ps = np.asarray(error_ps, dtype=float)
    if error_ps.size < 2 or not np.all(np.isfinite(error_ps)):
        raise MeasurementError("need two cycles to judge the correction")
    if not np.isfinite(walk_ps):
        raise MeasurementError("walk must be finite")
    correction = error_ps[1] - error_ps[0] - walk_ps
    return bool(error_ps[0] < 0 and correction > max(abs(walk_ps), CORRECTION_FLOOR_PS))


def charge_ratio(charge_fc, asked_fc):
    """The first correction's charge over the charge its PFD pulses ask for.

    The rows hold it within 25 % of one. A dead pump reads near zero and a pump at half current near a half.
    """
    if not (np.isfinite(charge_fc) and np.isfinite(asked_fc)):
        raise MeasurementError("charges must be finite")
    if not asked_fc > 0:
        raise MeasurementError(f"the PFD asked for {asked_fc:.3g} fC, so there is no correction to judge")
    return float(charge_fc / asked_fc)


def main(corner_name):
    bench = Bench("loop", settling.TOP_CELLS, settling.TOP_LEVELS, corner_name, jobs=1)
    vdd = bench.corner.vdd
    divide = settling.DIVIDES[CHANNEL]
    with ThreadPoolExecutor(2) as pool:
        line_job = pool.submit(line_lock, bench)
        fit_job = pool.submit(settling.fit, bench, CHANNEL)
        line_control, line_wave, line_cpu = line_job.result()
        fit = fit_job.result()

    # The transistor chain needs no result of the settling run, so the two run side by side.
    def transistor_chain():
        aligned = alignment(bench, fit, line_control)
        line, rise = line_state(line_wave, vdd, aligned["lead"] + PHASE_OFFSET)
        lead, moved, first = placed_lead(bench, fit, aligned, line, rise)
        aligned.update({"moved": moved, "first_cpu_s": first.cpu_s})
        with ThreadPoolExecutor(2) as pool:
            pumped = pool.submit(transistor_run, bench, fit, aligned, line, rise, lead, False, first)
            idle = pool.submit(transistor_run, bench, fit, aligned, line, rise, lead, True, first)
            # Icp of pump_narrow at the code and the start's vctl, for the charge that the pulses ask
            icp, _ = blocks.pump_currents(bench, CHANNEL, fit.code, aligned["vctl"])
            return aligned, icp, pumped.result(), idle.result()

    with ThreadPoolExecutor(2) as pool:
        settling_job = pool.submit(settling_chain, bench, fit, line_control)
        transistor_job = pool.submit(transistor_chain)
        record, judged, settling_cpu, extra, logic = settling_job.result()
        aligned, icp, (pumped_run, pumped_wave), (idle_run, idle_wave) = transistor_job.result()

    settle = settling.settling_figures(record, vdd, CHANNEL)
    log(f"settling run: handover at {settle['handover_us']:.3f} us, frequency error "
        f"{settle['frequency_error_ppm']:.0f} ppm, phase error over the last {settling.REST_CYCLES} cycles "
        f"{np.round(judged.errors_ps, 1)} ps, drift {judged.drift_ps:.2f} ps a cycle, wide duty "
        f"{settle['wide_duty_pct']:.1f} %, {'at rest' if judged.at_rest else 'NOT at rest'}")
    log(f"logic: force_wide rose {logic['force_periods']:.2f} reference periods after rst_n's release, on "
        f"reference edge {logic['force_edges']}; locked {'rose on edge ' + str(logic['locked_edges']) if logic['locked'] else 'did not rise'}; "
        f"wide low for the last {logic['wide_low_edges']} of {logic['run_edges']} edges; time step across ref_clk's "
        f"crossings {logic['ref_clk_step_median_ps']:.1f} ps median, {logic['ref_clk_step_max_ps']:.1f} ps at most")
    figures = {
        "settled": int(judged.at_rest),
        "static_phase_ps": abs(judged.mean_ps),
        "settling_drift_ps": judged.drift_ps,
        "settling_extra_periods": extra,
        "wide_duty_pct": settle["wide_duty_pct"],
        "handover_us": settle["handover_us"],
        "frequency_error_ppm": settle["frequency_error_ppm"],
        "band": fit.band,
        "pump_code": fit.code,
        "kvco_per_v": fit.gain_per_v,
        "control_time_constant_ns": fit.time_constant_s * 1e9,
        "start_vctl": aligned["vctl"],
        "start_frequency_error_ppm": (aligned["ring_hz"] / fit.target_hz - 1) * 1e6,
        "fit_cpu_s": fit.cpu_s,
        "line_cpu_s": line_cpu,
        "settling_cpu_s": settling_cpu,
        "logic_force_edges": logic["force_edges"],
        "logic_force_periods": logic["force_periods"],
        "logic_locked": logic["locked"],
        "logic_wide_low_edges": logic["wide_low_edges"],
        "logic_run_edges": logic["run_edges"],
        **{f"logic_{name}_step_{kind}_ps": logic[f"{name}_step_{kind}_ps"]
           for name in ("ref_clk", "mon_clk", "wide") for kind in ("max", "median")},
        "alignment_cpu_s": aligned["cpu_s"],
        "first_run_cpu_s": aligned["first_cpu_s"],
        "divider_moved_ps": aligned["moved"] * 1e12,
        "transistor_cpu_s": pumped_run.cpu_s,
        "pumps_off_cpu_s": idle_run.cpu_s,
    }

    if logic["locked"]:
        figures["logic_locked_edges"] = logic["locked_edges"]

    cycles = cycle_figures(pumped_wave, vdd, divide)
    idle_cycles = cycle_figures(idle_wave, vdd, divide)
    walk = settling.drift_per_cycle(idle_cycles["phase_error_ps"])
    charge, asked, width = first_correction(pumped_wave, vdd, cycles["divided"][0], icp)
    idle_charge, idle_asked, idle_width = first_correction(idle_wave, vdd, idle_cycles["divided"][0], icp)
    correction_ok = corrected(cycles["phase_error_ps"], walk)
    idle_ok = corrected(idle_cycles["phase_error_ps"], walk)
    count_ok = bool(np.all(cycles["counts"] == divide) and np.all(cycles["monitor_counts"] == divide // 16))
    errors = cycles["phase_error_ps"]
    log(f"transistor run: ring cycles per divider8 cycle {cycles['counts']}, monitor cycles "
        f"{cycles['monitor_counts']}, phase error {np.round(errors, 1)} ps, first charge {charge:.2f} fC "
        f"against {asked:.2f} fC asked ({width:.1f} ps of dn less up), output frequency error "
        f"{cycles['frequency_error_ppm']:.0f} ppm")
    log(f"pumps_off run: phase error {np.round(idle_cycles['phase_error_ps'], 1)} ps, walk {walk:.2f} ps a cycle, "
        f"first charge {idle_charge:.2f} fC against {idle_asked:.2f} fC asked ({idle_width:.1f} ps)")
    power = supply_power(pumped_wave, vdd, cycles["divided"][0], cycles["divided"][-1])
    figures.update({
        "locked": int(judged.at_rest and count_ok and correction_ok),
        "count_right": int(count_ok),
        "correction_right": int(correction_ok),
        "first_error_ps": errors[0],
        "first_correction_ps": errors[1] - errors[0] - walk,
        "walk_ps": walk,
        "first_charge_fc": charge,
        "first_charge_asked_fc": asked,
        "icp_narrow_ua": icp * 1e6,
        "charge_ratio": charge_ratio(charge, asked),
        "pumps_off_corrected": int(idle_ok),
        "pumps_off_charge_fc": idle_charge,
        "power_mw": power,
        "transistor_frequency_error_ppm": cycles["frequency_error_ppm"],
    })
    return figures
