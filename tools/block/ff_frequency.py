#!/usr/bin/env python3
"""Simulate the extracted monitor block at ff and judge its fastest mon_out source against the limit."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "characterise"))

import schematic  # noqa: E402
import waveform  # noqa: E402
from circuit import FATAL  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "block" / "udm_monitor.v"
EXTRACTED = ROOT / "build" / "extracted" / "udm_monitor.spice"
LIMITS = ROOT / "signoff" / "udmon.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
BLOCK = "udm_monitor"
ROW = "mon_out_max_frequency_ff"

# the plan's ff corner
CORNER = "ff"
VDD = 1.95
TEMP = -40

LOAD = 50e-15
RAMP = 80e-12 / 0.6
RESET_RELEASE = 0.05e-9
START = 0.2e-9
STEP = 2e-12
STOP = 20e-9

# the first rising edge of a ring's last net already follows a whole lap, so no edge is left out
WINDOW = (START, STOP)
MIN_PERIODS = 1

# the first stage has a few periods in the window, so one missed or extra clock edge moves its ratio by several percent
RATIO_RANGE = (0.49, 0.51)

# the block's ports and the bench nets they connect to
PORT_NETS = {"en": "en", "sel[0]": "sel", "rst_b": "rst_b", "mon_out": "mon_out", "vpwr": "vpwr", "vgnd": "vgnd"}


class FrequencyError(ValueError):
    pass


@dataclass
class Ring:
    name: str
    last: str
    first_stage: str
    divider_stages: int


@dataclass
class Figures:
    ring_mhz: float
    first_stage_mhz: float
    divider_stages: int

    @property
    def source_mhz(self):
        return self.ring_mhz / 2 ** self.divider_stages

    @property
    def ratio(self):
        return self.first_stage_mhz / self.ring_mhz


# rings and dividers in the structural netlist

def read_module(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FrequencyError(f"cannot read {path}: {error.strerror}") from None
    try:
        return schematic.parse(text)
    except schematic.NetlistError as error:
        raise FrequencyError(f"{path}: {error}") from None


def find_rings(module, names=None):
    """Each ring's last net and the Q of the first divider stage that it clocks, by the net prefix of the ring."""
    pattern = re.compile(r"^(\w+_ring)_(\d+)$")
    indices = {}
    for net in module.nets:
        match = pattern.match(net)
        if match:
            indices.setdefault(match.group(1), set()).add(int(match.group(2)))
    names = names or sorted(indices)
    if not names:
        raise FrequencyError("the netlist holds no ring nets")

    clocked = {}
    for instance in module.instances:
        if "CLK" in instance.pins:
            clocked.setdefault(instance.pins["CLK"], []).append(instance)

    rings = []
    for name in names:
        found = indices.get(name)
        if not found:
            raise FrequencyError(f"ring {name} is not in the netlist (no net {name}_0)")
        if found != set(range(len(found))) or len(found) < 3:
            raise FrequencyError(f"ring {name} has nets {sorted(found)}, not 0 to n - 1 with n of three or more")
        last = f"{name}_{len(found) - 1}"

        stages, clock, first_stage = 0, last, None
        while clock in clocked:
            if len(clocked[clock]) != 1:
                raise FrequencyError(f"net {clock} clocks {len(clocked[clock])} flip-flops")
            flip_flop = clocked[clock][0]
            if "Q" not in flip_flop.pins or "Q_N" not in flip_flop.pins:
                raise FrequencyError(f"divider stage {flip_flop.name} has no Q or Q_N")
            if first_stage is None:
                first_stage = flip_flop.pins["Q"]
            stages += 1
            if stages > len(module.instances):
                raise FrequencyError(f"the divider of ring {name} closes on itself")
            clock = flip_flop.pins["Q_N"]
        if first_stage is None:
            raise FrequencyError(f"ring {name} clocks no divider from {last}")
        rings.append(Ring(name, last, first_stage, stages))
    return rings


# limit

def read_limit(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise FrequencyError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise FrequencyError(f"{path}: {error}") from None
    rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("name") == ROW]
    if len(rows) != 1:
        raise FrequencyError(f"{path} has {len(rows)} rows {ROW}")
    limit, unit = rows[0].get("max"), rows[0].get("unit")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not math.isfinite(limit):
        raise FrequencyError(f"{path}: row {ROW} has no finite max")
    if unit != "MHz":
        raise FrequencyError(f"{path}: row {ROW} is in {unit!r}, not MHz")
    return float(limit)


# bench

def block_ports(path):
    """The port order of the extracted block, checked against the ports that the bench drives."""
    if not Path(path).is_file():
        raise FrequencyError(f"the extracted netlist {path} is missing")
    ports = schematic.subcircuit_ports([path]).get(BLOCK)
    if ports is None:
        raise FrequencyError(f"{path} holds no .subckt {BLOCK}")
    names = [port.lower() for port in ports]
    if sorted(names) != sorted(PORT_NETS):
        raise FrequencyError(f"{path}: {BLOCK} has ports {' '.join(ports)}, not {' '.join(PORT_NETS)}")
    return names


def check_nets(path, nets):
    words = set(re.findall(r"[^\s=()]+", Path(path).read_text().lower()))
    missing = [net for net in nets if net.lower() not in words]
    if missing:
        raise FrequencyError(f"{path} has no net {', '.join(missing)}")


def vectors(rings):
    return [f"v(xdut.{net})" for ring in rings for net in (ring.last, ring.first_stage)]


def deck(models, extracted, ports, rings):
    ramp_end = START + RAMP
    release_end = RESET_RELEASE + RAMP
    return "\n".join([
        "ff frequency of the extracted monitor block",
        f".lib {models} {CORNER}",
        f".temp {TEMP}",
        f".include {extracted}",
        "",
        f"vdd vpwr 0 {VDD}",
        "vss vgnd 0 0",
        f"ven en 0 pwl(0 0 {START:g} 0 {ramp_end:g} {VDD})",
        f"vrst rst_b 0 pwl(0 0 {RESET_RELEASE:g} 0 {release_end:g} {VDD})",
        "vsel sel 0 0",
        f"xdut {' '.join(PORT_NETS[port] for port in ports)} {BLOCK}",
        f"cload mon_out 0 {LOAD:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        f"wrdata waves.txt {' '.join(vectors(rings))}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def run_ngspice(folder, text):
    """Run one deck in FOLDER on one thread; the log is returned, and a failed run raises."""
    command = shutil.which("ngspice")
    if command is None:
        raise FrequencyError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([command, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FATAL.search(line)]
    if result.returncode != 0 or bad:
        raise FrequencyError(f"ngspice failed ({bad[0] if bad else f'exit {result.returncode}'})")
    return log


# waveforms

def read_waveforms(path, names):
    """The time and the named columns of a wrdata table, which must reach the end of the window."""
    try:
        times, columns = waveform.read(path, names)
    except waveform.MeasureError as error:
        raise FrequencyError(str(error)) from None
    if times[-1] < WINDOW[1] * (1 - 1e-6):
        raise FrequencyError(f"the waveform ends at {times[-1] * 1e9:g} ns, before {WINDOW[1] * 1e9:g} ns")
    return dict(columns, time=times)


def rising_edges(times, values, level, start, stop):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after:
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= time <= stop:
                found.append(time)
    return found


def frequency_mhz(times, values, name):
    """Mean frequency over the whole periods between the first and last rising edges in the window."""
    edges = rising_edges(times, values, VDD / 2, *WINDOW)
    if len(edges) < MIN_PERIODS + 1:
        raise FrequencyError(f"{name} has {len(edges)} rising edges between {WINDOW[0] * 1e9:g} and "
                             f"{WINDOW[1] * 1e9:g} ns, fewer than {MIN_PERIODS + 1}")
    return 1e-6 * (len(edges) - 1) / (edges[-1] - edges[0])


def figures(path, rings):
    columns = read_waveforms(path, vectors(rings))
    times = columns["time"]
    out = {}
    for ring in rings:
        ring_mhz = frequency_mhz(times, columns[f"v(xdut.{ring.last})"], ring.last)
        first_stage_mhz = frequency_mhz(times, columns[f"v(xdut.{ring.first_stage})"], ring.first_stage)
        out[ring.name] = Figures(ring_mhz, first_stage_mhz, ring.divider_stages)
    return out


# verdict

def fastest(found):
    """The ring whose source runs fastest, and that source's frequency."""
    if not found:
        raise FrequencyError("no source was measured")
    name = max(found, key=lambda ring: found[ring].source_mhz)
    return name, found[name].source_mhz


def judge(found, limit):
    """The report text and whether every first stage divides by two and the fastest source is within the limit."""
    for name, figure in found.items():
        for value in (figure.ring_mhz, figure.first_stage_mhz):
            if not math.isfinite(value) or value <= 0:
                raise FrequencyError(f"ring {name} has a frequency of {value}")
    name, source_mhz = fastest(found)
    divides = all(RATIO_RANGE[0] <= figure.ratio <= RATIO_RANGE[1] for figure in found.values())
    within = source_mhz <= limit

    lines = [f"{BLOCK} at {CORNER}, {VDD} V, {TEMP} C, {LOAD * 1e15:g} fF on mon_out",
             f"{'ring':<12}{'ring MHz':>10}{'source MHz':>12}{'first-stage ratio':>19}"]
    for ring, figure in found.items():
        lines.append(f"{ring:<12}{figure.ring_mhz:>10.2f}{figure.source_mhz:>12.3f}{figure.ratio:>19.4f}")
    lines.append(f"fastest_source_mhz = {source_mhz:.3f}")
    for ring, figure in found.items():
        if not RATIO_RANGE[0] <= figure.ratio <= RATIO_RANGE[1]:
            lines.append(f"the first stage of {ring} runs at {figure.ratio:.4f} of its clock, "
                         f"outside {RATIO_RANGE[0]} to {RATIO_RANGE[1]}: fail")
    lines.append(f"fastest source {name} at {source_mhz:.3f} MHz against a max of {limit:g} MHz: "
                 f"{'pass' if within else 'fail'}")
    return "\n".join(lines) + "\n", divides and within


def read_report(path):
    """Ring and source MHz and first-stage ratio of every ring in a report that judge() wrote."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise FrequencyError(f"no ff report {path}: {error.strerror}") from None
    if len(lines) < 3 or not lines[0].startswith(f"{BLOCK} at {CORNER},") or lines[1].split()[:1] != ["ring"]:
        raise FrequencyError(f"{path} does not start with the report's title and table head")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        if line.startswith("fastest_source_mhz = "):
            if not found:
                raise FrequencyError(f"{path} holds no ring")
            return found
        words = line.split()
        try:
            ring_mhz, source_mhz, ratio = (float(word) for word in words[1:])
        except ValueError:
            raise FrequencyError(f"{path}, line {number}: unreadable ring row {line.strip()!r}") from None
        found[words[0]] = (ring_mhz, source_mhz, ratio)
    raise FrequencyError(f"{path} has no fastest_source_mhz line")


def simulate(folder, extracted, models, ports, rings):
    folder.mkdir(parents=True, exist_ok=True)

    # the flow rewrites the extracted netlist, so the run reads its own copy
    shutil.copy(extracted, folder / "udm_monitor.spice")
    check_nets(folder / "udm_monitor.spice", [net for ring in rings for net in (ring.last, ring.first_stage)])

    run_ngspice(folder, deck(Path(models).resolve(), "udm_monitor.spice", ports, rings))
    return figures(folder / "waves.txt", rings)


def measure(extracted=EXTRACTED, netlist=NETLIST, names=None, models=MODELS, folder=None):
    rings = find_rings(read_module(netlist), names)
    if not Path(models).is_file():
        raise FrequencyError(f"the model library {models} is missing")
    ports = block_ports(extracted)
    if folder is not None:
        return simulate(Path(folder), extracted, models, ports, rings)
    with tempfile.TemporaryDirectory() as scratch:
        return simulate(Path(scratch), extracted, models, ports, rings)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(EXTRACTED))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--ring", nargs="+", help="net prefix of each ring (default: every ring in the netlist)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--models", default=str(MODELS))
    parser.add_argument("--work", help="folder for the deck, log and waveforms (default: a temporary one)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        limit = read_limit(args.limits)
        found = measure(args.extracted, args.netlist, args.ring, args.models, args.work)
        text, passed = judge(found, limit)
    except FrequencyError as error:
        print(f"ff_frequency: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    Path(args.out).write_text(text)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
