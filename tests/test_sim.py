import pytest

from benches.sim import SimulationError, run_counted


def test_run_counted_returns_the_exit_code_and_keeps_the_output(tmp_path):
    code, cpu_s = run_counted(["sh", "-c", "echo written; exit 3"], tmp_path, "child.log")
    assert code == 3
    assert cpu_s >= 0
    assert (tmp_path / "child.log").read_text() == "written\n"


def test_run_counted_fails_on_a_missing_tool(tmp_path):
    with pytest.raises(SimulationError):
        run_counted(["no_such_tool_here"], tmp_path, "child.log")
