import dataclasses
import itertools
import json

import pytest

from test_libwrite import SMALL, library_from_case
from tripscreen import kit, libfile
from tripscreen.charlib import liberty, libwrite, nldm

TYP = kit.corner("typ")
LEVELS = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99)
TIMES = (1.0, 1.4, 1.7, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2, 3.6, 4.0, 5.0)


# driver waveform

def test_waveform_span_is_one_unit_and_ends_at_the_rails():
    levels, shape = liberty.normalize(LEVELS, TIMES)
    assert levels[0] == 0.0 and levels[-1] == 1.0
    assert shape[0] == 0.0
    assert shape[levels.index(0.8)] - shape[levels.index(0.2)] == pytest.approx(1.0)
    # 20% to 80% took 1.2 time units, so the 1% point sits (1.0 - t0) / 1.2 after the start
    first = 1.0 - 0.01 * 0.4 / 0.04
    assert shape[1] == pytest.approx((1.0 - first) / 1.2)


@pytest.mark.parametrize("slew", [0.0186e-9, 0.5e-9, 2.507e-9])
def test_edge_span_equals_the_requested_slew(slew):
    waveform = liberty.normalize(LEVELS, TIMES)
    text = liberty.edge_points(waveform, TYP, True, f"{slew:.6e}")
    pairs = text.split()
    points = []
    for time, volts in zip(pairs[2::2], pairs[3::2]):
        start, factor = time.strip("{}").split("+")
        share, scale = factor.split("*")
        points.append((float(start) + float(share) * float(scale), float(volts) / TYP.vdd))
    at = {round(level, 6): time for time, level in points}
    assert at[0.8] - at[0.2] == pytest.approx(slew, rel=1e-5)


def test_falling_edge_mirrors_the_rising_one():
    waveform = liberty.normalize(LEVELS, TIMES)
    rising = liberty.edge_points(waveform, TYP, True, "1e-10").split()
    falling = liberty.edge_points(waveform, TYP, False, "1e-10").split()
    assert rising[2::2] == falling[2::2]
    assert [float(a) + float(b) for a, b in zip(rising[3::2], falling[3::2])] == \
        pytest.approx([TYP.vdd] * len(rising[3::2]))


@pytest.mark.parametrize("times", [
    TIMES[:5] + (2.1,) + TIMES[6:],
    TIMES[:5] + (TIMES[4],) + TIMES[6:],
])
def test_waveform_that_is_not_monotonic_fails(times):
    with pytest.raises(liberty.CharacterizationError, match="not monotonic"):
        liberty.normalize(LEVELS, times)


def test_waveform_end_against_a_hand_extrapolation():
    # 10% a unit before 20% puts 0 V at -1, and 10% in the last 2 units puts the rail at 8
    levels, shape = liberty.normalize((0.1, 0.2, 0.8, 0.9), (0.0, 1.0, 4.0, 6.0))
    assert levels == (0.0, 0.1, 0.2, 0.8, 0.9, 1.0)
    assert shape == pytest.approx((0.0, 1 / 3, 2 / 3, 5 / 3, 7 / 3, 3.0), rel=1e-12)


def test_written_driver_waveform_spans_each_row_slew(tmp_path, monkeypatch):
    # no cell is characterized here, so the writer gets the small case's cells
    cells = library_from_case(json.loads(SMALL.read_text())).cells
    write = libwrite.write_liberty
    monkeypatch.setattr(libwrite, "write_liberty", lambda library, path, comment=None:
                        write(dataclasses.replace(library, cells=cells), path, comment))
    data = {"corner": TYP, "cells": (), "waveform": liberty.normalize(LEVELS, TIMES),
            "logic": {}, "results": [], "areas": {}, "jobs": 1, "ngspice_processes": 0,
            "seconds": 0.0}
    path, _ = liberty.write_library(data, tmp_path)

    wave = libfile.read_liberty_values(path)["normalized_driver_waveform"]
    assert wave["index_1"] == list(liberty.FIRST_WAVE_SLEWS_NS)
    low, high = wave["index_2"].index(0.2), wave["index_2"].index(0.8)
    for slew, row in zip(wave["index_1"], wave["values"], strict=True):
        assert row[high] - row[low] == pytest.approx(slew, rel=0.005)


def test_waveform_without_the_slew_levels_fails():
    levels = tuple(level for level in LEVELS if level != 0.8)
    times = tuple(time for level, time in zip(LEVELS, TIMES) if level != 0.8)
    with pytest.raises(liberty.CharacterizationError, match="20% and 80%"):
        liberty.normalize(levels, times)


# xor2_1 default arc

def tables(delays, transitions):
    index = ((0.01, 0.1), (0.001, 0.01))
    return nldm.Table(*index, delays), nldm.Table(*index, transitions)


def test_default_arc_takes_the_slower_side_state_in_either_order():
    first = tables([[0.10, 0.30], [0.20, 0.50]], [[0.01, 0.03], [0.02, 0.05]])
    second = tables([[0.12, 0.25], [0.20, 0.55]], [[0.06, 0.07], [0.08, 0.09]])
    for one, other in ((first, second), (second, first)):
        delay, transition = liberty.slower(one, other)
        assert delay.values == ((0.12, 0.30), (0.20, 0.55))
        # each entry keeps the transition of the state whose delay it took
        assert transition.values[0] == (0.06, 0.03)
        assert transition.values[1][1] == 0.09


def test_default_arc_needs_one_index():
    first = tables([[0.1, 0.3], [0.2, 0.5]], [[0.01, 0.03], [0.02, 0.05]])
    other = (nldm.Table((0.01, 0.2), (0.001, 0.01), [[0.1, 0.3], [0.2, 0.5]]), first[1])
    with pytest.raises(liberty.CharacterizationError, match="share their index"):
        liberty.slower(first, other)


def xor_results(delays):
    """Unit results of xor2_1 A and B with delays per (side level, output rising), each
    transition half its delay."""
    index = ((0.01, 0.1), (0.001, 0.01))
    flat = nldm.Table(*index, [[0.01, 0.01], [0.01, 0.01]])
    results = []
    for pin, other in (("A", "B"), ("B", "A")):
        states = ((((other, 0),), "positive_unate"), (((other, 1),), "negative_unate"))
        for rising in (True, False):
            tables, energy = {}, {}
            for level in (0, 1):
                key, rows = f"{other}={level}", delays[(level, rising)]
                tables[f"{key}|delay"] = nldm.Table(*index, rows)
                tables[f"{key}|transition"] = nldm.Table(
                    *index, [[value / 2 for value in row] for row in rows])
                energy[(key, "supplied")] = energy[(key, "leakage")] = flat
            results.append({"unit": liberty.Unit("sg13g2_xor2_1", pin, rising, states),
                            "tables": tables, "energy": energy})
    return results


def test_default_xor_arc_takes_each_edge_from_its_own_tables():
    # every fall is slower than either rise, so a fall table taken for a rise shows
    delays = {(0, True): [[0.10, 0.30], [0.20, 0.50]], (1, True): [[0.12, 0.25], [0.18, 0.55]],
              (0, False): [[0.40, 0.60], [0.45, 0.70]], (1, False): [[0.42, 0.58], [0.47, 0.69]]}
    cell = liberty.CellNetlist("sg13g2_xor2_1", ("A", "B", "X", "VDD", "VSS"), ("A", "B"), "X")
    logic = {"table": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0},
             "leakage": {vector: 1e-9 for vector in itertools.product((0, 1), repeat=2)}}
    pins = {pin: {"rise": 2.6e-15, "fall": 2.8e-15} for pin in ("A", "B")}
    model = liberty.cell_model(cell, logic, pins, xor_results(delays), 8.0, 1.2)
    output = model.pins[-1]
    default = [arc for arc in output.arcs if arc.timing_sense == "non_unate"]
    assert [arc.related_pin for arc in default] == ["A", "B"]
    assert default[0].cell_rise.values == ((0.12, 0.30), (0.20, 0.55))
    assert default[0].cell_fall.values == ((0.42, 0.60), (0.47, 0.70))
    assert default[0].rise_transition.values == ((0.06, 0.15), (0.10, 0.275))


# measures of a table process

def test_measure_lines_in_any_order():
    log = "point 1 2e-11 3e-11\nnoise\npoint 0 1.5E-11 2.5E-11\n"
    assert liberty.parse_points(log, 2, "t") == [[1.5e-11, 2.5e-11], [2e-11, 3e-11]]


def test_missing_measure_fails_the_table():
    with pytest.raises(liberty.CharacterizationError, match=r"no measures for points \[1\]"):
        liberty.parse_points("point 0 1e-11 2e-11\n", 2, "t")


def test_garbled_measure_fails_the_table():
    with pytest.raises(liberty.CharacterizationError, match="garbled"):
        liberty.parse_points("point 0 1e-11 2e-11\npoint 1 nan 2e-11\n", 2, "t")


# pin capacitance by delay

def test_pin_capacitance_interpolates_inside_the_sweep():
    delays = [10e-12 + 5e-12 * capacitance / 1e-15 for capacitance in liberty.PIN_SWEEP]
    target = 10e-12 + 5e-12 * 2.6
    assert liberty.match_capacitance(delays, target, "t", "rise") == pytest.approx(2.6e-15)


@pytest.mark.parametrize("target", [1e-15, 1e-9])
def test_pin_capacitance_outside_the_sweep_fails(target):
    delays = [10e-12 + 5e-12 * capacitance / 1e-15 for capacitance in liberty.PIN_SWEEP]
    with pytest.raises(liberty.CharacterizationError, match="outside the sweep"):
        liberty.match_capacitance(delays, target, "t", "rise")


def test_pin_sweep_that_does_not_grow_fails():
    delays = [20e-12] * len(liberty.PIN_SWEEP)
    with pytest.raises(liberty.CharacterizationError, match="does not grow"):
        liberty.match_capacitance(delays, 20e-12, "t", "fall")


# time window of a table point

def test_table_window_covers_the_whole_input_edge():
    # the shape's last point lies far past the one before it, so any other point is caught
    waveform = ((0.0, 0.2, 0.8, 1.0), (0.0, 0.4, 1.4, 5.0))
    stop, step = liberty.point_window(0.1e-9, 0.01e-12, waveform)
    assert stop == pytest.approx(liberty.EDGE_START + 0.5e-9 + 1e-9 + 80e3 * 0.01e-12, rel=1e-12)
    assert step == pytest.approx(stop / liberty.WINDOW_STEPS, rel=1e-12)


# breakpoints on the output edge

def test_edge_region_covers_the_approach_and_the_edge():
    # a 100 ps edge from 1 ns: approach from 4 spans before, edge 0.75 of a span either side
    assert liberty.edge_region(1.0e-9, 1.1e-9) == pytest.approx((0.6e-9, 0.925e-9, 1.175e-9),
                                                                rel=1e-12)
    # the output cannot move before the input edge starts
    approach, start, _ = liberty.edge_region(0.06e-9, 0.1e-9)
    assert approach == start == liberty.EDGE_START / 2


@pytest.mark.parametrize("first, second", [(1.1e-9, 1.0e-9), (1e-9, 1e-9), (0.0, 1e-9),
                                           (float("nan"), 1e-9)])
def test_edge_region_of_no_edge_fails(first, second):
    with pytest.raises(liberty.CharacterizationError, match="no edge"):
        liberty.edge_region(first, second)


def test_breakpoints_over_the_approach_and_the_edge():
    times = liberty.breakpoints((0.2e-9, 1e-9, 2e-9), 5e-9)
    assert len(times) == liberty.APPROACH_BREAKS + liberty.EDGE_BREAKS
    assert times[0] == 0.2e-9 and times[-1] == pytest.approx(2e-9, rel=1e-12)
    approach, edge = times[:liberty.APPROACH_BREAKS], times[liberty.APPROACH_BREAKS:]
    assert approach[-1] < 1e-9 == edge[0]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_breakpoints_without_an_approach_or_a_region():
    assert liberty.breakpoints((0.05e-9, 0.05e-9, 1e-9), 5e-9)[0] == 0.05e-9
    assert len(liberty.breakpoints((0.05e-9, 0.05e-9, 1e-9), 5e-9)) == liberty.EDGE_BREAKS
    assert liberty.breakpoints(None, 5e-9) == [10e-9]


def resolved_case(span_breaks):
    # edge breakpoints 0.1 ns apart from 1 ns on
    region = (0.5e-9, 1e-9, 1e-9 + (liberty.EDGE_BREAKS - 1) * 0.1e-9)
    return region, 1.5e-9, 1.5e-9 + span_breaks * 0.1e-9


@pytest.mark.parametrize("extra, resolved", [(0.001, True), (-0.001, False)])
def test_edge_needs_its_least_count_of_breakpoints(extra, resolved):
    assert liberty.edge_resolved(*resolved_case(liberty.EDGE_MIN_BREAKS + extra)) is resolved


@pytest.mark.parametrize("shift", [(-0.001e-9, 0.0), (0.0, 0.001e-9)])
def test_edge_with_a_crossing_outside_the_edge_breakpoints_is_not_resolved(shift):
    # a crossing among the approach breakpoints does not count
    region, _, _ = resolved_case(10)
    _, start, end = region
    assert liberty.edge_resolved(region, start, end)
    assert not liberty.edge_resolved(region, start + shift[0], end + shift[1])


def test_edge_without_breakpoints_is_not_resolved():
    assert not liberty.edge_resolved(None, 1e-9, 2e-9)


def test_point_moves_the_breakpoints_and_measures_both_crossings():
    waveform = ((0.0, 0.2, 0.8, 1.0), (0.0, 0.4, 1.4, 5.0))
    cell = liberty.CellNetlist("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), ("A",), "Y")
    lines = liberty.table_lines(cell, TYP, 3, 0.1e-9, 0.01e-12, False, True, waveform,
                                region=(0.2e-9, 1e-9, 1.28e-9))
    moved = next(line for line in lines if line.startswith("alter @vbreak[pwl]"))
    assert moved.split()[3:8] == ["[", "0", "0", "2.000000e-10", "0"]
    assert "1.280000e-09 0 ]" in moved
    assert len(moved.split()) == 7 + 2 * (liberty.APPROACH_BREAKS + liberty.EDGE_BREAKS)
    # a falling output crosses 80% first
    assert "meas tran first when v(Y)=0.96 fall=1" in lines
    assert "meas tran second when v(Y)=0.24 fall=1" in lines
    stop, step = liberty.point_window(0.1e-9, 0.01e-12, waveform)
    assert f"tran {step:.4e} {stop:.4e} 0 {step:.4e}" in lines
    reference = liberty.table_lines(cell, TYP, 3, 0.1e-9, 0.01e-12, False, True, waveform,
                                    steps=4000)
    assert f"tran {stop / 4000:.4e} {stop:.4e} 0 {stop / 4000:.4e}" in reference


# runs of a table point until its edge is resolved

INV = liberty.CellNetlist("sg13g2_inv_1", ("Y", "A", "VDD", "VSS"), ("A",), "Y")


def scripted_runs(monkeypatch, edges, steps=300):
    """Each run measures the next (first, second) of its point, and records its regions."""
    seen = []

    def process(cell, pin, state, input_rising, output_rising, points, regions, corner,
                waveform, folder):
        seen.append(list(regions))
        rows = []
        for point in points:
            first, second = edges[point].pop(0)
            rows.append([40e-12, second - first, (first + second) / 2, -1e-15, 5e-9, first,
                         second, steps])
        return rows, "table"

    monkeypatch.setattr(liberty, "table_process", process)
    return seen


def run_points(points, expected=None):
    return liberty.simulate_points(INV, "A", (), True, "negative_unate", points, TYP, None,
                                   "unused", expected=expected)


def test_point_without_an_expected_edge_runs_again_on_its_own_edge(monkeypatch):
    seen = scripted_runs(monkeypatch, {(2.5, 0.001): [(2.0e-9, 2.1e-9), (2.01e-9, 2.1e-9)]})
    result = run_points([(2.5, 0.001)])
    assert seen == [[None], [liberty.edge_region(2.0e-9, 2.1e-9)]]
    assert result.runs == [2] and result.edges == [(2.01e-9, 2.1e-9)]
    assert result.transitions == [pytest.approx(0.09e-9 * 1e9)]


def test_point_on_its_expected_edge_runs_once(monkeypatch):
    seen = scripted_runs(monkeypatch, {(2.5, 0.001): [(2.0e-9, 2.1e-9)]})
    result = run_points([(2.5, 0.001)], [(1.99e-9, 2.11e-9)])
    assert seen == [[liberty.edge_region(1.99e-9, 2.11e-9)]] and result.runs == [1]


def test_point_whose_edge_keeps_moving_fails(monkeypatch):
    # each run finds the edge a span past the breakpoints of the run before
    edges = [(1e-9 * (1 + number), 1e-9 * (1 + number) + 0.1e-9)
             for number in range(liberty.EDGE_RUNS)]
    scripted_runs(monkeypatch, {(2.5, 0.001): edges})
    with pytest.raises(liberty.CharacterizationError,
                       match=f"not resolved in {liberty.EDGE_RUNS} runs"):
        run_points([(2.5, 0.001)])


def test_point_resolved_on_its_last_run_counts(monkeypatch):
    edges = [(1e-9, 1.1e-9), (1.5e-9, 1.6e-9), (1.5e-9, 1.6e-9)]
    scripted_runs(monkeypatch, {(2.5, 0.001): edges[:liberty.EDGE_RUNS]})
    assert run_points([(2.5, 0.001)]).runs == [liberty.EDGE_RUNS]


@pytest.mark.parametrize("steps, passes", [(liberty.STEP_CAP, True),
                                           (liberty.STEP_CAP + 1, False)])
def test_point_past_the_step_cap_fails(monkeypatch, steps, passes):
    scripted_runs(monkeypatch, {(2.5, 0.001): [(2.0e-9, 2.1e-9)]}, steps)
    if passes:
        run_points([(2.5, 0.001)], [(2.0e-9, 2.1e-9)])
    else:
        with pytest.raises(liberty.CharacterizationError, match="more than the cap"):
            run_points([(2.5, 0.001)], [(2.0e-9, 2.1e-9)])


def test_reference_points_in_ns_from_one_uniform_run(monkeypatch):
    calls = []

    def process(cell, pin, state, input_rising, output_rising, points, regions, corner,
                waveform, folder, steps=None):
        calls.append((output_rising, regions, steps))
        # delay, transition, middle, charge, stop, first, second, steps
        return [[41.5e-12, 23.0e-12, 1.2e-9, -1e-15, 5e-9, 1.1e-9, 1.13e-9, 4000]], "table"

    monkeypatch.setattr(liberty, "table_process", process)
    found = liberty.reference_points(INV, "A", (), True, "negative_unate", [(0.1, 0.001)], TYP,
                                     None, "unused")
    assert found == [pytest.approx((0.0415, 0.023), rel=1e-12)]
    assert calls == [(False, [None], liberty.REFERENCE_STEPS)]


# expected edges from the last grid

def test_expected_edge_from_a_full_grid():
    edges = {(0.1, 0.001): (1.0, 2.0), (0.1, 0.003): (1.0, 4.0),
             (0.3, 0.001): (3.0, 4.0), (0.3, 0.003): (3.0, 6.0)}
    tables = liberty.edge_tables(edges)
    assert liberty.expected_edge(tables, (0.2, 0.002)) == pytest.approx((2.0, 4.0))
    assert liberty.expected_edge(tables, (0.4, 0.002)) is None
    assert liberty.expected_edge(None, (0.2, 0.002)) is None


def test_points_that_are_no_full_grid_give_no_tables():
    edges = {(0.1, 0.001): (1.0, 2.0), (0.1, 0.003): (1.0, 4.0), (0.3, 0.001): (3.0, 4.0)}
    assert liberty.edge_tables(edges) is None
    assert liberty.edge_tables({(0.1, 0.001): (1.0, 2.0)}) is None


def test_expected_edge_that_is_no_edge_is_none():
    edges = {(0.1, 0.001): (2.0, 1.0), (0.1, 0.003): (2.0, 1.0),
             (0.3, 0.001): (2.0, 1.0), (0.3, 0.003): (2.0, 1.0)}
    assert liberty.expected_edge(liberty.edge_tables(edges), (0.2, 0.002)) is None


def test_unit_reads_each_expected_edge_from_its_first_grid(monkeypatch):
    # delay and edge linear in slew and load, so the first pass meets every unseen point
    calls = []

    def simulate(cell, pin, state, input_rising, sense, points, corner, waveform, folder,
                 leakage=None, expected=None):
        calls.append(list(expected))
        edges = [(1e-9 + slew * 1e-9 + load * 1e-9, 2e-9 + slew * 1e-9 + 2 * load * 1e-9)
                 for slew, load in points]
        return liberty.TableRun(False, [slew + load for slew, load in points],
                                [0.5 * slew + load for slew, load in points],
                                [(1.0, 0.1)] * len(points), edges, [300] * len(points),
                                [1] * len(points), 1)

    monkeypatch.setattr(liberty, "simulate_points", simulate)
    unit = liberty.Unit("sg13g2_inv_1", "A", False, (((), "negative_unate"),))
    result = liberty.characterize_unit((unit, "typ", None, None), "unused")
    assert len(result["history"]) == 1 and len(calls) == 2
    grid, judged = calls
    assert len(grid) == len(nldm.FIRST_SLEWS_NS) * len(nldm.FIRST_LOADS_PF)
    assert all(edge is None for edge in grid)
    points = nldm.judgement_points(nldm.FIRST_SLEWS_NS, nldm.FIRST_LOADS_PF)
    assert judged == [pytest.approx(
        (1e-9 + point.x * 1e-9 + point.y * 1e-9, 2e-9 + point.x * 1e-9 + 2 * point.y * 1e-9))
        for point in points]
    assert result["points"] == len(grid) + len(judged) and result["most_steps"] == 300


# step check against a uniform step

def step_row(kind, error_delay, error_slew, slew=2.507, load=0.001, cell="sg13g2_inv_1"):
    row = {field: 1.0 for field in liberty.STEP_FIELDS}
    row.update({"corner": "typ", "pin": "A", "state": "none", "input": "rise", "output": "fall"})
    row.update({"set": kind, "cell": cell, "slew_ns": slew, "load_pf": load,
                "delay_error_pct": error_delay, "slew_error_pct": error_slew})
    return row


def step_rows(sweep):
    return [step_row("row", 0.1, -0.2), step_row("row", 0.0, 0.3)] + sweep


@pytest.mark.parametrize("error, passes", [(0.5, True), (0.5001, False), (-0.5001, False)])
def test_step_check_just_inside_and_past_the_limit(error, passes):
    sweep = [step_row("sweep", 0.0, 0.0, load=load) for load in (0.001, 0.002, 0.003)]
    for rows in (step_rows(sweep[:2] + [step_row("sweep", 0.1, error, load=0.004)]),
                 [step_row("row", error, 0.0), step_row("row", 0.0, 0.0)] + sweep):
        _, missed = liberty.step_verdict(rows)
        assert (missed == []) is passes


def test_step_check_takes_the_worst_sweep_points_in_either_order():
    sweep = [step_row("sweep", 0.1, 0.2, load=0.001), step_row("sweep", -0.4, 0.0, load=0.002),
             step_row("sweep", 0.0, 0.3, load=0.003), step_row("sweep", 0.05, 0.1, load=0.004)]
    for order in (sweep, sweep[::-1]):
        checked, _ = liberty.step_verdict(step_rows(order))
        assert [row["load_pf"] for row in checked[2:]] == [0.002, 0.003, 0.001]


def test_step_check_takes_the_lower_load_on_equal_errors():
    sweep = [step_row("sweep", 0.2, 0.0, load=0.003), step_row("sweep", 0.0, -0.2, load=0.002),
             step_row("sweep", 0.2, 0.1, load=0.001)]
    for order in (sweep, sweep[::-1]):
        checked, _ = liberty.step_verdict(step_rows(order))
        assert [row["load_pf"] for row in checked[2:]] == [0.001, 0.002, 0.003]


@pytest.mark.parametrize("garble", ["nan", "", "abc", None])
def test_step_check_with_a_garbled_error_fails(garble):
    sweep = [step_row("sweep", 0.0, 0.0, load=load) for load in (0.001, 0.002, 0.003)]
    sweep[1]["slew_error_pct"] = garble
    with pytest.raises(liberty.CharacterizationError, match="slew_error_pct"):
        liberty.step_verdict(step_rows(sweep))


def test_step_check_without_its_points_fails(tmp_path):
    sweep = [step_row("sweep", 0.0, 0.0, load=load) for load in (0.001, 0.002, 0.003)]
    with pytest.raises(liberty.CharacterizationError, match="1 row points"):
        liberty.step_verdict(step_rows(sweep)[1:])
    with pytest.raises(liberty.CharacterizationError, match="2 sweep points"):
        liberty.step_verdict(step_rows(sweep[:2]))
    row = step_rows(sweep)[0]
    del row["reference_slew_ps"]
    with pytest.raises(liberty.CharacterizationError, match="without reference_slew_ps"):
        liberty.step_verdict([row])
    with pytest.raises(liberty.CharacterizationError, match="no .*steps.csv"):
        liberty.read_step_rows(tmp_path / "steps.csv")


def test_step_check_reads_back_what_it_wrote(tmp_path):
    sweep = [step_row("sweep", 0.0, 0.1 * number, load=0.001 * number) for number in (1, 2, 3)]
    liberty.write_rows(tmp_path / "steps.csv", step_rows(sweep), list(liberty.STEP_FIELDS))
    checked, missed = liberty.step_verdict(liberty.read_step_rows(tmp_path / "steps.csv"))
    assert len(checked) == 5 and missed == []
    assert float(checked[2]["slew_error_pct"]) == pytest.approx(0.3)


def test_step_section_of_the_report(tmp_path):
    from tripscreen import report
    sweep = [step_row("sweep", 0.0, 0.1 * number, load=0.001 * number) for number in (1, 2, 3)]
    liberty.write_rows(tmp_path / "steps.csv", step_rows(sweep), list(liberty.STEP_FIELDS))
    lines = report.step_lines(tmp_path / "steps.csv")
    assert sum(line.startswith("| steps row |") for line in lines) == 2
    assert sum(line.startswith("| largest slew |") for line in lines) == 3
    assert any("the worst 3 of 3 points at the largest" in line for line in lines)
    assert any("Every one of them is within." in line for line in lines)
    sweep[0]["slew_error_pct"] = 0.6
    liberty.write_rows(tmp_path / "steps.csv", step_rows(sweep), list(liberty.STEP_FIELDS))
    assert any("1 of them misses." in line for line in report.step_lines(tmp_path / "steps.csv"))
    with pytest.raises(SystemExit, match="no .*missing.csv"):
        report.step_lines(tmp_path / "missing.csv")


# driver waveform conditions

def test_driver_waveform_loads_of_one_and_two_levels():
    assert liberty.wave_loads(1) == [f"xload{number} load{number} out vdd 0 sg13g2_inv_1"
                                     for number in range(1, 5)]
    deep = liberty.wave_loads(2)
    assert len(deep) == 20
    assert "xload3_2 load3_2 load3 vdd 0 sg13g2_inv_1" in deep


def test_unknown_driver_waveform_condition_fails(tmp_path):
    with pytest.raises(liberty.CharacterizationError, match="no driver waveform condition"):
        liberty.driver_waveform(TYP, tmp_path, "fanout3")


# leakage of a table window

def test_window_leakage_splits_at_the_output_crossing():
    # 2 nW for 1 ns and 5 nW for 3 ns is 17 aJ, and the other way round 5 + 6 = 11 aJ
    assert liberty.window_leakage(2e-9, 5e-9, 1e-9, 4e-9) == pytest.approx(17e-6, rel=1e-12)
    assert liberty.window_leakage(5e-9, 2e-9, 1e-9, 4e-9) == pytest.approx(11e-6, rel=1e-12)


def test_window_leakage_with_the_crossing_at_either_end():
    assert liberty.window_leakage(2e-9, 5e-9, 0.0, 4e-9) == pytest.approx(20e-6, rel=1e-12)
    assert liberty.window_leakage(2e-9, 5e-9, 4e-9, 4e-9) == pytest.approx(8e-6, rel=1e-12)
    assert liberty.window_leakage(0.0, 0.0, 1e-9, 4e-9) == 0.0


@pytest.mark.parametrize("before, after, middle", [
    (2e-9, 5e-9, -1e-15), (2e-9, 5e-9, 4.000001e-9), (2e-9, 5e-9, float("nan")),
    (-1e-15, 5e-9, 1e-9), (2e-9, -1e-15, 1e-9), (float("nan"), 5e-9, 1e-9),
], ids=["crossing before 0", "crossing after stop", "no crossing", "negative before",
        "negative after", "garbled before"])
def test_window_leakage_refuses_a_garbled_window(before, after, middle):
    with pytest.raises(liberty.CharacterizationError):
        liberty.window_leakage(before, after, middle, 4e-9)


# arcs from a truth table

def test_xor_has_two_side_states_per_pin_with_opposite_senses():
    cell = liberty.CellNetlist("sg13g2_xor2_1", ("X", "A", "B", "VDD", "VSS"), ("A", "B"), "X")
    table = {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    found = liberty.arcs(cell, table)
    assert (("A", (("B", 0),), "positive_unate") in found
            and ("A", (("B", 1),), "negative_unate") in found)
    assert len(found) == 4
    assert liberty.when(cell, (("B", 0),)) == "!B"


def test_nand_side_input_is_the_non_controlling_value():
    cell = liberty.CellNetlist("sg13g2_nand2_1", ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), "Y")
    table = {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert liberty.arcs(cell, table) == [("A", (("B", 1),), "negative_unate"),
                                         ("B", (("A", 1),), "negative_unate")]


def test_cell_whose_inputs_never_move_the_output_fails():
    cell = liberty.CellNetlist("tie", ("Y", "A", "VDD", "VSS"), ("A",), "Y")
    with pytest.raises(liberty.CharacterizationError, match="no input moves"):
        liberty.arcs(cell, {(0,): 1, (1,): 1})


# batch labels

def test_task_labels_name_the_cell_pin_and_edge():
    unit = liberty.Unit("sg13g2_xor2_1", "B", False, ())
    assert liberty.task_label(("unit", unit, "typ", None, {})) == "sg13g2_xor2_1 B fall"
    assert liberty.task_label(("pin", "sg13g2_nand2_1", "A", (("B", 1),), "typ", None)) == \
        "pin sg13g2_nand2_1 A"
    assert liberty.task_label(("logic", "sg13g2_inv_1", "typ")) == "logic sg13g2_inv_1"


# accuracy gate

def gate_case(folder, written, left_out, ratio, pending_rows):
    import json
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "summary.json").write_text(json.dumps({"written": written, "left_out": left_out}))
    liberty.write_rows(folder / "unseen.csv", [
        {"cell": "sg13g2_inv_1", "kind": "cell_rise", "error_pct": -5.0 * ratio, "ratio": ratio}])
    liberty.write_rows(folder / "left_out.csv",
                       [{"cell": name, "error_pct": 7.5, "error_ps": 30.0, "slew_ns": 2.0,
                         "load_pf": 0.1} for name in left_out],
                       ["cell", "error_pct", "error_ps", "slew_ns", "load_pf"])
    pending = folder / "pending"
    pending.write_text("".join(f"{row}   reason\n" for row in pending_rows))
    return pending


@pytest.mark.parametrize("ratio, passes", [(1.0, True), (1.0001, False)])
def test_gate_just_inside_and_past_the_limit(tmp_path, ratio, passes):
    pending = gate_case(tmp_path, ["sg13g2_inv_1"], [], ratio, [])
    if passes:
        liberty.gate(tmp_path, "typ", pending)
    else:
        with pytest.raises(liberty.CharacterizationError, match="written but misses"):
            liberty.gate(tmp_path, "typ", pending)


def test_gate_needs_a_pending_row_for_a_cell_left_out(tmp_path):
    pending = gate_case(tmp_path, ["sg13g2_inv_1"], ["sg13g2_xor2_1"], 0.5, [])
    with pytest.raises(liberty.CharacterizationError, match="sg13g2_xor2_1/typ/present"):
        liberty.gate(tmp_path, "typ", pending)
    pending = gate_case(tmp_path, ["sg13g2_inv_1"], ["sg13g2_xor2_1"], 0.5,
                        ["trip-screen-lib:liberty:sg13g2_xor2_1/typ/present"])
    liberty.gate(tmp_path, "typ", pending)


def test_left_out_cell_is_listed_under_the_library_configuration(tmp_path):
    # signoff applies a row only under the name of the configuration that judges it
    assert liberty.pending_key("sg13g2_nor2_1", "typ") == \
        "trip-screen-lib:liberty:sg13g2_nor2_1/typ/present"
    pending = gate_case(tmp_path, ["sg13g2_inv_1"], ["sg13g2_nor2_1"], 0.5,
                        ["trip-screen:liberty:sg13g2_nor2_1/typ/present"])
    with pytest.raises(liberty.CharacterizationError,
                       match="trip-screen-lib:liberty:sg13g2_nor2_1/typ/present is not in"):
        liberty.gate(tmp_path, "typ", pending)


def test_gate_refuses_a_pending_row_for_a_written_cell(tmp_path):
    pending = gate_case(tmp_path, ["sg13g2_inv_1"], [], 0.5,
                        ["trip-screen-lib:liberty:sg13g2_inv_1/typ/present"])
    with pytest.raises(liberty.CharacterizationError, match="passed and is written"):
        liberty.gate(tmp_path, "typ", pending)


def test_gate_without_a_characterized_library_fails(tmp_path):
    with pytest.raises(liberty.CharacterizationError, match="not characterized"):
        liberty.gate(tmp_path, "typ", tmp_path / "pending")


# second calculation and the one-stage bound

from tripscreen.charlib import secondcalc  # noqa: E402
from tripscreen.timing import onestage  # noqa: E402


@pytest.mark.parametrize("ours, passes", [(10.99, True), (11.01, False), (9.01, True),
                                          (8.99, False)])
def test_energy_within_ten_percent(ours, passes):
    missed = secondcalc.judge([("rise_power", "6.6 fF", ours, 10.0)])
    assert (missed == []) is passes


@pytest.mark.parametrize("ours, second, passes", [
    (104.9, 100.0, True), (105.1, 100.0, False),     # 5% is the larger bound
    (21.9, 20.0, True), (22.1, 20.0, False),         # 2 ps is the larger bound
])
def test_delay_point_bound_is_the_larger_of_five_percent_and_two_ps(ours, second, passes):
    missed = secondcalc.judge([("cell_rise", "inv_1 A", ours, second)])
    assert (missed == []) is passes
    assert onestage.bound_ps(second) == max(0.05 * second, 2.0)


def test_swapped_energy_edges_miss():
    # inv_1 at typ gives about 4.4 fJ rising and -1.2 fJ falling
    rows = [("rise_power", "6.6 fF", -1.18, 4.35), ("fall_power", "6.6 fF", 4.35, -1.18)]
    assert len(secondcalc.judge(rows)) == 2


def test_energy_with_the_load_left_in_misses():
    # 6.6 fF at 1.2 V is 9.5 fJ on top of the 4.35 fJ internal energy
    assert secondcalc.judge([("rise_power", "6.6 fF", 4.35 + 6.6 * 1.44, 4.35)])


SIMULATED = {"delay_rise": 89.07, "delay_fall": 80.20, "slew_rise": 85.02, "slew_fall": 65.48}


def one_stage_rows(delay_rise):
    timed = {"delay_rise": delay_rise, "delay_fall": 79.42, "slew_rise": 74.96, "slew_fall": 59.98}
    return onestage.compare(SIMULATED, timed)


def test_one_stage_judges_delays_and_reports_slews():
    rows = {row["figure"]: row for row in one_stage_rows(88.12)}
    assert rows["delay_rise"]["within"] is True and rows["delay_fall"]["within"] is True
    assert rows["slew_rise"]["within"] == "" and rows["slew_rise"]["bound_ps"] == ""
    assert rows["slew_rise"]["error_pct"] == pytest.approx(100 * (74.96 - 85.02) / 85.02)


@pytest.mark.parametrize("delay, within", [
    (89.07 * 1.05 - 0.001, True), (89.07 * 1.05 + 0.001, False),
    (89.07 * 0.95 + 0.001, True), (89.07 * 0.95 - 0.001, False)])
def test_one_stage_delay_just_inside_and_past_the_stage_bound(delay, within):
    assert one_stage_rows(delay)[0]["within"] is within


def test_one_stage_delay_miss_needs_its_pending_row(tmp_path):
    pending = tmp_path / "pending"
    rows = one_stage_rows(80.0)
    pending.write_text("")
    with pytest.raises(onestage.OneStageError, match="brief:delays:one_stage/typ/rise is not in"):
        onestage.check_pending(rows, "typ", pending)
    pending.write_text("brief:delays:one_stage/typ/rise   off by -12.0%\n")
    with pytest.raises(onestage.OneStageError, match="must carry the measured figure, -10.2%"):
        onestage.check_pending(rows, "typ", pending)
    pending.write_text("brief:delays:one_stage/typ/rise   off by -10.2%\n")
    onestage.check_pending(rows, "typ", pending)
    with pytest.raises(onestage.OneStageError, match="one_stage/typ/rise is pending but its figure is met"):
        onestage.check_pending(one_stage_rows(88.12), "typ", pending)


def test_one_stage_without_a_figure_fails():
    with pytest.raises(onestage.OneStageError, match="no slew_fall from report_dcalc"):
        onestage.compare(SIMULATED, {"delay_rise": 1.0, "delay_fall": 1.0, "slew_rise": 1.0})


@pytest.mark.library
def test_characterization_pickle_loads_outside_its_command():
    import pickle
    path = kit.ROOT / "build" / "lib" / "typ" / liberty.CHARACTERIZED
    if not path.is_file():
        pytest.fail(f"{path} not found (python -m tripscreen.charlib.liberty --corner typ)")
    with open(path, "rb") as handle:
        data = pickle.load(handle)
    units = [result["unit"] for result in data["results"] if "unit" in result]
    assert units and all(type(unit).__module__ == "tripscreen.charlib.liberty" for unit in units)


@pytest.mark.library
def test_points_of_the_step_row_within_the_limit_of_a_uniform_run(tmp_path):
    rows = liberty.step_check("typ", 2, tmp_path, cells=())
    assert len(rows) == len(liberty.STEP_POINTS)
    for row in rows:
        assert liberty.step_error(row) <= liberty.STEP_LIMIT_PCT, row
