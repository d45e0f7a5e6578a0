import numpy as np
import pytest

import cells
import sequential
from circuit import CharacteriseError

TT = cells.Corner("tt", "tt", 1.8, 25.0)
SLEW = cells.SLEWS_NS[3]
SETTLED_NS = 0.2
OUTPUT_RAMP = 40e-12


@pytest.fixture
def spec(library, cases):
    return cells.load_cell(library, "udm_tffpc_1", cases / "udm_tffpc_1.spice", cases / "udm_tffpc_1.lef")


class StandIn:
    """Stands in for ngspice: the inputs follow their waves, and the outputs move once, by the
    delay in ns that law gives for the side and the width in ns, or stay where law gives None."""

    def __init__(self, spec, law, drop=()):
        self.spec, self.law, self.drop = spec, law, drop
        self.count = 0

    def run(self, trial):
        self.count += 1
        event = trial.events[0]
        width = float(trial.name.split(", ")[-1].split()[0])
        delay = self.law(event.q_before, width)
        t = np.linspace(0.0, trial.stop, 40001)
        columns = {f"v({pin.lower()})": np.interp(t, *zip(*points)) * TT.vdd for pin, points in trial.waves.items()}
        moved = np.zeros_like(t) if delay is None else np.clip(
            (t - event.middle - delay * 1e-9) / OUTPUT_RAMP + 0.5, 0.0, 1.0)
        for output in self.spec.outputs:
            before = cells.output_level(self.spec, output, event.q_before)
            after = cells.output_level(self.spec, output, event.q_after)
            columns[f"v({output.lower()})"] = (before + (after - before) * moved) * TT.vdd
        return t, {name: wave for name, wave in columns.items() if name not in self.drop}

    def where(self, trial):
        return f"{self.spec.name} at {TT.name}, {trial.name}"


def characteriser(spec, law, drop=()):
    return sequential.Characteriser(spec, TT, StandIn(spec, law, drop))


# the degradation limit

@pytest.mark.parametrize("pin, high", [("CLK", True), ("CLK", False), ("PRE_B", False)])
@pytest.mark.parametrize("share, passes", [(1.039, True), (1.041, False)])
def test_degradation_limit(spec, pin, high, share, passes):
    assert sequential.DEGRADE_PCT == 4
    work = characteriser(spec, lambda side, width: SETTLED_NS if width > 1 else SETTLED_NS * share)
    settled = work.settled_delays(pin, high, 0, SLEW)
    assert settled == pytest.approx({"Q": SETTLED_NS, "Q_N": SETTLED_NS}, abs=1e-9)
    assert work.judge(work.width_trial(pin, high, 0, SLEW, 0.4e-9), settled) is passes


def test_outputs_short_of_their_rails_fail(spec):
    work = characteriser(spec, lambda side, width: SETTLED_NS if width > 1 else None)
    settled = work.settled_delays("CLK", False, 1, SLEW)
    assert work.judge(work.width_trial("CLK", False, 1, SLEW, 0.4e-9), settled) is False


# the widest side

@pytest.mark.parametrize("edges", [(0.4, 0.7), (0.7, 0.4)])
def test_widest_side_is_reported(spec, edges):
    def law(side, width):
        if width < edges[side] / 2:
            return None
        return SETTLED_NS if width >= edges[side] else 2 * SETTLED_NS

    work = characteriser(spec, law)
    values, states, steps = sequential.pulse_width(work, "CLK", False, [SLEW])
    wide = max(edges)
    assert wide <= values[0] <= wide * (1 + sequential.RELATIVE_RESOLUTION)
    assert states == [edges.index(wide)]
    assert steps == work.runner.count


# trials that cannot be judged

def test_output_that_never_crosses_half(spec):
    # the outputs stand at their new levels before the pulse, so the trial has no crossing to time
    work = characteriser(spec, lambda side, width: SETTLED_NS if width > 1 else -20.0)
    settled = work.settled_delays("CLK", True, 0, SLEW)
    with pytest.raises(CharacteriseError, match=r"high pulse of CLK from state 0, slew 0\.1224745 ns, 0\.4 ns: "
                                                r"Q no rise"):
        work.judge(work.width_trial("CLK", True, 0, SLEW, 0.4e-9), settled)


def test_long_pulse_that_does_not_toggle(spec):
    work = characteriser(spec, lambda side, width: None)
    with pytest.raises(CharacteriseError, match="long low pulse of PRE_B with CLK=1, .*do not reach their new levels"):
        work.settled_delays("PRE_B", False, 1, SLEW)


def test_missing_wave(spec):
    work = characteriser(spec, lambda side, width: SETTLED_NS, drop=("v(clk)",))
    with pytest.raises(CharacteriseError, match=r"long low pulse of CLK from state 0, .*: no wave 'v\(clk\)'"):
        work.settled_delays("CLK", False, 0, SLEW)


class GarbledSession:
    def __init__(self, folder):
        self.folder = folder

    def run(self, commands):
        [command] = [command for command in commands if command.startswith("wrdata ")]
        _, name, *vectors = command.split()
        (self.folder / name).write_text(" ".join(["time", *vectors]) + "\n0" + " 0" * (len(vectors) - 1) + " -\n")


def test_garbled_wave(spec, tmp_path):
    runner = sequential.Runner(spec, TT, tmp_path, GarbledSession(tmp_path))
    work = sequential.Characteriser(spec, TT, runner)
    with pytest.raises(CharacteriseError, match="long high pulse of CLK from state 1, .*a value is not a number"):
        work.settled_delays("CLK", True, 1, SLEW)


# the clock's two widths

@pytest.mark.parametrize("limit, wide", [(sequential.HIGH_DEGRADE_PCT, True), (sequential.DEGRADE_PCT, False)])
def test_high_clock_pulse_is_judged_at_its_own_limit(spec, limit, wide):
    # a delay 3 % long below 0.5 ns fails only the high pulse's own, tighter limit; below 0.1 ns the
    # flip-flop does not toggle
    assert sequential.HIGH_DEGRADE_PCT == 2
    work = characteriser(spec, lambda side, width: None if width < 0.1 else SETTLED_NS * (1.03 if width < 0.5 else 1.0))
    values, _, _ = sequential.pulse_width(work, "CLK", True, [SLEW], limit=limit)
    assert (values[0] >= 0.5) is wide


@pytest.mark.parametrize("side", [0, 1])
def test_low_clock_pulse_stands_between_high_phases(spec, side):
    work = characteriser(spec, lambda side, width: SETTLED_NS)
    trial = work.width_trial("CLK", False, side, SLEW, 0.7e-9, 0.45e-9)
    clock = trial.waves["CLK"]
    ramp = sequential.ramp_of(SLEW)
    middles = [(clock[k][0] + clock[k + 1][0]) / 2 for k in range(1, len(clock) - 1, 2)]
    assert [clock[k + 1][1] for k in range(1, len(clock) - 1, 2)] == [1.0, 0.0, 1.0, 0.0]
    assert np.diff(middles) == pytest.approx([0.45e-9, 0.7e-9, 0.45e-9])
    timed = trial.events[0]
    assert timed.rising and timed.q_before == side and trial.q_end == 1 - side
    assert timed.middle == pytest.approx(middles[2], abs=1e-15)
    assert clock[1][0] - clock[0][0] > 0 and clock[2][0] - clock[1][0] == pytest.approx(ramp)


def test_low_clock_pulse_needs_the_high_width_of_its_slew(spec):
    work = characteriser(spec, lambda side, width: SETTLED_NS)
    with pytest.raises(CharacteriseError, match="no high pulse width at slew"):
        sequential.pulse_width(work, "CLK", False, [SLEW], high_widths={cells.SLEWS_NS[0]: 0.4})


@pytest.mark.parametrize("width, high_width", [(0.7e-9, 0.05e-9), (0.05e-9, 0.45e-9), (0.05e-9, 0.03e-9)])
def test_clock_phases_shorter_than_the_ramp_are_triangles(spec, width, high_width):
    work = characteriser(spec, lambda side, width: SETTLED_NS)
    trial = work.width_trial("CLK", False, 0, SLEW, width, high_width)
    times, levels = zip(*trial.waves["CLK"])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(0.0 <= level <= 1.0 for level in levels)
    t = np.linspace(times[1], times[-1], 200001)
    wave = np.interp(t, times, levels)
    middles = t[np.nonzero(np.diff(np.sign(wave - 0.5)))[0]]
    assert np.diff(middles) == pytest.approx([high_width, width, high_width], abs=2e-14)
    assert trial.events[0].middle == pytest.approx(middles[2], abs=2e-14)


def test_clock_phase_as_long_as_its_ramp_has_no_flat(spec):
    work = characteriser(spec, lambda side, width: SETTLED_NS)
    ramp = sequential.ramp_of(SLEW)
    clock = work.width_trial("CLK", False, 0, SLEW, ramp, 0.45e-9).waves["CLK"]
    times = [point[0] for point in clock]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
