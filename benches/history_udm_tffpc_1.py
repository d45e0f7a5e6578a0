import glob
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

CELL = "udm_tffpc_1"
KIT = "sky130_fd_sc_hd__dfbbp_1"
PORTS = {
    CELL: {"CLK": "clk", "PRE_B": "hi", "CLR_B": "clr_b", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
           "VPWR": "vpwr", "Q": "q", "Q_N": "q_n"},
    KIT: {"CLK": "clk", "D": "q_n", "RESET_B": "clr_b", "SET_B": "hi", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr",
          "VPWR": "vpwr", "Q": "q", "Q_N": "q_n"},
}
SIDES = {CELL: "own", KIT: "kit"}
SHARED = ("hi", "vgnd", "vpwr")

SLEW_NS = 0.08
RAMP = SLEW_NS * 1e-9 / 0.6
LOAD = 10e-15
LIBRARY_SETTINGS = {"slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                    "slew_derate_from_library": 1}

# a phase of 4 ns counts as settled: at ss the delay after a low phase of 2 ns is already within
# 0.1 % of that after 20 ns
SETTLED = 4e-9
CLEAR_RELEASE = 0.2e-9
FAST_EDGES = 10
CASES = ("settled", "short_low", "short_high", "fastest")
OUTPUTS = ("q", "q_n")

# toggle search: 16 rising edges at 50 % duty, bisected in frequency between the settled clock and
# the fastest clock whose phases still hold the whole ramp
TOGGLE_EDGES = 16
TOGGLE_START = 2e-9
TOGGLE_SETTLE = 3e-9
LOWEST_GHZ = 1 / (2 * SETTLED) * 1e-9
HIGHEST_GHZ = 1 / (2 * RAMP) * 1e-9
STEPS = 12
WAVE_POINTS = 1 + 4 * TOGGLE_EDGES

# a settled output lies within 10 % of its rail
LEVEL_SHARE = 0.1
# at most 5 ps a step, which moves no delay by more than 0.5 ps against 0.5 ps a step
MOST_STEP = "5p"
# the CLK charge of a rising edge is taken from 0.1 ns before its ramp to 0.1 ns before the fall
CHARGE_MARGIN = 0.1e-9

FATAL = re.compile(r"^\s*(error|fatal)(?!: measure)|timestep too small|singular matrix|simulation\(s\) aborted|"
                   r"could not find|unknown subckt|no such vector|cannot open|undefined parameter", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


# liberty

def without_comments(text):
    return re.sub(r"\\\n", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))


def group_bodies(text, keyword, name=None):
    """Bodies of the groups 'keyword (name) { ... }' at any depth of the text, in order; any name if None."""
    label = r"[^)]*" if name is None else rf'\s*"?{re.escape(name)}"?\s*'
    bodies = []
    for match in re.finditer(rf"\b{keyword}\s*\({label}\)\s*\{{", text):
        depth, position, quoted = 1, match.end(), False
        while depth:
            if position >= len(text):
                raise BenchError(f"the group {keyword} ({name or ''}) is not closed")
            character = text[position]
            if character == '"':
                quoted = not quoted
            elif not quoted and character in "{}":
                depth += 1 if character == "{" else -1
            position += 1
        bodies.append(text[match.end():position - 1])
    return bodies


def top_level(body):
    """The body without its nested groups, so that an attribute is read at its own level."""
    flat, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            flat.append(character)
    return "".join(flat)


def attribute(body, name):
    match = re.search(rf"(?:^|[;\s]){name}\s*:\s*\"?([^\";]*?)\"?\s*;", top_level(body))
    return match[1].strip() if match else None


def numbers(text, what):
    try:
        return [float(word) for word in text.split(",")]
    except ValueError:
        raise BenchError(f"{what} holds a value that is not a number: {text.strip()!r}") from None


def table(body, what):
    """index_1 and values of a table of one dimension."""
    found = {}
    for key in ("index_1", "values"):
        entries = re.findall(rf"\b{key}\s*\(((?:\s*\"[^\"]*\"\s*,?)+)\s*\)", body)
        if len(entries) != 1:
            raise BenchError(f"{what} has {len(entries)} {key}, not one")
        rows = re.findall(r'"([^"]*)"', entries[0])
        if len(rows) != 1:
            raise BenchError(f"{what} has {len(rows)} rows of {key}, not one")
        found[key] = numbers(rows[0], f"{what} {key}")
    if len(found["index_1"]) != len(found["values"]):
        raise BenchError(f"{what} has {len(found['index_1'])} index points and {len(found['values'])} values")
    return found["index_1"], found["values"]


def interpolate(index, values, point, what):
    """Linear between the two index points around the point, as STA reads a table, and never beyond the index."""
    if any(b <= a for a, b in zip(index, index[1:])):
        raise BenchError(f"{what}: the index does not increase")
    if not index[0] <= point <= index[-1]:
        raise BenchError(f"{what}: the slew {point} ns lies outside the index, {index[0]} to {index[-1]} ns")
    if len(index) == 1:
        return values[0]
    k = max(i for i in range(len(index) - 1) if index[i] <= point)
    share = (point - index[k]) / (index[k + 1] - index[k])
    return values[k] + share * (values[k + 1] - values[k])


def library_cell(text, cell):
    """The cell's group in a library whose time unit and slew thresholds the benches take."""
    libraries = group_bodies(text, "library")
    if len(libraries) != 1:
        raise BenchError(f"{len(libraries)} library groups, not one")
    for key, wanted in LIBRARY_SETTINGS.items():
        value = attribute(libraries[0], key)
        if value is not None and float(value) != wanted:
            raise BenchError(f"the library's {key} is {value}, and the bench's slew takes {wanted}")
    if (unit := attribute(libraries[0], "time_unit")) != "1ns":
        raise BenchError(f"the library's time_unit is {unit}, not 1ns")
    cells = group_bodies(libraries[0], "cell", cell)
    if len(cells) != 1:
        raise BenchError(f"the library has {len(cells)} cells {cell}, not one")
    return cells[0]


def timing_group(body, cell, pin, kind, related=None):
    """The one timing group of the pin of that timing_type (and related_pin, where given)."""
    pins = group_bodies(body, "pin", pin)
    if len(pins) != 1:
        raise BenchError(f"{cell} has {len(pins)} pins {pin}, not one")
    timings = [timing for timing in group_bodies(pins[0], "timing")
               if attribute(timing, "timing_type") == kind and related in (None, attribute(timing, "related_pin"))]
    if len(timings) != 1:
        raise BenchError(f"pin {pin} of {cell} has {len(timings)} {kind} groups, not one")
    return timings[0]


def pulse_widths(text, cell, pin, slew_ns):
    """Least high and low widths of the pin in ns, from its min_pulse_width tables at the slew."""
    timing = timing_group(library_cell(text, cell), cell, pin, "min_pulse_width")
    widths = {}
    for key, phase in (("rise_constraint", "high"), ("fall_constraint", "low")):
        what = f"{cell} {pin} min_pulse_width {key}"
        tables = group_bodies(timing, key)
        if len(tables) != 1:
            raise BenchError(f"{what}: {len(tables)} tables, not one")
        widths[phase] = interpolate(*table(tables[0], what), slew_ns, what)
    return widths


def corner_libraries(config, corner):
    """The lib files of the corner, through the configuration's includes."""
    found, waiting, seen = [], [config], set()
    while waiting:
        path = waiting.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read {path}: {error}") from None
        included = data.get("include", [])
        waiting += [included] if isinstance(included, str) else list(included)
        found += [entry for entry in data.get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise BenchError(f"{config} has {len(found)} corners named {corner!r}, not one")
    patterns = found[0].get("lib", [])
    paths = sorted({path for pattern in ([patterns] if isinstance(patterns, str) else patterns)
                    for path in glob.glob(pattern)})
    if not paths:
        raise BenchError(f"corner {corner} of {config} names no lib file that exists")
    return paths


def cell_library(config, corner):
    """The text, without comments, of the corner's one lib file that holds the cell."""
    holding = []
    for path in corner_libraries(config, corner):
        text = without_comments(Path(path).read_text())
        if group_bodies(text, "cell", CELL):
            holding.append(text)
    if len(holding) != 1:
        raise BenchError(f"{len(holding)} lib files of corner {corner} hold {CELL}, not one")
    return holding[0]


def shortest_phases(config, corner):
    return pulse_widths(cell_library(config, corner), CELL, "CLK", SLEW_NS)


# clock waves

def clock_points(middles, vdd):
    """A clock that starts low and changes at each 50 % time, with the bench's ramp centred on it."""
    points = [(0.0, 0.0)]
    for k, middle in enumerate(middles):
        begin, end = middle - RAMP / 2, middle + RAMP / 2
        if begin < points[-1][0] - 1e-15:
            raise BenchError(f"a CLK phase of {(middle - middles[k - 1]) * 1e12:.1f} ps is shorter than the ramp")
        level = 0.0 if k % 2 == 0 else vdd
        if begin > points[-1][0] + 1e-15:
            points.append((begin, level))
        points.append((end, vdd - level))
    return points


def pwl(points, length=None):
    """Time and value pairs; a given length pads the wave with its last value, so that alter keeps its size."""
    if length is not None:
        if len(points) > length:
            raise BenchError(f"a wave of {len(points)} points, more than {length}")
        points = points + [(points[-1][0] + 1e-9 * (k + 1), points[-1][1]) for k in range(length - len(points))]
    return " ".join(f"{time:.10g} {value:.10g}" for time, value in points)


def history_clock(widths):
    """50 % times of the clock, its stop, and for each case the time from which its edges are counted,
    with the numbers of its two measured rising edges from there."""
    low, high = widths["low"] * 1e-9, widths["high"] * 1e-9
    # each case is counted from the middle of a settled phase, where Q is low; for short_low that is
    # the high phase that ends the settled case
    segments = {
        "settled": (0.0, [SETTLED] * 4),
        "short_low": (-SETTLED / 2, [low, SETTLED] * 2),
        "short_high": (SETTLED / 2, [SETTLED, high] * 2),
        "fastest": (SETTLED / 2, [SETTLED, high] + [low, high] * (FAST_EDGES - 1)),
    }
    measured = {"settled": (1, 2), "short_low": (1, 2), "short_high": (1, 2),
                "fastest": (FAST_EDGES - 2, FAST_EDGES - 1)}
    phases, cases = [], {}
    for case, (offset, part) in segments.items():
        cases[case] = (float(np.sum(phases)) + offset, measured[case])
        phases += part
    phases.append(SETTLED)
    return list(np.cumsum(phases[:-1])), float(np.sum(phases)), cases


def direction(edge, output):
    """Edge of the output at rising CLK edge number 'edge', counted from a time at which Q is low."""
    return "rise" if (edge % 2 == 1) == (output == "q") else "fall"


# waves and their judge

def crossings(time, wave, level):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])
    return times, np.where(above[index + 1], 1, -1)


def toggle_fault(time, clock, output, vdd, starts_high):
    """Why the output does not change once for each rising CLK edge, each time to its rail, or ""."""
    times, senses = crossings(time, clock, vdd / 2)
    edges = times[senses > 0]
    changes, senses = crossings(time, output, vdd / 2)
    if len(changes) != len(edges):
        return f"changes {len(changes)} times for {len(edges)} rising CLK edges"
    start = vdd if starts_high else 0.0
    if abs(output[0] - start) > LEVEL_SHARE * vdd:
        return f"starts at {output[0]:.3f} V"
    for k, change in enumerate(changes):
        later = edges[k + 2] if k + 2 < len(edges) else np.inf
        if not edges[k] < change < later:
            return f"changes at {change * 1e9:.4f} ns, not between rising CLK edges {k + 1} and {k + 3}"
        end = changes[k + 1] if k + 1 < len(changes) else time[-1]
        span = output[(time >= change) & (time <= end)]
        reached = span.max() if senses[k] > 0 else span.min()
        if abs(reached - (vdd if senses[k] > 0 else 0.0)) > LEVEL_SHARE * vdd:
            return f"reaches only {reached:.3f} V after its change at {change * 1e9:.4f} ns"
    if abs(output[-1] - (start if len(changes) % 2 == 0 else vdd - start)) > LEVEL_SHARE * vdd:
        return f"ends at {output[-1]:.3f} V"
    return ""


def judge(time, waves, side, vdd, edges, begin=0.0, end=np.inf):
    """Faults of the side's outputs between two times, where Q is low at the start."""
    window = (time >= begin) & (time <= end)
    time = time[window]
    clock = waves[f"v(clk_{side})"][window]
    found = int(np.sum(crossings(time, clock, vdd / 2)[1] > 0))
    if found != edges:
        raise BenchError(f"CLK of the {side} cell rises {found} times from {begin * 1e9:.4g} ns, not {edges}")
    faults = [(output, toggle_fault(time, clock, waves[f"v({output}_{side})"][window], vdd, output == "q_n"))
              for output in OUTPUTS]
    return [f"{output.upper()} {fault}" for output, fault in faults if fault]


def read_waves(path, names):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the waves {path}: {error}") from None
    if header != ["time", *names] or data.shape[1] != len(names) + 1 or len(data) < 2:
        raise BenchError(f"{path} does not hold the waves {' '.join(names)}")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


# figures

def worst_move(delays):
    """Largest move from the settled delay in per cent, over the edges and the short cases; a push-out is positive."""
    moves = [(delays[case][edge] - delays["settled"][edge]) / delays["settled"][edge] * 100
             for case in CASES[1:] for edge in delays["settled"]]
    return max(moves, key=abs)


def bisect(low, high, passed):
    """The bracket after one trial at its middle, from a low end that passes and a high end that fails."""
    middle = (low + high) / 2
    return (middle, high) if passed else (low, middle)


# ngspice

def subcircuit_ports(netlist):
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = {}
    for words in (line.split() for line in text.split("\n")):
        if len(words) > 1 and words[0].lower() == ".subckt":
            found.setdefault(words[1].lower(), [word.upper() for word in words[2:] if "=" not in word])
    return found


def circuit(title, header, netlist, vdd, clocks):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"',
             "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0", "vhi hi 0 {vdd}"]
    ports = subcircuit_ports(netlist)
    for cell, side in SIDES.items():
        if cell.lower() not in ports:
            raise BenchError(f"{netlist} holds no {cell}")
        wired = PORTS[cell]
        if sorted(ports[cell.lower()]) != sorted(wired):
            raise BenchError(f"{cell} has the ports {' '.join(ports[cell.lower()])}, not {' '.join(wired)}")
        nodes = [wired[port] if wired[port] in SHARED else f"{wired[port]}_{side}" for port in ports[cell.lower()]]
        lines += [f"vclk_{side} clk_{side} 0 pwl({clocks[side]})",
                  f"vclr_b_{side} clr_b_{side} 0 pwl(0 0 {CLEAR_RELEASE:g} 0 {CLEAR_RELEASE + RAMP:.10g} {vdd:.10g})",
                  f"x{side} {' '.join(nodes)} {cell}"]
        lines += [f"cload_{output}_{side} {output}_{side} 0 {LOAD:g}" for output in OUTPUTS]
    return lines


def wave_names():
    return [f"v({node}_{side})" for side in SIDES.values() for node in ("clk", *OUTPUTS)]


def spice_init(folder):
    given = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent"), ".spiceinit")
    lines = given.read_text().splitlines() if given.is_file() else ["set ngbehavior=hsa", "set ng_nomodcheck"]
    # ngspice reads the start-up file of its working folder before any other
    (folder / ".spiceinit").write_text("\n".join([*lines, "set num_threads=1"]) + "\n")


def environment(folder):
    return dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))


def check_log(text, log):
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise BenchError(f"ngspice: {bad[0]}; see {log}")


def batch(folder, name, lines):
    """Runs the deck NAME.sp of these lines in ngspice's batch mode and returns its log, NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=environment(folder))
    text = log.read_text(errors="replace")
    check_log(text, log)
    if done.returncode:
        raise BenchError(f"ngspice ended with {done.returncode}; see {log}")
    return text


def delay_run(folder, header, netlist, vdd, widths):
    """Delays of the cell in ps by case and edge, the CLK capacitance of both cells in fF, and the faults."""
    middles, stop, cases = history_clock(widths)
    clocks = {"own": pwl(clock_points(middles, vdd)), "kit": pwl(clock_points(middles[:4], vdd))}
    lines = circuit(f"{CELL} after settled and shortest legal CLK phases, {KIT} beside it for the CLK charge",
                    header, netlist, vdd, clocks)
    lines.append(f".tran 1p {stop:.10g} 0 {MOST_STEP}")
    names = {}
    for case, (begin, edges) in cases.items():
        for edge in edges:
            for output in OUTPUTS:
                name = f"delay_{case}_{output}_{direction(edge, output)}"
                names[name] = case
                lines.append(f".meas tran {name} trig v(clk_own) val={vdd / 2:.10g} rise={edge} td={begin:.10g} "
                             f"targ v({output}_own) val={vdd / 2:.10g} {direction(edge, output)}={(edge + 1) // 2} "
                             f"td={begin:.10g}")
    for side in SIDES.values():
        for edge in (1, 2):
            rise, fall = middles[2 * edge - 2], middles[2 * edge - 1]
            lines.append(f".meas tran charge_{side}_{edge} integ i(vclk_{side}) "
                         f"from={rise - RAMP / 2 - CHARGE_MARGIN:.10g} to={fall - RAMP / 2 - CHARGE_MARGIN:.10g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata delays.txt " + " ".join(wave_names()), "quit", ".endc", ".end"]
    text = batch(folder, "delays", lines)
    log = folder / "delays.log"
    values = {name: float(value) for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s",
                                                               text + "\n")}
    time, waves = read_waves(folder / "delays.txt", wave_names())
    bounds = [begin for begin, _ in cases.values()] + [stop]
    faults = {case: judge(time, waves, "own", vdd, FAST_EDGES if case == "fastest" else 2, begin, end)
              for (case, (begin, _)), end in zip(cases.items(), bounds[1:])}
    faults["kit"] = judge(time, waves, "kit", vdd, 2)

    # a case that toggles wrongly has no figures; a measure that fails while the waves toggle is an error
    charges = {f"charge_{side}_{edge}": case for side, case in (("own", "settled"), ("kit", "kit")) for edge in (1, 2)}
    failed = [name for name, case in (names | charges).items() if name not in values and not faults[case]]
    if failed:
        raise BenchError(f"the measures {', '.join(failed)} found nothing; see {log}")
    delays = {case: {} for case in CASES if not faults[case]}
    for name, case in names.items():
        if case in delays:
            delays[case][name.removeprefix(f"delay_{case}_")] = values[name] * 1e12
    capacitance = {side: max(-values[f"charge_{side}_{edge}"] for edge in (1, 2)) / vdd * 1e15
                   for side, case in (("own", "settled"), ("kit", "kit")) if not faults[case]}
    label = {case: f"{CELL}, {case.replace('_', ' ')} case" for case in CASES} | {"kit": KIT}
    messages = [f"{label[case]}: {fault}" for case, found in faults.items() for fault in found]
    return delays, capacitance, messages


class Session:
    """One ngspice in pipe mode, which keeps the models loaded from one transient to the next."""

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.path = log
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=deck.parent, env=environment(deck.parent),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)

    def run(self, commands):
        self.count += 1
        marker = f"history-batch-{self.count}-done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice has stopped; see {self.path}") from None
        text = []
        while (line := self.process.stdout.readline()).strip() != marker:
            if not line:
                raise BenchError(f"ngspice stopped in batch {self.count}; see {self.path}")
            text.append(line)
        self.log.write("".join(text))
        self.log.flush()
        check_log("".join(text), self.path)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()


def toggle_wave(frequency_ghz, vdd):
    period = 1e-9 / frequency_ghz
    middles = [TOGGLE_START + k * period + half for k in range(TOGGLE_EDGES) for half in (0, period / 2)]
    return clock_points(middles, vdd), middles[-1] + TOGGLE_SETTLE


def toggle_search(folder, header, netlist, vdd):
    """Highest frequency in GHz at which each cell toggles, found by bisection, and the faults."""
    start = pwl(toggle_wave(LOWEST_GHZ, vdd)[0], WAVE_POINTS)
    deck = folder / "toggle.sp"
    deck.write_text("\n".join([*circuit(f"{CELL} and {KIT} toggled at 50 % duty", header, netlist, vdd,
                                        {side: start for side in SIDES.values()}), ".end"]) + "\n")
    session = Session(deck, folder / "toggle.log")

    def trial(frequencies):
        commands, stop = [], 0.0
        for side, frequency in frequencies.items():
            points, end = toggle_wave(frequency, vdd)
            commands.append(f"alter @vclk_{side}[pwl] = [ {pwl(points, WAVE_POINTS)} ]")
            stop = max(stop, end)
        path = folder / f"toggle_{session.count:02d}.txt"
        session.run([*commands, f"tran 1p {stop:.10g} 0 {MOST_STEP}",
                     f"wrdata {path.name} " + " ".join(wave_names()), "destroy all"])
        time, waves = read_waves(path, wave_names())
        path.unlink()
        return {side: not judge(time, waves, side, vdd, TOGGLE_EDGES) for side in frequencies}

    faults = []
    try:
        session.run(["set wr_singlescale", "set wr_vecnames"])
        lowest = trial({side: LOWEST_GHZ for side in SIDES.values()})
        highest = trial({side: HIGHEST_GHZ for side in SIDES.values()})
        for cell, side in SIDES.items():
            if not lowest[side]:
                faults.append(f"{cell} does not toggle at the lowest frequency, {LOWEST_GHZ:.6g} GHz")
            if highest[side]:
                faults.append(f"{cell} toggles at the highest frequency, {HIGHEST_GHZ:.6g} GHz, where each phase "
                              "of the clock is only its ramp")
        brackets = {side: (LOWEST_GHZ, HIGHEST_GHZ) for side in SIDES.values() if lowest[side] and not highest[side]}
        for _ in range(STEPS if brackets else 0):
            passed = trial({side: sum(bracket) / 2 for side, bracket in brackets.items()})
            brackets = {side: bisect(*bracket, passed[side]) for side, bracket in brackets.items()}
    finally:
        session.close()
    return {side: bracket[0] for side, bracket in brackets.items()}, faults


def figures(widths, delays, capacitance, toggle):
    found = {"low_min_ps": widths["low"] * 1e3, "high_min_ps": widths["high"] * 1e3}
    for case in CASES:
        for edge, delay in sorted(delays.get(case, {}).items()):
            found[f"{case}_{edge}_ps"] = delay
    if len(delays) == len(CASES):
        found["history_pct"] = worst_move(delays)
    for side, prefix in (("own", ""), ("kit", "kit_")):
        if side in toggle:
            found[f"{prefix}toggle_ghz"] = toggle[side]
        if side in capacitance:
            found[f"{prefix}clk_capacitance_ff"] = capacitance[side]
    if len(toggle) == 2:
        found["toggle_ratio"] = toggle["own"] / toggle["kit"]
    if len(capacitance) == 2:
        found["clk_capacitance_ratio"] = capacitance["own"] / capacitance["kit"]
    return found


def signoff_run():
    """The corner, supply, run folder, model header and netlist that signoff gives a command bench."""
    return (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def main(config):
    corner, vdd, folder, header, netlist = signoff_run()
    widths = shortest_phases(config, corner)
    spice_init(folder)
    delays, capacitance, faults = delay_run(folder, header, netlist, vdd, widths)
    toggle, more = toggle_search(folder, header, netlist, vdd)
    for name, value in figures(widths, delays, capacitance, toggle).items():
        print(f"{name} = {value:.6g}")
    if faults or more:
        raise BenchError("; ".join(faults + more))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "signoff/udmon.toml")
    except BenchError as error:
        print(f"{Path(__file__).stem}: {error}", file=sys.stderr)
        sys.exit(1)
