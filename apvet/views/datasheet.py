import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from apvet import liberty
from apvet.liberty import LibertyError
from apvet.views import verilog
from apvet.views.verilog import VerilogError

ROOT = Path(__file__).resolve().parent.parent.parent
LIBS = ("apvet_typ_1p20V_25C.lib", "apvet_slow_1p08V_125C.lib")
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# the PDK cell of the same function, and its names for our pins
REFERENCES = {
    "apvet_latchp_1": ("sg13g2_dlhq_1", {"D": "D", "CLK": "GATE", "Q": "Q"}),
    "apvet_clkgate_1": ("sg13g2_lgcp_1", {"CLK": "CLK", "EN": "GATE", "GCLK": "GCLK"}),
    "apvet_clkmux2_1": ("sg13g2_mux2_1", {"A0": "A0", "A1": "A1", "S": "S", "X": "X"}),
}

# an em dash, because a bare "-" in a list-table cell is read as an empty bullet list
NO_COUNTERPART = "\u2014"

TIME_UNITS = {"1ps": 1.0, "1ns": 1e3}
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}
LEAKAGE_UNITS = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6}


class DatasheetError(RuntimeError):
    pass


class Absent(DatasheetError):
    """The cell has no arc or power group for a figure."""


@dataclass
class Side:
    cell: liberty.Group
    pins: dict
    path: Path

    @property
    def library(self):
        return self.cell.library()

    def pin(self, name):
        own = self.pins.get(name, name)
        group = self.cell.find("pin", own)
        if group is None:
            raise DatasheetError(f"{self.cell.where()}: cell {self.cell.args[0]} has no pin {own}")
        return group

    def names(self):
        ours = {own: name for name, own in self.pins.items()}
        return {pin.args[0]: ours.get(pin.args[0], pin.args[0]) for pin in self.cell.all("pin")}


@dataclass
class Point:
    slew: float
    load: float
    clock_slew: float = None
    data_slew: float = None
    pulse_slew: float = None

    def delay(self):
        return {"input_net_transition": self.slew, "input_transition_time": self.slew,
                "total_output_net_capacitance": self.load}

    def constraint(self):
        return {"related_pin_transition": self.clock_slew,
                "constrained_pin_transition": self.data_slew}

    def width(self):
        return {"related_pin_transition": self.pulse_slew,
                "constrained_pin_transition": self.pulse_slew}


# reading

def find_cell(library, name):
    cell = library.find("cell", name)
    if cell is None:
        raise DatasheetError(f"{library.source} has no cell {name}")
    return cell


def corner_name(library):
    name = library.args[0] if library.args else ""
    match = re.fullmatch(r"[A-Za-z0-9]+_((?:typ|slow|fast)_\w+)", name)
    if match is None:
        raise DatasheetError(f"{library.source}: library {name!r} does not name a corner "
                             "such as apvet_typ_1p20V_25C")
    return match.group(1)


def kit_path(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DatasheetError("PDK_ROOT is not set, so the PDK's Liberty cannot be found")
    path = Path(root) / KIT_LIB.format(corner=corner)
    if not path.is_file():
        raise DatasheetError(f"no PDK Liberty for corner {corner} at {path}")
    return path


def units(library):
    time = library.attrs.get("time_unit")
    leakage = library.attrs.get("leakage_power_unit")
    load = library.complex.get("capacitive_load_unit", [[]])[0]
    load = f"{load[0]}{load[1].lower()}" if len(load) == 2 else ""
    if time not in TIME_UNITS or leakage not in LEAKAGE_UNITS or load not in ("1ff", "1pf"):
        raise DatasheetError(f"{library.source}: units time {time}, capacitance {load or 'none'}, "
                             f"leakage {leakage} are not ones this page converts")
    capacitance = CAPACITANCE_UNITS[load[1:]]
    # internal energy is in capacitance times volts squared, so pJ for pF
    return {"ps": TIME_UNITS[time], "fF": capacitance, "fJ": capacitance,
            "pW": LEAKAGE_UNITS[leakage]}


def operating_conditions(library):
    name = library.attrs.get("default_operating_conditions")
    group = library.find("operating_conditions", name) if name else None
    if group is None:
        group = library.find("operating_conditions")
    if group is None:
        raise DatasheetError(f"{library.source} has no operating_conditions")
    return float(group.attrs["voltage"]), float(group.attrs["temperature"])


# boolean functions

def evaluate(tree, values):
    operator, operand = tree
    if operator == "name":
        return values[operand]
    if operator == "~":
        return not evaluate(operand, values)
    results = [evaluate(term, values) for term in operand]
    if operator == "&":
        return all(results)
    if operator == "|":
        return any(results)
    return sum(results) % 2 == 1


def truth_table(text, names, variables, where):
    try:
        tree = verilog.parse_function(text, names, where)
    except VerilogError as error:
        raise DatasheetError(str(error)) from None
    values = {"1'b0": False, "1'b1": True}
    rows = []
    for row in itertools.product((False, True), repeat=len(variables)):
        values.update(zip(variables, row))
        rows.append(evaluate(tree, values))
    return tuple(rows)


def same_function(side, text, wanted, where, states=()):
    """Whether an expression in the side's own pin names equals one in our pin names."""
    names = side.names()
    names.update((state, state) for state in states)
    ours = {name: name for name in names.values()}
    variables = sorted(ours)
    return (truth_table(text, names, variables, where)
            == truth_table(wanted, ours, variables, where))


def same_state(side, group, when):
    if "when" not in group.attrs or when is None:
        return "when" not in group.attrs and when is None
    return same_function(side, group.attrs["when"], when, f"{group.where()} when")


# tables

def template_variables(group):
    if not group.args:
        return []
    for candidate in group.library().groups:
        if candidate.kind.endswith("template") and group.args[0] in candidate.args:
            return [candidate.attrs[name] for name in ("variable_1", "variable_2")
                    if name in candidate.attrs]
    raise DatasheetError(f"{group.where()}: no template {group.args[0]}")


def at(group, point):
    # order the point by the table's own template, because the PDK puts the constrained
    # pin first in its constraint tables and our characteriser puts the related pin first
    variables = template_variables(group)
    missing = [name for name in variables if name not in point]
    if missing:
        raise DatasheetError(f"{group.where()}: {group.kind} is indexed by {', '.join(missing)}, "
                             "which this figure has no value for")
    return liberty.lookup(group, *(point[name] for name in variables))


def middle(group):
    data = liberty.table(group)
    variables = template_variables(group)
    indexes = [data.index_1, data.index_2][:len(variables)]
    if any(not index for index in indexes):
        raise DatasheetError(f"{group.where()}: {group.kind} has no index to take a middle of")
    return {name: index[(len(index) - 1) // 2] for name, index in zip(variables, indexes)}


def child(group, kind):
    found = group.find(kind)
    if found is None:
        raise DatasheetError(f"{group.where()}: {group.kind} has no {kind}")
    return found


def arc(side, pin, related, timing_type, when=None):
    """The timing group of one arc, matching a when in our pin names by its truth table."""
    related = side.pins.get(related, related)
    for timing in side.pin(pin).all("timing"):
        if (related in timing.attrs.get("related_pin", "").split()
                and timing.attrs.get("timing_type", "combinational") == timing_type
                and same_state(side, timing, when)):
            return timing
    condition = f" when {when}" if when else ""
    raise Absent(f"{side.cell.where()}: {side.cell.args[0]} has no {timing_type} arc "
                 f"from {related} to {side.pins.get(pin, pin)}{condition}")


def middle_point(side, delay_arc=("Q", "CLK", "rising_edge"),
                 setup_arc=("D", "CLK", "setup_falling"), width=("CLK", "rise")):
    delay = middle(child(arc(side, *delay_arc), "cell_rise"))
    try:
        point = Point(slew=delay["input_net_transition"],
                      load=delay["total_output_net_capacitance"])
        if setup_arc:
            constraint = middle(child(arc(side, *setup_arc), "rise_constraint"))
            point.clock_slew = constraint["related_pin_transition"]
            point.data_slew = constraint["constrained_pin_transition"]
        if width:
            clock, edge = width
            table = child(arc(side, clock, clock, "min_pulse_width"), f"{edge}_constraint")
            point.pulse_slew = next(iter(middle(table).values()))
    except KeyError as error:
        raise DatasheetError(f"{side.cell.where()}: a table of {side.cell.args[0]} is not "
                             f"indexed by {error.args[0]}") from None
    return point


# figures, in the units of the Liberty file

def delays(side, point):
    clock = arc(side, "Q", "CLK", "rising_edge")
    data = arc(side, "Q", "D", "combinational")
    return {
        "CLK to Q, rise": at(child(clock, "cell_rise"), point.delay()),
        "CLK to Q, fall": at(child(clock, "cell_fall"), point.delay()),
        "D to Q, rise": at(child(data, "cell_rise"), point.delay()),
        "D to Q, fall": at(child(data, "cell_fall"), point.delay()),
    }


def transitions(side, point):
    clock = arc(side, "Q", "CLK", "rising_edge")
    data = arc(side, "Q", "D", "combinational")
    return {
        "Q rise from CLK": at(child(clock, "rise_transition"), point.delay()),
        "Q fall from CLK": at(child(clock, "fall_transition"), point.delay()),
        "Q rise from D": at(child(data, "rise_transition"), point.delay()),
        "Q fall from D": at(child(data, "fall_transition"), point.delay()),
    }


def constraints(side, point):
    setup = arc(side, "D", "CLK", "setup_falling")
    hold = arc(side, "D", "CLK", "hold_falling")
    return {
        "setup, D rising": at(child(setup, "rise_constraint"), point.constraint()),
        "setup, D falling": at(child(setup, "fall_constraint"), point.constraint()),
        "hold, D rising": at(child(hold, "rise_constraint"), point.constraint()),
        "hold, D falling": at(child(hold, "fall_constraint"), point.constraint()),
    }


def pulse_width(side, point, clock="CLK", edge="rise"):
    width = arc(side, clock, clock, "min_pulse_width")
    return at(child(width, f"{edge}_constraint"), point.width())


def delay(side, point, output, related, timing_type, edge, when=None):
    timing = arc(side, output, related, timing_type, when)
    return at(child(timing, f"cell_{edge}"), point.delay())


def constraint(side, point, pin, related, timing_type, edge):
    timing = arc(side, pin, related, timing_type)
    return at(child(timing, f"{edge}_constraint"), point.constraint())


def cycle_energy(group, point):
    return at(child(group, "rise_power"), point) + at(child(group, "fall_power"), point)


def mean_energy(groups, point):
    # the default group without a when is left out where the pin has states
    chosen = [group for group in groups if "when" in group.attrs] or groups
    return sum(cycle_energy(group, point.delay()) for group in chosen) / len(chosen)


def output_energy(side, output, related, point):
    related = side.pins.get(related, related)
    groups = [group for group in side.pin(output).all("internal_power")
              if related in group.attrs.get("related_pin", "").split()]
    if not groups:
        raise Absent(f"{side.cell.where()}: {side.cell.args[0]} has no internal power "
                     f"on {side.pins.get(output, output)} from {related}")
    return mean_energy(groups, point)


def input_energy(side, pin, point):
    groups = side.pin(pin).all("internal_power")
    if not groups:
        raise Absent(f"{side.cell.where()}: {side.cell.args[0]} has no internal power "
                     f"on {side.pins.get(pin, pin)}")
    return mean_energy(groups, point)


def energies(side, point):
    return {
        "Q switched from CLK": output_energy(side, "Q", "CLK", point),
        "Q switched from D": output_energy(side, "Q", "D", point),
        "D toggled, Q held": input_energy(side, "D", point),
        "CLK toggled, Q held": input_energy(side, "CLK", point),
    }


def leakage(side):
    states = [(float(group.attrs["value"]), group.attrs.get("when", ""))
              for group in side.cell.all("leakage_power")]
    if not states:
        raise DatasheetError(f"{side.cell.where()}: {side.cell.args[0]} has no leakage states")
    if "cell_leakage_power" not in side.cell.attrs:
        raise DatasheetError(f"{side.cell.where()}: {side.cell.args[0]} has no "
                             "cell_leakage_power")
    return {
        "cell": float(side.cell.attrs["cell_leakage_power"]),
        "mean": sum(value for value, _ in states) / len(states),
        "lowest": min(states),
        "highest": max(states),
        "states": len(states),
    }


def capacitance(side, pin):
    group = side.pin(pin)
    if "capacitance" not in group.attrs:
        raise DatasheetError(f"{group.where()}: pin {group.args[0]} has no capacitance")
    return float(group.attrs["capacitance"])


def area(side):
    if "area" not in side.cell.attrs:
        raise DatasheetError(f"{side.cell.where()}: {side.cell.args[0]} has no area")
    return float(side.cell.attrs["area"])


def latch(side):
    group = child(side.cell, "latch")
    enable = group.attrs.get("enable", "").replace(" ", "")
    data = group.attrs.get("data_in", "")
    clock = side.pins.get("CLK", "CLK")
    if data != side.pins.get("D", "D") or enable not in (clock, f"!{clock}"):
        raise DatasheetError(f"{group.where()}: latch enable {enable!r} and data_in {data!r} "
                             f"are not D and {clock}")
    return not enable.startswith("!")


def clock_gate(side):
    cell = side.cell
    kind = cell.attrs.get("clock_gating_integrated_cell")
    if kind != "latch_posedge":
        raise DatasheetError(f"{cell.where()}: {cell.args[0]} has clock_gating_integrated_cell "
                             f"{kind!r}, not latch_posedge")
    group = child(cell, "latch")
    state = group.args[0] if group.args else ""
    checks = (("latch enable", group.attrs.get("enable"), "!CLK"),
              ("latch data_in", group.attrs.get("data_in"), "EN"),
              ("GCLK function", side.pin("GCLK").attrs.get("function"), f"CLK&{state}"))
    for what, text, wanted in checks:
        where = f"{group.where()} {what}"
        if text is None or not same_function(side, text, wanted, where, states=(state,)):
            raise DatasheetError(f"{where}: {text!r} is not {wanted}")


def multiplexer(side):
    pin = side.pin("X")
    function = pin.attrs.get("function")
    wanted = "(!S&A0)|(S&A1)"
    where = f"{pin.where()} X function"
    if function is None or not same_function(side, function, wanted, where):
        raise DatasheetError(f"{where}: {function!r} is not {wanted}")


def select_states(side, output="X", select="S"):
    whens = [timing.attrs.get("when") for timing in side.pin(output).all("timing")
             if select in timing.attrs.get("related_pin", "").split()
             and timing.attrs.get("timing_type", "combinational") == "combinational"]
    if not whens:
        raise DatasheetError(f"{side.cell.where()}: {side.cell.args[0]} has no combinational arc "
                             f"from {select} to {output}")
    return whens


def supplies(cell, lef):
    pg_pins = [(group.args[0], group.attrs.get("pg_type", "supply").replace("primary_", ""))
               for group in cell.all("pg_pin")]
    if pg_pins:
        return pg_pins
    lef = Path(lef)
    if not lef.is_file():
        raise DatasheetError(f"the Liberty has no pg_pin and there is no LEF at {lef}")
    uses = re.findall(r"^\s*PIN (\S+)\n(?:(?!\s*END \1\n).*\n)*?\s*USE (POWER|GROUND) ;",
                      lef.read_text(), re.M)
    return [(name, use.lower()) for name, use in uses]


# page

@dataclass
class Corner:
    name: str
    ours: Side
    kit: Side
    point: Point
    voltage: float
    temperature: float

    @property
    def label(self):
        return f"{self.name.split('_')[0]}, {self.voltage:g} V, {self.temperature:g} C"


def load(cell, libs):
    if cell not in REFERENCES or cell not in PAGES:
        raise DatasheetError(f"no PDK reference cell is known for {cell}")
    reference, kit_pins = REFERENCES[cell]
    corners = []
    for path in libs:
        library = liberty.read(path)
        ours = Side(find_cell(library, cell), {}, Path(path))
        name = corner_name(library)
        kit_file = kit_path(name)
        kit = Side(find_cell(liberty.read(kit_file), reference), kit_pins, Path(kit_file))
        for side in (ours, kit):
            if units(side.library) != units(ours.library):
                raise DatasheetError(f"{side.path} and {ours.path} use different units")
        voltage, temperature = operating_conditions(library)
        corners.append(Corner(name, ours, kit, PAGES[cell].middle_point(ours), voltage,
                              temperature))
    if not corners:
        raise DatasheetError("no Liberty file given")
    return corners


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).name


def files(paths):
    names = [f"``{shown(path)}``" for path in paths]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header, *rows]:
        for index, entry in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {entry}".rstrip())
    return lines + [""]


def number(value, digits=1):
    text = f"{value:.{digits}f}"
    # a small negative figure rounds to -0.00, which reads as a sign that means nothing
    if text.startswith("-") and float(text) == 0:
        text = text[1:]
    return text


class Page:
    output = None
    pin_order = ()
    check = None
    width = None
    switched = ()
    toggled = ()
    delay_note = ""

    def __init__(self, cell, corners, picture):
        self.cell = cell
        self.corners = corners
        self.picture = picture
        self.reference, self.kit_pins = REFERENCES[cell]
        self.scale = units(corners[0].ours.library)
        self.dashes = False

    @classmethod
    def middle_point(cls, side):
        related, timing_type, _ = cls.delay_arcs(side)[0]
        setup = None
        if cls.check:
            data, edge = cls.check
            setup = (data, "CLK", f"setup_{edge}")
        width = ("CLK", "rise" if cls.width == "high" else "fall") if cls.width else None
        return middle_point(side, (cls.output, related, timing_type), setup, width)

    @classmethod
    def delay_arcs(cls, side):
        raise NotImplementedError

    def header(self):
        columns = []
        for corner in self.corners:
            columns += [f"{self.cell} ({corner.label})", f"{self.reference} ({corner.label})"]
        return columns

    def comparison(self, title, rows):
        widths = [28] + [72 // (2 * len(self.corners))] * (2 * len(self.corners))
        return list_table(title, widths, ["Figure", *self.header()], rows)

    def row(self, label, figure, unit, digits=1):
        values = []
        for corner in self.corners:
            for side in (corner.ours, corner.kit):
                try:
                    value = figure(corner, side)
                except Absent:
                    if side is corner.ours:
                        raise
                    self.dashes = True
                    values.append(NO_COUNTERPART)
                    continue
                values.append(number(value * self.scale[unit], digits))
        return [f"{label} ({unit})", *values]

    def state_row(self, label, key):
        values = []
        for corner in self.corners:
            for side in (corner.ours, corner.kit):
                value, when = leakage(side)[key]
                values.append(f"{number(value * self.scale['pW'])} ({when})")
        return [f"{label} (pW)", *values]

    def point_row(self, label, value, unit):
        values = []
        for corner in self.corners:
            text = number(value(corner.point) * self.scale[unit], 1)
            values += [text, text]
        return [f"{label} ({unit})", *values]

    def source(self):
        ours = files(corner.ours.path for corner in self.corners)
        kit = files(corner.kit.path for corner in self.corners)
        built = all(shown(corner.ours.path).startswith(("lib/", "build/lib/"))
                    for corner in self.corners)
        run = (" (``make lib``, apvet.characterise on the netlist from ``signoff extract``)"
               if built else "")
        dashes = (f" A dash marks a figure for which ``{self.reference}`` has no arc or power "
                  "group." if self.dashes else "")
        return [f"Every figure of ``{self.cell}`` on this page is read from {ours}{run}. "
                f"Those of ``{self.reference}`` are read from the PDK's own Liberty ({kit}), "
                f"interpolated at the same index point where a table is involved.{dashes}", ""]

    def title(self):
        return [self.cell, "=" * len(self.cell), ""]

    def function(self):
        raise NotImplementedError

    def layout(self):
        ours = self.corners[0].ours
        rows = [[f"``{self.cell}``", number(area(ours), 3)],
                [f"``{self.reference}``", number(area(self.corners[0].kit), 3)]]
        return (list_table("Area", (60, 40), ("Cell", "Area (um2)"), rows)
                + [f".. image:: {self.picture}", f"   :alt: layout of {self.cell}", "",
                   "The picture is generated by ``python -m apvet.views.picture`` (``make "
                   f"datasheets``) from ``build/gds/{self.cell}.gds``, the GDS that the cell's "
                   "generator draws, in the PDK's layer colours. It is committed beside this "
                   "page.", ""])

    def pins(self, lef):
        rows = []
        for name in self.pin_order:
            group = self.corners[0].ours.pin(name)
            direction = group.attrs.get("direction", "")
            values = []
            for corner in self.corners:
                for side in (corner.ours, corner.kit):
                    if direction == "input":
                        values.append(number(capacitance(side, name) * self.scale["fF"], 2))
                    else:
                        values.append("")
            rows.append([name, direction, *values])
        for name, kind in supplies(self.corners[0].ours.cell, lef):
            rows.append([name, kind] + [""] * (2 * len(self.corners)))
        columns = [f"C (fF), {label}" for label in self.header()]
        widths = [10, 10] + [80 // (2 * len(self.corners))] * (2 * len(self.corners))
        return (list_table("Pins", widths, ("Pin", "Direction", *columns), rows))

    def delays(self):
        rows = [self.point_row("Input slew, 20 to 80 %", lambda point: point.slew, "ps"),
                self.point_row("Load", lambda point: point.load, "fF")]
        for related, timing_type, when in self.delay_arcs(self.corners[0].ours):
            for edge in ("rise", "fall"):
                label = f"{related} to {self.output}, {edge}"
                if when:
                    label += f", when ``{when}``"
                figure = (lambda corner, side, related=related, timing_type=timing_type,
                          edge=edge, when=when:
                          delay(side, corner.point, self.output, related, timing_type, edge, when))
                rows.append(self.row(label, figure, "ps"))
        return (["Delays", "------", "",
                 "Delays are taken at the middle point of the delay tables of "
                 f"``{self.cell}``, whose input slew and {self.output} load are given in the "
                 "first two rows. A delay runs from 50 % of the input swing to 50 % of the "
                 f"output swing.{self.delay_note}", ""]
                + self.comparison("Delays", rows))

    def checks(self):
        if not self.check:
            return []
        data, edge = self.check
        moves = "falls" if edge == "falling" else "rises"
        rows = [self.point_row("CLK slew", lambda point: point.clock_slew, "ps"),
                self.point_row(f"{data} slew", lambda point: point.data_slew, "ps")]
        for check in ("setup", "hold"):
            for data_edge, moving in (("rise", "rising"), ("fall", "falling")):
                figure = (lambda corner, side, check=check, data_edge=data_edge:
                          constraint(side, corner.point, data, "CLK", f"{check}_{edge}",
                                     data_edge))
                rows.append(self.row(f"{check}, {data} {moving}", figure, "ps"))
        return (["Setup and hold", "--------------", "",
                 f"{data} is checked against CLK {edge}, the edge on which the latch closes. "
                 "The figures are taken at the middle point of the constraint tables, "
                 f"and a negative hold time means {data} may change before CLK {moves}.", ""]
                + self.comparison(f"Setup and hold against CLK {edge}", rows))

    def pulse_widths(self):
        if not self.width:
            return []
        edge = "rise" if self.width == "high" else "fall"
        data = self.check[0]
        rows = [self.point_row("CLK slew", lambda point: point.pulse_slew, "ps"),
                self.row(f"CLK {self.width}, minimum",
                         lambda corner, side: pulse_width(side, corner.point, "CLK", edge), "ps")]
        return (["Minimum pulse width", "-------------------", "",
                 f"CLK must stay {self.width} at least this long for the latch to take {data}.",
                 ""]
                + self.comparison("Minimum CLK pulse width", rows))

    def timing(self):
        return self.delays() + self.checks() + self.pulse_widths()

    def power(self):
        def leak(key):
            return lambda corner, side: leakage(side)[key]

        energy_rows = [self.point_row("Input slew, 20 to 80 %", lambda point: point.slew, "ps"),
                       self.point_row(f"Load on {self.output}", lambda point: point.load, "fF")]
        for related in self.switched:
            figure = (lambda corner, side, related=related:
                      output_energy(side, self.output, related, corner.point))
            energy_rows.append(self.row(f"{self.output} switched from {related}", figure, "fJ", 2))
        for pin in self.toggled:
            figure = lambda corner, side, pin=pin: input_energy(side, pin, corner.point)
            energy_rows.append(self.row(f"{pin} toggled, {self.output} held", figure, "fJ", 2))
        leakage_rows = [self.row("cell_leakage_power", leak("cell"), "pW"),
                        self.row("Mean over the states", leak("mean"), "pW"),
                        self.state_row("Lowest state", "lowest"),
                        self.state_row("Highest state", "highest")]
        return (["Internal energy", "---------------", "",
                 "Each figure is the rise energy plus the fall energy, so it is the internal "
                 "energy of one full cycle of the pin, without the charge of the load on "
                 f"{self.output}. Where a pin has several states, the figure is their mean.", ""]
                + self.comparison("Internal energy per cycle", energy_rows)
                + ["Leakage", "-------", "",
                   "The cell_leakage_power is the Liberty's own figure for the cell. "
                   "The mean, lowest and highest are taken over the states that the Liberty "
                   "lists, and the state is given in parentheses.", ""]
                + self.comparison("Leakage", leakage_rows))

    def render(self, lef):
        # the figures come first, because the source paragraph says whether a dash is shown
        figures = [*self.timing(), *self.power()]
        ours = files(corner.ours.path for corner in self.corners)
        first = (f".. Generated by python -m apvet.views.datasheet from {ours} and the PDK's "
                 "Liberty. Do not edit.")
        lines = [first, "", *self.title(), *self.function(), *self.source(), "Pins", "----", "",
                 *self.pins(lef), "Layout", "------", "", *self.layout(), *figures]
        while lines[-1] == "":
            lines.pop()
        return "\n".join(lines) + "\n"


class LatchPage(Page):
    output = "Q"
    pin_order = ("D", "CLK", "Q")
    check = ("D", "falling")
    width = "high"
    switched = ("CLK", "D")
    toggled = ("D", "CLK")

    @classmethod
    def delay_arcs(cls, side):
        return [("CLK", "rising_edge", None), ("D", "combinational", None)]

    def function(self):
        positive = latch(self.corners[0].ours)
        active, idle = ("1", "0") if positive else ("0", "1")
        level = "high" if positive else "low"
        other = "low" if positive else "high"
        lines = [f"``{self.cell}`` is a {'positive' if positive else 'negative'}-level D latch. "
                 f"Q follows D while CLK is {level} and holds its value while CLK is {other}. "
                 f"It is compared with ``{self.reference}``, the PDK's latch of the same function, "
                 f"whose enable pin is named {self.kit_pins['CLK']}.", ""]
        rows = [(active, "0", "0"), (active, "1", "1"), (idle, "x", "Q (held)")]
        return lines + list_table("Function", (30, 30, 40), ("CLK", "D", "Q"), rows)


class ClockGatePage(Page):
    output = "GCLK"
    pin_order = ("CLK", "EN", "GCLK")
    check = ("EN", "rising")
    width = "low"
    switched = ("CLK",)
    toggled = ("EN", "CLK")

    @classmethod
    def delay_arcs(cls, side):
        return [("CLK", "combinational", None)]

    def function(self):
        clock_gate(self.corners[0].ours)
        lines = [f"``{self.cell}`` is a latch-based integrated clock gate. EN is taken by a latch "
                 "that is transparent while CLK is low, and GCLK is the AND of CLK and the "
                 "latched enable. A change of EN while CLK is high reaches GCLK only after CLK "
                 "has gone low again, which keeps GCLK free of glitches and shortened pulses. "
                 f"It is compared with ``{self.reference}``, the PDK's clock gate of the same "
                 f"function, whose enable pin is named {self.kit_pins['EN']}.", ""]
        rows = [("0", "0", "0", "0"), ("0", "1", "0", "1"), ("1", "x", "0", "0 (held)"),
                ("1", "x", "1", "1 (held)")]
        return lines + list_table("Function", (20, 20, 20, 40),
                                  ("CLK", "EN", "GCLK", "Latched enable"), rows)


class MultiplexerPage(Page):
    output = "X"
    pin_order = ("A0", "A1", "S", "X")
    switched = ("A0", "A1", "S")
    toggled = ("A0", "A1", "S")
    delay_note = (" S to X is given once for each when condition of its arcs, because S "
                  "switches X only where A0 and A1 differ.")

    @classmethod
    def delay_arcs(cls, side):
        arcs = [("A0", "combinational", None), ("A1", "combinational", None)]
        return arcs + [("S", "combinational", when) for when in select_states(side)]

    def function(self):
        multiplexer(self.corners[0].ours)
        renamed = [f"{ours} as {kit}" for ours, kit in self.kit_pins.items() if ours != kit]
        names = f"which names {', '.join(renamed)}" if renamed else "whose pins have the same names"
        lines = [f"``{self.cell}`` is a 2:1 clock multiplexer. X follows A0 while S is low and A1 "
                 f"while S is high. It is compared with ``{self.reference}``, the PDK's "
                 f"multiplexer of the same function, {names}.", ""]
        rows = [("0", "0", "x", "0"), ("0", "1", "x", "1"), ("1", "x", "0", "0"),
                ("1", "x", "1", "1")]
        return lines + list_table("Function", (25, 25, 25, 25), ("S", "A0", "A1", "X"), rows)


PAGES = {"apvet_latchp_1": LatchPage, "apvet_clkgate_1": ClockGatePage,
         "apvet_clkmux2_1": MultiplexerPage}


def write(cell, out, libs=None, lef=None, picture=None):
    out = Path(out)
    libs = libs or [ROOT / "lib" / name for name in LIBS]
    corners = load(cell, [Path(path) for path in libs])
    picture = Path(picture) if picture else out.parent / f"{cell}.png"
    if not picture.is_file():
        raise DatasheetError(f"{cell}: no layout picture at {picture}")
    relative = os.path.relpath(picture.resolve(), out.resolve().parent)
    lef = Path(lef) if lef else ROOT / "lef" / f"{cell}.lef"
    text = PAGES[cell](cell, corners, Path(relative).as_posix()).render(lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apvet.views.datasheet",
                                     description="Write a cell's datasheet from its Liberty files.")
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--lib", type=Path, action="append",
                        help="Liberty file of one corner, repeated (default: both corners in lib/)")
    parser.add_argument("--lef", type=Path, help="LEF for the supply pins (default: lef/CELL.lef)")
    parser.add_argument("--picture", type=Path,
                        help="layout picture (default: CELL.png beside the page)")
    args = parser.parse_args(argv)
    try:
        out = write(args.cell, args.out, args.lib, lef=args.lef, picture=args.picture)
    except (DatasheetError, LibertyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
