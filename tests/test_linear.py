import dataclasses
import itertools
import math

import numpy as np
import pytest

from model import linear


def plan_narrow(**changes):
    """The plan's narrow loop at channel 2: Icp 88 uA, R 5 kOhm, C1 58 pF, C2 2.4 pF, Kvco/f 1 /V, N 32."""
    values = dict(icp_a=88e-6, r_ohm=5e3, c1_f=58e-12, c2_f=2.4e-12, kvco_hz_per_v=1e9, divide=32,
                  compare_hz=31.25e6)
    values.update(changes)
    return linear.Params(**values)


def hand_phase_deg(f, p):
    """-180 + atan(w R C1) - atan(w R C1 C2 / (C1 + C2)) - w Td + atan(w a tau) - atan(w tau), by hand."""
    w = 2 * math.pi * f
    series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    return (-180 + math.degrees(math.atan(w * p.r_ohm * p.c1_f) - math.atan(w * p.r_ohm * series)
                                - w * p.delay_s + math.atan(w * p.fast_share * p.tau_s) - math.atan(w * p.tau_s)))


def hand_magnitude(f, p):
    """Icp Kvco |1 + s R C1| |1 + s a tau| / (N w^2 (C1 + C2) |1 + s R Cs| |1 + s tau|), Kvco in Hz/V."""
    w = 2 * math.pi * f
    series = p.c1_f * p.c2_f / (p.c1_f + p.c2_f)
    return (p.icp_a * p.kvco_hz_per_v * math.hypot(1, w * p.r_ohm * p.c1_f) * math.hypot(1, w * p.fast_share * p.tau_s)
            / (p.divide * w ** 2 * (p.c1_f + p.c2_f) * math.hypot(1, w * p.r_ohm * series)
               * math.hypot(1, w * p.tau_s)))


def test_plan_narrow_loop_known_answer():
    # Zero at 549 kHz and pole at 13.8 MHz give 75.6 - 8.8 = 66.8 deg at 2.14 MHz, less 12.4 deg for the 16 ns delay
    p = plan_narrow()
    assert p.delay_s == pytest.approx(16e-9)
    assert linear.unity_gain_frequency(p) == pytest.approx(2.14e6, rel=0.01)
    assert linear.phase_margin(p) == pytest.approx(54.4, abs=0.5)


def test_gain_follows_the_hand_formula():
    for p, f in itertools.product((plan_narrow(tau_s=8e-9), plan_narrow(tau_s=30e-9, fast_share=0.6)),
                                  (1e5, 1e6, 2.2e6, 1e7)):
        g = complex(linear.open_loop_gain(f, p))
        assert abs(g) == pytest.approx(hand_magnitude(f, p), rel=1e-9)
        assert math.degrees(np.angle(g * np.exp(1j * math.radians(-hand_phase_deg(f, p))))) == \
            pytest.approx(0, abs=1e-6)


def test_double_pump_current_moves_the_bandwidth():
    base = linear.unity_gain_frequency(plan_narrow())
    doubled = linear.unity_gain_frequency(plan_narrow(icp_a=176e-6))
    assert doubled / base == pytest.approx(1.9, abs=0.1)
    assert doubled > 3.1e6


def test_delay_and_control_pole_take_margin():
    p = plan_narrow()
    fc = linear.unity_gain_frequency(p)
    delay_deg = 360 * fc * p.delay_s
    assert delay_deg == pytest.approx(12.3, abs=0.2)
    # the delay's degrees are taken off the margin, and a sign error would add them
    assert linear.phase_margin(p) == pytest.approx(180 + hand_phase_deg(fc, p), abs=1e-6)
    assert linear.phase_margin(p) + delay_deg == pytest.approx(66.8, abs=0.5)
    slowed = plan_narrow(tau_s=10e-9)
    assert linear.phase_margin(slowed) == pytest.approx(
        180 + hand_phase_deg(linear.unity_gain_frequency(slowed), slowed), abs=1e-6)
    assert linear.phase_margin(slowed) < linear.phase_margin(p) - 7
    # a control step that moves the ring at once takes less margin, and wholly at once none
    partly = plan_narrow(tau_s=10e-9, fast_share=0.5)
    assert linear.phase_margin(slowed) < linear.phase_margin(partly) < linear.phase_margin(p)
    assert linear.phase_margin(plan_narrow(tau_s=10e-9, fast_share=1.0)) == pytest.approx(linear.phase_margin(p))


def test_wide_loop_from_the_plan():
    # R || Rs = 648 Ohm, Icp2 = 704 uA and N / 8 = 4 at 250 MHz give fc near 18 MHz with 2 ns of delay
    wide = linear.wide_params(plan_narrow(), rs_ohm=744, icp_wide_a=704e-6)
    assert wide.r_ohm == pytest.approx(5e3 * 744 / 5744)
    assert wide.divide == 4
    assert wide.compare_hz == 250e6
    assert wide.delay_s == pytest.approx(2e-9)
    assert wide.output_hz == pytest.approx(1e9)
    assert linear.unity_gain_frequency(wide) == pytest.approx(17.7e6, rel=0.02)
    assert linear.phase_margin(wide) == pytest.approx(54.4, abs=1)


def test_closed_loop_limits():
    p = plan_narrow()
    low, high = 1e3, 3e8
    assert abs(linear.reference_to_output(low, p)) == pytest.approx(32, rel=1e-3)
    assert abs(linear.reference_to_output(high, p)) < 0.1
    assert abs(linear.oscillator_to_output(low, p)) < 1e-3
    assert abs(linear.oscillator_to_output(high, p)) == pytest.approx(1, rel=1e-2)
    # at low frequency the loop holds the output, so pump noise gives 2 pi N / Icp of phase per amp
    assert abs(linear.pump_to_output(low, p)) == pytest.approx(2 * math.pi * 32 / 88e-6, rel=1e-3)
    # R's noise reaches vctl through C1 and C2 as a divider, C1 / (C1 + C2) at low frequency
    divider = linear.resistor_to_output(low, p) / linear.control_to_output(low, p)
    assert abs(divider) == pytest.approx(58 / 60.4, rel=1e-3)
    assert abs(linear.resistor_to_output(low, p)) < abs(linear.resistor_to_output(2e6, p))


def test_missing_or_garbled_parameters_fail():
    good = dataclasses.asdict(plan_narrow())
    for name, value in (("icp_a", 0.0), ("r_ohm", -5e3), ("c1_f", float("nan")), ("divide", None),
                        ("kvco_hz_per_v", "1e9"), ("tau_s", -1e-9), ("compare_hz", float("inf")),
                        ("fast_share", float("nan")), ("reset_s", -1e-12)):
        with pytest.raises(linear.ModelError):
            linear.Params(**{**good, name: value})
    missing = dict(good)
    del missing["c2_f"]
    with pytest.raises(TypeError):
        linear.Params(**missing)
    with pytest.raises(linear.ModelError):
        linear.open_loop_gain(np.array([1e6, -1e6]), plan_narrow())
    with pytest.raises(linear.ModelError):
        linear.wide_params(plan_narrow(), rs_ohm=0, icp_wide_a=704e-6)


def test_a_loop_that_never_crosses_fails():
    tiny = plan_narrow(icp_a=1e-18)
    with pytest.raises(linear.ModelError):
        linear.unity_gain_frequency(tiny)


def test_control_lag_of_infinite_damping_is_the_single_pole_doublet():
    f = np.array([1e6, 19e6, 150e6])
    single = plan_narrow(tau_s=1.5e-9, fast_share=-0.4)
    s = 2j * np.pi * f
    doublet = 2 * np.pi * single.kvco_hz_per_v / s * (1 - 0.4 * 1.5e-9 * s) / (1 + 1.5e-9 * s)
    assert linear.oscillator_gain(f, single) == pytest.approx(doublet, rel=1e-12)


def test_control_lag_of_finite_damping_follows_the_second_order_form():
    f = np.array([19e6, 150e6])
    ringing = plan_narrow(tau_s=1.5e-9, fast_share=-0.4, damping=0.3)
    s = 2j * np.pi * f
    lag = 1 / (1 + 1.5e-9 * s + (1.5e-9 * s / 0.6) ** 2)
    expected = 2 * np.pi * ringing.kvco_hz_per_v / s * (-0.4 + 1.4 * lag)
    assert linear.oscillator_gain(f, ringing) == pytest.approx(expected, rel=1e-12)
    # near the lag's natural frequency, 0.4 rad/ns or 64 MHz, a low damping lifts the gain
    single = dataclasses.replace(ringing, damping=math.inf)
    near = np.array([64e6])
    assert abs(linear.oscillator_gain(near, ringing)[0]) > 1.5 * abs(linear.oscillator_gain(near, single)[0])


def test_control_lag_needs_a_positive_damping():
    for damping in (0.0, -0.5, float("nan"), -math.inf):
        with pytest.raises(linear.ModelError):
            plan_narrow(tau_s=1.5e-9, damping=damping)
    assert linear.wide_params(plan_narrow(damping=0.4), 800.0, 400e-6).damping == 0.4
