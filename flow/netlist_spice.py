#!/usr/bin/python3

import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


# KIT VIEWS

def cell_ports(spice_text):
    """Port order of every subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", spice_text)
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def cell_outputs(verilog_text):
    outputs = {}
    text = strip_comments(verilog_text)
    for match in re.finditer(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", text, re.DOTALL):
        names = set()
        for group in re.findall(r"\boutput\s+([^;]*);", match.group(2)):
            names.update(name.strip() for name in group.split(",") if name.strip())
        outputs[match.group(1)] = names
    return outputs


# SYNTHESISED NETLIST

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\s*\[\d+\])?)"


def read_netlist(text):
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    ports = [port.strip() for port in header.split(",") if port.strip()]

    if re.search(r"\bassign\b", body):
        raise NetlistError("the netlist has an assign statement; map it to a cell")

    statements = [statement.strip() for statement in body.split(";") if statement.strip()]
    instances = []
    for statement in statements:
        if re.match(r"(input|output|inout|wire)\b", statement):
            if re.search(r"\[\s*\d+\s*:\s*\d+\s*\]", statement):
                raise NetlistError(f"bus declaration, split it first: {statement}")
            continue
        match = re.fullmatch(r"(\w+)\s+(" + IDENTIFIER + r")\s*\((.*)\)", statement, re.DOTALL)
        if not match:
            raise NetlistError(f"cannot read statement: {statement[:60]}")
        cell, instance, body_pins = match.groups()
        pins = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body_pins):
            if pin in pins:
                raise NetlistError(f"{instance}: pin {pin} given twice")
            pins[pin] = net
        if not pins:
            raise NetlistError(f"{instance}: no named pins")
        instances.append((cell, instance.strip(), pins))
    return name, ports, instances


def node_name(net):
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ]+", net):
        raise NetlistError(f"constant {net} on a pin; tie it with a kit tie cell")
    if not net:
        raise NetlistError("empty net name")
    node = re.sub(r"\W", "_", net)

    # Yosys names nets _0_, _1_ and so on, which must never become node 0.
    # ngspice also takes gnd for ground.
    if not node[0].isalpha() or node.lower() == "gnd":
        node = "n" + node
    return node.lower() if node.upper() in SUPPLIES else node


# SUBCIRCUIT

def to_spice(netlist_text, ports_of, outputs_of):
    name, ports, instances = read_netlist(netlist_text)
    origin = {}

    def node(net):
        spice = node_name(net)
        if origin.setdefault(spice, net.strip()) != net.strip():
            raise NetlistError(f"nets {origin[spice]} and {net.strip()} both map to {spice}")
        return spice

    header = [node(port) for port in ports] + ["vdd", "vss"]
    lines = [f".subckt {name} {' '.join(header)}"]
    for cell, instance, pins in instances:
        if not cell.startswith("sg13g2_") or cell not in ports_of:
            raise NetlistError(f"{instance}: {cell} is not a kit standard cell")
        nodes = []
        for port in ports_of[cell]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif pins.get(port, ""):
                nodes.append(node(pins[port]))
            elif port in outputs_of.get(cell, set()):
                nodes.append(node(f"open_{instance}_{port}"))
            else:
                raise NetlistError(f"{instance}: input {port} of {cell} is not connected")
        unknown = set(pins) - set(ports_of[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        lines.append(f"x{node_name(instance)} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        print("usage: netlist_spice.py NETLIST.v CELLS.spice CELLS.v OUT.spice", file=sys.stderr)
        return 2
    try:
        ports_of = cell_ports(read_text(argv[2]))
        outputs_of = cell_outputs(read_text(argv[3]))
        spice = to_spice(read_text(argv[1]), ports_of, outputs_of)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(argv[4]).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
