"""Reader of Liberty files, ours and the kit's, and the driver edge that a library carries."""

import re
from dataclasses import dataclass
from pathlib import Path

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
# input edge start in every table deck, after the operating point
EDGE_START = 0.1e-9


class LibertyError(Exception):
    pass


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None


# reading

@dataclass
class _Group:
    kind: str
    arguments: list
    attributes: dict
    lists: dict
    groups: list


_TOKEN = re.compile(r'\s+|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _liberty_tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    if "/*" in text:
        raise LibertyError(f"{path}: unterminated comment")
    text = re.sub(r"\\[ \t]*\r?\n", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"{path}: unterminated string near offset {position}")
        token = match.group(0)
        position = match.end()
        if not token.isspace():
            tokens.append(token)
    return tokens


def _parse(tokens, path):
    position = 0

    def expect(what):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{path}: file ends where {what!r} was expected")
        if tokens[position] != what:
            raise LibertyError(f"{path}: {tokens[position]!r} where {what!r} was expected")
        position += 1

    def word():
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"{path}: file ends inside a statement")
        token = tokens[position]
        if token in "(){}:;,":
            raise LibertyError(f"{path}: unexpected {token!r}")
        position += 1
        return token[1:-1] if token.startswith('"') else token

    def body(group):
        nonlocal position
        while True:
            if position >= len(tokens):
                raise LibertyError(f"{path}: group {group.kind} is not closed")
            if tokens[position] == "}":
                position += 1
                return
            statement(group)

    def statement(group):
        nonlocal position
        name = word()
        if position < len(tokens) and tokens[position] == ":":
            position += 1
            value = word()
            if position < len(tokens) and tokens[position] == ";":
                position += 1
            group.attributes[name] = value
            return
        expect("(")
        arguments = []
        while position < len(tokens) and tokens[position] != ")":
            arguments.append(word())
            if position < len(tokens) and tokens[position] == ",":
                position += 1
        expect(")")
        if position < len(tokens) and tokens[position] == "{":
            position += 1
            child = _Group(name, arguments, {}, {}, [])
            body(child)
            group.groups.append(child)
        else:
            if position < len(tokens) and tokens[position] == ";":
                position += 1
            group.lists[name] = arguments

    top = _Group("file", [], {}, {}, [])
    while position < len(tokens):
        if tokens[position] == "}":
            raise LibertyError(f"{path}: unbalanced '}}'")
        statement(top)
    return top


def _numbers(text, where):
    try:
        return [float(item) for item in text.replace("\\", " ").split(",") if item.strip()]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def _read_table(group, templates, where):
    where = f"{where} {group.kind}"
    template = templates.get(group.arguments[0] if group.arguments else "", {})
    index_1 = group.lists.get("index_1", template.get("index_1"))
    index_2 = group.lists.get("index_2", template.get("index_2"))
    if "values" not in group.lists:
        raise LibertyError(f"{where}: no values")
    rows = [_numbers(row, f"{where} values") for row in group.lists["values"]]
    if index_1 is None:
        if index_2 is not None or len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{where}: values without index_1 must be one scalar")
        return {"index_1": [], "index_2": [], "values": rows}
    first = _numbers(index_1[0], f"{where} index_1")
    if index_2 is None:
        # one-dimensional table, kept as one-entry rows along index_1
        if len(rows) != 1 or len(rows[0]) != len(first):
            raise LibertyError(f"{where}: values do not match index_1")
        return {"index_1": first, "index_2": [], "values": [[value] for value in rows[0]]}
    second = _numbers(index_2[0], f"{where} index_2")
    if len(rows) != len(first):
        raise LibertyError(f"{where}: {len(rows)} values rows for {len(first)} index_1 entries")
    for number, row in enumerate(rows, 1):
        if len(row) != len(second):
            raise LibertyError(f"{where}: values row {number} has {len(row)} entries "
                               f"for {len(second)} index_2 entries")
    return {"index_1": first, "index_2": second, "values": rows}


def _float_or_none(value, where):
    if value is None:
        return None
    try:
        return float(value)
    except ValueError:
        raise LibertyError(f"{where}: {value!r} is not a number") from None


def read_liberty_values(path):
    """Library, cell and pin values of a Liberty file, in the file's own units.

    Returns a dict with the library name, nom_voltage, nom_temperature, the
    default_max_transition, normalized_driver_waveform (None if absent) and
    cells. Every cell holds area, cell_leakage_power, leakage_power as (when,
    value) and pins; every pin holds direction, the three capacitances,
    max_capacitance, function, timing and internal_power. Tables are dicts of index_1, index_2 and values rows.
    """
    path = Path(path)
    top = _parse(_liberty_tokens(_read(path), path), path)
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(libraries) != 1:
        raise LibertyError(f"{path}: {len(libraries)} library groups")
    library = libraries[0]

    templates = {}
    for group in library.groups:
        if group.kind.endswith("_template") and group.arguments:
            templates[group.arguments[0]] = group.lists
    waveform = None
    for group in library.groups:
        if group.kind == "normalized_driver_waveform":
            waveform = _read_table(group, templates, f"{path} library")

    cells = {}
    for cell in library.groups:
        if cell.kind != "cell":
            continue
        name = cell.arguments[0] if cell.arguments else ""
        where = f"{path} cell {name}"
        leakage = [(group.attributes.get("when"),
                    _float_or_none(group.attributes.get("value"), f"{where} leakage_power"))
                   for group in cell.groups if group.kind == "leakage_power"]
        pins = {}
        for pin in cell.groups:
            if pin.kind != "pin":
                continue
            pin_where = f"{where} pin {pin.arguments[0] if pin.arguments else ''}"
            entry = {"direction": pin.attributes.get("direction"),
                     "function": pin.attributes.get("function"),
                     "timing": [], "internal_power": []}
            for field in ("capacitance", "rise_capacitance", "fall_capacitance",
                          "max_capacitance"):
                entry[field] = _float_or_none(pin.attributes.get(field), f"{pin_where} {field}")
            for group in pin.groups:
                if group.kind == "timing":
                    arc = {field: group.attributes.get(field)
                           for field in ("related_pin", "when", "sdf_cond", "timing_sense",
                                         "timing_type")}
                    for table in group.groups:
                        if table.kind in DELAY_TABLES:
                            arc[table.kind] = _read_table(table, templates, pin_where)
                    entry["timing"].append(arc)
                elif group.kind == "internal_power":
                    power = {field: group.attributes.get(field) for field in ("related_pin", "when")}
                    for table in group.groups:
                        if table.kind in POWER_TABLES:
                            power[table.kind] = _read_table(table, templates, pin_where)
                    entry["internal_power"].append(power)
            for pin_name in pin.arguments:
                pins[pin_name] = entry
        cells[name] = {
            "area": _float_or_none(cell.attributes.get("area"), f"{where} area"),
            "cell_leakage_power": _float_or_none(cell.attributes.get("cell_leakage_power"),
                                                 f"{where} cell_leakage_power"),
            "leakage_power": leakage,
            "pins": pins,
        }

    return {"library": library.arguments[0] if library.arguments else None,
            "nom_voltage": _float_or_none(library.attributes.get("nom_voltage"), "nom_voltage"),
            "nom_temperature": _float_or_none(library.attributes.get("nom_temperature"),
                                              "nom_temperature"),
            "default_max_transition": _float_or_none(
                library.attributes.get("default_max_transition"), "default_max_transition"),
            "normalized_driver_waveform": waveform,
            "cells": cells}


# the library's driver edge

def edge_source(values, corner, slew_ns, rising):
    """The library's own driver waveform, scaled to the slew, as a plain PWL."""
    wave = values["normalized_driver_waveform"]
    slews, voltages, times = wave["index_1"], wave["index_2"], wave["values"]
    shape = [time / slews[0] for time in times[0]]
    points = ["0", f"{0 if rising else corner.vdd:g}"]
    for voltage, time in zip(voltages, shape):
        level = voltage if rising else 1 - voltage
        points += [f"{EDGE_START + time * slew_ns * 1e-9:.6e}", f"{level * corner.vdd:.6g}"]
    return "pwl(" + " ".join(points) + ")"
