"""Parameter sets of the real-number model, measured from the blocks at one corner.

corner_values(bench) gives every value of a set from the bench's own ngspice runs of the schematic,
and write_set(path, values, header) writes it as the koulock_parameters.svh that model/*.sv include.
The parameters bench (benches/parameters.py) writes the sets, the model bench runs one beside its
own fits, and the step bench writes its model's values with set_text and table_values.

Runs of a set, side by side on the bench's jobs:
- the ring with its loads in every band at each point of table_points (calibration.ring_frequency),
  from which benches/calibration.py's band choice and pump code give each channel's band, code and lock
- the control step at channel 2's control point (blocks.control_fit), the same deck as the osc bench's
- the pumps at channel 2's code and lock: the DC halves (blocks.pump_halves) and the narrow pump's
  net charge on time, 200 ps late and 200 ps early (blocks.pump_charge, blocks.effective_halves)
- the loop filter's impedance at channel 2's lock (blocks.filter_values)
- the narrow PFD's reset pulse at the window centre (blocks.reset_pulse)
- the lock indicator's dwell and trip points (blocks.model_values)
The delays of the dividers, the reference side and the converter, the line's values and the
indicator's duty shares have no short run and keep the plan's values (PLAN below). The shares are
the indicator bench's figures at every corner (20 and 42 %).

The model bench hands its own results of the same decks at the same corner to the set (Given): the
reset pulse, and the ring runs of channel 2's calibration, which are table points at the taps. The set
runs only the rest. Standing alone, the set makes every run itself.
"""

import copy
import math
import pathlib
import sys
import threading
from collections.abc import Callable
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches import blocks, calibration, settling
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError

GENERATOR = "benches/parameters.py"
BANDS = 8
MOST_POINTS = 8
CHANNELS = (16, 24, 32)
REFERENCE_HZ = 31.25e6
# channel whose code and lock set the pumps, filter and control path
SET_CHANNEL = 2

# Table points below the window, in V. The taps and the window's ends join them at each corner.
# 0.05 V is where the logic bench's stall cases start the ring.
LOW_POINTS = (0.05, 0.25)

# The logic bench's ring step.
RING_STEP = 20e-12

# the ring table's prescaler select, channel 2's
TABLE_PSEL = 2

# Values with no short run: the plan's, and the indicator bench's duty shares, the same at every corner.
PLAN = {
    "RING_CONVERTER_DELAY": 150e-12,
    "OUTPUT_BUFFER_DELAY": 150e-12,
    "PRESCALER_CLOCK_TO_OUTPUT": 80e-12,
    "DIVIDER_CLOCK_TO_OUTPUT": 208e-12,
    "MONITOR_CLOCK_TO_OUTPUT": 100e-12,
    "REFERENCE_BUFFER_DELAY": 100e-12,
    "LINE_START_DELAY": 32e-9,
    "LINE_MINIMUM_DELAY": 28e-9,
    "LINE_MAXIMUM_DELAY": 122e-9,
    "LINE_GAIN": 0.3,
    "COMBINER_DELAY": 150e-12,
    **{f"EDGE_ERROR_{k}": 0.0 for k in range(8)},
    "RETIMER_CLOCK_TO_OUTPUT": 208e-12,
    "PFD_CLOCK_TO_OUTPUT": 100e-12,
    "PUMP_ENABLE_TIME_CONSTANT": 8e-9,
    "PRESET_RESISTANCE": 10e3,
    **blocks.MODEL_SHARES,
}

# Every name of a set, in the order it is written. The ring table's names come after RING_POINTS.
ORDER = ["RING_STEP", "RING_CONTROL_TIME_CONSTANT", "RING_CONTROL_DAMPING", "RING_CONTROL_FAST_SHARE",
         "RING_CONVERTER_DELAY",
         "RING_POINTS", *[f"RING_VCTL_{k}" for k in range(MOST_POINTS)],
         *[f"RING_FREQUENCY_{b}_{k}" for b in range(BANDS) for k in range(MOST_POINTS)],
         "OUTPUT_BUFFER_DELAY", "PRESCALER_CLOCK_TO_OUTPUT", "DIVIDER_CLOCK_TO_OUTPUT", "MONITOR_CLOCK_TO_OUTPUT",
         "REFERENCE_BUFFER_DELAY", "LINE_START_DELAY", "LINE_MINIMUM_DELAY", "LINE_MAXIMUM_DELAY", "LINE_GAIN",
         "COMBINER_DELAY", *[f"EDGE_ERROR_{k}" for k in range(8)], "RETIMER_CLOCK_TO_OUTPUT",
         "PFD_CLOCK_TO_OUTPUT", "PFD_RESET_WIDTH", "NARROW_UP_UNIT_CURRENT", "NARROW_DOWN_UNIT_CURRENT",
         "NARROW_OFFSET_CURRENT", "WIDE_UP_UNIT_CURRENT", "WIDE_DOWN_UNIT_CURRENT", "PUMP_ENABLE_TIME_CONSTANT",
         "FILTER_R", "FILTER_RS", "FILTER_C1", "FILTER_C2", "PRESET_RESISTANCE", "VDD", "START_VCTL",
         "INDICATOR_HANDOVER_DUTY", "INDICATOR_RETURN_DUTY", "INDICATOR_DWELL", "INDICATOR_DWELL_DUTY",
         "INDICATOR_THRESHOLD_LOW", "INDICATOR_THRESHOLD_HIGH"]
INTEGERS = {"RING_POINTS"}


def log(text):
    print(f"parameters: {text}", file=sys.stderr, flush=True)


# Set text

def number(name, value):
    """A value as the .svh writes it; bools, non-numbers and non-finite values fail."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasurementError(f"parameter {name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise MeasurementError(f"parameter {name} = {value!r} is not finite")
    if isinstance(value, (int, np.integer)):
        return f"localparam integer {name} = {int(value)};"
    return f"localparam real {name} = {float(value):.12g};"


def set_text(values, header):
    """koulock_parameters.svh: the header as comment lines, then one localparam a value.

    Names of ORDER come first in that order, any others after them in the order given. A name of
    INTEGERS must hold an integer.
    """
    lines = header.splitlines() if isinstance(header, str) else list(header)
    if not lines or not lines[0].strip():
        raise MeasurementError("a parameter set needs a header that names its generator and runs")
    names = [name for name in ORDER if name in values] + [name for name in values if name not in ORDER]
    # the first line whole, the rest cut at 100 characters
    out = [f"// {lines[0].strip()}"] + [f"// {line}".rstrip() for text in lines[1:] for line in wrapped(text)]
    for name in names:
        value = values[name]
        if name in INTEGERS and not isinstance(value, (int, np.integer)):
            raise MeasurementError(f"parameter {name} = {value!r} must be an integer")
        out.append(number(name, value))
    return "\n".join(out) + "\n"


def write_set(path, values, header):
    """Writes set_text(values, header) to path, its folder made if need be."""
    text = set_text(values, header)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def wrapped(text, width=100):
    """A comment line cut at spaces into lines of width or less."""
    indent = text[:len(text) - len(text.lstrip())]
    out, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            out.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else indent + word
    return out + [line] if line else out


# Ring table

def table_values(vctl, rows):
    """The ring table as set values: RING_POINTS, RING_VCTL_k and RING_FREQUENCY_b_k, padded with 0.

    vctl holds 2 to 8 rising voltages and rows one row of frequencies a band, 8 rows, each as long as vctl.
    """
    vctl = [float(v) for v in vctl]
    if not 2 <= len(vctl) <= MOST_POINTS:
        raise MeasurementError(f"a ring table holds 2 to {MOST_POINTS} points, got {len(vctl)}")
    if not all(math.isfinite(v) for v in vctl) or any(b <= a for a, b in zip(vctl, vctl[1:])):
        raise MeasurementError(f"table voltages must be finite and rise: {vctl}")
    if len(rows) != BANDS:
        raise MeasurementError(f"a ring table holds {BANDS} bands, got {len(rows)}")
    values = {"RING_POINTS": len(vctl)}
    for k in range(MOST_POINTS):
        values[f"RING_VCTL_{k}"] = vctl[k] if k < len(vctl) else 0.0
    for b, row in enumerate(rows):
        row = [float(f) for f in row]
        if len(row) != len(vctl):
            raise MeasurementError(f"band {b} holds {len(row)} points, the table {len(vctl)}")
        if not all(math.isfinite(f) and f > 0 for f in row):
            raise MeasurementError(f"band {b} holds a frequency that is not positive and finite: {row}")
        for k in range(MOST_POINTS):
            values[f"RING_FREQUENCY_{b}_{k}"] = row[k] if k < len(row) else 0.0
    return values


def table_rows(measured, vctl):
    """Rows by band code of the frequencies measured at each table voltage.

    measured maps (band, vctl) to Hz. A point that is missing fails.
    """
    rows = []
    for band in range(BANDS):
        row = []
        for v in vctl:
            if (band, v) not in measured:
                raise MeasurementError(f"no ring run of band {band} at {v:.4f} V")
            row.append(float(measured[(band, v)]))
        rows.append(row)
    return rows


def table_of(values):
    """(vctl, rows) of the ring table held in a set's values."""
    try:
        points = int(values["RING_POINTS"])
        vctl = [float(values[f"RING_VCTL_{k}"]) for k in range(points)]
        rows = [[float(values[f"RING_FREQUENCY_{b}_{k}"]) for k in range(points)] for b in range(BANDS)]
    except KeyError as err:
        raise MeasurementError(f"a set without its ring table entry {err}") from err
    return vctl, rows


def ring_at(vctl, row, v):
    """The ring model's frequency: linear between points, held at the ends."""
    return float(np.interp(v, vctl, row))


def table_points(vdd):
    """The table's voltages at this supply: LOW_POINTS, the window's low end, the three taps, its high end."""
    low, high = calibration.window(vdd)
    points = [*LOW_POINTS, low, *calibration.tap_voltages(vdd), high]
    if any(b <= a for a, b in zip(points, points[1:])):
        raise MeasurementError(f"table voltages do not rise at vdd = {vdd}: {points}")
    return points


# Runs

def choice_of(vctl, rows, target_hz, vdd):
    """benches/calibration.py's band choice and pump code on the table, and the table's own lock voltage in that band."""
    choice = calibration.choose_band(lambda b, v: ring_at(vctl, rows[b], v), target_hz, vdd)
    lock = settling.vctl_for(vctl, rows[choice.band], target_hz)
    return choice, lock


@dataclass(frozen=True)
class Given:
    """Results of a caller's own runs at this corner, of the same decks as the set's runs they replace.

    reset_width is blocks.reset_pulse at the window centre. rings, called once the set's runs away from
    the taps are under way, waits for and returns ring frequencies by (band, vctl), each from
    calibration.ring_frequency at TABLE_PSEL. Table points that it does not hold are run by the set.
    """
    reset_width: float | None = None
    rings: Callable[[], dict] | None = None


def given_rings(given):
    """The caller's ring frequencies by (band, vctl), each a positive finite number."""
    if given.rings is None:
        return {}
    rings = dict(given.rings())
    for (band, v), hz in rings.items():
        if isinstance(hz, (bool, np.bool_)) or not isinstance(hz, (int, float, np.floating)) \
                or not math.isfinite(hz) or not hz > 0:
            raise MeasurementError(f"given ring run of band {band} at {v:.4f} V reads {hz!r} Hz")
    return rings


def given_reset(given):
    """The caller's reset pulse in s, or None where it has none."""
    width = given.reset_width
    if width is None:
        return None
    if isinstance(width, (bool, np.bool_)) or not isinstance(width, (int, float, np.floating)) \
            or not math.isfinite(width) or not width > 0:
        raise MeasurementError(f"given reset pulse reads {width!r} s")
    return float(width)


def corner_values(bench, given=None):
    """Every value of a parameter set at the bench's corner, from the bench's own runs and those given.

    The runs go in a folder of their own inside the bench's, apart from the bench's other runs of the
    same blocks. given (Given) holds results of the caller's runs of the same decks, which the set takes
    instead of running them again.
    """
    bench = copy.copy(bench)
    bench.folder = bench.folder / "parameters"
    vdd = bench.corner.vdd
    points = table_points(vdd)
    jobs = max(1, bench.jobs)
    given = given or Given()
    reset_width = given_reset(given)

    def ring(band, v):
        tag = f"table_band{band}_v{int(round(v * 10000)):05d}"
        return calibration.ring_frequency(bench, band, v, tag, TABLE_PSEL)

    keys = [(b, v) for b in range(BANDS) for v in points]
    taps = set(calibration.tap_voltages(vdd))
    with ThreadPoolExecutor(jobs) as pool:
        # Away from the taps first, so that the caller's calibration ends meanwhile.
        futures = {key: pool.submit(ring, *key) for key in keys if given.rings and key[1] not in taps}
        try:
            known = given_rings(given)
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
        futures.update({key: pool.submit(ring, *key) for key in keys if key not in futures and key not in known})
        measured = {key: float(known[key]) if key in known else futures[key].result()[0] for key in keys}
    if known:
        log(f"{bench.corner.name}: {len(keys) - len(futures)} of {len(keys)} table points from the caller's runs")
    rows = table_rows(measured, points)
    for b, row in enumerate(rows):
        if any(f2 >= f1 for f1, f2 in zip(row, row[1:])):
            raise SimulationError(f"band {b} does not fall with vctl: "
                                  + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in zip(points, row)))

    divide = CHANNELS[SET_CHANNEL]
    try:
        choice, lock = choice_of(points, rows, divide * REFERENCE_HZ, vdd)
    except MeasurementError as err:
        raise SimulationError(f"channel {SET_CHANNEL} on the table: {err}") from err
    code = choice.code
    with ThreadPoolExecutor(jobs) as pool:
        control = pool.submit(blocks.control_fit, bench, choice)
        halves = pool.submit(blocks.pump_halves, bench, code, lock)
        charges = {name: pool.submit(blocks.pump_charge, bench, code, lock, narrow_offset=offset,
                                     tag=f"pump_charge_{name}")
                   for name, offset in (("zero", 0.0), ("late", blocks.CHARGE_OFFSET_S),
                                        ("early", -blocks.CHARGE_OFFSET_S))}
        passives = pool.submit(blocks.filter_values, bench, SET_CHANNEL, lock)
        reset = None if reset_width is not None else \
            pool.submit(blocks.reset_pulse, bench, calibration.window_centre(vdd))
        trips = pool.submit(blocks.model_values, bench)
        time_constant, damping, fast_share = blocks.checked_control(control.result())
        currents, _ = halves.result()
        charge = {name: job.result()[0] for name, job in charges.items()}
        passives = passives.result()
        if reset is not None:
            reset_width = reset.result()
        trips = trips.result()
    effective = blocks.effective_halves(charge["zero"]["offset_current"], charge["late"]["offset_current"],
                                       charge["early"]["offset_current"], blocks.CHARGE_OFFSET_S)

    values = {"RING_STEP": RING_STEP, "RING_CONTROL_TIME_CONSTANT": time_constant, "RING_CONTROL_DAMPING": damping,
              "RING_CONTROL_FAST_SHARE": fast_share}
    values.update(table_values(points, rows))
    values.update(PLAN)
    values.update(trips)
    values.update({
        "PFD_RESET_WIDTH": float(reset_width),
        "NARROW_UP_UNIT_CURRENT": effective["narrow_up"] / code,
        "NARROW_DOWN_UNIT_CURRENT": effective["narrow_dn"] / code,
        "NARROW_OFFSET_CURRENT": float(charge["zero"]["offset_current"]),
        "WIDE_UP_UNIT_CURRENT": currents["wide_up"] / code,
        "WIDE_DOWN_UNIT_CURRENT": currents["wide_dn"] / code,
        "FILTER_R": passives["r_ohm"],
        "FILTER_RS": passives["rs_ohm"],
        "FILTER_C1": passives["c1_f"],
        "FILTER_C2": passives["c2_f"],
        "VDD": float(vdd),
        "START_VCTL": float(lock),
    })
    log(f"{bench.corner.name}: channel {SET_CHANNEL} band {choice.band}, code {code}, lock {lock:.4f} V, control "
        f"lag {time_constant * 1e9:.2f} ns, damping {damping:.3f}, {fast_share:.3f} at once, narrow unit "
        f"{values['NARROW_UP_UNIT_CURRENT'] * 1e6:.3f} and {values['NARROW_DOWN_UNIT_CURRENT'] * 1e6:.3f} uA, wide "
        f"{values['WIDE_UP_UNIT_CURRENT'] * 1e6:.2f} and {values['WIDE_DOWN_UNIT_CURRENT'] * 1e6:.2f} uA, offset "
        f"{values['NARROW_OFFSET_CURRENT'] * 1e9:.1f} nA, R {passives['r_ohm']:.0f}, Rs {passives['rs_ohm']:.0f} "
        f"Ohm, C1 {passives['c1_f'] * 1e12:.2f}, C2 {passives['c2_f'] * 1e12:.3f} pF, reset "
        f"{reset_width * 1e12:.0f} ps, indicator dwell {trips['INDICATOR_DWELL'] * 1e9:.1f} ns, trip points "
        f"{trips['INDICATOR_THRESHOLD_LOW']:.3f} and {trips['INDICATOR_THRESHOLD_HIGH']:.3f} V")
    return values


def corner_header(corner_name, values):
    """Header paragraphs of a set: the generator, the corner and the runs, then the set's channels."""
    vdd = values["VDD"]
    vctl, rows = table_of(values)
    lines = [f"Written by {GENERATOR} at corner {corner_name} from block runs of the drawn ring's "
             "extraction and the other blocks' schematics: "
             "calibration.ring_frequency, blocks.control_fit, blocks.pump_halves, blocks.pump_charge, "
             "blocks.filter_values, blocks.reset_pulse, blocks.model_values.",
             f"Ring table: every band at {', '.join(f'{v:.4g}' for v in vctl)} V, held at both ends.",
             f"Pumps and filter at channel {SET_CHANNEL}'s code and lock, the narrow pump's halves "
             "from its net charge with the feedback 200 ps late and early. Control path at channel "
             f"{SET_CHANNEL}'s control point (blocks.control_point), a second-order lag and an immediate part.",
             "Lock indicator: dwell and trip points from its own run, duty shares the indicator bench's.",
             "Converter, divider and reference-side delays and the line's values are the plan's, with no "
             "short run to measure them.",
             "Channels on this table, as benches/calibration.py chooses them:"]
    for channel, divide in enumerate(CHANNELS):
        target = divide * REFERENCE_HZ
        try:
            choice, lock = choice_of(vctl, rows, target, vdd)
            lines.append(f"  channel {channel}, {target / 1e6:g} MHz: band {choice.band}, code {choice.code}, "
                         f"lock {lock:.3f} V")
        except MeasurementError:
            lines.append(f"  channel {channel}, {target / 1e6:g} MHz: no band inside the window")
    return lines


class CountedBench(Bench):
    """A bench that keeps the CPU seconds of its own runs, apart from benches beside it. Its copies
    share the count."""

    def __post_init__(self):
        super().__post_init__()
        self.counted = [0.0]
        self.lock = threading.Lock()

    def run(self, *args, **kwargs):
        result = super().run(*args, **kwargs)
        with self.lock:
            self.counted[0] += result.cpu_s
        return result
