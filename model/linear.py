"""Linear model of the type-2 charge-pump loop, narrow and wide.

    G(s) = Icp / (2 pi) * Z(s) * Kvco / s / N * exp(-s Td) * (a + (1 - a) L(s))
    L(s) = 1 / (1 + s tau + (s tau / (2 zeta))^2)
    Z(s) = (R + 1 / (s C1)) || 1 / (s C2)

Kvco is in rad/s per volt here, 2 pi times the Hz per volt that Params holds,
and Td is half a comparison period (the pump's sampling delay). tau is the ring's
control lag, zeta its damping, and a the share of a vctl step that moves the ring at
once, through the tuned loads, before the replica bias follows. With an infinite zeta
the lag is the single pole 1 / (1 + s tau), and the control path the doublet
(1 + s a tau) / (1 + s tau). Phases are in radians and frequencies in Hz.
"""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.optimize import brentq

PRESCALE_PER_CHANNEL = 8
WIDE_COMPARE_PER_REFERENCE = 8


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    """One loop at one channel and corner."""
    icp_a: float
    r_ohm: float
    c1_f: float
    c2_f: float
    kvco_hz_per_v: float
    divide: float
    compare_hz: float
    tau_s: float = 0.0
    fast_share: float = 0.0
    # the control lag's damping ratio, infinite for a single pole
    damping: float = math.inf
    # PFD reset pulse, the pumps' on-time in lock, for the noise budget alone
    reset_s: float = 0.0

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ModelError(f"{item.name} must be a number, got {value!r}")
            if not math.isfinite(value) and not (item.name == "damping" and value == math.inf):
                raise ModelError(f"{item.name} is not finite")
        if not self.damping > 0:
            raise ModelError(f"damping must be positive, got {self.damping}")
        for name in ("tau_s", "reset_s"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative, got {getattr(self, name)}")
        for name in ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "divide", "compare_hz"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} must be positive, got {getattr(self, name)}")

    @property
    def delay_s(self):
        """Td, half a comparison period."""
        return 0.5 / self.compare_hz

    @property
    def output_hz(self):
        return self.divide * self.compare_hz


def wide_params(narrow, rs_ohm, icp_wide_a):
    """The wide loop beside a narrow one: R || Rs, pump_wide, 250 MHz comparison, N / 8 at its PFD."""
    if not rs_ohm > 0:
        raise ModelError(f"rs_ohm must be positive, got {rs_ohm}")
    return Params(icp_a=icp_wide_a,
                  r_ohm=narrow.r_ohm * rs_ohm / (narrow.r_ohm + rs_ohm),
                  c1_f=narrow.c1_f,
                  c2_f=narrow.c2_f,
                  kvco_hz_per_v=narrow.kvco_hz_per_v,
                  divide=narrow.divide / PRESCALE_PER_CHANNEL,
                  compare_hz=narrow.compare_hz * WIDE_COMPARE_PER_REFERENCE,
                  tau_s=narrow.tau_s,
                  fast_share=narrow.fast_share,
                  damping=narrow.damping,
                  reset_s=narrow.reset_s)


# Transfers

def _laplace(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ModelError("frequencies must be positive and finite")
    return 2j * np.pi * f


def filter_impedance(f, p):
    """Z(s) of the loop filter at vctl, in Ohm."""
    s = _laplace(f)
    series = p.r_ohm + 1 / (s * p.c1_f)
    shunt = 1 / (s * p.c2_f)
    return series * shunt / (series + shunt)


def oscillator_gain(f, p):
    """Kvco / s * (a + (1 - a) L(s)): output phase in rad per volt on vctl."""
    s = _laplace(f)
    kvco = 2 * np.pi * p.kvco_hz_per_v
    lag = 1 / (1 + s * p.tau_s + (s * p.tau_s / (2 * p.damping)) ** 2)
    return kvco / s * (p.fast_share + (1 - p.fast_share) * lag)


def open_loop_gain(f, p):
    """G(s) at the frequencies f."""
    s = _laplace(f)
    return p.icp_a / (2 * np.pi) * filter_impedance(f, p) * oscillator_gain(f, p) / p.divide * np.exp(-s * p.delay_s)


def reference_to_output(f, p):
    """N G / (1 + G): output phase per reference phase."""
    g = open_loop_gain(f, p)
    return p.divide * g / (1 + g)


def oscillator_to_output(f, p):
    """1 / (1 + G): output phase per free-running ring phase."""
    return 1 / (1 + open_loop_gain(f, p))


def pump_to_output(f, p):
    """Output phase in rad per amp of pump noise current into vctl."""
    return filter_impedance(f, p) * oscillator_gain(f, p) / (1 + open_loop_gain(f, p))


def control_to_output(f, p):
    """Output phase in rad per volt added on vctl."""
    return oscillator_gain(f, p) / (1 + open_loop_gain(f, p))


def resistor_to_output(f, p):
    """Output phase in rad per volt of noise in series with R.

    That voltage drives R and C1 into C2, so vctl sees the share 1 / (s C2) of the loop R, C1, C2.
    """
    s = _laplace(f)
    divider = (1 / (s * p.c2_f)) / (p.r_ohm + 1 / (s * p.c1_f) + 1 / (s * p.c2_f))
    return divider * control_to_output(f, p)


# Figures

def unity_gain_frequency(p):
    """fc where |G| = 1, found between 1 Hz and the comparison frequency."""
    log_gain = lambda log_f: math.log(abs(open_loop_gain(np.array([10 ** log_f]), p)[0]))
    grid = np.linspace(0, math.log10(p.compare_hz), 400)
    above = np.array([log_gain(x) > 0 for x in grid])
    if not above[0] or above[-1]:
        raise ModelError("|G| does not cross 1 between 1 Hz and the comparison frequency")
    k = int(np.argmin(above))
    return float(10 ** brentq(log_gain, grid[k - 1], grid[k], xtol=1e-12))


def phase_margin(p):
    """Angle of -G at fc, in degrees."""
    fc = unity_gain_frequency(p)
    return float(np.degrees(np.angle(-open_loop_gain(np.array([fc]), p)[0])))
