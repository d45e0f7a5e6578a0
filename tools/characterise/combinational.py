import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import boolean
import cells
import tables
import waveform
from circuit import LEAKAGE_GMIN, SETTLED_SHARE, START, CharacteriseError, circuit, identity, ngspice, number

# the window estimate assumes at most this output resistance per unit of drive
UNIT_RESISTANCE = 40e3
SETTLE_CONSTANTS = 5


@dataclass
class Point:
    index: int
    arc: int
    state: int
    slew: int
    load: int

    @property
    def file(self):
        return f"p{self.index:04d}.txt"


def points(spec, only=None):
    out = []
    for a, arc in enumerate(spec.arcs()):
        for s in range(len(arc.sides)):
            for i in range(len(cells.SLEWS_NS)):
                for j in range(len(cells.UNIT_LOADS_PF)):
                    if only is None or (i, j) in only:
                        out.append(Point(len(out), a, s, i, j))
    return out


def window(slew_ns, load_pf, drive, step_scale=1.0):
    """Input timing of one transient: the pin rises at START and falls at 'fall', both as
    straight ramps of 'ramp' seconds; the output has settled before each edge and at 'stop'."""
    ramp = slew_ns * 1e-9 / 0.6
    tau = UNIT_RESISTANCE * load_pf * 1e-12 / drive
    settle = SETTLE_CONSTANTS * tau + 0.3e-9
    fall = START + 2 * ramp + settle
    stop = fall + 2 * ramp + settle
    step = max(min(ramp, 2 * tau) / 20, 0.2e-12) / step_scale
    # whole femtoseconds, so that the deck and the measurement use the same times
    return {name: round(value * 1e15) * 1e-15 for name, value in
            (("ramp", ramp), ("fall", fall), ("stop", stop), ("step", step))}


def deck(spec, corner, netlist, chosen, step_scale=1.0):
    vdd = corner.vdd
    arcs = spec.arcs()
    lines = circuit(spec, corner, netlist, "dc 0 pulse(0 0 0 1e-11 1e-11 1e-9 2e-9)")

    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for point in chosen:
        arc = arcs[point.arc]
        side = arc.sides[point.state]
        slew = cells.SLEWS_NS[point.slew]
        load = spec.loads[point.load]
        timing = window(slew, load, spec.drive, step_scale)
        ramp = timing["ramp"]
        width = timing["fall"] - START - ramp
        lines.append(f"* point {point.index}: {arc.pin} to {arc.output}, {boolean.when(side) or 'no side input'}, "
                     f"slew {slew} ns, load {load} pF")
        for pin in spec.inputs:
            if pin == arc.pin:
                wave = [0, vdd, START, ramp, ramp, width, 4 * timing["stop"]]
            else:
                level = vdd if side[pin] else 0
                wave = [level, level, START, ramp, ramp, width, 4 * timing["stop"]]
            lines.append(f"alter @vin_{pin.lower()}[pulse] = [ {' '.join(number(v) for v in wave)} ]")
        for output in spec.outputs:
            value = load if output == arc.output else spec.loads[0]
            lines.append(f"alter cload_{output.lower()} = {number(value * 1e-12)}")
        lines.append(f"tran {number(timing['step'])} {number(timing['stop'])} 0 {number(timing['step'])}")
        lines.append(f"wrdata {point.file} " + " ".join(vectors(spec, arc)))
        lines.append("destroy all")

    lines.append(f"option gmin={LEAKAGE_GMIN}")
    for k, state in enumerate(boolean.states(spec.inputs)):
        lines.append(f"* leakage {k}: {boolean.when(state)}")
        for pin in spec.inputs:
            lines.append(f"alter vin_{pin.lower()} dc = {number(vdd if state[pin] else 0)}")
        lines.append("op")
        lines.append(f"wrdata l{k:03d}.txt " + " ".join(supply_vectors()))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def supply_vectors():
    return [f"i(vsup_{port.lower()})" for port, level in cells.SUPPLIES.items() if level == "vdd"]


def vectors(spec, arc):
    return [f"v({arc.pin.lower()})", f"v({arc.output.lower()})"] + supply_vectors() + [f"i(vin_{arc.pin.lower()})"]


def measure(spec, arc, side, point, corner, data_path, step_scale=1.0):
    """Delays, slews, energies and input charge of one transient: the pin rises, then falls."""
    vdd = corner.vdd
    slew = cells.SLEWS_NS[point.slew]
    load = spec.loads[point.load]
    timing = window(slew, load, spec.drive, step_scale)
    names = vectors(spec, arc)
    t, columns = waveform.read(data_path, names)
    pin, out = columns[names[0]], columns[names[1]]
    supplies = [columns[name] for name in supply_vectors()]
    source = columns[names[-1]]

    tree = boolean.parse(spec.functions[arc.output])
    before = evaluate(tree, side, arc.pin, 0)
    after = evaluate(tree, side, arc.pin, 1)
    if before == after:
        raise waveform.MeasureError("the side state does not sensitise the arc")
    first = "rise" if after else "fall"
    second = "fall" if after else "rise"
    tolerance = SETTLED_SHARE * vdd
    waveform.settled(t, out, vdd * before, tolerance, START)
    waveform.settled(t, out, vdd * after, tolerance, timing["fall"])
    waveform.settled(t, out, vdd * before, tolerance, timing["stop"])

    result = {}
    input_edges = {"rise": (START, timing["fall"]), "fall": (timing["fall"], timing["stop"])}
    for input_edge, output_edge in (("rise", first), ("fall", second)):
        begin, end = input_edges[input_edge]
        in_middle = waveform.crossing(t, pin, 0.5 * vdd, input_edge, begin, end)
        low, middle, high = waveform.edge(t, out, vdd, output_edge, begin, end)
        drawn = sum(vdd * -waveform.integral(t, current, begin, end) for current in supplies)
        static = sum(vdd * -(np.interp(begin, t, current) + np.interp(end, t, current)) / 2 for current in supplies)
        energy = drawn - static * (end - begin)
        if output_edge == "rise":
            energy -= load * 1e-12 * vdd ** 2
        charge = -waveform.integral(t, source, begin, end)
        if input_edge == "fall":
            charge = -charge
        result[output_edge] = {
            "delay": (middle - in_middle) * 1e9,
            "slew": abs(high - low) * 1e9,
            "energy": energy * 1e12,
        }
        result["capacitance_" + input_edge] = charge / vdd * 1e12
    return result


def evaluate(tree, side, pin, value):
    return boolean.evaluate(tree, {**side, pin: value})


def leakage(spec, corner, folder):
    out = []
    for k, state in enumerate(boolean.states(spec.inputs)):
        path = folder / f"l{k:03d}.txt"
        names = supply_vectors()
        _, columns = waveform.read(path, names, scale=None)
        power = sum(corner.vdd * -float(columns[name][0]) for name in names) * 1e9
        out.append({"when": boolean.when(state), "value": power})
    return out


def characterise(spec, corner, netlist, folder, step_scale=1.0, only=None):
    """Runs one ngspice process for the cell at the corner and returns its figures, in Liberty
    units (ns, pF, pJ, nW)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    chosen = points(spec, only)
    started = time.monotonic()
    deck_path = folder / "characterise.sp"
    deck_path.write_text(deck(spec, corner, netlist, chosen, step_scale))
    try:
        ngspice(deck_path, folder / "ngspice.log")
    except CharacteriseError as error:
        raise CharacteriseError(f"{spec.name} at {corner.name}: {error}") from None
    simulated = time.monotonic()

    arcs = spec.arcs()
    shape = (len(cells.SLEWS_NS), len(cells.UNIT_LOADS_PF))
    results = {}
    for point in chosen:
        arc = arcs[point.arc]
        side = arc.sides[point.state]
        where = (f"{spec.name} at {corner.name}, {arc.pin} to {arc.output} with {boolean.when(side) or 'no side input'}, "
                 f"slew {cells.SLEWS_NS[point.slew]} ns, load {spec.loads[point.load]} pF")
        try:
            results[point.index] = measure(spec, arc, side, point, corner, folder / point.file, step_scale)
        except waveform.MeasureError as error:
            raise CharacteriseError(f"{where}: {error}") from None

    out_arcs = []
    for a, arc in enumerate(arcs):
        mine = [p for p in chosen if p.arc == a]
        if only is not None:
            out_arcs.append({"pin": arc.pin, "output": arc.output,
                             "points": [{"slew": p.slew, "load": p.load, "state": boolean.when(arc.sides[p.state]),
                                         **results[p.index]} for p in mine]})
            continue
        entry = {"pin": arc.pin, "output": arc.output, "sense": arc.sense,
                 "states": [boolean.when(side) for side in arc.sides]}
        for edge in ("rise", "fall"):
            candidates = []
            for s in range(len(arc.sides)):
                grid = {name: np.zeros(shape) for name in ("delay", "slew", "energy")}
                for p in mine:
                    if p.state == s:
                        for name in grid:
                            grid[name][p.slew, p.load] = results[p.index][edge][name]
                candidates.append(grid)
            picked, which = tables.slowest(candidates)
            entry["cell_" + edge] = picked["delay"].tolist()
            entry[edge + "_transition"] = picked["slew"].tolist()
            entry[edge + "_power"] = picked["energy"].tolist()
            entry[edge + "_state"] = which.tolist()
        out_arcs.append(entry)

    capacitance = {}
    if only is None:
        i, j = cells.CAPACITANCE_POINT
        for pin in spec.inputs:
            at = [results[p.index] for p in chosen if arcs[p.arc].pin == pin and (p.slew, p.load) == (i, j)]
            if not at:
                raise CharacteriseError(f"{spec.name} at {corner.name}: pin {pin} drives no output")
            rise, _ = tables.greatest([r["capacitance_rise"] for r in at])
            fall, _ = tables.greatest([r["capacitance_fall"] for r in at])
            capacitance[pin] = {"rise": rise, "fall": fall}

    try:
        leaks = leakage(spec, corner, folder)
    except waveform.MeasureError as error:
        raise CharacteriseError(f"{spec.name} at {corner.name}, leakage: {error}") from None
    finished = time.monotonic()

    # waveforms of a good run are dropped, as a release holds tens of megabytes of them per cell
    for path in folder.glob("[pl][0-9]*.txt"):
        path.unlink()
    return {
        **identity(spec, corner),
        "capacitance": capacitance,
        "arcs": out_arcs,
        "leakage": leaks,
        "transients": len(chosen),
        "seconds": {"simulation": round(simulated - started, 1), "measurement": round(finished - simulated, 1)},
    }
