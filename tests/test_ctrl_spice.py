import sys

import pytest

sys.path.insert(0, "tools")
import ctrl_spice  # noqa: E402
from ctrl_spice import NetlistError  # noqa: E402

KIT = """* kit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR
+ Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""
PORTS = ["vccd", "vss", "a", "b", "y0", "y1"]


def design(cells, y_bits=(4, 5)):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                  "y": {"direction": "output", "bits": list(y_bits)}},
        "netnames": {"inner": {"hide_name": 0, "bits": [6]}},
        "cells": cells,
    }}}


def inv(a, y, hidden=1):
    return {"type": "sky130_fd_sc_hd__inv_1", "hide_name": hidden, "connections": {"A": [a], "Y": [y]}}


def test_known_netlist():
    cells = {"$abc$1": inv(2, 6), "$abc$2": {"type": "sky130_fd_sc_hd__nand2_1", "hide_name": 1,
                                             "connections": {"A": [6], "B": [3], "Y": [4]}},
             "keeper": inv(6, 5, hidden=0)}
    text, used, count = ctrl_spice.convert(design(cells), KIT, "top", PORTS)
    lines = text.splitlines()
    assert lines[0] == ".subckt top vccd vss a b y0 y1"
    assert "x0 a vss vss vccd vccd inner sky130_fd_sc_hd__inv_1" in lines
    assert "x1 inner b vss vss vccd vccd y0 sky130_fd_sc_hd__nand2_1" in lines
    assert "xkeeper inner vss vss vccd vccd y1 sky130_fd_sc_hd__inv_1" in lines
    assert used == ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"]
    assert count == 3
    assert text.count(".subckt sky130_fd_sc_hd__inv_1 ") == 1


def test_constants_go_to_the_rails():
    text, _, _ = ctrl_spice.convert(design({"$1": inv("1", 4), "$2": inv("0", 5)}), KIT, "top", PORTS)
    assert "x0 vccd vss vss vccd vccd y0 sky130_fd_sc_hd__inv_1" in text
    assert "x1 vss vss vss vccd vccd y1 sky130_fd_sc_hd__inv_1" in text


def test_two_ports_on_one_net_fail():
    with pytest.raises(NetlistError, match="shares its net"):
        ctrl_spice.convert(design({"$1": inv(2, 4)}, y_bits=(4, 4)), KIT, "top", PORTS)


def test_port_order_must_match_the_wrapper():
    with pytest.raises(NetlistError, match="do not match"):
        ctrl_spice.convert(design({"$1": inv(2, 4)}), KIT, "top", ["vccd", "vss", "a", "b", "y0"])


def test_cell_outside_the_kit_fails():
    cells = {"$1": {"type": "sky130_fd_sc_hd__xor3_4", "connections": {"A": [2]}}}
    with pytest.raises(NetlistError, match="not a kit cell"):
        ctrl_spice.convert(design(cells), KIT, "top", PORTS)


def test_unconnected_pin_fails():
    cells = {"$1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2]}}}
    with pytest.raises(NetlistError, match="pin Y"):
        ctrl_spice.convert(design(cells), KIT, "top", PORTS)


def test_undriven_bit_fails():
    with pytest.raises(NetlistError, match="undriven"):
        ctrl_spice.convert(design({"$1": inv("x", 4)}), KIT, "top", PORTS)


def test_ports_of_a_continued_subckt_line():
    assert ctrl_spice.subckt_ports(KIT, "sky130_fd_sc_hd__nand2_1") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
