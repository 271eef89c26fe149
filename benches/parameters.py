"""Parameters bench: the real-number model's parameter sets from block runs at one corner or at three.

The set's runs and its text are benches/parameter_sets.py. This bench measures one corner's set and
prints its headline figures, or writes the committed sets of tests/cases: tt, ss_hot and ff_cold side
by side, and the out-of-band set derived from tt's, whose ring table lies above 500 MHz in every band.

python3 -m benches parameters --corner NAME writes build/parameters/logic_NAME.svh.
python3 -m benches.parameters writes the committed sets of tests/cases (make parameters).
"""

import argparse
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import calibration, settling
from benches.measure import MeasurementError
from benches.parameter_sets import (BANDS, CHANNELS, GENERATOR, REFERENCE_HZ, SET_CHANNEL, CountedBench,
                                    corner_header, corner_values, ring_at, table_of, table_values, write_set)
from benches.sim import ROOT, SimulationError

# Out-of-band set: every ring frequency scaled so that band 0's secant at the window's high end
# lies this far above 500 MHz.
OUT_OF_BAND_MARGIN = 1.05

JOBS = 2


def log(text):
    print(f"parameters: {text}", file=sys.stderr, flush=True)


# Ring table

def band_ends(values, vdd):
    """Each band's frequency at the window's low and high ends, from a set's table."""
    vctl, rows = table_of(values)
    low, high = calibration.window(vdd)
    return [(ring_at(vctl, row, low), ring_at(vctl, row, high)) for row in rows]


# Out-of-band set

def secant_lowest(values, band, vdd):
    """The lowest frequency the band choice accepts in a band: its secant through the taps at the window's high end."""
    vctl, rows = table_of(values)
    tap_low, _, tap_high = calibration.tap_voltages(vdd)
    f_low, f_high = ring_at(vctl, rows[band], tap_low), ring_at(vctl, rows[band], tap_high)
    _, high = calibration.window(vdd)
    return f_low + (f_high - f_low) * (high - tap_low) / (tap_high - tap_low)


def out_of_band(values, vdd, margin=OUT_OF_BAND_MARGIN, outside_hz=CHANNELS[0] * REFERENCE_HZ):
    """A set whose ring table is scaled so that outside_hz lies above the window in every band.

    The scale puts band 0's secant at the window's high end margin above outside_hz. Returns the set
    and the scale. Every other channel must still have a band inside the window.
    """
    scale = margin * outside_hz / secant_lowest(values, 0, vdd)
    if not scale > 0:
        raise MeasurementError(f"out-of-band scale {scale} is not positive")
    derived = dict(values)
    vctl, rows = table_of(values)
    derived.update(table_values(vctl, [[f * scale for f in row] for row in rows]))
    for band in range(BANDS):
        if not secant_lowest(derived, band, vdd) > outside_hz:
            raise MeasurementError(f"band {band} still reaches {outside_hz / 1e6:g} MHz inside the window")
    vctl, rows = table_of(derived)
    for divide in CHANNELS[1:]:
        target = divide * REFERENCE_HZ
        calibration.choose_band(lambda b, v: ring_at(vctl, rows[b], v), target, vdd)
    return derived, scale


# Runs

def figures_of(values, corner_cpu_s):
    """Headline figures of a set."""
    ends = band_ends(values, values["VDD"])
    return {
        "band0_low_end_mhz": ends[0][0] / 1e6,
        "band0_high_end_mhz": ends[0][1] / 1e6,
        "band7_low_end_mhz": ends[7][0] / 1e6,
        "band7_high_end_mhz": ends[7][1] / 1e6,
        "control_time_constant_ns": values["RING_CONTROL_TIME_CONSTANT"] * 1e9,
        "control_fast_share": values["RING_CONTROL_FAST_SHARE"],
        "control_damping": values["RING_CONTROL_DAMPING"],
        "narrow_up_unit_ua": values["NARROW_UP_UNIT_CURRENT"] * 1e6,
        "narrow_down_unit_ua": values["NARROW_DOWN_UNIT_CURRENT"] * 1e6,
        "wide_up_unit_ua": values["WIDE_UP_UNIT_CURRENT"] * 1e6,
        "wide_down_unit_ua": values["WIDE_DOWN_UNIT_CURRENT"] * 1e6,
        "narrow_offset_na": values["NARROW_OFFSET_CURRENT"] * 1e9,
        "filter_r_ohm": values["FILTER_R"],
        "filter_rs_ohm": values["FILTER_RS"],
        "filter_c1_pf": values["FILTER_C1"] * 1e12,
        "filter_c2_pf": values["FILTER_C2"] * 1e12,
        "pfd_reset_ps": values["PFD_RESET_WIDTH"] * 1e12,
        "corner_values_cpu_s": corner_cpu_s,
    }


def measure_corner(corner_name, jobs=JOBS):
    """A corner's set and the CPU seconds of its runs."""
    bench = CountedBench("parameters", settling.TOP_CELLS, corner_name=corner_name, jobs=jobs)
    values = corner_values(bench)
    return values, bench.counted[0]


def main(corner_name):
    values, cpu_s = measure_corner(corner_name)
    path = write_set(ROOT / "build" / "parameters" / f"logic_{corner_name}.svh", values,
                     corner_header(corner_name, values))
    log(f"wrote {path.relative_to(ROOT)}, {cpu_s:.0f} CPU s")
    return figures_of(values, cpu_s)


# The committed sets

COMMITTED_CORNERS = ("tt", "ss_hot", "ff_cold")
OUT_OF_BAND_CORNER = "tt"


def write_committed(folder):
    """The three corners' sets side by side, one job each, and the out-of-band set from tt's."""
    with ThreadPoolExecutor(len(COMMITTED_CORNERS)) as pool:
        results = dict(zip(COMMITTED_CORNERS, pool.map(lambda name: measure_corner(name, jobs=1),
                                                        COMMITTED_CORNERS)))
    for name, (values, cpu_s) in results.items():
        write_set(folder / f"logic_{name}.svh", values, corner_header(name, values))
        log(f"{name}: {cpu_s:.0f} CPU s")
    values, _ = results[OUT_OF_BAND_CORNER]
    derived, scale = out_of_band(values, values["VDD"])
    header = [f"Derived by {GENERATOR} from logic_{OUT_OF_BAND_CORNER}.svh: every ring frequency times "
              f"{scale:.6f}, which puts band 0's secant through the taps at the window's high end "
              f"{OUT_OF_BAND_MARGIN:g} times 500 MHz. Channel 0 then lies outside every band inside the window, "
              "while 750 and 1000 MHz keep a band inside it.",
              f"Every other value is logic_{OUT_OF_BAND_CORNER}.svh's, whose pumps, filter and control path were "
              f"measured at its own channel {SET_CHANNEL} code and lock.",
              *[line for k, line in enumerate(corner_header(OUT_OF_BAND_CORNER, derived)) if k not in (0, 2)]]
    write_set(folder / "logic_out_of_band.svh", derived, header)
    return results


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m benches.parameters")
    parser.add_argument("--folder", default=str(ROOT / "tests" / "cases"))
    args = parser.parse_args()
    try:
        write_committed(pathlib.Path(args.folder))
    except (SimulationError, MeasurementError) as err:
        print(f"parameters: {err}", file=sys.stderr)
        sys.exit(1)
