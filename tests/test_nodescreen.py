"""Screens of the pad and HBT nodes: column maps against their circuits, the trial netlists and
read-back, the refusal of effects after a trial with no upset, and a few ngspice runs."""

import csv
import re
import shutil

import pytest

from tripscreen import ngspice
from tripscreen.qcrit import design_matrix, factors, hbt, nodescreen, screen

NAMED = screen.trials(design_matrix.design())
LEVELS = dict(NAMED)
# t01 is the generator row: A+ B+ C+ D+ E- F+ G- H+ I+ J- K- L+ M- N- O-
T01 = LEVELS["t01"]
VTH = {"nmos": 0.5, "pmos": 0.4}


def trial_t01(node, folder, loads=None):
    """The bench of a node, its committed map and trial t01 written into folder."""
    bench = nodescreen.bench_of(node)
    columns = nodescreen.read_map(bench.map_path())
    return bench, columns, nodescreen.make_trial(bench, columns, "t01", T01, VTH, folder / "t01",
                                                 loads)


@pytest.fixture(scope="module")
def pad_trial(tmp_path_factory):
    return trial_t01("pad", tmp_path_factory.mktemp("pad"))


@pytest.fixture(scope="module")
def hbt_loads(tmp_path_factory):
    """The chain's load lengths solved from two short ngspice runs."""
    bench = nodescreen.HbtBench()
    return nodescreen.solve_loads(bench, nodescreen.read_map(bench.map_path()),
                                  tmp_path_factory.mktemp("loads"))


@pytest.fixture(scope="module")
def hbt_trial(tmp_path_factory, hbt_loads):
    return trial_t01("hbt", tmp_path_factory.mktemp("hbt"), hbt_loads)


def test_t01_is_the_generator_row():
    assert "".join("+" if T01[letter] > 0 else "-" for letter in factors.COLUMNS) \
        == "++++-+-++--+---"


# the committed maps

@pytest.mark.parametrize("node, empty", [("pad", "GHO"), ("hbt", "ADGINO")])
def test_committed_maps_check_against_their_benches(node, empty, tmp_path):
    bench = nodescreen.bench_of(node)
    columns = nodescreen.check_node_map(bench, tmp_path)
    assert "".join(letter for letter, row in columns.items() if row.empty) == empty
    for letter in empty:
        assert columns[letter].reason


@pytest.mark.parametrize("case, message", [
    ("pad_no_device.csv", "no element xn_nosuch in subcircuit sg13g2_leveldown"),
    ("pad_no_parameter.csv", "has no nx that the screen sets"),
    ("pad_not_placed.csv", "sg13g2_levelupinv is not placed in the bench"),
    ("pad_unset_source.csv", "the bench sets no level on vvss"),
    ("pad_wrong_drain.csv", "is the struck net padres_n"),
])
def test_map_naming_what_the_circuit_does_not_have_fails(cases, case, message, tmp_path):
    bench = nodescreen.PadBench()
    columns = nodescreen.read_map(cases / "nodescreen" / case)
    with pytest.raises(nodescreen.NodeScreenError, match=message):
        nodescreen.make_trial(bench, columns, "t01", T01, VTH, tmp_path / "t01")


def test_npn_takes_no_le_from_the_screen(tmp_path):
    bench = nodescreen.HbtBench()
    columns = nodescreen.read_map(bench.map_path())
    columns["A"] = nodescreen.MapRow("A", "emitter length", ("cml_stage/xq_inp",), ("le",), "")
    with pytest.raises(nodescreen.NodeScreenError, match="has no le that the screen sets"):
        nodescreen.make_trial(bench, columns, "t01", T01, VTH, tmp_path / "t01")


def map_rows(node="pad"):
    with open(nodescreen.DATA / f"screen_columns_{node}.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def write_map(path, rows, fields=nodescreen.MAP_FIELDS):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields, extrasaction="ignore")
        writer.writeheader()
        writer.writerows(rows)
    return path


def changed(index, **values):
    rows = map_rows()
    rows[index] = {**rows[index], **values}
    return rows


@pytest.mark.parametrize("rows, message", [
    (map_rows()[:-1], "no row for column O"),
    (map_rows() + [map_rows()[0]], "column A is mapped twice"),
    (changed(0, column="P"), "no column 'P'"),
    (changed(6, reason=""), "empty column G needs its reason"),
    (changed(6, targets="vvdd"), "has no parameter but names targets"),
    (changed(0, setting=""), "needs targets and a setting"),
    (changed(9, parameter="", targets="", setting="", reason="x"), "column J must set shape"),
    (changed(10, targets="circuit vvdd"), "column K .* must set only temp"),
    (changed(4, targets="vvdd strike"), "names the strike"),
    (changed(13, setting="w"), "column N picks the struck transistor by its drain only"),
])
def test_garbled_map_fails(tmp_path, rows, message):
    with pytest.raises(nodescreen.NodeScreenError, match=message):
        nodescreen.read_map(write_map(tmp_path / "map.csv", rows))


def test_diffusion_lengths_are_set_together(tmp_path):
    columns = nodescreen.read_map(write_map(tmp_path / "map.csv", changed(3, setting="z1")))
    with pytest.raises(nodescreen.NodeScreenError, match="z1 and z2 are set together"):
        nodescreen.make_trial(nodescreen.PadBench(), columns, "t01", T01, VTH, tmp_path / "t01")


def test_map_with_a_wrong_header_or_missing_file_fails(tmp_path):
    with pytest.raises(nodescreen.BenchError, match="header must be"):
        nodescreen.read_map(write_map(tmp_path / "map.csv", map_rows(),
                                      ["column", "parameter", "targets", "setting"]))
    with pytest.raises(nodescreen.BenchError, match="no .*missing.csv"):
        nodescreen.read_map(tmp_path / "missing.csv")


@pytest.mark.parametrize("text, value", [
    ("0.45um", 0.45e-6), ("740.00n", 740e-9), ("0.6m", 0.6e-3), ("2meg", 2e6), ("1.5", 1.5),
    ("-3e-3", -3e-3),
])
def test_spice_numbers_with_units(text, value):
    assert nodescreen.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["um", "0.4.5u", "", "x1"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(nodescreen.NodeScreenError, match="not a SPICE number"):
        nodescreen.spice_number(text)


# trial netlists and read-back against values worked out from the netlist and the levels

def line(netlist, name):
    text = open(netlist).read()
    return re.search(rf"^{name} .*$", text, re.M | re.I).group(0)


def test_pad_trial_netlist_scales_the_pair_and_the_loads(pad_trial):
    _, _, trial = pad_trial
    nmos, pmos = line(trial.netlist, "Xn_hvinv"), line(trial.netlist, "Xp_hvinv")
    # A+, B+, C+ and D+: 0.45 um and 2.65 um (NMOS), 4.65 um times 1.1 twice (PMOS)
    assert "l=4.950000e-07" in nmos and "w=2.915000e-06" in nmos
    assert "w=5.626500e-06" in pmos
    for text in (nmos, pmos):
        assert "as=0" in text and "z1=3.740000e-07" in text and "z2=4.180000e-07" in text
    # I+: the load inverters' widths; the core inverter in the pad keeps its own
    assert "w=8.140000e-07" in line(trial.netlist, "XN0")
    assert "w=2.75um" in line(trial.netlist, "Xn_lvinv")


def test_pad_trial_read_back_values_by_hand(pad_trial):
    _, _, trial = pad_trial
    expected = {check.vector: check.expected for check in trial.checks}
    vector = "@n.xpad.xleveldown.xn_hvinv.nsg13_hv_nmos"
    assert expected[f"{vector}[as]"] == pytest.approx(2.915e-6 * 0.374e-6)
    assert expected[f"{vector}[ps]"] == pytest.approx(2 * (2.915e-6 + 0.374e-6))
    # F+: 10% of the thick-oxide vth, the same sign for both types
    assert expected[f"{vector}[delvto]"] == pytest.approx(0.05)
    assert expected["@n.xpad.xleveldown.xp_hvinv.nsg13_hv_pmos[delvto]"] == pytest.approx(0.04)
    # E-: both supplies; N-: the pad at 0
    assert expected["@vvdd[dc]"] == pytest.approx(1.08)
    assert expected["@viovdd[dc]"] == pytest.approx(2.97)
    assert expected["@vsource[dc]"] == 0.0
    assert len([key for key in expected if key.startswith("@n.xload")]) == 8
    assert trial.corner.temp == pytest.approx((25 + 273.15) * 0.9 - 273.15)


def test_pad_struck_transistor_follows_column_n():
    bench = nodescreen.PadBench()
    assert bench.node({**T01, "N": -1}).key == "sg13g2_IOPadIn/padres_n/0"
    assert bench.node({**T01, "N": 1}).key == "sg13g2_IOPadIn/padres_n/1"


def test_hbt_trial_read_back_values_by_hand(hbt_trial, hbt_loads):
    _, _, trial = hbt_trial
    expected = {check.vector: check.expected for check in trial.checks}
    # B+: Nx 1.1 on every pair transistor, read back as Rsub = 300 + 100 Nx
    assert expected["@r.xchain.xd4.xq_inn.rsub[resistance]"] == pytest.approx(410.0)
    assert len([key for key in expected if key.endswith("rsub[resistance]")]) == 14
    # C+: the length solved for 1.1 times the loads' resistance, and its body resistance
    length, _, body = hbt_loads.point(1.1)
    assert expected["@n.xchain.xs1.xr_outn.nr1[l]"] == length
    assert expected["@n.xchain.xs1.xr_outn.nr1[r0]"] == body
    assert len([key for key in expected if key.endswith("nr1[r0]")]) == 14
    assert f"l={factors.spice(length)}" in line(trial.netlist, "xr_outn")
    # F+: the reference current; H+: the end loads; E-: supply
    assert expected["@i.xchain.iref[dc]"] == pytest.approx(0.66e-3)
    assert expected["@cendp[capacitance]"] == pytest.approx(11e-15)
    assert expected["@vcc[dc]"] == pytest.approx(1.8)
    assert expected["@vinp[dc]"] == pytest.approx(1.5)
    # the stage swing it expects: 300 mV times 1.1 (C) times 1.1 (F)
    assert trial.extra == (pytest.approx(11e-15), pytest.approx(0.363))
    assert "le=" not in open(trial.netlist).read()


def test_hbt_swing_check_follows_the_trial(hbt_trial):
    chain = hbt.netlist_text(hbt.CHAIN)
    values = {f"vce_{hbt.measure_name(device.name)}": 0.8 for device in hbt.transistors(chain)}
    # q_inp struck: its collector s1n high, so the last stage rests negative
    values.update(out_rest=-0.3, struck_rest=0.3, rail_vdd=2.0, temperature=25.0, charge=1e-15,
                  out_extreme=0.0)
    corner = hbt.HBT_CORNERS["typ"]
    for seen, problems in ((0.363 * 1.19, 0), (0.363 * 1.21, 7), (0.363 * 0.79, 7)):
        values.update({f"swing_{hbt.measure_name(stage)}": -seen
                       for stage, _, _ in hbt.stage_outputs(chain)})
        assert len(hbt.check_operating_point("q_inp", corner, values, chain, 0.363)) == problems


def test_read_back_just_past_its_bound_fails():
    check = factors.Readback("rb1", "@vvdd[dc]", 1.08, "vvdd dc (E)")
    assert factors.compare([check], {"rb1": 1.08 * (1 + 0.9e-5)}) == []
    assert factors.compare([check], {"rb1": 1.08 * (1 + 1.1e-5)})
    assert factors.compare([check], {}) == ["vvdd dc (E): not printed"]


def test_strike_peak_just_past_its_bound_fails():
    pulse = factors.pulse(T01, 10e-15)
    peak = float(pulse.current(pulse.peak_time))
    compare = nodescreen.compare_values([], pulse, True)
    assert compare({"strike_peak": peak * 1.0099}) == []
    assert compare({"strike_peak": peak * 1.0101})
    assert compare({})
    assert nodescreen.compare_values([], pulse, False)({}) == []


def test_replay_problems_just_past_the_charge_limit_and_on_a_miss():
    assert nodescreen.replay_problems([], 1.0) == []
    assert nodescreen.replay_problems([], 1.001) == [
        "a replay injected 1.001% off its requested charge"]
    assert nodescreen.replay_problems(["t03"], 0.1) == [
        "replay missed for t03, so no effects are reported"]


def test_worst_charge_error_in_both_orders():
    sides = [{"charge_error_pct": "0.0300"}, {"charge_error_pct": "0.0700"}]
    assert nodescreen.worst_charge_error(sides) == 0.07
    assert nodescreen.worst_charge_error(sides[::-1]) == 0.07
    with pytest.raises(nodescreen.NodeScreenError, match="nothing was replayed"):
        nodescreen.worst_charge_error([])


# effects and their refusal

def response(index, levels):
    """Qcrit with a B effect of +6 fC, an E effect of -4 fC and a small scatter."""
    return 20.0 + 3.0 * levels["B"] - 2.0 * levels["E"] + 0.1 * ((7 * index) % 11)


def trials_table(folder, silent=()):
    rows = []
    for index, (name, levels) in enumerate(NAMED):
        value = response(index, levels)
        row = {field: "" for field in nodescreen.TRIAL_FIELDS}
        row.update({"trial": name, **levels, "node": "padres_n/0", "shape": "double"})
        if name in silent:
            row.update(result="no upset", charge_reached_fc="4096", extreme_v="1.2031")
        else:
            row.update(result="qcrit", qcrit_fc=f"{value:.4f}")
        rows.append(row)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "trials.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, nodescreen.TRIAL_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return folder


def test_a_full_screen_gives_effects(tmp_path):
    folder = trials_table(tmp_path / "screen")
    found = nodescreen.analyse("pad", folder, pending=tmp_path / "none")
    with open(folder / "effects.csv", newline="") as handle:
        effects = {row["label"]: float(row["effect_fc"]) for row in csv.DictReader(handle)}
    # the mean of the high trials less the mean of the low ones, summed in the test
    for letter in "BEO":
        values = [(levels[letter], response(index, levels))
                  for index, (_, levels) in enumerate(NAMED)]
        high = sum(value for level, value in values if level > 0) / 16
        low = sum(value for level, value in values if level < 0) / 16
        assert effects[letter] == pytest.approx(high - low, abs=1e-4)
    assert effects["B"] == pytest.approx(6.0, abs=0.2)
    assert effects["E"] == pytest.approx(-4.0, abs=0.2)
    assert (folder / "normal.png").is_file() and (folder / "lenth.csv").is_file()
    assert found["outliers"] == []


def test_one_trial_with_no_upset_refuses_the_effects(tmp_path):
    folder = trials_table(tmp_path / "screen", silent=("t07",))
    pending = tmp_path / "pending"
    pending.write_text("brief:later:kit  a second kit comes after the first release\n")
    with pytest.raises(nodescreen.NodeScreenError) as error:
        nodescreen.analyse("pad", folder, pending=pending)
    assert "1 of 32 trials end with no upset, so no effects are computed" in str(error.value)
    assert "missed by no upset in t07, but brief:later:io:screen is not in" in str(error.value)
    signs = " ".join(f"{letter}{'+' if LEVELS['t07'][letter] > 0 else '-'}"
                     for letter in factors.COLUMNS)
    assert f"t07 (padres_n/0, {signs})" in str(error.value)
    assert "no upset up to 4096 fC" in str(error.value)
    assert not (folder / "effects.csv").exists()

    pending.write_text("brief:later:io:screen  the screen of padres_n: no upset in t07\n")
    found = nodescreen.analyse("pad", folder, pending=pending)
    assert "t07" in found["refused"] and not (folder / "effects.csv").exists()
    assert "no effects are computed" in (folder / "refused.txt").read_text()


def test_a_pending_row_without_the_reason_is_not_enough(tmp_path):
    folder = trials_table(tmp_path / "screen", silent=("t05", "t32"))
    pending = tmp_path / "pending"
    for reason in ("not built yet", "no upset in t05"):
        pending.write_text(f"brief:later:io:screen  {reason}\n")
        with pytest.raises(nodescreen.NodeScreenError,
                           match="must carry the measured figure, no upset in t05, t32"):
            nodescreen.analyse("pad", folder, pending=pending)


def test_a_pending_row_left_after_a_whole_screen_fails(tmp_path):
    folder = trials_table(tmp_path / "screen")
    pending = tmp_path / "pending"
    pending.write_text("brief:later:io:screen  no upset in t07\n")
    with pytest.raises(nodescreen.NodeScreenError, match="is pending but its figure is met"):
        nodescreen.analyse("pad", folder, pending=pending)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: rows[:-1], "needs trials t01 to t32 in order"),
    (lambda rows: [{**rows[0], "A": "-1"}] + rows[1:], "t01 has level '-1' in column A"),
    (lambda rows: [{**rows[0], "qcrit_fc": "abc"}] + rows[1:], "t01 has Qcrit 'abc'"),
    (lambda rows: [{**rows[0], "qcrit_fc": "-2"}] + rows[1:], "t01 has Qcrit '-2'"),
    (lambda rows: [{**rows[0], "result": "flip"}] + rows[1:], "t01 has result 'flip'"),
    (lambda rows: [{**rows[0], "result": "no upset"}] + rows[1:], "no upset but has a Qcrit"),
])
def test_garbled_trials_table_fails(tmp_path, edit, message):
    folder = trials_table(tmp_path / "screen")
    with open(folder / "trials.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    with open(folder / "trials.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, nodescreen.TRIAL_FIELDS)
        writer.writeheader()
        writer.writerows(edit(rows))
    with pytest.raises(nodescreen.NodeScreenError, match=message):
        nodescreen.analyse("pad", folder, pending=tmp_path / "none")
    shutil.rmtree(folder)
    with pytest.raises(nodescreen.BenchError, match="no .*trials.csv"):
        nodescreen.analyse("pad", folder, pending=tmp_path / "none")


# ngspice runs

def test_pad_trial_runs_and_reads_back(pad_trial, tmp_path):
    bench, _, trial = pad_trial
    flipped, values = bench.strike(trial, factors.pulse(T01, 1e-15), tmp_path / "run")
    assert not flipped
    assert values["rb1"] == pytest.approx(0.495e-6)


def test_pad_read_back_that_differs_fails(pad_trial, tmp_path):
    """The trial's netlist loses the NMOS width that column B set, so its read-back differs."""
    bench, _, trial = pad_trial
    netlist = tmp_path / "tampered.sp"
    text = open(trial.netlist).read()
    netlist.write_text(text.replace(line(trial.netlist, "Xn_hvinv"),
                                    line(trial.netlist, "Xn_hvinv").replace("w=2.915000e-06",
                                                                            "w=2.65e-06")))
    tampered = nodescreen.Trial(trial.name, trial.levels, trial.corner, str(netlist),
                                trial.alters, trial.checks, trial.extra)
    with pytest.raises(ngspice.SimulationError, match="read-back differs: .*xn_hvinv w"):
        bench.strike(tampered, factors.pulse(T01, 1e-15), tmp_path / "run")


def test_hbt_read_back_that_differs_fails(hbt_trial, tmp_path):
    """A trial whose end load is not the one column H set."""
    bench, _, trial = hbt_trial
    tampered = nodescreen.Trial(trial.name, trial.levels, trial.corner, trial.netlist,
                                trial.alters, trial.checks, (10e-15, trial.extra[1]))
    with pytest.raises(ngspice.SimulationError, match=r"read-back differs: cendp capacitance"):
        bench.strike(tampered, factors.pulse(T01, 1e-15), tmp_path / "run")


def test_probe_of_a_pad_trial_on_either_side_of_an_upset(tmp_path):
    table, rows = nodescreen.probe_trial("pad", "t01", [1.0, 400.0], tmp_path, vth=VTH)
    by = {(row["charge_fc"], row["vector"]): row for row in rows}
    assert table.is_file() and len(rows) == 4
    assert by[("1", "v(p2c)")]["flipped"] == 0 and by[("400", "v(p2c)")]["flipped"] == 1
    assert float(by[("1", "v(p2c)")]["past_half_ps"]) == 0.0
    assert float(by[("400", "v(p2c)")]["past_half_ps"]) > 0.0
    # the judged output rests low with padres_n at 1 (N-, pad at 0)
    assert float(by[("1", "v(p2c)")]["rest_v"]) < 0.1


def test_le_leaves_the_chain_unchanged(tmp_path):
    assert nodescreen.HbtBench().evidence(tmp_path) == {"le_ic_difference_ma": 0.0}


def test_solved_load_lengths_move_the_resistance_by_ten_percent(hbt_loads):
    """10% of the drawn length moves the resistance by 10% of its body only, which by the
    kit's rppd formula is all but the two heads of rzspec / w = 35 ohm each; the solved
    lengths move it by 10% of the whole."""
    (_, low, _), (drawn, base, _), (_, high, _) = hbt_loads.fit
    body = 1 - 2 * 35.0 / base
    assert high / base == pytest.approx(1 + 0.1 * body, abs=0.003)
    assert low / base == pytest.approx(1 - 0.1 * body, abs=0.003)
    lengths = [point[0] for point in hbt_loads.solved]
    assert lengths[1] == drawn == 1.67e-6
    assert 1.47e-6 < lengths[0] < 1.48e-6 and 1.86e-6 < lengths[2] < 1.87e-6
    for share, (_, resistance, _) in zip(nodescreen.LOAD_SHARES, hbt_loads.solved):
        assert resistance == pytest.approx(share * base, rel=nodescreen.LOAD_TOLERANCE)


# the load lengths, from logs of a made-up rppd

FIT_LENGTHS = [1.503e-6, 1.67e-6, 1.837e-6]
# r_dc = 70 ohm + 256 ohm/um times l: 0.9 times 497.52 ohm at (447.768 - 70) / 256 um and
# 1.1 times at (547.272 - 70) / 256 um
SOLVED_LENGTHS = [1.475656e-6, 1.67e-6, 1.864344e-6]


class LoggedBench:
    """A bench whose two rppd runs are case logs, the fit and then the solved lengths."""

    def __init__(self, cases, solved_log):
        self.logs = [cases / "nodescreen" / "rppd_fit.txt", cases / "nodescreen" / solved_log]
        self.asked = []

    def source_text(self):
        return nodescreen.HbtBench().source_text()

    def rppd_points(self, lengths, width, folder):
        self.asked.append(list(lengths))
        return nodescreen.read_rppd(lengths, self.logs[len(self.asked) - 1])


def test_load_length_solve_against_a_hand_calculation(cases):
    fit = nodescreen.read_rppd(FIT_LENGTHS, cases / "nodescreen" / "rppd_fit.txt")
    assert fit[1] == (1.67e-6, 497.52, 427.52)
    assert nodescreen.solve_lengths(fit) == SOLVED_LENGTHS
    assert nodescreen.affine_length(((1e-6, 326.0), (2e-6, 582.0)), 454.0) \
        == pytest.approx(1.5e-6)


def test_load_solve_runs_again_at_the_solved_lengths(cases, tmp_path):
    bench = LoggedBench(cases, "rppd_solved_within.txt")
    columns = nodescreen.read_map(nodescreen.HbtBench().map_path())
    loads = nodescreen.solve_loads(bench, columns, tmp_path)
    assert bench.asked == [FIT_LENGTHS, SOLVED_LENGTHS]
    assert loads.length(0.9) == 1.475656e-6 and loads.body(1.1) == 477.272
    assert loads.summary()["load_solved"]["r_dc_ohm"] == [447.9874, 497.52, 547.272]
    with pytest.raises(nodescreen.NodeScreenError, match="no rppd length is solved for 1.21"):
        loads.length(1.21)


def test_solved_resistance_just_past_its_tolerance_fails(cases, tmp_path):
    columns = nodescreen.read_map(nodescreen.HbtBench().map_path())
    with pytest.raises(nodescreen.NodeScreenError,
                       match=r"reads 447.5396 ohm, -0.0510% off 0.9 times 497.5200 ohm "
                             r"\(at most 0.05%\)"):
        nodescreen.solve_loads(LoggedBench(cases, "rppd_solved_past.txt"), columns, tmp_path)


def test_a_line_that_falls_with_length_solves_nothing():
    with pytest.raises(nodescreen.NodeScreenError, match="no length can be solved"):
        nodescreen.affine_length(((1e-6, 500.0), (2e-6, 400.0)), 450.0)


@pytest.mark.parametrize("case, message", [
    ("rppd_missing.txt", "r_high is printed 0 times, not once"),
    ("rppd_garbled.txt", "r_high = '-nan' is not a resistance"),
    ("rppd_none.txt", "no log"),
])
def test_missing_or_garbled_resistance_print_fails(cases, case, message):
    with pytest.raises(nodescreen.NodeScreenError, match=message):
        nodescreen.read_rppd(FIT_LENGTHS, cases / "nodescreen" / case)


def test_load_resistance_read_back_not_printed_or_not_measured_fails(hbt_trial, tmp_path):
    bench, columns, trial = hbt_trial
    checks = [check for check in trial.checks if check.vector.endswith("nr1[r0]")]
    values = {check.name: check.expected for check in checks}
    compare = nodescreen.compare_values(checks, None, False)
    assert compare(values) == []
    del values[checks[0].name]
    assert compare(values) == [f"read-back differs: {checks[0].what}: not printed"]
    # the map check's lengths carry no resistance, so no run can pass with them
    stand_in = nodescreen.LoadLengths.stand_in(1.67e-6, 1e-6)
    unmeasured = nodescreen.make_trial(bench, columns, "t01", T01, VTH, tmp_path / "t01",
                                       stand_in)
    checks = [check for check in unmeasured.checks if check.vector.endswith("nr1[r0]")]
    assert all("nothing measured" in problem for problem in
               nodescreen.compare_values(checks, None, False)({check.name: 1.0
                                                               for check in checks}))
    with pytest.raises(nodescreen.NodeScreenError, match="needs the solved load lengths"):
        nodescreen.make_trial(bench, columns, "t01", T01, VTH, tmp_path / "none")


def test_hbt_load_that_holds_another_resistance_fails(hbt_trial, tmp_path):
    """The loads keep their solved length but are 1.1 um wide, so their body resistance is
    not the one solved for."""
    bench, _, trial = hbt_trial
    netlist = tmp_path / "tampered.sp"
    load = line(trial.netlist, "xr_outp")
    netlist.write_text(open(trial.netlist).read().replace(load, load.replace("w=1u", "w=1.1u")))
    tampered = nodescreen.Trial(trial.name, trial.levels, trial.corner, str(netlist),
                                trial.alters, trial.checks, trial.extra)
    with pytest.raises(ngspice.SimulationError,
                       match=r"read-back differs: xchain\.xs1\.xr_outp r0 \(C\)") as error:
        bench.strike(tampered, factors.pulse(T01, 1e-15), tmp_path / "run")
    assert "xr_outp l (C)" not in str(error.value)


# the report of a node

def test_report_names_an_outlier_and_its_probe(tmp_path):
    import json

    from tripscreen import report
    folder = trials_table(tmp_path / "pad")
    with open(folder / "trials.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    rows[4]["qcrit_fc"] = "500.0000"
    with open(folder / "trials.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, nodescreen.TRIAL_FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    found = nodescreen.analyse("pad", folder, pending=tmp_path / "none")
    assert [item["trial"] for item in found["outliers"]] == ["t05"]
    (folder / "summary.json").write_text(json.dumps(
        {"trials": 32, "runs": 448, "search_seconds": 100.0, "jobs": 4, "replay_runs": 64,
         "replay_seconds": 20.0, "replay_misses": 0, "charge_error_pct": 0.05,
         "replay_logs_with_warning": 0, "replay_warnings": [], "vth": {"nmos": 0.64, "pmos": 0.63}}))
    with pytest.raises(SystemExit, match="no .*t05.csv"):
        report.node_section("pad", folder, tmp_path / "report.md")
    (folder / "probe").mkdir()
    probe_rows = [{"trial": "t05", "charge_fc": charge, "vector": vector, "rest_v": "1.2000",
                   "extreme_v": extreme, "extreme_ps": "150.0", "past_half_ps": past,
                   "flipped": flipped}
                  for charge, extreme, past, flipped in (("29.8", "0.9000", "0.0", 0),
                                                         ("499.8", "0.6100", "0.0", 0),
                                                         ("500.2", "0.5900", "12.0", 1))
                  for vector in ("v(p2c)", "v(xpad.xleveldown.padres_n)")]
    nodescreen.write_rows(folder / "probe" / "t05.csv", probe_rows[:-1], nodescreen.PROBE_FIELDS)
    with pytest.raises(SystemExit, match="three charges with every vector once"):
        report.node_section("pad", folder, tmp_path / "report.md")
    nodescreen.write_rows(folder / "probe" / "t05.csv", probe_rows, nodescreen.PROBE_FIELDS)
    text = "\n".join(report.node_section("pad", folder, tmp_path / "report.md"))
    assert "One trial is more than 5 times above or below the median" in text
    assert "| v(p2c) | 1.200 | 0.900 V, 0 ps | 0.610 V, 0 ps | 0.590 V, 12 ps |" in text
    assert (tmp_path / "report_pad_normal.png").is_file()


def test_report_of_a_refused_node_names_its_row(tmp_path):
    import json

    from tripscreen import report
    folder = trials_table(tmp_path / "hbt", silent=("t02",))
    pending = tmp_path / "pending"
    pending.write_text("brief:later:hbt:screen  no upset in t02\n")
    nodescreen.analyse("hbt", folder, pending=pending)
    (folder / "summary.json").write_text(json.dumps(
        {"trials": 32, "runs": 448, "search_seconds": 100.0, "jobs": 4, "replay_runs": 62,
         "replay_seconds": 20.0, "replay_misses": 0, "charge_error_pct": 0.05, "vth": {},
         "replay_logs_with_warning": 1, "replay_warnings": ["WARNING: over vmax"],
         "le_ic_difference_ma": 0.0, "load_width_um": 1.0, "load_tolerance_pct": 0.05,
         "load_fit": {"length_um": [1.503, 1.67, 1.837], "r_dc_ohm": [456.0, 499.0, 542.0]},
         "load_solved": {"length_um": [1.4757, 1.67, 1.8643],
                         "r_dc_ohm": [449.1, 499.0, 548.9]}}))
    text = "\n".join(report.node_section("hbt", folder, tmp_path / "report.md"))
    assert "No effects are computed for this node" in text
    assert "stands on signoff/pending as brief:later:hbt:screen" in text
    assert "which is -8.6% and +8.6% of resistance" in text
    assert "gives 1.4757 µm and 1.8643 µm for 0.9 and 1.1 times the resistance" in text
    assert "moves the load resistance by -10.000% and +10.000%" in text
    assert "1 of the 62 replay logs holds a warning (\"WARNING: over vmax\")." in text


def test_warnings_are_counted_by_log_and_told_apart_without_instances(tmp_path):
    texts = ["OSDI(debug) n.x1.nr1: WARNING: V(i2,c) is over vmax\nOSDI(debug) n.x2.nr1: WARNING: "
             "V(i2,c) is over vmax\n", "no news\n", "Warning: other\n"]
    for index, text in enumerate(texts):
        (tmp_path / f"{index}.log").write_text(text)
    found = nodescreen.log_warnings(sorted(tmp_path.glob("*.log")))
    assert found == {"replay_logs_with_warning": 2,
                     "replay_warnings": ["WARNING: V(i2,c) is over vmax", "Warning: other"]}
