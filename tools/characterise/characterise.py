#!/usr/bin/env python3
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import cells  # noqa: E402
import circuit  # noqa: E402
import combinational  # noqa: E402
import liberty  # noqa: E402
import sequential  # noqa: E402
import verilog  # noqa: E402

# simulation budget of release 1 for each corner
MOST_TRANSIENTS = 2000


def parse_points(text):
    out = set()
    for item in text.split(","):
        try:
            i, j = (int(word) for word in item.split(":"))
        except ValueError:
            raise argparse.ArgumentTypeError(f"point {item!r} is not SLEW:LOAD") from None
        out.add((i, j))
    return out


def cell_command(arguments):
    started = time.monotonic()
    corner = cells.corner(arguments.config, arguments.corner)
    netlist = arguments.netlist or f"build/extracted/{arguments.cell}.spice"
    lef = arguments.lef or f"build/lef/{arguments.cell}.lef"
    spec = cells.load_cell(arguments.library, arguments.cell, netlist, lef)
    part = f".{arguments.part}" if arguments.part else ""
    folder = arguments.work or f"build/characterise/{corner.name}/{spec.name}{part}"
    if spec.sequential:
        parts = [arguments.part] if arguments.part else list(sequential.PARTS)
        result = sequential.characterise(spec, corner, netlist, folder, arguments.step_scale, arguments.points, parts)
    elif arguments.part:
        raise cells.SetupError(f"{spec.name} is combinational and has no parts")
    else:
        result = combinational.characterise(spec, corner, netlist, folder, arguments.step_scale, arguments.points)
    out = Path(arguments.out or f"build/characterise/{corner.name}/{spec.name}{part}.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(result, indent=1) + "\n")
    seconds = time.monotonic() - started
    print(f"characterise: {spec.name} at {corner.name}: {result['transients']} transients, "
          f"simulation {result['seconds']['simulation']} s, measurement {result['seconds']['measurement']} s, "
          f"total {seconds:.1f} s")


def liberty_command(arguments):
    corner = cells.corner(arguments.config, arguments.corner)
    results = []
    for path in arguments.results:
        try:
            results.append(json.loads(Path(path).read_text()))
        except (OSError, json.JSONDecodeError) as error:
            raise circuit.CharacteriseError(f"cannot read {path}: {error}") from None
    results = liberty.merge(results)
    text = liberty.library(arguments.name, corner, results)
    try:
        total = sum(int(result["transients"]) for result in results)
    except (KeyError, TypeError, ValueError):
        raise circuit.CharacteriseError("a cell's figures lack their transient count") from None
    if total > MOST_TRANSIENTS:
        raise circuit.CharacteriseError(f"{total} transients at {corner.name}, "
                                        f"over the budget of {MOST_TRANSIENTS} a corner")
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"characterise: {out}: {len(results)} cells, {total} transients at {corner.name}")


def verilog_command(arguments):
    library = liberty.read(arguments.lib)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in arguments.cells:
        path = out / f"{name}.v"
        drive = cells.cell_spec(arguments.library, name).drive
        # the header names the committed copy, so that a rebuilt model equals it
        path.write_text(verilog.model(library, name, f"lib/{Path(arguments.lib).name}", drive))
        print(f"characterise: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="characterise", description="ngspice characterisation of udmon cells")
    parser.add_argument("--config", default="signoff/udmon.toml", help="signoff configuration that holds the corners")
    parser.add_argument("--library", default="cells/library.toml", help="functions and drives of the cells")
    commands = parser.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="simulate one cell at one corner and write its figures as JSON")
    cell.add_argument("cell")
    cell.add_argument("--corner", required=True)
    cell.add_argument("--netlist", help="default build/extracted/CELL.spice")
    cell.add_argument("--lef", help="default build/lef/CELL.lef")
    cell.add_argument("--work", help="run folder, default build/characterise/CORNER/CELL")
    cell.add_argument("--out", help="default build/characterise/CORNER/CELL.json")
    cell.add_argument("--step-scale", type=float, default=1.0, help="divides the time step")
    cell.add_argument("--points", type=parse_points, help="only these table points, as SLEW:LOAD,...")
    cell.add_argument("--part", choices=["arcs", "constraints"], help="one part of a flip-flop's figures")
    cell.set_defaults(handler=cell_command)

    lib = commands.add_parser("liberty", help="write one corner's Liberty from the cells' figures")
    lib.add_argument("results", nargs="+")
    lib.add_argument("--corner", required=True)
    lib.add_argument("--name", default="udmon")
    lib.add_argument("--out", required=True)
    lib.set_defaults(handler=liberty_command)

    model = commands.add_parser("verilog", help="write Verilog models with specify delays from a Liberty file")
    model.add_argument("cells", nargs="+")
    model.add_argument("--lib", required=True)
    model.add_argument("--out", required=True)
    model.set_defaults(handler=verilog_command)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except (cells.SetupError, circuit.CharacteriseError, liberty.LibertyError, verilog.VerilogError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
