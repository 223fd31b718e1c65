import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "scripts"))
import wake_netlist  # noqa: E402

KIT = Path(__file__).parent / "cases" / "kit_cells.spice"
PORTS = {"clk": [2], "pd": [3], "cmp": [4], "dout": [5], "ready": [6]}


def module(cells):
    return {"modules": {"wake": {
        "ports": {name: {"direction": "input", "bits": bits} for name, bits in PORTS.items()},
        "netnames": {"run": {"bits": [7]}},
        "cells": cells,
    }}}


def write(tmp_path, cells):
    path = tmp_path / "wake.json"
    path.write_text(json.dumps(module(cells)))
    return path


def test_pins_follow_the_kit_order(tmp_path):
    # Liberty lists the flop's pins as CLK D Q RESET_B; the kit's SPICE has Q CLK D RESET_B
    flop = {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [4], "Q": [6], "RESET_B": [7]}}
    gate = {"type": "sg13g2_and2_1", "connections": {"A": [4], "B": [6], "X": [5]}}
    text, cells, transistors = wake_netlist.build(write(tmp_path, {"f": flop, "g": gate}), KIT)
    assert "xready ready clk cmp run vdd vss sg13g2_dfrbpq_1" in text
    assert "xdout dout cmp ready vdd vss sg13g2_and2_1" in text
    assert ".subckt wake clk pd cmp dout ready vdd vss" in text
    assert transistors == 3


def test_constant_on_a_pin_fails(tmp_path):
    gate = {"type": "sg13g2_and2_1", "connections": {"A": ["1"], "B": [6], "X": [5]}}
    with pytest.raises(SystemExit):
        wake_netlist.build(write(tmp_path, {"g": gate}), KIT)


def test_unconnected_pin_fails(tmp_path):
    flop = {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [2], "D": [4], "Q": [6]}}
    with pytest.raises(SystemExit):
        wake_netlist.build(write(tmp_path, {"f": flop}), KIT)


def test_cell_outside_the_kit_fails(tmp_path):
    gate = {"type": "sg13g2_nand9_1", "connections": {"A": [4], "Y": [5]}}
    with pytest.raises(SystemExit):
        wake_netlist.build(write(tmp_path, {"g": gate}), KIT)
