import numpy as np
import pytest

from benches import loop
from benches.measure import MeasurementError
from benches.sim import SimulationError, read_wrdata

VDD = 1.8
STEP = 10e-12


def clock(t, frequency, delay=0.0, duty=0.5, edge=50e-12):
    phase = np.mod((t - delay) * frequency, 1.0)
    rise = edge * frequency
    level = np.clip(np.minimum(phase / rise, (duty + rise - phase) / rise), 0, 1)
    return VDD * np.where(t < delay, 0.0, level)


def settling_wave(offset=50e-12, frequency_error=0.0, handover=1.0e-6, wide_duty=0.08, stop=2.0e-6):
    t = np.arange(0, stop, STEP)
    wide = np.where(t < handover, VDD, 0.0)
    reference = 1 / loop.REFERENCE_PERIOD
    up = clock(t, 8 * reference, delay=0.3e-9, duty=wide_duty)
    return {
        "time": t,
        "v(wide)": wide,
        "v(xchip.prescaled)": clock(t, loop.TARGET_HZ / loop.PRESCALE * (1 + frequency_error)),
        "v(xchip.ref_retimed)": clock(t, reference, delay=1e-9),
        "v(xchip.divided)": clock(t, reference, delay=1e-9 + offset),
        "v(xchip.up_wide)": up,
        "v(xchip.dn_wide)": np.zeros_like(t),
    }


def test_pump_code_follows_the_gain():
    assert loop.pump_code(1.0) == 44
    assert loop.pump_code(0.5) == 88
    assert loop.pump_code(2.0) == 22
    assert loop.pump_code(-1.0) == 44
    assert loop.pump_code(0.1) == 127
    assert loop.pump_code(5.0) == 20


def test_settling_figures_of_a_known_lock():
    figures = loop.settling_figures(settling_wave(offset=50e-12, frequency_error=2e-4), VDD)
    assert figures["handover_us"] == pytest.approx(1.0, abs=0.001)
    assert figures["stays_narrow"]
    assert figures["frequency_error_ppm"] == pytest.approx(200, abs=20)
    assert np.mean(figures["phase_error_ps"]) == pytest.approx(50, abs=2)
    assert figures["wide_duty_pct"] == pytest.approx(8, abs=0.5)
    assert loop.settled(figures)


def test_phase_error_sign_and_frequency_sign():
    figures = loop.settling_figures(settling_wave(offset=-120e-12, frequency_error=-3e-3), VDD)
    assert np.mean(figures["phase_error_ps"]) == pytest.approx(-120, abs=2)
    assert figures["frequency_error_ppm"] == pytest.approx(-3000, abs=30)
    assert not loop.settled(figures)


def test_a_loop_that_returns_to_wide_is_not_settled():
    wave = settling_wave()
    wave["v(wide)"] = np.where((wave["time"] > 0.5e-6) & (wave["time"] < 1.8e-6), 0.0, VDD)
    wave["v(wide)"][-10:] = 0.0
    figures = loop.settling_figures(wave, VDD)
    assert not figures["stays_narrow"] or figures["narrow_time_us"] < 0.5
    assert not loop.settled(figures)


def test_settling_without_handover_fails():
    wave = settling_wave()
    wave["v(wide)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(SimulationError):
        loop.settling_figures(wave, VDD)


def test_garbled_settling_wave_fails():
    wave = settling_wave()
    wave["v(xchip.divided)"] = wave["v(xchip.divided)"][:-5]
    with pytest.raises(MeasurementError):
        loop.settling_figures(wave, VDD)
    wave = settling_wave()
    del wave["v(xchip.prescaled)"]
    with pytest.raises(KeyError):
        loop.settling_figures(wave, VDD)


def transistor_wave(ring_per_divided=32):
    t = np.arange(0, 11.2 * loop.REFERENCE_PERIOD, 5e-12)
    reference = 1 / loop.REFERENCE_PERIOD
    ring = reference * ring_per_divided
    return {
        "time": t,
        "v(xchip.ring_clk)": clock(t, ring, delay=0.95e-9),
        "v(clk_out)": clock(t, ring * (1 + 1e-4), delay=1.2e-9),
        "v(mon_clk)": clock(t, ring / 16, delay=1.15e-9),
        "v(xchip.ref_retimed)": clock(t, reference, delay=1.3e-9),
        "v(xchip.divided)": clock(t, reference * ring_per_divided / 32, delay=1.1e-9),
        "i(vdd)": np.full_like(t, -5e-3),
    }


def test_transistor_figures_count_and_power():
    figures = loop.transistor_figures(transistor_wave(), VDD)
    assert np.all(figures["counts"] == 32)
    assert np.all(figures["monitor_counts"] == 2)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["frequency_error_ppm"] == pytest.approx(100, abs=10)
    assert np.allclose(figures["phase_error_ps"], -200, atol=2)


def test_a_divider_that_drops_a_cycle_is_seen():
    wave = transistor_wave()
    wave["v(xchip.divided)"] = clock(wave["time"], 1e9 / 31, delay=1.1e-9)
    figures = loop.transistor_figures(wave, VDD)
    assert np.all(figures["counts"] == 31)
    wave = transistor_wave()
    del wave["i(vdd)"]
    with pytest.raises(KeyError):
        loop.transistor_figures(wave, VDD)


def test_correction_sign():
    assert loop.corrected(np.array([-210.0, -180.0, -120.0]))
    assert not loop.corrected(np.array([-210.0, -250.0, -300.0]))
    assert not loop.corrected(np.array([150.0, 100.0, 50.0]))
    assert not loop.corrected(np.array([-100.0, 50.0, 150.0]))


def test_settling_top_swaps_the_oscillator(tmp_path):
    text = loop.settling_top(tmp_path).read_text()
    assert "xoscillator vctl prescaled oscillator_model" in text
    for name in ("xring ", "xconverter ", "xoutput ", "xprescaler "):
        assert name not in text
    assert "xdivider prescaled" in text


def test_read_wrdata_rejects_garbled_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n0 0\n1e-9 1.8\n")
    assert read_wrdata(good)["v(a)"][1] == pytest.approx(1.8)
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a) v(b)\n0 0\n1e-9 1.8\n")
    with pytest.raises((SimulationError, ValueError)):
        read_wrdata(bad)
    with pytest.raises(SimulationError):
        read_wrdata(tmp_path / "missing.txt")
