"""Replay of reported Qcrit values in fresh run folders."""

import csv
from pathlib import Path

from . import study
from .strike import Pulse

MARGIN_FC = 0.2
FIELDS = ["path", "shape", "transistor", "qcrit_fc", "side", "charge_fc", "flipped",
          "injected_fc", "charge_error_pct", "miss"]


def replay(rows, corner, root, make_setup=study.make_setup, signoff=False, jobs=1):
    """Qcrit - 0.2 fC must hold the output and Qcrit + 0.2 fC must flip it.

    Each row has a fresh folder of its own, so rows can run on several workers.
    """
    tasks = [(index, row, corner, str(root), signoff) for index, row in enumerate(rows)]
    if jobs > 1:
        from .. import pool
        results = pool.run(_replay_task, tasks, jobs,
                           label=lambda task: f"replay {task[1]['path']} {task[1]['shape']} "
                                              f"{task[1]['transistor']}")
        failed = pool.errors(results)
        if failed:
            raise study.StrikeError("; ".join(failed))
    else:
        results = [_replay_row(*task, make_setup) for task in tasks]
    found = [item for result in results for item in result["sides"]]
    for item in found:
        print(f"{item['path']} {item['shape']} {item['transistor']} {item['side']} "
              f"{item['charge_fc']} fC: {'flip' if item['flipped'] else 'hold'}"
              f"{'  MISS' if item['miss'] else ''}")
    return found


def _replay_task(task, worker_folder):
    return _replay_row(*task)


def _replay_row(index, row, corner, root, signoff, make_setup=study.make_setup):
    folder = Path(root) / f"{index}_{row['path']}_{row['shape']}_{row['transistor']}"
    setup = make_setup(row["path"], corner, row["transistor"], folder / "level", signoff)
    qcrit_fc = float(row["qcrit_fc"])
    sides = []
    for side, charge in (("below", qcrit_fc - MARGIN_FC), ("above", qcrit_fc + MARGIN_FC)):
        pulse = Pulse(row["shape"], charge * 1e-15)
        flipped, values = study.strike(setup, pulse, row["transistor"], folder / side,
                                       check_charge=False)
        missed = flipped if side == "below" else not flipped
        sides.append({
            "path": row["path"], "shape": row["shape"], "transistor": row["transistor"],
            "qcrit_fc": f"{qcrit_fc:.4f}", "side": side, "charge_fc": f"{charge:.4f}",
            "flipped": int(flipped), "injected_fc": f"{values['charge'] * 1e15:.4f}",
            "charge_error_pct": f"{100 * values['charge_error']:.4f}", "miss": int(missed),
        })
    return {"sides": sides}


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
