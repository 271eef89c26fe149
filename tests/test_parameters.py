import math
import re
import subprocess

import numpy as np
import pytest
from scipy.signal import step as step_response

from benches import calibration, parameter_sets, parameters
from benches.measure import MeasurementError
from benches.sim import ROOT

VCTL = [0.05, 0.45, 0.9, 1.15]


def rows_of(top=1.2e9, step=1.054):
    """A ring that falls by half over the table and steps 5.4 % a band."""
    return [[top * step ** b * (1 - 0.5 * (v - VCTL[0]) / (VCTL[-1] - VCTL[0])) for v in VCTL]
            for b in range(parameter_sets.BANDS)]


# Set text

def test_set_text_known_answer():
    text = parameter_sets.set_text({"FILTER_R": 5e3, "RING_POINTS": 2, "RING_STEP": 2e-11}, ["Written by test.", "more"])
    assert text == ("// Written by test.\n// more\nlocalparam real RING_STEP = 2e-11;\n"
                    "localparam integer RING_POINTS = 2;\nlocalparam real FILTER_R = 5000;\n")


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "5k", True, None])
def test_set_text_refuses_garbled_values(value):
    with pytest.raises(MeasurementError):
        parameter_sets.set_text({"FILTER_R": value}, ["header"])


def test_set_text_needs_a_header_and_integer_points():
    with pytest.raises(MeasurementError):
        parameter_sets.set_text({"FILTER_R": 5e3}, [])
    with pytest.raises(MeasurementError):
        parameter_sets.set_text({"RING_POINTS": 2.0}, ["header"])


def test_write_set_writes_the_text(tmp_path):
    path = parameter_sets.write_set(tmp_path / "sets" / "logic_tt.svh", {"VDD": 1.8}, "Written by test.")
    assert path.read_text() == "// Written by test.\nlocalparam real VDD = 1.8;\n"


# Ring table

def test_table_rows_in_band_order_and_padded():
    measured = {(b, v): 1e9 + 1e8 * b - 1e8 * v for b in range(8) for v in VCTL}
    rows = parameter_sets.table_rows(measured, VCTL)
    assert rows[3] == pytest.approx([1.3e9 - 0.05e8, 1.3e9 - 0.45e8, 1.3e9 - 0.9e8, 1.3e9 - 1.15e8])
    values = parameter_sets.table_values(VCTL, rows)
    assert values["RING_POINTS"] == 4
    assert values["RING_VCTL_2"] == 0.9 and values["RING_VCTL_7"] == 0.0
    assert values["RING_FREQUENCY_7_0"] == pytest.approx(1.7e9 - 0.05e8)
    assert values["RING_FREQUENCY_0_3"] == pytest.approx(1e9 - 1.15e8)
    assert values["RING_FREQUENCY_5_4"] == 0.0
    # the table reads back as it went in
    assert parameter_sets.table_of(values) == (VCTL, rows)


def test_table_refuses_a_missing_point_or_bad_rows():
    measured = {(b, v): 1e9 for b in range(8) for v in VCTL}
    del measured[(6, 0.9)]
    with pytest.raises(MeasurementError):
        parameter_sets.table_rows(measured, VCTL)
    with pytest.raises(MeasurementError):
        parameter_sets.table_values(VCTL[::-1], rows_of())
    with pytest.raises(MeasurementError):
        parameter_sets.table_values(VCTL, rows_of()[:7])
    bad = rows_of()
    bad[2][1] = float("nan")
    with pytest.raises(MeasurementError):
        parameter_sets.table_values(VCTL, bad)


def test_table_points_hold_the_taps_and_window():
    points = parameter_sets.table_points(1.8)
    assert points[0] == 0.05 and points[2] == 0.45
    assert points[3:6] == pytest.approx([0.756, 0.9, 1.044])
    assert points[-1] == pytest.approx(1.15)


# Out-of-band set

def test_out_of_band_puts_500_mhz_outside_every_band():
    values = parameter_sets.table_values(VCTL, rows_of(top=0.9e9))
    derived, scale = parameters.out_of_band(values, 1.8)
    assert scale > 1
    vctl, rows = parameter_sets.table_of(derived)
    assert rows[4][2] == pytest.approx(scale * parameter_sets.table_of(values)[1][4][2])
    for band in range(8):
        assert parameters.secant_lowest(derived, band, 1.8) > 500e6
    # the logic's own band choice refuses 500 MHz and keeps 750 and 1000 MHz
    measure_at = lambda b, v: parameter_sets.ring_at(vctl, rows[b], v)
    with pytest.raises(MeasurementError):
        calibration.choose_band(measure_at, 500e6, 1.8)
    for target in (750e6, 1000e6):
        calibration.choose_band(measure_at, target, 1.8)


def test_out_of_band_fails_when_a_channel_is_lost():
    # bands too narrow to reach 1000 MHz once 500 MHz is pushed out
    values = parameter_sets.table_values(VCTL, rows_of(top=0.6e9, step=1.01))
    with pytest.raises(MeasurementError):
        parameters.out_of_band(values, 1.8)


# The ring model on a table

RING_TOP = """`timescale 1ps/1fs
module ring_top;
  real vctl;
  logic [2:0] band;
  logic ring_clk;
  real frequency;
  ring_model ring (.vctl(vctl), .band(band), .ring_clk(ring_clk), .frequency(frequency));
  initial begin
    band = 3'd0;
    vctl = 0.5;
    #1;
    $display("%.6e", ring.band_frequency(0, 0.0));
    $display("%.6e", ring.band_frequency(0, 0.25));
    $display("%.6e", ring.band_frequency(7, 1.0));
    $display("%.6e", ring.band_frequency(2, 1.8));
    ring.scale = 2.0;
    $display("%.6e", ring.band_frequency(0, 0.25));
    $finish;
  end
endmodule
"""


def test_ring_model_interpolates_and_holds_its_ends(tmp_path):
    vctl = [0.05, 0.45, 1.15]
    rows = [[2e9 * 1.054 ** b, 1.6e9 * 1.054 ** b, 0.5e9 * 1.054 ** b] for b in range(8)]
    values = {"RING_STEP": 20e-12, "RING_CONTROL_TIME_CONSTANT": 4e-9, "RING_CONTROL_DAMPING": 8.0,
              "RING_CONTROL_FAST_SHARE": 1.16,
              "RING_CONVERTER_DELAY": 150e-12, "START_VCTL": 0.5, **parameter_sets.table_values(vctl, rows)}
    parameter_sets.write_set(tmp_path / "koulock_parameters.svh", values, ["ring table test"])
    (tmp_path / "ring_top.sv").write_text(RING_TOP)
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "ring_top", "-o", "ring.vvp", "ring_top.sv",
                    str(ROOT / "model" / "ring_model.sv")], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "ring.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    read = [float(line) for line in out.splitlines() if re.fullmatch(r"\d\.\d+e[+-]\d+", line.strip())]
    assert read == pytest.approx([2e9, 1.8e9, 0.5e9 * 1.054 ** 7 + (1.6e9 - 0.5e9) * 1.054 ** 7 * 0.15 / 0.7,
                                  0.5e9 * 1.054 ** 2, 3.6e9], rel=1e-6)
    assert all(math.isfinite(x) for x in read)


# The step bench's table

def test_step_table_scales_the_fitted_band_both_ways():
    from benches import settling, step
    fit = settling.Fit(0, 3, 24, 0.9, (0.756, 0.9, 1.044), (750e6, 570e6, 430e6), 5.9e-9, 1.15)
    values = step.ring_table(fit)
    assert values["RING_POINTS"] == 3 and values["RING_VCTL_1"] == 0.9
    assert values["RING_FREQUENCY_3_1"] == pytest.approx(570e6)
    assert values["RING_FREQUENCY_4_0"] == pytest.approx(750e6 * 1.12)
    assert values["RING_FREQUENCY_0_2"] == pytest.approx(430e6 / 1.12 ** 3)
    assert values["RING_FREQUENCY_7_3"] == 0.0


# A set from runs given by the model bench

class SetCorner:
    name = "tt"
    vdd = 1.8


class SetBench:
    corner = SetCorner()
    jobs = 2

    def __init__(self, tmp_path):
        import pathlib
        self.folder = pathlib.Path(tmp_path)


def fake_blocks(monkeypatch):
    """Every run of a set, each a function of its inputs, and the list of the runs made."""
    import threading
    from benches import blocks
    made = []
    lock = threading.Lock()

    def note(*key):
        with lock:
            made.append(key)

    def ring_frequency(bench, band, vctl, tag, psel=2):
        assert psel == parameter_sets.TABLE_PSEL
        note("ring", band, vctl)
        return 1.2e9 * 1.08 ** band * (1 - 0.45 * vctl), 1.0

    def control_fit(bench, choice):
        band, vctl, _ = blocks.control_point(choice)
        note("control", band, vctl)
        return {"time_constant_s": 1.5e-9 + vctl * 1e-10, "damping": 0.6, "fast_share": -0.3, "cpu_s": 1.0}

    def pump_halves(bench, code, vctl):
        note("halves", code, vctl)
        return {"narrow_up": 2e-6 * code, "narrow_dn": 1.9e-6 * code, "wide_up": 15e-6 * code,
                "wide_dn": 14e-6 * code}, 1.0

    def pump_charge(bench, code, vctl, narrow_offset=0.0, tag=""):
        note("charge", code, vctl, narrow_offset)
        return {"offset_current": -2e-8 - narrow_offset * 2.2e-6 * code * parameter_sets.REFERENCE_HZ,
                "reset_width": 2.7e-10}, 1.0

    def filter_values(bench, channel, vctl):
        note("filter", channel, vctl)
        return {"r_ohm": 5e3, "rs_ohm": 750.0, "c1_f": 58e-12, "c2_f": 2.46e-12}

    def reset_pulse(bench, vctl):
        note("reset", vctl)
        return 2.69e-10

    def model_values(bench):
        note("indicator")
        return {"INDICATOR_DWELL": 1.66e-7, "INDICATOR_THRESHOLD_LOW": 0.518, "INDICATOR_THRESHOLD_HIGH": 0.864}

    monkeypatch.setattr(calibration, "ring_frequency", ring_frequency)
    monkeypatch.setattr(blocks, "control_fit", control_fit)
    monkeypatch.setattr(blocks, "pump_halves", pump_halves)
    monkeypatch.setattr(blocks, "pump_charge", pump_charge)
    monkeypatch.setattr(blocks, "filter_values", filter_values)
    monkeypatch.setattr(blocks, "reset_pulse", reset_pulse)
    monkeypatch.setattr(blocks, "model_values", model_values)
    return made


def test_a_set_from_given_runs_holds_the_same_values(monkeypatch, tmp_path):
    made = fake_blocks(monkeypatch)
    alone = parameter_sets.corner_values(SetBench(tmp_path))
    runs_alone = list(made)
    made.clear()
    taps = calibration.tap_voltages(1.8)
    given_rings = {(band, v): 1.2e9 * 1.08 ** band * (1 - 0.45 * v) for band in (4, 5) for v in taps}
    given = parameter_sets.Given(reset_width=2.69e-10, rings=lambda: given_rings)
    shared = parameter_sets.corner_values(SetBench(tmp_path), given)
    assert shared == alone
    # the set ran all but the given runs
    assert sorted(made, key=repr) == sorted([run for run in runs_alone if run[0] != "reset"
                                             and (run[0] != "ring" or run[1:] not in given_rings)], key=repr)
    assert len(runs_alone) - len(made) == len(given_rings) + 1


def test_a_set_with_garbled_or_failed_given_runs_fails(monkeypatch, tmp_path):
    fake_blocks(monkeypatch)
    taps = calibration.tap_voltages(1.8)
    for rings in ({(5, taps[1]): float("nan")}, {(5, taps[1]): -1e9}, {(5, taps[1]): True}):
        with pytest.raises(MeasurementError):
            parameter_sets.corner_values(SetBench(tmp_path), parameter_sets.Given(rings=lambda: rings))
    for width in (float("nan"), 0.0, -2.7e-10):
        with pytest.raises(MeasurementError):
            parameter_sets.corner_values(SetBench(tmp_path), parameter_sets.Given(reset_width=width))

    def failed():
        raise MeasurementError("no band reaches 1000 MHz")

    with pytest.raises(MeasurementError):
        parameter_sets.corner_values(SetBench(tmp_path), parameter_sets.Given(rings=failed))


# The ring model's control lag

RING_STEP_TOP = """`timescale 1ps/1fs
module ring_top;
  real vctl;
  logic [2:0] band;
  logic ring_clk;
  real frequency;
  ring_model ring (.vctl(vctl), .band(band), .ring_clk(ring_clk), .frequency(frequency));
  initial begin
    band = 3'd0;
    vctl = 0.5;
    #10000;
    vctl = 0.6;
    repeat (40) begin
      #500;
      $display("%.9e", frequency);
    end
    $finish;
  end
endmodule
"""


def ring_step_response(tmp_path, time_constant, damping, share):
    """The model ring's frequency every 0.5 ns after vctl steps from 0.5 to 0.6 V, on a straight table."""
    values = {"RING_STEP": 20e-12, "RING_CONTROL_TIME_CONSTANT": time_constant, "RING_CONTROL_DAMPING": damping,
              "RING_CONTROL_FAST_SHARE": share, "RING_CONVERTER_DELAY": 150e-12, "START_VCTL": 0.5,
              **parameter_sets.table_values([0.0, 1.8], [[1.5e9, 1.2e9] for _ in range(8)])}
    parameter_sets.write_set(tmp_path / "koulock_parameters.svh", values, ["ring step test"])
    (tmp_path / "ring_top.sv").write_text(RING_STEP_TOP)
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-s", "ring_top", "-o", "ring.vvp", "ring_top.sv",
                    str(ROOT / "model" / "ring_model.sv")], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "ring.vvp"], cwd=tmp_path, capture_output=True, text=True)
    read = [float(line) for line in out.stdout.splitlines() if re.fullmatch(r"-?\d\.\d+e[+-]\d+", line.strip())]
    return out, np.array(read)


@pytest.mark.parametrize("damping", [0.3, 8.0])
def test_ring_model_lag_follows_the_second_order_step(tmp_path, damping):
    out, read = ring_step_response(tmp_path, 2e-9, damping, -0.3)
    assert out.returncode == 0, out.stdout + out.stderr
    # scipy's step starts at the first time it is given
    _, lagged = step_response(([1.0], [(2e-9 / (2 * damping)) ** 2, 2e-9, 1.0]), T=0.5e-9 * np.arange(41))
    lagged = lagged[1:]
    slope = (1.2e9 - 1.5e9) / 1.8
    expected = 1.5e9 + slope * (0.5 + 0.1 * (-0.3 + 1.3 * lagged))
    # within 2 % of the 16.7 MHz step
    assert read == pytest.approx(expected, abs=abs(slope) * 0.1 * 0.02)
    settled = 1.5e9 + slope * 0.6
    if damping < 1:
        # rings past the settled value, which a single pole never does
        assert read.min() < settled - abs(slope) * 0.1 * 0.2
    else:
        assert read.min() > settled - abs(slope) * 0.1 * 0.01


def test_ring_model_refuses_a_lag_without_damping(tmp_path):
    out, _ = ring_step_response(tmp_path, 2e-9, 0.0, -0.3)
    assert out.returncode != 0 or "fatal" in (out.stdout + out.stderr).lower()
