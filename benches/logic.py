"""Logic bench: koulock_logic closed around the real-number model (logic/bench/logic_bench.sv), one
Verilator run a case, and the logic's reset test (logic/bench/reset_test.sv) in Icarus.

Each parameter set of tests/cases is compiled once by Verilator with the model, the logic and the
bench. Each case runs on one set in a folder of its own and prints one verdict line, `case NAME pass`
or `case NAME fail: reason`. A case may run on several sets. A case that crashes or prints no verdict
counts as failed, and a set that does not compile fails the bench. The reset test checks unknown
values, which a two-state simulator has none of, so it stays in Icarus.
"""

import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import sim
from benches.sim import ROOT, SimulationError, run_counted

MODEL_FOLDER = ROOT / "model"
LOGIC_FOLDER = ROOT / "logic"
BENCH_SOURCE = LOGIC_FOLDER / "bench" / "logic_bench.sv"
RESET_SOURCE = LOGIC_FOLDER / "bench" / "reset_test.sv"
RESET_TOP = "reset_test"
CASES_FOLDER = ROOT / "tests" / "cases"
BENCH_TOP = "logic_bench"
PARAMETER_FILE = "koulock_parameters.svh"
BINARY = "logic_bench"
# two cores at most: two compiles or two cases side by side
WORKERS = 2
# Each compile runs one job.
COMPILE_JOBS = 1
VERILATOR_FLAGS = [
    "--binary", "--timing", "-j", str(COMPILE_JOBS),
    # No delay of the model or the bench is zero, and one that is stops the run.
    "--no-sched-zero-delay",
    # Verilator 5.046 splits and reorders an always block around its delayed assignments without
    # seeing what they read: the delay line's pulses then took the last period's tap delay.
    "-fno-split", "-fno-reorder",
    # -O1 takes three fifths of the compile time of the default -Os, and a case runs a fifth faster.
    "-MAKEFLAGS", "OPT_FAST=-O1",
]

# (case, parameter set), the longest first
CASES = [
    ("cold_start", "logic_ss_hot"),
    ("cold_start", "logic_ff_cold"),
    ("cold_start", "logic_tt"),
    ("wide_held_high", "logic_tt"),
    ("warm_reset_codes", "logic_tt"),
    ("out_of_band", "logic_out_of_band"),
    ("warm_reset_failed", "logic_out_of_band"),
    ("control_in_calibration", "logic_tt"),
    ("band_step_sweep_100", "logic_tt"),
    ("band_step_sweep_103", "logic_tt"),
    ("band_step_sweep_106", "logic_tt"),
    ("band_step_sweep_109", "logic_tt"),
    ("band_step_sweep_112", "logic_tt"),
    ("channel_changes", "logic_tt"),
    ("channel_changes", "logic_ss_hot"),
    ("channel_changes", "logic_ff_cold"),
    ("stopped_mon_clk", "logic_tt"),
    ("prescaler_slip", "logic_tt"),
    ("prescaler_slip", "logic_ss_hot"),
    ("prescaler_slip", "logic_ff_cold"),
    ("acquisition_stall", "logic_tt"),
    ("acquisition_stall", "logic_ss_hot"),
    ("acquisition_stall", "logic_ff_cold"),
    ("acquisition_stall_never", "logic_tt"),
    ("latch_recovery", "logic_tt"),
    ("latch_recovery", "logic_ss_hot"),
    ("latch_recovery", "logic_ff_cold"),
    ("wide_in_lock", "logic_tt"),
    ("warm_start", "logic_tt"),
    ("warm_start_quick", "logic_tt"),
    ("channel_three", "logic_tt"),
    ("reset_in_acquisition", "logic_tt"),
]

# Cases whose verdict judges the band and pump code that calibration stores
CALIBRATION_CASES = ("cold_start", "wide_held_high", "warm_reset_codes", "out_of_band", "warm_reset_failed",
                     "control_in_calibration")
CALIBRATION_PREFIX = "band_step_sweep_"

VERDICT = re.compile(r"^case (\S+) (pass|fail)(?::\s*(.*))?$")
RESET_FIGURE = re.compile(r"^\s*(reset_unknowns|reset_wrong)\s*=\s*(\d+)\s*$")


def log(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def verdict(text, name):
    """(passed, reason) of case name from a run's output. No verdict line, two verdicts or another
    case's verdict is a failure."""
    found = []
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            found.append(match.groups())
    if not found:
        return False, "no verdict"
    if len(found) > 1:
        return False, f"{len(found)} verdicts"
    case, result, reason = found[0]
    if case != name:
        return False, f"verdict of case {case}"
    if result == "pass":
        return True, ""
    return False, reason or "no reason given"


def label(name, parameter_set):
    """A case's name in the bench's output: the case and its parameter set."""
    return f"{name} on {parameter_set}"


def failures(results):
    """Cases failed, crashed or without a verdict, from (name, passed, reason) rows."""
    return sum(1 for _, passed, _ in results if not passed)


def calibration_failures(results):
    """Failures among the calibration cases, from (label, passed, reason) rows. A label that is not
    'case on set' raises."""
    count = 0
    for name, passed, _ in results:
        case, separator, parameter_set = name.partition(" on ")
        if not separator or not case or not parameter_set:
            raise SimulationError(f"case label {name!r} is not 'case on set'")
        if (case in CALIBRATION_CASES or case.startswith(CALIBRATION_PREFIX)) and not passed:
            count += 1
    return count


def reset_figures(text):
    """reset_unknowns and reset_wrong from the reset test's output. A missing or garbled line raises."""
    figures = {}
    for line in text.splitlines():
        if line.strip().startswith(("reset_unknowns", "reset_wrong")):
            match = RESET_FIGURE.match(line)
            if not match:
                raise SimulationError(f"garbled reset test line: {line.strip()!r}")
            if match.group(1) in figures:
                raise SimulationError(f"reset test prints {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
    for name in ("reset_unknowns", "reset_wrong"):
        if name not in figures:
            raise SimulationError(f"reset test printed no {name} line")
    return figures


def logic_sources():
    sources = sorted(str(path) for path in LOGIC_FOLDER.glob("*.sv"))
    if not (LOGIC_FOLDER / "koulock_logic.sv").is_file():
        raise SimulationError(f"missing {LOGIC_FOLDER / 'koulock_logic.sv'}")
    return sources


def compile_set(folder, parameter_set):
    """logic_bench against one parameter set, in folder; returns the compile's CPU seconds."""
    parameters = CASES_FOLDER / f"{parameter_set}.svh"
    if not parameters.is_file():
        raise SimulationError(f"missing parameter set {parameters}")
    models = sorted(str(path) for path in MODEL_FOLDER.glob("*.sv"))
    if not models:
        raise SimulationError(f"no model sources in {MODEL_FOLDER}")
    if not BENCH_SOURCE.is_file():
        raise SimulationError(f"missing {BENCH_SOURCE}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(parameters, folder / PARAMETER_FILE)
    shutil.rmtree(folder / "obj", ignore_errors=True)
    start = time.monotonic()
    code, cpu_s = run_counted(["verilator"] + VERILATOR_FLAGS + ["--Mdir", "obj", "-o", BINARY, "-I" + str(folder),
                                                                "--top-module", BENCH_TOP]
                              + models + logic_sources() + [str(BENCH_SOURCE)], folder, "verilator.log")
    if code != 0 or not (folder / "obj" / BINARY).is_file():
        raise SimulationError(f"verilator failed on {parameter_set} in {folder}:\n"
                              f"{(folder / 'verilator.log').read_text(errors='replace')[-2000:]}")
    log(f"compiled {parameter_set} ({cpu_s:.1f} CPU-s, {time.monotonic() - start:.1f} s)")
    return cpu_s


def case_result(text, code, name):
    """(passed, reason) of case name from its run's output and exit code. A run that exits non-zero
    fails whatever it printed."""
    passed, reason = verdict(text, name)
    if code != 0:
        return False, f"exit {code}" + (f", {reason}" if reason else "")
    return passed, reason


def run_case(folder, name, parameter_set):
    """One case on one set in its own folder: (label, passed, reason, cpu_s)."""
    case_folder = folder / "cases" / parameter_set / name
    case_folder.mkdir(parents=True, exist_ok=True)
    code, cpu_s = run_counted([str(folder / parameter_set / "obj" / BINARY), f"+case={name}"], case_folder,
                              "run.log")
    with sim.CPU_LOCK:
        sim.CPU_SECONDS[0] += cpu_s
    text = (case_folder / "run.log").read_text(errors="replace")
    passed, reason = case_result(text, code, name)
    word = "pass" if passed else f"fail: {reason}"
    log(f"case {label(name, parameter_set)} {word} ({cpu_s:.1f} CPU-s)")
    return label(name, parameter_set), passed, reason, cpu_s


def reset_test(folder):
    """The logic's reset test built and run here: its two figures."""
    if not RESET_SOURCE.is_file():
        raise SimulationError(f"missing {RESET_SOURCE}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "reset_test.vvp").unlink(missing_ok=True)
    code, compile_cpu = run_counted(["iverilog", "-g2012", "-s", RESET_TOP, "-o", "reset_test.vvp"] + logic_sources()
                                    + [str(RESET_SOURCE)], folder, "iverilog.log")
    if code != 0:
        raise SimulationError(f"iverilog failed in {folder}:\n{(folder / 'iverilog.log').read_text()[-2000:]}")
    code, run_cpu = run_counted(["vvp", "-n", "reset_test.vvp"], folder, "vvp.log")
    with sim.CPU_LOCK:
        sim.CPU_SECONDS[0] += compile_cpu + run_cpu
    text = (folder / "vvp.log").read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"reset test failed (exit {code}) in {folder}:\n{text[-2000:]}")
    return reset_figures(text)


def main(corner_name):
    # The logic bench simulates no transistor corner: corner_name is not used.
    folder = ROOT / "build" / "bench" / "logic"
    sets = sorted({parameter_set for _, parameter_set in CASES})
    with ThreadPoolExecutor(WORKERS) as pool:
        compiles = list(pool.map(lambda parameter_set: compile_set(folder / parameter_set, parameter_set), sets))
        with sim.CPU_LOCK:
            sim.CPU_SECONDS[0] += sum(compiles)
        results = list(pool.map(lambda case: run_case(folder, *case), CASES))
    rows = [(name, passed, reason) for name, passed, reason, _ in results]
    missed = [name for name, passed, _ in rows if not passed]
    log(f"{len(sets)} sets compiled, {sum(compiles):.0f} CPU-s")
    log(f"{len(rows) - len(missed)} of {len(rows)} cases pass, {sum(r[3] for r in results):.0f} CPU-s"
        + (f", missed: {', '.join(missed)}" if missed else ""))
    reset = reset_test(folder / "reset")
    log(f"reset test: reset_unknowns {reset['reset_unknowns']}, reset_wrong {reset['reset_wrong']}")
    return {"failures": failures(rows), "cases": len(rows), "calibration_failures": calibration_failures(rows),
            "reset_unknowns": reset["reset_unknowns"],
            "reset_wrong": reset["reset_wrong"]}
