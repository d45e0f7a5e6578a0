import re
import sys
from pathlib import Path

import numpy as np

import history_udm_tffpc_1 as history
from history_udm_tffpc_1 import BenchError

CELL = history.CELL
PORTS = ("CLK", "PRE_B", "CLR_B", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N")

# the middle point of the constraint tables, on CLK and on the pin
SLEW_NS = 0.1224745
RAMP = SLEW_NS * 1e-9 / 0.6
LOAD = 10e-15
MOST_STEP = "5p"

# the other pin sets the other state and is released; the pulse starts once the outputs have settled
OTHER_RELEASE = 0.2e-9
PULSE_START = 3e-9
# Q is read this long after the later of the pin's release and the rising CLK edge
SETTLE = 2.5e-9
# a longer pulse than the least, released at the removal
REMOVAL_FACTOR = 1.4
# case: the pin pulsed from the other state, for how long as a factor of its min_pulse_width, and the
# constraint at which it is released against the rising CLK
CASES = {
    "preset_recovery": ("PRE_B", 1.0, "recovery"),
    "clear_recovery": ("CLR_B", 1.0, "recovery"),
    "preset_removal": ("PRE_B", REMOVAL_FACTOR, "removal"),
}
OTHER = {"PRE_B": "CLR_B", "CLR_B": "PRE_B"}


# liberty

def table_2d(body, what):
    """index_1, index_2 and rows of values of a table of two dimensions."""
    found = {}
    for key in ("index_1", "index_2", "values"):
        entries = re.findall(rf"\b{key}\s*\(((?:\s*\"[^\"]*\"\s*,?)+)\s*\)", body)
        if len(entries) != 1:
            raise BenchError(f"{what} has {len(entries)} {key}, not one")
        found[key] = [history.numbers(row, f"{what} {key}") for row in re.findall(r'"([^"]*)"', entries[0])]
    for key in ("index_1", "index_2"):
        if len(found[key]) != 1:
            raise BenchError(f"{what} has {len(found[key])} rows of {key}, not one")
    index_1, index_2, rows = found["index_1"][0], found["index_2"][0], found["values"]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise BenchError(f"{what} is not {len(index_1)} by {len(index_2)}")
    return index_1, index_2, rows


def bilinear(index_1, index_2, rows, point_1, point_2, what):
    """Linear in each index between the points around, as STA reads a table, and never beyond either index."""
    column = [history.interpolate(index_2, row, point_2, what) for row in rows]
    return history.interpolate(index_1, column, point_1, what)


def release_limits(text, slew_ns=SLEW_NS):
    """min_pulse_width (low), recovery_rising and removal_rising against CLK of PRE_B and CLR_B in ns,
    at the slew on CLK (index_1) and on the pin (index_2)."""
    body = history.library_cell(text, CELL)
    limits = {}
    for pin in ("PRE_B", "CLR_B"):
        what = f"{CELL} {pin} min_pulse_width fall_constraint"
        tables = history.group_bodies(history.timing_group(body, CELL, pin, "min_pulse_width"), "fall_constraint")
        if len(tables) != 1:
            raise BenchError(f"{what}: {len(tables)} tables, not one")
        limits[(pin, "width")] = history.interpolate(*history.table(tables[0], what), slew_ns, what)
        for kind in ("recovery", "removal"):
            what = f"{CELL} {pin} {kind}_rising"
            timing = history.timing_group(body, CELL, pin, f"{kind}_rising", related="CLK")
            tables = history.group_bodies(timing, "rise_constraint")
            if len(tables) != 1:
                raise BenchError(f"{what}: {len(tables)} rise_constraint tables, not one")
            limits[(pin, kind)] = bilinear(*table_2d(tables[0], what), slew_ns, slew_ns, what)
    return limits


# stimulus

def edge(middle, rising, vdd):
    """A ramp centred on its 50 % time."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(middle - RAMP / 2, low), (middle + RAMP / 2, high)]


def case_waves(case, limits, vdd):
    """The waves of CLK, PRE_B and CLR_B, and the time at which Q is read."""
    pin, factor, kind = CASES[case]
    width = factor * limits[(pin, "width")] * 1e-9
    if width <= RAMP:
        raise BenchError(f"{case}: a pulse of {width * 1e12:.1f} ps is shorter than the ramp")
    release = PULSE_START + width
    # the recovery is how long before CLK the pin may rise, and the removal how long after
    constraint = limits[(pin, kind)] * 1e-9
    clock = release + constraint if kind == "recovery" else release - constraint
    if clock - RAMP / 2 <= OTHER_RELEASE + RAMP:
        raise BenchError(f"{case}: CLK rises at {clock * 1e9:.4f} ns, before the other pin's release")
    waves = {
        "CLK": [(0.0, 0.0), *edge(clock, True, vdd)],
        OTHER[pin]: [(0.0, 0.0), *edge(OTHER_RELEASE, True, vdd)],
        pin: [(0.0, vdd), *edge(PULSE_START, False, vdd), *edge(release, True, vdd)],
    }
    return waves, max(release, clock) + SETTLE


def deck_lines(header, netlist, vdd, limits):
    ports = history.subcircuit_ports(netlist).get(CELL.lower())
    if ports is None:
        raise BenchError(f"{netlist} holds no {CELL}")
    if sorted(ports) != sorted(PORTS):
        raise BenchError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    lines = [f"* {CELL}: PRE_B and CLR_B released at their recovery and removal after a pulse",
             f'.include "{header}"', f'.include "{netlist}"', "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0"]
    reads = {}
    for case in CASES:
        waves, read = case_waves(case, limits, vdd)
        nodes = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
        for pin, points in waves.items():
            lines.append(f"v{pin.lower()}_{case} {pin.lower()}_{case} 0 pwl({history.pwl(points)})")
            nodes[pin] = f"{pin.lower()}_{case}"
        nodes.update({output: f"{output.lower()}_{case}" for output in ("Q", "Q_N")})
        lines += [f"x{case} {' '.join(nodes[port] for port in ports)} {CELL}",
                  f"cload_q_{case} q_{case} 0 {LOAD:g}", f"cload_q_n_{case} q_n_{case} 0 {LOAD:g}"]
        reads[case] = read
    return lines, reads


def wave_names():
    return [f"v(q_{case})" for case in CASES]


def run(folder, header, netlist, vdd, limits):
    """Q of each case at its reading time, as a share of the supply."""
    lines, reads = deck_lines(header, netlist, vdd, limits)
    stop = max(reads.values()) + 0.1e-9
    lines += [f".tran 1p {stop:.10g} 0 {MOST_STEP}", ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata levels.txt " + " ".join(wave_names()), "quit", ".endc", ".end"]
    history.batch(folder, "release", lines)
    time, waves = history.read_waves(folder / "levels.txt", wave_names())
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"the run ends at {time[-1] * 1e9:.4f} ns, before {stop * 1e9:.4f} ns")
    return {case: float(np.interp(reads[case], time, waves[f"v(q_{case})"])) / vdd for case in CASES}


def figures(limits, levels):
    found = {}
    for pin, name in (("PRE_B", "preset"), ("CLR_B", "clear")):
        for kind in ("width", "recovery", "removal"):
            found[f"{name}_{kind}_ps"] = limits[(pin, kind)] * 1e3
    for case, level in levels.items():
        found[f"{case}_q"] = level
    return found


def main(config):
    corner, vdd, folder, header, netlist = history.signoff_run()
    limits = release_limits(history.cell_library(config, corner))
    history.spice_init(folder)
    levels = run(folder, header, netlist, vdd, limits)
    for name, value in figures(limits, levels).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "signoff/udmon.toml")
    except BenchError as error:
        print(f"{Path(__file__).stem}: {error}", file=sys.stderr)
        sys.exit(1)
