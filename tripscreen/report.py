"""Short committed report of the nominal Qcrit at one corner."""

import argparse
import csv
import json
import shutil
import statistics
import subprocess
from pathlib import Path

from . import factors, kit, paper, screen


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True, cwd=kit.ROOT).stdout.strip()
        # the reports that one make study writes are not changes to what made them
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!reports"],
                               capture_output=True, text=True, check=True,
                               cwd=kit.ROOT).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return f"{head} with uncommitted changes" if dirty else head


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"error: no {path}")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def qcrit_report(corner_name, qcrit_csv, replay_csv, command):
    corner = kit.corner(corner_name)
    rows = read(qcrit_csv)
    replays = read(replay_csv)
    if not rows or not replays:
        raise SystemExit("error: empty Qcrit or replay table")
    held = {}
    for result in replays:
        key = (result["path"], result["shape"], result["transistor"])
        held.setdefault(key, []).append(result["miss"] == "0")

    lines = [
        f"# Nominal Qcrit at {corner.name}",
        "",
        f"Made by `{command}` at commit {commit()}, with {corner.section} models, "
        f"{corner.vdd:.2f} V and {corner.temp:g} °C. Qcrit is the upper end of a bracket of "
        "at most 0.1 fC, and each value was replayed 0.2 fC below (must hold) and above "
        "(must flip) in fresh run folders.",
        "",
        "| Path | Pulse | Struck transistor | Input | Qcrit (fC) | Bracket (fC) | Runs | "
        "Seconds per run | Replay |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        key = (row["path"], row["shape"], row["transistor"])
        replay = held.get(key)
        verdict = "missing" if not replay else ("held" if all(replay) else "MISSED")
        lines.append(
            f"| {row['path']} | {row['shape']} | {row['transistor'].upper()} | "
            f"{row['input_level']} V | {row['qcrit_fc']} | {row['low_fc']} to {row['high_fc']} | "
            f"{row['runs']} | {row['seconds_per_run']} | {verdict} |")
    runs = [int(row["runs"]) for row in rows]
    seconds = [float(row["seconds_per_run"]) for row in rows]
    span = f"{min(runs)}" if min(runs) == max(runs) else f"{min(runs)} to {max(runs)}"
    lines += [
        "",
        "The struck node is the output of the first stage. The input level is the one that "
        "puts it at 1 for an NMOS strike (charge removed) and at 0 for a PMOS strike "
        "(charge added), found by two operating-point runs.",
        "",
        f"The searches took {span} ngspice runs each ({sum(runs)} in all), at "
        f"{min(seconds):.2f} s to {max(seconds):.2f} s per run, each run on one core.",
    ]
    return "\n".join(lines) + "\n"


def corners_report(command, corners=tuple(kit.CORNERS)):
    """Nominal Qcrit of every path, shape and struck transistor at each corner."""
    values, held = {}, {}
    for name in corners:
        for row in read(Path("build/qcrit") / f"{name}.csv"):
            values[(row["path"], row["shape"], row["transistor"], name)] = row["qcrit_fc"]
        for result in read(Path("build/replay") / f"{name}.csv"):
            key = (result["path"], result["shape"], result["transistor"], name)
            held.setdefault(key, []).append(result["miss"] == "0")
    keys = sorted({key[:3] for key in values}, key=lambda key: (
        list(kit.screen_paths()).index(key[0]), key[1], key[2]))
    for key in keys:
        for name in corners:
            if (*key, name) not in values:
                raise SystemExit(f"error: no Qcrit of {' '.join(key)} at {name}")

    header = " | ".join(f"{name} ({kit.corner(name).section}, {kit.corner(name).vdd:.2f} V, "
                        f"{kit.corner(name).temp:g} °C)" for name in corners)
    lines = [
        "# Nominal Qcrit at the three corners",
        "",
        f"Made by `{command}` at commit {commit()}. Each value is in fC, the upper end of a "
        "bracket of at most 0.1 fC, and was replayed 0.2 fC below (must hold) and above (must "
        "flip) in a fresh run folder. A value whose replay missed is marked MISSED.",
        "",
        f"| Path | Pulse | Struck transistor | {header} |",
        "|---|---|---|" + "---|" * len(corners),
    ]
    for key in keys:
        cells = []
        for name in corners:
            replay = held.get((*key, name))
            mark = "" if replay and all(replay) else (" (no replay)" if not replay
                                                       else " MISSED")
            cells.append(values[(*key, name)] + mark)
        lines.append(f"| {key[0]} | {key[1]} | {key[2].upper()} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def summary(folder):
    path = Path(folder) / "summary.json"
    if not path.is_file():
        raise SystemExit(f"error: no {path}")
    return json.loads(path.read_text())


def screen_section(corner, path, folder, cold_folder, plot):
    """Effects, chains, paper, bounds and run counts of one path's screen."""
    effects = read(folder / "effects.csv")
    comparison = read(folder / "comparison.csv")
    bounds = read(folder / "bounds.csv")
    warm, cold = summary(folder), summary(cold_folder)
    warm_trials = {row["trial"]: float(row["qcrit_fc"]) for row in read(folder / "trials.csv")}
    cold_trials = {row["trial"]: float(row["qcrit_fc"]) for row in read(cold_folder / "trials.csv")}
    if set(warm_trials) != set(cold_trials) or len(warm_trials) != 32:
        raise SystemExit(f"error: {folder} and {cold_folder} do not hold the same 32 trials")
    average = paper.paper_rows(paper.read_rankings(), screen.PAPER_CELLS[path][0])
    average = average[average["row"] == "avg"].iloc[0]

    mains = [row for row in effects if row["kind"] == "main"]
    least = min(warm_trials, key=warm_trials.get)
    most = max(warm_trials, key=warm_trials.get)
    lines = [
        f"## {path}",
        "",
        f"Trial Qcrit ranges from {warm_trials[least]:.4f} fC ({least}) to "
        f"{warm_trials[most]:.4f} fC ({most}), with a median of "
        f"{statistics.median(warm_trials.values()):.4f} fC.",
        "",
        f"Threshold shift of column F: 10% of the vth that PSP reports at {corner.name} "
        f"({warm['vth_nmos']:.4f} V NMOS, {warm['vth_pmos']:.4f} V PMOS).",
        "",
        f"| Column | Parameter | Effect (fC) | Rank | Paper avg rank ({screen.PAPER_CELLS[path][0]}) |",
        "|---|---|---|---|---|",
    ]
    for row in mains:
        lines.append(f"| {row['label']} | {factors.PARAMETERS[row['label']]} | "
                     f"{float(row['effect_fc']):+.3f} | {row['rank']} | "
                     f"{average[row['label']]:g} |")
    lines += ["", "Two-factor alias chains (each estimated once, with its seven pairs) and the "
              "fold contrast, which carries three-factor terms only:", "",
              "| Chain | Effect (fC) | Pairs |", "|---|---|---|"]
    for row in effects:
        if row["kind"] != "main":
            label = "fold (three-factor)" if row["kind"] == "three-factor" else row["label"]
            lines.append(f"| {label} | {float(row['effect_fc']):+.3f} | {row['pairs']} |")
    lines += ["", f"Column A's low level puts l at 117 nm, below the 0.13 µm lower end of the "
              f"length range stated in the model card. Of the {warm['replay_runs']} replay logs, "
              f"{warm['short_length_replays']} were at that length, and "
              f"{warm['replay_logs_with_warning']} of all of them hold a warning."]
    lines += ["", f"![normal probability plot of {path}]({plot.name})"]
    for cell in screen.PAPER_CELLS[path]:
        lines += ["", f"Comparison with the {cell} rows of Table 1 of \"Guiding Circuit Level "
                  "Fault-Tolerance Design with Statistical Methods\" (Section 6), reported and "
                  "not judged:", "",
                  "| Paper row | Spearman | Columns within 3 ranks | Columns further off |",
                  "|---|---|---|---|"]
        for row in comparison:
            if row["cell"] == cell:
                lines.append(f"| {row['row']} | {float(row['spearman']):.3f} | "
                             f"{row['within_3']} of 15 | {row['columns_off'] or 'none'} |")
    qcrit = {row["bound"]: row["qcrit_fc"] for row in bounds if row["bound"] != "ratio"}
    lines += ["", "Qcrit bounds (every column high, every column low) and the SER ratio of "
              "equation 4 between them, SER(low bound) / SER(high bound) = "
              "exp((Qhigh − Qlow) / Qs):", "",
              "| Bound | Qcrit (fC) |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in qcrit.items()]
    lines += ["", "| Qs (fC) | SER ratio |", "|---|---|"]
    lines += [f"| {row['collection_fc']} | {row['ser_ratio']} |" for row in bounds
              if row["bound"] == "ratio"]
    difference = max(abs(warm_trials[name] - cold_trials[name]) for name in warm_trials)
    lines += [
        "", "Each search started from the low end of the nominal bracket of its pulse shape "
        "and struck transistor. The same 32 searches from a cold start at 1 fC:", "",
        "| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | "
        "Replay misses | Largest charge error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, item in (("nominal bracket", warm), ("cold (1 fC)", cold)):
        lines.append(f"| {name} | {item['jobs']} | {item['runs_per_qcrit']:.1f} | {item['runs']} "
                     f"| {item['search_seconds']:.0f} | {item['replay_runs']} | "
                     f"{item['replay_misses']} | {item['charge_error_pct']:.3f}% |")
    lines += ["", f"The two starts give Qcrit values at most {difference:.4f} fC apart, within "
              "one bracket of 0.1 fC."
              if difference <= 0.1 else
              f"The two starts give Qcrit values up to {difference:.4f} fC apart."]
    return lines


def ranks_side_by_side(corner, paths):
    """Every path's ranks in one table, and Spearman's correlation between the paths."""
    ranks = {}
    for path in paths:
        rows = read(Path("build/screen") / corner.name / path / "effects.csv")
        ranks[path] = {row["label"]: float(row["rank"]) for row in rows if row["kind"] == "main"}
    lines = ["## Ranks of the paths side by side", "",
             "| Column | Parameter | " + " | ".join(paths) + " |",
             "|---|---|" + "---|" * len(paths)]
    for letter in factors.COLUMNS:
        lines.append(f"| {letter} | {factors.PARAMETERS[letter]} | "
                     + " | ".join(f"{ranks[path][letter]:g}" for path in paths) + " |")
    if len(paths) > 1:
        lines += ["", "Spearman's rank correlation between the paths:", "",
                  "| | " + " | ".join(paths) + " |", "|---|" + "---|" * len(paths)]
        for first in paths:
            cells = [f"{paper.spearman(ranks[first], ranks[second]):.3f}" for second in paths]
            lines.append(f"| {first} | " + " | ".join(cells) + " |")
    return lines + [""]


def screen_report(corner_name, paths, command, out):
    corner = kit.corner(corner_name)
    out = Path(out)
    lines = [
        f"# Screen at {corner.name}",
        "",
        f"Made by `{command}` at commit {commit()}, with {corner.section} models, "
        f"{corner.vdd:.2f} V and {corner.temp:g} °C. Each path ran the 32 trials of the folded "
        "Plackett-Burman design, every numeric column at 0.9 and 1.1 times its base. Every "
        "trial's Qcrit was replayed 0.2 fC below (must hold) and above (must flip) in a fresh "
        "run folder, and every level was read back from ngspice in every run. Effects are the "
        "mean Qcrit of the high trials minus that of the low trials, and rank 1 is the "
        "largest magnitude.",
        "",
    ]
    lines += ranks_side_by_side(corner, paths)
    for path in paths:
        folder = Path("build/screen") / corner.name / path
        plot = out.parent / f"{out.stem}_{path}_normal.png"
        shutil.copy(folder / "normal.png", plot)
        lines += screen_section(corner, path, folder,
                                Path("build/screen-cold") / corner.name / path, plot)
        lines.append("")
    out.write_text("\n".join(lines))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.report")
    parser.add_argument("kind", nargs="?", default="qcrit",
                        choices=["qcrit", "corners", "screen", "liberty", "liberty-corners"])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--path", action="append")
    parser.add_argument("--command", default="make study")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.kind == "screen":
        screen_report(args.corner, args.path or ["inv_chain"], args.command, args.out)
    elif args.kind == "corners":
        Path(args.out).write_text(corners_report(args.command))
    elif args.kind == "liberty-corners":
        Path(args.out).write_text(liberty_corners_report(args.command))
    elif args.kind == "liberty":
        Path(args.out).write_text(liberty_report(
            args.corner, args.command, Path("build/lib") / args.corner,
            Path("build/signoff/trip-screen/report.json")))
    else:
        text = qcrit_report(args.corner, Path("build/qcrit") / f"{args.corner}.csv",
                            Path("build/replay") / f"{args.corner}.csv", args.command)
        Path(args.out).write_text(text)
    print(f"{args.out} written")



def kit_median(report_json, corner_name):
    """signoff's kit median error at a corner, from its report.json."""
    path = Path(report_json)
    if not path.is_file():
        raise SystemExit(f"error: no {path}; run signoff first")
    figures = json.loads(path.read_text()).get("figures", {})
    key = f"kit_median_error_{corner_name}_plain_pct"
    if key not in figures:
        raise SystemExit(f"error: {path} has no figure {key}")
    return figures[key]


def liberty_report(corner_name, command, lib_dir, report_json, level=1, one_stage=True):
    corner = kit.corner(corner_name)
    lib_dir = Path(lib_dir)
    summary = json.loads((lib_dir / "summary.json").read_text())
    unseen, pins = (read(lib_dir / name) for name in ("unseen.csv", "pins.csv"))
    stage = read(lib_dir / "one_stage.csv") if one_stage else []
    lines = [
        f"{'#' * level} Our Liberty at {corner.name}",
        "",
        f"Made by `{command}` at commit {commit()}, with {corner.section} models, "
        f"{corner.vdd:.2f} V and {corner.temp:g} °C. Every value comes from ngspice runs of the "
        "kit's cell netlists with our own decks, driven by the gate-shaped edge that the library "
        "carries as normalized_driver_waveform. The characterization ran "
        f"{summary['ngspice_processes']} ngspice processes in {summary['seconds']:.0f} s on "
        f"{summary['jobs']} workers.",
        "",
        f"Cells written: {', '.join(summary['written']) or 'none'}. Cells left out: "
        f"{', '.join(summary['left_out']) or 'none'}.",
        "",
        f"{'#' * (level + 1)} Cells and arcs",
        "",
        "| Cell | Function | Area (µm²) | Arcs (related pin, sense, when) |",
        "|---|---|---|---|",
    ]
    from . import libwrite
    written = libwrite.read_liberty_values(lib_dir / f"trip_screen_{corner.name}.lib")
    for name, cell in written["cells"].items():
        output = next(pin for pin in cell["pins"].values() if pin["direction"] == "output")
        arcs = "; ".join(f"{arc['related_pin']} {arc['timing_sense']}"
                         + (f" when {arc['when']}" if arc["when"] else "")
                         for arc in output["timing"])
        lines.append(f"| {name} | {output['function']} | {cell['area']:g} | {arcs} |")
    lines += [
        "",
        f"{'#' * (level + 1)} Index after refinement",
        "",
        "| Cell | Pin | Output | Passes | Slews | Loads | Worst unseen error per pass (%) |",
        "|---|---|---|---|---|---|---|",
    ]
    for unit in summary["units"]:
        worst = ", ".join(f"{max(abs(value) for value in entry['worst_pct'].values()):.2f}"
                          for entry in unit["passes"])
        lines.append(f"| {unit['cell']} | {unit['pin']} | {unit['output']} | "
                     f"{len(unit['passes'])} | {len(unit['index_1'])} | {len(unit['index_2'])} "
                     f"| {worst} |")
    lines += ["", f"{'#' * (level + 1)} Worst unseen-point error", "",
              "Judged at the quarter, middle and three-quarter points of every grid interval in "
              "both axes, against the specification's 5% or 2 ps, whichever is larger.", "",
              "| Cell | Table | Slew (ns) | Load (pF) | Table (ps) | ngspice (ps) | Error (%) | "
              "Error (ps) |", "|---|---|---|---|---|---|---|---|"]
    for row in unseen:
        lines.append(f"| {row['cell']} | {row['kind']} | {float(row['slew_ns']):.4f} | "
                     f"{float(row['load_pf']):.4f} | {1000 * float(row['table_ns']):.2f} | "
                     f"{1000 * float(row['spice_ns']):.2f} | {float(row['error_pct']):+.2f} | "
                     f"{float(row['error_ps']):+.2f} |")
    lines += ["", f"{'#' * (level + 1)} Pin capacitance", "",
              "rise_capacitance and fall_capacitance are the lumped values that give an inv_1 "
              "driver the same 50% delay as the real pin, with the pin's cell loaded by four "
              "inv_1. The full-swing charge over the supply is given beside them.", "",
              "| Cell | Pin | Rise by delay (fF) | Fall by delay (fF) | Charge over swing (fF) | "
              "Ratio |", "|---|---|---|---|---|---|"]
    for row in pins:
        by_delay = (float(row["rise_pf"]) + float(row["fall_pf"])) / 2
        lines.append(f"| {row['cell']} | {row['pin']} | {1000 * float(row['rise_pf']):.3f} | "
                     f"{1000 * float(row['fall_pf']):.3f} | {1000 * float(row['charge_pf']):.3f} "
                     f"| {float(row['charge_pf']) / by_delay:.2f} |")
    if one_stage:
        lines += ["", f"{'#' * (level + 1)} One stage", "",
                  "An inv_1 driving four inv_1, one of which drives four more, with the driver "
                  "waveform at 96.6 ps on its input: report_dcalc with our Liberty against "
                  "ngspice. The bound is the stage bound of 5% or 2 ps.", "",
                  "| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | "
                  "Within |", "|---|---|---|---|---|---|"]
    for row in stage:
        lines.append(f"| {row['figure']} | {float(row['spice_ps']):.2f} | "
                     f"{float(row['dcalc_ps']):.2f} | {float(row['error_ps']):+.2f} | "
                     f"{float(row['error_pct']):+.1f} | "
                     f"{'yes' if row['within'] == 'True' else 'no'} |")
    lines += ["", f"{'#' * (level + 1)} Against the kit", "",
              f"signoff's reference check puts the median error of our delay and slew tables "
              f"against the kit's {corner.name} tables at "
              f"{kit_median(report_json, corner.name):.2f}% (at most 25%)."]
    return "\n".join(lines) + "\n"



def liberty_corners_report(command, corners=("slow", "fast"),
                           report_json=Path("build/signoff/trip-screen/report.json")):
    lines = ["# Our Liberty at the slow and fast corners", "",
             "The same characterizer, refinement and unseen-point gate as at typ "
             "(reports/liberty_typ.md), each corner driven by the driver waveform of its own "
             "run.", ""]
    text = "\n".join(lines)
    for name in corners:
        text += "\n" + liberty_report(name, command, Path("build/lib") / name, report_json,
                                      level=2, one_stage=False)
    return text


if __name__ == "__main__":
    main()
