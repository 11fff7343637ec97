import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from apvet import ngspice

REPO_ROOT = Path(__file__).resolve().parent.parent
BENCH = REPO_ROOT / "benches" / "ucox.sp"
STEER_BENCH = REPO_ROOT / "benches" / "steer.sp"
UCOX = REPO_ROOT / "benches" / "ucox.toml"
FINGERS = REPO_ROOT / "benches" / "fingers.toml"
BIAS_NETLIST = REPO_ROOT / "build" / "extracted" / "apvet_cmlbias.spice"

# currents
IEE = 200e-6
UNIT = 10e-6
IREF = 50e-6

# vo, the single-ended swing that every corner must keep, rppd's low spread included
STATED_SWING = 0.33
# the steer row's share of the tail, in percent, that vo across the pair must steer
STEER_PERCENT = 99.0
# the least tail current that the bias rows accept, 4 x IREF less 10%
LEAST_TAIL = 0.9 * IEE
# the load is sized at rppd's lowest spread, so vo is a floor and not a nominal
LOAD_SPREAD = "bcs"
# pair finger counts that the steer search tries above the formula's
FINGER_LIMIT = 12

# rppd loads, drawn straight with one contact a head
LOAD_WIDTH = 0.5e-6

PAIR_LENGTH = 0.13e-6
TAIL_LENGTH = 0.5e-6
KEEPER_RATIO = 2
CLOCK_RATIO = 2
# about half the tail's lowest drain voltage of 0.30 V, which leaves the unit two whole fingers
TAIL_OVERDRIVE = 0.16


class CmlError(Exception):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0:
        raise CmlError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def square_law_width(current, length, ucox, voltage):
    """W = 2 I L / (uCox V^2).

    For a pair, I is IEE and V the input that steers all of it (vo); for a single device,
    I is its current and V its overdrive.
    """
    current = _positive("current", current)
    length = _positive("L", length)
    ucox = _positive("uCox", ucox)
    voltage = _positive("voltage", voltage)
    return 2 * current * length / (ucox * voltage ** 2)


def load_resistance(swing, iee):
    """RL = vo / IEE."""
    return _positive("swing", swing) / _positive("current", iee)


def floor_load(swing=STATED_SWING, least_tail=LEAST_TAIL, steer_percent=STEER_PERCENT):
    """RL at rppd's low spread that still gives the swing from the least tail.

    The off half of the pair may keep 100 - p percent of the tail, so the outputs part by
    (2 p / 100 - 1) of it.
    """
    share = 2 * _positive("steer percent", steer_percent) / 100 - 1
    if not 0 < share <= 1:
        raise CmlError(f"a pair that steers {steer_percent:g}% does not switch")
    return load_resistance(swing, _positive("least tail", least_tail) * share)


def fingers(width, finger):
    """The fewest whole fingers of the fitted width that reach a width."""
    width = _positive("width", width)
    finger = _positive("finger", finger)
    # the small allowance keeps a width of exactly n fingers from taking one more
    return max(1, math.ceil(width / finger - 1e-6))


def units(current, unit=UNIT):
    count = _positive("current", current) / _positive("unit current", unit)
    if abs(count - round(count)) > 1e-9:
        raise CmlError(f"{current * 1e6:g} uA is not a whole number of {unit * 1e6:g} uA units")
    return round(count)


# rppd in the PDK's models: sheet resistance of the typical corner, and the body's width
# offsets and end resistance from its subcircuit and model
RPPD_SHEET = re.compile(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", re.M | re.I)
RPPD_PARAMETER = r"^\+\s*{name}\s*=\s*([^\s;]+)"


@dataclass(frozen=True)
class Rppd:
    sheet: float
    width_offset: float
    end_resistance: float

    def length(self, resistance, width):
        """The body length of a straight rppd of this resistance."""
        resistance = _positive("resistance", resistance)
        width = _positive("width", width)
        body = resistance - 2 * self.end_resistance / width
        if body <= 0:
            raise CmlError(f"{resistance:g} ohm is below the two ends of an rppd "
                           f"{width * 1e6:g} um wide")
        return body * (width + self.width_offset) / self.sheet

    def resistance(self, length, width):
        return (self.sheet * _positive("length", length) / (_positive("width", width)
                + self.width_offset) + 2 * self.end_resistance / width)


def _section(text, name, source):
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL\s+{name}\s*$", text, re.M | re.S | re.I)
    if match is None:
        raise CmlError(f"{source}: no section {name}")
    return match.group(1)


def _rppd_parameter(body, name, source):
    match = re.search(RPPD_PARAMETER.format(name=name), body, re.M | re.I)
    if match is None:
        raise CmlError(f"{source}: rppd has no {name}")
    return match.group(1)


def read_rppd(models=None, spread="typ"):
    """rppd's sheet resistance at one spread, width offsets and end resistance from the PDK."""
    models = Path(models) if models else ngspice.pdk_root() / ngspice.KIT / "libs.tech" / \
        "ngspice" / "models"
    corners, library = models / "cornerRES.lib", models / "resistors_mod.lib"
    for path in (corners, library):
        if not path.is_file():
            raise CmlError(f"no {path}")
    sheet = RPPD_SHEET.search(_section(corners.read_text(), f"res_{spread}", corners))
    if sheet is None:
        raise CmlError(f"{corners}: res_{spread} sets no rsh_rppd")
    text = library.read_text()
    match = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends\s+rppd\b", text, re.M | re.S | re.I)
    if match is None:
        raise CmlError(f"{library}: no subcircuit rppd")
    body = match.group(1)
    weff = _rppd_parameter(body, "weff", library)
    offset = re.fullmatch(r"w\+(\S+)", weff)
    if offset is None:
        raise CmlError(f"{library}: rppd weff reads {weff!r}, not w+offset")
    model = re.search(r"^\.model\s+res_rppd\s+r3_cmc\b(.*)", body, re.M | re.S | re.I)
    if model is None:
        raise CmlError(f"{library}: rppd has no res_rppd model")
    try:
        values = [float(sheet.group(1)), float(offset.group(1)),
                  float(_rppd_parameter(model.group(1), "xw", library)),
                  float(_rppd_parameter(body, "rzspec", library))]
    except ValueError:
        raise CmlError(f"{library}: an rppd constant is not a number") from None
    rsh, subcircuit_offset, model_offset, rzspec = values
    # the subcircuit widens the body by its offset and the model, in um, by its own again
    return Rppd(_positive("rsh_rppd", rsh), subcircuit_offset + model_offset * 1e-6,
                _positive("rzspec", rzspec))


@dataclass(frozen=True)
class Point:
    corner: str
    length_um: float
    finger_um: float
    ucox_ua_v2: float
    vth_v: float
    peak_ucox_ua_v2: float


def read_toml(path, what, command):
    path = Path(path)
    if not path.is_file():
        raise CmlError(f"no {what} {path}; write it with python -m apvet.cml {command}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CmlError(f"{path}: not valid TOML ({error})") from None


def read_ucox(path=UCOX):
    data = read_toml(path, "uCox file", "ucox")
    entries = data.get("point")
    if not isinstance(entries, list) or not entries:
        raise CmlError(f"{path}: no [[point]] entries")
    points = []
    for index, entry in enumerate(entries):
        try:
            corner = entry["corner"]
            values = [_positive(key, entry[key])
                      for key in ("length_um", "finger_um", "ucox_ua_v2", "vth_v",
                                  "peak_ucox_ua_v2")]
        except KeyError as error:
            raise CmlError(f"{path}: point {index} has no {error.args[0]}") from None
        except CmlError as error:
            raise CmlError(f"{path}: point {index}: {error}") from None
        if not isinstance(corner, str) or not corner:
            raise CmlError(f"{path}: point {index} has no corner name")
        points.append(Point(corner, *values))
    if len({point.finger_um for point in points}) != 1:
        raise CmlError(f"{path}: the points were fitted on fingers of different widths")
    return points


def least_ucox(points, length):
    """The lowest uCox over the corners at one length, in A/V^2, and its corner."""
    found = [point for point in points if abs(point.length_um * 1e-6 - length) < 1e-12]
    if not found:
        raise CmlError(f"no uCox at L = {length * 1e6:g} um")
    worst = min(found, key=lambda point: point.ucox_ua_v2)
    return worst.ucox_ua_v2 * 1e-6, worst.corner


@dataclass(frozen=True)
class Sizes:
    finger: float
    pair_fingers: int
    keeper_fingers: int
    clock_fingers: int
    pair_w: float
    keeper_w: float
    clock_w: float
    pair_l: float
    pair_ucox: float
    pair_corner: str
    formula_w: float
    formula_fingers: int
    tail_unit_fingers: int
    tail_unit_w: float
    tail_l: float
    tail_ucox: float
    tail_corner: str
    tail_units: int
    bias_units: int
    load: float
    load_floor: float
    load_w: float
    load_l: float
    swing: float


def with_pair(found, count):
    """The sizes with a data pair of count fingers, and keeper and clock pair in proportion."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise CmlError(f"a pair of {count!r} fingers")
    return replace(
        found,
        pair_fingers=count,
        keeper_fingers=KEEPER_RATIO * count,
        clock_fingers=CLOCK_RATIO * count,
        pair_w=round(count * found.finger, 12),
        keeper_w=round(KEEPER_RATIO * count * found.finger, 12),
        clock_w=round(CLOCK_RATIO * count * found.finger, 12),
    )


def formula_sizes(path=UCOX, models=None):
    """Every size from the formulas, the data pair at the square law's whole fingers."""
    points = read_ucox(path)
    load_floor = floor_load()
    # the body on the 5 nm grid, rounded up so the floor still holds
    body = read_rppd(models, LOAD_SPREAD).length(load_floor, LOAD_WIDTH)
    load_l = math.ceil(body / 5e-9 - 1e-6) * 5e-9
    load = read_rppd(models).resistance(load_l, LOAD_WIDTH)
    pair_ucox, pair_corner = least_ucox(points, PAIR_LENGTH)
    tail_ucox, tail_corner = least_ucox(points, TAIL_LENGTH)
    finger = points[0].finger_um * 1e-6
    formula_w = square_law_width(IEE, PAIR_LENGTH, pair_ucox, STATED_SWING)
    pair = fingers(formula_w, finger)
    unit = fingers(square_law_width(UNIT, TAIL_LENGTH, tail_ucox, TAIL_OVERDRIVE), finger)
    # the pair, keeper and clock pair are filled in by with_pair
    found = Sizes(
        finger=finger,
        pair_fingers=0,
        keeper_fingers=0,
        clock_fingers=0,
        pair_w=0,
        keeper_w=0,
        clock_w=0,
        pair_l=PAIR_LENGTH,
        pair_ucox=pair_ucox,
        pair_corner=pair_corner,
        formula_w=formula_w,
        formula_fingers=pair,
        tail_unit_fingers=unit,
        tail_unit_w=round(unit * finger, 12),
        tail_l=TAIL_LENGTH,
        tail_ucox=tail_ucox,
        tail_corner=tail_corner,
        tail_units=units(IEE),
        bias_units=units(IREF),
        load=load,
        load_floor=load_floor,
        load_w=LOAD_WIDTH,
        load_l=round(load_l, 12),
        swing=STATED_SWING,
    )
    return with_pair(found, pair)


def sizes(path=UCOX, models=None, fingers_path=FINGERS):
    """The drawn sizes: the formulas, with the data pair that the steer search chose."""
    found = formula_sizes(path, models)
    search = read_fingers(fingers_path)
    recorded = (search.swing, search.load_l, search.formula_fingers)
    expected = (found.swing, found.load_l, found.formula_fingers)
    if any(abs(a - b) > 1e-12 for a, b in zip(recorded, expected)):
        raise CmlError(f"{fingers_path}: searched for vo {search.swing:g} V, a load of "
                       f"{search.load_l * 1e6:g} um and {search.formula_fingers} formula fingers, "
                       f"not {found.swing:g} V, {found.load_l * 1e6:g} um and "
                       f"{found.formula_fingers}; run make cml")
    return with_pair(found, search.pair_fingers)


def params(found):
    """ngspice .param lines of the sizes, for the benches."""
    values = {
        "finger": f"{found.finger * 1e6:.3f}u",
        "pair_fingers": str(found.pair_fingers),
        "keeper_fingers": str(found.keeper_fingers),
        "clock_fingers": str(found.clock_fingers),
        "tail_unit_fingers": str(found.tail_unit_fingers),
        "pair_w": f"{found.pair_w * 1e6:.3f}u",
        "pair_l": f"{found.pair_l * 1e6:.3f}u",
        "keeper_w": f"{found.keeper_w * 1e6:.3f}u",
        "clock_w": f"{found.clock_w * 1e6:.3f}u",
        "tail_unit_w": f"{found.tail_unit_w * 1e6:.3f}u",
        "tail_l": f"{found.tail_l * 1e6:.3f}u",
        "tail_units": str(found.tail_units),
        "bias_units": str(found.bias_units),
        "iee": f"{IEE * 1e6:g}u",
        "iref": f"{IREF * 1e6:g}u",
        "load_w": f"{found.load_w * 1e6:.3f}u",
        "load_l": f"{found.load_l * 1e6:.3f}u",
        "vo": f"{found.swing:g}",
    }
    lines = ["* generated by python -m apvet.cml params from benches/ucox.toml and "
             "benches/fingers.toml; edit apvet/cml.py"]
    lines += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


# the steer search over pair fingers

STEER = re.compile(r"^steer_pct\s*=\s*(\S+)", re.M)


@dataclass(frozen=True)
class Search:
    swing: float
    load_l: float
    formula_fingers: int
    pair_fingers: int
    corner: str
    counts: tuple


def least_fingers(start, steer, limit=FINGER_LIMIT, percent=STEER_PERCENT):
    """The fewest pair fingers from start upwards whose steering meets percent.

    steer(count) runs one bench and returns its percentage; at most limit counts are tried.
    """
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
        raise CmlError(f"a search of {limit!r} counts")
    tried = []
    for count in range(start, start + limit):
        value = steer(count)
        tried.append((count, value))
        if value >= percent:
            return count, tried
    raise CmlError(f"no pair of {start} to {start + limit - 1} fingers steers {percent:g}% "
                   f"with vo across it (best {max(value for _, value in tried):.2f}%)")


def parse_steer(text, source):
    match = STEER.search(text)
    if match is None:
        raise CmlError(f"{source}: the bench printed no steer_pct")
    try:
        value = float(match.group(1))
    except ValueError:
        raise CmlError(f"{source}: steer_pct reads {match.group(1)!r}") from None
    if not math.isfinite(value) or not 0 <= value <= 100:
        raise CmlError(f"{source}: steer_pct of {value:g} is not a share of the tail")
    return value


def steer_deck(found, corner, bias=BIAS_NETLIST, bench=STEER_BENCH):
    """The steer bench at one corner with the candidate sizes in place of cml_sizes.sp."""
    bias = Path(bias)
    if not bias.is_file():
        raise CmlError(f"no {bias}; run make extract")
    text = Path(bench).read_text()
    include = ".include $ROOT/benches/cml_sizes.sp"
    if include not in text:
        raise CmlError(f"{bench}: no line {include!r}")
    title, _, body = text.replace(include, params(found).rstrip()).partition("\n")
    lines = [title, *corner.model_lines(ngspice.pdk_root()), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", f".include {bias}", body]
    return "\n".join(lines)


def search_fingers(run_dir, corners=None, program="ngspice", bias=BIAS_NETLIST,
                   bench=STEER_BENCH):
    """Search at the slow corner; each count tried is run at the other corners for the record."""
    corners = corners or ngspice.load_corners()
    slow = [corner for corner in corners.values() if corner.process == "ss"]
    if len(slow) != 1:
        raise CmlError(f"{len(slow)} slow corners among {', '.join(corners)}; the search needs one")
    base = formula_sizes()
    run_dir = Path(run_dir)
    table = {}

    def steer(corner, count):
        folder = run_dir / corner.name / str(count)
        ngspice.prepare_run_dir(folder)
        deck = folder / "steer.sp"
        deck.write_text(steer_deck(with_pair(base, count), corner, bias, bench))
        return parse_steer(ngspice.run_deck(deck, folder, program), deck)

    def deciding(count):
        table[count] = {corner.name: steer(corner, count) for corner in corners.values()}
        return table[count][slow[0].name]

    chosen, _ = least_fingers(base.formula_fingers, deciding)
    counts = tuple((count, tuple(sorted(values.items()))) for count, values in table.items())
    return Search(base.swing, base.load_l, base.formula_fingers, chosen, slow[0].name, counts)


def fingers_text(search):
    lines = [
        "# generated by python -m apvet.cml fingers from benches/steer.sp; do not edit",
        "# tail current steered (%) with vo across the data pair, loads, clock device and tail in",
        "# place; the count is the first that meets the steer row at the slow corner",
        "",
        f"swing_v = {search.swing:g}",
        f"load_l_um = {search.load_l * 1e6:.3f}",
        f"formula_fingers = {search.formula_fingers}",
        f"pair_fingers = {search.pair_fingers}",
        f'corner = "{search.corner}"',
        "",
    ]
    for count, values in search.counts:
        lines.append("[[count]]")
        lines.append(f"fingers = {count}")
        lines += [f'"{name}" = {value:.3f}' for name, value in values]
        lines.append("")
    return "\n".join(lines)


def read_fingers(path=FINGERS):
    data = read_toml(path, "finger search file", "fingers")
    try:
        swing = _positive("swing_v", data["swing_v"])
        load_l = _positive("load_l_um", data["load_l_um"]) * 1e-6
        formula, chosen, corner = (data["formula_fingers"], data["pair_fingers"],
                                   data["corner"])
        entries = data["count"]
    except KeyError as error:
        raise CmlError(f"{path}: no {error.args[0]}") from None
    except CmlError as error:
        raise CmlError(f"{path}: {error}") from None
    for name, value in (("formula_fingers", formula), ("pair_fingers", chosen)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise CmlError(f"{path}: {name} is not a whole number of fingers")
    if chosen < formula:
        raise CmlError(f"{path}: {chosen} fingers is below the formula's {formula}")
    counts = []
    for entry in entries:
        try:
            count = entry.pop("fingers")
            values = {name: float(value) for name, value in entry.items()}
        except (KeyError, TypeError, ValueError, AttributeError):
            raise CmlError(f"{path}: a [[count]] entry is not a count and its percentages") from None
        counts.append((count, tuple(sorted(values.items()))))
    if [count for count, _ in counts] != list(range(formula, chosen + 1)):
        raise CmlError(f"{path}: the counts tried do not run from {formula} to {chosen} fingers")
    deciding = [dict(values).get(corner) for _, values in counts]
    if None in deciding:
        raise CmlError(f"{path}: a count has no percentage at {corner}")
    if deciding[-1] < STEER_PERCENT or any(value >= STEER_PERCENT for value in deciding[:-1]):
        raise CmlError(f"{path}: {chosen} fingers is not the first count that steers "
                       f"{STEER_PERCENT:g}% at {corner}")
    return Search(swing, load_l, formula, chosen, corner, tuple(counts))


# the ucox bench at each corner

FIGURE = re.compile(r"^(ucox|vth|peak_ucox)_l(\d+)_(ua_v2|v)\s*=\s*(\S+)", re.M)
FINGER = re.compile(r"^finger_um\s*=\s*(\S+)", re.M)


def ucox_deck(corner, bench=BENCH):
    """The bench as signoff runs it: models, temperature and supply set, $ROOT the project's."""
    text = Path(bench).read_text().replace("$ROOT", str(REPO_ROOT))
    title, _, body = text.partition("\n")
    lines = [title, *corner.model_lines(ngspice.pdk_root()), f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", body]
    return "\n".join(lines)


def parse_figures(text, source):
    found = {}
    for kind, nanometres, _, value in FIGURE.findall(text):
        try:
            number = float(value)
        except ValueError:
            raise CmlError(f"{source}: {kind} at {nanometres} nm reads {value!r}") from None
        found.setdefault(int(nanometres), {})[kind] = number
    if not found:
        raise CmlError(f"{source}: the bench printed no uCox")
    for nanometres, pair in found.items():
        if set(pair) != {"ucox", "vth", "peak_ucox"}:
            raise CmlError(f"{source}: L = {nanometres} nm lacks its uCox, threshold or peak")
    return found


def parse_finger(text, source):
    match = FINGER.search(text)
    if match is None:
        raise CmlError(f"{source}: the bench printed no finger width")
    try:
        return float(match.group(1))
    except ValueError:
        raise CmlError(f"{source}: finger width reads {match.group(1)!r}") from None


def measure(run_dir, corners=None, bench=BENCH, program="ngspice"):
    """Run the ucox bench at each locked corner and return the committed file's text."""
    corners = corners or ngspice.load_corners()
    run_dir = Path(run_dir)
    lines = [
        "# generated by python -m apvet.cml ucox from benches/ucox.sp; do not edit",
        "# sg13_lv_nmos fingers, diode connected, square-law secant between 13 and 26 uA/um",
        "",
    ]
    for corner in corners.values():
        folder = run_dir / corner.name
        ngspice.prepare_run_dir(folder)
        deck = folder / "ucox.sp"
        deck.write_text(ucox_deck(corner, bench))
        text = ngspice.run_deck(deck, folder, program)
        finger = parse_finger(text, deck)
        for nanometres, fit in sorted(parse_figures(text, deck).items()):
            lines += [
                "[[point]]",
                f'corner = "{corner.name}"',
                f"length_um = {nanometres / 1000:g}",
                f"finger_um = {finger:g}",
                f"ucox_ua_v2 = {fit['ucox']:.2f}",
                f"vth_v = {fit['vth']:.4f}",
                f"peak_ucox_ua_v2 = {fit['peak_ucox']:.2f}",
                "",
            ]
    return "\n".join(lines)


def describe(found):
    return "\n".join([
        f"pair W {found.pair_w * 1e6:.2f} um ({found.pair_fingers} fingers of "
        f"{found.finger * 1e6:g} um), L {found.pair_l * 1e6:g} um; the formula gives "
        f"{found.formula_w * 1e6:.2f} um (uCox {found.pair_ucox * 1e6:.1f} uA/V^2 at "
        f"{found.pair_corner}, vo {found.swing:g} V)",
        f"keeper W {found.keeper_w * 1e6:.2f} um, clock pair W {found.clock_w * 1e6:.2f} um",
        f"tail unit W {found.tail_unit_w * 1e6:.2f} um ({found.tail_unit_fingers} fingers), "
        f"L {found.tail_l * 1e6:g} um "
        f"(uCox {found.tail_ucox * 1e6:.1f} uA/V^2 at {found.tail_corner}), "
        f"{found.tail_units} units in a tail, {found.bias_units} in the bias diode",
        f"RL {found.load:.0f} ohm typical and {found.load_floor:.0f} ohm at {LOAD_SPREAD}, "
        f"rppd {found.load_w * 1e6:g} x {found.load_l * 1e6:g} um",
    ])


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apvet.cml")
    commands = parser.add_subparsers(dest="command", required=True)
    ucox = commands.add_parser("ucox", help="run benches/ucox.sp at each corner")
    ucox.add_argument("--out", type=Path, required=True)
    ucox.add_argument("--run-dir", type=Path, default=Path("build/cml/ucox"))
    search = commands.add_parser("fingers", help="search the pair's fingers with benches/steer.sp")
    search.add_argument("--out", type=Path, required=True)
    search.add_argument("--run-dir", type=Path, default=Path("build/cml/fingers"))
    sized = commands.add_parser("params", help="write the sizes as ngspice .param lines")
    sized.add_argument("--out", type=Path, required=True)
    sized.add_argument("--ucox", type=Path, default=UCOX)
    sized.add_argument("--fingers", type=Path, default=FINGERS)
    show = commands.add_parser("show", help="print the sizes")
    show.add_argument("--ucox", type=Path, default=UCOX)
    show.add_argument("--fingers", type=Path, default=FINGERS)
    args = parser.parse_args(argv)
    try:
        if args.command == "ucox":
            write(args.out, measure(args.run_dir))
        elif args.command == "fingers":
            write(args.out, fingers_text(search_fingers(args.run_dir)))
        elif args.command == "params":
            write(args.out, params(sizes(args.ucox, fingers_path=args.fingers)))
        else:
            print(describe(sizes(args.ucox, fingers_path=args.fingers)))
    except (CmlError, ngspice.SimulationError) as error:
        print(f"apvet.cml: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
