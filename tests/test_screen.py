import csv
import json
import math

import numpy as np
import pytest

from tripscreen.qcrit import design_matrix, effects, qcrit, screen, study
from tripscreen import kit, ngspice
from tripscreen.__main__ import main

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
        from tripscreen.qcrit.replay import QCRIT_FIELDS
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
    assert screen.nominal_starts("inv_chain", TYP, "warm") == starts
    with pytest.raises(screen.ScreenError):
        screen.nominal_starts("inv_chain", TYP, "hot")


def test_a_missing_nominal_bracket_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(screen, "BUILD", tmp_path)
    write_qcrit(tmp_path, [nominal_row("double", "nmos", 48.75)])
    with pytest.raises(screen.ScreenError, match="no nominal bracket"):
        screen.nominal_starts("inv_chain", TYP, "nominal")


# Half of each scripted effect (fC). Every column carries a little, so that Lenth's PSE is
# not zero.
SCRIPT = {"A": 0.05, "B": -0.04, "C": 0.03, "D": -0.02, "E": 3.0, "F": 0.06, "G": -0.07,
          "H": 0.01, "I": 0.08, "J": -0.09, "K": 0.11, "L": -0.12, "M": 0.13, "N": 1.0,
          "O": -0.015}


def scripted_qcrit(levels):
    return 40 + sum(half * levels[letter] for letter, half in SCRIPT.items())


@pytest.fixture
def scripted_screen(tmp_path, monkeypatch, screen_netlist):
    """A screen whose runs are scripted: Qcrit = 40 + 6 E + 2 N and a little more, t05 fails."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(study, "measure_vth", lambda corner, folder: {"nmos": 0.45, "pmos": 0.44})
    monkeypatch.setattr(study, "make_setup", lambda path, corner, transistor, folder, signoff=False:
                        study.Setup(path, corner, str(screen_netlist), 0.0, False, 288e-12))
    failing = {"t05"}

    def find_qcrit(setup, shape, transistor, folder, failed_dir, **search):
        levels = dict(setup.levels)
        if failed_dir.name in failing:
            failed_dir.mkdir(parents=True)
            (failed_dir / "strike.log").write_text("Error: scripted failure\n")
            raise ngspice.SimulationError(f"scripted failure (deck and log kept in {failed_dir})",
                                          failed_dir)
        value = scripted_qcrit(levels)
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
        value = scripted_qcrit(levels)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "strike.log").write_text("Warning: scripted\n" if levels["A"] < 0 else "")
        return pulse.charge * 1e15 > value, {"charge": pulse.charge, "charge_error": 0.001}

    monkeypatch.setattr(study, "strike", strike)
    out, summary = screen.run("inv_chain", TYP, 2, start="cold")
    rows = {row["label"]: row for row in csv.DictReader(open(out / "effects.csv"))}
    assert float(rows["E"]["effect_fc"]) == pytest.approx(6.0)
    assert float(rows["N"]["effect_fc"]) == pytest.approx(2.0)
    assert rows["E"]["rank"] == "1" and rows["N"]["rank"] == "2"
    assert float(rows["A"]["effect_fc"]) == pytest.approx(0.1)
    assert float(rows["O"]["effect_fc"]) == pytest.approx(-0.03)
    assert rows["E"]["stands_out"] == rows["N"]["stands_out"] == "SME"
    assert (out / "lenth.csv").is_file() and (out / "normal.png").is_file()
    assert summary["replay_misses"] == 0 and summary["replay_runs"] == 64
    assert summary["replay_logs_with_warning"] == summary["short_length_replays"] == 32
    bounds = {row["bound"]: row["qcrit_fc"] for row in csv.DictReader(open(out / "bounds.csv"))}
    assert float(bounds["all_high (t32)"]) == pytest.approx(40 + sum(SCRIPT.values()))
    assert float(bounds["all_low (t16)"]) == pytest.approx(40 - sum(SCRIPT.values()))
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
        value = scripted_qcrit(levels)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "strike.log").write_text("")
        return pulse.charge * 1e15 > value, {"charge": pulse.charge, "charge_error": 0.002}

    monkeypatch.setattr(study, "strike", strike)
    monkeypatch.setattr(screen, "BUILD", tmp_path / "build")
    write_qcrit(tmp_path / "build", [
        nominal_row("double", "nmos", 48.75), nominal_row("double", "pmos", 54.0),
        nominal_row("sqrt", "nmos", 44.8125), nominal_row("sqrt", "pmos", 49.125)])
    screen.run("inv_chain", TYP, 2, start="warm")
    screen.run("inv_chain", TYP, 2, start="cold")
    out = tmp_path / "reports" / "screen_typ.md"
    out.parent.mkdir()
    text = report.screen_report("typ", ["inv_chain"], "make study", out).read_text()
    assert "| E | supply | +6.000 (SME) | +0.1" in text and "(SME) | 1 | 1.6 |" in text
    assert "| N | struck transistor | +2.000 (SME) | +0.0" in text
    assert "ranges from 35.4450 fC (t29) to 44.5550 fC (t13)" in text
    assert "| all_high (t32) | 44.115 |" in text
    assert "No trial is more than 5 times above or below the median." in text
    assert (out.parent / "screen_typ_inv_chain_normal.png").read_bytes()[:4] == b"\x89PNG"


# warm brackets of the fold-over half

NOMINAL = {("double", "nmos"): nominal_row("double", "nmos", 45.5625),
           ("sqrt", "pmos"): nominal_row("sqrt", "pmos", 46.5625)}


@pytest.mark.parametrize("first, second", [(40.0, 52.5), (52.5, 40.0)])
def test_fold_guess_follows_its_mirror(first, second):
    # nominal Qcrit 45.625 (double, NMOS) and 46.625 (sqrt, PMOS), so 2 b0 = 92.25 fC
    own, other = NOMINAL[("double", "nmos")], NOMINAL[("sqrt", "pmos")]
    guesses = [screen.fold_start({"qcrit_fc": f"{value:.4f}"}, own, other)[1]["guess"]
               for value in (first, second)]
    assert guesses == [pytest.approx(92.25 - first), pytest.approx(92.25 - second)]
    assert screen.fold_start({"qcrit_fc": f"{first:.4f}"}, other, own)[1]["guess"] == \
        pytest.approx(92.25 - first)


def test_fold_guess_uses_both_nominals():
    assert screen.fold_guess(40.0, 45.0, 60.0) == 65.0
    assert screen.fold_guess(40.0, 60.0, 45.0) == 65.0
    assert screen.fold_guess(60.0, 45.0, 40.0) == 25.0


# guesses of 0.0078125 fC and 0.015625 fC lie either side of the floor and are exact in binary
@pytest.mark.parametrize("mirror_fc, kind", [(92.25 - 0.0078125, "nominal"),
                                             (92.25 - 0.015625, "fold"),
                                             (417.25, "nominal")])
def test_a_guess_at_or_below_the_floor_starts_at_the_nominal_bracket(mirror_fc, kind):
    own, other = NOMINAL[("double", "nmos")], NOMINAL[("sqrt", "pmos")]
    found, arguments = screen.fold_start({"qcrit_fc": repr(mirror_fc)}, own, other)
    assert found == kind
    if kind == "nominal":
        assert arguments == {"start": 45.5625}
    else:
        assert arguments["guess"] > qcrit.FLOOR


@pytest.fixture
def searched_screen(tmp_path, monkeypatch, screen_netlist):
    """Screen whose searches run qcrit.search on a scripted threshold and record their calls."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(screen, "BUILD", tmp_path / "build")
    monkeypatch.setattr(study, "measure_vth", lambda corner, folder: {"nmos": 0.45, "pmos": 0.44})
    monkeypatch.setattr(study, "make_setup", lambda path, corner, transistor, folder, signoff=False:
                        study.Setup(path, corner, str(screen_netlist), 0.0, False, 288e-12))
    write_qcrit(tmp_path / "build", [
        nominal_row("double", "nmos", 39.9375), nominal_row("double", "pmos", 41.9375),
        nominal_row("sqrt", "nmos", 38.0), nominal_row("sqrt", "pmos", 40.5)])
    calls = tmp_path / "calls"
    calls.mkdir()

    def find_qcrit(setup, shape, transistor, folder, failed_dir, **search):
        levels = dict(setup.levels)
        (calls / f"{failed_dir.name}.json").write_text(json.dumps(search))
        search.pop("runner", None)
        value = scripted_qcrit(levels)
        result = qcrit.search(lambda charge: charge >= value, **search)
        return result, [0.5] * result.runs

    monkeypatch.setattr(study, "find_qcrit", find_qcrit)
    return lambda: {item.stem: json.loads(item.read_text()) for item in calls.iterdir()}


def test_warm_screen_places_each_fold_at_its_mirror(tmp_path, searched_screen):
    named = screen.trials(design_matrix.design())
    bases = {transistor: study.make_setup("inv_chain", TYP, transistor, tmp_path)
             for transistor in study.TRANSISTORS}
    results = screen.search_trials("inv_chain", TYP, "warm", 2, bases, {"nmos": 0.45,
                                   "pmos": 0.44}, tmp_path / "failed")
    assert [row["trial"] for row in results] == [name for name, _ in named]
    nominal = {("double", "nmos"): 40.0, ("double", "pmos"): 42.0, ("sqrt", "nmos"): 38.0625,
               ("sqrt", "pmos"): 40.5625}
    for mirror, fold in zip(results[:16], results[16:]):
        assert mirror["start"] == "nominal" and fold["start"] == "fold"
        expected = (nominal[(fold["shape"], fold["transistor"])]
                    + nominal[(mirror["shape"], mirror["transistor"])]
                    - float(mirror["qcrit_fc"]))
        assert float(fold["start_fc"]) == pytest.approx(expected, abs=1e-4)
        call = searched_screen()[fold["trial"]]
        assert call == {"guess": pytest.approx(expected),
                        "half_width": pytest.approx(screen.FOLD_HALF_WIDTH * expected)}
    for row, (_, levels) in zip(results, named):
        value = scripted_qcrit(levels)
        assert value <= float(row["qcrit_fc"]) <= value + 0.1
    # the first half's values are unequal, so a fold placed at the wrong mirror would show
    assert len({row["qcrit_fc"] for row in results[:16]}) == 16


def test_warm_screen_passes_the_runner(tmp_path, searched_screen):
    bases = {transistor: study.make_setup("inv_chain", TYP, transistor, tmp_path)
             for transistor in study.TRANSISTORS}
    screen.search_trials("inv_chain", TYP, "warm", 2, bases, {"nmos": 0.45, "pmos": 0.44},
                         tmp_path / "failed", runner="fresh")
    calls = searched_screen()
    assert len(calls) == 32 and {call["runner"] for call in calls.values()} == {"fresh"}


def test_warm_screen_writes_the_start_of_each_trial(tmp_path, searched_screen, monkeypatch):
    def strike(setup, pulse, transistor, folder, check_charge=True):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "strike.log").write_text("")
        return pulse.charge * 1e15 >= scripted_qcrit(dict(setup.levels)), \
            {"charge": pulse.charge, "charge_error": 0.001}

    monkeypatch.setattr(study, "strike", strike)
    out, summary = screen.run("inv_chain", TYP, 2, start="warm")
    assert out == tmp_path / "build" / "screen" / "typ" / "inv_chain"
    rows = list(csv.DictReader(open(out / "trials.csv")))
    assert [row["start"] for row in rows] == ["nominal"] * 16 + ["fold"] * 16
    assert summary["start"] == "warm" and summary["replay_misses"] == 0


def test_a_failed_first_half_trial_stops_the_fold_over_half(tmp_path, searched_screen,
                                                             monkeypatch):
    searched = study.find_qcrit

    def find_qcrit(setup, shape, transistor, folder, failed_dir, **search):
        if failed_dir.name == "t05":
            raise ngspice.SimulationError("scripted failure", failed_dir)
        return searched(setup, shape, transistor, folder, failed_dir, **search)

    monkeypatch.setattr(study, "find_qcrit", find_qcrit)
    with pytest.raises(screen.ScreenError, match=r"1 of 32 trials failed \(the 16 fold-over "
                       r"trials were not run\).*t05"):
        screen.run("inv_chain", TYP, 2, start="warm")
    assert max(searched_screen()) == "t16"


def test_a_warm_screen_without_the_nominal_table_fails(tmp_path, searched_screen):
    (tmp_path / "build" / "qcrit" / "typ.csv").unlink()
    with pytest.raises(study.StrikeError, match="no Qcrit table"):
        screen.run("inv_chain", TYP, 2, start="warm")
    assert searched_screen() == {}


# effects of a finished screen

def case_rows(cases, **qcrit):
    with open(cases / "screen_trials_outlier.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    for row in rows:
        row["qcrit_fc"] = qcrit.get(row["trial"], row["qcrit_fc"])
    return rows


def write_trials(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "trials.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(rows[0]) if rows else screen.TRIAL_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return folder


def test_effects_subcommand_on_the_build_folder(tmp_path, cases, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    folder = write_trials(tmp_path / "build" / "screen" / "typ" / "nand_nor", case_rows(cases))
    assert main(["effects", "--path", "nand_nor", "--corner", "typ"]) == 0
    printed = capsys.readouterr().out
    assert "Qcrit (fC): PSE 34.5, ME 88.69, SME 180; beyond ME: none" in printed
    assert "outlier t28: 417.2500 fC, 6.64 times the median of 62.8000 fC" in printed
    for name in screen.ANALYSIS:
        assert (folder / name).is_file()
    assert not (tmp_path / "build" / "screen-cold").exists()

    rows = {row["label"]: row for row in csv.DictReader(open(folder / "effects.csv"))}
    assert float(rows["N"]["effect_fc"]) == -34.5 and rows["N"]["rank"] == "1"
    assert float(rows["E"]["effect_fc"]) == 1.5 and rows["E"]["rank"] == "15"
    margins = {row["response"]: row for row in csv.DictReader(open(folder / "lenth.csv"))}
    assert float(margins["qcrit_fc"]["pse"]) == pytest.approx(34.5)
    assert float(margins["qcrit_fc"]["me"]) == pytest.approx(2.570582 * 34.5, rel=1e-6)

    # bounds and the paper, as the screen writes them
    table = {row["trial"]: row["qcrit_fc"] for row in case_rows(cases)}
    bounds = list(csv.DictReader(open(folder / "bounds.csv")))
    assert [(row["bound"], float(row["qcrit_fc"])) for row in bounds[:2]] == \
        [("all_high (t32)", float(table["t32"])), ("all_low (t16)", float(table["t16"]))]
    ratio = math.exp((float(table["t32"]) - float(table["t16"])) / 10)
    assert [row["ser_ratio"] for row in bounds if row["collection_fc"] == "10"] == \
        [f"{ratio:.4g}"]
    cells = {row["cell"] for row in csv.DictReader(open(folder / "comparison.csv"))}
    assert cells == {"NAND2", "NOR2"}


def test_effects_subcommand_on_a_folder_named_by_out(tmp_path, cases, capsys):
    folder = write_trials(tmp_path / "copy", case_rows(cases, t28="57.2500"))
    assert main(["effects", "--path", "nand_nor", "--out", str(folder)]) == 0
    printed = capsys.readouterr().out
    assert "Qcrit (fC): PSE 0.975, ME 2.506, SME 5.088; beyond ME: E (SME), J (ME), N (SME)" \
        in printed
    assert "outlier" not in printed
    assert (folder / "normal.png").read_bytes()[:4] == b"\x89PNG"


def test_effects_subcommand_without_trials_fails(tmp_path, capsys):
    assert main(["effects", "--path", "nand_nor", "--out", str(tmp_path)]) == 1
    assert "error: no trials table" in capsys.readouterr().err


def test_effects_subcommand_of_an_unknown_path_fails(tmp_path, cases, capsys):
    folder = write_trials(tmp_path / "copy", case_rows(cases))
    assert main(["effects", "--path", "nand", "--out", str(folder)]) == 1
    assert "no paper cells for path 'nand'" in capsys.readouterr().err


def garbled(rows, kind):
    rows = [dict(row) for row in rows]
    if kind == "short":
        return rows[:31]
    if kind == "swapped":
        rows[3], rows[4] = rows[4], rows[3]
        return rows
    if kind == "renamed":
        rows[0]["trial"] = "t1"
        return rows
    if kind == "level":
        rows[27]["E"] = str(-int(rows[27]["E"]))
        return rows
    if kind == "no level":
        return [{key: value for key, value in row.items() if key != "O"} for row in rows]
    if kind == "word level":
        rows[5]["C"] = "high"
        return rows
    rows[9]["qcrit_fc"] = {"word": "51.3x", "empty": "", "nan": "nan", "inf": "inf"}[kind]
    return rows


@pytest.mark.parametrize("kind", ["short", "swapped", "renamed", "level", "no level",
                                  "word level", "word", "empty", "nan", "inf"])
def test_a_garbled_trials_table_fails(tmp_path, cases, kind):
    folder = write_trials(tmp_path / "copy", garbled(case_rows(cases), kind))
    with pytest.raises(screen.ScreenError):
        screen.analyse("nand_nor", "typ", folder)
    assert not (folder / "effects.csv").exists()


@pytest.mark.parametrize("value", ["0", "-12.5"])
def test_a_qcrit_that_is_not_positive_leaves_no_stale_effects(tmp_path, cases, value):
    folder = write_trials(tmp_path / "copy", case_rows(cases))
    screen.analyse("nand_nor", "typ", folder)
    write_trials(folder, case_rows(cases, t09=value))
    with pytest.raises(effects.EffectsError, match="t09|trial 9"):
        screen.analyse("nand_nor", "typ", folder)
    for name in screen.ANALYSIS:
        assert not (folder / name).exists()


def test_effects_subcommand_repeats_what_the_screen_wrote(tmp_path, scripted_screen,
                                                          monkeypatch):
    scripted_screen.clear()

    def strike(setup, pulse, transistor, folder, check_charge=True):
        value = scripted_qcrit(dict(setup.levels))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "strike.log").write_text("")
        return pulse.charge * 1e15 > value, {"charge": pulse.charge, "charge_error": 0.001}

    monkeypatch.setattr(study, "strike", strike)
    out, _ = screen.run("inv_chain", TYP, 2, start="cold")
    names = ("effects.csv", "lenth.csv", "comparison.csv", "bounds.csv")
    written = {name: (out / name).read_bytes() for name in names}
    assert main(["effects", "--path", "inv_chain", "--start", "cold"]) == 0
    assert {name: (out / name).read_bytes() for name in names} == written
