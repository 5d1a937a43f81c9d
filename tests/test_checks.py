import pickle

import pytest

from tripscreen import kit, ngspice
from tripscreen.qcrit import qcrit, replay, study
from tripscreen.qcrit.strike import Pulse

CORNER = kit.corner("typ")
NETLIST = None


@pytest.fixture(autouse=True)
def netlist(screen_netlist):
    """The scripted runs read their read-back list from the built inv_chain netlist."""
    global NETLIST
    NETLIST = screen_netlist


def scripted(monkeypatch, values, output_high=True, pulse=None):
    """ngspice.run returns the given measures, and read-backs that match, instead of simulating."""
    calls = []
    pulse = pulse or Pulse("double", 10e-15)
    _, checks, _ = study.strike_text(setup(output_high), pulse, "nmos")
    printed = {check.name: check.expected for check in checks}
    printed.update(struck_start=CORNER.vdd, temperature=CORNER.temp,
                   strike_peak=float(pulse.current(pulse.peak_time)))

    def run(text, folder, name="deck"):
        calls.append(text)
        return {**printed, **values}

    monkeypatch.setattr(ngspice, "run", run)
    return calls


def setup(output_high=True):
    return study.Setup("inv_chain", CORNER, str(NETLIST), 0.0, output_high, 287.5e-12)


# charge check, 1% limit

@pytest.mark.parametrize("injected, passes", [(10.099, True), (10.101, False),
                                              (9.901, True), (9.899, False)])
def test_charge_check_just_inside_and_past_the_limit(monkeypatch, tmp_path, injected, passes):
    scripted(monkeypatch, {"out_extreme": 1.2, "charge": injected * 1e-15})
    pulse = Pulse("double", 10e-15)
    if passes:
        flipped, values = study.strike(setup(), pulse, "nmos", tmp_path)
        assert not flipped
        assert values["charge_error"] == pytest.approx(abs(injected - 10) / 10)
    else:
        with pytest.raises(ngspice.SimulationError, match="requested"):
            study.strike(setup(), pulse, "nmos", tmp_path)


def test_replay_reports_charge_error_instead_of_failing(monkeypatch, tmp_path):
    scripted(monkeypatch, {"out_extreme": 1.2, "charge": 20e-15})
    _, values = study.strike(setup(), Pulse("double", 10e-15), "nmos", tmp_path,
                             check_charge=False)
    assert values["charge_error"] == pytest.approx(1.0)


@pytest.mark.parametrize("missing", ["out_extreme", "charge"])
def test_missing_measure_fails(monkeypatch, tmp_path, missing):
    values = {"out_extreme": 1.2, "charge": 10e-15}
    del values[missing]
    scripted(monkeypatch, values)
    with pytest.raises(ngspice.SimulationError, match=missing):
        study.strike(setup(), Pulse("double", 10e-15), "nmos", tmp_path)


# read-back of the levels

def test_readback_mismatch_fails(monkeypatch, tmp_path):
    scripted(monkeypatch, {"out_extreme": 1.2, "charge": 10e-15, "rb1": 1.43e-7})
    with pytest.raises(ngspice.SimulationError, match=r"read-back differs: .* l \(A\)"):
        study.strike(setup(), Pulse("double", 10e-15), "nmos", tmp_path)


def test_missing_readback_fails(monkeypatch, tmp_path):
    calls = scripted(monkeypatch, {"out_extreme": 1.2, "charge": 10e-15})
    run = ngspice.run

    def without(text, folder, name="deck"):
        values = run(text, folder, name)
        del values["rb3"]
        return values

    monkeypatch.setattr(ngspice, "run", without)
    with pytest.raises(ngspice.SimulationError, match="not printed"):
        study.strike(setup(), Pulse("double", 10e-15), "nmos", tmp_path)
    assert calls


@pytest.mark.parametrize("ratio, passes", [(1.009, True), (1.011, False),
                                           (0.991, True), (0.989, False)])
def test_strike_peak_just_inside_and_past_the_limit(monkeypatch, tmp_path, ratio, passes):
    pulse = Pulse("double", 10e-15)
    peak = float(pulse.current(pulse.peak_time)) * ratio
    scripted(monkeypatch, {"out_extreme": 1.2, "charge": 10e-15, "strike_peak": peak})
    if passes:
        study.strike(setup(), pulse, "nmos", tmp_path)
    else:
        with pytest.raises(ngspice.SimulationError, match="strike peak"):
            study.strike(setup(), pulse, "nmos", tmp_path)


@pytest.mark.parametrize("temperature, passes", [(25.0009, True), (25.0011, False),
                                                 (24.9989, False)])
def test_temperature_readback_limit(monkeypatch, tmp_path, temperature, passes):
    scripted(monkeypatch, {"out_extreme": 1.2, "charge": 10e-15, "temperature": temperature})
    if passes:
        study.strike(setup(), Pulse("double", 10e-15), "nmos", tmp_path)
    else:
        with pytest.raises(ngspice.SimulationError, match="temperature"):
            study.strike(setup(), Pulse("double", 10e-15), "nmos", tmp_path)


@pytest.mark.parametrize("transistor, node", [("nmos", 0.0), ("pmos", 1.2)])
def test_struck_node_on_the_wrong_side_fails(monkeypatch, tmp_path, transistor, node):
    scripted(monkeypatch, {"out_extreme": 1.2, "charge": 10e-15, "struck_start": node})
    with pytest.raises((ngspice.SimulationError, study.StrikeError)):
        study.strike(setup(), Pulse("double", 10e-15), transistor, tmp_path)


# flip decision at half the supply

@pytest.mark.parametrize("output_high, extreme, flipped", [
    (True, 0.5999, True), (True, 0.6001, False),
    (False, 0.6001, True), (False, 0.5999, False),
])
def test_flip_just_either_side_of_half_supply(monkeypatch, tmp_path, output_high, extreme,
                                              flipped):
    calls = scripted(monkeypatch, {"out_extreme": extreme, "charge": 10e-15}, output_high)
    result, _ = study.strike(setup(output_high), Pulse("double", 10e-15), "nmos", tmp_path)
    assert result is flipped
    measure = "min" if output_high else "max"
    assert f"\nmeas tran out_extreme {measure} v(out)" in calls[0]


# input level for each strike type

def test_input_level_picks_the_level_that_sets_the_node(monkeypatch, tmp_path):
    levels = iter([{"v(struck)": 1.2, "v(out)": 0.0}, {"v(struck)": 0.0, "v(out)": 1.2}])
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name="deck": next(levels))
    assert study.input_level("inv_chain", CORNER, "n.sp", "pmos", tmp_path) == (1.2, True)

    levels = iter([{"v(struck)": 1.2, "v(out)": 0.0}])
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name="deck": next(levels))
    assert study.input_level("inv_chain", CORNER, "n.sp", "nmos", tmp_path) == (0.0, False)


def test_input_level_fails_when_no_level_sets_the_node(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run",
                        lambda text, folder, name="deck": {"v(struck)": 1.2, "v(out)": 0.0})
    with pytest.raises(study.StrikeError, match="no input level"):
        study.input_level("inv_chain", CORNER, "n.sp", "pmos", tmp_path)


def test_input_level_fails_on_a_missing_print(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, name="deck": {"v(out)": 0.0})
    with pytest.raises(study.StrikeError, match="v\\(struck\\)"):
        study.input_level("inv_chain", CORNER, "n.sp", "nmos", tmp_path)


# replay summary

def result(charge_error, miss, qcrit_fc="48.8125", transistor="nmos"):
    return {"path": "inv_chain", "shape": "double", "transistor": transistor,
            "qcrit_fc": qcrit_fc, "charge_error_pct": f"{charge_error}", "miss": miss}


@pytest.mark.parametrize("order", [(0.02, 0.75), (0.75, 0.02)])
def test_replay_summary_takes_the_worst_charge_error_in_either_order(order):
    results = [result(order[0], 0), result(order[1], 0, transistor="pmos")]
    assert replay.summary(results) == (0, 2, 0.75)


def test_replay_summary_counts_misses_and_points():
    results = [result(0.1, 1), result(0.1, 0), result(0.1, 0, "54.0625", "pmos"),
               result(0.1, 1, "54.0625", "pmos")]
    assert replay.summary(results) == (2, 2, 0.1)


def test_replay_summary_of_nothing_fails():
    with pytest.raises(study.StrikeError):
        replay.summary([])


def test_replay_sides(monkeypatch, tmp_path):
    """Below must hold and above must flip; the other way round is a miss on each side."""
    outcomes = iter([True, False])

    def strike(setup, pulse, transistor, folder, check_charge=True):
        return next(outcomes), {"charge": pulse.charge, "charge_error": 0.0}

    monkeypatch.setattr(study, "strike", strike)
    rows = [{"path": "inv_chain", "shape": "double", "transistor": "nmos",
             "qcrit_fc": "48.8125"}]
    results = replay.replay(rows, CORNER, tmp_path, lambda *args: setup())
    assert [r["side"] for r in results] == ["below", "above"]
    assert [r["charge_fc"] for r in results] == ["48.6125", "49.0125"]
    assert replay.summary(results)[0] == 2


# errors cross the process pool

@pytest.mark.parametrize("error", [qcrit.NoUpset(4096.0), qcrit.UpsetAtEveryCharge(0.015625),
                                   qcrit.SearchLimit(1.0, 2.0, 0.1, 3)])
def test_search_errors_survive_pickling(error):
    again = pickle.loads(pickle.dumps(error))
    assert type(again) is type(error)
    assert str(again) == str(error)


def test_readback_list_follows_includes(tmp_path, screen_netlist):
    """signoff hands over a netlist that includes ours; the read-back list must be the same."""
    wrapper = tmp_path / "cells.spice"
    wrapper.write_text(f'* cells\n.include "{screen_netlist}"\n')
    direct = study.Setup("inv_chain", CORNER, str(screen_netlist), 0.0, False, 287.5e-12)
    wrapped = study.Setup("inv_chain", CORNER, str(wrapper), 0.0, False, 287.5e-12)
    pulse = Pulse("double", 10e-15)
    assert study.strike_text(direct, pulse, "nmos")[1] == study.strike_text(wrapped, pulse, "nmos")[1]
    wrapper.write_text('* cells\n.include "missing.sp"\n')
    with pytest.raises(study.StrikeError, match="no netlist"):
        study.strike_text(wrapped, pulse, "nmos")
