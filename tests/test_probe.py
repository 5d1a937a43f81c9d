"""Tests of the trial probe in tripscreen.qcrit.probe, on scripted waveforms and the committed export."""

import math

import numpy as np
import pytest

from tripscreen import kit
from tripscreen.qcrit import probe
from tripscreen.qcrit.probe import ProbeError


# time past half

@pytest.mark.parametrize("values, rest_high", [([1.0, 0.0, 1.0], True), ([0.0, 1.0, 0.0], False)])
def test_triangle_spends_half_its_width_past_half(values, rest_high):
    assert probe.past_half([0.0, 1.0, 2.0], values, 0.5, rest_high) == pytest.approx(1.0)


@pytest.mark.parametrize("peak, expected", [(0.5, 0.0), (0.49, 0.0), (0.51, 2 * 0.01 / 0.51)])
def test_dip_just_inside_and_just_past_half(peak, expected):
    # a dip from 1 V to PEAK: past half only when it goes below 0.5 V
    time = probe.past_half([0.0, 1.0, 2.0], [1.0, 1.0 - peak, 1.0], 0.5, True)
    assert time == pytest.approx(expected, abs=1e-12)


def test_past_half_of_a_gaussian_dip_against_its_closed_form():
    # 1 - 2 exp(-x^2) lies below 0.5 where x^2 < ln 4
    times = np.linspace(0.0, 6.0, 6001)
    values = 1.0 - 2.0 * np.exp(-(times - 3.0) ** 2)
    assert probe.past_half(times, values, 0.5, True) == pytest.approx(2 * math.sqrt(math.log(4)),
                                                                       abs=1e-5)


# rest, extreme and its time

def waveform(first, second):
    times = np.arange(0.0, 10.0, 1.0)
    values = np.zeros(len(times))
    values[4], values[7] = first, second
    return times, values


@pytest.mark.parametrize("first, second, extreme, at", [
    (0.3, -0.5, -0.5, 7.0), (-0.5, 0.3, -0.5, 4.0), (0.5, -0.3, 0.5, 4.0), (-0.3, 0.5, 0.5, 7.0)])
def test_extreme_is_the_sample_furthest_from_rest_in_both_orders(first, second, extreme, at):
    times, values = waveform(first, second)
    found = probe.summary(times, values, 0.25, 2.0, 1.0)
    assert found["rest_v"] == 0.0
    assert (found["extreme_v"], found["extreme_s"]) == (extreme, at)


def test_extreme_before_the_start_is_not_counted():
    times, values = waveform(0.0, 0.2)
    values[1] = -0.9
    found = probe.summary(times, values, 0.5, 2.0, 0.0)
    assert found["extreme_v"] == 0.2 and found["past_half_s"] == 0.0


@pytest.mark.parametrize("times, values, start, rest_at, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1.0, 0.5, "equal columns"),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0], 0.5, 0.0, "do not increase"),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0], 0.5, 0.0, "not finite"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 2.0, 0.0, "do not lie in order"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 1.0, "do not lie in order"),
])
def test_garbled_waveform_fails(times, values, start, rest_at, message):
    with pytest.raises(ProbeError, match=message):
        probe.summary(times, values, 0.5, start, rest_at)


# wrdata files

def test_waveforms_are_read_in_pairs_of_columns(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0  1.0  0.0  0.0\n 1.0  0.5  1.0  0.2\n")
    times, waves = probe.read_waveforms(path, ["struck", "out"])
    assert list(times) == [0.0, 1.0]
    assert list(waves["struck"]) == [1.0, 0.5] and list(waves["out"]) == [0.0, 0.2]


def test_waveforms_with_a_missing_column_or_file_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text(" 0.0  1.0  0.0\n 1.0  0.5  1.0\n")
    with pytest.raises(ProbeError, match="3 columns for 2 vectors"):
        probe.read_waveforms(path, ["struck", "out"])
    with pytest.raises(ProbeError, match="cannot read waveforms"):
        probe.read_waveforms(tmp_path / "missing.txt", ["struck", "out"])


# stage nodes of the built netlist

@pytest.mark.parametrize("path, nodes", [
    ("inv_chain", ["struck", "xpath.inv_stage2_Y", "xpath.inv_stage3_Y", "xpath.inv_stage4_Y"]),
    ("nand_nor", ["struck", "xpath.nn_stage2_Y", "xpath.nn_stage3_Y", "xpath.nn_stage4_Y"]),
    ("xor_path", ["struck", "xpath.xor_stage2_X", "xpath.xor_stage3_Y"]),
])
def test_stage_nodes_of_each_path(screen_netlist, path, nodes):
    assert probe.stage_nodes(screen_netlist, path) == nodes


def test_stage_nodes_of_an_unknown_path_fail(screen_netlist):
    with pytest.raises(ProbeError, match="no subcircuit nokit_path"):
        probe.stage_nodes(screen_netlist, "nokit_path")


@pytest.mark.parametrize("trial, charges, message", [
    ("t33", [10.0], "unknown trial 't33'"),
    ("t28", [], "at least one positive charge"),
    ("t28", [0.0], "at least one positive charge"),
])
def test_probe_refuses_a_wrong_trial_or_charge(tmp_path, trial, charges, message):
    with pytest.raises(ProbeError, match=message):
        probe.probe("nand_nor", kit.corner("typ"), trial, charges, tmp_path)


# outliers of a finished screen

def test_outliers_are_probed_at_the_median_and_beside_their_qcrit(tmp_path, cases, monkeypatch):
    folder = tmp_path / "nand_nor"
    (folder / "probe").mkdir(parents=True)
    (folder / "trials.csv").write_text((cases / "screen_trials_outlier.csv").read_text())
    (folder / "probe" / "t05.csv").write_text("stale\n")
    calls = []

    def scripted(path, corner, trial, charges, out):
        calls.append((path, trial, charges, out))
        return out / f"{trial}.csv", []

    monkeypatch.setattr(probe, "probe", scripted)
    median, tables = probe.probe_outliers("nand_nor", kit.corner("typ"), folder)
    assert median == pytest.approx(62.8)
    assert calls == [("nand_nor", "t28", [62.8, 417.05, 417.45], folder / "probe")]
    assert tables == [folder / "probe" / "t28.csv"]
    assert not (folder / "probe" / "t05.csv").exists()


def test_outliers_of_a_missing_screen_fail(tmp_path):
    with pytest.raises(probe.screen.ScreenError, match="no trials table"):
        probe.probe_outliers("nand_nor", kit.corner("typ"), tmp_path)
