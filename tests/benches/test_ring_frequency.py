import re
import subprocess
import sys

import pytest
from conftest import ROOT, SIGNOFF

MONITOR = SIGNOFF / "monitor"
TOOL = ROOT / "tools" / "block" / "ring_frequency.py"
NETLIST = ROOT / "block" / "udm_monitor.v"
SPEF = ROOT / "build" / "block" / "udm_monitor.spef"
RINGS = ["inv_ring", "nand2_ring"]
CORNERS = ["tt", "ss"]


def compare(corner, log):
    command = [sys.executable, str(TOOL), str(NETLIST), "--liberty", str(ROOT / "build" / "lib" / f"udmon_{corner}.lib"),
               "--spef", str(SPEF), "--ring", *RINGS, "--bench-log", str(log)]
    return subprocess.run(command, capture_output=True, text=True)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_signoff_run_rings_lie_at_the_liberty_sum(corner):
    result = compare(corner, MONITOR / corner / "run.log")
    print(f"{corner}:\n{result.stdout}{result.stderr}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert all(f"{ring}: bench " in result.stdout for ring in RINGS)


def test_the_rings_swapped_in_a_copy_of_the_signoff_log_fail(tmp_path):
    text = (MONITOR / "tt" / "run.log").read_text()
    names = [f"{ring}_mhz" for ring in RINGS]
    assert all(len(re.findall(rf"^{name}\s*=", text, re.M)) == 1 for name in names), "a ring is not printed once"
    swapped = text.replace(names[0], "held_mhz").replace(names[1], names[0]).replace("held_mhz", names[1])
    (tmp_path / "run.log").write_text(swapped)
    result = compare("tt", tmp_path / "run.log")
    assert result.returncode == 1, result.stdout
    assert "more than 20 % from its own sum" in result.stdout

