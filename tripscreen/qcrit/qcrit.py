"""Qcrit search: a bracket from a cold or warm start, then bisection, driven by a flip callable."""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass
from typing import Callable

__all__ = [
    "QcritError",
    "NoUpset",
    "UpsetAtEveryCharge",
    "SearchLimit",
    "SearchResult",
    "search",
]

# smallest charge a search runs (fC)
FLOOR = 0.01


class QcritError(Exception):
    """Base class of the Qcrit search errors."""

    # Pool workers pickle errors back to the parent, which rebuilds them from
    # the constructor arguments rather than from the message.
    def __reduce__(self):
        return type(self), self._arguments


class NoUpset(QcritError):
    """No charge up to the largest one tried flipped the output."""

    def __init__(self, charge: float) -> None:
        self.charge = charge
        self._arguments = (charge,)
        super().__init__(f"no upset up to {charge:g} fC (largest charge tried)")


class UpsetAtEveryCharge(QcritError):
    """Every charge down to the smallest one tried flipped the output."""

    def __init__(self, charge: float) -> None:
        self.charge = charge
        self._arguments = (charge,)
        super().__init__(
            f"upset at every charge down to {charge:g} fC (smallest charge tried)"
        )


class SearchLimit(QcritError):
    """The bisection limit was reached with the bracket still too wide."""

    def __init__(self, low: float, high: float, width: float, bisections: int) -> None:
        self.low = low
        self.high = high
        self.width = width
        self.bisections = bisections
        self._arguments = (low, high, width, bisections)
        super().__init__(
            f"search limit reached after {bisections} bisections: bracket "
            f"[{low:g}, {high:g}] fC is still wider than {width:g} fC"
        )


@dataclass(frozen=True)
class SearchResult:
    """Outcome of a Qcrit search, charges in fC.

    qcrit is the upper end of the final bracket (the smallest charge seen
    to flip at the bracket), low a charge observed not to flip, high one
    observed to flip, runs the number of flip calls and history the
    (charge, flipped) pairs in call order.
    """

    qcrit: float
    low: float
    high: float
    runs: int
    history: tuple[tuple[float, bool], ...]


def _positive(name: str, value: float) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    number = float(value)
    if not math.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return number


def _limit(name: str, value: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < 0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return int(value)


def _warm(run, guess, half_width, max_doublings, floor):
    """Bracket of a warm start: (charge that held, charge that flipped)."""
    below = max(guess - half_width, floor)
    step = half_width
    doublings = 0
    if run(below):
        # guess too high
        high = below
        while high > floor:
            if doublings == max_doublings:
                break
            doublings += 1
            step *= 2.0
            charge = max(guess - step, floor)
            if not run(charge):
                return charge, high
            high = charge
        raise UpsetAtEveryCharge(high)

    above = guess + half_width
    if run(above):
        return below, above

    # guess too low
    low = above
    while doublings < max_doublings:
        doublings += 1
        step *= 2.0
        charge = guess + step
        if run(charge):
            return low, charge
        low = charge
    raise NoUpset(low)


def search(
    flip: Callable[[float], bool],
    start: float | None = None,
    width: float = 0.1,
    max_doublings: int = 12,
    max_bisections: int = 20,
    floor: float = FLOOR,
    guess: float | None = None,
    half_width: float | None = None,
) -> SearchResult:
    """Find the critical charge (fC) at which ``flip`` first returns True.

    A cold search starts at ``start`` (1 fC unless given). A warm search
    places its first bracket at ``guess`` plus and minus ``half_width`` (fC),
    proves it with one run on each side and widens by doubling the distance
    from the guess when it does not hold; each widening counts against
    ``max_doublings``.

    Raises NoUpset, UpsetAtEveryCharge or SearchLimit (all QcritError) when
    no bracket or no narrow enough bracket is found within the limits, and
    ValueError on invalid arguments. Exceptions raised by ``flip``
    propagate unchanged.
    """
    if not callable(flip):
        raise ValueError(f"flip must be callable, got {flip!r}")
    width = _positive("width", width)
    floor = _positive("floor", floor)
    max_doublings = _limit("max_doublings", max_doublings)
    max_bisections = _limit("max_bisections", max_bisections)
    if guess is None:
        start = _positive("start", 1.0 if start is None else start)
    else:
        if start is not None:
            raise ValueError("give a start or a guess, not both")
        guess = _positive("guess", guess)
        if half_width is None:
            raise ValueError("a guess needs a half_width")
        half_width = _positive("half_width", half_width)
        if guess <= floor:
            raise ValueError(f"guess {guess:g} fC is not above the floor of {floor:g} fC")

    history: list[tuple[float, bool]] = []

    def run(charge: float) -> bool:
        flipped = bool(flip(charge))
        history.append((charge, flipped))
        return flipped

    if guess is not None:
        low, high = _warm(run, guess, half_width, max_doublings, floor)
    elif not run(start):
        # Upwards: start * 2, start * 4, ... at most max_doublings times.
        low = start
        for _ in range(max_doublings):
            charge = low * 2.0
            if run(charge):
                high = charge
                break
            low = charge
        else:
            raise NoUpset(low)
    else:
        # Downwards: start / 2, start / 4, ... while at least floor.
        high = start
        while True:
            charge = high / 2.0
            if charge < floor:
                raise UpsetAtEveryCharge(high)
            if not run(charge):
                low = charge
                break
            high = charge

    bisections = 0
    while high - low > width:
        middle = (low + high) / 2.0
        if bisections >= max_bisections or not low < middle < high:
            # The second condition only holds when the bracket is at the
            # floating-point resolution; a repeated charge would follow.
            raise SearchLimit(low, high, width, bisections)
        bisections += 1
        if run(middle):
            high = middle
        else:
            low = middle

    return SearchResult(
        qcrit=high, low=low, high=high, runs=len(history), history=tuple(history)
    )
