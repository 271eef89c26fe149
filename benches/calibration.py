"""Band choice and pump code for every transistor bench, standing for the logic's calibration.

A binary search over the band code with vctl at the loop filter's middle tap finds the two bands
either side of the target. Each is measured at the low and high taps, and the band whose
predicted lock voltage lies nearest the window's centre is kept. The secant gain between the
two taps sets the pump code. The logic (logic/koulock_calibration.sv) walks on below the middle tap's
bands and needs no vdd, so on some tables it keeps a lower band (signoff/pending, calibration_supply).
ring_frequency is the one deck builder for the ring with its loads.
"""

from dataclasses import dataclass, field

from benches import measure
from benches.measure import MeasurementError
from benches.sim import deck

# loop filter preset taps, fractions of vdd
TAPS = (0.42, 0.50, 0.58)
WINDOW_LOW = 0.45
WINDOW_HEADROOM = 0.65
BANDS = range(8)

# pump code
LOOP_BANDWIDTH_PRODUCT = 0.44
PUMP_UNIT_A = 2e-6
FILTER_OHM = 5e3
CODE_MIN = 20
CODE_MAX = 127

# The loop's own step, and a record that starts once the replica bias has settled from the kick.
STEP_S = 20e-12
SETTLE_S = 40e-9
STOP_S = 52e-9


# Window and taps

def window(vdd):
    """Both ends of the vctl window at this supply."""
    high = vdd - WINDOW_HEADROOM
    if not high > WINDOW_LOW:
        raise MeasurementError(f"empty vctl window at vdd = {vdd}")
    return WINDOW_LOW, high


def window_centre(vdd):
    low, high = window(vdd)
    return 0.5 * (low + high)


def tap_voltages(vdd):
    """Low, middle and high tap in volts."""
    if not vdd > 0:
        raise MeasurementError(f"supply must be positive, got {vdd}")
    return tuple(fraction * vdd for fraction in TAPS)


# Gain and code

def secant_gain(f_low_tap, f_high_tap, vdd):
    """|Kvco|/f per volt from the frequencies at the low and high taps.

    The logic counts both taps and divides the difference by their mean, so f is the mean of the two.
    """
    if not (f_low_tap > 0 and f_high_tap > 0):
        raise MeasurementError(f"tap frequencies must be positive, got {f_low_tap} and {f_high_tap}")
    low, _, high = tap_voltages(vdd)
    mean = 0.5 * (f_low_tap + f_high_tap)
    return abs(f_low_tap - f_high_tap) / (mean * (high - low))


def pump_code(gain_per_v):
    """Code that sets Icp R |Kvco|/f to 0.44 V with Icp = code x 2 uA and R = 5 kOhm, clamped to 20..127."""
    if not gain_per_v > 0 or gain_per_v == float("inf"):
        raise MeasurementError(f"gain must be positive and finite, got {gain_per_v}")
    code = int(round(LOOP_BANDWIDTH_PRODUCT / (gain_per_v * PUMP_UNIT_A * FILTER_OHM)))
    return min(CODE_MAX, max(CODE_MIN, code))


# Band choice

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
    # band to (f at low tap, f at high tap, predicted lock vctl) for both bands compared
    candidates: dict = field(default_factory=dict)
    cpu_s: float = 0.0


def lock_between_taps(f_low_tap, f_high_tap, target_hz, vdd):
    """Lock voltage on the straight line through the two taps' frequencies."""
    if not f_low_tap > f_high_tap > 0:
        raise MeasurementError(f"frequency must fall with vctl, got {f_low_tap:.6g} Hz at the low tap "
                               f"and {f_high_tap:.6g} Hz at the high tap")
    low, _, high = tap_voltages(vdd)
    return low + (f_low_tap - target_hz) / (f_low_tap - f_high_tap) * (high - low)


def search_bands(measure_at, target_hz, vdd):
    """Binary search at the middle tap; the bands just below and above the target, and what it measured."""
    middle = tap_voltages(vdd)[1]
    low, high, searched = BANDS[0], BANDS[-1], {}
    while low <= high:
        band = (low + high) // 2
        searched[band] = float(measure_at(band, middle))
        if not searched[band] > 0:
            raise MeasurementError(f"band {band} gave {searched[band]} Hz at the middle tap")
        if searched[band] < target_hz:
            low = band + 1
        else:
            high = band - 1
    # high is the fastest band below the target, low the slowest at or above it
    return [band for band in (high, low) if band in BANDS], searched


def choose_band(measure_at, target_hz, vdd):
    """The benches' band choice: search at the middle tap, then the nearer of the two bands to the window centre.

    It stands for the logic's, which walks on below the middle tap's bands (signoff/pending, calibration_supply).

    measure_at(band, vctl) returns the ring frequency in Hz. The frequency rises with band code and
    falls with vctl.
    """
    if not target_hz > 0:
        raise MeasurementError(f"target must be positive, got {target_hz}")
    centre = window_centre(vdd)
    window_low, window_high = window(vdd)
    tap_low, _, tap_high = tap_voltages(vdd)
    neighbours, searched = search_bands(measure_at, target_hz, vdd)
    candidates = {}
    for band in neighbours:
        f_low = float(measure_at(band, tap_low))
        f_high = float(measure_at(band, tap_high))
        candidates[band] = (f_low, f_high, lock_between_taps(f_low, f_high, target_hz, vdd))
    # a tie keeps the lower band
    band = min(candidates, key=lambda b: (abs(candidates[b][2] - centre), b))
    f_low, f_high, lock = candidates[band]
    if not window_low <= lock <= window_high:
        raise MeasurementError(f"no band reaches {target_hz / 1e6:g} MHz inside the window: band {band} "
                               f"would lock at {lock:.3f} V")
    gain = secant_gain(f_low, f_high, vdd)
    return Choice(band, f_low, f_high, lock, gain, pump_code(gain), searched, candidates)


# Ring with its loads

def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def ring_body(vdd, band, vctl, psel=2, control_step=0.0, step_time=1.0):
    """The ring_loads deck with its parameters and a differential kick at the operating point."""
    if band not in BANDS or psel not in range(3):
        raise MeasurementError(f"band {band} or psel {psel} out of range")
    band_bits, psel_bits = bits(band, 3), bits(psel, 2)
    body = deck("ring_loads", supply=vdd, control=vctl, control_step=control_step, step_time=step_time,
                band_bit0=band_bits[0], band_bit1=band_bits[1], band_bit2=band_bits[2],
                psel_bit0=psel_bits[0], psel_bit1=psel_bits[1])
    return body + f"* kick\n.ic v(ring_p)={vdd:g} v(ring_n)={vctl:.4g}\n"


def ring_frequency(bench, band, vctl, tag, psel=2):
    """Ring frequency with its top loads, from ring_clk after the replica bias has settled."""
    vdd = bench.corner.vdd
    body = ring_body(vdd, band, vctl, psel) + f"""
.control
set wr_singlescale
set wr_vecnames
tran {STEP_S:g} {STOP_S:g} {SETTLE_S:g} {STEP_S:g}
wrdata ring.txt v(ring_clk)
.endc
"""
    run = bench.run(tag, body)
    wave = run.wave("ring.txt")
    return measure.frequency(wave["time"], wave["v(ring_clk)"], vdd / 2), run.cpu_s


def calibrate(bench, target_hz, psel=2):
    """choose_band on ring_frequency runs at this bench's corner."""
    vdd = bench.corner.vdd
    cpu = [0.0]

    def measure_at(band, vctl):
        tag = f"calibration_{target_hz / 1e6:.0f}mhz_p{psel}_band{band}_v{int(round(vctl * 1000)):04d}"
        hz, cpu_s = ring_frequency(bench, band, vctl, tag, psel)
        cpu[0] += cpu_s
        return hz

    choice = choose_band(measure_at, target_hz, vdd)
    choice.cpu_s = cpu[0]
    return choice
