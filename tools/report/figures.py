import json
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# a name at the start of the line, then "=", as ngspice prints a measure, a print or an echo
ASSIGNMENT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
VALUE = re.compile(rf"^({NUMBER})(?=\s|$)(.*)$")

# what .meas prints after the value (targ=, trig=, from=, to=, at=)
ANNOTATIONS = re.compile(rf"^(?:\s*[A-Za-z_]+\s*=\s*{NUMBER})*$")

# ngspice closes every run with a memory report whose lines look like figures (Stack = 0 bytes.)
MEMORY_REPORT = re.compile(r"^(?:bytes|kB|MB|GB)\.?$")

REPORT_KEYS = {"version": str, "name": str, "verdict": str, "figures": dict, "inputs": dict}


class ReportError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float


@dataclass
class Config:
    path: str
    cells: list
    layout: str
    schematic: str
    benches: dict = field(default_factory=dict)  # bench name: deck path
    specs: list = field(default_factory=list)  # rows, each with the file that holds it
    corners: list = field(default_factory=list)


def resolve(root, path):
    return Path(root) / path


def shown(root, path):
    """The path as a reader of the project would write it: relative to the root where it can be."""
    path = Path(path)
    try:
        return path.resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return str(path)


def enter_root(root):
    """Work from the project root, so that every path in a message reads as it does in the project."""
    try:
        os.chdir(root)
    except OSError as error:
        raise ReportError(f"cannot enter the root {root}: {error.strerror}") from None


def read_text(path, what=None):
    try:
        return Path(path).read_text()
    except OSError as error:
        item = f"{what} " if what else ""
        raise ReportError(f"cannot read {item}{path}: {error.strerror}") from None


# bench logs

def read_log(path):
    values = {}
    first_lines = {}
    for number, line in enumerate(read_text(path, "log").splitlines(), start=1):
        match = ASSIGNMENT.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = VALUE.match(rest)
        if not value:
            raise ReportError(f"{path}, line {number}: {name} is not a number ({rest!r})")
        number_text, tail = value.group(1), value.group(2).strip()
        if MEMORY_REPORT.match(tail):
            continue
        if not ANNOTATIONS.match(tail):
            raise ReportError(f"{path}, line {number}: {name} has {tail!r} after its value")
        reading = float(number_text)
        if not math.isfinite(reading):
            raise ReportError(f"{path}, line {number}: {name} is not finite ({number_text})")
        if name in values:
            raise ReportError(f"{path}, line {number}: {name} is printed again (first on line {first_lines[name]})")
        values[name] = reading
        first_lines[name] = number
    return values


# signoff report

def read_report(path):
    text = read_text(path, "report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a JSON object")
    for key, kind in REPORT_KEYS.items():
        if key not in report:
            raise ReportError(f"{path}: no {key}")
        if not isinstance(report[key], kind):
            raise ReportError(f"{path}: {key} is not a {kind.__name__}")
    return report


def figure(report, path, name):
    value = report["figures"].get(name)
    if value is None:
        raise ReportError(f"{path}: no figure {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: figure {name} is not a number ({value!r})")
    return float(value)


def input_hash(report, path, name):
    digest = report["inputs"].get(name)
    if not isinstance(digest, str) or not re.fullmatch(r"[0-9a-f]{64}", digest):
        raise ReportError(f"{path}: no sha256 of {name} in inputs")
    return digest


# configuration and its includes

def read_toml(root, path, parent=None):
    try:
        text = resolve(root, path).read_text()
    except OSError as error:
        if parent is None:
            raise ReportError(f"cannot read configuration {path}: {error.strerror}") from None
        raise ReportError(f"{parent}: cannot read include {path}: {error.strerror}") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def entries(data, path, key):
    found = data.get(key, [])
    if not isinstance(found, list) or not all(isinstance(item, dict) for item in found):
        raise ReportError(f"{path}: {key} is not a list of [[{key}]] entries")
    return found


def includes(data, path):
    named = data.get("include", [])
    if isinstance(named, str):
        named = [named]
    if not isinstance(named, list) or not all(isinstance(item, str) for item in named):
        raise ReportError(f"{path}: include is not a path or a list of paths")
    return named


def read_config(path, root="."):
    files = []
    pending = [(path, None)]
    while pending:
        name, parent = pending.pop(0)
        if any(name == seen for seen, _ in files):
            continue
        data = read_toml(root, name, parent)
        files.append((name, data))
        pending.extend((included, name) for included in includes(data, name))

    library = files[0][1].get("library")
    if not isinstance(library, dict):
        raise ReportError(f"{path}: no [library]")
    cells = library.get("cells")
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ReportError(f"{path}: [library] cells is not a list of names")
    config = Config(path=path, cells=list(cells),
                    layout=library.get("layout", "build/gds/{cell}.gds"),
                    schematic=library.get("schematic", ""))

    for name, data in files:
        for index, bench in enumerate(entries(data, name, "bench"), start=1):
            if not isinstance(bench.get("name"), str):
                raise ReportError(f"{name}: [[bench]] entry {index} has no name")
            if "deck" in bench and not isinstance(bench["deck"], str):
                raise ReportError(f"{name}: bench {bench['name']} has a deck that is not a path")
            config.benches[bench["name"]] = bench.get("deck")
        for index, row in enumerate(entries(data, name, "spec"), start=1):
            if not isinstance(row.get("name"), str):
                raise ReportError(f"{name}: [[spec]] row {index} has no name")
            if not isinstance(row.get("figure"), str):
                raise ReportError(f"{name}: spec row {row['name']} has no figure")
            config.specs.append(dict(row, file=name))
        for index, corner in enumerate(entries(data, name, "corner"), start=1):
            try:
                config.corners.append(Corner(str(corner["name"]), float(corner["vdd"]), float(corner["temp"])))
            except (KeyError, TypeError, ValueError):
                raise ReportError(f"{name}: [[corner]] entry {index} needs name, vdd and temp") from None
    return config


# kit abstracts

def kit_lef():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return f"{root}/{pdk}/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"


def read_lef_sizes(path):
    sizes = {}
    macro = None
    for number, line in enumerate(read_text(path, "LEF").splitlines(), start=1):
        words = line.split()
        if words[:1] == ["MACRO"] and len(words) >= 2:
            macro = words[1]
        elif words[:1] == ["END"] and len(words) >= 2 and words[1] == macro:
            macro = None
        elif words[:1] == ["SIZE"] and macro is not None:
            try:
                if words[2] != "BY":
                    raise ValueError
                sizes[macro] = (float(words[1]), float(words[3]))
            except (IndexError, ValueError):
                raise ReportError(f"{path}, line {number}: SIZE of {macro} is not 'SIZE w BY h ;'") from None
    return sizes
