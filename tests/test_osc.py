import math
import types

import numpy as np
import pytest

from benches import blocks, calibration, osc
from benches.measure import MeasurementError
from benches.sim import SimulationError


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
    assert calibration.divides_by(2e9, 500e6, 4)
    assert calibration.divides_by(2e9, 1e9 * 1.004, 2)
    assert not calibration.divides_by(2e9, 1e9, 4)
    assert not calibration.divides_by(2e9, 500e6 * 1.006, 4)
    with pytest.raises(MeasurementError):
        calibration.divides_by(0.0, 500e6, 4)


def test_full_swing_needs_both_rails():
    assert calibration.full_swing([0.1, 1.7], 1.8)
    assert not calibration.full_swing([0.3, 1.7], 1.8)
    assert not calibration.full_swing([0.1, 1.5], 1.8)
    with pytest.raises(MeasurementError):
        calibration.full_swing([], 1.8)


def test_window_follows_the_supply():
    assert osc.window(1.8) == pytest.approx((0.45, 1.15))
    assert osc.window(1.71) == pytest.approx((0.45, 1.06))
    with pytest.raises(MeasurementError):
        osc.window(1.0)


def test_band_step_takes_the_smallest_step_in_either_order():
    # steps of 12, 7.14 and 16.7 %
    assert osc.band_step_min_pct([100e6, 112e6, 120e6, 140e6]) == pytest.approx(100 * (120 / 112 - 1))
    # the smallest step first, then last
    assert osc.band_step_min_pct([100e6, 103e6, 120e6, 140e6]) == pytest.approx(3.0)
    assert osc.band_step_min_pct([100e6, 120e6, 140e6, 142.8e6]) == pytest.approx(2.0)


def test_band_step_is_negative_for_a_band_out_of_order():
    assert osc.band_step_min_pct([100e6, 90e6, 120e6]) == pytest.approx(-10.0)


def test_band_step_rejects_missing_bands():
    with pytest.raises(MeasurementError):
        osc.band_step_min_pct([100e6])
    with pytest.raises(MeasurementError):
        osc.band_step_min_pct([100e6, np.nan])
    with pytest.raises(MeasurementError):
        osc.band_step_min_pct([100e6, 0.0])


def test_windowed_frequency_hides_a_four_cycle_pattern():
    pattern = np.array([1.0, -1.0, 1.5, -1.5]) * 1e-12
    edges = np.arange(41) * 1e-9 + np.concatenate(([0.0], np.cumsum(np.resize(pattern, 40))))
    start, stop, freq = blocks.windowed_frequency(edges, 4)
    assert freq == pytest.approx(np.full(37, 1e9), rel=1e-9)
    assert start[0] == 0.0 and stop[0] == pytest.approx(4e-9)
    with pytest.raises(MeasurementError):
        blocks.windowed_frequency(edges[:5], 4)
    with pytest.raises(MeasurementError):
        blocks.windowed_frequency(edges[::-1], 4)
    with pytest.raises(MeasurementError):
        blocks.windowed_frequency(np.where(np.arange(41) == 7, np.nan, edges), 4)


def test_lag_of_a_step_reaches_63_percent_after_one_time_constant():
    dt = 10e-12
    u = np.ones(3001)
    y = blocks.lag(u, 10e-9, dt)
    assert y[1000] == pytest.approx(1 - np.exp(-1), rel=2e-3)
    assert y[3000] == pytest.approx(1 - np.exp(-3), rel=2e-3)


STEP_AT = 60e-9
FIT_FROM = 40e-9
STOP = 260e-9
DT = 20e-12


def step_record(time_constant, fast_share, step_v=0.02, gain=0.9, f0=1e9, rc=12e-9):
    """vctl stepped through an RC and the ring's rising edges under the lag model.

    Single periods carry the prescaler's four-cycle pattern, which the fit must average away.
    """
    t = np.arange(FIT_FROM, STOP, DT)
    vctl = 0.8 + step_v * np.where(t >= STEP_AT, 1 - np.exp(-(t - STEP_AT) / rc), 0.0)
    u = vctl - 0.8
    f = f0 * (1 - gain * (fast_share * u + (1 - fast_share) * blocks.lag(u, time_constant, DT)))
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * DT)))
    edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    edges = edges + np.resize([1e-12, 0.0, 1.5e-12, -0.5e-12], edges.size)
    return t, vctl, edges


def test_control_fit_finds_a_slow_pole():
    t, vctl, edges = step_record(30e-9, 0.6)
    time_constant, share, gain, residual = blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)
    assert time_constant == pytest.approx(30e-9, rel=0.05)
    assert share == pytest.approx(0.6, abs=0.02)
    assert gain == pytest.approx(0.9, rel=0.02)


def test_control_fit_finds_a_fast_doublet():
    # the immediate part overshoots and a 4 ns pole takes 15 % back
    t, vctl, edges = step_record(4e-9, 1.15)
    time_constant, share, gain, _ = blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)
    assert time_constant == pytest.approx(4e-9, rel=0.1)
    assert share == pytest.approx(1.15, abs=0.02)


def test_control_fit_is_the_same_for_a_step_down():
    t, vctl, edges = step_record(30e-9, 0.6, step_v=-0.02)
    time_constant, share, gain, _ = blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)
    assert time_constant == pytest.approx(30e-9, rel=0.05)
    assert share == pytest.approx(0.6, abs=0.02)
    assert gain == pytest.approx(0.9, rel=0.02)


def test_control_fit_tells_the_pole_from_the_source_rc():
    # a pole at the RC's own 12 ns and one at 24 ns read apart
    slow = blocks.fit_control_response(*step_record(24e-9, 0.5), STEP_AT, FIT_FROM)[0]
    fast = blocks.fit_control_response(*step_record(12e-9, 0.5), STEP_AT, FIT_FROM)[0]
    assert slow == pytest.approx(24e-9, rel=0.05)
    assert fast == pytest.approx(12e-9, rel=0.05)


def test_control_fit_rejects_garbled_records():
    t, vctl, edges = step_record(30e-9, 0.6)
    with pytest.raises(MeasurementError):
        blocks.fit_control_response(t, vctl[:-1], edges, STEP_AT, FIT_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_response(t, np.where(t > 100e-9, np.nan, vctl), edges, STEP_AT, FIT_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_response(t, vctl, edges[::-1], STEP_AT, FIT_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_response(t, vctl, edges[edges < 62e-9], STEP_AT, FIT_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_response(t, vctl, edges, 300e-9, FIT_FROM)


def test_control_fit_needs_a_step():
    t, vctl, edges = step_record(30e-9, 0.6, step_v=0.0)
    with pytest.raises(MeasurementError):
        blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)


def test_control_fit_refuses_a_pole_longer_than_the_record():
    t, vctl, edges = step_record(1e-6, 0.3)
    with pytest.raises(MeasurementError):
        blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)


def test_control_fit_reads_an_immediate_response_as_no_lag():
    # a 0.1 ns pole lies below what four-cycle windows resolve, so the step is all immediate
    t, vctl, edges = step_record(0.1e-9, 0.0)
    time_constant, share, gain, _ = blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)
    assert share == 1.0
    assert time_constant == blocks.TIME_CONSTANT_RANGE_S[0]
    assert gain == pytest.approx(0.9, rel=0.02)


def test_control_fit_finds_a_doublet_that_first_moves_the_other_way():
    # the slices move at once against the tail, which follows in 1.5 ns
    t, vctl, edges = step_record(1.5e-9, -0.4)
    time_constant, share, gain, _ = blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)
    assert time_constant == pytest.approx(1.5e-9, rel=0.05)
    assert share == pytest.approx(-0.4, abs=0.05)
    assert gain == pytest.approx(0.9, rel=0.02)


def test_control_fit_holds_the_share_at_zero_past_its_range():
    # share -1.5 lies outside the fit's range, so a single lag takes the same tau (1 - share) of 3.75 ns
    t, vctl, edges = step_record(1.5e-9, -1.5)
    time_constant, share, gain, _ = blocks.fit_control_response(t, vctl, edges, STEP_AT, FIT_FROM)
    assert share == 0.0
    assert time_constant == pytest.approx(3.75e-9, rel=0.15)
    assert gain == pytest.approx(0.9, rel=0.03)


def two_pole_loop(freq, dc_gain, first_hz, second_hz):
    s = 1j * np.asarray(freq) / first_hz
    return dc_gain / ((1 + s) * (1 + 1j * np.asarray(freq) / second_hz))


def test_loop_margin_of_a_two_pole_loop():
    freq = np.logspace(3, 11, 801)
    # 60 dB, poles at 100 kHz and 200 MHz: crossover near 91 MHz, margin near 65.5 deg
    result = osc.loop_margin(freq, two_pole_loop(freq, 1000, 1e5, 2e8))
    # exact: |T| = 1 where (f / 1e5) * sqrt(1 + (f / 2e8)^2) = 1000 (the first pole's 1 dropped)
    crossover = 2e8 * np.sqrt((np.sqrt(1 + 4 * (1e8 / 2e8) ** 2) - 1) / 2)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    expected = 180 - np.degrees(np.arctan(crossover / 1e5)) - np.degrees(np.arctan(crossover / 2e8))
    assert result["margin_deg"] == pytest.approx(expected, abs=0.3)
    assert 64 < result["margin_deg"] < 67
    assert result["dc_gain_db"] == pytest.approx(60, abs=0.01)


def test_loop_margin_falls_with_a_closer_second_pole():
    freq = np.logspace(3, 11, 801)
    near = osc.loop_margin(freq, two_pole_loop(freq, 1000, 1e5, 5e7))
    far = osc.loop_margin(freq, two_pole_loop(freq, 1000, 1e5, 5e8))
    assert near["margin_deg"] < 45 < far["margin_deg"]


def test_loop_margin_rejects_positive_feedback_and_bad_records():
    freq = np.logspace(3, 11, 801)
    loop = two_pole_loop(freq, 1000, 1e5, 2e8)
    with pytest.raises(MeasurementError):
        osc.loop_margin(freq, -loop)
    with pytest.raises(MeasurementError):
        osc.loop_margin(freq, loop * 1e-4)
    with pytest.raises(MeasurementError):
        osc.loop_margin(freq, np.full(freq.shape, 10.0))
    with pytest.raises(MeasurementError):
        osc.loop_margin(freq[::-1], loop)
    broken = loop.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        osc.loop_margin(freq, broken)
    with pytest.raises(MeasurementError):
        osc.loop_margin(freq[:2], loop[:2])


def test_worst_margin_in_either_order():
    a = ((0, 0.45), {"margin_deg": 62.0})
    b = ((7, 1.06), {"margin_deg": 51.5})
    assert osc.worst_margin([a, b])[0] == (7, 1.06)
    assert osc.worst_margin([b, a])[0] == (7, 1.06)
    with pytest.raises(MeasurementError):
        osc.worst_margin([])


# a drawn ring's flat extraction, cut down: two tail fingers with drain and source swapped, the
# replica pair with its gate at vdd, and a stage tail on vbn
RING = """* ring_oscillator, extracted by Magic
.subckt ring_oscillator vctl band0 band1 band2 ibias outp outn vdd vss
X0 vss vbn xstage3_tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=9.9 as=1.4 ps=9.9 w=9.63 l=0.3
X17 vss xbias_vbn_drive xbias_rtail vss sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=9.9 as=1.4 ps=9.9 w=9.63 l=0.3
X150 xbias_rtail vdd xbias_rep vss sky130_fd_pr__nfet_01v8_lvt ad=2.8 pd=19.6 as=1.4 ps=9.8 w=9.5 l=0.3
X237 xbias_rtail xbias_vbn_drive vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.4 pd=9.9 as=1.4
+ ps=9.9 w=9.63 l=0.3
X300 xbias_vbn_drive vbn vss sky130_fd_pr__res_high_po_1p41 l=0.52
C5 xbias_vbn_drive vss 4.2f
.ends
.subckt other a xbias_rtail
X1 xbias_rtail a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def test_probed_ring_breaks_the_replica_tail_gate_alone():
    text, returned = osc.probed_ring(RING)
    assert returned == "xbias_vbn_drive"
    assert text.startswith(".subckt ring_oscillator_probe ")
    assert "X17 vss loop_forward xbias_rtail vss" in text
    assert "X237 xbias_rtail loop_forward vss vss" in text and "ps=9.9 w=9.63 l=0.3" in text
    assert "X150 xbias_rtail vdd xbias_rep vss" in text
    assert "X0 vss vbn xstage3_tail vss" in text
    assert "X300 xbias_vbn_drive vbn vss" in text and "C5 xbias_vbn_drive vss 4.2f" in text
    assert "vloop_probe loop_forward xbias_vbn_drive dc 0 ac 1" in text
    assert "iloop_probe 0 loop_forward dc 0 ac 0" in text
    assert "subckt other" not in text and text.rstrip().endswith(".ends ring_oscillator_probe")


def test_probed_ring_rejects_a_missing_ring_tail_or_end():
    with pytest.raises(MeasurementError):
        osc.probed_ring(RING.replace("ring_oscillator", "nokit_ring"))
    with pytest.raises(MeasurementError):
        osc.probed_ring(RING.replace("xbias_rtail", "xbias_tail"))
    with pytest.raises(MeasurementError):
        osc.probed_ring(RING.replace(".ends", "* no end"))


def test_probed_ring_rejects_tail_fingers_on_two_gates():
    with pytest.raises(MeasurementError):
        osc.probed_ring(RING.replace("X237 xbias_rtail xbias_vbn_drive", "X237 xbias_rtail vbn"))


REPLICA = """** sch_path: cells/replica_bias.sch
.subckt replica_bias vctl band0 band1 band2 ibias vbn vbpb sel0 sel1 sel2 vdd vss
XMA2 vbn vlow atail vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1
+ sa=0 sb=0 sd=0 mult=1 m=1
XMAM2 vbn amirror vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 mult=1 m=1
XMRTAIL rtail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=70.0 nf=1 mult=1 m=1
XCC vbn vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
.subckt other a vbn
XM1 vbn a 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


def test_probed_replica_breaks_the_replica_tail_gate_alone():
    text, returned = osc.probed_replica(REPLICA)
    assert returned == "vbn"
    assert text.startswith(".subckt replica_bias_probe ")
    assert "XMA2 vbn vlow atail vdd" in text
    assert "XMAM2 vbn amirror vss vss" in text
    assert "XMRTAIL rtail loop_forward vss vss" in text
    assert "XCC vbn vss" in text
    assert "vloop_probe loop_forward vbn dc 0 ac 1" in text
    assert "subckt other" not in text and text.rstrip().endswith(".ends")


def test_probed_replica_follows_the_tail_gate_net():
    text, returned = osc.probed_replica(REPLICA.replace("XMRTAIL rtail vbn", "XMRTAIL rtail vbn_drive"))
    assert returned == "vbn_drive"
    assert "vloop_probe loop_forward vbn_drive dc 0 ac 1" in text


def test_probed_replica_rejects_a_missing_cell_or_tail():
    with pytest.raises(MeasurementError):
        osc.probed_replica(REPLICA.replace("replica_bias", "nokit_bias"))
    with pytest.raises(MeasurementError):
        osc.probed_replica(REPLICA.replace("XMRTAIL", "XMTAIL"))
    with pytest.raises(MeasurementError):
        osc.probed_replica(REPLICA.replace(".ends", "* no end"))


def test_probed_level_takes_the_probed_bias():
    level = ".subckt ring_oscillator vctl ibias\nxbias vctl ibias vbn replica_bias\n.ends ring_oscillator\n"
    text = osc.probed_level(level)
    assert ".subckt ring_oscillator_probe " in text and "replica_bias_probe" in text
    assert ".ends ring_oscillator_probe" in text
    with pytest.raises(MeasurementError):
        osc.probed_level(level.replace("xbias vctl ibias vbn replica_bias", ""))


def test_subcircuit_lines_take_one_block_a_device_to_a_line():
    lines = osc.subcircuit_lines(RING + ".subckt ring_oscillator_probe a\n.ends\n", "ring_oscillator")
    assert lines[0].startswith(".subckt ring_oscillator vctl") and lines[-1] == ".ends"
    assert any(line.startswith("X237 ") and line.endswith("ps=9.9 w=9.63 l=0.3") for line in lines)
    assert not any(line.startswith("+") or "subckt other" in line for line in lines)
    with pytest.raises(MeasurementError):
        osc.subcircuit_lines(RING, "replica_bias")
    with pytest.raises(MeasurementError):
        osc.subcircuit_lines(RING.replace(".ends", "* no end"), "ring_oscillator")
    with pytest.raises(MeasurementError):
        osc.subcircuit_lines(RING + RING, "ring_oscillator")


def test_write_probe_on_the_drawn_and_the_schematic_ring(tmp_path):
    flat = tmp_path / "ring_oscillator.spice"
    flat.write_text(RING)
    bench = types.SimpleNamespace(netlists=[flat], folder=tmp_path / "drawn")
    path, probe_at, ret = osc.write_probe(bench)
    assert (probe_at, ret) == ("xring", "xring.xbias_vbn_drive")
    assert "X17 vss loop_forward xbias_rtail vss" in path.read_text()

    level = ".subckt ring_oscillator vctl ibias\nxbias vctl ibias vbn replica_bias\n.ends ring_oscillator\n"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(REPLICA.replace("XMRTAIL rtail vbn", "XMRTAIL rtail vbn_drive") + level)
    bench = types.SimpleNamespace(netlists=[schematic], folder=tmp_path / "schematic")
    path, probe_at, ret = osc.write_probe(bench)
    assert (probe_at, ret) == ("xring.xbias", "xring.xbias.vbn_drive")
    assert "replica_bias_probe" in path.read_text() and "ring_oscillator_probe" in path.read_text()

    bench = types.SimpleNamespace(netlists=[flat, schematic], folder=tmp_path / "both")
    with pytest.raises(SimulationError):
        osc.write_probe(bench)


def test_combined_injections_remove_the_impedance_ratio():
    freq = np.logspace(4, 10, 241)
    loop = two_pole_loop(freq, 500, 3e5, 4e8)
    # source side a resistor, load side a capacitor: their ratio grows with frequency
    ratio = 400 * 2j * np.pi * freq * 150e-15
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(osc.combined_loop_gain(voltage, current), loop, rtol=1e-9)
    # the voltage injection alone reads a higher margin than the loop has
    assert osc.loop_margin(freq, voltage)["margin_deg"] != pytest.approx(osc.loop_margin(freq, loop)["margin_deg"], abs=1)
    assert np.allclose(osc.combined_loop_gain(current, voltage), loop, rtol=1e-9)


def test_combined_injections_reject_bad_records():
    with pytest.raises(MeasurementError):
        osc.combined_loop_gain([1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError):
        osc.combined_loop_gain([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        osc.combined_loop_gain([-1.0], [-1.0])


# The control path's one fit: a second-order lag and an immediate part

RINGING_STEP_AT = 60e-9
RINGING_FROM = 40e-9


def ringing_record(time_constant, damping, share, step_v=0.02, gain=0.6, f0=1e9, stop=160e-9):
    """vctl stepped in 50 ps at the node and the ring's rising edges under the second-order model."""
    t = np.arange(38e-9, stop, DT)
    vctl = 0.8 + step_v * np.clip((t - RINGING_STEP_AT) / 50e-12, 0.0, 1.0)
    u = vctl - 0.8
    f = f0 * (1 - gain * (share * u + (1 - share) * blocks.ringing_lag(u, time_constant, damping, DT)))
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * DT)))
    return t, vctl, np.interp(np.arange(1, int(phase[-1])), phase, t)


def test_ringing_lag_overshoots_by_the_damping():
    # a step through a lag of damping 0.3 overshoots by exp(-pi 0.3 / sqrt(1 - 0.09)), 37.2 %
    u = np.ones(200000)
    lagged = blocks.ringing_lag(u, 2e-9, 0.3, 1e-12)
    assert lagged.max() == pytest.approx(1.372, abs=0.003)
    assert lagged[-1] == pytest.approx(1.0, abs=0.01)
    # at a high damping the lag is a single pole of tau: 63.2 % at tau
    single = blocks.ringing_lag(u, 2e-9, 8.0, 1e-12)
    assert single[2000] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert single.max() <= 1.0 + 1e-9


def test_ringing_hz_reads_the_damped_frequency():
    # tau 2 ns at damping 0.5: natural 0.5 rad/ns, damped sqrt(0.75) of it
    assert blocks.ringing_hz(2e-9, 0.5) == pytest.approx(0.5e9 * math.sqrt(0.75) / (2 * math.pi), rel=1e-9)
    assert blocks.ringing_hz(2e-9, 1.0) == 0.0
    with pytest.raises(MeasurementError):
        blocks.ringing_lag(np.ones(10), 0.0, 0.5, 1e-12)


@pytest.mark.parametrize("tau, damping, share", [(1.5e-9, 0.4, -0.2), (1.2e-9, 0.6, 0.3), (3e-9, 1.5, 0.6)])
def test_control_ringing_fit_finds_the_lag_and_the_share(tau, damping, share):
    result = blocks.fit_control_ringing(*ringing_record(tau, damping, share), RINGING_STEP_AT, RINGING_FROM)
    assert result["time_constant_s"] == pytest.approx(tau, rel=0.03)
    assert result["damping"] == pytest.approx(damping, rel=0.05)
    assert result["fast_share"] == pytest.approx(share, abs=0.03)
    assert result["gain_per_v"] == pytest.approx(0.6, rel=0.01)


def test_control_ringing_fit_is_the_same_for_a_step_down():
    result = blocks.fit_control_ringing(*ringing_record(1.5e-9, 0.4, -0.2, step_v=-0.02), RINGING_STEP_AT,
                                        RINGING_FROM)
    assert result["time_constant_s"] == pytest.approx(1.5e-9, rel=0.03)
    assert result["damping"] == pytest.approx(0.4, rel=0.05)
    assert result["fast_share"] == pytest.approx(-0.2, abs=0.03)


def test_control_ringing_fit_reads_a_single_pole_at_the_damping_ceiling():
    result = blocks.fit_control_ringing(*ringing_record(2e-9, 50.0, 0.3), RINGING_STEP_AT, RINGING_FROM)
    assert result["damping"] > 4
    assert result["time_constant_s"] == pytest.approx(2e-9, rel=0.05)
    assert result["fast_share"] == pytest.approx(0.3, abs=0.03)


def test_control_ringing_fit_reads_an_immediate_response_as_no_lag():
    result = blocks.fit_control_ringing(*ringing_record(0.01e-9, 1.0, 0.0), RINGING_STEP_AT, RINGING_FROM)
    assert result["fast_share"] == 1.0
    assert result["time_constant_s"] == blocks.RINGING_TIME_CONSTANT_RANGE_S[0]


def test_control_ringing_fit_keeps_its_share_in_reason():
    # a fast lag whose best pair has a share far outside the range fits inside it instead
    result = blocks.fit_control_ringing(*ringing_record(0.5e-9, 0.5, -1.6), RINGING_STEP_AT, RINGING_FROM)
    assert result["fast_share"] == pytest.approx(blocks.SHARE_RANGE[0], abs=blocks.SHARE_TOLERANCE)


def test_control_ringing_fit_rejects_garbled_records():
    t, vctl, edges = ringing_record(1.5e-9, 0.4, -0.2)
    with pytest.raises(MeasurementError):
        blocks.fit_control_ringing(t, vctl[:-1], edges, RINGING_STEP_AT, RINGING_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_ringing(t, np.where(t > 100e-9, np.nan, vctl), edges, RINGING_STEP_AT, RINGING_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_ringing(t, vctl, edges[::-1], RINGING_STEP_AT, RINGING_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_ringing(t, vctl, edges[edges < 62e-9], RINGING_STEP_AT, RINGING_FROM)
    with pytest.raises(MeasurementError):
        blocks.fit_control_ringing(t, vctl, edges, 300e-9, RINGING_FROM)
    flat = ringing_record(1.5e-9, 0.4, -0.2, step_v=0.0)
    with pytest.raises(MeasurementError):
        blocks.fit_control_ringing(*flat, RINGING_STEP_AT, RINGING_FROM)


def test_control_point_is_the_predicted_lock_to_the_millivolt_at_the_logics_select():
    from types import SimpleNamespace
    assert blocks.control_point(SimpleNamespace(band=5, lock_vctl=0.83641)) == (5, 0.836, calibration.LOGIC_PSEL)
    assert blocks.control_point(SimpleNamespace(band=5, lock_vctl=0.8342)) == (5, 0.834, calibration.LOGIC_PSEL)
    with pytest.raises(MeasurementError):
        blocks.control_point(SimpleNamespace(band=8, lock_vctl=0.8))
    with pytest.raises(MeasurementError):
        blocks.control_point(SimpleNamespace(band=5, lock_vctl=float("nan")))


def test_checked_control_takes_finite_values_only():
    good = {"time_constant_s": 1.5e-9, "damping": 0.6, "fast_share": -0.2}
    assert blocks.checked_control(good) == (1.5e-9, 0.6, -0.2)
    for name, value in (("time_constant_s", float("nan")), ("damping", 0.0), ("fast_share", None),
                        ("damping", True)):
        with pytest.raises(SimulationError):
            blocks.checked_control({**good, name: value})
    with pytest.raises(SimulationError):
        blocks.checked_control({"time_constant_s": 1.5e-9, "fast_share": -0.2})
