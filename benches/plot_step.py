"""Step responses at tt: the narrow phase error of the run and of the model, each less its own rest."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.sim import ROOT


def read_traces(path):
    """Columns of the step bench's traces.csv as arrays."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {name: np.array([float(row[name]) for row in rows]) for name in rows[0]}


def main():
    # The traces of `make bench-step`, or a file given on the command line
    source = ROOT / "build" / "bench" / "step" / "tt" / "traces.csv"
    if len(sys.argv) > 1:
        source = pathlib.Path(sys.argv[1])
    traces = read_traces(source)
    t = traces["time_s"] * 1e6

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(t, traces["run_deviation_ps"], "o-", markersize=3, linewidth=0.8, label="run (schematic, behavioural ring)")
    axis.plot(t, traces["model_deviation_ps"], "s--", markersize=3, linewidth=0.8, label="model")
    stepped = t[traces["cycle"] == 16]
    axis.axvline(0, color="grey", linewidth=0.5)
    if stepped.size:
        axis.axvline(stepped[0], color="grey", linewidth=0.5)
    axis.set_xlabel("time from the phase step (us)")
    axis.set_ylabel("narrow phase error\nless its rest (ps)")
    axis.set_title("Step bench at tt, channel 0: 0.5 ns phase step, then 0.2 % frequency step", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "step_tt.png"
    figure.savefig(out)
    print(f"wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
