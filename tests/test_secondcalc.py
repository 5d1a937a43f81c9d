"""Tests of the second calculation's delay decks in tripscreen.charlib.secondcalc."""

import pytest

from tripscreen import kit
from tripscreen.charlib import secondcalc

# output function of each cell and the level held on its other input
HELD = {
    "sg13g2_nand2_1": ("!(A&B)", (("B", 1),)),
    "sg13g2_nor2_1": ("!(A|B)", (("B", 0),)),
    "sg13g2_inv_1": ("!A", ()),
}


def default_arc():
    table = {"index_1": [0.0186, 0.2159], "index_2": [0.001, 0.0243],
             "values": [[0.02, 0.06], [0.04, 0.08]]}
    return {"related_pin": "A", "when": None, "timing_sense": "negative_unate",
            "cell_rise": table}


def test_delay_holds_the_other_input_at_its_non_controlling_level(tmp_path, monkeypatch):
    held = {}

    def transient(values, corner, cell, state, input_rising, output_rising, load_pf, folder,
                  name):
        held[cell.name] = state
        return {"delay": 50e-12}, 1e-9

    monkeypatch.setattr(secondcalc, "transient", transient)
    values = {"cells": {name: {"pins": {"Y": {"function": function, "timing": [default_arc()]}}}
                        for name, (function, _) in HELD.items()}}
    rows = secondcalc.delays(values, kit.corner("typ"), tmp_path)
    assert held == {name: state for name, (_, state) in HELD.items()}
    assert [row[3] for row in rows] == pytest.approx([50.0] * len(HELD))


def test_command_reads_the_library_of_its_corner_by_default(tmp_path, monkeypatch, capsys):
    lib = tmp_path / "build" / "lib" / "slow" / "trip_screen_slow.lib"
    lib.parent.mkdir(parents=True)
    lib.write_text("library (trip_screen_slow) {\n}\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(secondcalc, "leakage", lambda values, corner, folder: [])
    monkeypatch.setattr(secondcalc, "energy", lambda values, corner, folder, leaks: [])
    # 5% of 50 ps is the larger bound, so 52.6 ps misses and 52.4 ps does not
    monkeypatch.setattr(secondcalc, "delays", lambda values, corner, folder: [
        ("cell_rise", f"{values['library']} near", 52.4, 50.0),
        ("cell_rise", f"{values['library']} far", 52.6, 50.0)])
    assert secondcalc.main(["--corner", "slow"]) == 1
    printed = capsys.readouterr()
    assert printed.err == "MISS cell_rise trip_screen_slow far: 52.6 against 50\n"
    assert "2 figures, 1 missed" in printed.out
