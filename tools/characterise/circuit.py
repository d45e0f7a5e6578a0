import os
import re
import shutil
import subprocess
from pathlib import Path

import cells

# transient settings
OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17"
START = 50e-12
SETTLED_SHARE = 0.01

# leakage is solved with a small gmin, because the default 1e-12 S across each junction
# adds picoamperes that no device draws
LEAKAGE_GMIN = 1e-15

FATAL = re.compile(r"^\s*(error|fatal)|timestep too small|singular matrix|simulation\(s\) aborted|"
                   r"could not find|unknown subckt|no such vector|cannot open", re.IGNORECASE)


class CharacteriseError(RuntimeError):
    pass


def number(value):
    return f"{value:.10g}"


def circuit(spec, corner, netlist, source, title=""):
    """The cell with its models, supplies, an input source of each pin and a load on each output."""
    vdd = corner.vdd
    lines = [
        f"* {spec.name} at {corner.name}, {number(vdd)} V, {number(corner.temp)} C{title}",
        f".lib {cells.model_library(corner.process)} {corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {number(corner.temp)}",
        f".option {OPTIONS}",
        "xdut " + " ".join(port.lower() for port in spec.ports) + f" {spec.name}",
    ]
    for port, level in cells.SUPPLIES.items():
        lines.append(f"vsup_{port.lower()} {port.lower()} 0 {number(vdd) if level == 'vdd' else '0'}")
    for pin in spec.inputs:
        lines.append(f"vin_{pin.lower()} {pin.lower()} 0 {source}")
    for output in spec.outputs:
        lines.append(f"cload_{output.lower()} {output.lower()} 0 {number(spec.loads[0] * 1e-12)}")
    return lines


def ngspice(deck_path, log_path):
    command = shutil.which("ngspice")
    if command is None:
        raise CharacteriseError("ngspice is not on PATH")
    # ngspice sets two OpenMP threads of its own unless num_threads says otherwise, and two
    # such jobs on two cores then run about twenty times slower than one thread each
    (deck_path.parent / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        result = subprocess.run([command, "-b", deck_path.name], cwd=deck_path.parent, stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    text = Path(log_path).read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise CharacteriseError(f"ngspice failed ({detail}); log {log_path}")


def identity(spec, corner):
    """The cell, corner and grid that head every cell's figures."""
    return {
        "cell": spec.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "area": spec.area,
        "drive": spec.drive,
        "functions": spec.functions,
        "inputs": spec.inputs,
        "slews": cells.SLEWS_NS,
        "loads": spec.loads,
    }
