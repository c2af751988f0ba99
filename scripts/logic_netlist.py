"""Writes the routed control logic as a SPICE subcircuit of the kit's cells, with each net's wire capacitance."""

import argparse
import re
import sys

PORTS = (["clk", "pd", "flag_start", "flag_stop", "lock_a", "lock_b"]
         + [f"therm_start{k}" for k in range(32)] + [f"therm_stop{k}" for k in range(32)]
         + ["rearm_start", "rearm_stop", "ready", "valid", "over"] + [f"code{k}" for k in range(10)])
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "F": 1.0}


class NetlistError(RuntimeError):
    pass


def subckt_pins(text):
    """Port order of every .subckt in a SPICE text."""
    pins = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            names = fields[2:]
            follow = index + 1
            while follow < len(lines) and lines[follow].startswith("+"):
                names += lines[follow][1:].split()
                follow += 1
            pins[fields[1]] = [name for name in names if "=" not in name]
    return pins


def plain(name):
    return name.replace("\\", "").strip()


def node(name):
    """SPICE node for a Verilog net: port bits as the logic subcircuit names them, others sanitised."""
    name = plain(name)
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if bit and f"{bit.group(1)}{bit.group(2)}" in PORTS:
        return f"{bit.group(1)}{bit.group(2)}"
    if name in PORTS:
        return name
    return "n_" + re.sub(r"\W", "_", name)


def read_verilog(text):
    """Instances (cell, name, {pin: net}) and assign pairs of a flat structural netlist."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    body = re.search(r"\bmodule\b.*?;(.*)\bendmodule\b", text, flags=re.S)
    if not body:
        raise NetlistError("no module in the netlist")
    instances, assigns = [], []
    for statement in body.group(1).split(";"):
        statement = statement.strip()
        if not statement or statement.split()[0] in ("input", "output", "inout", "wire"):
            continue
        if statement.startswith("assign"):
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement, flags=re.S)
            if not match:
                raise NetlistError(f"unread assign: {statement}")
            assigns.append((plain(match.group(1)), plain(match.group(2))))
            continue
        match = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", statement, flags=re.S)
        if not match:
            raise NetlistError(f"unread statement: {statement[:80]}")
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*((?:\\\S+\s)?[^()]*?)\s*\)", match.group(3)):
            if net:
                pins[pin] = plain(net)
        instances.append((match.group(1), plain(match.group(2)), pins))
    return instances, assigns


def read_spef(text):
    """Total capacitance of each net, in farads."""
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, flags=re.M)
    if not unit or unit.group(2).upper() not in UNITS:
        raise NetlistError("SPEF has no readable *C_UNIT")
    scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    names = {}
    section = re.search(r"^\*NAME_MAP(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)", text, flags=re.M | re.S)
    if section:
        for key, name in re.findall(r"^(\*\d+)\s+(\S+)", section.group(1), flags=re.M):
            names[key] = name
    loads = {}
    for key, total in re.findall(r"^\*D_NET\s+(\S+)\s+([-\d.eE+]+)", text, flags=re.M):
        loads[plain(names.get(key, key))] = float(total) * scale
    if not loads:
        raise NetlistError("SPEF has no *D_NET")
    return loads


def convert(verilog, spef, cells, name="puftick_logic_cells", skip=("sg13g2_fill", "sg13g2_decap")):
    """SPICE text of the logic and its counts: cells, transistors, nets with a wire load."""
    instances, assigns = read_verilog(verilog)
    pins = subckt_pins(cells)
    devices = device_counts(cells)
    loads = read_spef(spef) if spef is not None else {}

    # merge assigned nets, keeping a port's name
    alias = {}

    def find(net):
        while net in alias:
            net = alias[net]
        return net

    for left, right in assigns:
        left, right = find(left), find(right)
        if left == right:
            continue
        if node(right) in PORTS and node(left) not in PORTS:
            alias[left] = right
        elif node(left) in PORTS and node(right) in PORTS:
            raise NetlistError(f"ports {left} and {right} are joined")
        else:
            alias[right] = left

    lines = [f".subckt {name} {' '.join(PORTS)} vdd vss"]
    used = {}
    transistors = 0
    for cell, instance, connections in instances:
        if cell.startswith(skip):
            continue
        if cell not in pins:
            raise NetlistError(f"no subcircuit for {cell}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(node(find(connections[pin])))
            else:
                nodes.append(f"n_open_{re.sub(r'[^0-9A-Za-z_]', '_', instance)}_{pin}")
        lines.append(f"x{re.sub(r'[^0-9A-Za-z_]', '_', instance)} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
        transistors += devices.get(cell, 0)

    # wire load of each routed net
    loaded = 0
    for net, capacitance in sorted(loads.items()):
        if net in SUPPLIES or capacitance <= 0:
            continue
        lines.append(f"cwire{loaded} {node(find(net))} vss {capacitance:.4e}")
        loaded += 1
    lines.append(".ends")
    lines.append("")
    return "\n".join(lines), {"cells": sum(used.values()), "transistors": transistors, "loaded_nets": loaded,
                              "cell_types": sorted(used)}


def device_counts(text):
    counts = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            current = fields[1]
            counts[current] = 0
        elif fields[0].lower() == ".ends":
            current = None
        elif current and fields[0][0] in "XxMm":
            counts[current] += 1
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spef")
    parser.add_argument("cells", help="SPICE file with the kit's cell subcircuits")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        with open(args.verilog) as handle:
            verilog = handle.read()
        with open(args.spef) as handle:
            spef = handle.read()
        with open(args.cells) as handle:
            cells = handle.read()
        text, counts = convert(verilog, spef, cells)
    except (OSError, NetlistError) as error:
        print(f"logic netlist: {error}", file=sys.stderr)
        sys.exit(1)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"{counts['cells']} cells, {counts['transistors']} transistors, {counts['loaded_nets']} loaded nets")


if __name__ == "__main__":
    main()
