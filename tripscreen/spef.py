"""Wire parasitics per net, written as a SPEF star for OpenSTA."""

import argparse
import re
from dataclasses import dataclass
from pathlib import Path

ROUTE_LENGTH_UM = 10.0
ROUTE_LAYER = "Metal1"


class SpefError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class Netlist:
    module: str
    ports: dict
    instances: tuple

    def nets(self):
        """Net name to list of (instance, pin) or (None, port)."""
        nets = {}
        for port in self.ports:
            nets.setdefault(port, []).append((None, port))
        for instance in self.instances:
            for pin, net in instance.pins.items():
                nets.setdefault(net, []).append((instance.name, pin))
        return nets


# technology LEF

def _lef_blocks(text, keyword):
    # the name stands alone on its line, which keeps out property lines
    # such as MACRO CatenaDesignType STRING ;
    pattern = re.compile(rf"^[ \t]*{keyword}[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$",
                         re.S | re.M)
    return {match.group(1): match.group(2) for match in pattern.finditer(text)}


def _lef_number(block, pattern, what):
    match = re.search(pattern, block, re.M)
    if not match:
        raise SpefError(f"technology LEF has no {what}")
    return float(match.group(1))


def _route_layer(tech_lef, layer):
    layers = _lef_blocks(Path(tech_lef).read_text(), "LAYER")
    if layer not in layers:
        raise SpefError(f"technology LEF has no layer {layer}")
    block = layers[layer]
    width = _lef_number(block, r"^\s*WIDTH\s+([0-9.eE+-]+)\s*;", f"{layer} WIDTH")
    return block, width


def wire_capacitance(tech_lef, layer=ROUTE_LAYER, length_um=ROUTE_LENGTH_UM):
    """Area plus edge capacitance of a minimum-width route, in fF."""
    block, width = _route_layer(tech_lef, layer)
    area = _lef_number(block, r"CAPACITANCE\s+CPERSQDIST\s+([0-9.eE+-]+)", f"{layer} CPERSQDIST")
    edge = _lef_number(block, r"EDGECAPACITANCE\s+([0-9.eE+-]+)", f"{layer} EDGECAPACITANCE")
    picofarad = length_um * width * area + 2.0 * length_um * edge
    return picofarad * 1e3


def wire_resistance(tech_lef, layer=ROUTE_LAYER, length_um=ROUTE_LENGTH_UM):
    """Sheet resistance times the squares of a minimum-width route, in ohm."""
    block, width = _route_layer(tech_lef, layer)
    sheet = _lef_number(block, r"RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)", f"{layer} RPERSQ")
    return sheet * length_um / width


def pin_directions(cell_lef):
    """Cell name to {pin: 'I' or 'O'} from the cell LEF."""
    directions = {}
    for cell, block in _lef_blocks(Path(cell_lef).read_text(), "MACRO").items():
        pins = {}
        for pin, body in _lef_blocks(block, "PIN").items():
            match = re.search(r"DIRECTION\s+(INPUT|OUTPUT|INOUT)", body)
            if match:
                pins[pin] = {"INPUT": "I", "OUTPUT": "O", "INOUT": "B"}[match.group(1)]
        directions[cell] = pins
    return directions


# structural Verilog from Yosys

_PORT = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([A-Za-z_]\w*)\s*;")
_INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\((.*?)\);", re.S | re.M)
_PIN = re.compile(r"\.([A-Za-z_]\w*)\s*\(\s*([^()]*?)\s*\)")


def read_netlist(path):
    text = Path(path).read_text()
    modules = re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", text, re.S | re.M)
    if len(modules) != 1:
        raise SpefError(f"{path}: expected one flat module, found {len(modules)}")
    module, body = modules[0]
    ports = {}
    for line in body.splitlines():
        match = _PORT.match(line)
        if match:
            if match.group(2) is not None:
                raise SpefError(f"{path}: bus port {match.group(4)} is not supported")
            ports[match.group(4)] = {"input": "I", "output": "O", "inout": "B"}[match.group(1)]
    instances = []
    for match in _INSTANCE.finditer(body):
        cell, name, connections = match.groups()
        if cell in ("module", "wire", "input", "output", "assign"):
            continue
        pins = {}
        for pin, net in _PIN.findall(connections):
            if not net:
                continue
            if not re.fullmatch(r"[A-Za-z_]\w*(\[\d+\])?", net):
                raise SpefError(f"{path}: {name}.{pin} is tied to '{net}', not a net")
            pins[pin] = net
        instances.append(Instance(name, cell, pins))
    if re.search(r"^\s*assign\s", body, re.M):
        raise SpefError(f"{path}: assign statements are not supported")
    return Netlist(module, ports, tuple(instances))


# SPEF

def write_spef(netlist, directions, capacitance_ff, resistance_ohm, path):
    """Every net as a star: its capacitance at the driver, one resistor to each load pin.

    OpenSTA counts a net whose *RES does not reach every pin as partially annotated,
    and report_dcalc then drops its wire capacitance, so every pin gets a branch.
    """
    if not resistance_ohm > 0:
        raise SpefError(f"wire resistance must be positive, not {resistance_ohm}")
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{netlist.module}"',
        '*DATE "none"',
        '*VENDOR "trip-screen"',
        '*PROGRAM "tripscreen.spef"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
        "*PORTS",
    ]
    lines += [f"{port} {direction}" for port, direction in netlist.ports.items()]
    cells = {instance.name: instance.cell for instance in netlist.instances}
    for net, connections in sorted(netlist.nets().items()):
        lines += ["", f"*D_NET {net} {capacitance_ff:.6f}", "*CONN"]
        driver, ports, pins = None, [], []
        for instance, pin in connections:
            if instance is None:
                lines.append(f"*P {pin} {netlist.ports[pin]}")
                ports.append(pin)
                continue
            cell = cells[instance]
            if cell not in directions or pin not in directions[cell]:
                raise SpefError(f"cell LEF has no direction for {cell}/{pin}")
            lines.append(f"*I {instance}:{pin} {directions[cell][pin]}")
            if directions[cell][pin] == "O":
                if driver is not None:
                    raise SpefError(f"net {net} has two drivers, {driver} and {instance}:{pin}")
                driver = f"{instance}:{pin}"
            else:
                pins.append(f"{instance}:{pin}")

        # an input port drives its net, an output port is one more load
        inputs = [port for port in ports if netlist.ports[port] == "I"]
        loads = pins + [port for port in ports if netlist.ports[port] != "I"]
        if driver is None and inputs:
            driver = inputs[0]
            loads += inputs[1:]
        elif inputs:
            raise SpefError(f"net {net} is driven by {driver} and by input port {inputs[0]}")
        if driver is None:
            raise SpefError(f"net {net} has neither a driver nor a port")

        # an open output (a second-level fanout gate) has a capacitance and no branch
        lines += ["*CAP", f"1 {driver} {capacitance_ff:.6f}"]
        if loads:
            lines.append("*RES")
            lines += [f"{number} {driver} {load} {resistance_ohm:.6f}"
                      for number, load in enumerate(loads, start=1)]
        lines.append("*END")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.spef")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--tech-lef", required=True)
    parser.add_argument("--cell-lef", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        capacitance = wire_capacitance(args.tech_lef)
        resistance = wire_resistance(args.tech_lef)
        write_spef(read_netlist(args.netlist), pin_directions(args.cell_lef), capacitance,
                   resistance, args.out)
    except SpefError as error:
        raise SystemExit(f"error: {error}") from None
    print(f"{args.out}: {capacitance:.4f} fF and {resistance:.4f} ohm per branch "
          f"({ROUTE_LENGTH_UM:g} um of {ROUTE_LAYER})")


if __name__ == "__main__":
    main()
