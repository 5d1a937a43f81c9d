"""flow/paths.tcl on the committed mapped design: annotation, load counts, records."""

import os
import re
import shutil
import subprocess

import pytest

from tripscreen import kit, spef
from tripscreen.timing.stages import parse_dcalc

from conftest import FIXTURES, ROOT

DESIGN = FIXTURES / "screen_top_typ"
LEF = kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef"


def run_paths(tmp_path, netlist=DESIGN / "screen_top.v", spef_file=DESIGN / "screen_top.spef",
              **env):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    out = tmp_path / "out"
    environment = dict(os.environ, CORNER="typ", LIBERTY=str(kit.liberty("typ")),
                       NETLIST=str(netlist), SPEF=str(spef_file),
                       SDC=str(ROOT / "flow" / "screen_top.sdc"), OUT_DIR=str(out),
                       DCALC_NAME="dcalc.txt", EXPORT="0")
    environment.update(env)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                             str(ROOT / "flow" / "paths.tcl")], env=environment,
                            capture_output=True, text=True, timeout=300)
    return result, out


def without_res(tmp_path):
    """The committed SPEF with every *RES section taken out, as the flow wrote it before."""
    text = (DESIGN / "screen_top.spef").read_text()
    stripped = re.sub(r"^\*RES\n(?:\d+ .*\n)+", "", text, flags=re.M)
    assert "*RES" not in stripped and stripped.count("*D_NET") == text.count("*D_NET")
    path = tmp_path / "no_res.spef"
    path.write_text(stripped)
    return path


def test_full_spef_times_every_path(tmp_path):
    result, out = run_paths(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    arcs = parse_dcalc(out / "nand_nor" / "dcalc.txt")
    stage1 = arcs[arcs["stage"] == 1]
    # the wire is in the load: four pins and 0.69 fF of wire
    assert stage1["c2_ff"].tolist() == pytest.approx([0.69, 0.69], abs=0.015)
    assert (stage1["ceff_ff"] > stage1["c1_ff"]).all()


def test_spef_without_res_fails(tmp_path):
    result, _ = run_paths(tmp_path, spef_file=without_res(tmp_path))
    assert result.returncode != 0
    assert re.search(r"SPEF annotation: 0 unannotated and \d+ partially unannotated drivers",
                     result.stdout + result.stderr)


def test_comparison_flow_needs_a_partial_spef(tmp_path):
    result, out = run_paths(tmp_path, spef_file=without_res(tmp_path), ANNOTATION="partial")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"paths: \d+ partially unannotated drivers \(comparison flow\)",
                     result.stdout)
    # report_dcalc drops the wire of a partly annotated net
    arcs = parse_dcalc(out / "nand_nor" / "dcalc.txt")
    assert arcs["c2_ff"].isna().all()

    result, _ = run_paths(tmp_path, ANNOTATION="partial")
    assert result.returncode != 0
    assert "the comparison flow needs a SPEF without *RES" in result.stdout + result.stderr


def test_unknown_annotation_mode_fails(tmp_path):
    result, _ = run_paths(tmp_path, ANNOTATION="some")
    assert result.returncode != 0
    assert "ANNOTATION must be full or partial" in result.stdout + result.stderr


def remove_instances(tmp_path, names):
    """The mapped netlist without the named gates, and its SPEF written again."""
    text = (DESIGN / "screen_top.v").read_text()
    for name in names:
        text, count = re.subn(rf"^  sg13g2_\w+ {name} \(\n(?:    .*\n)+?  \);\n", "", text,
                              flags=re.M)
        assert count == 1, name
    netlist = tmp_path / "screen_top.v"
    netlist.write_text(text)
    spef_file = tmp_path / "screen_top.spef"
    spef.write_spef(spef.read_netlist(netlist), spef.pin_directions(LEF / "sg13g2_stdcell.lef"),
                    spef.wire_capacitance(LEF / "sg13g2_tech.lef"),
                    spef.wire_resistance(LEF / "sg13g2_tech.lef"), spef_file)
    return netlist, spef_file


def test_netlist_with_a_load_removed_fails(tmp_path):
    names = ["inv_n1_load0"] + [f"inv_n1_load0_fan{index}" for index in range(4)]
    netlist, spef_file = remove_instances(tmp_path, names)
    result, _ = run_paths(tmp_path, netlist, spef_file)
    assert result.returncode != 0
    assert "inv_chain: net inv_n1 has 2 load gates besides the next stage, the design has 3" \
        in result.stdout + result.stderr


def test_netlist_with_a_second_level_gate_removed_fails(tmp_path):
    netlist, spef_file = remove_instances(tmp_path, ["nn_n2_load1_fan3"])
    result, _ = run_paths(tmp_path, netlist, spef_file)
    assert result.returncode != 0
    assert "nand_nor: load nn_n2_load1 drives 3 gates, the design has 4" \
        in result.stdout + result.stderr


def test_garbled_case_file_fails(tmp_path):
    case = tmp_path / "case.tcl"
    case.write_text((DESIGN / "case.tcl").read_text() + "set_case_analysis 1 nn_stage1/B\n")
    result, _ = run_paths(tmp_path, CASE_FILE=str(case), HOLD="0")
    assert result.returncode != 0
    assert "not a set_case_analysis line" in result.stdout + result.stderr


def test_loads_table_counts_the_wire_once(tmp_path):
    """The export's total load of a load output is its pins plus its wire, as the SPEF has it."""
    cells = tmp_path / "kit_cells.sp"
    spice = kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    with open(cells, "w") as out:
        subprocess.run(["awk", "-f", str(ROOT / "flow" / "kit_cells.awk"), str(spice)],
                       stdout=out, check=True)
    model = tmp_path / "model.sp"
    model.write_text(kit.corner("typ").lib_line() + "\n")
    totals = {}
    for name, spef_file, annotation in (("full", DESIGN / "screen_top.spef", "full"),
                                        ("pins", without_res(tmp_path), "partial")):
        result, out = run_paths(tmp_path / name, spef_file=spef_file, ANNOTATION=annotation,
                                EXPORT="1", CELL_SPICE=str(cells), MODEL_FILE=str(model))
        assert result.returncode == 0, result.stdout + result.stderr
        rows = (out / "inv_chain" / "loads.csv").read_text().splitlines()
        totals[name] = {row.split(",")[1]: float(row.split(",")[8]) for row in rows[1:]}
    wire = spef.wire_capacitance(LEF / "sg13g2_tech.lef")
    assert set(totals["full"]) == set(totals["pins"]) and len(totals["full"]) == 9
    for load, total in totals["full"].items():
        assert total - totals["pins"][load] == pytest.approx(wire, abs=0.002)
