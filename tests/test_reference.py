import re

import pytest

from benches import reference, sim
from benches.sim import SimulationError

SOURCE = "vreference reference_source 0 1.8\nrreference reference_source ref_in 200"


def params_of(body):
    return dict(re.findall(r"^\.param\s+(\w+)=(\S+)$", body, re.MULTILINE))


def test_reference_side_sets_supply_and_release():
    body = reference.reference_side(1.71, 50e-9, SOURCE)
    params = params_of(body)
    assert float(params["supply"]) == pytest.approx(1.71)
    assert float(params["hold_release"]) == pytest.approx(50e-9)
    assert len(re.findall(r"^\.param supply=", body, re.MULTILINE)) == 1
    assert "* default given by the bench: .param supply=1.8" in body


def test_reference_side_has_the_top_nets_and_loads():
    body = reference.reference_side(1.8, 50e-9, SOURCE)
    assert re.search(r"^xref_buffer ref_in ref_clk vdd 0 ref_buffer$", body, re.MULTILINE)
    assert re.search(r"^xline ref_clk dll_hold bias_line ref_clk tap1 ", body, re.MULTILINE)
    assert re.search(r"^xretimer combined tap15 ref_retimed vdd 0 ref_retimer$", body, re.MULTILINE)
    for load in ("xload_wide combined", "xload_narrow ref_retimed", "xload_divider low ref_clk", "cref_clk ref_clk"):
        assert load in body
    assert not re.search(r"^\.control", body, re.MULTILINE | re.IGNORECASE)
    assert body.rstrip().endswith("rreference reference_source ref_in 200")


def test_reference_side_fails_on_a_source_that_misses_ref_in():
    with pytest.raises(SimulationError):
        reference.reference_side(1.8, 50e-9, "vreference reference_source 0 1.8\nrreference reference_source ref 200")
    with pytest.raises(SimulationError):
        reference.reference_side(1.8, 50e-9, "")
    with pytest.raises(SimulationError):
        reference.reference_side(1.8, 50e-9, None)


def test_reference_side_fails_on_a_garbled_supply_or_release():
    with pytest.raises(SimulationError):
        reference.reference_side(0, 50e-9, SOURCE)
    with pytest.raises(SimulationError):
        reference.reference_side(1.8, -1e-9, SOURCE)
    with pytest.raises(SimulationError):
        reference.reference_side(float("nan"), 50e-9, SOURCE)


def test_reference_side_fails_without_its_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(sim, "DECKS", tmp_path)
    with pytest.raises(SimulationError):
        reference.reference_side(1.8, 50e-9, SOURCE)


def test_reference_pulse_is_31_25_megahertz_from_the_first_rise():
    text = reference.reference_pulse(1.8, 2e-9, 5)
    fields = re.search(r"pulse\(([^)]*)\)", text).group(1).split()
    low, high, delay, rise, fall, width, period, count = map(float, fields)
    assert (low, high) == (0, 1.8)
    assert delay == pytest.approx(2e-9)
    assert period == pytest.approx(32e-9)
    assert width + rise == pytest.approx(16e-9)
    assert count == 5
    assert text.splitlines()[1] == "rreference reference_source ref_in 200"


def test_reference_pulse_fails_on_a_negative_first_rise():
    with pytest.raises(SimulationError):
        reference.reference_pulse(1.8, -1e-9)
