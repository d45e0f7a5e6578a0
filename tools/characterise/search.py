from dataclasses import dataclass, field


class SearchError(RuntimeError):
    pass


@dataclass
class Edge:
    """The last failing and the first passing value of a search, with every trial in order."""
    failing: float
    passing: float
    trials: list = field(default_factory=list)

    @property
    def steps(self):
        return len(self.trials)

    def verify(self, absolute, relative):
        """The trials prove the edge: a fail at the failing end, a pass at the passing end, no
        wider apart than the resolution, and no pass below or fail above them."""
        results = dict(self.trials)
        if results.get(self.failing) is not False or results.get(self.passing) is not True:
            raise SearchError(f"no trial fails at {self.failing:.6g} and passes at {self.passing:.6g}")
        if self.passing - self.failing > resolution(self.passing, absolute, relative):
            raise SearchError(f"the edge lies anywhere from {self.failing:.6g} to {self.passing:.6g}, "
                              "wider than the resolution")
        for value, passed in self.trials:
            if passed and value < self.failing or not passed and value > self.passing:
                raise SearchError(f"the trial at {value:.6g} {'passes' if passed else 'fails'}, so the trial "
                                  f"does not change once between {self.failing:.6g} and {self.passing:.6g}")


def resolution(value, absolute, relative):
    return max(absolute, relative * abs(value))


def edge(passes, guess, width, lowest, highest, absolute, relative, most_steps, failed=None):
    """Least value that passes, for a trial that fails below some edge and passes above it.

    The search tries guess + width and guess - width, doubles the width until the two ends fail
    and pass, and then halves the bracket until it is no wider than the resolution at its
    passing end. Every call of passes is one trial, and more than most_steps of them is an error,
    as is an end that never fails or never passes between lowest and highest. A value that has
    already failed (failed) counts as the first trial, and the search then widens upwards from it
    alone."""
    trials = [] if failed is None else [(failed, False)]

    def trial(value):
        if len(trials) >= most_steps:
            raise SearchError(f"no edge within {most_steps} trials (last bracket {bracket()})")
        result = bool(passes(value))
        trials.append((value, result))
        return result

    def bracket():
        failing = [value for value, result in trials if not result]
        passing = [value for value, result in trials if result]
        low = f"{max(failing):.6g}" if failing else "none"
        high = f"{min(passing):.6g}" if passing else "none"
        return f"fails at {low}, passes at {high}"

    if not lowest <= guess <= highest or width <= 0:
        raise SearchError(f"guess {guess:.6g} and width {width:.6g} do not lie within {lowest:.6g} to {highest:.6g}")

    failing = failed
    if failed is not None:
        guess = failed
    high = min(guess + width, highest)
    step = width
    while not trial(high):
        failing = high
        if high >= highest:
            raise SearchError(f"never passes up to {highest:.6g} ({bracket()})")
        step *= 2
        high = min(high + step, highest)

    low = failing
    if low is None:
        low = max(guess - width, lowest)
        step = width
        while trial(low):
            high = low
            if low <= lowest:
                raise SearchError(f"never fails down to {lowest:.6g} ({bracket()})")
            step *= 2
            low = max(low - step, lowest)

    while high - low > resolution(high, absolute, relative):
        middle = (low + high) / 2
        if trial(middle):
            high = middle
        else:
            low = middle
    found = Edge(low, high, trials)
    found.verify(absolute, relative)
    return found


def at_least(passes, value, width, highest, absolute, relative, most_steps):
    """value itself where a trial there passes, or else the least value above it that passes, found
    as by edge() with value as the failing end. The result's failing end is None where value passed."""
    if passes(value):
        return Edge(None, value, [(value, True)])
    return edge(passes, value, width, value, highest, absolute, relative, most_steps, failed=value)
