"""Phase noise at 1 GHz at tt, estimated by the noise budget, into doc/plots/phase_noise_tt.png.

It runs the noise bench at tt (the model bench's block fits, then the budget's runs on the schematic).
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import noise
from benches.measure import MeasurementError
from benches.sim import ROOT, SimulationError
from model import linear, noise as budget
from model.noise import NoiseError

PLOT = ROOT / "doc" / "plots" / "phase_noise_tt.png"
SHOWN_HZ = (1e4, 1e9)


def main():
    figures, result = noise.main("tt")
    f = result["f"]
    shown = (f >= SHOWN_HZ[0]) & (f <= SHOWN_HZ[1])
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    axes.semilogx(f[shown], budget.dbc_from_ssb(result["ssb"][shown]), color="black", linewidth=1.6,
                  label=f"closed loop, {figures['jitter_ps']:.2f} ps rms, estimate")
    axes.semilogx(f[shown], budget.dbc_from_ssb(result["ring_ssb"][shown]), color="grey", linestyle="--",
                  linewidth=1.0, label="ring, free running")
    axes.axvspan(noise.JITTER_LOW_HZ, noise.JITTER_HIGH_HZ, color="tab:blue", alpha=0.08,
                 label="integration band")
    axes.set_xlabel("offset from 1 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at 1 GHz, tt, estimate from the noise budget (schematic)", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, NoiseError, linear.ModelError) as err:
        print(f"plot_noise: {err}", file=sys.stderr)
        sys.exit(1)
