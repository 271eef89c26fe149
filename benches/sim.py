"""Deck assembly and ngspice runs for the koulock benches.

Under signoff the header, the cell netlist and the run folder come from its
SIGNOFF_* variables. Outside it (make bench-NAME) the same decks run on a header
written here for the chosen corner, on the netlists in build/netlist, and on the
drawn cells' extractions in build/extracted (make extract), as signoff has them.
"""

import dataclasses
import os
import pathlib
import re
import subprocess
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "koulock.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined"
DECKS = ROOT / "benches" / "decks"
# cells with a layout key in signoff/koulock.toml, simulated from their extraction with merged fingers
DRAWN_CELLS = ("ring_oscillator",)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    pass


# CPU seconds of every ngspice run of this process, printed by the runner as cpu_s
CPU_SECONDS = [0.0]
# Benches run ngspice from several threads, and += on the total is not atomic.
CPU_LOCK = threading.Lock()


def deck(name: str, **params) -> str:
    """Deck body benches/decks/NAME.sp with a .param line for each keyword.

    Every .param that the file declares as a default (a line '.param NAME=...') must be given,
    so a bench never runs on a default it did not choose.
    """
    path = DECKS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"missing deck {path}")
    text = path.read_text()
    declared = set(re.findall(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=", text, re.MULTILINE | re.IGNORECASE))
    missing = sorted(declared - set(params))
    if missing:
        raise SimulationError(f"deck {name} needs {', '.join(missing)}")
    lines = [f"* deck {name}"]
    for key, value in params.items():
        lines.append(f".param {key}={value:.10g}" if isinstance(value, (int, float)) else f".param {key}={value}")
    # The file's own defaults come after the bench's values, which ngspice keeps as the first definition.
    body = re.sub(r"^(\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=.*)$",
                  lambda m: "* default given by the bench: " + m.group(1) if m.group(2) in params else m.group(1),
                  text, flags=re.MULTILINE | re.IGNORECASE)
    return "\n".join(lines) + "\n" + body


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    seed: int | None = None


# Crossings of the specification's ranges, run outside signoff (make osc-crossings). The first two
# are ss_hot at -40 C and ff_cold at 125 C and 1.71 V. The passives' crossings take each process
# corner with the other's resistors and capacitors.
CROSSINGS = {
    "slow_cold": Corner("slow_cold", "ss", 1.71, -40.0, "high", "high"),
    "fast_hot": Corner("fast_hot", "ff", 1.71, 125.0, "low", "low"),
    "slow_hot_low_passives": Corner("slow_hot_low_passives", "ss", 1.71, 125.0, "low", "low"),
    "fast_cold_high_passives": Corner("fast_cold_high_passives", "ff", 1.89, -40.0, "high", "high"),
}


def corners_of_limits() -> dict[str, Corner]:
    data = tomllib.loads(LIMITS.read_text())
    out = {}
    for entry in data["corner"]:
        out[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                    entry.get("res", "typ"), entry.get("cap", "typ"))
    return out


def under_signoff() -> bool:
    return "SIGNOFF_HEADER" in os.environ


def program_slots(signoff: bool, cores: int | None) -> int:
    """How many programs a bench runs at once.

    signoff already runs a bench or a sample on every core. Programs of a bench side by side on top of
    that overload the machine, and every run's CPU time grows with the load (doc/notes/ci-work-budget.md).
    So under signoff a bench runs one program at a time, and alone on the machine one a core.
    """
    return 1 if signoff else max(1, cores or 1)


# Programs running at once in this process, shared by every bench's threads
PROGRAM_SLOTS = threading.BoundedSemaphore(program_slots(under_signoff(), os.cpu_count()))


def current_corner(name: str | None = None) -> Corner:
    if under_signoff():
        env = os.environ
        seed = env.get("SIGNOFF_SEED") or None
        return Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                      float(env["SIGNOFF_TEMP"]), env.get("SIGNOFF_RES", "typ"), env.get("SIGNOFF_CAP", "typ"),
                      int(seed) if seed else None)
    corners = corners_of_limits() | CROSSINGS
    if name not in corners:
        raise SimulationError(f"unknown corner {name!r}; the limits file and the crossings have {sorted(corners)}")
    return corners[name]


def _rescap(corner: Corner) -> tuple:
    res = corner.res if corner.res in ("high", "low") else None
    cap = corner.cap if corner.cap in ("high", "low") else None
    if (res is None) != (cap is None):
        raise SimulationError(f"corner {corner.name}: resistor and capacitor corners go together in the kit")
    return res, cap


def dev_header(corner: Corner, folder: pathlib.Path) -> pathlib.Path:
    """Model set-up for a run outside signoff, in the kit's continuous form."""
    models = KIT_MODELS
    res, cap = _rescap(corner)
    rescap = f"res_{res}__cap_{cap}" if res else "res_typical__cap_typical"
    lines = [f"* {corner.name}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {models}/continuous/parameters_fet_{corner.process}.spice",
             f".include {models}/continuous/parameters_res_{res or 'nom'}.spice",
             f".include {models}/continuous/parameters_cap_{cap or 'nom'}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {models}/continuous/models_{part}.spice")
    lines += [f".include {models}/corners/{corner.process}.spice",
              f".include {models}/corners/{corner.process}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice",
              f".include {models}/rescap/{rescap}__lin.spice",
              f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass
class Run:
    tag: str
    folder: pathlib.Path
    log: str
    figures: dict
    cpu_s: float
    wall_s: float

    def wave(self, name: str = "wave.txt") -> dict:
        return read_wrdata(self.folder / name)


@dataclass
class DeckRun:
    """A deck's one run in a bench, and the lock that a second caller of the same deck waits on."""
    run: Run | None = None
    lock: threading.Lock = field(default_factory=threading.Lock)


def cell_netlist(cell: str) -> pathlib.Path:
    """A cell's netlist outside signoff: its extraction if drawn, else its schematic."""
    if cell in DRAWN_CELLS:
        return ROOT / "build" / "extracted" / f"{cell}.merged.spice"
    return ROOT / "build" / "netlist" / f"{cell}.spice"


@dataclass
class Bench:
    """One bench's runs at one corner: cells, levels above them, and a run folder.

    cells come from $SIGNOFF_NETLIST under signoff, and schematic_cells from their schematic netlists
    in build/netlist always: the loads around a drawn block that its own configuration does not list.
    """
    name: str
    cells: list
    levels: list = field(default_factory=list)
    corner_name: str | None = "tt"
    jobs: int = 1
    schematic_cells: list = field(default_factory=list)

    def __post_init__(self):
        self.decks = {}
        self.decks_lock = threading.Lock()
        self.corner = current_corner(self.corner_name)
        if under_signoff():
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
            self.netlists = [pathlib.Path(os.environ["SIGNOFF_NETLIST"])]
        else:
            self.folder = ROOT / "build" / "bench" / self.name / self.corner.name
            self.header = dev_header(self.corner, self.folder)
            self.netlists = [cell_netlist(cell) for cell in self.cells]
        self.netlists += [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in self.schematic_cells]
        for path in self.netlists:
            if not path.is_file():
                raise SimulationError(f"missing netlist {path}; run make netlist extract")
        self.level_files = [ROOT / "spice" / f"{level}.spice" for level in self.levels]
        for path in self.level_files:
            if not path.is_file():
                raise SimulationError(f"missing level {path}")

    def deck_text(self, title: str, body: str, klu: bool = True) -> str:
        # KLU halves the run time of the whole top. It breaks .noise, so noise runs pass klu=False.
        lines = [f"* {title}"] + ([".options klu"] if klu else []) + [f".include {self.header}"]
        lines += [f".include {path}" for path in self.netlists]
        lines += [f".include {path}" for path in self.level_files]
        lines += [body.strip(), ".end", ""]
        return "\n".join(lines)

    def run(self, tag: str, body: str, title: str | None = None, klu: bool = True) -> Run:
        """One ngspice run of body in the folder tag.

        A deck that this bench has run already, under any tag, is not run again: the earlier run comes
        back, with no CPU time of its own.
        """
        deck = self.deck_text("", body, klu)
        with self.decks_lock:
            once = self.decks.setdefault(deck, DeckRun())
        with once.lock:
            if once.run is not None:
                return dataclasses.replace(once.run, cpu_s=0.0, wall_s=0.0)
            once.run = self.simulate(tag, body, title, klu)
            return once.run

    def simulate(self, tag: str, body: str, title: str | None, klu: bool) -> Run:
        folder = self.folder / tag
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = folder / "deck.sp"
        deck.write_text(self.deck_text(title or f"koulock {self.name} {tag}", body, klu))
        start = time.monotonic()
        returncode, cpu_s = run_counted(["ngspice", "-b", "deck.sp"], folder)
        with CPU_LOCK:
            CPU_SECONDS[0] += cpu_s
        log = (folder / "ngspice.log").read_text(errors="replace")
        problems = [line for line in log.splitlines()
                    if re.search(r"\berror\b|singular matrix|timestep too small|no such vector", line,
                                 re.IGNORECASE) and "warning" not in line.lower()]
        if returncode != 0 or problems:
            tail = "\n".join((problems or log.splitlines())[-15:])
            raise SimulationError(f"{self.name}/{tag}: ngspice failed (exit {returncode}) in {folder}\n{tail}")
        figures = {}
        for line in log.splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1).lower()] = float(match.group(2))
        return Run(tag, folder, log, figures, cpu_s, time.monotonic() - start)

    def run_many(self, jobs: list) -> list:
        """Runs (tag, body) pairs, self.jobs at a time, one ngspice thread each."""
        if self.jobs <= 1:
            return [self.run(tag, body) for tag, body in jobs]
        with ThreadPoolExecutor(self.jobs) as pool:
            return list(pool.map(lambda job: self.run(*job), jobs))


def run_counted(argv, folder, log_name="ngspice.log"):
    """Runs argv in folder with its output in log_name; returns its exit code and its own CPU time.

    The CPU time comes from wait4 on this child alone, so runs side by side don't mix. A run has no
    clock of its own: signoff's bench minutes end a run that hangs. The run waits for one of the
    process's program slots.
    """
    with PROGRAM_SLOTS, open(folder / log_name, "wb") as log:
        try:
            process = subprocess.Popen(argv, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL)
        except FileNotFoundError as err:
            raise SimulationError(f"missing tool {argv[0]}") from err
        _, status, usage = os.wait4(process.pid, 0)
        return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def read_wrdata(path: pathlib.Path) -> dict:
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise SimulationError(f"empty waveform {path}")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"garbled waveform {path}: {len(names)} names, shape {data.shape}")
    return {name: data[:, i] for i, name in enumerate(names)}


def print_figures(figures: dict) -> None:
    """The bench's stdout holds figures alone, as 'name = number'."""
    for name, value in figures.items():
        if value is None or not np.isfinite(value):
            raise SimulationError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}", flush=True)
