"""Short committed report of the nominal Qcrit at one corner."""

import argparse
import csv
import json
import shutil
import statistics
import subprocess
from pathlib import Path

from . import kit
from .qcrit import effects, factors, paper, qcrit, screen


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True, cwd=kit.ROOT).stdout.strip()
        # the reports and the Liberty sample that one make study writes are not changes
        # to what made them
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!reports", ":!doc/sample_inv_1_typ.lib"],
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


# one bracket of the Qcrit search (fC)
BRACKET_FC = 0.1
SECOND_LEVEL_KEY = "brief:second_level:{path}/{corner}"


def second_level_pairs(lumped_csv, real_csv, path="inv_chain"):
    """Nominal Qcrit of one path with the lumped second level and with real gates."""
    lumped = {(row["shape"], row["transistor"]): row for row in read(lumped_csv)
              if row["path"] == path}
    real = {(row["shape"], row["transistor"]): row for row in read(real_csv)
            if row["path"] == path}
    if not real or set(real) != set(lumped):
        raise SystemExit(f"error: {real_csv} and {lumped_csv} do not hold the same {path} "
                         "searches")
    pairs = []
    for key in sorted(real):
        first, second = float(lumped[key]["qcrit_fc"]), float(real[key]["qcrit_fc"])
        pairs.append({"shape": key[0], "transistor": key[1], "lumped_fc": first,
                      "real_fc": second, "difference_fc": first - second,
                      "within": abs(first - second) <= BRACKET_FC + 1e-9})
    return pairs


def check_second_level(pairs, pending, path="inv_chain", corner="typ"):
    """A pair beyond one bracket is a listed miss whose row carries the largest difference."""
    worst = max(pairs, key=lambda pair: abs(pair["difference_fc"]))
    problem = kit.listing_problem(SECOND_LEVEL_KEY.format(path=path, corner=corner),
                                  not worst["within"], f"{worst['difference_fc']:+.2f} fC",
                                  kit.pending_rows(pending), pending)
    if problem:
        raise SystemExit(f"error: second level: {problem}")


def second_level_lines(pairs, path="inv_chain"):
    lines = ["", "## Second level both ways", "",
             f"Every load gate of {path} drives four inv_1 of its own. The strike decks give "
             "each load gate a capacitor of its output net's total load as OpenSTA reports it "
             "with the kit's Liberty, because four real gates per load make a strike run "
             "several times slower. The same searches with the real gates:", "",
             "| Pulse | Struck transistor | Lumped (fC) | Real gates (fC) | Difference (fC) | "
             f"Within {BRACKET_FC} fC |", "|---|---|---|---|---|---|"]
    for pair in pairs:
        lines.append(f"| {pair['shape']} | {pair['transistor'].upper()} | "
                     f"{pair['lumped_fc']:.4f} | {pair['real_fc']:.4f} | "
                     f"{pair['difference_fc']:+.4f} | {'yes' if pair['within'] else 'no'} |")
    return lines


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


def marked(value, places, mark):
    return f"{value:+.{places}f}" + (f" ({mark})" if mark else "")


def outlier_lines(trials_csv, values):
    """Trials more than five times above or below the median, with their levels."""
    try:
        median, found = effects.outliers(values)
    except effects.EffectsError as error:
        raise SystemExit(f"error: {trials_csv}: {error}") from None
    ratio = f"{effects.OUTLIER_RATIO:g}"
    if not found:
        return [f"No trial is more than {ratio} times above or below the median."]
    levels = {row["trial"]: row for row in read(trials_csv)}
    count = "One trial is" if len(found) == 1 else f"{len(found)} trials are"
    lines = [f"{count} more than {ratio} times above or below the median of "
             f"{median:.4f} fC:", "",
             "| Trial | Qcrit (fC) | Times the median | " + " | ".join(factors.COLUMNS) + " |",
             "|---|---|---|" + "---|" * len(factors.COLUMNS)]
    for item in found:
        row = levels[item["trial"]]
        signs = ["+" if int(row[letter]) > 0 else "−" for letter in factors.COLUMNS]
        lines.append(f"| {item['trial']} | {item['qcrit_fc']:.4f} | {item['ratio']:.3g} | "
                     + " | ".join(signs) + " |")
    return lines


def _node_name(node):
    return node.split(".", 1)[-1]


def probe_lines(folder, path, corner_name, values):
    """What each outlier's probe runs show, stage by stage, with the command that ran them."""
    _, found = effects.outliers(values)
    lines = []
    for item in found:
        table = folder / "probe" / f"{item['trial']}.csv"
        if not table.is_file():
            raise SystemExit(f"error: no {table}; run python -m tripscreen.qcrit.probe --path {path} "
                             f"--corner {corner_name} --outliers")
        rows = read(table)
        charges = list(dict.fromkeys(row["charge_fc"] for row in rows))
        nodes = list(dict.fromkeys(row["node"] for row in rows))
        at = {(row["charge_fc"], row["node"]): row for row in rows}
        if len(charges) != 3 or len(at) != len(charges) * len(nodes) or nodes[0] != "struck":
            raise SystemExit(f"error: {table} needs three charges with every node, struck first")
        median, below, above = charges
        output = nodes[-1]
        if int(at[(below, output)]["flipped"]) or not int(at[(above, output)]["flipped"]):
            raise SystemExit(f"error: {table}: the runs beside Qcrit do not hold and flip")

        lines += ["", f"{item['trial']} was run again at the path median ({median} fC) and "
                  f"0.2 fC below and above its Qcrit by `python -m tripscreen.qcrit.probe --path {path} "
                  f"--corner {corner_name} --outliers`, which keeps the waveforms of each run. "
                  "For each stage output the table gives its extreme after the strike and the "
                  "time it spent past half the trial's supply.", "",
                  "| Node | Rest (V) | " + " | ".join(f"{charge} fC" for charge in charges) + " |",
                  "|---|---|" + "---|" * len(charges)]
        for node in nodes:
            cells = [f"{float(at[(charge, node)]['extreme_v']):.3f} V, "
                     f"{float(at[(charge, node)]['past_half_ps']):.0f} ps" for charge in charges]
            lines.append(f"| {_node_name(node)} | {float(at[(median, node)]['rest_v']):.3f} | "
                         + " | ".join(cells) + " |")

        struck = [at[(charge, "struck")] for charge in (median, below)]
        if int(at[(median, output)]["flipped"]):
            lines += ["", "At the median charge the output already flips."]
            continue
        fading = next((node for node in nodes[1:]
                       if float(at[(median, node)]["past_half_ps"]) == 0), output)
        lines += ["", f"At the median charge the struck node reaches "
                  f"{float(struck[0]['extreme_v']):.2f} V and stays past half for "
                  f"{float(struck[0]['past_half_ps']):.0f} ps, but the upset fades along the "
                  f"path: {_node_name(fading)} reaches only "
                  f"{float(at[(median, fading)]['extreme_v']):.2f} V and the output "
                  f"{float(at[(median, output)]['extreme_v']):.3f} V. From the median to "
                  f"{below} fC the charge grows {float(below) / float(median):.1f} times, while "
                  f"the struck node's extreme moves only from {float(struck[0]['extreme_v']):.2f} V "
                  f"to {float(struck[1]['extreme_v']):.2f} V and its time past half from "
                  f"{float(struck[0]['past_half_ps']):.0f} ps to "
                  f"{float(struck[1]['past_half_ps']):.0f} ps, and the output still stays short "
                  f"of half its supply there ({float(at[(below, output)]['extreme_v']):.4f} V)."]
    return lines


def margin_lines(lenth_csv, mains):
    """PSE, ME and SME of the Qcrit and ln(Qcrit) main effects, and what lies beyond them."""
    margins = {row["response"]: row for row in read(lenth_csv)}
    lines = ["Lenth's margins of the main effects:", "",
             "| Response | PSE | ME | SME | Beyond ME | Beyond SME |", "|---|---|---|---|---|---|"]
    for name, key, mark_key, places in (("Qcrit (fC)", "qcrit_fc", "stands_out", 3),
                                        ("ln(Qcrit)", "ln_qcrit", "ln_stands_out", 4)):
        if key not in margins:
            raise SystemExit(f"error: {lenth_csv} has no row {key}")
        row = margins[key]
        beyond = [item["label"] for item in mains if item[mark_key]]
        far = [item["label"] for item in mains
               if item[mark_key] == effects.BEYOND_SME]
        lines.append(f"| {name} | {float(row['pse']):.{places}f} | {float(row['me']):.{places}f} | "
                     f"{float(row['sme']):.{places}f} | {' '.join(beyond) or 'none'} | "
                     f"{' '.join(far) or 'none'} |")
    return lines


def bound_lines(bounds):
    """Both Qcrit bounds and the SER ratio between them at each Qs, from bounds.csv."""
    qcrit = {row["bound"]: row["qcrit_fc"] for row in bounds if row["bound"] != "ratio"}
    lines = ["Qcrit bounds (every column high, every column low) and the SER ratio of "
             "equation 4 between them, SER(low bound) / SER(high bound) = "
             "exp((Qhigh − Qlow) / Qs):", "",
             "| Bound | Qcrit (fC) |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in qcrit.items()]
    lines += ["", "| Qs (fC) | SER ratio |", "|---|---|"]
    lines += [f"| {row['collection_fc']} | {row['ser_ratio']} |" for row in bounds
              if row["bound"] == "ratio"]
    return lines


def screen_section(corner, path, folder, cold_folder, plot):
    """Outliers, effects with their Lenth margins, chains, paper, bounds and run counts."""
    estimates = read(folder / "effects.csv")
    comparison = read(folder / "comparison.csv")
    bounds = read(folder / "bounds.csv")
    warm, cold = summary(folder), summary(cold_folder)
    warm_trials = {row["trial"]: float(row["qcrit_fc"]) for row in read(folder / "trials.csv")}
    cold_trials = {row["trial"]: float(row["qcrit_fc"]) for row in read(cold_folder / "trials.csv")}
    if set(warm_trials) != set(cold_trials) or len(warm_trials) != 32:
        raise SystemExit(f"error: {folder} and {cold_folder} do not hold the same 32 trials")
    average = paper.paper_rows(paper.read_rankings(), screen.PAPER_CELLS[path][0])
    average = average[average["row"] == "avg"].iloc[0]

    mains = [row for row in estimates if row["kind"] == "main"]
    if any(row.get("ln_effect") is None for row in mains):
        raise SystemExit(f"error: {folder / 'effects.csv'} has no ln(Qcrit) effects; run "
                         f"python -m tripscreen effects --path {path} --corner {corner.name}")
    least = min(warm_trials, key=warm_trials.get)
    most = max(warm_trials, key=warm_trials.get)
    lines = [
        f"## {path}",
        "",
        f"Trial Qcrit ranges from {warm_trials[least]:.4f} fC ({least}) to "
        f"{warm_trials[most]:.4f} fC ({most}), with a median of "
        f"{statistics.median(warm_trials.values()):.4f} fC.",
        "",
        *outlier_lines(folder / "trials.csv", warm_trials),
        *probe_lines(folder, path, corner.name, warm_trials),
        "",
        f"Threshold shift of column F: 10% of the vth that PSP reports at {corner.name} "
        f"({warm['vth_nmos']:.4f} V NMOS, {warm['vth_pmos']:.4f} V PMOS).",
        "",
        f"| Column | Parameter | Effect (fC) | ln(Qcrit) effect | Rank | "
        f"Paper avg rank ({screen.PAPER_CELLS[path][0]}) |",
        "|---|---|---|---|---|---|",
    ]
    for row in mains:
        lines.append(f"| {row['label']} | {factors.PARAMETERS[row['label']]} | "
                     f"{marked(float(row['effect_fc']), 3, row['stands_out'])} | "
                     f"{marked(float(row['ln_effect']), 4, row['ln_stands_out'])} | "
                     f"{row['rank']} | {average[row['label']]:g} |")
    lines += ["", *margin_lines(folder / "lenth.csv", mains)]
    lines += ["", "Two-factor alias chains (each estimated once, with its seven pairs) and the "
              "fold contrast, which carries three-factor terms only:", "",
              "| Chain | Effect (fC) | Pairs |", "|---|---|---|"]
    for row in estimates:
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
    lines += ["", *bound_lines(bounds)]
    difference = max(abs(warm_trials[name] - cold_trials[name]) for name in warm_trials)
    lines += [
        "", "The first 16 searches started from the low end of the nominal bracket of their "
        "pulse shape and struck transistor, and each fold-over trial from the linear "
        "prediction of its mirror trial, each in one ngspice session. A warm bracket is proved "
        "by a run below that holds and one above that flips, and widened by doubling when it "
        "does not hold. The same 32 searches from a cold start at 1 fC:", "",
        "| Start | Workers | Runs per Qcrit | Runs | Search wall time (s) | Replays | "
        "Replay misses | Largest charge error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, item in (("warm brackets", warm), ("cold (1 fC)", cold)):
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
    _, individual, simultaneous = effects.margin_factors()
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
        "The same estimates are also given for ln(Qcrit). The soft-error rate depends on Qcrit "
        "through an exponential, so it responds to relative changes of Qcrit. An ln effect of "
        "+0.10 means that the geometric mean Qcrit of the high trials is exp(0.10) = 1.105 "
        "times that of the low trials.",
        "",
        "Both sets of main effects are judged with Lenth's method (\"Quick and Easy Analysis "
        "of Unreplicated Factorials\", Technometrics, 1989). We take s0 as 1.5 times the "
        "median magnitude of the 15 main effects, the empty column O included, and the "
        "pseudo standard error PSE as 1.5 times the median of the magnitudes below 2.5 s0. "
        f"The margin of error is ME = t(0.975; 5) PSE = {individual:.3f} PSE, and the "
        f"simultaneous margin is SME = t(γ; 5) PSE = {simultaneous:.3f} PSE with "
        "γ = (1 + 0.95^(1/15)) / 2. An effect larger than ME is marked (ME), and one larger "
        "than SME is marked (SME). The chains and the fold contrast are not judged.",
        "",
        f"A trial whose Qcrit is more than {effects.OUTLIER_RATIO:g} times the median of its "
        f"path's 32 trials, or less than 1/{effects.OUTLIER_RATIO:g} of it, is listed with "
        "its levels.",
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
                        choices=["qcrit", "corners", "screen", "liberty", "liberty-corners",
                                 "delays", "search", "waveforms", "pads", "hbt", "nodes"])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--path", action="append")
    parser.add_argument("--command", default="make study")
    parser.add_argument("--second-level", type=Path,
                        help="with qcrit: the inv_chain searches with real second-level gates")
    parser.add_argument("--run", action="append", default=[],
                        help="with waveforms: CONDITION=FOLDER, a clone whose library was "
                             "characterized with that driver waveform")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.kind == "nodes":
        node_screens_report(args.command, args.out)
    elif args.kind == "hbt":
        Path(args.out).write_text(hbt_report(args.command))
    elif args.kind == "pads":
        Path(args.out).write_text(pads_report(args.command))
    elif args.kind == "waveforms":
        runs = {}
        for entry in args.run:
            condition, _, folder = entry.partition("=")
            if not folder:
                raise SystemExit(f"error: --run {entry!r} is not CONDITION=FOLDER")
            runs[condition] = Path(folder)
        Path(args.out).write_text(waveform_report(runs))
    elif args.kind == "search":
        Path(args.out).write_text(search_report(args.corner, (args.path or ["inv_chain"])[0],
                                                args.command))
    elif args.kind == "screen":
        screen_report(args.corner, args.path or ["inv_chain"], args.command, args.out)
    elif args.kind == "corners":
        Path(args.out).write_text(corners_report(args.command))
    elif args.kind == "delays":
        Path(args.out).write_text(delays_report(args.command))
    elif args.kind == "liberty-corners":
        Path(args.out).write_text(liberty_corners_report(args.command))
    elif args.kind == "liberty":
        text = liberty_report(args.corner, args.command, Path("build/lib") / args.corner,
                              Path("build/signoff/trip-screen-lib/report.json"))
        if args.corner == "typ":
            text += "\n" + "\n".join(step_lines(Path("build/lib") / "steps.csv")) + "\n"
        Path(args.out).write_text(text)
    else:
        text = qcrit_report(args.corner, Path("build/qcrit") / f"{args.corner}.csv",
                            Path("build/replay") / f"{args.corner}.csv", args.command)
        if args.second_level:
            pairs = second_level_pairs(Path("build/qcrit") / f"{args.corner}.csv",
                                       args.second_level)
            check_second_level(pairs, kit.ROOT / "signoff" / "pending", corner=args.corner)
            text += "\n".join(second_level_lines(pairs)) + "\n"
        Path(args.out).write_text(text)
    print(f"{args.out} written")



# the one-stage delay is judged as a stage, its slew is reported
ONE_STAGE_VERDICT = {"True": "yes", "False": "no", "": "reported"}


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
    from .charlib import liberty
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
        "carries as normalized_driver_waveform, the output of "
        f"{liberty.WAVEFORMS[summary.get('waveform', liberty.DEFAULT_WAVEFORM)][0]}. "
        "The characterization ran "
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
    from . import libfile
    written = libfile.read_liberty_values(lib_dir / f"trip_screen_{corner.name}.lib")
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
                  "An inv_1 driving four inv_1, each of which drives four more, with the driver "
                  "waveform at 96.6 ps on its input: report_dcalc with our Liberty against "
                  "ngspice. Each delay is held to the stage bound of 5% or 2 ps, and each slew "
                  "is reported, because OpenSTA loads the driver with lumped pin capacitance.", "",
                  "| Figure | ngspice (ps) | report_dcalc (ps) | Error (ps) | Error (%) | "
                  "Within |", "|---|---|---|---|---|---|"]
    for row in stage:
        lines.append(f"| {row['figure']} | {float(row['spice_ps']):.2f} | "
                     f"{float(row['dcalc_ps']):.2f} | {float(row['error_ps']):+.2f} | "
                     f"{float(row['error_pct']):+.1f} | "
                     f"{ONE_STAGE_VERDICT.get(row['within'], row['within'])} |")
    lines += ["", f"{'#' * (level + 1)} Against the kit", "",
              f"signoff's reference check puts the median error of our delay and slew tables "
              f"against the kit's {corner.name} tables at "
              f"{kit_median(report_json, corner.name):.2f}% (at most 25%)."]
    return "\n".join(lines) + "\n"



def step_lines(path=Path("build/lib/steps.csv"), level=2):
    """Section on the time step of a table point, from python -m tripscreen.charlib
    --step-check."""
    from .charlib import liberty, nldm
    try:
        rows = liberty.read_step_rows(path)
        checked, missed = liberty.step_verdict(rows)
    except liberty.CharacterizationError as error:
        raise SystemExit(f"error: {error}") from None
    sweep = sum(row["set"] == "sweep" for row in rows)
    lines = [
        f"{'#' * level} Time step", "",
        f"A table point runs with a largest step of 1/{liberty.WINDOW_STEPS} of its window, "
        "and with breakpoints on its output edge, where ngspice must land. "
        f"{liberty.EDGE_BREAKS} of them span the edge from {liberty.EDGE_MARGIN:g} of a 20% to "
        "80% span before the 20% crossing to as much after the 80% crossing, and "
        f"{liberty.APPROACH_BREAKS} more cover the {liberty.APPROACH_SPANS:g} spans before "
        "that, where the output starts to move. The edge of a point is read from the last "
        "grid of its table, and a point outside every grid is first run without breakpoints "
        "to find it. A point counts only when both crossings lie among the edge breakpoints "
        f"with at least {liberty.EDGE_MIN_BREAKS} intervals between them. Any other point is "
        f"run again on the edge it measured, and it fails after {liberty.EDGE_RUNS} runs, as "
        f"does a point that takes more than {liberty.STEP_CAP} time steps.", "",
        f"The points below are held against a uniform step of 1/{liberty.REFERENCE_STEPS} "
        "of the window, within "
        f"{liberty.STEP_LIMIT_PCT:g}% in delay and in slew: the two xor2_1 points where 250 "
        f"uniform steps were found off, and the worst {liberty.STEP_WORST} of {sweep} points at "
        f"the largest input slew ({1000 * nldm.FIRST_SLEWS_NS[-1]:.0f} ps) and the first loads, "
        "over every arc edge of every cell at typ. "
        + (f"{len(missed)} of them {'misses' if len(missed) == 1 else 'miss'}." if missed
           else "Every one of them is within."), "",
        "| Point | Corner | Cell | Pin | Side | Output | Slew (ps) | Load (fF) | Delay (ps) | "
        f"Delay at {liberty.REFERENCE_STEPS} (ps) | Error (%) | Slew (ps) | "
        f"Slew at {liberty.REFERENCE_STEPS} (ps) | Error (%) | Runs |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in checked:
        lines.append(
            f"| {'steps row' if row['set'] == 'row' else 'largest slew'} | {row['corner']} | "
            f"{row['cell']} | {row['pin']} | {row['state']} | {row['output']} | "
            f"{1000 * float(row['slew_ns']):.0f} | {1000 * float(row['load_pf']):.1f} | "
            f"{float(row['delay_ps']):.2f} | {float(row['reference_delay_ps']):.2f} | "
            f"{float(row['delay_error_pct']):+.3f} | {float(row['slew_ps']):.2f} | "
            f"{float(row['reference_slew_ps']):.2f} | {float(row['slew_error_pct']):+.3f} | "
            f"{row['runs']} |")
    return lines


def pads_report(command, root=Path("build/pads")):
    from .qcrit import pads
    tables = {}
    for name in pads.PAD_CORNERS:
        try:
            tables[name] = {
                "probe": pads.read_rows(root / name / "probe.csv", pads.PROBE_FIELDS),
                "map": pads.read_rows(root / name / "map.csv", pads.MAP_FIELDS),
                "qcrit": pads.read_rows(root / name / "qcrit.csv", pads.RESULT_FIELDS),
                "replay": pads.read_rows(root / name / "replay.csv", pads.REPLAY_FIELDS)}
        except pads.BenchError as error:
            raise SystemExit(f"error: {error}") from None
    lines = [
        "# Qcrit at sg13g2_io pad nodes", "",
        f"Made by `{command}` at commit {commit()}. Each run is a fresh ngspice deck of "
        "sg13g2_IOPadIn (pad held through 50 Ω, p2c into four inv_1) or sg13g2_IOPadOut4mA "
        "(c2p from an inv_1, pad into 1 pF) with the kit's thick-oxide, diode and resistor "
        "models at the corner. The decks run a copy of the kit's pad netlist in which four "
        "dantenna diodes are left out (doc/pads.rst). A node is judged at half of its judged "
        "output's own rail, and each deck reads back both supplies, the temperature and the "
        "rest levels of the judged output and the struck node before the strike.", "",
        "## Probe", "",
        "One edge with no strike and one strike at the map charge per pad, with the run-time "
        f"copy and with the kit's netlist unchanged, each with a time-out of {pads.PROBE_SECONDS} s.",
        "", "| Corner | Pad | Run | Netlist | Outcome | Time (s) | Time points | Extreme (V) |",
        "|---|---|---|---|---|---|---|---|"]
    for name, table in tables.items():
        for row in table["probe"]:
            lines.append(f"| {name} | {row['pad']} | {row['run']} | {row['netlist']} | "
                         f"{row['outcome']} | {row['seconds']} | {row['points'] or '-'} | "
                         f"{row['extreme_v'] or '-'} |")
    lines += ["", "## Strike map", "",
              f"Every candidate node and state struck with {pads.MAP_CHARGE_FC:g} fC, the "
              "search's ceiling. Only the nodes and states that upset here are searched.", "",
              "| Corner | Pad | Node | State | Pull | Shape | Extreme (V) | Threshold (V) | "
              "Upset |", "|---|---|---|---|---|---|---|---|---|"]
    for name, table in tables.items():
        for row in table["map"]:
            lines.append(f"| {name} | {row['pad']} | {row['node']} | {row['state']} | "
                         f"{row['pull']} | {row['shape']} | {row['extreme_v']} | "
                         f"{row['threshold_v']} | {'yes' if row['upset'] == '1' else 'no'} |")
    lines += ["", "## Nominal Qcrit", "",
              "The state is the pad level for sg13g2_IOPadIn and the c2p level for "
              "sg13g2_IOPadOut4mA. A node that cannot upset is reported as no upset with the "
              "extreme its judged output reached.", "",
              "| Corner | Pad | Node | State | Shape | Qcrit (fC) | Runs | Replay below / above |",
              "|---|---|---|---|---|---|---|---|"]
    for name, table in tables.items():
        replays = {(row["pad"], row["node"], row["state"], row["shape"], row["side"]): row
                   for row in table["replay"]}
        for row in table["qcrit"]:
            if row["result"] == "qcrit":
                key = (row["pad"], row["node"], row["state"], row["shape"])
                sides = [replays.get(key + (side,)) for side in ("below", "above")]
                if None in sides:
                    raise SystemExit(f"error: {name} {' '.join(key)} has no replay")
                replay = " / ".join(("flip" if side["flipped"] == "1" else "hold")
                                    + (" MISS" if side["miss"] == "1" else "") for side in sides)
                lines.append(f"| {name} | {row['pad']} | {row['node']} | {row['state']} | "
                             f"{row['shape']} | {row['qcrit_fc']} | {row['runs']} | {replay} |")
            else:
                lines.append(f"| {name} | {row['pad']} | {row['node']} | {row['state']} | "
                             f"{row['shape']} | no upset (extreme {row['extreme_v']} V against "
                             f"{row['threshold_v']} V) | - | - |")
    misses = sum(int(row["miss"]) for table in tables.values() for row in table["replay"])
    lines += ["", f"Every reported Qcrit was replayed 0.2 fC below and above in fresh decks, with "
              f"{misses} {'miss' if misses == 1 else 'misses'}."]
    return "\n".join(lines) + "\n"


def hbt_report(command, root=Path("build/hbt")):
    from .qcrit import hbt, pads
    tables = {}
    for name in hbt.HBT_CORNERS:
        try:
            tables[name] = {
                "op": pads.read_rows(root / name / "op.csv", hbt.OP_FIELDS),
                "qcrit": pads.read_rows(root / name / "qcrit.csv", hbt.RESULT_FIELDS),
                "replay": pads.read_rows(root / name / "replay.csv", hbt.REPLAY_FIELDS)}
        except pads.BenchError as error:
            raise SystemExit(f"error: {error}") from None
    lines = [
        "# Qcrit at the collectors of an npn13G2 CML chain", "",
        f"Made by `{command}` at commit {commit()}. The chain is design/cml_chain.sp "
        "(doc/cml_chain.rst): three CML buffer stages of npn13G2 with rppd loads and mirrored "
        "tails, each stage also driving one more stage input and the last two, and each output "
        f"of the last stage carrying an end load of {hbt.END_LOAD * 1e15:g} fF. The first "
        "stage is held with the struck collector high, and the strike current flows from that "
        "collector to the substrate node. Qcrit is the least charge that changes the sign of the "
        "last stage's differential output. Every deck reads back, before the strike, the VCE of "
        "every npn13G2 (above 0.3 V, at most the model card's 1.6 V), the swing of every stage "
        "(within 20% of 300 mV), the last stage's sign and the struck collector's level.", "",
        "| Corner | Collector | Shape | Qcrit (fC) | Runs | Largest VCE (V) | "
        "Replay below / above |", "|---|---|---|---|---|---|---|"]
    for name, table in tables.items():
        replays = {(row["collector"], row["shape"], row["side"]): row for row in table["replay"]}
        for row in table["qcrit"]:
            if row["result"] != "qcrit":
                lines.append(f"| {name} | {row['collector']} | {row['shape']} | no upset | - | "
                             f"{row['vce_max_v']} | - |")
                continue
            sides = [replays.get((row["collector"], row["shape"], side))
                     for side in ("below", "above")]
            if None in sides:
                raise SystemExit(f"error: {name} {row['collector']} {row['shape']} has no replay")
            replay = " / ".join(("flip" if side["flipped"] == "1" else "hold")
                                + (" MISS" if side["miss"] == "1" else "") for side in sides)
            lines.append(f"| {name} | {row['collector']} | {row['shape']} | {row['qcrit_fc']} | "
                         f"{row['runs']} | {row['vce_max_v']} | {replay} |")
    misses = sum(int(row["miss"]) for table in tables.values() for row in table["replay"])
    lines += ["", f"Every Qcrit was replayed 0.2 fC below and above in fresh decks, with {misses} "
              f"{'miss' if misses == 1 else 'misses'}.", "",
              "## Operating point", "",
              "Every npn13G2 at rest with q_inp's collector high (the other state mirrors each "
              "pair), from an operating-point run at each corner.", "",
              "| Transistor | " + " | ".join(f"{name} VCE (V) | {name} VBE (V) | {name} IC (mA)"
                                             for name in tables) + " |",
              "|---|" + "---|---|---|" * len(tables)]
    by_device = {}
    for name, table in tables.items():
        for row in table["op"]:
            by_device.setdefault(row["transistor"], {})[name] = row
    for device, rows in by_device.items():
        if set(rows) != set(tables):
            raise SystemExit(f"error: {device} is missing at a corner")
        lines.append(f"| {device} | " + " | ".join(
            f"{rows[name]['vce_v']} | {rows[name]['vbe_v']} | {rows[name]['ic_ma']}"
            for name in tables) + " |")
    return "\n".join(lines) + "\n"


NODE_TITLES = {"pad": "sg13g2_IOPadIn padres_n", "hbt": "CML chain, first-stage collector q_inp"}


def node_probe_lines(folder, found):
    """What each outlier's probe runs show for the struck node and the judged output."""
    lines = []
    for item in found:
        table = folder / "probe" / f"{item['trial']}.csv"
        if not table.is_file():
            raise SystemExit(f"error: no {table}; run python -m tripscreen.qcrit.nodescreen probe")
        rows = read(table)
        charges = list(dict.fromkeys(row["charge_fc"] for row in rows))
        vectors = list(dict.fromkeys(row["vector"] for row in rows))
        at = {(row["charge_fc"], row["vector"]): row for row in rows}
        if len(charges) != 3 or len(rows) != len(at) or len(at) != len(charges) * len(vectors):
            raise SystemExit(f"error: {table} needs three charges with every vector once")
        lines += ["", f"{item['trial']} run again at the median and 0.2 fC below and above its "
                  "Qcrit: extreme after the strike and time past the threshold.", "",
                  "| Vector | Rest (V) | " + " | ".join(f"{charge} fC" for charge in charges)
                  + " |", "|---|---|" + "---|" * len(charges)]
        for vector in vectors:
            cells = [f"{float(at[(charge, vector)]['extreme_v']):.3f} V, "
                     f"{float(at[(charge, vector)]['past_half_ps']):.0f} ps"
                     for charge in charges]
            lines.append(f"| {vector} | {float(at[(charges[0], vector)]['rest_v']):.3f} | "
                         + " | ".join(cells) + " |")
    return lines


def node_section(node, folder, out):
    """One node: its column map, evidence, trials, effects or their refusal, and runs."""
    from .qcrit import nodescreen
    columns = nodescreen.read_map(nodescreen.DATA / f"screen_columns_{node}.csv")
    found = summary(folder)
    rows = read(folder / "trials.csv")
    lines = [f"## {NODE_TITLES[node]}", "",
             f"Column map (tripscreen/qcrit/data/screen_columns_{node}.csv), checked against "
             "the bench's circuit before every trial. A target SUBCKT/NAME acts on every "
             "placement of that element in the bench.", "",
             "| Column | Paper's parameter | Here | Acts on | Sets | Note |",
             "|---|---|---|---|---|---|"]
    for letter in factors.COLUMNS:
        row = columns[letter]
        if row.empty:
            lines.append(f"| {letter} | {factors.PARAMETERS[letter]} | empty | - | - | "
                         f"{row.reason} |")
        else:
            lines.append(f"| {letter} | {factors.PARAMETERS[letter]} | {row.parameter} | "
                         f"{' '.join(row.targets)} | {' '.join(row.setting)} | {row.reason} |")
    empty = [letter for letter in factors.COLUMNS if columns[letter].empty]
    lines += ["", f"Empty columns: {', '.join(empty)}. Their estimates are reported like "
              "column O's on the logic paths: they carry no factor of their own, only the "
              "search's bracket of 0.1 fC and the interactions aliased into them. Lenth's PSE "
              f"is taken over all fifteen main effects, so with {len(empty)} empty columns it "
              "mostly measures theirs."]
    if node == "pad":
        lines += ["", f"Column F shifts by 10% of the vth that PSP reports for a 1 µm by 0.45 µm "
                  f"thick-oxide device at typ ({found['vth']['nmos']:.4f} V NMOS, "
                  f"{found['vth']['pmos']:.4f} V PMOS, templates/vth_hv.sp). Column A's low "
                  "level puts the pair's length at 0.405 µm, below the 0.45 µm lower end of the "
                  "length range that the thick-oxide model card states (sg13g2_moshv_parm.lib)."]
    else:
        fit, solved = found["load_fit"], found["load_solved"]
        (fit_low, base_l, fit_high), (low, base, high) = fit["length_um"], fit["r_dc_ohm"]
        (solved_low, _, solved_high), (hit_low, hit_base, hit_high) = (solved["length_um"],
                                                                       solved["r_dc_ohm"])
        lines += ["", "Runs of this screen stand behind rows of the map. The chain's "
                  "operating point with le at 0.9 and 1.1 times 0.96 µm on every pair "
                  f"transistor gives collector currents that differ by at most "
                  f"{found['le_ic_difference_ma']:.4f} mA (the last digit of the operating-"
                  "point table), so column A stays empty. An rppd of "
                  f"the chain's load ({found['load_width_um']:g} µm wide, 0.3 V across it) reads "
                  f"{low:.2f} Ω, {base:.2f} Ω and {high:.2f} Ω (r_dc of the kit's r3_cmc model) "
                  f"at {fit_low:.4f} µm, {base_l:.4f} µm and {fit_high:.4f} µm, 0.9, 1 and 1.1 "
                  f"times its drawn length, which is {100 * (low / base - 1):+.1f}% and "
                  f"{100 * (high / base - 1):+.1f}% of resistance, because the two heads of the "
                  "resistor do not scale with its length. The line through the outer two gives "
                  f"{solved_low:.4f} µm and {solved_high:.4f} µm for 0.9 and 1.1 times the "
                  f"resistance, and a second run reads {hit_low:.2f} Ω, {hit_base:.2f} Ω and "
                  f"{hit_high:.2f} Ω there, so column C moves the load resistance by "
                  f"{100 * (hit_low / hit_base - 1):+.3f}% and "
                  f"{100 * (hit_high / hit_base - 1):+.3f}% (a solved length more than "
                  f"{found['load_tolerance_pct']:g}% off its target stops the screen). Every run "
                  "reads back each load's length and its zero-bias body resistance (r0)."]
    silent = [row for row in rows if row["result"] != "qcrit"]
    values = {row["trial"]: float(row["qcrit_fc"]) for row in rows if row["result"] == "qcrit"}
    lines += ["", f"{found['trials']} trials searched from 1 fC ({found['runs']} runs, "
              f"{found['search_seconds']:.0f} s on {found['jobs']} workers), {found['replay_runs']} "
              f"replays in fresh folders ({found['replay_seconds']:.0f} s) with "
              f"{found['replay_misses']} misses, largest charge error "
              f"{found['charge_error_pct']:.3f}% of the requested charge. "
              f"{found['replay_logs_with_warning']} of the {found['replay_runs']} replay logs "
              f"{'holds' if found['replay_logs_with_warning'] == 1 else 'hold'} a warning"
              + ("." if not found["replay_warnings"] else
                 " (" + ", ".join(f"\"{text}\"" for text in found["replay_warnings"]) + ").")]
    if silent:
        refused = (folder / "refused.txt").read_text().strip()
        return lines + ["", "No effects are computed for this node:", "", "```", refused, "```",
                        "", f"The screen stands on signoff/pending as "
                        f"{nodescreen.PENDING_ROWS[node]}."]
    least, most = min(values, key=values.get), max(values, key=values.get)
    lines += ["", f"Trial Qcrit ranges from {values[least]:.4f} fC ({least}) to "
              f"{values[most]:.4f} fC ({most}), with a median of "
              f"{statistics.median(values.values()):.4f} fC.", "",
              *outlier_lines(folder / "trials.csv", values)]
    _, outliers = effects.outliers(values)
    lines += node_probe_lines(folder, outliers)
    estimates = read(folder / "effects.csv")
    mains = [row for row in estimates if row["kind"] == "main"]
    lines += ["", "| Column | Here | Effect (fC) | ln(Qcrit) effect | Rank |",
              "|---|---|---|---|---|"]
    for row in mains:
        here = columns[row["label"]].parameter or "empty"
        lines.append(f"| {row['label']} | {here} | "
                     f"{marked(float(row['effect_fc']), 3, row['stands_out'])} | "
                     f"{marked(float(row['ln_effect']), 4, row['ln_stands_out'])} | "
                     f"{row['rank']} |")
    lines += ["", *margin_lines(folder / "lenth.csv", mains)]
    lines += ["", "Two-factor alias chains and the fold contrast:", "",
              "| Chain | Effect (fC) | Pairs |", "|---|---|---|"]
    for row in estimates:
        if row["kind"] != "main":
            label = "fold (three-factor)" if row["kind"] == "three-factor" else row["label"]
            lines.append(f"| {label} | {float(row['effect_fc']):+.3f} | {row['pairs']} |")
    plot = out.parent / f"{out.stem}_{node}_normal.png"
    shutil.copy(folder / "normal.png", plot)
    lines += ["", f"![normal probability plot of the {node} node]({plot.name})"]
    return lines


def node_screens_report(command, out, root=Path("build/nodescreen")):
    out = Path(out)
    lines = [
        "# Screens of a pad node and an HBT node at typ", "",
        f"Made by `{command}` at commit {commit()}. Each node ran the 32 trials of the folded "
        "Plackett-Burman design of the logic paths, every numeric column at 0.9 and 1.1 times "
        "its base, in a copy of its netlist written for the trial. Every run read back from "
        "ngspice each level that the columns set (device geometry, load resistance, threshold "
        "shift, supplies, "
        "currents, capacitances and temperature, and in the searches the strike's peak) and "
        "failed where one differed. Each search started at 1 fC, each Qcrit was replayed 0.2 fC below (must "
        "hold) and above (must flip) in a fresh folder, and the effects, ln(Qcrit) effects, "
        "Lenth's margins, the outlier rule and the normal probability plot are those of the "
        "logic paths' screen (reports/screen_typ.md describes them). A trial that cannot be "
        "upset up to 4096 fC ends as \"no upset\", gets no Qcrit, and stops the effects of its "
        "node.", "",
        "Table 1 of \"Guiding Circuit Level Fault-Tolerance Design with Statistical Methods\" "
        "has no pad or HBT row, so no ranking is compared with the paper.", ""]
    for node in ("pad", "hbt"):
        lines += node_section(node, root / node, out) + [""]
    out.write_text("\n".join(lines))
    return out


def folder_commit(folder):
    """The commit of a run's clone, and whether its sources were changed."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True, cwd=folder).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True,
                               cwd=folder).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SystemExit(f"error: {folder} is no git clone") from None
    return f"{head} with uncommitted changes" if dirty else head


def arcs_check(folder):
    """signoff's arcs check of a run: status, items passed and items in all."""
    path = Path(folder) / "build" / "signoff" / "trip-screen-lib" / "report.json"
    if not path.is_file():
        raise SystemExit(f"error: no {path}; run signoff run signoff/trip-screen-lib.toml "
                         "--only arcs there")
    checks = json.loads(path.read_text()).get("checks", {})
    if "arcs" not in checks or not checks["arcs"].get("items"):
        raise SystemExit(f"error: {path} has no arcs check")
    items = checks["arcs"]["items"]
    return (checks["arcs"]["status"], sum(item["status"] == "pass" for item in items),
            len(items))


def waveform_figures(folder):
    """Worst whole path and worst stage of our Liberty on the real decks at each corner, the
    listed stages, and the characterization's time, of one run."""
    from .timing import delays
    figures = {}
    for name in kit.CORNERS:
        try:
            rows = delays.read_results(Path(folder) / "build" / "delays" / f"{name}.csv")
        except delays.DelaysError as error:
            raise SystemExit(f"error: {error}") from None
        stages = delays.select(rows, "own", "real")
        summary = json.loads((Path(folder) / "build" / "lib" / name / "summary.json")
                             .read_text())
        figures[name] = {
            "path": delays.worst(delays.select(rows, "own", "real", whole=True)),
            "stage": delays.worst(stages),
            "listed": sum(1 for row in stages
                          if row["judged"] == "listed" and not row["within"]),
            "failures": delays.gate_failures(rows),
            "seconds": summary["seconds"], "jobs": summary["jobs"],
            "condition": summary.get("waveform")}
    return figures


def least_path_error(figures):
    """The condition whose largest whole-path error over the corners is the least; the first
    of equal ones."""
    if not figures:
        raise SystemExit("error: no waveform runs to compare")
    largest = {condition: max(abs(corner["path"]["error_pct"]) for corner in runs.values())
               for condition, runs in figures.items()}
    best = None
    for condition, value in largest.items():
        if best is None or value < largest[best]:
            best = condition
    return best, largest


def waveform_report(runs):
    from .timing import delays
    from .charlib import liberty
    if set(runs) != set(liberty.WAVEFORMS):
        raise SystemExit(f"error: the report needs one run of each of "
                         f"{', '.join(liberty.WAVEFORMS)}")
    figures, checks = {}, {}
    for condition, folder in runs.items():
        figures[condition] = waveform_figures(folder)
        for name, entry in figures[condition].items():
            if entry["condition"] != condition:
                raise SystemExit(f"error: {folder}'s {name} library was characterized with "
                                 f"{entry['condition']}, not {condition}")
        checks[condition] = arcs_check(folder)
    passed = {condition for condition, check in checks.items() if check[0] == "pass"}
    best, largest = least_path_error({condition: figures[condition] for condition in passed
                                      if not any(entry["failures"] for entry in
                                                 figures[condition].values())})
    lines = [
        "# Driver waveform: an inv_1 into four inv_1, or into four that each drive four", "",
        "Each library carries one gate-shaped edge as normalized_driver_waveform, and signoff's "
        "arcs check and our delay decks drive the cells with it. Each waveform's library was "
        "characterized at the three corners with two workers in a clean clone: the default one "
        "by a CI run (`make test`), the other by `make build/lib/CORNER/checked "
        "WAVEFORM=fanout4x4` at each corner. The stage-delay proof "
        "(`python -m tripscreen.timing.delays --corner CORNER`, `python -m tripscreen.delays` "
        "before the layout move) then measured the whole paths of each, whatever the listed "
        "stages of signoff/pending say, and signoff's arcs check judged each library (in the CI "
        "run's whole `signoff run`, and with `--only arcs`). The characterization times ran "
        "beside other jobs on the same machine and compare the two only roughly. Written by "
        f"`python -m tripscreen.report waveforms` at commit {commit()}.", "",
        "| Waveform | Clone at | Arcs check | Characterization at three corners |",
        "|---|---|---|---|"]
    for condition, folder in runs.items():
        status, good, count = checks[condition]
        seconds = sum(entry["seconds"] for entry in figures[condition].values())
        jobs = {entry["jobs"] for entry in figures[condition].values()}
        lines.append(f"| {liberty.WAVEFORMS[condition][0]} | {folder_commit(folder)} | "
                     f"{status}, {good} of {count} items | {seconds:.0f} s on "
                     f"{' or '.join(str(value) for value in sorted(jobs))} workers |")
    lines += ["", "Our Liberty against ngspice on the real second level, worst of the six edges "
              "of each corner (whole paths are the accuracy gate, at most 10%; stages beyond 5% "
              "or 2 ps are listed):", "",
              "| Waveform | Corner | Worst path (%) | Where | Worst stage (%) | Where | "
              "Stages beyond 5% or 2 ps |", "|---|---|---|---|---|---|---|"]
    for condition in runs:
        for name, entry in figures[condition].items():
            lines.append(f"| {liberty.WAVEFORMS[condition][0]} | {name} | "
                         f"{entry['path']['error_pct']:+.1f} | {delays.place(entry['path'])} | "
                         f"{entry['stage']['error_pct']:+.1f} | {delays.place(entry['stage'])} | "
                         f"{entry['listed']} |")
    lines += [""]
    if best is None:
        lines.append("Neither waveform passed both the arcs check and the whole-path gate.")
    else:
        others = ", ".join(f"{largest[condition]:.1f}% with {liberty.WAVEFORMS[condition][0]}"
                           for condition in largest if condition != best)
        lines.append(
            f"Both pass the arcs check. The whole-path gate decides: the largest path error "
            f"over the three corners is {largest[best]:.1f}% with "
            f"{liberty.WAVEFORMS[best][0]}" + (f", against {others}" if others else "")
            + f", so the library keeps {liberty.WAVEFORMS[best][0]} "
            f"(`WAVEFORM={best}`, the Makefile's default "
            + ("too)." if best == liberty.DEFAULT_WAVEFORM else "NOT; change it).")
            if passed == set(runs) else
            f"Only {liberty.WAVEFORMS[best][0]} passes the arcs check and the gate.")
    return "\n".join(lines) + "\n"


def liberty_corners_report(command, corners=("slow", "fast"),
                           report_json=Path("build/signoff/trip-screen-lib/report.json")):
    lines = ["# Our Liberty at the slow and fast corners", "",
             "The same characterizer, refinement and unseen-point gate as at typ "
             "(reports/liberty_typ.md), each corner driven by the driver waveform of its own "
             "run.", ""]
    text = "\n".join(lines)
    for name in corners:
        text += "\n" + liberty_report(name, command, Path("build/lib") / name, report_json,
                                      level=2)
    return text


# the timing flows at fast set beside the gate's: (label, folder of records, SPEF, held edges)
FLOWS = (("as on main", "build/flows/fast/as_on_main", "*CAP only", "no"),
         ("partial SPEF, held", "build/flows/fast/partial_held", "*CAP only", "yes"),
         ("full SPEF, not held", "build/flows/fast/full_unheld", "star with *RES", "no"))


def signed(value, places=1):
    return f"{value:+.{places}f}"


def delays_corner_lines(corner_name, rows):
    """One corner of the delays report: the gate's figures, every stage, the listed stages."""
    from .timing import delays
    corner = kit.corner(corner_name)
    stage_worst = delays.worst(delays.select(rows, "own", "real"))
    path_worst = delays.worst(delays.select(rows, "own", "real", whole=True))
    lines = [f"## {corner.name}", "",
             f"Worst stage: {delays.figure(stage_worst)}", "",
             f"Worst path: {delays.figure(path_worst)}", "",
             f"The worst stage is {delays.place(stage_worst)} and the worst path "
             f"{delays.place(path_worst)}, with {corner.section} models, {corner.vdd:.2f} V and "
             f"{corner.temp:g} °C.", "",
             "| Path | Edge | Stage | Cell | Arc | ngspice (ps) | Ours (ps) | Ours (%) | "
             "Within | Kit (ps) | Kit (%) | Open outputs (%) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    kit_rows = {(row["path"], row["edge"], row["stage"]): row
                for row in delays.select(rows, "kit", "real")
                + delays.select(rows, "kit", "real", whole=True)}
    open_rows = {(row["path"], row["edge"], row["stage"]): row
                 for row in delays.select(rows, "own", "open")
                 + delays.select(rows, "own", "open", whole=True)}
    ours = delays.select(rows, "own", "real") + delays.select(rows, "own", "real", whole=True)
    for row in ours:
        key = (row["path"], row["edge"], row["stage"])
        if key not in kit_rows or key not in open_rows:
            raise SystemExit(f"error: {corner.name} {' '.join(map(str, key))} lacks its kit or "
                             "open-output row")
        arc = "" if row["stage"] == "path" else \
            f"{row['from_edge']} to {row['to_edge']}, {row['sense']}"
        verdict = "yes" if row["within"] else ("no, failed" if row["stage"] == "path"
                                               else "no, listed")
        lines.append(f"| {row['path']} | {row['edge']} | {row['stage']} | {row['cell']} | {arc} "
                     f"| {row['spice_delay_ps']:.2f} | {row['dcalc_delay_ps']:.2f} | "
                     f"{signed(row['error_pct'])} | {verdict} | "
                     f"{kit_rows[key]['dcalc_delay_ps']:.2f} | "
                     f"{signed(kit_rows[key]['error_pct'])} | "
                     f"{signed(open_rows[key]['error_pct'])} |")

    lines += ["", "The kit's Liberty on the same decks, reported and not judged:", "",
              "| Stages | Worst (%) | Where |", "|---|---|---|"]
    for title, chosen in (("ramp-driven (stage 1)", delays.select(rows, "kit", "real",
                                                                   driven_by="source")),
                          ("gate-driven", delays.select(rows, "kit", "real", driven_by="gate")),
                          ("whole paths", delays.select(rows, "kit", "real", whole=True))):
        row = delays.worst(chosen)
        lines.append(f"| {title} | {delays.figure(row)} | {delays.place(row)} |")
    open_stage = delays.worst(delays.select(rows, "own", "open"))
    open_path = delays.worst(delays.select(rows, "own", "open", whole=True))
    lines += ["", f"With each load gate's output open, as write_path_spice exports it, our "
              f"Liberty's worst stage is {delays.figure(open_stage)} ({delays.place(open_stage)}) "
              f"and its worst path {delays.figure(open_path)} ({delays.place(open_path)}), "
              "outside the gate (brief:delays:open_output)."]

    listed = delays.select(rows, "own", "lumped")
    if listed:
        lines += ["", "Each listed stage driven by its own input from the path deck, into its "
                  "real receivers and into one capacitor of report_dcalc's load:", "",
                  "| Stage | Ours (%) | Input edge, deck (ps) | Input edge, report_dcalc (ps) | "
                  "Load (fF) | Delay, real (ps) | Delay, lumped (ps) | Edge into real (ps) | "
                  "Edge into lumped (ps) | Edge, report_dcalc (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        real = {(row["path"], row["edge"], row["stage"]): row
                for row in delays.select(rows, "own", "real")}
        for lumped in listed:
            row = real[(lumped["path"], lumped["edge"], lumped["stage"])]
            lines.append(f"| {delays.place(row)} | {delays.figure(row)} | "
                         f"{float(row['spice_input_slew_ps']):.1f} | "
                         f"{float(row['dcalc_input_slew_ps']):.1f} | "
                         f"{float(lumped['load_ff']):.2f} | {row['spice_delay_ps']:.2f} | "
                         f"{lumped['spice_delay_ps']:.2f} | {float(row['spice_slew_ps']):.1f} | "
                         f"{float(lumped['spice_slew_ps']):.1f} | "
                         f"{float(row['dcalc_slew_ps']):.1f} |")
    return lines


def delays_report(command, out_dir=Path("build/delays"), paths_dir=Path("build/paths")):
    from .timing import delays
    lines = [
        "# Stage delays against report_dcalc", "",
        f"Made by `{command}` at commit {commit()}. Each delay deck is the path that "
        "write_path_spice exported, with its 8.44 Ω wire branches, each load gate's own four "
        "inv_1 and wire (the real second level), the 10 fF end load, side inputs tied as the "
        "strike decks tie them, and our library's normalized_driver_waveform at the SDC's "
        "96.6 ps on the path input, rising and falling. ngspice measures each stage from its "
        "own input (50% to 50%) and the whole path. report_dcalc comes from the timing pass "
        "with the side inputs held and their edges disabled, and each stage takes the arc whose "
        "sense the held levels enable.", "",
        "Every whole path of our Liberty must lie within 10% (an accuracy gate). A stage "
        "beyond 5% or 2 ps, whichever is larger, is listed on signoff/pending with its figure "
        "and cause. The kit's Liberty and the open-output decks are reported and not judged.",
        ""]
    corners = {}
    for name in kit.CORNERS:
        try:
            corners[name] = delays.read_results(Path(out_dir) / f"{name}.csv")
        except delays.DelaysError as error:
            raise SystemExit(f"error: {error}") from None
    for name, rows in corners.items():
        lines += delays_corner_lines(name, rows) + [""]

    lines += ["## Timing flows at fast", "",
              "The same real decks at fast against report_dcalc from the timing flow as it was "
              "before every net had a *RES section and before the held edges were disabled, "
              "and with each fault mended alone (`make flows`). The flow as on main loses the "
              "wire of every partly annotated net and takes each pin's slew over every arc "
              "into it.", "",
              "| Flow | SPEF | Held edges disabled | Liberty | Worst stage | "
              "Worst path |", "|---|---|---|---|---|---|"]
    try:
        for label, folder, parasitics, held in FLOWS:
            rows = delays.compare_flow("fast", Path(folder), "dcalc_own.txt", label, out_dir)
            stage = delays.worst([row for row in rows if row["stage"] != "path"])
            whole = delays.worst([row for row in rows if row["stage"] == "path"])
            lines.append(f"| {label} | {parasitics} | {held} | ours | "
                         f"{delays.figure(stage)} ({delays.place(stage)}) | "
                         f"{delays.figure(whole)} ({delays.place(whole)}) |")
    except delays.DelaysError as error:
        raise SystemExit(f"error: {error}") from None
    fast = corners["fast"]
    for library, title in (("own", "ours"), ("kit", "kit")):
        stage = delays.worst(delays.select(fast, library, "real"))
        whole = delays.worst(delays.select(fast, library, "real", whole=True))
        lines.append(f"| {'gate flow' if library == 'own' else 'gate flow, kit'} | star with "
                     f"*RES | yes | {title} | {delays.figure(stage)} ({delays.place(stage)}) | "
                     f"{delays.figure(whole)} ({delays.place(whole)}) |")
    return "\n".join(lines) + "\n"


# first half-widths of the replayed fold-over searches, as fractions of the guess
HALF_WIDTHS = (0.02, 0.05, 0.1, 0.2)
SEARCH_WAYS = {"cold": "from 1 fC", "nominal": "from the nominal bracket",
               "warm": "warm brackets"}


def fold_runs(trials, half_width):
    """Runs per fold-over Qcrit of the warm searches, replayed on the cold Qcrit values.

    Each replay searches a scripted response that flips at and above the trial's cold Qcrit,
    from the guess the bench used, so the counts follow from measured values alone.
    """
    runs = []
    for row in trials:
        threshold = float(row["cold_qcrit_fc"])
        flip = lambda charge, threshold=threshold: charge >= threshold
        start = float(row["warm_start_fc"])
        if row["warm_start"] == "fold":
            found = qcrit.search(flip, guess=start, half_width=half_width * start)
        else:
            found = qcrit.search(flip, start=start)
        runs.append(found.runs)
    return sum(runs) / len(runs)


def search_report(corner_name, path, command, bench_dir=Path("build/bench")):
    """reports/search.md: the bench of the three starts on one path."""
    corner = kit.corner(corner_name)
    name = f"search_{corner.name}_{path}"
    rows = {row["start"]: row for row in read(Path(bench_dir) / f"{name}.csv")}
    trials = read(Path(bench_dir) / f"{name}_trials.csv")
    if list(rows) != [start for start, _ in screen.BENCH_WAYS]:
        raise SystemExit(f"error: {bench_dir}/{name}.csv needs the starts "
                         f"{', '.join(start for start, _ in screen.BENCH_WAYS)}, got "
                         f"{', '.join(rows)}")
    half = len(trials) // 2
    if len(trials) != 32 or any(row["warm_start"] != "nominal" for row in trials[:half]):
        raise SystemExit(f"error: {bench_dir}/{name}_trials.csv does not hold the 32 trials "
                         f"of a warm screen")
    try:
        values = {row["trial"]: [float(row[f"{start}_qcrit_fc"]) for start in rows]
                  for row in trials}
        half_width = float(rows["warm"]["half_width"])
    except (KeyError, ValueError) as error:
        raise SystemExit(f"error: {bench_dir}/{name}: {error}") from None
    spread = {trial: max(found) - min(found) for trial, found in values.items()}
    widest = max(spread, key=spread.get)

    lines = [
        "# Qcrit search with warm brackets",
        "",
        f"Made by `{command}` at commit {commit()}, with {corner.section} models, "
        f"{corner.vdd:.2f} V and {corner.temp:g} °C. The bench searches the 32 trials of the "
        f"{path} screen three times in one run, on the same trial netlists and "
        f"{rows['cold']['workers']} workers, and replays none of them. The three searches of "
        "each trial are queued side by side, the first half before the fold-over half, so "
        "that a change in the machine's load falls on all three alike.",
        "",
        "A cold search doubles from 1 fC until the output flips and then bisects. A search "
        "from the nominal bracket doubles from the low end of the nominal Qcrit of its pulse "
        "shape and struck transistor, as the screen has done so far. A warm search places its "
        "first bracket at a guess plus and minus a half-width, proves it with one run below "
        "that must hold and one above that must flip, and doubles the distance from the guess "
        "until both do. Every search ends with a bracket of at most 0.1 fC and reports its "
        "upper end.",
        "",
        "In the warm screen the first 16 trials start from the nominal bracket, and each "
        "fold-over trial from its mirror, the trial with every column negated. A linear "
        "response gives Q(−x) = 2 b0 − Q(x), and we take 2 b0 as the nominal Qcrit of the "
        "fold's own shape and transistor plus that of its mirror's, because the fold negates "
        f"J and N too. The first half-width is {100 * half_width:g}% of the guess.",
        "",
        "| Start | Runner | Runs per Qcrit | Seconds per run (median) | "
        "Wall time per Qcrit (s) | Largest difference from the other starts (fC) |",
        "|---|---|---|---|---|---|",
    ]
    for start, row in rows.items():
        try:
            per_run = statistics.median(float(item[f"{start}_seconds_per_run"])
                                        for item in trials)
        except (KeyError, ValueError) as error:
            raise SystemExit(f"error: {bench_dir}/{name}_trials.csv: {error}") from None
        lines.append(f"| {SEARCH_WAYS[start]} | {row['runner']} | {row['runs_per_qcrit']} | "
                     f"{per_run:.2f} | {row['seconds_per_qcrit']} | "
                     f"{row['largest_difference_fc']} |")
    lines += ["", "The wall time per Qcrit is the time each search took on its worker, from "
              "its first run to its last and a session's start included, averaged over the 32 "
              "trials. The time per run is the median over the trials of each search's mean."]
    lines += ["", f"The three starts give Qcrit values at most {spread[widest]:.4f} fC apart "
              f"({widest}), within one bracket of {screen.BENCH_LIMIT_FC:g} fC."
              if spread[widest] <= screen.BENCH_LIMIT_FC else
              f"The three starts give Qcrit values up to {spread[widest]:.4f} fC apart "
              f"({widest}), more than one bracket of {screen.BENCH_LIMIT_FC:g} fC."]

    # the fold-over half
    folds = trials[half:]
    guessed = [row for row in folds if row["warm_start"] == "fold"]
    misses = {row["trial"]: float(row["warm_qcrit_fc"]) - float(row["warm_start_fc"])
              for row in guessed}
    held = sum(1 for row in guessed
               if abs(misses[row["trial"]]) <= half_width * float(row["warm_start_fc"]))
    measured = sum(int(row["warm_runs"]) for row in folds) / len(folds)
    nominal = sum(int(row["nominal_runs"]) for row in folds) / len(folds)
    lines += ["", "## Fold-over trials", ""]
    if misses:
        worst = max(misses, key=lambda trial: abs(misses[trial]))
        fallbacks = len(folds) - len(guessed)
        lines.append(
            f"Of the 16 fold-over guesses, {held} lay within the first half-width of the "
            f"Qcrit found, {len(misses) - held} needed a wider bracket and "
            f"{fallbacks or 'none'} fell back to the nominal bracket because the guess "
            f"was at or below the {qcrit.FLOOR:g} fC floor. The guess missed by "
            f"{statistics.median(abs(miss) for miss in misses.values()):.2f} fC at the median "
            f"and by {misses[worst]:+.2f} fC at most ({worst}). The fold-over half took "
            f"{measured:.2f} runs per Qcrit warm against {nominal:.2f} from the nominal "
            "bracket.")
    else:
        lines.append(f"Every fold-over guess was at or below the {qcrit.FLOOR:g} fC floor, so "
                     "each fold-over trial started from the nominal bracket.")
    lines += ["", "Replaying the warm search of the fold-over trials on scripted responses "
              "that flip at and above each trial's cold Qcrit, from the guesses of this run, "
              "gives the runs at other first half-widths:", "",
              "| First half-width (share of the guess) | Runs per fold-over Qcrit |",
              "|---|---|"]
    lines += [f"| {100 * width:g}% | {fold_runs(folds, width):.2f} |" for width in HALF_WIDTHS]
    lines += ["", f"At the bench's {100 * half_width:g}% the replay gives "
              f"{fold_runs(folds, half_width):.2f} runs per fold-over Qcrit, against "
              f"{measured:.2f} measured."]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    main()
