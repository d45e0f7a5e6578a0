import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import cells
import liberty
import search
import sequential

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "tools/characterise/characterise.py"
TT = cells.Corner("tt", "tt", 1.8, 25.0)
FF = {"clocked_on": "CLK", "next_state": "IQN", "clear": "!CLR_B", "preset": "!PRE_B",
      "clear_preset_var1": "H", "clear_preset_var2": "L"}


@pytest.fixture
def spec(library, cases):
    return cells.load_cell(library, "udm_tffpc_1", cases / "udm_tffpc_1.spice", cases / "udm_tffpc_1.lef")


# the ff group

def test_flip_flop_from_the_library(spec):
    assert spec.sequential
    assert spec.inputs == ["CLK", "PRE_B", "CLR_B"]
    assert spec.outputs == ["Q", "Q_N"]
    assert spec.area == pytest.approx(15.18 * 2.72)
    assert (spec.ff.clock, spec.ff.clear, spec.ff.preset) == ("CLK", "CLR_B", "PRE_B")
    assert (spec.ff.clear_active, spec.ff.preset_active) == (0, 0)


def test_toggle_and_asynchronous_state(spec):
    ff = spec.ff
    assert ff.next(0) == 1 and ff.next(1) == 0
    both = {"CLK": 0, "PRE_B": 0, "CLR_B": 0}
    assert ff.settle(0, both) == 1
    assert ff.settle(1, {**both, "PRE_B": 1}) == 0
    assert ff.settle(0, {**both, "CLR_B": 1}) == 1
    assert ff.settle(1, {"CLK": 0, "PRE_B": 1, "CLR_B": 1}) == 1


def test_clear_wins_when_var1_is_low():
    ff = cells.flip_flop("cell", {**FF, "clear_preset_var1": "L", "clear_preset_var2": "H"})
    assert ff.settle(1, {"CLK": 0, "PRE_B": 0, "CLR_B": 0}) == 0


@pytest.mark.parametrize("change, message", [
    ({"clocked_on": None}, "has no clocked_on"),
    ({"next_state": None}, "has no next_state"),
    ({"next_state": "D"}, "takes toggling flip-flops only"),
    ({"clear_preset_var1": "X"}, "must be H and L"),
    ({"clear": "!(CLR_B)"}, "is not a pin or its inverse"),
    ({"clocked_on": "CLK & EN"}, "is not a pin"),
])
def test_ff_group_refused(change, message):
    group = {key: value for key, value in {**FF, **change}.items() if value is not None}
    with pytest.raises(cells.SetupError, match=message):
        cells.flip_flop("udm_tffpc_1", group)


def test_liberty_senses_and_types(spec):
    assert sequential.async_kind(spec, "PRE_B", "Q") == ("preset", "negative_unate")
    assert sequential.async_kind(spec, "PRE_B", "Q_N") == ("clear", "positive_unate")
    assert sequential.async_kind(spec, "CLR_B", "Q") == ("clear", "positive_unate")
    assert sequential.async_kind(spec, "CLR_B", "Q_N") == ("preset", "negative_unate")


# stimuli

def test_clock_trial_toggles_twice(spec):
    work = sequential.Characteriser(spec, TT, runner=None)
    line = work.start(0, load_pf=spec.loads[3])
    for _ in range(4):
        line.edge("CLK", cells.SLEWS_NS[3])
    trial = line.trial("clock", 1.0)
    changes = [(event.pin, event.rising, event.q_before, event.q_after) for event in trial.events]
    assert changes == [("CLR_B", True, 0, 0), ("CLK", True, 0, 1), ("CLK", False, 1, 1), ("CLK", True, 1, 0),
                       ("CLK", False, 0, 0)]
    assert all(b.begin >= a.end for a, b in zip(trial.events, trial.events[1:]))
    assert trial.events[-1].end == trial.stop


def test_quiet_edge_that_switches_is_refused(spec):
    work = sequential.Characteriser(spec, TT, runner=None)
    line = work.start(0)
    with pytest.raises(cells.SetupError, match="switches the outputs"):
        line.edge("PRE_B", cells.SLEWS_NS[0], switching=False)


def wave(trial, pin):
    return np.array(trial.waves[pin])


@pytest.mark.parametrize("kind, lead", [("recovery", 0.1e-9), ("removal", -0.1e-9)])
@pytest.mark.parametrize("length", [0.4e-9, 0.1e-9])
def test_release_after_a_pulse(spec, kind, lead, length):
    work = sequential.Characteriser(spec, TT, runner=None)
    slew = cells.SLEWS_NS[3]
    ramp = slew * 1e-9 / 0.6
    trial = work.recovery_trial("PRE_B", kind, slew, slew, 0.1e-9, length)
    clear, pin, clock = wave(trial, "CLR_B"), wave(trial, "PRE_B"), wave(trial, "CLK")
    # the clear sets the other state and is released before the pulse
    assert clear[0, 1] == 0.0 and clear[-1, 1] == 1.0 and clear[-1, 0] < pin[1, 0]
    times = np.linspace(pin[0, 0], pin[-1, 0], 400001)
    level = np.interp(times, pin[:, 0], pin[:, 1])
    below = times[level < 0.5]
    assert below[-1] - below[0] == pytest.approx(length, abs=2e-14)
    assert level[-1] == 1.0
    clock_middle = clock[1, 0] + ramp / 2
    assert clock_middle - below[-1] == pytest.approx(lead, abs=2e-14)
    assert trial.q_end == (0 if kind == "recovery" else 1)


def test_recovery_and_removal_offsets(spec):
    work = sequential.Characteriser(spec, TT, runner=None)
    slew = cells.SLEWS_NS[3]
    recovery = work.recovery_trial("PRE_B", "recovery", slew, slew, 0.1e-9)
    removal = work.recovery_trial("PRE_B", "removal", slew, slew, 0.1e-9)
    ramp = slew * 1e-9 / 0.6
    for trial, release in ((recovery, -0.1e-9), (removal, 0.1e-9)):
        clock, pin = wave(trial, "CLK"), wave(trial, "PRE_B")
        assert pin[0, 1] == 0.0 and clock[0, 1] == 0.0
        clock_middle = clock[1, 0] + ramp / 2
        pin_middle = pin[1, 0] + ramp / 2
        assert pin_middle - clock_middle == pytest.approx(release, abs=1e-15)
    assert recovery.q_end == 0 and removal.q_end == 1


@pytest.mark.parametrize("width", [0.3e-9, 0.05e-9])
def test_pulse_width_between_half_crossings(spec, width):
    work = sequential.Characteriser(spec, TT, runner=None)
    slew = cells.SLEWS_NS[3]
    trial = work.width_trial("PRE_B", False, 1, slew, width)
    points = wave(trial, "PRE_B")[1:]
    times = np.linspace(points[0, 0], points[-1, 0], 200001)
    level = np.interp(times, points[:, 0], points[:, 1])
    below = times[level < 0.5]
    assert below[-1] - below[0] == pytest.approx(width, abs=2e-14)
    assert trial.q_end == 1


# worst of several side states

class FakeWork:
    """Stands in for the ngspice runs: every figure is given by the test."""

    def __init__(self, spec, delays=None, widths=None, releases=None):
        self.spec, self.ff, self.corner, self.step_scale = spec, spec.ff, TT, 1.0
        self.delays = delays or {}
        self.widths = widths or {}
        self.releases = releases or {}
        self.histories = []

    def pin_point(self, i):
        return {(pin, kind): {"energy": 0.001, "capacitance": 0.002}
                for pin in self.spec.inputs for kind in ("rise", "fall")}

    def clock_point(self, i, j, own):
        return {"edges": {("Q", "rise"): (0.3, 0.1, 0.01), ("Q", "fall"): (0.31, 0.1, 0.01),
                          ("Q_N", "fall"): (0.4, 0.1, 0.01), ("Q_N", "rise"): (0.41, 0.1, 0.01)},
                "fall_energy": [0.002, 0.004], "capacitance": {"rise": [0.003], "fall": [0.0025]}}

    def async_point(self, clock, held, i, j, own):
        out = []
        for pin, output, edge in (("PRE_B", "Q", "rise"), ("PRE_B", "Q_N", "fall"), ("CLR_B", "Q", "fall"),
                                  ("CLR_B", "Q_N", "rise")):
            if held and pin == "CLR_B":
                continue
            delay = self.delays.get((pin, output, clock, held), 0.2)
            out.append({"pin": pin, "output": output, "edge": edge, "delay": delay, "transition": delay / 2,
                        "energy": 0.02 + clock, "pin_edge": "fall", "capacitance": 0.002})
            if held:
                out.append({"pin": pin, "output": output, "edge": {"rise": "fall", "fall": "rise"}[edge],
                            "delay": 0.3, "transition": 0.1, "energy": 0.02, "pin_edge": "rise",
                            "capacitance": 0.002})
        return out

    def settled_delays(self, pin, high, side, slew):
        return {"Q": 0.3, "Q_N": 0.3}

    def release(self, what):
        """Boundary of a recovery or removal search, by pin, kind and history, the last words of what."""
        kind, _, pin = what.split(",")[0].split()
        history = what.split(", ")[-1]
        self.histories.append((pin, kind, history))
        return self.releases.get((pin, kind, history), 0.1e-9)

    def find(self, make, guess, width, lowest, highest, what, settled=None, limit=None):
        if " pulse of " not in what:
            value = self.release(what)
        else:
            clock = int(re.search(r"(?:CLK=|state )(\d)", what).group(1))
            pin = what.split(" pulse of ")[1].split()[0]
            value = self.widths.get((pin, clock), 0.1e-9)
        return search.Edge(value - 1e-12, value, [(value - 1e-12, False), (value, True)])

    def find_above(self, make, value, highest, what):
        edge = self.release(what)
        if edge <= value:
            return search.Edge(None, value, [(value, True)])
        return search.Edge(value, edge, [(value, False), (edge, True)])


@pytest.mark.parametrize("slow_clock", [0, 1])
def test_slowest_clock_level_of_the_preset_arc(spec, slow_clock):
    delays = {("PRE_B", "Q", slow_clock, False): 0.9, ("PRE_B", "Q", 1 - slow_clock, False): 0.5}
    figures = sequential.arcs_part(FakeWork(spec, delays))
    [arc] = [arc for arc in figures["arcs"] if (arc["pin"], arc["output"]) == ("PRE_B", "Q")]
    assert np.all(np.array(arc["cell_rise"]) == 0.9)
    assert np.all(np.array(arc["rise_power"]) == 0.02 + slow_clock)
    assert arc["rise_states"][arc["rise_state"][0][0]] == f"CLK={slow_clock}"


def test_held_clear_gives_only_the_release(spec):
    delays = {("PRE_B", "Q", 1, True): 0.95}
    figures = sequential.arcs_part(FakeWork(spec, delays))
    [arc] = [arc for arc in figures["arcs"] if (arc["pin"], arc["output"]) == ("PRE_B", "Q")]
    assert np.all(np.array(arc["cell_rise"]) == 0.2)
    assert arc["rise_states"] == ["CLK=0", "CLK=1"]
    assert arc["fall_states"] == ["CLK=0&CLR_B_held", "CLK=1&CLR_B_held"]


@pytest.mark.parametrize("wide_clock", [0, 1])
def test_widest_clock_level_of_the_preset_pulse(spec, wide_clock):
    widths = {("PRE_B", wide_clock): 0.3e-9, ("PRE_B", 1 - wide_clock): 0.2e-9}
    constraints = sequential.constraints_part(FakeWork(spec, widths=widths))
    [width] = [item for item in constraints if item["pin"] == "PRE_B" and item["type"] == "min_pulse_width"]
    assert width["fall_constraint"] == pytest.approx([0.3, 0.3, 0.3])
    assert width["fall_constraint_side"] == [wide_clock] * 3
    assert "rise_constraint" not in width


@pytest.mark.parametrize("wide_state", [0, 1])
def test_widest_state_of_the_clock_pulse(spec, wide_state):
    widths = {("CLK", wide_state): 0.25e-9, ("CLK", 1 - wide_state): 0.2e-9}
    constraints = sequential.constraints_part(FakeWork(spec, widths=widths))
    [width] = [item for item in constraints if item["pin"] == "CLK"]
    assert width["rise_constraint"] == pytest.approx([0.25] * 3)
    assert width["fall_constraint"] == pytest.approx([0.25] * 3)
    assert width["rise_constraint_side"] == [wide_state] * 3


@pytest.mark.parametrize("kind, worse, better", [
    ("recovery", "settled", "1 x min_pulse_width"), ("recovery", "1 x min_pulse_width", "settled"),
    ("removal", "long", "3 x min_pulse_width"), ("removal", "3 x min_pulse_width", "long")])
def test_worst_history_of_a_release(spec, kind, worse, better):
    releases = {("PRE_B", kind, worse): 0.25e-9, ("PRE_B", kind, better): 0.2e-9}
    work = FakeWork(spec, releases=releases)
    constraints = sequential.constraints_part(work)
    [table] = [item for item in constraints if item["pin"] == "PRE_B" and item["type"] == f"{kind}_rising"]
    assert np.array(table["rise_constraint"]) == pytest.approx(np.full((3, 3), 0.25))
    assert table["rise_constraint_history"] == [[worse] * 3] * 3
    # every point tries the six histories, the likely worst first
    tried = [history for pin, each, history in work.histories if (pin, each) == ("PRE_B", kind)]
    assert len(tried) == 9 * 6
    assert tried[0] == ("1 x min_pulse_width" if kind == "recovery" else "long")


def test_release_after_a_pulse_of_each_least_width(spec):
    widths = {("PRE_B", 0): 0.3e-9, ("PRE_B", 1): 0.2e-9}
    lengths = []

    class Recorder(FakeWork):
        def recovery_trial(self, pin, kind, clock_slew, pin_slew, offset, length=None):
            lengths.append((pin, kind, length))

        def find_above(self, make, value, highest, what):
            make(value)
            return super().find_above(make, value, highest, what)

    sequential.constraints_part(Recorder(spec, widths=widths))
    pulses = sorted({length for pin, kind, length in lengths if pin == "PRE_B" and length is not None})
    assert pulses[:4] == pytest.approx([0.3e-9, 0.45e-9, 0.6e-9, 0.9e-9])
    assert len(lengths) == 4 * 9 * 5


def test_release_without_a_pulse_width_is_refused(spec):
    work = FakeWork(spec)
    with pytest.raises(sequential.CharacteriseError, match="no pulse width of PRE_B at slew 1.5 ns"):
        sequential.release_table(work, "PRE_B", "recovery", [0.01, 0.1224745, 1.5], {0.01: 0.3, 0.1224745: 0.3})


def test_constraint_tables(spec):
    constraints = sequential.constraints_part(FakeWork(spec))
    kinds = sorted((item["pin"], item["type"]) for item in constraints)
    assert kinds == [("CLK", "min_pulse_width"), ("CLR_B", "min_pulse_width"), ("CLR_B", "recovery_rising"),
                     ("CLR_B", "removal_rising"), ("PRE_B", "min_pulse_width"), ("PRE_B", "recovery_rising"),
                     ("PRE_B", "removal_rising")]
    [clock] = [item for item in constraints if item["pin"] == "CLK"]
    assert "rise_constraint" in clock and "fall_constraint" in clock
    [recovery] = [item for item in constraints if item["type"] == "recovery_rising" and item["pin"] == "PRE_B"]
    assert np.array(recovery["rise_constraint"]).shape == (3, 3)


# Liberty of a flip-flop

def flip_flop_result(spec, parts=("arcs", "constraints")):
    figures = {"cell": spec.name, "corner": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 25.0},
               "area": spec.area, "drive": 1.0, "functions": spec.functions, "inputs": spec.inputs,
               "ff": dict(FF), "slews": cells.SLEWS_NS, "loads": spec.loads}
    out = []
    if "arcs" in parts:
        arcs = dict(figures, parts=["arcs"], transients=10, **sequential.arcs_part(FakeWork(spec)))
        arcs["leakage"] = [{"when": "!CLK&PRE_B&CLR_B&!Q&Q_N", "value": 0.5}]
        out.append(arcs)
    if "constraints" in parts:
        out.append(dict(figures, parts=["constraints"], transients=20,
                        constraints=sequential.constraints_part(FakeWork(spec))))
    return out


def test_liberty_of_a_flip_flop(spec, tmp_path):
    [merged] = liberty.merge(flip_flop_result(spec))
    assert merged["transients"] == 30
    path = tmp_path / "udmon_tt.lib"
    path.write_text(liberty.library("udmon", TT, [merged]))
    [cell] = liberty.read(path).find("cell", "udm_tffpc_1")
    [ff] = cell.find("ff")
    assert ff.names == ["IQ", "IQN"]
    assert ff.attributes["next_state"] == "IQN" and ff.attributes["clear_preset_var1"] == "H"
    [clock] = cell.find("pin", "CLK")
    assert clock.attributes["clock"] == "true"
    [width] = clock.find("timing")
    assert width.attributes["timing_type"] == "min_pulse_width"
    assert len(width.find("rise_constraint")) == 1 and len(width.find("fall_constraint")) == 1
    [preset] = cell.find("pin", "PRE_B")
    kinds = sorted(timing.attributes["timing_type"] for timing in preset.find("timing"))
    assert kinds == ["min_pulse_width", "recovery_rising", "removal_rising"]
    [q] = cell.find("pin", "Q")
    types = {timing.attributes["related_pin"]: timing for timing in q.find("timing")}
    assert types["CLK"].attributes["timing_type"] == "rising_edge"
    assert types["PRE_B"].attributes["timing_type"] == "preset"
    assert types["CLR_B"].find("cell_fall") and not types["CLR_B"].find("cell_rise")


def test_pulse_widths_carry_their_degradation(spec, tmp_path):
    path = tmp_path / "udmon_tt.lib"
    text = liberty.library("udmon", TT, liberty.merge(flip_flop_result(spec)))
    path.write_text(text)
    assert "    define (violation_delay_degrade_pct, timing, float);\n" in text
    [cell] = liberty.read(path).find("cell", "udm_tffpc_1")
    for pin in ("CLK", "PRE_B", "CLR_B"):
        [group] = cell.find("pin", pin)
        for timing in group.find("timing"):
            degrade = timing.attributes.get("violation_delay_degrade_pct")
            if timing.attributes["timing_type"] == "min_pulse_width":
                assert float(degrade) == sequential.DEGRADE_PCT
            else:
                assert degrade is None


def test_missing_part_is_refused(spec):
    with pytest.raises(liberty.LibertyError, match="part constraints is missing"):
        liberty.merge(flip_flop_result(spec, parts=("arcs",)))


def test_part_given_twice_is_refused(spec):
    parts = flip_flop_result(spec)
    with pytest.raises(liberty.LibertyError, match="part arcs is given twice"):
        liberty.merge(parts + parts[:1])


def test_ragged_constraint_is_refused(spec):
    [merged] = liberty.merge(flip_flop_result(spec))
    merged["constraints"][0]["rise_constraint"][1] = [0.1, 0.2]
    with pytest.raises(liberty.LibertyError, match="is not 3 by 3"):
        liberty.library("udmon", TT, [merged])


# a garbled ngspice line stops the job

VECTORS = ["time", "v(clk)", "v(pre_b)", "v(clr_b)", "v(q)", "v(q_n)", "i(vsup_vpwr)", "i(vsup_vpb)", "i(vin_clk)",
           "i(vin_pre_b)", "i(vin_clr_b)"]

FAKE_NGSPICE = """#!/bin/sh
while read -r line; do
    case "$line" in
    wrdata*)
        set -- $line
        printf '%s\\n' '{header}' '0 0 0 1.8 0 1.8 0 0 0 0 0' '1e-12 0 0 1.8 0 1.8 0 0 0 0 0' '2e-12 0 0 1.8 0 1.8 0 0 0 0' > "$2"
        ;;
    echo*)
        echo "${{line#echo }}"
        ;;
    quit)
        exit 0
        ;;
    esac
done
"""


@pytest.mark.parametrize("part, named", [("arcs", "own energy of the inputs, slew 0.1224745 ns"),
                                         ("constraints", "long high pulse of CLK from state 0, slew 0.01 ns")])
def test_garbled_line_stops_the_job(tmp_path, config, library, cases, model_root, part, named):
    folder = tmp_path / "bin"
    folder.mkdir()
    ngspice = folder / "ngspice"
    ngspice.write_text(FAKE_NGSPICE.format(header=" ".join(VECTORS)))
    ngspice.chmod(0o755)
    shutil.copy(cases / "udm_tffpc_1.spice", tmp_path / "extracted.spice")
    shutil.copy(cases / "udm_tffpc_1.lef", tmp_path / "macro.lef")
    out = tmp_path / "out" / "figures.json"
    command = [sys.executable, SCRIPT, "--config", str(config), "--library", str(library), "cell", "udm_tffpc_1",
               "--corner", "tt", "--part", part, "--points", "3:3", "--netlist", str(tmp_path / "extracted.spice"),
               "--lef", str(tmp_path / "macro.lef"), "--work", str(tmp_path / "run"), "--out", str(out)]
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")
    finished = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert finished.returncode == 1
    assert finished.stderr.startswith("characterise: ") and "Traceback" not in finished.stderr, finished.stderr
    assert "udm_tffpc_1 at tt" in finished.stderr
    assert named in finished.stderr
    assert "line 4: 10 fields, expected 11" in finished.stderr
    assert not out.exists()
