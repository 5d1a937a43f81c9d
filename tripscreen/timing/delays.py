"""Stage and path delays of the built delay decks against report_dcalc."""

import argparse
import csv
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import deck, kit, libfile, ngspice, pool
from ..libfile import edge_source
from . import stages
from .onestage import bound_ps

BUILD = Path("build")
SDC = kit.ROOT / "flow" / "screen_top.sdc"
EDGES = ("rise", "fall")
RECORDS = {"own": "dcalc_own.txt", "kit": "dcalc_kit.txt"}
PATH_SHARE = 0.10
PENDING_PREFIX = "brief:delays:"
OPEN_KEY = "brief:delays:open_output"

# Largest time step. Against 0.25 ps it moves no stage delay by more than 0.02 ps and
# no slew by more than 0.04 ps (inv_chain at fast, xor_path at typ), in half the time of 1 ps.
MAX_STEP = 2e-12
# rest levels are read here, before the input edge starts
QUIET = 50e-12
# a node counts as settled within this share of the supply from its rail
RAIL_SHARE = 0.1

# sense of the arc that the held side levels enable, by cell and side levels
ENABLED_SENSE = {
    ("sg13g2_inv_1", ()): "negative_unate",
    ("sg13g2_nand2_1", (1,)): "negative_unate",
    ("sg13g2_nor2_1", (0,)): "negative_unate",
    ("sg13g2_xor2_1", (0,)): "positive_unate",
    ("sg13g2_xor2_1", (1,)): "negative_unate",
}

MEASURED_COLUMNS = ["path", "edge", "deck", "stage", "instance", "cell", "input_pin",
                    "output_pin", "from_edge", "to_edge", "sense", "delay_ps", "slew_ps",
                    "input_slew_ps", "wire_ps", "seconds"]
COLUMNS = ["corner", "path", "edge", "stage", "instance", "cell", "library", "deck",
           "driven_by", "from_edge", "to_edge", "sense", "spice_delay_ps", "dcalc_delay_ps",
           "error_ps", "error_pct", "bound_ps", "within", "judged", "spice_slew_ps",
           "dcalc_slew_ps", "spice_input_slew_ps", "dcalc_input_slew_ps", "load_ff", "wire_ps"]


class DelaysError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    number: int
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    sides: tuple
    sense: str

    @property
    def input_node(self):
        return f"{self.instance}/{self.input_pin}"

    @property
    def output_node(self):
        return f"{self.instance}/{self.output_pin}"


def input_slew_ns(sdc=SDC):
    """The input transition that the SDC gives every input port (ns)."""
    text = Path(sdc).read_text()
    found = re.findall(r"^set_input_transition\s+(\S+)\s", text, re.M)
    if len(found) != 1:
        raise DelaysError(f"{sdc}: needs exactly one set_input_transition, found {len(found)}")
    return float(found[0])


def probe(spec, node):
    """The deck's name of a path node; the path subcircuit's ports are top-level nodes."""
    ports = {spec.input: "in", spec.output: "out", spec.struck_pin: "struck"}
    return ports.get(node, f"xpath.{deck.node_name(node)}")


def flipped(edge):
    return "fall" if edge == "rise" else "rise"


# path stages and decks

def path_stages(exported, spec, pin_order):
    """Each gate of the path with its driven pin, held side pins and enabled sense."""
    ties = {}
    for pin, level in deck.side_ties(exported, spec):
        instance, _, name = pin.partition("/")
        ties.setdefault(instance, []).append((name, level))
    chain = []
    for _, _, subckt in exported.instances:
        gate = next((groups for kind, _, groups in exported.stages[subckt].lines
                     if kind == "gate"), None)
        if gate is None:
            continue
        instance, cell = gate[0], gate[2]
        if cell not in pin_order:
            raise DelaysError(f"{spec.name}: {instance} is a {cell}, whose netlist the export "
                              "does not hold")
        pins = [port for port in pin_order[cell] if port not in deck.SUPPLY_PINS]
        outputs = [pin for pin in pins if pin in deck.OUTPUT_PINS]
        sides = tuple(sorted(ties.get(instance, ())))
        driven = [pin for pin in pins if pin not in deck.OUTPUT_PINS
                  and pin not in dict(sides)]
        if len(outputs) != 1 or len(driven) != 1:
            raise DelaysError(f"{spec.name}: {instance} has outputs {outputs} and untied "
                              f"inputs {driven}, not one of each")
        key = (cell, tuple(level for _, level in sides))
        if key not in ENABLED_SENSE:
            raise DelaysError(f"{spec.name}: no enabled sense for {cell} with side levels "
                              f"{dict(sides)}")
        chain.append(Stage(len(chain) + 1, instance, cell, driven[0], outputs[0], sides,
                           ENABLED_SENSE[key]))
    if tuple(stage.cell for stage in chain) != spec.cells:
        raise DelaysError(f"{spec.name}: deck gates {[stage.cell for stage in chain]} differ from "
                          f"{list(spec.cells)}")
    return chain


def stage_edges(chain, edge):
    """(input edge, output edge) of every stage for one path input edge."""
    edges = []
    for stage in chain:
        out = edge if stage.sense == "positive_unate" else flipped(edge)
        edges.append((edge, out))
        edge = out
    return edges


def path_netlist(folder, spec, mode):
    """The kit cells that the path uses and the path subcircuit, as deck lines."""
    folder = Path(folder)
    exported = deck.parse_exported(folder / "path.sp")
    loads = deck.read_loads(folder / "loads.csv") if mode != "open" else None
    pin_order = deck.cell_ports(folder / "path.subckt")
    body = deck.path_subckt(exported, spec, loads, mode, pin_order)
    used = {line.split()[-1] for line in body if line.startswith("x")}
    cells = []
    for cell in deck.kit_cells(folder / "path.subckt"):
        name = cell.split()[1]
        if name in used:
            cells.append(cell)
        if name + deck.FANOUT_SUFFIX in used:
            cells.append(cell.replace(f".subckt {name} ", f".subckt {name}{deck.FANOUT_SUFFIX} ",
                                      1))
    return cells + body, exported, pin_order


def crossing_measure(name, trig, trig_edge, targ, targ_edge, trig_level, targ_level):
    return (f"meas tran {name} trig v({trig}) val={trig_level:.6g} {trig_edge}=1 "
            f"targ v({targ}) val={targ_level:.6g} {targ_edge}=1")


def slew_measure(name, node, edge, vdd):
    low, high = 0.2 * vdd, 0.8 * vdd
    first, second = (low, high) if edge == "rise" else (high, low)
    return crossing_measure(name, node, edge, node, edge, first, second)


def level_measures(name, node, stop):
    return [f"meas tran {name}_before find v({node}) at={QUIET:.4e}",
            f"meas tran {name}_after find v({node}) at={stop - MAX_STEP:.4e}"]


@dataclass(frozen=True)
class DeckTask:
    label: str
    text: str
    wanted: tuple
    probes: tuple


def path_deck(folder, spec, corner, values, edge, mode, slew_ns=None):
    """The delay deck of one path, input edge and second level, and its stages."""
    folder = Path(folder)
    slew_ns = input_slew_ns() if slew_ns is None else slew_ns
    netlist, exported, pin_order = path_netlist(folder, spec, mode)
    chain = path_stages(exported, spec, pin_order)
    arrival_s = stages.path_arrival_ps(folder / RECORDS["kit"]) * 1e-12
    if not arrival_s > 0:
        raise DelaysError(f"{folder}: path arrival {arrival_s!r} s cannot set the window")
    source = edge_source(values, corner, slew_ns, edge == "rise")
    corners = [float(value) for value in source[len("pwl("):-1].split()[::2]]
    if corners[1] <= QUIET:
        raise DelaysError(f"input edge starts at {corners[1]:.3e} s, before the rest levels")
    # the window ends two STA arrivals after the input edge
    stop = corners[-1] + 2 * arrival_s

    half = corner.vdd / 2
    measures, wanted, probes = [], [], ["in", "out"]
    for stage, (into, out) in zip(chain, stage_edges(chain, edge)):
        pin, driven = probe(spec, stage.input_node), probe(spec, stage.output_node)
        number = stage.number
        measures += [
            crossing_measure(f"delay_{number}", pin, into, driven, out, half, half),
            slew_measure(f"slew_{number}", driven, out, corner.vdd),
            slew_measure(f"input_slew_{number}", pin, into, corner.vdd),
            *level_measures(f"from_{number}", pin, stop),
            *level_measures(f"to_{number}", driven, stop),
        ]
        wanted += [f"delay_{number}", f"slew_{number}", f"input_slew_{number}",
                   f"from_{number}_before", f"from_{number}_after",
                   f"to_{number}_before", f"to_{number}_after"]
        probes += [pin, driven]
    last = stage_edges(chain, edge)[-1][1]
    measures.append(crossing_measure("path_delay", "in", edge, "out", last, half, half))
    wanted.append("path_delay")

    circuit = [f"vin in 0 {source}", f"xpath in out struck {spec.name}",
               f"cend out 0 {deck.END_LOAD:.6e}"]
    text = deck.render("delay.sp", what=f"{spec.name}, input {edge}, {mode} second level",
                       corner=corner.name, header=deck.model_header(corner),
                       netlist="\n".join(netlist), circuit="\n".join(circuit),
                       step=f"{MAX_STEP:.4e}", stop=f"{stop:.4e}", measures="\n".join(measures),
                       waves=WAVES, probes=" ".join(f"v({node})" for node in probes))
    task = DeckTask(f"{spec.name} {corner.name} {edge} {mode}", text, tuple(wanted),
                    tuple(probes))
    return task, chain


def lumped_deck(folder, corner, stage, into, out, times, volts, load_ff, label):
    """One stage's gate driven by its recorded input, into one capacitor."""
    cells = {cell.split()[1]: cell for cell in deck.kit_cells(Path(folder) / "path.subckt")}
    pin_order = deck.cell_ports(Path(folder) / "path.subckt")
    if stage.cell not in cells:
        raise DelaysError(f"{label}: {stage.cell} is not in the exported cells")
    sides = dict(stage.sides)
    nodes = {stage.output_pin: "out", stage.input_pin: "in", "VDD": "vdd", "VSS": "0"}
    ports = [nodes.get(port, f"side_{port}") for port in pin_order[stage.cell]]
    unknown = [port for port in pin_order[stage.cell] if port not in nodes and port not in sides]
    if unknown:
        raise DelaysError(f"{label}: {stage.cell} pins {unknown} are neither driven nor held")
    points = ["vin in 0 pwl("]
    points += [f"+ {time:.6e} {volt:.6g}" for time, volt in zip(times, volts)]
    points.append("+ )")
    circuit = ["vdd vdd 0 {vdd}", *points,
               *(f"vside_{pin} side_{pin} 0 {'{vdd}' if level else '0'}"
                 for pin, level in stage.sides),
               f"xdut {' '.join(ports)} {stage.cell}", f"cload out 0 {load_ff * 1e-15:.6e}"]
    stop = float(times[-1])
    half = corner.vdd / 2
    measures = [crossing_measure("delay_1", "in", into, "out", out, half, half),
                slew_measure("slew_1", "out", out, corner.vdd),
                slew_measure("input_slew_1", "in", into, corner.vdd),
                *level_measures("from_1", "in", stop), *level_measures("to_1", "out", stop)]
    wanted = ("delay_1", "slew_1", "input_slew_1", "from_1_before", "from_1_after",
              "to_1_before", "to_1_after")
    text = deck.render("delay.sp", what=f"{label}, lumped load of {load_ff:.3f} fF",
                       corner=corner.name, header=deck.model_header(corner),
                       netlist=cells[stage.cell], circuit="\n".join(circuit),
                       step=f"{MAX_STEP:.4e}", stop=f"{stop:.4e}", measures="\n".join(measures),
                       waves=WAVES, probes="v(in) v(out)")
    return DeckTask(label, text, wanted, ("in", "out"))


# runs

WAVES = "delay_waves.txt"


def read_waves(path, probes):
    """Time and one column per probe from wrdata with a single time scale."""
    path = Path(path)
    if not path.is_file():
        raise DelaysError(f"{path}: ngspice wrote no waveforms")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(probes) + 1:
        raise DelaysError(f"{path}: {len(header)} columns for {len(probes)} probes")
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]
                         if line.strip()])
    except ValueError as error:
        raise DelaysError(f"{path}: garbled waveform line, {error}") from None
    if data.ndim != 2 or data.shape[1] != len(probes) + 1 or len(data) < 2:
        raise DelaysError(f"{path}: waveform table of shape {data.shape}")
    return data


def run_deck(task, folder):
    """One deck in a worker's folder; every measure must be there."""
    # waveforms of the folder's last run must not stand in for this one's
    (Path(folder) / WAVES).unlink(missing_ok=True)
    began = time.perf_counter()
    found = ngspice.run(task.text, folder, "delay")
    seconds = time.perf_counter() - began
    missing = [name for name in task.wanted if name not in found]
    if missing:
        raise DelaysError(f"{task.label}: no measure {', '.join(missing)}")
    waves = read_waves(Path(folder) / WAVES, task.probes)
    return {"values": {name: found[name] for name in task.wanted}, "waves": waves,
            "seconds": seconds}


def run_decks(tasks, jobs):
    results = pool.run(run_deck, tasks, jobs, label=lambda task: task.label)
    failed = pool.errors(results)
    if failed:
        raise DelaysError("; ".join(failed))
    return results


def seen_edge(before, after, vdd, what):
    """The edge that a node made between the start and the end of the window."""
    for value in (before, after):
        if min(abs(value), abs(value - vdd)) > RAIL_SHARE * vdd:
            raise DelaysError(f"{what}: node at {value:.3f} V, not settled at a rail")
    if abs(after - before) < vdd / 2:
        raise DelaysError(f"{what}: node went from {before:.3f} V to {after:.3f} V, no edge")
    return "rise" if after > before else "fall"


def measured_rows(path, edge, mode, chain, edges, result, corner):
    """Stage and path rows of one deck run, with the edges that ngspice saw."""
    values = result["values"]
    rows = []
    for stage, (into, out) in zip(chain, edges):
        number = stage.number
        where = f"{path} {edge} {mode} stage {number}"
        seen = (seen_edge(values[f"from_{number}_before"], values[f"from_{number}_after"],
                          corner.vdd, f"{where} input"),
                seen_edge(values[f"to_{number}_before"], values[f"to_{number}_after"],
                          corner.vdd, f"{where} output"))
        if seen != (into, out):
            raise DelaysError(f"{where}: ngspice saw {seen[0]} to {seen[1]}, the held levels "
                              f"give {into} to {out}")
        rows.append({"path": path, "edge": edge, "deck": mode, "stage": number,
                     "instance": stage.instance, "cell": stage.cell,
                     "input_pin": stage.input_pin, "output_pin": stage.output_pin,
                     "from_edge": seen[0], "to_edge": seen[1], "sense": stage.sense,
                     "delay_ps": values[f"delay_{number}"] * 1e12,
                     "slew_ps": values[f"slew_{number}"] * 1e12,
                     "input_slew_ps": values[f"input_slew_{number}"] * 1e12,
                     "wire_ps": "", "seconds": ""})
    if "path_delay" in values:
        total = values["path_delay"] * 1e12
        rows.append({"path": path, "edge": edge, "deck": mode, "stage": "path",
                     "instance": "", "cell": "", "input_pin": "", "output_pin": "",
                     "from_edge": edge, "to_edge": edges[-1][1], "sense": "",
                     "delay_ps": total, "slew_ps": "", "input_slew_ps": "",
                     "wire_ps": total - sum(row["delay_ps"] for row in rows),
                     "seconds": result["seconds"]})
    return rows


def write_measured(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, MEASURED_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_measured(path):
    """Measured rows as write_measured leaves them; a garbled row fails."""
    path = Path(path)
    if not path.is_file():
        raise DelaysError(f"{path}: no measured decks")
    with open(path, newline="") as handle:
        reader = csv.DictReader(line for line in handle if not line.startswith("#"))
        if reader.fieldnames != MEASURED_COLUMNS:
            raise DelaysError(f"{path}: header must be {','.join(MEASURED_COLUMNS)}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if row["edge"] not in EDGES or row["deck"] not in deck.SECOND_LEVELS:
                raise DelaysError(f"{path}:{number}: edge or deck unknown in {row}")
            try:
                if row["stage"] != "path":
                    row["stage"] = int(row["stage"])
                    row["slew_ps"] = float(row["slew_ps"])
                    row["input_slew_ps"] = float(row["input_slew_ps"])
                else:
                    row["wire_ps"] = float(row["wire_ps"])
                row["delay_ps"] = float(row["delay_ps"])
            except (TypeError, ValueError):
                raise DelaysError(f"{path}:{number}: garbled row {row}") from None
            rows.append(row)
    return rows


# comparison with report_dcalc

def read_records(paths_dir, name, path_names=None):
    """The report_dcalc record of each path in a timing pass's folder."""
    records = {}
    for path in path_names or kit.screen_paths():
        try:
            records[path] = stages.parse_dcalc(Path(paths_dir) / path / name)
        except stages.StagesError as error:
            raise DelaysError(f"record: {error}") from None
    return records


def pick_arc(arcs, row, where):
    """The record's arc for a measured stage: its pins, the edges seen and the enabled sense.

    report_dcalc also prints the arcs that the held levels disable, unmarked, so an arc
    that matches the edges alone may be the wrong one.
    """
    listed = arcs[arcs["stage"] == row["stage"]]
    if listed.empty:
        raise DelaysError(f"{where}: report_dcalc does not list stage {row['stage']}")
    first = listed.iloc[0]
    if (first["instance"], first["cell"]) != (row["instance"], row["cell"]):
        raise DelaysError(f"{where}: report_dcalc's stage {row['stage']} is {first['instance']} "
                          f"({first['cell']}), the deck's is {row['instance']} ({row['cell']})")
    matching = listed[(listed["from_pin"] == row["input_pin"])
                      & (listed["to_pin"] == row["output_pin"])
                      & (listed["from_edge"] == row["from_edge"])
                      & (listed["to_edge"] == row["to_edge"])]
    enabled = matching[matching["sense"] == row["sense"]]
    if enabled.empty:
        printed = sorted(set(matching["sense"])) or ["none"]
        raise DelaysError(f"{where}: no {row['sense']} arc {row['input_pin']} {row['from_edge']} "
                          f"to {row['output_pin']} {row['to_edge']} in the record (printed "
                          f"senses: {', '.join(printed)})")
    if len(enabled) > 1:
        raise DelaysError(f"{where}: {len(enabled)} {row['sense']} arcs for the same edges")
    return enabled.iloc[0]


def arc_load_ff(arc):
    """The load that report_dcalc looked the arc up at: Ceff where the net has resistance."""
    if "ceff_ff" in arc.index and not pd.isna(arc["ceff_ff"]):
        return float(arc["ceff_ff"])
    return float(arc["load_ff"])


def percent(error, reference):
    return 100 * error / reference


def compare(measured, records, library, corner_name=""):
    """Rows of every measured deck against one record set (path name to parse_dcalc table).

    A measured stage that the record lacks, a record stage that no deck measured, an
    enabled arc missing from the record and a missing measure are all errors.
    """
    groups = {}
    for row in measured:
        groups.setdefault((row["path"], row["edge"], row["deck"]), []).append(row)
    rows = []
    for (path, edge, mode), group in groups.items():
        where = f"{library} {path}/{corner_name}/{edge} {mode}"
        if path not in records:
            raise DelaysError(f"{where}: no report_dcalc record of {path}")
        arcs = records[path]
        measured_stages = [row for row in group if row["stage"] != "path"]
        numbers = [row["stage"] for row in measured_stages]
        if len(set(numbers)) != len(numbers):
            raise DelaysError(f"{where}: stages {numbers} measured more than once")
        if mode != "lumped":
            listed = sorted(set(int(number) for number in arcs["stage"]))
            if sorted(numbers) != list(range(1, len(numbers) + 1)):
                raise DelaysError(f"{where}: measured stages {sorted(numbers)} leave a gap")
            if listed != sorted(numbers):
                raise DelaysError(f"{where}: report_dcalc lists stages {listed}, the deck "
                                  f"measured {sorted(numbers)}")
        total = 0.0
        for row in sorted(measured_stages, key=lambda row: row["stage"]):
            for key in ("delay_ps", "slew_ps", "input_slew_ps"):
                if not isinstance(row.get(key), float) or not math.isfinite(row[key]):
                    raise DelaysError(f"{where} stage {row['stage']}: no {key} measure")
            arc = pick_arc(arcs, row, f"{where} stage {row['stage']}")
            error = float(arc["delay_ps"]) - row["delay_ps"]
            total += float(arc["delay_ps"])
            bound = bound_ps(row["delay_ps"])
            rows.append({
                "corner": corner_name, "path": path, "edge": edge, "stage": row["stage"],
                "instance": row["instance"], "cell": row["cell"], "library": library,
                "deck": mode, "driven_by": "source" if row["stage"] == 1 else "gate",
                "from_edge": row["from_edge"], "to_edge": row["to_edge"], "sense": row["sense"],
                "spice_delay_ps": row["delay_ps"], "dcalc_delay_ps": float(arc["delay_ps"]),
                "error_ps": error, "error_pct": percent(error, row["delay_ps"]),
                "bound_ps": bound, "within": abs(error) <= bound,
                "judged": "listed" if (library, mode) == ("own", "real") else "reported",
                "spice_slew_ps": row["slew_ps"], "dcalc_slew_ps": float(arc["slew_ps"]),
                "spice_input_slew_ps": row["input_slew_ps"],
                "dcalc_input_slew_ps": float(arc["input_slew_ps"]),
                "load_ff": arc_load_ff(arc), "wire_ps": ""})
        if mode == "lumped":
            continue
        whole = [row for row in group if row["stage"] == "path"]
        if len(whole) != 1 or not isinstance(whole[0].get("delay_ps"), float) \
                or not math.isfinite(whole[0]["delay_ps"]):
            raise DelaysError(f"{where}: no path delay measure")
        spice = whole[0]["delay_ps"]
        error = total - spice
        rows.append({
            "corner": corner_name, "path": path, "edge": edge, "stage": "path", "instance": "",
            "cell": "", "library": library, "deck": mode, "driven_by": "",
            "from_edge": whole[0]["from_edge"], "to_edge": whole[0]["to_edge"], "sense": "",
            "spice_delay_ps": spice, "dcalc_delay_ps": total, "error_ps": error,
            "error_pct": percent(error, spice), "bound_ps": PATH_SHARE * abs(spice),
            "within": abs(error) <= PATH_SHARE * abs(spice),
            "judged": "gate" if (library, mode) == ("own", "real") else "reported",
            "spice_slew_ps": "", "dcalc_slew_ps": "", "spice_input_slew_ps": "",
            "dcalc_input_slew_ps": "", "load_ff": "", "wire_ps": whole[0]["wire_ps"]})
    return rows


def compare_flow(corner_name, paths_dir, record_name, label, out=BUILD / "delays"):
    """The real decks of one corner, as last measured, against another timing flow's records.

    The rows carry the label as their library, so they are reported and never judged.
    """
    if label in RECORDS:
        raise DelaysError(f"label {label} is taken by the judged records")
    measured = read_measured(Path(out) / f"{corner_name}_spice.csv")
    real = [row for row in measured if row["deck"] == "real"]
    names = sorted({row["path"] for row in real})
    return compare(real, read_records(paths_dir, record_name, names), label, corner_name)


# gate and pending rows

def stage_key(row):
    return f"{PENDING_PREFIX}{row['path']}/{row['corner']}/{row['edge']}/{row['stage']}"


def figure(row):
    return f"{row['error_pct']:+.1f}%"


def gate_failures(rows):
    """Whole paths of our Liberty on the real second level beyond 10%: never pending."""
    return [f"{row['path']}/{row['corner']}/{row['edge']}: path {figure(row)} "
            f"({row['dcalc_delay_ps']:.2f} ps against {row['spice_delay_ps']:.2f} ps), "
            f"beyond {PATH_SHARE:.0%}"
            for row in rows if row["judged"] == "gate" and not row["within"]]


def listing_problems(rows, corner_name, pending, open_missed_elsewhere=False):
    """A stage miss needs its row with its figure and a row its miss; open outputs get one row."""
    listed = kit.pending_rows(pending)
    problems, keys = [], set()
    for row in rows:
        if row["judged"] != "listed":
            continue
        key = stage_key(row)
        keys.add(key)
        problem = kit.listing_problem(key, not row["within"], figure(row), listed, pending)
        if problem:
            problems.append(problem)
    ours = re.compile(rf"{re.escape(PENDING_PREFIX)}[^/\s]+/{re.escape(corner_name)}/[^/\s]+/"
                      r"[^/\s]+$")
    for key in sorted(listed):
        if ours.match(key) and key not in keys:
            problems.append(f"{key} is pending but names no measured stage")

    open_missed = any(not row["within"] for row in rows if row["deck"] == "open")
    if open_missed and OPEN_KEY not in listed:
        problems.append(f"open-output decks miss their bounds, but {OPEN_KEY} is not in "
                        f"{pending}")
    if not open_missed and not open_missed_elsewhere and OPEN_KEY in listed:
        problems.append(f"{OPEN_KEY} is pending but no open-output figure misses")
    return problems


def open_missed_at(out_dir, corners):
    """Whether the written results of other corners hold an open-output miss."""
    for name in corners:
        path = Path(out_dir) / f"{name}.csv"
        if not path.is_file():
            continue
        with open(path, newline="") as handle:
            for row in csv.DictReader(handle):
                if row.get("deck") == "open" and row.get("within") == "False":
                    return True
    return False


def worst(rows):
    """The row of largest error magnitude; the first of equal magnitudes."""
    if not rows:
        raise DelaysError("no rows to pick the worst from")
    largest = rows[0]
    for row in rows[1:]:
        if abs(row["error_pct"]) > abs(largest["error_pct"]):
            largest = row
    return largest


def select(rows, library, mode, whole=False, driven_by=None):
    return [row for row in rows if row["library"] == library and row["deck"] == mode
            and (row["stage"] == "path") == whole
            and (driven_by is None or row["driven_by"] == driven_by)]


def place(row):
    where = f"{row['path']} {row['edge']}"
    return where if row["stage"] == "path" else f"{where} stage {row['stage']}"


def summary(rows, corner_name):
    """Printed lines of one corner: our Liberty first, then the reported comparisons."""
    lines = [f"delays at {corner_name}, our Liberty, real second level:"]
    for row in select(rows, "own", "real") + select(rows, "own", "real", whole=True):
        verdict = "within" if row["within"] else "OUTSIDE"
        lines.append(f"  {place(row)}: ngspice {row['spice_delay_ps']:.2f} ps, report_dcalc "
                     f"{row['dcalc_delay_ps']:.2f} ps, {figure(row)}, {verdict} "
                     f"{row['bound_ps']:.2f} ps")
    stage_worst = worst(select(rows, "own", "real"))
    path_worst = worst(select(rows, "own", "real", whole=True))
    lines += [f"Worst stage: {figure(stage_worst)}", f"Worst path: {figure(path_worst)}",
              f"  ({place(stage_worst)}; {place(path_worst)})"]
    wires = [row["wire_ps"] for row in select(rows, "own", "real", whole=True)]
    lines.append(f"Wire delay in the ngspice paths (path less its stages): "
                 f"{min(wires):+.3f} to {max(wires):+.3f} ps")
    for library, mode, title in (("kit", "real", "Kit Liberty, real second level"),
                                 ("own", "open", "Our Liberty, open outputs")):
        parts = []
        for driven_by in ("source", "gate"):
            chosen = select(rows, library, mode, driven_by=driven_by)
            if chosen:
                row = worst(chosen)
                parts.append(f"{driven_by}-driven stages {figure(row)} ({place(row)})")
        chosen = select(rows, library, mode, whole=True)
        if chosen:
            row = worst(chosen)
            parts.append(f"paths {figure(row)} ({place(row)})")
        if parts:
            lines.append(f"{title} (reported): worst " + ", ".join(parts))
    return lines


def listed_report(rows):
    """Each listed stage with its driver's edge into the real receivers and the lumped load."""
    lines = []
    for lumped in select(rows, "own", "lumped"):
        real = next(row for row in select(rows, "own", "real")
                    if (row["path"], row["edge"], row["stage"])
                    == (lumped["path"], lumped["edge"], lumped["stage"]))
        lines.append(
            f"  {place(real)} {figure(real)}: real receivers {real['spice_delay_ps']:.2f} ps, "
            f"slew {real['spice_slew_ps']:.2f} ps; lumped {lumped['load_ff']:.2f} fF "
            f"{lumped['spice_delay_ps']:.2f} ps, slew {lumped['spice_slew_ps']:.2f} ps; "
            f"report_dcalc {real['dcalc_delay_ps']:.2f} ps, slew {real['dcalc_slew_ps']:.2f} ps")
    return lines


# an input edge that report_dcalc takes this much shorter than the deck's names review F8
SHORT_EDGE_SHARE = 0.10
KEY_WIDTH = 36


def pending_lines(rows):
    """signoff/pending rows of the listed stage misses: figure, cause and the driver's edge
    into the lumped load, in the order of the results."""
    lines = []
    for real in select(rows, "own", "real"):
        if real["judged"] != "listed" or real["within"]:
            continue
        lumped = [row for row in select(rows, "own", "lumped")
                  if (row["path"], row["edge"], row["stage"])
                  == (real["path"], real["edge"], real["stage"])]
        if len(lumped) != 1:
            raise DelaysError(f"{place(real)}: a listed stage needs one lumped-load run, "
                              f"found {len(lumped)}")
        lumped = lumped[0]
        try:
            deck_edge, dcalc_edge, real_slew, lumped_slew, load = (
                float(value) for value in (real["spice_input_slew_ps"],
                                           real["dcalc_input_slew_ps"], real["spice_slew_ps"],
                                           lumped["spice_slew_ps"], lumped["load_ff"]))
        except ValueError:
            raise DelaysError(f"{place(real)}: an edge or load is not a number") from None
        if deck_edge - dcalc_edge > SHORT_EDGE_SHARE * deck_edge:
            cause = (f"report_dcalc times it at a {dcalc_edge:.1f} ps input edge where the "
                     f"deck's is {deck_edge:.1f} ps, because from stage 2 on a driver's edge into "
                     "switching receivers is longer than into their pin capacitance (review F8) "
                     "and each short edge shortens the next")
        else:
            cause = (f"the input edge is {deck_edge:.1f} ps in the deck and {dcalc_edge:.1f} ps "
                     "in report_dcalc, so the table itself is off for an edge of this shape")
        lines.append(
            f"{stage_key(real):<{KEY_WIDTH}}{figure(real)}: ngspice {real['spice_delay_ps']:.2f} "
            f"ps, report_dcalc {real['dcalc_delay_ps']:.2f} ps (our Liberty); {cause}; driven "
            f"by its own input into the lumped {load:.2f} fF it takes "
            f"{lumped['spice_delay_ps']:.2f} ps with a {lumped_slew:.1f} ps edge, "
            f"against {real_slew:.1f} ps into the real receivers")
    return lines


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


NUMBERS = ("spice_delay_ps", "dcalc_delay_ps", "error_ps", "error_pct", "bound_ps")
# written results carry four decimals, so a sum of stages may be off by a few of them
ROUNDING_PS = 1e-3


def read_results(path):
    """Rows of a written results table, with every figure checked against its inputs.

    Error, bound and verdict are worked out again from the ngspice and report_dcalc
    delays, and each path row must hold the sum of its stages, so a damaged figure fails.
    """
    path = Path(path)
    if not path.is_file():
        raise DelaysError(f"{path}: no results")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise DelaysError(f"{path}: header must be {','.join(COLUMNS)}")
        rows = list(reader)
    if not rows:
        raise DelaysError(f"{path}: no rows")
    for number, row in enumerate(rows, start=2):
        try:
            for name in NUMBERS:
                row[name] = float(row[name])
            if row["stage"] != "path":
                row["stage"] = int(row["stage"])
            else:
                row["wire_ps"] = float(row["wire_ps"])
        except ValueError:
            raise DelaysError(f"{path}:{number}: garbled row") from None
        spice, error = row["spice_delay_ps"], row["dcalc_delay_ps"] - row["spice_delay_ps"]
        bound = PATH_SHARE * abs(spice) if row["stage"] == "path" else bound_ps(spice)
        within = abs(error) <= bound
        if (abs(error - row["error_ps"]) > ROUNDING_PS or abs(bound - row["bound_ps"]) > ROUNDING_PS
                or row["within"] != str(within)):
            raise DelaysError(f"{path}:{number}: error, bound or verdict do not follow from the "
                              "delays")
        row.update(error_ps=error, error_pct=percent(error, spice), bound_ps=bound, within=within)

    groups = {}
    for row in rows:
        if row["deck"] != "lumped":
            key = (row["library"], row["deck"], row["path"], row["edge"])
            groups.setdefault(key, []).append(row)
    for key, group in groups.items():
        whole = [row for row in group if row["stage"] == "path"]
        parts = [row for row in group if row["stage"] != "path"]
        if len(whole) != 1 or not parts:
            raise DelaysError(f"{path}: {' '.join(key)} needs one path row and its stages")
        dcalc = sum(row["dcalc_delay_ps"] for row in parts)
        spice = sum(row["spice_delay_ps"] for row in parts) + whole[0]["wire_ps"]
        tolerance = ROUNDING_PS * (len(parts) + 1)
        if abs(dcalc - whole[0]["dcalc_delay_ps"]) > tolerance \
                or abs(spice - whole[0]["spice_delay_ps"]) > tolerance:
            raise DelaysError(f"{path}: {' '.join(key)} path row is not the sum of its stages")
    return rows


def check_results(out, corner_name, pending):
    """Gate failures and listing problems of a written results table, without running ngspice."""
    rows = read_results(Path(out) / f"{corner_name}.csv")
    others = [name for name in kit.CORNERS if name != corner_name]
    return gate_failures(rows), listing_problems(rows, corner_name, pending,
                                                 open_missed_at(out, others))


# second calculation of the stage measures

def crossing(times, volts, level, edge):
    """Time of the first crossing of a level in one direction, linearly interpolated."""
    times, volts = np.asarray(times, float), np.asarray(volts, float)
    if edge == "rise":
        found = np.nonzero((volts[:-1] < level) & (volts[1:] >= level))[0]
    else:
        found = np.nonzero((volts[:-1] > level) & (volts[1:] <= level))[0]
    if not len(found):
        raise DelaysError(f"no {edge} crossing of {level:.4g} V")
    index = found[0]
    share = (level - volts[index]) / (volts[index + 1] - volts[index])
    return times[index] + share * (times[index + 1] - times[index])


def wave_measures(times, driving, driven, into, out, vdd):
    """Delay (50% to 50%) and output slew (20% to 80%) from sampled waveforms (s)."""
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    delay = crossing(times, driven, half, out) - crossing(times, driving, half, into)
    first, second = (low, high) if out == "rise" else (high, low)
    slew = crossing(times, driven, second, out) - crossing(times, driven, first, out)
    return delay, slew


# the whole run at one corner

def measure(corner, paths_dir, values, jobs, modes=("real", "open"), path_names=None):
    """Every path deck of one corner, both input edges; measured rows and recorded inputs."""
    specs = [kit.screen_path(name) for name in path_names or kit.screen_paths()]
    built = []
    for spec in specs:
        for mode in modes:
            for edge in EDGES:
                task, chain = path_deck(Path(paths_dir) / spec.name, spec, corner, values, edge,
                                        mode)
                built.append((spec, mode, edge, task, chain))
    results = run_decks([item[3] for item in built], jobs)
    rows, inputs = [], {}
    for (spec, mode, edge, task, chain), result in zip(built, results):
        edges = stage_edges(chain, edge)
        rows += measured_rows(spec.name, edge, mode, chain, edges, result, corner)
        if mode == "real":
            waves = result["waves"]
            for stage, (into, out) in zip(chain, edges):
                column = task.probes.index(probe(spec, stage.input_node)) + 1
                inputs[(spec.name, edge, stage.number)] = (stage, into, out, waves[:, 0],
                                                          waves[:, column])
    return rows, inputs, sum(result["seconds"] for result in results), len(results)


def measure_lumped(corner, paths_dir, misses, inputs, jobs):
    """The lumped-load deck of each listed stage, driven by its input in the real deck."""
    built = []
    for row in misses:
        stage, into, out, times, volts = inputs[(row["path"], row["edge"], row["stage"])]
        label = f"{row['path']} {corner.name} {row['edge']} stage {row['stage']}"
        built.append((row, stage, into, out,
                      lumped_deck(Path(paths_dir) / row["path"], corner, stage, into, out,
                                  times, volts, row["load_ff"], label)))
    results = run_decks([item[4] for item in built], jobs)
    rows = []
    for (row, stage, into, out, task), result in zip(built, results):
        lumped = Stage(1, stage.instance, stage.cell, stage.input_pin, stage.output_pin,
                       stage.sides, stage.sense)
        found = measured_rows(row["path"], row["edge"], "lumped", [lumped], [(into, out)],
                              result, corner)
        found[0]["stage"] = stage.number
        found[0]["seconds"] = result["seconds"]
        rows += found
    return rows, sum(result["seconds"] for result in results), len(results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.timing.delays")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--paths", help="folder of the timed paths (build/paths/CORNER)")
    parser.add_argument("--lib", help="our Liberty (build/lib/CORNER/trip_screen_CORNER.lib)")
    parser.add_argument("--out", help="results folder (build/delays)")
    parser.add_argument("--pending", default=str(kit.ROOT / "signoff" / "pending"))
    parser.add_argument("--check", action="store_true",
                        help="judge the written results again without running ngspice")
    parser.add_argument("--rows", action="store_true",
                        help="print the signoff/pending rows of the written results' listed "
                             "stages")
    args = parser.parse_args(argv)
    began = time.perf_counter()
    try:
        corner = kit.corner(args.corner)
        paths_dir = Path(args.paths or BUILD / "paths" / corner.name)
        lib = Path(args.lib or BUILD / "lib" / corner.name / f"trip_screen_{corner.name}.lib")
        out = Path(args.out or BUILD / "delays")
        if args.rows:
            for line in pending_lines(read_results(out / f"{corner.name}.csv")):
                print(line)
            return 0
        if args.check:
            failures, problems = check_results(out, corner.name, args.pending)
            return verdict(failures, problems)
        if not lib.is_file():
            raise DelaysError(f"no library {lib}")
        records = {library: read_records(paths_dir, name) for library, name in RECORDS.items()}
        values = libfile.read_liberty_values(lib)

        measured, inputs, seconds, count = measure(corner, paths_dir, values, args.jobs)
        rows = compare([row for row in measured if row["deck"] == "real"], records["own"],
                       "own", corner.name)
        misses = [row for row in rows if row["judged"] == "listed" and not row["within"]]
        lumped, lumped_seconds, lumped_count = measure_lumped(corner, paths_dir, misses, inputs,
                                                              args.jobs)
        measured += lumped
        rows += compare(lumped, records["own"], "own", corner.name)
        rows += compare([row for row in measured if row["deck"] == "real"], records["kit"],
                        "kit", corner.name)
        rows += compare([row for row in measured if row["deck"] == "open"], records["own"],
                        "own", corner.name)

        out.mkdir(parents=True, exist_ok=True)
        write_measured(out / f"{corner.name}_spice.csv", measured)
        write_rows(out / f"{corner.name}.csv", rows)
        for line in summary(rows, corner.name):
            print(line)
        if misses:
            print("Listed stages, the driver's edge into real receivers and into the lumped "
                  "load:")
            for line in listed_report(rows):
                print(line)
        print(f"{out / (corner.name + '.csv')}: {count + lumped_count} decks, "
              f"{seconds + lumped_seconds:.1f} s of ngspice, {time.perf_counter() - began:.1f} s "
              f"in all on {args.jobs} workers")

        failures, problems = check_results(out, corner.name, args.pending)
    except (DelaysError, deck.DeckError, ngspice.SimulationError, libfile.LibertyError,
            stages.StagesError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return verdict(failures, problems)


def verdict(failures, problems):
    for failure in failures:
        print(f"GATE {failure}", file=sys.stderr)
    for problem in problems:
        print(f"PENDING {problem}", file=sys.stderr)
    return 1 if failures or problems else 0


if __name__ == "__main__":
    sys.exit(main())
