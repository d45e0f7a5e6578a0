import pytest
from conftest import ROOT, signoff_figures

import liberty
import tables

LIBERTY = ROOT / "build" / "lib" / "udmon_tt.lib"
VDD = 1.8
LOAD_PF = 0.01
RAMP_NS = 0.08
PICOFARAD = 1e-12
FEMTOJOULE = 1e-15

# the hand figure charges the load and the input once per cycle; the cell's own drain
# capacitance and its crowbar current only add to it, by 10 % to 25 % at the measurement point
ENERGY_FLOOR = 1.0
ENERGY_CEILING = 1.4

# the compare bench and the characteriser simulate the same extracted netlist with their own
# decks and measures; the Liberty figure is also interpolated between table points
DELAY_SHARE = 0.02


def energy_within(measured, hand):
    return ENERGY_FLOOR <= measured / hand <= ENERGY_CEILING


def delay_close(bench, table):
    return abs(bench - table) <= DELAY_SHARE * table


def liberty_cell(name):
    found = liberty.read(LIBERTY).find("cell", name)
    assert len(found) == 1, f"{LIBERTY} has {len(found)} cells {name}"
    return found[0]


def delay_at_measurement_point(cell, related, edge):
    output = cell.find("pin", "Y")[0]
    arcs = [arc for arc in output.find("timing") if arc.attributes.get("related_pin", "").strip('"') == related]
    assert len(arcs) == 1, f"{len(arcs)} arcs from {related}"
    slews, loads, values = liberty.lookup_table(arcs[0].find(f"cell_{edge}")[0])
    return tables.bilinear(slews, loads, values, RAMP_NS, LOAD_PF) * 1e3


@pytest.fixture(scope="module")
def inverter():
    return signoff_figures("compare_udm_inv_1", "tt")


@pytest.fixture(scope="module")
def nand():
    return signoff_figures("compare_udm_nand2_1", "tt")


def test_energy_is_the_load_and_input_charged_once_a_cycle(inverter):
    input_capacitance = float(liberty_cell("udm_inv_1").find("pin", "A")[0].attributes["capacitance"]) * PICOFARAD
    hand = 0.5 * (LOAD_PF * PICOFARAD + input_capacitance) * VDD ** 2 / FEMTOJOULE
    measured = inverter["energy_a_fj"]
    assert energy_within(measured, hand), (measured, hand)


# input B of udm_nand2_1 rises 11 % later than it falls at tt, so a swapped edge shows
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_delay_matches_the_characterised_table(nand, edge):
    table = delay_at_measurement_point(liberty_cell("udm_nand2_1"), "B", edge)
    bench = nand[f"{edge}_b_ps"]
    assert delay_close(bench, table), (bench, table)
    other = "fall" if edge == "rise" else "rise"
    assert not delay_close(nand[f"{other}_b_ps"], table), "rise and fall too close to tell apart"


def test_the_bounds_catch_a_factor_of_two():
    assert energy_within(1.0, 1.0) and energy_within(1.4, 1.0)
    assert not energy_within(0.999, 1.0) and not energy_within(1.401, 1.0)
    assert not energy_within(2.0, 1.0) and not energy_within(0.5, 1.0)
    assert delay_close(102.0, 100.0) and not delay_close(102.1, 100.0) and not delay_close(97.9, 100.0)
    assert not delay_close(200.0, 100.0) and not delay_close(50.0, 100.0)
