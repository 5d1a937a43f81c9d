"""What the pad and HBT benches share: signoff's header, the search, the replay pair and the
task tables."""

import csv
import os
from pathlib import Path

from .. import kit, pool
from . import qcrit

SIGNOFF_NAMES = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
MARGIN_FC = 0.2


class BenchError(Exception):
    pass


def signoff_header():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise BenchError(f"SIGNOFF_HEADER names no file ({path!r})")
    return f'.include "{path}"'


def require_signoff():
    for name in SIGNOFF_NAMES:
        if not os.environ.get(name):
            raise BenchError(f"--signoff needs {name}")


def search(strike_at):
    """The logic paths' search from 1 fC; strike_at(charge_fc) runs one fresh deck and says
    whether it flipped. Returns the result and the count of runs."""
    runs = []

    def flip(charge_fc):
        runs.append(charge_fc)
        return strike_at(charge_fc)

    return qcrit.search(flip), len(runs)


def replay_pair(qcrit_fc, strike_at):
    """Qcrit - 0.2 fC must hold and Qcrit + 0.2 fC must flip; strike_at(side, charge_fc) runs
    one fresh deck and returns (flipped, values)."""
    sides = []
    for side, charge in (("below", qcrit_fc - MARGIN_FC), ("above", qcrit_fc + MARGIN_FC)):
        flipped, values = strike_at(side, charge)
        sides.append({"qcrit_fc": f"{qcrit_fc:.4f}", "side": side, "charge_fc": f"{charge:.4f}",
                      "flipped": int(flipped), "injected_fc": f"{values['charge'] * 1e15:.4f}",
                      "charge_error_pct": f"{100 * values['charge_error']:.4f}",
                      "miss": int(flipped if side == "below" else not flipped), "values": values})
    return sides


def replay_summary(sides, point):
    """Misses, values replayed (told apart by point(side)) and the largest charge error (%)."""
    if not sides:
        raise BenchError("nothing was replayed")
    misses = sum(int(side["miss"]) for side in sides)
    points = len({point(side) for side in sides})
    error = max(float(side["charge_error_pct"]) for side in sides)
    return misses, points, error


def run_tasks(function, tasks, jobs, label):
    results = pool.run(function, tasks, jobs, label)
    failed = pool.errors(results)
    if failed:
        raise BenchError("; ".join(failed))
    return results


def write_rows(path, rows, fields):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    kit.write_rows(path, rows, fields)
    return path


def read_rows(path, fields):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != fields:
            raise BenchError(f"{path}: header must be {','.join(fields)}")
        return list(reader)
