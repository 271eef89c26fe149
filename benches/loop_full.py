"""The whole acquisition at channel 2 on transistors alone, outside CI (make loop-full)."""

import numpy as np

from benches import loop
from benches.sim import Bench

FULL_TIME = 3.0e-6


def main(corner_name):
    bench = Bench("loop_full", loop.CELLS, loop.LEVELS, corner_name, jobs=1)
    vdd = bench.corner.vdd
    band, vctl, freq, _ = loop.oscillator_fit(bench)
    lock = loop.lock_voltage(vctl, freq, loop.TARGET_HZ)
    code = loop.pump_code(loop.gain_per_volt(vctl, freq, lock))
    line_control, _, _ = loop.line_lock(bench)
    start_vctl = loop.lock_voltage(vctl, freq, loop.TARGET_HZ * (1 - loop.START_OFFSET))
    state = {"vctl": start_vctl, "filter_c1": start_vctl, "line_control": line_control}
    signals = " ".join(f"v({name})" for name in loop.SETTLING_SIGNALS)
    # 10 ps steps: 20 ps moves a 1 GHz ring's period by several percent.
    body = f"""
vdd vdd 0 {vdd:g}
{loop.reference_source(vdd, 2e-9)}
{loop.logic_sources(vdd, band, code, force_until=5e-9)}
{loop.chip_instance()}
{loop.loads()}
.include {loop.TOP}
{loop.state_ic(state)}
.ic v(xchip.ring_p)={vdd:g} v(xchip.ring_n)={start_vctl:.4g}
.control
set wr_singlescale
set wr_vecnames
tran 10p {FULL_TIME:g}
wrdata settling.txt {signals} v(clk_out)
.endc
"""
    run = bench.run("full", body, timeout_s=6 * 3600)
    figures = loop.settling_figures(run.wave("settling.txt"), vdd)
    return {
        "locked": int(loop.settled(figures)),
        "handover_us": figures["handover_us"],
        "frequency_error_ppm": figures["frequency_error_ppm"],
        "static_phase_ps": abs(float(np.mean(figures["phase_error_ps"]))),
        "wide_duty_pct": figures["wide_duty_pct"],
        "cpu_s": run.cpu_s,
    }
