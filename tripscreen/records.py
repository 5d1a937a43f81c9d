"""The header line of a report_dcalc record that flow/paths.tcl writes for each path."""

import re
from pathlib import Path

HEADER_FORMAT = "path NAME corner CORNER arrival_ps NUMBER"


class StagesError(Exception):
    pass


_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_HEADER = re.compile(r"path (\S+) corner (\S+) arrival_ps (\S+)")


def _read_lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise StagesError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StagesError(f"{path}: cannot read, {error}") from None
    if not text.strip():
        raise StagesError(f"{path}: file is empty")
    return [line.rstrip() for line in text.splitlines()]


def _number(path, line_number, line, text):
    if not _NUMBER.fullmatch(text):
        raise StagesError(f"{path}:{line_number}: bad number '{text}': '{line}'")
    return float(text)


def _header(path, line):
    match = _HEADER.fullmatch(line)
    if not match:
        raise StagesError(f"{path}:1: first line must read '{HEADER_FORMAT}': '{line}'")
    name, corner, arrival = match.groups()
    return {"path": name, "corner": corner, "arrival_ps": _number(path, 1, line, arrival)}


def path_arrival_ps(path):
    lines = _read_lines(path)
    return _header(path, lines[0])["arrival_ps"]
