"""Tests of the report_dcalc reader in tripscreen.timing.stages."""

import subprocess
import sys
from pathlib import Path

import pandas as pd
import pytest

from tripscreen.timing.stages import (COLUMNS, MERGED_COLUMNS, StagesError, main, merge, parse_dcalc,
                               path_arrival_ps)

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "inv_chain_typ" / "dcalc_kit.txt"
NAND_XOR = ROOT / "tests" / "cases" / "dcalc_nand2_xor2.txt"


def fixture_lines():
    return FIXTURE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "dcalc_kit.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def stage_span(lines, number):
    """Line indices (0-based, end excluded) of one stage block."""
    start = next(i for i, line in enumerate(lines) if line.startswith(f"stage {number} "))
    end = next(
        (i for i, line in enumerate(lines) if i > start and line.startswith("stage ")),
        len(lines),
    )
    return start, end


def parse_lines(tmp_path, lines):
    return parse_dcalc(write(tmp_path, lines))


# committed fixture

def test_fixture_shape():
    arcs = parse_dcalc(FIXTURE)
    assert list(arcs.columns) == COLUMNS
    assert len(arcs) == 8
    assert list(arcs["stage"].unique()) == [1, 2, 3, 4]
    assert arcs.groupby("stage").size().tolist() == [2, 2, 2, 2]
    assert arcs["stage"].dtype.kind == "i"
    assert set(arcs["path"]) == {"inv_chain"}
    assert set(arcs["corner"]) == {"typ"}
    assert set(arcs["cell"]) == {"sg13g2_inv_1"}
    assert list(arcs["instance"].unique()) == [f"inv_stage{n}" for n in range(1, 5)]
    assert set(arcs["from_pin"]) == {"A"}
    assert set(arcs["to_pin"]) == {"Y"}
    assert list(zip(arcs["from_edge"], arcs["to_edge"]))[:2] == [("rise", "fall"), ("fall", "rise")]


def test_fixture_stage1_falling_output():
    arcs = parse_dcalc(FIXTURE)
    row = arcs[(arcs["stage"] == 1) & (arcs["from_edge"] == "rise")].iloc[0]
    assert row["to_edge"] == "fall"
    assert row["delay_ps"] == pytest.approx(81.49)
    assert row["slew_ps"] == pytest.approx(59.23)
    assert row["input_slew_ps"] == pytest.approx(96.6)
    assert row["load_ff"] == pytest.approx(12.98)


def test_fixture_last_stage_load():
    arcs = parse_dcalc(FIXTURE)
    last = arcs[arcs["stage"] == 4]
    assert last["load_ff"].tolist() == pytest.approx([10.0, 10.0])
    assert last["delay_ps"].tolist() == pytest.approx([59.27, 59.31])


def test_path_arrival():
    assert path_arrival_ps(FIXTURE) == pytest.approx(287.522)


def test_delay_and_slew_come_from_their_own_lines(tmp_path):
    lines = fixture_lines()
    lines[lines.index("Table value = 0.08149")] = "Table value = 0.09999"
    lines[lines.index("Table value = 0.05923")] = "Table value = 0.01111"
    row = parse_lines(tmp_path, lines).iloc[0]
    assert row["delay_ps"] == pytest.approx(81.49)
    assert row["slew_ps"] == pytest.approx(59.23)


# other cells

def test_second_input_pin_and_non_unate_arcs():
    arcs = parse_dcalc(NAND_XOR)
    nand = arcs[arcs["stage"] == 1]
    assert set(nand["from_pin"]) == {"B"}
    falling_input = nand[nand["from_edge"] == "fall"].iloc[0]
    assert falling_input["to_edge"] == "rise"
    assert falling_input["delay_ps"] == pytest.approx(86.97)

    xor = arcs[arcs["stage"] == 2]
    assert set(xor["cell"]) == {"sg13g2_xor2_1"}
    assert sorted(zip(xor["from_edge"], xor["to_edge"])) == [
        ("fall", "fall"), ("fall", "rise"), ("rise", "fall"), ("rise", "rise"),
    ]
    assert path_arrival_ps(NAND_XOR) == pytest.approx(153.28)


# command line

def own_copy(tmp_path):
    """The kit record relabelled as our Liberty's, as a stand-in second record."""
    own = tmp_path / "dcalc_own.txt"
    own.write_text(FIXTURE.read_text().replace("Library: sg13g2_stdcell_typ_1p20V_25C",
                                               "Library: trip_screen_typ"))
    return own


def test_command_line(tmp_path, capsys):
    out = tmp_path / "stages.csv"
    main(["--kit", str(FIXTURE), "--own", str(own_copy(tmp_path)), "--out", str(out)])
    printed = capsys.readouterr().out.strip().splitlines()
    assert len(printed) == 1
    assert "4 stages, 8 kit arcs, 8 own arcs" in printed[0]

    text = out.read_text()
    assert ("kit,inv_chain,typ,1,inv_stage1,sg13g2_inv_1,A,rise,Y,fall,96.6000,12.9800,"
            "81.4900,59.2300,negative_unate") in text
    table = pd.read_csv(out)
    assert list(table.columns) == MERGED_COLUMNS
    assert table["library"].tolist() == ["kit"] * 8 + ["own"] * 8


def test_missing_own_record_fails(tmp_path):
    """R7: stages.csv needs the record of our Liberty as well as the kit's."""
    out = tmp_path / "stages.csv"
    with pytest.raises(SystemExit) as error:
        main(["--kit", str(FIXTURE), "--own", str(tmp_path / "dcalc_own.txt"), "--out", str(out)])
    assert error.value.code == 1
    assert not out.exists()


def test_records_of_other_paths_fail(tmp_path):
    own = own_copy(tmp_path)
    own.write_text(own.read_text().replace("path inv_chain", "path nand_nor", 1))
    with pytest.raises(StagesError, match="different paths"):
        merge(FIXTURE, own)


def test_records_with_other_stages_fail(tmp_path):
    own = own_copy(tmp_path)
    own.write_text(own.read_text().replace("stage 4 inv_stage4", "stage 4 inv_stage9"))
    with pytest.raises(StagesError, match="different stages"):
        merge(FIXTURE, own)


def test_unknown_sense_fails(tmp_path):
    lines = fixture_lines()
    lines[lines.index("Arc sense: negative_unate")] = "Arc sense: sideways"
    with pytest.raises(StagesError, match="unknown arc sense"):
        parse_lines(tmp_path, lines)


def test_arc_without_sense_fails(tmp_path):
    lines = fixture_lines()
    lines.remove("Arc sense: negative_unate")
    with pytest.raises(StagesError, match="Arc sense"):
        parse_lines(tmp_path, lines)


def test_module_entry_point_fails_cleanly(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "tripscreen.timing.stages", "--kit", str(tmp_path / "absent.txt"),
         "--own", str(own_copy(tmp_path)), "--out", str(tmp_path / "stages.csv")],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert not (tmp_path / "stages.csv").exists()


# rejected files

def test_unrecognized_line_names_its_number(tmp_path):
    lines = fixture_lines()
    position = 100
    lines.insert(position, "Warning: unannotated net")
    with pytest.raises(StagesError) as error:
        parse_lines(tmp_path, lines)
    message = str(error.value)
    assert f":{position + 1}:" in message
    assert "Warning: unannotated net" in message
    assert "dcalc_kit.txt" in message


def test_stage_without_delay(tmp_path):
    lines = fixture_lines()
    start, end = stage_span(lines, 2)
    lines[start:end] = [line for line in lines[start:end] if not line.startswith("Delay = ")]
    with pytest.raises(StagesError, match="no Delay"):
        parse_lines(tmp_path, lines)


def test_arc_without_slew(tmp_path):
    lines = fixture_lines()
    start, end = stage_span(lines, 3)
    lines[start:end] = [line for line in lines[start:end] if not line.startswith("Slew = ")]
    with pytest.raises(StagesError, match="no Slew"):
        parse_lines(tmp_path, lines)


def test_arc_after_a_second_library_line_needs_its_cell(tmp_path):
    """A Library: line opens a new block, so an arc before its Cell: line must fail."""
    lines = fixture_lines()
    start, end = stage_span(lines, 2)
    second_arc = lines.index("A v -> Y ^", start)
    lines.insert(second_arc, "Library: sg13g2_stdcell_typ_1p20V_25C")
    with pytest.raises(StagesError, match="arc before the Cell: line") as error:
        parse_lines(tmp_path, lines)
    assert f":{second_arc + 2}:" in str(error.value)


def test_stage_numbering_gap(tmp_path):
    lines = fixture_lines()
    start, _ = stage_span(lines, 3)
    lines[start] = lines[start].replace("stage 3 ", "stage 4 ")
    with pytest.raises(StagesError, match="expected stage 3, found stage 4"):
        parse_lines(tmp_path, lines)


def test_cell_mismatch(tmp_path):
    lines = fixture_lines()
    start, _ = stage_span(lines, 2)
    cell = lines.index("Cell: sg13g2_inv_1", start)
    lines[cell] = "Cell: sg13g2_inv_2"
    with pytest.raises(StagesError, match="sg13g2_inv_2") as error:
        parse_lines(tmp_path, lines)
    assert f":{cell + 1}:" in str(error.value)


def test_stage_without_arcs(tmp_path):
    lines = fixture_lines() + ["stage 5 inv_stage5 sg13g2_inv_1"]
    with pytest.raises(StagesError, match="stage has no arcs"):
        parse_lines(tmp_path, lines)


def test_missing_first_line(tmp_path):
    with pytest.raises(StagesError, match=":1: first line"):
        parse_lines(tmp_path, fixture_lines()[1:])


def test_garbled_number(tmp_path):
    lines = fixture_lines()
    delay = lines.index("Delay = 0.08149")
    lines[delay] = "Delay = 0.0x149"
    with pytest.raises(StagesError, match="bad number '0.0x149'") as error:
        parse_lines(tmp_path, lines)
    assert f":{delay + 1}:" in str(error.value)


def test_garbled_arrival(tmp_path):
    lines = fixture_lines()
    lines[0] = lines[0].replace("287.522", "287.5.22")
    path = write(tmp_path, lines)
    with pytest.raises(StagesError, match="bad number"):
        path_arrival_ps(path)
    with pytest.raises(StagesError, match="bad number"):
        parse_dcalc(path)


@pytest.mark.parametrize("text", ["", "\n\n  \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "dcalc_kit.txt"
    path.write_text(text)
    with pytest.raises(StagesError, match="empty"):
        parse_dcalc(path)
    with pytest.raises(StagesError, match="empty"):
        path_arrival_ps(path)


def test_missing_file(tmp_path):
    with pytest.raises(StagesError, match="no such file"):
        parse_dcalc(tmp_path / "dcalc_own.txt")
    with pytest.raises(StagesError, match="no such file"):
        path_arrival_ps(tmp_path / "dcalc_own.txt")


# pi model of a net with resistance

PI_LINE = "Pi model C2=0.00069 Rpi=0.00211 C1=0.01229, Ceff=0.01298"


def with_pi(lines, pi_line=PI_LINE, load="0.01298"):
    """The fixture with a pi model line in the first arc, its delay table looked up at `load`."""
    arc = next(i for i, line in enumerate(lines) if " -> " in line)
    out = lines[:arc + 1] + [pi_line] + lines[arc + 1:]
    return [line.replace("total_output_net_capacitance = 0.01298",
                         f"total_output_net_capacitance = {load}") for line in out]


def test_pi_model_columns(tmp_path):
    arcs = parse_lines(tmp_path, with_pi(fixture_lines()))
    first = arcs.iloc[0]
    assert (first["c2_ff"], first["rpi_ohm"], first["c1_ff"], first["ceff_ff"]) == \
        pytest.approx((0.69, 2.11, 12.29, 12.98))
    assert first["load_ff"] == pytest.approx(first["ceff_ff"])
    # an arc of a net without resistance has no pi model
    assert arcs.iloc[1][["c2_ff", "rpi_ohm", "c1_ff", "ceff_ff"]].isna().all()


def test_pi_model_load_just_off_ceff_fails(tmp_path):
    # the reader allows 0.01 fF between the index and Ceff, which print to 0.01 fF
    parse_lines(tmp_path, with_pi(fixture_lines(), load="0.012989"))
    with pytest.raises(StagesError, match="not at its Ceff"):
        parse_lines(tmp_path, with_pi(fixture_lines(), load="0.012995"))


def test_pi_model_after_delay_fails(tmp_path):
    lines = fixture_lines()
    delay = next(i for i, line in enumerate(lines) if line.startswith("Delay = "))
    lines.insert(delay + 1, PI_LINE)
    with pytest.raises(StagesError, match="pi model after the delay table"):
        parse_lines(tmp_path, lines)


def test_pi_model_garbled_fails(tmp_path):
    with pytest.raises(StagesError, match="bad number"):
        parse_lines(tmp_path, with_pi(fixture_lines(), PI_LINE.replace("Rpi=0.00211", "Rpi=2.1k")))
