import pytest

import search

ABSOLUTE = 0.5e-12
RELATIVE = 0.1
MOST = 24


def find(edge_at, guess=0.0, width=0.2e-9, lowest=-3e-9, highest=3e-9):
    return search.edge(lambda value: value >= edge_at, guess, width, lowest, highest, ABSOLUTE, RELATIVE, MOST)


# a known edge

@pytest.mark.parametrize("edge_at", [123.4e-12, -87.6e-12, 2.2e-12, 1.9e-9, -2.7e-9])
def test_edge_found_within_the_bound(edge_at):
    found = find(edge_at)
    assert found.failing < edge_at <= found.passing
    assert found.passing - found.failing <= search.resolution(found.passing, ABSOLUTE, RELATIVE)
    assert found.steps <= MOST


def test_guess_near_the_edge_takes_fewer_trials():
    far = find(150e-12)
    near = find(150e-12, guess=140e-12, width=50e-12)
    assert near.steps < far.steps


def test_every_trial_counts():
    calls = []

    def passes(value):
        calls.append(value)
        return value >= 40e-12

    found = search.edge(passes, 0.0, 0.1e-9, -1e-9, 1e-9, ABSOLUTE, RELATIVE, MOST)
    assert found.steps == len(calls)
    assert [value for value, _ in found.trials] == calls


# limits

def test_never_passes():
    with pytest.raises(search.SearchError, match="never passes up to 3e-09"):
        find(4e-9)


def test_never_fails():
    with pytest.raises(search.SearchError, match="never fails down to -3e-09"):
        find(-4e-9)


def test_step_bound():
    with pytest.raises(search.SearchError, match="no edge within 6 trials"):
        search.edge(lambda value: value >= 1e-12, 1e-9, 0.5e-9, -3e-9, 3e-9, ABSOLUTE, RELATIVE, 6)


def test_guess_outside_the_bounds():
    with pytest.raises(search.SearchError, match="do not lie within"):
        find(0.0, guess=5e-9)


# proof of the edge

def test_one_step_past_the_edge_is_caught():
    found = find(123.4e-12)
    step = search.resolution(found.passing, ABSOLUTE, RELATIVE)
    late = search.Edge(found.failing, found.passing + step, found.trials + [(found.passing + step, True)])
    with pytest.raises(search.SearchError, match="wider than the resolution"):
        late.verify(ABSOLUTE, RELATIVE)


def test_edge_without_its_failing_trial_is_caught():
    found = find(123.4e-12)
    trials = [(value, result) for value, result in found.trials if value != found.failing]
    with pytest.raises(search.SearchError, match="no trial fails"):
        search.Edge(found.failing, found.passing, trials).verify(ABSOLUTE, RELATIVE)


def test_trial_that_flips_twice_is_caught():
    found = find(123.4e-12)
    trials = found.trials + [(found.passing + 1e-9, False)]
    with pytest.raises(search.SearchError, match="does not change once"):
        search.Edge(found.failing, found.passing, trials).verify(ABSOLUTE, RELATIVE)


def test_resolution_is_relative_above_its_floor():
    assert search.resolution(1e-9, ABSOLUTE, RELATIVE) == pytest.approx(1e-10)
    assert search.resolution(-1e-9, ABSOLUTE, RELATIVE) == pytest.approx(1e-10)
    assert search.resolution(1e-12, ABSOLUTE, RELATIVE) == ABSOLUTE


# a value to hold, searched upwards where it fails

def test_value_that_passes_takes_one_trial():
    found = search.at_least(lambda value: value >= 40e-12, 40e-12, 50e-12, 3e-9, ABSOLUTE, RELATIVE, MOST)
    assert found.passing == 40e-12 and found.failing is None
    assert found.steps == 1


def test_value_just_short_of_the_edge_is_raised_past_it():
    calls = []

    def passes(value):
        calls.append(value)
        return value >= 40e-12

    found = search.at_least(passes, 39.9e-12, 50e-12, 3e-9, ABSOLUTE, RELATIVE, MOST)
    assert found.failing < 40e-12 <= found.passing
    assert found.failing >= 39.9e-12
    assert found.steps == len(calls) and calls[0] == 39.9e-12


def test_value_that_never_passes():
    with pytest.raises(search.SearchError, match="never passes up to 3e-09"):
        search.at_least(lambda value: value >= 4e-9, 0.0, 50e-12, 3e-9, ABSOLUTE, RELATIVE, MOST)


def test_failed_value_counts_against_the_step_bound():
    with pytest.raises(search.SearchError, match="no edge within 2 trials"):
        search.at_least(lambda value: value >= 1e-9, 0.0, 50e-12, 3e-9, ABSOLUTE, RELATIVE, 2)
