import numpy as np
import pytest

from benches import dividers
from benches.measure import MeasurementError
from benches.sim import deck

NS = 1e-9


def test_divides_by_the_right_ratio_only():
    clock = np.arange(60) * 0.5 * NS
    output = np.arange(20) * 1.5 * NS + 0.1 * NS
    assert dividers.divides_by(clock, output, 3, start=0)
    assert not dividers.divides_by(clock, output, 2, start=0)
    assert not dividers.divides_by(clock, output, 6, start=0)
    assert not dividers.divides_by(clock, output[::2], 3, start=0)


def test_divides_by_fails_on_a_missing_or_extra_edge():
    clock = np.arange(60) * 0.5 * NS
    output = np.arange(20) * 1.5 * NS
    assert not dividers.divides_by(clock, np.delete(output, 10), 3, start=0)
    assert not dividers.divides_by(clock, np.sort(np.append(output, 7.6 * NS)), 3, start=0)
    assert not dividers.divides_by(clock, np.array([]), 3, start=0)


def test_divides_by_needs_a_clock():
    with pytest.raises(MeasurementError):
        dividers.divides_by(np.array([1 * NS]), np.arange(10) * NS, 2, start=0)


def test_count_in_gate_is_half_open():
    edges = np.arange(200) * 4 * NS
    assert dividers.count_in_gate(edges, 8 * NS, 512 * NS, 800 * NS) == 128
    assert dividers.count_in_gate(edges, 9 * NS, 512 * NS, 800 * NS) == 128
    assert dividers.count_in_gate(edges[::2], 8 * NS, 512 * NS, 800 * NS) == 64


def test_count_in_gate_refuses_a_short_record():
    edges = np.arange(100) * 4 * NS
    with pytest.raises(MeasurementError):
        dividers.count_in_gate(edges, 8 * NS, 512 * NS, 396 * NS)
    with pytest.raises(MeasurementError):
        dividers.count_in_gate(edges, 8 * NS, 0, 396 * NS)


def test_period_error_of_a_known_slip_either_way():
    clock = np.arange(200) * 4 * NS
    output = np.arange(10) * 32 * NS
    assert dividers.period_error_cycles(output, clock, 8) == pytest.approx(0, abs=1e-9)
    slipped = output.copy()
    slipped[6:] += 4 * NS
    assert dividers.period_error_cycles(slipped, clock, 8) == pytest.approx(1.0)
    early_then_late = output.copy()
    early_then_late[4] -= 4 * NS
    early_then_late[7] += 1 * NS
    assert dividers.period_error_cycles(early_then_late, clock, 8) == pytest.approx(1.0)
    late_then_early = output.copy()
    late_then_early[4] += 1 * NS
    late_then_early[7] -= 4 * NS
    assert dividers.period_error_cycles(late_then_early, clock, 8) == pytest.approx(1.0)
    assert dividers.period_error_cycles(np.arange(10) * 64 * NS, clock, 8) == pytest.approx(8.0)
    short_last = output.copy()
    short_last[-1] -= 4 * NS
    assert dividers.period_error_cycles(short_last, clock, 8) == pytest.approx(1.0)


def test_period_error_needs_edges():
    clock = np.arange(200) * 4 * NS
    with pytest.raises(MeasurementError):
        dividers.period_error_cycles(np.array([0, 32 * NS, 64 * NS, 96 * NS]), clock, 8)
    with pytest.raises(MeasurementError):
        dividers.period_error_cycles(np.arange(10) * 32 * NS, np.array([0.0]), 8)


def test_worst_signed_keeps_the_sign_in_both_orders():
    assert dividers.worst_signed([0.1, -0.3, 0.2]) == pytest.approx(-0.3)
    assert dividers.worst_signed([-0.1, 0.3, -0.2]) == pytest.approx(0.3)
    assert dividers.worst_signed([0.3, -0.1]) == pytest.approx(0.3)
    assert dividers.worst_signed([-0.1, 0.3]) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        dividers.worst_signed([])
    with pytest.raises(MeasurementError):
        dividers.worst_signed([0.1, np.nan])


def test_aligned_delay_counts_from_the_clock_edge_at_the_anchor():
    anchors = np.array([16, 48, 80]) * NS
    clock = np.arange(30) * 4 * NS + 20e-12
    output = anchors + 20e-12 + 200e-12
    assert np.allclose(dividers.aligned_delay(anchors, clock, output), 200e-12)
    # An output on the next clock edge reads 4 ns late, not 0.2 ns
    assert np.allclose(dividers.aligned_delay(anchors, clock, output + 4 * NS), 4.2 * NS)
    with pytest.raises(MeasurementError):
        dividers.aligned_delay(anchors, clock, np.array([]))


def test_tap_copy_starts_high_and_the_reference_low():
    text = deck("dividers_pair", supply=1.8, clock_period=4 * NS, reference_period=32 * NS, clock_start=NS,
                edge=60e-12, align=1, wide=1)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith(("vref ", "vtap "))}
    assert sources["vref"].split("pulse(")[1].split()[:3] == ["0", "{supply}", "17n"]
    assert sources["vtap"].split("pulse(")[1].split()[:3] == ["{supply}", "0", "15n"]
