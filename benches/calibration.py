"""Band choice and pump code for every transistor bench, by the rule of the logic's calibration.

choose_band follows logic/koulock_calibration.sv, with the ring's frequencies in place of the
monitor's counts. A binary search over the band code at the middle tap finds the slowest band at or
above the target, or band 7 if none reaches it. From that band the choice walks down a band at a
time, measuring each band at the low and high taps, and keeps the band whose predicted lock position
lies nearest the centre. The walk stops once a band's position lies at or below the centre or band 0
is measured. The kept band must lie inside the calibration window, and its two tap frequencies give
the pump code.

Positions count in tap spans (0.16 vdd) above the low tap. The taps scale with vdd and so does Icp R,
so the choice and the code need no supply.
  lock position       (f_low - target) / (f_low - f_high)
  centre              39/256, 0.80 V at 1.8 V
  calibration window  -272/256 to 350/256, 0.45 to 1.15 V at 1.8 V
  pump code           6.336 (f_low + f_high) / (f_low - f_high), a half rounded up, clamped to 20..127
A band whose frequency does not fall from the low tap to the high tap is no candidate. A tie keeps
the lower band. The factor 6.336 sets Icp R |Kvco|/f to 0.44 V with Icp R = code x 2 uA x 5 kOhm at
1.8 V, the secant gain taken over the tap span (0.288 V at 1.8 V) and divided by the taps' mean
frequency. The rule's arithmetic is exact on the measured frequencies, as the logic's is on counts.
The logic's counts resolve the tap frequencies to a count in some 500 to 1100, so on the same ring
it may store a code one away from this one.

window(vdd) is another thing: the vctl headroom window, 0.45 V to vdd - 0.65 V, at whose ends the osc
bench measures every band and the parameter sets hold the ring table. window_centre(vdd) is its
centre, where the benches measure the PFD's reset pulse. The two windows meet at 1.8 V only, there
within 0.3 mV of each other.

ring_frequency is the one deck builder for the ring with its loads in the calibration form. The
sweep form (sweep_body, sweep_point) is the osc bench's reading of one band at one vctl, which the ring
bench takes too.
"""

import math
import numbers
from dataclasses import dataclass, field
from fractions import Fraction

from benches import measure
from benches.measure import MeasurementError
import numpy as np

from benches.sim import SimulationError, deck

# A ring bench's cells: the drawn ring with its loads, converters, prescaler and beta_bias
RING_CELLS = ["ring_oscillator", "ring_to_cmos", "output_buffer", "tspc_prescaler", "beta_bias"]

# loop filter preset taps, fractions of vdd
TAPS = (0.42, 0.50, 0.58)
BANDS = range(8)

# vctl headroom window of the osc bench, in V
WINDOW_LOW = 0.45
WINDOW_HEADROOM = 0.65

# The logic's centre and calibration window, in 1/256 of the tap span above the low tap
CENTRE = Fraction(39, 256)
CALIBRATION_LOW = Fraction(-272, 256)
CALIBRATION_HIGH = Fraction(350, 256)

# The logic counts mon_clk, the ring over the prescaler at P = 4 and monitor_divider, over a gate of
# reference cycles: 64 in the search, 512 at the low and high taps. It calibrates every channel at
# P = 4 (koulock_sequencer.sv, PSEL_FOUR), whatever the channel's own prescaler select.
LOGIC_PSEL = 2
REFERENCE_HZ = 31.25e6
MONITOR_DIVIDE = 16
SEARCH_GATE = 64
TAP_GATE = 512

# pump code = round(6.336 (f_low + f_high) / (f_low - f_high)), the logic's factors 1584 / 250
PUMP_FACTOR = Fraction(1584, 250)
CODE_MIN = 20
CODE_MAX = 127

# The loop's own step, and a record that starts once the replica bias has settled from the kick.
# 16 ns holds three rising edges down to 187.5 MHz: band 0 at the window's top reads 222.9 MHz at tt on
# the drawn ring (doc/notes/ring-record-on-the-drawn-ring.md).
STEP_S = 20e-12
SETTLE_S = 36e-9
STOP_S = 52e-9

# Sweep form: 8 ps keeps about 50 steps a cycle up to 2.5 GHz. Band 0 at vctl 0 V runs near 430 MHz
# at ss_hot, so its prescaler output at P = 4 needs 36 ns after the settling for three rising edges.
SWEEP_STEP_S = 8e-12
SWEEP_SETTLE_S = 8e-9
SWEEP_STOP_S = 44e-9
DIVISION_TOLERANCE = 0.005
SWING_MARGIN = 0.1


# Headroom window and taps

def window(vdd):
    """Both ends of the vctl headroom window at this supply, which the osc bench's rows use."""
    high = vdd - WINDOW_HEADROOM
    if not high > WINDOW_LOW:
        raise MeasurementError(f"empty vctl window at vdd = {vdd}")
    return WINDOW_LOW, high


def window_centre(vdd):
    """Centre of the headroom window."""
    low, high = window(vdd)
    return 0.5 * (low + high)


def tap_voltages(vdd):
    """Low, middle and high tap in volts."""
    if not vdd > 0:
        raise MeasurementError(f"supply must be positive, got {vdd}")
    return tuple(fraction * vdd for fraction in TAPS)


def tap_span(vdd):
    low, _, high = tap_voltages(vdd)
    return high - low


# The logic's rule

def checked(hz, where):
    """A measured frequency as an exact fraction. A stopped ring reads 0 Hz, as its count reads 0."""
    if isinstance(hz, Fraction) and hz >= 0:
        return hz
    if isinstance(hz, bool) or not isinstance(hz, numbers.Real) or not (math.isfinite(hz) and hz >= 0):
        raise MeasurementError(f"{where} gave {hz!r} Hz")
    return Fraction(float(hz))


def monitor_count(hz, gate_cycles):
    """The monitor's count of a ring at hz over gate_cycles reference cycles, to the nearest count.

    A real count lies one below or above f T by the edges' phase. On the committed parameter sets the
    nearest count gives the codes that the logic stores, where the count rounded down reads one off.
    """
    cycles = Fraction(checked(hz, "the ring")) * gate_cycles / (Fraction(REFERENCE_HZ) * MONITOR_DIVIDE)
    return Fraction(math.floor(cycles + Fraction(1, 2)))


def target_count(target_hz, gate_cycles):
    """The logic's target in counts, exact (64 + 32 k and 512 + 256 k for channel k)."""
    return Fraction(checked(target_hz, "the target")) * gate_cycles / (Fraction(REFERENCE_HZ) * MONITOR_DIVIDE)


def falls(f_low_tap, f_high_tap):
    """A band is a candidate when its frequency falls from the low tap to the high tap."""
    return f_low_tap > f_high_tap


def position(f_low_tap, f_high_tap, target_hz):
    """Predicted lock position in tap spans above the low tap, exact."""
    f_low, f_high = checked(f_low_tap, "the low tap"), checked(f_high_tap, "the high tap")
    target = checked(target_hz, "the target")
    if not falls(f_low, f_high):
        raise MeasurementError(f"frequency must fall with vctl, got {float(f_low):.6g} Hz at the low tap "
                               f"and {float(f_high):.6g} Hz at the high tap")
    return (f_low - target) / (f_low - f_high)


def in_calibration_window(place):
    return CALIBRATION_LOW <= place <= CALIBRATION_HIGH


def pump_code(f_low_tap, f_high_tap):
    """round(6.336 (f_low + f_high) / (f_low - f_high)), a half rounded up, clamped to 20..127."""
    f_low, f_high = checked(f_low_tap, "the low tap"), checked(f_high_tap, "the high tap")
    if not f_low > f_high:
        raise MeasurementError(f"no pump code from {float(f_low):.6g} Hz at the low tap "
                               f"and {float(f_high):.6g} Hz at the high tap")
    code = math.floor(PUMP_FACTOR * (f_low + f_high) / (f_low - f_high) + Fraction(1, 2))
    return min(CODE_MAX, max(CODE_MIN, code))


def secant_gain(f_low_tap, f_high_tap, vdd):
    """|Kvco|/f per volt from the frequencies at the low and high taps, f the mean of the two."""
    if not (f_low_tap > 0 and f_high_tap > 0):
        raise MeasurementError(f"tap frequencies must be positive, got {f_low_tap} and {f_high_tap}")
    mean = 0.5 * (f_low_tap + f_high_tap)
    return abs(f_low_tap - f_high_tap) / (mean * tap_span(vdd))


def lock_between_taps(f_low_tap, f_high_tap, target_hz, vdd):
    """Lock voltage on the straight line through the two taps' frequencies."""
    return tap_voltages(vdd)[0] + float(position(f_low_tap, f_high_tap, target_hz)) * tap_span(vdd)


@dataclass
class Choice:
    band: int
    f_low_tap: float
    f_high_tap: float
    lock_vctl: float
    gain_per_v: float
    code: int
    # band to ring frequency at the middle tap, in search order
    searched: dict
    # band to (f at low tap, f at high tap, predicted lock vctl or None) for every band walked
    candidates: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    # predicted lock position of the kept band, in tap spans above the low tap
    position: float = 0.0


def search_bands(measure_at, target_hz, vdd, counted=True):
    """Binary search at the middle tap: the band the walk starts from, and what the search measured.

    counted compares the monitor's counts over the search gate, as the logic does, and else the
    frequencies themselves.
    """
    middle = tap_voltages(vdd)[1]
    target = target_count(target_hz, SEARCH_GATE) if counted else Fraction(float(target_hz))
    low, high, searched = 0, len(BANDS), {}
    while low < high:
        band = (low + high) // 2
        hz = checked(measure_at(band, middle), f"band {band} at the middle tap")
        searched[band] = float(hz)
        if (monitor_count(hz, SEARCH_GATE) if counted else hz) < target:
            low = band + 1
        else:
            high = band
    # low is the slowest band at or above the target, or 8 when none reaches it
    return min(low, BANDS[-1]), searched


def choose_band(measure_at, target_hz, vdd, counted=True):
    """The logic's band choice and pump code on ring frequencies.

    measure_at(band, vctl) returns the ring frequency in Hz. The frequency rises with band code and
    falls with vctl. With counted (the benches' choice) every decision is made on the monitor's counts
    over the logic's gates, and else on the frequencies themselves. vdd sets only the tap voltages and
    the volts of the lock that the Choice reports, which come from the frequencies.
    """
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise MeasurementError(f"target must be positive, got {target_hz}")
    tap_low, _, tap_high = tap_voltages(vdd)
    start, searched = search_bands(measure_at, target_hz, vdd, counted)
    target = target_count(target_hz, TAP_GATE) if counted else target_hz
    judged = (lambda hz: monitor_count(hz, TAP_GATE)) if counted else (lambda hz: hz)
    candidates, best = {}, None
    for band in range(start, -1, -1):
        f_low = checked(measure_at(band, tap_low), f"band {band} at the low tap")
        f_high = checked(measure_at(band, tap_high), f"band {band} at the high tap")
        c_low, c_high = judged(f_low), judged(f_high)
        if not falls(c_low, c_high):
            candidates[band] = (float(f_low), float(f_high), None)
            continue
        place = position(c_low, c_high, target)
        volts = lock_between_taps(f_low, f_high, target_hz, vdd) if falls(f_low, f_high) else None
        candidates[band] = (float(f_low), float(f_high), volts)
        # the walk goes down, so a tie keeps the lower band
        if best is None or abs(place - CENTRE) <= abs(best[3] - CENTRE):
            best = (band, f_low, f_high, place, c_low, c_high)
        if place <= CENTRE:
            break
    if best is None:
        raise MeasurementError(f"no band falls with vctl between the taps for {target_hz / 1e6:g} MHz")
    band, f_low, f_high, place, c_low, c_high = best
    lock = lock_between_taps(f_low, f_high, target_hz, vdd)
    if not in_calibration_window(place):
        raise MeasurementError(f"no band reaches {target_hz / 1e6:g} MHz inside the calibration window: "
                               f"band {band} would lock at {lock:.3f} V, {float(place):.3f} tap spans "
                               f"above the low tap")
    gain = secant_gain(float(f_low), float(f_high), vdd)
    return Choice(band, float(f_low), float(f_high), lock, gain, pump_code(c_low, c_high), searched,
                  candidates, position=float(place))


# Ring with its loads

def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def ring_body(vdd, band, vctl, psel=LOGIC_PSEL, control_step=0.0, step_time=1.0):
    """The ring_loads deck with its parameters and a differential kick at the operating point."""
    if band not in BANDS or psel not in range(3):
        raise MeasurementError(f"band {band} or psel {psel} out of range")
    band_bits, psel_bits = bits(band, 3), bits(psel, 2)
    body = deck("ring_loads", supply=vdd, control=vctl, control_step=control_step, step_time=step_time,
                band_bit0=band_bits[0], band_bit1=band_bits[1], band_bit2=band_bits[2],
                psel_bit0=psel_bits[0], psel_bit1=psel_bits[1])
    return body + f"* kick\n.ic v(ring_p)={vdd:g} v(ring_n)={vctl:.4g}\n"


def ring_record(bench, band, vctl, tag, psel=LOGIC_PSEL):
    """A ring run with its top loads, ring_clk and the ring's supply current recorded after the replica
    bias has settled."""
    body = ring_body(bench.corner.vdd, band, vctl, psel) + f"""
.control
set wr_singlescale
set wr_vecnames
tran {STEP_S:g} {STOP_S:g} {SETTLE_S:g} {STEP_S:g}
wrdata ring.txt v(ring_clk) i(vring)
.endc
"""
    run = bench.run(tag, body)
    return run, run.wave("ring.txt")


def ring_frequency(bench, band, vctl, tag, psel=LOGIC_PSEL):
    """Ring frequency with its top loads, from ring_clk after the replica bias has settled."""
    run, wave = ring_record(bench, band, vctl, tag, psel)
    return measure.frequency(wave["time"], wave["v(ring_clk)"], bench.corner.vdd / 2), run.cpu_s


def calibrate(bench, target_hz):
    """choose_band on ring_frequency runs at this bench's corner, at the logic's prescaler select."""
    vdd = bench.corner.vdd
    cpu = [0.0]

    def measure_at(band, vctl):
        tag = f"calibration_{target_hz / 1e6:.0f}mhz_p{LOGIC_PSEL}_band{band}_v{int(round(vctl * 1000)):04d}"
        hz, cpu_s = ring_frequency(bench, band, vctl, tag, LOGIC_PSEL)
        cpu[0] += cpu_s
        return hz

    choice = choose_band(measure_at, target_hz, vdd)
    choice.cpu_s = cpu[0]
    return choice


def channel_taps(bench, choice, target_hz, psel, tag):
    """The kept band at the low and high taps with the channel's own prescaler select, and the lock
    that they predict, with the CPU seconds of any run.

    The calibration runs at the logic's select, which loads the ring slightly differently from the
    channel's own. At the logic's select its tap runs are taken as they are.
    """
    if psel == LOGIC_PSEL:
        return choice.f_low_tap, choice.f_high_tap, choice.lock_vctl, 0.0
    tap_low, _, tap_high = tap_voltages(bench.corner.vdd)
    f_low, cpu_low = ring_frequency(bench, choice.band, tap_low, f"{tag}_tap_low", psel)
    f_high, cpu_high = ring_frequency(bench, choice.band, tap_high, f"{tag}_tap_high", psel)
    f_low = checked(f_low, f"band {choice.band} at the low tap, prescaler select {psel}")
    f_high = checked(f_high, f"band {choice.band} at the high tap, prescaler select {psel}")
    if not falls(f_low, f_high):
        raise MeasurementError(f"band {choice.band} does not fall with vctl between the taps at prescaler "
                               f"select {psel}: {f_low / 1e6:.2f} and {f_high / 1e6:.2f} MHz")
    return float(f_low), float(f_high), lock_between_taps(f_low, f_high, target_hz, bench.corner.vdd), \
        cpu_low + cpu_high


# Sweep form

def divides_by(ring_hz, divided_hz, ratio, tolerance=DIVISION_TOLERANCE):
    """True when divided_hz is ring_hz / ratio within the relative tolerance."""
    if ring_hz <= 0 or ratio < 1:
        raise MeasurementError(f"ring frequency {ring_hz} or ratio {ratio} out of range")
    return bool(abs(divided_hz * ratio / ring_hz - 1) <= tolerance)


def full_swing(v, vdd, margin=SWING_MARGIN):
    """True when v reaches within margin x vdd of both rails."""
    v = np.asarray(v, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("no samples to judge the swing")
    return bool(v.min() <= margin * vdd and v.max() >= (1 - margin) * vdd)


def sweep_body(vdd, band, vctl, ratio=4):
    """The ring with its loads from the shared deck, recorded for the sweep's checks."""
    return ring_body(vdd, band, vctl, psel=ratio - 2) + f"""
.control
set wr_singlescale
set wr_vecnames
tran {SWEEP_STEP_S:g} {SWEEP_STOP_S:g} 0 {SWEEP_STEP_S:g}
wrdata wave.txt v(ring_p) v(ring_n) v(ring_clk) v(prescaled) v(clk_out) i(vring)
.endc
"""


def sweep_tag(band, vctl, ratio=4):
    return f"band{band}_v{int(round(vctl * 1000)):04d}_p{ratio}"


def sweep_point(run, vdd, ratio=4):
    """Frequencies, duty, swings and ring current of one run, after settling."""
    wave = run.wave()
    t = wave["time"]
    late = t >= SWEEP_SETTLE_S
    if late.sum() < 10:
        raise SimulationError(f"{run.tag}: record ends before the settling time")
    t = t[late]
    ring = wave["v(ring_p)"][late] - wave["v(ring_n)"][late]
    clk = wave["v(ring_clk)"][late]
    result = {"ring_hz": measure.frequency(t, ring, 0.0),
              "current_a": -float(np.mean(wave["i(vring)"][late]))}
    try:
        result["clk_hz"] = measure.frequency(t, clk, 0.5 * vdd)
        result["clk_duty"] = measure.duty(t, clk, 0.5 * vdd)
        result["clk_full"] = full_swing(clk, vdd)
    except MeasurementError:
        result.update(clk_hz=0.0, clk_duty=0.0, clk_full=False)
    try:
        result["out_duty"] = measure.duty(t, wave["v(clk_out)"][late], 0.5 * vdd)
    except MeasurementError:
        result["out_duty"] = 0.0
    try:
        result["divided_hz"] = measure.frequency(t, wave["v(prescaled)"][late], 0.5 * vdd)
    except MeasurementError:
        result["divided_hz"] = 0.0
    result["divides"] = result["clk_full"] and divides_by(result["ring_hz"], result["divided_hz"], ratio)
    return result
