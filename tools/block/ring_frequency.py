#!/usr/bin/env python3
"""Predict each ring's frequency as the sum of its stages' Liberty delays at their routed loads."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "characterise"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "report"))

import figures  # noqa: E402
import liberty  # noqa: E402
import tables  # noqa: E402
import schematic  # noqa: E402

ITERATIONS = 50
SLEW_TOLERANCE_NS = 1e-6
START_SLEW_NS = 0.08
CAPACITANCE_UNITS = {"PF": 1.0, "FF": 1e-3}

# the Liberty sum drives each stage with a straight ramp into a fixed capacitor, while a ring stage
# sees its neighbour's waveform and gate; the routed rings ran 7 to 12 % under the sum at tt and ss
SHARE = 0.2


class RingError(ValueError):
    pass


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    output_net: str
    load_pf: float


def read_spef(path):
    """Total capacitance of every net in pF, from the *D_NET lines of a SPEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RingError(f"cannot read {path}: {error.strerror}") from None
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit or unit.group(2).upper() not in CAPACITANCE_UNITS:
        raise RingError(f"{path}: no *C_UNIT in pF or fF")
    scale = float(unit.group(1)) * CAPACITANCE_UNITS[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^(?=\*(?!\d))", text, re.M | re.S)
    if section:
        for line in section.group(1).strip().splitlines():
            words = line.split()
            if len(words) != 2 or not words[0].startswith("*"):
                raise RingError(f"{path}: unreadable name map line: {line.strip()}")
            names[words[0]] = words[1].replace("\\", "")

    capacitance = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        words = line.split()
        if len(words) != 3:
            raise RingError(f"{path}: unreadable net line: {line.strip()}")
        name = names.get(words[1], words[1].replace("\\", ""))
        try:
            capacitance[name] = float(words[2]) * scale
        except ValueError:
            raise RingError(f"{path}: unreadable capacitance in: {line.strip()}") from None
    if not capacitance:
        raise RingError(f"{path}: no *D_NET")
    return capacitance


def cell_of(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise RingError(f"the Liberty has {len(found)} cells {name}")
    return found[0]


def pin_capacitance(library, cell, pin):
    found = cell_of(library, cell).find("pin", pin)
    if len(found) != 1 or "capacitance" not in found[0].attributes:
        raise RingError(f"the Liberty gives no capacitance of {cell}/{pin}")
    return float(found[0].attributes["capacitance"])


def arc(library, stage, table):
    """The table of one arc of a stage as (slews, loads, values)."""
    output = cell_of(library, stage.cell).find("pin", stage.output_pin)
    if len(output) != 1:
        raise RingError(f"the Liberty has no pin {stage.cell}/{stage.output_pin}")
    arcs = [timing for timing in output[0].find("timing")
            if timing.attributes.get("related_pin", "").strip('"') == stage.input_pin]
    if len(arcs) != 1 or len(arcs[0].find(table)) != 1:
        raise RingError(f"the Liberty has no {table} of {stage.cell} from {stage.input_pin}")
    return liberty.lookup_table(arcs[0].find(table)[0])


def output_pins(library, cell):
    return {pin.names[0] for pin in cell_of(library, cell).find("pin")
            if pin.attributes.get("direction", "").strip('"') == "output"}


def stages(module, library, wiring, prefix):
    """The stages of the ring whose nets are PREFIX_0 to PREFIX_(n-1), in the order of the signal."""
    pattern = re.compile(rf"^{re.escape(prefix)}_(\d+)$")
    ring_nets = {net for net in module.nets if pattern.match(net)}
    if len(ring_nets) < 3:
        raise RingError(f"ring {prefix} has {len(ring_nets)} nets, fewer than three")

    # cells off the rings, such as the tie cell, may be missing from the Liberty
    drivers, sinks = {}, {}
    for instance in module.instances:
        if not library.find("cell", instance.cell):
            touched = sorted(set(instance.pins.values()) & ring_nets)
            if touched:
                raise RingError(f"the Liberty has no cell {instance.cell}, whose {instance.name} is on {touched[0]}")
            continue
        outputs = output_pins(library, instance.cell)
        for pin, net in instance.pins.items():
            if pin in outputs:
                if net in drivers:
                    raise RingError(f"net {net} has two drivers")
                drivers[net] = (instance, pin)
            else:
                sinks.setdefault(net, []).append((instance, pin))

    ordered = []
    net = f"{prefix}_0"
    for _ in range(len(ring_nets)):
        if net not in drivers:
            raise RingError(f"ring net {net} has no driver")
        instance, output_pin = drivers[net]
        inputs = [(pin, other) for pin, other in instance.pins.items() if other in ring_nets and pin != output_pin]
        if len(inputs) != 1:
            raise RingError(f"stage {instance.name} has {len(inputs)} inputs on ring {prefix}")
        if net not in wiring:
            raise RingError(f"the parasitics hold no net {net}")
        load = wiring[net] + sum(pin_capacitance(library, sink.cell, pin) for sink, pin in sinks.get(net, []))
        ordered.append(Stage(instance.name, instance.cell, inputs[0][0], output_pin, net, load))
        net = inputs[0][1]
    if net != f"{prefix}_0" or len({stage.output_net for stage in ordered}) != len(ring_nets):
        raise RingError(f"ring {prefix} does not close over its {len(ring_nets)} nets")
    ordered.reverse()
    return ordered


def period_ns(library, ring):
    """One lap is a rising and a falling output at every inverting stage, each driven by the edge before."""
    tables_of = [{name: arc(library, stage, name) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                 for stage in ring]
    slews = [{"rise": START_SLEW_NS, "fall": START_SLEW_NS} for _ in ring]
    for _ in range(ITERATIONS):
        change = 0.0
        for index, (stage, found) in enumerate(zip(ring, tables_of)):
            before = slews[index - 1]
            for edge, driving in (("rise", "fall"), ("fall", "rise")):
                slew = tables.bilinear(*found[f"{edge}_transition"], before[driving], stage.load_pf)
                change = max(change, abs(slew - slews[index][edge]))
                slews[index][edge] = slew
        if change < SLEW_TOLERANCE_NS:
            break
    else:
        raise RingError(f"the slews of the ring through {ring[0].instance} did not settle in {ITERATIONS} passes")
    total = 0.0
    for index, (stage, found) in enumerate(zip(ring, tables_of)):
        before = slews[index - 1]
        total += tables.bilinear(*found["cell_rise"], before["fall"], stage.load_pf)
        total += tables.bilinear(*found["cell_fall"], before["rise"], stage.load_pf)
    return total


def predict(netlist, liberty_paths, spef, prefixes):
    try:
        module = schematic.parse(Path(netlist).read_text())
    except OSError as error:
        raise RingError(f"cannot read {netlist}: {error.strerror}") from None
    library = liberty.read(liberty_paths[0])
    for path in liberty_paths[1:]:
        library.groups += liberty.read(path).groups
    wiring = read_spef(spef)
    out = {}
    for prefix in prefixes:
        ring = stages(module, library, wiring, prefix)
        out[prefix] = 1e3 / period_ns(library, ring)
    return out


# against a bench

def bench_frequencies(log, prefixes):
    """Each ring's frequency in MHz as a bench's log prints it, PREFIX_mhz. Other figures of the log
    are not read, because a bench may print a failed measure that it is allowed to miss."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise RingError(f"cannot read log {log}: {error.strerror}") from None
    wanted = {f"{prefix}_mhz": prefix for prefix in prefixes}
    out = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = figures.ASSIGNMENT.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, rest = match.groups()
        value = figures.VALUE.match(rest)
        if not value or not figures.ANNOTATIONS.match(value.group(2).strip()):
            raise RingError(f"{log}, line {number}: {name} is not a frequency ({rest!r})")
        if wanted[name] in out:
            raise RingError(f"{log}, line {number}: {name} is printed again")
        megahertz = float(value.group(1))
        if not megahertz > 0 or megahertz == float("inf"):
            raise RingError(f"{log}, line {number}: {name} is {megahertz:g}, not a frequency")
        out[wanted[name]] = megahertz
    missing = [name for name, prefix in wanted.items() if prefix not in out]
    if missing:
        raise RingError(f"{log} prints no {missing[0]}")
    return out


def close(bench, prediction, share=SHARE):
    return abs(bench / prediction - 1) <= share


def compare(bench, predicted, share=SHARE):
    """One line for each ring, and whether every ring lies within SHARE of its own Liberty sum and
    outside SHARE of every other ring's, so that two rings' figures swapped are caught."""
    lines, good = [], True
    for prefix, prediction in predicted.items():
        measured = bench[prefix]
        line = (f"{prefix}: bench {measured:.2f} MHz, Liberty sum {prediction:.2f} MHz, "
                f"{100 * (measured / prediction - 1):+.1f} %")
        if not close(measured, prediction, share):
            line += f", more than {100 * share:g} % from its own sum"
            good = False
        for other, elsewhere in predicted.items():
            if other != prefix and close(measured, elsewhere, share):
                line += f", within {100 * share:g} % of the sum of {other}"
                good = False
        lines.append(line)
    return lines, good


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--liberty", nargs="+", required=True)
    parser.add_argument("--spef", required=True)
    parser.add_argument("--ring", nargs="+", required=True, help="net prefix of each ring")
    parser.add_argument("--bench-log", help="a bench's log that prints PREFIX_mhz of each ring, to compare")
    args = parser.parse_args()
    try:
        found = predict(args.netlist, args.liberty, args.spef, args.ring)
        bench = bench_frequencies(args.bench_log, args.ring) if args.bench_log else None
    except (RingError, liberty.LibertyError, schematic.NetlistError, ValueError) as error:
        print(f"ring_frequency: {error}", file=sys.stderr)
        return 1
    if bench is None:
        for prefix, megahertz in found.items():
            print(f"{prefix}_mhz = {megahertz:.2f}")
        return 0
    lines, good = compare(bench, found)
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
