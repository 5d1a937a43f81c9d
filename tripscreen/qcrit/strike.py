"""Strike-current shapes: double exponential and exponential with square root."""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from functools import lru_cache

import numpy as np
from scipy.optimize import brentq

__all__ = [
    "BASE_TAU_RISE",
    "BASE_TAU_FALL",
    "SHAPES",
    "Pulse",
    "double_exponential",
    "sqrt_exponential",
    "peak_time_double",
    "peak_time_sqrt",
    "fwhm_double",
    "fwhm_sqrt",
    "tau_equal_width",
]

BASE_TAU_RISE = 5e-12
"""Base track-establishment time constant tr, in seconds."""

BASE_TAU_FALL = 50e-12
"""Base collection time constant tf, in seconds."""

SHAPES = ("double", "sqrt")
"""Names of the supported strike-current shapes."""

# Relative tolerance of the half-maximum crossings, in the dimensionless
# time used by the root finder.
_XTOL = 1e-14
_RTOL = 4 * np.finfo(float).eps


def _check_positive(name: str, value: float) -> float:
    """Return value as a float, raising ValueError unless finite and > 0."""
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _check_rise_fall(tau_rise: float, tau_fall: float) -> tuple[float, float]:
    """Validate the double-exponential constants, requiring tr < tf."""
    rise = _check_positive("tau_rise", tau_rise)
    fall = _check_positive("tau_fall", tau_fall)
    if rise >= fall:
        raise ValueError(
            f"tau_rise must be smaller than tau_fall, got {rise:g} >= {fall:g}"
        )
    return rise, fall


def _scalar_or_array(values: np.ndarray) -> np.ndarray | np.floating:
    """Return a plain numpy scalar for 0-d results, the array otherwise."""
    return values[()] if values.ndim == 0 else values


def double_exponential(t, charge: float, tau_rise: float, tau_fall: float):
    """Double-exponential strike current at times t (0 for t < 0).

    I(t) = Q / (tf - tr) * (exp(-t/tf) - exp(-t/tr)).
    """
    charge = _check_positive("charge", charge)
    rise, fall = _check_rise_fall(tau_rise, tau_fall)
    t = np.asarray(t, dtype=float)
    after = np.maximum(t, 0.0)
    current = charge / (fall - rise) * (np.exp(-after / fall) - np.exp(-after / rise))
    return _scalar_or_array(np.where(t > 0.0, current, 0.0))


def sqrt_exponential(t, charge: float, tau: float):
    """Single exponential with square root, at times t (0 for t < 0).

    I(t) = 2 Q / (tau sqrt(pi)) * sqrt(t/tau) * exp(-t/tau).
    """
    charge = _check_positive("charge", charge)
    tau = _check_positive("tau", tau)
    t = np.asarray(t, dtype=float)
    x = np.maximum(t, 0.0) / tau
    current = 2.0 * charge / (tau * math.sqrt(math.pi)) * np.sqrt(x) * np.exp(-x)
    return _scalar_or_array(np.where(t > 0.0, current, 0.0))


def peak_time_double(tau_rise: float, tau_fall: float) -> float:
    """Time of the double-exponential maximum: ln(tf/tr) * tr * tf / (tf - tr)."""
    rise, fall = _check_rise_fall(tau_rise, tau_fall)
    return math.log(fall / rise) * rise * fall / (fall - rise)


def peak_time_sqrt(tau: float) -> float:
    """Time of the square-root shape maximum: tau / 2."""
    return _check_positive("tau", tau) / 2.0


def _half_max_width(shape, peak: float) -> float:
    """Width between the two half-maximum crossings of a unimodal shape.

    shape is a dimensionless function of dimensionless time, zero at 0,
    rising to its maximum at peak and decaying to zero afterwards.
    """
    half = shape(peak) / 2.0

    def excess(x: float) -> float:
        return shape(x) - half

    upper = 2.0 * peak
    while excess(upper) > 0.0:
        upper *= 2.0
    left = brentq(excess, 0.0, peak, xtol=_XTOL, rtol=_RTOL)
    right = brentq(excess, peak, upper, xtol=_XTOL, rtol=_RTOL)
    return right - left


@lru_cache(maxsize=256)
def _unit_width_double(ratio: float) -> float:
    """FWHM of exp(-s) - exp(-s/ratio) in units of tf, ratio = tr / tf."""
    peak = math.log(1.0 / ratio) * ratio / (1.0 - ratio)

    def shape(s: float) -> float:
        return math.exp(-s) - math.exp(-s / ratio)

    return _half_max_width(shape, peak)


@lru_cache(maxsize=1)
def _unit_width_sqrt() -> float:
    """FWHM of sqrt(x) * exp(-x) in units of tau."""

    def shape(x: float) -> float:
        return math.sqrt(x) * math.exp(-x)

    return _half_max_width(shape, 0.5)


def fwhm_double(tau_rise: float, tau_fall: float) -> float:
    """Full width at half maximum of the double exponential, in seconds."""
    rise, fall = _check_rise_fall(tau_rise, tau_fall)
    return fall * _unit_width_double(rise / fall)


def fwhm_sqrt(tau: float) -> float:
    """Full width at half maximum of the square-root shape, in seconds."""
    return _check_positive("tau", tau) * _unit_width_sqrt()


def tau_equal_width(tau_rise: float, tau_fall: float) -> float:
    """tau of the square-root shape with the FWHM of the double exponential."""
    return fwhm_double(tau_rise, tau_fall) / _unit_width_sqrt()


def _num(value: float) -> str:
    """Plain %.6e form used in ngspice expressions."""
    return "%.6e" % value


@dataclass(frozen=True)
class Pulse:
    """One strike: shape, collected charge and time constants (SI units).

    shape is "double" or "sqrt". tau (square-root shape) defaults to
    tau_equal_width(tau_rise, tau_fall). tau_rise and tau_fall are
    validated for both shapes, since they define the default tau.
    """

    shape: str
    charge: float
    tau_rise: float = BASE_TAU_RISE
    tau_fall: float = BASE_TAU_FALL
    tau: float | None = None

    def __post_init__(self) -> None:
        if self.shape not in SHAPES:
            raise ValueError(
                f"shape must be one of {', '.join(SHAPES)}, got {self.shape!r}"
            )
        charge = _check_positive("charge", self.charge)
        rise, fall = _check_rise_fall(self.tau_rise, self.tau_fall)
        if self.tau is None:
            tau = tau_equal_width(rise, fall)
        else:
            tau = _check_positive("tau", self.tau)
        object.__setattr__(self, "charge", charge)
        object.__setattr__(self, "tau_rise", rise)
        object.__setattr__(self, "tau_fall", fall)
        object.__setattr__(self, "tau", tau)

    @property
    def peak_time(self) -> float:
        """Time of the current maximum after the strike, in seconds."""
        if self.shape == "double":
            return peak_time_double(self.tau_rise, self.tau_fall)
        return peak_time_sqrt(self.tau)

    @property
    def fwhm(self) -> float:
        """Full width at half maximum of the current, in seconds."""
        if self.shape == "double":
            return fwhm_double(self.tau_rise, self.tau_fall)
        return fwhm_sqrt(self.tau)

    def current(self, t):
        """Strike current at times t after the strike (0 for t < 0)."""
        if self.shape == "double":
            return double_exponential(t, self.charge, self.tau_rise, self.tau_fall)
        return sqrt_exponential(t, self.charge, self.tau)

    def expression(self, t0: float) -> str:
        """ngspice B-source current expression in `time`, zero before t0."""
        if isinstance(t0, bool) or not isinstance(t0, numbers.Real):
            raise ValueError(f"t0 must be a number, got {t0!r}")
        if not math.isfinite(t0) or t0 < 0.0:
            raise ValueError(f"t0 must be finite and non-negative, got {t0!r}")
        start = _num(t0)
        since = f"(time-{start})"
        if self.shape == "double":
            body = (
                f"{_num(self.charge)}/({_num(self.tau_fall)}-{_num(self.tau_rise)})"
                f"*(exp(-{since}/{_num(self.tau_fall)})"
                f"-exp(-{since}/{_num(self.tau_rise)}))"
            )
        else:
            scale = 2.0 * self.charge / (self.tau * math.sqrt(math.pi))
            tau = _num(self.tau)
            body = (
                f"{_num(scale)}*sqrt(max(time-{start},0)/{tau})"
                f"*exp(-{since}/{tau})"
            )
        return f"(time > {start}) ? {body} : 0"

    def scaled(self, collection: float) -> Pulse:
        """Pulse with tau_fall and tau both multiplied by collection.

        tau_rise (track establishment) is kept.
        """
        factor = _check_positive("collection", collection)
        return Pulse(
            shape=self.shape,
            charge=self.charge,
            tau_rise=self.tau_rise,
            tau_fall=self.tau_fall * factor,
            tau=self.tau * factor,
        )
