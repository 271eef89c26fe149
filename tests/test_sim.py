import pytest

from benches import sim
from benches.sim import SimulationError, program_slots, run_counted


def test_run_counted_returns_the_exit_code_and_keeps_the_output(tmp_path):
    code, cpu_s = run_counted(["sh", "-c", "echo written; exit 3"], tmp_path, "child.log")
    assert code == 3
    assert cpu_s >= 0
    assert (tmp_path / "child.log").read_text() == "written\n"


def test_run_counted_fails_on_a_missing_tool(tmp_path):
    with pytest.raises(SimulationError):
        run_counted(["no_such_tool_here"], tmp_path, "child.log")


def test_a_bench_under_signoff_runs_one_program_at_a_time():
    assert program_slots(True, 8) == 1
    assert program_slots(True, 1) == 1


def test_a_bench_alone_runs_a_program_a_core():
    assert program_slots(False, 8) == 8
    assert program_slots(False, 2) == 2
    assert program_slots(False, None) == 1


def bench_counting_simulations(tmp_path, monkeypatch):
    from benches import sim
    monkeypatch.setattr(sim, "under_signoff", lambda: False)
    monkeypatch.setattr(sim, "ROOT", tmp_path)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    (tmp_path / "build" / "netlist" / "cell.spice").write_text("* cell\n")
    bench = sim.Bench("fake", ["cell"], corner_name="tt")
    made = []

    def simulate(tag, body, title, klu):
        made.append(tag)
        return sim.Run(tag, tmp_path / tag, "", {}, 2.5, 3.0)

    monkeypatch.setattr(bench, "simulate", simulate)
    return bench, made


def test_a_deck_run_again_under_another_tag_is_not_simulated_again(tmp_path, monkeypatch):
    bench, made = bench_counting_simulations(tmp_path, monkeypatch)
    first = bench.run("calibration_500mhz", "v1 a 0 1")
    again = bench.run("calibration_750mhz", "v1 a 0 1")
    assert made == ["calibration_500mhz"]
    assert first.cpu_s == 2.5
    assert again.cpu_s == 0.0
    assert again.folder == first.folder


def test_different_decks_are_each_simulated(tmp_path, monkeypatch):
    bench, made = bench_counting_simulations(tmp_path, monkeypatch)
    bench.run("a", "v1 a 0 1")
    bench.run("b", "v1 a 0 2")
    bench.run("c", "v1 a 0 1", klu=False)
    assert made == ["a", "b", "c"]


def test_crossings_are_corners_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    slow = sim.current_corner("slow_cold")
    assert (slow.process, slow.vdd, slow.temp, slow.res) == ("ss", 1.71, -40.0, "high")
    fast = sim.current_corner("fast_hot")
    assert (fast.process, fast.vdd, fast.temp, fast.res) == ("ff", 1.71, 125.0, "low")
    assert sim.current_corner("slow_hot_low_passives").res == "low"
    assert sim.current_corner("fast_cold_high_passives").cap == "high"
    assert sim.current_corner("ss_hot").res == "high"
    with pytest.raises(sim.SimulationError):
        sim.current_corner("nokit_corner")
