"""Main effects, alias chains and fold contrast of the 32-trial Qcrit screen."""

import csv
import math
import numbers
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np
import pandas as pd
from scipy.stats import norm, rankdata

from . import design_matrix
from .design_matrix import COLUMNS, RUNS, TRIALS

ALPHA = 1 / RUNS
MAIN = "main"
TWO_FACTOR = "two-factor"
THREE_FACTOR = "three-factor"
FOLD = "fold"

# Magnitudes are rounded to this step (fC) before ranking. Sums over different trial
# orders can differ in the last bit, and that must not split a true tie.
TIE_FC = 1e-9


class EffectsError(Exception):
    pass


def _response(response):
    if response is None or isinstance(response, (str, bytes, dict, set)):
        raise EffectsError(f"response must be a sequence of {TRIALS} Qcrit values, got {response!r}")
    try:
        values = list(response)
    except TypeError:
        raise EffectsError(f"response must be a sequence of {TRIALS} Qcrit values, "
                           f"got {response!r}") from None
    if len(values) != TRIALS:
        raise EffectsError(f"response has {len(values)} values, the screen needs all {TRIALS}")

    for trial, value in enumerate(values, start=1):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise EffectsError(f"trial {trial}: Qcrit must be a number, got {value!r}")
        if not math.isfinite(value):
            raise EffectsError(f"trial {trial}: Qcrit is {value}")
    return np.array(values, dtype=float)


def estimate(matrix, response):
    matrix = design_matrix.require(matrix)
    charge = _response(response)

    rows = []
    for column, letter in enumerate(COLUMNS):
        rows.append({"label": letter, "kind": MAIN,
                     "effect": ALPHA * float(matrix[:, column] @ charge), "pairs": ""})
    for chain in design_matrix.alias_chains(matrix):
        rows.append({"label": chain.label, "kind": TWO_FACTOR,
                     "effect": ALPHA * float(chain.contrast @ charge), "pairs": chain.pairs_text()})
    rows.append({"label": FOLD, "kind": THREE_FACTOR,
                 "effect": ALPHA * float(design_matrix.fold_contrast(matrix) @ charge), "pairs": ""})
    return pd.DataFrame(rows, columns=["label", "kind", "effect", "pairs"])


def _mains(effects):
    missing = {"label", "kind", "effect"} - set(effects.columns)
    if missing:
        raise EffectsError(f"effects table lacks {', '.join(sorted(missing))}")
    mains = effects[effects["kind"] == MAIN]
    if sorted(mains["label"]) != list(COLUMNS):
        raise EffectsError(f"effects table needs one main effect per column {COLUMNS}, "
                           f"got {', '.join(map(str, mains['label']))}")
    values = mains["effect"].to_numpy(dtype=float)
    if not np.isfinite(values).all():
        raise EffectsError("main effects must be finite")
    return mains


def rank(effects):
    mains = _mains(effects)
    magnitude = np.round(mains["effect"].abs().to_numpy(dtype=float) / TIE_FC)
    ranks = pd.Series(rankdata(-magnitude, method="average"), index=mains["label"].to_numpy(),
                      name="rank")
    return ranks.sort_index()


def _all_effects(effects):
    _mains(effects)
    if len(effects) != 2 * len(COLUMNS) + 1:
        raise EffectsError(f"effects table needs {2 * len(COLUMNS) + 1} estimates, got {len(effects)}")
    values = effects["effect"].to_numpy(dtype=float)
    if not np.isfinite(values).all():
        raise EffectsError("estimates must be finite")
    return values


def normal_plot(effects, out_png, title):
    values = _all_effects(effects)
    order = np.argsort(values, kind="stable")
    count = len(values)
    quantiles = norm.ppf((np.arange(1, count + 1) - 0.5) / count)
    labels = effects["label"].to_numpy()[order]

    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    axes.scatter(values[order], quantiles, s=12, color="tab:blue")
    for value, quantile, label in zip(values[order], quantiles, labels):
        axes.annotate(label, (value, quantile), xytext=(3, 2), textcoords="offset points",
                      fontsize=6)
    axes.set_xlabel("estimate (fC)")
    axes.set_ylabel("normal quantile")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    out_png = Path(out_png)
    out_png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out_png)
    plt.close(figure)
    return out_png


def write(effects, ranks, out_csv):
    _all_effects(effects)
    ranks = pd.Series(ranks)
    if sorted(ranks.index) != list(COLUMNS) or not np.isfinite(ranks.to_numpy(dtype=float)).all():
        raise EffectsError(f"ranks need one finite value per column {COLUMNS}")

    out_csv = Path(out_csv)
    out_csv.parent.mkdir(parents=True, exist_ok=True)
    with open(out_csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["label", "kind", "effect_fc", "rank", "pairs"])
        for row in effects.itertuples(index=False):
            place = f"{ranks[row.label]:g}" if row.kind == MAIN else ""
            # Round before adding 0.0 to avoid printing -0.0000 for a tiny negative effect
            effect = round(float(row.effect), 4) + 0.0
            writer.writerow([row.label, row.kind, f"{effect:.4f}", place, row.pairs])
    return out_csv
