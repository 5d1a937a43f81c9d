"""The code layout: the base, three wings over it, and report and the command line on top."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "tripscreen"
WINGS = ("qcrit", "charlib", "timing")
TOP = ("report", "__main__")


def imported_parts(path, package=None):
    """Every part of tripscreen that a module imports, as (folder, name): folder is '' for the
    base and a wing's name for a wing, name the module, package or attribute imported."""
    package = package or PACKAGE
    tree = ast.parse(path.read_text(), filename=str(path))
    own = list(path.parent.relative_to(package).parts)
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            if node.level == 0:
                parts = (node.module or "").split(".")
                if parts[0] != "tripscreen":
                    continue
                parts = parts[1:]
            else:
                if node.level - 1 > len(own):
                    raise AssertionError(f"{path}: import above the package")
                parts = own[:len(own) - (node.level - 1)] + (node.module.split(".")
                                                             if node.module else [])
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.Import):
            parts, names = [], []
            for alias in node.names:
                dotted = alias.name.split(".")
                if dotted[0] == "tripscreen" and len(dotted) > 1:
                    found.add((dotted[1] if dotted[1] in WINGS else "", dotted[-1]))
            continue
        else:
            continue
        if parts and parts[0] in WINGS:
            found.add((parts[0], parts[1] if len(parts) > 1 else names[0]))
        elif parts:
            found.add(("", parts[0]))
        else:
            for name in names:
                found.add((name if name in WINGS else "", name))
    return found


def modules():
    return sorted(PACKAGE.rglob("*.py"))


def test_every_wing_and_the_base_hold_modules():
    folders = {path.parent.name for path in modules()}
    assert set(WINGS) <= folders
    assert {"kit", "ngspice", "pool", "deck", "spef", "libfile"} <= {
        path.stem for path in PACKAGE.glob("*.py")}


@pytest.mark.parametrize("wing", WINGS)
def test_no_wing_imports_another(wing):
    for path in sorted((PACKAGE / wing).rglob("*.py")):
        others = {folder for folder, _ in imported_parts(path)} - {"", wing}
        assert not others, f"{path.relative_to(PACKAGE)} imports the wing {sorted(others)}"


def test_base_imports_no_wing():
    for path in sorted(PACKAGE.glob("*.py")):
        if path.stem in TOP:
            continue
        wings = {folder for folder, _ in imported_parts(path)} - {""}
        assert not wings, f"{path.relative_to(PACKAGE)} imports the wing {sorted(wings)}"
        assert not {name for _, name in imported_parts(path)} & set(TOP), path


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, expected", [
    ("from ..charlib import liberty\n", {("charlib", "liberty")}),
    ("from ..charlib.liberty import EDGE_START\n", {("charlib", "liberty")}),
    ("from tripscreen.timing import delays\n", {("timing", "delays")}),
    ("import tripscreen.charlib.nldm\n", {("charlib", "nldm")}),
    ("from .. import kit, libfile\n", {("", "kit"), ("", "libfile")}),
    ("from . import stages\n", {("timing", "stages")}),
    ("def f():\n    from ..qcrit import study\n", {("qcrit", "study")}),
])
def test_imports_of_a_wing_module_are_read_at_any_depth(tmp_path, text, expected):
    path = write(tmp_path / "timing", "probe.py", text)
    assert imported_parts(path, tmp_path) == expected


def test_a_base_module_importing_a_wing_is_seen(tmp_path):
    path = write(tmp_path, "kit.py", "from .charlib import liberty\nfrom . import ngspice, timing\n")
    assert imported_parts(path, tmp_path) == {("charlib", "liberty"), ("", "ngspice"),
                                              ("timing", "timing")}


def test_garbled_module_fails(tmp_path):
    path = write(tmp_path / "qcrit", "broken.py", "from . import (\n")
    with pytest.raises(SyntaxError):
        imported_parts(path, tmp_path)


def test_import_above_the_package_fails(tmp_path):
    path = write(tmp_path / "qcrit", "far.py", "from ... import kit\n")
    with pytest.raises(AssertionError, match="above the package"):
        imported_parts(path, tmp_path)
