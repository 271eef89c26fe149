"""Reference side of the top for the benches: ref_buffer, delay_line, edge_combiner and ref_retimer.

The deck is benches/decks/reference_side.sp. Its nets and instance names are the top's
(ref_in, ref_clk, dll_hold, bias_line, tap1 to tap16, combined, ref_retimed, xline.control),
so a run's state carries over into a run of the whole top.
"""

import re

from benches import sim
from benches.sim import SimulationError

REFERENCE_HZ = 31.25e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
SOURCE_OHMS = 200


def reference_side(vdd, hold_release_s, reference_source_text):
    """Deck body of the reference side without .control.

    vdd is the supply in volts. dll_hold is high from t = 0 and falls over 100 ps at
    hold_release_s. At 0 it is low throughout, for a run that starts near lock. reference_source_text
    is the bench's source, which must drive the net ref_in.
    """
    if not vdd > 0:
        raise SimulationError(f"supply {vdd!r} V is not positive")
    if not hold_release_s >= 0:
        raise SimulationError(f"hold release {hold_release_s!r} s is negative")
    if not re.search(r"(^|\s)ref_in(\s|$)", reference_source_text or "", re.MULTILINE):
        raise SimulationError("the reference source does not drive ref_in")
    body = sim.deck("reference_side", supply=float(vdd), hold_release=float(hold_release_s))
    return body + "\n* reference source\n" + reference_source_text.strip() + "\n"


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
