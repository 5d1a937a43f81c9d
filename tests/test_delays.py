"""Tests of the delay decks, their comparison with report_dcalc, and the stage and path gate."""

import copy
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from tripscreen import deck, kit, libfile
from tripscreen.timing import delays, stages
from tripscreen.timing.delays import DelaysError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "delays"
FIXTURES = ROOT / "tests" / "fixtures"
TYP = kit.corner("typ")

# made-up record: xor2_1 A to X (side input held at 0), then inv_1
POSITIVE_RISE_PS = 100.0
INV_FALL_PS = 30.0


def measured():
    return delays.read_measured(CASES / "small_spice.csv")


def records(record=CASES / "small_record.txt"):
    return {"xor_inv": stages.parse_dcalc(record)}


def compared(rows=None, record=None):
    return delays.compare(rows if rows is not None else measured(),
                          records() if record is None else record, "own", "typ")


def set_delay(rows, edge, stage, delay_ps):
    """Measured rows with one delay changed; the wire delay follows, as the deck gives it."""
    rows = copy.deepcopy(rows)
    for row in rows:
        if (row["edge"], row["stage"]) == (edge, stage):
            row["delay_ps"] = delay_ps
    if stage != "path" and isinstance(delay_ps, float):
        whole = next(row for row in rows if (row["edge"], row["stage"]) == (edge, "path"))
        whole["wire_ps"] = whole["delay_ps"] - sum(row["delay_ps"] for row in rows
                                                   if row["edge"] == edge
                                                   and row["stage"] != "path")
    return rows


def one(rows, edge, stage, library="own", mode="real"):
    found = [row for row in rows if (row["edge"], row["stage"], row["library"], row["deck"])
             == (edge, stage, library, mode)]
    assert len(found) == 1
    return found[0]


def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def key(edge, stage):
    return f"brief:delays:xor_inv/typ/{edge}/{stage}"


# picking the enabled arc

def test_enabled_arc_is_picked_by_sense_not_by_edges_alone():
    rows = compared()
    first = one(rows, "rise", 1)
    # the non_unate arc with the same edges is printed first, at 130 ps
    assert first["dcalc_delay_ps"] == pytest.approx(POSITIVE_RISE_PS)
    assert first["sense"] == "positive_unate"
    assert one(rows, "fall", 1)["dcalc_delay_ps"] == pytest.approx(90.0)
    assert one(rows, "rise", 2)["dcalc_delay_ps"] == pytest.approx(INV_FALL_PS)


def test_only_the_disabled_sense_printed_fails(tmp_path):
    text = (CASES / "small_record.txt").read_text()
    start = text.index("Library: made_up_typ\nCell: sg13g2_xor2_1\nArc sense: positive_unate")
    end = text.index("stage 2 ")
    record = tmp_path / "record.txt"
    record.write_text(text[:start] + text[end:])
    with pytest.raises(DelaysError, match="no positive_unate arc A rise to X rise"):
        compared(record=records(record))


def test_stage_that_report_dcalc_does_not_list_fails(tmp_path):
    text = (CASES / "small_record.txt").read_text()
    record = tmp_path / "record.txt"
    record.write_text(text[:text.index("stage 2 ")])
    with pytest.raises(DelaysError, match=r"report_dcalc lists stages \[1\]"):
        compared(record=records(record))


def test_record_of_another_instance_fails(tmp_path):
    text = (CASES / "small_record.txt").read_text().replace("inv_stage2", "inv_stage9")
    record = tmp_path / "record.txt"
    record.write_text(text)
    with pytest.raises(DelaysError, match="inv_stage9"):
        compared(record=records(record))


def test_garbled_record_fails(tmp_path):
    text = (CASES / "small_record.txt").read_text().replace("Delay = 0.10000", "Delay = 0.1O000")
    folder = tmp_path / "xor_inv"
    folder.mkdir()
    (folder / "dcalc_own.txt").write_text(text)
    with pytest.raises(DelaysError, match="bad number"):
        delays.read_records(tmp_path, "dcalc_own.txt", ["xor_inv"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(DelaysError, match="no such file"):
        delays.read_records(tmp_path, "dcalc_own.txt", ["xor_inv"])


def test_record_without_the_path_fails():
    with pytest.raises(DelaysError, match="no report_dcalc record of xor_inv"):
        compared(record={})


# missing stages and measures

def test_missing_stage_fails():
    rows = [row for row in measured() if (row["edge"], row["stage"]) != ("rise", 1)]
    with pytest.raises(DelaysError, match="leave a gap"):
        compared(rows)


def test_missing_last_stage_fails():
    rows = [row for row in measured() if (row["edge"], row["stage"]) != ("fall", 2)]
    with pytest.raises(DelaysError, match=r"report_dcalc lists stages \[1, 2\]"):
        compared(rows)


@pytest.mark.parametrize("value", [float("nan"), ""])
def test_missing_stage_measure_fails(value):
    rows = set_delay(measured(), "fall", 2, value)
    with pytest.raises(DelaysError, match="no delay_ps measure"):
        compared(rows)


def test_missing_path_measure_fails():
    rows = [row for row in measured() if (row["edge"], row["stage"]) != ("rise", "path")]
    with pytest.raises(DelaysError, match="no path delay measure"):
        compared(rows)


def test_garbled_measured_table_fails(tmp_path):
    text = (CASES / "small_spice.csv").read_text().replace("100.0,", "1OO.0,", 1)
    path = tmp_path / "spice.csv"
    path.write_text(text)
    with pytest.raises(DelaysError, match="garbled row"):
        delays.read_measured(path)


def test_measured_table_with_another_header_fails(tmp_path):
    path = tmp_path / "spice.csv"
    path.write_text((CASES / "small_spice.csv").read_text().replace("delay_ps", "delay"))
    with pytest.raises(DelaysError, match="header"):
        delays.read_measured(path)


# stage bound: 5% or 2 ps, whichever is larger

@pytest.mark.parametrize("sign", [1, -1])
def test_stage_just_past_five_percent(sign):
    # 100 ps in report_dcalc, where 5% is larger than 2 ps
    inside = compared(set_delay(measured(), "rise", 1, POSITIVE_RISE_PS / (1 + sign * 0.0499)))
    outside = compared(set_delay(measured(), "rise", 1, POSITIVE_RISE_PS / (1 + sign * 0.0501)))
    assert one(inside, "rise", 1)["within"]
    row = one(outside, "rise", 1)
    assert not row["within"]
    assert row["bound_ps"] == pytest.approx(0.05 * row["spice_delay_ps"])
    assert row["error_pct"] == pytest.approx(sign * 5.01, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_stage_just_past_two_ps(sign):
    # 30 ps in report_dcalc, where 2 ps is larger than 5%
    inside = compared(set_delay(measured(), "rise", 2, INV_FALL_PS - sign * 1.99))
    outside = compared(set_delay(measured(), "rise", 2, INV_FALL_PS - sign * 2.01))
    assert one(inside, "rise", 2)["within"]
    row = one(outside, "rise", 2)
    assert not row["within"]
    assert row["bound_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("order", ["fast first", "slow first"])
def test_bound_is_the_larger_of_the_two(order):
    # 4 ps on a 96 ps stage is inside 5% but past 2 ps; 1.9 ps on a 28 ps stage is
    # inside 2 ps but past 5%
    rows = set_delay(measured(), "rise", 1, POSITIVE_RISE_PS - 4.0)
    rows = set_delay(rows, "rise", 2, INV_FALL_PS - 1.9)
    if order == "slow first":
        rows = list(reversed(rows))
    found = compared(rows)
    slow, fast = one(found, "rise", 1), one(found, "rise", 2)
    assert slow["within"] and fast["within"]
    assert slow["bound_ps"] == pytest.approx(0.05 * (POSITIVE_RISE_PS - 4.0))
    assert fast["bound_ps"] == pytest.approx(2.0)


# listed stage misses

def test_listed_miss_with_its_row_passes(tmp_path):
    rows = compared(set_delay(measured(), "rise", 1, POSITIVE_RISE_PS / 1.0501))
    row = one(rows, "rise", 1)
    assert delays.figure(row) == "+5.0%"
    listed = pending(tmp_path, f"{key('rise', 1)}  {delays.figure(row)} from the lumped pin model")
    assert delays.listing_problems(rows, "typ", listed) == []
    assert delays.gate_failures(rows) == []


def test_listed_miss_without_its_row_fails(tmp_path):
    rows = compared(set_delay(measured(), "fall", 2, 35.0 + 2.01))
    problems = delays.listing_problems(rows, "typ", pending(tmp_path))
    assert len(problems) == 1
    assert key("fall", 2) in problems[0] and "-5.4%" in problems[0]


def test_listed_row_with_another_figure_fails(tmp_path):
    rows = compared(set_delay(measured(), "fall", 2, 35.0 + 2.01))
    problems = delays.listing_problems(rows, "typ", pending(tmp_path, f"{key('fall', 2)} -7.5%"))
    assert problems == [f"{key('fall', 2)} must carry the measured figure, -5.4%"]


def test_row_for_a_stage_that_passes_fails(tmp_path):
    rows = compared()
    problems = delays.listing_problems(rows, "typ", pending(tmp_path, f"{key('rise', 2)} +0.0%"))
    assert problems == [f"{key('rise', 2)} is pending but its figure is met"]


def test_row_for_a_stage_that_does_not_exist_fails(tmp_path):
    rows = compared()
    problems = delays.listing_problems(rows, "typ", pending(tmp_path, f"{key('rise', 3)} -6.0%"))
    assert problems == [f"{key('rise', 3)} is pending but names no measured stage"]


def test_rows_of_other_corners_and_the_one_stage_are_left_alone(tmp_path):
    rows = compared()
    listed = pending(tmp_path, "brief:delays:xor_inv/slow/rise/2 -6.0%",
                     "brief:delays:one_stage/typ/rise +5.1%")
    assert delays.listing_problems(rows, "typ", listed) == []


# records of other timing flows

def test_other_flow_is_compared_and_reported(tmp_path):
    out = tmp_path / "delays"
    out.mkdir()
    delays.write_measured(out / "typ_spice.csv", measured())
    folder = tmp_path / "partial" / "xor_inv"
    folder.mkdir(parents=True)
    (folder / "dcalc_partial.txt").write_text((CASES / "small_record.txt").read_text())
    rows = delays.compare_flow("typ", tmp_path / "partial", "dcalc_partial.txt", "partial", out)
    assert {row["library"] for row in rows} == {"partial"}
    assert {row["judged"] for row in rows} == {"reported"}
    assert one(rows, "rise", 1, library="partial")["dcalc_delay_ps"] == POSITIVE_RISE_PS
    with pytest.raises(DelaysError, match="taken"):
        delays.compare_flow("typ", tmp_path / "partial", "dcalc_partial.txt", "own", out)


def test_measured_row_of_an_unknown_deck_fails(tmp_path):
    path = tmp_path / "spice.csv"
    path.write_text((CASES / "small_spice.csv").read_text().replace(",real,", ",ideal,", 1))
    with pytest.raises(DelaysError, match="edge or deck unknown"):
        delays.read_measured(path)


def test_command_without_a_library_fails(tmp_path, capsys):
    assert delays.main(["--corner", "typ", "--paths", str(tmp_path), "--out", str(tmp_path),
                        "--lib", str(tmp_path / "missing.lib"), "--jobs", "1"]) == 1
    assert "no library" in capsys.readouterr().err


def test_command_without_records_fails(tmp_path, capsys):
    lib = tmp_path / "our.lib"
    lib.write_text("library (ours) {\n}\n")
    assert delays.main(["--corner", "typ", "--paths", str(tmp_path), "--out", str(tmp_path),
                        "--lib", str(lib), "--jobs", "1"]) == 1
    assert "no such file" in capsys.readouterr().err


# the whole path is an accuracy gate

@pytest.mark.parametrize("listed", [False, True])
def test_path_just_past_ten_percent_fails_with_or_without_a_row(tmp_path, listed):
    total = POSITIVE_RISE_PS + INV_FALL_PS
    rows = compared(set_delay(measured(), "rise", "path", total / 1.1001))
    path_row = one(rows, "rise", "path")
    assert path_row["error_pct"] == pytest.approx(10.01, abs=1e-9)
    lines = [f"brief:delays:xor_inv/typ/rise/path {delays.figure(path_row)}"] if listed else []
    failures = delays.gate_failures(rows)
    assert failures == ["xor_inv/typ/rise: path +10.0% (130.00 ps against 118.17 ps), "
                        "beyond 10%"]
    # a pending row never turns the gate into a listing
    assert len(delays.listing_problems(rows, "typ", pending(tmp_path, *lines))) == int(listed)


def written(tmp_path, rows):
    delays.write_rows(tmp_path / "typ.csv", rows)
    return tmp_path / "typ.csv"


def test_written_results_are_judged_again(tmp_path):
    rows = compared(set_delay(measured(), "fall", 2, 35.0 + 2.01))
    written(tmp_path, rows)
    listed = pending(tmp_path, f"{key('fall', 2)} -5.4%")
    failures, problems = delays.check_results(tmp_path, "typ", listed)
    assert failures == [] and problems == []


def test_check_without_folders_judges_the_results_under_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(delays, "BUILD", tmp_path)
    (tmp_path / "delays").mkdir()
    written(tmp_path / "delays", compared(set_delay(measured(), "fall", 2, 35.0 + 2.01)))
    # 35.0 ps against 37.01 ps is -5.43%, a listed miss
    listed = pending(tmp_path, f"{key('fall', 2)} -5.4%")
    assert delays.main(["--corner", "typ", "--check", "--pending", str(listed)]) == 0
    listed = pending(tmp_path, f"{key('fall', 2)} -5.0%")
    assert delays.main(["--corner", "typ", "--check", "--pending", str(listed)]) == 1
    assert "must carry the measured figure, -5.4%" in capsys.readouterr().err


@pytest.mark.parametrize("listed", [False, True])
def test_results_damaged_by_twenty_percent_on_one_stage_fail(tmp_path, listed):
    path = written(tmp_path, compared())
    lines = path.read_text().splitlines()
    number = next(index for index, line in enumerate(lines) if ",rise,1,xor_stage1," in line)
    fields = lines[number].split(",")
    column = delays.COLUMNS.index("dcalc_delay_ps")
    fields[column] = f"{float(fields[column]) * 1.2:.4f}"
    lines[number] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    rows = pending(tmp_path, f"{key('rise', 1)} +20.0%") if listed else pending(tmp_path)
    with pytest.raises(DelaysError, match="do not follow from the delays"):
        delays.check_results(tmp_path, "typ", rows)


def test_results_whose_path_row_is_not_the_sum_of_its_stages_fail(tmp_path):
    rows = compared()
    stage = one(rows, "rise", 1)
    stage["dcalc_delay_ps"] *= 1.2
    stage["error_ps"] = stage["dcalc_delay_ps"] - stage["spice_delay_ps"]
    stage["within"] = abs(stage["error_ps"]) <= stage["bound_ps"]
    written(tmp_path, rows)
    with pytest.raises(DelaysError, match="not the sum of its stages"):
        delays.check_results(tmp_path, "typ", pending(tmp_path))


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(DelaysError, match="no results"):
        delays.check_results(tmp_path, "typ", pending(tmp_path))
    path = written(tmp_path, compared())
    path.write_text(path.read_text().replace(",within,", ",verdict,"))
    with pytest.raises(DelaysError, match="header"):
        delays.check_results(tmp_path, "typ", pending(tmp_path))


def test_path_just_inside_ten_percent_passes():
    total = POSITIVE_RISE_PS + INV_FALL_PS
    rows = compared(set_delay(measured(), "rise", "path", total / 1.0999))
    assert delays.gate_failures(rows) == []


def test_path_figure_is_the_sum_of_the_chosen_stages():
    row = one(compared(), "fall", "path")
    assert row["dcalc_delay_ps"] == pytest.approx(90.0 + 35.0)
    assert row["spice_delay_ps"] == pytest.approx(125.2)
    assert row["wire_ps"] == pytest.approx(0.2)


def test_kit_and_open_figures_are_not_judged():
    far = set_delay(measured(), "rise", "path", 100.0)
    rows = delays.compare(far, records(), "kit", "typ")
    assert all(row["judged"] == "reported" for row in rows)
    assert delays.gate_failures(rows) == []
    opened = [dict(row, deck="open") for row in far]
    assert delays.gate_failures(delays.compare(opened, records(), "own", "typ")) == []


# open-output decks: one row while any figure misses

def open_rows(miss):
    rows = measured()
    if miss:
        rows = set_delay(rows, "fall", 1, 80.0)
    return delays.compare([dict(row, deck="open") for row in rows], records(), "own", "typ")


def test_open_miss_needs_its_row(tmp_path):
    rows = compared() + open_rows(True)
    assert delays.listing_problems(rows, "typ", pending(tmp_path, delays.OPEN_KEY)) == []
    problems = delays.listing_problems(rows, "typ", pending(tmp_path))
    assert len(problems) == 1 and delays.OPEN_KEY in problems[0]


def test_open_row_without_a_miss_fails_unless_another_corner_misses(tmp_path):
    rows = compared() + open_rows(False)
    listed = pending(tmp_path, delays.OPEN_KEY)
    problems = delays.listing_problems(rows, "typ", listed)
    assert problems == [f"{delays.OPEN_KEY} is pending but no open-output figure misses"]
    assert delays.listing_problems(rows, "typ", listed, open_missed_elsewhere=True) == []


def test_open_misses_of_other_corners_are_read_from_their_results(tmp_path):
    slow = [dict(row, corner="slow") for row in open_rows(True)]
    delays.write_rows(tmp_path / "slow.csv", slow)
    assert delays.open_missed_at(tmp_path, ["slow", "fast"])
    delays.write_rows(tmp_path / "slow.csv", [dict(row, corner="slow") for row in open_rows(False)])
    assert not delays.open_missed_at(tmp_path, ["slow", "fast"])


# worst figures

@pytest.mark.parametrize("values, expected", [((-7.5, 6.0), -7.5), ((6.0, -7.5), -7.5),
                                              ((2.0, -1.0), 2.0), ((-1.0, 2.0), 2.0),
                                              ((3.0, -3.0), 3.0), ((-3.0, 3.0), -3.0)])
def test_worst_is_the_largest_magnitude_with_its_sign(values, expected):
    rows = [{"error_pct": value} for value in values]
    assert delays.worst(rows)["error_pct"] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(DelaysError):
        delays.worst([])


def test_summary_lines():
    rows = compared(set_delay(measured(), "fall", 2, 35.0 + 2.01))
    rows += delays.compare(measured(), records(), "kit", "typ") + open_rows(False)
    lines = delays.summary(rows, "typ")
    assert "Worst stage: -5.4%" in lines
    assert "Worst path: -0.2%" in lines


# SDC, stages and decks without ngspice

def test_input_slew_comes_from_the_sdc(tmp_path):
    assert delays.input_slew_ns() == pytest.approx(0.0966)
    sdc = tmp_path / "top.sdc"
    sdc.write_text("set_load 0.010 [all_outputs]\n")
    with pytest.raises(DelaysError, match="set_input_transition"):
        delays.input_slew_ns(sdc)


@pytest.mark.parametrize("name, senses", [
    ("inv_chain", ["negative_unate"] * 4),
    ("nand_nor", ["negative_unate"] * 4),
    ("xor_path", ["positive_unate", "positive_unate", "negative_unate"])])
def test_path_stages_take_the_sense_of_the_held_levels(name, senses):
    folder = FIXTURES / f"{name}_typ"
    exported = deck.parse_exported(folder / "path.sp")
    pins = deck.cell_ports(folder / "path.subckt")
    chain = delays.path_stages(exported, kit.screen_path(name), pins)
    assert [stage.sense for stage in chain] == senses
    assert [stage.input_pin for stage in chain] == ["A"] * len(senses)


def test_stage_edges_follow_the_senses():
    chain = [delays.Stage(1, "x1", "sg13g2_xor2_1", "A", "X", (("B", 1),), "negative_unate"),
             delays.Stage(2, "x2", "sg13g2_xor2_1", "A", "X", (("B", 0),), "positive_unate")]
    assert delays.stage_edges(chain, "rise") == [("rise", "fall"), ("fall", "fall")]


def test_cell_without_an_enabled_sense_fails():
    folder = FIXTURES / "nand_nor_typ"
    exported = deck.parse_exported(folder / "path.sp")
    pins = deck.cell_ports(folder / "path.subckt")
    senses = dict(delays.ENABLED_SENSE)
    del senses[("sg13g2_nor2_1", (0,))]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(delays, "ENABLED_SENSE", senses)
        with pytest.raises(DelaysError, match="no enabled sense for sg13g2_nor2_1"):
            delays.path_stages(exported, kit.screen_path("nand_nor"), pins)


def ramp_values(slews=(0.0186, 2.507)):
    """A made-up driver waveform: a straight edge, 20% to 80% over one slew."""
    return {"normalized_driver_waveform": {
        "index_1": list(slews), "index_2": [0.0, 0.2, 0.8, 1.0],
        "values": [[0.0, slew / 3, 4 * slew / 3, 5 * slew / 3] for slew in slews]}}


@pytest.mark.parametrize("mode, gates", [("real", 4 + 3 * 3 * 5), ("open", 4 + 3 * 3)])
def test_delay_deck_of_the_committed_export(mode, gates):
    task, chain = delays.path_deck(FIXTURES / "inv_chain_typ", kit.screen_path("inv_chain"), TYP,
                                   ramp_values(), "rise", mode)
    lines = task.text.splitlines()
    assert lines[0] == f"* trip-screen delay: inv_chain, input rise, {mode} second level at typ"
    assert f"cend out 0 {deck.END_LOAD:.6e}" in lines
    assert sum(line.startswith("xinv_") for line in lines) == gates
    assert len(chain) == 4 and len(task.wanted) == 4 * 7 + 1
    assert "meas tran delay_1 trig v(xpath.inv_stage1_A) val=0.6 rise=1 " \
           "targ v(struck) val=0.6 fall=1" in lines
    assert any(line.startswith("meas tran path_delay trig v(in) val=0.6 rise=1") for line in lines)
    # the source is the library's edge at the SDC's input slew
    source = next(line for line in lines if line.startswith("vin in 0 pwl("))
    times = [float(value) for value in source[len("vin in 0 pwl("):-1].split()[::2]]
    assert times[-1] - times[1] == pytest.approx(5 / 3 * 0.0966e-9)


def test_deck_without_the_kit_record_fails(tmp_path):
    for item in ("path.sp", "path.subckt", "loads.csv"):
        (tmp_path / item).write_text((FIXTURES / "inv_chain_typ" / item).read_text())
    with pytest.raises(stages.StagesError, match="no such file"):
        delays.path_deck(tmp_path, kit.screen_path("inv_chain"), TYP, ramp_values(), "rise",
                         "real")


def test_lumped_deck_holds_the_side_input():
    stage = delays.Stage(3, "nn_stage3", "sg13g2_nand2_1", "A", "Y", (("B", 1),),
                         "negative_unate")
    times = np.array([0.0, 100e-12, 200e-12, 400e-12])
    volts = np.array([0.0, 0.0, 1.2, 1.2])
    task = delays.lumped_deck(FIXTURES / "nand_nor_typ", TYP, stage, "rise", "fall", times,
                              volts, 11.23, "nand_nor typ rise stage 3")
    lines = task.text.splitlines()
    assert lines[0] == ("* trip-screen delay: nand_nor typ rise stage 3, lumped load of "
                        "11.230 fF at typ")
    assert "xdut out in side_B vdd 0 sg13g2_nand2_1" in lines
    assert "vside_B side_B 0 {vdd}" in lines
    assert "cload out 0 1.123000e-14" in lines
    assert "+ 2.000000e-10 1.2" in lines


def test_seen_edge_needs_settled_rails():
    assert delays.seen_edge(0.001, 1.199, 1.2, "node") == "rise"
    assert delays.seen_edge(1.2, 0.0, 1.2, "node") == "fall"
    with pytest.raises(DelaysError, match="not settled"):
        delays.seen_edge(0.0, 0.9, 1.2, "node")
    with pytest.raises(DelaysError, match="no edge"):
        delays.seen_edge(1.2, 1.19, 1.2, "node")


# second calculation on sampled waveforms

def test_crossing_interpolates_linearly():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([0.0, 0.2, 1.0, 1.2])
    assert delays.crossing(times, volts, 0.6, "rise") == pytest.approx(1.5)
    assert delays.crossing(times[::-1] * -1, volts[::-1], 0.6, "fall") == pytest.approx(-1.5)
    with pytest.raises(DelaysError, match="no fall crossing"):
        delays.crossing(times, volts, 0.6, "fall")


def test_wave_measures_of_two_ramps():
    times = np.linspace(0, 10e-12 * 100, 101)
    driving = np.clip((times - 100e-12) / 100e-12, 0, 1) * 1.2
    driven = 1.2 - np.clip((times - 150e-12) / 200e-12, 0, 1) * 1.2
    delay, slew = delays.wave_measures(times, driving, driven, "rise", "fall", 1.2)
    assert delay == pytest.approx(250e-12 - 150e-12)
    assert slew == pytest.approx(0.6 * 200e-12)


# R5: a table made under a straight ramp misses stage 2 of inv_chain at typ

def case_record(name):
    return {"inv_chain": pd.read_csv(CASES / f"inv_chain_typ_{name}.csv", comment="#")}


def test_ramp_made_table_misses_stage_2_of_inv_chain(tmp_path):
    spice = delays.read_measured(CASES / "inv_chain_typ_spice.csv")
    ramp = delays.compare(spice, case_record("ramp"), "own", "typ")
    for edge in delays.EDGES:
        row = next(row for row in ramp if (row["edge"], row["stage"]) == (edge, 2))
        assert not row["within"] and row["error_ps"] < 0
    problems = delays.listing_problems(ramp, "typ", pending(tmp_path))
    assert any("brief:delays:inv_chain/typ/fall/2" in problem for problem in problems)

    # the same stage with our library's driver-shaped tables
    own = delays.compare(spice, case_record("own"), "own", "typ")
    row = next(row for row in own if (row["edge"], row["stage"]) == ("fall", 2))
    assert row["within"]


# runs

@pytest.mark.ngspice
def test_delay_deck_runs_and_the_second_calculation_agrees(tmp_path):
    spec = kit.screen_path("inv_chain")
    task, chain = delays.path_deck(FIXTURES / "inv_chain_typ", spec, TYP, ramp_values(), "fall",
                                   "real")
    result = delays.run_deck(task, tmp_path)
    edges = delays.stage_edges(chain, "fall")
    rows = delays.measured_rows("inv_chain", "fall", "real", chain, edges, result, TYP)
    assert [(row["from_edge"], row["to_edge"]) for row in rows[:4]] == edges
    assert rows[-1]["stage"] == "path"
    assert abs(rows[-1]["wire_ps"]) < 0.5

    # stage 2 again, from the written waveforms
    waves = result["waves"]
    stage = chain[1]
    driving = waves[:, task.probes.index(delays.probe(spec, stage.input_node)) + 1]
    driven = waves[:, task.probes.index(delays.probe(spec, stage.output_node)) + 1]
    delay, slew = delays.wave_measures(waves[:, 0], driving, driven, *edges[1], TYP.vdd)
    assert delay * 1e12 == pytest.approx(rows[1]["delay_ps"], abs=0.1)
    assert slew * 1e12 == pytest.approx(rows[1]["slew_ps"], abs=0.1)


@pytest.mark.ngspice
def test_missing_measure_fails_the_run(tmp_path):
    task, _ = delays.path_deck(FIXTURES / "inv_chain_typ", kit.screen_path("inv_chain"), TYP,
                               ramp_values(), "rise", "open")
    broken = delays.DeckTask(task.label, task.text.replace("val=0.6 fall=1\n", "val=1.5 fall=1\n",
                                                           1), task.wanted, task.probes)
    with pytest.raises(Exception, match="failed|no measure"):
        delays.run_deck(broken, tmp_path)


@pytest.mark.ngspice
@pytest.mark.library
def test_deck_source_is_our_driver_waveform_at_the_sdc_slew(tmp_path):
    lib = ROOT / "build" / "lib" / "typ" / "trip_screen_typ.lib"
    if not lib.is_file():
        pytest.fail(f"{lib} not found: the library was not characterized (make library)")
    values = libfile.read_liberty_values(lib)
    task, _ = delays.path_deck(FIXTURES / "inv_chain_typ", kit.screen_path("inv_chain"), TYP,
                               values, "rise", "open")
    result = delays.run_deck(task, tmp_path)
    waves = result["waves"]
    low, high = (delays.crossing(waves[:, 0], waves[:, 1], level * TYP.vdd, "rise")
                 for level in (0.2, 0.8))
    assert (high - low) * 1e9 == pytest.approx(delays.input_slew_ns(), abs=0.5e-3)


def listed_pair(deck_edge=60.0, dcalc_edge=50.0):
    """A real stage 5.0% under its ngspice delay and its lumped-load run, as results rows."""
    real = {"corner": "typ", "path": "inv_chain", "edge": "rise", "stage": 3,
            "library": "own", "deck": "real", "judged": "listed", "within": False,
            "error_pct": -7.5, "spice_delay_ps": 80.0, "dcalc_delay_ps": 74.0,
            "spice_input_slew_ps": str(deck_edge), "dcalc_input_slew_ps": str(dcalc_edge),
            "spice_slew_ps": "70.0", "load_ff": "", "driven_by": "gate"}
    lumped = dict(real, deck="lumped", spice_delay_ps=79.5, spice_slew_ps="61.0",
                  load_ff="11.5")
    return [real, lumped]


def test_pending_row_of_a_listed_stage_by_hand():
    assert delays.pending_lines(listed_pair()) == [
        "brief:delays:inv_chain/typ/rise/3   -7.5%: ngspice 80.00 ps, report_dcalc 74.00 ps "
        "(our Liberty); report_dcalc times it at a 50.0 ps input edge where the deck's is "
        "60.0 ps, because from stage 2 on a driver's edge into switching receivers is longer "
        "than into their pin capacitance (review F8) and each short edge shortens the next; "
        "driven by its own input into the lumped 11.50 fF it takes 79.50 ps with a 61.0 ps "
        "edge, against 70.0 ps into the real receivers"]


@pytest.mark.parametrize("dcalc_edge, short", [(53.99, True), (54.01, False), (66.0, False)])
def test_pending_row_names_the_short_edge_just_past_its_share(dcalc_edge, short):
    line, = delays.pending_lines(listed_pair(60.0, dcalc_edge))
    assert ("review F8" in line) == short
    assert ("the table itself is off" in line) == (not short)


def test_pending_rows_leave_met_stages_out():
    rows = listed_pair()
    rows[0]["within"] = True
    assert delays.pending_lines(rows) == []


def test_pending_row_without_its_lumped_run_fails():
    with pytest.raises(delays.DelaysError, match="one lumped-load run"):
        delays.pending_lines(listed_pair()[:1])


@pytest.mark.parametrize("field", ["spice_input_slew_ps", "spice_slew_ps"])
def test_pending_row_with_a_garbled_edge_fails(field):
    rows = listed_pair()
    rows[0][field] = "n/a"
    with pytest.raises(delays.DelaysError, match="not a number"):
        delays.pending_lines(rows)
