"""Main effects, alias chains and fold contrast of the 32-trial Qcrit screen."""

import csv
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np
import pandas as pd
from scipy.stats import norm, rankdata, t

from . import design_matrix
from .design_matrix import COLUMNS, RUNS, TRIALS

ALPHA = 1 / RUNS
MAIN = "main"
TWO_FACTOR = "two-factor"
THREE_FACTOR = "three-factor"
FOLD = "fold"

FIELDS = ["label", "kind", "effect_fc", "rank", "pairs", "ln_effect", "stands_out",
          "ln_stands_out"]
MARGIN_FIELDS = ["response", "s0", "pse", "me", "sme", "freedom"]
BEYOND_ME = "ME"
BEYOND_SME = "SME"
LENTH_LEVEL = 0.95
OUTLIER_RATIO = 5.0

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


def _positive(charge, names=None):
    for index, value in enumerate(charge):
        if not value > 0:
            name = names[index] if names else f"trial {index + 1}"
            raise EffectsError(f"{name}: Qcrit {value:g} fC is not positive, so it has no "
                               "logarithm and no ratio to the median")
    return charge


def log_response(response):
    return np.log(_positive(_response(response)))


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


def estimate_log(matrix, response):
    """The same estimates of ln(Qcrit), whose effects are relative changes of Qcrit."""
    return estimate(matrix, log_response(response))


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


@dataclass(frozen=True)
class Margins:
    s0: float
    pse: float
    me: float
    sme: float
    freedom: float

    def mark(self, effect):
        size = abs(effect)
        if size > self.sme:
            return BEYOND_SME
        if size > self.me:
            return BEYOND_ME
        return ""


def margin_factors(count=len(COLUMNS), level=LENTH_LEVEL):
    """Degrees of freedom d = m/3 and the t quantiles that turn PSE into ME and SME."""
    freedom = count / 3
    gamma = (1 + level ** (1 / count)) / 2
    return freedom, float(t.ppf((1 + level) / 2, freedom)), float(t.ppf(gamma, freedom))


def lenth(effects, level=LENTH_LEVEL):
    """Lenth's pseudo standard error, margin of error and simultaneous margin of the mains.

    After "Quick and Easy Analysis of Unreplicated Factorials" (Lenth, Technometrics, 1989).
    The empty column O counts as one of the m = 15 contrasts.
    """
    mains = _mains(effects)
    size = mains["effect"].abs().to_numpy(dtype=float)
    count = len(size)
    s0 = 1.5 * float(np.median(size))
    kept = size[size < 2.5 * s0]
    pse = 1.5 * float(np.median(kept)) if len(kept) else 0.0
    if not pse > 0:
        raise EffectsError("Lenth's pseudo standard error is zero, so no effect can be judged "
                           "against it")

    freedom, individual, simultaneous = margin_factors(count, level)
    return Margins(s0=s0, pse=pse, me=individual * pse, sme=simultaneous * pse, freedom=freedom)


def stand_out(effects, margins):
    """ME or SME for every main effect beyond that margin, blank for the rest."""
    mains = _mains(effects)
    return pd.Series([margins.mark(value) for value in mains["effect"]],
                     index=mains["label"].to_numpy(), name="stands_out").sort_index()


def outliers(values, ratio=OUTLIER_RATIO):
    """Trials more than ratio times above or below the median of the 32 trials.

    values maps each trial name to its Qcrit. Returns the median and the outliers in trial
    order, each with its Qcrit and its ratio to the median.
    """
    if not hasattr(values, "keys"):
        raise EffectsError(f"outliers need Qcrit by trial name, got {values!r}")
    names = list(values.keys())
    charge = _positive(_response([values[name] for name in names]), names)
    median = float(np.median(charge))
    found = []
    for name, value in zip(names, charge):
        if value > ratio * median or value * ratio < median:
            found.append({"trial": name, "qcrit_fc": float(value), "ratio": float(value / median)})
    return median, found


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


def normal_plot(effects, out_png, title, margins=None):
    values = _all_effects(effects)
    order = np.argsort(values, kind="stable")
    count = len(values)
    quantiles = norm.ppf((np.arange(1, count + 1) - 0.5) / count)
    labels = effects["label"].to_numpy()[order]
    kinds = effects["kind"].to_numpy()[order]
    marks = [margins.mark(value) if margins is not None and kind == MAIN else ""
             for value, kind in zip(values[order], kinds)]

    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    plain = np.array([mark == "" for mark in marks])
    axes.scatter(values[order][plain], quantiles[plain], s=12, color="tab:blue")
    for mark, style in ((BEYOND_ME, dict(s=22, marker="o")), (BEYOND_SME, dict(s=34, marker="D"))):
        chosen = np.array([item == mark for item in marks])
        if chosen.any():
            axes.scatter(values[order][chosen], quantiles[chosen], color="tab:red",
                         label=f"main effect beyond {mark}", zorder=3, **style)
    for value, quantile, label in zip(values[order], quantiles, labels):
        axes.annotate(label, (value, quantile), xytext=(3, 2), textcoords="offset points",
                      fontsize=6)

    # margin lines
    if margins is not None:
        for sign in (-1, 1):
            axes.axvline(sign * margins.me, color="tab:red", linestyle="--", linewidth=0.8,
                         label=f"±ME = ±{margins.me:.3g}" if sign > 0 else None)
            axes.axvline(sign * margins.sme, color="tab:red", linestyle=":", linewidth=0.8,
                         label=f"±SME = ±{margins.sme:.3g}" if sign > 0 else None)
        axes.legend(fontsize=6, loc="lower right")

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


def _number(value, places):
    # Round before adding 0.0 to avoid printing -0.0000 for a tiny negative value
    return f"{round(float(value), places) + 0.0:.{places}f}"


def write(effects, ranks, out_csv, log_effects):
    """effects.csv: the Qcrit estimates with ranks, then ln(Qcrit) and the Lenth marks."""
    _all_effects(effects)
    _all_effects(log_effects)
    if list(effects["label"]) != list(log_effects["label"]):
        raise EffectsError("the Qcrit and ln(Qcrit) tables must hold the same estimates in the "
                           "same order")
    ranks = pd.Series(ranks)
    if sorted(ranks.index) != list(COLUMNS) or not np.isfinite(ranks.to_numpy(dtype=float)).all():
        raise EffectsError(f"ranks need one finite value per column {COLUMNS}")
    margins, log_margins = lenth(effects), lenth(log_effects)

    out_csv = Path(out_csv)
    out_csv.parent.mkdir(parents=True, exist_ok=True)
    with open(out_csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for row, log_row in zip(effects.itertuples(index=False),
                                log_effects.itertuples(index=False)):
            main = row.kind == MAIN
            writer.writerow([row.label, row.kind, _number(row.effect, 4),
                             f"{ranks[row.label]:g}" if main else "", row.pairs,
                             _number(log_row.effect, 6),
                             margins.mark(row.effect) if main else "",
                             log_margins.mark(log_row.effect) if main else ""])
    return out_csv


def write_margins(margins, log_margins, out_csv):
    """lenth.csv: s0, PSE, ME and SME of the Qcrit effects (fC) and of the ln(Qcrit) effects."""
    out_csv = Path(out_csv)
    out_csv.parent.mkdir(parents=True, exist_ok=True)
    with open(out_csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(MARGIN_FIELDS)
        for name, item in (("qcrit_fc", margins), ("ln_qcrit", log_margins)):
            writer.writerow([name, *(f"{value:.6f}" for value in
                                     (item.s0, item.pse, item.me, item.sme)), f"{item.freedom:g}"])
    return out_csv


def write_all(matrix, response, out, title):
    """Effects and ln(Qcrit) effects of a whole screen with their ranks and Lenth margins,
    written to out as effects.csv, lenth.csv and normal.png; returns the estimates, the ln
    estimates, the ranks and both margins."""
    out = Path(out)
    estimates = estimate(matrix, response)
    log_estimates = estimate_log(matrix, response)
    ranks = rank(estimates)
    margins, log_margins = lenth(estimates), lenth(log_estimates)
    write(estimates, ranks, out / "effects.csv", log_estimates)
    write_margins(margins, log_margins, out / "lenth.csv")
    normal_plot(estimates, out / "normal.png", title, margins)
    return estimates, log_estimates, ranks, margins, log_margins
