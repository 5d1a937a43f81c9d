"""Pad benches: node table, nets, read-back of rest levels and threshold, decks, and a search
that cannot upset."""

import shutil

import pytest

from tripscreen import kit, ngspice
from tripscreen.qcrit import pads, qcrit
from tripscreen.qcrit.strike import Pulse

TYP = pads.PAD_CORNERS["typ"]
HEADER = ",".join(pads.NODE_FIELDS)
IN_ROW = "sg13g2_IOPadIn,padres_n,xpad.xleveldown.padres_n,0,1,down,p2c,vdd,vdd"
OUT_ROW = "sg13g2_IOPadOut4mA,ngate,xpad.ngate,1,0,up,pad,vddio,vddio"


def table(tmp_path, *rows, header=HEADER):
    path = tmp_path / "nodes.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def node(row):
    return pads.read_nodes_from_rows([dict(zip(pads.NODE_FIELDS, row.split(",")))])[0]


def values(out_rest, struck_rest, vdd=1.2, vddio=3.3, temperature=25.0):
    return {"out_extreme": 0.0, "out_rest": out_rest, "struck_rest": struck_rest,
            "rail_vdd": vdd, "rail_vddio": vddio, "charge": 1e-15, "strike_peak": 1e-6,
            "temperature": temperature}


# node table

def test_committed_node_table_reads():
    nodes = pads.read_nodes()
    assert {node.pad for node in nodes} == set(pads.PADS)
    assert pads.find_node(nodes, "sg13g2_IOPadIn", "padres_n", 1).pull == "up"


def test_unknown_node_name_fails():
    with pytest.raises(pads.PadError, match="no struck node sg13g2_IOPadIn/nosuch at state 0"):
        pads.find_node(pads.read_nodes(), "sg13g2_IOPadIn", "nosuch", 0)


@pytest.mark.parametrize("net, message", [
    ("xpad.xleveldown.nosuch", "no node nosuch in sg13g2_LevelDown"),
    ("xpad.xnosuch.padres_n", "no instance xnosuch in sg13g2_IOPadIn"),
    ("xpad.xgatelu.xngate_levelup.o", "o is a port of sg13g2_LevelUpInv"),
    ("padres_n", "neither a net of the sg13g2_IOPadIn bench nor inside xpad"),
])
def test_net_that_the_netlist_does_not_hold_fails(net, message):
    text = pads.changed_netlist(pads.io_spice().read_text())
    pad = "sg13g2_IOPadOut4mA" if "gatelu" in net else "sg13g2_IOPadIn"
    with pytest.raises(pads.PadError, match=message):
        pads.check_net(text, pad, net)


def test_every_committed_net_is_in_the_netlist():
    text = pads.changed_netlist(pads.io_spice().read_text())
    for entry in pads.read_nodes():
        pads.check_net(text, entry.pad, entry.net)
        pads.check_net(text, entry.pad, entry.judged)


@pytest.mark.parametrize("row, message", [
    (IN_ROW.replace(",0,1,down,", ",x,1,down,"), "state must be 0 or 1"),
    (IN_ROW.replace(",down,", ",sideways,"), "pull must be up or down"),
    (IN_ROW.replace("sg13g2_IOPadIn", "nokit_pad"), "unknown pad"),
    (IN_ROW.replace(",vdd,vdd", ",vdd,"), "every field needs a value"),
    (IN_ROW.replace(",p2c,vdd,", ",p2c,vss,"), "judged_rail must be vdd or vddio"),
    (IN_ROW.rsplit(",", 1)[0], "every field needs a value"),
])
def test_garbled_node_row_fails(tmp_path, row, message):
    with pytest.raises(pads.PadError, match=message):
        pads.read_nodes(table(tmp_path, row))


def test_node_table_with_another_header_or_no_rows_fails(tmp_path):
    with pytest.raises(pads.PadError, match="header must be"):
        pads.read_nodes(table(tmp_path, IN_ROW, header=HEADER.replace("pull", "push")))
    with pytest.raises(pads.PadError, match="no nodes"):
        pads.read_nodes(table(tmp_path))
    with pytest.raises(pads.PadError, match="listed twice"):
        pads.read_nodes(table(tmp_path, IN_ROW, IN_ROW))
    with pytest.raises(pads.PadError, match="no node table"):
        pads.read_nodes(tmp_path / "missing.csv")


# read-back

@pytest.mark.parametrize("share, passes", [(0.0499, True), (0.0501, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_judged_rest_just_inside_and_past_five_percent(share, passes, sign):
    entry = node(OUT_ROW)
    rest = 3.3 - sign * share * 3.3
    problems = pads.read_back(entry, TYP, values(rest, 0.0), 1.65)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("share, passes", [(0.0499, True), (0.0501, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_struck_rest_just_inside_and_past_five_percent(share, passes, sign):
    entry = node(IN_ROW)
    rest = 1.2 - sign * share * 1.2
    problems = pads.read_back(entry, TYP, values(0.0, rest), 0.6)
    assert (problems == []) == passes, problems


@pytest.mark.parametrize("share, passes", [(0.0499, True), (0.0501, False)])
def test_low_rest_just_inside_and_past_five_percent_of_its_own_rail(share, passes):
    entry = node(OUT_ROW)
    problems = pads.read_back(entry, TYP, values(3.3, share * 3.3), 1.65)
    assert (problems == []) == passes, problems


def test_threshold_from_vdd_on_an_iovdd_output_fails():
    entry = node(OUT_ROW)
    problems = pads.read_back(entry, TYP, values(3.3, 0.0), 0.6)
    assert problems == ["threshold 0.6000 V for pad is not half of its own rail vddio (1.6500 V)"]
    assert pads.threshold(entry, {"vdd": 1.2, "vddio": 3.3}) == pytest.approx(1.65)


def test_threshold_of_an_input_pad_output_is_half_of_vdd():
    assert pads.threshold(node(IN_ROW), {"vdd": 1.2, "vddio": 3.3}) == pytest.approx(0.6)


@pytest.mark.parametrize("name", pads.MEASURES)
def test_missing_read_back_fails(name):
    found = values(0.0, 1.2)
    del found[name]
    assert pads.read_back(node(IN_ROW), TYP, found, 0.6) == [f"measure {name} missing"]


def test_supply_or_temperature_off_their_corner_fail():
    entry = node(IN_ROW)
    assert any("vddio read back" in problem
               for problem in pads.read_back(entry, TYP, values(0.0, 1.2, vddio=3.0), 0.6))
    assert any("temperature read back" in problem
               for problem in pads.read_back(entry, TYP, values(0.0, 1.2, temperature=27.0),
                                             0.6))


# netlist and decks

def test_run_time_change_comments_the_instance_with_its_reason():
    text = ".subckt cell a b\nXDGATE a b dantenna l=1u w=1u\nXkeep a b model\n.ends cell\n"
    change = pads.Change("cell", "XDGATE", "left out for the test")
    out = pads.changed_netlist(text, (change,))
    assert "* trip-screen run-time change: left out for the test\n* XDGATE a b" in out
    assert "\nXkeep a b model" in out


def test_run_time_change_of_a_missing_instance_fails():
    with pytest.raises(pads.PadError, match="no instance XDGATE in subckt other"):
        pads.changed_netlist(".subckt cell a\nXDGATE a d\n.ends cell\n",
                             (pads.Change("other", "XDGATE", "reason"),))


@pytest.mark.parametrize("row, held, strike", [
    (IN_ROW, "vsource source 0 0\n", "bstrike xpad.xleveldown.padres_n sense i="),
    (OUT_ROW, "vcore core 0 0\n", "vsense 0 sense 0\nbstrike sense xpad.ngate i="),
])
def test_deck_holds_its_level_and_strikes_its_net(row, held, strike):
    entry = node(row)
    text = pads.deck_text(entry, TYP, Pulse("double", 5e-15), "cells.sp")
    assert held in text
    assert strike in text
    assert f"meas tran out_extreme {'min' if entry.state else 'max'} v({entry.judged})" in text
    assert ".lib cornerMOShv.lib mos_tt" in text and ".param vdd=1.2 vddio=3.3" in text


def test_signoff_deck_without_its_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(pads.BenchError, match="SIGNOFF_HEADER names no file"):
        pads.deck_text(node(IN_ROW), TYP, Pulse("double", 5e-15), "cells.sp", signoff=True)


def test_map_rows_with_a_garbled_upset_fail():
    with pytest.raises(pads.PadError, match="upset 'yes'"):
        pads.mapped_upsets([{"pad": "p", "node": "n", "state": "0", "upset": "yes"}])


def test_node_that_did_not_upset_in_the_map_is_reported_with_its_extreme():
    entry = node(OUT_ROW)
    rows = [{"pad": entry.pad, "node": entry.node, "state": "1", "shape": "double",
             "extreme_v": "1.9839", "threshold_v": "1.6500"}]
    found = pads.unmapped_rows([entry], ["double"], set(), rows, TYP)
    assert found[0]["result"] == "no upset" and found[0]["extreme_v"] == "1.9839"
    with pytest.raises(pads.PadError, match="0 rows"):
        pads.unmapped_rows([entry], ["sqrt"], set(), rows, TYP)


# one bench run

@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return str(pads.write_cells(tmp_path_factory.mktemp("pads") / "pad_cells.sp"))


@pytest.mark.ngspice
def test_node_and_state_that_cannot_upset_end_as_no_upset(tmp_path, cells):
    """With the 4 mA pad at 1, ngate pulled up turns the NMOS driver on against the PMOS
    driver, and the pad stays above half of IOVDD up to the search's ceiling."""
    with pytest.raises(qcrit.NoUpset, match="no upset up to 4096 fC"):
        pads.find_qcrit(node(OUT_ROW), TYP, "double", cells, tmp_path)


@pytest.mark.ngspice
def test_strike_run_reads_back_and_flips(tmp_path, cells):
    entry = node(IN_ROW)
    flipped, found = pads.strike(entry, TYP, Pulse("double", 200e-15), cells, tmp_path)
    assert flipped and found["threshold"] == pytest.approx(0.6, abs=1e-6)
    assert found["struck_rest"] == pytest.approx(1.2, abs=0.01)
    held, _ = pads.strike(entry, TYP, Pulse("double", 1e-15), cells, tmp_path)
    assert not held


def test_ngspice_time_out_is_a_failure(tmp_path, monkeypatch):
    def hang(*arguments, **keywords):
        import subprocess
        raise subprocess.TimeoutExpired("ngspice", 1)
    monkeypatch.setattr(ngspice.subprocess, "run", hang)
    with pytest.raises(ngspice.SimulationError, match="hung"):
        ngspice.run("* deck\n.end\n", tmp_path, "deck", seconds=1)
    assert "more than 1 s" in (tmp_path / "deck.log").read_text()
    assert kit.KIT == "ihp-sg13g2"


def test_pad_report_without_its_runs_fails(tmp_path):
    from tripscreen import report
    with pytest.raises(SystemExit, match="no .*probe.csv"):
        report.pads_report("make pads-report", tmp_path)


@pytest.mark.parametrize("selection", ["sg13g2_IOPadIn/padres_n", "sg13g2_IOPadIn/padres_n/2",
                                       "sg13g2_IOPadIn/nosuch/0"])
def test_garbled_or_unknown_node_selection_fails(selection):
    with pytest.raises(pads.PadError):
        pads.chosen(pads.read_nodes(), [selection])


def test_replay_of_nothing_fails_and_a_miss_is_counted():
    with pytest.raises(pads.BenchError, match="nothing was replayed"):
        pads.replay_summary([])
    sides = [{"pad": "p", "node": "n", "state": 0, "shape": "double", "miss": miss,
              "charge_error_pct": error} for miss, error in ((0, "0.02"), (1, "0.07"))]
    assert pads.replay_summary(sides) == (1, 1, 0.07)
    assert pads.replay_summary(sides[::-1]) == (1, 1, 0.07)
