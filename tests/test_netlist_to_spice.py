import importlib.util
import re
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("netlist_to_spice", Path(__file__).parents[1] / "scripts/netlist_to_spice.py")
converter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(converter)

PINS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}


def netlist():
    """a -> inv -> n (fans out to both nand inputs) -> nand -> y, which is also read by a second inverter."""
    inv = {"type": "sg13g2_inv_1", "port_directions": {"A": "input", "Y": "output"}}
    nand = {"type": "sg13g2_nand2_1", "port_directions": {"A": "input", "B": "input", "Y": "output"}}
    cells = {
        "u1": dict(inv, connections={"A": [2], "Y": [4]}),
        "u2": dict(nand, connections={"A": [4], "B": [4], "Y": [3]}),
        "u3": dict(inv, connections={"A": [3], "Y": [5]}),
    }
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {"n": {"bits": [4]}}}}}


def caps(text):
    return {node: float(value.rstrip("f")) for node, value in re.findall(r"^CW_\S+ (\S+) VSS (\S+)$", text, re.MULTILINE)}


def test_wire_load_by_fan_out():
    text = converter.convert(netlist(), "top", PINS, ["A", "Y"], "test", (2.0, 1.5))
    # A feeds one inverter; n feeds two nand inputs; Y feeds one inverter and leaves by its port; n5 has no load
    assert caps(text) == {"A": 3.5, "n": 5.0, "Y": 5.0, "n5": 2.0}


def test_no_wire_load_without_the_option():
    assert caps(converter.convert(netlist(), "top", PINS, ["A", "Y"], "test")) == {}


@pytest.mark.parametrize("text", ["2", "2,-1", "a,1", "2,1,3", "nan,1"])
def test_bad_wire_load_fails(text):
    with pytest.raises(ValueError):
        converter.wire_load(text)


def test_cell_without_directions_fails():
    design = netlist()
    del design["modules"]["top"]["cells"]["u2"]["port_directions"]
    with pytest.raises(ValueError):
        converter.convert(design, "top", PINS, ["A", "Y"], "test", (2.0, 1.5))
