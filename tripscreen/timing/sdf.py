"""SDF of screen_top on our own Liberty, read back by OpenSTA and checked against report_dcalc."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit, libfile
from . import stages

FLOW = kit.ROOT / "flow"
DESIGN = "screen_top"

# SDF values in ns to 0.1 ps, report_dcalc one digit finer
SDF_DIGITS = 4
DCALC_DIGITS = 5

# A failed run is an error; this bound only stops a hung process.
HUNG_SECONDS = 120

# Differences are taken between floats of printed decimals, so the bound
# carries this much slack to avoid failing a value that sits exactly on it.
FLOAT_SLACK_PS = 1e-6

SDF_NAME = "screen_top.sdf"
DCALC_NAME = "dcalc.txt"
WRITE_LOG = "write.log"
READ_LOG = "read.log"
CHECK_NAME = "sdf_check.csv"
CHECK_COLUMNS = ["instance", "cell", "from_pin", "to_pin", "cond", "edge", "held_to",
                 "sdf_ps", "dcalc_ps", "difference_ps", "tolerance_ps", "within"]

EDGES = ("rise", "fall")
PS_PER_UNIT = {"us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}


class SdfError(Exception):
    def __init__(self, message, lines=()):
        self.lines = [str(line).rstrip() for line in lines]
        super().__init__("\n  ".join([message, *self.lines]))


def default_paths(corner):
    build = kit.ROOT / "build"
    return {"lib": build / "lib" / corner / f"trip_screen_{corner}.lib",
            "netlist": build / "map" / "typ" / DESIGN / f"{DESIGN}.v",
            "out": build / "sdf" / corner}


# SDF reader

@dataclass(frozen=True)
class Delay:
    """One rvalue triple in ps, bounded by half a unit of the last digit of max."""
    min_ps: float | None
    typ_ps: float | None
    max_ps: float | None
    bound_ps: float


@dataclass(frozen=True)
class Iopath:
    instance: str
    cell: str
    from_pin: str
    to_pin: str
    cond: str | None
    rise: Delay
    fall: Delay
    line_number: int


@dataclass
class Sdf:
    path: Path
    header: dict = field(default_factory=dict)
    timescale_ps: float | None = None
    cells: dict = field(default_factory=dict)
    iopaths: list = field(default_factory=list)
    interconnects: int = 0


_NAME = r"(?:[^\s()\\]|\\\S)+"
_TRIPLE = r"\([^()]*\)"
_NUMBER = re.compile(r"-?(?:\d+(?:\.(\d*))?|\.(\d+))")
_QUOTED = re.compile(r'"[^"]*"')
_RVALUE = re.compile(r"[-\d.]*(?::[-\d.]*:[-\d.]*)?")
_TIMESCALE = re.compile(r"(1|10|100)(?:\.0*)?\s*(us|ns|ps|fs)")

HEADER_VALUES = {
    "SDFVERSION": _QUOTED, "DESIGN": _QUOTED, "DATE": _QUOTED, "VENDOR": _QUOTED,
    "PROGRAM": _QUOTED, "VERSION": _QUOTED, "DIVIDER": re.compile(r"[./]"),
    "VOLTAGE": _RVALUE, "PROCESS": _QUOTED, "TEMPERATURE": _RVALUE, "TIMESCALE": _TIMESCALE,
}
REQUIRED_HEADER = ("SDFVERSION", "DESIGN", "DIVIDER", "TIMESCALE")

_LINES = [
    ("blank", re.compile(r"")),
    ("delayfile", re.compile(r"\(DELAYFILE")),
    ("header", re.compile(rf"\(({'|'.join(HEADER_VALUES)}) (.*)\)")),
    ("cell", re.compile(r"\(CELL")),
    ("celltype", re.compile(r'\(CELLTYPE "([^"]+)"\)')),
    ("instance", re.compile(rf"\(INSTANCE(?: ({_NAME}))?\)")),
    ("delay", re.compile(r"\(DELAY")),
    ("absolute", re.compile(r"\(ABSOLUTE")),
    ("interconnect", re.compile(rf"\(INTERCONNECT ({_NAME}) ({_NAME}) ({_TRIPLE})(?: ({_TRIPLE}))?\)")),
    ("iopath", re.compile(rf"\(IOPATH ({_NAME}) ({_NAME}) ({_TRIPLE})(?: ({_TRIPLE}))?\)(\)?)")),
    ("cond", re.compile(r"\(COND ((?:[^()]|\([^()]*\))+)")),
    ("close", re.compile(r"\)")),
]


def _unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def _cond_text(text):
    return re.sub(r"\s+", "", text) if text is not None else None


class _SdfReader:
    def __init__(self, path):
        self.sdf = Sdf(Path(path))
        self.stack = []
        self.closed = False
        self.line_number = 0
        self.line = ""

    def fail(self, message):
        raise SdfError(f"{self.sdf.path}:{self.line_number}: {message}: '{self.line}'")

    def feed(self, line_number, line):
        self.line_number, self.line = line_number, line
        text = line.strip()
        if self.closed and text:
            self.fail("text after the end of DELAYFILE")
        for kind, pattern in _LINES:
            match = pattern.fullmatch(text)
            if match:
                getattr(self, "on_" + kind)(*match.groups())
                return
        self.fail("cannot read line")

    def top(self):
        return self.stack[-1]["kind"] if self.stack else None

    def need(self, kind, what):
        if self.top() != kind:
            self.fail(f"{what} outside {kind}")

    def delay(self, text):
        fields = text[1:-1].strip().split(":")
        if len(fields) == 1:
            fields = fields * 3
        if len(fields) != 3:
            self.fail(f"bad delay value {text}")
        values = []
        for item in fields:
            item = item.strip()
            if not item:
                values.append(None)
                continue
            match = _NUMBER.fullmatch(item)
            if not match:
                self.fail(f"bad number '{item}'")
            values.append(float(item) * self.sdf.timescale_ps)
        if values[2] is None:
            self.fail(f"delay value {text} has no max")
        match = _NUMBER.fullmatch(fields[2].strip())
        digits = len(match.group(1) or match.group(2) or "")
        return Delay(*values, bound_ps=0.5 * 10.0 ** -digits * self.sdf.timescale_ps)

    def rise_fall(self, rise, fall):
        if self.sdf.timescale_ps is None:
            self.fail("delay before TIMESCALE")
        # one triple stands for both edges, as write_sdf merges equal rise and fall
        rise = self.delay(rise)
        return rise, self.delay(fall) if fall else rise

    def close(self):
        if not self.closed:
            raise SdfError(f"{self.sdf.path}: ends inside {self.top() or 'nothing'}, "
                           "the file is cut short")
        missing = [key for key in REQUIRED_HEADER if key not in self.sdf.header]
        if missing:
            raise SdfError(f"{self.sdf.path}: header lacks {', '.join(missing)}")
        return self.sdf

    # line handlers

    def on_blank(self):
        pass

    def on_delayfile(self):
        if self.stack or self.line_number != 1:
            self.fail("DELAYFILE must open the file")
        self.stack.append({"kind": "DELAYFILE"})

    def on_header(self, key, value):
        self.need("DELAYFILE", key)
        if self.sdf.cells or self.sdf.interconnects:
            self.fail(f"{key} after the first CELL")
        if key in self.sdf.header:
            self.fail(f"second {key}")
        match = HEADER_VALUES[key].fullmatch(value.strip())
        if not match:
            self.fail(f"bad {key} value")
        self.sdf.header[key] = value.strip().strip('"')
        if key == "TIMESCALE":
            self.sdf.timescale_ps = float(match.group(1)) * PS_PER_UNIT[match.group(2)]

    def on_cell(self):
        self.need("DELAYFILE", "CELL")
        self.stack.append({"kind": "CELL", "celltype": None, "instance": None})

    def on_celltype(self, name):
        self.need("CELL", "CELLTYPE")
        if self.stack[-1]["celltype"] is not None:
            self.fail("second CELLTYPE")
        self.stack[-1]["celltype"] = name

    def on_instance(self, name):
        self.need("CELL", "INSTANCE")
        cell = self.stack[-1]
        if cell["celltype"] is None or cell["instance"] is not None:
            self.fail("INSTANCE must follow one CELLTYPE")
        cell["instance"] = _unescape(name) if name else ""
        if cell["instance"]:
            if cell["instance"] in self.sdf.cells:
                self.fail(f"second CELL for instance {cell['instance']}")
            self.sdf.cells[cell["instance"]] = cell["celltype"]

    def on_delay(self):
        self.need("CELL", "DELAY")
        if self.stack[-1]["instance"] is None:
            self.fail("DELAY before INSTANCE")
        self.stack.append({"kind": "DELAY"})

    def on_absolute(self):
        self.need("DELAY", "ABSOLUTE")
        self.stack.append({"kind": "ABSOLUTE"})

    def on_interconnect(self, source, load, rise, fall):
        self.need("ABSOLUTE", "INTERCONNECT")
        self.rise_fall(rise, fall)
        self.sdf.interconnects += 1

    def on_cond(self, expression):
        self.need("ABSOLUTE", "COND")
        if "IOPATH" in expression:
            self.fail("COND and IOPATH on one line")
        self.stack.append({"kind": "COND", "expression": _cond_text(expression)})

    def on_iopath(self, from_pin, to_pin, rise, fall, cond_close):
        cond = None
        if cond_close:
            self.need("COND", "IOPATH closing a COND")
            cond = self.stack.pop()["expression"]
        else:
            self.need("ABSOLUTE", "IOPATH")
        cell = self.stack[-3]
        if not cell["instance"]:
            self.fail("IOPATH in the top-level CELL")
        rise, fall = self.rise_fall(rise, fall)
        self.sdf.iopaths.append(Iopath(cell["instance"], cell["celltype"], _unescape(from_pin),
                                       _unescape(to_pin), cond, rise, fall, self.line_number))

    def on_close(self):
        if not self.stack:
            self.fail("unmatched ')'")
        group = self.stack.pop()
        if group["kind"] == "COND":
            self.fail("COND closed without an IOPATH")
        if group["kind"] == "CELL" and group["instance"] is None:
            self.fail("CELL without INSTANCE")
        if group["kind"] == "DELAYFILE":
            self.closed = True


def read_sdf(path):
    """Header, cell types and IOPATH delays of an SDF written by write_sdf."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SdfError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SdfError(f"{path}: cannot read, {error}") from None
    if not text.strip():
        raise SdfError(f"{path}: file is empty")
    reader = _SdfReader(path)
    for line_number, line in enumerate(text.splitlines(), start=1):
        reader.feed(line_number, line)
    return reader.close()


# unconditional IOPATH of a cell with conditional arcs

_IOPATH_TEXT = re.compile(rf"^(\s*\(IOPATH {_NAME} {_NAME} )({_TRIPLE})(?: ({_TRIPLE}))?(\)\)?)$")


def _fields(triple):
    fields = triple[1:-1].split(":")
    return (fields[0], fields[2]) if len(fields) == 3 else (fields[0], fields[0])


def slower_defaults(path):
    """Give each unconditional IOPATH with COND siblings the slowest max and fastest min of them.

    write_sdf fills the unconditional entry from the default non_unate arc, evaluated at the
    input slew of the last from-edge that ends on each output edge. Our default arc holds
    the slower side state only at the grid points, so its value is neither state's where
    the input edges differ in slew (176.26 ps at xor_path stage 2 at typ, where the slower
    state gives 191.86 ps) or where the slower state changes inside a grid cell (116.9 ps
    for xor2_1 A to X falling at fast, 96.6 ps and 16.2 fF, where it gives 115.0 ps).
    Returns the number of entries rewritten.
    """
    path = Path(path)
    sdf = read_sdf(path)
    lines = path.read_text().splitlines()
    groups = {}
    for iopath in sdf.iopaths:
        groups.setdefault((iopath.instance, iopath.from_pin, iopath.to_pin), []).append(iopath)

    rewritten = 0
    for (instance, from_pin, to_pin), members in groups.items():
        conditional = [member for member in members if member.cond is not None]
        if not conditional:
            continue
        defaults = [member for member in members if member.cond is None]
        if len(defaults) != 1:
            raise SdfError(f"{path}: {instance} {from_pin}->{to_pin} has {len(defaults)} "
                           "IOPATH entries without COND beside its COND entries, expected 1")
        triples = {}
        for member in conditional:
            match = _IOPATH_TEXT.fullmatch(lines[member.line_number - 1])
            if not match:
                raise SdfError(f"{path}:{member.line_number}: cannot read the IOPATH values")
            rise, fall = match.group(2), match.group(3) or match.group(2)
            triples[member.line_number] = {"rise": _fields(rise), "fall": _fields(fall)}
        values = []
        for edge in EDGES:
            slowest = max(conditional, key=lambda member: getattr(member, edge).max_ps)
            if any(getattr(member, edge).min_ps is None for member in conditional):
                raise SdfError(f"{path}: {instance} {from_pin}->{to_pin} has a COND entry "
                               f"without a min {edge} value")
            fastest = min(conditional, key=lambda member: getattr(member, edge).min_ps)
            values.append(f"({triples[fastest.line_number][edge][0]}::"
                          f"{triples[slowest.line_number][edge][1]})")
        index = defaults[0].line_number - 1
        match = _IOPATH_TEXT.fullmatch(lines[index])
        if not match:
            raise SdfError(f"{path}:{index + 1}: cannot read the IOPATH values")
        lines[index] = f"{match.group(1)}{values[0]} {values[1]}{match.group(4)}"
        rewritten += 1
    path.write_text("\n".join(lines) + "\n")
    return rewritten


# report_dcalc record

_DELAY_LINE = re.compile(r"Delay = -?\d+\.(\d+)")


def read_dcalc(path):
    """Arcs of the record, and half a unit of its last printed digit in ps."""
    try:
        arcs = stages.parse_dcalc(path)
    except stages.StagesError as error:
        raise SdfError(str(error)) from None
    digits = {len(match.group(1)) for line in Path(path).read_text().splitlines()
              if (match := _DELAY_LINE.fullmatch(line.strip()))}
    if digits != {DCALC_DIGITS}:
        raise SdfError(f"{path}: Delay lines printed with {sorted(digits)} digits, "
                       f"expected {DCALC_DIGITS}")
    return arcs, 0.5 * 10.0 ** -DCALC_DIGITS * stages.PS_PER_NS


# Liberty arcs

def liberty_arcs(lib):
    """Timing arcs of each cell keyed by (cell, related pin, output pin)."""
    if not Path(lib).is_file():
        raise SdfError(f"{lib}: no such file")
    try:
        cells = libfile.read_liberty_values(lib)["cells"]
    except libfile.LibertyError as error:
        raise SdfError(f"{lib}: {error}") from None
    arcs = {}
    for cell_name, cell in cells.items():
        for pin_name, pin in cell["pins"].items():
            for timing in pin["timing"]:
                key = (cell_name, timing["related_pin"], pin_name)
                arcs.setdefault(key, []).append({
                    "when": timing["when"],
                    "sdf_cond": _cond_text(timing["sdf_cond"]),
                    "sense": timing["timing_sense"],
                })
    return arcs


# comparison

def _arc_sets(arcs):
    """report_dcalc arcs of each (instance, from pin, to pin, sense), in printed order."""
    sets = {}
    for row in arcs.itertuples(index=False):
        key = (row.instance, row.from_pin, row.to_pin, row.sense)
        members = sets.setdefault(key, [])
        if any((member.from_edge, member.to_edge) == (row.from_edge, row.to_edge)
               for member in members):
            raise SdfError(f"{row.instance} {row.from_pin}->{row.to_pin}: two {row.sense} "
                           f"arc sets in report_dcalc, so the SDF cannot be matched to one")
        members.append(row)
    return sets


def _written_arc(members, edge):
    # write_sdf keeps the last arc of the set that ends on each output edge, in
    # the order report_dcalc prints them, so a non_unate set gives an output
    # edge the delay from the opposite input edge, not the larger of the two.
    ending = [member for member in members if member.to_edge == edge]
    return ending[-1] if ending else None


def _side_states(sets, library):
    """report_dcalc arc sets of the conditional arcs of each pin pair, one per side state."""
    states = {}
    for (instance, from_pin, to_pin, sense), members in sets.items():
        conditional = [arc["sense"] for arc in library.get((members[0].cell, from_pin, to_pin), [])
                       if arc["when"]]
        if sense in conditional:
            states.setdefault((instance, from_pin, to_pin), []).append(members)
    return states


def _expected(iopath, sense, sets, states, edge):
    """The report_dcalc arc that one edge of an IOPATH must carry, or None.

    An unconditional entry beside COND entries stands for every side state, so it must
    carry the slower one.
    """
    pins = (iopath.instance, iopath.from_pin, iopath.to_pin)
    if iopath.cond is None and pins in states:
        written = [_written_arc(members, edge) for members in states[pins]]
        if None in written:
            return None
        return max(written, key=lambda member: member.delay_ps)
    return _written_arc(sets[(*pins, sense)], edge)


def _liberty_arc(iopath, arcs):
    candidates = arcs.get((iopath.cell, iopath.from_pin, iopath.to_pin), [])
    if iopath.cond is None:
        found = [arc for arc in candidates if arc["when"] is None]
    else:
        found = [arc for arc in candidates if arc["sdf_cond"] == iopath.cond]
    if len(found) != 1:
        cond = f"COND {iopath.cond}" if iopath.cond else "without COND"
        raise SdfError(f"line {iopath.line_number}: IOPATH {iopath.from_pin} {iopath.to_pin} "
                       f"{cond} of {iopath.instance} ({iopath.cell}) matches {len(found)} "
                       "arcs of our Liberty")
    return found[0]


def side_state_problems(arcs, library, tolerance_ps):
    """Delays of the two side states of each xor2_1 input, which a swapped COND must move."""
    problems = []
    pairs = _side_states(_arc_sets(arcs), library)
    for (instance, from_pin, to_pin), states in pairs.items():
        if len(states) != 2:
            problems.append(f"{instance} {from_pin}->{to_pin}: {len(states)} side states in "
                            "report_dcalc, expected 2")
            continue
        for edge in EDGES:
            first, second = (_written_arc(members, edge) for members in states)
            if first is None or second is None:
                problems.append(f"{instance} {from_pin}->{to_pin}: a side state has no {edge} arc")
                continue
            # a swapped pair is only sure to fail if the two differ by twice the bound
            gap = abs(first.delay_ps - second.delay_ps)
            if gap <= 2 * tolerance_ps:
                problems.append(f"{instance} {from_pin}->{to_pin} {edge}: side states differ "
                                f"by {gap:.4f} ps, too little to catch a swapped COND")
    return problems, len(pairs)


def default_min_problems(sdf):
    """Unconditional entries beside COND entries must carry the fastest COND min of each edge.

    report_dcalc gives max delays only, so the min field is held against the SDF itself.
    """
    groups = {}
    for iopath in sdf.iopaths:
        groups.setdefault((iopath.instance, iopath.from_pin, iopath.to_pin), []).append(iopath)
    problems = []
    for (instance, from_pin, to_pin), members in groups.items():
        conditional = [member for member in members if member.cond is not None]
        for default in (member for member in members if member.cond is None and conditional):
            for edge in EDGES:
                values = [getattr(member, edge).min_ps for member in conditional]
                written = getattr(default, edge).min_ps
                if written is None or None in values:
                    problems.append(f"line {default.line_number}: {instance} {from_pin}->"
                                    f"{to_pin} {edge}: a min value is missing")
                    continue
                fastest = min(values)
                if written != fastest:
                    problems.append(f"line {default.line_number}: {instance} {from_pin}->"
                                    f"{to_pin} {edge}: min {written} ps without COND, the "
                                    f"fastest COND min is {fastest} ps")
    return problems


@dataclass
class Comparison:
    rows: list
    problems: list
    instances: int
    side_pairs: int

    def largest(self):
        return max(self.rows, key=lambda row: row["difference_ps"])


def compare(sdf_path, dcalc_path, lib, design=DESIGN):
    """Every IOPATH of every path cell against report_dcalc of the same arc.

    An unconditional entry beside COND entries (xor2_1) is held on each edge to the
    report_dcalc delay of its slower side state, because a reader without COND support
    applies that entry to every state. It is not held to write_sdf's own value, the
    default arc at the input slew of the last from-edge, which slower_defaults replaces
    before the read-back.
    """
    sdf = read_sdf(sdf_path)
    arcs, dcalc_bound = read_dcalc(dcalc_path)
    library = liberty_arcs(lib)
    problems = []
    if sdf.header["DESIGN"] != design:
        problems.append(f"{sdf_path}: DESIGN {sdf.header['DESIGN']}, expected {design}")

    instances = dict(arcs.drop_duplicates("instance")[["instance", "cell"]].values.tolist())
    for instance, cell in instances.items():
        if instance not in sdf.cells:
            problems.append(f"path cell {instance} ({cell}) has no CELL in the SDF")
        elif sdf.cells[instance] != cell:
            problems.append(f"path cell {instance} is {cell}, its SDF CELLTYPE "
                            f"{sdf.cells[instance]}")

    sets = _arc_sets(arcs)
    states = _side_states(sets, library)
    matched = {}
    rows = []
    for iopath in sdf.iopaths:
        if iopath.instance not in instances:
            continue
        arc = _liberty_arc(iopath, library)
        key = (iopath.instance, iopath.from_pin, iopath.to_pin, arc["sense"])
        where = (f"line {iopath.line_number}: {iopath.instance} {iopath.from_pin}->"
                 f"{iopath.to_pin}" + (f" COND {iopath.cond}" if iopath.cond else ""))
        if key not in sets:
            problems.append(f"{where}: no {arc['sense']} arc set in report_dcalc")
            continue
        if key in matched:
            problems.append(f"{where}: second IOPATH for the {arc['sense']} arc set "
                            f"(first on line {matched[key]})")
            continue
        matched[key] = iopath.line_number
        for edge in EDGES:
            written = _expected(iopath, arc["sense"], sets, states, edge)
            if written is None:
                problems.append(f"{where}: the {arc['sense']} arc set or a side state has no "
                                f"{edge} arc")
                continue
            held_to = "arc"
            if written.sense != arc["sense"]:
                held_to = "slower side state " + next(
                    other["sdf_cond"] for other in library[(iopath.cell, iopath.from_pin,
                                                            iopath.to_pin)]
                    if other["when"] and other["sense"] == written.sense)
            # report_dcalc -max is the reference, so only the max field is compared
            value = getattr(iopath, edge)
            tolerance = value.bound_ps + dcalc_bound
            difference = abs(value.max_ps - written.delay_ps)
            within = difference <= tolerance + FLOAT_SLACK_PS
            rows.append({"instance": iopath.instance, "cell": iopath.cell,
                         "from_pin": iopath.from_pin, "to_pin": iopath.to_pin,
                         "cond": iopath.cond or "", "edge": edge, "held_to": held_to,
                         "sdf_ps": value.max_ps, "dcalc_ps": written.delay_ps,
                         "difference_ps": difference, "tolerance_ps": tolerance,
                         "within": within})
            if not within:
                problems.append(f"{where} {edge}: SDF {value.max_ps:.4f} ps, report_dcalc "
                                f"{written.delay_ps:.4f} ps, {difference:.4f} ps apart "
                                f"(tolerance {tolerance:.4f} ps)")

    for key in sets:
        if key not in matched and key[0] in sdf.cells:
            instance, from_pin, to_pin, sense = key
            problems.append(f"{instance} {from_pin}->{to_pin}: {sense} arc set has no IOPATH "
                            "in the SDF")

    problems += default_min_problems(sdf)
    tolerance = max((row["tolerance_ps"] for row in rows), default=dcalc_bound)
    side_problems, side_pairs = side_state_problems(arcs, library, tolerance)
    problems += side_problems
    if not rows and not problems:
        problems.append(f"{sdf_path}: no IOPATH of a path cell")
    return Comparison(rows, problems, len(instances), side_pairs)


def check(sdf_path, dcalc_path, lib, design=DESIGN):
    comparison = compare(sdf_path, dcalc_path, lib, design)
    if comparison.problems:
        raise SdfError(f"{len(comparison.problems)} problems in the SDF round trip",
                       comparison.problems)
    return comparison


def write_check(rows, path):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=CHECK_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({**row, **{name: f"{row[name]:.4f}" for name in
                                       ("sdf_ps", "dcalc_ps", "difference_ps", "tolerance_ps")}})


# OpenSTA logs

_PROBLEM = re.compile(r"^\s*(warning|error)\b", re.I)
_ANNOTATION = re.compile(r"(cell arcs|internal net arcs|net arcs from primary inputs|"
                         r"net arcs to primary outputs)\s+(\d+)\s+(\d+)\s+(\d+)")
NET_ROWS = ("internal net arcs", "net arcs from primary inputs", "net arcs to primary outputs")


def check_log(log, marker):
    """Lines of one OpenSTA log, which must hold no warning or error and end with MARKER."""
    log = Path(log)
    if not log.is_file():
        raise SdfError(f"{log}: OpenSTA log not found")
    text = log.read_text(errors="replace")
    lines = text.splitlines()
    problems = [line for line in lines if _PROBLEM.match(line)]
    if problems:
        raise SdfError(f"{log}: OpenSTA reported {len(problems)} warnings or errors", problems)
    if marker not in lines:
        raise SdfError(f"{log}: the log stops before '{marker}'")
    return lines


def check_annotation(log, sdf):
    """Every IOPATH and INTERCONNECT of the SDF annotated in the read-back run."""
    lines = check_log(log, "sdf_read: finished")
    counts = {}
    for line in lines:
        if match := _ANNOTATION.fullmatch(line.strip()):
            kind, total, annotated, missing = match.groups()
            counts[kind] = (int(total), int(annotated), int(missing))
    if "cell arcs" not in counts:
        raise SdfError(f"{log}: no report_annotated_delay table")
    unannotated = [f"{kind}: {missing} of {total}" for kind, (total, _, missing)
                   in counts.items() if missing]
    if unannotated:
        raise SdfError(f"{log}: arcs left without SDF delays", unannotated)
    cell_arcs = counts["cell arcs"][1]
    net_arcs = sum(counts.get(kind, (0, 0, 0))[1] for kind in NET_ROWS)
    if cell_arcs != len(sdf.iopaths) or net_arcs != sdf.interconnects:
        raise SdfError(f"{log}: {cell_arcs} cell and {net_arcs} net arcs annotated, the SDF "
                       f"holds {len(sdf.iopaths)} IOPATH and {sdf.interconnects} INTERCONNECT")
    return cell_arcs


# runs

def _sta(script, folder, log, env):
    if shutil.which("sta") is None:
        raise SdfError("sta is not on PATH")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=folder, env=dict(os.environ, **env), capture_output=True,
                                text=True, timeout=HUNG_SECONDS)
    except subprocess.TimeoutExpired:
        raise SdfError(f"sta hung for more than {HUNG_SECONDS} s on {script.name}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SdfError(f"{log}: sta exited with {result.returncode}",
                       log.read_text().splitlines()[-10:])


def run(corner, lib, netlist, out):
    kit.corner(corner)
    sdc = FLOW / "screen_top.sdc"
    for item, what in ((lib, "Liberty"), (netlist, "mapped netlist"), (sdc, "SDC")):
        if not Path(item).is_file():
            raise SdfError(f"{item}: {what} not found")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in (SDF_NAME, DCALC_NAME, WRITE_LOG, READ_LOG, CHECK_NAME):
        (out / name).unlink(missing_ok=True)
    sdf_path, dcalc_path = out / SDF_NAME, out / DCALC_NAME
    files = {"LIBERTY": str(Path(lib).resolve()), "NETLIST": str(Path(netlist).resolve()),
             "SDF": str(sdf_path.resolve())}

    _sta(FLOW / "sdf_write.tcl", out, out / WRITE_LOG,
         dict(files, CORNER=corner, SDC=str(sdc), DCALC=str(dcalc_path.resolve()),
              SDF_DIGITS=str(SDF_DIGITS), DCALC_DIGITS=str(DCALC_DIGITS)))
    check_log(out / WRITE_LOG, "sdf_write: finished")
    slower_defaults(sdf_path)

    _sta(FLOW / "sdf_read.tcl", out, out / READ_LOG, files)
    annotated = check_annotation(out / READ_LOG, read_sdf(sdf_path))

    comparison = compare(sdf_path, dcalc_path, lib)
    write_check(comparison.rows, out / CHECK_NAME)
    if comparison.problems:
        raise SdfError(f"{len(comparison.problems)} problems in the SDF round trip",
                       comparison.problems)
    return comparison, annotated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.timing.sdf")
    parser.add_argument("--corner", required=True, choices=sorted(kit.CORNERS))
    parser.add_argument("--lib", help="our Liberty (build/lib/CORNER/trip_screen_CORNER.lib)")
    parser.add_argument("--netlist", help="mapped screen_top "
                        "(build/map/typ/screen_top/screen_top.v)")
    parser.add_argument("--out", help="run folder (build/sdf/CORNER)")
    args = parser.parse_args(argv)
    defaults = default_paths(args.corner)
    lib = Path(args.lib or defaults["lib"])
    netlist = Path(args.netlist or defaults["netlist"])
    out = Path(args.out or defaults["out"])
    try:
        comparison, annotated = run(args.corner, lib, netlist, out)
    except (SdfError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    largest = comparison.largest()
    print(f"{args.corner}: {len(comparison.rows)} IOPATH values of {comparison.instances} "
          f"path cells match report_dcalc, largest difference {largest['difference_ps']:.3f} ps "
          f"(tolerance {largest['tolerance_ps']:.3f} ps), {annotated} cell arcs annotated "
          f"on read-back, in {out}")
    held = sum(row["held_to"] != "arc" for row in comparison.rows)
    print(f"{args.corner}: {held} values of unconditional entries beside COND entries are held "
          "to the slower side state's report_dcalc delay, which a reader without COND support "
          "must get, not to write_sdf's default arc at the last input edge's slew")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
