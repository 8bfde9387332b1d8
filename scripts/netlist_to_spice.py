"""Writes a Yosys JSON netlist of kit standard cells as a SPICE subcircuit with flat, MSB-first ports,
with each net's wiring capacitance from a SPEF file if one is given."""

import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


def read_lines(path):
    try:
        return open(path).read().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")


def kit_pin_orders(path):
    """Pin order of every kit cell, and the cells whose subcircuit holds no device (taps, fill)."""
    orders = {}
    empty = set()
    cell = None
    header = False
    lines = read_lines(path)
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        place = f"{path} line {number}"
        keyword = fields[0].lower()

        # continuation lines, which four kit cells use for their last pins
        if fields[0].startswith("+"):
            if cell is None:
                raise SystemExit(f"{place}: continuation line outside a subcircuit")
            if header:
                orders[cell] += ([fields[0][1:]] if fields[0] != "+" else []) + fields[1:]
            continue
        header = False

        if keyword == ".subckt":
            if cell is not None:
                raise SystemExit(f"{place}: subcircuit {cell} has no .ends")
            if len(fields) < 2:
                raise SystemExit(f"{place}: .subckt without a name")
            cell = fields[1]
            if cell in orders:
                raise SystemExit(f"{place}: subcircuit {cell} is given twice")
            orders[cell] = fields[2:]
            empty.add(cell)
            header = True
        elif keyword == ".ends":
            if cell is None:
                raise SystemExit(f"{place}: .ends outside a subcircuit")
            cell = None
        elif cell is not None:
            empty.discard(cell)
    if cell is not None:
        raise SystemExit(f"{path}: subcircuit {cell} has no .ends")
    if not orders:
        raise SystemExit(f"{path} holds no subcircuit")

    # header check
    for cell, pins in orders.items():
        if len(set(pins)) != len(pins) or any("=" in pin for pin in pins):
            raise SystemExit(f"{path}: the header of {cell} repeats a pin or holds a parameter: "
                             + " ".join(pins))
    return orders, empty


def read_spef(path):
    """Total capacitance in farads of every net in a SPEF file, by its Verilog name."""
    scale = None
    name_map = {}
    totals = {}
    section = None
    lines = read_lines(path)
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS:
                raise SystemExit(f"{path} line {number}: unknown capacitance unit '{line}'")
            scale = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            section = "names"
        elif fields[0] == "*D_NET":
            section = None
            if scale is None:
                raise SystemExit(f"{path} line {number}: a net comes before *C_UNIT")
            if len(fields) != 3:
                raise SystemExit(f"{path} line {number}: '{line}' is not '*D_NET NET TOTAL'")
            name = name_map.get(fields[1], fields[1]).replace("\\", "")
            try:
                total = float(fields[2]) * scale
            except ValueError:
                raise SystemExit(f"{path} line {number}: '{fields[2]}' is not a capacitance")
            if total < 0 or name in totals:
                raise SystemExit(f"{path} line {number}: net {name} is negative or given twice")
            totals[name] = total
        elif section == "names" and fields[0].startswith("*") and len(fields) == 2:
            name_map[fields[0]] = fields[1]
        elif section == "names":
            section = None
    if not totals:
        raise SystemExit(f"{path} holds no net")
    return totals


def flat_name(name, index, width):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if width == 1 else f"{name}{index}"


def bit_indices(netname):
    width = len(netname["bits"])
    offset = netname.get("offset", 0)
    if netname.get("upto", 0):
        return [offset + width - 1 - position for position in range(width)]
    return [offset + position for position in range(width)]


def verilog_bit_names(netnames):
    """Verilog name of every bit, as OpenROAD writes it in a SPEF file (name or name[index])."""
    bits = {}
    for net, info in netnames.items():
        width = len(info["bits"])
        for index, bit in zip(bit_indices(info), info["bits"]):
            if isinstance(bit, str):
                continue
            scalar = width == 1 and info.get("offset", 0) == 0
            bits[net if scalar else f"{net}[{index}]"] = bit
    return bits


def pin_directions(info, library):
    """Directions of a cell's pins. Yosys lists only the connected ones on the instance, so the
    others come from the cell's black-box module where the netlist holds one."""
    directions = {}
    model = library.get(info["type"], {})
    for pin, port in model.get("ports", {}).items():
        directions[pin] = port["direction"]
    directions.update(info.get("port_directions", {}))
    return directions


def convert(module, orders, top, source, empty=(), port_order=None, wiring=None, library=None):
    netnames = module["netnames"]
    names = {}
    port_names = []
    driven_ports = {}

    # ports, MSB first
    for port, info in module["ports"].items():
        indices = bit_indices(netnames[port])
        width = len(info["bits"])
        ordered = sorted(zip(indices, info["bits"]), reverse=True)
        for index, bit in ordered:
            name = flat_name(port, index, width)
            if isinstance(bit, str) or bit in names:
                raise SystemExit(f"port bit {name} is a constant or shares a net with another port")
            names[bit] = name
            port_names.append(name)
            if info["direction"] == "output":
                driven_ports[bit] = name

    if port_order is not None:
        if sorted(port_order) != sorted(port_names):
            raise SystemExit("the netlist's ports differ from the reference port list: "
                             + " ".join(sorted(set(port_names) ^ set(port_order))))
        port_names = list(port_order)

    # readable names for the internal nets
    taken = set(port_names) | {"vdd", "vss"}
    for net, info in netnames.items():
        if info.get("hide_name"):
            continue
        indices = bit_indices(info)
        for index, bit in zip(indices, info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            name = flat_name(net, index, len(info["bits"]))
            if name not in taken:
                names[bit] = name
                taken.add(name)

    def net(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise SystemExit(f"undefined bit '{bit}' in the netlist")
            return CONSTANTS[bit]
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    lines = [f"* generated by scripts/netlist_to_spice.py from {source}, do not edit",
             "", f".subckt {top} " + " ".join(port_names) + " vdd vss"]
    driven = set()
    unused = 0
    sequence = 0
    for cell, info in sorted(module["cells"].items()):
        kind = info["type"]
        if kind not in orders:
            raise SystemExit(f"cell {cell} has type {kind}, which is not in the kit netlist")
        if kind in empty:
            continue
        if info.get("hide_name") or cell.startswith("$"):
            sequence += 1
            instance = f"x{sequence}"
        else:
            instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", cell)
        directions = pin_directions(info, library or {})
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
                continue
            bits = info["connections"].get(pin)
            if not bits:
                if directions.get(pin) != "output":
                    raise SystemExit(f"input {pin} of {cell} ({kind}) is not connected")
                unused += 1
                pins.append(f"unused{unused}")
                continue
            if len(bits) != 1:
                raise SystemExit(f"pin {pin} of {cell} is {len(bits)} bits wide")
            pins.append(net(bits[0]))
            if directions.get(pin) == "output":
                driven.add(bits[0])

        # A pin the kit subcircuit lacks would be dropped without a word, so it stops the run.
        given = (set(info["connections"]) | set(directions)) - set(SUPPLIES)
        expected = [pin for pin in orders[kind] if pin not in SUPPLIES]
        if len(given) != len(expected) or not given <= set(expected):
            raise SystemExit(f"instance {cell} of {kind} has {len(given)} pins ({' '.join(sorted(given))}), "
                             f"its kit subcircuit {len(expected)} ({' '.join(expected)})")
        lines.append(f"{instance} " + " ".join(pins) + f" {kind}")

    undriven = [name for bit, name in driven_ports.items() if bit not in driven]
    if undriven:
        raise SystemExit("outputs not driven by a cell: " + " ".join(undriven))

    # wiring
    # Each net's total capacitance from the SPEF goes to ground at one node. The wire resistance
    # is left out, and coupling capacitance is counted as if to ground, without its Miller effect.
    if wiring is not None:
        bits = verilog_bit_names(netnames)
        lines.append("")
        for spef_name, capacitance in sorted(wiring.items()):
            if spef_name not in bits:
                raise SystemExit(f"SPEF net {spef_name} is not in the netlist")
            if capacitance > 0:
                node = net(bits[spef_name])
                lines.append(f"cw_{node} {node} vss {capacitance:.4e}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def read_modules(path, top):
    with open(path) as netlist:
        modules = json.load(netlist)["modules"]
    if top not in modules:
        sys.exit(f"module {top} is not in {path}")
    return modules


def port_bit_names(module):
    names = []
    for port, info in module["ports"].items():
        indices = bit_indices(module["netnames"][port])
        for index in sorted(indices, reverse=True):
            names.append(flat_name(port, index, len(info["bits"])))
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="kit SPICE library with the cell subcircuits")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="controller")
    parser.add_argument("--source", default="rtl/controller.sv (Yosys, sky130_fd_sc_hd)")
    parser.add_argument("--spef", help="SPEF of the routed block, for each net's wiring capacitance")
    parser.add_argument("--ports-from", help="Yosys JSON netlist whose port order the subcircuit keeps")
    arguments = parser.parse_args()

    modules = read_modules(arguments.netlist, arguments.top)
    port_order = None
    if arguments.ports_from:
        reference = read_modules(arguments.ports_from, arguments.top)
        port_order = port_bit_names(reference[arguments.top])
    wiring = read_spef(arguments.spef) if arguments.spef else None
    orders, empty = kit_pin_orders(arguments.kit)
    text = convert(modules[arguments.top], orders, arguments.top, arguments.source, empty, port_order, wiring,
                   modules)
    with open(arguments.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
