import csv
import json
import math
import shutil

import pytest

from tripscreen import kit, report
from tripscreen.timing import delays
from tripscreen.qcrit import study
from tripscreen.__main__ import main
from tripscreen.qcrit.replay import QCRIT_FIELDS as CSV_FIELDS, read_qcrit
from tripscreen.qcrit.replay import FIELDS as REPLAY_FIELDS, write_table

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


# screen report from a finished screen's trials

SUMMARY = {"path": "nand_nor", "corner": "typ", "start": "nominal", "jobs": 6, "trials": 32,
           "runs": 448, "runs_per_qcrit": 14.0, "search_seconds": 120.4, "replay_runs": 64,
           "replay_seconds": 30.2, "replay_misses": 0, "charge_error_pct": 0.03,
           "replay_logs_with_warning": 0, "short_length_replays": 32, "vth_nmos": 0.4583,
           "vth_pmos": 0.441}


def screen_build(folder, cases, t28=None):
    """build/screen and build/screen-cold of nand_nor, both holding the committed trials."""
    with open(cases / "screen_trials_outlier.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    if t28:
        rows[27]["qcrit_fc"] = t28
    for start in ("screen", "screen-cold"):
        path_folder = folder / "build" / start / "typ" / "nand_nor"
        write_table(rows, list(rows[0]), path_folder / "trials.csv")
        (path_folder / "summary.json").write_text(json.dumps(SUMMARY))
    assert main(["effects", "--path", "nand_nor", "--corner", "typ"]) == 0
    probe = folder / "build" / "screen" / "typ" / "nand_nor" / "probe"
    probe.mkdir()
    shutil.copy(cases / "probe_t28.csv", probe / "t28.csv")
    return rows


def hand_ln_effect(rows, letter):
    high = sum(math.log(float(row["qcrit_fc"])) for row in rows if row[letter] == "1")
    low = sum(math.log(float(row["qcrit_fc"])) for row in rows if row[letter] == "-1")
    return (high - low) / 16


def screen_text(folder):
    out = folder / "reports" / "screen_typ.md"
    out.parent.mkdir()
    return report.screen_report("typ", ["nand_nor"], "make study", out).read_text()


def test_screen_report_names_the_outlier_with_its_levels(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    rows = screen_build(tmp_path, cases)
    text = screen_text(tmp_path)

    # t28 is + - + - - + + - + + + - - - - over A to O
    assert "One trial is more than 5 times above or below the median of 62.8000 fC:" in text
    assert "| Trial | Qcrit (fC) | Times the median | A | B | C |" in text
    levels = " | ".join("+-+--++-+++----").replace("-", "−")
    assert f"| t28 | 417.2500 | 6.64 | {levels} |" in text
    assert "No trial is more than" not in text

    # every Qcrit effect is its planted value plus 22.5 fC times t28's level
    assert "| Qcrit (fC) | 34.500 | 88.685 | 180.043 | none | none |" in text
    assert f"| E | supply | +1.500 | {hand_ln_effect(rows, 'E'):+.4f} | 15 | 1.6 |" in text
    assert f"| N | struck transistor | -34.500 | {hand_ln_effect(rows, 'N'):+.4f} | 1 | 1.8 |" \
        in text
    assert f"| O | none | -22.600 | {hand_ln_effect(rows, 'O'):+.4f} | 10 |" in text
    section = text.split("## nand_nor")[1]
    assert "(ME)" not in section and "(SME)" not in section
    assert "| ln(Qcrit) |" in text

    # the rest of the section as before
    assert "Trial Qcrit ranges from 37.9500 fC (t" in text and "to 417.2500 fC (t28)" in text
    assert "| Chain | Effect (fC) | Pairs |" in text
    assert "| all_high (t32) |" in text
    assert "ME = t(0.975; 5) PSE = 2.571 PSE" in text
    assert "SME = t(γ; 5) PSE = 5.219 PSE" in text
    assert (tmp_path / "reports" / "screen_typ_nand_nor_normal.png").read_bytes()[:4] == b"\x89PNG"


def test_screen_report_gives_what_the_probe_of_the_outlier_shows(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    screen_build(tmp_path, cases)
    text = screen_text(tmp_path)
    assert "t28 was run again at the path median (62.8 fC) and 0.2 fC below and above its " \
        "Qcrit by `python -m tripscreen.qcrit.probe --path nand_nor --corner typ --outliers`" in text
    assert "| Node | Rest (V) | 62.8 fC | 417.05 fC | 417.45 fC |" in text
    assert "| struck | 1.080 | -0.900 V, 250 ps | -1.100 V, 330 ps | -1.101 V, 330 ps |" in text
    assert ("At the median charge the struck node reaches -0.90 V and stays past half for "
            "250 ps, but the upset fades along the path: nn_stage3_Y reaches only 0.82 V and "
            "the output 0.005 V. From the median to 417.05 fC the charge grows 6.6 times, while "
            "the struck node's extreme moves only from -0.90 V to -1.10 V and its time past "
            "half from 250 ps to 330 ps") in text


def probe_case(folder, cases, edit):
    rows = list(csv.DictReader(open(cases / "probe_t28.csv")))
    rows = edit(rows)
    write_table(rows, list(rows[0]), folder / "build" / "screen" / "typ" / "nand_nor" / "probe"
                / "t28.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:8], "three charges with every node"),
    (lambda rows: rows[:-1], "three charges with every node"),
    (lambda rows: rows[1:4] + rows[:1] + rows[4:], "struck first"),
    (lambda rows: [dict(row, flipped="1") if row["charge_fc"] == "417.05" else row
                   for row in rows], "do not hold and flip"),
    (lambda rows: [dict(row, flipped="0") if row["charge_fc"] == "417.45" else row
                   for row in rows], "do not hold and flip"),
])
def test_screen_report_with_a_garbled_probe_fails(tmp_path, cases, monkeypatch, edit, message):
    monkeypatch.chdir(tmp_path)
    screen_build(tmp_path, cases)
    probe_case(tmp_path, cases, edit)
    with pytest.raises(SystemExit, match=message):
        screen_text(tmp_path)


def test_screen_report_without_the_probe_of_an_outlier_fails(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    screen_build(tmp_path, cases)
    (tmp_path / "build" / "screen" / "typ" / "nand_nor" / "probe" / "t28.csv").unlink()
    with pytest.raises(SystemExit, match="python -m tripscreen.qcrit.probe --path nand_nor --corner "
                                         "typ --outliers"):
        screen_text(tmp_path)


def test_screen_report_of_an_outlier_that_flips_at_the_median(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    screen_build(tmp_path, cases)
    probe_case(tmp_path, cases, lambda rows: [dict(row, flipped="1") if row["charge_fc"] == "62.8"
                                              else row for row in rows])
    text = screen_text(tmp_path)
    assert "At the median charge the output already flips." in text
    assert "fades along the path" not in text


def test_screen_report_marks_effects_beyond_me_and_sme(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    rows = screen_build(tmp_path, cases, t28="57.2500")
    text = screen_text(tmp_path)

    # planted effects: PSE 0.975, ME 2.506, SME 5.088 (hand calculation in test_effects)
    assert "No trial is more than 5 times above or below the median." in text
    assert "| Qcrit (fC) | 0.975 | 2.506 | 5.088 | E J N | E N |" in text
    assert f"| E | supply | +24.000 (SME) | {hand_ln_effect(rows, 'E'):+.4f} (SME) | 1 | 1.6 |" \
        in text
    assert f"| J | pulse shape | +4.000 (ME) | {hand_ln_effect(rows, 'J'):+.4f} (ME) | 3 |" in text
    assert f"| A | channel length | +1.200 | {hand_ln_effect(rows, 'A'):+.4f} | 5 |" in text
    line = next(line for line in text.splitlines() if line.startswith("| ln(Qcrit) |"))
    assert line.endswith("| E J N | E N |")


def test_screen_report_of_an_older_effects_table_fails(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    screen_build(tmp_path, cases)
    table = tmp_path / "build" / "screen" / "typ" / "nand_nor" / "effects.csv"
    fields = ["label", "kind", "effect_fc", "rank", "pairs"]
    rows = [{field: row[field] for field in fields} for row in csv.DictReader(open(table))]
    write_table(rows, fields, table)
    with pytest.raises(SystemExit, match="no ln\\(Qcrit\\) effects"):
        screen_text(tmp_path)


def test_screen_report_without_margins_fails(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    screen_build(tmp_path, cases)
    (tmp_path / "build" / "screen" / "typ" / "nand_nor" / "lenth.csv").unlink()
    with pytest.raises(SystemExit, match="lenth.csv"):
        screen_text(tmp_path)


def test_screen_report_with_a_qcrit_that_is_not_positive_fails(tmp_path, cases, monkeypatch):
    monkeypatch.chdir(tmp_path)
    screen_build(tmp_path, cases)
    table = tmp_path / "build" / "screen" / "typ" / "nand_nor" / "trials.csv"
    rows = list(csv.DictReader(open(table)))
    rows[4]["qcrit_fc"] = "0.0000"
    write_table(rows, list(rows[0]), table)
    with pytest.raises(SystemExit, match="t05"):
        screen_text(tmp_path)


# second level both ways

def second_level_tables(folder, lumped, real):
    shapes = [("double", "nmos"), ("double", "pmos"), ("sqrt", "nmos"), ("sqrt", "pmos")]
    for name, values in (("lumped.csv", lumped), ("real.csv", real)):
        rows = [dict(ROW, shape=shape, transistor=transistor, qcrit_fc=f"{value:.4f}")
                for (shape, transistor), value in zip(shapes, values)]
        write(folder / name, CSV_FIELDS, rows)
    return folder / "lumped.csv", folder / "real.csv"


@pytest.mark.parametrize("real, within", [(45.65, True), (45.85, True), (45.6375, False),
                                          (45.8625, False)])
def test_second_level_pair_just_inside_and_past_one_bracket(tmp_path, real, within):
    lumped, real_csv = second_level_tables(tmp_path, [45.75, 51.0, 42.0, 46.0],
                                           [real, 51.0, 42.0, 46.0])
    pairs = report.second_level_pairs(lumped, real_csv)
    assert [pair["within"] for pair in pairs] == [within, True, True, True]
    assert pairs[0]["difference_fc"] == pytest.approx(45.75 - real)


def write_pending(folder, rows):
    path = folder / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


@pytest.mark.parametrize("values", [[45.75, 51.3125, 42.0625, 46.8125],
                                    [45.3750, 51.0, 41.625, 46.4375]])
def test_second_level_miss_needs_its_row_with_the_largest_difference(tmp_path, values):
    # the same misses with lumped and real swapped: the row carries the signed largest one
    other = [45.3750, 51.0, 41.625, 46.4375] if values[0] == 45.75 else \
        [45.75, 51.3125, 42.0625, 46.8125]
    pairs = report.second_level_pairs(*second_level_tables(tmp_path, values, other))
    figure = "+0.44 fC" if values[0] == 45.75 else "-0.44 fC"
    key = "brief:second_level:inv_chain/typ"
    with pytest.raises(SystemExit, match="is not in"):
        report.check_second_level(pairs, write_pending(tmp_path, []))
    with pytest.raises(SystemExit, match="must carry the measured figure, [+-]0.44 fC"):
        report.check_second_level(pairs, write_pending(tmp_path, [f"{key}  off by 0.37 fC"]))
    report.check_second_level(pairs, write_pending(tmp_path, [f"{key}  off by {figure}"]))


def test_second_level_row_without_a_miss_fails(tmp_path):
    pairs = report.second_level_pairs(*second_level_tables(tmp_path, [45.75, 51.0, 42.0, 46.0],
                                                           [45.70, 51.0, 42.0, 46.0]))
    report.check_second_level(pairs, write_pending(tmp_path, []))
    with pytest.raises(SystemExit, match="is pending but its figure is met"):
        report.check_second_level(pairs, write_pending(
            tmp_path, ["brief:second_level:inv_chain/typ  off by +0.05 fC"]))


def test_second_level_without_the_real_searches_fails(tmp_path):
    lumped, real = second_level_tables(tmp_path, [45.75, 51.0, 42.0, 46.0], [45.7, 51.0, 42.0])
    with pytest.raises(SystemExit, match="do not hold the same inv_chain searches"):
        report.second_level_pairs(lumped, real)


def path_figures(*errors):
    return {name: {"path": {"error_pct": error}} for name, error in zip(("typ", "slow", "fast"),
                                                                         errors)}


@pytest.mark.parametrize("first, second, best", [
    ((-3.5, -2.8, -6.0), (-6.8, 5.2, -7.9), "a"),
    ((-6.8, 5.2, -7.9), (-3.5, -2.8, -6.0), "b"),
    ((1.0, 2.0, -6.1), (6.0, 1.0, 1.0), "b"),
    ((6.0, 1.0, 1.0), (1.0, 2.0, -6.1), "a"),
])
def test_waveform_with_the_least_largest_path_error_in_either_order(first, second, best):
    chosen, largest = report.least_path_error({"a": path_figures(*first),
                                               "b": path_figures(*second)})
    assert chosen == best
    assert largest[best] == min(largest.values())


def test_equal_path_errors_keep_the_first_waveform():
    assert report.least_path_error({"a": path_figures(1, 2, 3),
                                    "b": path_figures(3, 2, 1)})[0] == "a"


def test_no_waveform_runs_fail():
    with pytest.raises(SystemExit, match="no waveform runs"):
        report.least_path_error({})


def test_arcs_check_of_a_run_without_signoff_fails(tmp_path):
    with pytest.raises(SystemExit, match="no .*report.json"):
        report.arcs_check(tmp_path)


def test_arcs_check_of_a_report_without_the_check_fails(tmp_path):
    path = tmp_path / "build" / "signoff" / "trip-screen-lib" / "report.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"checks": {"logic": {"status": "pass", "items": []}}}))
    with pytest.raises(SystemExit, match="no arcs check"):
        report.arcs_check(tmp_path)
    path.write_text("{garbled")
    with pytest.raises(json.JSONDecodeError):
        report.arcs_check(tmp_path)


def test_waveform_report_needs_a_run_of_each_waveform(tmp_path):
    with pytest.raises(SystemExit, match="one run of each"):
        report.waveform_report({"fanout4": tmp_path})


# Liberty and pad reports from small committed runs

def test_liberty_report_of_a_small_characterized_folder(cases):
    folder = cases / "report" / "liberty_typ"
    lines = report.liberty_report("typ", "make library", folder,
                                  folder / "report.json").splitlines()
    assert lines[0] == "# Our Liberty at typ"
    assert "| sg13g2_inv_1 | !A | 5.4432 | A negative_unate |" in lines
    # the worst of delay and slew in each pass, by magnitude
    assert "| sg13g2_inv_1 | A | rise | 2 | 3 | 3 | 7.25, 2.25 |" in lines
    # 3.75 fF of charge against (2.6 + 2.8) / 2 fF by delay
    assert "| sg13g2_inv_1 | A | 2.600 | 2.800 | 3.750 | 1.39 |" in lines
    assert "| delay_rise | 89.07 | 88.12 | -0.95 | -1.1 | yes |" in lines
    assert "| slew_rise | 85.02 | 74.96 | -10.06 | -11.8 | reported |" in lines
    assert lines[-1].endswith("tables against the kit's typ tables at 3.25% (at most 25%).")


def test_pads_report_counts_the_replay_misses_of_every_corner(tmp_path, cases):
    from tripscreen.qcrit import pads
    for name in pads.PAD_CORNERS:
        shutil.copytree(cases / "report" / "pads", tmp_path / name)
    lines = report.pads_report("make pads-report", tmp_path).splitlines()
    assert "| slow | sg13g2_IOPadIn | padres_n | 0 | double | 21.6875 | 14 | hold / hold MISS |" \
        in lines
    assert "| fast | sg13g2_IOPadOut4mA | ngate | 1 | double | no upset (extreme 1.9522 V " \
        "against 1.6500 V) | - | - |" in lines
    # one miss at each of the three corners
    assert lines[-1].endswith("with 3 misses.")


# bounds, delays and waveform sections from small committed tables

def test_bound_lines_keep_the_qcrit_bounds_apart_from_the_ser_ratios(cases):
    lines = report.bound_lines(report.read(cases / "report" / "bounds" / "bounds.csv"))
    bounds = lines.index("| Bound | Qcrit (fC) |")
    ratios = lines.index("| Qs (fC) | SER ratio |")
    assert lines[bounds + 2:ratios] == ["| all_high (t32) | 48.5 |", "| all_low (t16) | 38.5 |",
                                        ""]
    # exp(10 fC / Qs) for Qs of 2, 5, 10, 20 and 50 fC
    assert lines[ratios + 2:] == ["| 2 | 148.4 |", "| 5 | 7.389 |", "| 10 | 2.718 |",
                                  "| 20 | 1.649 |", "| 50 | 1.221 |"]


def test_delays_corner_marks_a_listed_stage_and_a_failed_path(cases):
    rows = delays.read_results(cases / "report" / "delays" / "typ.csv")
    lines = report.delays_corner_lines("typ", rows)
    assert "Worst stage: +25.0%" in lines and "Worst path: +11.8%" in lines

    # stage 2 is 15 ps off against its 3 ps bound, the path 16.6 ps against 14.04 ps
    assert "| inv_chain | rise | 1 | sg13g2_inv_1 | rise to fall, negative_unate | 80.00 | " \
        "82.00 | +2.5 | yes | 78.00 | -2.5 | +17.1 |" in lines
    assert "| inv_chain | rise | 2 | sg13g2_inv_1 | fall to rise, negative_unate | 60.00 | " \
        "75.00 | +25.0 | no, listed | 61.20 | +2.0 | +36.4 |" in lines
    assert "| inv_chain | rise | path |  |  | 140.40 | 157.00 | +11.8 | no, failed | 139.20 | " \
        "-0.9 | +25.2 |" in lines
    assert lines[-1] == "| inv_chain rise stage 2 | +25.0% | 56.0 | 54.0 | 11.60 | 60.00 | " \
        "62.00 | 68.0 | 61.0 | 66.0 |"


def run_folder(folder, cases, condition="fanout4", results="typ.csv", arcs="arcs_pass.json"):
    """A clone's build folder after a waveform run, with the committed results at each corner."""
    with open(cases / "report" / "delays" / results, newline="") as handle:
        rows = list(csv.DictReader(handle))
    summary = json.loads((cases / "report" / "liberty_typ" / "summary.json").read_text())
    for name in kit.CORNERS:
        write_table([dict(row, corner=name) for row in rows], list(rows[0]),
                    folder / "build" / "delays" / f"{name}.csv")
        lib = folder / "build" / "lib" / name
        lib.mkdir(parents=True)
        (lib / "summary.json").write_text(json.dumps(dict(summary, corner=name,
                                                          waveform=condition)))
    signoff = folder / "build" / "signoff" / "trip-screen-lib"
    signoff.mkdir(parents=True)
    shutil.copy(cases / "report" / "signoff" / arcs, signoff / "report.json")
    return folder


def test_flow_table_takes_the_worst_path_from_the_path_rows(tmp_path, cases, monkeypatch):
    out = run_folder(tmp_path, cases) / "build" / "delays"
    results = delays.read_results(out / "fast.csv")
    ours = delays.select(results, "own", "real") + delays.select(results, "own", "real", whole=True)

    # every flow gets our real rows, as compare_flow would label them
    monkeypatch.setattr(delays, "compare_flow", lambda corner, folder, record, label, where:
                        [dict(row, library=label) for row in ours])
    lines = report.delays_report("make delays", out).splitlines()
    assert "| as on main | *CAP only | no | ours | +25.0% (inv_chain rise stage 2) | " \
        "+11.8% (inv_chain rise) |" in lines
    assert "| gate flow, kit | star with *RES | yes | kit | -2.5% (inv_chain rise stage 1) | " \
        "-0.9% (inv_chain rise) |" in lines


def test_waveform_figures_count_the_stages_beyond_the_bound(tmp_path, cases):
    figures = report.waveform_figures(run_folder(tmp_path, cases))
    assert list(figures) == list(kit.CORNERS)
    for name, found in figures.items():
        assert found["listed"] == 1
        assert (found["stage"]["stage"], found["path"]["stage"]) == (2, "path")
        assert found["failures"] == [f"inv_chain/{name}/rise: path +11.8% (157.00 ps against "
                                     "140.40 ps), beyond 10%"]
        assert (found["seconds"], found["jobs"], found["condition"]) == (41.6, 2, "fanout4")


def test_arcs_check_counts_the_items_that_pass(tmp_path, cases):
    passed = run_folder(tmp_path / "passed", cases)
    failed = run_folder(tmp_path / "failed", cases, arcs="arcs_fail.json")
    assert report.arcs_check(passed) == ("pass", 3, 3)
    assert report.arcs_check(failed) == ("fail", 2, 3)


def test_waveform_report_keeps_the_waveform_that_passes_the_arcs_check(tmp_path, cases,
                                                                        monkeypatch):
    runs = {"fanout4": run_folder(tmp_path / "fanout4", cases, "fanout4", "typ_within.csv",
                                  "arcs_fail.json"),
            "fanout4x4": run_folder(tmp_path / "fanout4x4", cases, "fanout4x4",
                                    "typ_within.csv")}
    monkeypatch.setattr(report, "folder_commit", lambda folder: folder.name)
    lines = report.waveform_report(runs).splitlines()

    # three corners of 41.6 s each
    assert "| an inv_1 into four inv_1 | fanout4 | fail, 2 of 3 items | 125 s on 2 workers |" \
        in lines
    assert "| an inv_1 into four inv_1 | typ | +2.9 | inv_chain rise | +4.2 | inv_chain rise " \
        "stage 2 | 0 |" in lines
    assert lines[-1] == "Only an inv_1 into four inv_1 that each drive four inv_1 passes the " \
        "arcs check and the gate."
