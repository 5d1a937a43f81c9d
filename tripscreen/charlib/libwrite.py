"""NLDM Liberty writer for the cells we characterize in ngspice."""

import itertools
import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

from ..libfile import DELAY_TABLES, POWER_TABLES, LibertyError, _read

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
NANOWATT = 1e9
DIGITS = 6

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


# data model

@dataclass(frozen=True)
class DriverWaveform:
    slews_ns: tuple
    voltages: tuple
    times_ns: tuple


@dataclass(frozen=True)
class InputPin:
    name: str
    capacitance_pf: float
    rise_capacitance_pf: float
    fall_capacitance_pf: float


@dataclass(frozen=True)
class Arc:
    related_pin: str
    timing_sense: str
    when: str | None
    sdf_cond: str | None
    cell_rise: object
    cell_fall: object
    rise_transition: object
    fall_transition: object


@dataclass(frozen=True)
class Power:
    related_pin: str
    when: str | None
    rise_power: object
    fall_power: object


@dataclass(frozen=True)
class OutputPin:
    name: str
    function: str
    arcs: tuple
    powers: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    area_um2: float
    pins: tuple
    leakage: tuple

    @property
    def cell_leakage_power(self):
        """Mean leakage over the input states, in W."""
        if not self.leakage:
            raise LibertyError(f"cell {self.name} has no leakage states")
        return sum(power for _, power in self.leakage) / len(self.leakage)


@dataclass(frozen=True)
class Library:
    name: str
    vdd: float
    temperature_c: float
    process_corner_name: str
    cells: tuple
    driver_waveform: DriverWaveform | None


# boolean expressions

def _expression_tokens(text, where):
    tokens = []
    position = 0
    while position < len(text):
        char = text[position]
        if char.isspace():
            position += 1
            continue
        match = IDENTIFIER.match(text, position)
        if match:
            tokens.append(match.group(0))
            position = match.end()
        elif char in "01!'&*|+^()":
            tokens.append(char)
            position += 1
        else:
            raise LibertyError(f"{where}: unexpected {char!r} in {text!r}")
    return tokens


def expression_pins(text, where):
    """Pin names used by a Liberty function or when expression.

    Precedence follows Liberty: ' and ! first, then ^, then & * or a space,
    then | and +.
    """
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"{where}: empty expression")
    tokens = _expression_tokens(text, where)
    pins = []
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def starts_operand(token):
        return token is not None and (token in "!(01" or IDENTIFIER.fullmatch(token))

    def primary():
        token = take() if peek() is not None else None
        if token is None:
            raise LibertyError(f"{where}: {text!r} ends early")
        if token == "!":
            primary()
        elif token == "(":
            either()
            if peek() != ")":
                raise LibertyError(f"{where}: unbalanced parentheses in {text!r}")
            take()
        elif token in ("0", "1"):
            pass
        elif IDENTIFIER.fullmatch(token):
            pins.append(token)
        else:
            raise LibertyError(f"{where}: unexpected {token!r} in {text!r}")
        while peek() == "'":
            take()

    def exclusive():
        primary()
        while peek() == "^":
            take()
            primary()

    def both():
        exclusive()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            exclusive()

    def either():
        both()
        while peek() in ("|", "+"):
            take()
            both()

    either()
    if position != len(tokens):
        raise LibertyError(f"{where}: unexpected {peek()!r} in {text!r}")
    return pins


def sdf_cond(when):
    """SDF condition for a when that is a conjunction of pin literals ("A&!B")."""
    literals = [literal.strip() for literal in re.split(r"[&*]", when or "")]
    terms = []
    for literal in literals:
        match = re.fullmatch(r"(!?)\s*([A-Za-z_][A-Za-z0-9_]*)", literal)
        if not match:
            raise LibertyError(f"when {when!r} is not a conjunction of pin literals")
        value = "0" if match.group(1) else "1"
        terms.append(f"{match.group(2)}==1'b{value}")
    return "&&".join(terms)


def function_from_truth_table(inputs, outputs):
    """Liberty function of a truth table keyed by input vectors in the order of inputs."""
    inputs = list(inputs)
    if not inputs:
        raise LibertyError("truth table has no inputs")
    for name in inputs:
        if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
            raise LibertyError(f"truth table input {name!r} is not an identifier")
    if len(set(inputs)) != len(inputs):
        raise LibertyError(f"truth table inputs repeat: {inputs}")

    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    extra = set(outputs) - set(vectors)
    if extra:
        raise LibertyError(f"truth table over {inputs} has unknown vectors {sorted(extra, key=str)}")
    column = []
    for vector in vectors:
        if vector not in outputs:
            raise LibertyError(f"truth table over {inputs} has no output for {vector}")
        value = outputs[vector]
        if not isinstance(value, numbers.Integral) or value not in (0, 1):
            raise LibertyError(f"truth table output for {vector} is {value!r}, not 0 or 1")
        column.append(int(value))

    # customary forms
    known = {}
    if len(inputs) == 1:
        (a,) = inputs
        known = {(1, 0): f"!{a}", (0, 1): a}
    elif len(inputs) == 2:
        a, b = inputs
        known = {(1, 1, 1, 0): f"!({a}&{b})", (1, 0, 0, 0): f"!({a}|{b})",
                 (0, 1, 1, 0): f"({a}^{b})"}
    if tuple(column) in known:
        return known[tuple(column)]
    if not any(column):
        return "0"
    if all(column):
        return "1"

    products = []
    for vector, value in zip(vectors, column):
        if value:
            literals = [name if bit else f"!{name}" for name, bit in zip(inputs, vector)]
            products.append("(" + "&".join(literals) + ")")
    return "|".join(products)


# cell LEF

def lef_areas(lef_path, cells):
    """Cell name to area in um2 from the SIZE line of each MACRO."""
    text = _read(lef_path)
    pattern = re.compile(r"^[ \t]*MACRO[ \t]+(\S+)[ \t]*$(.*?)^[ \t]*END[ \t]+\1[ \t]*$",
                         re.S | re.M)
    macros = {match.group(1): match.group(2) for match in pattern.finditer(text)}
    areas = {}
    for cell in cells:
        if cell not in macros:
            raise LibertyError(f"{lef_path} has no MACRO {cell}")
        size = re.search(r"^[ \t]*SIZE[ \t]+([0-9.eE+-]+)[ \t]+BY[ \t]+([0-9.eE+-]+)[ \t]*;",
                         macros[cell], re.M)
        if not size:
            raise LibertyError(f"MACRO {cell} in {lef_path} has no SIZE")
        areas[cell] = float(size.group(1)) * float(size.group(2))
    return areas


# validation

def _name(value, where):
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        raise LibertyError(f"{where}: {value!r} is not a Liberty identifier")
    return value


def _finite(value, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {value!r} is not a number") from None
    if not math.isfinite(number):
        raise LibertyError(f"{where}: {value!r} is not finite")
    return number


def _positive(value, where):
    number = _finite(value, where)
    if number <= 0:
        raise LibertyError(f"{where}: {value!r} is not positive")
    return number


def _index(values, where):
    try:
        entries = [_finite(value, where) for value in values]
    except TypeError:
        raise LibertyError(f"{where}: not a list of numbers") from None
    if not entries:
        raise LibertyError(f"{where}: empty")
    for low, high in zip(entries, entries[1:]):
        if not high > low:
            raise LibertyError(f"{where}: not strictly increasing at {low:g}, {high:g}")
    return entries


def _table(table, where):
    """Table as (index_1, index_2, rows) of floats, checked."""
    try:
        index_1, index_2, values = table.index_1, table.index_2, table.values
    except AttributeError:
        raise LibertyError(f"{where}: no index_1, index_2 and values") from None
    first = _index(index_1, f"{where} index_1")
    second = _index(index_2, f"{where} index_2")
    for name, index in (("index_1", first), ("index_2", second)):
        if index[0] < 0:
            raise LibertyError(f"{where} {name}: negative entry {index[0]:g}")
    return first, second, _rows(values, len(first), len(second), where)


def _rows(values, count, width, where):
    try:
        rows = [list(row) for row in values]
    except TypeError:
        raise LibertyError(f"{where}: values are not rows") from None
    if len(rows) != count:
        raise LibertyError(f"{where}: {len(rows)} values rows for {count} index_1 entries")
    checked = []
    for number, row in enumerate(rows, 1):
        if len(row) != width:
            raise LibertyError(f"{where}: values row {number} has {len(row)} entries "
                               f"for {width} index_2 entries")
        checked.append([_finite(value, f"{where} values row {number}") for value in row])
    return checked


def _waveform(waveform):
    where = "normalized_driver_waveform"
    slews = _index(waveform.slews_ns, f"{where} index_1")
    voltages = _index(waveform.voltages, f"{where} index_2")
    if slews[0] <= 0:
        raise LibertyError(f"{where} index_1: slew {slews[0]:g} is not positive")
    if voltages[0] < 0 or voltages[-1] > 1:
        raise LibertyError(f"{where} index_2: normalized voltages must lie in 0..1")
    rows = _rows(waveform.times_ns, len(slews), len(voltages), where)
    for slew, row in zip(slews, rows):
        if any(not high > low for low, high in zip(row, row[1:])):
            raise LibertyError(f"{where}: times at slew {slew:g} do not increase")
    return slews, voltages, rows


def _check_when(when, pins, where):
    if when is None:
        return
    for pin in expression_pins(when, f"{where} when"):
        if pin not in pins:
            raise LibertyError(f"{where}: when {when!r} names {pin}, which the cell lacks")


def _check_cell(cell):
    name = _name(cell.name, "cell")
    _positive(cell.area_um2, f"cell {name} area")
    pins = {}
    for pin in cell.pins:
        pin_name = _name(pin.name, f"cell {name} pin")
        if pin_name in pins:
            raise LibertyError(f"cell {name}: pin {pin_name} appears twice")
        if not isinstance(pin, (InputPin, OutputPin)):
            raise LibertyError(f"cell {name} pin {pin_name}: neither input nor output")
        pins[pin_name] = pin
    inputs = [pin for pin in pins.values() if isinstance(pin, InputPin)]
    outputs = [pin for pin in pins.values() if isinstance(pin, OutputPin)]
    if not outputs:
        raise LibertyError(f"cell {name} has no output pin")

    for pin in inputs:
        for field in ("capacitance_pf", "rise_capacitance_pf", "fall_capacitance_pf"):
            value = getattr(pin, field)
            if value is None:
                raise LibertyError(f"cell {name} pin {pin.name}: no {field[:-3]}")
            _positive(value, f"cell {name} pin {pin.name} {field[:-3]}")

    if not cell.leakage:
        raise LibertyError(f"cell {name} has no leakage states")
    for when, power in cell.leakage:
        where = f"cell {name} leakage_power when {when}"
        _check_when(when, pins, where)
        if _finite(power, where) < 0:
            raise LibertyError(f"{where}: negative leakage {power!r}")

    input_names = {pin.name for pin in inputs}
    for pin in outputs:
        where = f"cell {name} pin {pin.name}"
        if not pin.function:
            raise LibertyError(f"{where}: no function")
        for used in expression_pins(pin.function, f"{where} function"):
            if used not in input_names:
                raise LibertyError(f"{where}: function {pin.function!r} names {used}, "
                                   f"which is not an input")
        for arc in pin.arcs:
            arc_where = f"{where} arc from {arc.related_pin}" + (
                f" when {arc.when}" if arc.when is not None else "")
            if arc.related_pin not in input_names:
                raise LibertyError(f"{arc_where}: related_pin is not an input of the cell")
            if arc.timing_sense not in TIMING_SENSES:
                raise LibertyError(f"{arc_where}: timing_sense {arc.timing_sense!r}")
            _check_when(arc.when, pins, arc_where)
            if arc.when is not None and not arc.sdf_cond:
                raise LibertyError(f"{arc_where}: conditional arc without sdf_cond")
            if arc.sdf_cond is not None and '"' in arc.sdf_cond:
                raise LibertyError(f"{arc_where}: sdf_cond holds a quote")
            for table in DELAY_TABLES:
                _table(getattr(arc, table), f"{arc_where} {table}")
        for power in pin.powers:
            power_where = f"{where} internal_power from {power.related_pin}" + (
                f" when {power.when}" if power.when is not None else "")
            if power.related_pin not in input_names:
                raise LibertyError(f"{power_where}: related_pin is not an input of the cell")
            _check_when(power.when, pins, power_where)
            for table in POWER_TABLES:
                _table(getattr(power, table), f"{power_where} {table}")


def check_library(library):
    """Raise LibertyError on the first thing write_liberty could not write cleanly."""
    _name(library.name, "library")
    _name(library.process_corner_name, "library process_corner_name")
    _positive(library.vdd, "library vdd")
    _finite(library.temperature_c, "library temperature_c")
    if not library.cells:
        raise LibertyError(f"library {library.name} has no cells")
    names = set()
    for cell in library.cells:
        _check_cell(cell)
        if cell.name in names:
            raise LibertyError(f"cell {cell.name} appears twice")
        names.add(cell.name)
    if library.driver_waveform is not None:
        _waveform(library.driver_waveform)


# writing

def _number(value):
    text = f"{float(value):.{DIGITS}g}"
    return "0" if text == "-0" else text


def _list(values):
    return ", ".join(_number(value) for value in values)


class _Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def quoted(self, name, value):
        self.line(f'{name} : "{value}";')

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def table(self, group, template, index_1, index_2, rows):
        self.open(f"{group} ({template})")
        self.line(f'index_1 ("{_list(index_1)}");')
        self.line(f'index_2 ("{_list(index_2)}");')
        self.line("values ( \\")
        for number, row in enumerate(rows):
            tail = ", \\" if number < len(rows) - 1 else " \\"
            self.line(f'  "{_list(row)}"{tail}')
        self.line(");")
        self.close()


def _template_name(kind, rows, columns):
    return f"{kind}_{rows}x{columns}"


def _shapes(library):
    delay, power = set(), set()
    for cell in library.cells:
        for pin in cell.pins:
            if not isinstance(pin, OutputPin):
                continue
            for arc in pin.arcs:
                for table in DELAY_TABLES:
                    delay.add(_shape(getattr(arc, table)))
            for entry in pin.powers:
                for table in POWER_TABLES:
                    power.add(_shape(getattr(entry, table)))
    return sorted(delay), sorted(power)


def _shape(table):
    return len(table.index_1), len(table.index_2)


def _output_tables(pin):
    for arc in pin.arcs:
        for table in DELAY_TABLES:
            yield getattr(arc, table)
    for entry in pin.powers:
        for table in POWER_TABLES:
            yield getattr(entry, table)


def max_capacitance(pin):
    """The largest load (pF) that every table of an output pin reaches, or None without tables."""
    loads = [_table(table, f"pin {pin.name}")[1][-1] for table in _output_tables(pin)]
    return min(loads) if loads else None


def default_max_transition(library):
    """The largest input slew (ns) that every table of the library reaches."""
    slews = [_table(table, f"cell {cell.name}")[0][-1] for cell in library.cells
             for pin in cell.pins if isinstance(pin, OutputPin) for table in _output_tables(pin)]
    if not slews:
        raise LibertyError(f"library {library.name} has no tables to take a slew limit from")
    return min(slews)


def _write_header(out, library):
    vdd = float(library.vdd)
    temperature = float(library.temperature_c)
    out.attribute("delay_model", "table_lookup")
    out.quoted("time_unit", "1ns")
    out.quoted("voltage_unit", "1V")
    out.quoted("current_unit", "1uA")
    out.line("capacitive_load_unit (1, pf);")
    out.quoted("leakage_power_unit", "1nW")
    out.quoted("pulling_resistance_unit", "1kohm")
    out.attribute("nom_process", "1")
    out.attribute("nom_temperature", _number(temperature))
    out.attribute("nom_voltage", _number(vdd))
    for edge in ("rise", "fall"):
        out.attribute(f"input_threshold_pct_{edge}", "50")
        out.attribute(f"output_threshold_pct_{edge}", "50")
        out.attribute(f"slew_lower_threshold_pct_{edge}", "20")
        out.attribute(f"slew_upper_threshold_pct_{edge}", "80")
    out.attribute("slew_derate_from_library", "1")
    # beyond the last index a table is extrapolated, so OpenSTA is told where ours end
    out.attribute("default_max_transition", _number(default_max_transition(library)))

    out.open(f"operating_conditions ({library.process_corner_name})")
    out.attribute("process", "1")
    out.attribute("temperature", _number(temperature))
    out.attribute("voltage", _number(vdd))
    out.close()
    out.attribute("default_operating_conditions", library.process_corner_name)


def _write_templates(out, library):
    # yosys-abc crashes on templates without indices, so each gets a placeholder
    # index of its shape; every table carries its own index, which is what is used
    delay, power = _shapes(library)
    for kind, group, slew, shapes in (
            ("delay", "lu_table_template", "input_net_transition", delay),
            ("power", "power_lut_template", "input_transition_time", power)):
        for rows, columns in shapes:
            out.open(f"{group} ({_template_name(kind, rows, columns)})")
            out.attribute("variable_1", slew)
            out.attribute("variable_2", "total_output_net_capacitance")
            out.line(f'index_1 ("{_list(range(1, rows + 1))}");')
            out.line(f'index_2 ("{_list(range(1, columns + 1))}");')
            out.close()

    # OpenSTA 3.1.0 warns on driver_waveform_template, so the waveform's
    # template is declared as an ordinary lu_table_template
    if library.driver_waveform is not None:
        slews, voltages, times = _waveform(library.driver_waveform)
        template = _template_name("driver_waveform", len(slews), len(voltages))
        out.open(f"lu_table_template ({template})")
        out.attribute("variable_1", "input_net_transition")
        out.attribute("variable_2", "normalized_voltage")
        out.close()
        out.table("normalized_driver_waveform", template, slews, voltages, times)


def _write_table(out, kind, group, table):
    index_1, index_2, rows = _table(table, group)
    out.table(group, _template_name(kind, len(index_1), len(index_2)), index_1, index_2, rows)


def _write_cell(out, cell):
    out.open(f"cell ({cell.name})")
    out.attribute("area", _number(cell.area_um2))
    out.attribute("cell_leakage_power", _number(cell.cell_leakage_power * NANOWATT))
    for when, power in cell.leakage:
        out.open("leakage_power ()")
        if when is not None:
            out.quoted("when", when)
        out.attribute("value", _number(power * NANOWATT))
        out.close()

    for pin in cell.pins:
        out.open(f"pin ({pin.name})")
        if isinstance(pin, InputPin):
            out.attribute("direction", "input")
            out.attribute("capacitance", _number(pin.capacitance_pf))
            out.attribute("rise_capacitance", _number(pin.rise_capacitance_pf))
            out.attribute("fall_capacitance", _number(pin.fall_capacitance_pf))
            out.close()
            continue

        out.attribute("direction", "output")
        out.quoted("function", pin.function)
        limit = max_capacitance(pin)
        if limit is not None:
            out.attribute("max_capacitance", _number(limit))
        for arc in pin.arcs:
            out.open("timing ()")
            out.quoted("related_pin", arc.related_pin)
            out.attribute("timing_sense", arc.timing_sense)
            out.attribute("timing_type", "combinational")
            if arc.when is not None:
                out.quoted("when", arc.when)
                out.quoted("sdf_cond", arc.sdf_cond)
            for table in DELAY_TABLES:
                _write_table(out, "delay", table, getattr(arc, table))
            out.close()
        for power in pin.powers:
            out.open("internal_power ()")
            out.quoted("related_pin", power.related_pin)
            if power.when is not None:
                out.quoted("when", power.when)
            for table in POWER_TABLES:
                _write_table(out, "power", table, getattr(power, table))
            out.close()
        out.close()
    out.close()


def liberty_text(library, comment=None):
    """The Liberty source of a checked library."""
    check_library(library)
    if comment is not None and ("*/" in comment or "\n" in comment):
        raise LibertyError("comment must be one line without */")

    out = _Writer()
    if comment is not None:
        out.line(f"/* {comment} */")
    out.open(f"library ({library.name})")
    _write_header(out, library)
    _write_templates(out, library)
    for cell in library.cells:
        _write_cell(out, cell)
    out.close()
    return "\n".join(out.lines) + "\n"


def write_liberty(library, path, comment=None):
    """Check the library, then write it to path. Nothing is written if the check fails."""
    text = liberty_text(library, comment)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
