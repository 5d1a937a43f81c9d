"""NLDM tables: bilinear lookup, judgement on unseen points and grid refinement."""

from __future__ import annotations

import bisect
import math
import numbers
from collections.abc import Mapping
from dataclasses import dataclass
from typing import Callable, NamedTuple

__all__ = [
    "FIRST_SLEWS_NS",
    "FIRST_LOADS_PF",
    "MAX_PASSES",
    "TableError",
    "Table",
    "JudgementPoint",
    "bilinear",
    "judgement_points",
    "one_axis_points",
    "limit",
    "miss",
    "error_pct",
    "refine",
    "refinement_loop",
    "worst_unseen",
]

# Geometric from 18.6 ps to 2.507 ns in six equal ratios, inner values rounded to 0.1 ps.
FIRST_SLEWS_NS = (0.0186, 0.0421, 0.0954, 0.2159, 0.4890, 1.1072, 2.507)

FIRST_LOADS_PF = (0.001, 0.0038, 0.0066, 0.0122, 0.0243, 0.0484, 0.0963, 0.1468, 0.2237, 0.300)

# Accuracy limit of the specification: 5 % of the reference or 2 ps, whichever is larger
RELATIVE_LIMIT = 0.05
ABSOLUTE_LIMIT_NS = 0.002

FRACTIONS = (0.25, 0.5, 0.75)
MAX_PASSES = 5


class TableError(Exception):
    """A table, index, point or simulation result that cannot be used."""


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TableError(f"{what} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"{what} is not finite: {value!r}")
    return value


def _index(values, name):
    try:
        values = tuple(values)
    except TypeError:
        raise TableError(f"{name} is not a sequence: {values!r}") from None
    values = tuple(_number(value, f"{name} entry") for value in values)
    if len(values) < 2:
        raise TableError(f"{name} needs at least 2 entries, got {len(values)}")
    if values[0] <= 0:
        raise TableError(f"{name} entries must be positive, got {values[0]!r}")
    for low, high in zip(values, values[1:]):
        if not low < high:
            raise TableError(f"{name} is not strictly increasing at {low!r}, {high!r}")
    return values


def _interval(index, value, name):
    value = _number(value, f"{name} coordinate")
    if value < index[0] or value > index[-1]:
        raise TableError(f"{name} coordinate {value!r} is outside {index[0]!r} .. {index[-1]!r}")
    return min(bisect.bisect_right(index, value) - 1, len(index) - 2)


@dataclass(frozen=True)
class Table:
    index_1: tuple
    index_2: tuple
    values: tuple

    def __post_init__(self):
        index_1 = _index(self.index_1, "index_1")
        index_2 = _index(self.index_2, "index_2")

        try:
            rows = tuple(tuple(row) for row in self.values)
        except TypeError:
            raise TableError("values must be a sequence of rows") from None
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            shape = [len(row) for row in rows]
            raise TableError(
                f"values must be {len(index_1)} rows of {len(index_2)}, got row lengths {shape}"
            )
        rows = tuple(tuple(_number(value, "table value") for value in row) for row in rows)

        object.__setattr__(self, "index_1", index_1)
        object.__setattr__(self, "index_2", index_2)
        object.__setattr__(self, "values", rows)


def bilinear(table: Table, x: float, y: float) -> float:
    # same weighting as OpenSTA inside the table, never extrapolated
    i = _interval(table.index_1, x, "index_1")
    j = _interval(table.index_2, y, "index_2")
    x_low, x_high = table.index_1[i], table.index_1[i + 1]
    y_low, y_high = table.index_2[j], table.index_2[j + 1]
    dx = (float(x) - x_low) / (x_high - x_low)
    dy = (float(y) - y_low) / (y_high - y_low)
    rows = table.values
    return (
        (1 - dx) * (1 - dy) * rows[i][j]
        + dx * (1 - dy) * rows[i + 1][j]
        + dx * dy * rows[i + 1][j + 1]
        + (1 - dx) * dy * rows[i][j + 1]
    )


class JudgementPoint(NamedTuple):
    x: float
    y: float
    cell: tuple


def judgement_points(index_1, index_2) -> list[JudgementPoint]:
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    points = []
    for i, (x_low, x_high) in enumerate(zip(index_1, index_1[1:])):
        for j, (y_low, y_high) in enumerate(zip(index_2, index_2[1:])):
            for fraction in FRACTIONS:
                x = x_low + fraction * (x_high - x_low)
                y = y_low + fraction * (y_high - y_low)
                # Refuse intervals so narrow that rounding lands a point on the grid,
                # because such a point would judge the table on a value it contains.
                if not (x_low < x < x_high and y_low < y < y_high):
                    raise TableError(f"cell {(i, j)} is too narrow to place a point inside")
                points.append(JudgementPoint(x, y, (i, j)))
    return points


def one_axis_points(index_1, index_2, x, y) -> dict[str, list[tuple[float, float]]]:
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    i = _interval(index_1, x, "index_1")
    j = _interval(index_2, y, "index_2")
    x, y = float(x), float(y)
    return {
        "index_1": [(x, index_2[j]), (x, index_2[j + 1])],
        "index_2": [(index_1[i], y), (index_1[i + 1], y)],
    }


# Error measures

def limit(reference_ns: float) -> float:
    reference_ns = _number(reference_ns, "reference")
    return max(RELATIVE_LIMIT * abs(reference_ns), ABSOLUTE_LIMIT_NS)


def miss(table_value: float, reference: float) -> bool:
    table_value = _number(table_value, "table value")
    return abs(table_value - reference) > limit(reference)


def error_pct(value: float, reference: float) -> float:
    """Signed error of value against reference, in percent of the reference.

    A zero reference gives an infinite error unless the value is zero too.
    """
    value = _number(value, "value")
    reference = _number(reference, "reference")
    difference = value - reference
    if reference == 0:
        return 0.0 if difference == 0 else math.copysign(math.inf, difference)
    return 100 * difference / abs(reference)


def _ratio(value, reference):
    return abs(value - reference) / limit(reference)


# Refinement

def refine(table_index_1, table_index_2, misses) -> tuple[tuple, tuple]:
    """New indices with one value added per missed interval.

    Each miss adds its own coordinate on the axis whose one-axis error is larger,
    and a tie goes to index_1 (input slew). When several misses fall in one interval
    of one axis, only the one with the largest error on that axis adds its value.
    On equal errors the lower coordinate is taken, so the result does not depend
    on the order of the misses.
    """
    index_1 = _index(table_index_1, "index_1")
    index_2 = _index(table_index_2, "index_2")
    chosen = {}

    for entry in misses:
        try:
            x, y, cell = entry["x"], entry["y"], entry["cell"]
            error_1, error_2 = entry["error_index_1"], entry["error_index_2"]
        except (KeyError, TypeError):
            raise TableError(f"miss lacks x, y, cell or one-axis errors: {entry!r}") from None
        error_1 = _number(error_1, "error_index_1")
        error_2 = _number(error_2, "error_index_2")
        if error_1 < 0 or error_2 < 0:
            raise TableError(f"one-axis errors must not be negative: {entry!r}")
        try:
            i, j = cell
        except (TypeError, ValueError):
            raise TableError(f"cell must be a pair of interval numbers: {cell!r}") from None
        for name, index, number in (("index_1", index_1, i), ("index_2", index_2, j)):
            if isinstance(number, bool) or not isinstance(number, numbers.Integral):
                raise TableError(f"{name} interval is not an integer: {number!r}")
            if not 0 <= number < len(index) - 1:
                raise TableError(f"{name} interval {number} is outside the table")

        if error_1 >= error_2:
            axis, interval, coordinate, error = "index_1", i, _number(x, "x"), error_1
            index = index_1
        else:
            axis, interval, coordinate, error = "index_2", j, _number(y, "y"), error_2
            index = index_2
        if not index[interval] < coordinate < index[interval + 1]:
            raise TableError(
                f"{axis} coordinate {coordinate!r} is not inside interval {interval} "
                f"({index[interval]!r} .. {index[interval + 1]!r})"
            )

        key = (axis, interval)
        if key not in chosen or (error, -coordinate) > chosen[key]:
            chosen[key] = (error, -coordinate)

    added = {"index_1": set(), "index_2": set()}
    for (axis, _), (_, negative) in chosen.items():
        added[axis].add(-negative)
    return (
        tuple(sorted(set(index_1) | added["index_1"])),
        tuple(sorted(set(index_2) | added["index_2"])),
    )


def _simulated(simulate, points, names=None):
    results = simulate(points)
    if not isinstance(results, Mapping) or not results:
        raise TableError(f"simulate must return a dict of table name to values, got {results!r}")
    if names is not None and set(results) != set(names):
        raise TableError(f"simulate returned tables {sorted(results)}, expected {sorted(names)}")
    checked = {}
    for name, values in results.items():
        values = list(values)
        if len(values) != len(points):
            raise TableError(f"simulate returned {len(values)} {name} values for {len(points)} points")
        checked[name] = [_number(value, f"simulated {name}") for value in values]
    return checked


def _judge(table, points, references):
    judged = []
    for point, reference in zip(points, references):
        value = bilinear(table, point.x, point.y)
        judged.append({
            "x": point.x,
            "y": point.y,
            "cell": point.cell,
            "value": value,
            "reference": reference,
            "error_pct": error_pct(value, reference),
            "error_ps": 1000 * (value - reference),
            "ratio": _ratio(value, reference),
            "miss": miss(value, reference),
        })
    return judged


def _worst(judged):
    # largest error against the limit, lower coordinates first on equal errors
    entry = max(judged, key=lambda entry: (entry["ratio"], -entry["x"], -entry["y"]))
    return {key: entry[key] for key in
            ("x", "y", "cell", "value", "reference", "error_pct", "error_ps", "ratio")}


def refinement_loop(
    simulate: Callable[[list[tuple[float, float]]], Mapping[str, list[float]]],
    index_1,
    index_2,
) -> tuple[dict[str, Table], list[dict], dict | None]:
    """Characterize, judge on unseen points and refine, for at most MAX_PASSES passes.

    Every table named by simulate is judged, and the refinements of all tables are
    merged into one grid. Returns the tables, one history entry per pass, and None
    when every table passed or else the worst remaining miss of each failing table.
    """
    index_1 = _index(index_1, "index_1")
    index_2 = _index(index_2, "index_2")
    history = []

    for number in range(1, MAX_PASSES + 1):
        # characterize the grid
        grid = [(x, y) for x in index_1 for y in index_2]
        grid_values = _simulated(simulate, grid)
        names = sorted(grid_values)
        width = len(index_2)
        tables = {
            name: Table(index_1, index_2, [values[row * width:(row + 1) * width]
                                           for row in range(len(index_1))])
            for name, values in grid_values.items()
        }

        # judge on this grid's unseen points
        points = judgement_points(index_1, index_2)
        references = _simulated(simulate, [(point.x, point.y) for point in points], names)
        judged = {name: _judge(tables[name], points, references[name]) for name in names}
        missed = {name: [entry for entry in judged[name] if entry["miss"]] for name in names}

        # one-axis errors of the misses
        wanted = {}
        for entries in missed.values():
            for entry in entries:
                for along in one_axis_points(index_1, index_2, entry["x"], entry["y"]).values():
                    for point in along:
                        wanted.setdefault(point, None)
        if wanted:
            axis_points = list(wanted)
            axis_values = _simulated(simulate, axis_points, names)
            for name in names:
                lookup = dict(zip(axis_points, axis_values[name]))
                for entry in missed[name]:
                    along = one_axis_points(index_1, index_2, entry["x"], entry["y"])
                    for axis in ("index_1", "index_2"):
                        entry[f"error_{axis}"] = max(
                            _ratio(bilinear(tables[name], *point), lookup[point])
                            for point in along[axis]
                        )

        worst = {name: _worst(judged[name]) for name in names}
        history.append({
            "pass": number,
            "index_1_size": len(index_1),
            "index_2_size": len(index_2),
            "judgement_points": len(points),
            "misses": {name: len(missed[name]) for name in names},
            "worst_pct": {name: worst[name]["error_pct"] for name in names},
            "worst": worst,
        })

        failing = [name for name in names if missed[name]]
        if not failing:
            return tables, history, None
        if number == MAX_PASSES:
            return tables, history, {name: _worst(missed[name]) for name in failing}

        # merge the refinements of every failing table
        new_1, new_2 = set(index_1), set(index_2)
        for name in failing:
            refined_1, refined_2 = refine(index_1, index_2, missed[name])
            new_1.update(refined_1)
            new_2.update(refined_2)
        index_1, index_2 = tuple(sorted(new_1)), tuple(sorted(new_2))


def worst_unseen(history: list[dict]) -> dict[str, dict]:
    """Worst unseen-point error of each table in the final pass."""
    if not history:
        raise TableError("no refinement pass was run")
    return dict(history[-1]["worst"])
