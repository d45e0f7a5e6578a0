import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools" / "characterise"))

import cells  # noqa: E402
import liberty  # noqa: E402
import search  # noqa: E402
import sequential  # noqa: E402
from session import Session  # noqa: E402

# the middle point of the constraint tables, searched again with a tenth of the time step and a
# resolution ten times finer
SLEW_INDEX = 1
STEP_SCALE = 10
ABSOLUTE = 0.1e-12
RELATIVE = 0.01
# the table's value is the passing end of a bracket of 10 % of itself
SHARE = 0.12
FLOOR_NS = 0.002
FIGURES = ROOT / "build" / "characterise" / "tt" / "udm_tffpc_1.constraints.json"


def close(table, fine):
    return abs(table - fine) <= max(SHARE * abs(fine), FLOOR_NS)


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fine")
    netlist = ROOT / "build" / "extracted" / "udm_tffpc_1.spice"
    spec = cells.load_cell(ROOT / "cells" / "library.toml", "udm_tffpc_1", netlist,
                           ROOT / "build" / "lef" / "udm_tffpc_1.lef")
    # the configuration names its include from the project's root, where CTest runs
    corner = cells.corner("signoff/udmon.toml", "tt")
    deck_path = folder / "fine.sp"
    deck_path.write_text(sequential.deck(spec, corner, netlist))
    with Session(deck_path, folder / "ngspice.log") as session:
        session.run(["set wr_singlescale", "set wr_vecnames", "option numdgt=10"])
        runner = sequential.Runner(spec, corner, folder, session)
        yield sequential.Characteriser(spec, corner, runner, STEP_SCALE)


@pytest.fixture(scope="module")
def cell():
    [found] = liberty.read(ROOT / "build" / "lib" / "udmon_tt.lib").find("cell", "udm_tffpc_1")
    return found


def constraint(cell, pin, kind, key):
    [group] = cell.find("pin", pin)
    [timing] = [timing for timing in group.find("timing") if timing.attributes["timing_type"] == kind]
    [table] = timing.find(key)
    values = table.complex["values"][0]
    return [liberty.numbers(line) for line in values]


def pulse_width(cell, pin):
    [group] = cell.find("pin", pin)
    [timing] = [timing for timing in group.find("timing") if timing.attributes["timing_type"] == "min_pulse_width"]
    return liberty.numbers(timing.find("fall_constraint")[0].complex["values"][0][0])


def fine_edge(work, make, guess, settled=None):
    found = search.edge(lambda value: work.judge(make(value), settled), guess, 20e-12, -3e-9, 3e-9, ABSOLUTE,
                        RELATIVE, 40)
    return found.passing * 1e9


def test_recovery_of_the_preset(work, cell):
    slew = cells.SLEWS_NS[sequential.CONSTRAINT_SLEWS[SLEW_INDEX]]
    table = constraint(cell, "PRE_B", "recovery_rising", "rise_constraint")[SLEW_INDEX][SLEW_INDEX]
    removal = constraint(cell, "PRE_B", "removal_rising", "rise_constraint")[SLEW_INDEX][SLEW_INDEX]
    least = pulse_width(cell, "PRE_B")[SLEW_INDEX]
    # the characteriser's figures name the history that set the point, which is searched again here
    figures = json.loads(FIGURES.read_text())
    [entry] = [item for item in figures["constraints"]
               if (item["pin"], item["type"]) == ("PRE_B", "recovery_rising")]
    worst = entry["rise_constraint_history"][SLEW_INDEX][SLEW_INDEX]
    candidates = dict(sequential.histories(least, slew))

    def make(length):
        return lambda offset: work.recovery_trial("PRE_B", "recovery", slew, slew, offset, length)

    fine = fine_edge(work, make(candidates[worst]), table * 1e-9)
    print(f"PRE_B recovery at tt, {slew} ns: table {table:.4f} ns, finer search after the history {worst!r} "
          f"{fine:.4f} ns, removal {removal:.4f} ns")
    assert close(table, fine)
    # a removal table in place of the recovery table would be caught
    assert not close(removal, fine)
    # and the table holds after every other history
    for name, length in candidates.items():
        assert work.judge(make(length)(table * 1e-9)), name


def test_clock_low_pulse(work, cell):
    slew = cells.SLEWS_NS[sequential.CONSTRAINT_SLEWS[SLEW_INDEX]]
    [group] = cell.find("pin", "CLK")
    [timing] = group.find("timing")
    table = liberty.numbers(timing.find("fall_constraint")[0].complex["values"][0][0])[SLEW_INDEX]
    high = liberty.numbers(timing.find("rise_constraint")[0].complex["values"][0][0])[SLEW_INDEX]
    # the table takes the wider of the pulses that toggle a stored 0 and a stored 1, each between high
    # phases of the table's high width
    states = [fine_edge(work, lambda width: work.width_trial("CLK", False, state, slew, width, high * 1e-9), table * 1e-9,
                        work.settled_delays("CLK", False, state, slew))
              for state in (0, 1)]
    fine = max(states)
    print(f"CLK low pulse at tt, {slew} ns: table {table:.4f} ns, finer search {states[0]:.4f} ns from state 0 "
          f"and {states[1]:.4f} ns from state 1, high pulse {high:.4f} ns")
    assert close(table, fine)
    # a high pulse in place of the low pulse would be caught
    assert not close(high, fine)


@pytest.mark.parametrize("output, edge", [("Q", "fall"), ("Q_N", "rise")])
def test_preset_release_with_clear_held(work, cell, output, edge):
    # signoff's arcs check finds no input sequence for these edges, so they are simulated here
    i, j = cells.CAPACITANCE_POINT
    own = {(pin, kind): 0.0 for pin in work.spec.inputs for kind in ("rise", "fall")}
    delays = []
    for clock in (0, 1):
        for found in work.async_point(clock, True, i, j, own):
            if (found["pin"], found["output"], found["edge"]) == ("PRE_B", output, edge):
                delays.append(found["delay"])
    [group] = cell.find("pin", output)
    [timing] = [timing for timing in group.find("timing") if timing.attributes["related_pin"] == "PRE_B"]
    _, _, values = liberty.lookup_table(timing.find(f"cell_{edge}")[0])
    table = values[i][j]
    fine = max(delays)
    print(f"PRE_B to {output} {edge} with CLR_B held at tt: table {table:.4f} ns, a tenth of the step {fine:.4f} ns")
    assert len(delays) == 2
    assert abs(table - fine) <= max(0.01 * fine, 0.001)
