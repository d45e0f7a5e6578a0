import sys

import pytest
from conftest import ROOT, SIGNOFF

import cells
import figures
import sequential
from session import Session

sys.path.insert(0, str(ROOT / "benches"))

import history_udm_tffpc_1 as bench_script  # noqa: E402

CORNER = "ss"
LOAD_PF = 0.01

# the bench and the characteriser time the same extracted netlist with their own decks, time steps
# (5 ps and 30 ps at most) and measures, and agreed within 1.2 % on the cell before its repair; 2 %
# is far inside a factor of 2. Each edge is compared with its own counterpart, so a swapped edge
# shows wherever rise and fall differ by more than about 3 % (Q by 47 % and Q_N by 37 % after the
# shortest low phase of the cell before its repair)
SHARE = 0.02

EDGES = {0: (("Q", "rise"), ("Q_N", "fall")), 1: (("Q", "fall"), ("Q_N", "rise"))}


def close(bench, second):
    return abs(bench - second) <= SHARE * second


@pytest.fixture(scope="module")
def bench():
    # a command bench prints its figures into command.log
    return figures.read_log(SIGNOFF / "history_udm_tffpc_1" / CORNER / "command.log")


@pytest.fixture(scope="module")
def characteriser(tmp_path_factory, bench):
    """Delays in ps of a CLK low pulse of the bench's width after each stored state."""
    folder = tmp_path_factory.mktemp("history")
    netlist = ROOT / "build" / "extracted" / "udm_tffpc_1.spice"
    spec = cells.load_cell(ROOT / "cells" / "library.toml", "udm_tffpc_1", netlist,
                           ROOT / "build" / "lef" / "udm_tffpc_1.lef")
    corner = cells.corner("signoff/udmon.toml", CORNER)
    deck_path = folder / "history.sp"
    deck_path.write_text(sequential.deck(spec, corner, netlist))
    ramp = sequential.ramp_of(bench_script.SLEW_NS)
    low = bench["low_min_ps"] * 1e-12
    found = {}
    with Session(deck_path, folder / "ngspice.log") as session:
        session.run(["set wr_singlescale", "set wr_vecnames", "option numdgt=10"])
        work = sequential.Characteriser(spec, corner, sequential.Runner(spec, corner, folder, session))
        for state in (0, 1):
            # the state is toggled in with CLK high for the bench's settled phase before the pulse, because
            # the cell before its repair also times this edge by how long ago its state was set (Q falls
            # 1047 ps after such a toggle and 1103 ps after a preset with CLK high from the start)
            line = work.start(1 - state, clock=0, load_pf=LOAD_PF)
            line.edge("CLK", bench_script.SLEW_NS, switching=True, settle=bench_script.SETTLED - ramp)
            line.edge("CLK", bench_script.SLEW_NS, switching=False, settle=low - ramp)
            event = line.edge("CLK", bench_script.SLEW_NS, switching=True)
            trial = line.trial(f"CLK low for {low * 1e12:.6g} ps from state {state}", 1.0)
            t, columns = work.runner.run(trial)
            for output, (edge, delay, _) in sequential.output_edges(spec, corner, t, columns, event).items():
                found[(output, edge)] = delay * 1e3
    return found


@pytest.mark.parametrize("state", [0, 1])
def test_delays_after_the_shortest_low_phase(bench, characteriser, state):
    for output, edge in EDGES[state]:
        printed = bench[f"short_low_{output.lower()}_{edge}_ps"]
        second = characteriser[(output, edge)]
        print(f"{output} {edge} at {CORNER} after CLK low for {bench['low_min_ps']:.6g} ps: "
              f"bench {printed:.1f} ps, characteriser {second:.1f} ps")
        assert close(printed, second), (output, edge, printed, second)


def test_the_tolerance_catches_a_factor_of_two():
    assert close(102.0, 100.0) and not close(102.1, 100.0) and not close(97.9, 100.0)
    assert not close(200.0, 100.0) and not close(50.0, 100.0)
