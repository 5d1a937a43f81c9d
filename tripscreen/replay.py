"""Replay of reported Qcrit values in fresh run folders."""

import csv
from pathlib import Path

from . import study
from .strike import Pulse

MARGIN_FC = 0.2
FIELDS = ["path", "shape", "transistor", "qcrit_fc", "side", "charge_fc", "flipped",
          "injected_fc", "charge_error_pct", "miss"]


def replay(rows, corner, root, make_setup=study.make_setup, signoff=False):
    """Qcrit - 0.2 fC must hold the output and Qcrit + 0.2 fC must flip it."""
    results = []
    for index, row in enumerate(rows):
        folder = Path(root) / f"{index}_{row['path']}_{row['shape']}_{row['transistor']}"
        setup = make_setup(row["path"], corner, row["transistor"], folder / "level", signoff)
        qcrit_fc = float(row["qcrit_fc"])
        for side, charge in (("below", qcrit_fc - MARGIN_FC), ("above", qcrit_fc + MARGIN_FC)):
            pulse = Pulse(row["shape"], charge * 1e-15)
            flipped, values = study.strike(setup, pulse, row["transistor"], folder / side,
                                           check_charge=False)
            missed = flipped if side == "below" else not flipped
            results.append({
                "path": row["path"], "shape": row["shape"], "transistor": row["transistor"],
                "qcrit_fc": f"{qcrit_fc:.4f}", "side": side, "charge_fc": f"{charge:.4f}",
                "flipped": int(flipped), "injected_fc": f"{values['charge'] * 1e15:.4f}",
                "charge_error_pct": f"{100 * values['charge_error']:.4f}", "miss": int(missed),
            })
            print(f"{row['path']} {row['shape']} {row['transistor']} {side} {charge:.4f} fC: "
                  f"{'flip' if flipped else 'hold'}{'  MISS' if missed else ''}")
    return results


def summary(results):
    """Misses, Qcrit values replayed, and the largest charge error in percent."""
    if not results:
        raise study.StrikeError("nothing was replayed")
    misses = sum(int(result["miss"]) for result in results)
    points = len({(r["path"], r["shape"], r["transistor"], r["qcrit_fc"]) for r in results})
    charge_error = max(float(result["charge_error_pct"]) for result in results)
    return misses, points, charge_error


def write_table(rows, fields, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows(rows)
    return out


def write(results, out):
    return write_table(results, FIELDS, out)


QCRIT_FIELDS = ["path", "corner", "shape", "transistor", "input_level", "output_high",
                "qcrit_fc", "low_fc", "high_fc", "runs", "seconds_per_run"]


def read_qcrit(path):
    path = Path(path)
    if not path.is_file():
        raise study.StrikeError(f"no Qcrit table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise study.StrikeError(f"{path}: no Qcrit rows")
    for row in rows:
        missing = [field for field in QCRIT_FIELDS if not row.get(field)]
        if missing:
            raise study.StrikeError(f"{path}: row {row} lacks {missing}")
        try:
            float(row["qcrit_fc"])
        except ValueError:
            raise study.StrikeError(f"{path}: Qcrit '{row['qcrit_fc']}' is not a number") \
                from None
    return rows
