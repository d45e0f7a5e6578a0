#!/usr/bin/env python3
"""Sweep the n widths of an extracted cell at the measurement point.

Variants are copies of build/extracted/CELL.spice with the devices of the
named type and gate widened or narrowed; area terms scale with the width and the
wiring capacitance is kept. The study picks sizes; the drawn cell is then
extracted and measured again with its balance bench.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile

RAMP = 80e-12 / 0.6
CORNERS = {"tt": (1.8, 25), "ss": (1.6, 100)}
DEVICE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")


def variant(text, cell, name, widths):
    """Return the cell renamed to name with device widths taken from widths["n:GATE"] or widths["p:GATE"]."""
    lines = []
    for line in text.splitlines():
        line = line.replace(cell, name)
        match = DEVICE.match(line)
        kind = "n" if match and "nfet" in match.group(6) else "p"
        key = f"{kind}:{match.group(3)}" if match else None
        if match and key in widths:
            values = dict(item.split("=") for item in match.group(7).split())
            old = float(values["w"])
            new = widths[key]
            values["w"] = f"{new:g}"
            for key in ("ad", "as"):
                values[key] = f"{float(values[key]) * new / old:.6g}"
            line = " ".join(match.group(i) for i in range(1, 7)) + " " + " ".join(f"{k}={v}" for k, v in values.items())
        lines.append(line)
    return "\n".join(lines)


def deck(args, corner, variants):
    vdd, temp = CORNERS[corner]
    pins = args.inputs
    ports = args.ports.split()
    out = [f"{args.cell} extracted n-width sweep at {corner}",
           f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
           f".temp {temp}", f".param vdd={vdd}", ".options noinit",
           f"vpwr vpwr 0 {vdd}"]
    for text, _ in variants:
        out.append(text)
    for index, (_, label) in enumerate(variants):
        for pin in pins:
            nodes = []
            for port in ports:
                if port == pin:
                    nodes.append("in")
                elif port in ("VGND", "VNB"):
                    nodes.append("0")
                elif port in ("VPWR", "VPB") or port in pins:
                    nodes.append("vpwr")
                else:
                    nodes.append(f"y_{index}_{pin}")
            out.append(f"x_{index}_{pin} {' '.join(nodes)} v{index}")
            out.append(f"c_{index}_{pin} y_{index}_{pin} 0 {args.load}")
    out.append(f"vin in 0 pwl(0 0 100p 0 {100e-12 + RAMP:.6g} {vdd} 1100p {vdd} {1100e-12 + RAMP:.6g} 0)")
    out.append(".control")
    out.append("tran 0.5p 2.4n")
    half = vdd / 2
    for index, (_, label) in enumerate(variants):
        for pin in pins:
            out.append(f"meas tran r trig v(in) val={half} fall=1 targ v(y_{index}_{pin}) val={half} rise=1")
            out.append(f"meas tran f trig v(in) val={half} rise=1 targ v(y_{index}_{pin}) val={half} fall=1")
            out.append(f"echo sweep {corner} {index} {pin} $&r $&f")
    out.append(".endc")
    out.append(".end")
    return "\n".join(out) + "\n"


def read_netlist(cell):
    path = f"build/extracted/{cell}.spice"
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"{path}: {error.strerror}; run signoff extract on a configuration that lists {cell}")
    if not re.search(rf"\.subckt {cell} ", text):
        sys.exit(f"{path} holds no subcircuit {cell}")
    return text


def worst_imbalance(entries):
    """Greatest absolute imbalance over (corner, pin, rise, fall, imbalance) entries."""
    return max(abs(entry[4]) for entry in entries)


def slowest_mean(entries, corner):
    """Greatest mean of rise and fall over the pins at one corner."""
    return max((rise + fall) / 2 for entry_corner, _, rise, fall, _ in entries if entry_corner == corner)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--inputs", nargs="+", default=["A"])
    parser.add_argument("--load", default="10f")
    parser.add_argument("--gates", nargs="+", default=["n:A"], help="devices to resize as n:GATE or p:GATE, one width each")
    parser.add_argument("--widths", nargs="+", required=True, help="per point: comma-separated widths, one per gate")
    parser.add_argument("--kit", help="kit cell from build/extracted, for the mean delay ratio")
    parser.add_argument("--record", help="also write the table to this file, with the command that made it")
    arguments = parser.parse_args()
    text = read_netlist(arguments.cell)
    arguments.ports = re.search(rf"\.subckt {arguments.cell} (.*)", text).group(1)
    variants = []
    for index, point in enumerate(arguments.widths):
        widths = dict(zip(arguments.gates, (float(w) for w in point.split(","))))
        variants.append((variant(text, arguments.cell, f"v{index}", widths), point))
    if arguments.kit:
        kit = read_netlist(arguments.kit)
        variants.append((variant(kit, arguments.kit, f"v{len(variants)}", {}), "kit"))

    rows = {}
    for corner in CORNERS:
        with tempfile.TemporaryDirectory() as work:
            with open(os.path.join(work, ".spiceinit"), "w") as init:
                init.write("set num_threads=1\n")
            path = os.path.join(work, "sweep.sp")
            with open(path, "w") as handle:
                handle.write(deck(arguments, corner, variants))
            result = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
        found = [line.split() for line in result.stdout.splitlines() if line.startswith("sweep ")]
        if result.returncode != 0 or len(found) != len(variants) * len(arguments.inputs):
            sys.exit(f"ngspice failed at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        for line in found:
            try:
                _, _, index, pin, rise, fall = line
                point = variants[int(index)][1]
                rise, fall = float(rise) * 1e12, float(fall) * 1e12
            except (ValueError, IndexError):
                sys.exit(f"ngspice at {corner} printed a line that is not a sweep point: {' '.join(line)}")
            rows.setdefault(point, []).append((corner, pin, rise, fall, (rise - fall) / (rise + fall) * 200))

    lines = []
    for point, entries in rows.items():
        worst = worst_imbalance(entries)
        text = "  ".join(f"{c} {p} {r:6.1f}/{f:6.1f} {i:+5.1f}%" for c, p, r, f, i in entries)
        ratio = ""
        if arguments.kit:
            ratio = "  delay " + " ".join(f"{c} {slowest_mean(entries, c) / slowest_mean(rows['kit'], c):.3f}" for c in CORNERS)
        lines.append(f"{point:>14}  worst {worst:5.1f}%  {text}{ratio}")
    print("\n".join(lines))
    if arguments.record:
        with open(arguments.record, "w") as handle:
            handle.write("written by benches/sizing/sweep_extracted.py; rise/fall in ps, imbalance signed (rise - fall) / mean\n")
            handle.write("python3 " + " ".join(sys.argv) + "\n\n" + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
