import dataclasses
import re

import pytest

from tripscreen import deck, kit, ngspice
from tripscreen.qcrit import factors, screen, study
from tripscreen.qcrit.strike import Pulse

pytestmark = pytest.mark.ngspice

TYP = kit.corner("typ")
CELLS = ("inv_1", "nand2_1", "nor2_1", "xor2_1", "buf_1")


def kit_cell(name):
    text = open(kit.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice"
                / "sg13g2_stdcell.spice").read()
    match = re.search(rf"^\.subckt sg13g2_{name} .*?^\.ends", text, re.S | re.M | re.I)
    assert match, name
    return [line for line in match.group(0).splitlines() if not line.startswith("*")]


def test_wrapper_gives_the_kit_diffusion_at_base(tmp_path):
    """With as, ad, ps and pd at 0 and z1, z2 at base, the wrapper rebuilds the kit's values."""
    lines, checks = [], []
    for cell in CELLS:
        subckt = kit_cell(cell)
        ports = subckt[0].split()[2:]
        renamed = [subckt[0].replace(f"sg13g2_{cell}", f"zeroed_{cell}", 1)]
        for line in subckt[1:]:
            item = factors.device(line)
            if item is None:
                renamed.append(line)
                continue
            renamed.append(factors.device_line(line, {"as": "0", "ad": "0", "ps": "0", "pd": "0",
                                                      "z1": "0.34e-6", "z2": "0.38e-6"}))
            inner = factors.INNER[item.model]
            for key in factors.DIFFUSION:
                checks.append((f"@n.x{cell}.{item.name}.{inner}[{key}]".lower(), item.params[key]))
        lines += renamed
        # inputs and VSS at 0, outputs on nodes of their own
        nodes = " ".join("vdd" if port == "VDD" else f"{cell}_{port}" if port in ("X", "Y")
                         else "0" for port in ports)
        lines.append(f"x{cell} {nodes} zeroed_{cell}")
    lets = [f"let rb{index} = {vector}" for index, (vector, _) in enumerate(checks)]
    text = "\n".join(["* kit diffusion rebuilt by the model wrapper", TYP.lib_line(), *lines,
                      "vdd vdd 0 1.2", ".control", "op", *lets,
                      *[f"print rb{index}" for index in range(len(checks))], ".endc", ".end", ""])
    values = ngspice.run(text, tmp_path, "diffusion")
    assert len(checks) == 4 * (2 + 4 + 4 + 10 + 4)
    for index, (vector, expected) in enumerate(checks):
        assert values[f"rb{index}"] == pytest.approx(expected, rel=1e-6), vector


@pytest.mark.parametrize("model", ["nmos", "pmos"])
def test_delvto_moves_vth_by_its_value(tmp_path, model):
    vth = study.measure_vth(TYP, tmp_path / "base")
    shift = 0.1 * vth[model]
    text = deck.render("vth.sp", corner="typ", header=deck.model_header(TYP))
    device = {"nmos": "@n.xn.nsg13_lv_nmos", "pmos": "@n.xp.nsg13_lv_pmos"}[model]
    text = text.replace(".control\n", f".control\nalter {device}[delvto]={shift:.6e}\n")
    shifted = ngspice.run(text, tmp_path / "shifted", "vth")[f"vth_{model}"]
    assert shifted - vth[model] == pytest.approx(shift, rel=1e-4)


@pytest.fixture(scope="module")
def base_setup(screen_netlist):
    delay = study.path_delay(screen_netlist.parent / "inv_chain")
    return study.Setup("inv_chain", TYP, str(screen_netlist), 0.0, False, delay,
                       source=str(screen_netlist))


@pytest.mark.parametrize("level", [-1, 1])
def test_trial_levels_reach_the_simulator(tmp_path, base_setup, level):
    """Every column at one level: each read-back matches, or strike() raises."""
    vth = study.measure_vth(TYP, tmp_path / "vth")
    levels = {letter: level for letter in factors.COLUMNS}
    setup = screen.trial_setup(base_setup, levels, vth, tmp_path)
    if level > 0:
        setup = dataclasses.replace(setup, input_level=TYP.vdd, output_high=True)
    pulse = study.make_pulse(setup, factors.shape(levels), 10e-15)
    flipped, values = study.strike(setup, pulse, factors.transistor(levels), tmp_path / "run")
    assert not flipped
    assert values["temperature"] == pytest.approx(factors.temperature(
        factors.levels_of(levels), TYP), abs=1e-3)


def test_a_level_that_misses_the_netlist_fails(tmp_path, base_setup):
    """Column A set high on a netlist it was never applied to: the read-back must fail."""
    levels = {**{letter: 0 for letter in factors.COLUMNS}, "J": -1, "N": -1, "A": 1}
    setup = dataclasses.replace(base_setup, levels=tuple(levels.items()))
    with pytest.raises(ngspice.SimulationError, match=r"read-back differs: .* l \(A\)"):
        study.strike(setup, study.make_pulse(setup, "double", 10e-15), "nmos", tmp_path)


def test_a_pulse_that_misses_its_columns_fails(base_setup):
    """A square-root pulse where column J asks for the double exponential."""
    setup = dataclasses.replace(base_setup, levels=(("J", -1), ("N", -1)))
    with pytest.raises(study.StrikeError, match="columns J and N"):
        study.strike_text(setup, Pulse("sqrt", 10e-15), "nmos")
