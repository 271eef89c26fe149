import math
import re
from fractions import Fraction

import pytest

from benches import calibration
from benches.measure import MeasurementError
from benches.sim import ROOT

VDD = 1.8
REFERENCE_HZ = 31.25e6
CHANNELS = (16, 24, 32)


def ring(band, vctl):
    """Bands 20 % apart, each falling by e^-1 over a volt, band 0 at 500 MHz at 0.8 V."""
    return 500e6 * 1.2 ** band * math.exp(-(vctl - 0.8))


class Counter:
    def __init__(self, curve):
        self.curve = curve
        self.calls = []

    def __call__(self, band, vctl):
        self.calls.append((band, round(vctl, 4)))
        return self.curve(band, vctl)


class Table:
    """A ring given by each band's lock position in 1/256 of the tap span, 1 GHz the target.

    A band's low tap sits at 1 GHz + position x 1 MHz, its high tap 256 MHz lower and its middle tap
    half way, so every position is exact. A band at None rises from 0.9 to 1.1 GHz over the taps.
    """

    TARGET = 1e9

    def __init__(self, positions, vdd=VDD):
        self.positions = positions
        self.taps = calibration.tap_voltages(vdd)
        self.calls = []

    def __call__(self, band, vctl):
        tap = min(range(3), key=lambda k: abs(self.taps[k] - vctl))
        assert vctl == pytest.approx(self.taps[tap])
        self.calls.append((band, tap))
        if self.positions[band] is None:
            return 0.9e9 + 0.1e9 * tap
        low = self.TARGET + self.positions[band] * 1e6
        return low - 128e6 * tap


def spaced(upper, step=40, band=5):
    """Positions rising by step a band, band at upper above the centre."""
    return [39 + upper + step * (b - band) for b in range(8)]


def walked(table):
    return [band for band, tap in table.calls if tap == 0]


# Headroom window and taps

def test_window_and_taps_follow_the_supply():
    assert calibration.window(1.8) == pytest.approx((0.45, 1.15))
    assert calibration.window_centre(1.71) == pytest.approx(0.755)
    assert calibration.tap_voltages(1.8) == pytest.approx((0.756, 0.9, 1.044))
    assert calibration.tap_span(1.89) == pytest.approx(0.3024)
    with pytest.raises(MeasurementError):
        calibration.window(1.0)


def test_calibration_window_matches_the_headroom_window_at_1v8_only():
    low, _, _ = calibration.tap_voltages(1.8)
    span = calibration.tap_span(1.8)
    assert low + float(calibration.CALIBRATION_LOW) * span == pytest.approx(0.45)
    assert low + float(calibration.CALIBRATION_HIGH) * span == pytest.approx(1.15, abs=1e-3)
    assert low + float(calibration.CENTRE) * span == pytest.approx(0.8, abs=1e-3)
    low, _, _ = calibration.tap_voltages(1.71)
    assert low + float(calibration.CALIBRATION_HIGH) * calibration.tap_span(1.71) == pytest.approx(1.0923, abs=1e-4)


# Gain, position and code

def test_secant_gain_known_answer():
    # 0.2 GHz over a mean of 1 GHz across 0.16 x 1.8 V
    assert calibration.secant_gain(1.1e9, 0.9e9, VDD) == pytest.approx(0.2 / 0.288)
    # the same magnitude in either order
    assert calibration.secant_gain(0.9e9, 1.1e9, VDD) == pytest.approx(0.2 / 0.288)
    # the tap span scales with the supply
    assert calibration.secant_gain(1.1e9, 0.9e9, 0.9) == pytest.approx(0.4 / 0.288)


def test_secant_gain_rejects_missing_frequencies():
    with pytest.raises(MeasurementError):
        calibration.secant_gain(0.0, 0.9e9, VDD)
    with pytest.raises(MeasurementError):
        calibration.secant_gain(1.1e9, float("nan"), VDD)
    with pytest.raises(MeasurementError):
        calibration.secant_gain(1.1e9, 0.9e9, 0.0)


def test_position_known_answers():
    assert calibration.position(1.25e9, 0.75e9, 1e9) == Fraction(1, 2)
    assert calibration.position(1.25e9, 0.75e9, 1.25e9) == 0
    assert calibration.position(1.25e9, 0.75e9, 1.5e9) == Fraction(-1, 2)
    for low, high in ((0.75e9, 1.25e9), (1e9, 1e9)):
        with pytest.raises(MeasurementError):
            calibration.position(low, high, 1e9)


def test_pump_code_known_answers_and_clamps():
    # 6.336 x 2.0 / 0.2 = 63.36
    assert calibration.pump_code(1.1e9, 0.9e9) == 63
    # 6.336 x 1.6 / 0.4 = 25.34, and the code is the same at any scale of the counts
    assert calibration.pump_code(1.0e9, 0.6e9) == 25
    assert calibration.pump_code(1000, 600) == 25
    # 10.56 and 633.6 clamp to the ends
    assert calibration.pump_code(2e9, 0.5e9) == 20
    assert calibration.pump_code(1.01e9, 0.99e9) == 127


def test_pump_code_rounds_a_half_up():
    # 1584 x 3125 / (250 x 316.8) = 62.5 exactly, which round() would take to 62
    assert calibration.pump_code(1720.9e6, 1404.1e6) == 63
    assert round(62.5) == 62
    # a hair either side of the half
    assert calibration.pump_code(1720.9e6, 1404.1e6 - 1) == 62
    assert calibration.pump_code(1720.9e6, 1404.1e6 + 1) == 63
    # 6.336 x 15875 / 1584 = 63.5
    assert calibration.pump_code(8729.5, 7145.5) == 64


def test_pump_code_rejects_a_rising_or_garbled_band():
    for low, high in ((0.9e9, 1.1e9), (1e9, 1e9), (1e9, float("nan")), (float("inf"), 1e9), (1e9, -1e8)):
        with pytest.raises(MeasurementError):
            calibration.pump_code(low, high)


def test_lock_between_taps_is_a_straight_line():
    low, _, high = calibration.tap_voltages(VDD)
    assert calibration.lock_between_taps(1.1e9, 0.9e9, 1.0e9, VDD) == pytest.approx(0.5 * (low + high))
    assert calibration.lock_between_taps(1.1e9, 0.9e9, 1.1e9, VDD) == pytest.approx(low)
    with pytest.raises(MeasurementError):
        calibration.lock_between_taps(0.9e9, 1.1e9, 1.0e9, VDD)


# Search

def test_search_finds_the_slowest_band_at_the_target():
    counter = Counter(ring)
    # at the middle tap (0.9 V) band k runs at 452.4 MHz x 1.2^k, so band 5 is the slowest at 1 GHz
    start, searched = calibration.search_bands(counter, 1e9, VDD, counted=False)
    assert start == 5
    assert list(searched) == [4, 6, 5]
    assert all(v == pytest.approx(0.9) for _, v in counter.calls)


def test_search_starts_at_band_7_when_none_reaches_the_target():
    start, searched = calibration.search_bands(Counter(ring), 3e9, VDD, counted=False)
    assert start == 7
    assert list(searched) == [4, 6, 7]
    start, searched = calibration.search_bands(Counter(ring), 100e6, VDD, counted=False)
    assert start == 0
    assert list(searched) == [4, 2, 1, 0]


# Walk

def test_walk_stops_at_the_first_band_at_or_below_the_centre():
    counter = Counter(ring)
    choice = calibration.choose_band(counter, 1e9, VDD, counted=False)
    # band 5 lies at 1.022 V, band 4 at 0.845 V and band 3 at 0.632 V, the centre at 0.8 V
    assert list(choice.candidates) == [5, 4, 3]
    assert choice.candidates[5][2] == pytest.approx(1.0217, abs=1e-3)
    assert choice.candidates[4][2] == pytest.approx(0.8446, abs=1e-3)
    assert choice.candidates[3][2] == pytest.approx(0.6322, abs=1e-3)
    assert choice.band == 4
    assert choice.lock_vctl == pytest.approx(choice.candidates[4][2])
    assert choice.position == pytest.approx((0.8446 - 0.756) / 0.288, abs=1e-3)
    assert choice.f_low_tap == pytest.approx(ring(4, 0.756))
    assert choice.f_high_tap == pytest.approx(ring(4, 1.044))
    assert sorted(set(counter.calls) - {(b, 0.9) for b in range(8)}) == [
        (3, 0.756), (3, 1.044), (4, 0.756), (4, 1.044), (5, 0.756), (5, 1.044)]
    # e^-x over 0.288 V gives a secant gain of 0.993 per volt, code 6.336 x 6.993
    assert choice.gain_per_v == pytest.approx(0.9931, rel=1e-3)
    assert choice.code == 44


def test_walk_stops_on_a_band_at_the_centre_itself():
    table = Table(spaced(0, band=4))
    choice = calibration.choose_band(table, Table.TARGET, VDD, counted=False)
    assert walked(table) == [7, 6, 5, 4]
    assert choice.band == 4 and choice.position == 39 / 256


def test_walk_goes_down_to_band_0():
    # bands 3 % apart: every band lies above the centre, band 0 at 0.30 of the span
    narrow = lambda band, vctl: 540.5e6 * 1.03 ** band * math.exp(-(vctl - 0.756))
    counter = Counter(narrow)
    choice = calibration.choose_band(counter, 500e6, VDD, counted=False)
    assert list(choice.searched) == [4, 2, 3]
    assert list(choice.candidates) == [3, 2, 1, 0]
    assert choice.band == 0
    assert choice.position == pytest.approx(0.2994, abs=1e-4)
    assert choice.code == 44


def test_walk_passes_a_band_that_does_not_fall():
    # band 5 would be the nearest, but its frequency rises with vctl
    positions = spaced(10)
    positions[5] = None
    table = Table(positions)
    choice = calibration.choose_band(table, Table.TARGET, VDD, counted=False)
    assert choice.candidates[5][2] is None
    assert walked(table) == [7, 6, 5, 4]
    assert choice.band == 4
    assert choice.position == 9 / 256


@pytest.mark.parametrize("upper, kept", [(19, 5), (21, 4)])
def test_walk_keeps_the_nearer_of_the_last_two_in_either_order(upper, kept):
    # band 5 lies upper/256 above the centre, band 4 (40 - upper)/256 below it
    table = Table(spaced(upper))
    choice = calibration.choose_band(table, Table.TARGET, VDD, counted=False)
    assert walked(table) == [7, 6, 5, 4]
    assert choice.band == kept


def test_a_tie_keeps_the_lower_band():
    table = Table(spaced(20))
    choice = calibration.choose_band(table, Table.TARGET, VDD, counted=False)
    assert walked(table) == [7, 6, 5, 4]
    assert choice.band == 4
    assert choice.position == 19 / 256


def test_the_choice_needs_no_supply():
    # a ring given in fractions of vdd, as the taps are
    choices = []
    for vdd in (1.71, 1.8, 1.89):
        scaled = lambda band, vctl, vdd=vdd: ring(band, 0.8 + (vctl / vdd - 0.8 / 1.8) * 1.8)
        choices.append(calibration.choose_band(scaled, 1e9, vdd, counted=False))
    assert {(c.band, c.code) for c in choices} == {(4, 44)}
    assert [c.position for c in choices] == pytest.approx([choices[1].position] * 3)
    assert [c.lock_vctl for c in choices] == pytest.approx([0.8446 * v / 1.8 for v in (1.71, 1.8, 1.89)], abs=1e-3)


# Calibration window

@pytest.mark.parametrize("upper, passes", [(350, True), (351, False)])
def test_window_high_end(upper, passes):
    # every band reaches the target at the middle tap, so the walk counts band 0 alone
    table = Table([upper + 100 * b for b in range(8)])
    if passes:
        assert calibration.choose_band(table, Table.TARGET, VDD, counted=False).band == 0
    else:
        with pytest.raises(MeasurementError):
            calibration.choose_band(table, Table.TARGET, VDD, counted=False)
    assert walked(table) == [0]


@pytest.mark.parametrize("lowest, passes", [(-272, True), (-273, False)])
def test_window_low_end(lowest, passes):
    # no band reaches the target, so the walk counts band 7 alone
    table = Table([lowest - 100 * (7 - b) for b in range(8)])
    if passes:
        assert calibration.choose_band(table, Table.TARGET, VDD, counted=False).band == 7
    else:
        with pytest.raises(MeasurementError):
            calibration.choose_band(table, Table.TARGET, VDD, counted=False)
    assert walked(table) == [7]


def test_choice_fails_outside_every_band():
    with pytest.raises(MeasurementError):
        calibration.choose_band(Counter(ring), 3e9, VDD)
    with pytest.raises(MeasurementError):
        calibration.choose_band(Counter(ring), 200e6, VDD)


def test_choice_fails_on_a_rising_band_or_a_dead_ring():
    with pytest.raises(MeasurementError):
        calibration.choose_band(lambda band, vctl: ring(band, 1.6 - vctl), 1e9, VDD)
    with pytest.raises(MeasurementError):
        calibration.choose_band(lambda band, vctl: 0.0, 1e9, VDD)
    with pytest.raises(MeasurementError):
        calibration.choose_band(Counter(ring), -1e9, VDD)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -1e9, None, "1e9"])
def test_choice_fails_on_a_garbled_frequency(bad):
    with pytest.raises(MeasurementError):
        calibration.choose_band(lambda band, vctl: bad if band == 4 else ring(band, vctl), 1e9, VDD)


# The monitor's counts

def test_monitor_count_known_answers():
    # 1 GHz over P = 4 and the divider by 4, over 512 reference cycles of 32 ns
    assert calibration.monitor_count(1e9, calibration.TAP_GATE) == 1024
    assert calibration.monitor_count(500e6, calibration.SEARCH_GATE) == 64
    assert calibration.target_count(750e6, calibration.TAP_GATE) == 768
    assert calibration.target_count(1e9, calibration.SEARCH_GATE) == 128
    # a count is the nearest whole count, a half rounded up
    per_count = calibration.REFERENCE_HZ * calibration.MONITOR_DIVIDE / calibration.TAP_GATE
    assert calibration.monitor_count(100.5 * per_count, calibration.TAP_GATE) == 101
    assert calibration.monitor_count(100.49 * per_count, calibration.TAP_GATE) == 100


@pytest.mark.parametrize("bad", [float("nan"), -1.0, None])
def test_monitor_count_rejects_a_garbled_frequency(bad):
    with pytest.raises(MeasurementError):
        calibration.monitor_count(bad, calibration.TAP_GATE)


def test_counts_set_the_code_where_they_round():
    # taps at 1000.0 and 900.3 counts' worth: the frequencies give 6.336 x 1900.3 / 99.7 = 120.77, code
    # 121, and the counts 1000 and 900 give 6.336 x 1900 / 100 = 120.38, code 120
    per_count = calibration.REFERENCE_HZ * calibration.MONITOR_DIVIDE / calibration.TAP_GATE
    low, high = 1000.0 * per_count, 900.3 * per_count
    assert calibration.pump_code(low, high) == 121
    counted = [calibration.monitor_count(hz, calibration.TAP_GATE) for hz in (low, high)]
    assert counted == [1000, 900]
    assert calibration.pump_code(*counted) == 120


# The committed parameter sets

SET_LINE = re.compile(r"localparam (real|integer) (\w+) = (\S+);")


def parameter_set(path):
    """Values of a committed set, name to number. A missing file, an unparsed line or a value that is
    not a finite number raises."""
    if not path.is_file():
        raise MeasurementError(f"missing parameter set {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("//"):
            continue
        match = SET_LINE.fullmatch(line.strip())
        if not match:
            raise MeasurementError(f"{path.name} line {number} unparsed: {line!r}")
        kind, name, text = match.groups()
        try:
            value = int(text) if kind == "integer" else float(text)
        except ValueError as err:
            raise MeasurementError(f"{path.name} line {number}: {text!r} is not a number") from err
        if not math.isfinite(value) or name in values:
            raise MeasurementError(f"{path.name} line {number}: {name} = {text} is not finite or given twice")
        values[name] = value
    return values


def ring_table(values):
    """The ring table's voltages and each band's row over its RING_POINTS points."""
    try:
        points = values["RING_POINTS"]
        if not 2 <= points <= 8:
            raise MeasurementError(f"RING_POINTS = {points}")
        vctl = [values[f"RING_VCTL_{k}"] for k in range(points)]
        rows = [[values[f"RING_FREQUENCY_{b}_{k}"] for k in range(points)] for b in range(8)]
    except KeyError as err:
        raise MeasurementError(f"a set without {err}") from err
    if any(b <= a for a, b in zip(vctl, vctl[1:])) or not all(f > 0 for row in rows for f in row):
        raise MeasurementError("table voltages do not rise or a frequency is not positive")
    return vctl, rows


def band_frequency(vctl, row, v):
    """model/ring_model.sv's band_frequency: linear between points, held at both ends."""
    if v <= vctl[0]:
        return row[0]
    if v >= vctl[-1]:
        return row[-1]
    segment = 0
    for k in range(1, len(vctl) - 1):
        if v > vctl[k]:
            segment = k
    return row[segment] + (v - vctl[segment]) * (row[segment + 1] - row[segment]) / (vctl[segment + 1] - vctl[segment])


def choices_on(name):
    """(band, code) of channels 0 to 2 by choose_band on the ring model of a committed set."""
    values = parameter_set(ROOT / "tests" / "cases" / f"{name}.svh")
    vctl, rows = ring_table(values)
    measure_at = lambda band, v: band_frequency(vctl, rows[band], v)
    out = []
    for divide in CHANNELS:
        choice = calibration.choose_band(measure_at, divide * REFERENCE_HZ, values["VDD"])
        out.append((choice.band, choice.code))
    return out


# Band and pump code that the logic stores for channels 0 to 2, typed in from the register reads
# that the logic bench's cold_start case prints ('channel N: band B ..., pump_code C'). Run on the
# sets that make parameters wrote from the drawn ring's extraction: signoff sim signoff/koulock.toml
# logic, the cases in Verilator as benches/logic.py compiles them, every case a pass.
LOGIC_STORES = {
    "logic_tt": [(2, 40), (4, 43), (6, 45)],
    "logic_ss_hot": [(2, 56), (5, 60), (7, 62)],
    "logic_ff_cold": [(1, 32), (3, 33), (5, 35)],
}
# A listed miss (signoff/pending, calibration_code_rounding): on ss_hot's set the logic stores code 62
# for channel 2 where choose_band on the set's ring table gives 61.
@pytest.mark.parametrize("name", [
    "logic_tt",
    pytest.param("logic_ss_hot", marks=pytest.mark.xfail(strict=True, reason="channel 2's code, 62 in the logic "
                                                          "against 61 from the ring table")),
    "logic_ff_cold",
])
def test_choice_on_each_committed_set_matches_the_logic(name):
    assert choices_on(name) == LOGIC_STORES[name]


def test_choice_on_each_committed_set_matches_its_header():
    for name in LOGIC_STORES:
        text = (ROOT / "tests" / "cases" / f"{name}.svh").read_text()
        header = [tuple(map(int, m)) for m in re.findall(r"channel \d, \d+ MHz: band (\d), code (\d+),", text)]
        assert header == choices_on(name)


def test_band_frequency_interpolates_and_holds_its_ends():
    vctl, row = [0.05, 0.45, 1.15], [2e9, 1.6e9, 0.5e9]
    assert band_frequency(vctl, row, 0.0) == 2e9
    assert band_frequency(vctl, row, 0.25) == pytest.approx(1.8e9)
    assert band_frequency(vctl, row, 0.45) == pytest.approx(1.6e9)
    assert band_frequency(vctl, row, 0.8) == pytest.approx(1.05e9)
    assert band_frequency(vctl, row, 1.3) == 0.5e9


def test_a_missing_or_garbled_set_fails(tmp_path):
    with pytest.raises(MeasurementError):
        parameter_set(tmp_path / "logic_nothing.svh")
    good = (ROOT / "tests" / "cases" / "logic_tt.svh").read_text()
    for old, new in (("localparam real RING_FREQUENCY_3_2 = ", "localparam real RING_FREQUENCY_3_2 = 5k"),
                     ("localparam integer RING_POINTS = 7;", "localparam integer RING_POINTS = 7.5;"),
                     ("localparam real VDD = 1.8;", "localparam real VDD = nan;"),
                     ("localparam real VDD = 1.8;", "localparam real VDD 1.8")):
        assert old in good
        path = tmp_path / "logic_garbled.svh"
        path.write_text(good.replace(old, new, 1))
        with pytest.raises(MeasurementError):
            parameter_set(path)
    lost = "\n".join(line for line in good.splitlines() if not line.startswith("localparam real RING_VCTL_4 "))
    path.write_text(lost)
    with pytest.raises(MeasurementError):
        ring_table(parameter_set(path))


# Ring deck

def test_ring_body_sets_every_parameter():
    body = calibration.ring_body(VDD, 5, 0.8, psel=1, control_step=0.02, step_time=50e-9)
    for line in (".param band_bit0=1", ".param band_bit1=0", ".param band_bit2=1",
                 ".param psel_bit0=1", ".param psel_bit1=0", ".param control=0.8",
                 ".param control_step=0.02", ".param step_time=5e-08", ".param supply=1.8"):
        assert line in body
    assert ".ic v(ring_p)=1.8 v(ring_n)=0.8" in body
    with pytest.raises(MeasurementError):
        calibration.ring_body(VDD, 8, 0.8)
    with pytest.raises(MeasurementError):
        calibration.ring_body(VDD, 2, 0.8, psel=3)


# Calibration at the logic's prescaler select

class RingBench:
    """A bench whose ring runs read ring() at P = 4 and 1 % slower at any other select."""

    class corner:
        vdd = VDD

    def __init__(self):
        self.runs = []


def fake_ring_frequency(bench, band, vctl, tag, psel=calibration.LOGIC_PSEL):
    bench.runs.append((band, round(vctl, 4), psel, tag))
    hz = ring(band, vctl) * (1.0 if psel == calibration.LOGIC_PSEL else 0.99)
    return hz, 1.0


def test_calibration_runs_at_the_logics_select_for_every_channel(monkeypatch):
    monkeypatch.setattr(calibration, "ring_frequency", fake_ring_frequency)
    for divide in CHANNELS:
        bench = RingBench()
        choice = calibration.calibrate(bench, divide * REFERENCE_HZ)
        assert {psel for _, _, psel, _ in bench.runs} == {calibration.LOGIC_PSEL}
        expected = calibration.choose_band(ring, divide * REFERENCE_HZ, VDD)
        assert (choice.band, choice.code) == (expected.band, expected.code)
    assert calibration.LOGIC_PSEL == 2


def test_channel_taps_at_the_logics_select_take_the_calibration(monkeypatch):
    monkeypatch.setattr(calibration, "ring_frequency", fake_ring_frequency)
    bench = RingBench()
    choice = calibration.calibrate(bench, 1e9)
    count = len(bench.runs)
    taps = calibration.channel_taps(bench, choice, 1e9, calibration.LOGIC_PSEL, "fit")
    assert taps == (choice.f_low_tap, choice.f_high_tap, choice.lock_vctl, 0.0)
    assert len(bench.runs) == count


def test_channel_taps_at_another_select_run_both_taps(monkeypatch):
    monkeypatch.setattr(calibration, "ring_frequency", fake_ring_frequency)
    bench = RingBench()
    choice = calibration.calibrate(bench, 500e6)
    bench.runs.clear()
    f_low, f_high, lock, cpu = calibration.channel_taps(bench, choice, 500e6, 0, "fit_channel0")
    tap_low, _, tap_high = calibration.tap_voltages(VDD)
    assert [(band, vctl, psel) for band, vctl, psel, _ in bench.runs] == [
        (choice.band, round(tap_low, 4), 0), (choice.band, round(tap_high, 4), 0)]
    assert (f_low, f_high) == (ring(choice.band, tap_low) * 0.99, ring(choice.band, tap_high) * 0.99)
    # a 1 % slower ring locks 10 mV lower on a curve falling by e^-1 a volt
    assert lock == pytest.approx(choice.lock_vctl - math.log(1 / 0.99), abs=2e-3)
    assert lock < choice.lock_vctl
    assert cpu == 2.0


@pytest.mark.parametrize("bad", [float("nan"), -1.0, None])
def test_channel_taps_fail_on_a_garbled_run(monkeypatch, bad):
    monkeypatch.setattr(calibration, "ring_frequency", fake_ring_frequency)
    bench = RingBench()
    choice = calibration.calibrate(bench, 500e6)
    monkeypatch.setattr(calibration, "ring_frequency", lambda *args, **kwargs: (bad, 1.0))
    with pytest.raises(MeasurementError):
        calibration.channel_taps(bench, choice, 500e6, 0, "fit_channel0")


def test_channel_taps_fail_on_a_rising_band(monkeypatch):
    monkeypatch.setattr(calibration, "ring_frequency", fake_ring_frequency)
    bench = RingBench()
    choice = calibration.calibrate(bench, 500e6)
    monkeypatch.setattr(calibration, "ring_frequency",
                        lambda bench, band, vctl, tag, psel: (ring(band, -vctl), 1.0))
    with pytest.raises(MeasurementError):
        calibration.channel_taps(bench, choice, 500e6, 0, "fit_channel0")


def test_settling_fit_calibrates_at_four_and_tables_at_the_channels_select(monkeypatch):
    from benches import blocks, settling
    monkeypatch.setattr(calibration, "ring_frequency", fake_ring_frequency)
    monkeypatch.setattr(blocks, "control_fit", lambda bench, choice: {"time_constant_s": 1.5e-9, "damping": 0.6,
                                                                        "fast_share": 0.5, "cpu_s": 1.0})
    bench = RingBench()
    fit = settling.fit(bench, 0)
    calibrating = [run for run in bench.runs if run[3].startswith("calibration_")]
    tabling = [run for run in bench.runs if run[3].startswith("fit_channel0")]
    assert calibrating and {psel for _, _, psel, _ in calibrating} == {calibration.LOGIC_PSEL}
    assert tabling and {psel for _, _, psel, _ in tabling} == {0}
    expected = calibration.choose_band(ring, 500e6, VDD)
    assert (fit.band, fit.code) == (expected.band, expected.code)
    tap_low, _, tap_high = calibration.tap_voltages(VDD)
    table = dict(zip(fit.vctl, fit.frequency))
    assert table[tap_low] == ring(fit.band, tap_low) * 0.99
    assert table[tap_high] == ring(fit.band, tap_high) * 0.99
