import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "block"))

import ring_frequency  # noqa: E402
import schematic  # noqa: E402

# the planted faults run this test on a changed copy of the netlist
NETLIST = Path(os.environ.get("UDM_MONITOR_NETLIST", ROOT / "block" / "udm_monitor.v"))
SPEF = ROOT / "build" / "block" / "udm_monitor.spef"
SDC = ROOT / "block" / "constraint.sdc"
TESTBENCH = ROOT / "tests" / "cases" / "block" / "monitor_tb.v"
SDF_SCRIPT = ROOT / "tests" / "scripts" / "monitor_sdf.tcl"
MODELS = [ROOT / "cells" / "inv" / "udm_inv_1.v", ROOT / "cells" / "inv" / "udm_inv_4.v",
          ROOT / "cells" / "nand2" / "udm_nand2_1.v", ROOT / "cells" / "tffpc" / "udm_tffpc_1.v"]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd"
KIT_MODELS = KIT / "verilog" / "sky130_fd_sc_hd.v"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
CORNERS = {
    "tt": [ROOT / "lib" / "udmon_tt.lib", KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"],
    "ss": [ROOT / "lib" / "udmon_ss.lib", KIT / "lib" / "sky130_fd_sc_hd__ss_100C_1v60.lib"],
}

# sel[0] picks the ring
RINGS = {0: "inv", 1: "nand2"}
STAGES = 5
DIVISION = 2 ** STAGES
MIN_PERIODS = 2
STAGE_NAMES = [f"{kind}_div_stage_{stage}" for kind in RINGS.values() for stage in range(1, STAGES + 1)]
OUTPUTS = [f"{kind}_div{stage}" for kind in RINGS.values() for stage in range(1, STAGES + 1)]
WATCHED = (["en", "sel", "rst_b", "mon_out"] + [f"{kind}_ring_30" for kind in RINGS.values()]
           + [f"{stage}.{pin}" for stage in STAGE_NAMES for pin in ("CLK", "CLR_B")] + OUTPUTS)

# every delay of the run is fixed, so a mon_out period is exactly 32 ring periods, and the
# tolerance only covers times printed in whole femtoseconds
RATIO_TOLERANCE = 1e-6

# Icarus rounds each cell delay to the 1 ps precision of the cell models, and the expected lap
# is rounded alike, so 1 ps only covers a delay that lies exactly half way
ANNOTATION_TOLERANCE_FS = 1000

# STA times each stage on the routed RC network, ring_frequency.py on the net's total capacitance
PREDICTION_TOLERANCE = 0.02

class GateLevelError(ValueError):
    pass


def run_tool(command, folder, env=None):
    try:
        result = subprocess.run([str(word) for word in command], cwd=folder, env=env, capture_output=True,
                                text=True)
    except FileNotFoundError:
        raise GateLevelError(f"{command[0]} is not installed") from None
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise GateLevelError(f"{command[0]} failed with status {result.returncode}: {output[-2000:]}")
    return output


def write_sdf(corner, netlist, spef, folder):
    sdf = folder / f"udm_monitor_{corner}.sdf"
    env = dict(os.environ, UDM_LIBERTY=" ".join(str(path) for path in CORNERS[corner]), UDM_NETLIST=str(netlist),
               UDM_SDC=str(SDC), UDM_SPEF=str(spef), UDM_SDF=str(sdf))
    log = run_tool(["sta", "-no_init", "-no_splash", "-exit", SDF_SCRIPT], folder, env)
    if not sdf.exists():
        raise GateLevelError(f"sta wrote no {sdf.name}: {log[-2000:]}")
    return sdf, log


def tie_model(text):
    """The kit's Verilog of the tie cell, from its include guard to the guard's end."""
    guard = f"{TIE_CELL.upper()}_V"
    found = re.search(rf"^`ifndef {guard}\n.*?^`endif\s*//\s*{guard}[ \t]*$", text, re.M | re.S)
    if not found:
        raise GateLevelError(f"the kit's Verilog has no {TIE_CELL}")
    return found.group(0) + "\n"


def simulate(sdf, netlist, folder):
    try:
        kit_text = KIT_MODELS.read_text()
    except OSError as error:
        raise GateLevelError(f"cannot read {KIT_MODELS}: {error.strerror}") from None
    tie = folder / "tie.v"
    tie.write_text(tie_model(kit_text))

    # OpenSTA leaves the typical field of each triple empty, and Icarus keeps a path's specify
    # delay where the field it picks is empty, so the max field is picked
    run_tool(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-s", "monitor_tb", "-o", "monitor.vvp",
              *MODELS, tie, netlist, TESTBENCH], folder)
    trace = folder / "trace.txt"
    log = run_tool(["vvp", "-n", "monitor.vvp", "-sdf-warn", f"+sdf={sdf}", f"+out={trace}"], folder)
    return read_trace(trace), log


# trace of the testbench

EVENT = re.compile(r"^(edge|level) (\d+) (\S+) ([01xz])$")
MARK = re.compile(r"^mark (\d+) (held|measure [01]|clear [01] \d+ [01])$")
END = re.compile(r"^end (\d+)$")


@dataclass
class Trace:
    events: dict
    marks: list
    end: int


def parse_trace(text):
    events, marks, end, last = {}, [], None, 0
    for number, line in enumerate(text.splitlines(), start=1):
        if end is not None:
            raise GateLevelError(f"line {number}: text after the end line")
        event, mark, ending = EVENT.match(line), MARK.match(line), END.match(line)
        if event:
            kind, time, net, value = event.groups()
            if net not in WATCHED:
                raise GateLevelError(f"line {number}: unknown net {net}")
            events.setdefault(net, []).append((int(time), value, kind))
        elif mark:
            time = mark.group(1)
            marks.append((int(time), mark.group(2).split()))
        elif ending:
            time = ending.group(1)
            end = int(time)
        else:
            raise GateLevelError(f"line {number}: unreadable: {line!r}")
        if int(time) < last:
            raise GateLevelError(f"line {number}: the time goes back")
        last = int(time)
    if end is None:
        raise GateLevelError("no end line, so the run stopped early")
    missing = [net for net in WATCHED if net not in events]
    if missing:
        raise GateLevelError(f"no line for {', '.join(missing)}")
    return Trace(events, marks, end)


def read_trace(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise GateLevelError(f"cannot read {path}: {error.strerror}") from None
    return parse_trace(text)


def level(trace, net, time):
    """The value of a net just before a time, refused where the net changes at that very time."""
    before = [value for when, value, _ in trace.events[net] if when < time]
    if not before:
        raise GateLevelError(f"{net} has no value before {time} fs")
    if any(when == time and value != before[-1] for when, value, _ in trace.events[net]):
        raise GateLevelError(f"{net} changes at {time} fs, the moment asked about")
    return before[-1]


def changes(trace, net, start, stop, value=None):
    """Times of the edges of a net in [start, stop), to one value or to any."""
    return [when for when, new, kind in trace.events[net]
            if kind == "edge" and start <= when < stop and value in (None, new)]


def edges(trace, net, start, stop):
    return [(when, new) for when, new, kind in trace.events[net] if kind == "edge" and start <= when < stop]


def ring_period(rises):
    """Mean and spread of the periods between successive rising edges."""
    if len(rises) < 3:
        raise GateLevelError(f"{len(rises)} rising edges of the ring, fewer than three")
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    return (rises[-1] - rises[0]) / len(periods), max(periods) - min(periods)


def worst_ratio(periods, ring):
    """The ratio of mon_out period to ring period that lies furthest from 32, with its index."""
    if not periods:
        raise GateLevelError("no mon_out period")
    ratios = [period / ring for period in periods]
    index = max(range(len(ratios)), key=lambda each: abs(ratios[each] - DIVISION))
    return ratios[index], index


def ratio_holds(ratio):
    return abs(ratio / DIVISION - 1) <= RATIO_TOLERANCE


@dataclass
class Measurement:
    sel: int
    ring_period: float
    spread: int
    fall_periods: list
    rise_periods: list
    ratio: float
    first_edge: int
    first_value: str
    latency: int
    rises_before_first: int


def measure(trace, sel):
    kind = RINGS[sel]
    releases = [time for time, words in trace.marks if words == ["measure", str(sel)]]
    if len(releases) != 1:
        raise GateLevelError(f"{len(releases)} measurements with sel[0]={sel}")
    release = releases[0]
    if level(trace, "sel", release) != str(sel):
        raise GateLevelError(f"sel[0] is not {sel} at the release at {release} fs")
    stop = min(changes(trace, "rst_b", release, trace.end + 1, "0"), default=trace.end)
    out = edges(trace, "mon_out", release, stop)
    falls = [time for time, value in out if value == "0"]
    rises = [time for time, value in out if value == "1"]
    if min(len(falls), len(rises)) < MIN_PERIODS + 1:
        raise GateLevelError(f"sel[0]={sel}: {len(falls)} falls and {len(rises)} rises of mon_out, "
                             f"too few for {MIN_PERIODS} periods of each")
    period, spread = ring_period(changes(trace, f"{kind}_ring_30", out[0][0], out[-1][0] + 1, "1"))
    fall_periods = [later - earlier for earlier, later in zip(falls, falls[1:])]
    rise_periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    ratio, _ = worst_ratio(fall_periods + rise_periods, period)
    first, first_value = out[0]
    cause = causing_rise(trace, kind, first)
    before = len(changes(trace, f"{kind}_div_stage_1.CLK", release, cause + 1, "1"))
    return Measurement(sel, period, spread, fall_periods, rise_periods, ratio, first - release, first_value,
                       first - cause, before)


def causing_rise(trace, kind, time):
    """The rise at stage 1's clock that set off a change of mon_out, walked back through the last
    stage's Q and every stage's clock, because the ripple can take longer than a ring period."""
    last = changes(trace, f"{kind}_div{STAGES}", 0, time)
    if not last:
        raise GateLevelError(f"{kind}_div{STAGES} did not change before mon_out at {time} fs")
    time = last[-1]
    for stage in range(STAGES, 0, -1):
        rises = changes(trace, f"{kind}_div_stage_{stage}.CLK", 0, time, "1")
        if not rises:
            raise GateLevelError(f"{kind}_div_stage_{stage}.CLK did not rise before {time} fs")
        time = rises[-1]
    return time


def low_windows(trace):
    """Each stretch with rst_b low, from its first value or a fall to the next rise or the end."""
    windows, start = [], None
    for when, value, _ in trace.events["rst_b"]:
        if value == "0" and start is None:
            start = when
        elif value == "1" and start is not None:
            windows.append((start, when))
            start = None
    if start is not None:
        windows.append((start, trace.end))
    return windows


def value_at(trace, net, time):
    values = [value for when, value, _ in trace.events[net] if when <= time]
    return values[-1] if values else "x"


def held_problems(trace, start, stop):
    """What departs from every Q at 0 and mon_out at 1 while rst_b is low, settled in the first half.
    A Q may still rise from a clock edge that came before its clear pin fell."""
    problems = []
    middle = (start + stop) // 2
    for stage, net in zip(STAGE_NAMES, OUTPUTS):
        pin = changes(trace, f"{stage}.CLR_B", start, stop, "0")
        if not pin and value_at(trace, f"{stage}.CLR_B", start) != "0":
            problems.append(f"{stage}.CLR_B did not fall after {start} fs")
            continue
        cleared = pin[0] if pin else start
        for time in changes(trace, net, start, stop, "1"):
            clocks = changes(trace, f"{stage}.CLK", 0, time, "1")
            if not clocks or clocks[-1] >= cleared:
                problems.append(f"{net} rose at {time} fs with its clear held from {cleared} fs")
        if level(trace, net, stop) != "0":
            problems.append(f"{net} is {level(trace, net, stop)} at {stop} fs with rst_b low")
    if level(trace, "mon_out", stop) != "1":
        problems.append(f"mon_out is {level(trace, 'mon_out', stop)} at {stop} fs with rst_b low")
    for net in OUTPUTS + ["mon_out"]:
        late = changes(trace, net, middle, stop)
        if late:
            problems.append(f"{net} still moves at {late[0]} fs, in the second half of the clear from {start} fs")
    return problems


def clear_levels(trace):
    """For each stage, the clock levels found when its CLR_B pin fell after a fall of rst_b."""
    seen = {stage: [] for stage in STAGE_NAMES}
    for start, stop in low_windows(trace):
        if not changes(trace, "rst_b", start, start + 1, "0"):
            continue
        for stage in STAGE_NAMES:
            pin = changes(trace, f"{stage}.CLR_B", start, stop, "0")
            if not pin:
                raise GateLevelError(f"{stage}.CLR_B did not fall after rst_b fell at {start} fs")
            clock = level(trace, f"{stage}.CLK", pin[0])
            if clock not in "01":
                raise GateLevelError(f"{stage}.CLK is {clock} when its clear arrives at {pin[0]} fs")
            seen[stage].append(clock)
    return seen


# SDF

@dataclass
class Sdf:
    cells: dict
    paths: dict
    wires: dict


def sdf_tree(text):
    stack = [[]]
    for token in re.findall(r'"[^"]*"|[()]|[^\s()]+', text):
        if token == "(":
            stack.append([])
        elif token == ")":
            if len(stack) == 1:
                raise GateLevelError("the SDF closes a bracket it never opened")
            done = stack.pop()
            stack[-1].append(done)
        else:
            stack[-1].append(token)
    if len(stack) != 1 or len(stack[0]) != 1 or stack[0][0][:1] != ["DELAYFILE"]:
        raise GateLevelError("the SDF is not one DELAYFILE with balanced brackets")
    return stack[0][0]


def delay_value(group):
    """The max field of one SDF value in ns, or None where it is empty."""
    if not isinstance(group, list) or len(group) > 1 or any(isinstance(item, list) for item in group):
        raise GateLevelError(f"unreadable SDF value {group}")
    if not group:
        return None
    fields = group[0].split(":")
    if len(fields) not in (1, 3):
        raise GateLevelError(f"unreadable SDF value {group[0]}")
    try:
        numbers = [float(field) if field else None for field in fields]
    except ValueError:
        raise GateLevelError(f"unreadable SDF value {group[0]}") from None
    return numbers[-1]


def rise_and_fall(groups):
    values = [delay_value(group) for group in groups]
    if len(values) == 1:
        return values[0], values[0]
    if len(values) == 2:
        return values[0], values[1]
    raise GateLevelError(f"an SDF delay with {len(values)} values")


def read_sdf(text):
    sdf = Sdf({}, {}, {})
    for cell in sdf_tree(text)[1:]:
        if not isinstance(cell, list) or cell[:1] != ["CELL"]:
            continue
        fields = {entry[0]: entry for entry in cell[1:] if isinstance(entry, list) and entry}
        if "CELLTYPE" not in fields or "INSTANCE" not in fields:
            raise GateLevelError("an SDF CELL without CELLTYPE or INSTANCE")
        instance = fields["INSTANCE"][1] if len(fields["INSTANCE"]) > 1 else ""
        sdf.cells[instance] = fields["CELLTYPE"][1].strip('"')
        for delay in (entry for entry in cell[1:] if entry[:1] == ["DELAY"]):
            for block in delay[1:]:
                if block[:1] != ["ABSOLUTE"]:
                    raise GateLevelError(f"{instance}: unexpected {block[:1]} in the SDF")
                for entry in block[1:]:
                    if entry[:1] == ["IOPATH"] and len(entry) >= 4:
                        source = entry[1][-1] if isinstance(entry[1], list) else entry[1]
                        key = (instance, source, entry[2])
                        if key in sdf.paths:
                            raise GateLevelError(f"{instance}: two arcs from {source} to {entry[2]}")
                        sdf.paths[key] = rise_and_fall(entry[3:])
                    elif entry[:1] == ["INTERCONNECT"] and len(entry) >= 4:
                        sdf.wires[(entry[1], entry[2])] = rise_and_fall(entry[3:])
                    else:
                        raise GateLevelError(f"{instance}: unreadable SDF entry {entry}")
    return sdf


def specify_paths(text):
    """Source and target pin of each module path in a cell model's specify block."""
    block = re.search(r"\bspecify\b(.*?)\bendspecify\b", text, re.S)
    if not block:
        return set()
    pattern = r"^\s*\(\s*(?:(?:posedge|negedge)\s+)?(\w+)\s*[-+]?=>\s*\(?\s*(\w+)"
    return set(re.findall(pattern, block.group(1), re.M))


def model_paths(texts):
    paths = {}
    for text in texts:
        for name, body in re.findall(r"^\s*module\s+(\w+)(.*?)^\s*endmodule", text, re.M | re.S):
            paths.setdefault(name, set()).update(specify_paths(body))
    return paths


def arc_problems(sdf, module, paths):
    """Arcs of the models missing from the SDF or left without a delay, and SDF arcs no model has."""
    problems = []
    for instance in module.instances:
        if instance.cell not in paths:
            problems.append(f"{instance.name}: no model of {instance.cell}")
            continue
        if paths[instance.cell] and sdf.cells.get(instance.name) != instance.cell:
            problems.append(f"{instance.name}: the SDF has no CELL {instance.cell}")
        for source, target in sorted(paths[instance.cell]):
            delays = sdf.paths.get((instance.name, source, target))
            if delays is None:
                problems.append(f"{instance.name}: no IOPATH {source} {target}")
            elif all(delay is None for delay in delays):
                problems.append(f"{instance.name}: IOPATH {source} {target} has no value")
            elif any(delay is not None and delay <= 0 for delay in delays):
                problems.append(f"{instance.name}: IOPATH {source} {target} has a delay of {delays}")
    cells = {instance.name: instance.cell for instance in module.instances}
    for name, source, target in sorted(sdf.paths):
        if (source, target) not in paths.get(cells.get(name), set()):
            problems.append(f"{name}: the SDF's IOPATH {source} {target} is in no model")
    return problems


def loop_breaks(log):
    """The arcs at which STA broke the rings, as the SDF script reports them."""
    breaks = re.findall(r"^loop break (\S+) -> (\S+) rise \S+ fall \S+$", log, re.M)
    count = re.findall(r"^loop breaks (\d+)$", log, re.M)
    if len(count) != 1 or int(count[0]) != len(breaks):
        raise GateLevelError("the SDF script's log has no count of loop breaks that matches its lines")
    return breaks


def model_outputs(texts):
    outputs = {}
    for text in texts:
        for name, body in re.findall(r"^\s*module\s+(\w+)(.*?)^\s*endmodule", text, re.M | re.S):
            outputs.setdefault(name, set()).update(re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M))
    return outputs


def unloaded_drivers(module, outputs):
    """Output pins whose net reaches no other pin and no port, which the router gives no net."""
    reach = {}
    for instance in module.instances:
        for net in instance.pins.values():
            reach[net] = reach.get(net, 0) + 1
    return {f"{instance.name}/{pin}" for instance in module.instances for pin, net in instance.pins.items()
            if pin in outputs.get(instance.cell, set()) and reach[net] == 1 and net not in module.directions}


def parasitic_problems(log, unloaded):
    """Drivers STA found without parasitics, other than those with no load, and SPEF warnings."""
    problems = []
    for kind in ("unannotated", "partially unannotated"):
        found = re.search(rf"^Found (\d+) {kind} drivers\.\n((?: .*\n)*)", log + "\n", re.M)
        if not found:
            raise GateLevelError(f"the SDF script's log gives no count of {kind} drivers")
        # a driver is indented once and the pins it leaves out twice
        drivers = re.findall(r"^ (\S+)$", found.group(2), re.M)
        if len(drivers) != int(found.group(1)):
            raise GateLevelError(f"the SDF script's log lists {len(drivers)} {kind} drivers, not {found.group(1)}")
        allowed = unloaded if kind == "unannotated" else set()
        problems += [f"{kind} driver {name}" for name in drivers if name not in allowed]
    problems += re.findall(r"^Warning.*\.spef.*$", log, re.M)
    return problems


def sdf_messages(log):
    """The count of TIMINGCHECKs Icarus ignored. Any other SDF message is an error."""
    ignored = 0
    for line in log.splitlines():
        if re.match(r"^SDF WARNING: \S+: TIMINGCHECK not supported\.$", line):
            ignored += 1
        elif "SDF" in line or "monitor_tb:" in line:
            raise GateLevelError(f"the simulation says: {line}")
    return ignored


# annotation

def ring_laps(netlist, spef, liberty_path):
    """Each ring's stages in signal order and its lap in ns from ring_frequency.py's calculation."""
    module = schematic.parse(Path(netlist).read_text())
    library = ring_frequency.liberty.read(liberty_path)
    wiring = ring_frequency.read_spef(spef)
    out = {}
    for kind in RINGS.values():
        stages = ring_frequency.stages(module, library, wiring, f"{kind}_ring")
        out[kind] = stages, ring_frequency.period_ns(library, stages)
    return out


def sdf_lap_fs(sdf, stages):
    """The lap Icarus should run from the SDF: every stage's rise and fall rounded to whole
    picoseconds as the cell models' precision makes it, and every ring wire in femtoseconds."""
    total = 0
    for index, stage in enumerate(stages):
        delays = sdf.paths.get((stage.instance, stage.input_pin, stage.output_pin))
        if delays is None or None in delays:
            raise GateLevelError(f"the SDF has no rise and fall from {stage.instance}/{stage.input_pin}")
        total += sum(int(delay * 1e3 + 0.5) * 1000 for delay in delays)
        before = stages[index - 1]
        wire = sdf.wires.get((f"{before.instance}/{before.output_pin}", f"{stage.instance}/{stage.input_pin}"))
        if wire is None or None in wire:
            raise GateLevelError(f"the SDF has no wire from {before.instance} to {stage.instance}")
        total += sum(int(delay * 1e6 + 0.5) for delay in wire)
    return total


def annotation_holds(simulated, expected):
    return abs(simulated - expected) <= ANNOTATION_TOLERANCE_FS


def prediction_holds(simulated, predicted):
    return abs(simulated / predicted - 1) <= PREDICTION_TOLERANCE


# the runs

@dataclass
class Run:
    corner: str
    sdf: Sdf
    sta_log: str
    vvp_log: str
    trace: Trace
    module: object
    spef: Path


@pytest.fixture(scope="module", params=sorted(CORNERS))
def run(request, tmp_path_factory):
    corner = request.param
    assert SPEF.exists(), f"{SPEF} is missing: run the block flow first"
    folder = tmp_path_factory.mktemp(f"gate_level_{corner}")
    spef = folder / "udm_monitor.spef"
    shutil.copy(SPEF, spef)
    sdf, sta_log = write_sdf(corner, NETLIST, spef, folder)
    trace, vvp_log = simulate(sdf, NETLIST, folder)
    module = schematic.parse(NETLIST.read_text())
    return Run(corner, read_sdf(sdf.read_text()), sta_log, vvp_log, trace, module, spef)


def test_the_parasitics_cover_the_netlist(run):
    texts = [path.read_text() for path in MODELS] + [tie_model(KIT_MODELS.read_text())]
    unloaded = unloaded_drivers(run.module, model_outputs(texts))
    print(run.corner, "drivers without load", sorted(unloaded))
    assert parasitic_problems(run.sta_log, unloaded) == []


def test_every_cell_arc_is_annotated(run):
    texts = [path.read_text() for path in MODELS] + [tie_model(KIT_MODELS.read_text())]
    assert arc_problems(run.sdf, run.module, model_paths(texts)) == []
    breaks = loop_breaks(run.sta_log)
    print(run.corner, "loop breaks", breaks, "timing checks ignored", sdf_messages(run.vvp_log))
    assert len(breaks) == len(RINGS)


def test_the_simulated_rings_run_the_sdf_delays(run):
    laps = ring_laps(NETLIST, run.spef, CORNERS[run.corner][0])
    start = next(time for time, words in run.trace.marks if words == ["held"])
    for kind, (stages, predicted_ns) in laps.items():
        simulated, spread = ring_period(changes(run.trace, f"{kind}_ring_30", start, run.trace.end, "1"))
        expected = sdf_lap_fs(run.sdf, stages)
        print(f"{run.corner} {kind} ring: simulated {simulated / 1e3:.3f} ps ({1e9 / simulated:.2f} MHz), "
              f"spread {spread} fs, SDF {expected / 1e3:.3f} ps, ring_frequency.py {predicted_ns * 1e3:.3f} ps")
        assert annotation_holds(simulated, expected), f"{kind} ring: lap {simulated} fs simulated, {expected} fs in the SDF"
        assert prediction_holds(simulated, predicted_ns * 1e6), (
            f"{kind} ring: lap {simulated / 1e3:.3f} ps simulated, {predicted_ns * 1e3:.3f} ps from ring_frequency.py")


def test_reset_holds_every_stage_at_zero(run):
    windows = low_windows(run.trace)
    # the first hold, one after each measurement and one at each keyed clear
    assert len(windows) == 1 + len(RINGS) + sum(words[0] == "clear" for _, words in run.trace.marks)
    problems = [problem for start, stop in windows for problem in held_problems(run.trace, start, stop)]
    assert problems == []


@pytest.mark.parametrize("sel", sorted(RINGS))
def test_mon_out_is_the_selected_ring_over_32(run, sel):
    found = measure(run.trace, sel)
    print(f"{run.corner} sel[0]={sel}: ring {found.ring_period / 1e3:.3f} ps, mon_out periods "
          f"{[period / 1e3 for period in found.fall_periods + found.rise_periods]} ps, worst ratio {found.ratio:.7f}")
    assert ratio_holds(found.ratio), (f"sel[0]={sel}: a mon_out period is {found.ratio:.6f} periods of the "
                                      f"{RINGS[sel]} ring, not {DIVISION} within {RATIO_TOLERANCE:g}")


@pytest.mark.parametrize("sel", sorted(RINGS))
def test_the_first_mon_out_edge_follows_16_ring_periods(run, sel):
    found = measure(run.trace, sel)
    print(f"{run.corner} sel[0]={sel}: first mon_out edge to {found.first_value} at "
          f"{found.first_edge / found.ring_period:.3f} ring periods after the release, "
          f"{found.latency / found.ring_period:.3f} after ring rise {found.rises_before_first}")
    assert found.first_value == "0", f"sel[0]={sel}: the first mon_out edge after the release rises"
    assert found.rises_before_first == DIVISION // 2, (
        f"sel[0]={sel}: the first mon_out edge comes from rise {found.rises_before_first} of the {RINGS[sel]} ring "
        f"after the release, not rise {DIVISION // 2}")


def test_a_clear_acts_with_the_clock_high_and_low(run):
    assert sum(words[0] == "clear" for _, words in run.trace.marks) == 3 * len(RINGS)
    seen = clear_levels(run.trace)
    print(run.corner, {stage: "".join(levels) for stage, levels in seen.items()})
    assert {stage: sorted(set(levels)) for stage, levels in seen.items()} == {stage: ["0", "1"] for stage in seen}


# the checks on small inputs

def small_trace(length, ring_period=10):
    """A trace of an ideal inverter ring divider, each stage 1 fs behind the one before."""
    lines = [f"level 0 {net} 0" for net in WATCHED if net not in ("rst_b", "mon_out")]
    lines += ["level 0 rst_b 0", "level 0 mon_out 1", "edge 5 rst_b 1", "mark 5 measure 0"]
    events, count = [], 0
    for time in range(10, length, ring_period):
        events += [(time, "inv_ring_30", 1), (time, "inv_div_stage_1.CLK", 1), (time + ring_period // 2, "inv_ring_30", 0),
                   (time + ring_period // 2, "inv_div_stage_1.CLK", 0)]
        before, count = count, (count + 1) % DIVISION
        for stage in range(1, STAGES + 1):
            bit = 1 << (stage - 1)
            if (before ^ count) & bit:
                events.append((time + stage, f"inv_div{stage}", (count & bit) // bit))
                if stage < STAGES:
                    events.append((time + stage, f"inv_div_stage_{stage + 1}.CLK", 1 - (count & bit) // bit))
        if (before ^ count) & DIVISION // 2:
            events.append((time + STAGES + 1, "mon_out", 1 - count // (DIVISION // 2)))
    lines += [f"edge {time} {net} {value}" for time, net, value in sorted(events)]
    return "\n".join(lines + [f"end {length}"]) + "\n"


def test_a_small_trace_gives_its_ratio_and_first_edge():
    found = measure(parse_trace(small_trace(1000)), 0)
    assert found.ring_period == 10 and found.spread == 0 and found.ratio == 32
    assert found.fall_periods == [320, 320] and found.rise_periods == [320, 320]
    assert (found.first_value, found.latency, found.rises_before_first) == ("0", 6, 16)


def test_too_few_mon_out_edges_fail():
    with pytest.raises(GateLevelError, match="3 falls and 2 rises"):
        measure(parse_trace(small_trace(900)), 0)


def test_a_garbled_line_fails():
    text = small_trace(1000).replace("edge 166 mon_out 0", "edge 166 mon_out")
    with pytest.raises(GateLevelError, match="unreadable: 'edge 166 mon_out'"):
        parse_trace(text)


def test_a_missing_net_fails():
    text = "".join(line + "\n" for line in small_trace(100).splitlines() if "inv_div3" not in line)
    with pytest.raises(GateLevelError, match="no line for inv_div3"):
        parse_trace(text)


def test_a_missing_end_line_fails():
    text = small_trace(100).replace("end 100\n", "")
    with pytest.raises(GateLevelError, match="no end line"):
        parse_trace(text)


def test_a_time_going_back_fails():
    with pytest.raises(GateLevelError, match="line 2: the time goes back"):
        parse_trace("edge 20 rst_b 1\nedge 10 rst_b 0\nend 30\n")


def test_a_missing_output_file_fails(tmp_path):
    with pytest.raises(GateLevelError, match="cannot read"):
        read_trace(tmp_path / "trace.txt")


def test_a_failed_compile_or_run_fails(tmp_path):
    with pytest.raises(GateLevelError, match="failed with status 3: syntax error"):
        run_tool([sys.executable, "-c", "import sys; print('syntax error'); sys.exit(3)"], tmp_path)
    with pytest.raises(GateLevelError, match="is not installed"):
        run_tool([tmp_path / "iverilog"], tmp_path)


def test_a_tool_killed_by_a_signal_fails(tmp_path):
    with pytest.raises(GateLevelError, match="failed with status -9"):
        run_tool([sys.executable, "-c", "import os, signal; os.kill(os.getpid(), signal.SIGKILL)"], tmp_path)


def test_the_worst_ratio_is_found_in_either_order():
    assert worst_ratio([320, 325], 10) == (32.5, 1)
    assert worst_ratio([325, 320], 10) == (32.5, 0)
    assert worst_ratio([319, 320], 10) == (31.9, 0)


def test_a_ratio_just_past_the_tolerance_fails():
    assert ratio_holds(DIVISION * (1 + 0.9 * RATIO_TOLERANCE))
    assert not ratio_holds(DIVISION * (1 + 1.1 * RATIO_TOLERANCE))
    assert not ratio_holds(DIVISION * (1 - 1.1 * RATIO_TOLERANCE))


def test_a_lap_just_past_the_sdf_or_the_prediction_fails():
    assert annotation_holds(2_000_000 + ANNOTATION_TOLERANCE_FS, 2_000_000)
    assert not annotation_holds(2_000_000 + ANNOTATION_TOLERANCE_FS + 1, 2_000_000)
    assert not annotation_holds(2_000_000 - ANNOTATION_TOLERANCE_FS - 1, 2_000_000)
    assert prediction_holds(1.0 + 0.9 * PREDICTION_TOLERANCE, 1.0)
    assert not prediction_holds(1.0 + 1.1 * PREDICTION_TOLERANCE, 1.0)


def test_a_level_at_the_moment_of_an_edge_is_refused():
    trace = parse_trace("".join(f"level 0 {net} 0\n" for net in WATCHED) + "edge 10 rst_b 1\nend 20\n")
    assert level(trace, "rst_b", 11) == "1"
    with pytest.raises(GateLevelError, match="changes at 10 fs"):
        level(trace, "rst_b", 10)


def test_a_clear_that_misses_a_stage_or_lets_go_is_reported():
    lines = [f"level 0 {net} {int(net in ('rst_b', 'mon_out') or net.endswith('CLR_B'))}" for net in WATCHED]
    lines += ["edge 10 rst_b 0", "edge 11 inv_div_stage_1.CLK 1"]
    lines += [f"edge 12 {stage}.CLR_B 0" for stage in STAGE_NAMES if stage != "nand2_div_stage_4"]
    lines += ["edge 13 inv_div1 1", "edge 15 inv_div1 0", "edge 16 inv_div_stage_2.CLK 1", "edge 20 inv_div2 1",
              "edge 30 mon_out 0", "edge 40 rst_b 1", "end 50"]
    trace = parse_trace("\n".join(lines) + "\n")
    with pytest.raises(GateLevelError, match="nand2_div_stage_4.CLR_B did not fall"):
        clear_levels(trace)
    assert held_problems(trace, 10, 40) == [
        "inv_div2 rose at 20 fs with its clear held from 12 fs", "inv_div2 is 1 at 40 fs with rst_b low",
        "nand2_div_stage_4.CLR_B did not fall after 10 fs", "mon_out is 0 at 40 fs with rst_b low",
        "mon_out still moves at 30 fs, in the second half of the clear from 10 fs"]


def test_sdf_values_and_garbled_sdf():
    assert rise_and_fall([["0.1::0.2"], ["0.3::0.4"]]) == (0.2, 0.4)
    assert rise_and_fall([[]]) == (None, None)
    assert rise_and_fall([["0.5"]]) == (0.5, 0.5)
    with pytest.raises(GateLevelError, match="unreadable SDF value 0.1:x:0.2"):
        rise_and_fall([["0.1:x:0.2"]])
    with pytest.raises(GateLevelError, match="balanced"):
        read_sdf("(DELAYFILE (CELL (CELLTYPE \"a\") (INSTANCE b)")


def test_an_arc_without_delay_or_missing_is_reported():
    sdf = read_sdf('(DELAYFILE (CELL (CELLTYPE "udm_nand2_1") (INSTANCE g) (DELAY (ABSOLUTE '
                   "(IOPATH A Y (0.1::0.1) (0.2::0.2)) (IOPATH B Y (0.000::0.000))))))")
    module = schematic.parse("module m (a, y);\ninput a;\noutput y;\nwire b;\nudm_nand2_1 g (.A(a), .B(b), .Y(y));\nendmodule\n")
    assert arc_problems(sdf, module, {"udm_nand2_1": {("A", "Y"), ("B", "Y")}}) == ["g: IOPATH B Y has a delay of (0.0, 0.0)"]
    assert arc_problems(sdf, module, {"udm_nand2_1": {("A", "Y")}}) == ["g: the SDF's IOPATH B Y is in no model"]


def test_a_driver_without_load_is_found():
    module = schematic.parse("module m (a, y);\ninput a;\noutput y;\nwire b, c;\n"
                             "udm_tffpc_1 f (.CLK(a), .PRE_B(a), .CLR_B(a), .Q(b), .Q_N(c));\n"
                             "udm_inv_1 g (.A(c), .Y(y));\nendmodule\n")
    outputs = model_outputs([path.read_text() for path in MODELS])
    assert unloaded_drivers(module, outputs) == {"f/Q"}


def test_the_logs_are_read_strictly():
    good = "Found 1 unannotated drivers.\n tie/LO\nFound 0 partially unannotated drivers.\n"
    partial = "Found 1 partially unannotated drivers.\n tie/HI\n  inv_div_stage_1/PRE_B\n  inv_div_stage_2/PRE_B\n"
    assert parasitic_problems(good, {"tie/LO"}) == []
    assert parasitic_problems(good, set()) == ["unannotated driver tie/LO"]
    assert parasitic_problems(good.replace("1 unannotated drivers.\n", "2 unannotated drivers.\n rst_b\n"), {"tie/LO"}) == [
        "unannotated driver rst_b"]
    assert parasitic_problems(good.replace("Found 0 partially unannotated drivers.\n", partial), {"tie/LO"}) == [
        "partially unannotated driver tie/HI"]
    with pytest.raises(GateLevelError, match="no count of partially"):
        parasitic_problems("Found 0 unannotated drivers.\n", set())
    assert sdf_messages("SDF WARNING: a.sdf:3: TIMINGCHECK not supported.\n") == 1
    with pytest.raises(GateLevelError, match="Unable to match"):
        sdf_messages("SDF WARNING: a.sdf:3: loaded from tb.v:9: Unable to match ModPath A -> Y in tb.dut.g\n")
    with pytest.raises(GateLevelError, match="no count of loop breaks"):
        loop_breaks("loop break g/B -> g/Y rise 0.1 fall 0.1\n")
