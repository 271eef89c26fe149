import re

import numpy as np
import pytest

from benches import reference, sim
from benches.measure import MeasurementError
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
    assert "cload_" not in body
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


LOADS = {"combined": 6e-15, "ref_retimed": 7e-15, "ref_clk": 0.8e-15}


def test_reference_side_takes_capacitors_for_the_load_cells():
    body = reference.reference_side(1.8, 0, SOURCE, LOADS)
    assert "xload_" not in body
    assert re.search(r"^cload_wide combined 0 6e-15$", body, re.MULTILINE)
    assert re.search(r"^cload_narrow ref_retimed 0 7e-15$", body, re.MULTILINE)
    assert re.search(r"^cload_divider ref_clk 0 8e-16$", body, re.MULTILINE)
    assert "cref_clk ref_clk 0 5f" in body


def test_reference_side_fails_on_missing_or_garbled_load_capacitances():
    with pytest.raises(SimulationError):
        reference.reference_side(1.8, 0, SOURCE, {"combined": 6e-15, "ref_clk": 1e-15})
    for value in (0.0, -6e-15, float("nan"), 6e-9):
        with pytest.raises(SimulationError):
            reference.reference_side(1.8, 0, SOURCE, {**LOADS, "combined": value})


def test_load_charge_body_drives_every_load_net():
    body = reference.load_charge_body(1.71, reference.LOAD_STOP)
    for net in reference.LOAD_NETS:
        assert re.search(rf"^vload_{net} {net} 0 pulse\(0 1.71 ", body, re.MULTILINE)
        assert f"i(vload_{net})" in body
    assert "xload_divider low ref_clk vdd low" in body
    assert re.search(r"^tran 20p 6\.\d+e-08 0 50p$", body, re.MULTILINE)


def charge_record(capacitance, vdd=1.8, stop=reference.LOAD_STOP):
    """Load nets driven by ramps into pure capacitors, with the sources' branch currents."""
    t = np.linspace(0, stop, 200001)
    wave = {"time": t}
    for net, period, first in (("combined", 4e-9, 0.5e-9), ("ref_retimed", 32e-9, 1.5e-9), ("ref_clk", 32e-9, 1e-9)):
        phase = np.mod(t - first, period)
        high = period / 2 if net != "combined" else 1.9e-9
        v = np.clip(phase / 100e-12, 0, 1) - np.clip((phase - high) / 100e-12, 0, 1)
        wave[f"v({net})"] = vdd * v
        wave[f"i(vload_{net})"] = -capacitance[net] * np.gradient(vdd * v, t)
    return wave


def test_load_capacitances_of_pure_capacitors():
    values = reference.load_capacitances(charge_record(LOADS), 1.8, reference.LOAD_START)
    for net, farads in LOADS.items():
        assert values[net] == pytest.approx(farads, rel=0.02)
    doubled = reference.load_capacitances(charge_record({k: 2 * v for k, v in LOADS.items()}), 1.8,
                                          reference.LOAD_START)
    assert doubled["combined"] == pytest.approx(12e-15, rel=0.02)


def test_load_capacitances_fail_on_a_swapped_current_or_a_missing_record():
    wave = charge_record(LOADS)
    wave["i(vload_ref_clk)"] = -wave["i(vload_ref_clk)"]
    with pytest.raises(MeasurementError):
        reference.load_capacitances(wave, 1.8, reference.LOAD_START)
    wave = charge_record(LOADS)
    del wave["i(vload_combined)"]
    with pytest.raises(SimulationError):
        reference.load_capacitances(wave, 1.8, reference.LOAD_START)
    wave = charge_record(LOADS)
    with pytest.raises(MeasurementError):
        reference.load_capacitances(wave, 1.8, reference.LOAD_STOP)
