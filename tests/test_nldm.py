"""Tests of the NLDM tables and refinement in tripscreen.charlib.nldm, with scripted simulations."""

import math

import pytest

from tripscreen.charlib import nldm
from tripscreen.charlib.nldm import (
    FIRST_LOADS_PF,
    FIRST_SLEWS_NS,
    MAX_PASSES,
    Table,
    TableError,
    bilinear,
    error_pct,
    judgement_points,
    limit,
    miss,
    one_axis_points,
    refine,
    refinement_loop,
    worst_unseen,
)

SLEWS = (0.1, 0.2, 0.4)
LOADS = (0.01, 0.02, 0.05)
VALUES = (
    (1.0, 2.0, 4.0),
    (3.0, 5.0, 6.0),
    (7.0, 8.0, 11.0),
)


@pytest.fixture
def table():
    return Table(SLEWS, LOADS, VALUES)


class Scripted:
    """Simulation stand-in: named functions of (slew, load), logs every call."""

    def __init__(self, **functions):
        self.functions = functions
        self.calls = []

    def __call__(self, points):
        self.calls.append(list(points))
        return {name: [function(x, y) for x, y in points]
                for name, function in self.functions.items()}


def kink_in_load(x, y):
    return x + 3 * max(0.0, y - 0.07)


def kink_in_slew(x, y):
    return y + 3 * max(0.0, x - 0.3)


def steep_kink_in_load(slope):
    return lambda x, y: x + slope * max(0.0, y - 0.063)


# First grid

def test_first_slews_are_geometric_between_the_end_values():
    assert len(FIRST_SLEWS_NS) == 7
    assert FIRST_SLEWS_NS[0] == 0.0186 and FIRST_SLEWS_NS[-1] == 2.507
    ratio = (2.507 / 0.0186) ** (1 / 6)
    for step, slew in enumerate(FIRST_SLEWS_NS):
        assert slew == pytest.approx(0.0186 * ratio**step, abs=0.00005)


def test_first_loads_span_the_range_and_hold_the_fixed_values():
    assert len(FIRST_LOADS_PF) == 10
    assert FIRST_LOADS_PF[0] == 0.001 and FIRST_LOADS_PF[-1] == 0.300
    assert {0.0038, 0.0066, 0.0122} <= set(FIRST_LOADS_PF)
    assert all(low < high for low, high in zip(FIRST_LOADS_PF, FIRST_LOADS_PF[1:]))


def test_first_grid_builds_a_table():
    values = [[1.0] * len(FIRST_LOADS_PF) for _ in FIRST_SLEWS_NS]
    Table(FIRST_SLEWS_NS, FIRST_LOADS_PF, values)


# Bilinear lookup

@pytest.mark.parametrize(
    "x, y, expected",
    [
        (0.15, 0.0125, 2.375),       # first interval of both axes
        (0.3, 0.015, 5.75),          # last interval of index_1
        (0.125, 0.03, 10 / 3),       # last interval of index_2
        (0.35, 0.04, 107 / 12),      # last interval of both axes
        (0.4, 0.035, 9.5),           # on the last slew, between loads
    ],
)
def test_bilinear_between_grid_points(table, x, y, expected):
    assert bilinear(table, x, y) == pytest.approx(expected, rel=1e-12)


def test_bilinear_on_grid_returns_grid_values(table):
    for row, x in enumerate(SLEWS):
        for column, y in enumerate(LOADS):
            assert bilinear(table, x, y) == VALUES[row][column]


@pytest.mark.parametrize(
    "x, y",
    [(0.0999, 0.02), (0.4001, 0.02), (0.2, 0.0099), (0.2, 0.0501), (math.nan, 0.02)],
)
def test_bilinear_outside_the_index_raises(table, x, y):
    with pytest.raises(TableError):
        bilinear(table, x, y)


# Garbled tables

@pytest.mark.parametrize(
    "index_1, index_2, values",
    [
        ((0.1, 0.1, 0.4), LOADS, VALUES),
        ((0.1, 0.4, 0.2), LOADS, VALUES),
        (SLEWS, (0.01, 0.05, 0.02), VALUES),
        (SLEWS, LOADS, VALUES[:2]),
        (SLEWS, LOADS, ((1.0, 2.0, 4.0), (3.0, 5.0), (7.0, 8.0, 11.0))),
        (SLEWS, LOADS, ((1.0, 2.0, 4.0), (3.0, math.nan, 6.0), (7.0, 8.0, 11.0))),
        (SLEWS, LOADS, ((1.0, 2.0, 4.0), (3.0, math.inf, 6.0), (7.0, 8.0, 11.0))),
        (SLEWS, LOADS, ((1.0, 2.0, 4.0), (3.0, "5.0", 6.0), (7.0, 8.0, 11.0))),
        ((0.1,), LOADS, ((1.0, 2.0, 4.0),)),
        (SLEWS, (0.01,), ((1.0,), (3.0,), (7.0,))),
        ((0.0, 0.2, 0.4), LOADS, VALUES),
        ((0.1, 0.2, math.inf), LOADS, VALUES),
    ],
)
def test_garbled_table_raises(index_1, index_2, values):
    with pytest.raises(TableError):
        Table(index_1, index_2, values)


# Judgement points

def test_judgement_points_of_one_cell():
    first_cell = [point for point in judgement_points(SLEWS, LOADS) if point.cell == (0, 0)]
    assert [(point.x, point.y) for point in first_cell] == [
        pytest.approx((0.125, 0.0125)),
        pytest.approx((0.15, 0.015)),
        pytest.approx((0.175, 0.0175)),
    ]


def test_judgement_points_are_never_on_the_grid():
    points = judgement_points(FIRST_SLEWS_NS, FIRST_LOADS_PF)
    assert len(points) == 3 * 6 * 9
    for point in points:
        i, j = point.cell
        assert point.x not in FIRST_SLEWS_NS and point.y not in FIRST_LOADS_PF
        assert FIRST_SLEWS_NS[i] < point.x < FIRST_SLEWS_NS[i + 1]
        assert FIRST_LOADS_PF[j] < point.y < FIRST_LOADS_PF[j + 1]
    cells = [point.cell for point in points]
    assert all(cells.count((i, j)) == 3 for i in range(6) for j in range(9))


def test_one_axis_points_of_a_point_in_the_last_cell():
    assert one_axis_points(SLEWS, LOADS, 0.3, 0.03) == {
        "index_1": [(0.3, 0.02), (0.3, 0.05)],
        "index_2": [(0.2, 0.03), (0.4, 0.03)],
    }
    with pytest.raises(TableError):
        one_axis_points(SLEWS, LOADS, 0.5, 0.03)


# Limit and miss

@pytest.mark.parametrize(
    "value, reference, missed",
    [
        (0.1049, 0.1, False),
        (0.1051, 0.1, True),
        (0.0951, 0.1, False),
        (0.0949, 0.1, True),
        (0.0219, 0.02, False),
        (0.0221, 0.02, True),
        (0.0181, 0.02, False),
        (0.0179, 0.02, True),
        (-0.1049, -0.1, False),
        (-0.1051, -0.1, True),
    ],
)
def test_miss_just_inside_and_just_past_the_limit(value, reference, missed):
    assert miss(value, reference) is missed


def test_limit_takes_the_larger_bound():
    # 5 % is the larger bound at 0.1 ns, 2 ps is the larger one at 0.02 ns
    assert limit(0.1) == pytest.approx(0.005)
    assert limit(0.02) == 0.002
    assert limit(-0.1) == pytest.approx(0.005)
    assert not miss(0.1 + 0.003, 0.1)
    assert not miss(0.02 + 0.0015, 0.02)
    assert not miss(0.02 - 0.0015, 0.02)
    assert not miss(0.1 - 0.003, 0.1)


def test_miss_and_error_pct_refuse_garbled_numbers():
    with pytest.raises(TableError):
        miss(math.nan, 0.1)
    with pytest.raises(TableError):
        miss(0.1, math.nan)
    with pytest.raises(TableError):
        error_pct(0.1, None)


def test_error_pct_is_signed():
    assert error_pct(0.105, 0.1) == pytest.approx(5.0)
    assert error_pct(0.095, 0.1) == pytest.approx(-5.0)
    assert error_pct(-0.095, -0.1) == pytest.approx(5.0)
    assert error_pct(0.001, 0.0) == math.inf


# Refinement of the indices

def a_miss(x, y, cell, error_1, error_2):
    return {"x": x, "y": y, "cell": cell, "error_index_1": error_1, "error_index_2": error_2}


def test_refine_adds_on_the_axis_with_the_larger_error():
    assert refine(SLEWS, LOADS, [a_miss(0.3, 0.03, (1, 1), 2.0, 1.5)]) == (
        (0.1, 0.2, 0.3, 0.4), LOADS)
    assert refine(SLEWS, LOADS, [a_miss(0.3, 0.03, (1, 1), 1.5, 2.0)]) == (
        SLEWS, (0.01, 0.02, 0.03, 0.05))


def test_refine_tie_goes_to_index_1():
    assert refine(SLEWS, LOADS, [a_miss(0.3, 0.03, (1, 1), 2.0, 2.0)]) == (
        (0.1, 0.2, 0.3, 0.4), LOADS)


def test_refine_adds_one_value_per_interval_at_the_worst_miss():
    misses = [a_miss(0.25, 0.015, (1, 0), 1.2, 0.5), a_miss(0.35, 0.03, (1, 1), 3.0, 0.5)]
    assert refine(SLEWS, LOADS, misses) == ((0.1, 0.2, 0.35, 0.4), LOADS)
    assert refine(SLEWS, LOADS, misses[::-1]) == ((0.1, 0.2, 0.35, 0.4), LOADS)

    misses = [a_miss(0.25, 0.015, (1, 0), 3.0, 0.5), a_miss(0.35, 0.03, (1, 1), 1.2, 0.5)]
    assert refine(SLEWS, LOADS, misses) == ((0.1, 0.2, 0.25, 0.4), LOADS)
    assert refine(SLEWS, LOADS, misses[::-1]) == ((0.1, 0.2, 0.25, 0.4), LOADS)


def test_refine_adds_one_value_in_each_missed_interval():
    misses = [a_miss(0.15, 0.015, (0, 0), 2.0, 1.0), a_miss(0.3, 0.04, (1, 1), 1.0, 2.0)]
    assert refine(SLEWS, LOADS, misses) == ((0.1, 0.15, 0.2, 0.4), (0.01, 0.02, 0.04, 0.05))


def test_refine_without_misses_keeps_the_indices():
    assert refine(SLEWS, LOADS, []) == (SLEWS, LOADS)


@pytest.mark.parametrize(
    "entry",
    [
        {"x": 0.3, "y": 0.03, "cell": (1, 1), "error_index_1": 2.0},
        a_miss(0.15, 0.03, (1, 1), 2.0, 1.0),
        a_miss(0.3, 0.03, (2, 1), 2.0, 1.0),
        a_miss(0.3, 0.03, (1, 1), math.nan, 1.0),
        a_miss(0.3, 0.03, (1, 1), -2.0, 1.0),
    ],
)
def test_refine_refuses_a_garbled_miss(entry):
    with pytest.raises(TableError):
        refine(SLEWS, LOADS, [entry])


# Refinement loop

def test_loop_on_a_bilinear_function_passes_at_once():
    simulate = Scripted(cell_rise=lambda x, y: 0.01 + 0.5 * x + 0.2 * y + 1.5 * x * y)
    tables, history, worst = refinement_loop(simulate, SLEWS, LOADS)

    assert worst is None
    assert len(history) == 1 and history[0]["misses"] == {"cell_rise": 0}
    assert history[0]["judgement_points"] == 12
    assert (tables["cell_rise"].index_1, tables["cell_rise"].index_2) == (SLEWS, LOADS)
    assert len(simulate.calls) == 2


def test_loop_adds_a_load_at_a_kink_and_then_passes():
    loads = (0.01, 0.05, 0.09)
    simulate = Scripted(cell_rise=kink_in_load)
    tables, history, worst = refinement_loop(simulate, SLEWS, loads)

    assert worst is None
    assert [entry["misses"]["cell_rise"] > 0 for entry in history] == [True, False]
    table = tables["cell_rise"]
    assert table.index_1 == SLEWS
    assert len(table.index_2) == 4 and table.index_2[2] == pytest.approx(0.07)
    assert history[1]["index_2_size"] == 4 and history[1]["judgement_points"] == 18


def test_loop_merges_the_refinements_of_several_tables():
    loads = (0.01, 0.05, 0.09)
    simulate = Scripted(cell_rise=kink_in_load, rise_transition=kink_in_slew)
    tables, history, worst = refinement_loop(simulate, SLEWS, loads)

    assert worst is None and len(history) == 2
    assert set(tables) == {"cell_rise", "rise_transition"}
    for table in tables.values():
        assert table.index_1 == pytest.approx((0.1, 0.2, 0.3, 0.4))
        assert table.index_2 == pytest.approx((0.01, 0.05, 0.07, 0.09))


def test_loop_stops_after_the_last_pass_and_reports_the_worst_miss():
    def ripple(x, y):
        return 0.5 + 0.4 * math.sin(300 * x) * math.sin(3000 * y)

    simulate = Scripted(cell_fall=ripple, fall_transition=lambda x, y: x + y)
    tables, history, worst = refinement_loop(simulate, SLEWS, (0.01, 0.05, 0.09))

    assert len(history) == MAX_PASSES
    assert set(worst) == {"cell_fall"}
    assert history[-1]["misses"]["cell_fall"] > 0
    assert history[-1]["misses"]["fall_transition"] == 0

    entry = worst["cell_fall"]
    value = bilinear(tables["cell_fall"], entry["x"], entry["y"])
    reference = ripple(entry["x"], entry["y"])
    assert entry["value"] == pytest.approx(value)
    assert entry["reference"] == pytest.approx(reference)
    assert entry["error_ps"] == pytest.approx(1000 * (value - reference))
    assert entry["error_pct"] == pytest.approx(100 * (value - reference) / abs(reference))
    assert abs(value - reference) > limit(reference)
    assert worst_unseen(history)["cell_fall"] == entry


def test_loop_passes_on_the_fifth_pass():
    # slope 30 still misses in pass 4 (1.9 times the limit) and passes in pass 5 (0.67)
    simulate = Scripted(cell_rise=steep_kink_in_load(30))
    _, history, worst = refinement_loop(simulate, SLEWS, (0.01, 0.05, 0.09))

    assert worst is None
    assert MAX_PASSES == 5
    assert [entry["pass"] for entry in history] == [1, 2, 3, 4, 5]
    assert [entry["misses"]["cell_rise"] > 0 for entry in history] == [True] * 4 + [False]


def test_loop_that_needs_a_sixth_pass_stops_after_five(monkeypatch):
    # slope 60 still misses in pass 5 (1.45 times the limit) and passes in pass 6
    simulate = Scripted(cell_rise=steep_kink_in_load(60))
    _, history, worst = refinement_loop(simulate, SLEWS, (0.01, 0.05, 0.09))

    assert len(history) == 5 and history[-1]["misses"]["cell_rise"] > 0
    assert set(worst) == {"cell_rise"}
    assert worst["cell_rise"]["ratio"] > 1
    assert worst["cell_rise"] == history[-1]["worst"]["cell_rise"]

    monkeypatch.setattr(nldm, "MAX_PASSES", 6)
    _, history, worst = refinement_loop(Scripted(cell_rise=steep_kink_in_load(60)), SLEWS,
                                        (0.01, 0.05, 0.09))
    assert worst is None and len(history) == 6


def test_worst_unseen_of_the_final_pass():
    simulate = Scripted(cell_rise=kink_in_load)
    _, history, _ = refinement_loop(simulate, SLEWS, (0.01, 0.05, 0.09))
    final = worst_unseen(history)["cell_rise"]
    assert final == history[-1]["worst"]["cell_rise"]
    assert final["ratio"] <= 1
    assert history[0]["worst"]["cell_rise"]["ratio"] > 1
    with pytest.raises(TableError):
        worst_unseen([])


# worst entry of a pass

def judged(x, y, ratio):
    return {"x": x, "y": y, "cell": (0, 0), "value": 0.1, "reference": 0.1,
            "error_pct": 0.0, "error_ps": 0.0, "ratio": ratio}


def test_worst_takes_the_lower_slew_on_equal_errors():
    lower, higher = judged(0.15, 0.04, 2.0), judged(0.3, 0.015, 2.0)
    assert nldm._worst([lower, higher]) == lower
    assert nldm._worst([higher, lower]) == lower


def test_worst_takes_the_lower_load_on_equal_errors():
    lower, higher = judged(0.3, 0.015, 2.0), judged(0.3, 0.04, 2.0)
    assert nldm._worst([lower, higher]) == lower
    assert nldm._worst([higher, lower]) == lower


def test_worst_takes_the_larger_error_before_the_coordinates():
    larger, smaller = judged(0.3, 0.04, 2.000001), judged(0.15, 0.015, 2.0)
    assert nldm._worst([larger, smaller]) == larger
    assert nldm._worst([smaller, larger]) == larger
    with pytest.raises(ValueError):
        nldm._worst([])


@pytest.mark.parametrize("failing_call", [1, 2, 3])
def test_loop_propagates_a_simulation_failure(failing_call):
    calls = []

    def simulate(points):
        calls.append(points)
        if len(calls) == failing_call:
            raise RuntimeError("ngspice did not converge")
        return {"cell_rise": [kink_in_load(x, y) for x, y in points]}

    with pytest.raises(RuntimeError, match="did not converge"):
        refinement_loop(simulate, SLEWS, (0.01, 0.05, 0.09))


@pytest.mark.parametrize(
    "result",
    [
        lambda points: [1.0] * len(points),
        lambda points: {},
        lambda points: {"cell_rise": [1.0] * (len(points) - 1)},
        lambda points: {"cell_rise": [math.nan] * len(points)},
        lambda points: {"cell_rise": [None] * len(points)},
    ],
)
def test_loop_refuses_a_garbled_simulation(result):
    with pytest.raises(TableError):
        refinement_loop(result, SLEWS, LOADS)


def test_loop_refuses_tables_that_change_between_calls():
    calls = []

    def simulate(points):
        calls.append(points)
        name = "cell_rise" if len(calls) == 1 else "cell_fall"
        return {name: [1.0] * len(points)}

    with pytest.raises(TableError):
        refinement_loop(simulate, SLEWS, LOADS)
