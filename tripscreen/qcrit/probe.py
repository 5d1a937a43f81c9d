"""Waveforms of one screen trial at a few charges: how far and how long each stage output moves."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from .. import deck, kit, ngspice
from . import design_matrix, effects, factors, replay, screen, study

FIELDS = ["trial", "charge_fc", "node", "rest_v", "extreme_v", "extreme_ps", "past_half_ps",
          "flipped"]


class ProbeError(Exception):
    pass


# the strike deck places each path as "xpath in out struck PATH"
DECK_PORTS = ("in", "out", "struck")


def stage_nodes(netlist, path):
    """Stage output nodes of a path, in order, as the strike deck names them."""
    text = Path(netlist).read_text()
    block = re.search(rf"^\.subckt\s+{re.escape(path)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not block:
        raise ProbeError(f"{netlist}: no subcircuit {path}")
    lines = block.group(0).splitlines()
    ports = lines[0].split()[2:]
    if len(ports) != len(DECK_PORTS):
        raise ProbeError(f"{netlist}: {path} has ports {ports}, expected {len(DECK_PORTS)}")
    outer = dict(zip(ports, DECK_PORTS))
    stages = [line.split() for line in lines if re.match(r"^xstage\d+\s", line, re.I)]
    # the first stage is the input wire, so each later stage takes the previous output first
    nodes = [fields[2] for fields in stages[1:] if len(fields) == 5]
    if len(nodes) != len(stages) - 1 or not nodes:
        raise ProbeError(f"{netlist}: cannot read the stages of {path}")
    return [outer.get(node, f"xpath.{node}") for node in nodes]


def past_half(times, values, half, rest_high):
    """Time (s) that a piecewise-linear waveform spends on the far side of half from its rest."""
    total = 0.0
    for t0, t1, v0, v1 in zip(times, times[1:], values, values[1:]):
        beyond = [(half - v) if rest_high else (v - half) for v in (v0, v1)]
        if beyond[0] >= 0 and beyond[1] >= 0:
            total += t1 - t0
        elif beyond[0] > 0 or beyond[1] > 0:
            total += (t1 - t0) * max(beyond) / abs(v1 - v0)
    return total


def summary(times, values, half, start, rest_at):
    """Rest level at rest_at, the extreme furthest from it after start and its time, and the
    time spent past half after start."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise ProbeError("a waveform needs equal columns of at least two samples")
    if not (np.isfinite(times).all() and np.isfinite(values).all()):
        raise ProbeError("a waveform holds a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ProbeError("waveform times do not increase")
    if not times[0] <= rest_at <= start < times[-1]:
        raise ProbeError(f"rest time {rest_at:.3e} s and start {start:.3e} s do not lie in "
                         "order inside the waveform")
    rest = float(np.interp(rest_at, times, values))
    after = times >= start
    index = int(np.argmax(np.abs(values[after] - rest)))
    return {"rest_v": rest, "extreme_v": float(values[after][index]),
            "extreme_s": float(times[after][index]),
            "past_half_s": past_half(times[after], values[after], half, rest > half)}


def read_waveforms(path, names):
    """wrdata columns: a time and a value column for each vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ProbeError(f"{path}: cannot read waveforms ({error})") from None
    if data.shape[1] != 2 * len(names):
        raise ProbeError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    return data[:, 0], {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def probe(path, corner, trial, charges, out):
    named = dict(screen.trials(design_matrix.design()))
    if trial not in named:
        raise ProbeError(f"unknown trial '{trial}' (t01 to t32)")
    if not charges or any(charge <= 0 for charge in charges):
        raise ProbeError("give at least one positive charge")
    levels = named[trial]
    transistor = factors.transistor(levels)
    out = Path(out)
    base = study.make_setup(path, corner, transistor, out / "level")
    vth = study.measure_vth(corner, out / "vth")
    setup = screen.trial_setup(base, levels, vth, out / trial)
    # the last stage output is the path output, behind the output wire's zero-volt source
    nodes = stage_nodes(setup.source, path)
    half = factors.vdd(factors.levels_of(levels), corner) / 2

    rows = []
    for charge in charges:
        folder = out / f"{trial}_{charge:g}fC"
        pulse = study.make_pulse(setup, factors.shape(levels), charge * 1e-15)
        text, _, _ = study.strike_text(setup, pulse, transistor)
        waves = folder / "waves.txt"
        text = text.replace("\n.endc", f"\nwrdata {waves.resolve()} "
                            + " ".join(f"v({node})" for node in nodes) + "\n.endc", 1)
        values = ngspice.run(text, folder, "strike")
        times, waveforms = read_waveforms(waves, nodes)
        flipped = (values["out_extreme"] < half) if setup.output_high \
            else (values["out_extreme"] > half)
        for node in nodes:
            # the rest level is read where the deck reads the struck node's
            found = summary(times, waveforms[node], half, deck.STRIKE_START,
                            deck.STRIKE_START / 2)
            rows.append({"trial": trial, "charge_fc": f"{charge:g}", "node": node,
                         "rest_v": f"{found['rest_v']:.4f}",
                         "extreme_v": f"{found['extreme_v']:.4f}",
                         "extreme_ps": f"{found['extreme_s'] * 1e12:.1f}",
                         "past_half_ps": f"{found['past_half_s'] * 1e12:.1f}",
                         "flipped": int(flipped)})
    table = out / f"{trial}.csv"
    with open(table, "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)
    return table, rows


def outlier_charges(median_fc, qcrit_fc):
    """The path median, and the replay charges just below and above the trial's Qcrit."""
    return [round(median_fc, 4), round(qcrit_fc - replay.MARGIN_FC, 4),
            round(qcrit_fc + replay.MARGIN_FC, 4)]


def probe_outliers(path, corner, folder):
    """Probe every trial of a finished screen that lies more than five times from the median."""
    folder = Path(folder)
    values = screen.read_trials(folder / "trials.csv", screen.trials(design_matrix.design()))
    median, found = effects.outliers(values)
    out = folder / "probe"
    for stale in out.glob("t*.csv"):
        stale.unlink()
    tables = []
    for item in found:
        charges = outlier_charges(median, item["qcrit_fc"])
        table, _ = probe(path, corner, item["trial"], charges, out)
        tables.append(table)
    return median, tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.qcrit.probe")
    parser.add_argument("--path", required=True, choices=sorted(kit.screen_paths()))
    parser.add_argument("--corner", default="typ", choices=sorted(kit.CORNERS))
    parser.add_argument("--trial")
    parser.add_argument("--charge", type=float, action="append",
                        help="strike charge in fC; give it once for each run")
    parser.add_argument("--outliers", action="store_true",
                        help="every trial more than five times from the screen's median, at the "
                        "median and 0.2 fC on either side of its Qcrit")
    parser.add_argument("--out", help="folder (build/screen/CORNER/PATH/probe)")
    args = parser.parse_args(argv)
    if args.outliers == bool(args.trial or args.charge):
        parser.error("give either --outliers or --trial with --charge")
    screen_folder = study.BUILD / "screen" / args.corner / args.path
    try:
        corner = kit.corner(args.corner)
        if args.outliers:
            median, tables = probe_outliers(args.path, corner, screen_folder)
            print(f"{args.path}: {len(tables)} trials more than {effects.OUTLIER_RATIO:g} times "
                  f"from the median of {median:.4f} fC probed"
                  + "".join(f"\n{table} written" for table in tables))
            return 0
        if not (args.trial and args.charge):
            parser.error("--trial needs --charge")
        table, rows = probe(args.path, corner, args.trial, args.charge,
                            Path(args.out or screen_folder / "probe"))
    except (ProbeError, screen.ScreenError, effects.EffectsError, study.StrikeError,
            ngspice.SimulationError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(" ".join(f"{key}={row[key]}" for key in FIELDS))
    print(f"{table} written")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
