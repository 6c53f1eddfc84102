import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import logic_netlist  # noqa: E402


def cell(kind, inputs, outputs):
    connections = {**{pin: [bit] for pin, bit in inputs.items()}, **{pin: [bit] for pin, bit in outputs.items()}}
    directions = {**{pin: "input" for pin in inputs}, **{pin: "output" for pin in outputs}}
    return {"type": kind, "connections": connections, "port_directions": directions}


def module():
    # a drives two inverters and the output port; b and c drive nothing
    return {
        "ports": {"x": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "netnames": {},
        "cells": {
            "u1": cell("inv", {"A": 2}, {"Y": 3}),
            "u2": cell("inv", {"A": 3}, {"Y": 4}),
            "u3": cell("inv", {"A": 3}, {"Y": 5}),
        },
    }


# WIRE LOAD TABLE
def test_wire_estimate_known_answers():
    assert logic_netlist.wire_ff(1) == pytest.approx(4.012, abs=0.001)
    assert logic_netlist.wire_ff(6) == pytest.approx(14.525, abs=0.001)
    assert logic_netlist.wire_ff(8) == pytest.approx(17.408, abs=0.001)
    assert logic_netlist.wire_ff(0) == 0.0


# NETS
def test_driven_nets_get_their_fanout():
    names = {2: "x", 3: "y", 4: "n4", 5: "n5"}
    lines = logic_netlist.wire_lines(module(), names)
    assert lines == [f"cw_y y vss {logic_netlist.wire_ff(3):.3f}f"]


def test_input_port_gets_no_estimate():
    names = {2: "x", 3: "y", 4: "n4", 5: "n5"}
    assert not any(line.split()[1] == "x" for line in logic_netlist.wire_lines(module(), names))


def test_pin_without_direction_fails():
    broken = module()
    del broken["cells"]["u2"]["port_directions"]["A"]
    with pytest.raises(SystemExit):
        logic_netlist.wire_lines(broken, {2: "x", 3: "y", 4: "n4", 5: "n5"})
