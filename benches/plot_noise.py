"""Phase noise at 1 GHz at tt by source, estimated by the noise budget, into doc/plots/phase_noise_tt.png.

It runs the noise bench at tt (the model bench's block fits, then the budget's runs on the schematic)
and draws each source's L(f) at the output beside their sum and the free-running ring. The bench's
figures go to stdout, so the plot and the figures come from one run.
"""

import io
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from benches import noise, noise_budget
from benches.measure import MeasurementError
from benches import sim
from benches.sim import ROOT, SimulationError, print_figures
from model import linear, noise as budget
from model.noise import NoiseError

PLOT = ROOT / "doc" / "plots" / "phase_noise_tt.png"
SHOWN_HZ = (1e4, 1e9)
SHOWN_DBC = (-180, -70)

# each source of the budget, its label and its line
SOURCES = {
    "ring": ("ring, six nodes", "tab:red", "-"),
    "reference": ("reference side and delay line", "tab:blue", "-"),
    "pump": ("pump_narrow", "tab:orange", "-"),
    "pump_reference": ("pump_reference", "tab:orange", "--"),
    "filter": ("loop filter resistors", "tab:green", "-"),
    "replica_bias": ("replica_bias, vbn and vbpb", "tab:purple", "-"),
    "band_select": ("replica_bias, band select lines", "tab:purple", "--"),
    "beta_bias_reference": ("beta_bias through the ring's reference", "tab:brown", "--"),
    "beta_bias_load": ("beta_bias through the ring's loads", "tab:brown", "-"),
    "beta_bias_delay": ("beta_bias through the converter's delay", "tab:brown", ":"),
    "prescaler": ("tspc_prescaler", "tab:olive", "-"),
    "divider": ("divider8", "tab:olive", "--"),
    "retimer": ("ref_retimer", "tab:cyan", "-"),
    "pfd": ("pfd", "tab:pink", "-"),
    "converter": ("ring_to_cmos", "tab:gray", "-"),
}


def main():
    figures, result = noise.main("tt")
    draw(figures, result)
    figures["cpu_s"] = sim.CPU_SECONDS[0]
    print_figures(figures)
    return 0


def drawn_dbc(ssb):
    """L(f) in dBc/Hz of a source's curve, with its points of exactly zero left out.

    The budget takes pump_reference's noise as the pump's noise less the pump's with a quiet reference,
    held at zero where that difference falls below zero (400 to 800 MHz from the carrier at tt, far
    below the axis). A negative or unknown point still fails.
    """
    ssb = np.asarray(ssb, dtype=float)
    if not np.all(np.isfinite(ssb)) or np.any(ssb < 0):
        raise NoiseError("a source's L(f) is negative or not finite")
    positive = ssb > 0
    if not positive.any():
        raise NoiseError("a source's L(f) is zero at every offset")
    dbc = np.full(ssb.shape, np.nan)
    dbc[positive] = budget.dbc_from_ssb(ssb[positive])
    return dbc


def draw(figures, result):
    f = result["f"]
    shown = (f >= SHOWN_HZ[0]) & (f <= SHOWN_HZ[1])
    missing = set(result["source_ssb"]) ^ set(SOURCES)
    if missing:
        raise NoiseError(f"sources without a line or lines without a source: {', '.join(sorted(missing))}")
    figure, axes = plt.subplots(figsize=(7.2, 4.0), dpi=90)
    axes.semilogx(f[shown], budget.dbc_from_ssb(result["ssb"][shown]), color="black", linewidth=1.8,
                  label=f"sum, {figures['jitter_ps']:.2f} ps rms")
    for name, (label, color, style) in SOURCES.items():
        jitter = figures[f"jitter_{name}_ps"]
        axes.semilogx(f[shown], drawn_dbc(result["source_ssb"][name][shown]), color=color,
                      linestyle=style, linewidth=1.0, label=f"{label}, {jitter:.2f} ps")
    axes.semilogx(f[shown], budget.dbc_from_ssb(result["ring_ssb"][shown]), color="tab:red", linestyle=":",
                  linewidth=0.8, label="ring, free running")
    axes.axvspan(noise_budget.JITTER_LOW_HZ, noise_budget.JITTER_HIGH_HZ, color="tab:blue", alpha=0.06,
                 label="integration band")
    axes.set_xlim(*SHOWN_HZ)
    axes.set_ylim(*SHOWN_DBC)
    axes.set_xlabel("offset from 1 GHz (Hz)")
    axes.set_ylabel("L(f) at the output (dBc/Hz)")
    axes.set_title("Phase noise at 1 GHz by source, tt, estimate from the noise budget (schematic)", fontsize=8)
    axes.legend(fontsize=6, loc="center left", bbox_to_anchor=(1.01, 0.5), frameon=False)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    # A palette of 128 colours keeps the file small beside fourteen curves.
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png")
    Image.open(drawn).convert("RGB").quantize(128).save(PLOT, optimize=True)
    print(f"wrote {PLOT}", file=sys.stderr)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, MeasurementError, NoiseError, linear.ModelError) as err:
        print(f"plot_noise: {err}", file=sys.stderr)
        sys.exit(1)
