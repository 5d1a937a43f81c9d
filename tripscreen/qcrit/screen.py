"""The folded Plackett-Burman screen of one path: 32 trials, their replays and the effects."""

import csv
import dataclasses
import json
import math
import os
import shutil
import time
from pathlib import Path

import pandas

from .. import kit, pool
from . import design_matrix, effects, factors, paper, qcrit, replay, study

BUILD = study.BUILD
START_MODES = ("nominal", "cold", "warm")
FOLDERS = {"warm": "screen", "nominal": "screen-nominal", "cold": "screen-cold"}
# first half-width of a fold-over bracket, as a fraction of its guess
FOLD_HALF_WIDTH = 0.05
# collection efficiencies Qs (fC) for the SER ratio of the Qcrit bounds
COLLECTION_FC = (2.0, 5.0, 10.0, 20.0, 50.0)
PAPER_CELLS = {"inv_chain": ("INV",), "nand_nor": ("NAND2", "NOR2"), "xor_path": ("XOR2",)}

TRIAL_FIELDS = ["trial", *factors.COLUMNS, "shape", "transistor", "start", "start_fc",
                "qcrit_fc", "low_fc", "high_fc", "runs", "seconds_per_run", "below_flipped",
                "above_flipped", "replay_miss", "charge_error_pct"]
REPLAY_FIELDS = ["trial", "side", "charge_fc", "flipped", "injected_fc", "charge_error_pct",
                 "miss", "log_warning"]


ANALYSIS = ("effects.csv", "lenth.csv", "normal.png", "comparison.csv", "bounds.csv")
OUTPUTS = ("trials.csv", "replays.csv", *ANALYSIS, "summary.json", "errors.txt")


class ScreenError(Exception):
    pass


def trials(matrix):
    """The 32 rows of the design, named t01 to t32."""
    return [(f"t{index + 1:02d}", dict(zip(factors.COLUMNS, map(int, row))))
            for index, row in enumerate(matrix)]


def bounds_of(named):
    """The trials with every column high and every column low (the paper's Qcrit bounds).

    The generator design holds both, as row 16 (all low) and its fold (all high), so the
    bounds cost no search of their own.
    """
    found = {}
    for name, levels in named:
        for bound, level in (("all_high", 1), ("all_low", -1)):
            if all(value == level for value in levels.values()):
                found[bound] = name
    if set(found) != {"all_high", "all_low"}:
        raise ScreenError(f"the design has no trial for {sorted({'all_high', 'all_low'} - set(found))}")
    return found


def screen_folder(start, corner_name, path):
    if start not in FOLDERS:
        raise ScreenError(f"start must be one of {', '.join(START_MODES)}, not '{start}'")
    return BUILD / FOLDERS[start] / corner_name / path


def nominal_rows(path, corner):
    """The nominal search of each pulse shape and struck transistor of the path."""
    table = BUILD / "qcrit" / f"{corner.name}.csv"
    rows = {(row["shape"], row["transistor"]): row for row in replay.read_qcrit(table)
            if row["path"] == path}
    missing = [key for key in ((s, t) for s in study.SHAPES for t in study.TRANSISTORS)
               if key not in rows]
    if missing:
        raise ScreenError(f"{table}: no nominal bracket of {path} for {missing}")
    return rows


def nominal_starts(path, corner, mode):
    """Each search starts at the low end of the nominal bracket, or cold at 1 fC."""
    if mode == "cold":
        return {}
    if mode not in START_MODES:
        raise ScreenError(f"start must be one of {', '.join(START_MODES)}, not '{mode}'")
    return {key: float(row["low_fc"]) for key, row in nominal_rows(path, corner).items()}


def fold_guess(mirror_fc, own_nominal_fc, mirror_nominal_fc):
    """Expected Qcrit of a fold-over trial, from the trial it negates.

    A linear response gives Q(-x) = 2 b0 - Q(x), and since the fold negates J and N too, we
    take 2 b0 as the nominal Qcrit of the fold's own shape and transistor plus that of its
    mirror's, which also keeps their J by N interaction.
    """
    return own_nominal_fc + mirror_nominal_fc - mirror_fc


def fold_start(mirror, own_nominal, mirror_nominal, half_width=FOLD_HALF_WIDTH):
    """Search arguments of a fold-over trial, and how it starts.

    A guess at or below the search floor falls back to the nominal start of the fold's own
    shape and transistor, as in a nominal screen.
    """
    guess = fold_guess(float(mirror["qcrit_fc"]), float(own_nominal["qcrit_fc"]),
                       float(mirror_nominal["qcrit_fc"]))
    if guess <= qcrit.FLOOR:
        return "nominal", {"start": float(own_nominal["low_fc"])}
    return "fold", {"guess": guess, "half_width": half_width * guess}


def trial_setup(base, levels, vth, folder):
    """The trial's netlist is written into its own folder beside the decks it serves."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "trial_netlist.sp"
    source = Path(base.netlist)
    netlist.write_text(factors.trial_netlist(source.read_text(), base.path, levels))
    return dataclasses.replace(base, netlist=str(netlist.resolve()), source=str(source),
                               levels=tuple(sorted(levels.items())), vth=tuple(sorted(vth.items())))


def _search(task, folder):
    name, levels, base, vth, kind, arguments, failed, runner = task
    setup = trial_setup(base, levels, vth, folder)
    shape, transistor = factors.shape(levels), factors.transistor(levels)
    # runner is passed only when asked for, so that study.find_qcrit's default stands
    if runner is not None:
        arguments = {**arguments, "runner": runner}
    began = time.perf_counter()
    result, timings = study.find_qcrit(setup=setup, shape=shape, transistor=transistor,
                                       folder=folder, failed_dir=Path(failed) / name,
                                       **arguments)
    elapsed = time.perf_counter() - began
    start_fc = arguments["guess"] if kind == "fold" else arguments["start"]
    return {
        # the whole search on its worker, a session's start included (not written to trials.csv)
        "search_seconds": elapsed,
        "trial": name, **{letter: levels[letter] for letter in factors.COLUMNS},
        "shape": shape, "transistor": transistor, "start": kind, "start_fc": f"{start_fc:.4f}",
        "qcrit_fc": f"{result.qcrit:.4f}", "low_fc": f"{result.low:.4f}",
        "high_fc": f"{result.high:.4f}", "runs": result.runs,
        "seconds_per_run": f"{sum(timings) / len(timings):.3f}",
    }


def search_trials(path, corner, start, jobs, bases, vth, failed, runner=None,
                  half_width=FOLD_HALF_WIDTH):
    """One search per trial, results in design order.

    A warm screen searches the first half from the nominal brackets and then each fold-over
    trial from its mirror's Qcrit. When a trial of the first half fails, the fold-over half
    is not run and only the first half's results come back.
    """
    named = trials(design_matrix.require(design_matrix.design()))
    starts = nominal_starts(path, corner, start)

    def task(name, levels, kind, arguments):
        return (name, levels, bases[factors.transistor(levels)], vth, kind, arguments,
                str(failed), runner)

    def first(levels):
        if start == "cold":
            return "cold", {"start": 1.0}
        return "nominal", {"start": starts[(factors.shape(levels), factors.transistor(levels))]}

    label = lambda item: f"{path} {item[0]}"
    if start != "warm":
        return pool.run(_search, [task(name, levels, *first(levels)) for name, levels in named],
                        jobs, label=label)

    half = design_matrix.RUNS
    nominal = nominal_rows(path, corner)
    results = pool.run(_search, [task(name, levels, *first(levels))
                                 for name, levels in named[:half]], jobs, label=label)
    if pool.errors(results):
        return results
    folds = []
    for (name, levels), (_, mirror_levels), mirror in zip(named[half:], named[:half], results):
        if any(levels[letter] != -mirror_levels[letter] for letter in factors.COLUMNS):
            raise ScreenError(f"{name} is not the fold of {mirror['trial']}")
        own = nominal[(factors.shape(levels), factors.transistor(levels))]
        other = nominal[(mirror["shape"], mirror["transistor"])]
        folds.append(task(name, levels, *fold_start(mirror, own, other, half_width)))
    return results + pool.run(_search, folds, jobs, label=label)


def _replay(task, folder):
    """Replays run in a fresh folder of their own, not in the worker's search folder."""
    row, levels, base, vth, root = task
    trial_folder = Path(root) / row["trial"]
    setup = trial_setup(base, levels, vth, trial_folder)
    qcrit_fc = float(row["qcrit_fc"])
    results = []
    for side, charge in (("below", qcrit_fc - replay.MARGIN_FC),
                         ("above", qcrit_fc + replay.MARGIN_FC)):
        pulse = study.make_pulse(setup, row["shape"], charge * 1e-15)
        flipped, values = study.strike(setup, pulse, row["transistor"], trial_folder / side,
                                       check_charge=False)
        results.append({
            "trial": row["trial"], "side": side, "charge_fc": f"{charge:.4f}",
            "flipped": int(flipped), "injected_fc": f"{values['charge'] * 1e15:.4f}",
            "charge_error_pct": f"{100 * values['charge_error']:.4f}",
            "miss": int(flipped if side == "below" else not flipped),
            "log_warning": int("warning" in (trial_folder / side / "strike.log").read_text().lower()),
        })
    return {"replays": results}


def ser_ratios(low_fc, high_fc):
    """SER at the lower Qcrit bound over SER at the upper one, for each Qs (equation 4)."""
    return [{"collection_fc": qs, "ser_ratio": math.exp((high_fc - low_fc) / qs)}
            for qs in COLLECTION_FC]


def read_trials(table, named):
    """Qcrit of every trial in a trials.csv, whose rows must be the design's in its order."""
    table = Path(table)
    if not table.is_file():
        raise ScreenError(f"no trials table {table}")
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    names = [name for name, _ in named]
    found = [row.get("trial") for row in rows]
    if found != names:
        raise ScreenError(f"{table}: needs trials {names[0]} to {names[-1]} in order, "
                          f"got {len(rows)} rows ({', '.join(map(str, found[:3]))}, ...)")

    by_trial = {}
    for row, (name, levels) in zip(rows, named):
        for letter, level in levels.items():
            text = (row.get(letter) or "").strip()
            if text not in ("1", "-1") or int(text) != level:
                raise ScreenError(f"{table}: {name} has level {text!r} in column {letter}, "
                                  f"the design has {level:+d}")
        try:
            value = float(row.get("qcrit_fc") or "")
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ScreenError(f"{table}: {name} has Qcrit {row.get('qcrit_fc')!r}")
        by_trial[name] = value
    return by_trial


def analyse(path, corner_name, out):
    """Effects, Lenth margins, normal plot, paper comparison and bounds from out/trials.csv.

    Needs no ngspice, so a finished screen folder can be analysed again.
    """
    if path not in PAPER_CELLS:
        raise ScreenError(f"no paper cells for path '{path}' (known: {', '.join(PAPER_CELLS)})")
    matrix = design_matrix.design()
    design_matrix.require(matrix)
    named = trials(matrix)
    out = Path(out)
    by_trial = read_trials(out / "trials.csv", named)
    for stale in ANALYSIS:
        (out / stale).unlink(missing_ok=True)

    # effects and the paper
    response = [by_trial[name] for name, _ in named]
    estimates, log_estimates, ranks, margins, log_margins = effects.write_all(
        matrix, response, out, f"{path} at {corner_name}: normal probability plot of effects")
    comparisons = []
    for cell in PAPER_CELLS[path]:
        table = paper.compare(ranks.to_dict(), cell)
        table.insert(0, "cell", cell)
        comparisons.append(table)
    paper.write(pandas.concat(comparisons, ignore_index=True), out / "comparison.csv")

    # Qcrit bounds
    bound_trials = bounds_of(named)
    high_fc, low_fc = by_trial[bound_trials["all_high"]], by_trial[bound_trials["all_low"]]
    bounds = [{"bound": f"all_high ({bound_trials['all_high']})", "qcrit_fc": high_fc},
              {"bound": f"all_low ({bound_trials['all_low']})", "qcrit_fc": low_fc}]
    upper, lower = max(high_fc, low_fc), min(high_fc, low_fc)
    replay.write_table([{**bound, "collection_fc": "", "ser_ratio": ""} for bound in bounds]
              + [{"bound": "ratio", "qcrit_fc": "", "collection_fc": f"{item['collection_fc']:g}",
                  "ser_ratio": f"{item['ser_ratio']:.4g}"} for item in ser_ratios(lower, upper)],
              ["bound", "qcrit_fc", "collection_fc", "ser_ratio"], out / "bounds.csv")

    median, outliers = effects.outliers(by_trial)
    return {"margins": margins, "log_margins": log_margins,
            "stands_out": effects.stand_out(estimates, margins),
            "ln_stands_out": effects.stand_out(log_estimates, log_margins),
            "ln_effects": dict(zip(log_estimates["label"], log_estimates["effect"])),
            "median_fc": median, "outliers": outliers}


def run(path, corner, jobs, start="warm", out=None, runner=None):
    """Every trial and bound searched, replayed, and only then the effects."""
    matrix = design_matrix.design()
    design_matrix.require(matrix)
    spec = kit.screen_path(path)
    out = Path(out or screen_folder(start, corner.name, path))
    out.mkdir(parents=True, exist_ok=True)
    for stale in OUTPUTS:
        (out / stale).unlink(missing_ok=True)
    for stale in ("failed", "replay_runs"):
        shutil.rmtree(out / stale, ignore_errors=True)

    setup_folder = BUILD / "runs" / f"{os.getpid()}-setup"
    vth = study.measure_vth(corner, setup_folder)
    bases = {transistor: study.make_setup(spec.name, corner, transistor, setup_folder)
             for transistor in study.TRANSISTORS}

    # searches
    named = trials(matrix)
    began = time.perf_counter()
    results = search_trials(spec.name, corner, start, jobs, bases, vth, out / "failed", runner)
    search_seconds = time.perf_counter() - began
    failed = pool.errors(results)
    if failed:
        (out / "errors.txt").write_text("\n".join(failed) + "\n")
        skipped = "" if len(results) == len(named) else \
            f" (the {len(named) - len(results)} fold-over trials were not run)"
        raise ScreenError(f"{len(failed)} of {len(named)} trials failed{skipped}, so no effects "
                          f"are reported: " + "; ".join(failed))

    # replays
    replay_root = out / "replay_runs"
    levels_of = dict(named)
    replay_tasks = [(row, levels_of[row["trial"]], bases[row["transistor"]], vth, replay_root)
                    for row in results]
    began = time.perf_counter()
    replayed = pool.run(_replay, replay_tasks, jobs, label=lambda task: f"{path} replay "
                        f"{task[0]['trial']}")
    replay_seconds = time.perf_counter() - began
    failed = pool.errors(replayed)
    if failed:
        (out / "errors.txt").write_text("\n".join(failed) + "\n")
        raise ScreenError(f"{len(failed)} replays failed: " + "; ".join(failed))
    replays = [item for result in replayed for item in result["replays"]]
    replay.write_table(replays, REPLAY_FIELDS, out / "replays.csv")
    for row in results:
        mine = {item["side"]: item for item in replays if item["trial"] == row["trial"]}
        row["below_flipped"] = mine["below"]["flipped"]
        row["above_flipped"] = mine["above"]["flipped"]
        row["replay_miss"] = mine["below"]["miss"] + mine["above"]["miss"]
        row["charge_error_pct"] = max(mine["below"]["charge_error_pct"],
                                      mine["above"]["charge_error_pct"], key=float)
    replay.write_table([{key: row[key] for key in TRIAL_FIELDS} for row in results],
                       TRIAL_FIELDS, out / "trials.csv")
    misses = [row["trial"] for row in results if row["replay_miss"]]
    charge_error = max(float(item["charge_error_pct"]) for item in replays)
    if misses:
        raise ScreenError(f"replay missed for {', '.join(misses)}, so no effects are reported")
    if charge_error > 100 * study.CHARGE_TOLERANCE:
        raise ScreenError(f"a replay injected {charge_error:.3f}% off its requested charge")

    analyse(path, corner.name, out)

    runs = [int(row["runs"]) for row in results]
    summary = {
        "path": path, "corner": corner.name, "start": start, "jobs": jobs,
        "trials": len(results), "runs": sum(runs),
        "runs_per_qcrit": sum(runs) / len(runs), "search_seconds": round(search_seconds, 1),
        "replay_runs": len(replays), "replay_seconds": round(replay_seconds, 1),
        "replay_misses": len(misses), "charge_error_pct": charge_error,
        "replay_logs_with_warning": sum(item["log_warning"] for item in replays),
        "short_length_replays": sum(1 for item in replays if levels_of[item["trial"]]["A"] < 0),
        "vth_nmos": vth["nmos"], "vth_pmos": vth["pmos"],
    }
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return out, summary


BENCH_WAYS = (("cold", "fresh"), ("nominal", "fresh"), ("warm", "session"))
BENCH_FIELDS = ["start", "runner", "half_width", "workers", "trials", "runs",
                "runs_per_qcrit", "seconds", "seconds_per_qcrit", "largest_difference_fc"]
# the bench fails when two starts give Qcrit values further apart than one bracket
BENCH_LIMIT_FC = 0.1


def bench(path, corner, jobs, warm_runner="session", half_width=FOLD_HALF_WIDTH, out=None):
    """The screen's 32 searches from a cold start, the nominal brackets and warm brackets.

    The three ways of each trial are queued side by side on the same workers, first half
    before fold-over half, so that a change in the machine's load falls on all three alike.
    Each search is timed on its worker from its first run (a session's start included), and
    no replays are run. Returns the table's path, its rows and the largest difference in fC.
    """
    spec = kit.screen_path(path)
    out = Path(out or BUILD / "bench")
    name = f"search_{corner.name}_{spec.name}"
    table, trial_table = out / f"{name}.csv", out / f"{name}_trials.csv"
    for stale in (table, trial_table):
        stale.unlink(missing_ok=True)
    shutil.rmtree(out / name, ignore_errors=True)

    setup_folder = BUILD / "runs" / f"{os.getpid()}-setup"
    vth = study.measure_vth(corner, setup_folder)
    bases = {transistor: study.make_setup(spec.name, corner, transistor, setup_folder)
             for transistor in study.TRANSISTORS}
    named = trials(design_matrix.require(design_matrix.design()))
    half = design_matrix.RUNS
    starts = nominal_starts(spec.name, corner, "nominal")
    nominal = nominal_rows(spec.name, corner)
    ways = [(start, warm_runner if start == "warm" else runner) for start, runner in BENCH_WAYS]

    def task(way, trial, levels, kind, arguments):
        start, runner = way
        return (trial, levels, bases[factors.transistor(levels)], vth, kind, arguments,
                str(out / name / start / "failed"), runner)

    def first(way, levels):
        if way[0] == "cold":
            return "cold", {"start": 1.0}
        return "nominal", {"start": starts[(factors.shape(levels), factors.transistor(levels))]}

    def run_phase(tasks):
        results = pool.run(_search, tasks, jobs, label=lambda item: f"{spec.name} {item[0]} "
                           f"{item[6].split('/')[-2]}")
        failed = pool.errors(results)
        if failed:
            raise ScreenError(f"searches of {spec.name}: {len(failed)} failed: "
                              + "; ".join(failed))
        return results

    # first half, the three ways of each trial side by side
    found = {way[0]: [] for way in ways}
    results = run_phase([task(way, trial, levels, *first(way, levels))
                         for trial, levels in named[:half] for way in ways])
    for index, result in enumerate(results):
        found[ways[index % len(ways)][0]].append(result)

    # fold-over half, the warm way guessing from its own first half
    tasks = []
    for index, (trial, levels) in enumerate(named[half:]):
        mirror_name, mirror_levels = named[index]
        if any(levels[letter] != -mirror_levels[letter] for letter in factors.COLUMNS):
            raise ScreenError(f"{trial} is not the fold of {mirror_name}")
        for way in ways:
            if way[0] == "warm":
                mirror = found["warm"][index]
                own = nominal[(factors.shape(levels), factors.transistor(levels))]
                other = nominal[(mirror["shape"], mirror["transistor"])]
                tasks.append(task(way, trial, levels, *fold_start(mirror, own, other,
                                                                  half_width)))
            else:
                tasks.append(task(way, trial, levels, *first(way, levels)))
    for index, result in enumerate(run_phase(tasks)):
        found[ways[index % len(ways)][0]].append(result)

    rows = []
    for start, runner in ways:
        results = found[start]
        runs = sum(int(row["runs"]) for row in results)
        seconds = sum(row["search_seconds"] for row in results)
        rows.append({"start": start, "runner": runner,
                     "half_width": f"{half_width:g}" if start == "warm" else "",
                     "workers": jobs, "trials": len(results), "runs": runs,
                     "runs_per_qcrit": f"{runs / len(results):.2f}",
                     "seconds": f"{seconds:.1f}",
                     "seconds_per_qcrit": f"{seconds / len(results):.2f}"})

    # differences between the ways
    values = {start: {row["trial"]: float(row["qcrit_fc"]) for row in results}
              for start, results in found.items()}
    for row in rows:
        mine = values[row["start"]]
        largest = max(abs(value - values[other][trial]) for other in values
                      if other != row["start"] for trial, value in mine.items())
        row["largest_difference_fc"] = f"{largest:.4f}"
    largest = max(float(row["largest_difference_fc"]) for row in rows)

    trial_rows = []
    for index, (trial, _) in enumerate(named):
        item = {"trial": trial, "shape": found["cold"][index]["shape"],
                "transistor": found["cold"][index]["transistor"]}
        for start, results in found.items():
            if results[index]["trial"] != trial:
                raise ScreenError(f"{start} search {results[index]['trial']} out of place")
            for field in ("start", "start_fc", "qcrit_fc", "runs", "seconds_per_run"):
                item[f"{start}_{field}"] = results[index][field]
            item[f"{start}_search_seconds"] = f"{results[index]['search_seconds']:.3f}"
        trial_rows.append(item)
    replay.write_table(rows, BENCH_FIELDS, table)
    replay.write_table(trial_rows, list(trial_rows[0]), trial_table)
    return table, rows, largest
