"""Hold the sizing deck's kit-cell delays against the kit's own Liberty tables."""
import argparse
import re
import sys


class CheckError(Exception):
    pass


def block(text, header):
    """Body of the first group that starts with HEADER, braces matched."""
    start = text.find(header)
    if start < 0:
        raise CheckError(f"no group {header}")
    open_at = text.find("{", start)
    if open_at < 0:
        raise CheckError(f"group {header} has no body")
    depth = 0
    for i in range(open_at, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[open_at + 1:i]
    raise CheckError(f"group {header} is not closed")


def numbers(text, what):
    try:
        return [float(v) for v in text.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise CheckError(f"garbled numbers in {what}: {text.strip()[:60]}")


def table(library, cell, pin, kind):
    """(slews, loads, values by slew then load) of a cell's delay table in ns and pF."""
    cell_text = block(library, f'cell ("{cell}")')
    pin_text = block(cell_text, f'pin ("{pin}")')
    timing = block(pin_text, "timing ()")
    match = re.search(kind + r'\s*\("([^"]+)"\)', timing)
    if not match:
        raise CheckError(f"{cell} pin {pin} has no {kind}")
    body = block(timing, match.group(0))
    template = block(library, f'lu_table_template ("{match.group(1)}")')
    variables = dict(re.findall(r'(variable_\d)\s*:\s*"?(\w+)"?\s*;', template))
    index = {}
    for name in ("index_1", "index_2"):
        found = re.search(name + r'\s*\(([^)]*)\)', body)
        if not found:
            raise CheckError(f"{cell} {kind} has no {name}")
        index[name] = numbers(found.group(1), f"{cell} {kind} {name}")
    found = re.search(r'values\s*\((.*?)\)\s*;', body, re.S)
    if not found:
        raise CheckError(f"{cell} {kind} has no values")
    flat = numbers(found.group(1), f"{cell} {kind} values")
    rows, cols = len(index["index_1"]), len(index["index_2"])
    if len(flat) != rows * cols:
        raise CheckError(f"{cell} {kind} has {len(flat)} values for a {rows} by {cols} table")
    grid = [flat[r * cols:(r + 1) * cols] for r in range(rows)]
    if variables.get("variable_1") == "input_net_transition" and variables.get("variable_2") == "total_output_net_capacitance":
        return index["index_1"], index["index_2"], grid
    if variables.get("variable_1") == "total_output_net_capacitance" and variables.get("variable_2") == "input_net_transition":
        return index["index_2"], index["index_1"], [list(col) for col in zip(*grid)]
    raise CheckError(f"template {match.group(1)} has variables {variables}")


def interpolate(axis, value):
    if value < axis[0] or value > axis[-1]:
        raise CheckError(f"{value} lies outside the table, {axis[0]} to {axis[-1]}")
    for i in range(len(axis) - 1):
        if axis[i] <= value <= axis[i + 1]:
            return i, (value - axis[i]) / (axis[i + 1] - axis[i])
    raise CheckError(f"axis {axis} is not increasing")


def lookup(slews, loads, grid, slew, load):
    i, s = interpolate(slews, slew)
    j, t = interpolate(loads, load)
    low = grid[i][j] + (grid[i][j + 1] - grid[i][j]) * t
    high = grid[i + 1][j] + (grid[i + 1][j + 1] - grid[i + 1][j]) * t
    return low + (high - low) * s


def measured(log, cell):
    """(load fF, rise ps, fall ps) from the deck's cell table line."""
    pattern = re.compile(rf"^{re.escape(cell)} load (\S+) fF rise (\S+) ps fall (\S+) ps imbalance", re.M)
    found = pattern.findall(log)
    if len(found) != 1:
        raise CheckError(f"{len(found)} result lines for {cell} in the deck's output")
    try:
        return tuple(float(v) for v in found[0])
    except ValueError:
        raise CheckError(f"garbled result line for {cell}: {found[0]}")


def compare(log, library, cell, slew_ns, tolerance):
    """Lines of the comparison; raises CheckError past the tolerance."""
    load_ff, rise_ps, fall_ps = measured(log, cell)
    lines = []
    faults = []
    for kind, value in (("cell_rise", rise_ps), ("cell_fall", fall_ps)):
        expected = lookup(*table(library, cell, "Y", kind), slew_ns, load_ff / 1000) * 1000
        error = (value - expected) / expected
        lines.append(f"{cell} {kind}: deck {value:.1f} ps, Liberty {expected:.1f} ps, {100 * error:+.1f} %")
        if abs(error) > tolerance:
            faults.append(lines[-1])
    if faults:
        raise CheckError("; ".join(faults) + f" (tolerance {100 * tolerance:.0f} %)")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="ngspice output of the deck")
    parser.add_argument("liberty", help="the kit's Liberty of the same corner")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--slew", type=float, default=0.08, help="input slew, 20 to 80 %%, ns")
    # the kit's own tables lie up to 22 % from its schematics on this deck (ss fall of inv_1);
    # 25 % still fails a doubled delay or a rise taken for a fall
    parser.add_argument("--tolerance", type=float, default=0.25)
    args = parser.parse_args(argv)
    try:
        with open(args.log) as f:
            log = f.read()
        with open(args.liberty) as f:
            library = f.read()
        for cell in args.cells:
            for line in compare(log, library, cell, args.slew, args.tolerance):
                print(line)
    except (OSError, CheckError) as error:
        print(f"deck_vs_liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
