"""Closed-loop bench at channel 2 (1 GHz) in the specification's two-run form.

The settling run keeps every block on transistors except the ring and the
prescaler, which become a behavioural oscillator fitted to the transistor ring at
this corner. It starts with vctl 3 % off frequency, the line near lock and the
indicator forced wide, and runs through acquisition, handover and narrow settling.
The transistor run then takes ten reference cycles on transistors alone, started
from the settling run's end state, with a 200 ps reference phase offset whose
correction it checks.
"""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches import measure
from benches.sim import ROOT, Bench, SimulationError

REFERENCE_HZ = 31.25e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
CHANNEL_N = 32
PRESCALE = 4
TARGET_HZ = CHANNEL_N * REFERENCE_HZ
COMBINED_PERIOD = REFERENCE_PERIOD / 8

CELLS = ["delay_cell", "replica_bias", "ring_to_cmos", "output_buffer", "tspc_prescaler", "divider8",
         "monitor_divider", "ref_buffer", "ref_retimer", "pfd", "pump_reference", "pump_narrow", "pump_wide",
         "loop_filter", "dll_stage", "dll_detector", "dll_pump", "edge_combiner", "lock_indicator", "beta_bias"]
LEVELS = ["ring_oscillator", "delay_line"]
TOP = ROOT / "spice" / "koulock.spice"

# Slow state carried from the settling run into the transistor run
STATE_NODES = {
    "vctl": "xchip.vctl",
    "filter_c1": "xchip.xfilter.zero",
    "line_control": "xchip.xline.control",
    "indicator_cap": "xchip.xindicator.cap",
}

SETTLING_TIME = 1.0e-6
START_OFFSET = 0.03
PHASE_OFFSET = 200e-12
EDGE = 100e-12
MEASURED_CYCLES = 10
LOOP_BANDWIDTH_PRODUCT = 0.44
WINDOW_LOW = 0.45
# The ring's period moves by percents with a coarse step: the fit and the transistor run share this one.
RING_STEP = 20e-12
# The ring's replica bias takes some 40 ns to settle from its kick, and moves the period by 0.4 % meanwhile.
RING_SETTLE = 40e-9
RING_STOP = 52e-9


def log(text):
    print(f"loop: {text}", file=sys.stderr, flush=True)


def pump_code(kvco_per_v):
    """Code that sets Icp R Kvco/f to 0.44 V with Icp = code x 2 uA and R = 5 kOhm."""
    code = int(round(LOOP_BANDWIDTH_PRODUCT / (abs(kvco_per_v) * 2e-6 * 5e3)))
    return min(127, max(20, code))


def logic_sources(vdd, band, code, force_until, pumps_off=False, preset=0):
    """The sequencer's outputs as the bench holds them: the logic is not in this run."""
    lines = ["* logic outputs"]
    bits = {f"band{i}": (band >> i) & 1 for i in range(3)}
    psel = PRESCALE - 2
    bits.update({f"psel{i}": (psel >> i) & 1 for i in range(2)})
    bits.update({f"code{i}": (code >> i) & 1 for i in range(7)})
    bits.update({"align": 1, "dll_hold": 0, "pumps_off": int(pumps_off),
                 "preset0": preset & 1, "preset1": (preset >> 1) & 1})
    for name, value in bits.items():
        lines.append(f"vlogic_{name} {name} 0 {vdd * value:g}")
    if force_until > 0:
        lines.append(f"vlogic_force_wide force_wide 0 pwl(0 {vdd:g} {force_until:g} {vdd:g} "
                     f"{force_until + 100e-12:g} 0)")
    else:
        lines.append("vlogic_force_wide force_wide 0 0")
    return "\n".join(lines)


def chip_instance():
    ports = ("ref_in band0 band1 band2 psel0 psel1 code0 code1 code2 code3 code4 code5 code6 "
             "align dll_hold force_wide pumps_off preset0 preset1 clk_out ref_clk mon_clk wide vdd 0")
    return f"xchip {ports} koulock"


def reference_source(vdd, delay):
    """31.25 MHz reference with 100 ps edges through a 200 Ohm source."""
    half = REFERENCE_PERIOD / 2
    return (f"vref ref_source 0 pulse(0 {vdd:g} {delay:g} {EDGE:g} {EDGE:g} {half - EDGE:g} {REFERENCE_PERIOD:g})\n"
            "rref ref_source ref_in 200")


def reference_points(vdd, rise, stop):
    """Corners of the periodic reference with a rising edge starting at rise, from t = 0 to stop.

    rise may lie before 0: the run then starts part way through a period, as a run that takes
    over another run's state must.
    """
    half = REFERENCE_PERIOD / 2
    first = int(np.floor(-rise / REFERENCE_PERIOD)) - 1
    last = int(np.ceil((stop - rise) / REFERENCE_PERIOD)) + 1
    times, values = [], []
    for k in range(first, last + 1):
        start = rise + k * REFERENCE_PERIOD
        times += [start, start + EDGE, start + half, start + half + EDGE]
        values += [0.0, vdd, vdd, 0.0]
    times, values = np.array(times), np.array(values)
    inside = (times > 0) & (times <= stop)
    return np.concatenate(([0.0], times[inside])), np.concatenate(([np.interp(0.0, times, values)], values[inside]))


def reference_pwl(vdd, rise, stop):
    """reference_source for any phase at t = 0, as a piecewise-linear source."""
    times, values = reference_points(vdd, rise, stop)
    pairs = " ".join(f"{t:.6g} {v:.4g}" for t, v in zip(times, values))
    return f"vref ref_source 0 pwl({pairs})\nrref ref_source ref_in 200"


def loads():
    return "cclk_out clk_out 0 100f\ncmon mon_clk 0 5f\ncref_clk ref_clk 0 5f"


# Oscillator fit

def ring_frequency(bench, band, vctl, tag):
    """The transistor ring's frequency with the loads it has in the top, at the transistor run's step."""
    vdd = bench.corner.vdd
    psel = PRESCALE - 2
    bits = [(band >> 0) & 1, (band >> 1) & 1, (band >> 2) & 1, psel & 1, (psel >> 1) & 1]
    body = f"""
vdd vdd 0 {vdd:g}
vctl vctl_source 0 {vctl:g}
rctl vctl_source vctl 5k
cctl vctl 0 2.4p
vbits band0 0 {bits[0] * vdd:g}
vbits1 band1 0 {bits[1] * vdd:g}
vbits2 band2 0 {bits[2] * vdd:g}
vpsel0 psel0 0 {bits[3] * vdd:g}
vpsel1 psel1 0 {bits[4] * vdd:g}
ibias_converter bias_converter 0 20u
ibias_output bias_output 0 20u
xring vctl band0 band1 band2 ring_p ring_n vdd 0 ring_oscillator
xconverter ring_p ring_n bias_converter ring_clk vdd 0 ring_to_cmos
xoutput ring_p ring_n bias_output clk_out vdd 0 output_buffer
xprescaler ring_clk psel0 psel1 prescaled vdd 0 tspc_prescaler
cclk_out clk_out 0 100f
* divider8, monitor_divider and the wide PFD's input
cprescaled prescaled 0 12f
.ic v(ring_p)={vdd:g} v(ring_n)={vctl:.4g}
.control
set wr_singlescale
set wr_vecnames
tran {RING_STEP:g} {RING_STOP:g} {RING_SETTLE:g} {RING_STEP:g}
wrdata ring.txt v(ring_clk)
.endc
"""
    run = bench.run(tag, body)
    wave = run.wave("ring.txt")
    return measure.frequency(wave["time"], wave["v(ring_clk)"], vdd / 2), run.cpu_s


def band_search(bench):
    """Binary search over the band code with vctl at the window centre, as the sequencer does it.

    Keeps the band whose centre frequency lies nearest the target of the two that the search ends between.
    """
    centre = 0.5 * (WINDOW_LOW + bench.corner.vdd - 0.65)
    low, high, seen, cpu = 0, 7, {}, 0.0
    while low <= high:
        band = (low + high) // 2
        seen[band], more = ring_frequency(bench, band, centre, f"search_band{band}")
        cpu += more
        if seen[band] < TARGET_HZ:
            low = band + 1
        else:
            high = band - 1
    best = min(seen, key=lambda b: abs(np.log(seen[b] / TARGET_HZ)))
    log("band search at the window centre: " + ", ".join(f"band {b} {f / 1e6:.1f} MHz" for b, f in sorted(seen.items())))
    return best, seen[best], cpu


def oscillator_fit(bench):
    """Band for 1 GHz from a binary search at the window centre, then f(vctl) of the ring with its loads.

    The curve is taken with the transistor run's own time step and load, so the behavioural
    oscillator and the transistor ring agree at the lock point.
    """
    band, centre_hz, cpu = band_search(bench)
    # A first guess of the lock voltage from the plan's 1 per volt, refined by the fit below
    centre = 0.5 * (WINDOW_LOW + bench.corner.vdd - 0.65)
    lock = centre + (centre_hz - TARGET_HZ) / TARGET_HZ
    offsets = [-0.4, -0.15, -0.04, 0.04, 0.15, 0.4]
    voltages = sorted({round(min(bench.corner.vdd - 0.3, max(0.05, lock + x)), 4) for x in offsets})
    jobs = [(f"ring_{index}", voltage) for index, voltage in enumerate(voltages)]
    results = [ring_frequency(bench, band, voltage, tag) for tag, voltage in jobs]
    cpu += sum(r[1] for r in results)
    points = sorted(zip(voltages, [r[0] for r in results]))
    vctl = np.array([p[0] for p in points])
    freq = np.array([p[1] for p in points])
    log("ring curve: " + ", ".join(f"{v:.3f} V {f / 1e6:.1f} MHz" for v, f in points) + f", {cpu:.0f} CPU s")
    if np.any(np.diff(freq) >= 0):
        raise SimulationError(f"ring curve of band {band} is not falling with vctl")
    if not freq[-1] < TARGET_HZ < freq[0]:
        raise SimulationError(f"band {band} does not reach {TARGET_HZ / 1e6:g} MHz")
    return band, vctl, freq, cpu


def lock_voltage(vctl, freq, target):
    return float(np.interp(target, freq[::-1], vctl[::-1]))


def gain_per_volt(vctl, freq, at):
    """|Kvco|/f at vctl = at, from the two fitted points around it."""
    slope = np.gradient(freq, vctl)
    return float(abs(np.interp(at, vctl, slope)) / np.interp(at, vctl, freq))


def oscillator_model(vctl, freq, vdd):
    """Behavioural ring and prescaler: a controlled oscillator at f/P with real-edge output."""
    control = " ".join(f"{v:.5g}" for v in vctl)
    frequency = " ".join(f"{f / PRESCALE:.8g}" for f in freq)
    return f"""
.subckt oscillator_model vctl prescaled
aoscillator vctl prescaled_digital oscillator_table
.model oscillator_table d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5
+ init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
aoutput [prescaled_digital] [prescaled] oscillator_output
.model oscillator_output dac_bridge(out_low=0 out_high={vdd:g} t_rise=60p t_fall=60p)
.ends oscillator_model
"""


def settling_top(folder):
    """koulock's top with the ring, converters and prescaler replaced by oscillator_model."""
    replaced = {"xring", "xconverter", "xoutput", "xprescaler"}
    out, skip = [], False
    for line in TOP.read_text().splitlines():
        first = line.split()[0].lower() if line.split() else ""
        if first == "+" and skip:
            continue
        skip = first in replaced
        if skip:
            continue
        if first == ".ends":
            out.append("xoscillator vctl prescaled oscillator_model")
            out.append("rclk_out clk_out vss 1meg")
        out.append(line)
    found = sum(1 for line in TOP.read_text().splitlines() if line.split() and line.split()[0].lower() in replaced)
    if found != len(replaced):
        raise SimulationError(f"top level has {found} of the {len(replaced)} oscillator instances")
    path = folder / "koulock_settling.spice"
    path.write_text("* koulock top for the settling run, oscillator behavioural\n" + "\n".join(out) + "\n")
    return path


# Delay line near lock

# Nets of the reference side, named as in the top: the line run's state at one instant is the
# transistor run's start.
LINE_PREFIXES = ("xref_buffer.", "xline.", "xcombiner.", "xretimer.")
LINE_NETS = {"ref_in": "ref_in", "ref_clk": "ref_clk", "combined": "xchip.combined",
             "ref_retimed": "xchip.ref_retimed", **{f"tap{k}": f"xchip.tap{k}" for k in range(1, 17)}}
LINE_TIME = 0.9e-6
LINE_FIRST_RISE = 2e-9
# The state is kept over the line run's last reference period and a little more.
LINE_KEPT = 1.25 * REFERENCE_PERIOD


def line_deck(vdd):
    """The top's reference side alone: buffer, line, combiner and retimer with the top's loads."""
    taps = " ".join(f"tap{k}" for k in range(1, 17))
    return f"""
vdd vdd 0 {vdd:g}
{reference_source(vdd, LINE_FIRST_RISE)}
xref_buffer ref_in ref_clk vdd 0 ref_buffer
vhold dll_hold 0 pwl(0 {vdd:g} 50n {vdd:g} 50.1n 0)
ibias bias_line 0 20u
xline ref_clk dll_hold bias_line ref_clk {taps} vdd 0 delay_line
xcombiner ref_clk {" ".join(f"tap{k}" for k in range(1, 16))} combined vdd 0 edge_combiner
xretimer combined tap15 ref_retimed vdd 0 ref_retimer
* loads of the top: both PFDs, divider8's reference input and the bench's ref_clk load
vlow low 0 0
vhigh high 0 {vdd:g}
xload_wide combined low load_up_wide load_dn_wide vdd 0 pfd
xload_narrow ref_retimed low load_up_narrow load_dn_narrow vdd 0 pfd
xload_divider low ref_clk high low load_divided vdd 0 divider8
cref_clk ref_clk 0 5f
.control
set wr_singlescale
set wr_vecnames
tran 20p {LINE_TIME:g} {LINE_TIME - LINE_KEPT:g} 100p
wrdata line.txt all
.endc
"""


def line_lock(bench):
    """The reference side at lock, from the line locking from minimum delay.

    Returns the line control and the state of every reference-side node over the run's last period.
    """
    run = bench.run("line_lock", line_deck(bench.corner.vdd))
    wave = run.wave("line.txt")
    control = wave["xline.control"]
    if np.ptp(control) > 0.01:
        raise SimulationError(f"line control still moves by {np.ptp(control):.3g} V at the end of the lock run")
    log(f"line control at lock {np.mean(control):.4f} V, {run.cpu_s:.0f} CPU s")
    return float(np.mean(control)), wave, run.cpu_s


def line_state(wave, vdd, start_to_edge):
    """The reference side's state at the instant the next retimed edge is start_to_edge away.

    Returns the state as .ic values under the top's names, and the rise of the reference that
    continues it from t = 0.
    """
    t = wave["time"]
    retimed = measure.crossings(t, wave["ref_retimed"], vdd / 2, "rise")
    retimed = retimed[retimed - start_to_edge >= t[0]]
    if retimed.size == 0:
        raise SimulationError("no retimed reference edge in the kept part of the line run")
    instant = retimed[-1] - start_to_edge
    state = {}
    for name, values in wave.items():
        if name == "time" or "#" in name:
            continue
        if name in LINE_NETS:
            state[LINE_NETS[name]] = float(np.interp(instant, t, values))
        elif name.startswith(LINE_PREFIXES):
            state["xchip." + name] = float(np.interp(instant, t, values))
    missing = [net for net in LINE_NETS.values() if net not in state]
    if missing:
        raise SimulationError(f"line run has no {', '.join(missing)}")
    rise = LINE_FIRST_RISE - instant
    return state, rise


# Settling run

SETTLING_SIGNALS = ["xchip.vctl", "wide", "xchip.up_wide", "xchip.dn_wide", "xchip.up_narrow", "xchip.dn_narrow",
                    "xchip.ref_retimed", "xchip.divided", "xchip.prescaled", "xchip.combined", "ref_clk",
                    "xchip.xindicator.cap"]


def state_ic(state):
    return ".ic " + " ".join(f"v({STATE_NODES[name]})={value:.6g}" for name, value in state.items())


def settling_run(bench, band, code, vctl, freq, line_control):
    vdd = bench.corner.vdd
    folder = bench.folder / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    top = settling_top(folder)
    start_vctl = lock_voltage(vctl, freq, TARGET_HZ * (1 - START_OFFSET))
    state = {"vctl": start_vctl, "filter_c1": start_vctl, "line_control": line_control}
    signals = " ".join(f"v({name})" for name in SETTLING_SIGNALS)
    body = f"""
vdd vdd 0 {vdd:g}
{reference_source(vdd, 2e-9)}
{logic_sources(vdd, band, code, force_until=5e-9)}
{chip_instance()}
{loads()}
.include {top}
{oscillator_model(vctl, freq, vdd)}
{state_ic(state)}
.control
set wr_singlescale
set wr_vecnames
tran 20p {SETTLING_TIME:g} 0 100p
wrdata settling.txt {signals}
.endc
"""
    run = bench.run("settling", body)
    log(f"settling run: band {band}, code {code}, start vctl {start_vctl:.4f} V, {run.cpu_s:.0f} CPU s")
    return run, run.wave("settling.txt")


def settling_figures(wave, vdd):
    """Handover, frequency and phase error at the end of the settling run."""
    t = wave["time"]
    half = vdd / 2
    stop = t[-1]
    wide = wave["v(wide)"]
    falls = measure.crossings(t, wide, half, "fall")
    rises = measure.crossings(t, wide, half, "rise")
    if falls.size == 0:
        raise SimulationError("wide never fell in the settling run")
    handover = falls[-1]
    stays_narrow = wide[-1] < half and (rises.size == 0 or rises[-1] < handover)
    late = stop - 250e-9
    prescaled = measure.crossings(t, wave["v(xchip.prescaled)"], half, "rise")
    prescaled = prescaled[prescaled > late]
    if prescaled.size < 20:
        raise SimulationError(f"only {prescaled.size} prescaler edges in the last 250 ns")
    frequency = PRESCALE * (prescaled.size - 1) / (prescaled[-1] - prescaled[0])
    reference = measure.crossings(t, wave["v(xchip.ref_retimed)"], half, "rise")
    divided = measure.crossings(t, wave["v(xchip.divided)"], half, "rise")
    reference = reference[reference > stop - 8.5 * REFERENCE_PERIOD]
    if reference.size < 6 or divided.size < 6:
        raise SimulationError("too few narrow PFD edges at the end of the settling run")
    error = measure.phase_error(reference, divided)
    window = stop - 200e-9
    duty = measure.pulse_duty(t, wave["v(xchip.up_wide)"], wave["v(xchip.dn_wide)"], half, window, stop)
    return {
        "handover_us": handover * 1e6,
        "stays_narrow": stays_narrow,
        "narrow_time_us": (stop - handover) * 1e6,
        "frequency_error_ppm": (frequency / TARGET_HZ - 1) * 1e6,
        "phase_error_ps": error * 1e12,
        "wide_duty_pct": duty * 100,
    }


def settled(figures):
    """Lock as measured: narrow for the last 0.5 us, 0.1 % in frequency, phase steady within 100 ps."""
    error = figures["phase_error_ps"]
    return (figures["stays_narrow"] and figures["narrow_time_us"] >= 0.5
            and abs(figures["frequency_error_ppm"]) <= 1000
            and np.ptp(error) <= 100 and abs(np.mean(error)) <= 1000)


# Ten reference cycles on transistors

# Blocks whose state the transistor run takes from the alignment run: the ring and the dividers
RING_PREFIXES = ("xchip.xring.", "xchip.xconverter.", "xchip.xoutput.", "xchip.xprescaler.", "xchip.xdivider.",
                 "xchip.xmonitor.")
RING_NETS = ("xchip.ring_p", "xchip.ring_n", "xchip.ring_clk", "clk_out", "xchip.prescaled", "xchip.divided",
             "mon_clk")
# divider8's first edge in the transistor run
DIVIDER_LEAD = 3e-9
ALIGNMENT_STOP = 4 * REFERENCE_PERIOD + 8e-9
DIVIDE = 8


def initial_conditions(values):
    """.ic lines, ten nodes a line."""
    items = [f"v({name})={value:.6g}" for name, value in values.items()]
    return "\n".join(".ic " + " ".join(items[i:i + 10]) for i in range(0, len(items), 10))


def transistor_body(bench, band, code, reference, values, stop, pumps_off, record, keep_from=0.0):
    vdd = bench.corner.vdd
    return f"""
vdd vdd 0 {vdd:g}
{reference}
{logic_sources(vdd, band, code, force_until=0, pumps_off=pumps_off)}
{chip_instance()}
{loads()}
.include {TOP}
{initial_conditions(values)}
.control
set wr_singlescale
set wr_vecnames
tran {RING_STEP:g} {stop:g} {keep_from:g} {RING_STEP:g}
wrdata {record}
.endc
"""


def steady_edge(divided, prescaled):
    """The edge that ends the first two divider8 cycles running of eight prescaler cycles each.

    divider8 can take a cycle or two to leave the state that the operating point gives it.
    """
    divided = np.asarray(divided, dtype=float)
    counts = np.histogram(prescaled, bins=divided)[0] if divided.size > 1 else np.array([], dtype=int)
    for index in range(1, counts.size):
        if counts[index - 1] == DIVIDE and counts[index] == DIVIDE and divided[index + 1] > DIVIDER_LEAD:
            return float(divided[index + 1])
    raise SimulationError(f"divider8 never gave two cycles of {DIVIDE} prescaler cycles running "
                          f"(cycles of {counts.tolist()})")


def alignment(bench, band, code, state):
    """The ring's and the dividers' state a little before a divider8 edge in steady counting.

    The pumps are off, so the fitted lock voltage serves as well as the settling run's end state.
    A small differential kick starts the ring. A first pass finds the edge, and a second,
    identical up to that instant, keeps every node there.
    """
    vdd = bench.corner.vdd
    values = {STATE_NODES[name]: value for name, value in state.items()}
    values.update({"xchip.ring_p": vdd, "xchip.ring_n": state["vctl"]})
    reference = reference_source(vdd, LINE_FIRST_RISE)
    first = bench.run("align", transistor_body(bench, band, code, reference, values, ALIGNMENT_STOP, True,
                                               "align.txt v(xchip.divided) v(xchip.prescaled)"))
    wave = first.wave("align.txt")
    divided = measure.crossings(wave["time"], wave["v(xchip.divided)"], vdd / 2, "rise")
    prescaled = measure.crossings(wave["time"], wave["v(xchip.prescaled)"], vdd / 2, "rise")
    edge = steady_edge(divided, prescaled)
    instant = edge - DIVIDER_LEAD
    second = bench.run("align_state", transistor_body(bench, band, code, reference, values, instant, True,
                                                      "state.txt all", keep_from=instant - 200e-12))
    wave = second.wave("state.txt")
    ring = {}
    for name, column in wave.items():
        if "#" in name:
            continue
        if name in RING_NETS or name.startswith(RING_PREFIXES):
            ring[name] = float(column[-1])
    missing = [net for net in RING_NETS if net not in ring]
    if missing:
        raise SimulationError(f"alignment run has no {', '.join(missing)}")
    cpu = first.cpu_s + second.cpu_s
    log(f"alignment: divider8 edges at {np.round(divided * 1e9, 3)} ns, ring and dividers kept at "
        f"{instant * 1e9:.3f} ns ({len(ring)} nodes), {cpu:.0f} CPU s")
    return ring, cpu


TRANSISTOR_SIGNALS = ["xchip.vctl", "wide", "clk_out", "xchip.ring_clk", "mon_clk", "ref_clk", "xchip.ref_retimed",
                      "xchip.divided", "xchip.up_narrow", "xchip.dn_narrow", "xchip.prescaled", "xchip.combined"]


def transistor_run(bench, band, code, state, ring, line_wave):
    """Ten reference cycles on transistors, every block started in lock.

    The ring and the dividers start from the alignment run, the reference side from the line run,
    and vctl, the filter and the indicator from the settling run. The line run's instant is chosen
    so that the retimed reference edge comes the phase offset after divider8's first edge: the
    reference is late, the feedback leads, and dn must act.
    """
    vdd = bench.corner.vdd
    line, rise = line_state(line_wave, vdd, DIVIDER_LEAD + PHASE_OFFSET)
    values = {STATE_NODES[name]: value for name, value in state.items() if name != "line_control"}
    values.update(line)
    values.update(ring)
    stop = DIVIDER_LEAD + MEASURED_CYCLES * REFERENCE_PERIOD + 2e-9
    signals = " ".join(f"v({signal})" for signal in TRANSISTOR_SIGNALS)
    run = bench.run("transistor", transistor_body(bench, band, code, reference_pwl(vdd, rise, stop), values, stop,
                                                  False, f"transistor.txt {signals} i(vdd)"))
    log(f"transistor run: {len(values)} nodes set, {run.cpu_s:.0f} CPU s")
    return run, run.wave("transistor.txt")


def transistor_figures(wave, vdd):
    """Division, phase error and power over the last ten reference cycles of the transistor run."""
    t = wave["time"]
    half = vdd / 2
    divided = measure.crossings(t, wave["v(xchip.divided)"], half, "rise")
    if divided.size < MEASURED_CYCLES + 1:
        raise SimulationError(f"only {divided.size} divider8 edges in the transistor run")
    divided = divided[-MEASURED_CYCLES - 1:]
    start, stop = divided[0], divided[-1]
    ring = measure.crossings(t, wave["v(xchip.ring_clk)"], half, "rise")
    monitor = measure.crossings(t, wave["v(mon_clk)"], half, "rise")
    counts = np.histogram(ring, bins=divided)[0]
    monitor_counts = np.histogram(monitor, bins=divided)[0]
    output = measure.crossings(t, wave["v(clk_out)"], half, "rise")
    output = output[(output >= start) & (output <= stop)]
    if output.size < 3:
        raise SimulationError("clk_out does not toggle in the transistor run")
    frequency = (output.size - 1) / (output[-1] - output[0])
    retimed = measure.crossings(t, wave["v(xchip.ref_retimed)"], half, "rise")
    retimed = retimed[(retimed > start - REFERENCE_PERIOD / 2) & (retimed < stop + REFERENCE_PERIOD / 2)]
    error = measure.phase_error(retimed, divided)
    # vctl 2 ns before each divider8 edge, clear of the pump pulses
    vctl = np.interp(divided - 2e-9, t, wave["v(xchip.vctl)"])
    return {
        "vctl": vctl,
        "counts": counts,
        "monitor_counts": monitor_counts,
        "frequency_error_ppm": (frequency / TARGET_HZ - 1) * 1e6,
        "phase_error_ps": error * 1e12,
        "power_mw": supply_power(wave, vdd, start, stop),
    }


def supply_power(wave, vdd, start, stop):
    """Mean power drawn from vdd between start and stop, in mW."""
    t = wave["time"]
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise SimulationError("no samples in the power window")
    return float(-np.trapezoid(wave["i(vdd)"][window], t[window]) / (t[window][-1] - t[window][0]) * vdd * 1e3)


def corrected(error_ps, vctl):
    """The loop's first correction of the leading feedback has the right sign.

    The feedback starts leading (negative error), so the first cycle's pumping must raise vctl,
    which slows the ring (the fit checks that the frequency falls with vctl), and the next
    error must lie closer to zero.
    """
    error_ps, vctl = np.asarray(error_ps, dtype=float), np.asarray(vctl, dtype=float)
    if error_ps.size < 2 or vctl.size < 2:
        raise measure.MeasurementError("need two cycles to judge the correction")
    return bool(error_ps[0] < 0 and vctl[1] > vctl[0] and error_ps[1] > error_ps[0])


def main(corner_name):
    bench = Bench("loop", CELLS, LEVELS, corner_name, jobs=1)
    vdd = bench.corner.vdd
    # The line lock and the oscillator fit are independent, so they run side by side.
    with ThreadPoolExecutor(2) as pool:
        line_job = pool.submit(line_lock, bench)
        fit_job = pool.submit(oscillator_fit, bench)
        line_control, line_wave, line_cpu = line_job.result()
        band, vctl, freq, fit_cpu = fit_job.result()
    lock = lock_voltage(vctl, freq, TARGET_HZ)
    gain = gain_per_volt(vctl, freq, lock)
    code = pump_code(gain)
    log(f"band {band}, lock at {lock:.4f} V, |Kvco|/f {gain:.3f} /V, pump code {code}")

    # The alignment run has the pumps off, so the fitted lock voltage serves it as well as the
    # settling run's end state would, and it runs beside the settling run.
    guess = {"vctl": lock, "filter_c1": lock, "line_control": line_control, "indicator_cap": 0.0}
    with ThreadPoolExecutor(2) as pool:
        align_job = pool.submit(alignment, bench, band, code, guess)
        settling_job = pool.submit(settling_run, bench, band, code, vctl, freq, line_control)
        ring, align_cpu = align_job.result()
        settling, wave = settling_job.result()
    settle = settling_figures(wave, vdd)
    settle_ok = settled(settle)
    log(f"settling run: handover at {settle['handover_us']:.3f} us, frequency error "
        f"{settle['frequency_error_ppm']:.0f} ppm, phase error {np.mean(settle['phase_error_ps']):.1f} ps "
        f"(spread {np.ptp(settle['phase_error_ps']):.1f} ps), wide duty {settle['wide_duty_pct']:.1f} %, "
        f"{'settled' if settle_ok else 'NOT settled'}")

    # End state of the settling run
    t = wave["time"]
    late = t > t[-1] - REFERENCE_PERIOD
    state = {"vctl": float(np.mean(wave["v(xchip.vctl)"][late])), "line_control": line_control,
             "indicator_cap": float(wave["v(xchip.xindicator.cap)"][-1])}
    state["filter_c1"] = state["vctl"]
    figures = {
        "settled": int(settle_ok),
        "static_phase_ps": abs(float(np.mean(settle["phase_error_ps"]))),
        "wide_duty_pct": settle["wide_duty_pct"],
        "handover_us": settle["handover_us"],
        "frequency_error_ppm": settle["frequency_error_ppm"],
        "band": band,
        "pump_code": code,
        "kvco_per_v": gain,
        "fit_cpu_s": fit_cpu,
        "line_cpu_s": line_cpu,
        "settling_cpu_s": settling.cpu_s,
    }
    transistor, twave = transistor_run(bench, band, code, state, ring, line_wave)
    figures["transistor_cpu_s"] = transistor.cpu_s + align_cpu
    try:
        cycles = transistor_figures(twave, vdd)
    except (SimulationError, measure.MeasurementError) as err:
        # The loop is not locked. Power still comes from the last ten reference periods of the run.
        log(f"transistor run: no divider8 cycles to judge ({err})")
        t = twave["time"]
        figures.update({"locked": 0, "count_right": 0, "correction_right": 0,
                        "power_mw": supply_power(twave, vdd, t[-1] - MEASURED_CYCLES * REFERENCE_PERIOD, t[-1])})
        return figures
    count_ok = bool(np.all(cycles["counts"] == CHANNEL_N) and np.all(cycles["monitor_counts"] == CHANNEL_N // 16))
    correction_ok = corrected(cycles["phase_error_ps"], cycles["vctl"])
    log(f"transistor run: ring cycles per divider8 cycle {cycles['counts']}, monitor cycles "
        f"{cycles['monitor_counts']}, phase error {np.round(cycles['phase_error_ps'], 1)} ps, vctl "
        f"{np.round(cycles['vctl'], 4)} V, output frequency "
        f"error {cycles['frequency_error_ppm']:.0f} ppm, power {cycles['power_mw']:.2f} mW")
    figures.update({
        "locked": int(settle_ok and count_ok and correction_ok),
        "count_right": int(count_ok),
        "correction_right": int(correction_ok),
        "power_mw": cycles["power_mw"],
        "transistor_frequency_error_ppm": cycles["frequency_error_ppm"],
    })
    return figures
