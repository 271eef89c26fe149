import numpy as np
import pytest

from benches import osc
from benches.measure import MeasurementError


def test_gain_of_an_exponential_curve():
    vctl = [0.45, 0.8, 1.15]
    freq = [1e9 * np.exp(-0.9 * v) for v in vctl]
    # a parabola through three points of an exponential is within 5 % of its slope
    assert osc.gain_per_volt(vctl, freq) == pytest.approx([0.9, 0.9, 0.9], rel=0.05)


def test_gain_of_a_straight_line_rises_with_vctl():
    vctl = [0.45, 0.8, 1.15]
    freq = [1.45e9 - 1e9 * v for v in vctl]
    expected = [1e9 / f for f in freq]
    assert osc.gain_per_volt(vctl, freq) == pytest.approx(expected, rel=1e-6)
    assert osc.gain_per_volt(vctl, freq)[2] > 2 * osc.gain_per_volt(vctl, freq)[0]


def test_gain_rejects_bad_points():
    with pytest.raises(MeasurementError):
        osc.gain_per_volt([0.45, 0.8], [1e9, 0.9e9])
    with pytest.raises(MeasurementError):
        osc.gain_per_volt([0.45, 0.8, 1.15], [1e9, 0.0, 0.8e9])
    with pytest.raises(MeasurementError):
        osc.gain_per_volt([1.15, 0.8, 0.45], [1e9, 0.9e9, 0.8e9])


def test_overlap_takes_the_worst_pair_in_either_order():
    top = [600e6, 800e6, 1000e6]
    bottom = [400e6, 500e6, 760e6]
    # band 0 over band 1 is 20 %, band 1 over band 2 is 5.26 %
    assert osc.smallest_overlap_pct(top, bottom) == pytest.approx(100 * (800 / 760 - 1))
    assert osc.smallest_overlap_pct([600e6, 1100e6, 1000e6], [400e6, 550e6, 760e6]) == pytest.approx(9.0909, rel=1e-4)


def test_overlap_is_negative_for_a_gap():
    assert osc.smallest_overlap_pct([500e6, 700e6], [400e6, 550e6]) == pytest.approx(-9.0909, rel=1e-4)


def test_overlap_rejects_missing_bands():
    with pytest.raises(MeasurementError):
        osc.smallest_overlap_pct([500e6], [400e6])
    with pytest.raises(MeasurementError):
        osc.smallest_overlap_pct([500e6, np.nan], [400e6, 450e6])
    with pytest.raises(MeasurementError):
        osc.smallest_overlap_pct([500e6, 600e6], [400e6])


def test_channels_reached():
    assert osc.channels_reached([800e6, 1200e6], [450e6, 700e6]) == 3
    assert osc.channels_reached([800e6, 990e6], [450e6, 700e6]) == 2
    assert osc.channels_reached([700e6], [510e6]) == 0
    with pytest.raises(MeasurementError):
        osc.channels_reached([], [])


def test_division_within_half_a_percent():
    assert osc.divides_by(2e9, 500e6, 4)
    assert osc.divides_by(2e9, 1e9 * 1.004, 2)
    assert not osc.divides_by(2e9, 1e9, 4)
    assert not osc.divides_by(2e9, 500e6 * 1.006, 4)
    with pytest.raises(MeasurementError):
        osc.divides_by(0.0, 500e6, 4)


def test_full_swing_needs_both_rails():
    assert osc.full_swing([0.1, 1.7], 1.8)
    assert not osc.full_swing([0.3, 1.7], 1.8)
    assert not osc.full_swing([0.1, 1.5], 1.8)
    with pytest.raises(MeasurementError):
        osc.full_swing([], 1.8)


def test_band_for_prefers_the_lock_nearest_the_centre():
    ends = {0: (0.45, 1100e6, 1.15, 600e6), 1: (0.45, 1500e6, 1.15, 950e6), 2: (0.45, 900e6, 1.15, 400e6)}
    # 1 GHz sits near band 0's centre and near band 1's top end
    assert osc.band_for(1e9, ends) == 0
    assert osc.band_for(500e6, ends) == 2
    with pytest.raises(MeasurementError):
        osc.band_for(2e9, ends)


def test_window_follows_the_supply():
    assert osc.window(1.8) == pytest.approx((0.45, 1.15))
    assert osc.window(1.71) == pytest.approx((0.45, 1.06))
    with pytest.raises(MeasurementError):
        osc.window(1.0)
