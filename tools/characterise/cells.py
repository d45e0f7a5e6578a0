import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import boolean

SUPPLIES = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
HEIGHT_UM = 2.72

# 7 by 7 grid: input slew in ns (20% to 80%) and load in pF for one unit of drive
SLEWS_NS = [round(0.01 * 150 ** (k / 6), 7) for k in range(7)]
UNIT_LOADS_PF = [round(0.0005 * (0.1666 / 0.0005) ** (k / 6), 7) for k in range(7)]

# the point whose transient also gives the pin capacitance, near the measurement point
CAPACITANCE_POINT = (3, 3)


class SetupError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        """Liberty naming in the kit's style: tt_025C_1v80, ff_n40C_1v95."""
        volts = f"{self.vdd:.2f}".replace(".", "v")
        degrees = round(self.temp)
        temperature = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
        return f"{self.process}_{temperature}C_{volts}"


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    sides: list  # side states, each a dict of the other inputs
    side_senses: list


@dataclass
class FlipFlop:
    """A Liberty ff group: a rising clock, a next state of the state variables, and a clear and a
    preset pin, each active low or high."""
    clock: str
    next_state: str
    clear: str
    clear_active: int
    preset: str
    preset_active: int
    both: str  # value of the first state variable with clear and preset asserted: H or L
    state: tuple = ("IQ", "IQN")

    def next(self, q):
        name = self.next_state.lstrip("!")
        value = {self.state[0]: q, self.state[1]: 1 - q}[name]
        return 1 - value if self.next_state.startswith("!") else value

    def settle(self, q, levels):
        """State after the asynchronous pins take levels, from state q."""
        clear = levels[self.clear] == self.clear_active
        preset = levels[self.preset] == self.preset_active
        if clear and preset:
            return 1 if self.both == "H" else 0
        if preset:
            return 1
        if clear:
            return 0
        return q


@dataclass
class CellSpec:
    name: str
    drive: float
    functions: dict  # output pin: Liberty function
    ports: list = field(default_factory=list)  # subcircuit order
    area: float = 0.0
    ff_group: dict = None  # Liberty ff group of a flip-flop, as written in the library table
    ff: FlipFlop = None

    @property
    def sequential(self):
        return self.ff is not None

    @property
    def outputs(self):
        return list(self.functions)

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port not in self.functions]

    @property
    def loads(self):
        return [round(self.drive * load, 7) for load in UNIT_LOADS_PF]

    def arcs(self):
        out = []
        for output, text in self.functions.items():
            tree = boolean.parse(text)
            for pin in self.inputs:
                if pin not in boolean.pins(tree):
                    continue
                found = boolean.sensitising(tree, pin, self.inputs)
                if not found:
                    continue
                sides = [side for side, _ in found]
                senses = [sense for _, sense in found]
                out.append(Arc(pin, output, boolean.timing_sense(senses), sides, senses))
        return out


def read_config(path):
    """A signoff configuration with its includes, as one dictionary of lists and tables."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SetupError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SetupError(f"{path}: {error}") from None
    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        # signoff reads includes relative to the project's root, where every command runs
        extra = read_config(include)
        for key, value in extra.items():
            if isinstance(value, list):
                data.setdefault(key, []).extend(value)
            else:
                data.setdefault(key, value)
    return data


def corner(config_path, name):
    config = read_config(config_path)
    corners = config.get("corner", [])
    for entry in corners:
        if entry.get("name") == name:
            try:
                return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
            except KeyError as missing:
                raise SetupError(f"corner {name} in {config_path} has no {missing.args[0]}") from None
    known = ", ".join(entry.get("name", "?") for entry in corners) or "none"
    raise SetupError(f"no corner {name} in {config_path} (its corners: {known})")


def model_library(process):
    """The kit's combined model library and the section for a process corner."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = os.environ.get("PDK", "sky130A")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise SetupError(f"no model library {path}: {error.strerror}") from None
    if not re.search(rf"^\.lib\s+{re.escape(process)}\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise SetupError(f"the model library {path} has no section {process}")
    return path


def control(text, what, cell):
    match = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", text or "")
    if not match:
        raise SetupError(f"{cell}: the ff group's {what} {text!r} is not a pin or its inverse")
    return match.group(2), 0 if match.group(1) else 1


def flip_flop(cell, group):
    try:
        state = tuple(group.get("state", ["IQ", "IQN"]))
        clock = group["clocked_on"]
        next_state = group["next_state"]
        clear, clear_active = control(group.get("clear"), "clear", cell)
        preset, preset_active = control(group.get("preset"), "preset", cell)
        both = group.get("clear_preset_var1", "")
        other = group.get("clear_preset_var2", "")
    except KeyError as missing:
        raise SetupError(f"{cell}: the ff group has no {missing.args[0]}") from None
    if len(state) != 2:
        raise SetupError(f"{cell}: the ff group names {len(state)} state variables, not 2")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", clock):
        raise SetupError(f"{cell}: clocked_on {clock!r} is not a pin")
    if next_state.lstrip("!") not in state:
        raise SetupError(f"{cell}: next_state {next_state!r} is not a state variable; "
                         "the characteriser takes toggling flip-flops only")
    if {both, other} != {"H", "L"}:
        raise SetupError(f"{cell}: clear_preset_var1 and var2 must be H and L, not {both!r} and {other!r}")
    return FlipFlop(clock, next_state, clear, clear_active, preset, preset_active, both, state)


def output_level(spec, output, q):
    text = spec.functions[output].strip()
    name = text.lstrip("!")
    value = {spec.ff.state[0]: q, spec.ff.state[1]: 1 - q}.get(name)
    if value is None:
        raise SetupError(f"{spec.name}: function {text!r} of {output} is not a state variable")
    return 1 - value if text.startswith("!") else value


def cell_spec(library_path, name):
    try:
        table = tomllib.loads(Path(library_path).read_text())
    except OSError as error:
        raise SetupError(f"cannot read {library_path}: {error.strerror}") from None
    entry = table.get(name)
    if entry is None:
        raise SetupError(f"no cell {name} in {library_path}")
    try:
        functions = dict(entry["functions"])
        drive = float(entry["drive"])
    except (KeyError, TypeError, ValueError) as error:
        raise SetupError(f"cell {name} in {library_path}: needs functions and drive ({error})") from None
    for output, text in functions.items():
        try:
            boolean.parse(text)
        except boolean.FunctionError as error:
            raise SetupError(f"cell {name}, output {output}: {error}") from None
    spec = CellSpec(name, drive, functions)
    if "ff" in entry:
        spec.ff_group = dict(entry["ff"])
        spec.ff = flip_flop(name, spec.ff_group)
    return spec


def netlist_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SetupError(f"no netlist for {name}: {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SetupError(f"{path} has no subcircuit {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SetupError(f"no LEF for {name}: {path}: {error.strerror}") from None
    macro = re.search(rf"MACRO\s+{re.escape(name)}\b(.*?)END\s+{re.escape(name)}\b", text, re.DOTALL)
    size = macro and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1))
    if not size:
        raise SetupError(f"{path} gives no SIZE for {name}")
    width, height = float(size.group(1)), float(size.group(2))
    if not math.isclose(height, HEIGHT_UM):
        raise SetupError(f"{name} is {height} um high in {path}, not {HEIGHT_UM}")
    return round(width * height, 6)


def load_cell(library_path, name, netlist, lef):
    spec = cell_spec(library_path, name)
    spec.ports = netlist_ports(netlist, name)
    missing = [port for port in list(SUPPLIES) + spec.outputs if port not in spec.ports]
    if missing:
        raise SetupError(f"{netlist}: {name} has no port {', '.join(missing)}")
    for output, text in spec.functions.items():
        known = set(spec.inputs) | (set(spec.ff.state) if spec.sequential else set())
        unknown = boolean.pins(boolean.parse(text)) - known
        if unknown:
            raise SetupError(f"{name}: function of {output} names {', '.join(sorted(unknown))}, not an input port")
    spec.area = lef_area(lef, name)
    return spec
