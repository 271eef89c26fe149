import pytest

from benches import relock
from benches.measure import MeasurementError
from benches.sim import SimulationError

PERIOD = 1 / relock.REFERENCE_HZ


def target(channel):
    return relock.CHANNELS[channel] * relock.REFERENCE_HZ


def relock_text(delays, first=300, length=300, after=None, replace=None):
    """Records of the six changes: change i is 2 % high for delays[i] cycles, then on target.

    after maps a change to a cycle (from its write) that is 0.2 % low; replace maps a record
    line's index to another text.
    """
    lines = []
    cycle = first - 10
    for k in range(first - 10, first):
        lines.append(f"frequency {k} {target(0):.12e}")
    for index, ((_, to), delay) in enumerate(zip(relock.CHANGES, delays)):
        write = first + index * length
        lines.append(f"control {write} {to}")
        for k in range(length):
            f = target(to) * (1.02 if k < delay else 1.0)
            if after and after.get(index) == k:
                f = target(to) * 0.998
            lines.append(f"frequency {write + k} {f:.12e}")
            if k == delay + 5:
                lines.append(f"locked {write + k} 1")
        cycle = write + length
    lines.append(f"end {cycle}")
    if replace:
        for index, text in replace.items():
            lines[index] = text
    return "\n".join(lines) + "\n"


# Relock times

def test_relock_times_known_answer():
    delays = [3, 10, 40, 0, 25, 7]
    relocks = relock.relock_times(relock.read_records(relock_text(delays)))
    assert [(r.start, r.to) for r in relocks] == list(relock.CHANGES)
    for r, delay in zip(relocks, delays):
        assert r.seconds == pytest.approx(delay * PERIOD)
        assert r.locked_seconds == pytest.approx((delay + 5) * PERIOD)
    figures = relock.relock_figures(relocks)
    assert figures["relock_us"] == pytest.approx(40 * 0.032)
    assert figures["relock_us_2_0"] == pytest.approx(40 * 0.032)
    assert figures["relock_us_1_2"] == pytest.approx(10 * 0.032)
    assert figures["relock_us_0_2"] == 0


def test_tolerance_edges_both_sides():
    # 0.09 % off either way is within, 0.11 % either way is not
    for ratio, inside in ((1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)):
        text = relock_text([0] * 6).replace(f"frequency 300 {target(1):.12e}", f"frequency 300 {target(1) * ratio:.12e}")
        relocks = relock.relock_times(relock.read_records(text))
        assert relocks[0].seconds == pytest.approx(0 if inside else PERIOD)


def test_a_late_excursion_restarts_the_stay():
    relocks = relock.relock_times(relock.read_records(relock_text([5] * 6, after={3: 60})))
    assert relocks[3].seconds == pytest.approx(61 * PERIOD)
    assert relocks[2].seconds == pytest.approx(5 * PERIOD)


def test_a_change_that_never_settles_fails():
    stay = relock.STAY_CYCLES
    text = relock_text([0, 0, 300 - stay + 1, 0, 0, 0])
    with pytest.raises(MeasurementError, match="never settles"):
        relock.relock_times(relock.read_records(text))
    # exactly STAY_CYCLES at the end is enough
    relocks = relock.relock_times(relock.read_records(relock_text([0, 0, 300 - stay, 0, 0, 0])))
    assert relocks[2].seconds == pytest.approx((300 - stay) * PERIOD)


def test_slowest_in_either_order():
    a = relock.Relock(0, 1, 1e-6, None)
    b = relock.Relock(1, 2, 2e-6, None)
    assert relock.slowest([a, b]) == (1, 2e-6)
    assert relock.slowest([b, a]) == (0, 2e-6)
    with pytest.raises(MeasurementError):
        relock.slowest([])


def test_wrong_order_or_missing_cycle_fails():
    text = relock_text([0] * 6)
    with pytest.raises(MeasurementError, match="control writes"):
        relock.relock_times(relock.read_records(text.replace("control 600 2", "control 600 0")))
    lines = [line for line in text.splitlines() if line != f"frequency 450 {target(1):.12e}"]
    with pytest.raises(MeasurementError, match="cycle 450"):
        relock.relock_times(relock.read_records("\n".join(lines)))
    with pytest.raises(MeasurementError, match="control writes"):
        relock.relock_times(relock.read_records(text.replace("control 1800 0\n", "")))


# Records

@pytest.mark.parametrize("bad", [
    "frequency 12 7.5e8 3",
    "frequency 12 fast",
    "frequency twelve 7.5e8",
    "frequency 12 -7.5e8",
    "control 12 3",
    "locked 12 2",
    "count 0 512 0",
    "offset 0 up 1.01 517 1 0",
    "relock 12",
])
def test_garbled_lines_fail(bad):
    with pytest.raises(MeasurementError):
        relock.read_records(f"control 10 1\n{bad}\nend 20\n")


def test_missing_end_doubled_cycle_and_late_record_fail():
    with pytest.raises(MeasurementError, match="no end"):
        relock.read_records("control 10 1\nfrequency 10 7.5e8\n")
    with pytest.raises(MeasurementError, match="no end"):
        relock.read_records("")
    with pytest.raises(MeasurementError, match="twice"):
        relock.read_records("frequency 10 7.5e8\nfrequency 10 7.5e8\nend 11\n")
    with pytest.raises(MeasurementError, match="after the end"):
        relock.read_records("frequency 10 7.5e8\nend 11\nfrequency 11 7.5e8\n")


# Monitor

def monitor_text(channel=1, counts=((512, 0, 1), (511, 0, 1), (513, 0, 1)),
                 high=(1.01, 517, 1, 0), low=(0.99, 507, 1, 0)):
    lines = [f"count {channel} {c} {out} {locked}" for c, out, locked in counts]
    if high:
        lines.append(f"offset {channel} high {high[0]:.9f} {high[1]} {high[2]} {high[3]}")
    if low:
        # the bench pads the shorter side name
        lines.append(f"offset {channel}  low {low[0]:.9f} {low[1]} {low[2]} {low[3]}")
    return "\n".join(lines + ["end 2729"]) + "\n"


def test_monitor_known_answer():
    monitor = relock.monitor_of(relock.read_records(monitor_text()), 1)
    assert monitor.counts == [512, 511, 513]
    assert monitor.lock_flag == 0
    assert monitor.offset_flags == {"high": 1, "low": 1}
    assert monitor.offset_counts == {"high": 517, "low": 507}


def test_monitor_flags_from_either_bit():
    # out_of_window set, or locked low, is a flag; in lock and at the offsets
    text = monitor_text(counts=((512, 0, 1), (516, 1, 1)))
    assert relock.monitor_of(relock.read_records(text), 1).lock_flag == 1
    text = monitor_text(counts=((512, 0, 0), (512, 0, 1)))
    assert relock.monitor_of(relock.read_records(text), 1).lock_flag == 1
    text = monitor_text(high=(1.01, 514, 0, 1), low=(0.99, 507, 0, 0))
    assert relock.monitor_of(relock.read_records(text), 1).offset_flags == {"high": 0, "low": 1}
    text = monitor_text(high=(1.01, 517, 1, 0), low=(0.99, 510, 0, 1))
    assert relock.monitor_of(relock.read_records(text), 1).offset_flags == {"high": 1, "low": 0}


def test_monitor_offset_must_be_one_percent():
    for high, low in (((1.005, 514, 1, 0), (0.99, 507, 1, 0)), ((1.01, 517, 1, 0), (1.01, 517, 1, 0)),
                      ((0.99, 507, 1, 0), (1.01, 517, 1, 0)), ((1.02, 522, 1, 0), (0.99, 507, 1, 0))):
        with pytest.raises(MeasurementError, match="offset"):
            relock.monitor_of(relock.read_records(monitor_text(high=high, low=low)), 1)


def test_monitor_missing_or_foreign_records_fail():
    with pytest.raises(MeasurementError):
        relock.monitor_of(relock.read_records(monitor_text(counts=())), 1)
    with pytest.raises(MeasurementError):
        relock.monitor_of(relock.read_records(monitor_text(low=None)), 1)
    with pytest.raises(MeasurementError):
        relock.monitor_of(relock.read_records(monitor_text()), 2)
    text = monitor_text().replace("end 2729", "count 2 512 0 1\nend 2729")
    with pytest.raises(MeasurementError):
        relock.monitor_of(relock.read_records(text), 1)


# Runs

def test_code_arguments():
    assert relock.code_arguments([(0, 24), (0, 24), (2, 49)]) == [
        "+band0=0", "+code0=24", "+band1=0", "+code1=24", "+band2=2", "+code2=49"]
    for codes in ([(0, 24), (0, 24)], [(8, 24), (0, 24), (2, 49)], [(0, 128), (0, 24), (2, 49)]):
        with pytest.raises(SimulationError):
            relock.code_arguments(codes)


def test_missing_parameter_set_fails(tmp_path):
    with pytest.raises(SimulationError, match="parameter set"):
        relock.compile_bench(tmp_path)


def test_bench_holds_each_change_as_the_measurement_expects():
    text = relock.BENCH_SOURCE.read_text()
    assert f"localparam integer CHANGE_CYCLES = {relock.CHANGE_CYCLES};" in text
    assert relock.STAY_CYCLES < relock.CHANGE_CYCLES
