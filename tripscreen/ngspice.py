"""One single-threaded ngspice run in a worker's own folder."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit

# A failed run is an error; this bound only stops a hung process.
HUNG_SECONDS = 900

# An unknown control command only prints a line, and the run goes on without it.
_ERROR = re.compile(r"\berror\b|fatal|aborted|singular matrix|timestep too small|"
                    r"no such vector|no such command|failed", re.I)
_VALUE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
_PRINTED = re.compile(r"^(v\([^)]+\))\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def _recovered(line, later):
    """ngspice tries dynamic gmin stepping first for the operating point and falls back to
    true gmin stepping; only the fallback's completion makes that warning harmless."""
    if line.strip() != "Warning: Dynamic gmin stepping failed":
        return False
    for after in later:
        if after.strip() == "Note: True gmin stepping completed":
            return True
        if _ERROR.search(after):
            return False
    return False


class SimulationError(Exception):
    def __init__(self, message, folder=None):
        super().__init__(message)
        self.folder = folder


def prepare(folder):
    """Run folder with the kit's .spiceinit and one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = kit.spiceinit().read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")
    return folder


def environment():
    env = dict(os.environ)
    env["PDK"] = kit.KIT
    env["OMP_NUM_THREADS"] = "1"
    kit.kit_root()
    return env


def run(deck_text, folder, name="deck", seconds=HUNG_SECONDS):
    """Write NAME.sp, run it, and return the measured and printed values; a run that takes
    longer than seconds is ended and fails."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = prepare(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(),
                                capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        log.write_text(f"ngspice hung for more than {seconds} s\n")
        raise SimulationError(f"{deck}: ngspice hung", folder) from None
    log.write_text(result.stdout + result.stderr)
    return parse_log(log, result.returncode)


def parse_log(log, returncode=0):
    log = Path(log)
    text = log.read_text()
    if returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {returncode}", log.parent)
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if _ERROR.search(line) and not _recovered(line, lines[number + 1:]):
            raise SimulationError(f"{log}: {line.strip()}", log.parent)
    values = {}
    for line in text.splitlines():
        line = line.strip()
        match = _PRINTED.match(line) or _VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values
