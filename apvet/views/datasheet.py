import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from apvet import liberty
from apvet.liberty import LibertyError

ROOT = Path(__file__).resolve().parent.parent.parent
LIBS = ("apvet_typ_1p20V_25C.lib", "apvet_slow_1p08V_125C.lib")
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

# the PDK cell of the same function, and its names for our pins
REFERENCES = {"apvet_latchp_1": ("sg13g2_dlhq_1", {"D": "D", "CLK": "GATE", "Q": "Q"})}

TIME_UNITS = {"1ps": 1.0, "1ns": 1e3}
CAPACITANCE_UNITS = {"ff": 1.0, "pf": 1e3}
LEAKAGE_UNITS = {"1pW": 1.0, "1nW": 1e3, "1uW": 1e6}


class DatasheetError(RuntimeError):
    pass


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


def arc(side, pin, related, timing_type):
    related = side.pins.get(related, related)
    for timing in side.pin(pin).all("timing"):
        if (timing.attrs.get("related_pin") == related
                and timing.attrs.get("timing_type", "combinational") == timing_type):
            return timing
    raise DatasheetError(f"{side.cell.where()}: {side.cell.args[0]} has no {timing_type} arc "
                         f"from {related} to {side.pins.get(pin, pin)}")


def middle_point(side):
    delay = middle(child(arc(side, "Q", "CLK", "rising_edge"), "cell_rise"))
    constraint = middle(child(arc(side, "D", "CLK", "setup_falling"), "rise_constraint"))
    width = middle(child(arc(side, "CLK", "CLK", "min_pulse_width"), "rise_constraint"))
    try:
        return Point(slew=delay["input_net_transition"],
                     load=delay["total_output_net_capacitance"],
                     clock_slew=constraint["related_pin_transition"],
                     data_slew=constraint["constrained_pin_transition"],
                     pulse_slew=next(iter(width.values())))
    except KeyError as error:
        raise DatasheetError(f"{side.cell.where()}: a table of {side.cell.args[0]} is not "
                             f"indexed by {error.args[0]}") from None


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


def pulse_width(side, point):
    width = arc(side, "CLK", "CLK", "min_pulse_width")
    return at(child(width, "rise_constraint"), point.width())


def cycle_energy(group, point):
    return at(child(group, "rise_power"), point) + at(child(group, "fall_power"), point)


def output_energy(side, related, point):
    related = side.pins.get(related, related)
    for group in side.pin("Q").all("internal_power"):
        if group.attrs.get("related_pin") == related:
            return cycle_energy(group, point.delay())
    raise DatasheetError(f"{side.cell.where()}: {side.cell.args[0]} has no internal power "
                         f"on Q from {related}")


def input_energy(side, pin, point):
    groups = side.pin(pin).all("internal_power")
    conditional = [group for group in groups if "when" in group.attrs]
    chosen = conditional or groups
    if not chosen:
        raise DatasheetError(f"{side.cell.where()}: {side.cell.args[0]} has no internal power "
                             f"on {side.pins.get(pin, pin)}")
    return sum(cycle_energy(group, point.delay()) for group in chosen) / len(chosen)


def energies(side, point):
    return {
        "Q switched from CLK": output_energy(side, "CLK", point),
        "Q switched from D": output_energy(side, "D", point),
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
    if cell not in REFERENCES:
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
        corners.append(Corner(name, ours, kit, middle_point(ours), voltage, temperature))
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
    return f"{value:.{digits}f}"


class Page:
    def __init__(self, cell, corners, picture):
        self.cell = cell
        self.corners = corners
        self.picture = picture
        self.reference = REFERENCES[cell][0]
        self.scale = units(corners[0].ours.library)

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
                values.append(number(figure(corner, side) * self.scale[unit], digits))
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
        return [f"Every figure of ``{self.cell}`` on this page is read from {ours}{run}. "
                f"Those of ``{self.reference}`` are read from the PDK's own Liberty ({kit}), "
                "interpolated at the same index point where a table is involved.", ""]

    def title(self):
        return [self.cell, "=" * len(self.cell), ""]

    def function(self):
        positive = latch(self.corners[0].ours)
        active, idle = ("1", "0") if positive else ("0", "1")
        level = "high" if positive else "low"
        other = "low" if positive else "high"
        lines = [f"``{self.cell}`` is a {'positive' if positive else 'negative'}-level D latch. "
                 f"Q follows D while CLK is {level} and holds its value while CLK is {other}. "
                 f"It is compared with ``{self.reference}``, the PDK's latch of the same function, "
                 f"whose enable pin is named {REFERENCES[self.cell][1]['CLK']}.", ""]
        rows = [(active, "0", "0"), (active, "1", "1"), (idle, "x", "Q (held)")]
        return lines + list_table("Function", (30, 30, 40), ("CLK", "D", "Q"), rows)

    def layout(self):
        ours = self.corners[0].ours
        rows = [[f"``{self.cell}``", number(area(ours), 3)],
                [f"``{self.reference}``", number(area(self.corners[0].kit), 3)]]
        return (list_table("Area", (60, 40), ("Cell", "Area (um2)"), rows)
                + [f".. image:: {self.picture}", f"   :alt: layout of {self.cell}", "",
                   f"The layout picture is rendered from ``build/gds/{self.cell}.gds`` in the "
                   "PDK's layer colours by ``make datasheets`` and is not committed.", ""])

    def pins(self, lef):
        rows = []
        for name in ("D", "CLK", "Q"):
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
        columns = [f"C, {label}" for label in self.header()]
        widths = [10, 10] + [80 // (2 * len(self.corners))] * (2 * len(self.corners))
        return (list_table("Pins", widths, ("Pin", "Direction", *columns), rows))

    def timing(self):
        def delay(label):
            return lambda corner, side: delays(side, corner.point)[label]

        def check(label):
            return lambda corner, side: constraints(side, corner.point)[label]

        delay_rows = [self.point_row("Input slew, 20 to 80 %", lambda point: point.slew, "ps"),
                      self.point_row("Load", lambda point: point.load, "fF")]
        delay_rows += [self.row(label, delay(label), "ps")
                       for label in ("CLK to Q, rise", "CLK to Q, fall", "D to Q, rise",
                                     "D to Q, fall")]
        check_rows = [self.point_row("CLK slew", lambda point: point.clock_slew, "ps"),
                      self.point_row("D slew", lambda point: point.data_slew, "ps")]
        check_rows += [self.row(label, check(label), "ps")
                       for label in ("setup, D rising", "setup, D falling", "hold, D rising",
                                     "hold, D falling")]
        width_rows = [self.point_row("CLK slew", lambda point: point.pulse_slew, "ps"),
                      self.row("CLK high, minimum",
                               lambda corner, side: pulse_width(side, corner.point), "ps")]
        return (["Delays", "------", "",
                 "Delays are taken at the middle point of the delay tables of "
                 f"``{self.cell}``, whose input slew and Q load are given in the first two rows. "
                 "A delay runs from 50 % of the input swing to 50 % of the output swing.", ""]
                + self.comparison("Delays", delay_rows)
                + ["Setup and hold", "--------------", "",
                   "D is checked against CLK falling, the edge on which the latch closes. "
                   "The figures are taken at the middle point of the constraint tables, "
                   "and a negative hold time means D may change before CLK falls.", ""]
                + self.comparison("Setup and hold against CLK falling", check_rows)
                + ["Minimum pulse width", "-------------------", "",
                   "CLK must stay high at least this long for the latch to take D.", ""]
                + self.comparison("Minimum CLK pulse width", width_rows))

    def power(self):
        def energy(label):
            return lambda corner, side: energies(side, corner.point)[label]

        def leak(key):
            return lambda corner, side: leakage(side)[key]

        energy_rows = [self.point_row("Input slew, 20 to 80 %", lambda point: point.slew, "ps"),
                       self.point_row("Load on Q", lambda point: point.load, "fF")]
        energy_rows += [self.row(label, energy(label), "fJ", 2)
                        for label in ("Q switched from CLK", "Q switched from D",
                                      "D toggled, Q held", "CLK toggled, Q held")]
        leakage_rows = [self.row("cell_leakage_power", leak("cell"), "pW"),
                        self.row("Mean over the states", leak("mean"), "pW"),
                        self.state_row("Lowest state", "lowest"),
                        self.state_row("Highest state", "highest")]
        return (["Internal energy", "---------------", "",
                 "Each figure is the rise energy plus the fall energy, so it is the internal "
                 "energy of one full cycle of the pin, without the charge of the load on Q. "
                 "Where a pin has several states, the figure is their mean.", ""]
                + self.comparison("Internal energy per cycle", energy_rows)
                + ["Leakage", "-------", "",
                   "The cell_leakage_power is the Liberty's own figure for the cell. "
                   "The mean, lowest and highest are taken over the states that the Liberty "
                   "lists, and the state is given in parentheses.", ""]
                + self.comparison("Leakage", leakage_rows))

    def render(self, lef):
        ours = files(corner.ours.path for corner in self.corners)
        first = (f".. Generated by python -m apvet.views.datasheet from {ours} and the PDK's "
                 "Liberty. Do not edit.")
        lines = [first, "", *self.title(), *self.function(), *self.source(), "Pins", "----", "",
                 *self.pins(lef), "Layout", "------", "", *self.layout(), *self.timing(),
                 *self.power()]
        while lines[-1] == "":
            lines.pop()
        return "\n".join(lines) + "\n"


def write(cell, out, libs=None, lef=None, picture=None):
    out = Path(out)
    libs = libs or [ROOT / "lib" / name for name in LIBS]
    corners = load(cell, [Path(path) for path in libs])
    picture = Path(picture) if picture else ROOT / "build" / "datasheets" / f"{cell}.png"
    relative = os.path.relpath(picture.resolve(), out.resolve().parent)
    lef = Path(lef) if lef else ROOT / "lef" / f"{cell}.lef"
    text = Page(cell, corners, Path(relative).as_posix()).render(lef)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apvet.views.datasheet",
                                     description="Write a latch's datasheet from its Liberty files.")
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--lib", type=Path, action="append",
                        help="Liberty file of one corner, repeated (default: both corners in lib/)")
    parser.add_argument("--lef", type=Path, help="LEF for the supply pins (default: lef/CELL.lef)")
    parser.add_argument("--picture", type=Path,
                        help="layout picture (default: build/datasheets/CELL.png)")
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
