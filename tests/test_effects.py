"""Effect estimates, ranks, normal plot and effects table."""

import csv
import math

import numpy as np
import pandas as pd
import pytest
from scipy.stats import t as scipy_t

from tripscreen.qcrit import design_matrix, effects
from tripscreen.qcrit.design_matrix import COLUMNS
from tripscreen.qcrit.effects import EffectsError

MATRIX = design_matrix.design()


def column(letter):
    return MATRIX[:, COLUMNS.index(letter)]


def by_label(table):
    return dict(zip(table["label"], table["effect"]))


def chain_of(first, second):
    for chain in design_matrix.alias_chains(MATRIX):
        for pair_first, pair_second, sign in chain.pairs:
            if (pair_first, pair_second) == (first, second):
                return chain.label, sign
    raise AssertionError(f"no chain holds {first}{second}")


def main_table(values):
    rows = [{"label": letter, "kind": "main", "effect": value, "pairs": ""}
            for letter, value in zip(COLUMNS, values)]
    return pd.DataFrame(rows)


# estimates

def test_main_effects_of_a_linear_response():
    charge = 40 + 3 * column("E") + 1 * column("N")
    table = effects.estimate(MATRIX, list(charge))
    assert len(table) == 31
    assert list(table.columns) == ["label", "kind", "effect", "pairs"]
    assert table["kind"].value_counts().to_dict() == {"main": 15, "two-factor": 15, "three-factor": 1}

    estimates = by_label(table)
    for letter in COLUMNS:
        expected = {"E": 6.0, "N": 2.0}.get(letter, 0.0)
        assert estimates[letter] == pytest.approx(expected, abs=1e-12)
    assert all(abs(estimates[f"2fi:{letter}"]) < 1e-12 for letter in COLUMNS)
    assert abs(estimates["fold"]) < 1e-12


def test_main_effect_written_out_as_the_sum():
    charge = [40.0 + 0.25 * trial + (1.5 if trial % 3 == 0 else 0.0) for trial in range(32)]
    signs = column("C")
    by_hand = sum(sign * value for sign, value in zip(signs, charge)) / 16
    high = [value for sign, value in zip(signs, charge) if sign > 0]
    low = [value for sign, value in zip(signs, charge) if sign < 0]
    assert by_hand == pytest.approx(sum(high) / 16 - sum(low) / 16)
    assert by_label(effects.estimate(MATRIX, charge))["C"] == pytest.approx(by_hand, abs=1e-12)


def test_two_factor_term_lands_on_its_chain_with_the_pair_sign():
    charge = 40 + 3 * column("E") + 1 * column("N") + 2 * column("A") * column("B")
    estimates = by_label(effects.estimate(MATRIX, charge))
    label, sign = chain_of("A", "B")
    assert estimates[label] == pytest.approx(4.0 * sign, abs=1e-12)
    assert estimates["A"] == pytest.approx(0.0, abs=1e-12)
    assert estimates["B"] == pytest.approx(0.0, abs=1e-12)
    assert estimates["E"] == pytest.approx(6.0, abs=1e-12)
    assert estimates["N"] == pytest.approx(2.0, abs=1e-12)
    assert abs(estimates["fold"]) < 1e-12


def test_fold_term_lands_on_the_fold_contrast_only():
    fold = np.array([1.0] * 16 + [-1.0] * 16)
    charge = 40 + 3 * column("E") + 1 * column("N") + fold
    table = effects.estimate(MATRIX, charge)
    estimates = by_label(table)
    assert estimates["fold"] == pytest.approx(2.0, abs=1e-12)
    assert table.loc[table["label"] == "fold", "kind"].item() == "three-factor"
    assert estimates["E"] == pytest.approx(6.0, abs=1e-12)
    assert estimates["N"] == pytest.approx(2.0, abs=1e-12)
    assert all(abs(estimates[letter]) < 1e-12 for letter in COLUMNS if letter not in "EN")
    assert all(abs(estimates[f"2fi:{letter}"]) < 1e-12 for letter in COLUMNS)


def test_chain_pairs_text_lists_seven_signed_pairs():
    table = effects.estimate(MATRIX, [40.0] * 32)
    chains = table[table["kind"] == "two-factor"]
    for text in chains["pairs"]:
        pairs = text.split()
        assert len(pairs) == 7
        assert all(pair[0] in "+-" and len(pair) == 3 for pair in pairs)


@pytest.mark.parametrize("response", [
    [40.0] * 31 + [math.nan],
    [40.0] * 31 + [math.inf],
    [40.0] * 31,
    [40.0] * 33,
    [40.0] * 31 + ["40.0"],
    [40.0] * 31 + [None],
    None,
    "4" * 32,
])
def test_missing_or_garbled_response_raises(response):
    with pytest.raises(EffectsError):
        effects.estimate(MATRIX, response)


def test_estimate_refuses_a_failing_design():
    matrix = MATRIX.copy()
    matrix[16:, 4] = matrix[:16, 4]
    with pytest.raises(design_matrix.DesignError):
        effects.estimate(matrix, [40.0] * 32)


# ranks

def test_largest_magnitude_ranks_first_even_when_negative():
    values = [0.5, -7.0, 3.0] + [0.01 * step for step in range(1, 13)]
    ranks = effects.rank(main_table(values))
    assert ranks["B"] == 1
    assert ranks["C"] == 2
    assert ranks["A"] == 3
    assert ranks["D"] == 15


@pytest.mark.parametrize("first, second", [(4.0, -2.0), (-2.0, 4.0)])
def test_unequal_effects_rank_the_same_in_both_orders(first, second):
    values = [first, second] + [0.1 * step for step in range(1, 14)]
    ranks = effects.rank(main_table(values))
    larger, smaller = ("A", "B") if abs(first) > abs(second) else ("B", "A")
    assert ranks[larger] == 1
    assert ranks[smaller] == 2


def test_tied_effects_share_the_average_rank_in_both_orders():
    values = [5.0, -5.0] + [0.1 * step for step in range(1, 14)]
    table = main_table(values)
    forward = effects.rank(table)
    swapped = table.copy()
    swapped.loc[[0, 1], "label"] = ["B", "A"]
    backward = effects.rank(swapped)
    reordered = effects.rank(table.iloc[::-1].reset_index(drop=True))
    assert forward["A"] == forward["B"] == 1.5
    assert backward["A"] == backward["B"] == 1.5
    assert forward.equals(reordered)
    assert list(forward.index) == list(COLUMNS)


def test_rank_needs_every_main_effect():
    table = main_table([1.0] * 15)
    with pytest.raises(EffectsError):
        effects.rank(table.iloc[:14])
    table.loc[3, "effect"] = math.nan
    with pytest.raises(EffectsError):
        effects.rank(table)


# outputs

def test_normal_plot_writes_a_png(tmp_path):
    charge = 40 + 3 * column("E") + 1 * column("N") + 2 * column("A") * column("B")
    out = effects.normal_plot(effects.estimate(MATRIX, charge), tmp_path / "normal.png", "typ")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_normal_plot_with_margins_writes_a_png(tmp_path):
    table = effects.estimate(MATRIX, linear(PLANTED))
    out = effects.normal_plot(table, tmp_path / "normal.png", "typ", effects.lenth(table))
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_normal_plot_refuses_a_short_table(tmp_path):
    table = effects.estimate(MATRIX, [40.0] * 32)
    with pytest.raises(EffectsError):
        effects.normal_plot(table.iloc[:30], tmp_path / "normal.png", "typ")
    assert not (tmp_path / "normal.png").exists()


def test_write_gives_31_rows_with_ranks_on_mains_only(tmp_path):
    charge = linear(PLANTED)
    table = effects.estimate(MATRIX, charge)
    logs = effects.estimate_log(MATRIX, charge)
    out = effects.write(table, effects.rank(table), tmp_path / "effects.csv", logs)
    with open(out, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 31
    assert list(rows[0]) == ["label", "kind", "effect_fc", "rank", "pairs", "ln_effect",
                             "stands_out", "ln_stands_out"]
    named = {row["label"]: row for row in rows}
    assert named["E"]["effect_fc"] == "24.0000" and named["E"]["rank"] == "1"
    assert named["N"]["effect_fc"] == "-12.0000" and named["N"]["rank"] == "2"
    assert named["O"]["effect_fc"] == "-0.1000" and named["O"]["rank"] == "15"
    assert all(row["rank"] == "" for row in rows if row["kind"] != "main")
    assert named["fold"]["kind"] == "three-factor"

    # a linear response leaves the chains at zero, printed without a sign
    assert all(row["effect_fc"] == "0.0000" for row in rows if row["kind"] != "main")
    assert not any(row["effect_fc"] == "-0.0000" or row["ln_effect"] == "-0.000000"
                   for row in rows)

    ln_effects = by_label(logs)
    assert all(float(row["ln_effect"]) == pytest.approx(ln_effects[row["label"]], abs=5e-7)
               for row in rows)
    assert {row["label"]: row["stands_out"] for row in rows if row["stands_out"]} == \
        {"E": "SME", "N": "SME", "J": "ME"}
    assert {row["label"]: row["ln_stands_out"] for row in rows if row["ln_stands_out"]} == \
        {"E": "SME", "N": "SME", "J": "ME"}
    assert all(row["stands_out"] == row["ln_stands_out"] == "" for row in rows
               if row["kind"] != "main")


def test_write_refuses_log_estimates_of_another_table(tmp_path):
    table = effects.estimate(MATRIX, linear(PLANTED))
    logs = effects.estimate_log(MATRIX, linear(PLANTED))
    with pytest.raises(EffectsError):
        effects.write(table, effects.rank(table), tmp_path / "effects.csv",
                      logs.iloc[::-1].reset_index(drop=True))
    with pytest.raises(EffectsError):
        effects.write(table, effects.rank(table), tmp_path / "effects.csv", logs.iloc[:30])


def test_margins_table_holds_both_responses(tmp_path):
    margins = effects.Margins(s0=1.2, pse=0.975, me=2.5, sme=5.1, freedom=5.0)
    out = effects.write_margins(margins, margins, tmp_path / "lenth.csv")
    with open(out, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [row["response"] for row in rows] == ["qcrit_fc", "ln_qcrit"]
    assert rows[0]["pse"] == "0.975000" and rows[0]["freedom"] == "5"


# Lenth's method

# Half of each planted effect multiplies its column, so the main effects are exactly these
# values (fC). Their magnitudes are all different.
PLANTED = {"A": 1.2, "B": -0.8, "C": 0.6, "D": -0.4, "E": 24.0, "F": 1.0, "G": -0.2, "H": 0.3,
           "I": -1.4, "J": 4.0, "K": 0.7, "L": -0.5, "M": 0.9, "N": -12.0, "O": -0.1}

# t(0.975; 5) from a table of Student's t
T_975_5 = 2.570582


def linear(planted, base=60.0):
    return base + sum(value / 2 * column(letter) for letter, value in planted.items())


def test_lenth_against_a_hand_calculation():
    # sorted magnitudes: 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.2 1.4 4 12 24
    # median (8th of 15) 0.8, so s0 = 1.5 * 0.8 = 1.2 and the cut is 2.5 * s0 = 3.0
    # kept: the twelve below 3.0, median (0.6 + 0.7) / 2 = 0.65, so PSE = 1.5 * 0.65 = 0.975
    margins = effects.lenth(main_table(PLANTED.values()))
    assert margins.s0 == pytest.approx(1.2, abs=1e-12)
    assert margins.pse == pytest.approx(0.975, abs=1e-12)
    assert margins.freedom == 5

    # ME = 2.570582 * 0.975 = 2.50632
    assert margins.me == pytest.approx(T_975_5 * 0.975, rel=1e-6)
    assert margins.me == pytest.approx(2.50632, abs=1e-5)

    # gamma = (1 + 0.95 ** (1 / 15)) / 2 = 0.9982931, whose t quantile at 5 degrees of
    # freedom is 5.2187 (5.22 in Lenth's table for m = 15)
    gamma = (1 + 0.95 ** (1 / 15)) / 2
    assert gamma == pytest.approx(0.9982931, abs=1e-7)
    assert scipy_t.ppf(gamma, 5) == pytest.approx(5.22, abs=0.005)
    assert margins.sme == pytest.approx(scipy_t.ppf(gamma, 5) * 0.975, rel=1e-9)
    assert margins.sme == pytest.approx(5.08818, abs=1e-5)


def test_effects_beyond_me_and_sme_are_marked_apart():
    table = main_table(PLANTED.values())
    marks = effects.stand_out(table, effects.lenth(table))
    assert {letter: mark for letter, mark in marks.items() if mark} == \
        {"E": "SME", "N": "SME", "J": "ME"}
    assert list(marks.index) == list(COLUMNS)


def test_mark_is_strictly_beyond_the_margin():
    margins = effects.Margins(s0=1.2, pse=1.0, me=2.5, sme=5.0, freedom=5.0)
    assert [margins.mark(value) for value in (2.5, -2.5, 2.5001, -2.5001, 5.0, 5.0001, -5.0001)] \
        == ["", "", "ME", "ME", "ME", "SME", "SME"]


def test_lenth_cut_leaves_out_the_large_effects():
    # 24 and 12 lie above 2.5 s0 either way, so making them far larger changes nothing
    larger = dict(PLANTED, E=2400.0, N=-1200.0)
    margins = effects.lenth(main_table(larger.values()))
    assert margins.pse == pytest.approx(0.975, abs=1e-12)


def test_a_magnitude_of_exactly_the_cut_is_left_out():
    # sorted: 0.5 1 1.25 1.5 1.75 1.875 1.9375 2 2.25 2.5 3 4 7.5 20 40, median 2, s0 = 3,
    # cut 7.5; the twelve below it have the median (1.875 + 1.9375) / 2 = 1.90625
    values = [0.5, -1, 1.25, -1.5, 1.75, -1.875, 1.9375, -2, 2.25, -2.5, 3, -4, 7.5, -20, 40]
    margins = effects.lenth(main_table(values))
    assert margins.s0 == 3.0
    assert margins.pse == 1.5 * 1.90625


def test_lenth_with_an_even_count_below_the_cut():
    # magnitudes 1..15: median 8, s0 = 12, cut 30 keeps all fifteen, PSE = 1.5 * 8 = 12
    margins = effects.lenth(main_table([(-1) ** step * step for step in range(1, 16)]))
    assert margins.s0 == pytest.approx(12.0) and margins.pse == pytest.approx(12.0)
    # 15 made 40 times larger falls beyond the cut: median of 1..14 is 7.5, PSE = 11.25
    values = [(-1) ** step * step for step in range(1, 15)] + [-600.0]
    assert effects.lenth(main_table(values)).pse == pytest.approx(11.25)


@pytest.mark.parametrize("first, second", [(0.75, -0.65), (-0.65, 0.75)])
def test_lenth_does_not_depend_on_order(first, second):
    values = dict(PLANTED, C=first, K=second)
    table = main_table(values.values())
    forward = effects.lenth(table)
    backward = effects.lenth(table.iloc[::-1].reset_index(drop=True))
    assert forward == backward
    # kept magnitudes 0.1 .. 1.4 with 0.65 and 0.75 in place of 0.6 and 0.7: median 0.7
    assert forward.pse == pytest.approx(1.5 * (0.65 + 0.75) / 2, abs=1e-12)


@pytest.mark.parametrize("values", [
    [0.0] * 15,
    [0.0] * 8 + [1.0] * 7,
    [0.0] * 7 + [1.0] + [10.0] * 7,
])
def test_lenth_with_a_zero_pse_fails(values):
    # the last: s0 = 1.5, cut 3.75 keeps seven zeros and 1.0, whose median is zero
    with pytest.raises(EffectsError, match="pseudo standard error is zero"):
        effects.lenth(main_table(values))


def test_lenth_needs_every_finite_main_effect():
    table = main_table(PLANTED.values())
    with pytest.raises(EffectsError):
        effects.lenth(table.iloc[:14])
    with pytest.raises(EffectsError):
        effects.lenth(pd.concat([table, table.iloc[:1]], ignore_index=True))
    for bad in (math.nan, math.inf, -math.inf):
        broken = table.copy()
        broken.loc[4, "effect"] = bad
        with pytest.raises(EffectsError):
            effects.lenth(broken)
    with pytest.raises(EffectsError):
        effects.lenth(table.drop(columns="effect"))


def test_lenth_judges_the_mains_only():
    table = effects.estimate(MATRIX, linear(PLANTED) + 30 * column("A") * column("B"))
    margins = effects.lenth(table)
    assert margins.pse == pytest.approx(0.975, abs=1e-9)
    assert set(effects.stand_out(table, margins).index) == set(COLUMNS)


# ln(Qcrit)

def read_case(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def hand_effects(rows, value):
    """Each column's mean over the high trials minus the mean over the low trials."""
    found = {}
    for letter in COLUMNS:
        high = [value(row) for row in rows if row[letter] == "1"]
        low = [value(row) for row in rows if row[letter] == "-1"]
        assert len(high) == len(low) == 16
        found[letter] = sum(high) / 16 - sum(low) / 16
    return found


def hand_pse(values):
    sizes = sorted(abs(value) for value in values)
    s0 = 1.5 * sizes[7]
    kept = [size for size in sizes if size < 2.5 * s0]
    middle = len(kept) // 2
    median = kept[middle] if len(kept) % 2 else (kept[middle - 1] + kept[middle]) / 2
    return 1.5 * median


def test_case_qcrit_effects_against_a_hand_calculation(cases):
    rows = read_case(cases / "screen_trials_outlier.csv")
    charge = [float(row["qcrit_fc"]) for row in rows]
    table = effects.estimate(MATRIX, charge)

    # t28 is 360 fC above its linear value 57.25 fC, which adds 360 / 16 = 22.5 fC to
    # every effect, with the sign of t28's level in that column
    t28 = rows[27]
    assert t28["trial"] == "t28" and float(t28["qcrit_fc"]) == 417.25
    expected = {letter: PLANTED[letter] + 22.5 * int(t28[letter]) for letter in COLUMNS}
    assert expected["E"] == 1.5 and expected["N"] == -34.5 and expected["O"] == -22.6
    assert {letter: by_label(table)[letter] for letter in COLUMNS} == \
        pytest.approx(expected, abs=1e-9)
    assert hand_effects(rows, lambda row: float(row["qcrit_fc"])) == \
        pytest.approx(expected, abs=1e-9)

    # sorted magnitudes: 1.5 21.1 21.6 22.2 22.3 22.6 22.9 23.0 23.1 23.2 23.3 23.5 23.7
    # 26.5 34.5; median 23.0, s0 = 34.5, the cut 86.25 keeps all, PSE = 1.5 * 23.0 = 34.5
    margins = effects.lenth(table)
    assert margins.s0 == pytest.approx(34.5, abs=1e-9)
    assert margins.pse == pytest.approx(34.5, abs=1e-9)
    assert margins.me == pytest.approx(T_975_5 * 34.5, rel=1e-6)
    assert not any(effects.stand_out(table, margins))


def test_case_ln_effects_against_a_hand_calculation(cases):
    rows = read_case(cases / "screen_trials_outlier.csv")
    charge = [float(row["qcrit_fc"]) for row in rows]
    expected = hand_effects(rows, lambda row: math.log(float(row["qcrit_fc"])))
    logs = effects.estimate_log(MATRIX, charge)
    assert {letter: by_label(logs)[letter] for letter in COLUMNS} == \
        pytest.approx(expected, abs=1e-12)
    assert list(logs["label"]) == list(effects.estimate(MATRIX, charge)["label"])

    margins = effects.lenth(logs)
    assert margins.pse == pytest.approx(hand_pse(expected.values()), abs=1e-12)
    assert margins.me == pytest.approx(T_975_5 * hand_pse(expected.values()), rel=1e-6)


def test_ln_effects_of_a_multiplicative_response():
    # Qcrit = 50 * 1.2^E * 0.9^N: the ln effects are 2 ln 1.2 and 2 ln 0.9, the rest zero
    charge = 50 * 1.2 ** column("E") * 0.9 ** column("N")
    estimates = by_label(effects.estimate_log(MATRIX, charge))
    assert estimates["E"] == pytest.approx(2 * math.log(1.2), abs=1e-12)
    assert estimates["N"] == pytest.approx(2 * math.log(0.9), abs=1e-12)
    assert all(abs(estimates[letter]) < 1e-12 for letter in COLUMNS if letter not in "EN")


@pytest.mark.parametrize("bad", [0.0, -3.0])
def test_ln_of_a_qcrit_that_is_not_positive_fails(bad):
    with pytest.raises(EffectsError, match="trial 32: .*not positive"):
        effects.estimate_log(MATRIX, [40.0] * 31 + [bad])


@pytest.mark.parametrize("response", [[40.0] * 31, [40.0] * 31 + [math.nan], None,
                                      [40.0] * 31 + ["40"]])
def test_ln_of_a_garbled_response_fails(response):
    with pytest.raises(EffectsError):
        effects.estimate_log(MATRIX, response)


# outlier trials

def trial_values(outlier, first):
    """Median 80 fC whether the outlier is high or low: 8 at 70, 16 at 80 and 7 at 90."""
    values = [70.0] * 8 + [80.0] * 16 + [90.0] * 7
    values = [outlier] + values[::-1] if first else values + [outlier]
    return {f"t{index:02d}": value for index, value in enumerate(values, start=1)}


@pytest.mark.parametrize("first", [True, False])
@pytest.mark.parametrize("outlier, found", [
    (400.0, False), (399.999, False), (400.001, True), (4000.0, True),
    (16.0, False), (16.001, False), (15.999, True), (1.0, True),
])
def test_outlier_rule_is_five_times_either_way(outlier, found, first):
    values = trial_values(outlier, first)
    median, outliers = effects.outliers(values)
    assert median == 80.0
    name = "t01" if first else "t32"
    assert [item["trial"] for item in outliers] == ([name] if found else [])
    if found:
        assert outliers[0]["qcrit_fc"] == outlier
        assert outliers[0]["ratio"] == pytest.approx(outlier / 80.0)


def test_outliers_high_and_low_in_trial_order():
    values = trial_values(500.0, first=True)
    values["t20"] = 10.0
    _, outliers = effects.outliers(values)
    assert [(item["trial"], item["ratio"]) for item in outliers] == [("t01", 6.25),
                                                                     ("t20", 0.125)]


def test_case_outlier_is_t28(cases):
    rows = read_case(cases / "screen_trials_outlier.csv")
    median, outliers = effects.outliers({row["trial"]: float(row["qcrit_fc"]) for row in rows})
    assert median == pytest.approx(62.8, abs=1e-9)
    assert [item["trial"] for item in outliers] == ["t28"]
    assert outliers[0]["ratio"] == pytest.approx(417.25 / 62.8)


@pytest.mark.parametrize("values", [
    {f"t{index:02d}": 80.0 for index in range(1, 32)},
    {**{f"t{index:02d}": 80.0 for index in range(1, 32)}, "t32": 0.0},
    {**{f"t{index:02d}": 80.0 for index in range(1, 32)}, "t32": -80.0},
    {**{f"t{index:02d}": 80.0 for index in range(1, 32)}, "t32": math.nan},
    {**{f"t{index:02d}": 80.0 for index in range(1, 32)}, "t32": "80"},
    [80.0] * 32,
    None,
])
def test_outliers_of_a_garbled_table_fail(values):
    with pytest.raises(EffectsError):
        effects.outliers(values)
