import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "characterise"))

import liberty  # noqa: E402

# signoff's arcs check simulates udm_inv_1 at tt at slew index 5 and load indices 0 and 1;
# this point is elsewhere in the table and next to the measurement point
SLEW, LOAD = 3, 3
DELAY_SHARE = 0.01
DELAY_FLOOR_NS = 0.001
ENERGY_SHARE = 0.02


def close(table, fine, share, floor=0.0):
    return abs(table - fine) <= max(share * abs(fine), floor)


def table_value(cell, group, key):
    output = cell.find("pin", "Y")[0]
    found = output.find(group)
    assert len(found) == 1, f"udm_inv_1 has {len(found)} {group} groups"
    _, _, values = liberty.lookup_table(found[0].find(key)[0])
    return values[SLEW][LOAD]


@pytest.fixture(scope="module")
def fine(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fine")
    out = folder / "udm_inv_1.json"
    result = subprocess.run(
        [sys.executable, "tools/characterise/characterise.py", "cell", "udm_inv_1", "--corner", "tt",
         "--points", f"{SLEW}:{LOAD}", "--step-scale", "10", "--work", str(folder / "run"), "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    point = json.loads(out.read_text())["arcs"][0]["points"][0]
    assert (point["slew"], point["load"]) == (SLEW, LOAD)
    return point


@pytest.fixture(scope="module")
def cell():
    library = liberty.read(ROOT / "build" / "lib" / "udmon_tt.lib")
    found = library.find("cell", "udm_inv_1")
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_and_slew_hold_at_a_tenth_of_the_step(fine, cell, edge):
    delay = table_value(cell, "timing", f"cell_{edge}")
    slew = table_value(cell, "timing", f"{edge}_transition")
    assert close(delay, fine[edge]["delay"], DELAY_SHARE, DELAY_FLOOR_NS), (delay, fine[edge]["delay"])
    assert close(slew, fine[edge]["slew"], DELAY_SHARE, DELAY_FLOOR_NS), (slew, fine[edge]["slew"])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_energy_holds_at_a_tenth_of_the_step(fine, cell, edge):
    energy = table_value(cell, "internal_power", f"{edge}_power")
    assert close(energy, fine[edge]["energy"], ENERGY_SHARE), (energy, fine[edge]["energy"])


# the cell is balanced, so rise and fall delays are near equal and a swap shows in the energies
def test_the_bounds_would_catch_a_swap_or_a_factor_of_two(fine):
    for edge in ("rise", "fall"):
        delay = fine[edge]["delay"]
        assert not close(2 * delay, delay, DELAY_SHARE, DELAY_FLOOR_NS)
        assert not close(delay / 2, delay, DELAY_SHARE, DELAY_FLOOR_NS)
    assert not close(fine["rise"]["energy"], fine["fall"]["energy"], ENERGY_SHARE)
