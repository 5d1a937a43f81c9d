"""Tests of the Qcrit search in tripscreen.qcrit.qcrit, with scripted flips."""

import math

import pytest

from tripscreen.qcrit.qcrit import (
    FLOOR,
    NoUpset,
    QcritError,
    SearchLimit,
    SearchResult,
    UpsetAtEveryCharge,
    search,
)


class Threshold:
    """Scripted flip: True at and above a threshold charge, logs the calls."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.calls = []

    def __call__(self, charge):
        self.calls.append(charge)
        return charge >= self.threshold


def bisections_needed(bracket, width):
    return max(0, math.ceil(math.log2(bracket / width)))


def assert_no_repeats(history):
    charges = [charge for charge, _ in history]
    assert len(set(charges)) == len(charges)


def test_threshold_upwards():
    flip = Threshold(17.3)
    result = search(flip)
    # Doubling from 1 fC: 1, 2, 4, 8, 16 do not flip, 32 does.
    doublings = math.ceil(math.log2(17.3))
    low = 2.0 ** (doublings - 1)
    expected_runs = 1 + doublings + bisections_needed(low, 0.1)
    assert isinstance(result, SearchResult)
    assert 17.3 < result.qcrit <= 17.4
    assert result.qcrit == result.high
    assert result.low < 17.3
    assert result.high - result.low <= 0.1
    assert result.runs == expected_runs == len(flip.calls)
    assert [charge for charge, _ in result.history] == flip.calls
    assert_no_repeats(result.history)


def test_threshold_downwards():
    flip = Threshold(0.3)
    result = search(flip)
    # 1 and 0.5 flip, 0.25 does not: bracket [0.25, 0.5].
    expected_runs = 3 + bisections_needed(0.25, 0.1)
    assert flip.calls[:3] == [1.0, 0.5, 0.25]
    assert 0.3 < result.qcrit <= 0.4
    assert result.high - result.low <= 0.1
    assert result.runs == expected_runs
    assert_no_repeats(result.history)


def test_no_bisection_when_bracket_narrow_enough():
    flip = Threshold(17.3)
    result = search(flip, width=16.0, max_bisections=0)
    assert (result.low, result.high, result.runs) == (16.0, 32.0, 6)


def test_no_upset():
    flip = Threshold(math.inf)
    with pytest.raises(NoUpset, match="no upset") as error:
        search(flip)
    assert len(flip.calls) == 13
    assert "4096" in str(error.value)
    assert isinstance(error.value, QcritError)


def test_upset_at_every_charge():
    flip = Threshold(0.0)
    with pytest.raises(UpsetAtEveryCharge, match="upset at every charge") as error:
        search(flip)
    smallest = min(flip.calls)
    assert smallest >= 0.01 and smallest / 2 < 0.01
    assert error.value.charge == smallest
    assert f"{smallest:g}" in str(error.value)
    assert isinstance(error.value, QcritError)


def test_doubling_limit():
    result = search(Threshold(4096.0), max_doublings=12)
    assert result.qcrit == 4096.0
    with pytest.raises(NoUpset, match="4096"):
        search(Threshold(4097.0), max_doublings=12)


def test_bisection_limit():
    needed = bisections_needed(16.0, 0.1)
    result = search(Threshold(17.3), max_bisections=needed)
    assert result.runs == 6 + needed
    with pytest.raises(SearchLimit, match="limit") as error:
        search(Threshold(17.3), max_bisections=needed - 1)
    assert isinstance(error.value, QcritError)
    assert error.value.high - error.value.low > 0.1


def test_flip_error_propagates():
    failure = RuntimeError("simulation failed")
    calls = []

    def flip(charge):
        calls.append(charge)
        if len(calls) == 3:
            raise failure
        return False

    with pytest.raises(RuntimeError) as error:
        search(flip)
    assert error.value is failure
    assert len(calls) == 3


def test_non_monotonic_flip():
    def flip(charge):
        # Upset window [24, 25) below the steady threshold at 32 fC.
        return 24.0 <= charge < 25.0 or charge >= 32.0

    assert flip(24.0) and not flip(28.0)
    result = search(flip, width=0.05)
    # Doubling brackets [16, 32]; the first bisection lands at 24 fC.
    assert (result.low, False) in result.history
    assert (result.high, True) in result.history
    assert result.high == 24.0
    assert 0 < result.high - result.low <= 0.05
    assert_no_repeats(result.history)


@pytest.mark.parametrize(
    "arguments",
    [
        {"start": 0.0},
        {"start": -1.0},
        {"width": 0.0},
        {"floor": -0.01},
        {"max_doublings": -1},
        {"max_bisections": 2.5},
        {"max_doublings": True},
        {"guess": 0.0, "half_width": 1.0},
        {"guess": FLOOR, "half_width": 1.0},
        {"guess": math.nan, "half_width": 1.0},
        {"guess": 45.0, "half_width": 0.0},
        {"guess": 45.0, "half_width": -1.0},
        {"guess": 45.0, "start": 1.0, "half_width": 1.0},
        {"guess": 45.0},
    ],
)
def test_invalid_arguments(arguments):
    with pytest.raises(ValueError):
        search(Threshold(1.0), **arguments)


# warm starts

def test_a_guess_that_holds():
    flip = Threshold(45.3)
    result = search(flip, guess=45.0, half_width=1.0)
    assert flip.calls[:2] == [44.0, 46.0]
    assert 45.3 <= result.qcrit <= 45.4 and result.high - result.low <= 0.1
    assert result.runs == 2 + bisections_needed(2.0, 0.1)
    assert_no_repeats(result.history)


def test_a_guess_too_low_widens_upwards():
    flip = Threshold(46.5)
    result = search(flip, guess=45.0, half_width=1.0)
    assert flip.calls[:3] == [44.0, 46.0, 47.0]
    assert 46.5 <= result.qcrit <= 46.6
    assert result.runs == 3 + bisections_needed(1.0, 0.1)


def test_a_guess_too_high_widens_downwards():
    flip = Threshold(43.5)
    result = search(flip, guess=45.0, half_width=1.0)
    # 44 flips, so 46 is not run
    assert flip.calls[:2] == [44.0, 43.0]
    assert 43.5 <= result.qcrit <= 43.6
    assert result.runs == 2 + bisections_needed(1.0, 0.1)


@pytest.mark.parametrize("threshold, probes, bracket", [
    (47.5, [44.0, 46.0, 47.0, 49.0], (47.0, 49.0)),
    (42.5, [44.0, 43.0, 41.0], (41.0, 43.0)),
])
def test_a_guess_that_holds_after_two_doublings(threshold, probes, bracket):
    flip = Threshold(threshold)
    result = search(flip, guess=45.0, half_width=1.0, max_doublings=2)
    assert flip.calls[:len(probes)] == probes
    assert bracket[0] <= result.low < result.high <= bracket[1]
    assert threshold <= result.qcrit <= threshold + 0.1


def test_widening_counts_against_the_doubling_limit():
    with pytest.raises(NoUpset, match="up to 47 fC") as error:
        search(Threshold(47.5), guess=45.0, half_width=1.0, max_doublings=1)
    assert error.value.charge == 47.0
    with pytest.raises(UpsetAtEveryCharge, match="down to 43 fC") as error:
        search(Threshold(42.5), guess=45.0, half_width=1.0, max_doublings=1)
    assert error.value.charge == 43.0


def test_warm_no_upset_at_the_doubling_limit():
    flip = Threshold(math.inf)
    with pytest.raises(NoUpset) as error:
        search(flip, guess=45.0, half_width=1.0)
    assert len(flip.calls) == 2 + 12
    assert error.value.charge == 45.0 + 4096.0


@pytest.mark.parametrize("guess, smallest", [(45.0, FLOOR), (0.5, FLOOR), (5000.0, 904.0)])
def test_warm_upset_at_every_charge(guess, smallest):
    # From 5000 fC the twelfth doubling reaches 5000 - 4096 fC, short of the floor.
    flip = Threshold(0.0)
    with pytest.raises(UpsetAtEveryCharge, match="upset at every charge") as error:
        search(flip, guess=guess, half_width=1.0)
    assert min(flip.calls) == error.value.charge == smallest


def test_a_bracket_below_the_floor_starts_at_the_floor():
    flip = Threshold(0.3)
    result = search(flip, guess=0.5, half_width=1.0)
    assert flip.calls[:2] == [FLOOR, 1.5]
    assert 0.3 <= result.qcrit <= 0.4


def test_warm_bisection_limit():
    needed = bisections_needed(2.0, 0.1)
    assert search(Threshold(45.3), guess=45.0, half_width=1.0,
                  max_bisections=needed).runs == 2 + needed
    with pytest.raises(SearchLimit):
        search(Threshold(45.3), guess=45.0, half_width=1.0, max_bisections=needed - 1)


@pytest.mark.parametrize("threshold", [0.7, 13.06, 41.93, 45.0, 46.01, 88.4, 417.25])
@pytest.mark.parametrize("guess", [3.0, 44.2, 45.5, 160.0])
def test_warm_and_cold_agree_within_one_bracket(threshold, guess):
    cold = search(Threshold(threshold))
    warm = search(Threshold(threshold), guess=guess, half_width=1.0)
    for result in (cold, warm):
        assert result.low < threshold <= result.high <= result.low + 0.1
    assert abs(warm.qcrit - cold.qcrit) < 0.1
