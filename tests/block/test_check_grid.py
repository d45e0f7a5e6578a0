import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
ODB = ROOT / "build" / "block" / "udm_monitor.odb"
CHECK = ROOT / "block" / "check_grid.tcl"

# the flow marks every instance do not touch, which odb must be told to lift before a pin moves
DISCONNECT = """
[$block findInst pick] setDoNotTouch 0
set iterm [[$block findInst pick] findITerm {pin}]
$iterm disconnect
"""

TO_SIGNAL = """
[$block findInst pick] setDoNotTouch 0
[$block findNet en] setDoNotTouch 0
set iterm [[$block findInst pick] findITerm VPWR]
$iterm disconnect
$iterm connect [$block findNet en]
"""

NO_STRAPS = """
foreach swire [[$block findNet VGND] getSWires] {
  foreach box [$swire getWires] {
    if { [$box getTechLayer] != "NULL" && [[$box getTechLayer] getName] == "met4" } {
      odb::dbSBox_destroy $box
    }
  }
}
"""


def run_check(tmp_path, change=""):
    assert ODB.exists(), f"{ODB} is missing: run the block flow first"
    script = tmp_path / "run.tcl"
    script.write_text(f"read_db {ODB}\nset block [ord::get_db_block]\n{change}\nsource {CHECK}\n")
    return subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, cwd=tmp_path, env={**os.environ, "UDMON_ROOT": str(ROOT)})


def test_the_routed_block_passes(tmp_path):
    result = run_check(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.count("All shapes on net") == 2


@pytest.mark.parametrize("pin", ["VPWR", "VGND", "VPB", "VNB"])
def test_a_supply_pin_on_no_net_stops_the_flow(tmp_path, pin):
    result = run_check(tmp_path, DISCONNECT.format(pin=pin))
    assert result.returncode != 0
    assert f"unconnected supply pin pick/{pin}" in result.stdout
    assert "1 supply pins are on no supply net" in result.stdout + result.stderr


def test_a_supply_pin_on_a_signal_net_stops_the_flow(tmp_path):
    result = run_check(tmp_path, TO_SIGNAL)
    assert result.returncode != 0
    assert "unconnected supply pin pick/VPWR" in result.stdout


def test_a_grid_without_its_straps_stops_the_flow(tmp_path):
    result = run_check(tmp_path, NO_STRAPS)
    assert result.returncode != 0
    assert "PSM-0069" in result.stdout + result.stderr
