import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "block"
sys.path.insert(0, str(ROOT / "tools" / "block"))

import schematic  # noqa: E402

CELLS = schematic.subcircuit_ports([CASES / "cells.spice"])
GOOD = (CASES / "chain.v").read_text()


def convert(text):
    return schematic.spice(schematic.parse(text), CELLS, "tests/cases/block/chain.v")


def test_the_chain_gives_the_expected_schematic():
    assert convert(GOOD) == (CASES / "chain.spice").read_text()


def test_continuation_lines_give_the_port_order():
    assert CELLS["udm_nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("change, message", [
    ((".B(b[1]), .Y(n2));", ".B(b[1]) .Y(n2));"), "unreadable connection"),
    (("udm_inv_1 third", "udm_inv_9 third"), "no subcircuit for udm_inv_9"),
    ((".A(n2), .Y(y)", ".A(n3), .Y(y)"), "net n3 is not declared"),
    ((".A(n2), .Y(y)", ".Y(y)"), "pin A of udm_inv_1 is not connected"),
    ((".A(n2), .Y(y)", ".A(n2), .Y(y), .Z(y)"), "has no pin Z"),
    ((".A(n2), .Y(y)", ".A(n2), .A(n2), .Y(y)"), "pin A connected twice"),
    ((".A(n2), .Y(y)", ".A(n2), .VPWR(y), .Y(y)"), "supply pin VPWR is connected"),
    (("udm_inv_1 third", "udm_inv_1 first"), "first is named twice"),
    (("endmodule", ""), "has no endmodule"),
    (("wire n1, n2;", "wire n1, n2"), "unreadable statement"),
    (("    output y;\n", ""), "port y of module chain has no direction"),
    (("endmodule", "endmodule\nwire stray;"), "text after endmodule"),
    (("module chain (a, b, y);", "module chain a b y;"), "expected a module header"),
])
def test_a_garbled_netlist_is_refused(change, message):
    old, new = change
    assert old in GOOD
    with pytest.raises(schematic.NetlistError, match=message):
        convert(GOOD.replace(old, new, 1))


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "block" / "schematic.py"), *arguments],
                          capture_output=True, text=True)


def test_a_missing_netlist_fails(tmp_path):
    result = run(str(tmp_path / "none.v"), "--cells", str(CASES / "cells.spice"), "--out", str(tmp_path / "out.spice"))
    assert result.returncode == 1 and "none.v" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_a_cell_pattern_that_matches_nothing_fails(tmp_path):
    result = run(str(CASES / "chain.v"), "--cells", str(tmp_path / "*.spice"), "--out", str(tmp_path / "out.spice"))
    assert result.returncode == 1 and "no file matches" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_the_block_converts_with_every_instance():
    module = schematic.parse((ROOT / "block" / "udm_monitor.v").read_text())
    cells = sorted({instance.cell for instance in module.instances})
    assert cells == ["sky130_fd_sc_hd__conb_1", "udm_inv_1", "udm_inv_4", "udm_nand2_1", "udm_tffpc_1"]
    assert module.ports == ["en", "sel[0]", "rst_b", "mon_out"]
    assert len(module.instances) == 1 + 2 * (31 + 5) + 5
