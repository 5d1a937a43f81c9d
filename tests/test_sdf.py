"""Tests of the SDF round trip in tripscreen.timing.sdf."""

import importlib.util
import re
import shutil
from decimal import Decimal

import pytest

from tripscreen import kit
from tripscreen.charlib import nldm
from tripscreen.timing import sdf, stages
from tripscreen.timing.sdf import SdfError

CASE = kit.ROOT / "tests" / "cases" / "sdf"
SDF = CASE / "screen_top_typ.sdf"
WRITTEN = CASE / "written_typ.sdf"
DCALC = CASE / "dcalc_typ.txt"
LIB = CASE / "arcs_typ.lib"

# xor2_1 at fast into a load each side of the change of slower side state (grid_cell_case.py)
GRID_LIB = CASE / "xor2_fast.lib"
GRID_WRITTEN = CASE / "grid_cell_written_fast.sdf"
GRID_DCALC = CASE / "grid_cell_dcalc_fast.txt"
GRID_SDC = CASE / "grid_cell_fast.sdc"
GRID_DESIGN = "xor_grid_cell"

# inv_chain stage 1 and xor_path stage 2 of the committed case
INV = "_09_"
XOR = "_33_"

OUR_LIBRARY = kit.ROOT / "build" / "lib" / "typ" / "trip_screen_typ.lib"
MAPPED = kit.ROOT / "build" / "map" / "typ" / "screen_top" / "screen_top.v"

READ_LOG = """\
                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                            48          48           0
internal net arcs                    32          32           0
net arcs from primary inputs          8           8           0
net arcs to primary outputs           3           3           0
----------------------------------------------------------------
                                     91          91           0
sdf_read: finished
"""


def sdf_lines():
    return SDF.read_text().splitlines()


def write_sdf(tmp_path, lines):
    path = tmp_path / "screen_top.sdf"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_log(tmp_path, text):
    path = tmp_path / "read.log"
    path.write_text(text)
    return path


def cell_span(lines, instance):
    """Line indices (0-based, end excluded) of the CELL block of one instance."""
    at = lines.index(f"  (INSTANCE {instance})")
    return at - 2, lines.index(" )", at) + 1


def iopath_index(lines, instance, from_pin, cond=None):
    start, end = cell_span(lines, instance)
    for index in range(start, end):
        text = lines[index].strip()
        if text.startswith(f"(IOPATH {from_pin} "):
            written = lines[index - 1].strip()
            has_cond = written.startswith("(COND ")
            if (cond is None and not has_cond) or written == f"(COND {cond}":
                return index
    raise AssertionError(f"no IOPATH {from_pin} {cond} in {instance}")


def set_edge(line, edge, low, high):
    """One edge of an IOPATH line set to (low::high)."""
    head, rise, fall, tail = re.fullmatch(r"(.*\(IOPATH \S+ \S+ )(\([^()]*\)) (\([^()]*\))(.*)",
                                          line).groups()
    value = f"({low}::{high})"
    rise, fall = (value, fall) if edge == "rise" else (rise, value)
    return f"{head}{rise} {fall}{tail}"


def set_rise(line, value):
    return set_edge(line, "rise", value, value)


def dcalc_ns(instance, edge, sense, from_edge=None):
    """report_dcalc delay of one arc from pin A, as printed."""
    arcs = stages.parse_dcalc(DCALC)
    arcs = arcs[(arcs.instance == instance) & (arcs.from_pin == "A") & (arcs.to_edge == edge)
                & (arcs.sense == sense)]
    if from_edge:
        arcs = arcs[arcs.from_edge == from_edge]
    assert len(arcs) == 1
    return Decimal(f"{arcs.delay_ps.iloc[0] / 1e3:.5f}")


def check(path):
    return sdf.check(path, DCALC, LIB)


# the committed case

def test_committed_case_passes():
    comparison = check(SDF)
    assert len(comparison.rows) == 48
    assert comparison.instances == 11
    assert comparison.side_pairs == 4
    assert all(row["within"] for row in comparison.rows)
    assert comparison.largest()["difference_ps"] <= 0.055 + sdf.FLOAT_SLACK_PS


def test_reader_takes_the_header_and_every_iopath():
    written = sdf.read_sdf(SDF)
    assert written.header["DESIGN"] == "screen_top"
    assert written.timescale_ps == 1e3
    assert len(written.iopaths) == 48 and written.interconnects == 43
    conds = {iopath.cond for iopath in written.iopaths if iopath.instance == XOR}
    assert conds == {None, "B==1'b1", "B==1'b0", "A==1'b1", "A==1'b0"}


# garbled and cut files

@pytest.mark.parametrize("old, new, message", [
    ("(0.0941::0.0941)", "(0.09a1::0.0941)", "bad number '0.09a1'"),
    ("(0.0870::0.0870))", "(0.0870::0.0870)", "cannot read line"),
    ("(0.0870::0.0870))", "(0.0871::0.0871:0.1))", "bad delay value"),
    ("(0.0870::0.0870))", "(0.0871::))", "has no max"),
    ("(IOPATH A Y", "(IOPATH A", "cannot read line"),
])
def test_garbled_iopath_fails(tmp_path, old, new, message):
    lines = sdf_lines()
    index = iopath_index(lines, INV, "A")
    assert old in lines[index]
    lines[index] = lines[index].replace(old, new)
    with pytest.raises(SdfError, match=f"screen_top.sdf:{index + 1}: .*{re.escape(message)}"):
        check(write_sdf(tmp_path, lines))


def test_unclosed_instance_fails(tmp_path):
    lines = [line.replace(f"(INSTANCE {INV})", f"(INSTANCE {INV}") for line in sdf_lines()]
    with pytest.raises(SdfError, match=f"cannot read line: '  \\(INSTANCE {INV}'"):
        check(write_sdf(tmp_path, lines))


def test_stray_line_fails(tmp_path):
    lines = sdf_lines()
    lines.insert(iopath_index(lines, INV, "A"), "    (IOPATH A Y")
    with pytest.raises(SdfError, match="cannot read line: '    \\(IOPATH A Y'"):
        check(write_sdf(tmp_path, lines))


def test_file_cut_short_fails(tmp_path):
    with pytest.raises(SdfError, match="cut short"):
        check(write_sdf(tmp_path, sdf_lines()[:-3]))


def test_text_after_the_end_fails(tmp_path):
    with pytest.raises(SdfError, match="after the end of DELAYFILE"):
        check(write_sdf(tmp_path, sdf_lines() + [" (CELL"]))


# swapped and missing entries

def test_rise_and_fall_swapped_fails(tmp_path):
    lines = sdf_lines()
    index = iopath_index(lines, INV, "A")
    lines[index] = lines[index].replace("(0.0941::0.0941) (0.0870::0.0870)",
                                        "(0.0870::0.0870) (0.0941::0.0941)")
    with pytest.raises(SdfError, match=f"{INV} A->Y rise: SDF 87.0000 ps, report_dcalc 94.0800"):
        check(write_sdf(tmp_path, lines))


def test_swapped_cond_pair_fails(tmp_path):
    lines = sdf_lines()
    low = iopath_index(lines, XOR, "A", "B==1'b0") - 1
    high = iopath_index(lines, XOR, "A", "B==1'b1") - 1
    lines[low], lines[high] = lines[high], lines[low]
    with pytest.raises(SdfError, match="4 problems") as error:
        check(write_sdf(tmp_path, lines))
    for cond in ("B==1'b0", "B==1'b1"):
        for edge in ("rise", "fall"):
            assert any(f"{XOR} A->X COND {cond} {edge}: SDF" in line for line in error.value.lines)


def test_unknown_cond_fails(tmp_path):
    lines = sdf_lines()
    index = iopath_index(lines, XOR, "A", "B==1'b1") - 1
    lines[index] = lines[index].replace("B==1'b1", "B==1'b1&&A==1'b1")
    with pytest.raises(SdfError, match="COND B==1'b1&&A==1'b1 of _33_ .* matches 0 arcs"):
        check(write_sdf(tmp_path, lines))


@pytest.mark.parametrize("instance, pin, cond, sense", [
    (INV, "A", None, "negative_unate"),
    (XOR, "A", "B==1'b0", "positive_unate"),
    (XOR, "B", None, "non_unate"),
])
def test_missing_iopath_fails(tmp_path, instance, pin, cond, sense):
    lines = sdf_lines()
    index = iopath_index(lines, instance, pin, cond)
    del lines[index - (1 if cond else 0):index + 1]
    with pytest.raises(SdfError, match=f"{instance} {pin}->.: {sense} arc set has no IOPATH"):
        check(write_sdf(tmp_path, lines))


def test_missing_path_cell_fails(tmp_path):
    lines = sdf_lines()
    start, end = cell_span(lines, INV)
    del lines[start:end]
    with pytest.raises(SdfError, match=f"path cell {INV} \\(sg13g2_inv_1\\) has no CELL"):
        check(write_sdf(tmp_path, lines))


def test_second_iopath_for_one_arc_fails(tmp_path):
    lines = sdf_lines()
    index = iopath_index(lines, INV, "A")
    lines.insert(index, lines[index])
    with pytest.raises(SdfError, match="second IOPATH for the negative_unate arc set"):
        check(write_sdf(tmp_path, lines))


# tolerance and the written value of the non_unate arc

@pytest.mark.parametrize("step, passes", [(Decimal("0.0000050"), True),
                                          (Decimal("0.0000051"), False)])
def test_value_at_the_tolerance(tmp_path, step, passes):
    # 8 digits make the bound 0.000005 ps + 0.005 ps, so 5.0e-6 ns is inside and 5.1e-6 past
    lines = sdf_lines()
    index = iopath_index(lines, INV, "A")
    lines[index] = set_rise(lines[index], f"{dcalc_ns(INV, 'rise', 'negative_unate') + step:.8f}")
    path = write_sdf(tmp_path, lines)
    if passes:
        check(path)
    else:
        with pytest.raises(SdfError, match=r"0\.0051 ps apart \(tolerance 0\.0050 ps\)"):
            check(path)


def test_unconditional_entry_at_the_smaller_side_state_fails(tmp_path):
    # at xor_path stage 2 the !B state is the slower on both edges
    slower = dcalc_ns(XOR, "rise", "positive_unate")
    smaller = dcalc_ns(XOR, "rise", "negative_unate")
    assert slower - smaller > Decimal("0.01")
    lines = sdf_lines()
    index = iopath_index(lines, XOR, "A")
    assert f"::{slower:.4f})" in lines[index]
    lines[index] = set_edge(lines[index], "rise", "0.1389", f"{smaller:.4f}")
    with pytest.raises(SdfError, match=f"{XOR} A->X rise: SDF {1000 * round(smaller, 4):.4f} ps, "
                                       f"report_dcalc {1000 * slower:.4f}"):
        check(write_sdf(tmp_path, lines))


@pytest.mark.parametrize("slower_sense", ["positive_unate", "negative_unate"])
def test_unconditional_entry_takes_the_slower_side_state_in_both_orders(slower_sense):
    arcs = stages.parse_dcalc(DCALC)
    rising = (arcs.instance == XOR) & (arcs.from_pin == "A") & (arcs.to_edge == "rise")
    delays = {sense: arcs.loc[rising & (arcs.sense == sense), "delay_ps"].iloc[0]
              for sense in ("positive_unate", "negative_unate")}
    assert delays["positive_unate"] > delays["negative_unate"]
    if slower_sense == "negative_unate":
        for sense, other in (("positive_unate", "negative_unate"),
                             ("negative_unate", "positive_unate")):
            arcs.loc[rising & (arcs.sense == sense), "delay_ps"] = delays[other]
    sets = sdf._arc_sets(arcs)
    states = sdf._side_states(sets, sdf.liberty_arcs(LIB))
    default = next(iopath for iopath in sdf.read_sdf(SDF).iopaths
                   if iopath.instance == XOR and iopath.from_pin == "A" and iopath.cond is None)
    expected = sdf._expected(default, "non_unate", sets, states, "rise")
    assert expected.sense == slower_sense
    assert expected.delay_ps == max(delays.values())


def test_default_entries_are_rewritten_to_the_committed_case(tmp_path):
    path = tmp_path / "screen_top.sdf"
    shutil.copy(WRITTEN, path)
    assert sdf.slower_defaults(path) == 4
    assert path.read_text() == SDF.read_text()
    # write_sdf's own entry carries the A falling arc of the default set
    written = iopath_index(WRITTEN.read_text().splitlines(), XOR, "A")
    assert "(0.1545::0.1763)" in WRITTEN.read_text().splitlines()[written]


@pytest.mark.parametrize("slower", ["B==1'b0", "B==1'b1"])
def test_rewrite_takes_the_slowest_max_and_fastest_min_in_both_orders(tmp_path, slower):
    lines = WRITTEN.read_text().splitlines()
    faster = "B==1'b1" if slower == "B==1'b0" else "B==1'b0"
    slow_index = iopath_index(lines, XOR, "A", slower)
    fast_index = iopath_index(lines, XOR, "A", faster)
    lines[slow_index] = set_edge(lines[slow_index], "rise", "0.1500", "0.2100")
    lines[fast_index] = set_edge(lines[fast_index], "rise", "0.1400", "0.2000")
    path = write_sdf(tmp_path, lines)
    sdf.slower_defaults(path)
    default = path.read_text().splitlines()[iopath_index(lines, XOR, "A")]
    assert default.startswith("    (IOPATH A X (0.1400::0.2100) ")


def test_rewrite_without_an_unconditional_entry_fails(tmp_path):
    lines = WRITTEN.read_text().splitlines()
    del lines[iopath_index(lines, XOR, "A")]
    with pytest.raises(SdfError, match=f"{XOR} A->X has 0 IOPATH entries without COND"):
        sdf.slower_defaults(write_sdf(tmp_path, lines))


def test_rewrite_of_a_garbled_file_fails(tmp_path):
    lines = WRITTEN.read_text().splitlines()
    index = iopath_index(lines, XOR, "A", "B==1'b1")
    lines[index] = lines[index].replace("0.1580", "0.15x0")
    with pytest.raises(SdfError, match="bad number '0.15x0'"):
        sdf.slower_defaults(write_sdf(tmp_path, lines))


@pytest.mark.parametrize("low, passes", [("0.1389", True), ("0.1390", False), ("0.1388", False)])
def test_unconditional_min_is_the_fastest_cond_min(tmp_path, low, passes):
    lines = sdf_lines()
    index = iopath_index(lines, XOR, "A")
    lines[index] = set_edge(lines[index], "rise", low, "0.1919")
    path = write_sdf(tmp_path, lines)
    if passes:
        check(path)
    else:
        with pytest.raises(SdfError, match=f"{XOR} A->X rise: min .* the fastest COND min"):
            check(path)


def test_check_rows_name_what_each_entry_is_held_to(tmp_path):
    comparison = check(SDF)
    held = {(row["from_pin"], row["edge"]): row["held_to"] for row in comparison.rows
            if row["instance"] == XOR and row["cond"] == ""}
    # at xor_path stage 2 the !B and !A states are the slower on both edges
    assert held == {("A", "rise"): "slower side state B==1'b0",
                    ("A", "fall"): "slower side state B==1'b0",
                    ("B", "rise"): "slower side state A==1'b0",
                    ("B", "fall"): "slower side state A==1'b0"}
    assert sum(row["held_to"] != "arc" for row in comparison.rows) == 8
    sdf.write_check(comparison.rows, tmp_path / "check.csv")
    assert "slower side state B==1'b0" in (tmp_path / "check.csv").read_text()


def test_report_line_says_what_the_unconditional_entry_is_held_to(monkeypatch, capsys):
    monkeypatch.setattr(sdf, "run", lambda corner, lib, netlist, out: (check(SDF), 48))
    assert sdf.main(["--corner", "typ"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == ("typ: 8 values of unconditional entries beside COND entries are held to "
                        "the slower side state's report_dcalc delay, which a reader without COND "
                        "support must get, not to write_sdf's default arc at the last input "
                        "edge's slew")


def test_side_states_too_close_fail():
    arcs = stages.parse_dcalc(DCALC)
    library = sdf.liberty_arcs(LIB)
    problems, pairs = sdf.side_state_problems(arcs, library, 0.055)
    assert problems == [] and pairs == 4

    # give the !B state of xor_path stage 2 the delays of the B state
    state = (arcs.instance == XOR) & (arcs.from_pin == "A")
    for edge in ("rise", "fall"):
        same = state & (arcs.to_edge == edge)
        arcs.loc[same & (arcs.sense == "positive_unate"), "delay_ps"] = \
            arcs.loc[same & (arcs.sense == "negative_unate"), "delay_ps"].iloc[0]
    problems, _ = sdf.side_state_problems(arcs, library, 0.055)
    assert problems == [f"{XOR} A->X {edge}: side states differ by 0.0000 ps, too little to "
                        "catch a swapped COND" for edge in ("rise", "fall")]


# the slower side state changes inside a grid cell

def grid_tool():
    spec = importlib.util.spec_from_file_location("grid_cell_case", CASE / "grid_cell_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def grid_fall(lines, instance, cond=None):
    """Falling min and max of one A to X entry, in ns as written."""
    line = lines[iopath_index(lines, instance, "A", cond)]
    return re.search(r"\(([\d.]+)::([\d.]+)\)\)*$", line).groups()


def test_grid_cell_loads_lie_each_side_of_the_change_in_one_cell():
    tool = grid_tool()
    tables = tool.side_tables(GRID_LIB)
    first, second, change = tool.crossing(tables)
    below, above = tool.loads(tables)
    assert first < below < change < above < second
    assert second == tables[None].index_2[tables[None].index_2.index(first) + 1]
    assert f"set_load {below} [get_ports x_below]" in GRID_SDC.read_text()
    assert f"set_load {above} [get_ports x_above]" in GRID_SDC.read_text()

    lines = GRID_WRITTEN.read_text().splitlines()
    for instance, load, slower in (("below", below, "!B"), ("above", above, "B")):
        delays = {when: 1000 * nldm.bilinear(table, tool.SLEW_NS, load)
                  for when, table in tables.items()}
        faster = "B" if slower == "!B" else "!B"
        assert delays[slower] > delays[faster]
        # write_sdf's own falling value is the default arc, above either side state
        written = 1000 * float(grid_fall(lines, instance)[1])
        assert abs(written - delays[None]) <= 0.05 + 1e-9
        assert delays[None] - delays[slower] > 1.5


def test_rewrite_and_check_agree_where_the_slower_state_changes_inside_a_cell(tmp_path):
    path = tmp_path / "grid_cell.sdf"
    shutil.copy(GRID_WRITTEN, path)
    assert sdf.slower_defaults(path) == 4
    comparison = sdf.check(path, GRID_DCALC, GRID_LIB, GRID_DESIGN)

    lines = path.read_text().splitlines()
    rows = {(row["instance"], row["from_pin"], row["edge"]): row for row in comparison.rows
            if row["cond"] == ""}
    for instance, cond in (("below", "B==1'b0"), ("above", "B==1'b1")):
        row = rows[(instance, "A", "fall")]
        assert row["held_to"] == f"slower side state {cond}"
        assert grid_fall(lines, instance)[1] == grid_fall(lines, instance, cond)[1]
        assert row["sdf_ps"] == pytest.approx(1000 * float(grid_fall(lines, instance)[1]))
        assert row["difference_ps"] <= row["tolerance_ps"] + sdf.FLOAT_SLACK_PS


@pytest.mark.parametrize("instance, faster", [("below", "B==1'b1"), ("above", "B==1'b0")])
def test_grid_cell_entry_at_the_faster_state_fails(tmp_path, instance, faster):
    path = tmp_path / "grid_cell.sdf"
    shutil.copy(GRID_WRITTEN, path)
    sdf.slower_defaults(path)
    lines = path.read_text().splitlines()
    index = iopath_index(lines, instance, "A")
    low, _ = grid_fall(lines, instance)
    value = grid_fall(lines, instance, faster)[1]
    lines[index] = set_edge(lines[index], "fall", low, value)
    with pytest.raises(SdfError, match=rf"1 problems.*\n.*{instance} A->X fall: SDF "
                                       rf"{1000 * float(value):.4f} ps"):
        sdf.check(write_sdf(tmp_path, lines), GRID_DCALC, GRID_LIB, GRID_DESIGN)


def test_write_sdf_own_entry_fails_where_the_slower_state_changes_inside_a_cell():
    with pytest.raises(SdfError) as error:
        sdf.check(GRID_WRITTEN, GRID_DCALC, GRID_LIB, GRID_DESIGN)
    for instance, written, slower in (("below", "116.6000", "114.7500"),
                                      ("above", "129.2000", "127.4200")):
        assert any(line.endswith(f"{instance} A->X fall: SDF {written} ps, report_dcalc "
                                 f"{slower} ps, {float(written) - float(slower):.4f} ps apart "
                                 "(tolerance 0.0550 ps)") for line in error.value.lines)


def test_grid_cell_case_without_its_design_name_fails():
    with pytest.raises(SdfError, match="DESIGN xor_grid_cell, expected screen_top"):
        sdf.check(GRID_WRITTEN, GRID_DCALC, GRID_LIB)


def test_grid_cell_case_is_what_its_generator_writes(tmp_path):
    tool = grid_tool()
    lib = tmp_path / tool.NAMES["lib"]
    shutil.copy(GRID_LIB, lib)
    tool.run(lib, tmp_path)
    for key in ("netlist", "sdc", "sdf", "dcalc"):
        name = tool.NAMES[key]
        assert (tmp_path / name).read_text() == (CASE / name).read_text(), name


# OpenSTA logs

def test_clean_read_log_passes(tmp_path):
    assert sdf.check_annotation(write_log(tmp_path, READ_LOG), sdf.read_sdf(SDF)) == 48


@pytest.mark.parametrize("line", [
    "Warning 191: screen_top.sdf line 361, cell sg13g2_xor2_1 IOPATH A -> X not found.",
    "Error: sdf_read.tcl, 7 screen_top.sdf line 12, syntax error",
])
def test_warning_or_error_in_read_log_fails(tmp_path, line):
    with pytest.raises(SdfError, match="1 warnings or errors") as error:
        sdf.check_annotation(write_log(tmp_path, line + "\n" + READ_LOG), sdf.read_sdf(SDF))
    assert error.value.lines == [line]


def test_unannotated_arcs_fail(tmp_path):
    text = READ_LOG.replace("48          48           0", "48          46           2")
    with pytest.raises(SdfError, match="arcs left without SDF delays"):
        sdf.check_annotation(write_log(tmp_path, text), sdf.read_sdf(SDF))


def test_read_log_without_table_or_end_fails(tmp_path):
    with pytest.raises(SdfError, match="no report_annotated_delay table"):
        sdf.check_annotation(write_log(tmp_path, "sdf_read: finished\n"), sdf.read_sdf(SDF))
    with pytest.raises(SdfError, match="stops before 'sdf_read: finished'"):
        sdf.check_annotation(write_log(tmp_path, READ_LOG.replace("sdf_read: finished", "")),
                             sdf.read_sdf(SDF))


def test_write_log_warning_fails(tmp_path):
    log = tmp_path / "write.log"
    log.write_text("Warning: trip_screen_typ.lib line 1, library has no time_unit.\n"
                   "sdf_write: finished\n")
    with pytest.raises(SdfError, match="1 warnings or errors"):
        sdf.check_log(log, "sdf_write: finished")


# missing files

def test_missing_files_fail(tmp_path):
    with pytest.raises(SdfError, match="screen_top.sdf: no such file"):
        sdf.check(tmp_path / "screen_top.sdf", DCALC, LIB)
    with pytest.raises(SdfError, match="dcalc.txt: no such file"):
        sdf.check(SDF, tmp_path / "dcalc.txt", LIB)
    with pytest.raises(SdfError, match="missing.lib: no such file"):
        sdf.check(SDF, DCALC, tmp_path / "missing.lib")
    with pytest.raises(SdfError, match="read.log: OpenSTA log not found"):
        sdf.check_annotation(tmp_path / "read.log", sdf.read_sdf(SDF))
    with pytest.raises(SdfError, match="Liberty not found"):
        sdf.run("typ", tmp_path / "missing.lib", MAPPED, tmp_path / "out")


def test_command_line_failure_exits_1(tmp_path, capsys):
    assert sdf.main(["--corner", "typ", "--lib", str(tmp_path / "missing.lib"),
                     "--out", str(tmp_path / "out")]) == 1
    assert capsys.readouterr().err.startswith("error: ")


# real runs, after the library is characterized and mapped (make library)

def need_library():
    for path, command in ((OUR_LIBRARY, "python -m tripscreen.charlib.liberty --corner typ"),
                          (MAPPED, "python -m tripscreen.timing.mapping --lib "
                                   "build/lib/typ/trip_screen_typ.lib --out build/map/typ")):
        if not path.is_file():
            pytest.fail(f"{path} not found ({command})")


@pytest.mark.library
def test_round_trip_at_typ(tmp_path):
    need_library()
    comparison, annotated = sdf.run("typ", OUR_LIBRARY, MAPPED, tmp_path)
    # every cell of the design is annotated, the 11 path cells are compared
    assert len(comparison.rows) == 48 and comparison.instances == 11
    assert annotated == len(sdf.read_sdf(tmp_path / sdf.SDF_NAME).iopaths) > 48
    for name in (sdf.SDF_NAME, sdf.DCALC_NAME, sdf.WRITE_LOG, sdf.READ_LOG, sdf.CHECK_NAME):
        assert (tmp_path / name).is_file()


@pytest.mark.library
def test_read_back_of_an_unknown_cond_fails(tmp_path):
    need_library()
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    # the SDF of the built design, whose instance names the committed case need not share
    sdf.run("typ", OUR_LIBRARY, MAPPED, tmp_path / "built")
    lines = (tmp_path / "built" / sdf.SDF_NAME).read_text().splitlines()
    index = next(number for number, line in enumerate(lines)
                 if line.strip() == "(COND B==1'b1" and "(IOPATH A X " in lines[number + 1])
    lines[index] = lines[index].replace("B==1'b1", "B==1'b1&&A==1'b1")
    path = write_sdf(tmp_path, lines)
    env = {"LIBERTY": str(OUR_LIBRARY), "NETLIST": str(MAPPED), "SDF": str(path)}
    sdf._sta(sdf.FLOW / "sdf_read.tcl", tmp_path, tmp_path / "read.log", env)
    with pytest.raises(SdfError, match="1 warnings or errors") as error:
        sdf.check_annotation(tmp_path / "read.log", sdf.read_sdf(path))
    assert "IOPATH A -> X not found" in error.value.lines[0]


# the committed arcs without tables

def strip_tool():
    spec = importlib.util.spec_from_file_location("liberty_arcs",
                                                  kit.ROOT / "tools" / "liberty_arcs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_strip_drops_the_tables_and_keeps_the_arcs():
    text = """library (small) {
  cell (inv) {
    pin (Y) {
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ("1, 2", \\
            "3, 4");
        }
      }
    }
  }
}
"""
    stripped = strip_tool().strip(text)
    assert "cell_rise" not in stripped and "values" not in stripped
    assert 'related_pin : "A";' in stripped and stripped.count("}") == 4


def test_strip_of_an_unclosed_table_fails():
    with pytest.raises(SystemExit, match="never closed"):
        strip_tool().strip("library (small) {\n  cell_rise (delay_2x2) {\n    values (\"1\");\n")


@pytest.mark.library
def test_committed_arcs_are_those_of_the_built_library():
    need_library()
    assert sdf.liberty_arcs(LIB) == sdf.liberty_arcs(OUR_LIBRARY)
