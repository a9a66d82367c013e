#!/usr/bin/env python3
"""Write a Yosys-mapped Verilog netlist as one SPICE subcircuit of kit cells."""

import argparse
import re
import sys

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
BIT_SELECT = re.compile(rf"^({IDENTIFIER})\s*\[\s*(\d+)\s*\]$")
PLAIN = re.compile(rf"^{IDENTIFIER}$")
YOSYS_NET = re.compile(r"^_(\d+)_$")


class NetlistError(Exception):
    pass


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def read_kit_spice(text):
    """Pin order and transistor count of every subcircuit in the kit's SPICE file."""
    cells = {}
    name = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            cells[name] = {"pins": words[2:], "transistors": 0}
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith(("x", "m")) and any(
            word.startswith(("sg13_lv_", "sg13_hv_")) for word in words
        ):
            cells[name]["transistors"] += 1
    return cells


def read_kit_verilog(text):
    """Output pins and kind (flip-flop, latch or gate) of every module in the kit's Verilog models."""
    models = {}
    for match in re.finditer(rf"\bmodule\s+({IDENTIFIER})\b(.*?)\bendmodule\b", strip_comments(text), re.S):
        body = match.group(2)
        names = set()
        for declaration in re.finditer(r"\boutput\b([^;]*);", body):
            declared = re.sub(r"\[[^\]]*\]", " ", declaration.group(1))
            names.update(word for word in re.split(r"[\s,]+", declared) if word and word not in ("reg", "wire"))
        if re.search(r"\bihp_dff", body):
            kind = "flip-flop"
        elif re.search(r"\bihp_latch", body):
            kind = "latch"
        else:
            kind = "gate"
        models[match.group(1)] = {"outputs": names, "kind": kind}
    return models


def parse_range(text):
    if not text:
        return None
    match = re.match(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", text)
    if not match:
        raise NetlistError(f"unreadable range {text}")
    return int(match.group(1)), int(match.group(2))


def parse_module(text, top):
    text = strip_comments(text)
    if "\\" in text:
        raise NetlistError("escaped identifier in the mapped netlist")
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"module {top} not found")
    port_names = [name.strip() for name in match.group(1).split(",") if name.strip()]
    body = match.group(2)

    widths = {}
    directions = {}
    instances = []
    assigns = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        declaration = re.match(rf"^(input|output|inout|wire)\s*(\[[^\]]*\])?\s*(.+)$", statement)
        if declaration:
            kind, width, names = declaration.groups()
            for name in names.split(","):
                name = name.strip()
                if not PLAIN.match(name):
                    raise NetlistError(f"unreadable declaration: {statement}")
                widths[name] = parse_range(width)
                if kind != "wire":
                    directions[name] = kind
            continue
        assign = re.match(r"^assign\s+(.+?)\s*=\s*(.+)$", statement)
        if assign:
            assigns.append((assign.group(1), assign.group(2)))
            continue
        instance = re.match(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", statement)
        if instance:
            pins = {}
            for pin, net in re.findall(rf"\.({IDENTIFIER})\s*\(([^()]*)\)", instance.group(3)):
                pins[pin] = net.strip()
            instances.append((instance.group(1), instance.group(2), pins))
            continue
        raise NetlistError(f"unreadable statement: {statement}")

    for name in port_names:
        if name not in directions:
            raise NetlistError(f"port {name} has no direction")
    return port_names, widths, instances, assigns


def spice_name(reference):
    """qsel[0] becomes qsel0 and _12_ becomes n12."""
    if re.match(r"^\d+'[bhdo]", reference):
        raise NetlistError(f"constant {reference} left in the netlist, map it to a tie cell")
    select = BIT_SELECT.match(reference)
    if select:
        return f"{select.group(1)}{select.group(2)}"
    if not PLAIN.match(reference):
        raise NetlistError(f"unreadable net {reference}")
    numbered = YOSYS_NET.match(reference)
    if numbered:
        return f"n{numbered.group(1)}"
    return reference


def port_bits(name, width):
    """Bits of a port, least significant first."""
    if width is None:
        return [name]
    left, right = width
    step = 1 if left >= right else -1
    return [f"{name}[{bit}]" for bit in range(right, left + step, step)]


def convert(verilog_text, kit_spice_text, kit_verilog_text, top, supply, ground):
    cells = read_kit_spice(kit_spice_text)
    models = read_kit_verilog(kit_verilog_text)
    port_names, widths, instances, assigns = parse_module(verilog_text, top)

    # ngspice folds case, so two references must not meet in one lower-case name
    owners = {supply.lower(): f"supply {supply}", ground.lower(): f"supply {ground}"}

    def net(reference):
        name = spice_name(reference)
        owner = owners.setdefault(name.lower(), reference)
        if owner != reference:
            raise NetlistError(f"{reference} and {owner} would both be named {name}")
        return name

    ports = []
    for name in port_names:
        ports.extend(net(bit) for bit in port_bits(name, widths.get(name)))
    ports += [supply, ground]

    # assigns become net aliases, which a port pair can't be
    alias = {}

    def resolve(net):
        while net in alias:
            net = alias[net]
        return net

    port_set = set(ports)
    for left, right in assigns:
        left, right = resolve(net(left)), resolve(net(right))
        if left == right:
            continue
        if left in port_set and right in port_set:
            raise NetlistError(f"ports {left} and {right} are joined, insert a buffer cell")
        if left in port_set:
            alias[right] = left
        else:
            alias[left] = right

    lines = [f".subckt {top} {' '.join(ports)}"]
    names = set()
    count = {"cells": 0, "flip-flop": 0, "latch": 0, "gate": 0, "transistors": 0}
    for cell, instance, pins in instances:
        if not cell.startswith("sg13g2_") or cell not in cells:
            raise NetlistError(f"{instance} is {cell}, which is not a kit cell")
        if cell not in models:
            raise NetlistError(f"{cell} has no Verilog model to give its pin directions")
        numbered = YOSYS_NET.match(instance)
        line_name = f"x{numbered.group(1)}" if numbered else f"x{spice_name(instance)}"
        if line_name.lower() in names:
            raise NetlistError(f"instance name {line_name} used twice")
        names.add(line_name.lower())
        kit_pins = cells[cell]["pins"]
        unknown = set(pins) - set(kit_pins)
        if unknown:
            raise NetlistError(f"{instance} has pins {sorted(unknown)} that {cell} lacks")
        nets = []
        for pin in kit_pins:
            if pin == "VDD":
                nets.append(supply)
            elif pin == "VSS":
                nets.append(ground)
            elif pin in pins and pins[pin]:
                nets.append(resolve(net(pins[pin])))
            elif pin in models[cell]["outputs"]:
                nets.append(f"nc_{line_name}_{pin.lower()}")
            else:
                raise NetlistError(f"input {pin} of {instance} is not connected")
        lines.append(f"{line_name} {' '.join(nets)} {cell}")
        count["cells"] += 1
        count[models[cell]["kind"]] += 1
        count["transistors"] += cells[cell]["transistors"]
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="mapped Verilog from Yosys")
    parser.add_argument("--kit-spice", required=True)
    parser.add_argument("--kit-verilog", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="dvdd")
    parser.add_argument("--ground", default="dvss")
    parser.add_argument("--max-flip-flops", type=int)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            verilog_text = handle.read()
        with open(args.kit_spice) as handle:
            kit_spice_text = handle.read()
        with open(args.kit_verilog) as handle:
            kit_verilog_text = handle.read()
        text, count = convert(verilog_text, kit_spice_text, kit_verilog_text, args.top, args.supply, args.ground)
        if args.max_flip_flops is not None and count["flip-flop"] > args.max_flip_flops:
            raise NetlistError(f"{count['flip-flop']} flip-flops, more than {args.max_flip_flops}")
    except (OSError, NetlistError) as error:
        print(f"mapped_to_spice: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(f"* {args.top} on sg13g2_stdcell, written from the mapped netlist\n")
        handle.write(text)
    print(
        f"{args.top}: {count['flip-flop']} flip-flops, {count['latch']} latches, "
        f"{count['gate']} other cells, {count['cells']} cells in all, {count['transistors']} transistors"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
