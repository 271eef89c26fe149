"""Tuning curves of every ring band at tt, from the schematic, into doc/plots/tuning_tt.png."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import osc, sim
from benches.sim import ROOT, SimulationError

PLOT = ROOT / "doc" / "plots" / "tuning_tt.png"


def read_curves(path):
    curves = {}
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SimulationError(f"no tuning points in {path}")
    for row in rows:
        try:
            band, vctl, freq = int(row["band"]), float(row["vctl_v"]), float(row["frequency_mhz"])
        except (KeyError, TypeError, ValueError) as err:
            raise SimulationError(f"garbled row in {path}: {row}") from err
        curves.setdefault(band, []).append((vctl, freq))
    return curves


def main():
    path = osc.tuning_curves("tt")
    curves = read_curves(path)
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=120)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, label=f"band {band}")
    for channel in osc.CHANNELS_HZ:
        axes.axhline(channel / 1e6, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("vctl (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title(f"Ring tuning at tt, schematic ({path.parent.name} run)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT} from {sim.CPU_SECONDS[0]:.0f} CPU-s of runs", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimulationError as err:
        print(f"plot_tuning: {err}", file=sys.stderr)
        sys.exit(1)
