import csv
import json

import pytest

from tripscreen import kit, report
from tripscreen.qcrit import qcrit, screen, study
from tripscreen.__main__ import main
from tripscreen.qcrit.replay import QCRIT_FIELDS

TYP = kit.corner("typ")
PATHS = ("inv_chain", "nand_nor")
SHAPES_AND_TRANSISTORS = [(shape, transistor) for shape in study.SHAPES
                          for transistor in study.TRANSISTORS]


def write_qcrit(build, corner, value):
    """A nominal table; value is a number, raised by 1 fC a row, or a function of the levels."""
    table = build / "qcrit" / f"{corner}.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, QCRIT_FIELDS)
        writer.writeheader()
        for index, (path, (shape, transistor)) in enumerate(
                (path, pair) for path in PATHS for pair in SHAPES_AND_TRANSISTORS):
            qcrit_fc = value(study.nominal_levels(shape, transistor)) if callable(value) \
                else value + index
            writer.writerow({"path": path, "corner": corner, "shape": shape,
                             "transistor": transistor, "input_level": "0", "output_high": "0",
                             "qcrit_fc": f"{qcrit_fc:.4f}", "low_fc": f"{qcrit_fc - 0.0625:.4f}",
                             "high_fc": f"{qcrit_fc:.4f}", "runs": "16",
                             "seconds_per_run": "0.5"})
    return table


# warm starts at slow and fast

@pytest.fixture
def scripted_corners(tmp_path, monkeypatch, screen_netlist):
    """Nominal searches on scripted thresholds, each recording its search arguments."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(study, "make_setup", lambda path, corner, transistor, folder,
                        netlist=None: study.Setup(path, corner, str(screen_netlist), 0.0, False,
                                                  288e-12))
    calls = tmp_path / "calls"
    calls.mkdir()

    def find_qcrit(setup, shape, transistor, folder, failed_dir, **search):
        (calls / f"{failed_dir.name}.json").write_text(json.dumps(search))
        threshold = 30.0 + len(shape) + 2 * len(transistor)
        result = qcrit.search(lambda charge: charge >= threshold, **search)
        return result, [0.5] * result.runs

    monkeypatch.setattr(study, "find_qcrit", find_qcrit)
    return lambda: {item.stem: json.loads(item.read_text()) for item in calls.iterdir()}


def test_slow_starts_from_the_typ_value(tmp_path, scripted_corners):
    write_qcrit(tmp_path / "build", "typ", 40.0)
    assert main(["qcrit", "--corner", "slow", "--path", "inv_chain", "--jobs", "2"]) == 0
    calls = scripted_corners()
    assert calls["inv_chain_double_nmos"] == {
        "guess": 40.0, "half_width": pytest.approx(40.0 * 0.15)}
    assert calls["inv_chain_sqrt_pmos"]["guess"] == 43.0
    rows = list(csv.DictReader(open(tmp_path / "build" / "qcrit" / "slow.csv")))
    assert len(rows) == 4
    for row in rows:
        threshold = 30.0 + len(row["shape"]) + 2 * len(row["transistor"])
        assert threshold <= float(row["qcrit_fc"]) <= threshold + 0.1


def test_typ_and_a_cold_start_search_from_one_fc(tmp_path, scripted_corners):
    assert main(["qcrit", "--corner", "typ", "--path", "inv_chain", "--jobs", "2"]) == 0
    assert main(["qcrit", "--corner", "fast", "--path", "inv_chain", "--start", "cold",
                 "--jobs", "2"]) == 0
    assert set(json.dumps(call) for call in scripted_corners().values()) == {"{}"}


def test_a_warm_start_without_the_typ_table_fails(tmp_path, scripted_corners, capsys):
    assert main(["qcrit", "--corner", "fast", "--path", "inv_chain", "--jobs", "2"]) == 1
    assert "no Qcrit table build/qcrit/typ.csv" in capsys.readouterr().err
    assert scripted_corners() == {}
    assert not (tmp_path / "build" / "qcrit" / "fast.csv").exists()


def test_a_warm_start_with_a_path_missing_at_typ_fails(tmp_path, scripted_corners, capsys):
    write_qcrit(tmp_path / "build", "typ", 40.0)
    assert main(["qcrit", "--corner", "slow", "--path", "xor_path", "--jobs", "2"]) == 1
    assert "no Qcrit of xor_path double nmos" in capsys.readouterr().err


def test_a_warm_start_at_typ_fails(tmp_path, scripted_corners, capsys):
    write_qcrit(tmp_path / "build", "typ", 40.0)
    assert main(["qcrit", "--corner", "typ", "--start", "warm", "--jobs", "2"]) == 1
    assert "no other corner" in capsys.readouterr().err


# the bench

SLOPES = {"E": 6.0, "N": 2.0, "B": -1.5, "I": 1.25, "J": -0.75}


def scripted_value(levels):
    return 45.0 + sum(half * levels.get(letter, 0) for letter, half in SLOPES.items())


@pytest.fixture
def scripted_bench(tmp_path, monkeypatch, screen_netlist):
    """Searches on scripted thresholds; skew moves the warm ones' values by that many fC."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(screen, "BUILD", tmp_path / "build")
    monkeypatch.setattr(study, "measure_vth", lambda corner, folder: {"nmos": 0.45, "pmos": 0.44})
    monkeypatch.setattr(study, "make_setup", lambda path, corner, transistor, folder, signoff=False:
                        study.Setup(path, corner, str(screen_netlist), 0.0, False, 288e-12))
    write_qcrit(tmp_path / "build", "typ", scripted_value)
    runners = tmp_path / "runners"
    runners.mkdir()
    skew = {"fc": 0.0}

    def find_qcrit(setup, shape, transistor, folder, failed_dir, runner="session", **search):
        way = failed_dir.parent.parent.name
        (runners / f"{way}_{failed_dir.name}").write_text(runner)
        threshold = scripted_value(dict(setup.levels))
        if runner == "session":
            threshold += skew["fc"]
        result = qcrit.search(lambda charge: charge >= threshold, **search)
        return result, [0.25 if runner == "session" else 0.5] * result.runs

    monkeypatch.setattr(study, "find_qcrit", find_qcrit)
    return skew, runners


def test_bench_runs_the_three_starts(tmp_path, scripted_bench, capsys):
    _, runners = scripted_bench
    assert main(["bench-search", "--path", "inv_chain", "--corner", "typ", "--jobs", "2"]) == 0
    table = tmp_path / "build" / "bench" / "search_typ_inv_chain.csv"
    rows = {row["start"]: row for row in csv.DictReader(open(table))}
    assert list(rows) == ["cold", "nominal", "warm"]
    assert [rows[start]["runner"] for start in rows] == ["fresh", "fresh", "session"]
    assert rows["warm"]["half_width"] == f"{screen.FOLD_HALF_WIDTH:g}"
    assert all(rows[start]["trials"] == "32" for start in rows)
    assert all(float(rows[start]["largest_difference_fc"]) < 0.1 for start in rows)
    assert float(rows["warm"]["runs_per_qcrit"]) < float(rows["nominal"]["runs_per_qcrit"]) \
        < float(rows["cold"]["runs_per_qcrit"])
    recorded = {item.name: item.read_text() for item in runners.iterdir()}
    assert len(recorded) == 96
    assert {value for name, value in recorded.items() if name.startswith("warm")} == {"session"}
    assert {value for name, value in recorded.items() if not name.startswith("warm")} == \
        {"fresh"}

    trials = list(csv.DictReader(open(table.with_name("search_typ_inv_chain_trials.csv"))))
    assert [row["warm_start"] for row in trials] == ["nominal"] * 16 + ["fold"] * 16
    assert [row["cold_start_fc"] for row in trials] == ["1.0000"] * 32
    printed = capsys.readouterr().out
    assert "warm     session" in printed and "at most 0.0" in printed


def test_bench_fails_when_the_starts_differ_by_more_than_a_bracket(tmp_path, scripted_bench,
                                                                   capsys):
    skew, _ = scripted_bench
    skew["fc"] = 0.15
    assert main(["bench-search", "--path", "inv_chain", "--jobs", "2"]) == 1
    assert "more than one bracket of 0.1 fC" in capsys.readouterr().err
    rows = {row["start"]: row for row in csv.DictReader(
        open(tmp_path / "build" / "bench" / "search_typ_inv_chain.csv"))}
    assert float(rows["warm"]["largest_difference_fc"]) > 0.1
    assert float(rows["cold"]["largest_difference_fc"]) > 0.1


def test_bench_with_a_fresh_warm_runner(tmp_path, scripted_bench):
    _, runners = scripted_bench
    assert main(["bench-search", "--path", "inv_chain", "--warm-runner", "fresh",
                 "--half-width", "0.2", "--jobs", "2"]) == 0
    assert {item.read_text() for item in runners.iterdir()} == {"fresh"}
    rows = {row["start"]: row for row in csv.DictReader(
        open(tmp_path / "build" / "bench" / "search_typ_inv_chain.csv"))}
    assert rows["warm"]["half_width"] == "0.2"


def test_bench_without_the_nominal_table_fails(tmp_path, scripted_bench, capsys):
    (tmp_path / "build" / "qcrit" / "typ.csv").unlink()
    assert main(["bench-search", "--path", "inv_chain", "--jobs", "2"]) == 1
    assert "no Qcrit table" in capsys.readouterr().err
    assert not (tmp_path / "build" / "bench" / "search_typ_inv_chain.csv").exists()


# reports/search.md

def test_search_report_of_a_scripted_bench(tmp_path, scripted_bench):
    assert main(["bench-search", "--path", "inv_chain", "--jobs", "2"]) == 0
    text = report.search_report("typ", "inv_chain", "python -m tripscreen bench-search",
                                tmp_path / "build" / "bench")
    assert "Made by `python -m tripscreen bench-search` at commit" in text
    assert "| from 1 fC | fresh |" in text and "| warm brackets | session |" in text
    assert "within one bracket of 0.1 fC" in text
    assert "fell back to the nominal bracket" in text
    for width in report.HALF_WIDTHS:
        assert f"| {100 * width:g}% | " in text
    # the scripted response is linear, so every fold guess is exact to a bracket
    assert "Of the 16 fold-over guesses, 16 lay within" in text


def test_search_report_of_a_wider_spread_says_so(tmp_path, scripted_bench):
    skew, _ = scripted_bench
    skew["fc"] = 0.15
    assert main(["bench-search", "--path", "inv_chain", "--jobs", "2"]) == 1
    text = report.search_report("typ", "inv_chain", "make bench", tmp_path / "build" / "bench")
    assert "more than one bracket of 0.1 fC" in text


@pytest.mark.parametrize("damage", ["missing", "no warm row", "short trials", "word"])
def test_search_report_of_a_missing_or_garbled_bench_fails(tmp_path, scripted_bench, damage):
    assert main(["bench-search", "--path", "inv_chain", "--jobs", "2"]) == 0
    bench = tmp_path / "build" / "bench"
    table, trials = bench / "search_typ_inv_chain.csv", bench / "search_typ_inv_chain_trials.csv"
    if damage == "missing":
        trials.unlink()
    elif damage == "no warm row":
        table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    elif damage == "short trials":
        trials.write_text("\n".join(trials.read_text().splitlines()[:-1]) + "\n")
    else:
        rows = list(csv.DictReader(open(trials)))
        rows[3]["warm_qcrit_fc"] = "45.1x"
        with open(trials, "w", newline="") as handle:
            writer = csv.DictWriter(handle, list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    with pytest.raises(SystemExit):
        report.search_report("typ", "inv_chain", "make bench", bench)


def test_search_report_subcommand_writes_the_file(tmp_path, scripted_bench):
    assert main(["bench-search", "--path", "inv_chain", "--jobs", "2"]) == 0
    out = tmp_path / "search.md"
    report.main(["search", "--corner", "typ", "--path", "inv_chain", "--command",
                 "python -m tripscreen bench-search --path inv_chain --corner typ",
                 "--out", str(out)])
    assert out.read_text().startswith("# Qcrit search with warm brackets")
