"""ngspice sessions through libngspice against fresh ngspice processes."""

import dataclasses
import math
import os
import re

import pytest

from tripscreen import deck, kit, ngspice
from tripscreen.qcrit import factors, screen, session, study
from tripscreen.qcrit.strike import Pulse

TYP = kit.corner("typ")
# inv_chain, double exponential, NMOS strike: fresh runs put Qcrit at 45.625 fC
CHARGES_FC = [40.0, 45.625, 45.5625, 20.0, 100.0, 45.59375, 1.0, 47.0, 45.0, 60.0]


@pytest.fixture(scope="module")
def nominal(screen_netlist):
    delay = study.path_delay(screen_netlist.parent / "inv_chain")
    return study.Setup("inv_chain", TYP, str(screen_netlist), 0.0, False, delay)


def strike_text(setup, charge_fc, shape="double", transistor="nmos"):
    pulse = study.make_pulse(setup, shape, charge_fc * 1e-15)
    return study.strike_text(setup, pulse, transistor, charge_param=True)[0]


# deck form

@pytest.mark.parametrize("shape", ["double", "sqrt"])
def test_session_deck_is_the_fresh_deck_with_one_parameter(nominal, shape):
    pulse = Pulse(shape, 45.59375e-15)
    fresh = study.strike_text(nominal, pulse, "nmos")[0].splitlines()
    ours = study.strike_text(nominal, pulse, "nmos", charge_param=True)[0].splitlines()
    factor, _ = deck.split_charge(pulse, deck.STRIKE_START)
    assert f".param {deck.CHARGE_PARAM}={factor}" in ours
    ours.remove(f".param {deck.CHARGE_PARAM}={factor}")
    assert [line.replace(f"{{{deck.CHARGE_PARAM}}}", factor) for line in ours] == fresh


def test_charge_factor_of_both_shapes():
    double = Pulse("double", 45.59375e-15)
    assert deck.split_charge(double, deck.STRIKE_START)[0] == "4.559375e-14"
    sqrt = Pulse("sqrt", 45.59375e-15)
    expected = 2 * sqrt.charge / (sqrt.tau * math.sqrt(math.pi))
    assert float(deck.split_charge(sqrt, deck.STRIKE_START)[0]) == pytest.approx(expected, rel=1e-6)


def test_expression_without_a_leading_factor_fails(monkeypatch):
    monkeypatch.setattr(Pulse, "expression", lambda self, start: "(time > 1e-10) ? exp(-time) : 0")
    with pytest.raises(deck.DeckError, match="no leading factor"):
        deck.split_charge(Pulse("double", 1e-15), deck.STRIKE_START)


def test_charge_outside_the_leading_factor_fails(monkeypatch):
    def expression(self, start):
        return f"(time > 1e-10) ? 2.0*{self.charge:.6e}*exp(-time) : 0"

    monkeypatch.setattr(Pulse, "expression", expression)
    with pytest.raises(deck.DeckError, match="not its leading factor alone"):
        deck.split_charge(Pulse("double", 1e-15), deck.STRIKE_START)


def test_split_deck(nominal):
    text = strike_text(nominal, 10.0)
    circuit, index, value, commands = session.split_deck(text)
    assert circuit[index] == f".param {deck.CHARGE_PARAM}=1.000000e-14" and value == "1.000000e-14"
    assert circuit[0].startswith("* trip-screen strike") and circuit[-1] == ".end"
    assert not {".control", ".endc"} & set(circuit)
    assert commands[0].startswith("tran ") and "" not in commands
    assert commands[-1].startswith("print rb")


@pytest.mark.parametrize("old, new, message", [
    (".param charge_factor=1.000000e-14\n", "", "exactly one '.param charge_factor="),
    (".param charge_factor=1.000000e-14\n", ".param charge_factor=1e-14\n" * 2,
     "exactly one '.param charge_factor="),
    (".control\n", "", "exactly one .control block"),
    (".endc\n", "", "exactly one .control block"),
    (".endc\n.end\n", ".endc\n", "must end with .end"),
])
def test_garbled_session_deck_fails(nominal, old, new, message):
    text = strike_text(nominal, 10.0)
    assert old in text
    with pytest.raises(session.SessionError, match=re.escape(message)):
        session.split_deck(text.replace(old, new))


def test_control_block_after_endc_fails():
    with pytest.raises(session.SessionError, match="exactly one .control block"):
        session.split_deck("* title\n.param charge_factor=1\n.endc\ntran 1p 1n\n.control\n.end\n")


def test_changed_lines(nominal):
    loaded, index, _, _ = session.split_deck(strike_text(nominal, 10.0))
    same, _, _, _ = session.split_deck(strike_text(nominal, 20.0))
    assert same[0] != loaded[0] and same[index] != loaded[index]
    assert session.changed_lines(loaded, same, index) == []

    moved = dataclasses.replace(nominal, path_delay=2 * nominal.path_delay)
    other, _, _, _ = session.split_deck(strike_text(moved, 20.0))
    assert session.changed_lines(loaded, other, index) == []
    loaded_end_load = [line.replace("cend out 0 1.000000e-14", "cend out 0 1.100000e-14")
                       for line in loaded]
    changed = session.changed_lines(loaded, loaded_end_load, index)
    assert changed == [f"line {loaded.index('cend out 0 1.000000e-14') + 1}"]
    assert session.changed_lines(loaded, loaded[:-1], index) == \
        [f"{len(loaded) - 1} lines against {len(loaded)}"]


def test_unknown_runner(nominal, tmp_path):
    with pytest.raises(study.StrikeError, match="runner must be one of session, fresh"):
        study.find_qcrit(nominal, "double", "nmos", tmp_path, tmp_path / "failed", runner="batch")


# runs

def fresh_and_session(setup, charges_fc, folder, shape="double", transistor="nmos"):
    fresh, ours = [], []
    for charge in charges_fc:
        pulse = study.make_pulse(setup, shape, charge * 1e-15)
        fresh.append(study.strike(setup, pulse, transistor, folder / "fresh"))
    with session.Session(folder / "session") as live:
        for charge in charges_fc:
            pulse = study.make_pulse(setup, shape, charge * 1e-15)
            ours.append(study.strike(setup, pulse, transistor, folder / "session", live=live))
        assert live.runs == len(charges_fc)
    return fresh, ours


@pytest.mark.ngspice
def test_ten_charges_as_in_fresh_processes(tmp_path, nominal):
    fresh, ours = fresh_and_session(nominal, CHARGES_FC, tmp_path)
    assert [flipped for flipped, _ in ours] == [flipped for flipped, _ in fresh]
    assert {flipped for flipped, _ in ours} == {True, False}
    for (_, expected), (_, found) in zip(fresh, ours):
        assert found.keys() == expected.keys()
        assert abs(found["out_extreme"] - expected["out_extreme"]) <= 1e-6
        for key in expected:
            assert found[key] == pytest.approx(expected[key], rel=1e-6, abs=1e-12), key


@pytest.mark.ngspice
def test_trial_with_alters_as_in_fresh_processes(tmp_path, nominal):
    """Column F alters each device after every reset; all columns high, sqrt pulse, PMOS strike."""
    vth = study.measure_vth(TYP, tmp_path / "vth")
    levels = {letter: 1 for letter in factors.COLUMNS}
    base = dataclasses.replace(nominal, source=nominal.netlist)
    setup = dataclasses.replace(screen.trial_setup(base, levels, vth, tmp_path / "trial"),
                                input_level=TYP.vdd, output_high=True)
    assert factors.alters(open(setup.source).read(), setup.path, factors.levels_of(levels), vth)
    fresh, ours = fresh_and_session(setup, [30.0, 80.0, 30.0], tmp_path, "sqrt", "pmos")
    assert [flipped for flipped, _ in ours] == [flipped for flipped, _ in fresh] == \
        [False, True, False]
    for (_, expected), (_, found) in zip(fresh, ours):
        assert abs(found["out_extreme"] - expected["out_extreme"]) <= 1e-6


@pytest.mark.ngspice
def test_run_after_a_failed_run_as_in_a_fresh_process(tmp_path, nominal):
    """A failed measure ends the session; the worker's next session runs clean."""
    worker = tmp_path / "worker1"
    live = session.Session(worker)
    study.strike(nominal, Pulse("double", 45.625e-15), "nmos", worker, live=live)
    broken = strike_text(nominal, 45.625).replace("find v(struck) at=5.0000e-11",
                                                  "find v(struck) at=1.0000e-06")
    with pytest.raises(ngspice.SimulationError, match="struck_start .* failed"):
        live.run(broken, "strike")
    assert live.process is None
    assert "at=1.0000e-06" in (worker / "strike.sp").read_text()
    assert "failed" in (worker / "strike.log").read_text()
    with pytest.raises(session.SessionError, match="session has ended"):
        live.run(strike_text(nominal, 45.625), "strike")

    pulse = Pulse("double", 45.5625e-15)
    expected = study.strike(nominal, pulse, "nmos", tmp_path / "fresh")
    with session.Session(worker) as again:
        found = study.strike(nominal, pulse, "nmos", worker, live=again)
    assert found[0] == expected[0] is False
    assert abs(found[1]["out_extreme"] - expected[1]["out_extreme"]) <= 1e-6


@pytest.mark.ngspice
def test_failed_search_keeps_the_session_run(tmp_path, nominal, monkeypatch):
    worker = tmp_path / "worker1"
    failed = tmp_path / "failed" / "5"
    monkeypatch.setattr(study, "CHARGE_TOLERANCE", 0.0)
    with pytest.raises(ngspice.SimulationError, match="3.0000 fC requested") as error:
        study.find_qcrit(nominal, "double", "nmos", worker, failed, start=3.0)
    monkeypatch.undo()
    assert f"kept in {failed}" in str(error.value)
    kept = {name: (failed / name).read_text() for name in ("strike.sp", "strike.log")}
    assert f".param {deck.CHARGE_PARAM}=3.000000e-15" in kept["strike.sp"]
    assert "strike of 3.0000 fc" in kept["strike.log"].lower()
    assert ngspice.parse_log(failed / "strike.log")["charge"] == pytest.approx(3e-15, rel=0.01)

    result, timings = study.find_qcrit(nominal, "double", "nmos", worker, failed, start=45.5625,
                                       width=50.0)
    assert (result.qcrit, result.runs, len(timings)) == (91.125, 2, 2)
    assert {name: (failed / name).read_text() for name in kept} == kept


@pytest.mark.ngspice
def test_failed_search_with_a_missing_netlist(tmp_path, nominal):
    worker = tmp_path / "worker1"
    failed = tmp_path / "failed" / "5"
    missing = tmp_path / "none" / "screen_paths.sp"
    broken = dataclasses.replace(nominal, netlist=str(missing), source=nominal.netlist)
    with pytest.raises(ngspice.SimulationError, match=f"Could not find include file {missing}"):
        study.find_qcrit(broken, "double", "nmos", worker, failed, start=3.0)
    log = (failed / "strike.log").read_text()
    assert "> session: ngspice asked to exit with status 1" in log
    assert "> tran" not in log


@pytest.mark.ngspice
def test_session_rejects_a_changed_circuit(tmp_path, nominal):
    with session.Session(tmp_path) as live:
        live.run(strike_text(nominal, 10.0), "strike")
        other = strike_text(nominal, 20.0).replace("vin in 0 0", "vin in 0 0.1")
        with pytest.raises(session.SessionError, match="differs from the loaded deck in line"):
            live.run(other, "strike")
        assert live.process is None


# failures

@pytest.mark.ngspice
@pytest.mark.parametrize("old, new, message", [
    ("xpath in out struck inv_chain", "xpath in out struck no_chain", "unknown subckt: xpath"),
    ("cend out 0 1.000000e-14", "cend out 0 one_pF", "Error on line"),
])
def test_garbled_line_fails_in_session_and_fresh(tmp_path, nominal, old, new, message):
    text = strike_text(nominal, 10.0)
    assert old in text
    garbled = text.replace(old, new)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(garbled, tmp_path / "fresh", "strike")
    assert new.lower() in (tmp_path / "fresh" / "strike.log").read_text().lower()

    with session.Session(tmp_path / "session") as live:
        with pytest.raises(ngspice.SimulationError, match=message) as error:
            live.run(garbled, "strike")
    assert error.value.folder == tmp_path / "session"
    assert live.process is None
    log = (tmp_path / "session" / "strike.log").read_text()
    assert new.lower() in log.lower()
    # nothing runs on a circuit that did not load
    assert "> tran" not in log


@pytest.mark.ngspice
def test_missing_library(tmp_path):
    with pytest.raises(session.SessionError, match="no ngspice shared library .*libngspice.so"):
        session.Session(tmp_path / "worker1", library=tmp_path / "lib" / "libngspice.so")


@pytest.mark.ngspice
def test_library_that_cannot_load(tmp_path):
    library = tmp_path / "libngspice.so"
    library.write_text("not a shared library\n")
    with pytest.raises(session.SessionError, match="cannot load the library"):
        session.Session(tmp_path / "worker1", library=library)


@pytest.mark.ngspice
def test_library_without_the_ngspice_calls(tmp_path):
    maps = open("/proc/self/maps").read().split()
    libc = next(item for item in maps if re.search(r"/libc[.-][\w.]*so", item))
    with pytest.raises(session.SessionError, match="cannot load the library: .*ngSpice_Init"):
        session.Session(tmp_path / "worker1", library=libc)


@pytest.mark.ngspice
def test_library_of_another_version(tmp_path, monkeypatch):
    monkeypatch.setattr(session, "binary_version", lambda: "44")
    with pytest.raises(session.SessionError, match="is ngspice-45, but the ngspice binary is "
                                                   "ngspice-44"):
        session.Session(tmp_path)


@pytest.mark.ngspice
def test_session_without_one_thread(tmp_path, monkeypatch):
    def prepare(folder):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(kit.spiceinit().read_text())
        return folder

    monkeypatch.setattr(ngspice, "prepare", prepare)
    with pytest.raises(session.SessionError, match="num_threads=1"):
        session.Session(tmp_path / "worker1")


@pytest.mark.ngspice
def test_hung_run_ends_the_session(tmp_path, nominal, monkeypatch):
    live = session.Session(tmp_path)
    process = live.process
    monkeypatch.setattr(ngspice, "HUNG_SECONDS", 0.05)
    with pytest.raises(session.Hung, match="ngspice hung"):
        live.run(strike_text(nominal, 10.0), "strike")
    assert live.process is None and process.poll() is not None
    assert (tmp_path / "strike.log").read_text().splitlines()[-1] == \
        "ngspice hung for more than 0.05 s"


@pytest.mark.ngspice
def test_session_process_that_dies(tmp_path, nominal):
    with session.Session(tmp_path) as live:
        live.run(strike_text(nominal, 10.0), "strike")
        os.kill(live.process.pid, 9)
        live.process.wait()
        with pytest.raises(session.SessionError, match="session process ended with -9"):
            live.run(strike_text(nominal, 20.0), "strike")


@pytest.mark.ngspice
def test_quit_in_a_deck_ends_the_session(tmp_path, nominal):
    text = strike_text(nominal, 10.0).replace(".endc", "quit\n.endc")
    with session.Session(tmp_path) as live:
        with pytest.raises(session.SessionError, match="ngspice asked to exit"):
            live.run(text, "strike")
