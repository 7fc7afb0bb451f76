import re
import sys
from pathlib import Path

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


LIBERTY_INV = {"ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}}


def test_dummy_load_drives_a_node_of_its_own():
    cells = {"$1": inv(2, 4), "$2": inv(3, 5), "load": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [4]}}}
    routed = design(cells)
    routed["modules"]["sky130_fd_sc_hd__inv_1"] = LIBERTY_INV
    text, _, count = ctrl_spice.convert(routed, KIT, "top", PORTS)
    assert "xload y0 vss vss vccd vccd load_y sky130_fd_sc_hd__inv_1" in text
    assert count == 3


def test_unconnected_input_of_a_known_cell_fails():
    routed = design({"$1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [4]}}})
    routed["modules"]["sky130_fd_sc_hd__inv_1"] = LIBERTY_INV
    with pytest.raises(NetlistError, match="pin A"):
        ctrl_spice.convert(routed, KIT, "top", PORTS)


def routed_design():
    cells = {"first": inv(2, 6, hidden=0),
             "gate[0]$x": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [6], "B": [3], "Y": [4]}},
             "last": inv(6, 5, hidden=0)}
    return design(cells)


SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "top"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 inner
*2 first
*3 gate\[0\]\$x
*4 last

*PORTS
a I
y[0] O

*D_NET *1 0.0035
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.001
2 *1:5 0.0015
3 *3:A 0.0005
4 *1:5 a 0.0002
5 *3:A y[0] 0.0003
*RES
1 *2:Y *1:5 10
2 *1:5 *3:A 12
*END

*D_NET a 0.0012
*CONN
*P a I
*I *2:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 a 0.001
2 a *1:5 0.0002
*END

*D_NET y[0] 0.0024
*CONN
*P y[0] O
*I *3:Y O *D sky130_fd_sc_hd__nand2_1
*CAP
1 y[0] 0.002
2 *3:Y *3:A 0.0003
*END
"""


def wires(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("cw")}


def test_wire_capacitance_from_the_spef():
    text, _, _ = ctrl_spice.convert(routed_design(), KIT, "top", PORTS, SPEF)
    found = wires(text)
    # ground caps lumped per net, each coupling once whichever net lists it
    assert found == pytest.approx({("inner", "vss"): 3e-15, ("a", "vss"): 1e-15, ("y0", "vss"): 2e-15,
                                   ("a", "inner"): 0.2e-15, ("inner", "y0"): 0.3e-15})
    assert text.index("cw0") < text.index(".ends")


def test_femtofarad_unit():
    text, _, _ = ctrl_spice.convert(routed_design(), KIT, "top", PORTS, SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert wires(text)[("inner", "vss")] == pytest.approx(3e-18)


def test_spef_without_a_capacitance_unit_fails():
    with pytest.raises(NetlistError, match="unit"):
        ctrl_spice.convert(routed_design(), KIT, "top", PORTS, SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_spef_net_that_joins_two_nodes_fails():
    joined = SPEF.replace("*I *4:A I *D sky130_fd_sc_hd__inv_1", "*I *4:Y O *D sky130_fd_sc_hd__inv_1")
    with pytest.raises(NetlistError, match="joins"):
        ctrl_spice.convert(routed_design(), KIT, "top", PORTS, joined)


def test_spef_pin_missing_from_the_netlist_fails():
    with pytest.raises(NetlistError, match="lacks"):
        ctrl_spice.convert(routed_design(), KIT, "top", PORTS, SPEF.replace("*3:Y O", "*3:Z O"))


def test_garbled_capacitance_line_fails():
    with pytest.raises(NetlistError, match="unread"):
        ctrl_spice.convert(routed_design(), KIT, "top", PORTS, SPEF.replace("1 a 0.001", "1 a 0.001 0.002 7"))


ROOT = Path(__file__).resolve().parents[1]
PORT = re.compile(r"^\s*(input|output)\s+(?:wire|reg|logic)?\s*(?:\[(\d+):(\d+)\])?\s*\\?(\w+)", re.MULTILINE)


def rtl_ports():
    """Input and output bits of the controller in declaration order, vectors from the top bit down."""
    ports = {"input": [], "output": []}
    for direction, high, low, name in PORT.findall((ROOT / "rtl" / "atitherm_ctrl.sv").read_text()):
        if high:
            ports[direction] += [f"{name}{index}" for index in range(int(high), int(low) - 1, -1)]
        else:
            ports[direction].append(name)
    return ports


def joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def test_cosim_vectors_follow_the_declaration_order():
    wrapper = " ".join(joined((ROOT / "spice" / "atitherm_ctrl_cosim.spice").read_text()))
    found = re.search(r"\bactrl\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s*controller\b", wrapper)
    assert found, "no actrl instance in the wrapper"
    inputs, outputs = ([word.removeprefix("d_") for word in group.split()] for group in found.groups())
    ports = rtl_ports()
    assert inputs == ports["input"]
    assert outputs == ports["output"]


def test_wrapper_has_every_port_of_the_rtl():
    ports = ctrl_spice.subckt_ports((ROOT / "spice" / "atitherm_ctrl_cosim.spice").read_text(), "atitherm_ctrl")
    assert ports[:2] == ["vccd", "vss"]
    assert sorted(ports[2:]) == sorted(rtl_ports()["input"] + rtl_ports()["output"])
    assert {"ratio", "mode"} <= set(ports)


def test_every_deck_wires_the_controller_by_its_pin_names():
    ports = ctrl_spice.subckt_ports((ROOT / "spice" / "atitherm_ctrl_cosim.spice").read_text(), "atitherm_ctrl")
    expected = ["0" if port == "vss" else port for port in ports]
    decks = []
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        for line in joined(deck.read_text()):
            words = line.split()
            if len(words) > 1 and words[0].lower().startswith("x") and words[-1] == "atitherm_ctrl":
                assert words[1:-1] == expected, deck.name
                decks.append(deck.name)
    assert decks == ["controller_power.sp", "sleep.sp", "system.sp"]
