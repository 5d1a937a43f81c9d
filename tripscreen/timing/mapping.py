"""Mapping, equivalence and timing of our designs on our own Liberty alone."""

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .. import kit

FLOW = kit.ROOT / "flow"

# A failed run is an error; this bound only stops a hung process.
HUNG_SECONDS = 600


@dataclass(frozen=True)
class Design:
    top: str
    source: Path
    flatten: bool


DESIGNS = {
    "screen_top": Design("screen_top", kit.ROOT / "design" / "screen_top.v", True),
    "mix_top": Design("mix_top", kit.ROOT / "tests" / "cases" / "mix_top.v", False),
}


class MappingError(Exception):
    def __init__(self, message, lines=()):
        self.lines = [line.rstrip() for line in lines]
        super().__init__("\n  ".join([message, *self.lines]))


@dataclass
class Mapped:
    design: Design
    netlist: Path
    cells: Counter
    equiv_cells: int = 0
    paths: list = field(default_factory=list)

    def summary(self):
        counts = ", ".join(f"{name} {count}" for name, count in sorted(self.cells.items()))
        return (f"{self.design.top}: {sum(self.cells.values())} cells ({counts}), "
                f"equivalence proven on {self.equiv_cells} $equiv cells")


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    arrival: float
    slack: float
    met: bool


# library

_CELL = re.compile(r'^\s*cell\s*\(\s*"?([A-Za-z_][\w$]*)"?\s*\)')


def library_cells(liberty):
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"{liberty}: Liberty not found")
    cells = {match.group(1) for line in liberty.read_text().splitlines()
             if (match := _CELL.match(line))}
    if not cells:
        raise MappingError(f"{liberty}: no cell groups found")
    return cells


# Yosys logs

def yosys_problems(text):
    """Error lines, crashes and Yosys's own warnings.

    ABC's echoed lines start with "ABC:", so its "Warning: The network is
    combinational" is not counted here.
    """
    return [line for line in text.splitlines()
            if line.startswith("Warning:") or "ERROR:" in line
            or line.startswith("Segmentation fault")]


def check_yosys_log(log):
    log = Path(log)
    if not log.is_file():
        raise MappingError(f"{log}: Yosys log not found")
    text = log.read_text(errors="replace")
    problems = yosys_problems(text)
    if problems:
        raise MappingError(f"{log}: Yosys reported {len(problems)} errors or warnings", problems)
    if not any(line.startswith("End of script.") for line in text.splitlines()):
        raise MappingError(f"{log}: the log stops before the end of the script")
    return text


_EQUIV_FOUND = re.compile(r"^Found (\d+) \$equiv cells in (\S+):$")
_EQUIV_SPLIT = re.compile(r"^\s*Of those cells (\d+) are proven and (\d+) are unproven\.$")


def check_equiv_log(log):
    """Number of proven $equiv cells in the last equiv_status report."""
    log = Path(log)
    if not log.is_file():
        raise MappingError(f"{log}: Yosys log not found")
    text = log.read_text(errors="replace")
    _, marker, report = text.rpartition("Executing EQUIV_STATUS pass")
    if not marker:
        raise MappingError(f"{log}: no equiv_status report")
    lines = report.splitlines()

    found = split = None
    for line in lines:
        found = found or _EQUIV_FOUND.match(line)
        split = split or _EQUIV_SPLIT.match(line)
    unproven = [line for line in lines if line.strip().startswith("Unproven $equiv")]
    unproven += [line for line in lines if "ERROR:" in line]
    if unproven or (split and int(split.group(2)) > 0):
        raise MappingError(f"{log}: equivalence not proven", unproven)
    if not (found and split):
        raise MappingError(f"{log}: cannot read the equiv_status report")

    total, proven = int(found.group(1)), int(split.group(1))
    if total == 0:
        raise MappingError(f"{log}: equiv_make matched no signals, so nothing was compared")
    if proven != total or not any(line.strip() == "Equivalence successfully proven!"
                                  for line in lines):
        raise MappingError(f"{log}: {proven} of {total} $equiv cells proven")
    check_yosys_log(log)
    return total


# mapped netlist

_NAME = r"(?:\\\S+|[A-Za-z_][\w$]*)"
_NET = rf"(?:\\\S+\s*|[A-Za-z_][\w$]*)(?:\[\d+(?::\d+)?\])?"
_CONSTANT = r"\d+'[bdho][0-9a-fA-FxXzZ_]+"
_ITEM = rf"(?:{_NET}|{_CONSTANT})"
_MODULE = re.compile(rf"^module\s+({_NAME})\s*\(.*\);$")
_DECLARATION = re.compile(r"^\s*(?:input|output|inout|wire)\b.*;$")
_ASSIGN = re.compile(rf"^\s*assign\s+{_ITEM}\s*=\s*(?:{_ITEM}|\{{\s*{_ITEM}(?:\s*,\s*{_ITEM})*\s*\}})\s*;$")
_INSTANCE = re.compile(rf"^\s*({_NAME})\s+({_NAME})\s*\($")
_CONNECTION = re.compile(r"^\s*\.\w+\(.*\),?$")


def netlist_cells(netlist, top):
    """Count of each cell type in a netlist written by write_verilog -noattr -noexpr.

    Any line that is not a declaration, a plain connection or a cell instance
    fails, because an expression in an assign would be logic left unmapped.
    """
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MappingError(f"{netlist}: mapped netlist not found")
    modules = []
    cells = Counter()
    in_instance = False
    unread = []
    for line in netlist.read_text(errors="replace").splitlines():
        if not line.strip() or re.match(r"^\s*/\*.*\*/\s*$", line):
            continue
        if in_instance:
            if line.strip() == ");":
                in_instance = False
            elif not _CONNECTION.match(line):
                unread.append(line)
            continue
        if match := _MODULE.match(line):
            modules.append(match.group(1))
        elif line.strip() == "endmodule" or _DECLARATION.match(line) or _ASSIGN.match(line):
            pass
        elif match := _INSTANCE.match(line):
            cells[match.group(1).lstrip("\\")] += 1
            in_instance = True
        else:
            unread.append(line)
    if in_instance:
        unread.append("(netlist ends inside a cell instance)")
    if unread:
        raise MappingError(f"{netlist}: cannot read {len(unread)} lines", unread)
    if modules != [top]:
        raise MappingError(f"{netlist}: modules {modules}, expected only {top}")
    if not cells:
        raise MappingError(f"{netlist}: no cells")
    return cells


def check_cells(cells, library):
    unknown = sorted(name for name in cells if name not in library)
    if unknown:
        raise MappingError("cells that are not in the library",
                           [f"{name} ({cells[name]})" for name in unknown])


# OpenSTA logs

_START = re.compile(r"^Startpoint:\s+(\S+)")
_END = re.compile(r"^Endpoint:\s+(\S+)")
_ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time$")
_SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")


def check_sta_log(log, pairs):
    """One timed path for each (input, output) pair, from report_checks."""
    log = Path(log)
    if not log.is_file():
        raise MappingError(f"{log}: OpenSTA log not found")
    text = log.read_text(errors="replace")
    lines = text.splitlines()
    problems = [line for line in lines if re.search(r"warning|error", line, re.I)]
    if problems:
        raise MappingError(f"{log}: OpenSTA reported {len(problems)} warnings or errors",
                           problems)
    if "time_own: finished" not in lines:
        raise MappingError(f"{log}: the log stops before the end of the script")

    reports = []
    for line in lines:
        if match := _START.match(line):
            reports.append({"start": match.group(1)})
        elif reports and (match := _END.match(line)):
            reports[-1]["end"] = match.group(1)
        elif reports and "arrival" not in reports[-1] and (match := _ARRIVAL.match(line)):
            reports[-1]["arrival"] = float(match.group(1))
        elif reports and (match := _SLACK.match(line)):
            reports[-1]["slack"] = float(match.group(1))
            reports[-1]["met"] = match.group(2) == "MET"

    paths = []
    for start, end in pairs:
        found = [report for report in reports
                 if report.get("start") == start and report.get("end") == end]
        if len(found) != 1 or {"arrival", "slack"} - found[0].keys():
            raise MappingError(f"{log}: no complete report_checks path from {start} to {end}")
        report = found[0]
        paths.append(TimedPath(start, end, report["arrival"], report["slack"], report["met"]))
    if len(reports) != len(pairs):
        raise MappingError(f"{log}: {len(reports)} path reports, expected {len(pairs)}")
    check_limits(lines[lines.index("time_own: limits") + 1:lines.index("time_own: finished")]
                 if "time_own: limits" in lines else None, log)
    return paths


# the worst pin of each limit that report_check_types prints
LIMITS = ("max slew", "max capacitance")
_LIMIT_ROW = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+"
                        r"\((MET|VIOLATED)\)$")


def check_limits(lines, log):
    """Each limit's worst pin, which must meet it; a missing section or an unread line fails."""
    if lines is None:
        raise MappingError(f"{log}: no report_check_types section")
    rows, section = {}, None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or text.startswith("Pin "):
            continue
        if text in LIMITS:
            section = text
            rows[section] = []
        elif section and (match := _LIMIT_ROW.match(text)):
            rows[section].append(match)
        else:
            raise MappingError(f"{log}: unread line in the limits report", [line])
    for name in LIMITS:
        if len(rows.get(name, ())) != 1:
            raise MappingError(f"{log}: no worst pin for {name}; every output of our Liberty "
                               f"carries a limit")
    violated = [f"{name}: {match.group(1)} at {match.group(3)} against a limit of "
                f"{match.group(2)}" for name in LIMITS for match in rows[name]
                if match.group(5) == "VIOLATED"]
    if violated:
        raise MappingError(f"{log}: a load or slew beyond the tables of our Liberty", violated)


# tool runs

def _run(tool, arguments, folder, env):
    if shutil.which(tool) is None:
        raise MappingError(f"{tool} is not on PATH")
    # Yosys's abc hangs when TMPDIR is long, so every run uses /tmp.
    env = dict(os.environ, TMPDIR="/tmp", **env)
    try:
        result = subprocess.run([tool, *arguments], cwd=folder, env=env, capture_output=True,
                                text=True, timeout=HUNG_SECONDS)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{tool} hung for more than {HUNG_SECONDS} s in {folder}") from None
    return result


def _fresh(folder, *names):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in names:
        (folder / name).unlink(missing_ok=True)
    return folder


def _yosys(step, design, liberty, folder, netlist, log):
    env = {"STEP": step, "LIBERTY": str(Path(liberty).resolve()),
           "DESIGN": str(design.source), "TOP": design.top,
           "NETLIST": str(Path(netlist).resolve()), "FLATTEN": "1" if design.flatten else "0"}
    result = _run("yosys", ["-q", "-l", log.name, "-c", str(FLOW / "map_own.tcl")],
                  folder, env)
    if result.returncode != 0:
        lines = yosys_problems(log.read_text(errors="replace")) if log.is_file() else []
        raise MappingError(f"{log}: yosys exited with {result.returncode}",
                           lines or (result.stdout + result.stderr).splitlines()[-10:])


def map_design(design, liberty, folder):
    """Map DESIGN in FOLDER/TOP/ onto LIBERTY and check its cells."""
    library = library_cells(liberty)
    folder = _fresh(Path(folder) / design.top, "map.log", f"{design.top}.v")
    netlist = folder / f"{design.top}.v"
    log = folder / "map.log"
    _yosys("map", design, liberty, folder, netlist, log)
    check_yosys_log(log)
    cells = netlist_cells(netlist, design.top)
    check_cells(cells, library)
    return Mapped(design, netlist, cells)


def prove(mapped, liberty):
    """Equivalence of the mapped netlist and its RTL, with the cells read from LIBERTY."""
    library_cells(liberty)
    folder = _fresh(mapped.netlist.parent, "equiv.log")
    log = folder / "equiv.log"
    try:
        _yosys("equiv", mapped.design, liberty, folder, mapped.netlist, log)
    except MappingError:
        # the unproven cells say more than the exit status
        if log.is_file() and "Executing EQUIV_STATUS pass" in log.read_text(errors="replace"):
            check_equiv_log(log)
        raise
    mapped.equiv_cells = check_equiv_log(log)
    return mapped


def time_paths(mapped, liberty, sdc=FLOW / "screen_top.sdc", pairs=None):
    """report_checks of every screen path (or of the port pairs given) in OpenSTA, with
    LIBERTY as the only library, and the limits of its output pins."""
    library_cells(liberty)
    if not Path(sdc).is_file():
        raise MappingError(f"{sdc}: SDC not found")
    if pairs is None:
        pairs = [(path.input, path.output) for path in kit.screen_paths().values()]
    folder = _fresh(mapped.netlist.parent, "sta.log")
    log = folder / "sta.log"
    env = {"LIBERTY": str(Path(liberty).resolve()), "NETLIST": str(mapped.netlist.resolve()),
           "TOP": mapped.design.top, "SDC": str(Path(sdc).resolve()),
           "PATHS": " ".join(port for pair in pairs for port in pair)}
    result = _run("sta", ["-no_init", "-no_splash", "-exit", str(FLOW / "time_own.tcl")],
                  folder, env)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MappingError(f"{log}: sta exited with {result.returncode}",
                           log.read_text().splitlines()[-10:])
    mapped.paths = check_sta_log(log, pairs)
    return mapped


def run(liberty, out):
    results = []
    for design in DESIGNS.values():
        mapped = prove(map_design(design, liberty, out), liberty)
        if design.top == "screen_top":
            time_paths(mapped, liberty)
        results.append(mapped)
    return results


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m tripscreen.timing.mapping")
    parser.add_argument("--lib", required=True, help="our Liberty, such as "
                        "build/lib/typ/trip_screen_typ.lib")
    parser.add_argument("--out", required=True, help="run folder, such as build/map/typ")
    args = parser.parse_args(argv)
    try:
        results = run(args.lib, args.out)
    except (MappingError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for mapped in results:
        print(mapped.summary())
        for path in mapped.paths:
            print(f"  {path.start} -> {path.end}: arrival {path.arrival:.4f} ns, "
                  f"slack {path.slack:.4f} ns ({'MET' if path.met else 'VIOLATED'})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
