"""Kit, corners and screen paths."""

import csv
import os
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    liberty: str

    def lib_line(self):
        return f".lib cornerMOSlv.lib {self.section}"


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0, "sg13g2_stdcell_typ_1p20V_25C"),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0, "sg13g2_stdcell_slow_1p08V_125C"),
    "fast": Corner("fast", "mos_ff", 1.32, -40.0, "sg13g2_stdcell_fast_1p32V_m40C"),
}


@dataclass(frozen=True)
class ScreenPath:
    name: str
    input: str
    output: str
    struck: str
    cells: tuple

    @property
    def struck_pin(self):
        return self.struck


def signoff_corner():
    """The corner that signoff runs a bench at, from its environment."""
    try:
        name = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise KitError(f"signoff environment incomplete: {error}") from None
    ours = corner(name)
    return Corner(name, ours.section, vdd, temp, ours.liberty)


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


def pending_rows(path):
    """Rows of signoff/pending by key; a missing file has none."""
    path = Path(path)
    if not path.is_file():
        return {}
    return {line.split()[0]: line for line in path.read_text().splitlines() if line.strip()}


def listing_problem(key, missed, figure, rows, pending):
    """A miss needs its row carrying the figure, and a row needs its miss; None when both hold."""
    if not missed:
        return f"{key} is pending but its figure is met" if key in rows else None
    if key not in rows:
        return f"missed by {figure}, but {key} is not in {pending}"
    if figure not in rows[key]:
        return f"{key} must carry the measured figure, {figure}"
    return None


def screen_paths(table=ROOT / "flow" / "screen_paths.csv"):
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {
        row["path"]: ScreenPath(row["path"], row["input"], row["output"], row["struck"],
                                tuple(row["cells"].split()))
        for row in rows
    }


def screen_path(name):
    paths = screen_paths()
    if name not in paths:
        raise KitError(f"unknown path '{name}' (known: {', '.join(paths)})")
    return paths[name]


def kit_root(kit=None):
    """The kit folder; KIT_NAME may name another kit, which must exist."""
    kit = kit or os.environ.get("KIT_NAME", KIT)
    if kit != KIT:
        raise KitError(f"kit '{kit}' is not supported: trip-screen runs on {KIT} only")
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    root = Path(os.environ["PDK_ROOT"]) / kit
    if not root.is_dir():
        raise KitError(f"kit '{kit}' not found under PDK_ROOT ({root})")
    return root


def spiceinit(kit=None):
    path = kit_root(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise KitError(f"no ngspice .spiceinit in kit '{kit or KIT}'")
    return path


def liberty(corner_name, kit=None):
    name = corner(corner_name).liberty
    path = kit_root(kit) / "libs.ref" / "sg13g2_stdcell" / "lib" / f"{name}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty {name} not found")
    return path


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m tripscreen.kit")
    parser.add_argument("what", choices=["liberty", "lib-line", "cell-spice", "lef"])
    parser.add_argument("corner", nargs="?", default="typ")
    args = parser.parse_args(argv)
    cells = kit_root() / "libs.ref" / "sg13g2_stdcell"
    if args.what == "liberty":
        print(liberty(args.corner))
    elif args.what == "lib-line":
        print(corner(args.corner).lib_line())
    elif args.what == "cell-spice":
        print(cells / "spice" / "sg13g2_stdcell.spice")
    else:
        print(cells / "lef")


if __name__ == "__main__":
    try:
        main()
    except KitError as error:
        raise SystemExit(f"error: {error}")


def cell_spice():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def write_rows(path, rows, fields=None):
    import csv
    fields = fields or (list(rows[0]) if rows else [])
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        writer.writerows(rows)
