"""Exported path decks: parse, rebuild as a path subcircuit, and write run decks."""

import argparse
import csv
import dataclasses
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import kit

TEMPLATES = kit.ROOT / "templates"
END_LOAD = 10e-15
STRIKE_START = 100e-12
# the strike parameter of session decks
CHARGE_PARAM = "charge_factor"

# The SPEF's 8.44 ohm branches stay resistors, because report_dcalc sees them too.
# OpenSTA writes 1e-4 ohm for a net whose SPEF has no resistance, and at that
# conductance PSP's operating point falls back to the transient op and leaves
# nodes about 1 mV off the rail, so such a resistor is written as a 0 V source.
SHORT_OHMS = 1e-3
FANOUT_SUFFIX = "_fanout"

# the second level of fanout: a load gate's own load, lumped or as real gates
SECOND_LEVELS = ("open", "lumped", "real")
SECOND_PREFIX = "csecond_"
WIRE_PREFIX = "cwire_"
LOADS_HEADER = ["net", "load", "load_cell", "output_net", "gate", "gate_cell", "gate_pin",
                "wire_ff", "total_rise_ff", "total_fall_ff"]
OUTPUT_PINS = ("Y", "X")
SUPPLY_PINS = ("VDD", "VSS")

# controlling input value of each gate with side inputs (xor2 has none)
SIDE_INPUTS = {"sg13g2_nand2_1": 0, "sg13g2_nor2_1": 1, "sg13g2_xor2_1": None}
TIE_VOLTS = 1e-3


class DeckError(Exception):
    pass


@dataclass
class Stage:
    name: str
    ports: list
    lines: list = field(default_factory=list)


@dataclass
class ExportedDeck:
    title: str
    includes: list
    tran: tuple
    probes: list
    input_node: str
    input_points: list
    instances: list
    stages: dict
    kinds: list


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_NODE = r"[A-Za-z_][\w/\[\]]*"

_TOP_PATTERNS = [
    ("include", re.compile(r'^\.include\s+"([^"]+)"$')),
    ("tran", re.compile(rf"^\.tran\s+({_NUMBER})\s+({_NUMBER})$")),
    ("print", re.compile(r"^\.print\s+tran\s+(.+)$")),
    ("source", re.compile(rf"^v1\s+({_NODE})\s+0\s+pwl\($")),
    ("instance", re.compile(rf"^x(stage\d+)\s+((?:{_NODE}\s+)+)(stage\d+)$")),
    ("subckt", re.compile(rf"^\.subckt\s+(stage\d+)((?:\s+{_NODE})+)$")),
    ("end", re.compile(r"^\.end$")),
]

_STAGE_PATTERNS = [
    ("gate", re.compile(rf"^x(\w+)((?:\s+{_NODE})+)\s+(sg13g2_\w+)$")),
    ("supply", re.compile(rf"^v\d+\s+({_NODE}/VDD)\s+0\s+({_NUMBER})$")),
    ("ground", re.compile(rf"^v\d+\s+({_NODE}/VSS)\s+0\s+({_NUMBER})$")),
    ("tie", re.compile(rf"^v\d+\s+({_NODE})\s+0\s+({_NUMBER})$")),
    ("resistor", re.compile(rf"^R\d+\s+({_NODE})\s+({_NODE})\s+({_NUMBER})$")),
    ("capacitor", re.compile(rf"^C\d+\s+({_NODE})\s+(0|{_NODE})\s+({_NUMBER})$")),
    ("ends", re.compile(r"^\.ends$")),
]


def node_name(name):
    """Exported node names carry '/', which ngspice expressions read as division."""
    return name.replace("/", "_")


def parse_exported(path):
    """Read a write_path_spice deck; every line gets a kind or the parse fails."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* Path from "):
        raise DeckError(f"{path}:1: not a write_path_spice deck (title line)")

    deck = ExportedDeck(lines[0], [], None, [], None, [], [], {}, [(1, "title")])
    stage = None
    in_source = False
    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()

        def fail(why):
            raise DeckError(f"{path}:{number}: {why}: {raw!r}")

        if in_source:
            if line == "+)":
                in_source = False
                deck.kinds.append((number, "source"))
                continue
            match = re.fullmatch(rf"\+({_NUMBER})\s+({_NUMBER})", line)
            if not match:
                fail("unknown line in the input source")
            deck.input_points.append((float(match.group(1)), float(match.group(2))))
            deck.kinds.append((number, "source"))
            continue
        if not line or line.startswith("*"):
            deck.kinds.append((number, "comment"))
            continue

        if stage is not None:
            for kind, pattern in _STAGE_PATTERNS:
                match = pattern.match(line)
                if match:
                    break
            else:
                fail(f"unknown line in subckt {stage.name}")
            deck.kinds.append((number, kind))
            if kind == "ends":
                deck.stages[stage.name] = stage
                stage = None
            else:
                stage.lines.append((kind, line, match.groups()))
            continue

        for kind, pattern in _TOP_PATTERNS:
            match = pattern.match(line)
            if match:
                break
        else:
            fail("unknown line")
        deck.kinds.append((number, kind))
        if kind == "include":
            deck.includes.append(match.group(1))
        elif kind == "tran":
            deck.tran = (float(match.group(1)), float(match.group(2)))
        elif kind == "print":
            deck.probes = match.group(1).split()
        elif kind == "source":
            if deck.input_node is not None:
                fail("second input source")
            deck.input_node = match.group(1)
            in_source = True
        elif kind == "instance":
            deck.instances.append((match.group(1), match.group(2).split(), match.group(3)))
        elif kind == "subckt":
            stage = Stage(match.group(1), match.group(2).split())
        elif kind == "end":
            if any(rest.strip() for rest in lines[number:]):
                fail("lines after .end")

    if in_source or stage is not None:
        raise DeckError(f"{path}: deck ends inside a source or subckt")
    if deck.input_node is None or not deck.instances:
        raise DeckError(f"{path}: no input source or no stage instances")
    for instance, ports, subckt in deck.instances:
        if subckt not in deck.stages:
            raise DeckError(f"{path}: instance x{instance} calls undefined {subckt}")
        if len(ports) != len(deck.stages[subckt].ports):
            raise DeckError(f"{path}: instance x{instance} has {len(ports)} ports, "
                            f"{subckt} has {len(deck.stages[subckt].ports)}")
    if "end" not in {kind for _, kind in deck.kinds}:
        raise DeckError(f"{path}: no .end line")
    return deck


@dataclass(frozen=True)
class Load:
    """A load gate of a path net and the gates on its own output net."""
    name: str
    cell: str
    net: str
    output_net: str
    gates: tuple
    wire_ff: float
    total_rise_ff: float
    total_fall_ff: float

    @property
    def lumped_ff(self):
        """The capacitor that stands in for the second level: the mean of both edges' load."""
        return (self.total_rise_ff + self.total_fall_ff) / 2


def read_loads(path):
    """loads.csv of flow/paths.tcl, by load gate; a garbled or inconsistent row fails."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no table of second-level loads")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != LOADS_HEADER:
        raise DeckError(f"{path}:1: header must be {','.join(LOADS_HEADER)}")
    loads, seen = {}, set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(LOADS_HEADER) or not all(field.strip() for field in row):
            raise DeckError(f"{path}:{number}: needs {len(LOADS_HEADER)} fields: {row}")
        fields = dict(zip(LOADS_HEADER, row))
        try:
            values = [float(fields[key]) for key in ("wire_ff", "total_rise_ff", "total_fall_ff")]
        except ValueError:
            raise DeckError(f"{path}:{number}: a capacitance is not a number: {row}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise DeckError(f"{path}:{number}: capacitances must be positive: {row}")
        if fields["gate"] in seen:
            raise DeckError(f"{path}:{number}: gate {fields['gate']} is listed twice")
        seen.add(fields["gate"])
        gate = (fields["gate"], fields["gate_cell"], fields["gate_pin"])
        load = Load(fields["load"], fields["load_cell"], fields["net"], fields["output_net"],
                    (gate,), *values)
        if load.name in loads:
            known = loads[load.name]
            if (known.cell, known.net, known.output_net, known.wire_ff, known.total_rise_ff,
                    known.total_fall_ff) != (load.cell, load.net, load.output_net, load.wire_ff,
                                             load.total_rise_ff, load.total_fall_ff):
                raise DeckError(f"{path}:{number}: load {load.name} differs from its first row")
            load = dataclasses.replace(known, gates=known.gates + (gate,))
        loads[load.name] = load
    if not loads:
        raise DeckError(f"{path}: no rows")
    return loads


def cell_ports(subckt_file):
    """Port order of each kit cell in an exported path.subckt."""
    return {cell.split()[1]: cell.splitlines()[0].split()[2:] for cell in kit_cells(subckt_file)}


def second_level(spec, gate, nodes, load, mode, pin_order):
    """Lines that load one load gate's output: a capacitor, or its gates with the wire."""
    outputs = [node for node in nodes if node.rpartition("/")[2] in OUTPUT_PINS]
    if len(outputs) != 1:
        raise DeckError(f"{spec.name}: load gate {gate} has no single output among {nodes}")
    output = node_name(outputs[0])
    if mode == "lumped":
        return [f"{SECOND_PREFIX}{gate} {output} 0 {load.lumped_ff * 1e-15:.6e}"]
    supplies = {node.rpartition("/")[2]: node_name(node) for node in nodes
                if node.rpartition("/")[2] in SUPPLY_PINS}
    lines = [f"{WIRE_PREFIX}{gate} {output} 0 {load.wire_ff * 1e-15:.6e}"]
    for name, cell, pin in load.gates:
        if cell not in pin_order:
            raise DeckError(f"{spec.name}: second-level gate {name} is a {cell}, whose netlist "
                            "the export does not hold")
        connected = []
        for port in pin_order[cell]:
            if port == pin:
                connected.append(output)
            elif port in OUTPUT_PINS:
                connected.append(node_name(f"{name}/{port}"))
            elif port in supplies:
                connected.append(supplies[port])
            else:
                raise DeckError(f"{spec.name}: second-level gate {name} has input {port} "
                                "besides its driven pin")
        lines.append(f"x{name} {' '.join(connected)} {cell}{FANOUT_SUFFIX}")
    return lines


def gates(deck):
    """Instance name and cell of every gate, in stage order, loads included."""
    found = []
    for _, _, subckt in deck.instances:
        for kind, _, groups in deck.stages[subckt].lines:
            if kind == "gate":
                found.append((groups[0], groups[2]))
    return found


def output_capacitance(deck, output):
    """Wire capacitance that the deck places on the path output (F)."""
    total = 0.0
    for instance, ports, subckt in deck.instances:
        if output not in ports:
            continue
        stage = deck.stages[subckt]
        local = stage.ports[ports.index(output)]
        nodes = {local}
        for kind, _, groups in stage.lines:
            if kind == "resistor" and local in groups[:2]:
                nodes.update(groups[:2])
        for kind, _, groups in stage.lines:
            if kind == "capacitor" and groups[0] in nodes and groups[1] == "0":
                total += float(groups[2])
    return total


def path_subckt(deck, spec, loads=None, mode="open", pin_order=None):
    """The exported path as `.subckt NAME input output struck` with supplies at {vdd}.

    Each load gate's output is left open as exported, or carries its loads.csv row as a
    capacitor (lumped) or as its own gates and wire (real).
    """
    if mode not in SECOND_LEVELS:
        raise DeckError(f"second level must be one of {', '.join(SECOND_LEVELS)}, not '{mode}'")
    if mode != "open" and loads is None:
        raise DeckError(f"{spec.name}: a {mode} second level needs the table of loads")
    struck = spec.struck_pin
    top_nodes = {node for _, ports, _ in deck.instances for node in ports}
    for needed in (spec.input, spec.output, struck):
        if needed not in top_nodes:
            raise DeckError(f"{spec.name}: node {needed} is not on the exported path")
    nodes = set(top_nodes)
    for stage in deck.stages.values():
        nodes.update(stage.ports)
        for kind, _, groups in stage.lines:
            if kind == "gate":
                nodes.update(groups[1].split())
            elif kind in ("resistor", "capacitor"):
                nodes.update(groups[:2])
            else:
                nodes.add(groups[0])
    nodes.discard("0")
    if len({node_name(node) for node in nodes}) != len(nodes):
        raise DeckError(f"{spec.name}: node names collide once '/' is replaced")
    found = [cell for name, cell in gates(deck) if name in _stage_instances(deck)]
    if tuple(found) != spec.cells:
        raise DeckError(f"{spec.name}: deck cells {found} differ from {list(spec.cells)}")

    path_gates = _stage_instances(deck)
    placed = set()
    out = []
    for instance, ports, subckt in deck.instances:
        stage = deck.stages[subckt]
        out.append(f".subckt {spec.name}_{subckt} " + " ".join(node_name(p) for p in stage.ports))
        shorts = 0
        for kind, line, groups in stage.lines:
            if kind == "gate" and groups[0] not in path_gates:
                # fanout loads get their own copy of the cell, so that columns
                # acting on path devices leave them alone
                out.append(f"x{groups[0]} " + " ".join(node_name(node) for node in groups[1].split())
                           + f" {groups[2]}{FANOUT_SUFFIX}")
                if mode != "open":
                    if groups[0] not in loads:
                        raise DeckError(f"{spec.name}: load gate {groups[0]} has no row in the "
                                        "table of loads")
                    out += second_level(spec, groups[0], groups[1].split(), loads[groups[0]],
                                        mode, pin_order or {})
                    placed.add(groups[0])
            elif kind == "supply":
                out.append(f"v{node_name(groups[0])} {node_name(groups[0])} 0 {{vdd}}")
            elif kind == "ground":
                if float(groups[1]) != 0.0:
                    raise DeckError(f"{spec.name}: ground source at {groups[1]} V")
                out.append(f"v{node_name(groups[0])} {node_name(groups[0])} 0 0")
            elif kind == "tie":
                out.append(side_input(spec, stage, groups))
            elif kind == "resistor" and float(groups[2]) <= SHORT_OHMS:
                shorts += 1
                out.append(f"vshort{shorts} {node_name(groups[0])} {node_name(groups[1])} 0")
            else:
                out.append(" ".join(node_name(token) for token in line.split()))
        out.append(".ends")
        out.append("")
    if mode != "open":
        unknown = sorted(set(loads) - placed)
        if unknown:
            raise DeckError(f"{spec.name}: the table of loads names {', '.join(unknown)}, "
                            "which the deck does not hold")
    out.append(f".subckt {spec.name} {node_name(spec.input)} {node_name(spec.output)} "
               f"{node_name(struck)}")
    for instance, ports, subckt in deck.instances:
        out.append(f"x{instance} " + " ".join(node_name(p) for p in ports) + f" {spec.name}_{subckt}")
    out.append(".ends")
    return out


def side_input(spec, stage, groups):
    """A side-input tie at its cell's non-controlling value, written at 0 or {vdd}."""
    node, value = groups[0], float(groups[1])
    instance, _, pin = node.partition("/")
    cells = [cell for kind, _, found in stage.lines if kind == "gate"
             for name, cell in [(found[0], found[2])] if name == instance]
    supplies = [float(found[1]) for kind, _, found in stage.lines if kind == "supply"
                and found[0].startswith(f"{instance}/")]
    if len(cells) != 1 or len(supplies) != 1:
        raise DeckError(f"{spec.name}: side input {node} is not a pin of one gate with a supply")
    cell, supply = cells[0], supplies[0]
    if abs(value) <= TIE_VOLTS:
        level = 0
    elif abs(value - supply) <= TIE_VOLTS:
        level = 1
    else:
        raise DeckError(f"{spec.name}: side input {node} tied at {value:g} V, not a rail")
    if cell not in SIDE_INPUTS:
        raise DeckError(f"{spec.name}: no side-input rule for {cell} ({node})")
    controlling = SIDE_INPUTS[cell]
    if controlling is not None and level == controlling:
        raise DeckError(f"{spec.name}: side input {node} of {cell} is tied at its controlling "
                        f"value {level}")
    return f"v{node_name(node)} {node_name(node)} 0 {'{vdd}' if level else '0'}"


def _stage_instances(deck):
    """Gate instances that drive the path (the first gate of each stage subckt)."""
    names = set()
    for _, _, subckt in deck.instances:
        for kind, _, groups in deck.stages[subckt].lines:
            if kind == "gate":
                names.add(groups[0])
                break
    return names


def side_ties(deck, spec):
    """(pin, level) of every side input that the exported deck ties, checked as the deck does."""
    ties = []
    for _, _, subckt in deck.instances:
        stage = deck.stages[subckt]
        for kind, _, groups in stage.lines:
            if kind == "tie":
                line = side_input(spec, stage, groups)
                ties.append((groups[0], 1 if line.endswith("{vdd}") else 0))
    return ties


def case_file(path_dir, out):
    """set_case_analysis for each side input at the level that the exported decks tie it to.

    The second timing pass reads it, so that report_dcalc with our Liberty takes the
    arcs of the side states that the strike and replay decks hold (the xor2_1 arcs
    are conditional).
    """
    lines = ["# side inputs at the levels of the exported decks; written by tripscreen.deck"]
    for name, spec in kit.screen_paths().items():
        deck = parse_exported(Path(path_dir) / name / "path.sp")
        for pin, level in side_ties(deck, spec):
            lines.append(f"set_case_analysis {level} [get_pins {pin}]")
    Path(out).write_text("\n".join(lines) + "\n")
    return len(lines) - 1


def kit_cells(subckt_file):
    """Cell definitions of an exported path.subckt, without the comment lines."""
    text = Path(subckt_file).read_text()
    cells = re.findall(r"^\.subckt\s.*?^\.ends\s*$", text, re.S | re.M)
    if not cells:
        raise DeckError(f"{subckt_file}: no cell definitions")
    return ["\n".join(line for line in cell.splitlines() if not line.startswith("*"))
            for cell in cells]


def write_screen_paths(path_dir, out, mode="lumped"):
    """screen_paths.sp: the kit cells, their fanout copies and one subcircuit per path."""
    paths = kit.screen_paths()
    cells = {}
    body = []
    for name, spec in paths.items():
        folder = Path(path_dir) / name
        deck = parse_exported(folder / "path.sp")
        for cell in kit_cells(folder / "path.subckt"):
            cells[cell.split()[1]] = cell
        loads = read_loads(folder / "loads.csv") if mode != "open" else None
        body += [f"* {name}", *path_subckt(deck, spec, loads, mode,
                                           cell_ports(folder / "path.subckt")), ""]
    used = {line.split()[-1] for line in body if line.startswith("x")}
    for cell_name in list(cells):
        if cell_name + FANOUT_SUFFIX in used:
            cells[cell_name + FANOUT_SUFFIX] = cells[cell_name].replace(
                f".subckt {cell_name} ", f".subckt {cell_name}{FANOUT_SUFFIX} ", 1)
    # one cell holding every path, which is what signoff's [[cell]] names
    ports = [f"{name}_{port}" for name in paths for port in ("in", "out", "struck")]
    body.append(".subckt screen_paths " + " ".join(ports))
    for name in paths:
        body.append(f"x{name} {name}_in {name}_out {name}_struck {name}")
    body.append(".ends")

    text = ["* trip-screen screen paths, generated by tripscreen.deck from the exported decks", ""]
    text += [cells[name] + "\n" for name in sorted(cells)]
    Path(out).write_text("\n".join(text + body) + "\n")
    return sorted(paths)


# run decks

def render(template, **values):
    text = (TEMPLATES / template).read_text()
    try:
        return Template(text).substitute(values)
    except KeyError as missing:
        raise DeckError(f"template {template} needs {missing}") from None


def model_header(corner, signoff=False, vdd=None, temp=None):
    """Our corner set-up, or signoff's header, which sets .temp and vdd itself."""
    if signoff:
        if vdd is not None or temp is not None:
            raise DeckError("signoff's header sets the supply and temperature itself")
        header = os.environ.get("SIGNOFF_HEADER")
        if not header or not Path(header).is_file():
            raise DeckError(f"SIGNOFF_HEADER names no file ({header!r})")
        return f'.include "{header}"'
    vdd = corner.vdd if vdd is None else vdd
    temp = corner.temp if temp is None else temp
    return f"{corner.lib_line()}\n.temp {temp:.6g}\n.param vdd={vdd:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.deck")
    parser.add_argument("--paths", required=True, help="build/paths/CORNER")
    parser.add_argument("--out", required=True)
    parser.add_argument("--case", action="store_true",
                        help="write set_case_analysis of the side inputs instead of the netlist")
    parser.add_argument("--second-level", choices=SECOND_LEVELS, default="lumped",
                        help="what loads each load gate: its loads.csv row as one capacitor, "
                        "its real gates and wire, or nothing as exported")
    args = parser.parse_args(argv)
    if args.case:
        count = case_file(args.paths, args.out)
        print(f"{args.out}: {count} side inputs")
        return
    try:
        names = write_screen_paths(args.paths, args.out, args.second_level)
    except DeckError as error:
        raise SystemExit(f"error: {error}") from None
    print(f"{args.out}: {', '.join(names)}, second level {args.second_level}")



def strike_lines(transistor, expression):
    """NMOS: charge leaves a node at 1. PMOS: charge enters a node at 0."""
    if transistor == "nmos":
        return f"bstrike struck sense i={expression}\nvsense sense 0 0"
    if transistor == "pmos":
        return f"vsense 0 sense 0\nbstrike sense struck i={expression}"
    raise DeckError(f"struck transistor must be nmos or pmos, not '{transistor}'")


def level_deck(path, corner, netlist, input_level, signoff=False):
    return render("level.sp", path=path, corner=corner.name, header=model_header(corner, signoff),
                  netlist=netlist, input_level=f"{input_level:g}", end_load=f"{END_LOAD:g}")


def split_charge(pulse, start):
    """The pulse expression's leading factor, and the expression with {CHARGE_PARAM} in its place.

    The factor is the charge for the double exponential and 2Q / (tau sqrt(pi)) for the
    other shape. We check that no other number depends on the charge, so that a session
    which alters the parameter runs the circuit of the fresh deck of that charge.
    """
    parts = []
    for charge in (pulse.charge, 2 * pulse.charge):
        expression = dataclasses.replace(pulse, charge=charge).expression(start)
        guard, _, body = expression.partition(" ? ")
        match = re.match(rf"({_NUMBER})([*/].*)$", body)
        if not match:
            raise DeckError(f"strike expression has no leading factor: {expression}")
        parts.append((match.group(1), f"{guard} ? {{{CHARGE_PARAM}}}{match.group(2)}"))
    if parts[0][1] != parts[1][1] or parts[0][0] == parts[1][0]:
        raise DeckError(f"the charge of a {pulse.shape} pulse is not its leading factor alone")
    return parts[0]


def strike_deck(path, corner, netlist, pulse, transistor, input_level, output_high,
                path_delay, signoff=False, vdd=None, temp=None, end_load=END_LOAD,
                alters=(), readbacks=(), charge_param=False):
    """A strike run deck; with charge_param the charge is a .param that a session alters."""
    start = STRIKE_START
    stop = start + 10 * pulse.tau_fall + 4 * path_delay
    max_step = pulse.tau_rise / 5
    if charge_param:
        factor, expression = split_charge(pulse, start)
        strike = f".param {CHARGE_PARAM}={factor}\n" + strike_lines(transistor, expression)
    else:
        strike = strike_lines(transistor, pulse.expression(start))
    return render(
        "strike.sp", path=path, corner=corner.name, shape=pulse.shape, transistor=transistor,
        charge_fc=f"{pulse.charge * 1e15:.4f}",
        header=model_header(corner, signoff, vdd, temp), netlist=netlist,
        input_level=f"{input_level:.6g}", end_load=f"{end_load:.6e}",
        strike=strike,
        alters="\n".join(alters), readbacks="\n".join(readbacks),
        step=f"{max_step:.4e}", stop=f"{stop:.4e}", max_step=f"{max_step:.4e}",
        extreme="min" if output_high else "max", start=f"{start:.4e}",
        before=f"{start / 2:.4e}")


if __name__ == "__main__":
    main()
