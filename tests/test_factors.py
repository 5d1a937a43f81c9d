import dataclasses
import difflib

import pytest

from tripscreen.qcrit import factors, study
from tripscreen import kit, ngspice
from tripscreen.qcrit.strike import fwhm_double, fwhm_sqrt

TYP = kit.corner("typ")
VTH = {"nmos": 0.45, "pmos": 0.44}
BASE = {"J": -1, "N": -1}


@pytest.fixture
def setup(screen_netlist, tmp_path):
    return study.Setup("inv_chain", TYP, str(screen_netlist), 0.0, False, 288e-12,
                       vth=tuple(VTH.items()), source=str(screen_netlist))


def built(setup, levels, folder):
    """Trial netlist and strike deck of one trial, as the study writes them."""
    levels = {**BASE, **levels}
    netlist = folder / f"netlist_{len(list(folder.iterdir()))}.sp"
    netlist.write_text(factors.trial_netlist(open(setup.netlist).read(), setup.path, levels))
    trial = dataclasses.replace(setup, netlist=str(netlist), levels=tuple(levels.items()))
    text, _, _ = study.strike_text(trial, study.make_pulse(trial, "double", 40e-15),
                                   factors.transistor(levels))
    deck = text.replace(str(netlist), "NETLIST")
    return netlist.read_text().splitlines() + deck.splitlines()


def changed(setup, letter, level, folder):
    before = built(setup, {}, folder)
    after = built(setup, {letter: level}, folder)
    diff = list(difflib.unified_diff(before, after, n=0, lineterm=""))
    removed = [line[1:] for line in diff if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in diff if line.startswith("+") and not line.startswith("+++")]
    return removed, added


def path_devices(lines):
    """Device lines of the path copy of inv_1 (the fanout copy comes second)."""
    start = lines.index(".subckt sg13g2_inv_1 Y A VDD VSS")
    return [line for line in lines[start:start + 5] if line.startswith("X")]


# each column changes its own lines and nothing else

@pytest.mark.parametrize("level", [-1, 1])
def test_column_a_sets_length_of_path_devices(setup, tmp_path, level):
    removed, added = changed(setup, "A", level, tmp_path)
    assert len(removed) == len(added) == 2
    assert all(line.startswith(("XN0", "XP0")) and "l=130.00n" in line for line in removed)
    length = f"l={130e-9 * (1 + 0.1 * level):.6e}"
    assert all(length in line for line in added)


@pytest.mark.parametrize("level", [-1, 1])
def test_column_b_and_c_set_widths(setup, tmp_path, level):
    removed, added = changed(setup, "B", level, tmp_path)
    assert [line.split()[0] for line in added] == ["XN0", "XP0"]
    assert f"w={740e-9 * (1 + 0.1 * level):.6e}" in added[0]
    assert f"w={1.12e-6 * (1 + 0.1 * level):.6e}" in added[1]
    removed, added = changed(setup, "C", level, tmp_path)
    assert [line.split()[0] for line in added] == ["XP0"]
    assert f"w={1.12e-6 * (1 + 0.1 * level):.6e}" in added[0]


@pytest.mark.parametrize("level", [-1, 1])
def test_column_d_sets_diffusion_length(setup, tmp_path, level):
    removed, added = changed(setup, "D", level, tmp_path)
    assert [line.split()[0] for line in added] == ["XN0", "XP0"]
    for line in added:
        assert "ad=0 as=0 pd=0 ps=0" in line
        assert f"z1={0.34e-6 * (1 + 0.1 * level):.6e}" in line
        assert f"z2={0.38e-6 * (1 + 0.1 * level):.6e}" in line


@pytest.mark.parametrize("level", [-1, 1])
def test_column_e_sets_supply(setup, tmp_path, level):
    removed, added = changed(setup, "E", level, tmp_path)
    assert removed == [".param vdd=1.2"]
    assert added == [f".param vdd={1.2 * (1 + 0.1 * level):.6g}"]


@pytest.mark.parametrize("level", [-1, 1])
def test_column_e_sets_a_high_input(setup, tmp_path, level):
    high = dataclasses.replace(setup, input_level=TYP.vdd, output_high=True)
    removed, added = changed(high, "E", level, tmp_path)
    vdd = f"{1.2 * (1 + 0.1 * level):.6g}"
    assert sorted(added) == sorted([f".param vdd={vdd}", f"vin in 0 {vdd}"])


@pytest.mark.parametrize("level", [-1, 1])
def test_column_f_alters_every_path_device(setup, tmp_path, level):
    removed, added = changed(setup, "F", level, tmp_path)
    assert removed == [""]
    assert len(added) == 8 and all(line.startswith("alter @n.xpath.xstage") for line in added)
    nmos = [line for line in added if "nsg13_lv_nmos" in line]
    assert len(nmos) == 4
    assert all(line.endswith(f"[delvto]={0.045 * level:.6e}") for line in nmos)
    assert "xinv_n1_load0" not in " ".join(added)


@pytest.mark.parametrize("level", [-1, 1])
def test_column_g_scales_wire_capacitors(setup, tmp_path, level):
    removed, added = changed(setup, "G", level, tmp_path)
    assert len(added) == 5 and all(line.startswith("C1 ") for line in added)
    assert all(line.endswith(f"{6.878e-16 * (1 + 0.1 * level):.6e}") for line in added)


@pytest.mark.parametrize("level", [-1, 1])
def test_column_h_sets_end_load(setup, tmp_path, level):
    removed, added = changed(setup, "H", level, tmp_path)
    assert added == [f"cend out 0 {10e-15 * (1 + 0.1 * level):.6e}"]


@pytest.mark.parametrize("level", [-1, 1])
def test_column_i_sets_fanout_widths(setup, tmp_path, level):
    before = built(setup, {}, tmp_path)
    removed, added = changed(setup, "I", level, tmp_path)
    start = before.index(".subckt sg13g2_inv_1_fanout Y A VDD VSS")
    devices = [line for line in before[start:start + 5] if line.startswith("X")]
    seconds = [line for line in before if line.startswith("csecond_inv_")]
    assert removed == devices + seconds and len(seconds) == 9
    assert f"w={740e-9 * (1 + 0.1 * level):.6e}" in added[0]
    # the lumped second level stands for gates of the fanout, so it scales with them
    assert added[2:] == [f"{line.rsplit(' ', 1)[0]} {float(line.split()[-1]) * (1 + 0.1 * level):.6e}"
                         for line in seconds]
    assert path_devices(before) == path_devices(built(setup, {"I": level}, tmp_path))


def test_column_j_changes_the_pulse_only(setup, tmp_path):
    removed, added = changed(setup, "J", 1, tmp_path)
    assert removed[0].startswith("* trip-screen strike") and "double pulse" in removed[0]
    assert "sqrt pulse" in added[0]
    assert [line.split()[0] for line in added[1:]] == ["bstrike"]
    assert "sqrt(max(time-" in added[1]


@pytest.mark.parametrize("level", [-1, 1])
def test_column_k_sets_temperature_in_kelvin(setup, tmp_path, level):
    removed, added = changed(setup, "K", level, tmp_path)
    assert removed == [".temp 25"]
    assert added == [f".temp {(298.15 * (1 + 0.1 * level) - 273.15):.6g}"]


def test_temperature_levels():
    assert factors.temperature(factors.levels_of({**BASE, "K": -1}), TYP) == \
        pytest.approx(-4.815, abs=1e-9)
    assert factors.temperature(factors.levels_of({**BASE, "K": 1}), TYP) == \
        pytest.approx(54.815, abs=1e-9)


@pytest.mark.parametrize("level", [-1, 1])
def test_column_l_changes_the_pulse_and_step(setup, tmp_path, level):
    removed, added = changed(setup, "L", level, tmp_path)
    assert [line.split()[0] for line in added] == ["bstrike", "tran"]
    rise = f"{5e-12 * (1 + 0.1 * level):.6e}"
    assert rise in added[0]
    assert added[1].endswith(f" 0 {5e-12 * (1 + 0.1 * level) / 5:.4e}")


@pytest.mark.parametrize("level", [-1, 1])
def test_column_m_changes_the_pulse_and_stop(setup, tmp_path, level):
    removed, added = changed(setup, "M", level, tmp_path)
    assert [line.split()[0] for line in added] == ["bstrike", "tran", "meas", "meas", "meas"]
    assert f"{50e-12 * (1 + 0.1 * level):.6e}" in added[0]
    stop = f"{100e-12 + 500e-12 * (1 + 0.1 * level) + 4 * 288e-12:.4e}"
    assert all(stop in line for line in added[1:])


def test_column_n_moves_the_strike(setup, tmp_path):
    removed, added = changed(setup, "N", 1, tmp_path)
    assert "pmos strike" in added[0]
    assert "vsense 0 sense 0" in added


def test_column_o_changes_nothing(setup, tmp_path):
    levels = factors.levels_of({**BASE, "O": 1})
    assert built(setup, {}, tmp_path) == built(setup, {"O": 1}, tmp_path)
    assert levels["O"] == 1


# collection time keeps both widths equal

@pytest.mark.parametrize("level", [-1, 1])
def test_column_m_keeps_widths_equal(level):
    double = factors.pulse(factors.levels_of({"J": -1, "N": -1, "M": level}), 1e-15)
    sqrt = factors.pulse(factors.levels_of({"J": 1, "N": -1, "M": level}), 1e-15)
    assert double.tau_fall == pytest.approx(50e-12 * (1 + 0.1 * level))
    assert fwhm_sqrt(sqrt.tau) == pytest.approx(fwhm_double(5e-12, double.tau_fall), rel=1e-9)
    assert sqrt.tau == pytest.approx({-1: 25.82e-12, 1: 30.06e-12}[level], abs=0.01e-12)


def test_column_l_moves_only_the_double_exponential():
    low = factors.pulse(factors.levels_of({"J": 1, "N": -1, "L": -1}), 1e-15)
    high = factors.pulse(factors.levels_of({"J": 1, "N": -1, "L": 1}), 1e-15)
    assert low.tau == high.tau
    assert low.tau_rise == pytest.approx(4.5e-12) and high.tau_rise == pytest.approx(5.5e-12)


# names and levels outside the table

@pytest.mark.parametrize("levels", [{"P": 1}, {"a": 1}, {"A": 2}, {"A": 0.5}, {"A": True},
                                    {"J": 0}, {"N": 0}])
def test_unknown_column_or_level_fails(levels):
    with pytest.raises(factors.FactorError):
        factors.levels_of({**BASE, **levels})


def test_choice_columns_need_a_level():
    with pytest.raises(factors.FactorError, match="column J"):
        factors.levels_of({"N": -1})


def test_threshold_column_needs_vth(setup):
    levels = factors.levels_of({**BASE, "F": 1})
    with pytest.raises(factors.FactorError, match="vth"):
        factors.alters(open(setup.netlist).read(), "inv_chain", levels, None)


def test_unparsed_device_value_fails():
    with pytest.raises(factors.FactorError):
        factors.device("XN0 Y A VSS VSS sg13_lv_nmos w=740x l=130n")


def test_wrapper_diffusion_formula():
    # one finger: as = w * z1 and ps = 2 (w + z1); widths below wmin are clamped
    assert factors.diffusion(0.74e-6, 0.34e-6) == pytest.approx((2.516e-13, 2.16e-6))
    assert factors.diffusion(0.1e-6, 0.34e-6) == pytest.approx((0.15e-6 * 0.34e-6, 0.98e-6))


def test_readback_compare_limits():
    check = factors.Readback("rb1", "@cend[capacitance]", 10e-15, "end load (H)")
    assert factors.compare([check], {"rb1": 10e-15 * (1 + 0.9e-5)}) == []
    assert factors.compare([check], {"rb1": 10e-15 * (1 + 1.1e-5)}) != []
    assert factors.compare([check], {"rb1": 10e-15 * (1 - 1.1e-5)}) != []
    assert factors.compare([check], {}) == ["end load (H): not printed"]


def test_cell_element_that_no_column_handles_fails(setup):
    text = open(setup.netlist).read().replace(
        "XP0 Y A VDD VDD sg13_lv_pmos", "XP0 Y A VDD VDD sg13_hv_pmos", 1)
    with pytest.raises(factors.FactorError, match="no column handles"):
        factors.trial_netlist(text, "inv_chain", {**BASE, "A": 1})
