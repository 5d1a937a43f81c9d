"""Tests of the strike-current shapes in tripscreen.qcrit.strike."""

import math
import re

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import minimize_scalar

from tripscreen.qcrit.strike import (
    Pulse,
    double_exponential,
    fwhm_double,
    fwhm_sqrt,
    sqrt_exponential,
    tau_equal_width,
)

PS = 1e-12
CHARGE = 10e-15


def sampled_fwhm(pulse, span, step=1e-3 * PS):
    """FWHM measured on a dense time grid, independent of the root finder."""
    t = np.arange(0.0, span, step)
    current = pulse.current(t)
    above = t[current >= current.max() / 2.0]
    return above[-1] - above[0]


def integral(pulse, span):
    value, _ = quad(
        pulse.current, 0.0, span, points=[pulse.peak_time],
        epsabs=0.0, epsrel=1e-10, limit=500,
    )
    return value


@pytest.mark.parametrize("shape", ["double", "sqrt"])
def test_integral_equals_charge(shape):
    pulse = Pulse(shape, CHARGE)
    span = 40 * max(pulse.tau_fall, pulse.tau)
    assert integral(pulse, span) == pytest.approx(CHARGE, rel=1e-3)


def test_base_widths_equal():
    double, sqrt = Pulse("double", CHARGE), Pulse("sqrt", CHARGE)
    assert fwhm_double(5 * PS, 50 * PS) == pytest.approx(50.18 * PS, abs=0.01 * PS)
    assert fwhm_sqrt(1.0) == pytest.approx(1.7954, abs=1e-4)
    width_double = sampled_fwhm(double, 400 * PS)
    width_sqrt = sampled_fwhm(sqrt, 400 * PS)
    assert width_sqrt == pytest.approx(width_double, rel=1e-3)
    assert double.fwhm == pytest.approx(width_double, rel=1e-3)


def test_base_tau():
    # 50.177 ps / 1.79540 = 27.948 ps.
    assert tau_equal_width(5 * PS, 50 * PS) == pytest.approx(27.95 * PS, abs=0.01 * PS)
    assert Pulse("sqrt", CHARGE).tau == pytest.approx(27.95 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("factor, tau_ps", [(0.9, 25.15), (1.1, 30.74)])
def test_collection_scaling(factor, tau_ps):
    base = Pulse("sqrt", CHARGE)
    pulse = base.scaled(factor)
    assert pulse.tau == pytest.approx(tau_ps * PS, abs=0.01 * PS)
    assert pulse.tau_fall == pytest.approx(50 * PS * factor, rel=1e-12)
    assert pulse.tau_rise == base.tau_rise
    assert pulse.fwhm == pytest.approx(base.fwhm * factor, rel=1e-9)
    assert sampled_fwhm(pulse, 400 * PS) == pytest.approx(pulse.fwhm, rel=1e-3)


@pytest.mark.parametrize(
    "pulse",
    [
        Pulse("double", CHARGE),
        Pulse("double", CHARGE, tau_rise=2 * PS, tau_fall=80 * PS),
        Pulse("sqrt", CHARGE),
        Pulse("sqrt", CHARGE, tau=40 * PS),
    ],
)
def test_peak_time(pulse):
    if pulse.shape == "double":
        tr, tf = pulse.tau_rise, pulse.tau_fall
        expected = math.log(tf / tr) * tr * tf / (tf - tr)
    else:
        expected = pulse.tau / 2
    found = minimize_scalar(
        lambda ps: -pulse.current(ps * PS), bounds=(0.0, 200.0),
        method="bounded", options={"xatol": 1e-6},
    )
    assert pulse.peak_time == pytest.approx(expected, rel=1e-12)
    assert found.x * PS == pytest.approx(expected, rel=1e-4)


def evaluate(expression, time):
    """Evaluate an ngspice ternary current expression with Python."""
    match = re.fullmatch(r"\((.+?)\) \? (.+) : 0", expression)
    assert match, expression
    condition, body = match.groups()
    python = f"({body}) if ({condition}) else 0.0"
    names = {"exp": math.exp, "sqrt": math.sqrt, "max": max, "time": time}
    return eval(python, {"__builtins__": {}}, names)


@pytest.mark.parametrize("shape", ["double", "sqrt"])
def test_expression_matches_current(shape):
    pulse = Pulse(shape, CHARGE)
    t0 = 100 * PS
    expression = pulse.expression(t0)
    assert "time" in expression and "%" not in expression
    for time in np.array([0.0, 50.0, 100.0, 101.0, 110.0, 130.0, 200.0, 600.0]) * PS:
        expected = float(pulse.current(time - t0))
        assert evaluate(expression, time) == pytest.approx(expected, rel=1e-5, abs=1e-12)


def test_function_forms_zero_before_strike():
    t = np.array([-10.0, 0.0]) * PS
    assert np.all(double_exponential(t, CHARGE, 5 * PS, 50 * PS) == 0.0)
    assert np.all(sqrt_exponential(t, CHARGE, 28 * PS) == 0.0)


@pytest.mark.parametrize(
    "args",
    [
        {"shape": "triangle", "charge": CHARGE},
        {"shape": "double", "charge": 0.0},
        {"shape": "sqrt", "charge": -CHARGE},
        {"shape": "double", "charge": CHARGE, "tau_rise": 50 * PS, "tau_fall": 50 * PS},
        {"shape": "double", "charge": CHARGE, "tau_rise": 60 * PS, "tau_fall": 50 * PS},
        {"shape": "sqrt", "charge": CHARGE, "tau": 0.0},
        {"shape": "double", "charge": CHARGE, "tau_rise": -1 * PS},
    ],
)
def test_invalid_pulse_raises(args):
    with pytest.raises(ValueError):
        Pulse(**args)
