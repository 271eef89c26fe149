"""Noise bench: the noise budget at 1 GHz on the narrow loop of the model bench's fits at this corner.

The budget's runs and its sums are benches/noise_budget.py, which the model bench runs as well for
jitter_ps. Here channel 2 is fitted as the model bench fits it (benches/blocks.py), the budget runs
on that loop, and its parts are logged.

    python3 -m benches.noise --corner tt               the budget
    python3 -m benches.noise --corner tt --symmetry    the budget, and kicks on the like ring nodes
"""

import argparse
import math
import sys

from benches import blocks, calibration, noise_budget, settling
from benches import sim
from benches.measure import MeasurementError
from benches.sim import Bench, SimulationError, print_figures
from model import linear
from model import noise
from model.noise import NoiseError

# the top, and the noise decks' cells from their schematics
CELLS = settling.TOP_CELLS + noise_budget.NOISE_CELLS
# the other node of each type, which the symmetry run kicks instead
SYMMETRY_NODES = {"output": "outn", "first": "stage1n", "second": "stage2n"}


def log(text):
    print(f"noise: {text}", file=sys.stderr, flush=True)


# Symmetry

def symmetry(bench, result):
    """Kicks on a like node of each type, against the budget's: the shift that lays one ISF on the other
    and what differs after it, as a share of the budget node's ISF rms."""
    kicks = noise_budget.kick_run(bench, result["band"], result["vctl"], 1 / result["ring_hz"],
                                  result["cell"]["bias_v"], SYMMETRY_NODES, steps=False, tag="kicks_symmetry")
    figures = {"symmetry_cpu_s": kicks["cpu_s"]}
    for kind in noise_budget.RING_NODE_TYPES:
        shift, difference = noise.isf_match(*result["kicks"]["isf"][kind], *kicks["isf"][kind])
        _, rms = noise.isf_moments(*result["kicks"]["isf"][kind])
        _, like_rms = noise.isf_moments(*kicks["isf"][kind])
        figures[f"symmetry_{kind}_shift_deg"] = math.degrees(shift)
        figures[f"symmetry_{kind}_difference_pct"] = difference * 100
        figures[f"symmetry_{kind}_rms_ratio"] = like_rms / rms
    return figures


# Bench

def fitted_loop(bench):
    """The narrow loop at channel 2 from the model bench's own block fits at this corner."""
    reset_s = blocks.reset_pulse(bench, calibration.window_centre(bench.corner.vdd))
    choice, vctl, narrow, _, _ = blocks.fit_channel(bench, noise_budget.CHANNEL, reset_s)
    return choice, vctl, narrow


def main(corner_name="tt", like_nodes=False):
    bench = Bench("noise", cells=CELLS, corner_name=corner_name)
    choice, vctl, params = fitted_loop(bench)
    result = noise_budget.run_budget(bench, params, choice, vctl)
    figures = noise_budget.figures_of(result)
    line = result["line"]
    log(f"band {result['band']}, code {result['code']}, vctl {vctl:.3f} V, ring {result['ring_hz'] / 1e6:.2f} MHz")
    for kind, isf in result["isf"].items():
        log(f"{kind} nodes: ISF rms {isf['rms']:.3f} mean {isf['mean']:.4f}, q_max {isf['q_max_c'] * 1e15:.1f} fC, "
            f"capacitance {result['cell']['capacitance_f'][noise_budget.RING_NODE_TYPES[kind].load] * 1e15:.1f} fF, "
            f"swing {result['kicks']['swing_v'][kind]:.3f} V")
    log(f"line: control {line['control_v']:.4f} V, delay {line['delay_s'] * 1e9:.3f} ns, pulse {line['pulse']}, "
        + ", ".join(f"{node} {value:.4f} V" for node, value in line["bias_v"].items()))
    if like_nodes:
        figures.update(symmetry(bench, result))
    return figures, result


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python3 -m benches.noise")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--symmetry", action="store_true", help="kick a like node of each type as well")
    args = parser.parse_args()
    try:
        figures, _ = main(args.corner, args.symmetry)
        figures["cpu_s"] = sim.CPU_SECONDS[0]
        print_figures(figures)
    except (SimulationError, MeasurementError, NoiseError, linear.ModelError) as err:
        print(f"noise: {err}", file=sys.stderr)
        sys.exit(1)
