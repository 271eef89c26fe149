import pathlib

import pytest

from benches import drawn_cell
from benches.measure import MeasurementError

CASE = pathlib.Path(__file__).parent / "cases" / "drawn_cell" / "extracted.spice"


def test_net_capacitance_of_a_known_cell():
    ports, totals = drawn_cell.net_capacitance(CASE.read_text())
    assert ports == ["outp", "outn", "vss"]
    # outp: 2 to vss, 0.5 to outn, 1.5 to tail on a continued line; the capacitor after .ends is not the cell's
    assert totals["outp"] == pytest.approx(4e-15)
    assert totals["outn"] == pytest.approx(3.5e-15)
    assert totals["tail"] == pytest.approx(5.5e-15)
    assert totals["vss"] == pytest.approx(9e-15)


def test_parasitics_in_port_order_then_the_tail(tmp_path):
    path = tmp_path / "delay_cell.spice"
    path.write_text(CASE.read_text())
    parasitics = drawn_cell.cell_parasitics(path)
    assert list(parasitics) == ["outp", "outn", "vss", "tail"]
    assert parasitics["outp"] == pytest.approx(4.0)
    assert parasitics["tail"] == pytest.approx(5.5)


def test_spice_values_with_and_without_a_scale():
    assert drawn_cell.spice_value("15f") == pytest.approx(15e-15)
    assert drawn_cell.spice_value("1.2e-15") == pytest.approx(1.2e-15)
    assert drawn_cell.spice_value("2p") == pytest.approx(2e-12)
    with pytest.raises(MeasurementError):
        drawn_cell.spice_value("2x")
    with pytest.raises(MeasurementError):
        drawn_cell.spice_value("f15")


def test_garbled_or_missing_netlists_fail(tmp_path):
    text = CASE.read_text()
    with pytest.raises(MeasurementError):
        drawn_cell.net_capacitance(text.replace("C2 outn vss 3e-15", "C2 outn vss"))
    with pytest.raises(MeasurementError):
        drawn_cell.net_capacitance(text.replace("3e-15", "three"))
    with pytest.raises(MeasurementError):
        drawn_cell.net_capacitance(text.replace(".subckt delay_cell", ".subckt other_cell"))
    with pytest.raises(MeasurementError):
        drawn_cell.net_capacitance("")
    with pytest.raises(MeasurementError):
        drawn_cell.net_capacitance(".subckt delay_cell a b\nX0 a b c d nfet\n.ends\n")
    with pytest.raises(MeasurementError):
        drawn_cell.cell_parasitics(tmp_path / "missing.spice")


def test_ratio_is_extracted_over_schematic_in_either_order():
    assert drawn_cell.frequency_ratio(800e6, 1000e6) == pytest.approx(0.8)
    assert drawn_cell.frequency_ratio(1000e6, 800e6) == pytest.approx(1.25)


def test_ratio_refuses_a_stopped_or_missing_frequency():
    for extracted, schematic in ((0.0, 1e9), (1e9, 0.0), (-1e9, 1e9), (float("nan"), 1e9), (None, 1e9), (True, 1e9)):
        with pytest.raises(MeasurementError):
            drawn_cell.frequency_ratio(extracted, schematic)


def test_points_reach_both_window_ends_and_ground_at_ff_cold():
    low, high = 0.45, 1.89 - 0.65
    points = drawn_cell.corner_points("ff_cold", 1.89)
    assert (0, low) in points and (0, round(high, 4)) in points
    assert (7, low) in points and (7, round(high, 4)) in points
    assert (7, 0.0) in points
    assert (7, 0.0) not in drawn_cell.corner_points("tt", 1.8)


NETLIST = """.subckt delay_cell outp outn vdd
XMDP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1.2 nf=1 ad='W*0.29' as='W*0.29'
+ nrs='0.29/W' mult=1 m=1
XMFP outp vbpb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5
+ W=6.58 nf=1 ad='W*0.29'
XMINP outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=76 nf=1
.ends
"""


def test_scaled_netlist_widens_only_the_named_devices():
    text = drawn_cell.scaled_netlist(NETLIST, ("MDP", "MFP"), 1.1)
    assert "L=0.5 W=1.32 nf=1 ad='W*0.29'" in text
    # a width on a continued line belongs to the device above it
    assert "+ W=7.238 nf=1" in text
    assert "L=0.3 W=76 nf=1" in text
    assert drawn_cell.scaled_netlist(NETLIST, ("MINP",), 0.5).count("W=38 ") == 1


def test_scaled_netlist_refuses_a_missing_device_or_a_bad_scale():
    with pytest.raises(MeasurementError):
        drawn_cell.scaled_netlist(NETLIST, ("MDP", "MS0P"), 1.1)
    for scale in (0, -1.0, float("nan")):
        with pytest.raises(MeasurementError):
            drawn_cell.scaled_netlist(NETLIST, ("MDP",), scale)
