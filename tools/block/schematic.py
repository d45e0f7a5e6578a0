#!/usr/bin/env python3
"""Write the SPICE schematic of a structural Verilog netlist, for LVS and benches of the block."""

import argparse
import glob
import os
import re
import sys
from dataclasses import dataclass, field

# the block's supplies, which the structural netlist leaves out as the flow's netlists do
SUPPLY_PINS = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}
SUPPLY_PORTS = ["VPWR", "VGND"]

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
NET = rf"{IDENTIFIER}(?:\[\d+\])?"

MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^)]*)\)$")
DECLARATION = re.compile(rf"^(input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$")
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({NET})?\s*\)$")


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    nets: set = field(default_factory=set)
    instances: list = field(default_factory=list)


def statements(text):
    """Yield (line number, statement) for each statement ended by ';' or a lone keyword."""
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    pending, start = "", None
    for number, line in enumerate(text.split("\n"), start=1):
        for piece in re.split(r"(;)", line):
            if piece == ";":
                yield start, " ".join(pending.split())
                pending, start = "", None
                continue
            if piece.strip():
                if start is None:
                    start = number
                pending += " " + piece
        if pending.strip() == "endmodule":
            yield start, "endmodule"
            pending, start = "", None
    if pending.strip():
        raise NetlistError(f"line {start}: statement without ';': {pending.strip()}")


def bits(name, msb, lsb):
    if msb is None:
        return [name]
    high, low = int(msb), int(lsb)
    step = -1 if high >= low else 1
    return [f"{name}[{index}]" for index in range(high, low + step, step)]


def parse(text):
    module = None
    ended = False
    for line, statement in statements(text):
        if ended:
            raise NetlistError(f"line {line}: text after endmodule: {statement}")
        if module is None:
            match = MODULE.match(statement)
            if not match:
                raise NetlistError(f"line {line}: expected a module header, found: {statement}")
            module = Module(match.group(1))
            header = [name.strip() for name in match.group(2).split(",")]
            continue
        if statement == "endmodule":
            ended = True
            continue
        match = DECLARATION.match(statement)
        if match:
            kind, msb, lsb, names = match.groups()
            for name in (name.strip() for name in names.split(",")):
                expanded = bits(name, msb, lsb)
                module.nets.update(expanded)
                if kind != "wire":
                    if name not in header:
                        raise NetlistError(f"line {line}: {kind} {name} is not in the module header")
                    for bit in expanded:
                        module.directions[bit] = kind
            continue
        match = INSTANCE.match(statement)
        if match:
            cell, name, body = match.groups()
            pins = {}
            for piece in (piece.strip() for piece in body.split(",")):
                connection = CONNECTION.match(piece)
                if not connection:
                    raise NetlistError(f"line {line}: instance {name}: unreadable connection '{piece}'")
                pin, net = connection.groups()
                if pin in pins:
                    raise NetlistError(f"line {line}: instance {name}: pin {pin} connected twice")
                pins[pin] = net
            module.instances.append(Instance(cell, name, pins, line))
            continue
        raise NetlistError(f"line {line}: unreadable statement: {statement}")
    if module is None:
        raise NetlistError("no module in the netlist")
    if not ended:
        raise NetlistError(f"module {module.name} has no endmodule")
    for name in header:
        if not any(bit == name or bit.startswith(name + "[") for bit in module.directions):
            raise NetlistError(f"port {name} of module {module.name} has no direction")
    module.ports = [bit for name in header for bit in module.directions if bit == name or bit.startswith(name + "[")]
    return module


def subcircuit_ports(paths):
    """The port order of every .subckt in the given SPICE files."""
    ports = {}
    for path in paths:
        with open(path) as stream:
            lines = stream.read().split("\n")
        for index, line in enumerate(lines):
            words = line.split()
            if not words or words[0].lower() != ".subckt":
                continue
            # continuation lines start with '+'
            following = index + 1
            while following < len(lines) and lines[following].startswith("+"):
                words += lines[following][1:].split()
                following += 1
            ports.setdefault(words[1], [word for word in words[2:] if "=" not in word])
    return ports


def spice(module, ports, source):
    lines = [f"* schematic of {module.name}, written by tools/block/schematic.py from {source}",
             f".subckt {module.name} {' '.join(module.ports + SUPPLY_PORTS)}"]
    names = set()
    for instance in module.instances:
        if instance.cell not in ports:
            raise NetlistError(f"line {instance.line}: instance {instance.name}: no subcircuit for {instance.cell}")
        if instance.name in names:
            raise NetlistError(f"line {instance.line}: instance {instance.name} is named twice")
        names.add(instance.name)
        order = ports[instance.cell]
        unknown = sorted(set(instance.pins) - set(order))
        if unknown:
            raise NetlistError(f"line {instance.line}: instance {instance.name}: {instance.cell} has no pin {', '.join(unknown)}")
        nets = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pin in instance.pins:
                    raise NetlistError(f"line {instance.line}: instance {instance.name}: supply pin {pin} is connected in the netlist")
                nets.append(SUPPLY_PINS[pin])
                continue
            net = instance.pins.get(pin)
            if net is None:
                raise NetlistError(f"line {instance.line}: instance {instance.name}: pin {pin} of {instance.cell} is not connected")
            if net not in module.nets:
                raise NetlistError(f"line {instance.line}: instance {instance.name}: net {net} is not declared")
            nets.append(net)
        lines.append(f"X{instance.name} {' '.join(nets)} {instance.cell}")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cells", nargs="+", required=True, help="SPICE files (globs) that hold the cells' subcircuits")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    paths = []
    for pattern in args.cells:
        found = sorted(glob.glob(os.path.expandvars(pattern)))
        if not found:
            print(f"schematic: no file matches {pattern}", file=sys.stderr)
            return 1
        paths += found
    try:
        with open(args.netlist) as stream:
            module = parse(stream.read())
        text = spice(module, subcircuit_ports(paths), args.netlist)
    except (OSError, NetlistError) as error:
        print(f"schematic: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as stream:
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
