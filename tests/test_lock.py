from benches import lock

LOG = """loop: line control at lock 0.3961 V, 87 CPU s
settling: settling: 1.000 us, drift 0.27 ps a cycle, mean -21.6 ps, narrow, 509 CPU s

loop: transistor run: phase error [-200.3 -134.
    5.8] ps
locked = 1
static_phase_ps = 21.642
power_mw = 10.3506
handover_us = 0.348165
power_mw = 10.5
"""


def test_stage_lines_leave_out_the_figures_and_blank_lines():
    lines = lock.stage_lines(LOG)
    assert lines[0] == "loop: line control at lock 0.3961 V, 87 CPU s"
    assert lines[-1] == "    5.8] ps"
    assert len(lines) == 4 and not any(" = " in line for line in lines)


def test_figures_take_the_last_value():
    values = lock.figures(LOG)
    assert values["locked"] == 1 and values["static_phase_ps"] == 21.642
    assert values["power_mw"] == 10.5


def test_summary_says_what_is_missing():
    lines = lock.summary(lock.figures(LOG))
    assert "  static phase error at rest, ps: 21.6" in lines
    assert "  handover, us: 0.348" in lines
    assert "  wide PFD duty in narrow lock, %: not printed" in lines
    assert lock.summary({}) == [f"  {label}: not printed" for _, label, _ in lock.SUMMARY]


def test_runs_started_counts_folders_only(tmp_path):
    assert lock.runs_started(tmp_path / "missing") == 0
    (tmp_path / "settling").mkdir()
    (tmp_path / "transistor").mkdir()
    (tmp_path / "command.log").write_text("loop: line\n")
    assert lock.runs_started(tmp_path) == 2
