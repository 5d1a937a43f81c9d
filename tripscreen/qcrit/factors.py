"""The fifteen columns of the screen, applied to a built path netlist and its strike deck."""

import re
from dataclasses import dataclass

from ..deck import END_LOAD, FANOUT_SUFFIX, SECOND_PREFIX, WIRE_PREFIX
from .design_matrix import COLUMNS
from .strike import BASE_TAU_FALL, BASE_TAU_RISE, Pulse, tau_equal_width

PARAMETERS = {
    "A": "channel length",
    "B": "channel width",
    "C": "Wp/Wn",
    "D": "diffusion length",
    "E": "supply",
    "F": "threshold voltage",
    "G": "Cpi",
    "H": "end load",
    "I": "fanout",
    "J": "pulse shape",
    "K": "temperature",
    "L": "track establishment time",
    "M": "collection time",
    "N": "struck transistor",
    "O": "none",
}
NUMERIC = "ABCDEFGHIKLM"
CHOICES = {"J": {-1: "double", 1: "sqrt"}, "N": {-1: "nmos", 1: "pmos"}}
STEP = 0.1

KELVIN = 273.15
BASE_Z1 = 0.34e-6
BASE_Z2 = 0.38e-6
# smallest finger width of the kit's model wrapper
WMIN = 0.15e-6

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
# the PSP instance inside the kit's model wrapper
INNER = {"nmos": "nsg13_lv_nmos", "pmos": "nsg13_lv_pmos"}
DIFFUSION = ("as", "ad", "ps", "pd")

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class FactorError(Exception):
    pass


def levels_of(levels):
    """Complete and check a trial's levels: every numeric column and O default to base (0)."""
    unknown = sorted(set(levels) - set(COLUMNS))
    if unknown:
        raise FactorError(f"no column {', '.join(unknown)} in the factor table")
    full = {}
    for letter in COLUMNS:
        level = levels.get(letter, 0)
        allowed = (-1, 1) if letter in CHOICES else (-1, 0, 1)
        if isinstance(level, bool) or level not in allowed:
            raise FactorError(f"column {letter} ({PARAMETERS[letter]}) has no level {level!r}")
        full[letter] = int(level)
    return full


def scale(levels, letter):
    return 1.0 + STEP * levels[letter]


def shape(levels):
    return CHOICES["J"][levels["J"]]


def transistor(levels):
    return CHOICES["N"][levels["N"]]


def vdd(levels, corner):
    return corner.vdd * scale(levels, "E")


def temperature(levels, corner):
    """Temperature is scaled in kelvin, since a percentage of degrees Celsius means nothing."""
    return (corner.temp + KELVIN) * scale(levels, "K") - KELVIN


def end_load(levels):
    return END_LOAD * scale(levels, "H")


def pulse(levels, charge):
    """Strike pulse of a trial; tau follows tf at the base tr, so M keeps the two widths equal."""
    tau_fall = BASE_TAU_FALL * scale(levels, "M")
    return Pulse(shape(levels), charge, tau_rise=BASE_TAU_RISE * scale(levels, "L"),
                 tau_fall=tau_fall, tau=tau_equal_width(BASE_TAU_RISE, tau_fall))


def delvto(levels, vth, model):
    """Threshold shift of column F, from the vth that PSP reports at the corner."""
    if levels["F"] == 0:
        return 0.0
    if vth is None or model not in vth:
        raise FactorError(f"column F needs the measured vth of {model} devices")
    return STEP * levels["F"] * vth[model]


# netlist values

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text, re.I)
    if not match:
        raise FactorError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SUFFIX.get(match.group(2).lower(), 1.0)


def spice(value):
    return f"{value:.6e}"


@dataclass
class Device:
    name: str
    model: str
    params: dict


def device(line):
    """A kit device line: XNAME d g s b MODEL key=value ..."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MODELS:
        return None
    params = {}
    for token in tokens[6:]:
        key, sep, value = token.partition("=")
        if not sep:
            raise FactorError(f"device parameter without a value: {line}")
        params[key.lower()] = number(value)
    return Device(tokens[0], MODELS[tokens[5]], params)


def device_line(line, changes):
    """The device line with some parameters set; unknown keys are appended."""
    tokens = line.split()
    seen = set()
    for index, token in enumerate(tokens[6:], start=6):
        key = token.partition("=")[0].lower()
        if key in changes:
            tokens[index] = f"{key}={changes[key]}"
            seen.add(key)
    tokens += [f"{key}={value}" for key, value in changes.items() if key not in seen]
    return " ".join(tokens)


class Netlist:
    """A built screen_paths.sp, held as lines and split into its subcircuits."""

    def __init__(self, text):
        self.lines = text.splitlines()
        self.blocks = {}
        name = None
        for index, line in enumerate(self.lines):
            tokens = line.split()
            if tokens[:1] == [".subckt"] and len(tokens) > 1:
                if name is not None:
                    raise FactorError(f"line {index + 1}: .subckt inside {name}")
                name, start, ports = tokens[1], index, tokens[2:]
            elif tokens[:1] == [".ends"]:
                if name is None:
                    raise FactorError(f"line {index + 1}: .ends outside a subckt")
                self.blocks[name] = (start, index, ports)
                name = None
        if name is not None:
            raise FactorError(f"subckt {name} has no .ends")

    def body(self, name):
        if name not in self.blocks:
            raise FactorError(f"netlist has no subckt {name}")
        start, end, _ = self.blocks[name]
        return range(start + 1, end)

    def instances(self, name):
        """(line index, instance name, subckt name) of every x line in a subckt."""
        found = []
        for index in self.body(name):
            tokens = self.lines[index].split()
            if tokens and tokens[0][0] in "xX":
                found.append((index, tokens[0], tokens[-1]))
        return found

    def devices(self, cell):
        """MOS devices of a kit cell; any other element would escape the columns, so it fails."""
        found = []
        for index in self.body(cell):
            line = self.lines[index]
            if not line.strip() or line.startswith("*"):
                continue
            item = device(line)
            if item is None:
                raise FactorError(f"{cell}: no column handles '{line}'")
            found.append((index, item))
        if not found:
            raise FactorError(f"{cell}: no MOS devices")
        return found

    def text(self):
        return "\n".join(self.lines) + "\n"


@dataclass(frozen=True)
class Placed:
    """A device as placed in the strike deck: its ngspice name and what it belongs to."""
    vector: str
    cell: str
    role: str
    device: Device


def stage_subckts(netlist, path):
    return [subckt for _, _, subckt in netlist.instances(path)]


def placed_devices(netlist, path):
    """Every MOS device under xpath, with the full name ngspice gives its PSP instance."""
    placed = []
    for _, stage, subckt in netlist.instances(path):
        for _, gate, cell in netlist.instances(subckt):
            role = "fanout" if cell.endswith(FANOUT_SUFFIX) else "path"
            for _, item in netlist.devices(cell):
                vector = f"n.xpath.{stage}.{gate}.{item.name}.{INNER[item.model]}".lower()
                placed.append(Placed(vector, cell, role, item))
    if not placed:
        raise FactorError(f"path {path} places no devices")
    return placed


def diffusion(width, z1):
    """as and ps that the kit's wrapper computes for one finger with as = 0."""
    width = max(width, WMIN)
    return width * z1, 2 * (width + z1)


def path_device_changes(item, levels):
    params = item.params
    if params.get("ng", 1) != 1:
        raise FactorError(f"{item.name}: ng={params['ng']:g} is not handled")
    changes = {}
    if levels["A"]:
        changes["l"] = spice(params["l"] * scale(levels, "A"))
    width = params["w"] * scale(levels, "B") * (scale(levels, "C") if item.model == "pmos" else 1)
    if levels["B"] or (levels["C"] and item.model == "pmos"):
        changes["w"] = spice(width)
    if levels["D"]:
        for key in DIFFUSION:
            changes[key] = "0"
        changes["z1"] = spice(BASE_Z1 * scale(levels, "D"))
        changes["z2"] = spice(BASE_Z2 * scale(levels, "D"))
    return changes


def capacitor_column(name):
    """The column that scales a capacitor of a stage subckt, or None for a fixed one.

    The lumped second level stands for gates of the fanout loads, so column I scales it
    as it scales their widths; the wire beside real second-level gates is not a path net.
    """
    name = name.lower()
    if name.startswith(SECOND_PREFIX):
        return "I"
    if name.startswith(WIRE_PREFIX):
        return None
    return "G"


def trial_netlist(text, path, levels):
    """Columns A, B, C, D, G and I applied to the cells and stage subckts of one path."""
    levels = levels_of(levels)
    netlist = Netlist(text)
    cells = set()
    for subckt in stage_subckts(netlist, path):
        for _, _, cell in netlist.instances(subckt):
            cells.add(cell)
        for index in netlist.body(subckt):
            tokens = netlist.lines[index].split()
            if tokens and tokens[0][0] in "cC":
                column = capacitor_column(tokens[0])
                if column and levels[column]:
                    value = number(tokens[3]) * scale(levels, column)
                    netlist.lines[index] = " ".join(tokens[:3] + [spice(value)])

    for cell in sorted(cells):
        for index, item in netlist.devices(cell):
            if cell.endswith(FANOUT_SUFFIX):
                changes = {"w": spice(item.params["w"] * scale(levels, "I"))} \
                    if levels["I"] else {}
            else:
                changes = path_device_changes(item, levels)
            if changes:
                netlist.lines[index] = device_line(netlist.lines[index], changes)
    return netlist.text()


# alter lines and read-back

def alters(netlist_text, path, levels, vth):
    levels = levels_of(levels)
    if levels["F"] == 0:
        return []
    return [f"alter @{item.vector}[delvto]={spice(delvto(levels, vth, item.device.model))}"
            for item in placed_devices(Netlist(netlist_text), path) if item.role == "path"]


@dataclass(frozen=True)
class Readback:
    name: str
    vector: str
    expected: float
    what: str


def readbacks(netlist_text, path, levels, corner, vth, input_high):
    """What every column set, as ngspice vectors with the value each must hold.

    The expected values come from the unchanged netlist and the levels, so a level that does
    not reach the simulator fails the run instead of passing unseen.
    """
    levels = levels_of(levels)
    netlist = Netlist(netlist_text)
    checks = []

    def add(vector, expected, what):
        checks.append(Readback(f"rb{len(checks) + 1}", vector, expected, what))

    for item in placed_devices(netlist, path):
        params = item.device.params
        if item.role == "fanout":
            add(f"@{item.vector}[w]", params["w"] * scale(levels, "I"), f"{item.vector} w (I)")
            continue
        width = params["w"] * scale(levels, "B")
        if item.device.model == "pmos":
            width *= scale(levels, "C")
        add(f"@{item.vector}[l]", params["l"] * scale(levels, "A"), f"{item.vector} l (A)")
        add(f"@{item.vector}[w]", width, f"{item.vector} w (B, C)")
        if levels["D"]:
            area, perimeter = diffusion(width, BASE_Z1 * scale(levels, "D"))
        else:
            area, perimeter = params["as"], params["ps"]
        for key, value in (("as", area), ("ad", area), ("ps", perimeter), ("pd", perimeter)):
            add(f"@{item.vector}[{key}]", value, f"{item.vector} {key} (D)")
        add(f"@{item.vector}[delvto]", delvto(levels, vth, item.device.model),
            f"{item.vector} delvto (F)")

    for _, stage, subckt in netlist.instances(path):
        for index in netlist.body(subckt):
            tokens = netlist.lines[index].split()
            if not tokens:
                continue
            if tokens[0][0] in "cC":
                column = capacitor_column(tokens[0])
                add(f"@c.xpath.{stage}.{tokens[0]}[capacitance]".lower(),
                    number(tokens[3]) * (scale(levels, column) if column else 1.0),
                    f"{stage} {tokens[0]} ({column or 'fixed'})")
            elif tokens[0][0] in "vV" and tokens[3] == "{vdd}":
                add(f"@v.xpath.{stage}.{tokens[0]}[dc]".lower(), vdd(levels, corner),
                    f"{stage} {tokens[0]} (E)")

    add("@cend[capacitance]", end_load(levels), "end load (H)")
    add("@vin[dc]", vdd(levels, corner) if input_high else 0.0, "input level (E)")
    return checks


def readback_lines(checks):
    lines = [f"let {check.name} = {check.vector}" for check in checks]
    lines += [f"print {check.name}" for check in checks]
    return lines


def compare(checks, values, relative=1e-5, absolute=1e-24):
    """Every read-back value must equal what its column set; a missing one is an error."""
    wrong = []
    for check in checks:
        if check.name not in values:
            wrong.append(f"{check.what}: not printed")
            continue
        seen = values[check.name]
        if abs(seen - check.expected) > max(relative * abs(check.expected), absolute):
            wrong.append(f"{check.what}: {seen:.6e}, expected {check.expected:.6e}")
    return wrong
