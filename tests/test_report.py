import pytest

from tripscreen import report, study
from tripscreen.replay import QCRIT_FIELDS as CSV_FIELDS, read_qcrit
from tripscreen.replay import FIELDS as REPLAY_FIELDS, write_table

ROW = {"path": "inv_chain", "corner": "typ", "shape": "double", "transistor": "nmos",
       "input_level": "0", "output_high": "0", "qcrit_fc": "48.8125", "low_fc": "48.7500",
       "high_fc": "48.8125", "runs": "16", "seconds_per_run": "0.800"}


def write(path, fields, rows):
    return write_table(rows, fields, path)


def replayed(miss_below, miss_above):
    common = {"path": "inv_chain", "shape": "double", "transistor": "nmos",
              "qcrit_fc": "48.8125", "flipped": "0", "injected_fc": "0",
              "charge_error_pct": "0.03"}
    return [dict(common, side="below", charge_fc="48.6125", miss=str(miss_below)),
            dict(common, side="above", charge_fc="49.0125", miss=str(miss_above))]


@pytest.mark.parametrize("misses, verdict", [((0, 0), "| held |"), ((1, 0), "| MISSED |"),
                                             ((0, 1), "| MISSED |")])
def test_report_marks_each_replay(tmp_path, misses, verdict):
    qcrit = write(tmp_path / "q.csv", CSV_FIELDS, [ROW])
    replays = write(tmp_path / "r.csv", REPLAY_FIELDS, replayed(*misses))
    text = report.qcrit_report("typ", qcrit, replays, "make study")
    assert verdict in text
    assert "| 48.8125 | 48.7500 to 48.8125 | 16 |" in text


def test_report_without_replay_fails(tmp_path):
    qcrit = write(tmp_path / "q.csv", CSV_FIELDS, [ROW])
    with pytest.raises(SystemExit):
        report.qcrit_report("typ", qcrit, tmp_path / "none.csv", "make study")


def test_qcrit_table_reads(tmp_path):
    rows = read_qcrit(write(tmp_path / "q.csv", CSV_FIELDS, [ROW]))
    assert rows[0]["qcrit_fc"] == "48.8125"


@pytest.mark.parametrize("rows", [[], [dict(ROW, qcrit_fc="")], [dict(ROW, runs="")]])
def test_qcrit_table_with_holes_fails(tmp_path, rows):
    with pytest.raises(study.StrikeError):
        read_qcrit(write(tmp_path / "q.csv", CSV_FIELDS, rows))


def test_qcrit_table_with_garbled_value_fails(tmp_path):
    with pytest.raises(study.StrikeError, match="not a number"):
        read_qcrit(write(tmp_path / "q.csv", CSV_FIELDS, [dict(ROW, qcrit_fc="48.8x")]))


def test_missing_qcrit_table_fails(tmp_path):
    with pytest.raises(study.StrikeError, match="no Qcrit table"):
        read_qcrit(tmp_path / "none.csv")


def corner_tables(folder, corners, miss_at=None):
    for name in corners:
        write_table([dict(ROW, corner=name, qcrit_fc=f"{40 + len(name)}.0625")], CSV_FIELDS,
                    folder / "build" / "qcrit" / f"{name}.csv")
        write_table(replayed(int(name == miss_at), 0), REPLAY_FIELDS,
                    folder / "build" / "replay" / f"{name}.csv")


def test_corners_report_puts_each_corner_in_its_column(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corner_tables(tmp_path, ("typ", "slow", "fast"), miss_at="slow")
    text = report.corners_report("make study")
    assert "| inv_chain | double | NMOS | 43.0625 | 44.0625 MISSED | 44.0625 |" in text
    assert "typ (mos_tt, 1.20 V, 25 °C) | slow (mos_ss, 1.08 V, 125 °C)" in text


def test_corners_report_without_a_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    corner_tables(tmp_path, ("typ", "slow"))
    with pytest.raises(SystemExit):
        report.corners_report("make study")
