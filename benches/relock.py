"""The logic closed around the real-number model: relock after each channel change, and the
frequency monitor in lock and at a 1 % offset. The model bench runs it on its corner's parameter set.

benches/model_logic/relock_bench.sv is compiled once with the model and the logic and run four times,
two at a time: the six channel changes in sequence, and the monitor on each channel.
Each run writes plain records, one a line, to its folder's records.txt:

| Record | Fields | Meaning |
|---|---|---|
| control | cycle, channel | a control write, taken at the reference edge of that cycle |
| frequency | cycle, Hz | the ring's mean frequency from that cycle's rising reference edge to the next |
| locked | cycle, 0 or 1 | locked changed |
| count | channel, count, out_of_window, locked | a monitor count read in lock, with the flag and status bits |
| offset | channel, high or low, ratio, count, out_of_window, locked | the same with the ring 1 % off, and its measured ratio to N times the reference |
| end | cycle | the run came to its end |

A change's relock time runs from its control write to the start of the first reference cycle
after which every cycle's mean frequency stays within 0.1 % of N times the reference until the next
write. The bench holds each change CHANGE_CYCLES long, and a change that is not within 0.1 % for
its last STAY_CYCLES has not settled: the measurement fails.
"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from benches import sim
from benches.measure import MeasurementError
from benches.sim import ROOT, SimulationError, run_counted

MODEL_FOLDER = ROOT / "model"
LOGIC_FOLDER = ROOT / "logic"
BENCH_SOURCE = ROOT / "benches" / "model_logic" / "relock_bench.sv"
BENCH_TOP = "relock_bench"
PARAMETER_FILE = "koulock_parameters.svh"
RECORDS = "records.txt"
# two cores at most
WORKERS = 2

REFERENCE_HZ = 31.25e6
CHANNELS = (16, 24, 32)
# the six changes, in the order the bench makes them from channel 0
CHANGES = ((0, 1), (1, 2), (2, 0), (0, 2), (2, 1), (1, 0))
TOLERANCE = 1e-3
# The bench's record of a change, and the share of it that must stay within 0.1 % at its end.
CHANGE_CYCLES = 300
STAY_CYCLES = 128
OFFSET = 0.01
# The measured offset must lie within 2 % of 1 %.
OFFSET_TOLERANCE = 2e-4
SIDES = ("high", "low")

FIELDS = {
    "control": (int, int),
    "frequency": (int, float),
    "locked": (int, int),
    "count": (int, int, int, int),
    "offset": (int, str, float, int, int, int),
    "end": (int,),
}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# Records

@dataclass
class Records:
    controls: list = field(default_factory=list)
    frequencies: dict = field(default_factory=dict)
    locked: list = field(default_factory=list)
    counts: list = field(default_factory=list)
    offsets: list = field(default_factory=list)
    end: int | None = None


def value_of(kind, text):
    if kind is str:
        return text
    if kind is int:
        if not re.fullmatch(r"[-+]?\d+", text):
            raise ValueError(text)
        return int(text)
    if not NUMBER.match(text):
        raise ValueError(text)
    return float(text)


def flag(value, where):
    if value not in (0, 1):
        raise MeasurementError(f"{where}: a flag reads {value}, not 0 or 1")
    return value


def channel_of(value, where):
    if value not in range(len(CHANNELS)):
        raise MeasurementError(f"{where}: no channel {value}")
    return value


def read_records(text, source="records"):
    """Records of one run from its text. An unknown, short, long or unreadable line, a line after
    end, a cycle recorded twice or a missing end fails."""
    records = Records()
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}"
        words = line.split()
        if not words:
            continue
        kind = words[0]
        if kind not in FIELDS:
            raise MeasurementError(f"{where}: unknown record {line.strip()!r}")
        if records.end is not None:
            raise MeasurementError(f"{where}: a record after the end")
        types = FIELDS[kind]
        if len(words) - 1 != len(types):
            raise MeasurementError(f"{where}: {kind} needs {len(types)} fields, got {line.strip()!r}")
        try:
            values = [value_of(t, w) for t, w in zip(types, words[1:])]
        except ValueError as err:
            raise MeasurementError(f"{where}: garbled field {err} in {line.strip()!r}") from err
        if kind == "control":
            records.controls.append((values[0], channel_of(values[1], where)))
        elif kind == "frequency":
            if values[0] in records.frequencies:
                raise MeasurementError(f"{where}: cycle {values[0]} recorded twice")
            if not values[1] > 0:
                raise MeasurementError(f"{where}: frequency {values[1]} Hz")
            records.frequencies[values[0]] = values[1]
        elif kind == "locked":
            records.locked.append((values[0], flag(values[1], where)))
        elif kind == "count":
            records.counts.append((channel_of(values[0], where), values[1], flag(values[2], where),
                                   flag(values[3], where)))
        elif kind == "offset":
            if values[1] not in SIDES:
                raise MeasurementError(f"{where}: offset side {values[1]!r}, not high or low")
            records.offsets.append((channel_of(values[0], where), values[1], values[2], values[3],
                                    flag(values[4], where), flag(values[5], where)))
        else:
            records.end = values[0]
    if records.end is None:
        raise MeasurementError(f"{source}: no end record, the run stopped early")
    return records


# Relock

@dataclass
class Relock:
    start: int
    to: int
    seconds: float
    locked_seconds: float | None


def relock_times(records):
    """Each change's relock time, in the order of CHANGES."""
    if [to for _, to in records.controls] != [to for _, to in CHANGES]:
        raise MeasurementError(f"control writes to channels {[c for _, c in records.controls]}, expected "
                               f"{[to for _, to in CHANGES]}")
    writes = [cycle for cycle, _ in records.controls]
    if any(b <= a for a, b in zip(writes, writes[1:])) or not records.end > writes[-1]:
        raise MeasurementError(f"control writes at cycles {writes} and the end at {records.end} do not rise")
    bounds = writes[1:] + [records.end]
    results = []
    for (start, to), write, bound in zip(CHANGES, writes, bounds):
        missing = [k for k in range(write, bound) if k not in records.frequencies]
        if missing:
            raise MeasurementError(f"change {start} to {to}: no frequency record of cycle {missing[0]}"
                                   + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
        target = CHANNELS[to] * REFERENCE_HZ
        settled = write
        for k in range(write, bound):
            if abs(records.frequencies[k] / target - 1) > TOLERANCE:
                settled = k + 1
        if bound - settled < STAY_CYCLES:
            raise MeasurementError(f"change {start} to {to} never settles: within 0.1 % over the last "
                                   f"{bound - settled} of its {bound - write} cycles, {STAY_CYCLES} needed")
        rises = [cycle for cycle, value in records.locked if value == 1 and write <= cycle < bound]
        locked = (rises[0] - write) / REFERENCE_HZ if rises else None
        results.append(Relock(start, to, (settled - write) / REFERENCE_HZ, locked))
    return results


def slowest(relocks):
    """Index and time in seconds of the slowest change."""
    if not relocks:
        raise MeasurementError("no relock times")
    index = max(range(len(relocks)), key=lambda k: relocks[k].seconds)
    return index, relocks[index].seconds


def relock_figures(relocks):
    """relock_us, the worst of six, and relock_us_A_B of each change."""
    _, worst = slowest(relocks)
    figures = {"relock_us": worst * 1e6}
    for relock in relocks:
        figures[f"relock_us_{relock.start}_{relock.to}"] = relock.seconds * 1e6
    return figures


# Monitor

@dataclass
class Monitor:
    channel: int
    counts: list
    lock_flag: int
    offset_flags: dict
    offset_counts: dict
    offset_ratios: dict


def monitor_of(records, channel):
    """The monitor's figures of one channel's run. A flag is out_of_window set or locked low."""
    counts = [row for row in records.counts if row[0] == channel]
    if not counts or len(counts) != len(records.counts):
        raise MeasurementError(f"channel {channel}'s run read {len(counts)} counts of its own and "
                               f"{len(records.counts) - len(counts)} of other channels")
    offsets = {}
    for row in records.offsets:
        if row[0] != channel or row[1] in offsets:
            raise MeasurementError(f"channel {channel}'s run holds an offset record of channel {row[0]}, {row[1]}, "
                                   "from another channel or twice")
        offsets[row[1]] = row
    if set(offsets) != set(SIDES):
        raise MeasurementError(f"channel {channel}'s run has offsets {sorted(offsets)}, not high and low")
    for side, expected in (("high", 1 + OFFSET), ("low", 1 - OFFSET)):
        ratio = offsets[side][2]
        if abs(ratio - expected) > OFFSET_TOLERANCE:
            raise MeasurementError(f"channel {channel}: the {side} offset put the ring at {ratio:.6f} of its "
                                   f"frequency, not {expected:.2f}")
    return Monitor(
        channel=channel,
        counts=[count for _, count, _, _ in counts],
        lock_flag=int(any(out or not locked for _, _, out, locked in counts)),
        offset_flags={side: int(offsets[side][4] or not offsets[side][5]) for side in SIDES},
        offset_counts={side: offsets[side][3] for side in SIDES},
        offset_ratios={side: offsets[side][2] for side in SIDES})


# Runs

def sources():
    models = sorted(str(path) for path in MODEL_FOLDER.glob("*.sv"))
    logic = sorted(str(path) for path in LOGIC_FOLDER.glob("*.sv"))
    for name, found in (("model", models), ("logic", logic)):
        if not found:
            raise SimulationError(f"no {name} sources")
    if not BENCH_SOURCE.is_file():
        raise SimulationError(f"missing {BENCH_SOURCE}")
    return models + logic + [str(BENCH_SOURCE)]


def compile_bench(folder):
    """relock_bench against the set in folder; returns the compile's CPU seconds."""
    if not (folder / PARAMETER_FILE).is_file():
        raise SimulationError(f"missing parameter set {folder / PARAMETER_FILE}")
    (folder / "relock.vvp").unlink(missing_ok=True)
    code, cpu_s = run_counted(["iverilog", "-g2012", "-I", str(folder), "-s", BENCH_TOP, "-o", "relock.vvp"]
                              + sources(), folder, "iverilog.log")
    if code != 0 or not (folder / "relock.vvp").is_file():
        raise SimulationError(f"iverilog failed in {folder}:\n{(folder / 'iverilog.log').read_text()[-2000:]}")
    return cpu_s


def code_arguments(codes):
    """+bandC= and +codeC= of each channel's (band, pump code)."""
    if len(codes) != len(CHANNELS):
        raise SimulationError(f"need a band and code for each of {len(CHANNELS)} channels, got {codes}")
    arguments = []
    for channel, (band, code) in enumerate(codes):
        if band not in range(8) or code not in range(128):
            raise SimulationError(f"channel {channel}: band {band} or code {code} out of range")
        arguments += [f"+band{channel}={band}", f"+code{channel}={code}"]
    return arguments


def run_case(folder, name, arguments):
    """One run in its own folder: its records and CPU seconds. A run that fails or stops on a bound raises."""
    case_folder = folder / name
    case_folder.mkdir(parents=True, exist_ok=True)
    (case_folder / RECORDS).unlink(missing_ok=True)
    code, cpu_s = run_counted(["vvp", "-n", str(folder / "relock.vvp")] + arguments, case_folder, "vvp.log")
    with sim.CPU_LOCK:
        sim.CPU_SECONDS[0] += cpu_s
    text = (case_folder / "vvp.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.startswith("error:")]
    if code != 0 or errors:
        raise SimulationError(f"relock bench {name} failed (exit {code}) in {case_folder}: "
                              + ("; ".join(errors) or text[-1000:]))
    path = case_folder / RECORDS
    if not path.is_file():
        raise SimulationError(f"relock bench {name} wrote no {path}")
    log(f"logic around the model, {name}: {cpu_s:.1f} CPU-s")
    return read_records(path.read_text(), str(path)), cpu_s


def run(folder, codes):
    """Relocks and monitors on the set in folder/koulock_parameters.svh with each channel's codes."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compile_cpu = compile_bench(folder)
    with sim.CPU_LOCK:
        sim.CPU_SECONDS[0] += compile_cpu
    common = code_arguments(codes)
    # the longest first
    cases = [(f"monitor_channel{c}", ["+case=monitor", f"+channel={c}"]) for c in range(len(CHANNELS))]
    cases.append(("relock", ["+case=relock"]))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda case: run_case(folder, case[0], case[1] + common), cases))
    monitors = [monitor_of(records, c) for c, (records, _) in enumerate(results[:len(CHANNELS)])]
    relocks = relock_times(results[-1][0])
    cpu_s = compile_cpu + sum(cpu for _, cpu in results)
    return relocks, monitors, cpu_s
