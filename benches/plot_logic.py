"""The co-simulated logic in the settling run at tt: reset, register writes, force_wide, wide and locked."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches.sim import ROOT, read_wrdata

TRACES = [("rst_n", "rst_n"), ("reg_we", "reg_we"), ("force_wide", "force_wide"), ("wide", "wide"),
          ("locked", "locked")]


def main():
    # The first settling run of `make bench-loop`, or its folder given on the command line
    folder = ROOT / "build" / "bench" / "loop" / "tt" / "settling"
    if len(sys.argv) > 1:
        folder = pathlib.Path(sys.argv[1])
    wave = {**read_wrdata(folder / "settling.txt"), **read_wrdata(folder / "logic.txt")}
    t = wave["time"] * 1e6
    vdd = float(np.max(wave["v(rst_n)"]))

    figure, axis = plt.subplots(figsize=(6.4, 2.8), dpi=100)
    for lane, (name, label) in enumerate(reversed(TRACES)):
        axis.plot(t, lane * 1.5 + wave[f"v({name})"] / vdd, linewidth=0.8)
    axis.set_yticks([lane * 1.5 + 0.5 for lane in range(len(TRACES))])
    axis.set_yticklabels([label for _, label in reversed(TRACES)])
    axis.set_xlabel("time (us)")
    axis.set_xlim(0, t[-1])
    axis.set_title("Settling run at tt, channel 2, koulock_logic co-simulated\n"
                   "(schematic, behavioural ring and prescaler)", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "logic_settling_tt.png"
    figure.savefig(out)
    print(f"wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
