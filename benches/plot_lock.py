"""Lock transient of the settling run at tt: vctl, wide and the narrow phase error."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import measure
from benches.sim import ROOT, read_wrdata


def main():
    # The settling record of `make bench-loop` with its continuations, or a file given on the command line
    source = ROOT / "build" / "bench" / "loop" / "tt" / "settling" / "record.txt"
    if len(sys.argv) > 1:
        source = pathlib.Path(sys.argv[1])
    wave = read_wrdata(source)
    t = wave["time"] * 1e6
    vdd = float(np.max(wave["v(wide)"]))
    retimed = measure.crossings(wave["time"], wave["v(xchip.ref_retimed)"], vdd / 2, "rise")
    divided = measure.crossings(wave["time"], wave["v(xchip.divided)"], vdd / 2, "rise")
    error = measure.phase_error(retimed, divided)

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    top.plot(t, wave["v(xchip.vctl)"], linewidth=0.8)
    top.set_ylabel("vctl (V)")
    middle.plot(t, wave["v(wide)"], linewidth=0.8, color="tab:red")
    middle.set_ylabel("wide (V)")
    bottom.plot(retimed * 1e6, error * 1e9, ".", markersize=3, color="tab:green")
    bottom.set_ylabel("narrow phase\nerror (ns)")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-4, 4)
    top.set_title("Settling run at tt, channel 2, started narrow and forced wide\n(schematic, behavioural ring and prescaler)", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "lock_tt.png"
    figure.savefig(out)
    print(f"wrote {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
