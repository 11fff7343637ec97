import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from apvet import measure
from apvet.liberty import LibertyError, Table, lookup
from apvet.measure import MeasureError
from apvet.ngspice import Bench, Run, SimulationError, load_corners
from apvet.template import TemplateError, load_template

BUILD = Path("build")
LIBRARY = "apvet"

# index grids, in ns and pF; the routed block's nets sit near the middle of both
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.8)
LOADS = (0.001, 0.003, 0.006, 0.012, 0.025, 0.05, 0.1)
CONSTRAINT_SLEWS = (0.01, 0.04, 0.12, 0.35, 0.8)
WIDTH_SLEWS = CONSTRAINT_SLEWS
# the clock gate's hold bends between 0.12 and 0.35 ns of clock slew at the slow corner,
# where a 5 x 5 grid interpolates more than 5% short, so its clock axis has one more point
GATE_CLOCK_SLEWS = (0.01, 0.04, 0.12, 0.2, 0.35, 0.8)
MAX_SLEW = 0.8
MAX_LOAD = 0.1

# slew is the 20% to 80% time of a straight ramp, so the full ramp is slew / 0.6
RAMP_PER_SLEW = 1 / 0.6
# a hold is met while the stored output moves by less than this share of the swing
HOLD_GLITCH = 0.2
# a clock gate's enable is in time while the gated clock edge it lets through is late by
# no more than this share of the clock to gated clock delay with the enable long settled
PUSH_OUT = 0.10
SEARCH_STEPS = 13
SEARCH_RESOLUTION = 1e-12
SEARCH_WIDENINGS = 4
BETWEEN_SHARE = 0.05
BETWEEN_FLOOR = 2e-12
SEED_HALF = 16e-12
START = 0.2e-9


class CharacteriseError(Exception):
    pass


def ramp(slew_ns):
    return slew_ns * 1e-9 * RAMP_PER_SLEW


def settle(ramp_s, load_pf):
    # output edges of a 1x cell take about 25 ps per fF to finish at the slow corner
    return 0.5e-9 + 2 * ramp_s + 25e-12 * load_pf * 1e3


def check_index(name, values, largest):
    values = list(values)
    if len(values) < 2:
        raise CharacteriseError(f"{name}: an index needs two points or more")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise CharacteriseError(f"{name}: index values must increase")
    if values[0] <= 0:
        raise CharacteriseError(f"{name}: index value {values[0]} is not positive")
    if values[-1] > largest:
        raise CharacteriseError(f"{name}: index value {values[-1]} is past the limit {largest}")
    return values


class Stimulus:
    def __init__(self, vdd, levels):
        self.vdd = vdd
        self.levels = dict(levels)
        self.points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}

    def edge(self, pin, centre, slew_ns):
        width = ramp(slew_ns)
        start, end = centre - width / 2, centre + width / 2
        last = self.points[pin][-1][0]
        if start <= last:
            raise CharacteriseError(f"edges of {pin} overlap at {start:.4g} s")
        old = self.levels[pin]
        self.levels[pin] = 1 - old
        self.points[pin] += [(start, old * self.vdd), (end, (1 - old) * self.vdd)]
        return start

    def pulse(self, pin, centre, width, slew_ns):
        # a pulse narrower than its ramp is a triangle that still crosses 50% width apart
        full = ramp(slew_ns)
        start = centre - full / 2
        last = self.points[pin][-1][0]
        if start <= last or width <= 0:
            raise CharacteriseError(f"pulse on {pin} at {start:.4g} s does not fit")
        old = self.levels[pin]
        new = 1 - old
        if width >= full:
            shape = [(start, old), (centre + full / 2, new), (centre + width - full / 2, new),
                     (centre + width + full / 2, old)]
        else:
            peak = (full + width) / (2 * full)
            level = old + (new - old) * peak
            shape = [(start, old), (start + (full + width) / 2, level),
                     (centre + width + full / 2, old)]
        self.points[pin] += [(t, level * self.vdd) for t, level in shape]
        return start

    def sources(self, stop):
        return {pin: points + [(stop + 1e-9, self.levels[pin] * self.vdd)]
                for pin, points in self.points.items()}


def between(index):
    """The grid points and the midpoints between them."""
    points = []
    for low, high in zip(index, index[1:]):
        points += [low, round(0.5 * (low + high), 6)]
    return points + [index[-1]]


def worst(values):
    values = list(values)
    if not values:
        raise CharacteriseError("no figure to take the worst of")
    return max(values)


def when(terms):
    """Liberty's when text of (pin, level) pairs."""
    return "&".join(pin if level else f"!{pin}" for pin, level in terms)


def worst_tables(sets):
    """Entry by entry, the worst of several sets of equally named tables."""
    if not sets:
        raise CharacteriseError("no tables to take the worst of")
    names = sorted(sets[0])
    if any(sorted(tables) != names for tables in sets):
        raise CharacteriseError("side states measured different tables")
    worst_of = {}
    for name in names:
        shape = [len(row) for row in sets[0][name]]
        if any([len(row) for row in tables[name]] != shape for tables in sets):
            raise CharacteriseError(f"{name}: side states measured tables of unequal size")
        worst_of[name] = [[worst(tables[name][i][j] for tables in sets)
                           for j in range(columns)] for i, columns in enumerate(shape)]
    return worst_of


@dataclass
class Window:
    start: float
    stop: float
    state: str


@dataclass
class Search:
    name: str
    make: object
    passes: object
    low: float
    high: float


def bisect(bench, searches, steps=SEARCH_STEPS, resolution=SEARCH_RESOLUTION,
           widenings=SEARCH_WIDENINGS):
    """Smallest passing value of each search, all searches stepped together, one batch a step.

    An end on the wrong side moves outward and the bracket doubles, at most widenings times.
    """
    if not searches:
        return {}

    def converges(search, low, high):
        if high - low > resolution * 2 ** steps * (1 + 1e-9):
            raise CharacteriseError(
                f"{search.name}: {steps} steps cannot bring {high - low:.4g} s down to "
                f"{resolution:.1g} s, so the search would not converge")

    for search in searches:
        converges(search, search.low, search.high)
    bounds = {search.name: [search.low, search.high] for search in searches}
    ends = [(search, search.low, "low") for search in searches]
    ends += [(search, search.high, "high") for search in searches]
    for attempt in range(widenings + 1):
        waves = bench.simulate([search.make(x) for search, x, _ in ends])
        wrong = {}
        for (search, x, end), wave in zip(ends, waves):
            if search.passes(wave, x) == (end == "low"):
                wrong.setdefault(search.name, []).append((search, end))
        ends = []
        for name, sides in wrong.items():
            search = sides[0][0]
            if len(sides) == 2:
                raise CharacteriseError(f"{name}: passes at its low end and fails at its "
                                        "high end")
            low, high = bounds[name]
            width = high - low
            if sides[0][1] == "low":
                bounds[name] = [low - 2 * width, low]
                ends.append((search, low - 2 * width, "low"))
            else:
                bounds[name] = [high, high + 2 * width]
                ends.append((search, high + 2 * width, "high"))
        if not ends:
            break
        if attempt == widenings:
            names = ", ".join(sorted(wrong))
            raise CharacteriseError(f"{names}: no passing and failing ends after {widenings} "
                                    "widenings")
    for search in searches:
        converges(search, *bounds[search.name])

    for _ in range(steps):
        open_searches = [s for s in searches
                         if bounds[s.name][1] - bounds[s.name][0] > resolution * (1 + 1e-9)]
        if not open_searches:
            break
        points = [0.5 * sum(bounds[s.name]) for s in open_searches]
        waves = bench.simulate([s.make(x) for s, x in zip(open_searches, points)])
        for search, x, wave in zip(open_searches, points, waves):
            bounds[search.name][1 if search.passes(wave, x) else 0] = x

    for search in searches:
        low, high = bounds[search.name]
        if high - low > resolution * (1 + 1e-9):
            raise CharacteriseError(f"{search.name}: still {high - low:.4g} s wide after "
                                    f"{steps} steps")
    return {search.name: bounds[search.name][1] for search in searches}


def extrapolate(index, values, position):
    """The value at index[position] from the one or two values before it, and the step taken."""
    if position == 1:
        return values[0], 0.0
    x0, x1, x2 = index[position - 2:position + 1]
    step = (values[1] - values[0]) * (x2 - x1) / (x1 - x0)
    return values[1] + step, step


def seed_grid(index, table, row, column, columns=None):
    """A bracket for grid point (row, column) from the points of table found before it.

    Beside a found row the change along the other axis is carried over from it; on an edge of
    the grid the values before are extrapolated along the edge. The rows follow index and the
    columns follow columns, or index too.
    """
    columns = index if columns is None else columns
    if row > 0 and column > 0:
        step = table[row - 1, column] - table[row - 1, column - 1]
        centre = table[row, column - 1] + step
    elif row == 0:
        centre, step = extrapolate(columns, [table[0, j] for j in
                                             range(max(0, column - 2), column)], column)
    else:
        centre, step = extrapolate(index, [table[i, 0] for i in
                                           range(max(0, row - 2), row)], row)
    half = max(SEED_HALF, 0.25 * abs(step))
    return centre - half, centre + half


class Latch:
    """A level-sensitive D latch: data, enable (transparent at open_level) and one output."""

    kind = "latch"
    # the data pin drives the output while the latch is open
    transparent = True

    def __init__(self, data="D", enable="CLK", output="Q", open_level=1):
        self.data = data
        self.enable = enable
        self.output = output
        self.open_level = open_level
        self.sharp = SLEWS[0]
        self.clock_slews = CONSTRAINT_SLEWS
        self.data_slews = CONSTRAINT_SLEWS

    @property
    def inputs(self):
        return (self.data, self.enable)

    @property
    def outputs(self):
        return (self.output,)

    def enable_edges(self):
        """The enable's direction in the output's rise window and in its fall window."""
        opening = self.open_level == 1
        return opening, opening

    # state names in Liberty's when syntax
    def state(self, data, enable, stored):
        return when([(self.data, data), (self.enable, enable),
                     (self.output, self.output_of(enable, stored))])

    def output_of(self, enable, stored):
        return stored

    def start(self, vdd, data):
        return Stimulus(vdd, {self.data: data, self.enable: self.open_level})

    def closed(self):
        return 1 - self.open_level

    # runs
    def data_to_output(self, vdd, slew, load):
        stimulus = self.start(vdd, 0)
        width = ramp(slew)
        wait = settle(width, load)
        rise = START + width / 2
        fall = rise + width + wait
        stop = fall + width / 2 + wait
        rise_start = stimulus.edge(self.data, rise, slew)
        fall_start = stimulus.edge(self.data, fall, slew)
        windows = [Window(rise_start, fall_start, self.state(1, self.open_level, 1)),
                   Window(fall_start, stop, self.state(0, self.open_level, 0))]
        return Run(stimulus.sources(stop), stop, {self.output: load * 1e-12}), windows

    def enable_to_output(self, vdd, slew, load):
        # close, set D while closed, then open and let Q follow: once for a 1, once for a 0
        stimulus = self.start(vdd, 0)
        width = ramp(slew)
        sharp = ramp(self.sharp)
        wait = settle(width, load)
        windows = []
        t = START + width / 2
        for data in (1, 0):
            stimulus.edge(self.enable, t, slew)
            t += width / 2 + 0.3e-9 + sharp / 2
            stimulus.edge(self.data, t, self.sharp)
            t += sharp / 2 + 0.5e-9 + width / 2
            start = stimulus.edge(self.enable, t, slew)
            end = t + width / 2 + wait
            windows.append(Window(start, end, self.state(data, self.open_level, data)))
            t = end + width / 2
        stop = windows[-1].stop
        return Run(stimulus.sources(stop), stop, {self.output: load * 1e-12}), windows

    def data_passive(self, vdd, slew):
        stimulus = self.start(vdd, 0)
        width = ramp(slew)
        sharp = ramp(self.sharp)
        quiet = 1.5e-9 + width
        closed = self.closed()
        t = START + sharp / 2
        stimulus.edge(self.enable, t, self.sharp)
        t += sharp / 2 + 0.3e-9 + width / 2
        windows = []
        start = stimulus.edge(self.data, t, slew)
        t += width + quiet
        windows.append(Window(start, t - width / 2, self.state(1, closed, 0)))
        start = stimulus.edge(self.data, t, slew)
        t += width / 2 + quiet + sharp / 2
        windows.append(Window(start, t - sharp / 2, self.state(0, closed, 0)))
        stimulus.edge(self.data, t, self.sharp)
        t += sharp + 0.5e-9
        stimulus.edge(self.enable, t, self.sharp)
        t += sharp + 0.5e-9
        stimulus.edge(self.enable, t, self.sharp)
        t += sharp / 2 + 0.3e-9 + width / 2
        start = stimulus.edge(self.data, t, slew)
        t += width + quiet
        windows.append(Window(start, t - width / 2, self.state(0, closed, 1)))
        start = stimulus.edge(self.data, t, slew)
        stop = t + width / 2 + quiet
        windows.append(Window(start, stop, self.state(1, closed, 1)))
        return Run(stimulus.sources(stop), stop, {self.output: LOADS[0] * 1e-12}), windows

    def enable_passive(self, vdd, slew):
        stimulus = self.start(vdd, 0)
        width = ramp(slew)
        sharp = ramp(self.sharp)
        quiet = 1.5e-9 + width
        windows = []
        t = START + width / 2
        for data in (0, 1):
            start = stimulus.edge(self.enable, t, slew)
            t += width + quiet
            windows.append(Window(start, t - width / 2, self.state(data, self.closed(), data)))
            start = stimulus.edge(self.enable, t, slew)
            if data == 0:
                t += width / 2 + quiet + sharp / 2
                windows.append(Window(start, t - sharp / 2,
                                      self.state(data, self.open_level, data)))
                stimulus.edge(self.data, t, self.sharp)
                t += sharp / 2 + 0.5e-9 + width / 2
        stop = t + width / 2 + quiet
        windows.append(Window(start, stop, self.state(1, self.open_level, 1)))
        return Run(stimulus.sources(stop), stop, {self.output: LOADS[0] * 1e-12}), windows

    def leakage_run(self, vdd):
        stimulus = self.start(vdd, 0)
        quiet = 5e-9
        sharp = ramp(self.sharp)
        closed = self.closed()
        t = START
        steps = [(None, self.state(0, self.open_level, 0)),
                 (self.enable, self.state(0, closed, 0)),
                 (self.data, self.state(1, closed, 0)),
                 (self.enable, self.state(1, self.open_level, 1)),
                 (self.enable, self.state(1, closed, 1)),
                 (self.data, self.state(0, closed, 1))]
        windows = []
        for pin, state in steps:
            if pin:
                stimulus.edge(pin, t, self.sharp)
            t += quiet
            windows.append(Window(t - 1e-9, t - 0.5e-9, state))
        run = Run(stimulus.sources(t), t, {self.output: LOADS[0] * 1e-12}, max_step=50e-12,
                  probes=True)
        return run, windows

    def constraint_run(self, vdd, kind, rising, enable_slew, data_slew, value):
        old = 0 if rising else 1
        stimulus = self.start(vdd, old)
        enable_width = ramp(enable_slew)
        data_width = ramp(data_slew)
        base = START + enable_width / 2 + data_width / 2 + abs(value) + 0.2e-9
        if kind == "setup":
            data_time, enable_time = base, base + value
        else:
            enable_time, data_time = base, base + value
        stimulus.edge(self.enable, enable_time, enable_slew)
        stimulus.edge(self.data, data_time, data_slew)
        stop = max(data_time, enable_time) + enable_width + data_width + 1.0e-9
        return Run(stimulus.sources(stop), stop, {self.output: LOADS[0] * 1e-12})

    def width_run(self, vdd, slew, value, data):
        stimulus = self.start(vdd, 1 - data)
        width = ramp(slew)
        sharp = ramp(self.sharp)
        t = START + width / 2
        stimulus.edge(self.enable, t, slew)
        t += width / 2 + 0.3e-9 + sharp / 2
        stimulus.edge(self.data, t, self.sharp)
        t += sharp / 2 + 0.5e-9 + width / 2
        stimulus.pulse(self.enable, t, value, slew)
        stop = t + value + width + 1.5e-9
        return Run(stimulus.sources(stop), stop, {self.output: LOADS[0] * 1e-12})

    def output_moves(self, wave, vdd, level):
        output = wave[f"v({self.output.lower()})"]
        return float(abs(output - level * vdd).max()) / vdd

    def output_level(self, wave, vdd):
        end = wave.time[-1]
        return measure.settled(wave.time, wave[f"v({self.output.lower()})"], vdd, end - 0.3e-9, end)

    def constraint_passes(self, kind, wave, vdd, old, new, enable_slew):
        if kind == "setup":
            return self.output_level(wave, vdd) == new
        return self.output_moves(wave, vdd, old) < HOLD_GLITCH

    def width_passes(self, wave, vdd, data, slew):
        return self.output_level(wave, vdd) == data

    def settle_references(self, bench, vdd, slews):
        pass


class ClockGate(Latch):
    """A latch-based clock gate: the enable is latched while the clock is low and the gated
    clock is the clock and the latched enable."""

    kind = "clock_gate"
    transparent = False

    def __init__(self, data="EN", enable="CLK", output="GCLK"):
        super().__init__(data, enable, output, open_level=0)
        self.clock_slews = GATE_CLOCK_SLEWS
        self.nominal = {}

    def output_of(self, enable, stored):
        return enable and stored

    def enable_edges(self):
        return True, False

    def enable_to_output(self, vdd, slew, load):
        # the gated clock follows a clock pulse with the enable high, then falls once more
        # after the enable has dropped while the clock was high, the other side state of the
        # fall
        stimulus = self.start(vdd, 1)
        width = ramp(slew)
        sharp = ramp(self.sharp)
        wait = settle(width, load)
        rise = START + 0.3e-9 + width / 2
        fall = rise + width + wait
        again = fall + width + wait
        drop = again + width / 2 + wait + sharp / 2
        late_fall = drop + sharp / 2 + 0.5e-9 + width / 2
        stop = late_fall + width / 2 + wait
        rise_start = stimulus.edge(self.enable, rise, slew)
        fall_start = stimulus.edge(self.enable, fall, slew)
        again_start = stimulus.edge(self.enable, again, slew)
        stimulus.edge(self.data, drop, self.sharp)
        late_start = stimulus.edge(self.enable, late_fall, slew)
        windows = [Window(rise_start, fall_start, self.state(1, 1, 1)),
                   Window(fall_start, again_start, self.state(1, 0, 1)),
                   Window(late_start, stop, self.state(0, 0, 0))]
        return Run(stimulus.sources(stop), stop, {self.output: load * 1e-12}), windows

    def data_passive(self, vdd, slew):
        # the enable toggles while the clock is low, then while it is high over a stored 0
        # and a stored 1; the gated clock never moves
        stimulus = self.start(vdd, 0)
        width = ramp(slew)
        sharp = ramp(self.sharp)
        quiet = 1.5e-9 + width
        windows = []
        t = START + width / 2
        for stored in (None, 0, 1):
            if stored is not None:
                if stored == 1:
                    stimulus.edge(self.enable, t, self.sharp)
                    t += sharp + 0.5e-9
                    stimulus.edge(self.data, t, self.sharp)
                    t += sharp + 0.5e-9
                stimulus.edge(self.enable, t, self.sharp)
                t += sharp / 2 + 0.5e-9 + width / 2
            clock = 0 if stored is None else 1
            kept = 0 if stored is None else stored
            level = stimulus.levels[self.data]
            for _ in range(2):
                level = 1 - level
                start = stimulus.edge(self.data, t, slew)
                t += width + quiet
                windows.append(Window(start, t - width / 2,
                                      self.state(level, clock, level if stored is None else kept)))
            t += sharp
        stop = t
        return Run(stimulus.sources(stop), stop, {self.output: LOADS[0] * 1e-12}), windows

    def enable_passive(self, vdd, slew):
        # the enable stays low, so the gated clock stays low through both clock edges
        stimulus = self.start(vdd, 0)
        width = ramp(slew)
        quiet = 1.5e-9 + width
        windows = []
        t = START + 0.3e-9 + width / 2
        for clock in (1, 0):
            start = stimulus.edge(self.enable, t, slew)
            t += width + quiet
            windows.append(Window(start, t - width / 2, self.state(0, clock, 0)))
        stop = t
        return Run(stimulus.sources(stop), stop, {self.output: LOADS[0] * 1e-12}), windows

    def constraint_passes(self, kind, wave, vdd, old, new, enable_slew):
        expected = new if kind == "setup" else old
        return self.gated_clean(wave, vdd, expected, enable_slew)

    def width_passes(self, wave, vdd, data, slew):
        return self.gated_clean(wave, vdd, data, slew)

    def gated_clean(self, wave, vdd, expected, slew):
        # after the last clock rise the gated clock must be clean, not just end right: a
        # stored 0 lets it rise by less than the glitch share, and a stored 1 brings it up in
        # time and holds it above the same share of the rail once it has got there
        time = wave.time
        gated = wave[f"v({self.output.lower()})"]
        rise = self.last_clock_rise(wave, vdd)
        after = time >= rise
        if expected == 0:
            return float(gated[after].max()) < HOLD_GLITCH * vdd
        high = numpy.nonzero(after & (gated >= (1 - HOLD_GLITCH) * vdd))[0]
        if high.size == 0 or not numpy.all(gated[high[0]:] >= (1 - HOLD_GLITCH) * vdd):
            return False
        return self.gated_delay(wave, vdd, rise) <= self.nominal_delay(slew) * (1 + PUSH_OUT)

    def gated_delay(self, wave, vdd, rise):
        gated = wave[f"v({self.output.lower()})"]
        return measure.crossing(wave.time, gated, 0.5 * vdd, True, rise) - rise

    def last_clock_rise(self, wave, vdd):
        clock = wave[f"v({self.enable.lower()})"]
        above = clock >= 0.5 * vdd
        edges = numpy.nonzero(~above[:-1] & above[1:])[0]
        if edges.size == 0:
            raise MeasureError(f"{self.enable} never rises")
        return measure.crossing(wave.time, clock, 0.5 * vdd, True, float(wave.time[edges[-1]]))

    def nominal_delay(self, slew):
        if slew not in self.nominal:
            raise CharacteriseError(f"no settled {self.enable} to {self.output} delay at "
                                    f"{slew:g} ns to judge a late edge by")
        return self.nominal[slew]

    def settle_references(self, bench, vdd, slews):
        # the enable settles long before the clock rises, once for every clock slew searched
        runs = [self.constraint_run(vdd, "setup", True, slew, self.sharp, 1.0e-9)
                for slew in slews]
        for slew, wave in zip(slews, bench.simulate(runs)):
            self.nominal[slew] = self.gated_delay(wave, vdd, self.last_clock_rise(wave, vdd))


@dataclass
class Arc:
    pin: str
    sense: str
    sides: list
    when: str = None


class Combinational:
    """A gate whose output is a function of its inputs alone, timed arc by arc over every
    side state that lets the arc through."""

    kind = "combinational"

    def __init__(self, inputs, output, function, arcs, passive):
        self.inputs = tuple(inputs)
        self.output = output
        self.function = function
        self.arcs = arcs
        self.passive = passive
        self.sharp = SLEWS[0]

    @property
    def outputs(self):
        return (self.output,)

    def state(self, levels):
        return when((pin, levels[pin]) for pin in self.inputs)

    def toggle(self, vdd, pin, side, slew, load):
        # the pin rises and falls once with the other inputs held at the side state
        stimulus = Stimulus(vdd, {**side, pin: 0})
        width = ramp(slew)
        wait = settle(width, load)
        rise = START + width / 2
        fall = rise + width + wait
        stop = fall + width / 2 + wait
        rise_start = stimulus.edge(pin, rise, slew)
        fall_start = stimulus.edge(pin, fall, slew)
        windows = [Window(rise_start, fall_start, self.state({**side, pin: 1})),
                   Window(fall_start, stop, self.state({**side, pin: 0}))]
        return Run(stimulus.sources(stop), stop, {self.output: load * 1e-12}), windows

    def leakage_run(self, vdd):
        # every input state once, one input changing at a time
        stimulus = Stimulus(vdd, {pin: 0 for pin in self.inputs})
        quiet = 5e-9
        t = START
        windows = []
        count = len(self.inputs)
        previous = 0
        for step in range(2 ** count):
            code = step ^ (step >> 1)
            changed = code ^ previous
            if changed:
                pin = self.inputs[count - changed.bit_length()]
                stimulus.edge(pin, t, self.sharp)
            previous = code
            t += quiet
            windows.append(Window(t - 1e-9, t - 0.5e-9, self.state(dict(stimulus.levels))))
        run = Run(stimulus.sources(t), t, {self.output: LOADS[0] * 1e-12}, max_step=50e-12,
                  probes=True)
        return run, windows


class Characterisation:
    def __init__(self, bench, cell_model, area):
        self.bench = bench
        self.cell = cell_model
        self.area = area
        self.vdd = bench.corner.vdd
        self.supply = f"i(v{bench.supplies[0].lower()})"

    def leakage(self):
        # the transient sets each state up, and an operating point with those voltages as
        # nodesets gives its static power, because uncontacted series nodes take
        # milliseconds to settle by leakage alone
        latch = self.cell
        run, windows = latch.leakage_run(self.vdd)
        wave = self.bench.simulate([run])[0]
        nodes = [name for name in wave.signals if name.startswith("v(xdut.")]
        states = []
        for window in windows:
            at = window.stop
            levels = {}
            for pin in latch.inputs:
                volts = measure.value_at(wave.time, wave[f"v({pin.lower()})"], at)
                levels[pin] = round(volts / self.vdd)
            nodeset = {name[2:-1]: measure.value_at(wave.time, wave[name], at) for name in nodes}
            for output in latch.outputs:
                output = output.lower()
                nodeset[output] = measure.value_at(wave.time, wave[f"v({output})"], at)
            states.append((levels, nodeset))
        powers = self.bench.leakage(states)
        leakage = {}
        for window, power in zip(windows, powers):
            if power <= 0:
                raise CharacteriseError(f"leakage in {window.state} is {power:.3g} W")
            leakage[window.state] = power * 1e12
        return leakage

    def energy(self, wave, window, leakage):
        time = wave.time
        supplied = -self.vdd * measure.integral(time, wave[self.supply], window.start, window.stop)
        return supplied - leakage[window.state] * 1e-12 * (window.stop - window.start)

    def capacitance(self, charges, pin):
        pf = 1e12
        rise = measure.middle(charges[pin]["rise"]) / self.vdd * pf
        fall = measure.middle(charges[pin]["fall"]) / self.vdd * pf
        every = measure.middle(charges[pin]["rise"] + charges[pin]["fall"]) / self.vdd * pf
        return {"capacitance": every, "rise_capacitance": rise, "fall_capacitance": fall}

    def passive_groups(self, passive, pin):
        pj = 1e12
        return [{"when": when, "rise_power": [e * pj for e in edges["rise"]],
                 "fall_power": [e * pj for e in edges["fall"]]}
                for when, edges in sorted(passive[pin].items())]

    def charge(self, wave, pin, window):
        return abs(measure.integral(wave.time, wave[f"i(v{pin.lower()})"], window.start,
                                    window.stop))

    def run(self):
        if self.cell.kind == "combinational":
            return self.run_combinational()
        latch = self.cell
        vdd = self.vdd
        check_index("slew", SLEWS, MAX_SLEW)
        check_index("load", LOADS, MAX_LOAD)
        check_index("constraint clock slew", latch.clock_slews, MAX_SLEW)
        check_index("constraint data slew", latch.data_slews, MAX_SLEW)
        check_index("width slew", WIDTH_SLEWS, MAX_SLEW)

        leakage = self.leakage()

        # one batch for every fixed run
        runs, plan = [], []
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                if latch.transparent:
                    run, windows = latch.data_to_output(vdd, slew, load)
                    runs.append(run)
                    plan.append(("data", (i, j), windows))
                run, windows = latch.enable_to_output(vdd, slew, load)
                runs.append(run)
                plan.append(("enable", (i, j), windows))
            run, windows = latch.data_passive(vdd, slew)
            runs.append(run)
            plan.append(("data_passive", i, windows))
            run, windows = latch.enable_passive(vdd, slew)
            runs.append(run)
            plan.append(("enable_passive", i, windows))
        waves = self.bench.simulate(runs)

        size = (len(SLEWS), len(LOADS))
        tables = {name: [[None] * size[1] for _ in range(size[0])] for name in (
            "data_rise", "data_fall", "data_rise_slew", "data_fall_slew",
            "data_rise_energy", "data_fall_energy",
            "enable_rise", "enable_fall", "enable_rise_slew", "enable_fall_slew",
            "enable_rise_energy", "enable_fall_energy")}
        passive = {}
        charges = {latch.data: {"rise": [], "fall": []}, latch.enable: {"rise": [], "fall": []}}
        out = latch.output.lower()
        for (kind, key, detail), wave in zip(plan, waves):
            try:
                self.collect(kind, key, detail, wave, tables, passive, charges, leakage, out)
            except MeasureError as error:
                raise CharacteriseError(f"{kind} run at {key}: {error}") from None

        constraints = self.constraints()
        return self.model(leakage, tables, passive, charges, constraints)

    def run_combinational(self):
        gate = self.cell
        vdd = self.vdd
        check_index("slew", SLEWS, MAX_SLEW)
        check_index("load", LOADS, MAX_LOAD)
        leakage = self.leakage()

        runs, plan = [], []
        for arc_index, arc in enumerate(gate.arcs):
            for side in arc.sides:
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(LOADS):
                        run, windows = gate.toggle(vdd, arc.pin, side, slew, load)
                        runs.append(run)
                        plan.append((arc_index, (i, j), windows))
        for pin, side in gate.passive:
            for i, slew in enumerate(SLEWS):
                run, windows = gate.toggle(vdd, pin, side, slew, LOADS[0])
                runs.append(run)
                plan.append((None, (pin, i), windows))
        waves = self.bench.simulate(runs)

        size = (len(SLEWS), len(LOADS))
        names = ("rise", "fall", "rise_slew", "fall_slew", "rise_energy", "fall_energy")
        # one table set an arc and side state, the worst of them taken afterwards
        found = {}
        passive = {}
        charges = {pin: {"rise": [], "fall": []} for pin in gate.inputs}
        out = gate.output.lower()
        for (arc_index, key, windows), wave in zip(plan, waves):
            time = wave.time
            try:
                if arc_index is None:
                    pin, i = key
                    for window, edge in zip(windows, ("rise", "fall")):
                        passive.setdefault(pin, {}).setdefault(
                            self.passive_when(pin, window.state), {}).setdefault(
                            edge, [None] * len(SLEWS))[i] = self.energy(wave, window, leakage)
                        charges[pin][edge].append(self.charge(wave, pin, window))
                    continue
                arc = gate.arcs[arc_index]
                i, j = key
                side = windows[0].state
                tables = found.setdefault((arc_index, side), {
                    name: [[None] * size[1] for _ in range(size[0])] for name in names})
                load = LOADS[j] * 1e-12
                cause = wave[f"v({arc.pin.lower()})"]
                effect = wave[f"v({out})"]
                positive = arc.sense == "positive_unate"
                for window, cause_rising in zip(windows, (True, False)):
                    edge = "rise" if cause_rising == positive else "fall"
                    tables[edge][i][j] = measure.delay(time, cause, effect, vdd, cause_rising,
                                                       edge == "rise", window.start, window.stop)
                    tables[f"{edge}_slew"][i][j] = measure.transition(
                        time, effect, vdd, edge == "rise", window.start, window.stop)
                    energy = self.energy(wave, window, leakage)
                    if edge == "rise":
                        energy -= load * vdd ** 2
                    tables[f"{edge}_energy"][i][j] = energy
                    if j == 0:
                        charges[arc.pin]["rise" if cause_rising else "fall"].append(
                            self.charge(wave, arc.pin, window))
            except MeasureError as error:
                raise CharacteriseError(f"{arc.pin if arc_index is not None else key[0]} run at "
                                        f"{key}: {error}") from None

        arcs = []
        for arc_index, arc in enumerate(gate.arcs):
            sets = [tables for (index, _), tables in found.items() if index == arc_index]
            if len(sets) != len(arc.sides):
                raise CharacteriseError(f"arc from {arc.pin}: {len(sets)} side states measured "
                                        f"of {len(arc.sides)}")
            arcs.append(worst_tables(sets))
        return self.combinational_model(leakage, arcs, passive, charges)

    def combinational_model(self, leakage, arcs, passive, charges):
        gate = self.cell
        ns = 1e9
        pj = 1e12

        def scaled(table, factor):
            return [[value * factor for value in row] for row in table]

        timing, power = [], []
        for arc, tables in zip(gate.arcs, arcs):
            group = {"related_pin": arc.pin, "timing_sense": arc.sense,
                     "timing_type": "combinational",
                     "cell_rise": scaled(tables["rise"], ns),
                     "rise_transition": scaled(tables["rise_slew"], ns),
                     "cell_fall": scaled(tables["fall"], ns),
                     "fall_transition": scaled(tables["fall_slew"], ns)}
            energy = {"related_pin": arc.pin,
                      "rise_power": scaled(tables["rise_energy"], pj),
                      "fall_power": scaled(tables["fall_energy"], pj)}
            if arc.when:
                group["when"] = arc.when
                energy["when"] = arc.when
            timing.append(group)
            power.append(energy)

        pins = [{"name": gate.output, "direction": "output", "function": gate.function,
                 "max_capacitance": MAX_LOAD, "timing": timing, "internal_power": power}]
        for pin in gate.inputs:
            pins.append({"name": pin, "direction": "input", **self.capacitance(charges, pin),
                         "internal_power": self.passive_groups(passive, pin)})
        states = sorted(leakage)
        return {"cell": self.bench.cell, "corner": self.bench.corner.name, "kind": gate.kind,
                "area": self.area, "leakage": {state: leakage[state] for state in states},
                "runs": self.bench.runs, "pins": pins}

    def collect(self, kind, key, detail, wave, tables, passive, charges, leakage, out):
        latch = self.cell
        vdd = self.vdd
        time = wave.time
        if kind == "data":
            i, j = key
            rise, fall = detail
            load = LOADS[j] * 1e-12
            d = wave[f"v({latch.data.lower()})"]
            q = wave[f"v({out})"]
            tables["data_rise"][i][j] = measure.delay(time, d, q, vdd, True, True, rise.start,
                                                      rise.stop)
            tables["data_fall"][i][j] = measure.delay(time, d, q, vdd, False, False, fall.start,
                                                      fall.stop)
            tables["data_rise_slew"][i][j] = measure.transition(time, q, vdd, True, rise.start,
                                                                rise.stop)
            tables["data_fall_slew"][i][j] = measure.transition(time, q, vdd, False, fall.start,
                                                                fall.stop)
            tables["data_rise_energy"][i][j] = self.energy(wave, rise, leakage) - load * vdd ** 2
            tables["data_fall_energy"][i][j] = self.energy(wave, fall, leakage)
            if j == 0:
                charges[latch.data]["rise"].append(self.charge(wave, latch.data, rise))
                charges[latch.data]["fall"].append(self.charge(wave, latch.data, fall))
        elif kind == "enable":
            i, j = key
            rise, fall = detail[:2]
            load = LOADS[j] * 1e-12
            clock = wave[f"v({latch.enable.lower()})"]
            q = wave[f"v({out})"]
            rise_cause, fall_cause = latch.enable_edges()
            tables["enable_rise"][i][j] = measure.delay(time, clock, q, vdd, rise_cause, True,
                                                        rise.start, rise.stop)
            tables["enable_fall"][i][j] = worst(
                measure.delay(time, clock, q, vdd, fall_cause, False, window.start, window.stop)
                for window in detail[1:])
            tables["enable_rise_slew"][i][j] = measure.transition(time, q, vdd, True, rise.start,
                                                                  rise.stop)
            tables["enable_fall_slew"][i][j] = worst(
                measure.transition(time, q, vdd, False, window.start, window.stop)
                for window in detail[1:])
            tables["enable_rise_energy"][i][j] = self.energy(wave, rise, leakage) \
                - load * vdd ** 2
            tables["enable_fall_energy"][i][j] = self.energy(wave, fall, leakage)
            if j == 0:
                charges[latch.enable]["rise" if rise_cause else "fall"].append(
                    self.charge(wave, latch.enable, rise))
                charges[latch.enable]["rise" if fall_cause else "fall"].append(
                    self.charge(wave, latch.enable, fall))
        else:
            pin = latch.data if kind == "data_passive" else latch.enable
            for window in detail:
                level = measure.value_at(time, wave[f"v({pin.lower()})"], window.stop)
                edge = "rise" if level > vdd / 2 else "fall"
                when = window.state
                energy = self.energy(wave, window, leakage)
                passive.setdefault(pin, {}).setdefault(self.passive_when(pin, when), {}) \
                    .setdefault(edge, [None] * len(SLEWS))[key] = energy
                charges[pin][edge].append(self.charge(wave, pin, window))

    def passive_when(self, pin, state):
        # a pin's own level is the edge, so it drops out of the when
        return "&".join(term for term in state.split("&") if term.lstrip("!") != pin)

    def constraint_probe(self, kind, rising, enable_slew, data_slew):
        latch = self.cell
        vdd = self.vdd
        new = 1 if rising else 0
        old = 1 - new

        def make(value):
            return latch.constraint_run(vdd, kind, rising, enable_slew, data_slew, value)

        def passes(wave, value):
            return latch.constraint_passes(kind, wave, vdd, old, new, enable_slew)

        return make, passes

    def width_probe(self, slew, data):
        latch = self.cell
        vdd = self.vdd

        def make(value):
            return latch.width_run(vdd, slew, value, data)

        def passes(wave, value):
            return latch.width_passes(wave, vdd, data, slew)

        return make, passes

    def constraints(self):
        # the grid is searched one anti-diagonal at a time, and each point is seeded from the
        # points already found beside it, so most searches start a few tens of ps wide
        found = {}
        clock_slews = self.cell.clock_slews
        data_slews = self.cell.data_slews
        rows, columns = len(clock_slews), len(data_slews)
        slews = sorted(set(between(clock_slews)) | set(between(WIDTH_SLEWS)))
        self.cell.settle_references(self.bench, self.vdd, slews)
        for diagonal in range(rows + columns - 1):
            searches = []
            for kind in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    for row in range(max(0, diagonal - columns + 1), min(diagonal, rows - 1) + 1):
                        column = diagonal - row
                        enable_slew = clock_slews[row]
                        data_slew = data_slews[column]
                        make, passes = self.constraint_probe(kind, edge == "rise", enable_slew,
                                                             data_slew)
                        if diagonal == 0:
                            reach = ramp(enable_slew) + ramp(data_slew) + 0.6e-9
                            low, high = -reach, reach
                        else:
                            table = {(i, j): found[f"{kind}/{edge}/{clock_slews[i]}/"
                                                   f"{data_slews[j]}"]
                                     for i in range(rows) for j in range(columns)
                                     if i + j < diagonal}
                            low, high = seed_grid(clock_slews, table, row, column, data_slews)
                        searches.append(Search(f"{kind}/{edge}/{enable_slew}/{data_slew}",
                                               make, passes, low, high))
            if diagonal < len(WIDTH_SLEWS):
                slew = WIDTH_SLEWS[diagonal]
                for data in (0, 1):
                    make, passes = self.width_probe(slew, data)
                    if diagonal == 0:
                        low, high = 1e-12, ramp(slew) + 1.0e-9
                    else:
                        table = {(i, 0): found[f"width/{WIDTH_SLEWS[i]}/{data}"]
                                 for i in range(diagonal)}
                        low, high = seed_grid(WIDTH_SLEWS, table, diagonal, 0)
                    searches.append(Search(f"width/{slew}/{data}", make, passes, low, high))
            found.update(bisect(self.bench, searches))

        self.check_between(found)
        for slew in WIDTH_SLEWS:
            found[f"width/{slew}"] = worst(found.pop(f"width/{slew}/{data}") for data in (0, 1))
        return found

    def check_between(self, found):
        # a timing tool interpolates between grid points, so the cell must also work halfway
        # between them, where a curved constraint is most optimistic, within the same 5% or
        # 2 ps that a grid point is allowed
        probes, where = [], []
        clock_slews = self.cell.clock_slews
        data_slews = self.cell.data_slews
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                table = [[found[f"{kind}/{edge}/{enable}/{data}"] for data in data_slews]
                         for enable in clock_slews]
                for enable_slew in between(clock_slews):
                    for data_slew in between(data_slews):
                        if enable_slew in clock_slews and data_slew in data_slews:
                            continue
                        grid = Table(clock_slews, data_slews, table)
                        value = lookup(grid, enable_slew, data_slew)
                        probes.append(self.constraint_probe(kind, edge == "rise", enable_slew,
                                                            data_slew) + (value,))
                        where.append(f"{kind}/{edge} at {self.cell.enable} {enable_slew:g} ns, "
                                     f"{self.cell.data} {data_slew:g} ns")
        for data in (0, 1):
            table = [[found[f"width/{slew}/{data}"]] for slew in WIDTH_SLEWS]
            for slew in between(WIDTH_SLEWS):
                if slew in WIDTH_SLEWS:
                    continue
                value = lookup(Table(WIDTH_SLEWS, [], table), slew)
                probes.append(self.width_probe(slew, data) + (value,))
                where.append(f"width capturing {data} at {self.cell.enable} {slew:g} ns")

        probes = [(make, passes, value + max(BETWEEN_SHARE * abs(value), BETWEEN_FLOOR))
                  for make, passes, value in probes]
        waves = self.bench.simulate([make(value) for make, _, value in probes])
        misses = [f"{place} ({value * 1e12:.1f} ps)"
                  for (_, passes, value), place, wave in zip(probes, where, waves)
                  if not passes(wave, value)]
        if misses:
            raise CharacteriseError("the cell fails at values interpolated between grid "
                                    f"points: {'; '.join(misses)}")

    def model(self, leakage, tables, passive, charges, constraints):
        latch = self.cell
        ns = 1e9
        pj = 1e12

        def scaled(name, factor):
            return [[value * factor for value in row] for row in tables[name]]

        def constraint_table(kind, edge):
            return [[constraints[f"{kind}/{edge}/{enable}/{data}"] * ns
                     for data in latch.data_slews] for enable in latch.clock_slews]

        constraint_template = constraint_name(latch.clock_slews, latch.data_slews)

        enable_type = "rising_edge" if latch.open_level == 1 else "falling_edge"
        closing = "falling" if latch.open_level == 1 else "rising"
        width_key = "rise_constraint" if latch.open_level == 1 else "fall_constraint"
        gate = latch.kind == "clock_gate"

        def arc(related, sense, timing_type, prefix):
            return {"related_pin": related, "timing_sense": sense, "timing_type": timing_type,
                    "cell_rise": scaled(f"{prefix}_rise", ns),
                    "rise_transition": scaled(f"{prefix}_rise_slew", ns),
                    "cell_fall": scaled(f"{prefix}_fall", ns),
                    "fall_transition": scaled(f"{prefix}_fall_slew", ns)}

        def energy(related, prefix):
            return {"related_pin": related,
                    "rise_power": scaled(f"{prefix}_rise_energy", pj),
                    "fall_power": scaled(f"{prefix}_fall_energy", pj)}

        if gate:
            output = {"name": latch.output, "direction": "output",
                      "function": f"{latch.enable}&IQ", "flags": ["clock_gate_out_pin"],
                      "max_capacitance": MAX_LOAD,
                      "timing": [arc(latch.enable, "positive_unate", "combinational", "enable")],
                      "internal_power": [energy(latch.enable, "enable")]}
        else:
            output = {"name": latch.output, "direction": "output", "function": "IQ",
                      "max_capacitance": MAX_LOAD,
                      "timing": [arc(latch.data, "positive_unate", "combinational", "data"),
                                 arc(latch.enable, "non_unate", enable_type, "enable")],
                      "internal_power": [energy(latch.data, "data"),
                                         energy(latch.enable, "enable")]}
        checks = [{"related_pin": latch.enable, "timing_type": f"{kind}_{closing}",
                   "template": constraint_template,
                   "rise_constraint": constraint_table(kind, "rise"),
                   "fall_constraint": constraint_table(kind, "fall")} for kind in ("setup", "hold")]
        width = {"related_pin": latch.enable, "timing_type": "min_pulse_width",
                 width_key: [constraints[f"width/{slew}"] * ns for slew in WIDTH_SLEWS]}
        data = {"name": latch.data, "direction": "input", **self.capacitance(charges, latch.data),
                "timing": checks, "internal_power": self.passive_groups(passive, latch.data)}
        enable = {"name": latch.enable, "direction": "input", "clock": True,
                  **self.capacitance(charges, latch.enable), "timing": [width],
                  "internal_power": self.passive_groups(passive, latch.enable)}

        model = {
            "cell": self.bench.cell,
            "corner": self.bench.corner.name,
            "kind": latch.kind,
            "area": self.area,
            "leakage": {state: leakage[state] for state in sorted(leakage)},
            "runs": self.bench.runs,
            "latch": {"enable": latch.enable if latch.open_level == 1 else f"!{latch.enable}",
                      "data_in": latch.data},
            "pins": [output, data, enable],
        }
        if gate:
            model["attributes"] = {"clock_gating_integrated_cell": "latch_posedge"}
            data["flags"] = ["clock_gate_enable_pin"]
            enable["flags"] = ["clock_gate_clock_pin"]
        return model

CELLS = {
    "apvet_latchp_1": lambda: Latch("D", "CLK", "Q", open_level=1),
    "apvet_clkgate_1": lambda: ClockGate("EN", "CLK", "GCLK"),
    "apvet_clkmux2_1": lambda: Combinational(
        ("A0", "A1", "S"), "X", "(!S&A0)|(S&A1)",
        [Arc("A0", "positive_unate", [{"S": 0, "A1": 0}, {"S": 0, "A1": 1}]),
         Arc("A1", "positive_unate", [{"S": 1, "A0": 0}, {"S": 1, "A0": 1}]),
         Arc("S", "positive_unate", [{"A0": 0, "A1": 1}], when="!A0&A1"),
         Arc("S", "negative_unate", [{"A0": 1, "A1": 0}], when="A0&!A1")],
        [("A0", {"S": 1, "A1": 0}), ("A0", {"S": 1, "A1": 1}),
         ("A1", {"S": 0, "A0": 0}), ("A1", {"S": 0, "A0": 1}),
         ("S", {"A0": 0, "A1": 0}), ("S", {"A0": 1, "A1": 1})]),
}


def characterise(cell, corner_name, build=BUILD, netlist=None):
    if cell not in CELLS:
        raise CharacteriseError(f"no timing recipe for {cell}")
    corners = load_corners()
    if corner_name not in corners:
        raise CharacteriseError(f"no corner {corner_name}; known: {' '.join(corners)}")
    corner = corners[corner_name]
    entry = load_template().cell(cell)
    area = round(entry.width * entry.height, 4)
    netlist = Path(netlist) if netlist else build / "extracted" / f"{cell}.spice"
    run_dir = build / "characterise" / corner.name / cell
    bench = Bench(netlist, cell, corner, run_dir)
    result = Characterisation(bench, CELLS[cell](), area).run()
    target = build / "characterise" / corner.name / f"{cell}.json"
    target.write_text(json.dumps(result, indent=1) + "\n")
    return target


# liberty
TEMPLATES = {
    "delay_7x7": ("lu_table_template", ["input_net_transition", "total_output_net_capacitance"],
                  [SLEWS, LOADS]),
    "energy_7x7": ("power_lut_template", ["input_transition_time",
                                          "total_output_net_capacitance"], [SLEWS, LOADS]),
    "energy_7": ("power_lut_template", ["input_transition_time"], [SLEWS]),
    "constraint_5x5": ("lu_table_template", ["related_pin_transition",
                                             "constrained_pin_transition"],
                       [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS]),
    "constraint_6x5": ("lu_table_template", ["related_pin_transition",
                                             "constrained_pin_transition"],
                       [GATE_CLOCK_SLEWS, CONSTRAINT_SLEWS]),
    "width_5": ("lu_table_template", ["related_pin_transition"], [WIDTH_SLEWS]),
}
TABLE_TEMPLATE = {
    "cell_rise": "delay_7x7", "cell_fall": "delay_7x7", "rise_transition": "delay_7x7",
    "fall_transition": "delay_7x7", "rise_constraint": "constraint_5x5",
    "fall_constraint": "constraint_5x5",
}


def constraint_name(clock_slews, data_slews):
    for name, (_, variables, indices) in TEMPLATES.items():
        if name.startswith("constraint_") and indices == [tuple(clock_slews), tuple(data_slews)]:
            return name
    raise CharacteriseError("no constraint template has the index "
                            f"{list(clock_slews)} x {list(data_slews)}")


def number(value):
    if not math.isfinite(value):
        raise CharacteriseError(f"a figure is not finite: {value}")
    return f"{value:.6g}"


def index_text(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def table_lines(name, template, values, indent):
    pad = " " * indent
    _, _, indices = TEMPLATES[template]
    lines = [f"{pad}{name} ({template}) {{"]
    for k, index in enumerate(indices, start=1):
        lines.append(f"{pad}  index_{k} ({index_text(index)});")
    if isinstance(values[0], list):
        if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
            raise CharacteriseError(f"{name}: table size does not match {template}")
        rows = [index_text(row) for row in values]
        lines.append(f"{pad}  values ( \\")
        lines += [f"{pad}    {row}{', ' if k < len(rows) - 1 else ''}\\" for k, row in
                  enumerate(rows)]
        lines.append(f"{pad}  );")
    else:
        if len(values) != len(indices[0]) or len(indices) != 1:
            raise CharacteriseError(f"{name}: table size does not match {template}")
        lines.append(f"{pad}  values ({index_text(values)});")
    lines.append(f"{pad}}}")
    return lines


def library_name(corner):
    return f"{LIBRARY}_{corner.name}"


def liberty_text(corner, cells):
    name = library_name(corner)
    lines = [
        f"library ({name}) {{",
        '  comment : "written by apvet.characterise from the netlists of signoff extract";',
        "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  current_unit : \"1uA\";",
        "  capacitive_load_unit (1, pf);",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  default_max_transition : {number(MAX_SLEW)};",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
        "  default_cell_leakage_power : 0;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {name};",
    ]
    for template, (group, variables, indices) in TEMPLATES.items():
        lines.append(f"  {group} ({template}) {{")
        for k, variable in enumerate(variables, start=1):
            lines.append(f"    variable_{k} : {variable};")
        for k, index in enumerate(indices, start=1):
            lines.append(f"    index_{k} ({index_text(index)});")
        lines.append("  }")

    for cell in cells:
        lines += cell_lines(cell)
    lines += ["}", ""]
    return "\n".join(lines)


def cell_lines(cell):
    lines = [f"  cell ({cell['cell']}) {{", f"    area : {number(cell['area'])};"]
    for key, value in cell.get("attributes", {}).items():
        lines.append(f'    {key} : "{value}";')
    leakage = cell["leakage"]
    lines.append(f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};")
    for when, value in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {number(value)};", "    }"]
    for pin in cell["pins"]:
        lines.append(f"    pin ({pin['name']}) {{")
        if pin.get("clock"):
            lines.append("      clock : true;")
        for flag in pin.get("flags", []):
            lines.append(f"      {flag} : true;")
        lines.append(f"      direction : {pin['direction']};")
        for key in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
            if key in pin:
                lines.append(f"      {key} : {number(pin[key])};")
        if "function" in pin:
            lines.append(f'      function : "{pin["function"]}";')
        if "max_capacitance" in pin or pin["direction"] == "input":
            lines.append(f"      max_transition : {number(MAX_SLEW)};")
        for arc in pin.get("timing", []):
            lines.append("      timing () {")
            lines.append(f'        related_pin : "{arc["related_pin"]}";')
            if "when" in arc:
                lines.append(f'        when : "{arc["when"]}";')
            if "timing_sense" in arc:
                lines.append(f"        timing_sense : {arc['timing_sense']};")
            lines.append(f"        timing_type : {arc['timing_type']};")
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                        "rise_constraint", "fall_constraint"):
                if key in arc:
                    if arc["timing_type"] == "min_pulse_width":
                        template = "width_5"
                    else:
                        template = arc.get("template", TABLE_TEMPLATE[key])
                    lines += table_lines(key, template, arc[key], 8)
            lines.append("      }")
        for group in pin.get("internal_power", []):
            lines.append("      internal_power () {")
            if "related_pin" in group:
                lines.append(f'        related_pin : "{group["related_pin"]}";')
            if "when" in group:
                lines.append(f'        when : "{group["when"]}";')
            for key in ("rise_power", "fall_power"):
                values = group[key]
                template = "energy_7x7" if isinstance(values[0], list) else "energy_7"
                lines += table_lines(key, template, values, 8)
            lines.append("      }")
        lines.append("    }")
    if "latch" in cell:
        lines += ["    latch (IQ, IQN) {", f'      enable : "{cell["latch"]["enable"]}";',
                  f'      data_in : "{cell["latch"]["data_in"]}";', "    }"]
    lines.append("  }")
    return lines


def write_liberty(corner_name, cells, build=BUILD):
    corners = load_corners()
    if corner_name not in corners:
        raise CharacteriseError(f"no corner {corner_name}")
    corner = corners[corner_name]
    models = []
    for cell in cells:
        path = build / "characterise" / corner.name / f"{cell}.json"
        if not path.is_file():
            raise CharacteriseError(f"{cell} is not characterised at {corner.name}: no {path}")
        try:
            model = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise CharacteriseError(f"{path}: {error}") from None
        if model.get("cell") != cell or model.get("corner") != corner.name:
            raise CharacteriseError(f"{path} holds another cell or corner")
        models.append(model)
    target = build / "lib" / f"{library_name(corner)}.lib"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(liberty_text(corner, models))
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apvet.characterise")
    parser.add_argument("--build", type=Path, default=BUILD)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("cell")
    run.add_argument("--corner", required=True)
    liberty = commands.add_parser("liberty")
    liberty.add_argument("cells", nargs="+")
    liberty.add_argument("--corner", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            target = characterise(args.cell, args.corner, args.build)
        else:
            target = write_liberty(args.corner, args.cells, args.build)
    except (CharacteriseError, SimulationError, MeasureError, LibertyError,
            TemplateError) as error:
        print(f"apvet.characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
