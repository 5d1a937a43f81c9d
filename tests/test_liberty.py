import pytest

from tripscreen import kit, liberty, nldm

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
    assert step == pytest.approx(stop / 250, rel=1e-12)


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

from tripscreen import onestage, secondcalc  # noqa: E402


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
        pytest.fail(f"{path} not found (python -m tripscreen.liberty --corner typ)")
    with open(path, "rb") as handle:
        data = pickle.load(handle)
    units = [result["unit"] for result in data["results"] if "unit" in result]
    assert units and all(type(unit).__module__ == "tripscreen.liberty" for unit in units)
