import csv
import math

import numpy as np
import pytest

from tripscreen import design_matrix, kit, ngspice, qcrit, screen, study

TYP = kit.corner("typ")


def test_bounds_are_the_all_low_row_and_its_fold():
    named = screen.trials(design_matrix.design())
    assert len(named) == 32
    assert screen.bounds_of(named) == {"all_high": "t32", "all_low": "t16"}


def test_design_without_a_bound_fails():
    named = screen.trials(design_matrix.design())
    with pytest.raises(screen.ScreenError, match="all_high"):
        screen.bounds_of([item for item in named if item[0] != "t32"])


def test_ser_ratio_against_a_hand_calculation():
    # exp((62.75 - 37.99) / 10) = exp(2.476) = 11.894
    ratios = {item["collection_fc"]: item["ser_ratio"] for item in screen.ser_ratios(37.99, 62.75)}
    assert ratios[10.0] == pytest.approx(11.894, rel=1e-4)
    assert ratios[2.0] == pytest.approx(math.exp(12.38), rel=1e-9)
    assert all(ratio > 1 for ratio in ratios.values())


def write_qcrit(folder, rows):
    table = folder / "qcrit" / "typ.csv"
    table.parent.mkdir(parents=True)
    with open(table, "w", newline="") as handle:
        from tripscreen.replay import QCRIT_FIELDS
        writer = csv.DictWriter(handle, QCRIT_FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def nominal_row(shape, transistor, low):
    return {"path": "inv_chain", "corner": "typ", "shape": shape, "transistor": transistor,
            "input_level": "0", "output_high": "0", "qcrit_fc": f"{low + 0.0625}",
            "low_fc": f"{low}", "high_fc": f"{low + 0.0625}", "runs": "16",
            "seconds_per_run": "0.6"}


def test_starts_come_from_the_nominal_brackets(tmp_path, monkeypatch):
    monkeypatch.setattr(screen, "BUILD", tmp_path)
    write_qcrit(tmp_path, [nominal_row("double", "nmos", 48.75), nominal_row("double", "pmos", 54.0),
                           nominal_row("sqrt", "nmos", 44.8125), nominal_row("sqrt", "pmos", 49.125)])
    starts = screen.nominal_starts("inv_chain", TYP, "nominal")
    assert starts[("sqrt", "pmos")] == 49.125
    assert screen.nominal_starts("inv_chain", TYP, "cold") == {}
    with pytest.raises(screen.ScreenError):
        screen.nominal_starts("inv_chain", TYP, "warm")


def test_a_missing_nominal_bracket_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(screen, "BUILD", tmp_path)
    write_qcrit(tmp_path, [nominal_row("double", "nmos", 48.75)])
    with pytest.raises(screen.ScreenError, match="no nominal bracket"):
        screen.nominal_starts("inv_chain", TYP, "nominal")


@pytest.fixture
def scripted_screen(tmp_path, monkeypatch, screen_netlist):
    """A screen whose runs are scripted: Qcrit = 40 + 6 E + 2 N, trial t05 fails."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(study, "measure_vth", lambda corner, folder: {"nmos": 0.45, "pmos": 0.44})
    monkeypatch.setattr(study, "make_setup", lambda path, corner, transistor, folder, signoff=False:
                        study.Setup(path, corner, str(screen_netlist), 0.0, False, 288e-12))
    failing = {"t05"}

    def find_qcrit(setup, shape, transistor, folder, failed_dir, start=1.0):
        levels = dict(setup.levels)
        if failed_dir.name in failing:
            failed_dir.mkdir(parents=True)
            (failed_dir / "strike.log").write_text("Error: scripted failure\n")
            raise ngspice.SimulationError(f"scripted failure (deck and log kept in {failed_dir})",
                                          failed_dir)
        value = 40 + 3 * levels["E"] + 1 * levels["N"]
        return qcrit.SearchResult(value, value - 0.0625, value, 11, ()), [0.5] * 11

    monkeypatch.setattr(study, "find_qcrit", find_qcrit)
    return failing


def test_a_failed_trial_stops_the_effects(tmp_path, scripted_screen):
    with pytest.raises(screen.ScreenError, match=r"1 of 32 trials failed.*t05.*kept in"):
        screen.run("inv_chain", TYP, 2, start="cold")
    out = tmp_path / "build" / "screen-cold" / "typ" / "inv_chain"
    assert "t05" in (out / "errors.txt").read_text()
    assert (out / "failed" / "t05" / "strike.log").read_text() == "Error: scripted failure\n"
    for name in ("effects.csv", "trials.csv", "normal.png", "comparison.csv"):
        assert not (out / name).exists()


def test_scripted_screen_gives_the_hand_effects(tmp_path, scripted_screen, monkeypatch):
    scripted_screen.clear()

    def strike(setup, pulse, transistor, folder, check_charge=True):
        levels = dict(setup.levels)
        value = 40 + 3 * levels["E"] + 1 * levels["N"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "strike.log").write_text("Warning: scripted\n" if levels["A"] < 0 else "")
        return pulse.charge * 1e15 > value, {"charge": pulse.charge, "charge_error": 0.001}

    monkeypatch.setattr(study, "strike", strike)
    out, summary = screen.run("inv_chain", TYP, 2, start="cold")
    rows = {row["label"]: row for row in csv.DictReader(open(out / "effects.csv"))}
    assert float(rows["E"]["effect_fc"]) == pytest.approx(6.0)
    assert float(rows["N"]["effect_fc"]) == pytest.approx(2.0)
    assert rows["E"]["rank"] == "1" and rows["N"]["rank"] == "2"
    assert float(rows["A"]["effect_fc"]) == 0.0
    assert summary["replay_misses"] == 0 and summary["replay_runs"] == 64
    assert summary["replay_logs_with_warning"] == summary["short_length_replays"] == 32
    bounds = {row["bound"]: row["qcrit_fc"] for row in csv.DictReader(open(out / "bounds.csv"))}
    assert float(bounds["all_high (t32)"]) == 44.0 and float(bounds["all_low (t16)"]) == 36.0
    trials = list(csv.DictReader(open(out / "trials.csv")))
    assert [row["trial"] for row in trials] == [f"t{index:02d}" for index in range(1, 33)]
    matrix = design_matrix.design()
    assert np.array_equal([[int(row[letter]) for letter in "ABCDEFGHIJKLMNO"] for row in trials],
                          matrix)


def test_a_replay_miss_stops_the_effects(tmp_path, scripted_screen, monkeypatch):
    scripted_screen.clear()

    def strike(setup, pulse, transistor, folder, check_charge=True):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "strike.log").write_text("")
        return True, {"charge": pulse.charge, "charge_error": 0.0}

    monkeypatch.setattr(study, "strike", strike)
    with pytest.raises(screen.ScreenError, match="replay missed"):
        screen.run("inv_chain", TYP, 2, start="cold")
    out = tmp_path / "build" / "screen-cold" / "typ" / "inv_chain"
    assert not (out / "effects.csv").exists()


def test_screen_report_of_a_scripted_screen(tmp_path, scripted_screen, monkeypatch):
    from tripscreen import report
    scripted_screen.clear()

    def strike(setup, pulse, transistor, folder, check_charge=True):
        levels = dict(setup.levels)
        value = 40 + 3 * levels["E"] + 1 * levels["N"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "strike.log").write_text("")
        return pulse.charge * 1e15 > value, {"charge": pulse.charge, "charge_error": 0.002}

    monkeypatch.setattr(study, "strike", strike)
    monkeypatch.setattr(screen, "BUILD", tmp_path / "build")
    write_qcrit(tmp_path / "build", [
        nominal_row("double", "nmos", 48.75), nominal_row("double", "pmos", 54.0),
        nominal_row("sqrt", "nmos", 44.8125), nominal_row("sqrt", "pmos", 49.125)])
    screen.run("inv_chain", TYP, 2, start="nominal")
    screen.run("inv_chain", TYP, 2, start="cold")
    out = tmp_path / "reports" / "screen_typ.md"
    out.parent.mkdir()
    text = report.screen_report("typ", ["inv_chain"], "make study", out).read_text()
    assert "| E | supply | +6.000 | 1 | 1.6 |" in text
    assert "| N | struck transistor | +2.000 | 2 | 1.8 |" in text
    assert "ranges from 36.0000 fC (t" in text and "to 44.0000 fC (t" in text
    assert "| all_high (t32) | 44.0 |" in text
    assert (out.parent / "screen_typ_inv_chain_normal.png").read_bytes()[:4] == b"\x89PNG"
