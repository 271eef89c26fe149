"""Phase-noise budget of the loop at one channel: sources, their transfer to the output, and the jitter.

Every source is brought to one of three input-referred forms, each a one-sided density:

    timing noise at the PFD, S_t in s^2/Hz        -> phase = 2 pi fref t,  through N G / (1 + G)
    voltage noise on vctl, S_v in V^2/Hz          -> phase = Kvco / s v,   through 1 / (1 + G)
    free-running ring phase noise, S_phi in rad^2/Hz                       through 1 / (1 + G)

The output phase noise S_phi,out(f) = sum over sources of |H(f)|^2 S(f), L(f) = S_phi,out / 2, and

    phi_rms^2 = integral of S_phi,out from f_low to f_high = 2 integral of L,   t_rms = phi_rms / (2 pi f0).

The ring's phase noise follows the impulse sensitivity function (ISF) of Hajimiri and Lee, "A General
Theory of Phase Noise in Electrical Oscillators", section IV (white noise), section V (flicker noise
through the ISF's mean) and its treatment of cyclostationary sources, whose density S_i(x) follows
the phase x of the cycle:

    L(f) = nodes (<Gamma^2 S_i,white> + <Gamma sqrt(S_i,flicker(f))>^2) / (8 pi^2 f^2 q_max^2)

with < > the mean over the cycle. For a stationary source this is the familiar
nodes (Gamma_rms^2 S_i,white + Gamma_dc^2 S_i,flicker) / (8 pi^2 f^2 q_max^2).

Every figure that this budget gives is an estimate: ngspice has no periodic noise analysis and its
devices are silent in transient, so the sources come from .noise at bias points and the ring's
sensitivity from charge kicks in a noiseless transient.
"""

import math

import numpy as np

from model import linear

# ISF extraction
MINIMUM_KICKS = 20
# largest gap between kick phases, as a share of the cycle
LARGEST_PHASE_GAP = 0.125


class NoiseError(ValueError):
    pass


# Spectra

def _spectrum(f, density, name="density"):
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != density.shape or f.size < 2:
        raise NoiseError(f"{name}: frequency and density must be equal 1-D arrays, got {f.shape} and {density.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(density))):
        raise NoiseError(f"{name}: a non-finite sample")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{name}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise NoiseError(f"{name}: a negative density")
    return f, density


def log_interpolate(f_new, f, density):
    """Density at f_new, straight between points on log-log axes. A zero stays zero."""
    f, density = _spectrum(f, density)
    f_new = np.asarray(f_new, dtype=float)
    if np.any(f_new < f[0] * (1 - 1e-12)) or np.any(f_new > f[-1] * (1 + 1e-12)):
        raise NoiseError(f"frequencies {f_new.min():.4g} to {f_new.max():.4g} Hz leave the spectrum "
                         f"{f[0]:.4g} to {f[-1]:.4g} Hz")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(np.maximum(density, floor)))) * (
        np.interp(f_new, f, density) > 0)


def integrate_power_law(f, density, f_low, f_high):
    """Integral of a density from f_low to f_high, exact where it is a power of f between points."""
    f, density = _spectrum(f, density)
    if not 0 < f_low < f_high:
        raise NoiseError(f"band {f_low} to {f_high} Hz is empty")
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    values = log_interpolate(grid, f, density)
    total = 0.0
    for f0, f1, d0, d1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if d0 <= 0 or d1 <= 0:
            total += 0.5 * (d0 + d1) * (f1 - f0)
            continue
        slope = math.log(d1 / d0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += d0 * f0 * math.log(f1 / f0)
        else:
            total += d0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def ssb_from_dbc(dbc_per_hz):
    """L(f) as a ratio per Hz from dBc/Hz."""
    return 10 ** (np.asarray(dbc_per_hz, dtype=float) / 10)


def dbc_from_ssb(ssb):
    ssb = np.asarray(ssb, dtype=float)
    if np.any(ssb <= 0):
        raise NoiseError("L(f) must be positive to give dBc/Hz")
    return 10 * np.log10(ssb)


def rms_phase_rad(f, ssb, f_low, f_high):
    """phi_rms = sqrt(2 integral of L(f) df), in radians."""
    return math.sqrt(2 * integrate_power_law(f, ssb, f_low, f_high))


def rms_jitter_s(f, ssb, carrier_hz, f_low, f_high):
    """t_rms = phi_rms / (2 pi f0), in seconds."""
    if not carrier_hz > 0:
        raise NoiseError(f"carrier must be positive, got {carrier_hz}")
    return rms_phase_rad(f, ssb, f_low, f_high) / (2 * math.pi * carrier_hz)


# Sources in their input-referred form

def pump_timing_density(current_density, duty, icp_a, compare_hz):
    """S_t = S_i d / (Icp fref)^2: pump noise that flows only in the on-time d = t_on fref, as timing at the PFD.

    The charge of one on-time has variance S_i t_on / 2, and the timing that carries the same
    charge, q / Icp, sampled once a reference period gives 2 var / fref.
    """
    if not (0 < duty < 1 and icp_a > 0 and compare_hz > 0):
        raise NoiseError(f"duty {duty} must lie in (0, 1), Icp {icp_a} and fref {compare_hz} be positive")
    return np.asarray(current_density, dtype=float) * duty / (icp_a * compare_hz) ** 2


def edge_timing_density(voltage_density, total_variance, slew_v_per_s, sample_hz):
    """S_t = (S_v(f) + 2 sigma_v^2 / fs) / SR^2: a stage's output noise at its threshold over its slew.

    The edge samples the node once a comparison, so the node's whole variance folds into the band
    as 2 sigma_v^2 / fs beside the density that lies in the band itself.
    """
    if not (slew_v_per_s > 0 and sample_hz > 0 and total_variance >= 0):
        raise NoiseError(f"slew {slew_v_per_s}, sample rate {sample_hz} and variance {total_variance} out of range")
    return (np.asarray(voltage_density, dtype=float) + 2 * total_variance / sample_hz) / slew_v_per_s ** 2


def ring_phase_density(f, phases, isf_per_c, white_density, flicker_density, nodes):
    """Free-running S_phi = 2 L(f) of the ring from its ISF and its nodes' cyclostationary noise.

    phases (radians) and isf_per_c (Gamma / q_max in rad per coulomb) are the ISF samples. white_density
    holds the white current density at each phase, flicker_density the flicker excess at each phase
    (rows) and offset f (columns). Each of the ring's nodes is a shifted copy of the one sampled.

        L(f) = nodes (<Gamma^2 S_white> + <Gamma sqrt(S_flicker(f))>^2) / (8 pi^2 f^2 q_max^2)
    """
    f = np.asarray(f, dtype=float)
    isf = np.asarray(isf_per_c, dtype=float)
    white = np.asarray(white_density, dtype=float)
    flicker = np.asarray(flicker_density, dtype=float)
    if np.any(f <= 0) or nodes < 1:
        raise NoiseError("offsets must be positive and the ring must have a node")
    if white.shape != isf.shape or flicker.shape != isf.shape + f.shape:
        raise NoiseError(f"noise at {white.shape} and {flicker.shape} does not match {isf.shape} ISF samples "
                         f"and {f.shape} offsets")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a negative noise density")
    white_part = cycle_mean(phases, isf ** 2 * white)
    flicker_part = np.array([cycle_mean(phases, isf * np.sqrt(flicker[:, k])) for k in range(f.size)]) ** 2
    ssb = nodes * (white_part + flicker_part) / (8 * math.pi ** 2 * f ** 2)
    return 2 * ssb


def periodic_interpolate(phases_new, phases, values):
    """values, sampled at phases around the cycle, at phases_new, straight between samples."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or values.shape[0] != phases.size:
        raise NoiseError("need two or more phases, one value row each")
    order = np.argsort(phases)
    x = np.concatenate((phases[order][-1:] - 2 * math.pi, phases[order], phases[order][:1] + 2 * math.pi))
    y = np.concatenate((values[order][-1:], values[order], values[order][:1]))
    x_new = np.mod(np.asarray(phases_new, dtype=float), 2 * math.pi)
    if y.ndim == 1:
        return np.interp(x_new, x, y)
    return np.column_stack([np.interp(x_new, x, y[:, k]) for k in range(y.shape[1])])


def split_white_flicker(f, current_density, white_from_hz, white_to_hz):
    """White floor as the median density from white_from_hz to white_to_hz, and the flicker excess below it."""
    f, current_density = _spectrum(f, current_density, "current noise")
    band = (f >= white_from_hz) & (f <= white_to_hz)
    if band.sum() < 2:
        raise NoiseError(f"fewer than two points from {white_from_hz:g} to {white_to_hz:g} Hz to set the white floor")
    white = float(np.median(current_density[band]))
    flicker = np.where(f < white_from_hz, np.maximum(current_density - white, 0.0), 0.0)
    return white, flicker


# Impulse sensitivity function

def isf_from_kicks(edges, kick_times, kick_charge_c, fit_edges=4, settle_edges=4, kick_width_s=0.0):
    """Gamma / q_max at each kick's phase, from the rising edges of a run with small charge kicks.

    edges are the ring's rising crossings over the whole run and kick_times the kick instants, the
    centres of kicks that last kick_width_s. For each kick a line with one period and a step at the
    kick is fitted through the fit_edges edges before the kick starts and the fit_edges edges that
    follow settle_edges edges after it ends. An edge during a kick is in neither. The step is the
    edges' time shift dt, and the phase shift is -2 pi dt / T, since edges that come earlier are a
    phase advance. Returns the kick phases in radians (0 at the rising edge before the
    kick's centre) and Gamma / q_max in rad per coulomb.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * fit_edges + settle_edges or not np.all(np.isfinite(edges)):
        raise NoiseError("too few or non-finite ring edges")
    if np.any(np.diff(edges) <= 0):
        raise NoiseError("ring edges must rise")
    if kicks.ndim != 1 or kicks.size < MINIMUM_KICKS or not np.all(np.isfinite(kicks)):
        raise NoiseError(f"need at least {MINIMUM_KICKS} finite kicks, got {kicks.size}")
    if not kick_charge_c != 0 or not math.isfinite(kick_charge_c):
        raise NoiseError("kick charge must be finite and not zero")
    if not 0 <= kick_width_s < np.min(np.diff(edges)):
        raise NoiseError(f"kick width {kick_width_s} s must lie between 0 and a period")
    half = 0.5 * kick_width_s
    phases, sensitivities = [], []
    for k, kick in enumerate(kicks):
        before = np.nonzero(edges < kick - half)[0]
        if before.size < fit_edges:
            raise NoiseError(f"kick {k} at {kick:.4g} s has fewer than {fit_edges} edges before it")
        first_after = np.searchsorted(edges, kick + half, side="right") + settle_edges
        window_before = before[-fit_edges:]
        window_after = np.arange(first_after, first_after + fit_edges)
        if window_after[-1] >= edges.size:
            raise NoiseError(f"kick {k} at {kick:.4g} s has too few edges after it")
        if k + 1 < kicks.size and edges[window_after[-1]] >= kicks[k + 1] - half:
            raise NoiseError(f"kick {k + 1} comes before the edges after kick {k} settle")
        if k > 0 and edges[window_before[0]] <= kicks[k - 1] + half:
            raise NoiseError(f"kick {k} comes before the edges after kick {k - 1} settle")
        index = np.concatenate((window_before, window_after))
        after = np.concatenate((np.zeros(fit_edges), np.ones(fit_edges)))
        design = np.column_stack((np.ones(index.size), index.astype(float), after))
        (_, period, shift), *_ = np.linalg.lstsq(design, edges[index], rcond=None)
        if not period > 0:
            raise NoiseError(f"kick {k}: the fitted period is not positive")
        phase = 2 * math.pi * (kick - edges[edges < kick][-1]) / period
        phases.append(phase % (2 * math.pi))
        sensitivities.append(-2 * math.pi * shift / period / kick_charge_c)
    return np.array(phases), np.array(sensitivities)


def _cycle(phases, values):
    """Samples sorted by phase and closed around the cycle. The largest gap must stay under an eighth."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < MINIMUM_KICKS:
        raise NoiseError(f"need at least {MINIMUM_KICKS} phase and value pairs")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise NoiseError("a non-finite phase or value")
    order = np.argsort(np.mod(phases, 2 * math.pi))
    x = np.mod(phases, 2 * math.pi)[order]
    y = values[order]
    gaps = np.diff(np.concatenate((x, [x[0] + 2 * math.pi])))
    if gaps.max() > LARGEST_PHASE_GAP * 2 * math.pi:
        raise NoiseError(f"kick phases leave a gap of {gaps.max() / (2 * math.pi):.2f} of the cycle")
    return np.concatenate((x, [x[0] + 2 * math.pi])), np.concatenate((y, [y[0]]))


def cycle_mean(phases, values):
    """Mean over the cycle of samples at scattered phases, joined by straight lines."""
    x, y = _cycle(phases, values)
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * math.pi))


def isf_moments(phases, values):
    """Mean and rms of a periodic function over the cycle from samples at scattered phases.

    The samples are sorted by phase and joined by straight lines around the cycle, and each
    segment is integrated exactly. The largest gap between phases must stay under an eighth of
    the cycle.
    """
    x, y = _cycle(phases, values)
    mean = np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)) / (2 * math.pi)
    square = np.sum((y[1:] ** 2 + y[1:] * y[:-1] + y[:-1] ** 2) / 3 * np.diff(x)) / (2 * math.pi)
    return float(mean), float(math.sqrt(square))


def isf_match(phases_a, values_a, phases_b, values_b, points=360):
    """Shift that lays b on a, and the rms of what differs after it as a share of a's rms.

    The shift s is the one of `points` steps round the cycle that brings b(x + s) nearest a(x) in
    the rms, both taken straight between their samples. Two like nodes of a ring, one a time
    shift of the other, give that shift and a small difference.
    """
    _cycle(phases_a, values_a)
    _cycle(phases_b, values_b)
    if points < 8:
        raise NoiseError(f"{points} points are too few to lay one ISF on another")
    grid = 2 * math.pi * np.arange(points) / points
    a = periodic_interpolate(grid, phases_a, values_a)
    scale = math.sqrt(np.mean(a ** 2))
    if not scale > 0:
        raise NoiseError("the ISF to match against is zero")
    shifted = periodic_interpolate(np.add.outer(grid, grid).ravel(), phases_b, values_b).reshape(points, points)
    misfit = np.sqrt(np.mean((shifted - a[None, :]) ** 2, axis=1))
    best = int(np.argmin(misfit))
    return float(grid[best]), float(misfit[best] / scale)


# The loop

def output_phase_density(f, params, timing=None, control=None, ring=None):
    """Output S_phi in rad^2/Hz for each source, by its transfer through the loop of model.linear.

    timing, control and ring map a source name to its density at f: timing noise at the PFD in
    s^2/Hz, voltage on vctl in V^2/Hz, and free-running ring phase in rad^2/Hz.
    """
    f = np.asarray(f, dtype=float)
    out = {}
    reference = np.abs(linear.reference_to_output(f, params) * 2 * math.pi * params.compare_hz) ** 2
    control_gain = np.abs(linear.control_to_output(f, params)) ** 2
    ring_gain = np.abs(linear.oscillator_to_output(f, params)) ** 2
    for group, gain in ((timing or {}, reference), (control or {}, control_gain), (ring or {}, ring_gain)):
        for name, density in group.items():
            density = np.broadcast_to(np.asarray(density, dtype=float), f.shape)
            if name in out:
                raise NoiseError(f"source {name} is given twice")
            if not np.all(np.isfinite(density)) or np.any(density < 0):
                raise NoiseError(f"source {name} has a negative or non-finite density")
            out[name] = gain * density
    if not out:
        raise NoiseError("no noise source given")
    return out


def jitter_by_source(f, params, f_low, f_high, **sources):
    """rms jitter in seconds of each source and of their sum, over f_low to f_high.

    Returns (jitter per source, total jitter, output L(f) of the sum).
    """
    parts = output_phase_density(f, params, **sources)
    carrier = params.output_hz
    jitter = {name: rms_jitter_s(f, 0.5 * density, carrier, f_low, f_high) for name, density in parts.items()}
    total_ssb = 0.5 * sum(parts.values())
    return jitter, rms_jitter_s(f, total_ssb, carrier, f_low, f_high), total_ssb
