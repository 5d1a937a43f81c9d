"""Command line: python -m tripscreen qcrit|replay|screen|effects|bench-search|matrix ..."""

import argparse
import csv
import os
import sys
import time
from pathlib import Path

from . import deck, kit, ngspice, pool
from .qcrit import design_matrix, effects, factors, paper, qcrit, replay, screen, study

BUILD = study.BUILD
WARM_FROM = "typ"
# first half-width of a warm bracket at slow and fast, as a fraction of the typ Qcrit
CORNER_HALF_WIDTH = 0.15


def _search(task, folder):
    path, corner_name, shape, transistor, netlist, arguments = task
    corner = kit.corner(corner_name)
    failed = BUILD / "qcrit" / corner_name / "failed" / f"{path}_{shape}_{transistor}"
    setup = study.make_setup(path, corner, transistor, folder, netlist=netlist)
    result, timings = study.find_qcrit(setup=setup, shape=shape, transistor=transistor,
                                       folder=folder, failed_dir=failed, **arguments)
    return {
        "path": path, "corner": corner_name, "shape": shape, "transistor": transistor,
        "input_level": f"{setup.input_level:g}", "output_high": int(setup.output_high),
        "qcrit_fc": f"{result.qcrit:.4f}", "low_fc": f"{result.low:.4f}",
        "high_fc": f"{result.high:.4f}", "runs": result.runs,
        "seconds_per_run": f"{sum(timings) / len(timings):.3f}",
    }


def warm_arguments(corner, keys, half_width):
    """Slow and fast searches start from the typ Qcrit of the same path, shape and transistor."""
    if corner.name == WARM_FROM:
        raise study.StrikeError(f"a warm start at {corner.name} has no other corner to start "
                                f"from")
    table = BUILD / "qcrit" / f"{WARM_FROM}.csv"
    guesses = {(row["path"], row["shape"], row["transistor"]): float(row["qcrit_fc"])
               for row in replay.read_qcrit(table)}
    missing = [" ".join(key) for key in keys if key not in guesses]
    if missing:
        raise study.StrikeError(f"{table}: no Qcrit of {', '.join(missing)}")
    return {key: {"guess": guesses[key], "half_width": half_width * guesses[key]}
            for key in keys}


def command_qcrit(args):
    corner = kit.corner(args.corner)
    paths = [kit.screen_path(name).name for name in args.path] if args.path \
        else list(kit.screen_paths())
    suffix = "" if args.second_level == "lumped" else f"_{args.second_level}"
    out = Path(args.out or BUILD / "qcrit" / f"{corner.name}{suffix}.csv")
    out.unlink(missing_ok=True)
    netlist = BUILD / "paths" / corner.name / f"screen_paths{suffix}.sp"
    keys = [(path, shape, transistor) for path in paths for shape in args.shape
            for transistor in args.transistor]
    start = args.start or ("cold" if corner.name == WARM_FROM else "warm")
    arguments = warm_arguments(corner, keys, args.half_width) if start == "warm" \
        else {key: {} for key in keys}
    tasks = [(path, corner.name, shape, transistor, str(netlist),
              arguments[path, shape, transistor]) for path, shape, transistor in keys]
    began = time.perf_counter()
    results = pool.run(_search, tasks, args.jobs, label=lambda task: " ".join(task[:4]))
    errors = pool.errors(results)
    if errors:
        raise study.StrikeError("; ".join(errors))
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, replay.QCRIT_FIELDS)
        writer.writeheader()
        writer.writerows(results)
    for row in results:
        print(f"{row['path']} {row['shape']} {row['transistor']}: Qcrit {row['qcrit_fc']} fC "
              f"in {row['runs']} runs")
    print(f"{out}: {len(results)} searches in {time.perf_counter() - began:.1f} s "
          f"on {min(args.jobs, len(tasks))} workers")


def command_replay(args):
    if args.signoff:
        for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise study.StrikeError(f"--signoff needs {name}")
        corner = kit.signoff_corner()
        root = Path(os.environ["SIGNOFF_DIR"]) / "replay"
    else:
        corner = kit.corner(args.corner)
        root = BUILD / "replay" / corner.name
    rows = replay.read_qcrit(BUILD / "qcrit" / f"{corner.name}.csv")
    results = replay.replay(rows, corner, root, signoff=args.signoff, jobs=args.jobs)
    misses, points, charge_error = replay.summary(results)
    if not args.signoff:
        replay.write(results, BUILD / "replay" / f"{corner.name}.csv")
    print(f"misses = {misses}")
    print(f"points = {points}")
    print(f"charge_error_pct = {charge_error:.4f}")


def command_screen(args):
    corner = kit.corner(args.corner)
    out, summary = screen.run(args.path, corner, args.jobs, args.start, args.out, args.runner)
    print(f"{out}: {summary['trials']} trials of {args.path} at {corner.name}, "
          f"{summary['runs_per_qcrit']:.1f} runs per Qcrit, searched in "
          f"{summary['search_seconds']:.0f} s on {args.jobs} workers; "
          f"{summary['replay_runs']} replays, {summary['replay_misses']} missed")


def command_effects(args):
    corner = kit.corner(args.corner)
    out = Path(args.out or screen.screen_folder(args.start, corner.name, args.path))
    found = screen.analyse(args.path, corner.name, out)
    for name, margins, marks in (("Qcrit (fC)", found["margins"], found["stands_out"]),
                                 ("ln(Qcrit)", found["log_margins"], found["ln_stands_out"])):
        beyond = ", ".join(f"{label} ({mark})" for label, mark in marks.items() if mark)
        print(f"{name}: PSE {margins.pse:.4g}, ME {margins.me:.4g}, SME {margins.sme:.4g}; "
              f"beyond ME: {beyond or 'none'}")
    for item in found["outliers"]:
        print(f"outlier {item['trial']}: {item['qcrit_fc']:.4f} fC, {item['ratio']:.3g} times "
              f"the median of {found['median_fc']:.4f} fC")
    print(f"{out}: effects of {args.path} at {corner.name} written from trials.csv")


def command_bench_search(args):
    corner = kit.corner(args.corner)
    table, rows, largest = screen.bench(args.path, corner, args.jobs, args.warm_runner,
                                        args.half_width, args.out)
    print(f"{'start':8} {'runner':8} {'runs/Qcrit':>10} {'s/Qcrit':>8} {'largest diff (fC)':>18}")
    for row in rows:
        print(f"{row['start']:8} {row['runner']:8} {row['runs_per_qcrit']:>10} "
              f"{row['seconds_per_qcrit']:>8} {row['largest_difference_fc']:>18}")
    print(f"{table}: {rows[0]['trials']} trials of {args.path} at {corner.name} three ways on "
          f"{args.jobs} workers, Qcrit values at most {largest:.4f} fC apart")
    if largest > screen.BENCH_LIMIT_FC:
        raise screen.ScreenError(f"the starts give Qcrit values {largest:.4f} fC apart, more "
                                 f"than one bracket of {screen.BENCH_LIMIT_FC:g} fC")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen")
    commands = parser.add_subparsers(dest="command", required=True)

    search = commands.add_parser("qcrit", help="nominal Qcrit of the screen paths")
    search.add_argument("--corner", default="typ")
    search.add_argument("--path", action="append")
    search.add_argument("--shape", action="append", choices=study.SHAPES)
    search.add_argument("--transistor", action="append", choices=study.TRANSISTORS)
    search.add_argument("--jobs", type=int, default=os.cpu_count())
    search.add_argument("--second-level", choices=("lumped", "real", "open"), default="lumped",
                        help="the netlist whose load gates carry a capacitor (screen_paths.sp), "
                        "their real gates (screen_paths_real.sp) or nothing "
                        "(screen_paths_open.sp)")
    search.add_argument("--start", choices=("cold", "warm"),
                        help="cold from 1 fC, or warm from the Qcrit at typ (the default at "
                        "slow and fast)")
    search.add_argument("--half-width", type=float, default=CORNER_HALF_WIDTH,
                        help="first half-width of a warm bracket, as a fraction of its guess")
    search.add_argument("--out")

    again = commands.add_parser("replay", help="replay every Qcrit 0.2 fC below and above")
    again.add_argument("--corner", default="typ")
    again.add_argument("--signoff", action="store_true",
                       help="models and netlist from signoff's environment")
    again.add_argument("--jobs", type=int, default=os.cpu_count())

    trials = commands.add_parser("screen", help="32-trial screen of one path")
    trials.add_argument("--path", required=True)
    trials.add_argument("--corner", default="typ")
    trials.add_argument("--jobs", type=int, default=os.cpu_count())
    trials.add_argument("--start", choices=screen.START_MODES, default="warm",
                        help="start each search at the nominal bracket, cold at 1 fC, or warm "
                        "(fold-over trials from their mirrors)")
    trials.add_argument("--runner", choices=("session", "fresh"),
                        help="ngspice session or fresh processes (study.find_qcrit's default "
                        "when not given)")
    trials.add_argument("--out")

    bench = commands.add_parser("bench-search", help="the screen's searches from 1 fC, from "
                                "the nominal brackets and from warm brackets, side by side")
    bench.add_argument("--path", required=True)
    bench.add_argument("--corner", default="typ")
    bench.add_argument("--jobs", type=int, default=os.cpu_count())
    bench.add_argument("--warm-runner", choices=("session", "fresh"), default="session")
    bench.add_argument("--half-width", type=float, default=screen.FOLD_HALF_WIDTH,
                       help="first half-width of a fold-over bracket, as a fraction of its guess")
    bench.add_argument("--out", help="folder of the bench tables (build/bench)")

    rerun = commands.add_parser("effects", help="effects, plot, paper and bounds of a finished "
                                "screen, from its trials.csv")
    rerun.add_argument("--path", required=True)
    rerun.add_argument("--corner", default="typ")
    rerun.add_argument("--start", choices=screen.START_MODES, default="warm",
                       help="which screen folder to read when --out is not given")
    rerun.add_argument("--out", help="screen folder holding trials.csv")

    commands.add_parser("matrix", help="print the design matrix and its checks")

    args = parser.parse_args(argv)
    if args.command == "matrix":
        return design_matrix.main()
    if args.command == "qcrit":
        args.shape = args.shape or list(study.SHAPES)
        args.transistor = args.transistor or list(study.TRANSISTORS)
        handler = command_qcrit
    elif args.command == "screen":
        handler = command_screen
    elif args.command == "effects":
        handler = command_effects
    elif args.command == "bench-search":
        handler = command_bench_search
    else:
        handler = command_replay
    try:
        handler(args)
    except (qcrit.QcritError, study.StrikeError, ngspice.SimulationError, kit.KitError,
            deck.DeckError, factors.FactorError, screen.ScreenError, design_matrix.DesignError,
            effects.EffectsError, paper.PaperError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
