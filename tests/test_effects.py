"""Effect estimates, ranks, normal plot and effects table."""

import csv
import math

import numpy as np
import pandas as pd
import pytest

from tripscreen import design_matrix, effects
from tripscreen.design_matrix import COLUMNS
from tripscreen.effects import EffectsError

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


def test_normal_plot_refuses_a_short_table(tmp_path):
    table = effects.estimate(MATRIX, [40.0] * 32)
    with pytest.raises(EffectsError):
        effects.normal_plot(table.iloc[:30], tmp_path / "normal.png", "typ")
    assert not (tmp_path / "normal.png").exists()


def test_write_gives_31_rows_with_ranks_on_mains_only(tmp_path):
    charge = 40 + 3 * column("E") - 1 * column("N")
    table = effects.estimate(MATRIX, charge)
    out = effects.write(table, effects.rank(table), tmp_path / "effects.csv")
    with open(out, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 31
    assert list(rows[0]) == ["label", "kind", "effect_fc", "rank", "pairs"]
    named = {row["label"]: row for row in rows}
    assert named["E"]["effect_fc"] == "6.0000" and named["E"]["rank"] == "1"
    assert named["N"]["effect_fc"] == "-2.0000" and named["N"]["rank"] == "2"
    assert named["A"]["effect_fc"] == "0.0000" and named["A"]["rank"] == "9"
    assert all(row["rank"] == "" for row in rows if row["kind"] != "main")
    assert named["fold"]["kind"] == "three-factor"
