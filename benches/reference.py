"""Reference side of the top for the benches: ref_buffer, delay_line, edge_combiner and ref_retimer.

The deck is benches/decks/reference_side.sp. Its nets and instance names are the top's
(ref_in, ref_clk, dll_hold, bias_line, tap1 to tap16, combined, ref_retimed, xline.control),
so a run's state carries over into a run of the whole top. Its loads are the top's PFDs and
divider8 (benches/decks/reference_loads.sp), or capacitors that draw the same charge an edge.
The line's delays, their slope over the control and the control for a delay, which the dll bench
and the noise budget both read, come last.
"""

import re

import numpy as np

from benches import measure, sim
from benches.measure import MeasurementError
from benches.sim import SimulationError

REFERENCE_HZ = 31.25e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
SOURCE_OHMS = 200

# load nets and their capacitors' names
LOAD_NETS = {"combined": "wide", "ref_retimed": "narrow", "ref_clk": "divider"}
LOAD_RECORD = "loads.txt"
# Each PFD's input charge settles over its first two reference edges, so the charge is read after them.
LOAD_START = 1.4 * REFERENCE_PERIOD
LOAD_STOP = 2.1 * REFERENCE_PERIOD + 1.5e-9
LOAD_WINDOW_BEFORE = 0.5e-9
LOAD_WINDOW_AFTER = 1.2e-9


def reference_side(vdd, hold_release_s, reference_source_text, load_capacitance=None):
    """Deck body of the reference side without .control.

    vdd is the supply in volts. dll_hold is high from t = 0 and falls over 100 ps at
    hold_release_s. At 0 it is low throughout, for a run that starts near lock. reference_source_text
    is the bench's source, which must drive the net ref_in. load_capacitance maps each net of
    LOAD_NETS to a capacitance in farads that stands for its load cells, or is None for the cells.
    """
    if not vdd > 0:
        raise SimulationError(f"supply {vdd!r} V is not positive")
    if not hold_release_s >= 0:
        raise SimulationError(f"hold release {hold_release_s!r} s is negative")
    if not re.search(r"(^|\s)ref_in(\s|$)", reference_source_text or "", re.MULTILINE):
        raise SimulationError("the reference source does not drive ref_in")
    body = sim.deck("reference_side", supply=float(vdd), hold_release=float(hold_release_s))
    body += "\n" + load_lines(load_capacitance)
    return body + "\n* reference source\n" + reference_source_text.strip() + "\n"


def load_lines(load_capacitance):
    """The top's load cells, or a capacitor to ground on each load net."""
    if load_capacitance is None:
        return sim.deck("reference_loads")
    if set(load_capacitance) != set(LOAD_NETS):
        raise SimulationError(f"load capacitances for {sorted(load_capacitance)}, need {sorted(LOAD_NETS)}")
    lines = ["* loads of the top as capacitors of the same charge an edge"]
    for net, name in LOAD_NETS.items():
        farads = load_capacitance[net]
        if not (np.isfinite(farads) and 0 < farads < 1e-12):
            raise SimulationError(f"load capacitance {farads!r} F on {net} lies outside 0 to 1 pF")
        lines.append(f"cload_{name} {net} 0 {farads:.4g}")
    return "\n".join(lines) + "\n"


def load_charge_body(vdd, stop):
    """The load cells alone, each net driven with the edges it sees in the top, every current recorded.

    combined runs at 250 MHz with its duty in lock, ref_retimed and ref_clk at the reference rate.
    """
    if not vdd > 0:
        raise SimulationError(f"supply {vdd!r} V is not positive")
    half = REFERENCE_PERIOD / 2
    sources = [f"vsupply vdd 0 {vdd:g}", sim.deck("reference_loads").strip(),
               f"vload_combined combined 0 pulse(0 {vdd:g} 0.5n 150p 150p 1.75n {REFERENCE_PERIOD / 8:g})",
               f"vload_ref_retimed ref_retimed 0 pulse(0 {vdd:g} 1.5n 100p 100p {half - 100e-12:g} {REFERENCE_PERIOD:g})",
               f"vload_ref_clk ref_clk 0 pulse(0 {vdd:g} 1n 70p 70p {half - 70e-12:g} {REFERENCE_PERIOD:g})"]
    signals = " ".join(f"v({net}) i(vload_{net})" for net in LOAD_NETS)
    return "\n".join(sources) + f"""
.control
set wr_singlescale
set wr_vecnames
tran 20p {stop:g} 0 50p
wrdata {LOAD_RECORD} {signals}
.endc
"""


def load_capacitances(wave, vdd, start):
    """Capacitance of each load net from the charge its source delivers an edge after start."""
    values = {}
    for net in LOAD_NETS:
        for name in (f"v({net})", f"i(vload_{net})"):
            if name not in wave:
                raise SimulationError(f"load charge record has no {name}")
        # A source's branch current flows into its positive node, so the load draws its negative.
        values[net] = measure.switched_capacitance(wave["time"], -wave[f"i(vload_{net})"], wave[f"v({net})"],
                                                   vdd, start, LOAD_WINDOW_BEFORE, LOAD_WINDOW_AFTER)
    return values


def reference_pulse(vdd, first_rise_s, count=None):
    """31.25 MHz reference with 100 ps edges through 200 Ohm into ref_in, first rise at first_rise_s.

    count limits the number of pulses; None leaves the source running.
    """
    if first_rise_s < 0:
        raise SimulationError(f"first rise {first_rise_s!r} s is negative")
    half = REFERENCE_PERIOD / 2
    pulses = f" {int(count)}" if count is not None else ""
    return (f"vreference reference_source 0 pulse(0 {vdd:g} {first_rise_s:g} {EDGE:g} {EDGE:g} "
            f"{half - EDGE:g} {REFERENCE_PERIOD:g}{pulses})\n"
            f"rreference reference_source ref_in {SOURCE_OHMS}")


# Line measurements

def line_delays(reference_edges, line_edges):
    """Delay of each reference edge to tap16, pairing the k-th edges of a line that starts empty."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    line_edges = np.asarray(line_edges, dtype=float)
    count = min(reference_edges.size, line_edges.size)
    if count == 0:
        raise MeasurementError("no edge at one end of the line")
    delays = line_edges[:count] - reference_edges[:count]
    if np.any(delays <= 0) or np.any(delays >= 2 * REFERENCE_PERIOD):
        raise MeasurementError(f"line delays {delays * 1e9} ns lie outside 0 to two periods")
    return delays


def delay_slope(first, second):
    """Line delay per volt of control between two (control, delay) points.

    The delay must rise with control, or the line is out of its range there.
    """
    (control_a, delay_a), (control_b, delay_b) = first, second
    if control_a == control_b:
        raise MeasurementError(f"both estimates at {control_a:g} V")
    slope = (delay_b - delay_a) / (control_b - control_a)
    if not slope > 0:
        raise MeasurementError(f"line delay does not rise with control between {control_a:g} and {control_b:g} V")
    return slope


def control_for(control, delay, slope, target):
    """Control at which the line delay reaches target, from one point and the slope."""
    if not slope > 0:
        raise MeasurementError(f"slope {slope:g} s/V is not positive")
    return control + (target - delay) / slope


def edges_of(wave, name, level):
    """Rising crossings of level by the record name in wave."""
    if name not in wave:
        raise SimulationError(f"waveform has no {name}")
    return measure.crossings(wave["time"], wave[name], level, "rise")
