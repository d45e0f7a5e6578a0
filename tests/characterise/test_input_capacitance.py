import re
import shutil
import sys
from pathlib import Path

import pytest

# conftest.py puts tools/characterise on the path
HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import gate_area  # noqa: E402
import liberty  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "udm_inv_1.spice"
LIBERTY = ROOT / "build" / "lib" / "udmon_tt.lib"
CELL, PIN, OUTPUTS = "udm_inv_1", "A", ("Y",)
PICOFARAD = 1e-12
KEYS = ("capacitance", "rise_capacitance", "fall_capacitance")
KIT_FILES = ("sky130.lib.spice", "continuous/models_fet.spice", "continuous/models_global.spice",
             "continuous/parameters_fet_tt.spice")

# The estimate puts the whole channel at Cox over the whole swing. It leaves out that below
# threshold only the depletion charge follows the gate and that above it the capMod 2 charge
# centroid lowers Cox to Coxeff, and the characteriser's charge over swing includes both. The
# thresholds of these devices are near 0.8 V, so inversion alone gives about half of the channel
# term at 1.8 V and the depletion charge adds to it. The characterised figure must therefore keep
# at least 0.4 of the channel term and all of the overlap, fringe and wiring terms, which are
# linear in the swing. The 5 % above the estimate covers the LDD overlap (cgsl, cgdl) and the
# gate-bulk overlap (cgbo), which it leaves out as well.
CHANNEL_SHARE_FLOOR = 0.4
CEILING = 1.05


def window(estimate):
    return estimate.total - (1 - CHANNEL_SHARE_FLOOR) * estimate.channel, CEILING * estimate.total


def within(value, estimate):
    low, high = window(estimate)
    return low <= value <= high


def characterised(path):
    library = liberty.read(path)
    cells = library.find("cell", CELL)
    if len(cells) != 1:
        raise liberty.LibertyError(f"{path} has {len(cells)} cells {CELL}")
    pins = cells[0].find("pin", PIN)
    if len(pins) != 1:
        raise liberty.LibertyError(f"{path}: {CELL} has {len(pins)} pins {PIN}")
    try:
        return {key: float(pins[0].attributes[key]) * PICOFARAD for key in KEYS}
    except KeyError as missing:
        raise liberty.LibertyError(f"{path}: pin {PIN} of {CELL} has no {missing.args[0]}") from None
    except ValueError as error:
        raise liberty.LibertyError(f"{path}: pin {PIN} of {CELL}: {error}") from None


def report(estimate, figures):
    lines = [f"{figure.device.name} {figure.device.model} ({figure.card}): channel {figure.channel * 1e15:.4f} fF, "
             f"overlap {figure.overlap * 1e15:.4f} fF, fringe {figure.fringe * 1e15:.4f} fF"
             for figure in estimate.devices]
    lines.append(f"wiring {estimate.wiring_static * 1e15:.4f} fF to static nets, "
                 f"{estimate.wiring_miller * 1e15:.4f} fF to the output with the Miller factor")
    low, high = window(estimate)
    lines.append(f"estimate {estimate.total * 1e15:.4f} fF, window {low * 1e15:.4f} to {high * 1e15:.4f} fF")
    lines += [f"{key} {value * 1e15:.4f} fF, ratio {value / estimate.total:.3f}" for key, value in figures.items()]
    return "\n".join(lines)


@pytest.fixture
def kit(tmp_path):
    copy = tmp_path / "combined"
    for name in KIT_FILES:
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(gate_area.kit_folder() / name, copy / name)
    return copy


def test_pin_capacitance_matches_the_gate_area():
    estimate = gate_area.pin_capacitance(NETLIST, CELL, PIN, OUTPUTS)
    figures = characterised(LIBERTY)
    print(report(estimate, figures))

    assert sorted(figure.device.model for figure in estimate.devices) == [
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt"]
    assert estimate.wiring > 0
    for key, value in figures.items():
        assert within(value, estimate), f"{key}\n{report(estimate, figures)}"

    assert not within(2 * figures["capacitance"], estimate)
    assert not within(figures["capacitance"] / 2, estimate)


# failure paths

def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(gate_area.GateAreaError, match="cannot read"):
        gate_area.pin_capacitance(tmp_path / "udm_inv_1.spice", CELL, PIN, OUTPUTS)


def test_a_netlist_without_devices_on_the_pin_fails(tmp_path):
    copy = tmp_path / "udm_inv_1.spice"
    copy.write_text(re.sub(r"^(X\d+ \S+) A ", r"\1 B ", NETLIST.read_text(), flags=re.MULTILINE))
    with pytest.raises(gate_area.GateAreaError, match="no device"):
        gate_area.pin_capacitance(copy, CELL, PIN, OUTPUTS)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        characterised(tmp_path / "udmon_tt.lib")


def test_a_liberty_without_the_pin_capacitance_fails(tmp_path):
    text = LIBERTY.read_text()
    pin = text.index(f'pin ("{PIN}")', text.index(f'cell ("{CELL}")'))
    rest, count = re.subn(r"\n\s*capacitance : [^;]*;", "", text[pin:], count=1)
    assert count == 1
    copy = tmp_path / "udmon_tt.lib"
    copy.write_text(text[:pin] + rest)
    with pytest.raises(liberty.LibertyError, match="has no capacitance"):
        characterised(copy)


def test_a_missing_model_file_fails(kit):
    (kit / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(gate_area.GateAreaError, match="cannot read"):
        gate_area.pin_capacitance(NETLIST, CELL, PIN, OUTPUTS, kit=kit)


def test_a_missing_corner_file_fails(kit):
    (kit / "continuous" / "parameters_fet_tt.spice").unlink()
    with pytest.raises(gate_area.GateAreaError, match="cannot read"):
        gate_area.pin_capacitance(NETLIST, CELL, PIN, OUTPUTS, kit=kit)


def test_an_unknown_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(gate_area.GateAreaError, match="cannot read"):
        gate_area.pin_capacitance(NETLIST, CELL, PIN, OUTPUTS)


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"\bcgso\s*=\s*\S+", "", "sets no cgso"),
    (r"\btoxe\s*=\s*4\.148E-9", "toxe = {sw_tox_unset}", "sw_tox_unset is not defined"),
    (r"\bdlc\s*=\s*9\.87908E-9", "dlc = {9.87908E-9 +}", "cannot read"),
])
def test_an_unreadable_model_parameter_fails(kit, pattern, replacement, message):
    path = kit / "continuous" / "models_fet.spice"
    text, count = re.subn(pattern, replacement, path.read_text())
    assert count > 0
    path.write_text(text)
    with pytest.raises(gate_area.GateAreaError, match=message):
        gate_area.pin_capacitance(NETLIST, CELL, PIN, OUTPUTS, kit=kit)
