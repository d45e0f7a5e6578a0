import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "characterise"
sys.path.insert(0, str(ROOT / "tools" / "characterise"))

import cells  # noqa: E402

CONFIG = """\
kind = "cells"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
"""

LIBRARY = """\
[udm_inv_1]
drive = 1
functions = { Y = "!A" }

[udm_inv_4]
drive = 4
functions = { Y = "!A" }

[udm_nand2_1]
drive = 1
functions = { Y = "!(A&B)" }

[udm_tffpc_1]
drive = 1
functions = { Q = "IQ", Q_N = "IQN" }
ff = { clocked_on = "CLK", next_state = "IQN", clear = "!CLR_B", preset = "!PRE_B", clear_preset_var1 = "H", clear_preset_var2 = "L" }
"""

CORNERS = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0},
    "ss": {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100.0},
}


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "udmon.toml"
    path.write_text(CONFIG)
    return path


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "library.toml"
    path.write_text(LIBRARY)
    return path


@pytest.fixture
def model_root(tmp_path, monkeypatch):
    # a stand-in for the kit's combined model library, so that no test reads the installed PDK
    root = tmp_path / "pdk"
    combined = root / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(".lib tt\n.endl tt\n\n.lib ss\n.endl ss\n")
    monkeypatch.setenv("PDK_ROOT", str(root))
    monkeypatch.setenv("PDK", "sky130A")
    return root


def plane(slews, loads, base, per_ns, per_pf, cross):
    return [[round(base + per_ns * slew + per_pf * load + cross * slew * load, 6) for load in loads]
            for slew in slews]


def inverter_result(cell="udm_inv_1", drive=1, corner="tt"):
    """Figures of an inverter in the shape combinational.characterise() returns, with planar tables
    whose rise and fall differ."""
    slews = cells.SLEWS_NS
    loads = [round(drive * load, 7) for load in cells.UNIT_LOADS_PF]
    arc = {
        "pin": "A", "output": "Y", "sense": "negative_unate", "states": [""],
        "cell_rise": plane(slews, loads, 0.03, 0.45, 2.1 / drive, 0.7),
        "cell_fall": plane(slews, loads, 0.02, 0.3, 1.4 / drive, 0.5),
        "rise_transition": plane(slews, loads, 0.01, 0.8, 3.6 / drive, 0.2),
        "fall_transition": plane(slews, loads, 0.008, 0.6, 2.4 / drive, 0.1),
        "rise_power": plane(slews, loads, 0.0011 * drive, 0.002, 0.01, 0.0),
        "fall_power": plane(slews, loads, 0.0009 * drive, 0.0015, 0.004, 0.0),
        "rise_state": [[0] * len(loads) for _ in slews],
        "fall_state": [[0] * len(loads) for _ in slews],
    }
    return {
        "cell": cell,
        "corner": dict(CORNERS[corner]),
        "area": round((1.38 if drive == 1 else 2.76) * 2.72, 6),
        "drive": drive,
        "functions": {"Y": "!A"},
        "inputs": ["A"],
        "slews": slews,
        "loads": loads,
        "capacitance": {"A": {"rise": 0.0021 * drive, "fall": 0.0019 * drive}},
        "arcs": [arc],
        "leakage": [{"when": "!A", "value": 0.012 * drive}, {"when": "A", "value": 0.025 * drive}],
        "transients": len(slews) * len(loads),
        "seconds": {"simulation": 0.0, "measurement": 0.0},
    }


@pytest.fixture
def result():
    return inverter_result
