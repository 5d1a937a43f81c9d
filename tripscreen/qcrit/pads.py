"""Strikes on sg13g2_io pad nodes: testbenches, read-back, strike map, Qcrit and replay."""

import argparse
import csv
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import deck, kit, ngspice
from . import qcrit
from .benches import (BenchError, read_rows, replay_pair, require_signoff, run_tasks,
                      signoff_header, write_rows)
from .benches import replay_summary as bench_summary
from .benches import search as bench_search
from .strike import SHAPES, Pulse
from .study import CHARGE_TOLERANCE

BUILD = Path("build")
NODE_TABLE = Path(__file__).resolve().parent / "data" / "pad_nodes.csv"
NODE_FIELDS = ["pad", "node", "net", "state", "struck_level", "pull", "judged", "judged_rail",
               "struck_rail"]
RAILS = ("vdd", "vddio")
PULLS = ("up", "down")

# a rest level may sit this share of its rail off the rail
REST_SHARE = 0.05
THRESHOLD_SLACK_V = 1e-6
STRIKE_START = 100e-12
# the search's ceiling: 1 fC doubled twelve times
MAP_CHARGE_FC = 4096.0
PROBE_SECONDS = 120
PAD_EDGE_NS = 0.12


class PadError(BenchError):
    pass


@dataclass(frozen=True)
class PadCorner:
    name: str
    mos: str
    diode: str
    resistor: str
    vdd: float
    vddio: float
    temp: float

    def rails(self):
        return {"vdd": self.vdd, "vddio": self.vddio}


PAD_CORNERS = {
    "typ": PadCorner("typ", "mos_tt", "dio_tt", "res_typ", 1.20, 3.3, 25.0),
    "slow": PadCorner("slow", "mos_ss", "dio_ss", "res_wcs", 1.08, 3.0, 125.0),
    "fast": PadCorner("fast", "mos_ff", "dio_ff", "res_bcs", 1.32, 3.6, -40.0),
}


@dataclass(frozen=True)
class Pad:
    template: str
    settle: float


PADS = {
    "sg13g2_IOPadIn": Pad("pad_in.sp", 1e-9),
    "sg13g2_IOPadOut4mA": Pad("pad_out.sp", 3e-9),
}


@dataclass(frozen=True)
class PadNode:
    pad: str
    node: str
    net: str
    state: int
    struck_level: int
    pull: str
    judged: str
    judged_rail: str
    struck_rail: str

    @property
    def key(self):
        return f"{self.pad}/{self.node}/{self.state}"


# the kit's netlist, and what the run-time copy changes in it

@dataclass(frozen=True)
class Change:
    subckt: str
    instance: str
    reason: str


# ngspice 45 derives a negative breakdown voltage for the main part of the kit's dantenna diode
# from its fit values, so the diode switches to its breakdown branch once it is 78 mV reverse
# biased, and its current and stored charge jump there. A junction that crosses that point
# stalls the run at femtosecond steps or stops it with "Timestep too small". The run-time copy
# leaves out the four dantenna instances that pad edges and strikes cross; the dpantenna
# diodes run as they are.
_DANTENNA = ("dantenna diode left out, because ngspice 45 stalls or stops where it crosses into "
             "its breakdown branch at 78 mV reverse bias")
RUNTIME_CHANGES = (
    Change("sg13g2_SecondaryProtection", "XDN", _DANTENNA),
    Change("sg13g2_Clamp_N2N2D", "XDGATE", _DANTENNA),
    Change("sg13g2_DCNDiode", "Xdcdiode[0]", _DANTENNA),
    Change("sg13g2_DCNDiode", "Xdcdiode[1]", _DANTENNA),
)


def pad_corner(name):
    if name not in PAD_CORNERS:
        raise PadError(f"unknown corner '{name}' (one of {', '.join(PAD_CORNERS)})")
    return PAD_CORNERS[name]


def signoff_pad_corner():
    """signoff's corner, with IOVDD from its vddio parameter."""
    theirs = kit.signoff_corner()
    ours = pad_corner(theirs.name)
    try:
        vddio = float(os.environ["SIGNOFF_VDDIO"])
    except (KeyError, ValueError) as error:
        raise PadError(f"signoff environment incomplete: {error}") from None
    return PadCorner(ours.name, ours.mos, ours.diode, ours.resistor, theirs.vdd, vddio,
                     theirs.temp)


def read_nodes(path=NODE_TABLE):
    """The candidate struck nodes, one per pad, node and state."""
    path = Path(path)
    if not path.is_file():
        raise PadError(f"no node table {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != NODE_FIELDS:
            raise PadError(f"{path}: header must be {','.join(NODE_FIELDS)}")
        rows = list(reader)
    return read_nodes_from_rows(rows, path)


def read_nodes_from_rows(rows, path="node table"):
    nodes, seen = [], set()
    for number, row in enumerate(rows, start=2):
        where = f"{path}:{number}"
        if any(row.get(field) in (None, "") for field in NODE_FIELDS):
            raise PadError(f"{where}: every field needs a value")
        if row["pad"] not in PADS:
            raise PadError(f"{where}: unknown pad '{row['pad']}'")
        for field in ("state", "struck_level"):
            if row[field] not in ("0", "1"):
                raise PadError(f"{where}: {field} must be 0 or 1, not '{row[field]}'")
        if row["pull"] not in PULLS:
            raise PadError(f"{where}: pull must be up or down, not '{row['pull']}'")
        for field in ("judged_rail", "struck_rail"):
            if row[field] not in RAILS:
                raise PadError(f"{where}: {field} must be vdd or vddio, not '{row[field]}'")
        if not re.fullmatch(r"[a-z][\w.]*", row["net"]) or not re.fullmatch(r"\w+", row["judged"]):
            raise PadError(f"{where}: net '{row['net']}' or judged '{row['judged']}' is no node")
        node = PadNode(row["pad"], row["node"], row["net"], int(row["state"]),
                       int(row["struck_level"]), row["pull"],
                       row["judged"], row["judged_rail"], row["struck_rail"])
        if node.key in seen:
            raise PadError(f"{where}: {node.key} is listed twice")
        seen.add(node.key)
        nodes.append(node)
    if not nodes:
        raise PadError(f"{path}: no nodes")
    return nodes


def find_node(nodes, pad, name, state):
    for node in nodes:
        if (node.pad, node.node, node.state) == (pad, name, state):
            return node
    raise PadError(f"no struck node {pad}/{name} at state {state} in the node table")


# nets of the benches outside the pad
BENCH_NETS = {"sg13g2_IOPadIn": ("pad", "p2c"), "sg13g2_IOPadOut4mA": ("pad", "c2p")}


def subckts(text):
    """Ports and instances (name, subckt) of every subcircuit of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], {"ports": words[2:], "instances": {},
                                                 "nodes": set()})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            plain = [word for word in words[1:] if "=" not in word]
            current["instances"][words[0].lower()] = plain[-1]
            current["nodes"].update(node.lower() for node in plain[:-1])
        elif current is not None:
            current["nodes"].update(node.lower() for node in words[1:3])
    return found


def check_net(netlist_text, pad, net):
    """A struck or judged net must be a bench net or an inner node of the pad's hierarchy,
    never a subcircuit port, which ngspice renames to the net it connects to."""
    if net in BENCH_NETS[pad]:
        return
    parts = net.lower().split(".")
    cells = subckts(netlist_text)
    if len(parts) < 2 or parts[0] != "xpad":
        raise PadError(f"{net} is neither a net of the {pad} bench nor inside xpad")
    current = pad
    for part in parts[1:-1]:
        instances = cells.get(current, {}).get("instances", {})
        if part not in instances:
            raise PadError(f"{net}: no instance {part} in {current}")
        current = instances[part]
    cell = cells.get(current)
    if cell is None or parts[-1] not in cell["nodes"]:
        raise PadError(f"{net}: no node {parts[-1]} in {current}")
    if parts[-1] in (port.lower() for port in cell["ports"]):
        raise PadError(f"{net}: {parts[-1]} is a port of {current}; strike the net it connects "
                       "to")


def io_spice():
    return kit.kit_root() / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"


def changed_netlist(text, changes=RUNTIME_CHANGES):
    """The kit's netlist with each changed instance commented out, its reason beside it."""
    lines = text.splitlines()
    for change in changes:
        inside, found = False, False
        for index, line in enumerate(lines):
            words = line.split()
            if words[:2] == [".subckt", change.subckt]:
                inside = True
            elif words[:1] == [".ends"]:
                inside = False
            elif inside and words[:1] == [change.instance]:
                lines[index] = f"* trip-screen run-time change: {change.reason}\n* {line}"
                found = True
        if not found:
            raise PadError(f"no instance {change.instance} in subckt {change.subckt} of the kit's "
                           f"sg13g2_io netlist")
    return "\n".join(lines) + "\n"


def write_cells(out, changes=RUNTIME_CHANGES):
    """The run-time copy of the kit's pad netlist, with the core cells the benches use."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = changed_netlist(io_spice().read_text(), changes)
    for node in read_nodes():
        check_net(text, node.pad, node.net)
        check_net(text, node.pad, node.judged)
    # both pads in one cell, which signoff's configuration names
    wrapper = (".subckt pad_benches vss vdd iovss iovdd p2c pad_in c2p pad_out\n"
               "xin vss vdd iovss iovdd p2c pad_in sg13g2_IOPadIn\n"
               "xout vss vdd iovss iovdd c2p pad_out sg13g2_IOPadOut4mA\n"
               ".ends pad_benches\n")
    out.write_text(f"* trip-screen pad cells: the kit's sg13g2_io netlist as the benches run it\n"
                   f'.include "{kit.cell_spice()}"\n' + text + wrapper)
    return out


# decks

def header(corner, signoff=False):
    if signoff:
        return signoff_header()
    return "\n".join([f".lib cornerMOSlv.lib {corner.mos}", f".lib cornerMOShv.lib {corner.mos}",
                      f".lib cornerDIO.lib {corner.diode}", f".lib cornerRES.lib {corner.resistor}",
                      f".temp {corner.temp:.6g}",
                      f".param vdd={corner.vdd:.6g} vddio={corner.vddio:.6g}"])


def strike_lines(pull, net, expression):
    """Pull down: the charge leaves the node. Pull up: the charge enters it."""
    if pull == "down":
        return f"bstrike {net} sense i={expression}\nvsense sense 0 0"
    if pull == "up":
        return f"vsense 0 sense 0\nbstrike sense {net} i={expression}"
    raise PadError(f"pull must be up or down, not '{pull}'")


def window(node, pulse):
    stop = STRIKE_START + 10 * pulse.tau_fall + PADS[node.pad].settle
    return stop, pulse.tau_rise / 5


def deck_text(node, corner, pulse, netlist, signoff=False, source=None, strike=None, alters=(),
              readbacks=()):
    """One strike deck; source replaces the held pad or core level and strike the strike
    current (the probe's edge). A screen trial adds its alter lines and read-back lines."""
    stop, step = window(node, pulse)
    rails = corner.rails()
    if node.pad == "sg13g2_IOPadIn":
        levels = {"pad_level": source or f"{rails['vddio'] * node.state:.6g}"}
    else:
        # the inv_1 inverts the held core level onto c2p
        levels = {"core_level": source or f"{rails['vdd'] * (1 - node.state):.6g}"}
    return deck.render(
        PADS[node.pad].template, node=node.node, corner=corner.name, state=node.state,
        shape=pulse.shape, charge_fc=f"{pulse.charge * 1e15:.4f}",
        header=header(corner, signoff), netlist=netlist, **levels,
        strike=strike or strike_lines(node.pull, node.net, pulse.expression(STRIKE_START)),
        step=f"{step:.4e}", stop=f"{stop:.4e}", max_step=f"{step:.4e}",
        extreme="min" if node.state else "max", judged=node.judged, struck=node.net,
        start=f"{STRIKE_START:.4e}", before=f"{STRIKE_START / 2:.4e}",
        alters="\n".join(alters), readbacks="\n".join(readbacks))


# read-back

def threshold(node, rails):
    """The judging level: half of the judged output's own rail."""
    return rails[node.judged_rail] / 2


MEASURES = ("out_extreme", "out_rest", "struck_rest", "rail_vdd", "rail_vddio", "charge",
            "strike_peak", "temperature")


def read_back(node, corner, values, judging):
    """Problems of one run before its strike: supplies, temperature, the rest levels of the
    judged output and the struck node, and the judging threshold."""
    missing = [name for name in MEASURES if name not in values]
    if missing:
        return [f"measure {name} missing" for name in missing]
    rails = {"vdd": values["rail_vdd"], "vddio": values["rail_vddio"]}
    problems = []
    for name, expected in corner.rails().items():
        if abs(rails[name] - expected) > 1e-3:
            problems.append(f"{name} read back {rails[name]:.4f} V, expected {expected:.4f} V")
    if abs(values["temperature"] - corner.temp) > 1e-3:
        problems.append(f"temperature read back {values['temperature']:.4f} C, expected "
                        f"{corner.temp:.4f} C")
    checks = (("judged output", node.judged, values["out_rest"], node.judged_rail,
               bool(node.state)),
              ("struck node", node.net, values["struck_rest"], node.struck_rail,
               bool(node.struck_level)))
    for what, name, rest, rail, high in checks:
        expected = rails[rail] if high else 0.0
        if abs(rest - expected) > REST_SHARE * rails[rail]:
            problems.append(f"{what} {name} rests at {rest:.4f} V, more than "
                            f"{100 * REST_SHARE:g}% of {rail} ({rails[rail]:.3f} V) off "
                            f"{expected:.3f} V")
    own = rails[node.judged_rail] / 2
    if abs(judging - own) > THRESHOLD_SLACK_V:
        problems.append(f"threshold {judging:.4f} V for {node.judged} is not half of its own "
                        f"rail {node.judged_rail} ({own:.4f} V)")
    return problems


def strike(node, corner, pulse, netlist, folder, signoff=False, check_charge=True,
           seconds=ngspice.HUNG_SECONDS, trial=None):
    """One fresh strike run: True when the judged output crossed its threshold.

    trial holds a screen trial's alter lines, read-back lines and the checks that its
    printed values must pass (tripscreen.qcrit.nodescreen); a nominal run has none.
    """
    alters, lines, compare = trial or ((), (), None)
    values = ngspice.run(deck_text(node, corner, pulse, netlist, signoff, alters=alters,
                                   readbacks=lines), folder, "strike", seconds=seconds)
    judging = threshold(node, {"vdd": values.get("rail_vdd", float("nan")),
                               "vddio": values.get("rail_vddio", float("nan"))})
    problems = read_back(node, corner, values, judging)
    if compare is not None:
        problems += compare(values)
    error = abs(values["charge"] - pulse.charge) / pulse.charge if "charge" in values else 1.0
    values["charge_error"] = error
    if check_charge and error > CHARGE_TOLERANCE:
        problems.append(f"injected {values.get('charge', 0) * 1e15:.4f} fC for "
                        f"{pulse.charge * 1e15:.4f} fC requested ({100 * error:.2f}%)")
    if problems:
        raise ngspice.SimulationError(f"{folder}: {node.key}: " + "; ".join(problems),
                                      Path(folder))
    values["threshold"] = judging
    extreme = values["out_extreme"]
    return (extreme < judging if node.state else extreme > judging), values


def find_qcrit(node, corner, shape, netlist, folder, signoff=False):
    """The same search as the logic paths, from 1 fC, each run in a fresh process."""
    return bench_search(lambda charge_fc: strike(node, corner, Pulse(shape, charge_fc * 1e-15),
                                                 netlist, folder, signoff)[0])


# map, search and replay, one task per node

RESULT_FIELDS = ["pad", "node", "state", "pull", "corner", "shape", "result", "qcrit_fc", "runs",
                 "extreme_v", "threshold_v", "seconds"]
MAP_FIELDS = ["pad", "node", "state", "pull", "corner", "shape", "charge_fc", "extreme_v",
              "threshold_v", "upset", "seconds"]
REPLAY_FIELDS = ["pad", "node", "state", "corner", "shape", "qcrit_fc", "side", "charge_fc",
                 "flipped", "injected_fc", "charge_error_pct", "miss"]


def node_label(node):
    return f"{node.pad} {node.node} at {node.state}"


def map_task(task, folder):
    node, corner, shape, netlist = task
    began = time.perf_counter()
    flipped, values = strike(node, corner, Pulse(shape, MAP_CHARGE_FC * 1e-15), netlist, folder)
    return {"pad": node.pad, "node": node.node, "state": node.state, "pull": node.pull,
            "corner": corner.name, "shape": shape, "charge_fc": f"{MAP_CHARGE_FC:g}",
            "extreme_v": f"{values['out_extreme']:.4f}",
            "threshold_v": f"{values['threshold']:.4f}", "upset": int(flipped),
            "seconds": f"{time.perf_counter() - began:.2f}"}


def qcrit_task(task, folder):
    node, corner, shape, netlist = task
    began = time.perf_counter()
    row = {"pad": node.pad, "node": node.node, "state": node.state, "pull": node.pull,
           "corner": corner.name, "shape": shape}
    try:
        result, runs = find_qcrit(node, corner, shape, netlist, folder)
    except qcrit.NoUpset as error:
        _, values = strike(node, corner, Pulse(shape, error.charge * 1e-15), netlist, folder)
        row.update(result="no upset", qcrit_fc="", runs="",
                   extreme_v=f"{values['out_extreme']:.4f}",
                   threshold_v=f"{values['threshold']:.4f}")
    else:
        row.update(result="qcrit", qcrit_fc=f"{result.qcrit:.4f}", runs=runs, extreme_v="",
                   threshold_v="")
    row["seconds"] = f"{time.perf_counter() - began:.2f}"
    return row


def replay_task(task, folder):
    row, node, corner, netlist, signoff = task

    def strike_at(side, charge):
        return strike(node, corner, Pulse(row["shape"], charge * 1e-15), netlist,
                      Path(folder) / side, signoff, check_charge=False)

    sides = replay_pair(float(row["qcrit_fc"]), strike_at)
    for side in sides:
        del side["values"]
        side.update(pad=node.pad, node=node.node, state=node.state, corner=corner.name,
                    shape=row["shape"])
    return sides


PROBE_FIELDS = ["pad", "node", "state", "corner", "run", "netlist", "outcome", "seconds", "points",
                "extreme_v"]


def edge_source(node, corner):
    """A full-swing edge at 0.5 ns with the kit's 10% to 90% input transition: the pad rises
    (input pad) or c2p rises (output pad, so the held core input falls)."""
    rail = corner.vddio if node.pad == "sg13g2_IOPadIn" else corner.vdd
    low, high = (0.0, rail) if node.pad == "sg13g2_IOPadIn" else (rail, 0.0)
    ramp = PAD_EDGE_NS / 0.8 * 1e-9
    return f"pwl(0 {low:.6g} 0.5n {low:.6g} {0.5e-9 + ramp:.6e} {high:.6g})"


def probe_task(task, folder):
    """One edge with no strike, or one strike at the map's charge, timed, with a time-out."""
    node, corner, kind, netlist, version = task
    edge_node = PadNode(node.pad, node.node, node.net, 0, node.struck_level, node.pull,
                        node.judged, node.judged_rail, node.struck_rail)
    pulse = Pulse("double", MAP_CHARGE_FC * 1e-15)
    if kind == "edge":
        text = deck_text(edge_node, corner, pulse, netlist, source=edge_source(node, corner),
                         strike=f"vsense sense 0 0\nbstrike {node.net} sense i=0")
        text = re.sub(r"^tran \S+ \S+", f"tran {pulse.tau_rise / 5:.4e} 3e-9", text, flags=re.M)
    else:
        text = deck_text(node, corner, pulse, netlist)
    began = time.perf_counter()
    row = {"pad": node.pad, "node": node.node, "state": node.state, "corner": corner.name,
           "run": kind, "netlist": version}
    try:
        values = ngspice.run(text, folder, kind, seconds=PROBE_SECONDS)
    except ngspice.SimulationError as error:
        outcome = "timed out" if "hung" in str(error) else "stopped"
        if "exited with" not in str(error) and outcome == "stopped":
            outcome = f"failed: {error}"
        row.update(outcome=outcome, points="", extreme_v="")
    else:
        log = (Path(folder) / f"{kind}.log").read_text()
        points = re.search(r"No\. of Data Rows : (\d+)", log)
        row.update(outcome="finished", points=points.group(1) if points else "",
                   extreme_v=f"{values.get('out_extreme', float('nan')):.4f}")
    row["seconds"] = f"{time.perf_counter() - began:.2f}"
    return row


def mapped_upsets(map_rows):
    """Pad, node and state of every map row that upset, with either shape."""
    found = set()
    for row in map_rows:
        if row["upset"] not in ("0", "1"):
            raise PadError(f"strike map row with upset '{row['upset']}'")
        if row["upset"] == "1":
            found.add((row["pad"], row["node"], int(row["state"])))
    return found


def unmapped_rows(nodes, shapes, upsets, map_rows, corner):
    """A node and state that did not upset in the strike map ends as no upset, with the
    extreme of its map strike."""
    rows = []
    for node in nodes:
        if (node.pad, node.node, node.state) in upsets:
            continue
        for shape in shapes:
            found = [row for row in map_rows
                     if (row["pad"], row["node"], row["state"], row["shape"])
                     == (node.pad, node.node, str(node.state), shape)]
            if len(found) != 1:
                raise PadError(f"the strike map at {corner.name} has {len(found)} rows of "
                               f"{node_label(node)} {shape}, not one")
            rows.append({"pad": node.pad, "node": node.node, "state": node.state,
                         "pull": node.pull, "corner": corner.name, "shape": shape,
                         "result": "no upset", "qcrit_fc": "", "runs": "",
                         "extreme_v": found[0]["extreme_v"],
                         "threshold_v": found[0]["threshold_v"], "seconds": "0"})
    return rows


def chosen(nodes, selections):
    """Nodes named as PAD/NODE/STATE, or all of them."""
    if not selections:
        return list(nodes)
    picked = []
    for selection in selections:
        parts = selection.split("/")
        if len(parts) != 3 or parts[2] not in ("0", "1"):
            raise PadError(f"node '{selection}' is not PAD/NODE/STATE")
        picked.append(find_node(nodes, parts[0], parts[1], int(parts[2])))
    return picked


def replay_summary(sides):
    return bench_summary(sides, lambda side: (side["pad"], side["node"], side["state"],
                                              side["shape"]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.qcrit.pads")
    parser.add_argument("step", choices=["cells", "probe", "map", "qcrit", "replay"])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--node", action="append",
                        help="PAD/NODE/STATE, for example sg13g2_IOPadIn/padres_n/0 (all if none)")
    parser.add_argument("--shape", action="append", choices=SHAPES)
    parser.add_argument("--signoff", action="store_true",
                        help="replay with signoff's header and netlist")
    parser.add_argument("--out", help="with map or qcrit: the table to write "
                                      "(build/pads/CORNER/map.csv or qcrit.csv)")
    args = parser.parse_args(argv)
    began = time.perf_counter()
    try:
        nodes = read_nodes()
        cells = BUILD / "pads" / "pad_cells.sp"
        if args.step == "cells":
            print(f"{write_cells(cells)}: the kit's sg13g2_io netlist with "
                  f"{len(RUNTIME_CHANGES)} run-time changes")
            return 0
        shapes = args.shape or list(SHAPES)
        if args.step == "replay":
            return command_replay(args, nodes, cells)
        corner = pad_corner(args.corner)
        if not cells.is_file():
            raise PadError(f"no {cells} (python -m tripscreen.qcrit.pads cells)")
        netlist = str(cells.resolve())
        out = BUILD / "pads" / corner.name
        picked = chosen(nodes, args.node)
        if args.step == "probe":
            first = {}
            for node in picked:
                first.setdefault(node.pad, node)
            kit_cells = write_cells(out / "probe" / "kit_cells.sp", changes=())
            tasks = [(node, corner, kind, path, version) for node in first.values()
                     for kind in ("edge", "strike")
                     for version, path in (("run-time copy", netlist),
                                           ("kit", str(kit_cells.resolve())))]
            rows = run_tasks(probe_task, tasks, args.jobs,
                             lambda task: f"probe {node_label(task[0])} {task[2]}")
            path = write_rows(out / "probe.csv", rows, PROBE_FIELDS)
            for row in rows:
                print(f"{row['pad']} {row['run']} at {row['corner']}, {row['netlist']}: "
                      f"{row['outcome']} in {row['seconds']} s, extreme {row['extreme_v']} V")
            print(f"{path}: {len(rows)} runs, each with a time-out of {PROBE_SECONDS} s")
            return 0
        if args.step == "map":
            tasks = [(node, corner, shape, netlist) for node in picked for shape in shapes]
            rows = run_tasks(map_task, tasks, args.jobs,
                             lambda task: f"map {node_label(task[0])} {task[2]}")
            path = write_rows(args.out or out / "map.csv", rows, MAP_FIELDS)
            for row in rows:
                print(f"{row['pad']} {row['node']} at {row['state']} {row['shape']}: extreme "
                      f"{row['extreme_v']} V against {row['threshold_v']} V, "
                      f"{'upset' if row['upset'] else 'no upset'}")
            print(f"{path}: {len(rows)} strikes of {MAP_CHARGE_FC:g} fC")
            return 0
        map_rows = read_rows(out / "map.csv", MAP_FIELDS)
        upsets = mapped_upsets(map_rows)
        tasks = [(node, corner, shape, netlist) for node in picked for shape in shapes
                 if (node.pad, node.node, node.state) in upsets]
        rows = run_tasks(qcrit_task, tasks, args.jobs,
                         lambda task: f"qcrit {node_label(task[0])} {task[2]}") if tasks else []
        rows += unmapped_rows(picked, shapes, upsets, map_rows, corner)
        path = write_rows(args.out or out / "qcrit.csv", rows, RESULT_FIELDS)
        for row in rows:
            print(f"{row['pad']} {row['node']} at {row['state']} {row['shape']}: "
                  + (f"{row['qcrit_fc']} fC in {row['runs']} runs" if row["result"] == "qcrit"
                     else f"no upset, extreme {row['extreme_v']} V"))
        print(f"{path}: {len(rows)} searches in {time.perf_counter() - began:.1f} s on "
              f"{args.jobs} workers")
    except (BenchError, ngspice.SimulationError, deck.DeckError, kit.KitError,
            qcrit.QcritError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def command_replay(args, nodes, cells):
    """Qcrit - 0.2 fC must hold the judged output and Qcrit + 0.2 fC must flip it, each in a
    fresh deck; under signoff with its header and the pad cell netlist it names."""
    if args.signoff:
        require_signoff()
        corner = signoff_pad_corner()
        netlist = os.environ["SIGNOFF_NETLIST"]
        root = Path(os.environ["SIGNOFF_DIR"]) / "pad_replay"
    else:
        corner = pad_corner(args.corner)
        if not cells.is_file():
            raise PadError(f"no {cells} (python -m tripscreen.qcrit.pads cells)")
        netlist = str(cells.resolve())
        root = BUILD / "pads" / corner.name / "replay"
    rows = [row for row in read_rows(BUILD / "pads" / corner.name / "qcrit.csv", RESULT_FIELDS)
            if row["result"] == "qcrit"]
    tasks = [(row, find_node(nodes, row["pad"], row["node"], int(row["state"])), corner,
              netlist, args.signoff) for row in rows]
    results = run_tasks(replay_task, tasks, args.jobs,
                        lambda task: f"replay {node_label(task[1])} {task[0]['shape']}")
    sides = [side for result in results for side in result]
    for side in sides:
        print(f"{side['pad']} {side['node']} at {side['state']} {side['shape']} {side['side']} "
              f"{side['charge_fc']} fC: {'flip' if side['flipped'] else 'hold'}"
              f"{'  MISS' if side['miss'] else ''}")
    misses, points, error = replay_summary(sides)
    if not args.signoff:
        write_rows(root.parent / "replay.csv", sides, REPLAY_FIELDS)
    print(f"misses = {misses}")
    print(f"points = {points}")
    print(f"charge_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
