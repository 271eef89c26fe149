import pytest

from benches import extraction
from benches.extraction import ExtractionError

RING = """* ring_oscillator, extracted by Magic
.subckt ring_oscillator a b vdd vss
X0 vss g tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=10 as=2 ps=20 w=9.63 l=0.3
X1 tail g vss vss sky130_fd_pr__nfet_01v8_lvt ad=3 pd=30 as=4 ps=40 w=9.63 l=0.3
X2 vss g tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.5k pd=10 as=2
+ ps=20 w=9.63 l=0.3
X3 vss vdd tail vss sky130_fd_pr__nfet_01v8_lvt ad=1 pd=10 as=2 ps=20 w=9.63 l=0.3
X4 a b vss sky130_fd_pr__res_high_po_0p35 l=12.3
C0 tail vss 4.5f
.ends
"""


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("Xmerged")]


def test_fingers_on_the_same_nets_become_one_device_with_their_sums():
    text, before, after = extraction.merged(RING.replace("ad=1.5k", "ad=1.5"))
    assert (before, after) == (4, 2)
    first, second = device_lines(text)
    # X0 and X2 have drain and source the other way round from X1: their areas swap with them
    assert first.startswith("Xmerged0 tail g vss vss sky130_fd_pr__nfet_01v8_lvt ")
    assert "ad=2.33333333 as=2.16666667 pd=23.3333333 ps=20 " in first
    assert first.endswith("w=9.63 l=0.3 m=3")
    assert second.startswith("Xmerged1 tail vdd vss vss ") and second.endswith("m=1")
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=12.3" in text
    assert "C0 tail vss 4.5f" in text and text.splitlines()[0] == "* ring_oscillator, extracted by Magic"


def test_suffixes_scale():
    assert extraction.number("1.5k") == 1500
    assert extraction.number("2meg") == 2e6
    assert extraction.number("3f") == pytest.approx(3e-15)
    assert extraction.number("4e-3") == 4e-3
    text, _, _ = extraction.merged(RING)
    assert "as=501.666667" in device_lines(text)[0]


def test_garbled_netlists_fail():
    with pytest.raises(ExtractionError):
        extraction.merged(RING.replace("pd=10 as=2 ps=20 w=9.63", "pd=10 as ps=20 w=9.63", 1))
    with pytest.raises(ExtractionError):
        extraction.merged(RING.replace(".ends", ""))
    with pytest.raises(ExtractionError):
        extraction.merged(RING.replace("l=0.3\n", "l=0.3 m=2\n", 1))
    with pytest.raises(ExtractionError):
        extraction.merged(RING.replace("ad=1.5k", "ad=1.5x"))
    with pytest.raises(ExtractionError):
        extraction.merged(RING.replace(" ps=20 w=9.63 l=0.3\nX1", " ps=20 l=0.3\nX1", 1))


def test_the_command_refuses_a_netlist_without_transistors(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty a\nR1 a 0 1k\n.ends\n")
    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert extraction.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    source.write_text(RING)
    assert extraction.main([str(source), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text().startswith("* empty.spice with parallel fingers merged")
