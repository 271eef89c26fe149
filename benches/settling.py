"""The settling run: koulock's top on transistors with a behavioural ring, converters and prescaler.

The loop and step benches share it. fit() measures the transistor ring with its loads at the bench's
corner and the channel's band and code, with the control lag of benches/blocks.py, settling_body()
builds the run, and rest() judges whether the narrow loop has come to rest. A run that has not come to
rest is continued from its end state. settling_figures() reads the handover, frequency and wide duty
at a record's end, for the loop bench and loop_full. TOP_CELLS and TOP_LEVELS are the top's cells and
levels, which every bench of the whole top or of its blocks takes.
"""

import sys
from dataclasses import dataclass, field

import numpy as np

from benches import blocks, calibration, measure
from benches.measure import MeasurementError
from benches.sim import ROOT, SimulationError, deck, read_wrdata

REFERENCE_HZ = 31.25e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
SOURCE_OHMS = 200
# channel to N
DIVIDES = (16, 24, 32)
TOP = ROOT / "spice" / "koulock.spice"
# the top's cells with the drawn ring, and the level of its delay line
TOP_CELLS = ["ring_oscillator", "ring_to_cmos", "output_buffer", "tspc_prescaler", "divider8",
             "monitor_divider", "ref_buffer", "ref_retimer", "pfd", "pump_reference", "pump_narrow", "pump_wide",
             "loop_filter", "dll_stage", "dll_detector", "dll_pump", "edge_combiner", "lock_indicator", "beta_bias"]
TOP_LEVELS = ["delay_line"]

# settling run step
STEP = 20e-12
MAX_STEP = 100e-12

# rest judge
REST_CYCLES = 8
REST_DRIFT_PS = 3.0
# A lagging feedback edge of the last judged cycle must fit in the record.
REST_MARGIN = 2e-9
# frequency and wide PFD duty at the record's end
FREQUENCY_WINDOW = 250e-9
DUTY_WINDOW = 200e-9

# oscillator table, volts either side of the predicted lock
TABLE_OFFSETS = (-0.12, -0.04, 0.04, 0.12)
# dac_bridge crosses vdd/2 half its 60 ps rise after the digital edge
OUTPUT_CROSSING_DELAY = 30e-12

SIGNALS = ["xchip.vctl", "wide", "xchip.up_wide", "xchip.dn_wide", "xchip.up_narrow", "xchip.dn_narrow",
           "xchip.ref_retimed", "xchip.divided", "xchip.prescaled", "xchip.combined", "ref_clk",
           "xchip.xindicator.cap"]

# slow state under the top's names
VCTL = "xchip.vctl"
FILTER_C1 = "xchip.xfilter.zero"
LINE_CONTROL = "xchip.xline.control"
INDICATOR_CAP = "xchip.xindicator.cap"
OSCILLATOR_LAG = "xchip.xoscillator.lag"

REPLACED = ("xring", "xconverter", "xoutput", "xprescaler")
# top-level nets that a continuation sets: the rest are held by sources
CONTINUED_PINS = ("ref_in", "ref_clk", "mon_clk", "clk_out", "wide")


def log(text):
    print(f"settling: {text}", file=sys.stderr, flush=True)


# Oscillator fit

@dataclass(frozen=True)
class Fit:
    """The ring at one channel and corner, as the behavioural oscillator carries it."""
    channel: int
    band: int
    code: int
    gain_per_v: float
    # ring frequency in Hz against vctl in V, vctl rising
    vctl: tuple
    frequency: tuple
    time_constant_s: float
    fast_share: float
    # the lag's damping ratio: at the fit's ceiling a single pole
    damping: float = blocks.DAMPING_RANGE[1]
    cpu_s: float = 0.0

    @property
    def divide(self):
        return DIVIDES[self.channel]

    @property
    def prescale(self):
        return self.divide // 8

    @property
    def target_hz(self):
        return self.divide * REFERENCE_HZ

    def vctl_for(self, hz):
        """vctl at which the table gives hz."""
        return vctl_for(self.vctl, self.frequency, hz)

    def slope(self, at):
        """dF/dV of the table at vctl = at, in Hz per volt."""
        vctl, freq = np.asarray(self.vctl), np.asarray(self.frequency)
        return float(np.interp(at, vctl, np.gradient(freq, vctl)))

    @property
    def lock_vctl(self):
        return self.vctl_for(self.target_hz)


def vctl_for(vctl, frequency, hz):
    vctl, frequency = np.asarray(vctl, dtype=float), np.asarray(frequency, dtype=float)
    if vctl.size < 2 or vctl.shape != frequency.shape:
        raise MeasurementError("oscillator table needs two points or more of equal length")
    if np.any(np.diff(vctl) <= 0) or np.any(np.diff(frequency) >= 0):
        raise MeasurementError("oscillator table must fall in frequency as vctl rises")
    if not frequency[-1] <= hz <= frequency[0]:
        raise MeasurementError(f"{hz / 1e6:.6g} MHz lies outside the table's "
                               f"{frequency[-1] / 1e6:.6g} to {frequency[0] / 1e6:.6g} MHz")
    return float(np.interp(hz, frequency[::-1], vctl[::-1]))


def fit(bench, channel):
    """Band and code from the logic's calibration, the ring's f(vctl) table near lock, and its control lag."""
    if channel not in range(len(DIVIDES)):
        raise SimulationError(f"no channel {channel}")
    vdd = bench.corner.vdd
    divide = DIVIDES[channel]
    psel = divide // 8 - 2
    target = divide * REFERENCE_HZ
    choice = calibration.calibrate(bench, target)
    f_low, f_high, predicted, taps_cpu = calibration.channel_taps(bench, choice, target, psel,
                                                                  f"fit_channel{channel}")
    tap_low, _, tap_high = calibration.tap_voltages(vdd)
    points = {tap_low: f_low, tap_high: f_high}
    cpu = choice.cpu_s + taps_cpu
    for index, offset in enumerate(TABLE_OFFSETS):
        vctl = round(predicted + offset, 4)
        hz, cpu_s = calibration.ring_frequency(bench, choice.band, vctl, f"fit_channel{channel}_{index}", psel)
        points[vctl] = hz
        cpu += cpu_s
    vctl = tuple(sorted(points))
    frequency = tuple(points[v] for v in vctl)
    if np.any(np.diff(frequency) >= 0):
        raise SimulationError(f"ring curve of band {choice.band} does not fall with vctl: "
                              + ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(vctl, frequency)))
    lock = vctl_for(vctl, frequency, target)
    control = blocks.control_fit(bench, choice)
    time_constant, damping, fast_share = blocks.checked_control(control)
    cpu += control["cpu_s"]
    # A fast share above 1 is an overshoot that the lag takes back, and a negative one a first move the
    # other way (the slices move at once, the tail follows through the replica). The model carries both.
    if not (np.isfinite(time_constant) and time_constant > 0 and np.isfinite(fast_share) and -1 <= fast_share <= 3):
        raise SimulationError(f"control response of {time_constant!r} s with fast share {fast_share!r}")
    log(f"channel {channel}: band {choice.band}, code {choice.code}, lock at {lock:.4f} V, control lag "
        f"{time_constant * 1e9:.2f} ns, damping {damping:.3f}, with {fast_share:.2f} at once, "
        + ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(vctl, frequency)) + f", {cpu:.0f} CPU s")
    return Fit(channel, choice.band, choice.code, choice.gain_per_v, vctl, frequency, time_constant, fast_share,
               damping, cpu)


# Decks

def settling_top(folder):
    """koulock's top with the ring, converters and prescaler replaced by oscillator_model."""
    lines = TOP.read_text().splitlines()
    out, skip, found = [], False, 0
    for line in lines:
        first = line.split()[0].lower() if line.split() else ""
        if first == "+" and skip:
            continue
        skip = first in REPLACED
        if skip:
            found += 1
            continue
        if first == ".ends":
            out.append("xoscillator vctl prescaled oscillator_model")
            out.append("rclk_out clk_out vss 1meg")
        out.append(line)
    if found != len(REPLACED):
        raise SimulationError(f"top level has {found} of the {len(REPLACED)} oscillator instances")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "koulock_settling.spice"
    path.write_text("* koulock top for the settling run, written by benches/settling.py from spice/koulock.spice\n"
                    + "\n".join(out) + "\n")
    return path


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def top_body(vdd, band, code, prescale, pumps_off=False, force_start=None, force_length=5e-9):
    """benches/decks/loop_top.sp: the top's pins, the logic's outputs held, force_wide from force_start."""
    params = {"supply": vdd, "pumps_off": int(bool(pumps_off))}
    params.update({f"band_bit{k}": b for k, b in enumerate(bits(band, 3))})
    params.update({f"psel_bit{k}": b for k, b in enumerate(bits(prescale - 2, 2))})
    params.update({f"code_bit{k}": b for k, b in enumerate(bits(code, 7))})
    # force_wide never rises when force_start is None
    start = 1.0 if force_start is None else force_start
    params.update({"force_start": start, "force_stop": start + force_length})
    return deck("loop_top", **params)


def oscillator_body(fit, vdd, phase_deg=0.0):
    """The behavioural oscillator's subcircuit, its table and its output bridge."""
    control = " ".join(f"{v:.5g}" for v in fit.vctl)
    frequency = " ".join(f"{f / fit.prescale:.8g}" for f in fit.frequency)
    return (deck("settling_oscillator", oscillator_time_constant=fit.time_constant_s,
                 oscillator_damping=fit.damping, oscillator_fast_share=fit.fast_share)
            + f".model oscillator_table d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5\n"
            + f"+ init_phase={phase_deg:.6g} rise_delay=1e-12 fall_delay=1e-12)\n"
            + f".model oscillator_output dac_bridge(out_low=0 out_high={vdd:g} t_rise=60p t_fall=60p)\n")


def initial_conditions(values):
    """.ic lines, ten nodes a line."""
    items = [f"v({name})={value:.6g}" for name, value in values.items()]
    return "\n".join(".ic " + " ".join(items[i:i + 10]) for i in range(0, len(items), 10))


def nodesets(values):
    """.nodeset lines, ten nodes a line: a first guess for the operating point, which holds none of them."""
    items = [f"v({name})={value:.6g}" for name, value in values.items()]
    return "\n".join(".nodeset " + " ".join(items[i:i + 10]) for i in range(0, len(items), 10))


# Control lines that write every vector at t = 0, the run's operating point. cutout keeps a point at its
# start only when the window opens before it.
OPERATING_POINT_WRITES = """setplot tran1
let cut-tstart = -1e-12
let cut-tstop = 1e-12
cutout
wrdata op.txt all
setplot tran1"""


def operating_point(path, held):
    """The nodes of a run's operating point, the first row of a record of every vector, less those in held.

    A later run of the same circuit takes them as its first guess: from a guess this close the
    operating point takes a few Newton steps, where from nothing it takes hundreds with gmin stepping.
    """
    wave = read_wrdata(path)
    if abs(wave["time"][0]) > 1e-15:
        raise SimulationError(f"{path} starts at {wave['time'][0]:.3g} s, not at the operating point")
    guess = {}
    for name, column in wave.items():
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if name != "time" and "#" not in name and continued(node) and node not in held:
            guess[node] = float(column[0])
    if not guess:
        raise SimulationError(f"{path} holds no node to guess")
    return guess


@dataclass
class StartState:
    """Node voltages under the top's names, and the behavioural oscillator's phase at t = 0."""
    nodes: dict
    phase_deg: float = 0.0
    # reference rise, relative to this run's t = 0, that the state was taken against
    reference_rise: float = 2e-9
    # time of the state in the whole settling record
    elapsed: float = 0.0


def lock_start(vctl, line_control, indicator_cap=0.0, reference_rise=2e-9):
    """vctl and C1 at vctl, the line near lock, the indicator at indicator_cap; the rest from the operating point."""
    return StartState({VCTL: vctl, FILTER_C1: vctl, OSCILLATOR_LAG: vctl, LINE_CONTROL: line_control,
                       INDICATOR_CAP: indicator_cap}, reference_rise=reference_rise)


def settling_body(bench, fit, start_state, reference_text, stop, signals, pumps_wide_enabled_at=None,
                  record="settling.txt", pins=None, logic_signals=(), guess=None, write_operating_point=False):
    """The whole settling deck body with its .control block.

    reference_text drives ref_in. force_wide rises at pumps_wide_enabled_at for 5 ns, or never when
    it is None. The run writes signals to record and every node over its last nanosecond to end.txt,
    from which a continuation starts. pins, when given, replaces the top's pins and held logic outputs
    (benches/settling_logic.py gives the logic co-simulated), and logic_signals go to logic.txt.
    guess, when given, is the operating point's first guess (operating_point), and write_operating_point
    has the run write its own to op.txt.
    """
    vdd = bench.corner.vdd
    folder = bench.folder / "settling_top"
    top = settling_top(folder)
    saved = " ".join(f"v({name})" for name in signals)
    if pins is None:
        pins = top_body(vdd, fit.band, fit.code, fit.prescale, force_start=pumps_wide_enabled_at)
    elif pumps_wide_enabled_at is not None:
        raise SimulationError("force_wide comes from the pins given, not from a time")
    logic_record = (f"wrdata logic.txt {' '.join(f'v({name})' for name in logic_signals)}"
                    if logic_signals else "")
    return f"""
{pins}
* reference
{reference_text.strip()}
.include {top}
{oscillator_body(fit, vdd, start_state.phase_deg)}
{initial_conditions(start_state.nodes)}
{nodesets(guess) if guess else ""}
.control
set wr_singlescale
set wr_vecnames
tran {STEP:g} {stop:g} 0 {MAX_STEP:g}
wrdata {record} {saved}
{logic_record}
{OPERATING_POINT_WRITES if write_operating_point else ""}
let cut-tstart = {stop - 1e-9:g}
let cut-tstop = {stop + 1e-9:g}
cutout
wrdata end.txt all
.endc
"""


# Reference

def reference_points(vdd, rise, stop, rise_of=None, edge=EDGE):
    """Corners of the reference with a rising edge starting at rise, from t = 0 to stop.

    rise_of(k) gives the rising edge of cycle k, periodic from rise when it is None, and each cycle is
    high until halfway to the next rise. rise may lie before 0: the run then starts part way through
    a period, as a run that takes over another run's state must.
    """
    if rise_of is None:
        def rise_of(k):
            return rise + k * REFERENCE_PERIOD
    first = int(np.floor(-rise / REFERENCE_PERIOD)) - 2
    last = first
    while float(rise_of(last)) <= stop:
        last += 1
    times, values = [], []
    for k in range(first, last + 1):
        start = float(rise_of(k))
        fall = 0.5 * (start + float(rise_of(k + 1)))
        times += [start, start + edge, fall, fall + edge]
        values += [0.0, vdd, vdd, 0.0]
    times, values = np.array(times), np.array(values)
    inside = (times > 0) & (times <= stop)
    return np.concatenate(([0.0], times[inside])), np.concatenate(([np.interp(0.0, times, values)], values[inside]))


def reference_pwl(vdd, rise, stop):
    """31.25 MHz reference with 100 ps edges through 200 Ohm into ref_in, any phase at t = 0."""
    times, values = reference_points(vdd, rise, stop)
    pairs = " ".join(f"{t:.6g} {v:.4g}" for t, v in zip(times, values))
    return f"vreference reference_source 0 pwl({pairs})\nrreference reference_source ref_in {SOURCE_OHMS}"


# Rest

@dataclass
class Rest:
    """The narrow loop over its last cycles: phase errors, drift and mean, in ps."""
    errors_ps: np.ndarray
    drift_ps: float
    mean_ps: float
    narrow: bool
    at_rest: bool
    edges: np.ndarray = field(default_factory=lambda: np.array([]))


def drift_per_cycle(errors_ps):
    """Least-squares slope of the phase error over consecutive cycles, ps a cycle."""
    errors_ps = np.asarray(errors_ps, dtype=float)
    if errors_ps.size < 3 or not np.all(np.isfinite(errors_ps)):
        raise MeasurementError(f"need three finite phase errors for a drift, got {errors_ps.size}")
    return float(np.polyfit(np.arange(errors_ps.size), errors_ps, 1)[0])


def rest(wave, vdd, cycles=REST_CYCLES, limit_ps=REST_DRIFT_PS):
    """The narrow loop at the end of a record: at rest when narrow throughout and drifting under limit_ps a cycle."""
    t = wave["time"]
    half = vdd / 2
    reference = measure.crossings(t, wave["v(xchip.ref_retimed)"], half, "rise")
    divided = measure.crossings(t, wave["v(xchip.divided)"], half, "rise")
    reference = reference[reference < t[-1] - REST_MARGIN][-cycles:]
    if reference.size < cycles or divided.size < cycles:
        raise MeasurementError(f"{reference.size} reference and {divided.size} divider8 edges, "
                               f"need {cycles} of each")
    if np.any(np.abs(np.diff(reference) - REFERENCE_PERIOD) > 0.05 * REFERENCE_PERIOD):
        raise MeasurementError("retimed reference edges are not one period apart")
    errors = measure.phase_error(reference, divided) * 1e12
    window = t >= reference[0] - REFERENCE_PERIOD
    narrow = bool(np.all(wave["v(wide)"][window] < half))
    drift = drift_per_cycle(errors)
    return Rest(errors, drift, float(np.mean(errors)), narrow, narrow and abs(drift) < limit_ps, reference)


# Figures

def settling_figures(wave, vdd, channel):
    """Handover, frequency and wide PFD duty at the end of a channel's settling record."""
    t = wave["time"]
    half = vdd / 2
    stop = t[-1]
    falls = measure.crossings(t, wave["v(wide)"], half, "fall")
    if falls.size == 0:
        raise SimulationError("wide never fell in the settling run")
    prescaled = measure.crossings(t, wave["v(xchip.prescaled)"], half, "rise")
    prescaled = prescaled[prescaled > stop - FREQUENCY_WINDOW]
    if prescaled.size < 20:
        raise SimulationError(f"only {prescaled.size} prescaler edges in the last 250 ns")
    frequency = DIVIDES[channel] // 8 * (prescaled.size - 1) / (prescaled[-1] - prescaled[0])
    duty = measure.pulse_duty(t, wave["v(xchip.up_wide)"], wave["v(xchip.dn_wide)"], half, stop - DUTY_WINDOW, stop)
    return {
        "handover_us": falls[-1] * 1e6,
        "frequency_error_ppm": (frequency / (DIVIDES[channel] * REFERENCE_HZ) - 1) * 1e6,
        "wide_duty_pct": duty * 100,
    }


# Continuation

def end_state(folder, wave, vdd, reference_rise, elapsed):
    """StartState of a continuation from the last row of end.txt in folder.

    wave is the run's record, for the prescaler's phase. reference_rise is a reference rise of that
    run, in its own time, and elapsed its start in the whole record.
    """
    last = read_wrdata(folder / "end.txt")
    instant = float(last["time"][-1])
    nodes = {}
    for name, column in last.items():
        if name == "time" or "#" in name or not name.strip():
            continue
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if continued(node):
            nodes[node] = float(column[-1])
    for required in (VCTL, FILTER_C1, LINE_CONTROL, INDICATOR_CAP, OSCILLATOR_LAG):
        if required not in nodes:
            raise SimulationError(f"end state has no {required}")
    rises = measure.crossings(wave["time"], wave["v(xchip.prescaled)"], vdd / 2, "rise")
    rises = rises[rises <= instant]
    if rises.size < 3:
        raise SimulationError("too few prescaler edges to continue the oscillator's phase")
    phase = oscillator_phase(rises[-3:], instant)
    return StartState(nodes, phase, reference_rise - instant, elapsed + instant)


def continued(node):
    """Whether a continuation sets node.

    A node that only a source drives takes no .ic under KLU, which has no matrix element for it and
    runs out of memory. Those are the logic's pins, the supply and the oscillator's control nodes.
    """
    if node.startswith("xchip.xoscillator."):
        return node == OSCILLATOR_LAG
    if not node.startswith("xchip."):
        return node in CONTINUED_PINS
    return True


def oscillator_phase(rises, instant):
    """d_osc init_phase, in degrees, that puts its next output crossing where the last rises lead.

    d_osc starts its output at the phase init_phase of a cycle whose rising edge lies at 180 degrees.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise MeasurementError("need two ordered rising edges for the oscillator's phase")
    period = float(np.mean(np.diff(rises)))
    following = rises[-1] + period - OUTPUT_CROSSING_DELAY - instant
    following -= np.floor(following / period) * period
    return float(np.mod(180.0 - 360.0 * following / period, 360.0))


def joined(records, offsets):
    """One record from consecutive runs, each shifted by its start in the whole record.

    A run's state is taken a little before its end, so each run is cut where the next one starts.
    """
    if not records or len(records) != len(offsets):
        raise SimulationError("no runs to join")
    if np.any(np.diff(offsets) <= 0):
        raise SimulationError("continuations must start in order")
    bounds = list(offsets[1:]) + [np.inf]
    out = {name: [] for name in records[0]}
    for record, offset, bound in zip(records, offsets, bounds):
        keep = record["time"] + offset < bound
        for name in out:
            if name not in record:
                raise SimulationError(f"a continuation has no {name}")
            column = record[name] + offset if name == "time" else record[name]
            out[name].append(column[keep])
    return {name: np.concatenate(parts) for name, parts in out.items()}


def write_record(path, record):
    """A joined record in wrdata's layout, one column a signal."""
    names = list(record)
    np.savetxt(path, np.column_stack([record[name] for name in names]), fmt="%.10e", header=" ".join(names),
               comments=" ")


def run_to_rest(bench, fit, tag, start_state, stop, pumps_wide_enabled_at=None, extra_periods=24,
                chunk_periods=12, signals=SIGNALS, first_pins=None, first_signals=()):
    """A settling run from start_state over stop, continued by chunks until at rest or extra_periods.

    The reference is periodic with a rise at start_state.reference_rise. Returns the joined record,
    the judge at its end, the runs and the extra periods taken. first_pins and first_signals go to
    the first run's settling_body as pins and logic_signals. A continuation holds the logic's
    outputs by sources at the fitted band and code, with force_wide low.
    """
    vdd = bench.corner.vdd
    state, runs, records, offsets = start_state, [], [], []
    length, extra = stop, 0
    while True:
        first = not runs
        body = settling_body(bench, fit, state, reference_pwl(vdd, state.reference_rise, length), length, signals,
                             pumps_wide_enabled_at if first else None, pins=first_pins if first else None,
                             logic_signals=first_signals if first else ())
        run = bench.run(tag if not runs else f"{tag}_continued{len(runs)}", body)
        wave = run.wave("settling.txt")
        runs.append(run)
        records.append(wave)
        offsets.append(state.elapsed)
        record = joined(records, offsets)
        judged = rest(record, vdd)
        log(f"{tag}: {record['time'][-1] * 1e6:.3f} us, drift {judged.drift_ps:.2f} ps a cycle, mean "
            f"{judged.mean_ps:.1f} ps, {'narrow' if judged.narrow else 'not narrow'}, {run.cpu_s:.0f} CPU s")
        if judged.at_rest or extra >= extra_periods:
            write_record(runs[0].folder / "record.txt", record)
            return record, judged, runs, extra
        state = end_state(run.folder, wave, vdd, state.reference_rise, state.elapsed)
        length = min(chunk_periods, extra_periods - extra) * REFERENCE_PERIOD
        extra += min(chunk_periods, extra_periods - extra)
