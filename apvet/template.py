import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_PATH = REPO_ROOT / "template" / "slice.toml"
GRID_TOLERANCE = 1e-9
CELL_KINDS = ("row", "block")


class TemplateError(Exception):
    pass


def _grid_units(x, grid):
    return round(x / grid)


def _on_grid(x, grid):
    return abs(x - _grid_units(x, grid) * grid) <= GRID_TOLERANCE


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    sites: int
    sequential: bool
    pins: dict[str, int] = field(hash=False)
    template: "Template" = field(repr=False, compare=False)

    @property
    def width(self):
        return self.template.snap(self.sites * self.template.site_width)

    @property
    def height(self):
        if self.kind == "block":
            return self.template.cml_height
        return self.template.site_height


@dataclass
class Template:
    path: Path
    grid: float
    site_name: str
    site_width: float
    site_height: float
    rail_layer: str
    rail_width: float
    nwell_bottom: float
    nwell_top_overhang: float
    nwell_side_overhang: float
    psd_bottom_min: float
    psd_top_max: float
    psd_rail_half: float
    psd_gate_enclosure: float
    pin_row_layer: str
    pin_block_layer: str
    pin_min_cover: float
    cml_height: float
    cml_rows: int
    cml_nwell_reach: float
    bias_layer: str
    bias_width: float
    bias_y: float
    bias_tracks: int
    bias_pin: str
    tap_cell: str
    end_cell: str
    tap_max_pitch: float
    latchup_distance: float
    storage_pair_spacing: float
    bias_rail_clearance: float
    cells: dict[str, Cell] = field(default_factory=dict)

    def snap(self, x):
        # the outer round drops the float residue of n * grid so values print cleanly
        return round(_grid_units(x, self.grid) * self.grid, 9)

    def on_grid(self, x):
        return _on_grid(x, self.grid)

    def track_x(self, k):
        return self.snap((k + 0.5) * self.site_width)

    def cell(self, name):
        if name not in self.cells:
            raise TemplateError(f"{self.path}: cells.{name}: no such cell")
        return self.cells[name]


class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.grid = None

    def fail(self, parts, message):
        raise TemplateError(f"{self.path}: {'.'.join(parts)}: {message}")

    def lookup(self, *parts):
        node = self.data
        for depth, part in enumerate(parts):
            last = depth == len(parts) - 1
            if part not in node:
                self.fail(parts[:depth + 1], "missing key" if last else "missing section")
            node = node[part]
            if not last and not isinstance(node, dict):
                self.fail(parts[:depth + 1], "must be a table")
        return node

    def text(self, *parts):
        value = self.lookup(*parts)
        if not isinstance(value, str) or not value:
            self.fail(parts, f"must be a non-empty string, not {value!r}")
        return value

    def number(self, *parts):
        value = self.lookup(*parts)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(parts, f"must be a number, not {value!r}")
        return float(value)

    def length(self, *parts, positive=False):
        value = self.number(*parts)
        if value < 0 or (positive and value == 0):
            self.fail(parts, f"must be {'positive' if positive else 'zero or more'}, not {value}")
        if not _on_grid(value, self.grid):
            self.fail(parts, f"{value} um is not on the {self.grid} um grid")
        return value

    def count(self, *parts):
        value = self.lookup(*parts)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            self.fail(parts, f"must be a positive integer, not {value!r}")
        return value

    def flag(self, *parts):
        value = self.lookup(*parts)
        if not isinstance(value, bool):
            self.fail(parts, f"must be true or false, not {value!r}")
        return value

    def template(self):
        self.grid = self.number("grid")
        if self.grid <= 0:
            self.fail(("grid",), f"must be positive, not {self.grid}")

        template = Template(
            path=self.path,
            grid=self.grid,
            site_name=self.text("site", "name"),
            site_width=self.length("site", "width", positive=True),
            site_height=self.length("site", "height", positive=True),
            rail_layer=self.text("rails", "layer"),
            rail_width=self.length("rails", "width", positive=True),
            nwell_bottom=self.length("nwell", "bottom"),
            nwell_top_overhang=self.length("nwell", "top_overhang"),
            nwell_side_overhang=self.length("nwell", "side_overhang"),
            psd_bottom_min=self.length("psd", "bottom_min"),
            psd_top_max=self.length("psd", "top_max"),
            psd_rail_half=self.length("psd", "rail_half", positive=True),
            psd_gate_enclosure=self.length("psd", "gate_enclosure", positive=True),
            pin_row_layer=self.text("pins", "row_layer"),
            pin_block_layer=self.text("pins", "block_layer"),
            pin_min_cover=self.length("pins", "min_cover"),
            cml_height=self.length("cml", "height", positive=True),
            cml_rows=self.count("cml", "rows"),
            cml_nwell_reach=self.length("cml", "nwell_reach", positive=True),
            bias_layer=self.text("bias_track", "layer"),
            bias_width=self.length("bias_track", "width", positive=True),
            bias_y=self.length("bias_track", "y"),
            bias_tracks=self.count("bias_track", "per_block"),
            bias_pin=self.text("bias_track", "pin"),
            tap_cell=self.text("taps", "cell"),
            end_cell=self.text("taps", "end_cell"),
            tap_max_pitch=self.length("taps", "max_pitch", positive=True),
            latchup_distance=self.length("taps", "latchup_distance", positive=True),
            storage_pair_spacing=self.length("hardening", "storage_pair_spacing"),
            bias_rail_clearance=self.length("hardening", "bias_rail_clearance"),
        )
        self.check_rows(template)

        cells = self.lookup("cells")
        if not isinstance(cells, dict):
            self.fail(("cells",), "must be a table")
        for name in cells:
            template.cells[name] = self.cell(template, name)
        return template

    def check_rows(self, template):
        site_units = _grid_units(template.site_height, self.grid)
        if _grid_units(template.cml_height, self.grid) != template.cml_rows * site_units:
            self.fail(("cml", "height"), f"must equal cml.rows x site.height, not {template.cml_height}")

        nwell_units = _grid_units(template.nwell_bottom, self.grid)
        if not 0 < nwell_units < site_units:
            self.fail(("nwell", "bottom"), f"must lie between 0 and site.height, not {template.nwell_bottom}")

        if _grid_units(template.psd_bottom_min, self.grid) < nwell_units:
            self.fail(("psd", "bottom_min"), f"must be at or above nwell.bottom, not {template.psd_bottom_min}")

        if _grid_units(template.cml_nwell_reach, self.grid) >= site_units - nwell_units:
            self.fail(("cml", "nwell_reach"),
                      f"must keep the band above nwell.bottom, not {template.cml_nwell_reach}")

    def cell(self, template, name):
        kind = self.text("cells", name, "kind")
        if kind not in CELL_KINDS:
            self.fail(("cells", name, "kind"), f"must be row or block, not {kind!r}")
        sites = self.count("cells", name, "sites")
        sequential = self.flag("cells", name, "sequential")

        pins = self.lookup("cells", name, "pins")
        if not isinstance(pins, dict):
            self.fail(("cells", name, "pins"), "must be a table of pin tracks")
        for pin, track in pins.items():
            if isinstance(track, bool) or not isinstance(track, int):
                self.fail(("cells", name, "pins", pin), f"track must be an integer, not {track!r}")
            if not 0 <= track < sites:
                self.fail(("cells", name, "pins", pin), f"track {track} is outside 0..{sites - 1}")
            if pin == template.bias_pin:
                self.fail(("cells", name, "pins", pin), "is on the bias track, not on a pin track")

        return Cell(name, kind, sites, sequential, dict(pins), template)


def load_template(path=None):
    path = DEFAULT_PATH if path is None else Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except FileNotFoundError:
        raise TemplateError(f"{path}: file not found") from None
    except OSError as error:
        raise TemplateError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None
    return _Reader(path, data).template()


# reStructuredText page

def _number(template, x):
    decimals = max(0, -Decimal(str(template.grid)).as_tuple().exponent)
    text = f"{x:.{decimals}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text


def _list_table(title, widths, header, rows):
    lines = [
        f".. list-table:: {title}",
        "   :header-rows: 1",
        f"   :widths: {' '.join(str(width) for width in widths)}",
        "",
    ]
    for row in [header, *rows]:
        for index, entry in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {entry}")
    return lines


def _item_rows(template):
    def um(x):
        return f"{_number(template, x)} um"

    rows = [
        ("Manufacturing grid", "grid", um(template.grid)),
        ("Site", "site.name", template.site_name),
        ("Site width", "site.width", um(template.site_width)),
        ("Site height", "site.height", um(template.site_height)),
        ("Rail layer", "rails.layer", template.rail_layer),
        ("Rail width", "rails.width", um(template.rail_width)),
        ("NWell bottom edge (y)", "nwell.bottom", um(template.nwell_bottom)),
        ("NWell overhang at the top", "nwell.top_overhang", um(template.nwell_top_overhang)),
        ("NWell overhang at the sides", "nwell.side_overhang", um(template.nwell_side_overhang)),
        ("pSD bottom edge (y), lowest", "psd.bottom_min", um(template.psd_bottom_min)),
        ("pSD top edge (y), highest", "psd.top_max", um(template.psd_top_max)),
        ("pSD under the VSS rail, half height", "psd.rail_half", um(template.psd_rail_half)),
        ("pSD enclosure of a gate", "psd.gate_enclosure", um(template.psd_gate_enclosure)),
        ("Pin layer in row cells", "pins.row_layer", template.pin_row_layer),
        ("Pin layer in CML blocks", "pins.block_layer", template.pin_block_layer),
        ("Pin cover, minimum", "pins.min_cover", um(template.pin_min_cover)),
        ("CML block height", "cml.height", um(template.cml_height)),
        ("CML block rows", "cml.rows", str(template.cml_rows)),
        ("CML NWell band, reach either side of the VDD rail", "cml.nwell_reach",
         um(template.cml_nwell_reach)),
        ("Bias track layer", "bias_track.layer", template.bias_layer),
        ("Bias track width", "bias_track.width", um(template.bias_width)),
        ("Bias track position (y)", "bias_track.y", um(template.bias_y)),
        ("Bias tracks in a CML block", "bias_track.per_block", str(template.bias_tracks)),
        ("Pin on the bias track", "bias_track.pin", f"``{template.bias_pin}``"),
        ("Tap cell", "taps.cell", f"``{template.tap_cell}``"),
        ("End cell", "taps.end_cell", f"``{template.end_cell}``"),
        ("Tap pitch, maximum", "taps.max_pitch", um(template.tap_max_pitch)),
        ("Latch-up distance", "taps.latchup_distance", um(template.latchup_distance)),
        ("Storage pair spacing", "hardening.storage_pair_spacing", um(template.storage_pair_spacing)),
        ("Bias to rail clearance", "hardening.bias_rail_clearance", um(template.bias_rail_clearance)),
    ]
    return [(item, f"``{key}``", value) for item, key, value in rows]


def _cell_rows(template):
    rows = []
    for cell in template.cells.values():
        pins = ", ".join(
            f"``{pin}`` {track} ({_number(template, template.track_x(track))})"
            for pin, track in cell.pins.items()
        )
        rows.append((
            f"``{cell.name}``",
            cell.kind,
            str(cell.sites),
            _number(template, cell.width),
            "yes" if cell.sequential else "no",
            pins or "none",
        ))
    return rows


def _source_name(path):
    try:
        return Path(path).resolve().relative_to(REPO_ROOT).as_posix()
    except ValueError:
        return str(path)


def render_rst(template):
    source = _source_name(template.path)
    lines = [
        "Slice template",
        "==============",
        "",
        f".. Generated from {source} by python -m apvet.template rst.",
        "",
        f"Every apvet cell is drawn on {template.site_name}, the core site of the IHP SG13G2 PDK,",
        "so it abuts the standard cells of the PDK in the same row.",
        "Row cells are a single row tall, and CML blocks are built from whole rows stacked on one another.",
        f"The numbers are kept in one table, ``{source}``.",
        "The layout generators, the LEF writer and the pitch deck read that file, and this page is generated from it.",
        "",
        "Template items",
        "--------------",
        "",
        "Lengths are in micrometres, and every length is a whole number of grid steps.",
        "",
        *_list_table("Template items", (40, 35, 25), ("Item", "Key", "Value"), _item_rows(template)),
        "",
        "Cells",
        "-----",
        "",
        "Pin tracks are counted in sites from the left edge of the cell.",
        "The x of a pin is the centre of its track, snapped to the grid.",
        "",
        *_list_table(
            "Cells",
            (25, 10, 10, 15, 15, 25),
            ("Cell", "Kind", "Sites", "Width (um)", "Sequential", "Pins, track (x in um)"),
            _cell_rows(template),
        ),
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apvet.template")
    commands = parser.add_subparsers(dest="command", required=True)
    rst = commands.add_parser("rst", help="print the slice template as reStructuredText")
    rst.add_argument("-o", "--output", type=Path, help="write to this file instead of stdout")
    rst.add_argument("--template", type=Path, help="template file (default: template/slice.toml)")
    taps = commands.add_parser("taps", help="print the tap cell and the largest tap pitch in um")
    taps.add_argument("--template", type=Path, help="template file (default: template/slice.toml)")
    args = parser.parse_args(argv)

    try:
        template = load_template(args.template)
    except TemplateError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if args.command == "taps":
        print(template.tap_cell, _number(template, template.tap_max_pitch))
        return 0

    text = render_rst(template)
    if args.output:
        args.output.write_text(text, encoding="utf-8")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
