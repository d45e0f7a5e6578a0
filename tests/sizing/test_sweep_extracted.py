import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "benches" / "sizing" / "sweep_extracted.py"
sys.path.insert(0, str(SCRIPT.parent))

import sweep_extracted  # noqa: E402

NETLIST = """\
.subckt udm_nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A stack VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.05 ps=0.7 w=0.5 l=0.15
X1 stack B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.05 pd=0.7 as=0.1 ps=1.4 w=0.5 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.4 as=0.2 ps=2.4 w=1 l=0.15
Cw0 A VGND 1e-17
.ends udm_nand2_1
"""


def devices(text):
    return {line.split()[0]: dict(item.split("=") for item in line.split()[6:])
            for line in text.splitlines() if line.startswith("X")}


def test_variant_resizes_only_the_named_devices():
    text = sweep_extracted.variant(NETLIST, "udm_nand2_1", "v0", {"n:A": 0.55})
    sized = devices(text)
    assert sized["X0"]["w"] == "0.55"
    assert float(sized["X0"]["ad"]) == pytest.approx(0.11) and float(sized["X0"]["as"]) == pytest.approx(0.055)
    assert sized["X1"]["w"] == "0.5" and sized["X2"]["w"] == "1"
    assert ".subckt v0 A B" in text and "Cw0 A VGND 1e-17" in text


def test_variant_resizes_a_p_device_by_its_gate():
    sized = devices(sweep_extracted.variant(NETLIST, "udm_nand2_1", "v1", {"p:A": 0.9}))
    assert sized["X2"]["w"] == "0.9" and sized["X0"]["w"] == "0.5"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_imbalance_is_the_greatest_magnitude(order):
    entries = [("tt", "A", 130.0, 121.0, 7.0), ("ss", "A", 169.0, 191.0, -12.0), ("tt", "B", 136.0, 122.0, 11.0)]
    assert sweep_extracted.worst_imbalance(entries[::order]) == 12.0


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_mean_takes_the_slower_pin_of_the_corner(order):
    entries = [("tt", "A", 130.0, 120.0, 0.0), ("tt", "B", 136.0, 122.0, 0.0), ("ss", "B", 300.0, 300.0, 0.0)]
    assert sweep_extracted.slowest_mean(entries[::order], "tt") == 129.0


def run(tmp_path, *arguments, path=None):
    environment = dict(os.environ, PDK_ROOT="/nonexistent")
    if path:
        environment["PATH"] = f"{path}:{environment['PATH']}"
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)


def test_a_missing_netlist_fails(tmp_path):
    result = run(tmp_path, "udm_nand2_1", "--widths", "0.5")
    assert result.returncode != 0 and "build/extracted/udm_nand2_1.spice" in result.stderr


def test_a_garbled_ngspice_line_fails(tmp_path):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "udm_nand2_1.spice").write_text(NETLIST)
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'sweep tt 0 A 1.2e-10 garbled'\n")
    (fake / "ngspice").chmod(0o755)
    result = run(tmp_path, "udm_nand2_1", "--widths", "0.5", path=fake)
    assert result.returncode != 0 and "not a sweep point" in result.stderr
