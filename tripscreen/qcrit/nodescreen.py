"""The folded Plackett-Burman screen of a pad node and an HBT node, each with its column map."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import deck, kit, ngspice, pool
from . import design_matrix, effects, factors, hbt, pads, probe, qcrit, screen, study
from .benches import BenchError, read_rows, replay_pair, write_rows
from .benches import search as bench_search

DATA = Path(__file__).resolve().parent / "data"
BUILD = Path("build")
NODES = ("pad", "hbt")
MAP_FIELDS = ["column", "parameter", "targets", "setting", "reason"]
# CI runs this trial of each node with its replay; make study runs all 32
CI_TRIAL = "t01"
# the row of signoff/pending that holds each node's screen while it is not reported
PENDING_ROWS = {"pad": "brief:later:io:screen", "hbt": "brief:later:hbt:screen"}
PENDING = Path("signoff/pending")

# kit devices that a column may act on, and what it may set on each kind of element
KIT_DEVICES = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos",
               "sg13_hv_pmos": "mos", "npn13g2": "npn", "rppd": "rppd"}
SETTINGS = {
    "mos": ("l", "w", "z1", "z2", "delvto", "drain"),
    "npn": ("nx",),
    "rppd": ("l",),
    "vsource": ("dc",),
    "isource": ("dc",),
    "capacitor": ("capacitance",),
    "circuit": ("temp",),
    "strike": ("shape", "tau_rise", "tau_fall"),
}
SPECIAL_TARGETS = {"circuit": "circuit", "strike": "strike"}
# the columns whose meaning the search itself applies (factors.pulse, the struck state), so a
# map may give them no other target
FIXED = {"J": ("strike", "shape"), "K": ("circuit", "temp"), "L": ("strike", "tau_rise"),
         "M": ("strike", "tau_fall")}
# the kit's wrapper defaults for the diffusion lengths (sg13g2_moslv_mod.lib and
# sg13g2_moshv_mod.lib give the same two values)
BASE_Z = {"z1": factors.BASE_Z1, "z2": factors.BASE_Z2}
# the substrate resistor of the kit's npn13G2 subcircuit, Rsub = 300 + 100 Nx ohm
# (sg13g2_hbt_mod.lib), read back as the one instance value that follows Nx
RSUB_OHM = (300.0, 100.0)
# a solved rppd length must read within this share of its target resistance
LOAD_TOLERANCE = 5e-4
# the resistance shares that a column's two levels ask of a load, with the base between them
LOAD_SHARES = (1 - factors.STEP, 1.0, 1 + factors.STEP)
LOAD_POINTS = ("low", "base", "high")

TRIAL_FIELDS = ["trial", *factors.COLUMNS, "node", "shape", "result", "qcrit_fc", "low_fc",
                "high_fc", "runs", "charge_reached_fc", "extreme_v", "below_flipped",
                "above_flipped", "replay_miss", "charge_error_pct", "seconds"]
REPLAY_FIELDS = ["trial", "side", "qcrit_fc", "charge_fc", "flipped", "injected_fc",
                 "charge_error_pct", "miss"]
ANALYSIS = ("effects.csv", "lenth.csv", "normal.png", "refused.txt")
PROBE_FIELDS = ["trial", "charge_fc", "vector", "rest_v", "extreme_v", "extreme_ps",
                "past_half_ps", "flipped"]


class NodeScreenError(BenchError):
    pass


# the column map

@dataclass(frozen=True)
class MapRow:
    column: str
    parameter: str
    targets: tuple
    setting: tuple
    reason: str

    @property
    def empty(self):
        return not self.parameter


def read_map(path):
    """The fifteen rows of a column map, by column letter, checked for form only."""
    path = Path(path)
    rows = read_rows(path, MAP_FIELDS)
    found = {}
    for number, row in enumerate(rows, start=2):
        where = f"{path}:{number}"
        if any(row.get(name) is None for name in MAP_FIELDS):
            raise NodeScreenError(f"{where}: needs {len(MAP_FIELDS)} fields")
        letter = row["column"].strip()
        if letter not in factors.COLUMNS:
            raise NodeScreenError(f"{where}: no column '{letter}' in the design")
        if letter in found:
            raise NodeScreenError(f"{where}: column {letter} is mapped twice")
        item = MapRow(letter, row["parameter"].strip(), tuple(row["targets"].split()),
                      tuple(row["setting"].lower().split()), row["reason"].strip())
        if item.empty:
            if item.targets or item.setting:
                raise NodeScreenError(f"{where}: column {letter} has no parameter but names "
                                      "targets or a setting")
            if not item.reason:
                raise NodeScreenError(f"{where}: empty column {letter} needs its reason")
        elif not (item.targets and item.setting):
            raise NodeScreenError(f"{where}: column {letter} ({item.parameter}) needs targets "
                                  "and a setting")
        found[letter] = item
    missing = [letter for letter in factors.COLUMNS if letter not in found]
    if missing:
        raise NodeScreenError(f"{path}: no row for column {', '.join(missing)}")
    for letter, (target, setting) in FIXED.items():
        row = found[letter]
        if row.empty and letter in "JLM":
            raise NodeScreenError(f"{path}: column {letter} must set {setting} on the {target}")
        if not row.empty and (row.targets, row.setting) != ((target,), (setting,)):
            raise NodeScreenError(f"{path}: column {letter} ({row.parameter}) must set only "
                                  f"{setting} on the {target}, as the search's pulse and "
                                  "temperature follow it")
    for letter, row in found.items():
        if letter not in FIXED and set(row.targets) & set(SPECIAL_TARGETS):
            raise NodeScreenError(f"{path}: column {letter} names the "
                                  f"{' and '.join(set(row.targets) & set(SPECIAL_TARGETS))}, "
                                  "which only columns J, K, L and M set")
    if not found["N"].empty and found["N"].setting != ("drain",):
        raise NodeScreenError(f"{path}: column N picks the struck transistor by its drain only")
    return found


# the bench's circuit, as far as the map needs it

@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    model: str
    params: tuple
    tokens: tuple

    def param(self, key):
        return dict(self.params).get(key)


def logical_lines(text):
    """Lines with their continuations joined, comments and the .control block dropped."""
    lines, inside = [], False
    for raw in text.splitlines():
        stripped = raw.strip()
        low = stripped.lower()
        if low.startswith(".control"):
            inside = True
            continue
        if low.startswith(".endc"):
            inside = False
            continue
        if inside or not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def element(line, subckts):
    tokens = line.split()
    first = tokens[0][0].lower()
    plain = [token for token in tokens[1:] if "=" not in token]
    params = tuple((key.lower(), value) for key, _, value in
                   (token.partition("=") for token in tokens[1:] if "=" in token))
    if first == "x":
        model = plain[-1].lower()
        kind = KIT_DEVICES.get(model, "instance" if model in subckts else "other")
        return Element(tokens[0].lower(), kind, tuple(node.lower() for node in plain[:-1]),
                       model, params, tuple(tokens))
    kinds = {"v": "vsource", "i": "isource", "c": "capacitor", "r": "resistor", "b": "source"}
    return Element(tokens[0].lower(), kinds.get(first, "other"),
                   tuple(node.lower() for node in plain[:2]), "", params, tuple(tokens))


class Circuit:
    """The top level of a bench deck and the subcircuits of its netlist."""

    def __init__(self, top_text, netlist_text):
        names = {line.split()[1].lower() for line in logical_lines(netlist_text)
                 if line.lower().startswith(".subckt")}
        self.subckts, current = {}, None
        for line in logical_lines(netlist_text):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                self.subckts[current] = {"ports": [word.lower() for word in words[2:]
                                                   if "=" not in word], "elements": {}}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                item = element(line, names)
                self.subckts[current]["elements"][item.name] = item
        self.top = {}
        for line in logical_lines(top_text):
            if not line.startswith("."):
                item = element(line, names)
                self.top[item.name] = item
        self.placed = {}
        for item in self.top.values():
            if item.kind == "instance":
                self._walk(item.name, item.model, 0)

    def _walk(self, path, subckt, depth):
        if depth > 12:
            raise NodeScreenError(f"{path}: subcircuits nest too deep")
        for item in self.subckts[subckt]["elements"].values():
            self.placed.setdefault((subckt, item.name), []).append(f"{path}.{item.name}")
            if item.kind == "instance":
                self._walk(f"{path}.{item.name}", item.model, depth + 1)

    def resolve(self, target):
        """The element a target names and the flat names it is placed under in the bench."""
        if target in SPECIAL_TARGETS:
            return SPECIAL_TARGETS[target], None, [target]
        subckt, slash, name = target.lower().rpartition("/")
        if not slash:
            if name not in self.top:
                raise NodeScreenError(f"the bench has no element {target}")
            return self.top[name].kind, self.top[name], [name]
        if subckt not in self.subckts:
            raise NodeScreenError(f"{target}: the netlist has no subcircuit {subckt}")
        item = self.subckts[subckt]["elements"].get(name)
        if item is None:
            raise NodeScreenError(f"{target}: no element {name} in subcircuit {subckt}")
        placed = self.placed.get((subckt, name), [])
        if not placed:
            raise NodeScreenError(f"{target}: subcircuit {subckt} is not placed in the bench")
        return item.kind, item, placed


def check_map(columns, circuit, struck_net=None, bench_sets=()):
    """Every target must be an element of the bench whose kind takes the setting; a source or
    capacitor at the top level must be one that the bench sets from the levels; a struck
    transistor column must name devices whose drain is the struck net. Returns the placed
    elements of every column as (column, target, kind, element, placed names, setting)."""
    found = []
    for letter in factors.COLUMNS:
        row = columns[letter]
        if row.empty:
            continue
        for target in row.targets:
            kind, item, placed = circuit.resolve(target)
            allowed = SETTINGS.get(kind, ())
            unknown = [word for word in row.setting if word not in allowed]
            if unknown:
                raise NodeScreenError(f"column {letter}: {target} is a {kind} element, which "
                                      f"has no {' '.join(unknown)} that the screen sets "
                                      f"(it sets {', '.join(allowed) or 'nothing'} on it)")
            if "/" not in target and target not in SPECIAL_TARGETS \
                    and target.lower() not in bench_sets:
                raise NodeScreenError(f"column {letter}: the bench sets no level on {target}")
            # a netlist may list either diffusion first, so the struck one is either
            if "drain" in row.setting:
                if struck_net is None or struck_net.lower() not in (item.nodes[0], item.nodes[2]):
                    raise NodeScreenError(f"column {letter}: neither diffusion of {target} "
                                          f"({item.nodes[0]}, {item.nodes[2]}) is the struck "
                                          f"net {struck_net}")
            if len({"z1", "z2"} & set(row.setting)) == 1:
                raise NodeScreenError(f"column {letter}: z1 and z2 are set together, as the "
                                      "diffusion length")
            found.append((letter, target, kind, item, placed, row.setting))
    return found


def multiplier(columns, levels, target, setting):
    """The product of 1 + 0.1 level over every column that scales this setting of target."""
    value = 1.0
    for letter in factors.COLUMNS:
        row = columns[letter]
        if not row.empty and target in row.targets and setting in row.setting:
            value *= factors.scale(levels, letter)
    return value


def temperature(columns, levels, base_celsius):
    """Temperature is scaled in kelvin, by the column that sets it."""
    return (base_celsius + factors.KELVIN) * multiplier(columns, levels, "circuit", "temp") \
        - factors.KELVIN


def delvto_shift(columns, levels, target, model, vth):
    shift = 0.0
    for letter in factors.COLUMNS:
        row = columns[letter]
        if not row.empty and target in row.targets and "delvto" in row.setting:
            kind = "nmos" if "nmos" in model else "pmos"
            if kind not in (vth or {}):
                raise NodeScreenError(f"column {letter} needs the measured vth of {model}")
            shift += factors.STEP * levels[letter] * vth[kind]
    return shift


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number, whose letters after the scale factor are a unit and ignored
    (0.45um is 0.45e-6, 0.6m is 0.6e-3, 2meg is 2e6)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip(), re.I)
    if not match:
        raise NodeScreenError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SCALE.get((match.group(2) or "").lower(), 1.0)


def base_value(item, key, default=None):
    text = item.param(key)
    if text is None:
        if default is None:
            raise NodeScreenError(f"{item.name} gives no {key}")
        return default
    return spice_number(text)


def inner_name(item):
    """The PSP instance inside the kit's MOS wrapper, as ngspice names it."""
    return f"n{item.model}"


def trial_netlist(text, columns, levels, circuit, loads=None):
    """The netlist with every subcircuit element that a column scales rewritten; an rppd
    length comes from the solved load lengths."""
    edits = {}
    for letter in factors.COLUMNS:
        row = columns[letter]
        for target in () if row.empty else row.targets:
            if "/" in target:
                edits.setdefault(tuple(target.lower().split("/")), set()).update(row.setting)
    lines = text.splitlines()
    current = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            continue
        if words[0].lower() == ".ends":
            current = None
            continue
        key = (current, words[0].lower())
        if key not in edits:
            continue
        target = "/".join(key)
        spelled = next(name for name in _targets(columns) if name.lower() == target)
        item = circuit.subckts[current]["elements"][key[1]]
        changes = {}
        settings = edits.pop(key)
        if item.kind == "mos":
            if base_value(item, "ng", 1.0) != 1:
                raise NodeScreenError(f"{target}: ng other than 1 is not handled")
            for name in ("l", "w"):
                if name in settings:
                    changes[name] = factors.spice(base_value(item, name)
                                                  * multiplier(columns, levels, spelled, name))
            if settings & {"z1", "z2"}:
                for name in factors.DIFFUSION:
                    changes[name] = "0"
                for name in ("z1", "z2"):
                    changes[name] = factors.spice(base_value(item, name, BASE_Z[name])
                                                  * multiplier(columns, levels, spelled, name))
        elif item.kind == "npn":
            changes["Nx"] = f"{base_value(item, 'nx', 1.0) * multiplier(columns, levels, spelled, 'nx'):.6g}"
        elif item.kind == "rppd":
            changes["l"] = factors.spice(solved(loads).length(
                multiplier(columns, levels, spelled, "l")))
        elif item.kind == "isource":
            tokens = line.split()
            value = spice_number(tokens[3]) * multiplier(columns, levels, spelled, "dc")
            lines[index] = " ".join(tokens[:3] + [factors.spice(value)] + tokens[4:])
            continue
        lines[index] = _set_params(line, changes)
    if edits:
        raise NodeScreenError(f"no line for {', '.join('/'.join(key) for key in edits)}")
    return "\n".join(lines) + "\n"


def _targets(columns):
    return [target for row in columns.values() for target in row.targets]


def _set_params(line, changes):
    tokens = line.split()
    lowered = {key.lower(): value for key, value in changes.items()}
    seen = set()
    for index, token in enumerate(tokens):
        key = token.partition("=")[0].lower()
        if "=" in token and key in lowered:
            tokens[index] = f"{token.partition('=')[0]}={lowered[key]}"
            seen.add(key)
    tokens += [f"{key}={value}" for key, value in changes.items() if key.lower() not in seen]
    return " ".join(tokens)


def readbacks(found, columns, levels, vth, top_values, loads=None):
    """What every column set, as ngspice vectors with the value each must hold; the values
    come from the unchanged netlist, the levels and the solved load lengths. found is what
    check_map returned."""
    checks = []

    def add(vector, expected, what):
        checks.append(factors.Readback(f"rb{len(checks) + 1}", vector, expected, what))

    for letter, target, kind, item, placed, setting in found:
        for flat in placed:
            if kind == "mos":
                vector = f"@n.{flat}.{inner_name(item)}"
                width = base_value(item, "w") * multiplier(columns, levels, target, "w")
                for name in setting:
                    if name in ("l", "w"):
                        add(f"{vector}[{name}]", base_value(item, name)
                            * multiplier(columns, levels, target, name), f"{flat} {name} ({letter})")
                    elif name == "z1":
                        area, perimeter = factors.diffusion(
                            width, base_value(item, "z1", BASE_Z["z1"])
                            * multiplier(columns, levels, target, "z1"))
                        for key, value in (("as", area), ("ad", area), ("ps", perimeter),
                                           ("pd", perimeter)):
                            add(f"{vector}[{key}]", value, f"{flat} {key} ({letter})")
                    elif name == "delvto":
                        add(f"{vector}[delvto]", delvto_shift(columns, levels, target,
                                                              item.model, vth),
                            f"{flat} delvto ({letter})")
            elif kind == "npn":
                nx = base_value(item, "nx", 1.0) * multiplier(columns, levels, target, "nx")
                add(f"@r.{flat}.rsub[resistance]", RSUB_OHM[0] + RSUB_OHM[1] * nx,
                    f"{flat} Nx through Rsub ({letter})")
            elif kind == "rppd":
                share = multiplier(columns, levels, target, "l")
                add(f"@n.{flat}.nr1[l]", solved(loads).length(share), f"{flat} l ({letter})")
                # r_dc after a transient holds the load's own last bias and the trial's
                # temperature, so we read back r0, the zero-bias body resistance that the
                # instance derives from l, w and the sheet resistance alone, against the
                # solve's own run at the same length
                add(f"@n.{flat}.nr1[r0]", solved(loads).body(share), f"{flat} r0 ({letter})")
            elif kind == "isource" and "/" in target:
                add(f"@i.{flat}[dc]", spice_number(item.tokens[3])
                    * multiplier(columns, levels, target, "dc"), f"{flat} dc ({letter})")
            elif kind in ("vsource", "isource"):
                add(f"@{flat}[dc]", top_values[flat], f"{flat} dc ({letter})")
            elif kind == "capacitor":
                add(f"@{flat}[capacitance]", top_values[flat], f"{flat} capacitance ({letter})")
    # one read-back per vector, the first column that named it
    unique, seen = [], set()
    for check in checks:
        if check.vector not in seen:
            seen.add(check.vector)
            unique.append(factors.Readback(f"rb{len(unique) + 1}", check.vector, check.expected,
                                           check.what))
    return unique


def alter_lines(columns, levels, circuit, vth):
    lines = []
    for letter in factors.COLUMNS:
        row = columns[letter]
        if row.empty or "delvto" not in row.setting:
            continue
        for target in row.targets:
            _, item, placed = circuit.resolve(target)
            for flat in placed:
                shift = delvto_shift(columns, levels, target, item.model, vth)
                line = f"alter @n.{flat}.{inner_name(item)}[delvto]={factors.spice(shift)}"
                if line not in lines:
                    lines.append(line)
    return lines


def compare_values(checks, pulse, check_peak):
    """The check that a trial's strike run hands back to the bench: every read-back, and the
    strike's peak against the pulse's own (columns J, L and M)."""
    def compare(values):
        # a NaN expected value would pass every comparison
        wrong = [f"{check.what}: nothing measured to compare with" for check in checks
                 if not math.isfinite(check.expected)]
        wrong += factors.compare(checks, values)
        if check_peak:
            peak = float(pulse.current(pulse.peak_time))
            seen = values.get("strike_peak")
            if seen is None or abs(seen - peak) > study.PEAK_TOLERANCE * peak:
                wrong.append(f"strike peak (J, L, M): {seen}, expected {peak:.4e} A")
        return [f"read-back differs: {item}" for item in wrong]
    return compare


# the load lengths

@dataclass(frozen=True)
class LoadLengths:
    """The rppd length for each share of the load's resistance in LOAD_SHARES, with what the
    kit's model reads there, as (length, r_dc, r0) at the fitted and at the solved lengths."""
    width: float
    fit: tuple
    solved: tuple

    def point(self, share):
        for value, point in zip(LOAD_SHARES, self.solved):
            if math.isclose(share, value, rel_tol=1e-9):
                return point
        raise NodeScreenError(f"no rppd length is solved for {share:g} times the load's "
                              "resistance")

    def length(self, share):
        return self.point(share)[0]

    def body(self, share):
        return self.point(share)[2]

    @classmethod
    def stand_in(cls, base_l, width):
        """Lengths in proportion and no resistance, for the map check, which runs no ngspice.
        A run with them fails its read-back."""
        return cls(width, (), tuple((share * base_l, math.nan, math.nan)
                                    for share in LOAD_SHARES))

    def summary(self):
        def table(points):
            return {"length_um": [point[0] * 1e6 for point in points],
                    "r_dc_ohm": [point[1] for point in points],
                    "r0_ohm": [point[2] for point in points]}

        return {"load_width_um": self.width * 1e6, "load_tolerance_pct": 100 * LOAD_TOLERANCE,
                "load_fit": table(self.fit), "load_solved": table(self.solved)}


def solved(loads):
    if loads is None:
        raise NodeScreenError("a column sets an rppd length, which needs the solved load "
                              "lengths")
    return loads


def load_elements(columns, circuit):
    """The rppd elements of the netlist whose length a column sets, with the column."""
    found = []
    for letter in factors.COLUMNS:
        row = columns[letter]
        if row.empty or "l" not in row.setting:
            continue
        for target in row.targets:
            subckt, _, name = target.lower().rpartition("/")
            item = circuit.subckts.get(subckt, {"elements": {}})["elements"].get(name)
            if item is not None and item.kind == "rppd":
                found.append((letter, item))
    return found


def load_geometry(found):
    """The one drawn length and width of the loads."""
    letters = sorted({letter for letter, _ in found})
    if len(letters) > 1:
        raise NodeScreenError(f"columns {' and '.join(letters)} both set rppd lengths, and the "
                              "load solve covers the two levels of one column")
    sizes = {(base_value(item, "l"), base_value(item, "w")) for _, item in found}
    if len(sizes) != 1:
        raise NodeScreenError(f"the rppd loads of column {letters[0]} differ in length or "
                              "width")
    return sizes.pop()


def printed(log, names):
    """Values that a log prints as NAME = NUMBER, each once, finite and above zero."""
    log = Path(log)
    if not log.is_file():
        raise NodeScreenError(f"{log}: no log")
    lines = log.read_text().splitlines()
    values = {}
    for name in names:
        found = [line.split("=", 1)[1].strip() for line in lines
                 if re.match(rf"\s*{re.escape(name)}\s*=", line)]
        if len(found) != 1:
            raise NodeScreenError(f"{log}: {name} is printed {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise NodeScreenError(f"{log}: {name} = {found[0]!r} is not a resistance")
        values[name] = value
    return values


def read_rppd(lengths, log):
    """(length, r_dc, r0) at the three lengths of an rppd_r.sp run."""
    values = printed(log, [f"{prefix}_{point}" for prefix in ("r", "r0")
                           for point in LOAD_POINTS])
    return tuple((length, values[f"r_{point}"], values[f"r0_{point}"])
                 for length, point in zip(lengths, LOAD_POINTS))


def affine_length(points, target):
    """The length at which the line through two (length, resistance) points reaches target."""
    (first_l, first_r), (second_l, second_r) = points
    if second_l == first_l or (second_r - first_r) / (second_l - first_l) <= 0:
        raise NodeScreenError(f"the rppd reads {first_r:.6g} ohm at {first_l:.6g} m and "
                              f"{second_r:.6g} ohm at {second_l:.6g} m, so no length can be "
                              "solved from them")
    return first_l + (target - first_r) * (second_l - first_l) / (second_r - first_r)


def solve_lengths(fit):
    """Lengths for the shares of the base resistance, from the line through the fit's outer
    two points, in the netlist's own number format."""
    low, base, high = fit
    line = ((low[0], low[1]), (high[0], high[1]))
    lengths = [base[0] if share == 1.0 else affine_length(line, share * base[1])
               for share in LOAD_SHARES]
    return [spice_number(factors.spice(length)) for length in lengths]


def check_solved(points, where):
    """Every solved length must read its share of the base resistance within LOAD_TOLERANCE."""
    base = points[LOAD_SHARES.index(1.0)][1]
    for share, (length, resistance, _) in zip(LOAD_SHARES, points):
        error = resistance / (share * base) - 1
        if abs(error) > LOAD_TOLERANCE:
            raise NodeScreenError(f"{where}: the rppd at {length * 1e6:.6g} um reads "
                                  f"{resistance:.4f} ohm, {100 * error:+.4f}% off {share:g} "
                                  f"times {base:.4f} ohm (at most "
                                  f"{100 * LOAD_TOLERANCE:g}%)")


def solve_loads(bench, columns, folder):
    """The rppd length that gives each share of the load's resistance, with 0.3 V across it at
    the bench's corner: r_dc at 0.9, 1 and 1.1 times the drawn length, the line through the
    outer two solved for each share, and a second run at the solved lengths that must hit its
    targets. None when no column sets an rppd length."""
    found = load_elements(columns, Circuit("", bench.source_text()))
    if not found:
        return None
    base_l, width = load_geometry(found)
    folder = Path(folder)
    lengths = [spice_number(factors.spice(share * base_l)) for share in LOAD_SHARES]
    fit = bench.rppd_points(lengths, width, folder / "fit")
    points = bench.rppd_points(solve_lengths(fit), width, folder / "solved")
    check_solved(points, folder / "solved")
    return LoadLengths(width, fit, points)


# the two benches

@dataclass(frozen=True)
class Trial:
    """What one trial's runs need: the levels, its corner, netlist and read-back."""
    name: str
    levels: tuple
    corner: object
    netlist: str
    alters: tuple
    checks: tuple
    extra: tuple = ()

    def level(self):
        return dict(self.levels)


class MappedBench:
    def map_path(self):
        return DATA / f"screen_columns_{self.kind}.csv"

    def rppd_points(self, lengths, width, folder):
        raise NodeScreenError(f"the {self.kind} bench has no rppd to measure")


@dataclass(frozen=True)
class PadBench(MappedBench):
    """sg13g2_IOPadIn's padres_n: N picks the struck transistor and with it the pad's level."""
    corner_name: str = "typ"
    kind: str = "pad"
    node_name: str = "padres_n"
    pad: str = "sg13g2_IOPadIn"

    def corner(self):
        return pads.pad_corner(self.corner_name)

    def node(self, levels):
        """N low: the NMOS drain of padres_n at 1 (pad at 0); N high: the PMOS drain of
        padres_n at 0 (pad at 1)."""
        state = 0 if factors.transistor(levels) == "nmos" else 1
        return pads.find_node(pads.read_nodes(), self.pad, self.node_name, state)

    def node_label(self, levels):
        node = self.node(levels)
        return f"{node.node}/{node.state}"

    def source_text(self):
        """The kit's pad netlist as the benches run it, with the stdcells it needs written in
        so that a trial can scale them."""
        text = pads.changed_netlist(pads.io_spice().read_text())
        cells = kit.cell_spice().read_text()
        return ("* trip-screen screen trial: the kit's sg13g2_io netlist as the benches run it\n"
                + text + subckt_block(cells, "sg13g2_inv_1"))

    def trial_corner(self, columns, levels):
        """VDD and IOVDD as the columns that set vvdd and viovdd scale them; the held pad
        level follows IOVDD."""
        base = self.corner()
        return pads.PadCorner(base.name, base.mos, base.diode, base.resistor,
                              base.vdd * multiplier(columns, levels, "vvdd", "dc"),
                              base.vddio * multiplier(columns, levels, "viovdd", "dc"),
                              temperature(columns, levels, base.temp))

    def top_values(self, columns, levels):
        corner = self.trial_corner(columns, levels)
        node = self.node(levels)
        return {"vvdd": corner.vdd, "viovdd": corner.vddio, "vsource": corner.vddio * node.state}

    def deck(self, columns, levels, netlist, pulse, alters=(), lines=()):
        return pads.deck_text(self.node(levels), self.trial_corner(columns, levels), pulse,
                              netlist, alters=alters, readbacks=lines)

    def struck_net(self, levels):
        return self.node(levels).net.split(".")[-1]

    def measure_vth(self, folder):
        corner = self.corner()
        values = ngspice.run(deck.render("vth_hv.sp", corner=corner.name,
                                         header=pads.header(corner)), folder, "vth")
        vth = {}
        for model in ("nmos", "pmos"):
            value = values.get(f"vth_{model}")
            if value is None or not 0.1 < value < corner.vddio:
                raise NodeScreenError(f"{folder}: thick-oxide {model} vth {value!r} is not in "
                                      "(0.1 V, IOVDD)")
            vth[model] = value
        return vth

    def strike(self, trial, pulse, folder, check_charge=True, lines=()):
        levels = trial.level()
        checks = list(trial.checks)
        compare = compare_values(checks, pulse, check_charge)
        return pads.strike(self.node(levels), trial.corner, pulse, trial.netlist, folder,
                           check_charge=check_charge,
                           trial=(trial.alters, factors.readback_lines(checks) + list(lines),
                                  compare))

    def threshold(self, trial):
        return trial.corner.vdd / 2

    def probe_vectors(self, levels):
        node = self.node(levels)
        return {"v(p2c)": self.threshold, f"v({node.net})": self.threshold}

    def extra(self, found, levels, values):
        return ()

    def evidence(self, folder):
        return {}


@dataclass(frozen=True)
class HbtBench(MappedBench):
    """The CML chain's first collector (q_inp), struck into the substrate."""
    corner_name: str = "typ"
    kind: str = "hbt"
    node_name: str = "q_inp"

    def corner(self):
        return hbt.hbt_corner(self.corner_name)

    def node_label(self, levels):
        return self.node_name

    def source_text(self):
        return hbt.netlist_text(hbt.CHAIN) + "\n"

    def trial_corner(self, columns, levels):
        """The supply as the columns that set vcc scale it; the inputs follow the supply."""
        base = self.corner()
        return hbt.HbtCorner(base.name, base.mos, base.hbt, base.resistor,
                             base.vdd * multiplier(columns, levels, "vcc", "dc"),
                             temperature(columns, levels, base.temp))

    def end_load(self, columns, levels):
        loads = {multiplier(columns, levels, name, "capacitance") for name in ("cendp", "cendn")}
        if len(loads) != 1:
            raise NodeScreenError("the two end loads of the chain must be scaled alike")
        return hbt.END_LOAD * loads.pop()

    def top_values(self, columns, levels):
        corner = self.trial_corner(columns, levels)
        _, _, _, (low_p, low_n) = hbt.COLLECTORS[self.node_name]
        end_load = self.end_load(columns, levels)
        return {"vcc": corner.vdd, "vinp": corner.vdd - low_p, "vinn": corner.vdd - low_n,
                "cendp": end_load, "cendn": end_load}

    def deck(self, columns, levels, netlist, pulse, alters=(), lines=()):
        return hbt.deck_text(self.node_name, self.trial_corner(columns, levels), pulse, netlist,
                             end_load=self.end_load(columns, levels), readbacks=lines)

    def struck_net(self, levels):
        return None

    def measure_vth(self, folder):
        return {}

    def strike(self, trial, pulse, folder, check_charge=True, lines=()):
        levels = trial.level()
        checks = list(trial.checks)
        compare = compare_values(checks, pulse, check_charge)
        end_load, swing = trial.extra
        return hbt.strike(self.node_name, trial.corner, pulse, trial.netlist, folder,
                          check_charge=check_charge,
                          trial=(end_load, factors.readback_lines(checks) + list(lines), compare,
                                 swing))

    def threshold(self, trial):
        return 0.0

    def probe_vectors(self, levels):
        return {"output": self.threshold, "struck": self.threshold}

    def extra(self, found, levels, values):
        """The end load and the stage swing that the trial's runs expect."""
        return values["cendp"], hbt.SWING * swing_share(found, levels)

    def evidence(self, folder):
        """npn13G2 takes le, but no element of its card reads it: the chain's operating point
        at 0.9 and 1.1 times le on the pair transistors, as the largest difference in IC."""
        text = self.source_text()
        currents = []
        for share in (0.9, 1.1):
            changed = re.sub(r"^(xq_in[pn] .* npn13G2 Nx=1)$",
                             lambda match: f"{match.group(1)} le={0.96e-6 * share:.6e}",
                             text, flags=re.M)
            if changed.count(" le=") != 2:
                raise NodeScreenError("the chain's pair transistors were not found for le")
            netlist = Path(folder) / f"chain_le_{share:g}.sp"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(changed)
            rows = hbt.operating_point(self.corner(), str(netlist.resolve()),
                                       Path(folder) / f"le_{share:g}")
            currents.append({row["transistor"]: float(row["ic_ma"]) for row in rows})
        largest = max(abs(currents[0][name] - currents[1][name]) for name in currents[0])
        return {"le_ic_difference_ma": largest}

    def rppd_points(self, lengths, width, folder):
        """(length, r_dc, r0) of an rppd at three lengths, 0.3 V across each, at the bench's
        corner."""
        low, base, high = (factors.spice(length) for length in lengths)
        ngspice.run(deck.render("rppd_r.sp", corner=self.corner_name,
                                header=hbt.header(self.corner()), width=factors.spice(width),
                                l_low=low, l_base=base, l_high=high), folder, "rppd")
        return read_rppd(lengths, Path(folder) / "rppd.log")


BENCHES = {"pad": PadBench, "hbt": HbtBench}


def subckt_block(text, name):
    """One subcircuit of a netlist, from its .subckt line to its .ends line."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n", text,
                      re.M | re.S | re.I)
    if not match:
        raise NodeScreenError(f"no subcircuit {name} in the kit's cell netlist")
    return match.group(0)


def bench_of(node, corner_name="typ"):
    if node not in BENCHES:
        raise NodeScreenError(f"unknown node '{node}' (one of {', '.join(NODES)})")
    return BENCHES[node](corner_name)


def circuit_of(bench, columns, levels, source_path):
    """The circuit that the map is checked against: a deck of the bench at these levels
    (its top level) and the trial's source netlist."""
    pulse = factors.pulse(levels, 1e-15)
    return Circuit(bench.deck(columns, levels, str(source_path), pulse),
                   Path(source_path).read_text())


def swing_share(found, levels):
    """How a trial scales the CML stage swing, tail current times load resistance: the
    product over the columns that set a current source or a load resistor's length."""
    share, seen = 1.0, set()
    for letter, _, kind, _, _, setting in found:
        if letter not in seen and (kind == "isource" or kind == "rppd" and "l" in setting):
            seen.add(letter)
            share *= factors.scale(levels, letter)
    return share


def make_trial(bench, columns, name, levels, vth, folder, loads=None):
    """The trial's own netlist and read-back, written into its folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / "source.sp"
    source.write_text(bench.source_text())
    circuit = circuit_of(bench, columns, levels, source)
    values = bench.top_values(columns, levels)
    found = check_map(columns, circuit, bench.struck_net(levels), values)
    netlist = folder / "trial_netlist.sp"
    netlist.write_text(trial_netlist(source.read_text(), columns, levels, circuit, loads))
    return Trial(name, tuple(sorted(levels.items())), bench.trial_corner(columns, levels),
                 str(netlist.resolve()), tuple(alter_lines(columns, levels, circuit, vth)),
                 tuple(readbacks(found, columns, levels, vth, values, loads)),
                 bench.extra(found, levels, values))


def check_node_map(bench, folder):
    """The map of a node checked against its circuit at the levels of every trial."""
    columns = read_map(bench.map_path())
    found = load_elements(columns, Circuit("", bench.source_text()))
    loads = LoadLengths.stand_in(*load_geometry(found)) if found else None
    for name, levels in screen.trials(design_matrix.require(design_matrix.design())):
        make_trial(bench, columns, name, levels, {"nmos": 0.5, "pmos": 0.5}, Path(folder) / name,
                   loads)
    return columns


# the searches and replays

def search_task(task, folder):
    bench, columns, name, levels, vth, loads, root = task
    began = time.perf_counter()
    trial = make_trial(bench, columns, name, levels, vth, Path(root) / name, loads)
    row = {"trial": name, **{letter: levels[letter] for letter in factors.COLUMNS},
           "node": bench.node_label(levels), "shape": factors.shape(levels)}

    def flip(charge_fc):
        return bench.strike(trial, factors.pulse(levels, charge_fc * 1e-15), folder)[0]

    try:
        result, runs = bench_search(flip)
    except qcrit.NoUpset as error:
        _, values = bench.strike(trial, factors.pulse(levels, error.charge * 1e-15), folder)
        row.update(result="no upset", qcrit_fc="", low_fc="", high_fc="", runs="",
                   charge_reached_fc=f"{error.charge:g}",
                   extreme_v=f"{values['out_extreme']:.4f}")
    else:
        row.update(result="qcrit", qcrit_fc=f"{result.qcrit:.4f}", low_fc=f"{result.low:.4f}",
                   high_fc=f"{result.high:.4f}", runs=runs, charge_reached_fc="", extreme_v="")
    row["seconds"] = f"{time.perf_counter() - began:.2f}"
    return row


def replay_task(task, folder):
    """Replays run in fresh folders of their own."""
    bench, columns, row, levels, vth, loads, root = task
    trial_folder = Path(root) / row["trial"]
    trial = make_trial(bench, columns, row["trial"], levels, vth, trial_folder, loads)

    def strike_at(side, charge_fc):
        return bench.strike(trial, factors.pulse(levels, charge_fc * 1e-15), trial_folder / side,
                            check_charge=False)

    sides = replay_pair(float(row["qcrit_fc"]), strike_at)
    for side in sides:
        del side["values"]
        side["trial"] = row["trial"]
    return {"replays": sides}


def log_warnings(logs):
    """How many logs hold a warning, and the distinct warnings without their instances."""
    count, texts = 0, set()
    for log in logs:
        found = [line for line in Path(log).read_text().splitlines() if "warning" in line.lower()]
        count += bool(found)
        texts.update(re.sub(r"^.*?(warning)", r"\1", line, flags=re.I).strip() for line in found)
    return {"replay_logs_with_warning": count, "replay_warnings": sorted(texts)}


def worst_charge_error(sides):
    """The largest charge error (%) of a set of replays."""
    if not sides:
        raise NodeScreenError("nothing was replayed")
    return max(float(side["charge_error_pct"]) for side in sides)


def replay_problems(misses, charge_error_pct):
    """Replays that missed, and a charge error beyond the specification's 1%."""
    problems = []
    if misses:
        problems.append(f"replay missed for {', '.join(misses)}, so no effects are reported")
    if charge_error_pct > 100 * study.CHARGE_TOLERANCE:
        problems.append(f"a replay injected {charge_error_pct:.3f}% off its requested charge")
    return problems


def screen_folder(node, sample=False):
    return BUILD / ("nodescreen-sample" if sample else "nodescreen") / node


def run(node, jobs, only=None, out=None, corner_name="typ"):
    """Every trial (or the one named) searched and replayed; the effects only when all 32
    have a Qcrit and no replay missed."""
    bench = bench_of(node, corner_name)
    named = screen.trials(design_matrix.require(design_matrix.design()))
    if only is not None:
        picked = [(name, levels) for name, levels in named if name == only]
        if not picked:
            raise NodeScreenError(f"no trial '{only}' (t01 to t{len(named):02d})")
        named = picked
    out = Path(out or screen_folder(node, sample=only is not None))
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    columns = read_map(bench.map_path())
    setup = BUILD / "runs" / f"{os.getpid()}-nodescreen"
    vth = bench.measure_vth(setup / "vth")
    loads = solve_loads(bench, columns, setup / "loads")
    evidence = bench.evidence(setup / "evidence") if only is None else {}

    began = time.perf_counter()
    results = pool.run(search_task, [(bench, columns, name, levels, vth, loads,
                                      str(out / "trials")) for name, levels in named], jobs,
                       label=lambda task: f"{node} {task[2]}")
    search_seconds = time.perf_counter() - began
    failed = pool.errors(results)
    if failed:
        (out / "errors.txt").write_text("\n".join(failed) + "\n")
        raise NodeScreenError(f"{len(failed)} of {len(named)} trials failed, so no effects are "
                              "reported: " + "; ".join(failed))
    levels_of = dict(named)
    upset = [row for row in results if row["result"] == "qcrit"]
    began = time.perf_counter()
    replayed = pool.run(replay_task, [(bench, columns, row, levels_of[row["trial"]], vth, loads,
                                       str(out / "replay_runs")) for row in upset], jobs,
                        label=lambda task: f"{node} replay {task[2]['trial']}")
    replay_seconds = time.perf_counter() - began
    failed = pool.errors(replayed)
    if failed:
        (out / "errors.txt").write_text("\n".join(failed) + "\n")
        raise NodeScreenError(f"{len(failed)} replays failed: " + "; ".join(failed))
    sides = [side for item in replayed for side in item["replays"]]
    write_rows(out / "replays.csv", sides, REPLAY_FIELDS)
    for row in results:
        mine = {side["side"]: side for side in sides if side["trial"] == row["trial"]}
        if mine:
            row.update(below_flipped=mine["below"]["flipped"],
                       above_flipped=mine["above"]["flipped"],
                       replay_miss=mine["below"]["miss"] + mine["above"]["miss"],
                       charge_error_pct=f"{worst_charge_error(mine.values()):.4f}")
        else:
            row.update(below_flipped="", above_flipped="", replay_miss="", charge_error_pct="")
    write_rows(out / "trials.csv", results, TRIAL_FIELDS)
    misses = [row["trial"] for row in upset if int(row["replay_miss"])]
    charge_error = worst_charge_error(sides) if sides else 0.0
    summary = {"node": node, "corner": corner_name, "jobs": jobs,
               "trials": len(results), "qcrit_trials": len(upset),
               "no_upset_trials": [row["trial"] for row in results if row["result"] != "qcrit"],
               "runs": sum(int(row["runs"]) for row in upset),
               "search_seconds": round(search_seconds, 1), "replay_runs": len(sides),
               "replay_seconds": round(replay_seconds, 1), "replay_misses": len(misses),
               "charge_error_pct": charge_error,
               **log_warnings((out / "replay_runs").glob("*/*/strike.log")),
               "vth": vth, **evidence, **(loads.summary() if loads else {})}
    problems = replay_problems(misses, charge_error)
    if problems:
        (out / "errors.txt").write_text("\n".join(problems) + "\n")
        raise NodeScreenError("; ".join(problems))
    if only is None:
        analyse(node, out)
    # written last, so that make sees a screen only once it is whole
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return out, summary


# effects, or their refusal

def read_screen(table, named):
    """Trial rows of a finished screen in design order, with their levels checked."""
    rows = read_rows(table, TRIAL_FIELDS)
    names = [name for name, _ in named]
    if [row["trial"] for row in rows] != names:
        raise NodeScreenError(f"{table}: needs trials {names[0]} to {names[-1]} in order")
    for row, (name, levels) in zip(rows, named):
        for letter, level in levels.items():
            if row[letter].strip() != str(level):
                raise NodeScreenError(f"{table}: {name} has level {row[letter]!r} in column "
                                      f"{letter}, the design has {level:+d}")
        if row["result"] not in ("qcrit", "no upset"):
            raise NodeScreenError(f"{table}: {name} has result {row['result']!r}")
        if row["result"] == "qcrit":
            try:
                value = float(row["qcrit_fc"])
            except ValueError:
                value = math.nan
            if not (math.isfinite(value) and value > 0):
                raise NodeScreenError(f"{table}: {name} has Qcrit {row['qcrit_fc']!r}")
        elif row["qcrit_fc"].strip():
            raise NodeScreenError(f"{table}: {name} ends with no upset but has a Qcrit")
    return rows


def refusal(node, rows):
    """Why a node's effects are not computed: its trials with no upset, their levels and the
    charge each reached."""
    lines = [f"{node}: {len(rows)} of {design_matrix.TRIALS} trials end with no upset, so no "
             "effects are computed from the others:"]
    for row in rows:
        levels = " ".join(f"{letter}{'+' if row[letter].strip() == '1' else '-'}"
                          for letter in factors.COLUMNS)
        lines.append(f"  {row['trial']} ({row['node']}, {levels}): no upset up to "
                     f"{row['charge_reached_fc']} fC, output extreme {row['extreme_v']} V")
    return "\n".join(lines)


def analyse(node, out, pending=PENDING):
    """Effects, ln(Qcrit) effects, Lenth margins, normal plot and outliers from trials.csv;
    refused when any trial ended with no upset, whose node's row on signoff/pending must then
    name those trials, and that row must be gone once every trial has a Qcrit."""
    matrix = design_matrix.require(design_matrix.design())
    named = screen.trials(matrix)
    out = Path(out)
    rows = read_screen(out / "trials.csv", named)
    for stale in ANALYSIS:
        (out / stale).unlink(missing_ok=True)
    silent = [row for row in rows if row["result"] == "no upset"]
    figure = "no upset in " + ", ".join(row["trial"] for row in silent)
    problem = kit.listing_problem(PENDING_ROWS[node], bool(silent), figure,
                                  kit.pending_rows(pending), pending)
    message = refusal(node, silent) if silent else ""
    if problem:
        raise NodeScreenError(f"{message}\n{problem}".strip())
    if silent:
        (out / "refused.txt").write_text(message + "\n")
        return {"refused": message}
    response = [float(row["qcrit_fc"]) for row in rows]
    effects.write_all(matrix, response, out, f"{node} node: normal probability plot of effects")
    median, found = effects.outliers({row["trial"]: float(row["qcrit_fc"]) for row in rows})
    return {"median_fc": median, "outliers": found}


# the outlier probe

def probe_trial(node, name, charges, out, vth=None, loads=None):
    """Waveforms of one trial at a few charges: how far and how long the struck node and the
    judged output move past their thresholds."""
    bench = bench_of(node)
    named = dict(screen.trials(design_matrix.design()))
    if name not in named:
        raise NodeScreenError(f"unknown trial '{name}' (t01 to t32)")
    if not charges or any(charge <= 0 for charge in charges):
        raise NodeScreenError("give at least one positive charge")
    levels = named[name]
    columns = read_map(bench.map_path())
    out = Path(out)
    if vth is None:
        vth = bench.measure_vth(out / "vth")
    if loads is None:
        loads = solve_loads(bench, columns, out / "loads")
    trial = make_trial(bench, columns, name, levels, vth, out / name, loads)
    vectors = bench.probe_vectors(levels)
    rows = []
    for charge in charges:
        folder = out / f"{name}_{charge:g}fC"
        waves = (folder / "waves.txt").resolve()
        folder.mkdir(parents=True, exist_ok=True)
        flipped, _ = bench.strike(trial, factors.pulse(levels, charge * 1e-15), folder,
                                  check_charge=False,
                                  lines=[f"wrdata {waves} {' '.join(vectors)}"])
        times, waveforms = probe.read_waveforms(waves, list(vectors))
        for vector, threshold in vectors.items():
            found = probe.summary(times, waveforms[vector], threshold(trial), deck.STRIKE_START,
                                  deck.STRIKE_START / 2)
            rows.append({"trial": name, "charge_fc": f"{charge:g}", "vector": vector,
                         "rest_v": f"{found['rest_v']:.4f}",
                         "extreme_v": f"{found['extreme_v']:.4f}",
                         "extreme_ps": f"{found['extreme_s'] * 1e12:.1f}",
                         "past_half_ps": f"{found['past_half_s'] * 1e12:.1f}",
                         "flipped": int(flipped)})
    return write_rows(out / f"{name}.csv", rows, PROBE_FIELDS), rows


def probe_outliers(node, folder):
    """Every trial more than five times from the median, probed at the median and at 0.2 fC
    on either side of its Qcrit."""
    folder = Path(folder)
    rows = read_screen(folder / "trials.csv", screen.trials(design_matrix.design()))
    done = folder / "probe_done.json"
    done.unlink(missing_ok=True)
    out = folder / "probe"
    shutil.rmtree(out, ignore_errors=True)
    if any(row["result"] != "qcrit" for row in rows):
        # nothing to probe once the effects are refused, which analyse recorded
        if not (folder / "refused.txt").is_file():
            raise NodeScreenError(f"{folder}: trials with no upset and no refusal recorded")
        done.write_text(json.dumps({"refused": True}) + "\n")
        return None, []
    median, found = effects.outliers({row["trial"]: float(row["qcrit_fc"]) for row in rows})
    tables = [probe_trial(node, item["trial"], probe.outlier_charges(median, item["qcrit_fc"]),
                          out)[0] for item in found]
    done.write_text(json.dumps({"median_fc": median,
                                "outliers": [item["trial"] for item in found]}) + "\n")
    return median, tables


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.qcrit.nodescreen")
    parser.add_argument("step", choices=["check", "run", "analyse", "probe"])
    parser.add_argument("--node", required=True, choices=NODES)
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--trial", help=f"run this trial only (CI runs {CI_TRIAL})")
    args = parser.parse_args(argv)
    try:
        bench = bench_of(args.node)
        if args.step == "check":
            columns = check_node_map(bench, BUILD / "runs" / f"{os.getpid()}-map" / args.node)
            for letter in factors.COLUMNS:
                row = columns[letter]
                print(f"{letter}: " + (f"empty ({row.reason})" if row.empty else
                                       f"{row.parameter}: {' '.join(row.setting)} of "
                                       f"{' '.join(row.targets)}"))
            print(f"{bench.map_path()}: checked against the {args.node} bench at all "
                  f"{design_matrix.TRIALS} trials")
            return 0
        folder = screen_folder(args.node, sample=args.trial is not None)
        if args.step == "analyse":
            found = analyse(args.node, folder)
            print(found.get("refused") or f"{folder}: effects written")
            return 0
        if args.step == "probe":
            median, tables = probe_outliers(args.node, folder)
            print(f"{args.node}: effects refused, nothing probed" if median is None else
                  f"{args.node}: {len(tables)} trials more than {effects.OUTLIER_RATIO:g} times "
                  f"from the median of {median:.4f} fC probed")
            return 0
        out, summary = run(args.node, args.jobs, only=args.trial)
        with open(out / "trials.csv", newline="") as handle:
            for row in csv.DictReader(handle):
                print(f"{args.node} {row['trial']} ({row['node']}, {row['shape']}): "
                      + (f"{row['qcrit_fc']} fC in {row['runs']} runs, replay misses "
                         f"{row['replay_miss']}" if row["result"] == "qcrit" else
                         f"no upset up to {row['charge_reached_fc']} fC"))
        print(f"{out}: {summary['trials']} trials, {summary['runs']} search runs in "
              f"{summary['search_seconds']} s and {summary['replay_runs']} replays in "
              f"{summary['replay_seconds']} s on {args.jobs} workers")
    except (BenchError, ngspice.SimulationError, deck.DeckError, kit.KitError,
            qcrit.QcritError, effects.EffectsError, factors.FactorError,
            design_matrix.DesignError, probe.ProbeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
