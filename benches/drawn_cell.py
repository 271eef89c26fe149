"""The drawn delay cell against its schematic, in the ring: python3 -m benches.drawn_cell [--loads S].

Three cells of build/extracted/delay_cell.spice (make extract) run in the ring with the schematic's
replica_bias, and then three schematic cells, each in the osc bench's calibration form (the ring_loads
deck, its kick and its settled record). Both rings are the level spice/ring_oscillator.spice, which
carries no wire estimate between cells since the ring is drawn whole. Bands 0 and 7 run at both ends
of the vctl window, and band 7 at vctl 0 V at ff_cold as well,
where the prescaler must still divide.

With --loads S the same runs take a sizing study: the loads and the tail of the cell, and their
copies in replica_bias, S times as wide, in netlists under build/drawn-cell/loads_S. The cell is drawn
and extracted again from that netlist (layout/ring_oscillator.tcl), and the committed schematics stay
as they are.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import calibration, measure
from benches.measure import MeasurementError
from benches.sim import ROOT, Bench, SimulationError

CORNERS = ("tt", "ss_hot", "ff_cold")
BANDS = (0, 7)
EXTRACTED = ROOT / "build" / "extracted" / "delay_cell.spice"
RESULTS = ROOT / "build" / "drawn-cell"
# the cell's internal node, beside its ports
INNER_NETS = ("tail",)
JOBS = 2
# the ring level on its two cells' netlists, with the osc bench's loads
CELLS = ["delay_cell", "replica_bias"] + [cell for cell in calibration.RING_CELLS if cell != "ring_oscillator"]
LEVELS = ["ring_oscillator"]

# The sizing study's devices: every load and the tail, and their replica copies
STUDY_DEVICES = {"delay_cell": ("MDP", "MFP", "MS0P", "MS1P", "MS2P", "MDN", "MFN", "MS0N", "MS1N", "MS2N", "MTAIL"),
                 "replica_bias": ("MDR", "MFR", "MS0R", "MS1R", "MS2R", "MRTAIL")}
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def log(text):
    print(text, file=sys.stderr, flush=True)


# Extracted netlist

def spice_value(text):
    """A SPICE number with an optional scale letter (1.5f, 2e-15)."""
    match = NUMBER.match(text)
    if not match:
        raise MeasurementError(f"not a number: {text!r}")
    scale = match.group(2).lower()
    if scale and scale[0] not in UNITS:
        raise MeasurementError(f"unknown scale in {text!r}")
    return float(match.group(1)) * (UNITS[scale[0]] if scale else 1.0)


def net_capacitance(text, cell="delay_cell"):
    """Ports of the cell and the total capacitance on each net, in F, from an extracted netlist.

    Every capacitor counts on both of its nets, so a net's total is what it would see with every
    other net held still.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    totals = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise MeasurementError(f"expected subcircuit {cell}, got {line!r}")
            ports = words[2:]
            continue
        if ports is None:
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0] in "cC":
            if len(words) < 4:
                raise MeasurementError(f"garbled capacitor: {line!r}")
            value = spice_value(words[3])
            if not (math.isfinite(value) and value >= 0):
                raise MeasurementError(f"capacitor out of range: {line!r}")
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    if not ports:
        raise MeasurementError(f"no subcircuit {cell} with ports")
    if not totals:
        raise MeasurementError(f"subcircuit {cell} holds no capacitance")
    return ports, totals


def cell_parasitics(path=EXTRACTED):
    """Capacitance on each port net and on the inner nets, in fF, port order first."""
    if not path.is_file():
        raise MeasurementError(f"missing extracted netlist {path}; run make extract")
    ports, totals = net_capacitance(path.read_text())
    return {net: totals.get(net, 0.0) * 1e15 for net in list(ports) + list(INNER_NETS)}


def frequency_ratio(extracted_hz, schematic_hz):
    """Extracted over schematic frequency."""
    for name, value in (("extracted", extracted_hz), ("schematic", schematic_hz)):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} frequency must be positive, got {value!r}")
    return extracted_hz / schematic_hz


def scaled_netlist(text, devices, scale):
    """The netlist with the W of each named device (X prefix left off) multiplied by scale, to 1 nm."""
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise MeasurementError(f"scale must be positive, got {scale!r}")
    lines = text.split("\n")
    found = set()
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if words and not line.startswith("+"):
            current = words[0][1:].upper() if words[0][:1] in "xX" else None
        if current not in devices:
            continue
        match = re.search(r"(?<![A-Za-z_])W=([0-9.]+(?:[eE][-+]?\d+)?)(?=\s|$)", line)
        if match:
            width = round(float(match.group(1)) * scale, 3)
            lines[index] = line[:match.start(1)] + f"{width:g}" + line[match.end(1):]
            found.add(current)
    missing = sorted(set(devices) - found)
    if missing:
        raise MeasurementError(f"netlist has no W for {', '.join(missing)}")
    return "\n".join(lines)


# Ring runs

def ring_bench(name, corner_name, replaced):
    """A ring bench with some cells' netlists replaced, {cell: path}."""
    bench = Bench(name, CELLS, LEVELS, corner_name)
    for cell, path in replaced.items():
        if not path.is_file():
            raise SimulationError(f"missing netlist {path}")
        swapped = [path if old.name == f"{cell}.spice" else old for old in bench.netlists]
        if swapped == bench.netlists:
            raise SimulationError(f"the ring bench has no {cell} netlist to replace")
        bench.netlists = swapped
    return bench


def study(scale):
    """Netlists, layout and extraction of the sizing study; returns its folder."""
    folder = RESULTS / f"loads_{scale:g}"
    netlists = folder / "netlist"
    netlists.mkdir(parents=True, exist_ok=True)
    for cell, devices in STUDY_DEVICES.items():
        source = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not source.is_file():
            raise SimulationError(f"missing netlist {source}; run make netlist")
        (netlists / f"{cell}.spice").write_text(scaled_netlist(source.read_text(), devices, scale))

    # layout, then the match and extraction through a configuration of its own
    layout = folder / "layout"
    shutil.rmtree(layout, ignore_errors=True)
    environment = dict(os.environ, DELAY_CELL_NETLIST=str(netlists / "delay_cell.spice"), LAYOUT_FOLDER=str(layout))
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), MAGICRC)
    magic = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(ROOT / "layout" / "ring_oscillator.tcl")],
                           cwd=ROOT, env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "magic.log").write_text(magic.stdout + magic.stderr)
    if magic.returncode != 0 or "Error parsing" in magic.stdout + magic.stderr or not (layout / "delay_cell.gds").is_file():
        raise SimulationError(f"the study's layout failed; see {folder / 'magic.log'}")
    config = folder / "delay_cell.toml"
    config.write_text("# Working configuration of a sizing study, written by benches/drawn_cell.py\n"
                      'kind = "analog"\nkit = "sky130"\n\n[library]\ncells = ["delay_cell"]\n'
                      f'layout = "{(layout / "delay_cell.gds").relative_to(ROOT)}"\n'
                      f'schematic = "{(netlists / "delay_cell.spice").relative_to(ROOT)}"\n')
    # signoff extract writes build/extracted/delay_cell.spice, so the committed cell's comes back after
    kept = EXTRACTED.read_bytes() if EXTRACTED.is_file() else None
    try:
        for command in (["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs,pex"],
                        ["signoff", "extract", str(config.relative_to(ROOT)), "delay_cell"]):
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
            log(result.stdout.strip())
            if result.returncode != 0:
                raise SimulationError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
        shutil.copyfile(EXTRACTED, folder / "extracted.spice")
    finally:
        if kept is not None:
            EXTRACTED.write_bytes(kept)
    return folder


def ring_point(bench, band, vctl):
    """Frequency and ring supply current of one calibration-form run."""
    run, wave = calibration.ring_record(bench, band, vctl, f"band{band}_v{int(round(vctl * 1000)):04d}")
    hz = measure.frequency(wave["time"], wave["v(ring_clk)"], bench.corner.vdd / 2)
    current = -float(np.mean(wave["i(vring)"]))
    return {"hz": hz, "current_a": current, "cpu_s": run.cpu_s}


def corner_points(corner_name, vdd):
    low, high = calibration.window(vdd)
    points = [(band, round(vctl, 4)) for band in BANDS for vctl in (low, high)]
    if corner_name == "ff_cold":
        points.append((7, 0.0))
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.drawn_cell")
    parser.add_argument("--loads", type=float, help="the sizing study's width factor for loads and tail")
    args = parser.parse_args(argv)
    if args.loads is None:
        folder, name = RESULTS, "drawn_cell"
        schematic_cells, extracted_cells = {}, {"delay_cell": EXTRACTED}
        parasitics = cell_parasitics()
    else:
        folder = study(args.loads)
        name = f"drawn_cell_loads_{args.loads:g}"
        netlists = folder / "netlist"
        schematic_cells = {"delay_cell": netlists / "delay_cell.spice", "replica_bias": netlists / "replica_bias.spice"}
        extracted_cells = {"delay_cell": folder / "extracted.spice", "replica_bias": netlists / "replica_bias.spice"}
        parasitics = cell_parasitics(folder / "extracted.spice")
    if not EXTRACTED.is_file() and args.loads is None:
        raise SimulationError(f"missing extracted netlist {EXTRACTED}; run make extract")

    jobs = []
    for corner in CORNERS:
        schematic = ring_bench(f"{name}_schematic", corner, schematic_cells)
        extracted = ring_bench(f"{name}_extracted", corner, extracted_cells)
        for band, vctl in corner_points(corner, schematic.corner.vdd):
            jobs += [(corner, "schematic", schematic, band, vctl), (corner, "extracted", extracted, band, vctl)]
    with ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(lambda job: ring_point(*job[2:]), jobs))
    found = {(corner, form, band, vctl): result for (corner, form, _, band, vctl), result in zip(jobs, results)}

    rows = []
    for corner, form, _, band, vctl in jobs:
        if form != "schematic":
            continue
        drawn = found[(corner, "extracted", band, vctl)]
        plain = found[(corner, "schematic", band, vctl)]
        rows.append({"corner": corner, "band": band, "vctl_v": vctl,
                     "schematic_mhz": plain["hz"] / 1e6, "extracted_mhz": drawn["hz"] / 1e6,
                     "ratio": frequency_ratio(drawn["hz"], plain["hz"]),
                     "schematic_ma": plain["current_a"] * 1e3, "extracted_ma": drawn["current_a"] * 1e3,
                     "schematic_cpu_s": plain["cpu_s"], "extracted_cpu_s": drawn["cpu_s"]})

    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "ring.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    with (folder / "parasitics.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["net", "capacitance_ff"])
        for net, farads in parasitics.items():
            writer.writerow([net, f"{farads:.3f}"])

    print("corner   band  vctl_V  schematic_MHz  extracted_MHz  ratio   schematic_mA  extracted_mA  CPU_s")
    for row in rows:
        print(f"{row['corner']:8} {row['band']:4}  {row['vctl_v']:6.3f}  {row['schematic_mhz']:13.1f}  "
              f"{row['extracted_mhz']:13.1f}  {row['ratio']:.4f}  {row['schematic_ma']:12.3f}  "
              f"{row['extracted_ma']:12.3f}  {row['schematic_cpu_s'] + row['extracted_cpu_s']:5.0f}")
    print("net capacitance of the extracted cell, fF")
    for net, farads in parasitics.items():
        print(f"{net:6} {farads:8.2f}")
    print(f"cpu_s = {sum(r['cpu_s'] for r in results):.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError) as err:
        print(f"drawn_cell: {err}", file=sys.stderr)
        sys.exit(1)
