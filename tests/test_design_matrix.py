"""Folded Plackett-Burman design, its checks and alias chains."""

import itertools
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import apply_patch
from tripscreen.qcrit import design_matrix
from tripscreen.qcrit.design_matrix import COLUMNS, DesignError

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "unfolded_column.patch"
E = COLUMNS.index("E")
FOLDED = design_matrix.design


def unfolded(letter="E"):
    matrix = FOLDED()
    column = COLUMNS.index(letter)
    matrix[16:, column] = matrix[:16, column]
    return matrix


def results(matrix):
    return {name: passed for name, passed, _ in design_matrix.checks(matrix)}


# construction

def test_generator_is_row_one_and_rows_shift_right():
    matrix = design_matrix.plackett_burman()
    assert matrix.shape == (16, 15)
    assert list(matrix[0]) == [1, 1, 1, 1, -1, 1, -1, 1, 1, -1, -1, 1, -1, -1, -1]
    for row in range(1, 15):
        assert list(matrix[row]) == [matrix[row - 1][-1]] + list(matrix[row - 1][:-1])
    assert (matrix[15] == -1).all()


def test_fold_over_appends_the_negated_rows():
    top = design_matrix.plackett_burman()
    matrix = design_matrix.design()
    assert matrix.shape == (32, 15)
    assert (matrix[:16] == top).all()
    assert (matrix[16:] == -top).all()


def test_every_check_passes_on_the_design():
    checks = design_matrix.checks(design_matrix.design())
    assert [name for name, _, _ in checks] == [
        "shape and levels", "balance", "orthogonality", "main effects against two-factor columns"]
    assert all(passed for _, passed, _ in checks)
    design_matrix.require(design_matrix.design())


def test_main_prints_the_matrix_and_passes(capsys):
    assert design_matrix.main([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].split() == ["trial"] + list(COLUMNS)
    assert lines[1].split() == ["1"] + list("++++-+-++--+---")
    assert lines[32].split() == ["32"] + ["+"] * 15
    assert lines[-1] == "design matrix: pass"


# alias chains

def test_alias_chains_split_the_105_pairs_into_15_chains_of_7():
    matrix = design_matrix.design()
    chains = design_matrix.alias_chains(matrix)
    assert [chain.column for chain in chains] == list(COLUMNS)
    assert all(len(chain.pairs) == 7 for chain in chains)

    pairs = sorted((first, second) for chain in chains for first, second, _ in chain.pairs)
    assert pairs == list(itertools.combinations(COLUMNS, 2))

    for chain in chains:
        column = COLUMNS.index(chain.column)
        assert list(chain.contrast) == list(matrix[:16, column]) * 2
        assert (matrix.T @ chain.contrast == 0).all()
        for first, second, sign in chain.pairs:
            product = matrix[:, COLUMNS.index(first)] * matrix[:, COLUMNS.index(second)]
            assert (product == sign * chain.contrast).all()


def test_fold_contrast_is_clear_of_mains_and_pairs():
    matrix = design_matrix.design()
    fold = design_matrix.fold_contrast(matrix)
    assert list(fold) == [1] * 16 + [-1] * 16
    assert (matrix.T @ fold == 0).all()
    for first, second in itertools.combinations(range(15), 2):
        assert (matrix[:, first] * matrix[:, second]) @ fold == 0


def test_alias_chains_refuse_an_unfolded_design():
    with pytest.raises(DesignError):
        design_matrix.alias_chains(unfolded())


# planted faults

def test_unfolded_column_fails_only_the_main_against_pair_check():
    checks = {name: (passed, detail) for name, passed, detail in design_matrix.checks(unfolded())}
    assert checks["balance"][0]
    assert checks["orthogonality"][0]
    passed, detail = checks["main effects against two-factor columns"]
    assert not passed
    assert detail.startswith("columns E ")


def test_main_fails_on_an_unfolded_column(monkeypatch, capsys):
    monkeypatch.setattr(design_matrix, "design", unfolded)
    assert design_matrix.main([]) == 1
    out = capsys.readouterr().out
    assert "main effects against two-factor columns: FAIL (columns E " in out
    assert out.splitlines()[-1] == "design matrix: FAIL"


def test_unfolded_column_patch_makes_the_module_fail(tmp_path):
    target = tmp_path / "tripscreen" / "qcrit"
    target.mkdir(parents=True)
    shutil.copy(ROOT / "tripscreen" / "qcrit" / "design_matrix.py", target / "design_matrix.py")
    apply_patch(PATCH, tmp_path)
    assert ((target / "design_matrix.py").read_text()
            != (ROOT / "tripscreen" / "qcrit" / "design_matrix.py").read_text())

    run = subprocess.run([sys.executable, str(target / "design_matrix.py")],
                         capture_output=True, text=True)
    assert run.returncode == 1
    assert "main effects against two-factor columns: FAIL (columns E " in run.stdout
    assert run.stdout.splitlines()[-1] == "design matrix: FAIL"


# garbled input

@pytest.mark.parametrize("generator", [
    design_matrix.GENERATOR[:14],
    design_matrix.GENERATOR + (1,),
    design_matrix.GENERATOR[:4] + (0,) + design_matrix.GENERATOR[5:],
    design_matrix.GENERATOR[:4] + ("-",) + design_matrix.GENERATOR[5:],
    None,
])
def test_garbled_generator_raises(generator):
    with pytest.raises(DesignError):
        design_matrix.plackett_burman(generator)


def test_unbalanced_column_fails_balance():
    matrix = design_matrix.design()
    matrix[31, E] = -matrix[31, E]
    checks = {name: (passed, detail) for name, passed, detail in design_matrix.checks(matrix)}
    assert not checks["balance"][0]
    assert "E (" in checks["balance"][1]
    with pytest.raises(DesignError, match="balance"):
        design_matrix.require(matrix)


def test_repeated_column_fails_orthogonality_only():
    matrix = design_matrix.design()
    matrix[:, 1] = matrix[:, 0]
    checks = {name: (passed, detail) for name, passed, detail in design_matrix.checks(matrix)}
    assert checks["balance"][0]
    assert not checks["orthogonality"][0]
    assert checks["orthogonality"][1] == "pairs AB"


@pytest.mark.parametrize("matrix", [
    design_matrix.design()[:31],
    design_matrix.design()[:, :14],
    design_matrix.plackett_burman(),
    np.where(np.arange(32 * 15).reshape(32, 15) == 7, 0, design_matrix.design()),
    np.where(np.arange(32 * 15).reshape(32, 15) == 7, np.nan, design_matrix.design()),
    [[1, -1], [1]],
])
def test_wrong_shape_or_levels_fail_every_check(matrix):
    assert not any(results(matrix).values())
    with pytest.raises(DesignError, match="shape and levels"):
        design_matrix.require(matrix)
