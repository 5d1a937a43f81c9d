"""ngspice runs of the inv_chain strike decks at typ."""

import dataclasses
import re

import pytest
from scipy.integrate import quad

from tripscreen import deck, kit, ngspice
from tripscreen.qcrit import study
from tripscreen.qcrit.strike import Pulse

pytestmark = pytest.mark.ngspice

TYP = kit.corner("typ")


@pytest.fixture(scope="module")
def setups(screen_netlist):
    """inv_chain set up for each strike type, as input_level finds it."""
    netlist = str(screen_netlist)
    path_delay = study.path_delay(screen_netlist.parent / "inv_chain")
    return {
        "nmos": study.Setup("inv_chain", TYP, netlist, 0.0, False, path_delay),
        "pmos": study.Setup("inv_chain", TYP, netlist, TYP.vdd, True, path_delay),
    }


def simulation_stop(deck_text):
    return float(re.search(r"^tran \S+ (\S+)", deck_text, re.M).group(1))


def title_charge(deck_file):
    return re.search(r"strike of (\S+) fC$", deck_file.read_text().splitlines()[0]).group(1)


# screen netlist

def test_screen_netlist(screen_netlist):
    text = screen_netlist.read_text()
    assert ".subckt inv_chain inv_in inv_out inv_stage1_Y" in text
    assert "XN0 Y A VSS VSS sg13_lv_nmos" in text


# strike polarity

@pytest.mark.parametrize("transistor", ["nmos", "pmos"])
def test_strike_moves_node(tmp_path, setups, transistor):
    setup = setups[transistor]
    text = deck.strike_deck(setup.path, TYP, setup.netlist, Pulse("double", 30e-15), transistor,
                            setup.input_level, setup.output_high, setup.path_delay)
    stop = simulation_stop(text)
    probes = (f"meas tran node_rest find v(struck) at=90p\n"
              f"meas tran node_min min v(struck) from=100p to={stop:.4e}\n"
              f"meas tran node_max max v(struck) from=100p to={stop:.4e}\n")
    assert text.endswith("\n.endc\n.end\n")
    values = ngspice.run(text[:-len(".endc\n.end\n")] + probes + ".endc\n.end\n", tmp_path,
                         "strike")

    # Each strike must move its node by more than a third of the supply at 30 fC.
    if transistor == "nmos":
        assert values["node_rest"] == pytest.approx(TYP.vdd, abs=0.01)
        assert values["node_min"] < values["node_rest"] - TYP.vdd / 3
    else:
        assert values["node_rest"] == pytest.approx(0.0, abs=0.01)
        assert values["node_max"] > values["node_rest"] + TYP.vdd / 3


# R3: a run that does not flip

@pytest.mark.parametrize("transistor", ["nmos", "pmos"])
def test_one_femtocoulomb_holds(tmp_path, setups, transistor):
    flipped, values = study.strike(setups[transistor], Pulse("double", 1e-15), transistor, tmp_path)
    assert flipped is False
    assert "out_extreme" in values
    rest = TYP.vdd if setups[transistor].output_high else 0.0
    assert values["out_extreme"] == pytest.approx(rest, abs=0.1)


# injected charge

@pytest.mark.parametrize("shape", ["double", "sqrt"])
def test_injected_charge(tmp_path, setups, shape):
    pulse = Pulse(shape, 10e-15)
    _, values = study.strike(setups["nmos"], pulse, "nmos", tmp_path)
    assert values["charge"] == pytest.approx(pulse.charge, rel=0.01)
    assert values["charge_error"] < study.CHARGE_TOLERANCE

    # Same window as the deck's integ measure, which starts at 0 with the strike at 100 ps.
    window = simulation_stop((tmp_path / "strike.sp").read_text()) - deck.STRIKE_START
    integral, _ = quad(pulse.current, 0.0, window, points=[pulse.peak_time], limit=200)
    assert values["charge"] == pytest.approx(integral, rel=0.002)


# input level

def test_input_level(tmp_path, screen_netlist):
    netlist = str(screen_netlist)
    assert study.input_level("inv_chain", TYP, netlist, "nmos", tmp_path) == (0.0, False)
    level, output_high = study.input_level("inv_chain", TYP, netlist, "pmos", tmp_path)
    assert (level, output_high) == (TYP.vdd, True)


@pytest.mark.parametrize("transistor, expected", [("nmos", (TYP.vdd, False)),
                                                   ("pmos", (0.0, True))])
def test_input_level_sets_both_states_of_xor_path(tmp_path, screen_netlist, transistor, expected):
    """The struck xor2_1 output follows the input (side input at 0), and the path inverts."""
    found = study.input_level("xor_path", TYP, str(screen_netlist), transistor, tmp_path)
    assert found == expected


# R9: a failed trial keeps its files

def second_trial(setup, worker, failed):
    """Trial 6 runs in the worker that failed trial 5; trial 5's kept files must stay."""
    kept = {name: (failed / name).read_text() for name in ("strike.sp", "strike.log")}
    flipped, values = study.strike(setup, Pulse("double", 5e-15), "nmos", worker)
    assert flipped is False and "out_extreme" in values
    assert title_charge(worker / "strike.sp") == "5.0000"
    assert "strike of 5.0000 fc" in (worker / "strike.log").read_text().lower()
    assert title_charge(failed / "strike.sp") == "3.0000"
    assert {name: (failed / name).read_text() for name in kept} == kept


def test_failed_trial_with_missing_netlist(tmp_path, setups):
    worker = tmp_path / "worker1"
    failed = tmp_path / "failed" / "5"
    missing = tmp_path / "none" / "screen_paths.sp"
    broken = dataclasses.replace(setups["nmos"], netlist=str(missing),
                                 source=setups["nmos"].netlist)
    with pytest.raises(ngspice.SimulationError, match="exited with 1") as error:
        study.find_qcrit(broken, "double", "nmos", worker, failed, runner="fresh", start=3.0)
    assert error.value.folder == failed
    assert f"kept in {failed}" in str(error.value)

    log = (failed / "strike.log").read_text()
    assert f"Could not find include file {missing}" in log
    assert title_charge(failed / "strike.sp") == "3.0000"
    second_trial(setups["nmos"], worker, failed)


def test_failed_trial_with_charge_check(tmp_path, setups, monkeypatch):
    worker = tmp_path / "worker1"
    failed = tmp_path / "failed" / "5"
    monkeypatch.setattr(study, "CHARGE_TOLERANCE", 0.0)
    with pytest.raises(ngspice.SimulationError, match="3.0000 fC requested") as error:
        study.find_qcrit(setups["nmos"], "double", "nmos", worker, failed, start=3.0)
    monkeypatch.undo()

    # ngspice writes the title in lower case to its log.
    log = failed / "strike.log"
    assert "strike of 3.0000 fc" in log.read_text().lower()
    injected = ngspice.parse_log(log)["charge"]
    assert f"injected {injected * 1e15:.4f} fC for 3.0000 fC" in str(error.value)
    second_trial(setups["nmos"], worker, failed)


# kit and run failures

def test_unknown_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("KIT_NAME", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root()
    with pytest.raises(kit.KitError, match="nokit"):
        ngspice.run("* empty deck\n.end\n", tmp_path / "worker1", "empty")
    assert not (tmp_path / "worker1" / "empty.log").exists()


def test_missing_include(tmp_path):
    missing = tmp_path / "missing.sp"
    text = f'* missing include\n.include "{missing}"\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n'
    with pytest.raises(ngspice.SimulationError) as error:
        ngspice.run(text, tmp_path / "worker1", "include")
    assert error.value.folder == tmp_path / "worker1"
    assert f"Could not find include file {missing}" in (tmp_path / "worker1" / "include.log").read_text()


# log reader

CLEAN_LOG = """
Circuit: * trip-screen strike: inv_chain at typ, double pulse, nmos strike of 10.0000 fc

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1758

  Measurements for Transient Analysis

out_extreme         =  1.876052e-05 at=  1.512800e-10
charge              =   1.00025e-14 from=  0.00000e+00 to=  1.75010e-09

v(struck) = 1.200000e+00
Warning: can't parse 'out': ignored
Note: Starting dynamic gmin stepping
"""


def test_clean_log(tmp_path):
    log = tmp_path / "strike.log"
    log.write_text(CLEAN_LOG)
    values = ngspice.parse_log(log)
    assert values["out_extreme"] == 1.876052e-05
    assert values["charge"] == 1.00025e-14
    assert values["v(struck)"] == 1.2


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xpath in out struck inv_chain",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22",
    "ERROR: fatal error in ngspice, exit(1)",
    "alterparm: no such command available in ngspice",
])
def test_log_with_error(tmp_path, line):
    log = tmp_path / "strike.log"
    log.write_text(CLEAN_LOG + line + "\n")
    with pytest.raises(ngspice.SimulationError, match=re.escape(line)):
        ngspice.parse_log(log)


def test_log_of_failed_process(tmp_path):
    log = tmp_path / "strike.log"
    log.write_text(CLEAN_LOG)
    with pytest.raises(ngspice.SimulationError, match="exited with 1"):
        ngspice.parse_log(log, returncode=1)


def test_run_folder_holds_one_thread(tmp_path):
    folder = ngspice.prepare(tmp_path / "worker1")
    lines = (folder / ".spiceinit").read_text().splitlines()
    assert lines[-1] == "set num_threads=1"
    assert any(line.startswith("osdi") for line in lines)


GMIN_FALLBACK = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
                 "Note: Starting true gmin stepping"]


def test_dynamic_gmin_failure_recovered_by_true_gmin_stepping_passes(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("\n".join(GMIN_FALLBACK + ["Note: True gmin stepping completed",
                                              "x = 1.5"]) + "\n")
    assert ngspice.parse_log(log) == {"x": 1.5}


@pytest.mark.parametrize("after", [["Warning: True gmin stepping failed"],
                                   ["Note: Starting source stepping"], []])
def test_dynamic_gmin_failure_without_true_gmin_completing_fails(tmp_path, after):
    log = tmp_path / "deck.log"
    log.write_text("\n".join(GMIN_FALLBACK + after + ["x = 1.5"]) + "\n")
    with pytest.raises(ngspice.SimulationError, match="failed"):
        ngspice.parse_log(log)
