"""flow/held_arcs.tcl: the timing edges that the held side inputs switch off."""

import os
import re
import shutil
import subprocess

import pytest

from tripscreen import kit
from conftest import CASES, FIXTURES, ROOT

DESIGN = FIXTURES / "screen_top_typ"
HELD = CASES / "held"
STAGES = ([f"inv_stage{index}" for index in range(1, 5)]
          + [f"nn_stage{index}" for index in range(1, 5)]
          + [f"xor_stage{index}" for index in range(1, 4)])
MADE_UP = ["u_xor", "u_mix", "u_self", "u_gate"]

# every edge that the committed case file must disable, as (instance, from, to, when)
DESIGN_DISABLED = {
    ("nn_stage1", "B", "Y", ""), ("nn_stage2", "B", "Y", ""), ("nn_stage3", "B", "Y", ""),
    ("xor_stage1", "A", "X", "B"), ("xor_stage1", "A", "X", ""),
    ("xor_stage1", "B", "X", "A"), ("xor_stage1", "B", "X", ""), ("xor_stage1", "B", "X", "!A"),
    ("xor_stage2", "A", "X", "B"), ("xor_stage2", "A", "X", ""),
    ("xor_stage2", "B", "X", "A"), ("xor_stage2", "B", "X", ""), ("xor_stage2", "B", "X", "!A"),
}


def sta(script, environment):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on PATH")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            env=dict(os.environ, **environment), capture_output=True,
                            text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def run_paths(tmp_path, case=DESIGN / "case.tcl", hold="1"):
    """flow/paths.tcl on the committed design with the kit's typ Liberty, then the reports."""
    return sta(HELD / "after_paths.tcl", {
        "CORNER": "typ", "LIBERTY": str(kit.liberty("typ")),
        "NETLIST": str(DESIGN / "screen_top.v"), "SPEF": str(DESIGN / "screen_top.spef"),
        "SDC": str(ROOT / "flow" / "screen_top.sdc"), "OUT_DIR": str(tmp_path / "out"),
        "DCALC_NAME": "dcalc.txt", "EXPORT": "0", "CASE_FILE": str(case), "HOLD": hold})


def hold(held, instances=STAGES, liberty=None, netlist=DESIGN / "screen_top.v",
         top="screen_top"):
    """disable_held_arcs alone, through tests/cases/held/hold.tcl."""
    return sta(HELD / "hold.tcl", {
        "LIBERTY": str(liberty or kit.liberty("typ")), "NETLIST": str(netlist), "TOP": top,
        "HELD": held, "INSTANCES": " ".join(instances)})


def hold_made_up(held):
    return hold(held, MADE_UP, HELD / "when.lib", HELD / "when.v", "held_top")


def disabled_by_constraint(text):
    """Edges that report_disabled_edges gives with set_disable_timing as a reason."""
    edges = set()
    for line in text.splitlines():
        match = re.fullmatch(r"(\S+) (\S+) (\S+)(?: when: (\S+))? (.+)", line)
        if match and "constraint" in match.group(5).split(", "):
            edges.add((match.group(1), match.group(2), match.group(3), match.group(4) or ""))
    return edges


def held_lines(text):
    return [line for line in text.splitlines() if line.startswith("held arc: ")]


def slews(text, pin):
    """Rise and fall max slew (ns) of report_slews -digits 4."""
    match = re.search(rf"^{re.escape(pin)} \^ \S+:(\S+) v \S+:(\S+)$", text, re.M)
    assert match, f"no report_slews line for {pin}"
    return float(match.group(1)), float(match.group(2))


def driver_slews(text):
    """Driver waveform slew (ns) of every arc in report_dcalc, by (sense, from edge, to edge)."""
    found = {}
    sense = arc = None
    for line in text.splitlines():
        if match := re.fullmatch(r"Arc sense: (\S+)", line):
            sense = match.group(1)
        elif match := re.fullmatch(r"A ([\^v]) -> X ([\^v])", line):
            arc = match.groups()
        elif match := re.fullmatch(r"Driver waveform slew = (\S+)", line):
            found[(sense, *arc)] = float(match.group(1))
    return found


# the committed design and case file

def test_held_slew_is_the_enabled_arcs(tmp_path):
    code, held = run_paths(tmp_path)
    assert code == 0, held
    rise, fall = slews(held, "xor_stage1/X")
    # with B at 0 only the positive unate arc (when !B) is enabled
    arcs = driver_slews(held)
    assert rise == arcs[("positive_unate", "^", "^")]
    assert fall == arcs[("positive_unate", "v", "v")]
    # the negative unate arc (when B) has the larger fall slew, which the unheld flow takes
    assert arcs[("negative_unate", "^", "v")] > fall

    code, unheld = run_paths(tmp_path, hold="0")
    assert code == 0, unheld
    unheld_rise, unheld_fall = slews(unheld, "xor_stage1/X")
    assert unheld_fall > fall and unheld_rise > rise


def test_case_file_disables_exactly_the_side_arcs(tmp_path):
    code, text = run_paths(tmp_path)
    assert code == 0, text
    assert disabled_by_constraint(text) == DESIGN_DISABLED
    assert len(held_lines(text)) == len(DESIGN_DISABLED)
    assert "held arc: xor_stage1 A -> X, default beside enabled when !B" in held_lines(text)

    code, text = run_paths(tmp_path, hold="0")
    assert code == 0, text
    assert disabled_by_constraint(text) == set() and held_lines(text) == []


def test_nand2_loses_only_its_side_arc(tmp_path):
    code, text = run_paths(tmp_path)
    assert code == 0, text
    edges = disabled_by_constraint(text)
    assert ("nn_stage1", "B", "Y", "") in edges
    assert ("nn_stage1", "A", "Y", "") not in edges
    assert "held arc: nn_stage1 B -> Y, from held input (B=1)" in held_lines(text)


def test_load_gate_input_in_the_case_file_fails(tmp_path):
    case = tmp_path / "case.tcl"
    case.write_text((DESIGN / "case.tcl").read_text()
                    + "set_case_analysis 0 [get_pins inv_n1_load0/A]\n")
    code, text = run_paths(tmp_path, case)
    assert code != 0
    assert ("held pin inv_n1_load0/A is not an input of a path cell: inv_n1_load0 is no stage"
            " of the screen paths") in text
    assert held_lines(text) == []


def test_output_pin_fails():
    # held at the output the path is cut, so paths.tcl would stop at the path search first
    code, text = hold("xor_stage1/X 0")
    assert code != 0
    assert "held pin xor_stage1/X is not an input of a path cell: it is an output pin" in text


@pytest.mark.parametrize("level", ["2", "01", "x"])
def test_garbled_level_fails(level):
    code, text = hold(f"nn_stage1/B 1 xor_stage1/B {level}")
    assert code != 0
    assert f"held pin xor_stage1/B: level '{level}' is not 0 or 1" in text
    assert held_lines(text) == []


@pytest.mark.parametrize("held, message", [
    ("nn_stage1/C 1", "held pin nn_stage1/C does not name one pin of the design"),
    ("xor_stage1/B 0 xor_stage1/B 0", "held pin xor_stage1/B is held twice"),
    ("xor_stage1/B 0 xor_stage2/B", "held pins must come as pin and level pairs"),
])
def test_garbled_held_list_fails(held, message):
    code, text = hold(held)
    assert code != 0
    assert message in text


# made-up cells of tests/cases/held/when.lib

@pytest.mark.parametrize("level, enabled, disabled", [("0", "!B", "B"), ("1", "B", "!B")])
def test_xor2_keeps_the_when_of_its_side_level(level, enabled, disabled):
    code, text = hold_made_up(f"u_xor/B {level}")
    assert code == 0, text
    assert disabled_by_constraint(text) == {
        ("u_xor", "A", "X", disabled), ("u_xor", "A", "X", ""),
        ("u_xor", "B", "X", "A"), ("u_xor", "B", "X", ""), ("u_xor", "B", "X", "!A")}
    assert f"held arc: u_xor A -> X, default beside enabled when {enabled}" in held_lines(text)
    assert re.search(r"^disabled 5$", text, re.M)


MIX_WHENS = {"B*!C", "(B*C)+(!B*!C)", "!(B+C)", "(B^C)*B", "C+(A*!A)"}


@pytest.mark.parametrize("levels, enabled", [
    ("C 0", {"B*!C", "(B^C)*B"}),
    ("C 1", {"(B*C)+(!B*!C)", "C+(A*!A)"}),
])
def test_every_operator_is_evaluated(levels, enabled):
    # the Liberty text is B&!C, B C + !B !C, (B|C)', B^C&B and C+(A*!A), with B at 1
    code, text = hold_made_up(f"u_mix/B 1 u_mix/{levels}")
    assert code == 0, text
    assert disabled_by_constraint(text) == (
        {("u_mix", "A", "X", when) for when in MIX_WHENS - enabled}
        | {("u_mix", "A", "X", ""), ("u_mix", "B", "X", "A*C"), ("u_mix", "C", "X", "A*B")})


def test_default_stays_when_no_conditional_arc_holds():
    code, text = hold_made_up("u_gate/B 0")
    assert code == 0, text
    assert disabled_by_constraint(text) == {("u_gate", "A", "X", "B"), ("u_gate", "B", "X", "")}


@pytest.mark.parametrize("held, message", [
    ("u_self/B 0", "u_self (self2) A -> X: when 'A*!B' depends on A, which is not held"),
    ("u_mix/B 1", "u_mix (mix3) A -> X: when 'C+(A*!A)' depends on C, which is not held"),
    ("u_gate/B 0 u_gate/E 1", "held pin u_gate/E has no timing edge to an output of gate3"),
])
def test_when_that_cannot_be_evaluated_fails(held, message):
    code, text = hold_made_up(held)
    assert code != 0
    assert message in text
    # nothing is disabled before every edge is judged
    assert held_lines(text) == []


def test_garbled_when_fails(tmp_path):
    script = tmp_path / "when.tcl"
    script.write_text("""source HELD_ARCS
foreach when {"B*" "(B" "B)" "B C" "B$" "" "!B" "B'" "(B^A)'+1"} {
  if {[catch {held_arcs::when_value $when {B 1} {A B X} u1} value]} {
    puts "error: $value"
  } else {
    puts "value '$when' $value"
  }
}
""".replace("HELD_ARCS", str(ROOT / "flow" / "held_arcs.tcl")))
    code, text = sta(script, {})
    assert code == 0, text
    for when in ("B*", "(B", "B)", "B C", "B$", ""):
        assert f"error: u1: cannot evaluate when '{when}'" in text
    assert "value '!B' 0" in text and "value 'B'' 0" in text
    assert "value '(B^A)'+1' 1" in text
