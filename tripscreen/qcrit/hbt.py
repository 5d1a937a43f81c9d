"""Strikes on the collectors of an npn13G2 CML buffer chain: operating point, Qcrit and replay."""

import argparse
import os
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
CHAIN = kit.ROOT / "design" / "cml_chain.sp"
TOP = ("xchain", "cml_chain", {"vcc": "vcc", "vee": "0", "sub": "sub", "inp": "inp",
                               "inn": "inn", "outp": "outp", "outn": "outn"})
SWING = 0.3
SWING_SHARE = 0.20
VCE_MIN = 0.3
# the model card's vce_max
VCE_MAX = 1.6
STRIKE_START = 100e-12
SETTLE = 1e-9
# on each output of the last stage, as on the logic paths' outputs
END_LOAD = 10e-15
DEVICE = "npn13g2"


class HbtError(BenchError):
    pass


@dataclass(frozen=True)
class HbtCorner:
    name: str
    mos: str
    hbt: str
    resistor: str
    vdd: float
    temp: float


HBT_CORNERS = {
    "typ": HbtCorner("typ", "mos_tt", "hbt_typ", "res_typ", 2.0, 25.0),
    "slow": HbtCorner("slow", "mos_ss", "hbt_wcs", "res_wcs", 1.8, 125.0),
    "fast": HbtCorner("fast", "mos_ff", "hbt_bcs", "res_bcs", 2.2, -40.0),
}

# the struck collectors of the first stage's pair: the transistor, its collector net, the other
# collector, and the input levels (below the supply) that hold its collector high
COLLECTORS = {
    "q_inp": ("xs1.xq_inp", "s1n", "s1p", (SWING, 0.0)),
    "q_inn": ("xs1.xq_inn", "s1p", "s1n", (0.0, SWING)),
}


@dataclass(frozen=True)
class Transistor:
    name: str
    collector: str
    base: str
    emitter: str


def hbt_corner(name):
    if name not in HBT_CORNERS:
        raise HbtError(f"unknown corner '{name}' (one of {', '.join(HBT_CORNERS)})")
    return HBT_CORNERS[name]


def signoff_hbt_corner():
    theirs = kit.signoff_corner()
    ours = hbt_corner(theirs.name)
    return HbtCorner(ours.name, ours.mos, ours.hbt, ours.resistor, theirs.vdd, theirs.temp)


# the chain's transistors and nets, flattened as ngspice names them

def parse_subckts(text):
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = cells.setdefault(words[1].lower(), {"ports": [word.lower()
                                                                     for word in words[2:]],
                                                           "instances": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "xX":
            plain = [word.lower() for word in words[1:] if "=" not in word]
            current["instances"].append((words[0].lower(), plain[:-1], plain[-1]))
    return cells


def transistors(text, top=TOP):
    """Every npn13G2 of the chain with its collector, base and emitter nets."""
    cells = parse_subckts(text)
    found = []

    def walk(path, cell, nets):
        if cell not in cells:
            raise HbtError(f"no subckt {cell} in the chain netlist")
        ports = cells[cell]["ports"]
        for name, nodes, model in cells[cell]["instances"]:
            flat = [nets.get(node, f"{path}.{node}") for node in nodes]
            if model == DEVICE:
                if len(flat) != 4:
                    raise HbtError(f"{path}.{name}: npn13G2 needs c b e bn")
                found.append(Transistor(f"{path}.{name}", *flat[:3]))
            elif model in cells:
                inner = cells[model]["ports"]
                if len(inner) != len(flat):
                    raise HbtError(f"{path}.{name}: {len(flat)} nets for {model}'s "
                                   f"{len(inner)} ports")
                walk(f"{path}.{name}", model, dict(zip(inner, flat)))
        del ports

    name, cell, nets = top
    walk(name, cell, nets)
    if not found:
        raise HbtError("the chain holds no npn13G2")
    return found


def stage_outputs(text, top=TOP):
    """Output pairs of every cml_stage instance, flattened."""
    cells = parse_subckts(text)
    name, cell, nets = top
    if "cml_stage" not in cells or cell not in cells:
        raise HbtError("the chain netlist needs the subckts cml_stage and cml_chain")
    ports = cells["cml_stage"]["ports"]
    pairs = []
    for instance, nodes, model in cells[cell]["instances"]:
        if model == "cml_stage":
            mapped = dict(zip(ports, [nets.get(node, f"{name}.{node}") for node in nodes]))
            pairs.append((f"{name}.{instance}", mapped["outp"], mapped["outn"]))
    return pairs


def netlist_text(path, depth=0):
    """A netlist with its .include lines read in (signoff's netlist includes ours)."""
    path = Path(path)
    if depth > 4:
        raise HbtError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise HbtError(f"no chain netlist {path}")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include" and len(words) == 2:
            lines.append(netlist_text(path.parent / words[1].strip().strip('"\''), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def measure_name(name):
    return name.replace(".", "_")


def difference(plus, minus):
    return f"v({plus})" if minus == "0" else f"v({plus})-v({minus})"


def operating_point_lines(text, before):
    """Each measure reads a vector made by let, because meas takes no v(a,b)."""
    lines = []
    for device in transistors(text):
        name = measure_name(device.name)
        lines += [f"let dv_{name} = {difference(device.collector, device.emitter)}",
                  f"meas tran vce_{name} find dv_{name} at={before}"]
    for stage, plus, minus in stage_outputs(text):
        name = measure_name(stage)
        lines += [f"let dv_{name} = {difference(plus, minus)}",
                  f"meas tran swing_{name} find dv_{name} at={before}"]
    return lines


# decks

def header(corner, signoff=False):
    if signoff:
        return signoff_header()
    return "\n".join([f".lib cornerMOSlv.lib {corner.mos}", f".lib cornerHBT.lib {corner.hbt}",
                      f".lib cornerRES.lib {corner.resistor}", f".temp {corner.temp:.6g}",
                      f".param vdd={corner.vdd:.6g}"])


def strike_lines(collector, expression):
    """The charge leaves the collector into the substrate node."""
    return f"bstrike {collector} sense i={expression}\nvsense sense sub 0"


def deck_text(collector, corner, pulse, netlist, signoff=False, end_load=END_LOAD, readbacks=()):
    if collector not in COLLECTORS:
        raise HbtError(f"no struck collector '{collector}' (one of {', '.join(COLLECTORS)})")
    _, struck, other, (low_p, low_n) = COLLECTORS[collector]
    before = STRIKE_START / 2
    step = pulse.tau_rise / 5
    stop = STRIKE_START + 10 * pulse.tau_fall + SETTLE
    text = netlist_text(netlist)
    return deck.render(
        "hbt_strike.sp", collector=collector, corner=corner.name, shape=pulse.shape,
        charge_fc=f"{pulse.charge * 1e15:.4f}", header=header(corner, signoff), netlist=netlist,
        inp=f"{corner.vdd - low_p:.6g}", inn=f"{corner.vdd - low_n:.6g}",
        strike=strike_lines(f"xchain.{struck}", pulse.expression(STRIKE_START)),
        step=f"{step:.4e}", stop=f"{stop:.4e}", max_step=f"{step:.4e}",
        extreme="min" if rest_positive(collector) else "max",
        struck=f"xchain.{struck}", other=f"xchain.{other}", start=f"{STRIKE_START:.4e}",
        before=f"{before:.4e}", operating_point="\n".join(operating_point_lines(text, before)),
        end_load=f"{end_load:.6e}", readbacks="\n".join(readbacks))


def rest_positive(collector):
    """The last stage's differential output at rest: the struck collector high gives the
    other side of stage 1 low, and the buffers keep the sign."""
    _, struck, _, _ = COLLECTORS[collector]
    return struck == "s1p"


# operating point

def check_operating_point(collector, corner, values, text, swing=SWING):
    """Problems of the chain at rest: forward-active transistors, VCE within the model card,
    every stage's swing (a screen trial expects its own), the last stage's sign and the
    struck collector high."""
    problems = []
    names = [f"vce_{measure_name(device.name)}" for device in transistors(text)]
    swings = [f"swing_{measure_name(stage)}" for stage, _, _ in stage_outputs(text)]
    missing = [name for name in names + swings + ["out_rest", "struck_rest", "rail_vdd",
                                                  "temperature", "charge", "out_extreme"]
               if name not in values]
    if missing:
        return [f"measure {name} missing" for name in missing]
    if abs(values["rail_vdd"] - corner.vdd) > 1e-3:
        problems.append(f"supply read back {values['rail_vdd']:.4f} V, expected {corner.vdd:.4f} V")
    if abs(values["temperature"] - corner.temp) > 1e-3:
        problems.append(f"temperature read back {values['temperature']:.4f} C, expected "
                        f"{corner.temp:.4f} C")
    for name in names:
        vce = values[name]
        if vce <= VCE_MIN:
            problems.append(f"{name[4:]} VCE {vce:.4f} V is not above {VCE_MIN} V "
                            "(not forward-active)")
        if vce > VCE_MAX:
            problems.append(f"{name[4:]} VCE {vce:.4f} V is above the model card's vce_max of "
                            f"{VCE_MAX} V")
    for name in swings:
        seen = abs(values[name])
        if abs(seen - swing) > SWING_SHARE * swing:
            problems.append(f"{name[6:]} swings {1000 * seen:.1f} mV, more than "
                            f"{100 * SWING_SHARE:g}% off {1000 * swing:.0f} mV")
    if (values["out_rest"] > 0) != rest_positive(collector):
        problems.append(f"last stage rests at {values['out_rest']:+.4f} V, not at the sign that "
                        f"the {collector} state gives")
    if values["struck_rest"] <= 0:
        problems.append(f"the struck collector rests {values['struck_rest']:+.4f} V from the "
                        "other collector, not high")
    return problems


def vce_max(values):
    return max(value for name, value in values.items() if name.startswith("vce_"))


def strike(collector, corner, pulse, netlist, folder, signoff=False, check_charge=True,
           trial=None):
    """One fresh strike run: True when the last stage's differential output changed sign.

    trial holds a screen trial's end load, read-back lines, the check of its printed values
    and the stage swing it expects (tripscreen.qcrit.nodescreen); a nominal run has none.
    """
    end_load, lines, compare, swing = trial or (END_LOAD, (), None, SWING)
    text = deck_text(collector, corner, pulse, netlist, signoff, end_load=end_load,
                     readbacks=lines)
    values = ngspice.run(text, folder, "strike")
    problems = check_operating_point(collector, corner, values, netlist_text(netlist), swing)
    if compare is not None:
        problems += compare(values)
    error = abs(values["charge"] - pulse.charge) / pulse.charge if "charge" in values else 1.0
    values["charge_error"] = error
    if check_charge and error > CHARGE_TOLERANCE:
        problems.append(f"injected {values['charge'] * 1e15:.4f} fC for "
                        f"{pulse.charge * 1e15:.4f} fC requested ({100 * error:.2f}%)")
    if problems:
        raise ngspice.SimulationError(f"{folder}: {collector}: " + "; ".join(problems[:6]),
                                      Path(folder))
    extreme = values["out_extreme"]
    return (extreme < 0 if rest_positive(collector) else extreme > 0), values


def find_qcrit(collector, corner, shape, netlist, folder, signoff=False):
    return bench_search(lambda charge_fc: strike(collector, corner,
                                                 Pulse(shape, charge_fc * 1e-15), netlist,
                                                 folder, signoff)[0])


# operating point table

OP_FIELDS = ["corner", "transistor", "vce_v", "vbe_v", "ic_ma"]


def device_name(device):
    """The VBIC element inside the kit's npn13G2 subcircuit, as ngspice names it flattened."""
    return f"@q.{device.name}.qnpn13g2"


def operating_point(corner, netlist, folder, collector="q_inp"):
    """VCE, VBE and IC of every npn13G2 of the chain at rest."""
    _, _, _, (low_p, low_n) = COLLECTORS[collector]
    devices = transistors(netlist_text(netlist))
    prints = []
    for device in devices:
        name = measure_name(device.name)
        prints += [f"let vce_{name} = {difference(device.collector, device.emitter)}",
                   f"print vce_{name}", f"let vbe_{name} = {device_name(device)}[vbe]",
                   f"print vbe_{name}", f"let ic_{name} = {device_name(device)}[ic]",
                   f"print ic_{name}"]
    text = deck.render("hbt_op.sp", corner=corner.name, collector=collector,
                       header=header(corner), netlist=netlist,
                       inp=f"{corner.vdd - low_p:.6g}", inn=f"{corner.vdd - low_n:.6g}",
                       prints="\n".join(prints))
    values = ngspice.run(text, folder, "op")
    rows = []
    for device in devices:
        name = measure_name(device.name)
        missing = [f"{kind}_{name}" for kind in ("vce", "vbe", "ic")
                   if f"{kind}_{name}" not in values]
        if missing:
            raise HbtError(f"{folder}: {', '.join(missing)} not printed")
        rows.append({"corner": corner.name, "transistor": device.name.removeprefix("xchain."),
                     "vce_v": f"{values['vce_' + name]:.4f}",
                     "vbe_v": f"{values['vbe_' + name]:.4f}",
                     "ic_ma": f"{1e3 * values['ic_' + name]:.4f}"})
    return rows


# tasks

RESULT_FIELDS = ["collector", "corner", "shape", "result", "qcrit_fc", "runs", "vce_max_v",
                 "seconds"]
REPLAY_FIELDS = ["collector", "corner", "shape", "qcrit_fc", "side", "charge_fc", "flipped",
                 "injected_fc", "charge_error_pct", "vce_max_v", "miss"]


def qcrit_task(task, folder):
    collector, corner, shape, netlist = task
    began = time.perf_counter()
    row = {"collector": collector, "corner": corner.name, "shape": shape}
    try:
        result, runs = find_qcrit(collector, corner, shape, netlist, folder)
    except qcrit.NoUpset:
        row.update(result="no upset", qcrit_fc="", runs="")
    else:
        row.update(result="qcrit", qcrit_fc=f"{result.qcrit:.4f}", runs=runs)
    _, values = strike(collector, corner, Pulse(shape, 1e-15), netlist, folder)
    row["vce_max_v"] = f"{vce_max(values):.4f}"
    row["seconds"] = f"{time.perf_counter() - began:.2f}"
    return row


def replay_task(task, folder):
    row, corner, netlist, signoff = task

    def strike_at(side, charge):
        return strike(row["collector"], corner, Pulse(row["shape"], charge * 1e-15), netlist,
                      Path(folder) / side, signoff, check_charge=False)

    sides = replay_pair(float(row["qcrit_fc"]), strike_at)
    for side in sides:
        values = side.pop("values")
        side.update(collector=row["collector"], corner=corner.name, shape=row["shape"],
                    vce_max_v=f"{vce_max(values):.4f}")
    return sides


def replay_summary(sides):
    misses, points, error = bench_summary(sides, lambda side: (side["collector"],
                                                               side["shape"]))
    return misses, points, error, max(float(side["vce_max_v"]) for side in sides)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.qcrit.hbt")
    parser.add_argument("step", choices=["op", "qcrit", "replay"])
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--collector", action="append", choices=list(COLLECTORS))
    parser.add_argument("--shape", action="append", choices=SHAPES)
    parser.add_argument("--signoff", action="store_true",
                        help="replay with signoff's header and netlist")
    parser.add_argument("--out", help="with qcrit: the table to write (build/hbt/CORNER/qcrit.csv)")
    args = parser.parse_args(argv)
    began = time.perf_counter()
    try:
        if args.step == "replay":
            return command_replay(args)
        corner = hbt_corner(args.corner)
        netlist = str(CHAIN)
        if args.step == "op":
            from .. import pool
            rows = operating_point(corner, netlist, pool.BUILD / "runs" / f"{os.getpid()}-op")
            path = write_rows(BUILD / "hbt" / corner.name / "op.csv", rows, OP_FIELDS)
            for row in rows:
                print(f"{row['transistor']}: VCE {row['vce_v']} V, VBE {row['vbe_v']} V, "
                      f"IC {row['ic_ma']} mA")
            print(f"{path}: {len(rows)} transistors at {corner.name}")
            return 0
        tasks = [(collector, corner, shape, netlist) for collector in args.collector or COLLECTORS
                 for shape in args.shape or SHAPES]
        rows = run_tasks(qcrit_task, tasks, args.jobs,
                         lambda task: f"qcrit {task[0]} {task[2]}")
        path = write_rows(args.out or BUILD / "hbt" / corner.name / "qcrit.csv", rows,
                          RESULT_FIELDS)
        for row in rows:
            print(f"{row['collector']} {row['shape']} at {corner.name}: "
                  + (f"{row['qcrit_fc']} fC in {row['runs']} runs" if row["result"] == "qcrit"
                     else "no upset") + f", largest VCE {row['vce_max_v']} V")
        print(f"{path}: {len(rows)} searches in {time.perf_counter() - began:.1f} s on "
              f"{args.jobs} workers")
    except (BenchError, ngspice.SimulationError, deck.DeckError, kit.KitError,
            qcrit.QcritError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def command_replay(args):
    """Qcrit - 0.2 fC must keep the sign of the last stage and Qcrit + 0.2 fC must change it,
    each in a fresh deck; under signoff with its header and the chain netlist it names."""
    if args.signoff:
        require_signoff()
        corner = signoff_hbt_corner()
        netlist = os.environ["SIGNOFF_NETLIST"]
    else:
        corner = hbt_corner(args.corner)
        netlist = str(CHAIN)
    rows = [row for row in read_rows(BUILD / "hbt" / corner.name / "qcrit.csv", RESULT_FIELDS)
            if row["result"] == "qcrit"]
    tasks = [(row, corner, netlist, args.signoff) for row in rows]
    results = run_tasks(replay_task, tasks, args.jobs,
                        lambda task: f"replay {task[0]['collector']} {task[0]['shape']}")
    sides = [side for result in results for side in result]
    for side in sides:
        print(f"{side['collector']} {side['shape']} {side['side']} {side['charge_fc']} fC: "
              f"{'flip' if side['flipped'] else 'hold'}{'  MISS' if side['miss'] else ''}")
    misses, points, error, largest = replay_summary(sides)
    if not args.signoff:
        write_rows(BUILD / "hbt" / corner.name / "replay.csv", sides, REPLAY_FIELDS)
    print(f"misses = {misses}")
    print(f"points = {points}")
    print(f"charge_error_pct = {error:.4f}")
    print(f"vce_max_v = {largest:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
