#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# netlist_to_spice.py    Gate-level Verilog to a SPICE subcircuit
# ----------------------------------------------------------------------------
"""Writes Yosys's flat gate-level netlist as one .subckt over the kit's cells,
with each cell's pins in the order of the kit's SPICE subcircuit. Optional
capacitances stand for the wiring of every net that a cell drives and for the
layout of every node inside a cell, which the kit's cell netlists lack."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


# ============================================================================
# Kit cells
# ============================================================================

def cell_pins(spice_text):
    """{cell name: [pins in .subckt order]} of a SPICE library."""
    pins = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+(?=\s|$))*)", spice_text):
        pins[match[1]] = match[2].split()
    if not pins:
        raise NetlistError("the cell library holds no .subckt")
    return pins


def cell_nodes(spice_text):
    """{cell name: [internal nodes in order of use]} of a SPICE library."""
    nodes = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", spice_text):
        pins = {word.lower() for word in match[2].split() if "=" not in word}
        found = []
        for line in match[3].splitlines():
            words = line.split()
            if not words or words[0][0].lower() not in "xmrc":
                continue
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            for node in terminals:
                if node.lower() not in pins and node not in found:
                    found.append(node)
        nodes[match[1]] = found
    return nodes


# ============================================================================
# Verilog netlist
# ============================================================================

def bit_names(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def spice_name(net):
    return re.sub(r"\[(\d+)\]", r"_\1", net).lstrip("\\").replace("$", "_")


def read_module(text):
    """(module name, [port bits], {input bits}, {instance: (cell, {pin: net})}, {alias: net})."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    name, port_list, body = modules[0]
    widths = {}
    kinds = {}
    for kind, high, low, names in re.findall(r"\b(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", body):
        for port in names.split(","):
            widths[port.strip()] = (int(high), int(low)) if high else None
            kinds[port.strip()] = kind
    ports = []
    inputs = set()
    for port in (word.strip() for word in port_list.split(",")):
        if port not in widths:
            raise NetlistError(f"port {port} has no direction")
        ports += bit_names(port, widths[port])
        if kinds[port] == "input":
            inputs.update(bit_names(port, widths[port]))

    aliases = {}
    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*([^;]+);", body):
        right = right.strip()
        if re.fullmatch(r"\d*'[bh][01]+|\d+", right):
            raise NetlistError(f"constant {right} on {left}: map constants to tie cells")
        aliases[left] = right

    instances = {}
    for cell, instance, connections in re.findall(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\);", body, re.S | re.M):
        if cell in ("input", "output", "inout", "wire", "assign", "module"):
            continue
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)", connections))
        for pin, net in pins.items():
            if not net:
                raise NetlistError(f"pin {pin} of {instance} is unconnected")
            if re.fullmatch(r"\d*'[bh][01]+", net):
                raise NetlistError(f"constant {net} on {instance}.{pin}: map constants to tie cells")
        instances[instance.lstrip("\\")] = (cell, pins)
    if not instances:
        raise NetlistError("the module instantiates no cell")
    return name, ports, inputs, instances, aliases


# ============================================================================
# SPICE
# ============================================================================

def to_spice(verilog_text, library_text, power="VDD", ground="VSS", wire_load=None, cell_load=None):
    name, ports, inputs, instances, aliases = read_module(verilog_text)
    library = cell_pins(library_text)
    inside = cell_nodes(library_text)

    def resolve(net):
        seen = set()
        while net in aliases:
            if net in seen:
                raise NetlistError(f"assign loop through {net}")
            seen.add(net)
            net = aliases[net]
        return net

    lines = [f"* {name}, written by flow/netlist_to_spice.py from Yosys's netlist",
             f".subckt {name} " + " ".join(spice_name(port) for port in ports) + f" {power} {ground}"]
    for port in ports:
        if port in aliases:
            lines.append(f"rtie_{spice_name(port)} {spice_name(port)} {spice_name(resolve(port))} 1")
    driven = {}
    for instance, (cell, pins) in instances.items():
        if cell not in library:
            raise NetlistError(f"cell {cell} of {instance} is not in the library")
        nets = []
        for pin in library[cell]:
            if pin == "VDD":
                nets.append(power)
            elif pin == "VSS":
                nets.append(ground)
            elif pin in pins:
                net = resolve(pins[pin])
                nets.append(spice_name(net))
                if net not in inputs:
                    driven[spice_name(net)] = None
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        if extra := set(pins) - set(library[cell]):
            raise NetlistError(f"{instance} ({cell}) connects pins the cell lacks: {', '.join(sorted(extra))}")
        lines.append(f"x{spice_name(instance)} " + " ".join(nets) + f" {cell}")

    # wire estimate of each driven net
    if wire_load:
        for net in driven:
            lines.append(f"cwire_{net} {net} {ground} {wire_load}")

    # layout estimate of each node inside a cell, reached by its instance path
    if cell_load:
        for instance, (cell, pins) in instances.items():
            for node in inside[cell]:
                lines.append(f"ccell_{spice_name(instance)}_{node} x{spice_name(instance)}.{node} {ground} {cell_load}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--wire-load", metavar="CAP",
                        help="capacitance to ground on each driven net, as a SPICE value (5f)")
    parser.add_argument("--cell-load", metavar="CAP",
                        help="capacitance to ground on each node inside a cell (1f)")
    args = parser.parse_args(argv)
    for option, value in (("wire load", args.wire_load), ("cell load", args.cell_load)):
        if value is not None and not re.fullmatch(r"\d+(\.\d*)?(e-?\d+|[afpn])", value):
            print(f"netlist_to_spice: {option} {value} is not a capacitance", file=sys.stderr)
            return 1
    try:
        text = to_spice(Path(args.verilog).read_text(), Path(args.library).read_text(),
                        wire_load=args.wire_load, cell_load=args.cell_load)
    except (NetlistError, OSError) as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
