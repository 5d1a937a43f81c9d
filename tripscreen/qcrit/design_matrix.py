"""Folded-over Plackett-Burman design: 15 columns in 32 trials."""

import itertools
import math
import sys
from dataclasses import dataclass

import numpy as np

COLUMNS = "ABCDEFGHIJKLMNO"
GENERATOR = (+1, +1, +1, +1, -1, +1, -1, +1, +1, -1, -1, +1, -1, -1, -1)
RUNS = 16
TRIALS = 2 * RUNS

BALANCE = "balance"
ORTHOGONALITY = "orthogonality"
MAIN_AGAINST_PAIRS = "main effects against two-factor columns"
SHAPE = "shape and levels"


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class AliasChain:
    column: str
    contrast: np.ndarray
    pairs: tuple

    @property
    def label(self):
        return f"2fi:{self.column}"

    def pairs_text(self):
        return " ".join(f"{'+' if sign > 0 else '-'}{first}{second}"
                        for first, second, sign in self.pairs)


def plackett_burman(generator=GENERATOR):
    try:
        row = list(generator)
    except TypeError:
        raise DesignError(f"generator must be a sequence of +1 and -1, not {generator!r}") from None
    if len(row) != len(COLUMNS):
        raise DesignError(f"generator has {len(row)} entries, the design needs {len(COLUMNS)}")
    if any(isinstance(value, bool) or value not in (-1, 1) for value in row):
        raise DesignError(f"generator entries must be +1 or -1, got {row}")

    rows = [np.array(row)]
    for _ in range(RUNS - 2):
        rows.append(np.roll(rows[-1], 1))
    rows.append(-np.ones(len(COLUMNS), dtype=int))
    return np.array(rows, dtype=int)


def fold_over(matrix):
    matrix = np.asarray(matrix, dtype=int)
    if matrix.shape != (RUNS, len(COLUMNS)):
        raise DesignError(f"fold-over needs a {RUNS}x{len(COLUMNS)} matrix, got {matrix.shape}")
    mirror = -matrix
    return np.vstack([matrix, mirror])


def design():
    return fold_over(plackett_burman())


def fold_contrast(matrix):
    rows = np.shape(matrix)[0] if np.ndim(matrix) else 0
    if rows != TRIALS:
        raise DesignError(f"the fold contrast needs {TRIALS} trials, got {rows}")
    return np.concatenate([np.ones(RUNS, dtype=int), -np.ones(RUNS, dtype=int)])


def _shape_problem(matrix):
    if matrix.ndim != 2 or matrix.shape != (TRIALS, len(COLUMNS)):
        return f"needs {TRIALS}x{len(COLUMNS)}, got {'x'.join(map(str, matrix.shape))}"
    if matrix.dtype.kind not in "iuf":
        return f"entries must be numbers, got {matrix.dtype}"
    bad = sorted({COLUMNS[column] for _, column in np.argwhere(~np.isin(matrix, (-1, 1)))})
    if bad:
        return f"entries other than +1 and -1 in columns {', '.join(bad)}"
    return ""


def _pair_products(matrix):
    return {(first, second): matrix[:, first] * matrix[:, second]
            for first, second in itertools.combinations(range(matrix.shape[1]), 2)}


def checks(matrix):
    try:
        matrix = np.asarray(matrix)
        problem = _shape_problem(matrix)
    except (TypeError, ValueError) as error:
        problem = f"not a matrix ({error})"
    if problem:
        return [(SHAPE, False, problem)] + [
            (name, False, "not run") for name in (BALANCE, ORTHOGONALITY, MAIN_AGAINST_PAIRS)]
    matrix = matrix.astype(int)
    results = [(SHAPE, True, "")]

    # balance
    highs = (matrix == 1).sum(axis=0)
    unbalanced = [f"{COLUMNS[column]} ({highs[column]} high)"
                  for column in range(len(COLUMNS)) if highs[column] != RUNS]
    results.append((BALANCE, not unbalanced, f"columns {', '.join(unbalanced)}" if unbalanced else ""))

    # orthogonality
    products = matrix.T @ matrix
    skewed = [COLUMNS[first] + COLUMNS[second]
              for first, second in itertools.combinations(range(len(COLUMNS)), 2)
              if products[first, second] != 0]
    results.append((ORTHOGONALITY, not skewed, f"pairs {', '.join(skewed)}" if skewed else ""))

    # main effects against two-factor columns
    # Every main/pair combination is one three-column product, so we count failing triples.
    # Naming the columns found in the most of them points at an unfolded column, which
    # sits in every triple it breaks.
    failing = [triple for triple in itertools.combinations(range(len(COLUMNS)), 3)
               if np.prod(matrix[:, triple], axis=1).sum() != 0]
    if failing:
        counts = np.bincount(np.ravel(failing), minlength=len(COLUMNS))
        worst = [COLUMNS[column] for column in np.flatnonzero(counts == counts.max())]
        total = math.comb(len(COLUMNS), 3)
        detail = f"columns {', '.join(worst)} in {len(failing)} of {total} column triples"
    else:
        detail = ""
    results.append((MAIN_AGAINST_PAIRS, not failing, detail))
    return results


def require(matrix):
    failed = [f"{name} ({detail})" for name, passed, detail in checks(matrix) if not passed]
    if failed:
        raise DesignError("design matrix fails: " + "; ".join(failed))
    return np.asarray(matrix).astype(int)


def alias_chains(matrix):
    matrix = require(matrix)
    top = matrix[:RUNS]
    grouped = {column: [] for column in range(len(COLUMNS))}
    for (first, second), product in _pair_products(matrix).items():
        found = [(column, sign) for column in range(len(COLUMNS)) for sign in (1, -1)
                 if np.array_equal(product, sign * np.concatenate([top[:, column], top[:, column]]))]
        if len(found) != 1:
            raise DesignError(f"pair {COLUMNS[first]}{COLUMNS[second]} matches no single column "
                              f"of the unfolded half")
        column, sign = found[0]
        grouped[column].append((COLUMNS[first], COLUMNS[second], sign))

    sizes = {COLUMNS[column]: len(pairs) for column, pairs in grouped.items()}
    if any(size != 7 for size in sizes.values()):
        raise DesignError(f"alias chains must hold 7 pairs each, got {sizes}")
    return [AliasChain(COLUMNS[column], np.concatenate([top[:, column], top[:, column]]),
                       tuple(grouped[column]))
            for column in range(len(COLUMNS))]


def table(matrix):
    lines = ["trial  " + " ".join(COLUMNS)]
    for trial, row in enumerate(matrix, start=1):
        lines.append(f"{trial:5d}  " + " ".join("+" if value > 0 else "-" for value in row))
    return "\n".join(lines)


def main(argv=None):
    if argv:
        print("usage: python -m tripscreen.qcrit.design_matrix (takes no arguments)", file=sys.stderr)
        return 2
    try:
        matrix = design()
    except DesignError as error:
        print(f"design matrix: FAIL ({error})")
        return 1

    results = checks(matrix)
    if results[0][1]:
        print(table(matrix))
        print()
    for name, passed, detail in results:
        print(f"{name}: pass" if passed else f"{name}: FAIL ({detail})")
    passed = all(passed for _, passed, _ in results)
    print(f"design matrix: {'pass' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
