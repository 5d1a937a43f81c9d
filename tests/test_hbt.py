"""CML chain: its transistors and stages, the operating-point check, decks and one strike."""

import shutil

import pytest

from tripscreen.qcrit import hbt
from tripscreen.qcrit.strike import Pulse

TYP = hbt.HBT_CORNERS["typ"]
CHAIN_TEXT = hbt.netlist_text(hbt.CHAIN)


def rest_values(collector="q_inp", vce=0.8, swing=0.3, out=None, struck=0.3):
    values = {f"vce_{hbt.measure_name(device.name)}": vce
              for device in hbt.transistors(CHAIN_TEXT)}
    positive = hbt.rest_positive(collector)
    values.update({f"swing_{hbt.measure_name(stage)}": swing if positive else -swing
                   for stage, _, _ in hbt.stage_outputs(CHAIN_TEXT)})
    values.update(out_rest=out if out is not None else (0.3 if positive else -0.3),
                  struck_rest=struck, rail_vdd=2.0, temperature=25.0, charge=1e-15,
                  out_extreme=0.0)
    return values


def test_chain_holds_seven_stages_and_one_reference():
    devices = hbt.transistors(CHAIN_TEXT)
    assert len(devices) == 7 * 3 + 1
    assert len(hbt.stage_outputs(CHAIN_TEXT)) == 7
    first = {device.name: device for device in devices}["xchain.xs1.xq_inp"]
    assert (first.collector, first.base, first.emitter) == ("xchain.s1n", "inp",
                                                            "xchain.xs1.tail")


def test_chain_file_begins_with_a_line_naming_it():
    assert hbt.CHAIN.read_text().startswith("* trip-screen CML buffer chain")


@pytest.mark.parametrize("text, message", [
    (".subckt cml_chain a\nxq c b e npn13G2\n.ends\n", "npn13G2 needs c b e bn"),
    (".subckt cml_chain a\n.ends\n", "holds no npn13G2"),
    (".subckt other a\n.ends\n", "no subckt cml_chain"),
])
def test_garbled_chain_fails(text, message):
    with pytest.raises(hbt.HbtError, match=message):
        hbt.transistors(text)


def test_netlist_includes_are_read_in(tmp_path):
    (tmp_path / "cells.spice").write_text(f'* cells\n.include "{hbt.CHAIN}"\n')
    assert len(hbt.transistors(hbt.netlist_text(tmp_path / "cells.spice"))) == 22
    with pytest.raises(hbt.HbtError, match="no chain netlist"):
        hbt.netlist_text(tmp_path / "missing.spice")


# operating point

@pytest.mark.parametrize("collector", list(hbt.COLLECTORS))
def test_chain_at_rest_passes(collector):
    assert hbt.check_operating_point(collector, TYP, rest_values(collector), CHAIN_TEXT) == []


@pytest.mark.parametrize("vce, passes", [(0.3001, True), (0.3, False), (1.6, True),
                                         (1.6001, False)])
def test_vce_just_inside_and_past_its_limits(vce, passes):
    values = rest_values(vce=0.8)
    values["vce_xchain_xs1_xq_tail"] = vce
    problems = hbt.check_operating_point("q_inp", TYP, values, CHAIN_TEXT)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("swing, passes", [(0.2401, True), (0.2399, False), (0.3599, True),
                                           (0.3601, False)])
def test_swing_just_inside_and_past_twenty_percent(swing, passes):
    values = rest_values()
    values["swing_xchain_xs3"] = -swing
    problems = hbt.check_operating_point("q_inp", TYP, values, CHAIN_TEXT)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("collector", list(hbt.COLLECTORS))
def test_last_stage_at_the_other_sign_fails(collector):
    values = rest_values(collector)
    values["out_rest"] = -values["out_rest"]
    problems = hbt.check_operating_point(collector, TYP, values, CHAIN_TEXT)
    assert any("not at the sign" in problem for problem in problems)


def test_struck_collector_that_is_low_fails():
    problems = hbt.check_operating_point("q_inp", TYP, rest_values(struck=-0.3), CHAIN_TEXT)
    assert any("not high" in problem for problem in problems)


def test_missing_measure_fails():
    values = rest_values()
    del values["vce_xchain_xq_ref"]
    assert hbt.check_operating_point("q_inp", TYP, values, CHAIN_TEXT) == [
        "measure vce_xchain_xq_ref missing"]


def test_largest_vce_is_picked_in_either_order():
    assert hbt.vce_max({"vce_a": 1.2, "vce_b": 0.9, "swing_c": 5.0}) == 1.2
    assert hbt.vce_max({"vce_b": 0.9, "vce_a": 1.2}) == 1.2


# decks

@pytest.mark.parametrize("collector, net, inputs", [
    ("q_inp", "xchain.s1n", ("vinp inp 0 1.7", "vinn inn 0 2")),
    ("q_inn", "xchain.s1p", ("vinp inp 0 2", "vinn inn 0 1.7")),
])
def test_deck_strikes_the_high_collector_into_the_substrate(collector, net, inputs):
    text = hbt.deck_text(collector, TYP, Pulse("double", 10e-15), str(hbt.CHAIN))
    assert f"bstrike {net} sense i=" in text and "vsense sense sub 0" in text
    for line in inputs:
        assert line in text
    assert "let dv_xchain_xs1_xq_tail = v(xchain.xs1.tail)" in text


def test_unknown_collector_fails():
    with pytest.raises(hbt.HbtError, match="no struck collector"):
        hbt.deck_text("q_tail", TYP, Pulse("double", 10e-15), str(hbt.CHAIN))


def test_replay_of_nothing_fails():
    with pytest.raises(hbt.BenchError, match="nothing was replayed"):
        hbt.replay_summary([])


@pytest.mark.ngspice
def test_strike_flips_above_and_holds_below_the_typ_qcrit(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    flipped, values = hbt.strike("q_inp", TYP, Pulse("double", 60e-15), str(hbt.CHAIN),
                                 tmp_path / "above")
    assert flipped and values["out_rest"] < 0 < values["out_extreme"]
    held, _ = hbt.strike("q_inp", TYP, Pulse("double", 30e-15), str(hbt.CHAIN),
                         tmp_path / "below")
    assert not held


@pytest.mark.ngspice
def test_operating_point_current_times_load_gives_the_stage_swing(tmp_path):
    """A second simulation of one load resistor: the on transistor's IC times the rppd load
    must give the first stage's swing, VCE of the off transistor less VCE of the on one."""
    from tripscreen import ngspice
    rows = {row["transistor"]: row
            for row in hbt.operating_point(TYP, str(hbt.CHAIN), tmp_path / "op")}
    swing = float(rows["xs1.xq_inp"]["vce_v"]) - float(rows["xs1.xq_inn"]["vce_v"])
    current = float(rows["xs1.xq_inn"]["ic_ma"]) * 1e-3
    deck = "\n".join(["* one rppd load", hbt.header(TYP), "vtest top 0 0.3",
                      "xr top 0 0 rppd w=1u l=1.67u", ".control", "op",
                      "let ohms = 0.3 / -i(vtest)", "print ohms", ".endc", ".end"])
    ohms = ngspice.run(deck, tmp_path / "rppd", "rppd")["ohms"]
    assert 450 < ohms < 550
    assert swing == pytest.approx(current * ohms, rel=0.02)
    assert swing == pytest.approx(hbt.SWING, rel=hbt.SWING_SHARE)
