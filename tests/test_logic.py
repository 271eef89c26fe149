import pytest

from benches import logic
from benches.sim import SimulationError


# Verdicts

def test_known_case_list():
    names = [name for name, _ in logic.CASES]
    assert len(logic.CASES) == len(set(logic.CASES))
    for name in ("cold_start", "warm_start", "channel_changes", "out_of_band", "wide_held_high", "channel_three",
                 "reset_in_acquisition", "stopped_mon_clk", "prescaler_slip", "acquisition_stall",
                 "acquisition_stall_never", "wide_in_lock", "warm_reset_codes", "warm_reset_failed",
                 "control_in_calibration", "latch_recovery", "warm_start_quick"):
        assert name in names
    assert sum(name.startswith("band_step_sweep_") for name in names) >= 5
    assert ("out_of_band", "logic_out_of_band") in logic.CASES
    assert ("warm_reset_failed", "logic_out_of_band") in logic.CASES
    # cold start and calibration of every channel on each corner's set
    for parameter_set in ("logic_tt", "logic_ss_hot", "logic_ff_cold"):
        assert ("cold_start", parameter_set) in logic.CASES
    for _, parameter_set in logic.CASES:
        assert (logic.CASES_FOLDER / f"{parameter_set}.svh").is_file()


def test_pass_and_fail_lines():
    text = "note cold_start: channel 0: band 0\ncase cold_start pass\nlogic_bench.sv:1: $finish called\n"
    assert logic.verdict(text, "cold_start") == (True, "")
    passed, reason = logic.verdict("case out_of_band fail: cal_fail 000, expected 001\n", "out_of_band")
    assert not passed and reason == "cal_fail 000, expected 001"


def test_missing_verdict_is_a_failure():
    assert logic.verdict("note warm_start: locked\n", "warm_start") == (False, "no verdict")
    assert not logic.verdict("", "warm_start")[0]


def test_wrong_or_doubled_verdict_is_a_failure():
    assert not logic.verdict("case warm_start pass\n", "cold_start")[0]
    assert not logic.verdict("case warm_start pass\ncase warm_start pass\n", "warm_start")[0]
    assert not logic.verdict("case warm_start passed\n", "warm_start")[0]


def test_failures_count_every_miss():
    rows = [("a", True, ""), ("b", False, "no verdict"), ("c", False, "vvp exit 1"), ("d", True, "")]
    assert logic.failures(rows) == 2
    assert logic.failures(list(reversed(rows))) == 2
    assert logic.failures([]) == 0


# Reset test

def test_reset_figures_known_answer():
    text = "check start warm 0: ok\nreset_unknowns = 0\nreset_wrong = 3\n"
    assert logic.reset_figures(text) == {"reset_unknowns": 0, "reset_wrong": 3}
    assert logic.reset_figures("reset_wrong = 0\nreset_unknowns = 12\n") == {"reset_unknowns": 12,
                                                                             "reset_wrong": 0}


def test_garbled_reset_line_raises():
    with pytest.raises(SimulationError):
        logic.reset_figures("reset_unknowns = many\nreset_wrong = 0\n")
    with pytest.raises(SimulationError):
        logic.reset_figures("reset_unknowns = -1\nreset_wrong = 0\n")


def test_missing_reset_line_raises():
    with pytest.raises(SimulationError):
        logic.reset_figures("reset_wrong = 0\n")
    with pytest.raises(SimulationError):
        logic.reset_figures("")
    with pytest.raises(SimulationError):
        logic.reset_figures("reset_unknowns = 0\nreset_unknowns = 0\nreset_wrong = 0\n")


def test_every_case_is_dispatched_by_the_bench():
    text = logic.BENCH_SOURCE.read_text()
    for name, _ in logic.CASES:
        if name.startswith("band_step_sweep_"):
            continue
        assert f'case_name == "{name}"' in text, name
    assert "band_step_sweep_%d" in text


def test_label_names_case_and_set():
    assert logic.label("cold_start", "logic_ss_hot") == "cold_start on logic_ss_hot"
    assert logic.label("cold_start", "logic_tt") != logic.label("cold_start", "logic_ff_cold")


def test_calibration_failures_count_only_calibration_cases():
    rows = [("cold_start on logic_tt", False, "band"), ("prescaler_slip on logic_tt", False, "wide"),
            ("band_step_sweep_106 on logic_tt", False, "band"), ("warm_start on logic_tt", True, ""),
            ("out_of_band on logic_out_of_band", True, "")]
    assert logic.calibration_failures(rows) == 2
    assert logic.calibration_failures(list(reversed(rows))) == 2
    assert logic.calibration_failures([("cold_start on logic_ff_cold", True, "")]) == 0
    names = {name for name, _ in logic.CASES}
    assert set(logic.CALIBRATION_CASES) <= names
    assert any(name.startswith(logic.CALIBRATION_PREFIX) for name in names)


def test_garbled_case_label_raises():
    with pytest.raises(SimulationError):
        logic.calibration_failures([("cold_start", False, "band")])
    with pytest.raises(SimulationError):
        logic.calibration_failures([(" on logic_tt", False, "band")])


# Runs and compiles

def test_exit_code_overrides_a_pass():
    text = "note warm_start: locked\ncase warm_start pass\n- logic_bench.sv:1070: Verilog $finish\n"
    assert logic.case_result(text, 0, "warm_start") == (True, "")
    passed, reason = logic.case_result(text, 1, "warm_start")
    assert not passed and reason.startswith("exit 1")
    passed, reason = logic.case_result("%Error: logic_bench.sv:50: Assertion failed\n", 134, "warm_start")
    assert not passed and "exit 134" in reason and "no verdict" in reason
    assert logic.case_result("note warm_start: locked\n", 0, "warm_start") == (False, "no verdict")


def test_compile_failure_raises(tmp_path, monkeypatch):
    broken = tmp_path / "logic_bench.sv"
    broken.write_text("module logic_bench;\n  initial begin\n    $display(\"case x pass\")\nendmodule\n")
    monkeypatch.setattr(logic, "BENCH_SOURCE", broken)
    with pytest.raises(SimulationError, match="verilator failed"):
        logic.compile_set(tmp_path / "logic_tt", "logic_tt")


def test_missing_compiler_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="missing tool"):
        logic.compile_set(tmp_path / "logic_tt", "logic_tt")


def test_missing_parameter_set_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing parameter set"):
        logic.compile_set(tmp_path / "nokit", "nokit")


def test_compile_flags():
    flags = " ".join(logic.VERILATOR_FLAGS)
    assert "--binary" in flags and "--timing" in flags
    assert "-march=native" not in flags
    jobs = logic.VERILATOR_FLAGS[logic.VERILATOR_FLAGS.index("-j") + 1]
    assert 1 <= int(jobs) <= 2
    assert logic.WORKERS * int(jobs) <= 2
