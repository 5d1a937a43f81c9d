"""Characterization of the path cells in ngspice: logic, leakage, driver waveform, pins and tables."""

import dataclasses
import itertools
import math
import os
import pickle
import re
from dataclasses import dataclass
from pathlib import Path

from .. import deck, kit, ngspice
from ..kit import cell_spice, write_rows
from ..libfile import EDGE_START

CELLS = ("sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_xor2_1")
SUPPLY_PORTS = {"VDD": "vdd", "VSS": "0"}
OUTPUT_PORTS = ("Y", "X")

CHARACTERIZED = "characterized.pickle"

# normalized voltages of the driver waveform; the ends are extrapolated from their neighbours
WAVE_LEVELS = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99)
# input slew of the inv_1 whose output gives the driver waveform (the SDC's input transition)
WAVE_INPUT_SLEW = 0.0966e-9
# what the inv_1 that gives the driver waveform drives: its description and levels of fanout four
WAVEFORMS = {
    "fanout4": ("an inv_1 into four inv_1", 1),
    "fanout4x4": ("an inv_1 into four inv_1 that each drive four inv_1", 2),
}
DEFAULT_WAVEFORM = "fanout4"
# slews at which the library carries the driver waveform (one shape scaled by the slew)
FIRST_WAVE_SLEWS_NS = (0.0186, 2.507)
# lumped capacitors that the pin capacitance is read between (F)
PIN_SWEEP = tuple(0.5e-15 * 1.25 ** step for step in range(16))

# table point stepping
# We place breakpoints on the expected output edge and keep a coarse step over the window,
# because ngspice's largest step holds for the whole run and a slow input's window is many
# output edges long. The approach breakpoints cover the output's slow start before 20%, which
# sets the delay of a slow input.
WINDOW_STEPS = 100
APPROACH_SPANS = 4
APPROACH_BREAKS = 8
EDGE_MARGIN = 0.75
EDGE_BREAKS = 29
EDGE_MIN_BREAKS = 8
EDGE_RUNS = 3
STEP_CAP = 500
REFERENCE_STEPS = 4000

_ECHO = re.compile(r"^point (\d+)((?:\s+[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)+)\s*$")


class CharacterizationError(Exception):
    pass


@dataclass(frozen=True)
class CellNetlist:
    name: str
    ports: tuple
    inputs: tuple
    output: str


def kit_cell(name):
    """Ports of a kit cell from its .subckt line in the kit's SPICE netlist."""
    text = cell_spice().read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.+)$", text, re.M | re.I)
    if not match:
        raise CharacterizationError(f"{name} is not in the kit's SPICE netlist")
    ports = tuple(match.group(1).split())
    outputs = [port for port in ports if port in OUTPUT_PORTS]
    inputs = tuple(port for port in ports if port not in OUTPUT_PORTS and port not in SUPPLY_PORTS)
    if len(outputs) != 1 or not inputs or not set(SUPPLY_PORTS) <= set(ports):
        raise CharacterizationError(f"{name}: cannot tell its ports apart ({' '.join(ports)})")
    return CellNetlist(name, ports, inputs, outputs[0])


def instance_ports(cell):
    return " ".join(SUPPLY_PORTS.get(port, port) for port in cell.ports)


def header(corner):
    return deck.model_header(corner)


def run(text, folder, name):
    values = ngspice.run(text, folder, name)
    return values, (Path(folder) / f"{name}.log").read_text()


# logic and leakage

def vectors(cell):
    return list(itertools.product((0, 1), repeat=len(cell.inputs)))


def logic(cell, corner, folder):
    """Output level and leakage power (W) of every input vector, from operating points."""
    sources = "\n".join(f"v{pin} {pin} 0 0" for pin in cell.inputs)
    lines = []
    for index, vector in enumerate(vectors(cell)):
        for pin, level in zip(cell.inputs, vector):
            lines.append(f"alter v{pin} dc = {corner.vdd * level:g}")
        lines += ["op", f"let out{index} = v({cell.output})",
                  f"let supply{index} = i(vdd)", f"print out{index} supply{index}"]
    text = deck.render("lib_logic.sp", cell=cell.name, corner=corner.name,
                       header=header(corner), cells=cell_spice(), inputs=sources,
                       ports=instance_ports(cell), vectors="\n".join(lines))
    values, _ = run(text, folder, f"logic_{cell.name}")
    table, leakage = {}, {}
    for index, vector in enumerate(vectors(cell)):
        try:
            out, supply = values[f"out{index}"], values[f"supply{index}"]
        except KeyError:
            raise CharacterizationError(f"{cell.name}: vector {vector} printed no value") from None
        if corner.vdd * 0.1 < out < corner.vdd * 0.9:
            raise CharacterizationError(f"{cell.name}: output at {out:.3f} V for {vector}")
        table[vector] = int(out > corner.vdd / 2)
        # ngspice gives the current into the source's + terminal, so sourcing is negative
        leakage[vector] = -supply * corner.vdd
        if leakage[vector] <= 0:
            raise CharacterizationError(f"{cell.name}: leakage of {vector} is not positive "
                                        f"({leakage[vector]:.3e} W)")
    return table, leakage


def when(cell, state):
    """Liberty condition of a state of some inputs, as in "A&!B"."""
    return "&".join(pin if level else f"!{pin}" for pin, level in state)


def arcs(cell, table):
    """Every (pin, side state, sense) whose side state lets the pin move the output."""
    found = []
    for position, pin in enumerate(cell.inputs):
        others = [other for other in cell.inputs if other != pin]
        for side in itertools.product((0, 1), repeat=len(others)):
            def output(level):
                vector = list(side)
                vector.insert(position, level)
                return table[tuple(vector)]
            if output(0) != output(1):
                sense = "positive_unate" if output(1) > output(0) else "negative_unate"
                found.append((pin, tuple(zip(others, side)), sense))
    if not found:
        raise CharacterizationError(f"{cell.name}: no input moves the output")
    return found


# driver waveform

def wave_loads(levels):
    """Instances of an inv_1 tree on net out: four inv_1 on out, and four more on each of
    them per further level."""
    nets, lines = ["out"], []
    for _ in range(levels):
        driven = []
        for net in nets:
            for number in range(1, 5):
                name = f"load{number}" if net == "out" else f"{net}_{number}"
                lines.append(f"x{name} {name} {net} vdd 0 sg13g2_inv_1")
                driven.append(name)
        nets = driven
    return lines


def driver_waveform(corner, folder, condition=DEFAULT_WAVEFORM):
    """Rising output of an inv_1 into its load condition, as times per unit of 20% to 80%
    span."""
    if condition not in WAVEFORMS:
        raise CharacterizationError(f"no driver waveform condition {condition!r} (one of "
                                    f"{', '.join(WAVEFORMS)})")
    described, levels = WAVEFORMS[condition]
    start = EDGE_START
    end = start + WAVE_INPUT_SLEW / 0.6
    measures = [f"meas tran level{index} when v(out)={level * corner.vdd:.6g} rise=1"
                for index, level in enumerate(WAVE_LEVELS)]
    text = deck.render("lib_wave.sp", condition=described, corner=corner.name,
                       header=header(corner), cells=cell_spice(),
                       loads="\n".join(wave_loads(levels)), start=f"{start:.6e}",
                       end=f"{end:.6e}",
                       step="0.5p", stop=f"{start + 2e-9:.6e}", measures="\n".join(measures))
    values, _ = run(text, folder, "driver_waveform")
    times = []
    for index, level in enumerate(WAVE_LEVELS):
        if f"level{index}" not in values:
            raise CharacterizationError(f"driver waveform: no crossing of {level:.0%}")
        times.append(values[f"level{index}"])
    return normalize(WAVE_LEVELS, times)


def normalize(levels, times):
    """Voltages 0 to 1 and times scaled so that the 20% to 80% span is one unit."""
    levels, times = list(levels), list(times)
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CharacterizationError("driver waveform is not monotonic")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise CharacterizationError("driver waveform levels are not increasing")
    if not (levels[0] > 0 and levels[-1] < 1 and 0.2 in levels and 0.8 in levels):
        raise CharacterizationError("driver waveform needs levels inside (0, 1) with 20% and 80%")
    first = times[0] - levels[0] * (times[1] - times[0]) / (levels[1] - levels[0])
    last = times[-1] + (1 - levels[-1]) * (times[-1] - times[-2]) / (levels[-1] - levels[-2])
    levels = [0.0] + levels + [1.0]
    times = [first] + times + [last]
    span = times[levels.index(0.8)] - times[levels.index(0.2)]
    return tuple(levels), tuple((time - first) / span for time in times)


def edge_points(waveform, corner, rising, slew_param="slew"):
    """PWL corner points of a driver-shaped input edge whose 20% to 80% span is the slew."""
    levels, shape = waveform
    points = [("0", f"{0 if rising else corner.vdd:g}")]
    for level, time in zip(levels, shape):
        volts = level if rising else 1 - level
        points.append((f"{{{EDGE_START:.6e}+{time:.6f}*{slew_param}}}",
                       f"{volts * corner.vdd:.6g}"))
    return " ".join(f"{time} {volts}" for time, volts in points)


# tables

def point_window(slew, load, waveform):
    """Stop time and largest step of one table point."""
    edge = slew * waveform[1][-1]
    # the output settles within 1 ns plus 80 kohm times the load after the input edge
    stop = EDGE_START + edge + 1e-9 + 80e3 * load
    # 250 steps hold delay within 0.12%, slew within 0.5% and energy within 0.07 fJ of
    # 4000 steps on the inv_1 A and xor2_1 A falling tables at typ, but leave a slow input's
    # output edge only four of them, so the edge gets breakpoints of its own
    return stop, stop / WINDOW_STEPS


# breakpoints on the output edge

def edge_region(first, second):
    """Breakpoint spans of an output edge expected to cross 20% and 80% (in time order) at
    first and second (s): the approach from APPROACH_SPANS 20% to 80% spans before the edge,
    and the edge itself with EDGE_MARGIN of a span either side."""
    if not 0 < first < second:
        raise CharacterizationError(f"output crossings at {first!r} s and {second!r} s "
                                    f"are no edge")
    span = second - first
    # the output cannot move before the input edge starts
    floor = EDGE_START / 2
    return (max(first - APPROACH_SPANS * span, floor), max(first - EDGE_MARGIN * span, floor),
            second + EDGE_MARGIN * span)


def breakpoints(region, stop):
    """APPROACH_BREAKS times over the approach and EDGE_BREAKS over the edge, or one past the
    stop time when there is no region."""
    if region is None:
        return [2 * stop]
    approach, start, end = region
    times = [approach + number * (start - approach) / APPROACH_BREAKS
             for number in range(APPROACH_BREAKS)] if start > approach else []
    return times + [start + number * (end - start) / (EDGE_BREAKS - 1)
                    for number in range(EDGE_BREAKS)]


def edge_resolved(region, first, second):
    """Both crossings among the edge breakpoints, with at least EDGE_MIN_BREAKS intervals
    between them."""
    if region is None:
        return False
    _, start, end = region
    interval = (end - start) / (EDGE_BREAKS - 1)
    return start <= first < second <= end and second - first >= EDGE_MIN_BREAKS * interval


def table_lines(cell, corner, index, slew, load, output_rising, input_rising, waveform,
                new_slew=True, region=None, steps=None):
    """One point; the input edge is rebuilt (alterparam and reset) only when the slew changes.

    region places the breakpoints on the output edge; steps sets a uniform step of the window
    instead, for a reference run.
    """
    stop, step = point_window(slew, load, waveform)
    if steps is not None:
        step = stop / steps
    half = corner.vdd / 2
    into = "rise" if input_rising else "fall"
    out = "rise" if output_rising else "fall"
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    first, second = (low, high) if output_rising else (high, low)
    edge = [f"alterparam slew={slew:.6e}", "reset"] if new_slew else []
    ticks = " ".join(f"{time:.6e} 0" for time in breakpoints(region, stop))
    return edge + [
        f"alter cload={load:.6e}",
        f"alter @vbreak[pwl] = [ 0 0 {ticks} ]",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        f"meas tran delay trig v(in_pin) val={half:.6g} {into}=1 "
        f"targ v({cell.output}) val={half:.6g} {out}=1",
        f"meas tran transition trig v({cell.output}) val={first:.6g} {out}=1 "
        f"targ v({cell.output}) val={second:.6g} {out}=1",
        f"meas tran middle when v({cell.output})={half:.6g} {out}=1",
        f"meas tran first when v({cell.output})={first:.6g} {out}=1",
        f"meas tran second when v({cell.output})={second:.6g} {out}=1",
        f"meas tran charge integ i(vdd) from=0 to={stop:.4e}",
        "let steps = length(time)",
        f"echo point {index} $&delay $&transition $&middle $&charge {stop:.6e} $&first "
        f"$&second $&steps",
        "destroy all",
    ]


def parse_points(log, count, what):
    """The echo line of every point, in order; a missing or garbled one fails the table."""
    found = {}
    for line in log.splitlines():
        match = _ECHO.match(line.strip())
        if match:
            found[int(match.group(1))] = [float(value) for value in match.group(2).split()]
        elif line.strip().startswith("point "):
            raise CharacterizationError(f"{what}: garbled measure line '{line.strip()}'")
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise CharacterizationError(f"{what}: no measures for points {missing[:5]}")
    return [found[index] for index in range(count)]


@dataclass
class TableRun:
    output_rising: bool
    delays: list            # ns
    transitions: list       # ns
    energies: list          # (supplied, leakage) pJ
    edges: list             # measured (first, second) crossing times, s
    steps: list             # ngspice time points of the counted run of each point
    runs: list              # runs of each point until its edge was resolved
    processes: int


def table_process(cell, pin, state, input_rising, output_rising, points, regions, corner,
                  waveform, folder, steps=None):
    """One ngspice process over the points, sorted by slew so that each slew resets once."""
    ties = "\n".join(f"v{other} {other} 0 {corner.vdd * level:g}" for other, level in state)
    ports = " ".join("in_pin" if port == pin else SUPPLY_PORTS.get(port, port)
                     for port in cell.ports)
    lines = []
    previous = None
    for index in sorted(range(len(points)), key=lambda index: points[index]):
        slew_ns, load_pf = points[index]
        lines += table_lines(cell, corner, index, slew_ns * 1e-9, load_pf * 1e-12, output_rising,
                             input_rising, waveform, new_slew=slew_ns != previous,
                             region=regions[index], steps=steps)
        previous = slew_ns
    edge = "rising" if input_rising else "falling"
    text = deck.render("lib_table.sp", cell=cell.name, pin=pin, input_edge=edge,
                       state=when(cell, state) or "no side input", corner=corner.name,
                       count=len(points), header=header(corner), cells=cell_spice(), ties=ties,
                       pwl=edge_points(waveform, corner, input_rising), ports=ports,
                       output=cell.output, points="\n".join(lines))
    name = f"table_{cell.name}_{pin}_{edge}"
    _, log = run(text, folder, name)
    return parse_points(log, len(points), name), name


def simulate_points(cell, pin, state, input_rising, sense, points, corner, waveform, folder,
                    leakage=None, expected=None):
    """Delay, transition and supply energy at each (slew ns, load pF) point of one arc edge.

    expected gives the output's 20% and 80% crossing times (s) where earlier points predict
    them, and None where nothing does. A point counts only when its measured edge lies inside
    its breakpoints with EDGE_MIN_BREAKS intervals between the crossings; any other point is run
    again with the breakpoints on the edge it measured, and fails after EDGE_RUNS runs.

    leakage maps the input vector before and after the edge to its leakage power (W), from
    the operating points. The supply current at rest inside a transient rings with the
    trapezoidal rule, so it is not used for the leakage part of the energy.
    """
    output_rising = input_rising == (sense == "positive_unate")
    expected = expected or [None] * len(points)
    regions = [None if edge is None else edge_region(*edge) for edge in expected]
    rows, runs = [None] * len(points), [0] * len(points)
    waiting = list(range(len(points)))
    processes = 0
    while waiting:
        found, name = table_process(cell, pin, state, input_rising, output_rising,
                                    [points[index] for index in waiting],
                                    [regions[index] for index in waiting], corner, waveform,
                                    folder)
        processes += 1
        again = []
        for index, row in zip(waiting, found):
            runs[index] += 1
            first, second, steps = row[5:8]
            if steps > STEP_CAP:
                raise CharacterizationError(
                    f"{name}: {points[index]} took {steps:.0f} time points, more than the cap "
                    f"of {STEP_CAP}")
            if edge_resolved(regions[index], first, second):
                rows[index] = row
            elif runs[index] == EDGE_RUNS:
                raise CharacterizationError(
                    f"{name}: output edge at {points[index]} not resolved in {EDGE_RUNS} runs "
                    f"(crossings at {first:.4e} s and {second:.4e} s)")
            else:
                regions[index] = edge_region(first, second)
                again.append(index)
        waiting = again

    before, after = rest_leakage(cell, pin, state, input_rising, leakage)
    result = TableRun(output_rising, [], [], [], [], [], runs, processes)
    for (slew_ns, load_pf), row in zip(points, rows):
        delay, transition, middle, charge, stop, first, second, steps = row
        if delay <= 0 or transition <= 0:
            raise CharacterizationError(f"{name}: delay {delay:.3e} s or transition "
                                        f"{transition:.3e} s at {slew_ns} ns, {load_pf} pF")
        # supply energy of the whole window and its leakage part (pJ)
        supplied = -charge * corner.vdd * 1e12
        result.delays.append(delay * 1e9)
        result.transitions.append(transition * 1e9)
        result.energies.append((supplied, window_leakage(before, after, middle, stop)))
        result.edges.append((first, second))
        result.steps.append(int(steps))
    return result


def simulate_table(cell, pin, state, input_rising, sense, points, corner, waveform, folder,
                   leakage=None):
    """simulate_points with no expected edge, as (output_rising, delays, transitions,
    energies)."""
    result = simulate_points(cell, pin, state, input_rising, sense, points, corner, waveform,
                             folder, leakage)
    return result.output_rising, result.delays, result.transitions, result.energies


def reference_points(cell, pin, state, input_rising, sense, points, corner, waveform, folder,
                     steps=REFERENCE_STEPS):
    """Delay and transition (ns) with a uniform step of the window, and no breakpoints."""
    output_rising = input_rising == (sense == "positive_unate")
    rows, _ = table_process(cell, pin, state, input_rising, output_rising, points,
                            [None] * len(points), corner, waveform, folder, steps=steps)
    return [(row[0] * 1e9, row[1] * 1e9) for row in rows]


def rest_leakage(cell, pin, state, input_rising, leakage):
    """Leakage power (W) of the input vectors before and after the edge."""
    if leakage is None:
        return 0.0, 0.0
    levels = dict(state)
    found = []
    for level in ((0, 1) if input_rising else (1, 0)):
        vector = tuple(level if name == pin else levels[name] for name in cell.inputs)
        if vector not in leakage:
            raise CharacterizationError(f"{cell.name}: no leakage for {vector}")
        found.append(leakage[vector])
    return tuple(found)


def window_leakage(before_w, after_w, middle_s, stop_s):
    """Leakage energy (pJ) of a table window, with the state before the output's 50% crossing
    leaking up to middle_s and the state after it from there to stop_s."""
    if not (before_w >= 0 and after_w >= 0):
        raise CharacterizationError(f"leakage of {before_w!r} W before and {after_w!r} W "
                                    f"after the edge cannot be used")
    if not 0 <= middle_s <= stop_s:
        raise CharacterizationError(f"output crossing at {middle_s!r} s lies outside the "
                                    f"window from 0 to {stop_s!r} s")
    return (before_w * middle_s + after_w * (stop_s - middle_s)) * 1e12


def internal_energy(supplied, leakage, load_pf, vdd, output_rising):
    """Internal energy (pJ): supply energy less leakage, less the load's C V^2 when it charges."""
    return supplied - leakage - (load_pf * vdd ** 2 if output_rising else 0.0)


# pin capacitance

def pin_capacitance(cell, pin, state, corner, waveform, folder):
    """Lumped capacitance with the real pin's 50% delay from an inv_1, rising and falling (F).

    Also returns the full-swing charge over the supply, which is what a pin draws, not
    what the delay calculator should add.
    """
    ties = "\n".join(f"v{other} {other} 0 {corner.vdd * level:g}" for other, level in state)
    slew = WAVE_INPUT_SLEW
    # falling then rising driver input: the pin rises first, then falls
    rise = edge_points(waveform, corner, False, f"{slew:.6e}")
    fall_start = 0.6e-9
    levels, shape = waveform
    points = [rise]
    for level, time in zip(levels, shape):
        points.append(f"{fall_start + EDGE_START + time * slew:.6e} {level * corner.vdd:.6g}")
    stop = 2 * fall_start
    half = corner.vdd / 2
    lines = []
    for index, capacitance in enumerate(PIN_SWEEP):
        lines += [
            f"alterparam ccap={capacitance:.6e}", "reset", f"tran 1p {stop:.4e} 0 1p",
            f"meas tran real_rise trig v(in) val={half:.6g} fall=1 targ v({pin}) val={half:.6g} rise=1",
            f"meas tran real_fall trig v(in) val={half:.6g} rise=1 targ v({pin}) val={half:.6g} fall=1",
            f"meas tran lumped_rise trig v(in) val={half:.6g} fall=1 targ v(lumped) val={half:.6g} rise=1",
            f"meas tran lumped_fall trig v(in) val={half:.6g} rise=1 targ v(lumped) val={half:.6g} fall=1",
            f"meas tran charge integ i(vsense) from=0 to={fall_start:.4e}",
            f"echo point {index} $&real_rise $&real_fall $&lumped_rise $&lumped_fall $&charge",
        ]
    text = deck.render("lib_pincap.sp", cell=cell.name, pin=pin, corner=corner.name,
                       state=when(cell, state) or "no side input", header=header(corner),
                       cells=cell_spice(), pwl=" ".join(points), ties=ties,
                       ports=instance_ports(cell), output=cell.output, points="\n".join(lines))
    name = f"pincap_{cell.name}_{pin}"
    _, log = run(text, folder, name)
    rows = parse_points(log, len(PIN_SWEEP), name)
    real_rise, real_fall, charge = rows[0][0], rows[0][1], rows[0][4]
    rise = match_capacitance([row[2] for row in rows], real_rise, name, "rise")
    fall = match_capacitance([row[3] for row in rows], real_fall, name, "fall")
    return rise, fall, charge / corner.vdd


def match_capacitance(delays, target, name, edge):
    """Capacitance of the sweep where the lumped delay equals the real one, interpolated."""
    for index in range(len(PIN_SWEEP) - 1):
        low, high = delays[index], delays[index + 1]
        if high <= low:
            raise CharacterizationError(f"{name}: lumped {edge} delay does not grow with C")
        if low <= target <= high:
            share = (target - low) / (high - low)
            return PIN_SWEEP[index] + share * (PIN_SWEEP[index + 1] - PIN_SWEEP[index])
    raise CharacterizationError(f"{name}: real {edge} delay {target:.4e} s lies outside the "
                                f"sweep ({delays[0]:.4e} to {delays[-1]:.4e} s)")


# one refinement unit: a pin and an output edge, every side state that moves it

@dataclass(frozen=True)
class Unit:
    cell: str
    pin: str
    output_rising: bool
    states: tuple       # ((side state, sense), ...)


def units(cell, found_arcs):
    found = []
    for pin in cell.inputs:
        states = tuple((state, sense) for arc_pin, state, sense in found_arcs if arc_pin == pin)
        for output_rising in (True, False):
            found.append(Unit(cell.name, pin, output_rising, states))
    return found


def state_key(state):
    return "&".join(f"{pin}={level}" for pin, level in state) or "none"


def edge_tables(edges):
    """Tables of the 20% and 80% crossing times (s) over a full grid of (slew, load) points,
    or None when the points are no full grid."""
    from . import nldm
    slews = sorted({slew for slew, _ in edges})
    loads = sorted({load for _, load in edges})
    if len(slews) < 2 or len(loads) < 2 or len(edges) != len(slews) * len(loads):
        return None
    return tuple(nldm.Table(slews, loads, [[edges[(slew, load)][part] for load in loads]
                                           for slew in slews]) for part in (0, 1))


def expected_edge(tables, point):
    """Crossing times of a point read from the last grid, or None outside it."""
    from . import nldm
    if tables is None:
        return None
    slew, load = point
    index_1, index_2 = tables[0].index_1, tables[0].index_2
    if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
        return None
    first, second = (nldm.bilinear(table, slew, load) for table in tables)
    return (first, second) if 0 < first < second else None


def characterize_unit(task, folder):
    """Grid, judgement and refinement of every table of one unit, in the worker's folder."""
    unit, corner_name, waveform, leakage = task
    from . import nldm
    corner = kit.corner(corner_name)
    cell = kit_cell(unit.cell)
    energies = {}
    counts = {"processes": 0, "points": 0, "runs": 0, "most_steps": 0}

    done = {}
    edges = {}
    grids = {}

    def simulate(points):
        """Points seen in an earlier pass (the old grid) are not run again. Each point's
        breakpoints come from the last full grid of its table; the first grid has none."""
        values = {}
        unique = list(dict.fromkeys(points))
        for state, sense in unit.states:
            key = state_key(state)
            fresh = [point for point in unique if (key, point) not in done]
            if fresh:
                input_rising = unit.output_rising == (sense == "positive_unate")
                grid = grids.get(key)
                result = simulate_points(
                    cell, unit.pin, state, input_rising, sense, fresh, corner, waveform, folder,
                    leakage, [expected_edge(grid and grid[1], point) for point in fresh])
                counts["processes"] += result.processes
                counts["points"] += len(fresh)
                counts["runs"] += sum(result.runs)
                counts["most_steps"] = max(counts["most_steps"], *result.steps)
                for point, delay, transition, value, edge in zip(
                        fresh, result.delays, result.transitions, result.energies, result.edges):
                    done[(key, point)] = (delay, transition)
                    energies[(key, point)] = value
                    edges[(key, point)] = edge
            tables = edge_tables({point: edges[(key, point)] for point in unique})
            if tables and len(unique) > grids.get(key, (0, None))[0]:
                grids[key] = (len(unique), tables)
            values[f"{key}|delay"] = [done[(key, point)][0] for point in points]
            values[f"{key}|transition"] = [done[(key, point)][1] for point in points]
        return values

    tables, history, worst = nldm.refinement_loop(simulate, nldm.FIRST_SLEWS_NS,
                                                  nldm.FIRST_LOADS_PF)
    energy = {}
    for state, _ in unit.states:
        key = state_key(state)
        grid = tables[f"{key}|delay"]
        for part, name in ((0, "supplied"), (1, "leakage")):
            energy[(key, name)] = nldm.Table(
                grid.index_1, grid.index_2,
                [[energies[(key, (x, y))][part] for y in grid.index_2] for x in grid.index_1])
    return {"unit": unit, "tables": tables, "energy": energy, "history": history,
            "worst": worst, **counts}


def characterize_pins(task, folder):
    cell_name, pin, state, corner_name, waveform = task
    cell = kit_cell(cell_name)
    rise, fall, charge = pin_capacitance(cell, pin, state, kit.corner(corner_name), waveform,
                                         folder)
    return {"cell": cell_name, "pin": pin, "rise": rise, "fall": fall, "charge": charge}


def characterize_logic(task, folder):
    cell_name, corner_name = task
    cell = kit_cell(cell_name)
    table, leakage = logic(cell, kit.corner(corner_name), folder)
    return {"cell": cell_name, "table": table, "leakage": leakage}


# library

KINDS = {True: ("cell_rise", "rise_transition"), False: ("cell_fall", "fall_transition")}


def slower(first, second):
    """Pointwise the slower of two side states: its delay and its own transition."""
    from . import nldm
    if (first[0].index_1, first[0].index_2) != (second[0].index_1, second[0].index_2):
        raise CharacterizationError("side states of one pin do not share their index")
    delays, transitions = [], []
    for row in range(len(first[0].index_1)):
        pairs = [(first[0].values[row][col], first[1].values[row][col])
                 if first[0].values[row][col] >= second[0].values[row][col]
                 else (second[0].values[row][col], second[1].values[row][col])
                 for col in range(len(first[0].index_2))]
        delays.append([delay for delay, _ in pairs])
        transitions.append([transition for _, transition in pairs])
    index = (first[0].index_1, first[0].index_2)
    return nldm.Table(*index, delays), nldm.Table(*index, transitions)


def power_table(result, key, vdd):
    from . import nldm
    supplied, leakage = result["energy"][(key, "supplied")], result["energy"][(key, "leakage")]
    rising = result["unit"].output_rising
    return nldm.Table(supplied.index_1, supplied.index_2, [
        [internal_energy(supplied.values[row][col], leakage.values[row][col], load, vdd, rising)
         for col, load in enumerate(supplied.index_2)] for row in range(len(supplied.index_1))])


def cell_model(cell, logic_result, pins, results, area, vdd):
    """The libwrite cell of one characterized cell."""
    from . import libwrite
    table = logic_result["table"]
    function = libwrite.function_from_truth_table(list(cell.inputs), table)
    leakage = tuple((when(cell, tuple(zip(cell.inputs, vector))), power)
                    for vector, power in sorted(logic_result["leakage"].items()))
    input_pins = []
    for pin in cell.inputs:
        found = pins[pin]
        input_pins.append(libwrite.InputPin(
            pin, (found["rise"] + found["fall"]) / 2 * 1e12, found["rise"] * 1e12,
            found["fall"] * 1e12))

    arcs, powers = [], []
    for pin in cell.inputs:
        by_edge = {result["unit"].output_rising: result for result in results
                   if result["unit"].pin == pin}
        states = by_edge[True]["unit"].states
        tables = {}
        for output_rising, result in by_edge.items():
            for state, _ in states:
                key = state_key(state)
                tables[(key, output_rising)] = (result["tables"][f"{key}|delay"],
                                                result["tables"][f"{key}|transition"],
                                                power_table(result, key, vdd))
        conditional = len(states) > 1
        for state, sense in states:
            key = state_key(state)
            condition = when(cell, state) if conditional else None
            arcs.append(libwrite.Arc(
                pin, sense, condition, libwrite.sdf_cond(condition) if condition else None,
                tables[(key, True)][0], tables[(key, False)][0],
                tables[(key, True)][1], tables[(key, False)][1]))
            powers.append(libwrite.Power(pin, condition, tables[(key, True)][2],
                                         tables[(key, False)][2]))
        if conditional:
            if len(states) != 2:
                raise CharacterizationError(f"{cell.name} {pin}: {len(states)} side states")
            first, second = (state_key(state) for state, _ in states)
            rise = slower(tables[(first, True)][:2], tables[(second, True)][:2])
            fall = slower(tables[(first, False)][:2], tables[(second, False)][:2])
            arcs.append(libwrite.Arc(pin, "non_unate", None, None, rise[0], fall[0], rise[1],
                                     fall[1]))
    output = libwrite.OutputPin(cell.output, function, tuple(arcs), tuple(powers))
    return libwrite.Cell(cell.name, area, tuple(input_pins) + (output,), leakage)


def unseen_rows(cell_name, results):
    """Worst unseen-point error of the final pass per arc kind."""
    rows = {}
    for result in results:
        delay_kind, transition_kind = KINDS[result["unit"].output_rising]
        worst = result["history"][-1]["worst"]
        for name, entry in worst.items():
            kind = delay_kind if name.endswith("|delay") else transition_kind
            if kind not in rows or entry["ratio"] > rows[kind]["ratio"]:
                rows[kind] = {"cell": cell_name, "kind": kind, "state": name.split("|")[0],
                              "slew_ns": entry["x"], "load_pf": entry["y"],
                              "table_ns": entry["value"], "spice_ns": entry["reference"],
                              "error_pct": entry["error_pct"], "error_ps": entry["error_ps"],
                              "ratio": entry["ratio"],
                              "passes": len(result["history"])}
    return [rows[kind] for kind in sorted(rows)]


# batch

def characterize_task(task, folder):
    kind, rest = task[0], task[1:]
    work = {"unit": characterize_unit, "pin": characterize_pins, "logic": characterize_logic}
    return work[kind](rest, folder)


def task_label(task):
    if task[0] == "unit":
        unit = task[1]
        return f"{unit.cell} {unit.pin} {'rise' if unit.output_rising else 'fall'}"
    return f"{task[0]} {task[1]} {task[2] if task[0] == 'pin' else ''}".strip()


def characterize(corner, jobs, out, cells=CELLS, condition=DEFAULT_WAVEFORM):
    """Every table, pin and state of the cells at one corner, then the library."""
    import json
    import time
    from . import libwrite
    from .. import pool
    began = time.perf_counter()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    setup = pool.BUILD / "runs" / f"{os.getpid()}-setup"
    waveform = driver_waveform(corner, setup, condition)

    logic_results = pool.run(characterize_task, [("logic", name, corner.name) for name in cells],
                             jobs, task_label)
    failed = pool.errors(logic_results)
    if failed:
        raise CharacterizationError("; ".join(failed))
    logic_by_cell = {result["cell"]: result for result in logic_results}

    tasks = []
    for name in cells:
        cell = kit_cell(name)
        found = arcs(cell, logic_by_cell[name]["table"])
        tasks += [("unit", unit, corner.name, waveform, logic_by_cell[name]["leakage"])
                  for unit in units(cell, found)]
        for pin in cell.inputs:
            state = next(state for arc_pin, state, _ in found if arc_pin == pin)
            tasks.append(("pin", name, pin, state, corner.name, waveform))
    # the two-state xor2_1 units take longest, so they start first
    tasks.sort(key=lambda task: -(len(task[1].states) if task[0] == "unit" else 0))
    results = pool.run(characterize_task, tasks, jobs, task_label)
    failed = pool.errors(results)
    if failed:
        raise CharacterizationError("; ".join(failed))

    lef = kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    data = {
        "corner": corner, "cells": tuple(cells), "waveform": waveform,
        "waveform_condition": condition, "logic": logic_by_cell,
        "results": results, "areas": libwrite.lef_areas(lef, cells), "jobs": jobs,
        "ngspice_processes": 1 + len(logic_results) + sum(result.get("processes", 1)
                                                          for result in results),
        "seconds": round(time.perf_counter() - began, 1),
    }
    with open(out / CHARACTERIZED, "wb") as handle:
        pickle.dump(data, handle)
    return write_library(data, out)


def write_library(data, out, sample=None, sample_out=None):
    """Assemble the characterized cells into the library, and write its side files."""
    import json
    from . import libwrite
    out = Path(out)
    corner, cells, waveform, results = data["corner"], data["cells"], data["waveform"], \
        data["results"]
    models, left_out, unseen, pins_report = [], {}, [], []
    for name in cells:
        cell = kit_cell(name)
        mine = [result for result in results if "unit" in result and result["unit"].cell == name]
        pins = {result["pin"]: result for result in results
                if "pin" in result and result.get("cell") == name}
        unseen += unseen_rows(name, mine)
        pins_report += [{"cell": name, "pin": pin, "rise_pf": found["rise"] * 1e12,
                         "fall_pf": found["fall"] * 1e12, "charge_pf": found["charge"] * 1e12}
                        for pin, found in pins.items()]
        misses = [result["worst"] for result in mine if result["worst"]]
        if misses:
            worst = max((entry for miss in misses for entry in miss.values()),
                        key=lambda entry: entry["ratio"])
            left_out[name] = worst
            continue
        models.append(cell_model(cell, data["logic"][name], pins, mine, data["areas"][name],
                                 corner.vdd))

    levels, shape = waveform
    library = libwrite.Library(
        f"trip_screen_{corner.name}", corner.vdd, corner.temp, corner.name, tuple(models),
        libwrite.DriverWaveform(tuple(FIRST_WAVE_SLEWS_NS), tuple(levels),
                                tuple(tuple(time * slew for time in shape)
                                      for slew in FIRST_WAVE_SLEWS_NS)))
    path = out / f"trip_screen_{corner.name}.lib"
    condition = data.get("waveform_condition", DEFAULT_WAVEFORM)
    comment = (f"generated by tripscreen.charlib.liberty from ngspice runs of the kit's cell netlists "
               f"at {corner.name} ({corner.section}, {corner.vdd:g} V, {corner.temp:g} C), "
               f"driven by the output of {WAVEFORMS[condition][0]}")
    libwrite.write_liberty(library, path, comment=comment)
    if sample:
        chosen = tuple(model for model in models if model.name == sample)
        if not chosen:
            raise CharacterizationError(f"{sample} is not in the written library")
        libwrite.write_liberty(dataclasses.replace(library, cells=chosen), sample_out,
                               comment=f"{comment}; {sample} only, as a sample")

    write_rows(out / "unseen.csv", unseen)
    write_rows(out / "pins.csv", pins_report)
    write_rows(out / "left_out.csv", [{"cell": name, "error_pct": entry["error_pct"],
                                       "error_ps": entry["error_ps"], "slew_ns": entry["x"],
                                       "load_pf": entry["y"]}
                                      for name, entry in left_out.items()],
               ["cell", "error_pct", "error_ps", "slew_ns", "load_pf"])
    summary = {
        "corner": corner.name, "waveform": condition, "jobs": data["jobs"], "cells": list(cells),
        "written": [model.name for model in models], "left_out": sorted(left_out),
        "ngspice_processes": data["ngspice_processes"], "seconds": data["seconds"],
        "units": [{"cell": result["unit"].cell, "pin": result["unit"].pin,
                   "output": "rise" if result["unit"].output_rising else "fall",
                   "processes": result["processes"], "points": result.get("points"),
                   "runs": result.get("runs"), "most_steps": result.get("most_steps"),
                   "passes": [{key: entry[key] for key in ("pass", "index_1_size",
                                                          "index_2_size", "judgement_points",
                                                          "misses", "worst_pct")}
                              for entry in result["history"]],
                   "index_1": list(result["tables"][next(iter(result["tables"]))].index_1),
                   "index_2": list(result["tables"][next(iter(result["tables"]))].index_2)}
                  for result in results if "unit" in result],
    }
    (out / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
    return path, summary


# step check: our stepping against a uniform step of the window

# the two points of brief:liberty:steps, as (corner, cell, pin, side state, sense,
# input rising, slew ns, load pF)
STEP_POINTS = (
    ("fast", "sg13g2_xor2_1", "B", (("A", 0),), "positive_unate", True, 2.157, 0.0122),
    ("typ", "sg13g2_xor2_1", "B", (("A", 0),), "positive_unate", False, 1.632, 0.0052),
)
STEP_LIMIT_PCT = 0.5
STEP_WORST = 3
STEP_CHECK = "steps.csv"
STEP_NUMBERS = ("slew_ns", "load_pf", "delay_ps", "reference_delay_ps", "delay_error_pct",
                "slew_ps", "reference_slew_ps", "slew_error_pct", "runs", "steps")
STEP_FIELDS = ("set", "corner", "cell", "pin", "state", "input", "output") + STEP_NUMBERS


def step_task(task, folder):
    """One arc edge at its points, with our stepping and with REFERENCE_STEPS uniform steps."""
    kind, corner_name, cell_name, pin, state, sense, input_rising, points, waveform = task
    from . import nldm
    corner = kit.corner(corner_name)
    cell = kit_cell(cell_name)
    ours = simulate_points(cell, pin, state, input_rising, sense, points, corner, waveform,
                           folder)
    reference = reference_points(cell, pin, state, input_rising, sense, points, corner,
                                 waveform, folder)
    rows = []
    for index, ((slew_ns, load_pf), (delay, transition)) in enumerate(zip(points, reference)):
        rows.append({
            "set": kind, "corner": corner_name, "cell": cell_name, "pin": pin,
            "state": when(cell, state) or "none", "input": "rise" if input_rising else "fall",
            "output": "rise" if ours.output_rising else "fall", "slew_ns": slew_ns,
            "load_pf": load_pf, "delay_ps": ours.delays[index] * 1e3,
            "reference_delay_ps": delay * 1e3,
            "delay_error_pct": nldm.error_pct(ours.delays[index], delay),
            "slew_ps": ours.transitions[index] * 1e3, "reference_slew_ps": transition * 1e3,
            "slew_error_pct": nldm.error_pct(ours.transitions[index], transition),
            "runs": ours.runs[index], "steps": ours.steps[index]})
    return rows


def step_check(corner_name, jobs, folder, cells=CELLS):
    """The points of the row, and a sweep of the largest first slew over the first loads on
    every arc edge of every cell at one corner."""
    from . import nldm
    from .. import pool
    folder = Path(folder)
    waveforms = {}

    def waveform(name):
        if name not in waveforms:
            waveforms[name] = driver_waveform(kit.corner(name), folder / f"waveform_{name}")
        return waveforms[name]

    tasks = [("row", corner, name, pin, state, sense, rising, ((slew, load),), waveform(corner))
             for corner, name, pin, state, sense, rising, slew, load in STEP_POINTS]
    sweep = tuple((nldm.FIRST_SLEWS_NS[-1], load) for load in nldm.FIRST_LOADS_PF)
    corner = kit.corner(corner_name)
    for name in cells:
        cell = kit_cell(name)
        table, _ = logic(cell, corner, folder / "logic")
        for pin, state, sense in arcs(cell, table):
            tasks += [("sweep", corner_name, name, pin, state, sense, rising, sweep,
                       waveform(corner_name)) for rising in (True, False)]
    results = pool.run(step_task, tasks, jobs,
                       lambda task: f"{task[2]} {task[3]} {'rise' if task[6] else 'fall'}")
    failed = pool.errors(results)
    if failed:
        raise CharacterizationError("; ".join(failed))
    return [row for rows in results for row in rows]


def step_error(row):
    return max(abs(float(row["delay_error_pct"])), abs(float(row["slew_error_pct"])))


def step_verdict(rows):
    """The points of the row and the worst STEP_WORST of the sweep, and those of them past
    STEP_LIMIT_PCT in delay or slew."""
    for row in rows:
        for field in STEP_FIELDS:
            if field not in row:
                raise CharacterizationError(f"step check row without {field}: {row}")
        for field in STEP_NUMBERS:
            try:
                value = float(row[field])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise CharacterizationError(f"step check row with {field} {row[field]!r}")
    points = [row for row in rows if row["set"] == "row"]
    sweep = [row for row in rows if row["set"] == "sweep"]
    if len(points) != len(STEP_POINTS) or len(sweep) < STEP_WORST:
        raise CharacterizationError(f"step check has {len(points)} row points and {len(sweep)} "
                                    f"sweep points, not {len(STEP_POINTS)} and at least "
                                    f"{STEP_WORST}")
    # on equal errors the lower slew and load come first, whatever the order of the rows
    sweep.sort(key=lambda row: (-step_error(row), float(row["slew_ns"]), float(row["load_pf"]),
                                row["cell"], row["pin"], row["state"], row["input"]))
    checked = points + sweep[:STEP_WORST]
    return checked, [row for row in checked if step_error(row) > STEP_LIMIT_PCT]


def read_step_rows(path):
    import csv
    path = Path(path)
    if not path.is_file():
        raise CharacterizationError(f"no {path}: run python -m tripscreen.charlib --step-check")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# signoff applies a pending row only under the name of the configuration that judges it
LIBRARY_CONFIGURATION = "trip-screen-lib"


def pending_key(cell_name, corner_name):
    """signoff/pending key of a cell left out of our Liberty at one corner."""
    return f"{LIBRARY_CONFIGURATION}:liberty:{cell_name}/{corner_name}/present"


def gate(out, corner_name, pending):
    """Accuracy gate: a written cell met every unseen point; a cell left out is listed pending."""
    import csv
    out, pending = Path(out), Path(pending)
    for needed in ("summary.json", "unseen.csv", "left_out.csv"):
        if not (out / needed).is_file():
            raise CharacterizationError(f"no {out / needed}: the library was not characterized")
    import json
    summary = json.loads((out / "summary.json").read_text())
    listed = kit.pending_rows(pending)
    problems = []
    with open(out / "left_out.csv", newline="") as handle:
        left_out = {row["cell"]: row for row in csv.DictReader(handle)}
    for name, row in left_out.items():
        key = pending_key(name, corner_name)
        if key not in listed:
            problems.append(f"{name} misses by {float(row['error_pct']):.2f}% and is left out, "
                            f"but {key} is not in {pending}")
    with open(out / "unseen.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            if row["cell"] in summary["written"] and float(row["ratio"]) > 1:
                problems.append(f"{row['cell']} {row['kind']} is written but misses by "
                                f"{float(row['error_pct']):.2f}% at an unseen point")
    for name in summary["written"]:
        key = pending_key(name, corner_name)
        if key in listed:
            problems.append(f"{key} is pending but {name} passed and is written")
    if problems:
        raise CharacterizationError("; ".join(problems))
    return summary


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python -m tripscreen.charlib")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--cell", action="append", choices=CELLS)
    parser.add_argument("--out")
    parser.add_argument("--waveform", choices=WAVEFORMS, default=DEFAULT_WAVEFORM,
                        help="load of the inv_1 whose output gives the driver waveform")
    parser.add_argument("--write-only", action="store_true",
                        help="write the library again from the saved characterization")
    parser.add_argument("--sample", choices=CELLS, help="with --write-only: also one cell alone")
    parser.add_argument("--sample-out")
    parser.add_argument("--gate", action="store_true",
                        help="check a characterized library against signoff/pending")
    parser.add_argument("--step-check", action="store_true",
                        help="the points of brief:liberty:steps and a sweep of the largest slew "
                             "against a uniform step, into build/lib/steps.csv")
    args = parser.parse_args(argv)
    from . import libwrite, nldm
    from .. import pool
    try:
        corner = kit.corner(args.corner)
        out = args.out or f"build/lib/{corner.name}"
        if args.write_only:
            with open(Path(out) / CHARACTERIZED, "rb") as handle:
                path, summary = write_library(pickle.load(handle), out, args.sample,
                                              args.sample_out)
            print(f"{path}: written again from {Path(out) / CHARACTERIZED}")
            return 0
        if args.step_check:
            rows = step_check(corner.name, args.jobs,
                              pool.BUILD / "runs" / f"{os.getpid()}-steps")
            path = Path(args.out or "build/lib") / STEP_CHECK
            path.parent.mkdir(parents=True, exist_ok=True)
            write_rows(path, rows, list(STEP_FIELDS))
            checked, missed = step_verdict(read_step_rows(path))
            for row in checked:
                print(f"{row['set']:5} {row['corner']:4} {row['cell']} {row['pin']} "
                      f"{row['state']} {row['output']} {float(row['slew_ns']):.4f} ns "
                      f"{1000 * float(row['load_pf']):.1f} fF: delay "
                      f"{float(row['delay_error_pct']):+.3f}%, slew "
                      f"{float(row['slew_error_pct']):+.3f}%")
            print(f"{path}: {len(rows)} points, {len(missed)} of the checked past "
                  f"{STEP_LIMIT_PCT}%")
            return 1 if missed else 0
        if args.gate:
            summary = gate(out, corner.name, kit.ROOT / "signoff" / "pending")
            print(f"{out}: {len(summary['written'])} cells met every unseen point; left out "
                  f"and pending: {', '.join(summary['left_out']) or 'none'}")
            return 0
        path, summary = characterize(corner, args.jobs, out, tuple(args.cell or CELLS),
                                     args.waveform)
    except (CharacterizationError, ngspice.SimulationError, kit.KitError, deck.DeckError,
            libwrite.LibertyError, nldm.TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(summary['written'])} cells written, left out: "
          f"{', '.join(summary['left_out']) or 'none'}; {summary['ngspice_processes']} ngspice "
          f"processes in {summary['seconds']:.0f} s on {args.jobs} workers")
    return 0


if __name__ == "__main__":
    # Run through the package's own module, so that the characterization pickle names its
    # dataclasses tripscreen.charlib.liberty and not __main__, and other modules can load it.
    from tripscreen.charlib import liberty
    raise SystemExit(liberty.main())
