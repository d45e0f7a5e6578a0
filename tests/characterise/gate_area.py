import ast
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# parameters read for udm_inv_1 at tt, all under $PDK_ROOT/sky130A/libs.tech/combined:
#   sky130.lib.spice, section tt: corner_factor, process_mc_factor, MC_PR_SWITCH, MC_MM_SWITCH
#   continuous/parameters_fet_tt.spice: sw_tox_lv_corner, sw_polycd, sw_activecd
#   continuous/models_global.spice: sw_tox_lv_nom, sw_tox_lv_mc, sw_func_tox_lv_ratio (1 at tt)
#   continuous/models_fet.spice: capmod, epsrox, toxe, toxp, dtox, dlc, dwc, xl, xw, cgso, cgdo, cf
#     nfet_01v8 W 0.57 L 0.15 in nshort_model.40 (W 0.55-1 um, L 0.15-0.18 um)
#     pfet_01v8_hvt W 1 L 0.15 in phighvt_model.40 (W 0.55-1 um, L 0.15-0.18 um)
# Both cards use capMod 2, so the channel term takes toxp. Neither sets toxp and dtox is 0, so
# toxp equals toxe (4.148 nm and 4.23 nm). The corners/tt files hold only the legacy and special
# devices and set nothing that these two cards use.

EPSILON_0 = 8.8541878128e-12
MICRON = 1e-6
STATIC_NETS = ("VGND", "VNB", "VPB", "VPWR")
MILLER = 2.0
REQUIRED = ("capmod", "epsrox", "toxe", "dlc", "dwc", "cgso", "cgdo", "cf")
GEOMETRY_TERMS = ("llc", "lwc", "lwlc", "wlc", "wwc", "wwlc")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])(?![\w.])")
ASSIGNMENT = re.compile(r"(\w+)\s*=(?!=)\s*")
CARD_VALUE = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")

# the tt corner takes the mean of every distribution
FUNCTIONS = {"agauss": lambda mean, *spread: mean, "gauss": lambda mean, *spread: mean, "exp": math.exp,
             "sqrt": math.sqrt, "abs": abs, "max": max, "min": min}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class GateAreaError(ValueError):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int = 1
    multiplier: float = 1.0


@dataclass
class DeviceFigure:
    device: Device
    card: str
    width: float
    length: float
    channel: float
    overlap: float
    fringe: float


@dataclass
class Estimate:
    devices: list = field(default_factory=list)
    wiring_static: float = 0.0
    wiring_miller: float = 0.0

    @property
    def channel(self):
        return sum(figure.channel for figure in self.devices)

    @property
    def overlap(self):
        return sum(figure.overlap for figure in self.devices)

    @property
    def fringe(self):
        return sum(figure.fringe for figure in self.devices)

    @property
    def wiring(self):
        return self.wiring_static + self.wiring_miller

    @property
    def total(self):
        return self.channel + self.overlap + self.fringe + self.wiring


def kit_folder():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GateAreaError(f"cannot read {path}: {error.strerror}") from None


def statements(text):
    out = []
    for line in text.splitlines():
        line = re.split(r"\s\$|;", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line)
    return out


def number(text):
    text = text.strip().lower()
    match = NUMBER.fullmatch(text)
    try:
        if match:
            return float(match.group(1)) * SUFFIXES[match.group(2)]
        return float(text)
    except ValueError:
        raise GateAreaError(f"{text!r} is not a number") from None


# netlist

def read_netlist(path, cell):
    devices, wiring = [], []
    inside = False
    for line in statements(read_text(path)):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if keyword == ".ends":
            if inside:
                return devices, wiring
            continue
        if not inside:
            continue
        if keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nodes) != 5:
                raise GateAreaError(f"{path}: {words[0]} is not a transistor, and the estimate takes flat netlists only")
            try:
                width, length = number(values["w"]), number(values["l"])
            except KeyError as missing:
                raise GateAreaError(f"{path}: {words[0]} has no {missing.args[0]}") from None
            fingers = int(number(values.get("nf", "1")))
            multiplier = number(values.get("m", values.get("mult", "1")))
            devices.append(Device(words[0], *nodes, width, length, fingers, multiplier))
        elif keyword.startswith("c") and len(words) >= 4:
            wiring.append((words[1], words[2], number(words[3])))
    raise GateAreaError(f"{path}: no complete subcircuit {cell}")


# kit parameters

def assignments(text):
    found = list(ASSIGNMENT.finditer(text))
    out = {}
    for k, match in enumerate(found):
        end = found[k + 1].start() if k + 1 < len(found) else len(text)
        out[match.group(1).lower()] = text[match.end():end].strip()
    return out


def corner_parameters(kit, corner):
    kit = Path(kit)
    expressions = {}
    inside = False
    for line in statements(read_text(kit / "sky130.lib.spice")):
        words = line.split()
        if words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == corner
        elif words[0].lower() == ".endl":
            inside = False
        elif inside and words[0].lower() == ".param":
            expressions.update(assignments(line.split(None, 1)[1]))
    if not expressions:
        raise GateAreaError(f"{kit / 'sky130.lib.spice'} has no section {corner} with parameters")
    for name in (f"parameters_fet_{corner}.spice", "models_global.spice"):
        for line in statements(read_text(kit / "continuous" / name)):
            if line.split()[0].lower() == ".param":
                expressions.update(assignments(line.split(None, 1)[1] if len(line.split()) > 1 else ""))
    return expressions


class Scope:
    def __init__(self, expressions, where):
        self.expressions = expressions
        self.where = where
        self.values = {}
        self.open = set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.expressions:
            raise GateAreaError(f"{self.where}: {name} is not defined")
        if name in self.open:
            raise GateAreaError(f"{self.where}: {name} depends on itself")
        self.open.add(name)
        self.values[name] = self.evaluate(self.expressions[name])
        self.open.discard(name)
        return self.values[name]

    def evaluate(self, text):
        source = text.strip().strip("{}'").strip().lower()
        source = NUMBER.sub(lambda match: repr(float(match.group(1)) * SUFFIXES[match.group(2)]), source)
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError:
            raise GateAreaError(f"{self.where}: cannot read {text!r}") from None
        return self.node(tree.body, text)

    def node(self, item, text):
        if isinstance(item, ast.Constant) and isinstance(item.value, (int, float)):
            return float(item.value)
        if isinstance(item, ast.Name):
            return self.value(item.id)
        if isinstance(item, ast.UnaryOp) and isinstance(item.op, (ast.USub, ast.UAdd)):
            operand = self.node(item.operand, text)
            return -operand if isinstance(item.op, ast.USub) else operand
        if isinstance(item, ast.BinOp) and type(item.op) in OPERATORS:
            try:
                return OPERATORS[type(item.op)](self.node(item.left, text), self.node(item.right, text))
            except ZeroDivisionError:
                raise GateAreaError(f"{self.where}: {text!r} divides by zero") from None
        if isinstance(item, ast.Call) and isinstance(item.func, ast.Name) and item.func.id in FUNCTIONS:
            return FUNCTIONS[item.func.id](*(self.node(argument, text) for argument in item.args))
        raise GateAreaError(f"{self.where}: cannot evaluate {text!r}")


def model_cards(kit, subcircuit):
    path = Path(kit) / "continuous" / "models_fet.spice"
    lines = statements(read_text(path))
    base = None
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("m"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 5:
                base = nodes[4].lower()
                break
    if base is None:
        raise GateAreaError(f"{path}: no subcircuit {subcircuit} with a transistor")
    cards = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 3 and words[1].lower().startswith(base + "."):
            values = {key.lower(): value for key, value in CARD_VALUE.findall(line.split(None, 3)[3])}
            cards.append((words[1], values))
    if not cards:
        raise GateAreaError(f"{path}: no model cards {base}.*")
    return path, cards


def select_card(path, cards, width, length, subcircuit):
    # ngspice counts both edges of a bin as inside and, where two cards meet at the device's W or L,
    # uses the later card in the file. The 1 um pfet_01v8_hvt therefore takes phighvt_model.40, not .32.
    chosen = None
    for name, values in cards:
        try:
            limits = [number(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except KeyError as missing:
            raise GateAreaError(f"{path}: card {name} has no {missing.args[0]}") from None
        lmin, lmax, wmin, wmax = limits
        slack = 1e-9
        if lmin * (1 - slack) <= length <= lmax * (1 + slack) and wmin * (1 - slack) <= width <= wmax * (1 + slack):
            chosen = (name, values)
    if chosen is None:
        raise GateAreaError(f"{path}: no card of {subcircuit} holds W {width / MICRON:g} um, L {length / MICRON:g} um")
    return chosen


def card_parameters(expressions, model_file, device):
    path, cards = model_file
    width = device.width * MICRON / device.fingers
    length = device.length * MICRON
    name, values = select_card(path, cards, width, length, device.model)
    scope = Scope({**expressions, **values, "w": repr(device.width), "l": repr(device.length),
                   "nf": repr(float(device.fingers)), "mult": repr(device.multiplier)}, f"{path} {name}")
    parameters = {}
    for key in REQUIRED:
        if key not in values:
            raise GateAreaError(f"{path}: card {name} sets no {key}")
        parameters[key] = scope.value(key)
    for key in ("toxp", "dtox", "xl", "xw") + GEOMETRY_TERMS:
        parameters[key] = scope.value(key) if key in values else 0.0
    if any(parameters[key] != 0.0 for key in GEOMETRY_TERMS):
        raise GateAreaError(f"{path}: card {name} scales dlc or dwc with geometry, which this estimate leaves out")
    if "toxp" not in values:
        parameters["toxp"] = parameters["toxe"] - parameters["dtox"]
    return name, parameters


# estimate

def miller_factor(net, outputs, device):
    if net in outputs:
        return MILLER
    if net in STATIC_NETS:
        return 1.0
    raise GateAreaError(f"{device.name} has a diffusion on {net}, whose swing a first-order estimate cannot take")


def device_figure(expressions, model_file, device, outputs):
    card, parameters = card_parameters(expressions, model_file, device)
    thickness = parameters["toxp"] if int(parameters["capmod"]) == 2 else parameters["toxe"]
    if thickness <= 0:
        raise GateAreaError(f"{device.model} card {card} has an oxide thickness of {thickness:g} m")
    oxide = parameters["epsrox"] * EPSILON_0 / thickness
    width = device.width * MICRON / device.fingers + parameters["xw"] - 2 * parameters["dwc"]
    length = device.length * MICRON + parameters["xl"] - 2 * parameters["dlc"]
    count = device.fingers * device.multiplier
    # BSIM4 adds cf to cgso and cgdo, so the fringe on the output side takes the Miller factor too
    source = miller_factor(device.source, outputs, device)
    drain = miller_factor(device.drain, outputs, device)
    return DeviceFigure(
        device=device, card=card, width=width, length=length,
        channel=oxide * width * length * count,
        overlap=(parameters["cgso"] * source + parameters["cgdo"] * drain) * width * count,
        fringe=parameters["cf"] * (source + drain) * width * count)


def pin_capacitance(netlist, cell, pin, outputs, corner="tt", kit=None):
    kit = kit_folder() if kit is None else Path(kit)
    devices, wiring = read_netlist(netlist, cell)
    gated = [device for device in devices if device.gate == pin]
    if not gated:
        raise GateAreaError(f"{netlist}: no device of {cell} has its gate on {pin}")
    expressions = corner_parameters(kit, corner)
    model_files = {model: model_cards(kit, model) for model in sorted({device.model for device in gated})}
    estimate = Estimate(devices=[device_figure(expressions, model_files[device.model], device, outputs)
                                 for device in gated])
    for first, second, farads in wiring:
        if pin not in (first, second) or first == second:
            continue
        other = second if first == pin else first
        if other in outputs:
            estimate.wiring_miller += MILLER * farads
        elif other in STATIC_NETS:
            estimate.wiring_static += farads
        else:
            raise GateAreaError(f"{netlist}: {pin} couples to {other}, whose swing a first-order estimate cannot take")
    return estimate
