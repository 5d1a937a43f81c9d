"""Tests of the exported-deck reader and the deck builder in tripscreen.deck."""

import dataclasses
import re

import pytest

from conftest import FIXTURES, copy_exported
from tripscreen import deck, kit
from tripscreen.qcrit import study
from tripscreen.qcrit.strike import Pulse

KINDS = {"title", "comment", "include", "tran", "print", "source", "instance", "subckt",
         "end", "gate", "supply", "ground", "tie", "resistor", "capacitor", "ends"}
STAGE_GATES = ["inv_stage1", "inv_stage2", "inv_stage3", "inv_stage4"]
LOADS = [f"inv_n{net}_load{load}" for net in (1, 2, 3) for load in (0, 1, 2)]
WIRE_FF = 0.6878


def fixture_lines(exported, name="path.sp"):
    return (exported / name).read_text().splitlines()


def write_deck(tmp_path, lines, name="path.sp"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def line_number(lines, text):
    return lines.index(text) + 1


def inv_chain_deck(exported):
    return deck.parse_exported(exported / "path.sp")


# reading the export

def test_every_line_has_a_kind(exported):
    lines = fixture_lines(exported)
    parsed = inv_chain_deck(exported)
    assert [number for number, _ in parsed.kinds] == list(range(1, len(lines) + 1))
    assert {kind for _, kind in parsed.kinds} <= KINDS
    assert parsed.kinds[0] == (1, "title")
    assert parsed.kinds[-1] == (len(lines), "end")
    assert parsed.input_node == "inv_in"
    assert parsed.tran == (1e-13, 4.49e-10)
    assert len(parsed.instances) == 5


def test_gate_list(exported):
    found = deck.gates(inv_chain_deck(exported))
    assert len(found) == 13
    assert {cell for _, cell in found} == {"sg13g2_inv_1"}
    names = [name for name, _ in found]
    assert [name for name in names if name.startswith("inv_stage")] == STAGE_GATES
    assert sorted(name for name in names if "_load" in name) == LOADS


# R4: output load of a built deck

def test_output_carries_wire_and_end_load(exported):
    parsed = inv_chain_deck(exported)
    delay = study.path_delay(exported)
    wire = deck.output_capacitance(parsed, "inv_out")
    assert wire * 1e15 == pytest.approx(WIRE_FF, abs=1e-4)

    text = deck.strike_deck("inv_chain", kit.corner("typ"), "screen_paths.sp",
                            Pulse("double", 10e-15), "nmos", 0.0, False, delay)
    lines = text.splitlines()
    assert "xpath in out struck inv_chain" in lines
    assert "cend out 0 1.000000e-14" in lines
    end_load = float(next(line for line in lines if line.startswith("cend ")).split()[3])
    assert end_load == deck.END_LOAD == 10e-15
    assert (wire + end_load) * 1e15 == pytest.approx(10.6878, abs=1e-4)


def test_output_capacitance_of_a_node_off_the_path(exported):
    assert deck.output_capacitance(inv_chain_deck(exported), "inv_n1_load0/Y") == 0.0


def test_level_deck_has_end_load():
    text = deck.level_deck("inv_chain", kit.corner("typ"), "screen_paths.sp", 1.2)
    assert "cend out 0 1e-14" in text.splitlines()
    assert "vin in 0 1.2" in text.splitlines()


# garbled exports

@pytest.mark.parametrize("old, new, message", [
    ("R2 inv_stage1/Y inv_n1_load1/A 1.000e-04", "Q1 a b c", "unknown line in subckt stage2"),
    ("xstage3 inv_stage2/A inv_stage2/Y inv_stage3/A stage3",
     "xstage3 inv_stage2/A inv_stage2/Y inv_stage3/A", "unknown line"),
    ("+1.610e-10 0.000e+00", "+1.610e-10", "unknown line in the input"),
])
def test_garbled_line(tmp_path, exported, old, new, message):
    lines = fixture_lines(exported)
    number = line_number(lines, old)
    lines[number - 1] = new
    with pytest.raises(deck.DeckError, match=rf"path\.sp:{number}: {message}"):
        deck.parse_exported(write_deck(tmp_path, lines))


def test_no_end(tmp_path, exported):
    lines = fixture_lines(exported)
    lines.remove(".end")
    with pytest.raises(deck.DeckError, match="no .end line"):
        deck.parse_exported(write_deck(tmp_path, lines))


def test_lines_after_end(tmp_path, exported):
    lines = fixture_lines(exported)
    number = line_number(lines, "* Stage instances")
    lines.insert(number - 1, ".end")
    with pytest.raises(deck.DeckError, match=rf"path\.sp:{number}: lines after .end"):
        deck.parse_exported(write_deck(tmp_path, lines))


def test_missing_file(tmp_path):
    with pytest.raises(deck.DeckError, match="no such deck"):
        deck.parse_exported(tmp_path / "inv_chain" / "path.sp")


def test_wrong_title(tmp_path, exported):
    lines = fixture_lines(exported)
    lines[0] = "* inv_chain path"
    with pytest.raises(deck.DeckError, match=r"path\.sp:1: .*title line"):
        deck.parse_exported(write_deck(tmp_path, lines))


def test_empty_file(tmp_path):
    with pytest.raises(deck.DeckError, match=r":1: .*title line"):
        deck.parse_exported(write_deck(tmp_path, []))


def test_ends_inside_subckt(tmp_path, exported):
    lines = fixture_lines(exported)
    cut = line_number(lines, "* Net inv_n2")
    with pytest.raises(deck.DeckError, match="ends inside a source or subckt"):
        deck.parse_exported(write_deck(tmp_path, lines[:cut]))


def test_instance_of_undefined_stage(tmp_path, exported):
    lines = fixture_lines(exported)
    number = line_number(lines, "xstage5 inv_stage4/A inv_stage4/Y inv_out stage5")
    lines[number - 1] = "xstage5 inv_stage4/A inv_stage4/Y inv_out stage6"
    with pytest.raises(deck.DeckError, match="xstage5 calls undefined stage6"):
        deck.parse_exported(write_deck(tmp_path, lines))


# path subcircuit

def inv_chain_subckt(exported, spec=None):
    return deck.path_subckt(inv_chain_deck(exported), spec or kit.screen_path("inv_chain"))


def test_supplies_follow_vdd(exported):
    lines = inv_chain_subckt(exported)
    supplies = [line for line in lines if re.match(r"^v\w+_VDD ", line)]
    grounds = [line for line in lines if re.match(r"^v\w+_VSS ", line)]
    assert len(supplies) == len(grounds) == 13
    assert all(line.endswith(" 0 {vdd}") for line in supplies)
    assert all(line.endswith(" 0 0") for line in grounds)
    assert not any("1.200" in line for line in lines)


def test_placeholder_resistors_become_sources(exported):
    lines = inv_chain_subckt(exported)
    shorts = [line for line in lines if line.startswith("vshort")]
    assert len(shorts) == 14
    assert all(line.endswith(" 0") and len(line.split()) == 4 for line in shorts)
    assert not any(line.startswith("R") for line in lines)
    assert "vshort1 inv_stage4_Y inv_out 0" in lines


def test_real_resistor_is_kept(tmp_path, exported):
    lines = fixture_lines(exported)
    number = line_number(lines, "R4 inv_stage2/Y inv_stage3/A 1.000e-04")
    lines[number - 1] = "R4 inv_stage2/Y inv_stage3/A 1.250e+01"
    parsed = deck.parse_exported(write_deck(tmp_path, lines))
    built = deck.path_subckt(parsed, kit.screen_path("inv_chain"))
    assert "R4 inv_stage2_Y inv_stage3_A 1.250e+01" in built
    assert sum(line.startswith("vshort") for line in built) == 13


def test_path_ports(exported):
    lines = inv_chain_subckt(exported)
    assert ".subckt inv_chain inv_in inv_out inv_stage1_Y" in lines
    assert not any("/" in line for line in lines)


def test_cells_must_match(exported):
    spec = kit.screen_path("inv_chain")
    nand = dataclasses.replace(spec, cells=("sg13g2_nand2_1",) + spec.cells[1:])
    with pytest.raises(deck.DeckError, match="differ"):
        inv_chain_subckt(exported, nand)


def test_struck_node_must_be_on_path(exported):
    spec = dataclasses.replace(kit.screen_path("inv_chain"), struck="inv_n1_load0/Y")
    with pytest.raises(deck.DeckError, match="inv_n1_load0/Y is not on the exported path"):
        inv_chain_subckt(exported, spec)


def test_write_screen_paths(tmp_path):
    copy_exported(tmp_path / "typ")
    out = tmp_path / "screen_paths.sp"
    assert deck.write_screen_paths(tmp_path / "typ", out) == ["inv_chain", "nand_nor", "xor_path"]
    lines = out.read_text().splitlines()
    for cell in ("inv_1 Y A", "inv_1_fanout Y A", "nand2_1 Y A B", "nor2_1 Y A B", "xor2_1 X A B"):
        assert lines.count(f".subckt sg13g2_{cell} VDD VSS") == 1
    loads = [line for line in lines if line.startswith(("xinv_n", "xnn_n", "xxor_n"))]
    assert len(loads) == 9 + 9 + 6
    assert all(line.endswith(" sg13g2_inv_1_fanout") for line in loads)
    assert sum(line.endswith(" sg13g2_inv_1") for line in lines) == 4 + 1 + 1
    assert ".subckt inv_chain inv_in inv_out inv_stage1_Y" in lines
    assert ".subckt nand_nor nn_in nn_out nn_stage1_Y" in lines
    assert ".subckt xor_path xor_in xor_out xor_stage1_X" in lines
    assert ".subckt screen_paths " + " ".join(
        f"{name}_{port}" for name in ("inv_chain", "nand_nor", "xor_path")
        for port in ("in", "out", "struck")) in lines
    assert "xinv_chain inv_chain_in inv_chain_out inv_chain_struck inv_chain" in lines
    opened = sum(line.startswith(".subckt ") for line in lines)
    assert opened == sum(line == ".ends" for line in lines) == 5 + 6 + 6 + 5 + 1


# side inputs

def side_inputs(text):
    return sorted(line for line in text.splitlines() if re.match(r"v\w+_B \w+_B 0 ", line))


def test_side_inputs_at_non_controlling_values(screen_netlist):
    assert side_inputs(screen_netlist.read_text()) == [
        "vnn_stage1_B nn_stage1_B 0 {vdd}", "vnn_stage2_B nn_stage2_B 0 0",
        "vnn_stage3_B nn_stage3_B 0 {vdd}", "vxor_stage1_B xor_stage1_B 0 0",
        "vxor_stage2_B xor_stage2_B 0 0"]


@pytest.mark.parametrize("old, new, message", [
    ("v1 nn_stage1/B 0 1.200", "v1 nn_stage1/B 0 0.000", "controlling value 0"),
    ("v1 nn_stage2/B 0 0.000", "v1 nn_stage2/B 0 1.200", "controlling value 1"),
    ("v1 nn_stage1/B 0 1.200", "v1 nn_stage1/B 0 0.600", "not a rail"),
])
def test_side_input_at_controlling_value_fails(tmp_path, old, new, message):
    text = (FIXTURES / "nand_nor_typ" / "path.sp").read_text()
    assert old in text
    parsed = deck.parse_exported(write_deck(tmp_path, text.replace(old, new).splitlines()))
    with pytest.raises(deck.DeckError, match=message):
        deck.path_subckt(parsed, kit.screen_path("nand_nor"))


def test_xor_side_input_takes_either_rail(tmp_path):
    text = (FIXTURES / "xor_path_typ" / "path.sp").read_text()
    high = text.replace("v1 xor_stage1/B 0 0.000", "v1 xor_stage1/B 0 1.200")
    assert high != text
    lines = deck.path_subckt(deck.parse_exported(write_deck(tmp_path, high.splitlines())),
                             kit.screen_path("xor_path"))
    assert "vxor_stage1_B xor_stage1_B 0 {vdd}" in lines


def test_case_file_holds_the_deck_ties(tmp_path):
    copy_exported(tmp_path)
    out = tmp_path / "case.tcl"
    assert deck.case_file(tmp_path, out) == 5
    lines = out.read_text().splitlines()[1:]
    assert lines == [
        "set_case_analysis 1 [get_pins nn_stage1/B]", "set_case_analysis 0 [get_pins nn_stage2/B]",
        "set_case_analysis 1 [get_pins nn_stage3/B]", "set_case_analysis 0 [get_pins xor_stage1/B]",
        "set_case_analysis 0 [get_pins xor_stage2/B]"]


def test_case_file_of_a_high_xor_side_input(tmp_path):
    copy_exported(tmp_path)
    path = tmp_path / "xor_path" / "path.sp"
    path.write_text(path.read_text().replace("v1 xor_stage1/B 0 0.000", "v1 xor_stage1/B 0 1.200"))
    deck.case_file(tmp_path, tmp_path / "case.tcl")
    assert "set_case_analysis 1 [get_pins xor_stage1/B]" in (tmp_path / "case.tcl").read_text()


def test_case_file_of_a_tie_off_the_rails_fails(tmp_path):
    copy_exported(tmp_path)
    path = tmp_path / "nand_nor" / "path.sp"
    path.write_text(path.read_text().replace("v1 nn_stage1/B 0 1.200", "v1 nn_stage1/B 0 0.600"))
    with pytest.raises(deck.DeckError, match="not a rail"):
        deck.case_file(tmp_path, tmp_path / "case.tcl")
    assert not (tmp_path / "case.tcl").exists()


def test_path_with_other_cells_fails_by_name(exported):
    spec = dataclasses.replace(kit.screen_path("nand_nor"), cells=(
        "sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_nand2_1", "sg13g2_inv_1"))
    parsed = deck.parse_exported(FIXTURES / "nand_nor_typ" / "path.sp")
    with pytest.raises(deck.DeckError, match="nand_nor: deck cells .*sg13g2_nor2_1"):
        deck.path_subckt(parsed, spec)


# strike source and header

def test_nmos_strike_leaves_struck_node():
    lines = deck.strike_lines("nmos", "EXPRESSION").splitlines()
    assert lines == ["bstrike struck sense i=EXPRESSION", "vsense sense 0 0"]


def test_pmos_strike_enters_struck_node():
    lines = deck.strike_lines("pmos", "EXPRESSION").splitlines()
    assert lines == ["vsense 0 sense 0", "bstrike sense struck i=EXPRESSION"]


def test_unknown_transistor():
    with pytest.raises(deck.DeckError, match="nmos or pmos, not 'cmos'"):
        deck.strike_lines("cmos", "EXPRESSION")


def test_strike_deck_window(exported):
    pulse = Pulse("double", 10e-15)
    delay = study.path_delay(exported)
    text = deck.strike_deck("inv_chain", kit.corner("typ"), "screen_paths.sp", pulse, "pmos",
                            1.2, True, delay)
    stop = deck.STRIKE_START + 10 * pulse.tau_fall + 4 * delay
    assert text.splitlines()[0] == ("* trip-screen strike: inv_chain at typ, double pulse, "
                                    "pmos strike of 10.0000 fC")
    assert f"\nmeas tran out_extreme min v(out) from=1.0000e-10 to={stop:.4e}\n" in text
    assert f"\nmeas tran charge integ i(vsense) from=0 to={stop:.4e}\n" in text
    assert pulse.expression(deck.STRIKE_START) in text


def test_model_header():
    header = deck.model_header(kit.corner("typ")).splitlines()
    assert header == [".lib cornerMOSlv.lib mos_tt", ".temp 25", ".param vdd=1.2"]


def test_signoff_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(deck.DeckError, match="SIGNOFF_HEADER"):
        deck.model_header(kit.corner("typ"), signoff=True)

    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert deck.model_header(kit.corner("typ"), signoff=True) == f'.include "{header}"'


def test_supply_or_temperature_alone_reaches_the_deck(tmp_path, monkeypatch, exported):
    typ = kit.corner("typ")
    delay = study.path_delay(exported)

    def header(**changed):
        text = deck.strike_deck("inv_chain", typ, "screen_paths.sp", Pulse("double", 10e-15),
                                "nmos", 0.0, False, delay, **changed)
        return [line for line in text.splitlines() if line.startswith((".temp", ".param vdd"))]

    assert header(vdd=1.08) == [".temp 25", ".param vdd=1.08"]
    assert header(temp=125.0) == [".temp 125", ".param vdd=1.2"]

    # signoff's header sets both itself, so either one alone must be refused
    signoff = tmp_path / "header.sp"
    signoff.write_text(".temp 25\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(signoff))
    for changed in ({"vdd": 1.08}, {"temp": 125.0}):
        with pytest.raises(deck.DeckError, match="sets the supply and temperature itself"):
            header(signoff=True, **changed)


def test_blank_lines_after_end_are_accepted(tmp_path, exported):
    path = tmp_path / "path.sp"
    path.write_text((exported / "path.sp").read_text() + "\n\n")
    deck.parse_exported(path)


def test_gate_pins_that_collide_after_renaming_fail(tmp_path, exported):
    """Two load outputs, seen only on their gate lines, that become one node without '/'."""
    lines = fixture_lines(exported)
    number = line_number(lines, "xinv_n1_load1 inv_n1_load1/Y inv_n1_load1/A inv_n1_load1/VDD "
                                "inv_n1_load1/VSS sg13g2_inv_1")
    lines[number - 1] = lines[number - 1].replace("inv_n1_load1/Y", "inv_n1_load0_Y")
    parsed = deck.parse_exported(write_deck(tmp_path, lines))
    with pytest.raises(deck.DeckError, match="collide"):
        deck.path_subckt(parsed, kit.screen_path("inv_chain"))


def test_node_names_that_collide_after_renaming_fail(tmp_path, exported):
    lines = fixture_lines(exported)
    number = line_number(lines, "C1 inv_stage1/Y 0 6.878e-16")
    lines[number - 1] = "C1 inv_stage1_Y 0 6.878e-16"
    parsed = deck.parse_exported(write_deck(tmp_path, lines))
    with pytest.raises(deck.DeckError, match="collide"):
        deck.path_subckt(parsed, kit.screen_path("inv_chain"))


# second level of fanout

def test_loads_of_the_committed_export(exported):
    loads = deck.read_loads(exported / "loads.csv")
    assert len(loads) == 9
    load = loads["inv_n1_load0"]
    assert (load.net, load.output_net, load.wire_ff) == ("inv_n1", "inv_n1_load0_y", 0.68784)
    assert sorted(gate for gate, _, _ in load.gates) == [f"inv_n1_load0_fan{k}" for k in range(4)]
    assert load.lumped_ff == pytest.approx((load.total_rise_ff + load.total_fall_ff) / 2)


@pytest.mark.parametrize("rise, fall", [("13.0", "12.0"), ("12.0", "13.0")])
def test_lumped_load_is_the_mean_of_both_edges_in_either_order(tmp_path, exported, rise, fall):
    lines = fixture_lines(exported, "loads.csv")
    lines = [lines[0]] + [",".join(line.split(",")[:8] + [rise, fall]) for line in lines[1:]]
    built = deck.path_subckt(inv_chain_deck(exported), kit.screen_path("inv_chain"),
                             deck.read_loads(write_deck(tmp_path, lines, "loads.csv")), "lumped")
    seconds = [line for line in built if line.startswith("csecond_")]
    assert len(seconds) == 9
    assert "csecond_inv_n1_load0 inv_n1_load0_Y 0 1.250000e-14" in seconds
    # the table's total holds the load net's wire, which is not placed a second time
    assert not any(line.startswith("cwire_") for line in built)


def test_real_second_level_places_each_gate_and_the_wire(exported):
    built = deck.path_subckt(inv_chain_deck(exported), kit.screen_path("inv_chain"),
                             deck.read_loads(exported / "loads.csv"), "real",
                             deck.cell_ports(exported / "path.subckt"))
    assert "cwire_inv_n2_load1 inv_n2_load1_Y 0 6.878400e-16" in built
    assert ("xinv_n2_load1_fan0 inv_n2_load1_fan0_Y inv_n2_load1_Y inv_n2_load1_VDD "
            "inv_n2_load1_VSS sg13g2_inv_1_fanout") in built
    assert sum(line.startswith("xinv_n") and "_fan" in line.split()[0] for line in built) == 36
    assert not any(line.startswith("csecond_") for line in built)


def test_open_second_level_leaves_the_export_as_it_is(exported):
    assert deck.path_subckt(inv_chain_deck(exported), kit.screen_path("inv_chain")) == \
        inv_chain_subckt(exported)
    assert not any(line.startswith(("csecond_", "cwire_")) for line in inv_chain_subckt(exported))


def test_load_gate_missing_from_the_table_fails(tmp_path, exported):
    lines = [line for line in fixture_lines(exported, "loads.csv") if ",inv_n2_load1," not in line]
    with pytest.raises(deck.DeckError, match="load gate inv_n2_load1 has no row"):
        deck.path_subckt(inv_chain_deck(exported), kit.screen_path("inv_chain"),
                         deck.read_loads(write_deck(tmp_path, lines, "loads.csv")), "lumped")


def test_row_for_a_gate_the_deck_does_not_hold_fails(tmp_path, exported):
    lines = fixture_lines(exported, "loads.csv")
    lines.append(lines[1].replace("inv_n1_load2", "inv_n9_load2"))
    with pytest.raises(deck.DeckError, match="names inv_n9_load2, which the deck does not hold"):
        deck.path_subckt(inv_chain_deck(exported), kit.screen_path("inv_chain"),
                         deck.read_loads(write_deck(tmp_path, lines, "loads.csv")), "lumped")


@pytest.mark.parametrize("edit, message", [
    (lambda row: row.rsplit(",", 1)[0], "needs 10 fields"),
    (lambda row: row.replace(",0.687840,", ",0.68x,"), "not a number"),
    (lambda row: row.replace(",0.687840,", ",-0.687840,"), "must be positive"),
    (lambda row: row.replace(",0.687840,", ",,"), "needs 10 fields"),
])
def test_garbled_loads_row_fails(tmp_path, exported, edit, message):
    lines = fixture_lines(exported, "loads.csv")
    lines[3] = edit(lines[3])
    with pytest.raises(deck.DeckError, match=f"loads.csv:4: .*{message}"):
        deck.read_loads(write_deck(tmp_path, lines, "loads.csv"))


def test_inconsistent_or_repeated_loads_rows_fail(tmp_path, exported):
    lines = fixture_lines(exported, "loads.csv")
    with pytest.raises(deck.DeckError, match="listed twice"):
        deck.read_loads(write_deck(tmp_path, lines + [lines[2]], "loads.csv"))
    lines[2] = lines[2].replace(",13.064000,", ",13.5,")
    with pytest.raises(deck.DeckError, match="differs from its first row"):
        deck.read_loads(write_deck(tmp_path, lines, "loads.csv"))
    with pytest.raises(deck.DeckError, match="header"):
        deck.read_loads(write_deck(tmp_path, lines[1:], "loads.csv"))
    with pytest.raises(deck.DeckError, match="no table of second-level loads"):
        deck.read_loads(tmp_path / "missing.csv")


def test_second_level_needs_a_known_mode_and_its_table(exported):
    with pytest.raises(deck.DeckError, match="second level must be one of"):
        deck.path_subckt(inv_chain_deck(exported), kit.screen_path("inv_chain"), None, "wide")
    with pytest.raises(deck.DeckError, match="needs the table of loads"):
        deck.path_subckt(inv_chain_deck(exported), kit.screen_path("inv_chain"), None, "lumped")
