"""The line run and the alignment runs that start the loop and step benches' transistor runs.

line_lock locks the reference side from minimum delay and keeps every node over its last period, from
which line_state takes the reference side's state at any instant. The alignment runs count the
top's divider8 and monitor_divider with the pumps off: steady_edge finds a divider8 edge in steady
counting, state_writes and state_at keep the nodes there, and pfd_idle sets the narrow PFD at rest.
A first run of a few ns reads both first edges (first_edges) before the run itself.
"""

import sys

import numpy as np

from benches import measure, reference
from benches.measure import MeasurementError
from benches.settling import REFERENCE_PERIOD
from benches.sim import SimulationError

# line run
LINE_TIME = 0.9e-6
LINE_FIRST_RISE = 2e-9
LINE_HOLD_RELEASE = 50e-9
LINE_KEPT = 1.25 * REFERENCE_PERIOD
LINE_PREFIXES = ("xref_buffer.", "xline.", "xcombiner.", "xretimer.")
LINE_NETS = {"ref_in": "ref_in", "ref_clk": "ref_clk", "combined": "xchip.combined",
             "ref_retimed": "xchip.ref_retimed", **{f"tap{k}": f"xchip.tap{k}" for k in range(1, 17)}}

# alignment runs: pumps off at the lock voltage, long enough for two steady divider8 cycles and an edge
ALIGNMENT_STOP = 4 * REFERENCE_PERIOD + 8e-9
# prescaler cycles a divider8 cycle
DIVIDE = 8
# divider8's first edge in the transistor run, near this
DIVIDER_LEAD = 3e-9
# the first run stops this long after divider8's first edge
FIRST_EDGE_MARGIN = 1.5e-9
# nodes a wrdata line
STATE_CHUNK = 40
# The narrow PFD after its reset with both inputs low, as fractions of vdd: masters loaded with one,
# slaves cleared, reset released. From its operating point it starts with up and dn both high.
PFD_IDLE = {"u_clkb": 1, "u_m1": 1, "u_m2": 0, "u_m3": 1, "uma_x": 0, "u_s1": 1, "u_s3": 1, "u_q": 0, "u_qb": 1,
            "d_clkb": 1, "d_m1": 1, "d_m2": 0, "d_m3": 1, "dma_x": 0, "d_s1": 1, "d_s3": 1, "d_q": 0, "d_qb": 1,
            "r0": 1, "rst": 0, "rstb": 1}
NARROW_PFD = "xchip.xpfd_narrow."


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


# Line run

def line_lock(bench):
    """The reference side locked from minimum delay, every node kept over the run's last period."""
    vdd = bench.corner.vdd
    body = reference.reference_side(vdd, LINE_HOLD_RELEASE, reference.reference_pulse(vdd, LINE_FIRST_RISE))
    body += f"""
.control
set wr_singlescale
set wr_vecnames
tran 20p {LINE_TIME:g} {LINE_TIME - LINE_KEPT:g} 100p
wrdata line.txt all
.endc
"""
    run = bench.run("line_lock", body)
    wave = run.wave("line.txt")
    control = wave["xline.control"]
    if np.ptp(control) > 0.01:
        raise SimulationError(f"line control still moves by {np.ptp(control):.3g} V at the end of the lock run")
    log(f"line control at lock {np.mean(control):.4f} V, {run.cpu_s:.0f} CPU s")
    return float(np.mean(control)), wave, run.cpu_s


def line_state(wave, vdd, start_to_edge):
    """The reference side's state at the instant the next retimed edge is start_to_edge away.

    Returns the state as .ic values under the top's names, and the rise of the reference that
    continues it from t = 0.
    """
    t = wave["time"]
    retimed = measure.crossings(t, wave["ref_retimed"], vdd / 2, "rise")
    retimed = retimed[retimed - start_to_edge >= t[0]]
    if retimed.size == 0:
        raise SimulationError("no retimed reference edge in the kept part of the line run")
    instant = retimed[-1] - start_to_edge
    state = {}
    for name, values in wave.items():
        if name == "time" or "#" in name:
            continue
        if name in LINE_NETS:
            state[LINE_NETS[name]] = float(np.interp(instant, t, values))
        elif name.startswith(LINE_PREFIXES):
            state["xchip." + name] = float(np.interp(instant, t, values))
    missing = [net for net in LINE_NETS.values() if net not in state]
    if missing:
        raise SimulationError(f"line run has no {', '.join(missing)}")
    return state, LINE_FIRST_RISE - instant


# Alignment runs

def steady_edge(divided, prescaled):
    """The edge that ends the first two divider8 cycles running of eight prescaler cycles each.

    divider8 can take a cycle or two to leave the state that the operating point gives it.
    """
    divided = np.asarray(divided, dtype=float)
    counts = np.histogram(prescaled, bins=divided)[0] if divided.size > 1 else np.array([], dtype=int)
    for index in range(1, counts.size):
        if counts[index - 1] == DIVIDE and counts[index] == DIVIDE and divided[index + 1] > DIVIDER_LEAD:
            return float(divided[index + 1])
    raise SimulationError(f"divider8 never gave two cycles of {DIVIDE} prescaler cycles running "
                          f"(cycles of {counts.tolist()})")


def state_writes(names, chunk=STATE_CHUNK):
    """wrdata lines that write names over the whole run, a file for each chunk of them."""
    return "\n".join(f"wrdata state{index}.txt {' '.join(names[start:start + chunk])}"
                      for index, start in enumerate(range(0, len(names), chunk)))


def node_name(name):
    """A wrdata column's node under the name that .ic takes."""
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def state_at(run, names, instant, chunk=STATE_CHUNK):
    """Every node of names at instant, from the files that state_writes had the run write."""
    state = {}
    for index in range((len(names) + chunk - 1) // chunk):
        wave = run.wave(f"state{index}.txt")
        for name, column in wave.items():
            if name != "time":
                state[node_name(name)] = float(np.interp(instant, wave["time"], column))
    missing = [name for name in names if node_name(name) not in state]
    if missing:
        raise SimulationError(f"alignment run wrote no {', '.join(missing[:5])}")
    return state


# Start of the transistor runs

def pfd_idle(vdd):
    """.ic values of the narrow PFD at rest between its pulses."""
    nodes = {NARROW_PFD + name: level * vdd for name, level in PFD_IDLE.items()}
    nodes.update({"xchip.up_narrow": 0.0, "xchip.dn_narrow": 0.0})
    return nodes


def first_edges(wave, vdd):
    """The first retimed and divider8 rising edges of a record."""
    t = wave["time"]
    edges = []
    for name in ("v(xchip.ref_retimed)", "v(xchip.divided)"):
        rising = measure.crossings(t, wave[name], vdd / 2, "rise")
        if rising.size == 0:
            raise MeasurementError(f"no rising edge of {name} in the first run")
        edges.append(float(rising[0]))
    return edges[0], edges[1]
