"""The drawn delay cell against its schematic, in the ring: python3 -m benches.drawn_cell.

Three cells of build/extracted/delay_cell.spice (make extract) run in the ring with the schematic's
replica_bias, and then three schematic cells, each in the osc bench's calibration form (the ring_loads
deck, its kick and its settled record). Both rings carry the ring level's wiring estimate between
cells. Bands 0 and 7 run at both ends of the vctl window, and band 7 at vctl 0 V at ff_cold as well,
where the prescaler must still divide.
"""

import csv
import math
import re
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


# Ring runs

def extracted_bench(corner_name):
    """A ring bench whose delay_cell is the extracted one."""
    if not EXTRACTED.is_file():
        raise SimulationError(f"missing extracted netlist {EXTRACTED}; run make extract")
    bench = Bench("drawn_cell_extracted", calibration.RING_CELLS, calibration.RING_LEVELS, corner_name)
    swapped = [EXTRACTED if path.name == "delay_cell.spice" else path for path in bench.netlists]
    if swapped == bench.netlists:
        raise SimulationError("the ring bench has no delay_cell netlist to replace")
    bench.netlists = swapped
    return bench


def ring_point(bench, band, vctl):
    """Frequency and ring supply current of one calibration-form run."""
    vdd = bench.corner.vdd
    body = calibration.ring_body(vdd, band, vctl) + f"""
.control
set wr_singlescale
set wr_vecnames
tran {calibration.STEP_S:g} {calibration.STOP_S:g} {calibration.SETTLE_S:g} {calibration.STEP_S:g}
wrdata ring.txt v(ring_clk) i(vring)
.endc
"""
    run = bench.run(f"band{band}_v{int(round(vctl * 1000)):04d}", body)
    wave = run.wave("ring.txt")
    hz = measure.frequency(wave["time"], wave["v(ring_clk)"], vdd / 2)
    current = -float(np.mean(wave["i(vring)"]))
    return {"hz": hz, "current_a": current, "cpu_s": run.cpu_s}


def corner_points(corner_name, vdd):
    low, high = calibration.window(vdd)
    points = [(band, round(vctl, 4)) for band in BANDS for vctl in (low, high)]
    if corner_name == "ff_cold":
        points.append((7, 0.0))
    return points


def main():
    parasitics = cell_parasitics()
    jobs = []
    for corner in CORNERS:
        schematic = Bench("drawn_cell_schematic", calibration.RING_CELLS, calibration.RING_LEVELS, corner)
        extracted = extracted_bench(corner)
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

    RESULTS.mkdir(parents=True, exist_ok=True)
    with (RESULTS / "ring.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})
    with (RESULTS / "parasitics.csv").open("w", newline="") as handle:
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
