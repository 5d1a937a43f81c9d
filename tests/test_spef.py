"""Tests of the wire capacitance and SPEF writer in tripscreen.spef."""

import re

import pytest

from tripscreen import deck, kit, spef

# Metal1 of the kit's technology LEF over the 10 um route, in pF
KIT_WIDTH_UM = 0.16
KIT_AREA_PF = 3.49e-5
KIT_EDGE_PF = 3.16e-5
KIT_WIRE_FF = 1e3 * (10 * KIT_WIDTH_UM * KIT_AREA_PF + 2 * 10 * KIT_EDGE_PF)

# Metal1 of tests/cases/wire_tech.lef: 10*0.2*5e-5 + 2*10*2e-5 pF. With the area and edge
# terms swapped it would come out at 1.04 fF.
CASE_WIRE_FF = 0.5
CASE_METAL2_FF = 0.845

# RPERSQ times the squares of the 10 um route: 0.135 ohm * 10 / 0.16 for the kit's
# Metal1 (62.5 squares) and 0.10 ohm * 10 / 0.20 for the case's
KIT_WIRE_OHM = 8.4375
CASE_WIRE_OHM = 5.0

NAND_INV_NETS = {"a": "a", "b": "b", "n1": "u_nand:Y", "n1_load_y": "u_load:Y", "y": "u_inv:Y"}


@pytest.fixture
def kit_lef():
    folder = kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"
    return {"tech": folder / "sg13g2_tech.lef", "cells": folder / "sg13g2_stdcell.lef"}


@pytest.fixture
def case_lef(cases):
    return cases / "wire_tech.lef"


def rewrite(source, target, old, new=""):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new))
    return target


# wire capacitance

def test_kit_metal1_against_lef_numbers(kit_lef):
    assert KIT_WIRE_FF == pytest.approx(0.68784, abs=1e-9)
    assert spef.wire_capacitance(kit_lef["tech"]) == pytest.approx(KIT_WIRE_FF, abs=1e-6)


def test_kit_metal1_matches_export(kit_lef, exported):
    """The exported deck rounds the SPEF value to four digits."""
    parsed = deck.parse_exported(exported / "path.sp")
    wire = deck.output_capacitance(parsed, "inv_out") * 1e15
    assert spef.wire_capacitance(kit_lef["tech"]) == pytest.approx(wire, abs=1e-4)


def test_case_layers(case_lef):
    assert spef.wire_capacitance(case_lef) == pytest.approx(CASE_WIRE_FF, abs=1e-9)
    assert spef.wire_capacitance(case_lef, "Metal2") == pytest.approx(CASE_METAL2_FF, abs=1e-9)


def test_case_length(case_lef):
    assert spef.wire_capacitance(case_lef, length_um=25.0) == pytest.approx(2.5 * CASE_WIRE_FF)


def test_kit_metal1_resistance_against_lef_numbers(kit_lef):
    assert spef.wire_resistance(kit_lef["tech"]) == pytest.approx(KIT_WIRE_OHM, abs=1e-9)


def test_case_resistance(case_lef):
    assert spef.wire_resistance(case_lef) == pytest.approx(CASE_WIRE_OHM, abs=1e-9)
    assert spef.wire_resistance(case_lef, length_um=25.0) == pytest.approx(2.5 * CASE_WIRE_OHM)


def test_missing_sheet_resistance(tmp_path, case_lef):
    lef = rewrite(case_lef, tmp_path / "tech.lef", "  RESISTANCE RPERSQ 0.10 ;\n")
    with pytest.raises(spef.SpefError, match="no Metal1 RPERSQ"):
        spef.wire_resistance(lef)


def test_missing_layer(tmp_path, case_lef):
    text = case_lef.read_text()
    block = re.search(r"^LAYER Metal1$.*?^END Metal1$\n", text, re.S | re.M).group(0)
    lef = rewrite(case_lef, tmp_path / "tech.lef", block)
    with pytest.raises(spef.SpefError, match="no layer Metal1"):
        spef.wire_capacitance(lef)


def test_missing_edge_capacitance(tmp_path, case_lef):
    # Metal2 still has its own edge term, which must not be taken for Metal1's.
    lef = rewrite(case_lef, tmp_path / "tech.lef", "  EDGECAPACITANCE 2.0E-05 ;\n")
    with pytest.raises(spef.SpefError, match="no Metal1 EDGECAPACITANCE"):
        spef.wire_capacitance(lef)


def test_missing_area_capacitance(tmp_path, case_lef):
    lef = rewrite(case_lef, tmp_path / "tech.lef", "  CAPACITANCE CPERSQDIST 5.0E-05 ;\n")
    with pytest.raises(spef.SpefError, match="no Metal1 CPERSQDIST"):
        spef.wire_capacitance(lef)


# netlist and SPEF

def read_spef(path):
    """Net name to (total, CONN lines, CAP lines, RES lines) for every *D_NET."""
    nets = {}
    sections = re.findall(r"^\*D_NET (\S+) (\S+)\n(.*?)^\*END$", path.read_text(), re.S | re.M)
    for net, total, body in sections:
        assert net not in nets, f"second *D_NET for {net}"
        connections, rest = body.split("*CAP\n")
        caps, _, resistors = rest.partition("*RES\n")
        nets[net] = (float(total), connections.split("\n")[1:-1], caps.strip().split("\n"),
                     resistors.strip().split("\n") if resistors.strip() else [])
    return nets


def test_read_netlist(cases):
    netlist = spef.read_netlist(cases / "nand_inv.v")
    assert netlist.module == "nand_inv"
    assert netlist.ports == {"a": "I", "b": "I", "y": "O"}
    assert [(instance.name, instance.cell) for instance in netlist.instances] == [
        ("u_nand", "sg13g2_nand2_1"), ("u_inv", "sg13g2_inv_1"), ("u_load", "sg13g2_inv_1")]
    assert netlist.instances[0].pins == {"A": "a", "B": "b", "Y": "n1"}
    assert netlist.nets()["n1"] == [("u_nand", "Y"), ("u_inv", "A"), ("u_load", "A")]


def test_spef_nets(tmp_path, cases, kit_lef):
    netlist = spef.read_netlist(cases / "nand_inv.v")
    capacitance = spef.wire_capacitance(kit_lef["tech"])
    out = tmp_path / "nand_inv.spef"
    spef.write_spef(netlist, spef.pin_directions(kit_lef["cells"]), capacitance, KIT_WIRE_OHM,
                    out)

    text = out.read_text()
    assert text.startswith('*SPEF "IEEE 1481-1998"\n')
    assert "*C_UNIT 1 FF" in text
    assert "*PORTS\na I\nb I\ny O\n" in text

    nets = read_spef(out)
    assert set(nets) == set(NAND_INV_NETS)
    for net, driver in NAND_INV_NETS.items():
        total, _, caps, _ = nets[net]
        assert total == pytest.approx(0.687840, abs=1e-6)
        assert caps == [f"1 {driver} {capacitance:.6f}"]


def test_spef_connections(tmp_path, cases, kit_lef):
    netlist = spef.read_netlist(cases / "nand_inv.v")
    out = tmp_path / "nand_inv.spef"
    spef.write_spef(netlist, spef.pin_directions(kit_lef["cells"]), 0.5, 5.0, out)
    nets = read_spef(out)
    assert nets["n1"][1] == ["*I u_nand:Y O", "*I u_inv:A I", "*I u_load:A I"]
    assert nets["y"][1] == ["*P y O", "*I u_inv:Y O"]
    assert nets["a"][1] == ["*P a I", "*I u_nand:A I"]


def test_spef_resistor_star(tmp_path, cases, kit_lef):
    """A branch from the driver, or the input port, to every other pin; none on an open output."""
    netlist = spef.read_netlist(cases / "nand_inv.v")
    out = tmp_path / "nand_inv.spef"
    spef.write_spef(netlist, spef.pin_directions(kit_lef["cells"]), 0.5, KIT_WIRE_OHM, out)
    nets = read_spef(out)
    assert nets["n1"][3] == ["1 u_nand:Y u_inv:A 8.437500", "2 u_nand:Y u_load:A 8.437500"]
    assert nets["a"][3] == ["1 a u_nand:A 8.437500"]
    assert nets["y"][3] == ["1 u_inv:Y y 8.437500"]
    assert nets["n1_load_y"][3] == []


@pytest.mark.parametrize("ohms", [0.0, -1.0, float("nan")])
def test_spef_resistance_must_be_positive(tmp_path, cases, kit_lef, ohms):
    with pytest.raises(spef.SpefError, match="wire resistance must be positive"):
        spef.write_spef(spef.read_netlist(cases / "nand_inv.v"),
                        spef.pin_directions(kit_lef["cells"]), 0.5, ohms, tmp_path / "x.spef")


def test_two_drivers_fail(tmp_path, cases, kit_lef):
    netlist = rewrite(cases / "nand_inv.v", tmp_path / "nand_inv.v", ".Y(n1_load_y)", ".Y(n1)")
    with pytest.raises(spef.SpefError, match="net n1 has two drivers"):
        spef.write_spef(spef.read_netlist(netlist), spef.pin_directions(kit_lef["cells"]), 0.5,
                        5.0, tmp_path / "nand_inv.spef")


def test_assign_fails(tmp_path, cases):
    netlist = rewrite(cases / "nand_inv.v", tmp_path / "nand_inv.v",
                      "  wire n1_load_y;\n", "  wire n1_load_y;\n  assign y = n1;\n")
    with pytest.raises(spef.SpefError, match="assign"):
        spef.read_netlist(netlist)


@pytest.mark.parametrize("constant", ["1'b1", "1'h0"])
def test_constant_tie_fails(tmp_path, cases, constant):
    netlist = rewrite(cases / "nand_inv.v", tmp_path / "nand_inv.v", ".B(b)", f".B({constant})")
    with pytest.raises(spef.SpefError, match=f"u_nand.B is tied to '{constant}'"):
        spef.read_netlist(netlist)


def test_pin_unknown_to_lef_fails(tmp_path, cases, kit_lef):
    netlist = rewrite(cases / "nand_inv.v", tmp_path / "nand_inv.v", ".Y(n1_load_y)", ".Z(n1_load_y)")
    with pytest.raises(spef.SpefError, match="no direction for sg13g2_inv_1/Z"):
        spef.write_spef(spef.read_netlist(netlist), spef.pin_directions(kit_lef["cells"]), 0.5,
                        5.0, tmp_path / "nand_inv.spef")


def test_pin_without_direction_fails(tmp_path, cases):
    cells = tmp_path / "cells.lef"
    cells.write_text("\n".join([
        "MACRO sg13g2_nand2_1",
        "  PIN A", "    DIRECTION INPUT ;", "  END A",
        "  PIN B", "    USE SIGNAL ;", "  END B",
        "  PIN Y", "    DIRECTION OUTPUT ;", "  END Y",
        "END sg13g2_nand2_1",
        "MACRO sg13g2_inv_1",
        "  PIN A", "    DIRECTION INPUT ;", "  END A",
        "  PIN Y", "    DIRECTION OUTPUT ;", "  END Y",
        "END sg13g2_inv_1",
        "END LIBRARY", ""]))
    directions = spef.pin_directions(cells)
    assert directions == {"sg13g2_nand2_1": {"A": "I", "Y": "O"},
                          "sg13g2_inv_1": {"A": "I", "Y": "O"}}
    with pytest.raises(spef.SpefError, match="no direction for sg13g2_nand2_1/B"):
        spef.write_spef(spef.read_netlist(cases / "nand_inv.v"), directions, 0.5, 5.0,
                        tmp_path / "nand_inv.spef")


def test_undriven_net_fails(tmp_path, cases, kit_lef):
    netlist = rewrite(cases / "nand_inv.v", tmp_path / "nand_inv.v", ".Y(n1)", ".Y()")
    with pytest.raises(spef.SpefError, match="net n1 has neither a driver nor a port"):
        spef.write_spef(spef.read_netlist(netlist), spef.pin_directions(kit_lef["cells"]), 0.5,
                        5.0, tmp_path / "nand_inv.spef")


def test_cell_lef_keeps_cells_after_property_definitions():
    # the kit's cell LEF opens with MACRO CatenaDesignType STRING ; inside
    # PROPERTYDEFINITIONS, which once swallowed the first nine cells
    cells = spef.pin_directions(kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" /
                                "sg13g2_stdcell.lef")
    assert "C" not in cells
    assert cells["sg13g2_a21o_1"]["X"] == "O"
    assert cells["sg13g2_and2_1"]["A"] == "I"
    assert cells["sg13g2_inv_1"] == {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
