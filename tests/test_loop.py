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
        "v(xchip.vctl)": 0.8 + 1e-3 * t / loop.REFERENCE_PERIOD,
    }


def test_transistor_figures_count_and_power():
    figures = loop.transistor_figures(transistor_wave(), VDD)
    assert np.all(figures["counts"] == 32)
    assert np.all(figures["monitor_counts"] == 2)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["frequency_error_ppm"] == pytest.approx(100, abs=10)
    assert np.allclose(figures["phase_error_ps"], -200, atol=2)
    # vctl rises 1 mV a reference period
    assert np.allclose(np.diff(figures["vctl"]), 1e-3, rtol=1e-3)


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
    rising = np.array([0.8090, 0.8102, 0.8095])
    assert loop.corrected([-200.0, -120.0, 40.0], rising)
    # error moving away from zero, vctl falling, or feedback that starts lagging
    assert not loop.corrected([-200.0, -250.0, -300.0], rising)
    assert not loop.corrected([-200.0, -120.0, 40.0], np.array([0.8102, 0.8090, 0.8080]))
    assert not loop.corrected([150.0, 100.0, 50.0], rising)
    with pytest.raises(MeasurementError):
        loop.corrected([-200.0], rising)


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


def test_reference_starts_part_way_through_a_period():
    period = loop.REFERENCE_PERIOD
    # Rise 10 ns before the start: high at t = 0, falling at 6 ns, rising again at 22 ns
    times, values = loop.reference_points(VDD, -10e-9, 40e-9)
    assert times[0] == 0 and values[0] == pytest.approx(VDD)
    t = np.linspace(0, 40e-9, 40001)
    wave = np.interp(t, times, values)
    falls = t[1:][(wave[:-1] >= VDD / 2) & (wave[1:] < VDD / 2)]
    rises = t[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    assert falls[0] == pytest.approx(period / 2 - 10e-9 + loop.EDGE / 2, abs=2e-12)
    assert rises[0] == pytest.approx(period - 10e-9 + loop.EDGE / 2, abs=2e-12)
    # Rise 20 ns before the start: low at t = 0, rising at 12 ns
    times, values = loop.reference_points(VDD, -20e-9, 40e-9)
    assert values[0] == pytest.approx(0.0)
    wave = np.interp(t, times, values)
    rises = t[1:][(wave[:-1] < VDD / 2) & (wave[1:] >= VDD / 2)]
    assert rises[0] == pytest.approx(12e-9 + loop.EDGE / 2, abs=2e-12)
    assert np.all(np.diff(times) > 0)


def line_wave(first_retimed=5e-9):
    t = np.arange(0, 60e-9, STEP)
    reference = 1 / loop.REFERENCE_PERIOD
    wave = {"time": t, "ref_retimed": clock(t, reference, delay=first_retimed),
            "xline.control": np.full_like(t, 0.4), "xline.xstage0.slow1": t * 1e7,
            "vdd#branch": np.zeros_like(t), "xload_wide.up": np.ones_like(t)}
    for name in ("ref_in", "ref_clk", "combined", *(f"tap{k}" for k in range(1, 17))):
        wave[name] = np.full_like(t, 0.9)
    return wave


def test_line_state_is_taken_before_the_last_retimed_edge():
    # Retimed edges at 5 and 37 ns: 3.2 ns before the one at 37 ns is 33.8 ns.
    state, rise = loop.line_state(line_wave(), VDD, 3.2e-9)
    instant = 37e-9 + 25e-12 - 3.2e-9
    assert state["xchip.xline.xstage0.slow1"] == pytest.approx(instant * 1e7, abs=2e-3)
    assert rise == pytest.approx(loop.LINE_FIRST_RISE - instant, abs=2e-12)
    assert state["xchip.xline.control"] == pytest.approx(0.4)
    assert state["ref_clk"] == pytest.approx(0.9) and state["xchip.tap16"] == pytest.approx(0.9)
    assert "xchip.xload_wide.up" not in state and not any("#" in name for name in state)


def test_line_state_needs_every_reference_net():
    wave = line_wave()
    del wave["tap7"]
    with pytest.raises(SimulationError):
        loop.line_state(wave, VDD, 3.2e-9)
    wave = line_wave()
    wave["ref_retimed"] = np.zeros_like(wave["time"])
    with pytest.raises(SimulationError):
        loop.line_state(wave, VDD, 3.2e-9)


def test_steady_edge_skips_the_start_up_cycles():
    prescaled = np.arange(1, 200) * 4e-9
    # A short start-up cycle of five, then cycles of eight
    divided = np.array([10.5e-9, 30.5e-9, 62.5e-9, 94.5e-9, 126.5e-9])
    assert loop.steady_edge(divided, prescaled) == pytest.approx(94.5e-9)
    divided = np.array([6.5e-9, 38.5e-9, 70.5e-9, 102.5e-9])
    assert loop.steady_edge(divided, prescaled) == pytest.approx(70.5e-9)
    with pytest.raises(SimulationError):
        loop.steady_edge(np.array([10.5e-9, 30.5e-9, 62.5e-9]), prescaled)
    with pytest.raises(SimulationError):
        loop.steady_edge(np.array([]), prescaled)
