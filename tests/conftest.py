"""Shared inputs of the deck, SPEF and ngspice tests."""

import shutil
import subprocess
from pathlib import Path

import pytest

from tripscreen import deck

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
EXPORTED = FIXTURES / "inv_chain_typ"
PATHS = ("inv_chain", "nand_nor", "xor_path")
CASES = ROOT / "tests" / "cases"


def copy_exported(folder, names=PATHS):
    """Path folders as `make paths` leaves them, holding the committed exports at typ."""
    for name in names:
        target = Path(folder) / name
        target.mkdir(parents=True, exist_ok=True)
        for item in ("path.sp", "path.subckt", "dcalc_kit.txt", "loads.csv"):
            shutil.copy(FIXTURES / f"{name}_typ" / item, target / item)
    return Path(folder) / names[0]


@pytest.fixture
def exported():
    return EXPORTED


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="session")
def screen_netlist(tmp_path_factory):
    """screen_paths.sp at typ, built once from the committed export."""
    paths = tmp_path_factory.mktemp("paths") / "typ"
    copy_exported(paths)
    out = paths / "screen_paths.sp"
    deck.write_screen_paths(paths, out)
    return out


def apply_patch(patch, target):
    """Plant a fault patch in a copy; a machine without git or patch fails the test."""
    if shutil.which("git"):
        command = ["git", "apply", str(patch)]
    elif shutil.which("patch"):
        command = ["patch", "-p1", "-i", str(patch)]
    else:
        pytest.fail("neither git nor patch is on this machine, so the fault cannot be applied")
    subprocess.run(command, cwd=target, check=True, capture_output=True)
