"""koulock benches: python3 -m benches BENCH [--corner NAME]."""

import argparse
import importlib
import sys

from benches.measure import MeasurementError
from benches import sim
from benches.sim import SimulationError, print_figures

BENCHES = ["osc", "dll", "pump", "dividers", "indicator", "loop", "loop_full", "model", "step", "logic",
           "parameters", "ring"]


def main() -> int:
    parser = argparse.ArgumentParser(prog="python3 -m benches")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--corner", default="tt", help="corner of the limits file, outside signoff")
    args = parser.parse_args()
    try:
        module = importlib.import_module(f"benches.{args.bench}")
        figures = module.main(args.corner)
        figures["cpu_s"] = sim.CPU_SECONDS[0]
        print_figures(figures)
    except (SimulationError, MeasurementError) as err:
        print(f"{args.bench}: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
