"""One stage as on the paths: report_dcalc with our Liberty against ngspice, delay and slew."""

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .. import deck, kit, libfile, ngspice
from ..libfile import edge_source
from . import stages

SLEW_NS = 0.0966
FALL_START = 0.6e-9


class OneStageError(Exception):
    pass


def bound_ps(spice_ps):
    """The stage bound of the specification: 5% or 2 ps, whichever is larger."""
    return max(0.05 * abs(spice_ps), 2.0)


def spice(values, corner, folder):
    """Delay and 20% to 80% slew of the driver's output, rising and falling (ps)."""
    rising = edge_source(values, corner, SLEW_NS, False)
    falling = edge_source(values, corner, SLEW_NS, True)
    # the input falls (the stage output rises), then rises again
    points = rising[len("pwl("):-1].split()
    later = falling[len("pwl("):-1].split()[2:]
    for time, volts in zip(later[::2], later[1::2]):
        points += [f"{float(time) + FALL_START:.6e}", volts]
    text = deck.render("one_stage.sp", corner=corner.name, header=deck.model_header(corner),
                       cells=kit.cell_spice(), source="pwl(" + " ".join(points) + ")",
                       stop=f"{2 * FALL_START:.4e}", half=f"{corner.vdd / 2:g}",
                       low=f"{0.2 * corner.vdd:g}", high=f"{0.8 * corner.vdd:g}")
    found = ngspice.run(text, folder, "one_stage")
    wanted = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")
    missing = [key for key in wanted if key not in found]
    if missing:
        raise OneStageError(f"one-stage deck: no {', '.join(missing)}")
    return {key: found[key] * 1e12 for key in wanted}


def dcalc(lib, corner, folder):
    """report_dcalc of u_driver with our Liberty, read by the stage reader."""
    if shutil.which("sta") is None:
        raise OneStageError("sta is not on PATH")
    out = Path(folder) / "dcalc_own.txt"
    env = dict(os.environ, LIBERTY=str(Path(lib).resolve()), OUT=str(out.resolve()),
               CORNER=corner.name)
    script = kit.ROOT / "flow" / "one_stage.tcl"
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], env=env,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (Path(folder) / "sta.log").write_text(log)
    bad = [line for line in log.splitlines() if "Warning" in line or "Error" in line]
    if result.returncode != 0 or bad:
        raise OneStageError(f"OpenSTA on the one-stage case: {bad[:3] or result.returncode}")
    rows = stages.parse_dcalc(out)
    found = {}
    for _, row in rows.iterrows():
        edge = row["to_edge"]
        found[f"delay_{edge}"] = row["delay_ps"]
        found[f"slew_{edge}"] = row["slew_ps"]
    return found


def measure(lib, corner, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = libfile.read_liberty_values(lib)
    simulated = spice(values, corner, folder)
    timed = dcalc(lib, corner, folder)
    return compare(simulated, timed)


def compare(simulated, timed):
    """Delays are judged as a stage; slews are reported beside them."""
    rows = []
    for key in ("delay_rise", "delay_fall", "slew_rise", "slew_fall"):
        if key not in timed or key not in simulated:
            raise OneStageError(f"no {key} from {'report_dcalc' if key in simulated else 'ngspice'}")
        error = timed[key] - simulated[key]
        judged = key.startswith("delay")
        rows.append({"figure": key, "spice_ps": simulated[key], "dcalc_ps": timed[key],
                     "error_ps": error, "error_pct": 100 * error / simulated[key],
                     "bound_ps": bound_ps(simulated[key]) if judged else "",
                     "within": abs(error) <= bound_ps(simulated[key]) if judged else ""})
    return rows


def pending_key(corner_name, figure):
    return f"brief:delays:one_stage/{corner_name}/{figure.split('_')[1]}"


def check_pending(rows, corner_name, pending):
    """A delay beyond the stage bound is a listed miss whose row carries its error."""
    listed = kit.pending_rows(pending)
    problems = []
    for row in rows:
        if row["within"] == "":
            continue
        problem = kit.listing_problem(pending_key(corner_name, row["figure"]), not row["within"],
                                      f"{row['error_pct']:+.1f}%", listed, pending)
        if problem:
            problems.append(f"{row['figure']}: {problem}")
    if problems:
        raise OneStageError("; ".join(problems))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.timing.onestage")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--lib")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    corner = kit.corner(args.corner)
    lib = Path(args.lib or f"build/lib/{corner.name}/trip_screen_{corner.name}.lib")
    out = Path(args.out or f"build/lib/{corner.name}/one_stage.csv")
    try:
        if not lib.is_file():
            raise OneStageError(f"no library {lib}")
        rows = measure(lib, corner, Path("build/runs/one_stage") / corner.name)
        kit.write_rows(out, rows)
        for row in rows:
            verdict = "reported" if row["within"] == "" else \
                f"{'within' if row['within'] else 'OUTSIDE'} {row['bound_ps']:.2f} ps"
            print(f"{row['figure']}: ngspice {row['spice_ps']:.2f} ps, report_dcalc "
                  f"{row['dcalc_ps']:.2f} ps, error {row['error_ps']:+.2f} ps "
                  f"({row['error_pct']:+.1f}%), {verdict}")
        check_pending(rows, corner.name, kit.ROOT / "signoff" / "pending")
    except (OneStageError, ngspice.SimulationError, libfile.LibertyError,
            stages.StagesError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
