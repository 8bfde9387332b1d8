import copy
import json
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import netlist_to_spice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "netlist_to_spice"


def routed():
    return json.loads((CASES / "routed.json").read_text())["modules"]


def convert(modules=None, port_order=("a", "y1", "y0"), wiring=None):
    modules = modules or routed()
    orders, empty = netlist_to_spice.kit_pin_orders(CASES / "kit.spice")
    return netlist_to_spice.convert(modules["controller"], orders, "controller", "a test case", empty,
                                    list(port_order) if port_order else None, wiring, modules)


def test_spef_totals_in_farads():
    totals = netlist_to_spice.read_spef(CASES / "routed.spef")
    assert totals == pytest.approx({"mid": 2e-15, "a": 1e-15, "y[0]": 5e-16, "y[1]": 0.0})


def test_spef_unit_is_read(tmp_path):
    spef = tmp_path / "femto.spef"
    spef.write_text((CASES / "routed.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert netlist_to_spice.read_spef(spef)["mid"] == pytest.approx(2e-18)


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", "unknown capacitance unit"),
    ("*C_UNIT 1 PF", "", "before \\*C_UNIT"),
    ("*D_NET *1 0.002", "*D_NET *1 lots", "is not a capacitance"),
    ("*D_NET *1 0.002", "*D_NET *1", "is not '\\*D_NET NET TOTAL'"),
    ("*D_NET *2 0.001", "*D_NET *1 0.001", "given twice"),
])
def test_bad_spef_fails(tmp_path, old, new, message):
    spef = tmp_path / "bad.spef"
    spef.write_text((CASES / "routed.spef").read_text().replace(old, new))
    with pytest.raises(SystemExit, match=message):
        netlist_to_spice.read_spef(spef)


def test_missing_or_empty_spef_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        netlist_to_spice.read_spef(tmp_path / "none.spef")
    empty = tmp_path / "empty.spef"
    empty.write_text("*C_UNIT 1 PF\n")
    with pytest.raises(SystemExit, match="holds no net"):
        netlist_to_spice.read_spef(empty)


def test_routed_netlist():
    text = convert(wiring=netlist_to_spice.read_spef(CASES / "routed.spef"))
    lines = text.splitlines()
    assert ".subckt controller a y1 y0 vdd vss" in lines
    # the tap holds no device, the dummy clock load keeps its open output
    assert not any("tapvpwrvgnd" in line for line in lines)
    assert "xclkload0 mid vss vss vdd vdd unused1 sky130_fd_sc_hd__clkbuf_1" in lines
    assert "xsecond mid vss vss vdd vdd y0 sky130_fd_sc_hd__inv_1" in lines
    capacitors = sorted(line for line in lines if line.startswith("cw_"))
    assert capacitors == ["cw_a a vss 1.0000e-15", "cw_mid mid vss 2.0000e-15", "cw_y0 y0 vss 5.0000e-16"]


def test_port_order_follows_the_reference_both_ways():
    assert ".subckt controller y0 a y1 vdd vss" in convert(port_order=("y0", "a", "y1"))
    assert ".subckt controller y1 y0 a vdd vss" in convert(port_order=("y1", "y0", "a"))


def test_port_list_that_differs_fails():
    with pytest.raises(SystemExit, match="ports differ.*y2"):
        convert(port_order=("a", "y2", "y0"))


def test_spef_net_missing_from_netlist_fails():
    with pytest.raises(SystemExit, match="SPEF net other is not in the netlist"):
        convert(wiring={"mid": 1e-15, "other": 1e-15})


def test_open_input_fails():
    modules = routed()
    del modules["controller"]["cells"]["third"]["connections"]["A"]
    with pytest.raises(SystemExit, match="input A of third"):
        convert(modules)


def test_open_pin_of_unknown_direction_fails():
    # Without the cell's black-box module, an open pin can't be told from an open input.
    modules = routed()
    del modules["sky130_fd_sc_hd__clkbuf_1"]
    with pytest.raises(SystemExit, match="input X of clkload0"):
        convert(modules)


def test_undriven_output_fails():
    modules = copy.deepcopy(routed())
    del modules["controller"]["cells"]["third"]
    with pytest.raises(SystemExit, match="outputs not driven by a cell: y1"):
        convert(modules)


SCAN_INPUTS = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]


def with_scan_flop():
    modules = routed()
    ports = {pin: {"direction": "input", "bits": [20 + number]} for number, pin in enumerate(SCAN_INPUTS)}
    ports.update({"Q": {"direction": "output", "bits": [30]}, "Q_N": {"direction": "output", "bits": [31]}})
    modules["sky130_fd_sc_hd__sdfbbp_1"] = {"ports": ports, "cells": {}, "netnames": {}}
    connections = {pin: [2] for pin in SCAN_INPUTS}
    connections.update({"Q": [10], "Q_N": [11]})
    controller = modules["controller"]
    controller["cells"]["scan"] = {"type": "sky130_fd_sc_hd__sdfbbp_1", "connections": connections,
                                   "port_directions": {pin: port["direction"] for pin, port in ports.items()}}
    controller["netnames"].update({"q": {"bits": [10]}, "q_n": {"bits": [11]}})
    return modules


def test_header_continuation_line():
    orders, empty = netlist_to_spice.kit_pin_orders(CASES / "kit.spice")
    assert orders["sky130_fd_sc_hd__sdfbbp_1"] == SCAN_INPUTS + ["VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"]
    assert orders["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert "sky130_fd_sc_hd__sdfbbp_1" not in empty
    assert "xscan a a a a a a vss vss vdd vdd q q_n sky130_fd_sc_hd__sdfbbp_1" in convert(with_scan_flop()).splitlines()


def test_header_continuation_without_space(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text((CASES / "kit.spice").read_text().replace("+ Q_N", "+Q_N"))
    orders, _ = netlist_to_spice.kit_pin_orders(kit)
    assert orders["sky130_fd_sc_hd__sdfbbp_1"][-2:] == ["Q", "Q_N"]


@pytest.mark.parametrize("case, message", [
    ("repeated_pin", "header of sky130_fd_sc_hd__sdfbbp_1 repeats a pin"),
    ("parameter", "header of sky130_fd_sc_hd__inv_1 repeats a pin or holds a parameter"),
    ("no_name", "line 3: .subckt without a name"),
    ("stray_continuation", "line 6: continuation line outside a subcircuit"),
    ("no_ends", "line 6: subcircuit sky130_fd_sc_hd__inv_1 has no .ends"),
    ("twice", "line 7: subcircuit sky130_fd_sc_hd__inv_1 is given twice"),
    ("no_subcircuit", "holds no subcircuit"),
    ("missing", "cannot read"),
])
def test_garbled_kit_fails(case, message):
    with pytest.raises(SystemExit, match=message):
        netlist_to_spice.kit_pin_orders(CASES / "kit_garbled" / f"{case}.spice")


def test_pin_count_that_differs_from_the_kit_fails():
    orders, empty = netlist_to_spice.kit_pin_orders(CASES / "kit_dropped_line.spice")
    modules = with_scan_flop()
    with pytest.raises(SystemExit, match="instance scan of sky130_fd_sc_hd__sdfbbp_1 has 8 pins .*, "
                                         "its kit subcircuit 7"):
        netlist_to_spice.convert(modules["controller"], orders, "controller", "a test case", empty,
                                 ["a", "y1", "y0"], None, modules)

    # an extra pin on a connected instance
    modules = routed()
    modules["controller"]["cells"]["second"]["connections"]["B"] = [2]
    with pytest.raises(SystemExit, match="instance second of sky130_fd_sc_hd__inv_1 has 3 pins"):
        convert(modules)


def test_kit_pin_that_the_instance_lacks_fails(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text((CASES / "kit.spice").read_text().replace("inv_1 A VGND", "inv_1 A B VGND"))
    orders, empty = netlist_to_spice.kit_pin_orders(kit)
    modules = routed()
    with pytest.raises(SystemExit, match=r"input B of first \(sky130_fd_sc_hd__inv_1\) is not connected"):
        netlist_to_spice.convert(modules["controller"], orders, "controller", "a test case", empty,
                                 ["a", "y1", "y0"], None, modules)


def test_script(tmp_path):
    output = tmp_path / "controller.spice"
    run = subprocess.run([sys.executable, ROOT / "scripts" / "netlist_to_spice.py", CASES / "routed.json",
                          CASES / "kit.spice", output, "--spef", CASES / "routed.spef",
                          "--ports-from", CASES / "reference.json"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = output.read_text()
    assert ".subckt controller a y1 y0 vdd vss" in text
    assert text.count("\ncw_") == 3

    bad = subprocess.run([sys.executable, ROOT / "scripts" / "netlist_to_spice.py", CASES / "routed.json",
                          CASES / "kit.spice", tmp_path / "bad.spice", "--spef", tmp_path / "none.spef"],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert not (tmp_path / "bad.spice").exists()
