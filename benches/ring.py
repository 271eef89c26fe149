"""Ring bench: the drawn ring in its top band at the low end of the vctl window, with its real load.

The ring is the flat extraction of the drawn ring_oscillator with the schematic's port order:
$SIGNOFF_NETLIST under signoff, and build/extracted/ring_oscillator.spice (make extract) outside it.
The ring's configuration lists the ring alone, so its load and
reference come from their schematic netlists in build/netlist: ring_to_cmos and output_buffer, the
prescaler behind the first and 100 fF behind the second, and beta_bias, as the osc bench loads the ring.
The run is the osc bench's sweep form at band 7 and P = 4, so fmax_mhz reads as the osc bench's.
"""

import sys

import numpy as np

from benches import calibration, measure
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError, under_signoff

RING = ["ring_oscillator"]
# the osc bench's cells less the ring
LOADS = [cell for cell in calibration.RING_CELLS if cell not in RING]
TOP_BAND = 7
RATIO = 4


def log(text):
    print(text, file=sys.stderr, flush=True)


def differential_frequency(t, positive, negative, start):
    """Frequency of positive - negative from its rising zero crossings at or after start."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not t[0] <= start < t[-1]:
        raise MeasurementError(f"start {start} lies outside the record")
    positive = np.asarray(positive, dtype=float)
    negative = np.asarray(negative, dtype=float)
    if positive.shape != t.shape or negative.shape != t.shape:
        raise MeasurementError(f"record and outputs of unequal length, {t.shape}, {positive.shape} and "
                               f"{negative.shape}")
    late = t >= start
    return measure.frequency(t[late], positive[late] - negative[late], 0.0)


def main(corner_name):
    bench = Bench("ring", RING, corner_name=corner_name, schematic_cells=LOADS)
    if under_signoff():
        log(f"ring: {bench.netlists[0]} from signoff, loads and beta_bias from their schematics in build/netlist")
    else:
        log(f"ring: outside signoff, on {bench.netlists[0]}, loads and beta_bias from their schematics in "
            "build/netlist")

    vdd = bench.corner.vdd
    low, _ = calibration.window(vdd)
    vctl = round(low, 4)
    run = bench.run(calibration.sweep_tag(TOP_BAND, vctl, RATIO),
                    calibration.sweep_body(vdd, TOP_BAND, vctl, RATIO))
    try:
        result = calibration.sweep_point(run, vdd, RATIO)
        wave = run.wave()
        middle = 0.5 * (calibration.SWEEP_SETTLE_S + calibration.SWEEP_STOP_S)
        late_hz = differential_frequency(wave["time"], wave["v(ring_p)"], wave["v(ring_n)"], middle)
    except MeasurementError as err:
        raise SimulationError(f"{run.tag}: {err}") from err
    log(f"{bench.corner.name}: band {TOP_BAND} at vctl {vctl} V, {result['ring_hz'] / 1e6:.1f} MHz, "
        f"{late_hz / 1e6:.1f} MHz over the record's later half, {run.cpu_s:.0f} s CPU")
    return {
        "fmax_mhz": result["ring_hz"] / 1e6,
        "fmax_late_half_mhz": late_hz / 1e6,
        "ring_current_ma": result["current_a"] * 1e3,
        "converter_full_swing": int(result["clk_full"]),
        "converter_duty_pct": result["clk_duty"] * 100,
        "prescaler_divides": int(result["divides"]),
    }
