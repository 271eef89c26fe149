"""The whole acquisition at channel 2 on transistors alone, outside CI (make loop-full)."""

from benches import reference, settling
from benches.alignment import line_lock
from benches.sim import Bench

# as the loop bench's settling run: channel 2, from 3 % below the target
CHANNEL = 2
START_OFFSET = 0.03

FULL_TIME = 3.0e-6
# 10 ps steps: 20 ps moves a 1 GHz ring's period by several percent.
FULL_STEP = 10e-12
# force_wide rises this far into the run
FORCE_AT = 1e-9


def full_body(vdd, fit, line_control):
    """The settling run's start on the transistor top: 3 % below the target, narrow, forced wide at 1 ns."""
    start_vctl = fit.vctl_for(fit.target_hz * (1 - START_OFFSET))
    nodes = dict(settling.lock_start(start_vctl, line_control).nodes)
    # no behavioural oscillator here, so no lag node
    nodes.pop(settling.OSCILLATOR_LAG)
    nodes.update({"xchip.ring_p": vdd, "xchip.ring_n": start_vctl})
    signals = " ".join(f"v({name})" for name in settling.SIGNALS)
    return f"""
{settling.top_body(vdd, fit.band, fit.code, fit.prescale, force_start=FORCE_AT)}
* reference
{reference.reference_pulse(vdd, 2e-9)}
.include {settling.TOP}
{settling.initial_conditions(nodes)}
.control
set wr_singlescale
set wr_vecnames
tran {FULL_STEP:g} {FULL_TIME:g} 0 {FULL_STEP:g}
wrdata settling.txt {signals} v(clk_out)
.endc
"""


def main(corner_name):
    bench = Bench("loop_full", settling.TOP_CELLS, settling.TOP_LEVELS, corner_name, jobs=1)
    vdd = bench.corner.vdd
    fit = settling.fit(bench, CHANNEL)
    line_control, _, _ = line_lock(bench)
    run = bench.run("full", full_body(vdd, fit, line_control))
    wave = run.wave("settling.txt")
    figures = settling.settling_figures(wave, vdd, CHANNEL)
    judged = settling.rest(wave, vdd)
    return {
        "locked": int(judged.at_rest),
        "static_phase_ps": abs(judged.mean_ps),
        "drift_ps": judged.drift_ps,
        "handover_us": figures["handover_us"],
        "frequency_error_ppm": figures["frequency_error_ppm"],
        "wide_duty_pct": figures["wide_duty_pct"],
        "band": fit.band,
        "pump_code": fit.code,
        "full_cpu_s": run.cpu_s,
    }
