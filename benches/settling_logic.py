"""koulock_logic co-simulated in the settling run, in place of the sources that hold its outputs.

The logic (logic/koulock_logic.sv in the wrapper logic/cosim/koulock_cosim.sv) runs in ngspice through
d_cosim from the library that make cosim builds with ngspice's vlnggen and Verilator. It starts warm:
rst_n is released with warm high a nanosecond before the first reference edge, and the deck's port
sources write the channel's stored band and pump code and then the control register, each on its own
reference edge. The logic then raises align, enables the pumps and pulses force_wide itself.

Reference edges from the release of rst_n to the control write:
  two for the reset synchroniser, then the band, the pump code and the control write, one edge
  each. The stored codes take port writes from the sequencer's start state of a warm start on, and
  the start state has passed to the warm idle by the control write. force_wide rises after the fifth edge.
"""

import numpy as np

from benches import measure
from benches.measure import MeasurementError
from benches.settling import REFERENCE_PERIOD
from benches.sim import ROOT, SimulationError, deck

LIBRARY = ROOT / "build" / "cosim" / "koulock_cosim.so"

# rst_n rises this long before the first reference edge of the run
RELEASE_LEAD = 1e-9
# port sources' edges
PORT_EDGE = 100e-12
# edge, counted from the release, on which the first port write is taken
FIRST_WRITE_EDGE = 3

# register port
ADDRESS_CONTROL = 0
ADDRESS_BAND_FIRST = 5
ADDRESS_PUMP_FIRST = 8
ADDRESS_BITS = 4
DATA_BITS = 8

# Logic outputs as a sky130_fd_sc_hd dfrtp_1 drives about 10 fF: clock to output at half swing, and
# its 20 to 80 % transition over 0.6 as the bridge's whole ramp. From the kit's Liberty tables at
# 23 ps input slew: tt_025C_1v80, ss_100C_1v60 (the slowest library near 1.71 V and 125 C) and
# ff_n40C_1v95. The flow is not built, so no clock tree delay is added.
FLOP_OUTPUT = {
    # process: (clock to output, ramp)
    "tt": (0.37e-9, 0.14e-9),
    "ss": (0.78e-9, 0.32e-9),
    "ff": (0.24e-9, 0.11e-9),
}

# logic nets the co-simulated run records, beside the settling run's own
SIGNALS = ["rst_n", "reg_we", "force_wide", "locked", "pumps_off", "align", "preset0", "preset1", "dll_hold",
           "mon_clk"] + [f"code{k}" for k in range(7)]


def output_timing(process):
    """d_cosim's output delay and the dac bridge's ramp for a corner's process.

    The bridge starts its ramp at the digital edge, so the delay is the flop's clock to output less
    half the ramp.
    """
    if process not in FLOP_OUTPUT:
        raise SimulationError(f"no flop timing for process {process!r}")
    clock_to_output, ramp = FLOP_OUTPUT[process]
    return clock_to_output - ramp / 2, ramp


def writes(channel, band, code):
    """Register writes (address, data) in order: the channel's band, its pump code, then the control register."""
    if channel not in range(3):
        raise SimulationError(f"no channel {channel}")
    if band not in range(8) or code not in range(128):
        raise SimulationError(f"band {band} or pump code {code} out of range")
    return [(ADDRESS_BAND_FIRST + channel, band), (ADDRESS_PUMP_FIRST + channel, code), (ADDRESS_CONTROL, channel)]


def release_time(reference_rise):
    """rst_n's rise, RELEASE_LEAD before the reference rise at reference_rise."""
    release = reference_rise - RELEASE_LEAD
    if release <= PORT_EDGE:
        raise SimulationError(f"reference rise at {reference_rise:.3g} s leaves no room to release rst_n")
    return release


def bit_pwl(name, vdd, intervals, edge=PORT_EDGE):
    """A source named v{name} on node name, high over each (start, stop), low elsewhere."""
    points = [(0.0, 0.0)]
    for start, stop in intervals:
        if start <= points[-1][0] or stop <= start + edge:
            raise SimulationError(f"{name}: intervals must be ordered and longer than an edge")
        points += [(start, 0.0), (start + edge, vdd), (stop, vdd), (stop + edge, 0.0)]
    pairs = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
    return f"v{name} {name} 0 pwl({pairs})"


def port_sources(vdd, reference_rise, register_writes):
    """rst_n, warm and the register port's sources.

    A write to be taken on reference edge k (edge 1 the first after the release) is set half a
    period before that edge and held half a period after it, at the reference's falling edges.
    """
    release = release_time(reference_rise)
    lines = [f"vrst_n rst_n 0 pwl(0 0 {release:.6g} 0 {release + PORT_EDGE:.6g} {vdd:g})",
             f"vwarm warm 0 {vdd:g}"]
    slots = []
    for index, (address, data) in enumerate(register_writes):
        edge = reference_rise + (FIRST_WRITE_EDGE - 1 + index) * REFERENCE_PERIOD
        slots.append((edge - REFERENCE_PERIOD / 2, edge + REFERENCE_PERIOD / 2, address, data))

    def intervals(high):
        """Slots where high(address, data) holds, adjacent ones merged."""
        out = []
        for start, stop, address, data in slots:
            if not high(address, data):
                continue
            if out and abs(out[-1][1] - start) < 1e-15:
                out[-1] = (out[-1][0], stop)
            else:
                out.append((start, stop))
        return out

    lines.append(bit_pwl("reg_we", vdd, intervals(lambda address, data: True)))
    for bit in range(ADDRESS_BITS):
        lines.append(bit_pwl(f"reg_addr{bit}", vdd, intervals(lambda address, data, bit=bit: address >> bit & 1)))
    for bit in range(DATA_BITS):
        lines.append(bit_pwl(f"reg_wdata{bit}", vdd, intervals(lambda address, data, bit=bit: data >> bit & 1)))
    return "\n".join(lines)


def pins_body(corner, channel, band, code, reference_rise):
    """benches/decks/loop_logic.sp with the logic's model line and its port sources."""
    if not LIBRARY.is_file():
        raise SimulationError(f"missing logic library {LIBRARY}; run make cosim")
    vdd = corner.vdd
    delay, ramp = output_timing(corner.process)
    return (deck("loop_logic", supply=vdd, logic_threshold=vdd / 2, logic_edge=ramp)
            + f'.model koulock_logic d_cosim(simulation="{LIBRARY}" delay={delay:.4g})\n'
            + "* register port and straps\n"
            + port_sources(vdd, reference_rise, writes(channel, band, code)) + "\n")


# Figures of the co-simulated run

def edges_after(edges, start, stop):
    """How many of edges lie in (start, stop]."""
    edges = np.asarray(edges, dtype=float)
    if not (np.isfinite(start) and np.isfinite(stop)) or stop < start:
        raise MeasurementError(f"window {start!r} to {stop!r} is not ordered")
    return int(np.count_nonzero((edges > start) & (edges <= stop)))


def first_rise(t, v, level, name):
    rises = measure.crossings(t, v, level, "rise")
    if rises.size == 0:
        raise MeasurementError(f"{name} never rises")
    return float(rises[0])


def crossing_steps(t, v, level):
    """The simulator's time step across each crossing of level, in s.

    An adc bridge turns a crossing into a digital edge at the first time point past it, so each of
    these steps bounds the lag of one edge.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or np.any(np.diff(t) <= 0) or not np.all(np.isfinite(v)):
        raise MeasurementError("need a finite record in time order")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise MeasurementError(f"no crossing of {level:g} V")
    return t[index + 1] - t[index]


def logic_figures(wave, vdd, release):
    """Reference edges and periods from the release of rst_n to force_wide's rise, and locked.

    Counts the rising edges of ref_clk after the release up to each event, so force_wide that rises
    after the fifth edge reads 5.
    """
    t = wave["time"]
    half = vdd / 2
    if not t[0] <= release < t[-1]:
        raise MeasurementError(f"release at {release:.3g} s lies outside the record")
    clock = measure.crossings(t, wave["v(ref_clk)"], half, "rise")
    force = first_rise(t, wave["v(force_wide)"], half, "force_wide")
    if force <= release:
        raise MeasurementError("force_wide rose before rst_n was released")
    figures = {
        "force_edges": edges_after(clock, release, force),
        "force_periods": (force - release) / REFERENCE_PERIOD,
        "force_at": force,
    }
    locked = measure.crossings(t, wave["v(locked)"], half, "rise")
    locked = locked[locked > release]
    figures["locked"] = int(locked.size > 0)
    if locked.size:
        figures["locked_edges"] = edges_after(clock, release, locked[0])
    falls = measure.crossings(t, wave["v(wide)"], half, "fall")
    if falls.size and wave["v(wide)"][-1] < half:
        figures["wide_low_edges"] = edges_after(clock, falls[-1], t[-1])
    else:
        figures["wide_low_edges"] = 0
    figures["run_edges"] = edges_after(clock, release, t[-1])
    return figures


def code_at(wave, vdd, names, instant):
    """The number that the nets names (least significant first) hold at instant."""
    t = wave["time"]
    if not t[0] <= instant <= t[-1]:
        raise MeasurementError(f"{instant:.3g} s lies outside the record")
    value = 0
    for bit, name in enumerate(names):
        if name not in wave:
            raise MeasurementError(f"record has no {name}")
        level = float(np.interp(instant, t, wave[name]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"{name} at {level:.3g} V is neither low nor high")
        value |= int(level >= vdd / 2) << bit
    return value
