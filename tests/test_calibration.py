import math

import pytest

from benches import calibration
from benches.measure import MeasurementError

VDD = 1.8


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


def test_window_and_taps_follow_the_supply():
    assert calibration.window(1.8) == pytest.approx((0.45, 1.15))
    assert calibration.window_centre(1.71) == pytest.approx(0.755)
    assert calibration.tap_voltages(1.8) == pytest.approx((0.756, 0.9, 1.044))
    with pytest.raises(MeasurementError):
        calibration.window(1.0)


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


def test_pump_code_known_answers_and_clamps():
    # 0.44 / (0.94 x 2 uA x 5 kOhm) = 46.8
    assert calibration.pump_code(0.94) == 47
    assert calibration.pump_code(0.47) == 94
    assert calibration.pump_code(5.0) == 20
    assert calibration.pump_code(0.1) == 127
    for bad in (0.0, -0.5, float("nan"), float("inf")):
        with pytest.raises(MeasurementError):
            calibration.pump_code(bad)


def test_lock_between_taps_is_a_straight_line():
    low, _, high = calibration.tap_voltages(VDD)
    assert calibration.lock_between_taps(1.1e9, 0.9e9, 1.0e9, VDD) == pytest.approx(0.5 * (low + high))
    assert calibration.lock_between_taps(1.1e9, 0.9e9, 1.1e9, VDD) == pytest.approx(low)
    with pytest.raises(MeasurementError):
        calibration.lock_between_taps(0.9e9, 1.1e9, 1.0e9, VDD)


def test_search_ends_between_the_two_bands_around_the_target():
    counter = Counter(ring)
    # at the middle tap (0.9 V) band k runs at 452.4 MHz x 1.2^k, so 1 GHz lies between bands 4 and 5
    neighbours, searched = calibration.search_bands(counter, 1e9, VDD)
    assert neighbours == [4, 5]
    assert list(searched) == [3, 5, 4]
    assert all(v == pytest.approx(0.9) for _, v in counter.calls)


def test_choice_measures_both_neighbours_at_the_outer_taps():
    counter = Counter(ring)
    choice = calibration.choose_band(counter, 1e9, VDD)
    # band 4 locks at 0.845 V and band 5 at 1.022 V on their tap lines, centre 0.8 V
    assert set(choice.candidates) == {4, 5}
    assert choice.candidates[4][2] == pytest.approx(0.8446, abs=1e-3)
    assert choice.candidates[5][2] == pytest.approx(1.0217, abs=1e-3)
    assert choice.band == 4
    assert choice.lock_vctl == pytest.approx(choice.candidates[4][2])
    assert choice.f_low_tap == pytest.approx(ring(4, 0.756))
    assert choice.f_high_tap == pytest.approx(ring(4, 1.044))
    assert sorted(set(counter.calls) - {(b, 0.9) for b in range(8)}) == [(4, 0.756), (4, 1.044), (5, 0.756),
                                                                          (5, 1.044)]
    # e^-x over 0.288 V gives a secant gain of 0.993 per volt, code 0.44 / (0.993 x 0.01)
    assert choice.gain_per_v == pytest.approx(0.9931, rel=1e-3)
    assert choice.code == 44


def wide_ring(band, vctl):
    """Bands 50 % apart, so the two neighbours lock far apart."""
    return 400e6 * 1.5 ** band * math.exp(-(vctl - 0.8))


def test_choice_takes_the_nearer_neighbour_in_either_order():
    # 1.0 GHz: band 2 locks at 0.683 V and band 3 at 1.091 V, so the lower band wins
    lower = calibration.choose_band(wide_ring, 1.0e9, VDD)
    assert set(lower.candidates) == {2, 3}
    assert lower.band == 2
    assert lower.lock_vctl == pytest.approx(0.6832, abs=1e-3)
    # 1.1 GHz: band 2 locks at 0.561 V and band 3 at 1.010 V, so the upper band wins
    upper = calibration.choose_band(wide_ring, 1.1e9, VDD)
    assert set(upper.candidates) == {2, 3}
    assert upper.band == 3
    assert upper.lock_vctl == pytest.approx(1.0095, abs=1e-3)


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
