"""Nominal Qcrit of the screen paths at one corner."""

import contextlib
import os
import re
import time
from dataclasses import dataclass
from pathlib import Path

from .. import deck, kit, ngspice
from . import factors, qcrit, session
from .strike import Pulse

BUILD = Path("build")
SHAPES = ("double", "sqrt")
RUNNERS = ("session", "fresh")
TRANSISTORS = ("nmos", "pmos")
# the specification's charge_error limit (at most 1%)
CHARGE_TOLERANCE = 0.01
# Our own read-back bounds, not limits of the specification. ngspice prints the
# temperature source to seven digits. The strike peak, sampled at a step of tr/5,
# came within 0.05% of the closed form at base, while column L, the smallest of
# J, L and M in this respect, moves the double-exponential peak by 1.7%.
TEMPERATURE_TOLERANCE = 1e-3
PEAK_TOLERANCE = 0.01


class StrikeError(Exception):
    pass


@dataclass(frozen=True)
class Setup:
    """What a strike deck needs besides the pulse.

    A trial of the screen carries its levels, the vth that column F shifts by, and the
    netlist that the levels were applied to; a nominal run leaves them empty.
    """
    path: str
    corner: kit.Corner
    netlist: str
    input_level: float
    output_high: bool
    path_delay: float
    signoff: bool = False
    levels: tuple = ()
    vth: tuple = ()
    source: str = ""


def nominal_levels(shape, transistor):
    return {"J": SHAPES.index(shape) * 2 - 1, "N": TRANSISTORS.index(transistor) * 2 - 1}


def measure_vth(corner, folder):
    """vth that PSP reports for each device type at the corner; column F shifts by 10% of it."""
    text = deck.render("vth.sp", corner=corner.name, header=deck.model_header(corner))
    values = ngspice.run(text, folder, "vth")
    vth = {}
    for model in ("nmos", "pmos"):
        value = values.get(f"vth_{model}")
        if value is None:
            raise StrikeError(f"{folder}: no vth printed for {model}")
        if not 0.1 < value < corner.vdd:
            raise StrikeError(f"{folder}: {model} vth of {value:.4f} V is outside (0.1 V, vdd)")
        vth[model] = value
    return vth


def input_level(path, corner, netlist, transistor, folder, signoff=False):
    """DC input that puts the struck node where the transistor type can upset it."""
    want_high = transistor == "nmos"
    seen = []
    for level in (0.0, corner.vdd):
        values = ngspice.run(deck.level_deck(path, corner, netlist, level, signoff), folder, "level")
        for key in ("v(struck)", "v(out)"):
            if key not in values:
                raise StrikeError(f"{path}: operating point printed no {key}")
        node, out = values["v(struck)"], values["v(out)"]
        seen.append((level, node))
        if (node > corner.vdd / 2) == want_high:
            return level, out > corner.vdd / 2
    raise StrikeError(f"{path}: no input level sets the struck node "
                      f"{'high' if want_high else 'low'} for a {transistor} strike (seen {seen})")


def netlist_text(path, depth=0):
    """A netlist with its .include lines replaced by the files they name (signoff wraps ours)."""
    if not path.is_file():
        raise StrikeError(f"no netlist {path}")
    if depth > 4:
        raise StrikeError(f"{path}: includes nest more than four deep")
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r'^\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if match:
            lines.append(netlist_text(path.parent / match.group(1), depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


def strike_text(setup, pulse, transistor, charge_param=False):
    """The strike deck of one run, with the read-back checks it must pass."""
    levels = factors.levels_of(dict(setup.levels) or nominal_levels(pulse.shape, transistor))
    if (factors.shape(levels), factors.transistor(levels)) != (pulse.shape, transistor):
        raise StrikeError(f"{setup.path}: a {pulse.shape} {transistor} strike does not match "
                          f"the trial's columns J and N")
    corner = setup.corner
    vdd = factors.vdd(levels, corner)
    vth = dict(setup.vth) or None
    source = netlist_text(Path(setup.source or setup.netlist))
    input_high = setup.input_level > 0
    checks = factors.readbacks(source, setup.path, levels, corner, vth, input_high)
    own = not setup.signoff
    text = deck.strike_deck(
        setup.path, corner, setup.netlist, pulse, transistor, vdd if input_high else 0.0,
        setup.output_high, setup.path_delay, setup.signoff,
        vdd=vdd if own else None, temp=factors.temperature(levels, corner) if own else None,
        end_load=factors.end_load(levels), alters=factors.alters(source, setup.path, levels, vth),
        readbacks=factors.readback_lines(checks), charge_param=charge_param)
    return text, checks, levels


def strike(setup, pulse, transistor, folder, check_charge=True, live=None):
    """One strike run: True when the output crossed half the trial's supply.

    A fresh ngspice process runs the deck, or the live session when one is given.
    """
    text, checks, levels = strike_text(setup, pulse, transistor, charge_param=live is not None)
    corner = setup.corner
    vdd = factors.vdd(levels, corner)
    if live is None:
        values = ngspice.run(text, folder, "strike")
    else:
        values = live.run(text, "strike")
    for key in ("out_extreme", "charge", "struck_start", "strike_peak", "temperature"):
        if key not in values:
            raise ngspice.SimulationError(f"{folder}: measure {key} missing", Path(folder))

    # every level must have reached the simulator
    wrong = factors.compare(checks, values)
    if abs(values["temperature"] - factors.temperature(levels, corner)) > TEMPERATURE_TOLERANCE:
        wrong.append(f"temperature (K): {values['temperature']:.4f} degC, expected "
                     f"{factors.temperature(levels, corner):.4f} degC")
    # Without the charge check (replays) the strike's size is a reported figure, not an error.
    peak = float(pulse.current(pulse.peak_time))
    if check_charge and abs(values["strike_peak"] - peak) > PEAK_TOLERANCE * peak:
        wrong.append(f"strike peak (J, L, M): {values['strike_peak']:.4e} A, expected "
                     f"{peak:.4e} A")
    if (values["struck_start"] > vdd / 2) != (transistor == "nmos"):
        wrong.append(f"struck node at {values['struck_start']:.3f} V before a {transistor} "
                     f"strike (N)")
    if wrong:
        raise ngspice.SimulationError(f"{folder}: read-back differs: " + "; ".join(wrong[:5]),
                                      Path(folder))

    error = abs(values["charge"] - pulse.charge) / pulse.charge
    values["charge_error"] = error
    if check_charge and error > CHARGE_TOLERANCE:
        raise ngspice.SimulationError(
            f"{folder}: injected {values['charge'] * 1e15:.4f} fC for "
            f"{pulse.charge * 1e15:.4f} fC requested ({100 * error:.2f}%)", Path(folder))
    half = vdd / 2
    flipped = values["out_extreme"] < half if setup.output_high else values["out_extreme"] > half
    return flipped, values


def keep_failed(folder, failed_dir):
    """Copy the failed run's deck and log before the worker runs again."""
    failed_dir = Path(failed_dir)
    failed_dir.mkdir(parents=True, exist_ok=True)
    for item in Path(folder).glob("*.sp"):
        (failed_dir / item.name).write_text(item.read_text())
    for item in Path(folder).glob("*.log"):
        (failed_dir / item.name).write_text(item.read_text())
    return failed_dir


def make_pulse(setup, shape, charge):
    """A trial's pulse follows its columns J, L and M; a nominal one is at base."""
    if setup.levels:
        return factors.pulse(factors.levels_of(dict(setup.levels)), charge)
    return Pulse(shape, charge)


def find_qcrit(setup, shape, transistor, folder, failed_dir, runner="session", **search):
    """Qcrit search for one shape and strike type; a failed run keeps its files.

    The session runner loads the deck once and only alters the charge between runs, the
    fresh runner starts ngspice for every run. Any failed run ends the search, and with it
    the session, so the worker's next search starts a new one.
    """
    if runner not in RUNNERS:
        raise StrikeError(f"runner must be one of {', '.join(RUNNERS)}, not '{runner}'")
    timings = []

    runs = session.Session(folder) if runner == "session" else contextlib.nullcontext()
    with runs as live:

        def flip(charge_fc):
            began = time.perf_counter()
            try:
                flipped, _ = strike(setup, make_pulse(setup, shape, charge_fc * 1e-15),
                                    transistor, folder, live=live)
            except ngspice.SimulationError as error:
                kept = keep_failed(folder, failed_dir)
                raise ngspice.SimulationError(f"{error} (deck and log kept in {kept})", kept) \
                    from None
            timings.append(time.perf_counter() - began)
            return flipped

        result = qcrit.search(flip, **search)
    return result, timings


def path_delay(path_dir):
    from .. import records
    return records.path_arrival_ps(Path(path_dir) / "dcalc_kit.txt") * 1e-12


def make_setup(path, corner, transistor, folder, signoff=False, netlist=None):
    """Input level and path delay for one path; under signoff, its netlist."""
    netlist = os.environ.get("SIGNOFF_NETLIST", "") if signoff else \
        str(Path(netlist or BUILD / "paths" / corner.name / "screen_paths.sp").resolve())
    if not Path(netlist).is_file():
        raise StrikeError(f"no path netlist '{netlist}'")
    level, output_high = input_level(path, corner, netlist, transistor, folder, signoff)
    delay = path_delay(BUILD / "paths" / corner.name / path)
    return Setup(path, corner, netlist, level, output_high, delay, signoff)
