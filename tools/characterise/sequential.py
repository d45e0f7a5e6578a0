import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import cells
import search
import tables
import waveform
from circuit import START, SETTLED_SHARE, LEAKAGE_GMIN, CharacteriseError, circuit, identity, number
from session import Session

# a flip-flop's output settles within its own delay plus five time constants of this resistance
UNIT_RESISTANCE = 30e3
INTRINSIC = 2.5e-9
QUIET = INTRINSIC
# the stack nodes of a held state charge in weak inversion, with a current that falls as 1/t and is
# still some nA after a few ns, so each state is held for a millisecond in long time steps
LEAKAGE_HOLD = 1e-3
LEAKAGE_STEP = 1e-5
QUIET_READ = 1e-12
PARTS = ("arcs", "constraints")
MOST_STEP = 20e-12
FAST_SLEW_NS = cells.SLEWS_NS[0]

# constraints: 3 slews of the grid, a pass is every output within 10 % of its rail at the end
CONSTRAINT_SLEWS = (0, 3, 6)
CONSTRAINT_LOAD = cells.CAPACITANCE_POINT[1]
LEVEL_SHARE = 0.1
# a pulse also passes only while every output's delay is at most this much longer than after a
# long pulse, which is 1 % inside the limit of 5 % so that the limit holds between the table's slews
DEGRADE_PCT = 4
# the clock's high pulse alone may push a delay out by half as much, because the low pulse is judged
# in the fastest clock that both widths allow, whose delays carry the push-out of both
HIGH_DEGRADE_PCT = DEGRADE_PCT / 2
LONG_PULSE = 5e-9
# a recovery or removal holds after each of these histories of the pin: asserted from the operating point
# on, and asserted from the other state for the min_pulse_width times each factor and for a long pulse,
# because the master settles only some time after the outputs, and the table takes the worst
PULSE_FACTORS = (1, 1.5, 2, 3)
SETTLED = "settled"
LONG = "long"
RELEASE_STEP = 50e-12
ABSOLUTE_RESOLUTION = 0.5e-12
RELATIVE_RESOLUTION = 0.1
MOST_STEPS = 24

# every source is a piecewise-linear wave of this many points, so that alter keeps its length
WAVE_POINTS = 16
SUPPLY_CURRENTS = ("i(vsup_vpwr)", "i(vsup_vpb)")


@dataclass
class Event:
    pin: str
    rising: bool
    begin: float
    middle: float
    end: float  # start of the next event's ramp, or the stop time
    q_before: int
    q_after: int


@dataclass
class Trial:
    """One transient: the waves of the input pins, the loads and the events in order."""
    name: str
    waves: dict
    loads: dict
    stop: float
    step: float
    events: list = field(default_factory=list)
    q_end: int = 0


def ramp_of(slew_ns):
    return slew_ns * 1e-9 / 0.6


def settle_time(spec, load_pf):
    return INTRINSIC + 5 * UNIT_RESISTANCE * load_pf * 1e-12 / spec.drive


def step_of(spec, load_pf, step_scale):
    """Largest time step: a tenth of the output's time constant, and no less than MOST_STEP.
    ngspice places a time point at every corner of the input waves and shortens its step on every
    edge by itself, so the cap only bounds the quiet stretches."""
    constant = UNIT_RESISTANCE * load_pf * 1e-12 / spec.drive
    return max(MOST_STEP, constant / 10) / step_scale


class Timeline:
    """Input edges placed one after another, each after the outputs have settled from the last."""

    def __init__(self, spec, levels, q, load_pf):
        self.spec = spec
        self.levels = dict(levels)
        self.points = {pin: [(0.0, float(level))] for pin, level in levels.items()}
        self.q = spec.ff.settle(q, self.levels)
        self.now = START
        self.load = load_pf
        self.events = []

    def edge(self, pin, slew_ns, switching=None, settle=None):
        ramp = ramp_of(slew_ns)
        rising = not self.levels[pin]
        self.levels[pin] = int(rising)
        before = self.q
        if pin == self.spec.ff.clock:
            after = self.spec.ff.next(before) if rising else before
            after = self.spec.ff.settle(after, self.levels)
        else:
            after = self.spec.ff.settle(before, self.levels)
        if switching is not None and (after != before) != switching:
            raise cells.SetupError(f"{self.spec.name}: {pin} {'rising' if rising else 'falling'} "
                                   f"{'does not switch' if switching else 'switches'} the outputs here")
        if settle is None:
            settle = settle_time(self.spec, self.load) if after != before else QUIET
        begin = self.now
        self.points[pin] += [(begin, float(not rising)), (begin + ramp, float(rising))]
        self.now = begin + ramp + settle
        if self.events:
            self.events[-1].end = begin
        self.events.append(Event(pin, rising, begin, begin + ramp / 2, 0.0, before, after))
        self.q = after
        return self.events[-1]

    def trial(self, name, step_scale):
        stop = self.now
        if self.events:
            self.events[-1].end = stop
        loads = {output: self.load for output in self.spec.outputs}
        return Trial(name, self.points, loads, stop, step_of(self.spec, self.load, step_scale), self.events, self.q)


def wave_text(points, stop, vdd):
    if len(points) > WAVE_POINTS:
        raise CharacteriseError(f"a wave of {len(points)} points, more than {WAVE_POINTS}")
    times = [round(t * 1e15) * 1e-15 for t, _ in points]
    if any(b <= a for a, b in zip(times, times[1:])):
        raise CharacteriseError(f"wave times do not increase: {times}")
    values = [v * vdd for _, v in points]
    last = max(times[-1], stop)
    while len(times) < WAVE_POINTS:
        last += 1e-9
        times.append(last)
        values.append(values[-1])
    return " ".join(f"{number(t)} {number(v)}" for t, v in zip(times, values))


def deck(spec, corner, netlist):
    source = f"pwl({wave_text([(0.0, 0.0)], 1e-9, corner.vdd)})"
    lines = circuit(spec, corner, netlist, source, ", driven trial by trial")
    lines += [".end", ""]
    return "\n".join(lines)


def vectors(spec):
    return ([f"v({pin.lower()})" for pin in spec.inputs] + [f"v({output.lower()})" for output in spec.outputs]
            + list(SUPPLY_CURRENTS) + [f"i(vin_{pin.lower()})" for pin in spec.inputs])


class Runner:
    """Runs trials in one ngspice session and reads their waves."""

    def __init__(self, spec, corner, folder, session):
        self.spec = spec
        self.corner = corner
        self.folder = Path(folder)
        self.session = session
        self.count = 0

    def run(self, trial):
        self.count += 1
        path = self.folder / f"t{self.count:05d}.txt"
        vdd = self.corner.vdd
        commands = [f"alter @vin_{pin.lower()}[pwl] = [ {wave_text(points, trial.stop, vdd)} ]"
                    for pin, points in trial.waves.items()]
        commands += [f"alter cload_{output.lower()} = {number(load * 1e-12)}" for output, load in trial.loads.items()]
        commands += [f"tran {number(trial.step)} {number(trial.stop)} 0 {number(trial.step)}",
                     f"wrdata {path.name} " + " ".join(vectors(self.spec)), "destroy all"]
        try:
            self.session.run(commands)
            names = vectors(self.spec)
            t, columns = waveform.read(path, names)
        except (CharacteriseError, waveform.MeasureError) as error:
            raise CharacteriseError(f"{self.where(trial)}: {error}") from None
        path.unlink()
        return t, columns

    def where(self, trial):
        return f"{self.spec.name} at {self.corner.name}, {trial.name}"


def supplies_energy(t, columns, begin, end, vdd):
    """Energy drawn from the supplies over a window, less their leakage over it, in J. The
    leakage is read a picosecond before the window and before its end, because the next input
    ramp starts exactly at the end and the current already moves there."""
    drawn = 0.0
    static = 0.0
    for name in SUPPLY_CURRENTS:
        current = columns[name]
        drawn += vdd * -waveform.integral(t, current, begin, end)
        static += vdd * -(np.interp(begin - QUIET_READ, t, current) + np.interp(end - QUIET_READ, t, current)) / 2
    return drawn - static * (end - begin)


def input_charge(t, columns, pin, event):
    charge = -waveform.integral(t, columns[f"i(vin_{pin.lower()})"], event.begin, event.end)
    return charge if event.rising else -charge


def last_crossing(t, value, level, direction, after, before):
    """Last pass of a level in one direction within a window, so that an output that crosses
    and turns back is timed by its final move."""
    found = waveform.crossing(t, value, level, direction, after, before)
    while True:
        try:
            found = waveform.crossing(t, value, level, direction, np.nextafter(found, np.inf), before)
        except waveform.MeasureError:
            return found


def longest(slew_ns):
    return LONG_PULSE + 2 * ramp_of(slew_ns)


def pulse_points(begin, width, ramp, high):
    """A pulse from begin of the given width between its 50 % crossings, high or low; a pulse narrower
    than its ramp is a triangle with the same slopes. Its 50 % crossings are at begin + ramp / 2 and
    width after that."""
    base = float(not high)
    if width >= ramp:
        return [(begin, base), (begin + ramp, 1 - base), (begin + width, 1 - base), (begin + width + ramp, base)]
    rise = (width + ramp) / 2
    peak = rise / ramp
    return [(begin, base), (begin + rise, peak if high else 1 - peak), (begin + 2 * rise, base)]


def check_settled(spec, corner, t, columns, event, share=SETTLED_SHARE):
    for output in spec.outputs:
        level = cells.output_level(spec, output, event.q_after) * corner.vdd
        waveform.settled(t, columns[f"v({output.lower()})"], level, share * corner.vdd, event.end)


def output_edges(spec, corner, t, columns, event):
    """Delay and slew of every output that the event switches, by output and edge."""
    vdd = corner.vdd
    pin = columns[f"v({event.pin.lower()})"]
    middle = waveform.crossing(t, pin, 0.5 * vdd, "rise" if event.rising else "fall", event.begin, event.end)
    out = {}
    for output in spec.outputs:
        before = cells.output_level(spec, output, event.q_before)
        after = cells.output_level(spec, output, event.q_after)
        if before == after:
            continue
        direction = "rise" if after else "fall"
        low, half, high = waveform.edge(t, columns[f"v({output.lower()})"], vdd, direction, event.begin, event.end)
        out[output] = (direction, (half - middle) * 1e9, abs(high - low) * 1e9)
    return out


def event_energy(spec, corner, t, columns, event, load_pf, own_pj=0.0):
    """Internal energy of an event in pJ, less the loads that it charges and the input pin's own
    energy, shared equally by the outputs that switch."""
    vdd = corner.vdd
    energy = supplies_energy(t, columns, event.begin, event.end, vdd) * 1e12 - own_pj
    switching = 0
    for output in spec.outputs:
        before = cells.output_level(spec, output, event.q_before)
        after = cells.output_level(spec, output, event.q_after)
        if after != before:
            switching += 1
            if after:
                energy -= load_pf * 1e-12 * vdd ** 2 * 1e12
    return energy / max(switching, 1)


class Characteriser:
    def __init__(self, spec, corner, runner, step_scale=1.0):
        self.spec = spec
        self.ff = spec.ff
        self.corner = corner
        self.runner = runner
        self.step_scale = step_scale
        self.others = [pin for pin in spec.inputs if pin not in (self.ff.clock, self.ff.clear, self.ff.preset)]
        if self.others:
            raise cells.SetupError(f"{spec.name}: inputs {', '.join(self.others)} are not the clock, clear or preset; "
                                   "the characteriser takes toggling flip-flops only")

    def idle(self, clock=0):
        """Levels with clear and preset released."""
        return {self.ff.clock: clock, self.ff.clear: 1 - self.ff.clear_active,
                self.ff.preset: 1 - self.ff.preset_active}

    def start(self, q, clock=0, load_pf=None, hold=None):
        """A timeline whose state q is set by clear or preset at the operating point; the pin is
        released at once unless hold names it."""
        levels = self.idle(clock)
        pin, active = (self.ff.preset, self.ff.preset_active) if q else (self.ff.clear, self.ff.clear_active)
        levels[pin] = active
        line = Timeline(self.spec, levels, 0, self.spec.loads[0] if load_pf is None else load_pf)
        if hold != pin:
            line.edge(pin, FAST_SLEW_NS, switching=False)
        return line

    def released(self, pin):
        return 1 - {self.ff.clear: self.ff.clear_active, self.ff.preset: self.ff.preset_active}[pin]

    # clock to output

    def clock_point(self, i, j, own_rise):
        slew = cells.SLEWS_NS[i]
        load = self.spec.loads[j]
        line = self.start(0, load_pf=load)
        events = [line.edge(self.ff.clock, slew, switching=True), line.edge(self.ff.clock, slew, switching=False),
                  line.edge(self.ff.clock, slew, switching=True), line.edge(self.ff.clock, slew, switching=False)]
        trial = line.trial(f"{self.ff.clock} to the outputs, slew {slew} ns, load {load} pF", self.step_scale)
        t, columns = self.runner.run(trial)
        out = {"edges": {}, "fall_energy": [], "capacitance": {"rise": [], "fall": []}}
        try:
            for event in trial.events:
                check_settled(self.spec, self.corner, t, columns, event)
            for event in events:
                if event.q_before != event.q_after:
                    energy = event_energy(self.spec, self.corner, t, columns, event, load, own_rise)
                    for output, (direction, delay, transition) in output_edges(self.spec, self.corner, t, columns,
                                                                               event).items():
                        out["edges"][(output, direction)] = (delay, transition, energy)
                else:
                    out["fall_energy"].append(supplies_energy(t, columns, event.begin, event.end,
                                                              self.corner.vdd) * 1e12)
                kind = "rise" if event.rising else "fall"
                out["capacitance"][kind].append(input_charge(t, columns, self.ff.clock, event) / self.corner.vdd * 1e12)
        except waveform.MeasureError as error:
            raise CharacteriseError(f"{self.runner.where(trial)}: {error}") from None
        return out

    # pins' own energy, with no output change

    def pin_point(self, i):
        slew = cells.SLEWS_NS[i]
        line = self.start(1, hold=self.ff.preset)
        clock = [line.edge(self.ff.clock, slew, switching=False), line.edge(self.ff.clock, slew, switching=False)]
        clear = [line.edge(self.ff.clear, slew, switching=False), line.edge(self.ff.clear, slew, switching=False)]
        preset = [line.edge(self.ff.preset, slew, switching=False), line.edge(self.ff.preset, slew, switching=False),
                  line.edge(self.ff.preset, slew, switching=False)]
        trial = line.trial(f"own energy of the inputs, slew {slew} ns", self.step_scale)
        t, columns = self.runner.run(trial)
        out = {}
        try:
            for event in trial.events:
                check_settled(self.spec, self.corner, t, columns, event)
            for pin, events in ((self.ff.clock, clock), (self.ff.clear, clear), (self.ff.preset, preset[1:])):
                for event in events:
                    kind = "rise" if event.rising else "fall"
                    out[(pin, kind)] = {
                        "energy": supplies_energy(t, columns, event.begin, event.end, self.corner.vdd) * 1e12,
                        "capacitance": input_charge(t, columns, pin, event) / self.corner.vdd * 1e12}
        except waveform.MeasureError as error:
            raise CharacteriseError(f"{self.runner.where(trial)}: {error}") from None
        return out

    # clear and preset to the outputs

    def async_point(self, clock, held, i, j, own):
        """held = False: preset asserted and released, then clear, with the other pin released.
        held = True: the clear is held asserted while the preset is asserted and released."""
        slew = cells.SLEWS_NS[i]
        load = self.spec.loads[j]
        ff = self.ff
        if held:
            line = self.start(0, clock=clock, load_pf=load, hold=ff.clear)
            events = [line.edge(ff.preset, slew), line.edge(ff.preset, slew)]
        else:
            line = self.start(0, clock=clock, load_pf=load)
            events = [line.edge(ff.preset, slew), line.edge(ff.preset, slew),
                      line.edge(ff.clear, slew), line.edge(ff.clear, slew)]
        side = f"{ff.clock}={clock}" + (f", {ff.clear} asserted" if held else "")
        trial = line.trial(f"{ff.preset} and {ff.clear} to the outputs with {side}, slew {slew} ns, load {load} pF",
                           self.step_scale)
        t, columns = self.runner.run(trial)
        out = []
        try:
            for event in trial.events:
                check_settled(self.spec, self.corner, t, columns, event)
            for event in events:
                if event.q_before == event.q_after:
                    continue
                kind = "rise" if event.rising else "fall"
                energy = event_energy(self.spec, self.corner, t, columns, event, load, own[(event.pin, kind)])
                capacitance = input_charge(t, columns, event.pin, event) / self.corner.vdd * 1e12
                for output, (direction, delay, transition) in output_edges(self.spec, self.corner, t, columns,
                                                                           event).items():
                    out.append({"pin": event.pin, "output": output, "edge": direction, "delay": delay,
                                "transition": transition, "energy": energy, "pin_edge": kind,
                                "capacitance": capacitance})
        except waveform.MeasureError as error:
            raise CharacteriseError(f"{self.runner.where(trial)}: {error}") from None
        return out

    # constraints

    def judge(self, trial, settled=None, limit=DEGRADE_PCT):
        """Every output ends within LEVEL_SHARE of its rail and, given the settled delays, no
        output's delay exceeds its settled delay by more than limit, in %."""
        t, columns = self.runner.run(trial)
        if not self.reached(trial, t, columns):
            return False
        if settled is None:
            return True
        delays = self.pulse_delays(trial, t, columns)
        return all(delays[output] <= settled[output] * (1 + limit / 100) for output in delays)

    def reached(self, trial, t, columns):
        try:
            for output in self.spec.outputs:
                level = cells.output_level(self.spec, output, trial.q_end) * self.corner.vdd
                reached = float(np.interp(trial.stop, t, columns[f"v({output.lower()})"]))
                if abs(reached - level) > LEVEL_SHARE * self.corner.vdd:
                    return False
        except KeyError as error:
            raise CharacteriseError(f"{self.runner.where(trial)}: no wave {error}") from None
        return True

    def pulse_delays(self, trial, t, columns):
        """Delay in ns from the timed edge of a pulse to the last half-supply crossing of every
        output that moves."""
        if len(trial.events) != 1:
            raise CharacteriseError(f"{self.runner.where(trial)}: no timed edge")
        event = trial.events[0]
        half = 0.5 * self.corner.vdd
        out = {}
        signal = event.pin
        try:
            middle = waveform.crossing(t, columns[f"v({signal.lower()})"], half, "rise" if event.rising else "fall",
                                       event.begin, event.end)
            for output in self.spec.outputs:
                before = cells.output_level(self.spec, output, event.q_before)
                after = cells.output_level(self.spec, output, event.q_after)
                if before == after:
                    continue
                signal = output
                found = last_crossing(t, columns[f"v({output.lower()})"], half, "rise" if after else "fall",
                                      event.begin, event.end)
                out[output] = (found - middle) * 1e9
        except KeyError as error:
            raise CharacteriseError(f"{self.runner.where(trial)}: no wave {error}") from None
        except waveform.MeasureError as error:
            raise CharacteriseError(f"{self.runner.where(trial)}: {signal} {error}") from None
        return out

    def settled_delays(self, pin, high, side, slew):
        """Delays of a long pulse, the reference of the pulse width's search."""
        trial = self.width_trial(pin, high, side, slew, longest(slew))
        trial.name = "long " + trial.name
        t, columns = self.runner.run(trial)
        if not self.reached(trial, t, columns):
            raise CharacteriseError(f"{self.runner.where(trial)}: the outputs do not reach their new levels")
        delays = self.pulse_delays(trial, t, columns)
        if not delays or min(delays.values()) <= 0:
            raise CharacteriseError(f"{self.runner.where(trial)}: no positive delay to judge a pulse against "
                                    f"({', '.join(f'{output} {delay:.4g} ns' for output, delay in delays.items())})")
        return delays

    def recovery_trial(self, pin, kind, clock_slew, pin_slew, offset, length=None):
        """The pin is released offset before the rising clock (recovery) or offset after it (removal),
        the clock's and the pin's 50 % crossings apart. With no length the pin is asserted from the
        operating point on; with a length it is asserted for that time (50 % to 50 %, a triangle where
        narrower than its ramp) from the other state, which the other pin set and released. The
        expected end state is the one that a settled release gives."""
        ff = self.ff
        clock_ramp, pin_ramp = ramp_of(clock_slew), ramp_of(pin_slew)
        q = 1 if pin == ff.preset else 0
        load = self.spec.loads[CONSTRAINT_LOAD]
        lead = offset if kind == "recovery" else -offset
        high = bool(self.released(pin))
        if length is None:
            levels = self.idle()
            levels[pin] = 1 - self.released(pin)
            points = {name: [(0.0, float(level))] for name, level in levels.items()}
            release_at = START + max(pin_ramp / 2, clock_ramp / 2 - lead)
            points[pin] += [(release_at - pin_ramp / 2, float(not high)), (release_at + pin_ramp / 2, float(high))]
            history = "asserted from the operating point"
        else:
            line = self.start(1 - q, load_pf=load)
            points = {name: list(wave) for name, wave in line.points.items()}
            begin = line.now + max(0.0, clock_ramp / 2 - lead - pin_ramp / 2 - length)
            points[pin] += pulse_points(begin, length, pin_ramp, not high)
            release_at = begin + pin_ramp / 2 + length
            history = f"asserted for {length * 1e9:.6g} ns from state {1 - q}"
        clock_at = release_at + lead
        points[ff.clock] += [(clock_at - clock_ramp / 2, 0.0), (clock_at + clock_ramp / 2, 1.0)]
        stop = max(clock_at + clock_ramp, release_at + pin_ramp) + settle_time(self.spec, load)
        q_end = ff.next(q) if kind == "recovery" else q
        name = (f"{kind} of {pin} against rising {ff.clock}, {ff.clock} slew {clock_slew} ns, {pin} slew "
                f"{pin_slew} ns, {history}, {offset * 1e9:.6g} ns")
        trial = Trial(name, points, {output: load for output in self.spec.outputs}, stop,
                      step_of(self.spec, load, self.step_scale), [], q_end)
        return trial

    def width_trial(self, pin, high, side, slew, width, high_width=None):
        """A pulse of the pin, high or low, of the given width between its 50 % crossings; a pulse
        narrower than its ramp is a triangle with the same slopes. side is the state that a clock
        pulse toggles, or the clock's level under a clear or preset pulse. The trial's one event is
        the edge that the delays are timed from: the rising clock edge, which ends a low pulse and
        starts a high one, or the leading edge of a clear or preset pulse. A low clock pulse with
        high_width stands in the fastest clock that both widths allow: a rising edge that toggles the
        flip-flop into side, high_width, the pulse, the timed rising edge and high_width again."""
        ff = self.ff
        ramp = ramp_of(slew)
        load = self.spec.loads[CONSTRAINT_LOAD]
        clock = side
        if pin == ff.clock and not high and high_width is not None:
            return self.clock_trial(side, slew, width, high_width)
        if pin == ff.clock:
            q = side
            line = self.start(q, clock=0 if high else 1, load_pf=load)
            q_end = ff.next(q)
        elif pin == ff.preset:
            q = 0
            line = self.start(q, clock=clock, load_pf=load)
            q_end = 1
        else:
            q = 1
            line = self.start(q, clock=clock, load_pf=load)
            q_end = 0
        begin = line.now
        pulse = pulse_points(begin, width, ramp, high)
        points = {name: list(wave) for name, wave in line.points.items()}
        points[pin] += pulse
        stop = pulse[-1][0] + settle_time(self.spec, load)
        trailing = pin == ff.clock and not high
        start = pulse[-2][0] if trailing else begin
        rising = high != trailing
        timed = Event(pin, rising, start, start + ramp / 2, stop, q, q_end)
        where = f" from state {side}" if pin == ff.clock else f" with {ff.clock}={clock}"
        name = f"{'high' if high else 'low'} pulse of {pin}{where}, slew {slew} ns, {width * 1e9:.6g} ns"
        return Trial(name, points, {output: load for output in self.spec.outputs}, stop,
                     step_of(self.spec, load, self.step_scale), [timed], q_end)

    def clock_trial(self, side, slew, width, high_width):
        """High for high_width, low for width, high for high_width, each between 50 % crossings and
        each high phase opened by a toggling edge; the second rising edge is timed. A phase shorter
        than the ramp is a triangle with the same slopes."""
        ff = self.ff
        ramp = ramp_of(slew)
        load = self.spec.loads[CONSTRAINT_LOAD]
        before = next(q for q in (0, 1) if ff.next(q) == side)
        line = self.start(before, clock=0, load_pf=load)
        first = line.now + ramp / 2
        crossings = [first, first + high_width, first + high_width + width, first + 2 * high_width + width]
        pulse = [(first - ramp / 2, 0.0)]
        for k in range(len(crossings) - 1):
            gap = crossings[k + 1] - crossings[k]
            top = k % 2 == 0
            if gap >= ramp:
                level = 1.0 if top else 0.0
                pulse += [(crossings[k] + ramp / 2, level), (crossings[k + 1] - ramp / 2, level)]
            else:
                peak = 0.5 + gap / (2 * ramp) if top else 0.5 - gap / (2 * ramp)
                pulse.append(((crossings[k] + crossings[k + 1]) / 2, peak))
        pulse.append((crossings[-1] + ramp / 2, 0.0))
        clean = [pulse[0]]
        for point in pulse[1:]:
            if point[0] > clean[-1][0]:
                clean.append(point)
        points = {name: list(wave) for name, wave in line.points.items()}
        points[ff.clock] += clean
        stop = clean[-1][0] + settle_time(self.spec, load)
        q_end = ff.next(side)
        timed = Event(ff.clock, True, crossings[2] - ramp / 2, crossings[2], stop, side, q_end)
        name = (f"low pulse of {ff.clock} from state {side} between high phases of {high_width * 1e9:.6g} ns, "
                f"slew {slew} ns, {width * 1e9:.6g} ns")
        return Trial(name, points, {output: load for output in self.spec.outputs}, stop,
                     step_of(self.spec, load, self.step_scale), [timed], q_end)

    def find(self, make, guess, width, lowest, highest, what, settled=None, limit=DEGRADE_PCT):
        try:
            found = search.edge(lambda value: self.judge(make(value), settled, limit), guess, width, lowest, highest,
                                ABSOLUTE_RESOLUTION, RELATIVE_RESOLUTION, MOST_STEPS)
        except search.SearchError as error:
            raise CharacteriseError(f"{self.spec.name} at {self.corner.name}, {what}: {error}") from None
        return found

    def find_above(self, make, value, highest, what):
        """value itself where a trial there passes, or else the least passing value above it, searched
        with value as the failing end."""
        try:
            return search.at_least(lambda offset: self.judge(make(offset)), value, RELEASE_STEP, highest,
                                   ABSOLUTE_RESOLUTION, RELATIVE_RESOLUTION, MOST_STEPS)
        except search.SearchError as error:
            raise CharacteriseError(f"{self.spec.name} at {self.corner.name}, {what}: {error}") from None


def grid():
    return len(cells.SLEWS_NS), len(cells.UNIT_LOADS_PF)


def characterise(spec, corner, netlist, folder, step_scale=1.0, only=None, parts=PARTS):
    """Figures of a flip-flop at one corner, in Liberty units (ns, pF, pJ, nW)."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck_path = folder / "characterise.sp"
    deck_path.write_text(deck(spec, corner, netlist))
    started = time.monotonic()
    result = {**identity(spec, corner), "ff": spec.ff_group, "parts": list(parts)}
    with Session(deck_path, folder / "ngspice.log") as session:
        session.run(["set wr_singlescale", "set wr_vecnames", "option numdgt=10"])
        runner = Runner(spec, corner, folder, session)
        work = Characteriser(spec, corner, runner, step_scale)
        if "arcs" in parts:
            result.update(arcs_part(work, only))
        if "constraints" in parts:
            result["constraints"] = constraints_part(work, only)
        if "arcs" in parts and only is None:
            result["leakage"] = leakage_part(work)
        result["transients"] = runner.count
        simulation = session.seconds
    total = time.monotonic() - started
    result["seconds"] = {"simulation": round(simulation, 1), "measurement": round(total - simulation, 1)}
    for path in folder.glob("t[0-9]*.txt"):
        path.unlink()
    return result


def arcs_part(work, only=None):
    spec, ff = work.spec, work.ff
    shape = grid()
    chosen = [(i, j) for i in range(shape[0]) for j in range(shape[1]) if only is None or (i, j) in only]

    # own energy and capacitance of each input at every slew
    own = {}
    for i in sorted({i for i, _ in chosen} | ({cells.CAPACITANCE_POINT[0]} if only is None else set())):
        own[i] = work.pin_point(i)

    arcs = {}

    def table(pin, output, kind, sense):
        key = (pin, output)
        if key not in arcs:
            arcs[key] = {"pin": pin, "output": output, "type": kind, "sense": sense, "candidates": {}}
        return arcs[key]

    capacitance = {pin: {"rise": [], "fall": []} for pin in spec.inputs}
    clock_fall = np.zeros(shape[0])

    # clock to output, both outputs loaded alike
    for i, j in chosen:
        found = work.clock_point(i, j, own[i][(ff.clock, "rise")]["energy"])
        for (output, direction), figures in found["edges"].items():
            entry = table(ff.clock, output, "rising_edge", "non_unate")
            entry["candidates"].setdefault((direction, "toggle"), {})[(i, j)] = figures
        if j == 0:
            clock_fall[i] = sum(found["fall_energy"]) / len(found["fall_energy"])
        if (i, j) == cells.CAPACITANCE_POINT:
            for kind in ("rise", "fall"):
                capacitance[ff.clock][kind] += found["capacitance"][kind]

    # clear and preset, at each clock level, with the other released and with the clear held
    own_energy = {i: {key: value["energy"] for key, value in own[i].items()} for i in own}
    for clock in (0, 1):
        for held in (False, True):
            for i, j in chosen:
                for edge in work.async_point(clock, held, i, j, own_energy[i]):
                    # with the clear held, only the preset's release is an arc of its own; the
                    # preset's assertion is tabled with the clear released, as the kit's cells are
                    active = ff.preset_active if edge["pin"] == ff.preset else ff.clear_active
                    if held and (edge["pin_edge"] == "rise") == bool(active):
                        continue
                    kind, sense = async_kind(spec, edge["pin"], edge["output"])
                    entry = table(edge["pin"], edge["output"], kind, sense)
                    side = f"{ff.clock}={clock}" + (f"&{ff.clear}_held" if held else "")
                    entry["candidates"].setdefault((edge["edge"], side), {})[(i, j)] = (
                        edge["delay"], edge["transition"], edge["energy"])
                    if (i, j) == cells.CAPACITANCE_POINT:
                        capacitance[edge["pin"]][edge["pin_edge"]].append(edge["capacitance"])

    if only is not None:
        return {"points": {f"{pin}>{output}": {f"{edge}/{side}": {f"{i}:{j}": value for (i, j), value in points.items()}
                                               for (edge, side), points in entry["candidates"].items()}
                           for (pin, output), entry in arcs.items()}}

    # own input charge where no output switches
    i = cells.CAPACITANCE_POINT[0]
    for (pin, kind), value in own[i].items():
        capacitance[pin][kind].append(value["capacitance"])
    pin_capacitance = {}
    for pin, kinds in capacitance.items():
        if not kinds["rise"] or not kinds["fall"]:
            raise CharacteriseError(f"{spec.name} at {work.corner.name}: no input charge of {pin}")
        pin_capacitance[pin] = {kind: tables.greatest(values)[0] for kind, values in kinds.items()}

    out_arcs = []
    for (pin, output), entry in arcs.items():
        item = {"pin": pin, "output": output, "type": entry["type"], "sense": entry["sense"]}
        for direction in ("rise", "fall"):
            sides = [(side, points) for (edge, side), points in entry["candidates"].items() if edge == direction]
            if not sides:
                continue
            candidates = []
            for side, points in sides:
                tables_of = {name: np.zeros(shape) for name in ("delay", "slew", "energy")}
                for (i, j), (delay, transition, energy) in points.items():
                    tables_of["delay"][i, j] = delay
                    tables_of["slew"][i, j] = transition
                    tables_of["energy"][i, j] = energy
                candidates.append(tables_of)
            picked, which = tables.slowest(candidates)
            item["cell_" + direction] = picked["delay"].tolist()
            item[direction + "_transition"] = picked["slew"].tolist()
            item[direction + "_power"] = picked["energy"].tolist()
            item[direction + "_states"] = [side for side, _ in sides]
            item[direction + "_state"] = which.tolist()
        out_arcs.append(item)

    pin_power = {}
    for pin in spec.inputs:
        pin_power[pin] = {kind: [own[i][(pin, kind)]["energy"] for i in range(shape[0])] for kind in ("rise", "fall")}
    # the clock's fall is taken from normal operation, where the master follows the new state
    pin_power[ff.clock]["fall"] = clock_fall.tolist()
    return {"arcs": out_arcs, "capacitance": pin_capacitance, "pin_power": pin_power}


def async_kind(spec, pin, output):
    """Liberty timing type and sense of a clear or preset arc to an output."""
    ff = spec.ff
    sets_state = pin == ff.preset
    follows = cells.output_level(spec, output, 1) == 1
    kind = "preset" if sets_state == follows else "clear"
    asserting_rises = kind == "preset"
    active = ff.preset_active if pin == ff.preset else ff.clear_active
    # the output rises when the pin goes to its active level
    rises_with_pin = asserting_rises == bool(active)
    return kind, "positive_unate" if rises_with_pin else "negative_unate"


def constraints_part(work, only=None):
    spec, ff = work.spec, work.ff
    slews = [cells.SLEWS_NS[k] for k in CONSTRAINT_SLEWS]

    # pulse widths first, because every recovery and removal must hold after a pulse of the least width: the
    # clock's high pulse, then its low pulse between high phases of that width, then the preset and clear
    widths = []
    high_widths = {}
    for pin, high in ((ff.clock, True), (ff.clock, False), (ff.preset, bool(ff.preset_active)),
                      (ff.clear, bool(ff.clear_active))):
        if pin == ff.clock and high:
            values, states, steps = pulse_width(work, pin, high, slews, limit=HIGH_DEGRADE_PCT)
            high_widths = dict(zip(slews, values))
        elif pin == ff.clock:
            values, states, steps = pulse_width(work, pin, high, slews, high_widths=high_widths)
        else:
            values, states, steps = pulse_width(work, pin, high, slews)
        key = "rise_constraint" if high else "fall_constraint"
        entry = next((item for item in widths if item["pin"] == pin), None)
        if entry is None:
            entry = {"pin": pin, "related": pin, "type": "min_pulse_width", "index_1": slews, "trials": 0}
            widths.append(entry)
        entry[key] = values
        entry[key + "_side"] = states
        entry["trials"] += steps

    out = []
    for pin in (ff.preset, ff.clear):
        active = ff.preset_active if pin == ff.preset else ff.clear_active
        key = "rise_constraint" if active else "fall_constraint"
        [entry] = [item for item in widths if item["pin"] == pin]
        least = dict(zip(slews, entry[key]))
        for kind in ("recovery", "removal"):
            values, worst, steps = release_table(work, pin, kind, slews, least)
            out.append({"pin": pin, "related": ff.clock, "type": f"{kind}_rising", "index_1": slews,
                        "index_2": slews, "rise_constraint": values, "rise_constraint_history": worst,
                        "trials": steps})
    return out + widths


def histories(least_ns, slew_ns):
    """Name and length in s of each history of a clear or preset pin whose least width is least_ns: from
    the operating point (no length), pulses of each of PULSE_FACTORS times the least width, and a long
    pulse."""
    pulses = [(f"{factor:g} x min_pulse_width", factor * least_ns * 1e-9) for factor in PULSE_FACTORS]
    return [(SETTLED, None)] + pulses + [(LONG, longest(slew_ns))]


def release_table(work, pin, kind, slews, least):
    """Recovery or removal of the pin against the rising clock over the clock's slews (rows) and the
    pin's (columns), each point the worst over the histories of the pin: asserted from the operating
    point, for its least width ({slew: ns}) times each of PULSE_FACTORS, and for a long pulse. The
    history that is likely worst is searched first, from the previous point's value, and every other
    history is tried at the value found and searched upwards from it where it fails. Returns the
    table in ns, the history of each point and the transient count."""
    ff = work.ff
    values = np.zeros((3, 3))
    worst_of = [[None] * 3 for _ in slews]
    steps = 0
    guess = None
    for a, clock_slew in enumerate(slews):
        for b, pin_slew in enumerate(slews):
            if pin_slew not in least:
                raise CharacteriseError(f"{work.spec.name}: no pulse width of {pin} at slew {pin_slew} ns")
            candidates = histories(least[pin_slew], pin_slew)
            # the shortest pulse sets most recoveries and the long one most removals, so each is searched first
            first = candidates[1] if kind == "recovery" else candidates[-1]
            ordered = [first] + [candidate for candidate in candidates if candidate != first]
            span = ramp_of(clock_slew) + ramp_of(pin_slew)
            lowest, highest = -(span + 3e-9), span + 3e-9
            what = f"{kind} of {pin}, {ff.clock} slew {clock_slew} ns, {pin} slew {pin_slew} ns"

            def make(length):
                return lambda offset: work.recovery_trial(pin, kind, clock_slew, pin_slew, offset, length)

            name, length = ordered[0]
            width = RELEASE_STEP if guess is not None else span / 2 + 0.2e-9
            found = work.find(make(length), guess if guess is not None else 0.0, width, lowest, highest,
                              f"{what}, {name}")
            value, worst = found.passing, name
            steps += found.steps
            for name, length in ordered[1:]:
                found = work.find_above(make(length), value, highest, f"{what}, {name}")
                steps += found.steps
                if found.passing > value:
                    value, worst = found.passing, name
            values[a, b] = value * 1e9
            worst_of[a][b] = worst
            guess = value
    return values.tolist(), worst_of, steps


def pulse_width(work, pin, high, slews, sides=(0, 1), limit=DEGRADE_PCT, high_widths=None):
    """Least width of a pulse at each slew, the widest over the two states that a clock pulse
    toggles or the two clock levels under a clear or preset pulse, each judged against a long
    pulse of its own side. A low clock pulse with high_widths ({slew: ns}) is judged between high
    phases of that width. Returns the widths in ns, the side of each and the transient count."""
    ff = work.ff
    values = []
    states = []
    steps = 0
    for slew in slews:
        ramp = ramp_of(slew)
        found = []
        for side in sides:
            where = f"from state {side}" if pin == ff.clock else f"with {ff.clock}={side}"
            settled = work.settled_delays(pin, high, side, slew)
            lead = None
            if high_widths is not None:
                if slew not in high_widths:
                    raise CharacteriseError(f"{work.spec.name}: no high pulse width at slew {slew} ns")
                lead = high_widths[slew] * 1e-9
            edge = work.find(lambda width: work.width_trial(pin, high, side, slew, width, lead),
                             0.2e-9 + ramp / 2, 0.1e-9 + ramp / 2, 1e-12, longest(slew),
                             f"{'high' if high else 'low'} pulse of {pin} {where}, slew {slew} ns", settled, limit)
            found.append(edge.passing * 1e9)
            steps += edge.steps + 1
        value, which = tables.greatest(found)
        values.append(value)
        states.append(sides[which])
    return values, states, steps


def leakage_part(work):
    """Leakage of every static state, at the end of a long hold in a transient that walks through
    them, because a stored state can't be set up by an operating point."""
    spec, ff, corner = work.spec, work.ff, work.corner
    work.runner.session.run([f"option gmin={LEAKAGE_GMIN}"])
    out = []
    for clock in (0, 1):
        levels = {ff.clock: clock, ff.clear: ff.clear_active, ff.preset: ff.preset_active}
        line = Timeline(spec, levels, 0, spec.loads[0])
        line.now = LEAKAGE_HOLD
        holds = [dict(line.levels, q=line.q)]
        for pin in (ff.clear, ff.preset, ff.clear, ff.clear):
            line.edge(pin, FAST_SLEW_NS, settle=LEAKAGE_HOLD)
            holds.append(dict(line.levels, q=line.q))
        trial = line.trial(f"leakage with {ff.clock}={clock}", work.step_scale)
        trial.step = LEAKAGE_STEP
        t, columns = work.runner.run(trial)
        ends = [event.begin for event in trial.events] + [trial.stop]
        for levels, at in zip(holds, ends):
            when = "&".join([pin if levels[pin] else "!" + pin for pin in spec.inputs] +
                            [output if cells.output_level(spec, output, levels["q"]) else "!" + output
                             for output in spec.outputs])
            power = sum(corner.vdd * -float(np.interp(at - 1e-12, t, columns[name])) for name in SUPPLY_CURRENTS)
            out.append({"when": when, "value": power * 1e9})
    return out
