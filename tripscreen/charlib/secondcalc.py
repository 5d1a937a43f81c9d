"""Second calculation of what signoff cannot see: leakage per state, internal energy, one delay a cell."""

import argparse
import sys
from pathlib import Path

from .. import deck, kit, libfile, ngspice
from ..libfile import edge_source
from . import liberty, nldm

# the specification's 10% for leakage and energy, and 5% or 2 ps for a delay
ENERGY_SHARE = 0.10
SLEW_NS = 0.0954
ENERGY_LOADS_PF = (0.0066, 0.0243)
DELAY_LOAD_PF = 0.0122
ENERGY_CELL = "sg13g2_inv_1"


class SecondCalculationError(Exception):
    pass


def table(values):
    return nldm.Table(values["index_1"], values["index_2"], values["values"])


def render(cell, corner, what, source, analysis, load_pf, state=(), port_map=None):
    names = {**liberty.SUPPLY_PORTS, cell.output: "out", **(port_map or {})}
    ports = " ".join(names.get(port, port) for port in cell.ports)
    ties = "\n".join(f"v{pin} {pin} 0 {corner.vdd * level:g}" for pin, level in state)
    return deck.render("second_calc.sp", cell=cell.name, what=what, corner=corner.name,
                       header=deck.model_header(corner), cells=liberty.cell_spice(), ties=ties,
                       source=source, ports=ports, load=f"{load_pf * 1e-12:.6e}",
                       analysis=analysis)


def leakage(values, corner, folder):
    """Each state's leakage against a plain operating point (supply current times supply)."""
    cell = liberty.kit_cell(ENERGY_CELL)
    rows = []
    for when, liberty_nw in values["cells"][cell.name]["leakage_power"]:
        level = 0 if when.startswith("!") else 1
        text = render(cell, corner, f"leakage with {when}", f"{corner.vdd * level:g}",
                      ".control\nop\nlet supply = i(vdd)\nprint supply\n.endc", 0.0,
                      port_map={cell.inputs[0]: "in"})
        found = ngspice.run(text, folder, "leakage")
        if "supply" not in found:
            raise SecondCalculationError(f"leakage with {when}: no supply current printed")
        spice_nw = -found["supply"] * corner.vdd * 1e9
        rows.append(("leakage", when, liberty_nw, spice_nw))
    return rows


def transient(values, corner, cell, state, input_rising, output_rising, load_pf, folder, name):
    stop = liberty.EDGE_START + SLEW_NS * 1e-9 * 3 + 1e-9 + 80e3 * load_pf * 1e-12
    step = stop / 4000
    half = corner.vdd / 2
    into, out = ("rise" if input_rising else "fall"), ("rise" if output_rising else "fall")
    analysis = "\n".join([
        f".tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f".meas tran delay trig v(in) val={half:g} {into}=1 targ v(out) val={half:g} {out}=1",
        f".meas tran middle when v(out)={half:g} {out}=1",
        f".meas tran charge integ i(vdd) from=0 to={stop:.4e}",
    ])
    pin = next(pin for pin in cell.inputs if pin not in dict(state))
    text = render(cell, corner, name, edge_source(values, corner, SLEW_NS, input_rising),
                  analysis, load_pf, state, port_map={pin: "in"})
    found = ngspice.run(text, folder, name)
    for key in ("delay", "middle", "charge"):
        if key not in found:
            raise SecondCalculationError(f"{name}: measure {key} missing")
    return found, stop


def energy(values, corner, folder, leaked_nw):
    """Rise and fall internal energy of inv_1 at two loads, from the supply charge of a deck of
    its own: E = V Q less leakage, less the load's C V^2 on a rising output.

    leaked_nw gives the leakage of the input low ("!A") and high ("A") from the plain
    operating points of the leakage check.
    """
    cell = liberty.kit_cell(ENERGY_CELL)
    power = values["cells"][cell.name]["pins"][cell.output]["internal_power"][0]
    rows = []
    for load_pf in ENERGY_LOADS_PF:
        for output_rising in (True, False):
            name = f"energy_{'rise' if output_rising else 'fall'}_{load_pf * 1000:g}fF"
            found, stop = transient(values, corner, cell, (), not output_rising, output_rising,
                                    load_pf, folder, name)
            supplied = -found["charge"] * corner.vdd
            before, after = ("A", "!A") if output_rising else ("!A", "A")
            leaked = 1e-9 * (leaked_nw[before] * found["middle"]
                             + leaked_nw[after] * (stop - found["middle"]))
            load = load_pf * 1e-12 * corner.vdd ** 2 if output_rising else 0.0
            hand_fj = (supplied - leaked - load) * 1e15
            kind = "rise_power" if output_rising else "fall_power"
            liberty_fj = nldm.bilinear(table(power[kind]), SLEW_NS, load_pf) * 1e3
            rows.append((kind, f"{load_pf * 1000:g} fF", liberty_fj, hand_fj))
    return rows


def delays(values, corner, folder):
    """One delay point of every cell against a deck built for that cell alone."""
    rows = []
    for name, cell_values in values["cells"].items():
        cell = liberty.kit_cell(name)
        arc = cell_values["pins"][cell.output]["timing"][0]
        state = ()
        if arc["when"]:
            state = tuple((term.lstrip("!"), 0 if term.startswith("!") else 1)
                          for term in arc["when"].split("&"))
        else:
            others = [pin for pin in cell.inputs if pin != arc["related_pin"]]
            # the non-controlling level of the other inputs, read from the function
            if others:
                level = 0 if "|" in cell_values["pins"][cell.output]["function"] else 1
                state = tuple((pin, level) for pin in others)
        positive = arc["timing_sense"] == "positive_unate"
        found, _ = transient(values, corner, cell, state, positive, True, DELAY_LOAD_PF, folder,
                             f"delay_{name}")
        liberty_ps = nldm.bilinear(table(arc["cell_rise"]), SLEW_NS, DELAY_LOAD_PF) * 1e3
        rows.append(("cell_rise", f"{name} {arc['related_pin']}", liberty_ps,
                     found["delay"] * 1e12))
    return rows


def judge(rows):
    """Rows of (kind, where, liberty, second calculation) that miss their bound."""
    missed = []
    for kind, where, ours, second in rows:
        if kind == "cell_rise":
            bound = max(0.05 * abs(second), 2.0)
        else:
            bound = ENERGY_SHARE * abs(second)
        if abs(ours - second) > bound:
            missed.append((kind, where, ours, second))
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tripscreen.charlib.secondcalc")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--lib")
    args = parser.parse_args(argv)
    corner = kit.corner(args.corner)
    path = Path(args.lib or f"build/lib/{corner.name}/trip_screen_{corner.name}.lib")
    folder = Path("build/runs/second_calc")
    try:
        if not path.is_file():
            raise SecondCalculationError(f"no library {path}")
        values = libfile.read_liberty_values(path)
        leaks = leakage(values, corner, folder)
        rows = leaks + energy(values, corner, folder,
                              {when: spice for _, when, _, spice in leaks}) \
            + delays(values, corner, folder)
    except (SecondCalculationError, ngspice.SimulationError, libfile.LibertyError,
            liberty.CharacterizationError, nldm.TableError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    units = {"leakage": "nW", "rise_power": "fJ", "fall_power": "fJ", "cell_rise": "ps"}
    for kind, where, ours, second in rows:
        print(f"{kind} {where}: Liberty {ours:.4g} {units[kind]}, second calculation "
              f"{second:.4g} {units[kind]}")
    missed = judge(rows)
    for kind, where, ours, second in missed:
        print(f"MISS {kind} {where}: {ours:.4g} against {second:.4g}", file=sys.stderr)
    print(f"second calculation: {len(rows)} figures, {len(missed)} missed")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
