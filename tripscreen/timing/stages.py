"""Per-arc stage delays and slews from the report_dcalc records of a path."""

import argparse
import re

import pandas as pd

from ..records import (_HEADER, _NUMBER, HEADER_FORMAT, StagesError, _header,  # noqa: F401
                       _number, _read_lines, path_arrival_ps)

COLUMNS = [
    "path", "corner", "stage", "instance", "cell",
    "from_pin", "from_edge", "to_pin", "to_edge",
    "input_slew_ps", "load_ff", "delay_ps", "slew_ps", "sense",
    "c2_ff", "rpi_ohm", "c1_ff", "ceff_ff",
]

# stages.csv holds the arcs of both records, told apart by this column
LIBRARIES = ("kit", "own")
MERGED_COLUMNS = ["library"] + COLUMNS

# report_dcalc prints in the command units, which paths.tcl leaves at the
# Liberty units of the kit (ns and pF).
PS_PER_NS = 1e3
FF_PER_PF = 1e3
OHM_PER_KOHM = 1e3
PI_NAMES = ("c2_ff", "rpi_ohm", "c1_ff", "ceff_ff")
PI_SCALES = (FF_PER_PF, OHM_PER_KOHM, FF_PER_PF, FF_PER_PF)

EDGES = {"^": "rise", "v": "fall"}
SENSES = ("positive_unate", "negative_unate", "non_unate")
INPUT_SLEW_INDEX = "input_net_transition"
LOAD_INDEX = "total_output_net_capacitance"


# line patterns, tried in order
_PATTERNS = [
    ("blank", re.compile(r"")),
    ("path", _HEADER),
    ("stage", re.compile(r"stage (\S+) (\S+) (\S+)")),
    ("library", re.compile(r"Library: (\S+)")),
    ("cell", re.compile(r"Cell: (\S+)")),
    ("sense", re.compile(r"Arc sense: (\S+)")),
    ("type", re.compile(r"Arc type: (\S+)")),
    ("arc", re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")),
    ("pi", re.compile(r"Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)")),
    ("pvt", re.compile(r"P = (\S+) V = (\S+) T = (\S+)")),
    ("index", re.compile(r"(?:-------|\|)\s+(\w+) = (\S+)")),
    ("axis", re.compile(r"\|((?:\s+[^\s=]+)+)")),
    ("rule", re.compile(r"v\s+-+")),
    ("row", re.compile(r"([^\s|]+) \|((?:\s+\S+)+)")),
    ("table", re.compile(r"Table value = (\S+)")),
    ("scale", re.compile(r"PVT scale factor = (\S+)")),
    ("delay", re.compile(r"Delay = (\S+)")),
    ("slew", re.compile(r"Slew = (\S+)")),
    ("driver", re.compile(r"Driver waveform slew = (\S+)")),
    ("dots", re.compile(r"\.+")),
]


class _Reader:
    """Line-by-line state of one dcalc file."""

    def __init__(self, path, header):
        self.path = path
        self.header = header
        self.line_number = 1
        self.line = ""
        self.stage_count = 0
        self.stage = None
        self.arc = None
        self.rows = []

    def fail(self, message, line_number=None, line=None):
        if line_number is None:
            line_number, line = self.line_number, self.line
        raise StagesError(f"{self.path}:{line_number}: {message}: '{line}'")

    def number(self, text):
        return _number(self.path, self.line_number, self.line, text)

    def feed(self, line_number, line):
        self.line_number, self.line = line_number, line
        for kind, pattern in _PATTERNS:
            match = pattern.fullmatch(line)
            if match:
                getattr(self, "on_" + kind)(*match.groups())
                return
        self.fail("unrecognized line")

    def close(self):
        self.finish_stage()
        if self.stage_count == 0:
            raise StagesError(f"{self.path}: no stages")

    # context checks

    def need_stage(self):
        if self.stage is None:
            self.fail("line before the first stage")

    def need_no_arc(self):
        self.need_stage()
        if self.arc is not None:
            self.fail("line inside an arc")

    def need_arc(self):
        if self.arc is None:
            self.fail("line outside an arc")

    def fail_arc(self, message):
        self.fail(f"arc {message}", self.arc["line_number"], self.arc["line"])

    # stages and arcs

    def finish_arc(self):
        arc = self.arc
        if arc is None:
            return
        if arc["delay"] is None:
            self.fail_arc("has no Delay")
        if arc["slew"] is None:
            self.fail_arc("has no Slew")
        for index in (INPUT_SLEW_INDEX, LOAD_INDEX):
            if index not in arc["indices"]:
                self.fail_arc(f"has no {index} in its delay table")
        pi = arc["pi"] or {name: float("nan") for name in PI_NAMES}

        # on a net with resistance the delay table is looked up at Ceff
        load = arc["indices"][LOAD_INDEX] * FF_PER_PF
        if arc["pi"] and abs(load - pi["ceff_ff"]) > 0.01:
            self.fail_arc(f"is looked up at {load:g} fF, not at its Ceff of {pi['ceff_ff']:g} fF")

        stage = self.stage
        self.rows.append({
            "path": self.header["path"],
            "corner": self.header["corner"],
            "stage": stage["number"],
            "instance": stage["instance"],
            "cell": stage["cell"],
            "from_pin": arc["from_pin"],
            "from_edge": arc["from_edge"],
            "to_pin": arc["to_pin"],
            "to_edge": arc["to_edge"],
            "input_slew_ps": arc["indices"][INPUT_SLEW_INDEX] * PS_PER_NS,
            "load_ff": load,
            "delay_ps": arc["delay"] * PS_PER_NS,
            "slew_ps": arc["slew"] * PS_PER_NS,
            "sense": arc["sense"],
            **pi,
        })
        stage["arcs"] += 1
        self.arc = None

    def finish_stage(self):
        self.finish_arc()
        stage = self.stage
        if stage is not None and stage["arcs"] == 0:
            self.fail("stage has no arcs", stage["line_number"], stage["line"])

    # line handlers

    def on_blank(self):
        pass

    def on_dots(self):
        pass

    def on_path(self, name, corner, arrival):
        self.fail("path line after line 1")

    def on_stage(self, number, instance, cell):
        self.finish_stage()
        if not re.fullmatch(r"\d+", number):
            self.fail(f"bad stage number '{number}'")
        expected = self.stage_count + 1
        if int(number) != expected:
            self.fail(f"expected stage {expected}, found stage {number}")
        self.stage_count = expected
        self.stage = {
            "number": expected,
            "instance": instance,
            "cell": cell,
            "line_number": self.line_number,
            "line": self.line,
            "arcs": 0,
            "cell_seen": False,
            "sense": None,
        }

    def on_library(self, name):
        self.need_stage()
        self.finish_arc()
        self.stage["cell_seen"] = False
        self.stage["sense"] = None

    def on_cell(self, cell):
        self.need_no_arc()
        if cell != self.stage["cell"]:
            self.fail(f"Cell: {cell} disagrees with stage {self.stage['number']} cell {self.stage['cell']}")
        self.stage["cell_seen"] = True

    def on_sense(self, sense):
        self.need_no_arc()
        if sense not in SENSES:
            self.fail(f"unknown arc sense '{sense}'")
        self.stage["sense"] = sense

    def on_type(self, role):
        self.need_no_arc()

    def on_arc(self, from_pin, from_edge, to_pin, to_edge):
        self.need_stage()
        if not self.stage["cell_seen"]:
            self.fail("arc before the Cell: line of its stage")
        if self.stage["sense"] is None:
            self.fail("arc before the Arc sense: line of its arc set")
        self.finish_arc()
        self.arc = {
            "line_number": self.line_number,
            "line": self.line,
            "from_pin": from_pin,
            "from_edge": EDGES[from_edge],
            "to_pin": to_pin,
            "to_edge": EDGES[to_edge],
            "indices": {},
            "delay": None,
            "slew": None,
            "sense": self.stage["sense"],
            "pi": None,
        }

    def on_pi(self, *values):
        self.need_arc()
        if self.arc["delay"] is not None or self.arc["pi"] is not None:
            self.fail("pi model after the delay table or twice in one arc")
        self.arc["pi"] = {name: self.number(text) * scale
                          for name, text, scale in zip(PI_NAMES, values, PI_SCALES)}

    def on_pvt(self, process, voltage, temperature):
        self.need_arc()
        for text in (process, voltage, temperature):
            self.number(text)

    def on_index(self, name, value):
        self.need_arc()
        value = self.number(value)

        # Slew tables repeat the delay table's indices, so only the first
        # excerpt of an arc sets input slew and load.
        if self.arc["delay"] is None:
            self.arc["indices"][name] = value

    def on_axis(self, values):
        self.need_arc()
        for text in values.split():
            self.number(text)

    def on_rule(self):
        self.need_arc()

    def on_row(self, index, values):
        self.need_arc()
        for text in [index] + values.split():
            self.number(text)

    def on_table(self, value):
        self.need_arc()
        self.number(value)

    def on_scale(self, value):
        self.need_arc()
        self.number(value)

    def on_delay(self, value):
        self.need_arc()
        if self.arc["delay"] is not None:
            self.fail("second Delay in one arc")
        self.arc["delay"] = self.number(value)

    def on_slew(self, value):
        self.need_arc()
        if self.arc["delay"] is None:
            self.fail_arc("has no Delay")
        if self.arc["slew"] is not None:
            self.fail("second Slew in one arc")
        self.arc["slew"] = self.number(value)

    def on_driver(self, value):
        self.need_arc()
        if self.arc["slew"] is None:
            self.fail_arc("has no Slew")
        self.number(value)


def _read(path):
    lines = _read_lines(path)
    reader = _Reader(path, _header(path, lines[0]))
    for line_number, line in enumerate(lines[1:], start=2):
        reader.feed(line_number, line)
    reader.close()
    return reader


def parse_dcalc(path):
    """One row per timing arc of every stage, times in ps and loads in fF."""
    return pd.DataFrame(_read(path).rows, columns=COLUMNS)


def merge(kit_record, own_record):
    """Arcs of the kit's and our Liberty's records of one path; both must be there (R7)."""
    tables = []
    for library, record in zip(LIBRARIES, (kit_record, own_record)):
        arcs = parse_dcalc(record)
        arcs.insert(0, "library", library)
        tables.append(arcs)
    kit_arcs, own_arcs = tables
    for column in ("path", "corner"):
        if set(kit_arcs[column]) != set(own_arcs[column]):
            raise StagesError(f"{kit_record} and {own_record} are of different {column}s")
    kit_stages = kit_arcs.drop_duplicates("stage")[["stage", "instance", "cell"]]
    own_stages = own_arcs.drop_duplicates("stage")[["stage", "instance", "cell"]]
    if kit_stages.values.tolist() != own_stages.values.tolist():
        raise StagesError(f"{kit_record} and {own_record} have different stages")
    return pd.concat(tables, ignore_index=True)[MERGED_COLUMNS]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.timing.stages")
    parser.add_argument("--kit", required=True, help="dcalc_kit.txt of one path")
    parser.add_argument("--own", required=True, help="dcalc_own.txt of the same path")
    parser.add_argument("--out", required=True, help="CSV with one row per arc and record")
    args = parser.parse_args(argv)
    try:
        arcs = merge(args.kit, args.own)
    except StagesError as error:
        parser.exit(1, f"error: {error}\n")
    arcs.to_csv(args.out, index=False, float_format="%.4f")
    print(f"{args.out}: {arcs['stage'].nunique()} stages, "
          f"{(arcs['library'] == 'kit').sum()} kit arcs, {(arcs['library'] == 'own').sum()} own arcs")


if __name__ == "__main__":
    main()
