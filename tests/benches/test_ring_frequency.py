import sys

import pytest
from conftest import ROOT, run_bench

sys.path.insert(0, str(ROOT / "tools" / "block"))

import ring_frequency  # noqa: E402

NETLIST = ROOT / "block" / "udm_monitor.v"
LIBERTY = ROOT / "build" / "lib" / "udmon_tt.lib"
SPEF = ROOT / "build" / "block" / "udm_monitor.spef"
RINGS = ["inv_ring", "nand2_ring"]

# the Liberty sum drives each stage with a straight ramp into a fixed capacitor, while a ring stage
# sees its neighbour's waveform and gate; the routed rings ran 7 to 12 % under the sum at tt and ss
SHARE = 0.2


def close(bench, prediction):
    return abs(bench / prediction - 1) <= SHARE


@pytest.fixture(scope="module")
def monitor():
    return run_bench("monitor", "tt")


@pytest.fixture(scope="module")
def predicted():
    return ring_frequency.predict(NETLIST, [LIBERTY], SPEF, RINGS)


@pytest.mark.parametrize("ring", RINGS)
def test_the_ring_runs_at_the_liberty_sum_of_its_stages(monitor, predicted, ring):
    bench = monitor[f"{ring}_mhz"]
    print(f"{ring}: monitor bench {bench:.1f} MHz, Liberty sum {predicted[ring]:.1f} MHz at tt")
    assert close(bench, predicted[ring]), (bench, predicted[ring])


def test_the_rings_are_told_apart(monitor, predicted):
    assert not close(monitor["inv_ring_mhz"], predicted["nand2_ring"])
    assert not close(monitor["nand2_ring_mhz"], predicted["inv_ring"])


def test_the_bounds_catch_a_factor_of_two():
    assert close(120.0, 100.0) and close(80.0, 100.0)
    assert not close(120.1, 100.0) and not close(79.9, 100.0)
    assert not close(200.0, 100.0) and not close(50.0, 100.0)
