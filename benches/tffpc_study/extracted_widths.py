#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

from study import write_record

CORNERS = {"tt": ("tt", 1.8, 25), "ss": ("ss", 1.6, 100)}
RAMP = 80e-12 / 0.6
SETTLED = 3e-9
EDGES = ("qr", "qf", "nr", "nf")


class WidthsError(Exception):
    pass


def variant(netlist, change):
    """The extracted netlist with devices widened or narrowed, regated or added.

    change maps a device name to its new width in um; "_regate" maps a device name to the net of
    its new gate, and "_extra" lists device lines placed before .ends. A device's drain and source
    areas scale with its width and their perimeters grow by twice the change. Wiring is left alone.
    """
    widths = {key: value for key, value in change.items() if not key.startswith("_")}
    regate = dict(change.get("_regate", {}))
    extra = list(change.get("_extra", []))
    unknown = set(change) - set(widths) - {"_regate", "_extra"}
    if unknown:
        raise WidthsError(f"unknown keys {sorted(unknown)}")
    seen = set()
    lines = []
    ended = False
    for line in netlist.splitlines():
        name = line.split()[0] if line.split() else ""
        if name in widths:
            found = re.search(r" w=([0-9.]+)", line)
            if found is None:
                raise WidthsError(f"{name} has no width")
            old = float(found.group(1))
            new = float(widths[name])
            if new <= 0:
                raise WidthsError(f"{name}: width {new} um")

            def scaled(match):
                key, value = match.group(1), float(match.group(2))
                value = value * new / old if key in ("ad", "as") else value + 2 * (new - old)
                return f"{key}={value:.5g}"

            line = re.sub(r"\b(ad|as|pd|ps)=([0-9.eE+-]+)", scaled, line)
            line = re.sub(r" w=[0-9.]+", f" w={new:g}", line)
            seen.add(name)
        if name in regate:
            words = line.split()
            words[2] = regate[name]
            line = " ".join(words)
            seen.add(name)
        if line.startswith(".ends"):
            lines += extra
            ended = True
        lines.append(line)
    missing = (set(widths) | set(regate)) - seen
    if missing:
        raise WidthsError(f"no device {', '.join(sorted(missing))} in the netlist")
    if not ended:
        raise WidthsError("the netlist has no .ends")
    return "\n".join(lines) + "\n"


def deck(corner, low):
    """Settled delays and delays after CLK low phases of low, in one transient of two copies."""
    process, vdd, temp = CORNERS[corner]

    def clock(edges):
        points = [(0.0, 0.0)]
        for at, rising in edges:
            points += [(at - RAMP / 2, 0.0 if rising else vdd), (at + RAMP / 2, vdd if rising else 0.0)]
        return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"

    lines = [f"udm_tffpc_1 widths at {corner}", f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             ".include cell.sp", f".temp {temp}", ".options noinit", f"vp vp 0 {vdd}",
             f"vclr clr 0 pwl(0 0 200p 0 {200e-12 + RAMP:.6g} {vdd})"]
    measures = []
    stop = 0.0
    half = vdd / 2
    for tag, phase in (("settled", SETTLED), ("low", low)):
        rise2 = 1e-9 + SETTLED + phase
        rise3 = rise2 + SETTLED + phase
        edges = [(1e-9, True), (1e-9 + SETTLED, False), (rise2, True), (rise2 + SETTLED, False), (rise3, True)]
        stop = max(stop, rise3 + SETTLED)
        lines += [f"vclk_{tag} clk_{tag} 0 {clock(edges)}",
                  f"x_{tag} clk_{tag} vp clr 0 0 vp vp q_{tag} qn_{tag} udm_tffpc_1",
                  f"cq_{tag} q_{tag} 0 10f", f"cqn_{tag} qn_{tag} 0 10f"]
        for edge, at, node, sense in (("qr", rise3, "q", "rise"), ("nf", rise3, "qn", "fall"),
                                      ("qf", rise2, "q", "fall"), ("nr", rise2, "qn", "rise")):
            measures.append(f"meas tran {tag}_{edge} trig at={at:.6g} targ v({node}_{tag}) val={half} {sense}=1 td={at:.6g}")
    return "\n".join(lines + [".control", f"tran 2p {stop:.6g}"] + measures + [".endc", ".end", ""])


def figures(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(settled|low)_(qr|qf|nr|nf)\s+=\s+(\S+)", line)
        if match:
            try:
                found[(match.group(1), match.group(2))] = float(match.group(3)) * 1e12
            except ValueError:
                raise WidthsError(f"garbled figure: {line.strip()}")
    for tag in ("settled", "low"):
        for edge in EDGES:
            if (tag, edge) not in found:
                raise WidthsError(f"{tag} {edge} was not measured")
    return found


def run(netlist, name, change, corner, low, work):
    folder = os.path.join(work, f"{name}_{corner}")
    os.makedirs(folder)
    with open(os.path.join(folder, "cell.sp"), "w") as handle:
        handle.write(variant(netlist, change))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(deck(corner, low))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        raise WidthsError(f"{name} at {corner}: ngspice exited {result.returncode}")
    return figures(result.stdout)


def line(name, corner, found):
    q = (found[("settled", "qr")] + found[("settled", "qf")]) / 2
    n = (found[("settled", "nr")] + found[("settled", "nf")]) / 2
    move = max((found[("low", edge)] / found[("settled", edge)] - 1) * 100 for edge in EDGES)
    return (f"{name:12s} {corner}  Q {found[('settled', 'qr')]:5.0f}/{found[('settled', 'qf')]:5.0f}"
            f"  Q_N {found[('settled', 'nr')]:5.0f}/{found[('settled', 'nf')]:5.0f}  mean Q {q:4.0f} Q_N {n:4.0f}"
            f"  imbalance Q {abs(found[('settled', 'qr')] - found[('settled', 'qf')]) / q * 100:4.1f} %"
            f" Q_N {abs(found[('settled', 'nr')] - found[('settled', 'nf')]) / n * 100:4.1f} %  short low {move:+5.1f} %")


def main(argv):
    parser = argparse.ArgumentParser(description="udm_tffpc_1 delays with device widths edited in its extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("changes", help="JSON file: {name: {device: width, _regate: {...}, _extra: [...]}}")
    parser.add_argument("--low-tt", type=float, default=0.35, help="short CLK low phase at tt, ns")
    parser.add_argument("--low-ss", type=float, default=0.5, help="short CLK low phase at ss, ns")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--record", help="also write the output to this file, after the command that made it")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as handle:
            netlist = handle.read()
        with open(arguments.changes) as handle:
            changes = json.load(handle)
        lows = {"tt": arguments.low_tt * 1e-9, "ss": arguments.low_ss * 1e-9}
        with tempfile.TemporaryDirectory() as work, ThreadPoolExecutor(arguments.jobs) as pool:
            jobs = [(name, corner, pool.submit(run, netlist, name, change, corner, lows[corner], work))
                    for name, change in changes.items() for corner in CORNERS]
            lines = [line(name, corner, job.result()) for name, corner, job in jobs]
    except (OSError, ValueError, WidthsError) as error:
        print(f"extracted_widths: {error}", file=sys.stderr)
        return 1
    text = [f"delays in ps at 80 ps CLK ramp and 10 fF; short low: the worst move after CLK low phases of"
            f" {arguments.low_tt} ns (tt) and {arguments.low_ss} ns (ss)"] + lines
    print("\n".join(text))
    if arguments.record:
        write_record(arguments.record, "extracted_widths.py", text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
