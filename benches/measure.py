"""Waveform measurements shared by the koulock benches."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError(f"time and value must be equal 1-D arrays, got {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated. edge is rise, fall or both."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def frequency(t, v, level, skip=0, minimum_edges=3):
    """Mean frequency from the rising crossings after the first skip edges."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < minimum_edges:
        raise MeasurementError(f"only {edges.size} rising edges, need {minimum_edges}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty(t, v, level, minimum_periods=2):
    """Share of time above level over the whole periods between the first and last rising edge."""
    t, v = _check(t, v)
    rises = crossings(t, v, level, "rise")
    if rises.size < minimum_periods + 1:
        raise MeasurementError(f"only {rises.size} rising edges, need {minimum_periods + 1}")
    return time_above(t, v, level, rises[0], rises[-1]) / (rises[-1] - rises[0])


def time_above(t, v, level, start, stop):
    """Time that v spends above level between start and stop."""
    t, v = _check(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasurementError(f"window {start}..{stop} lies outside the record {t[0]}..{t[-1]}")
    grid = np.union1d(t[(t > start) & (t < stop)], [start, stop])
    grid = np.union1d(grid, crossings(t, v, level, "both"))
    grid = grid[(grid >= start) & (grid <= stop)]
    middle = 0.5 * (grid[1:] + grid[:-1])
    high = np.interp(middle, t, v) > level
    return float(np.sum(np.diff(grid)[high]))


def pulse_duty(t, a, b, level, start, stop):
    """Share of time that a or b is above level between start and stop (a PFD's up or dn)."""
    t, a = _check(t, a)
    _, b = _check(t, b)
    either = np.maximum(a, b)
    return time_above(t, either, level, start, stop) / (stop - start)


def phase_error(reference_edges, feedback_edges):
    """For each reference edge, the nearest feedback edge less the reference edge.

    Positive means the feedback lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no edges to pair")
    index = np.searchsorted(feedback_edges, reference_edges)
    before = feedback_edges[np.clip(index - 1, 0, feedback_edges.size - 1)]
    after = feedback_edges[np.clip(index, 0, feedback_edges.size - 1)]
    nearest = np.where(np.abs(after - reference_edges) < np.abs(before - reference_edges), after, before)
    return nearest - reference_edges


def edge_spacing_error(edges, nominal):
    """Worst deviation of the spacing of consecutive edges from nominal, in the edges' unit."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError(f"only {edges.size} edges, need 3")
    spacing = np.diff(edges)
    if np.any(spacing <= 0):
        raise MeasurementError("edges are not in order")
    return float(np.max(np.abs(spacing - nominal)))


def tone_amplitude(t, v, frequency_hz, periods=None):
    """Amplitude of the tone at frequency_hz, fitted over whole periods at the end of the record."""
    t, v = _check(t, v)
    if frequency_hz <= 0:
        raise MeasurementError("tone frequency must be positive")
    period = 1.0 / frequency_hz
    whole = int((t[-1] - t[0]) / period)
    if periods is not None:
        whole = min(whole, periods)
    if whole < 1:
        raise MeasurementError("record is shorter than one period of the tone")
    start = t[-1] - whole * period
    samples = 64 * whole
    grid = start + (np.arange(samples) + 0.5) * (whole * period / samples)
    values = np.interp(grid, t, v)
    phase = 2 * np.pi * frequency_hz * grid
    cosine = 2 * np.mean(values * np.cos(phase))
    sine = 2 * np.mean(values * np.sin(phase))
    return float(np.hypot(cosine, sine))


def spur_dbc(ripple_amplitude_v, kvco_hz_per_v, reference_hz):
    """Reference sideband of a narrow-band FM tone: ripple A at fref through Kvco gives beta/2."""
    if reference_hz <= 0 or ripple_amplitude_v < 0:
        raise MeasurementError("reference must be positive and ripple not negative")
    beta = abs(kvco_hz_per_v) * ripple_amplitude_v / reference_hz
    if beta == 0:
        raise MeasurementError("zero ripple or gain gives no spur figure")
    return float(20 * np.log10(beta / 2))


def switched_capacitance(t, current, v, swing, start, before, after):
    """Charge that a load draws an edge, over the swing, from the current into it and its voltage.

    Each edge at mid-swing after start is integrated from before ahead of it to after past it. A
    rising edge must draw charge and a falling one return it, and the result is the mean of the
    two kinds, each averaged over its edges.
    """
    t, current = _check(t, current)
    _, v = _check(t, v)
    if not swing > 0:
        raise MeasurementError(f"swing {swing!r} V is not positive")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(t) * (current[1:] + current[:-1]) / 2)])
    per_kind = []
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        edges = crossings(t, v, swing / 2, edge)
        edges = edges[(edges > start) & (edges - before >= t[0]) & (edges + after <= t[-1])]
        if edges.size == 0:
            raise MeasurementError(f"no {edge} edge after {start:g} s with its window inside the record")
        drawn = sign * (np.interp(edges + after, t, charge) - np.interp(edges - before, t, charge))
        if np.any(drawn <= 0):
            raise MeasurementError(f"a {edge} edge draws no charge ({drawn.min():.3g} C)")
        per_kind.append(float(np.mean(drawn)))
    return float(np.mean(per_kind)) / swing
