import numpy as np
import pytest

from benches import ring, sim
from benches.measure import MeasurementError
from benches.sim import SimulationError


def two_speed_record(slow_hz, fast_hz, switch_s, stop_s, step_s=2e-12):
    """Differential outputs at slow_hz up to switch_s and at fast_hz after, in phase at the switch."""
    t = np.arange(0.0, stop_s, step_s)
    phase = np.where(t < switch_s, slow_hz * t, slow_hz * switch_s + fast_hz * (t - switch_s))
    swing = 0.2 * np.sin(2 * np.pi * phase)
    return t, 0.9 + swing, 0.9 - swing


def test_frequency_after_the_start():
    t, positive, negative = two_speed_record(800e6, 1.6e9, 10e-9, 40e-9)
    assert ring.differential_frequency(t, positive, negative, 12e-9) == pytest.approx(1.6e9, rel=1e-3)
    # before the switch the slow part pulls the reading down
    assert ring.differential_frequency(t, positive, negative, 0.0) < 1.4e9


def test_frequency_of_swapped_outputs_is_the_same():
    t, positive, negative = two_speed_record(1.2e9, 1.2e9, 0.0, 20e-9)
    assert ring.differential_frequency(t, negative, positive, 1e-9) == pytest.approx(1.2e9, rel=1e-3)


def test_frequency_rejects_a_start_outside_the_record():
    t, positive, negative = two_speed_record(1e9, 1e9, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        ring.differential_frequency(t, positive, negative, 25e-9)
    with pytest.raises(MeasurementError):
        ring.differential_frequency(t, positive, negative, -1e-9)


def test_frequency_rejects_garbled_outputs():
    t, positive, negative = two_speed_record(1e9, 1e9, 0.0, 20e-9)
    with pytest.raises(MeasurementError):
        ring.differential_frequency(t, positive[:-5], negative, 1e-9)
    broken = positive.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        ring.differential_frequency(t, broken, negative, 0.0)
    # a stopped ring has no edges
    with pytest.raises(MeasurementError):
        ring.differential_frequency(t, np.full_like(t, 0.9), np.full_like(t, 0.9), 1e-9)


def test_the_load_is_the_osc_benches_less_the_drawn_cells():
    assert ring.LOADS == ["ring_to_cmos", "output_buffer", "tspc_prescaler", "beta_bias"]
    assert ring.RING == ["ring_oscillator"]


def signoff_environment(tmp_path, monkeypatch, extracted):
    monkeypatch.setattr(sim, "under_signoff", lambda: True)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", extracted),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))


def test_under_signoff_the_ring_is_extracted_and_its_load_schematic(tmp_path, monkeypatch):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* extracted\n")
    signoff_environment(tmp_path, monkeypatch, extracted)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for cell in ring.LOADS:
        (tmp_path / "build" / "netlist" / f"{cell}.spice").write_text(f"* {cell}\n")
    bench = sim.Bench("ring", ring.RING, corner_name=None, schematic_cells=ring.LOADS)
    assert bench.netlists == [extracted] + [tmp_path / "build" / "netlist" / f"{cell}.spice" for cell in ring.LOADS]
    assert bench.level_files == []


def test_a_missing_load_netlist_fails(tmp_path, monkeypatch):
    extracted = tmp_path / "cells.spice"
    extracted.write_text("* extracted\n")
    signoff_environment(tmp_path, monkeypatch, extracted)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    with pytest.raises(SimulationError):
        sim.Bench("ring", ring.RING, corner_name=None, schematic_cells=ring.LOADS)


def test_outside_signoff_the_drawn_ring_is_its_merged_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "under_signoff", lambda: False)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    assert sim.cell_netlist("ring_oscillator") == tmp_path / "build" / "extracted" / "ring_oscillator.merged.spice"
    assert sim.cell_netlist("delay_cell") == tmp_path / "build" / "netlist" / "delay_cell.spice"
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    for cell in ring.LOADS:
        (tmp_path / "build" / "netlist" / f"{cell}.spice").write_text(f"* {cell}\n")
    # the ring's extraction is missing until make extract
    with pytest.raises(SimulationError):
        sim.Bench("ring", ring.RING, corner_name="tt", schematic_cells=ring.LOADS)
