import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from apvet.template import Template, load_template

GRID = load_template().grid
CONTACT = 0.16
POLY_ENCLOSURE = 0.07
METAL_ENCLOSURE = 0.05
# a Via1 cut with its least Metal1 enclosure, 0.01 on two sides and 0.05 on the others
VIA1_PAD = (0.21, 0.29)
# a Via2 or Via3 cut with its least Metal3 enclosure, 0.005 on two sides and 0.05 on the others
UPPER_VIA_PAD = (0.20, 0.29)
# Magic's via1 and via2 squares, and the GDS cut it draws inside one
VIA = 0.20
VIA_CUT = 0.19

# ties under the rails, half height
TIE_HALF = 0.15
# guard ring Activ, one contact wide with its enclosure, and NW.f, its least space to NWell
RING_WIDTH = 0.30
NWELL_TIE_SPACE = 0.24
# the PDK's cells carry NWell up to 0.30 um past their sides (sg13g2_dlhq_1, sg13g2_slgcp_1),
# further than the template's own 0.24 um, and a block's ring must clear it
NEIGHBOUR_NWELL_REACH = 0.30

PSD = (14, 0)
ACTIV = (1, 0)
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# the PDK's least EXTBlock enclosure of an rppd's poly (Rppd.d)
EXTBLOCK_ENCLOSURE = 0.18


# magic reports a failed command on the log and carries on, so every line of its log must
# be one that a clean batch run of the PDK's start-up file prints
HARMLESS = [re.compile(pattern) for pattern in (
    r"",
    r"Magic 8\.3 revision \d+ - Compiled on .*",
    r"Starting magic under Tcl interpreter",
    r"Using the terminal as the console\.",
    r"Using NULL graphics device\.",
    r"WARNING: RLIMIT_NOFILE is above 1024 and Tcl_Version<9 this may cause runtime issues "
    r"\[rlim_cur=\d+\]",
    r"Processing system \.magicrc file",
    r"Sourcing design \.magicrc for technology ihp-sg13g2 \.\.\.",
    r"Loading ihp-sg13g2 Device Generator Menu \.\.\.",
    r"Input style sg13g2\(\): scaleFactor=\d+, multiplier=\d+",
    r"Scaled tech values by \d+ / \d+ to match internal grid scaling",
    r"Diagnostic:  Scale value is [\d.]+",
    r"\d+ Magic internal units = \d+ Lambda",
    r"Switching to (BOX|WIRING|NETLIST|PICK) tool\.",
    r"Loading \".+\.tcl\" from command line\.",
    r"Root cell box:",
    r"\s+width x height  \(   llx,  lly  \), \(   urx,  ury  \)  area \(units\^2\)",
    r"(microns|lambda|internal):\s+[-\d. x(),]+\s*",
    r"Generating LEF output \S+\.lef for cell \S+:",
    r"Diagnostic:  Write LEF header for cell \S+",
    r"Diagnostic:  Writing LEF output for cell \S+",
    r"   Generating output for cell \S+",
)]
# the PDK's technology file lists its non-electrical types on the line after this one
TYPE_LIST_HEAD = ("The following types are not handled by extraction and will be treated as "
                  "non-electrical types:")
TYPE_LIST = re.compile(r"    [a-z0-9]+( [a-z0-9]+)* ?")


class MagicError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{snap(value):.3f}um"


@dataclass(frozen=True)
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box {self} has negative size")


def square(cx, cy, size=CONTACT):
    half = size / 2
    return Box(snap(cx - half), snap(cy - half), snap(cx + half), snap(cy + half))


class Script:
    def __init__(self, cell, generator):
        self.cell = cell
        self.generator = generator
        self.lines = []

    def paint(self, layer, box):
        self.lines.append(f"box {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")
        self.lines.append(f"paint {layer}")

    def rect(self, layer, x0, y0, x1, y1):
        self.paint(layer, Box(snap(x0), snap(y0), snap(x1), snap(y1)))

    def diff_contact(self, kind, cx, cy, metal_x=METAL_ENCLOSURE, metal_y=0.0):
        """A square diffusion contact; the caller paints the diffusion around it."""
        contact = {"n": "ndc", "p": "pdc", "ntap": "nsc", "ptap": "psc"}[kind]
        cut = square(cx, cy)
        self.paint(contact, cut)
        self.rect("metal1", cut.x0 - metal_x, cut.y0 - metal_y, cut.x1 + metal_x, cut.y1 + metal_y)
        return cut

    def strip(self, x, bottom, top, contacts):
        """Diffusion contacts on one column, (kind, y) each, joined by a Metal1 strip."""
        for kind, y in contacts:
            self.diff_contact(kind, x, y, metal_x=0)
        self.rect("metal1", x - 0.08, bottom, x + 0.08, top)

    def poly_contact(self, cx, cy, pad_x0=None, metal_x=METAL_ENCLOSURE, metal_y=0.0):
        """Poly contact with its 0.30 um pad; pad_x0 shifts the pad sideways."""
        cut = square(cx, cy)
        pad = CONTACT + 2 * POLY_ENCLOSURE
        x0 = cut.x0 - POLY_ENCLOSURE if pad_x0 is None else pad_x0
        self.rect("poly", x0, cut.y0 - POLY_ENCLOSURE, x0 + pad, cut.y1 + POLY_ENCLOSURE)
        self.paint("pc", cut)
        self.rect("metal1", cut.x0 - metal_x, cut.y0 - metal_y, cut.x1 + metal_x, cut.y1 + metal_y)
        return cut

    def via(self, layer, cx, cy):
        """A via1 or via2 square; the caller paints the metal enclosures."""
        self.paint(layer, square(cx, cy, VIA))

    def port(self, name, layer, box, index, direction, use="signal", by_name=True):
        # the LEF hides all but the pins, so a router lands a via wholly inside a signal pin
        sides = sorted((snap(box.x1 - box.x0), snap(box.y1 - box.y0)))
        pad = VIA1_PAD if layer in ("metal1", "metal2") else UPPER_VIA_PAD
        if use == "signal" and (sides[0] < pad[0] or sides[1] < pad[1]):
            via = "Via1" if pad == VIA1_PAD else "via"
            raise ValueError(f"pin {name} of {sides[0]} x {sides[1]} um cannot take a {via} pad "
                             f"of {pad[0]} x {pad[1]} um")
        self.paint(layer, box)
        self.lines.append(f"box {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}")
        self.lines.append(f"label {name} c {layer}")
        # magic numbers a port made by name in the order made and ignores the index. A port
        # made on the label in the box takes the index, so two shapes can share one port.
        target = f"port {name}" if by_name else "port"
        self.lines.append(f"{target} make {index}")
        self.lines.append(f"{target} class {direction}")
        self.lines.append(f"{target} use {use}")

    def boundary(self, width, height, site, symmetry="X Y"):
        self.lines.append(f"box 0 0 {um(width)} {um(height)}")
        self.lines.append("property FIXED_BBOX [box values]")
        self.lines.append("property LEFclass CORE")
        self.lines.append(f"property LEFsite {site}")
        self.lines.append(f'property LEFsymmetry "{symmetry}"')

    def block_boundary(self, width, height):
        # mirrored in X, a block would carry its bias track into the upper row
        self.lines.append(f"box 0 0 {um(width)} {um(height)}")
        self.lines.append("property FIXED_BBOX [box values]")
        self.lines.append("property LEFclass BLOCK")
        self.lines.append('property LEFsymmetry "Y"')

    def text(self):
        head = [
            f"# generated by {self.generator}; edit the generator, not this file",
            "drc off",
            "snap internal",
            f"load {self.cell} -silent",
            "select top cell",
            "erase *",
        ]
        tail = [
            "select top cell",
            f"save {self.cell}",
            f"gds write {self.cell}.gds",
            f"lef write {self.cell}.lef -hide",
            "quit -noprompt",
        ]
        return "\n".join(head + self.lines + tail) + "\n"


def row_frame(script, template: Template, width, vdd_index, vss_index):
    """Rails, NWell and the abutment box of a one-row cell."""
    height = template.site_height
    half = template.rail_width / 2
    script.rect("nwell", -template.nwell_side_overhang, template.nwell_bottom,
                width + template.nwell_side_overhang, height + template.nwell_top_overhang)
    vss = Box(0, -half, width, half)
    vdd = Box(0, snap(height - half), width, snap(height + half))
    script.port("VDD", "metal1", vdd, vdd_index, "inout", use="power")
    script.port("VSS", "metal1", vss, vss_index, "inout", use="ground")
    script.boundary(width, height, template.site_name)


def ties(script, template, width, kind, y):
    """A tie strip under a rail, contacted on every site centre."""
    layer = {"ptap": "psd", "ntap": "nsd"}[kind]
    script.rect(layer, 0, y - TIE_HALF, width, y + TIE_HALF)
    sites = round(width / template.site_width)
    for site in range(sites):
        script.diff_contact(kind, template.track_x(site), y, metal_x=0, metal_y=0)


def guard_ring_box(template, width):
    """Outer edge of a CML block's ptap ring, whose bottom side is the lower VSS rail's tie."""
    side = snap(max(template.nwell_side_overhang, NEIGHBOUR_NWELL_REACH) + NWELL_TIE_SPACE)
    top = snap(template.site_height - template.cml_nwell_reach - NWELL_TIE_SPACE)
    return Box(side, -TIE_HALF, snap(width - side), top)


def block_frame(script, template: Template, width, bias_index, bias_direction, vdd_index,
                vss_index):
    """Rails, NWell band, ties, guard ring, bias track and abutment box of a CML block.

    Returns the hole of the guard ring, where every device of the block is placed.
    """
    middle = template.site_height
    top = template.cml_height
    half = template.rail_width / 2
    reach = template.cml_nwell_reach
    script.rect("nwell", -template.nwell_side_overhang, middle - reach,
                width + template.nwell_side_overhang, middle + reach)

    # rails and bias track
    script.port("VDD", "metal1", Box(0, snap(middle - half), width, snap(middle + half)),
                vdd_index, "inout", use="power", by_name=False)
    for y in (0, top):
        script.port("VSS", "metal1", Box(0, snap(y - half), width, snap(y + half)), vss_index,
                    "inout", use="ground", by_name=False)
    track = template.bias_width / 2
    script.port(template.bias_pin, template.bias_layer.lower(),
                Box(0, snap(template.bias_y - track), width, snap(template.bias_y + track)),
                bias_index, bias_direction, by_name=False)

    # ties
    ties(script, template, width, "ptap", 0)
    ties(script, template, width, "ptap", top)
    ties(script, template, width, "ntap", middle)

    # guard ring: two sides and a top bar on the lower VSS tie
    ring = guard_ring_box(template, width)
    rows = []
    y = template.site_width
    while y + CONTACT / 2 <= ring.y1 - RING_WIDTH / 2 + 1e-9:
        rows.append(y)
        y = snap(y + template.site_width)
    ring_sides(script, template, width, ring, snap(ring.y1 - RING_WIDTH), rows)

    script.block_boundary(width, top)
    return Box(snap(ring.x0 + RING_WIDTH), TIE_HALF, snap(ring.x1 - RING_WIDTH),
               snap(ring.y1 - RING_WIDTH))


def ring_sides(script, template: Template, width, ring, bar_y0, rows):
    """Two sides and one bar of a ptap ring whose fourth side is a rail's tie.

    The bar starts at bar_y0; the sides take a contact on each of rows, the bar one on each
    site centre inside the sides.
    """
    bars = [
        Box(ring.x0, ring.y0, snap(ring.x0 + RING_WIDTH), ring.y1),
        Box(snap(ring.x1 - RING_WIDTH), ring.y0, ring.x1, ring.y1),
        Box(ring.x0, bar_y0, ring.x1, snap(bar_y0 + RING_WIDTH)),
    ]
    for bar in bars:
        script.paint("psd", bar)
        script.paint("metal1", bar)
    centre = RING_WIDTH / 2
    for y in rows:
        for x in (ring.x0 + centre, ring.x1 - centre):
            script.diff_contact("ptap", x, y, metal_x=0)
    for site in range(round(width / template.site_width)):
        x = template.track_x(site)
        if ring.x0 + RING_WIDTH + CONTACT / 2 <= x <= ring.x1 - RING_WIDTH - CONTACT / 2:
            script.diff_contact("ptap", x, bar_y0 + centre, metal_x=0)


def upper_ring(script, template: Template, width):
    """A ptap ring in a CML block's upper row, whose top side is the upper VSS rail's tie.

    Returns its hole.
    """
    lower = guard_ring_box(template, width)
    bottom = snap(template.site_height + template.cml_nwell_reach + NWELL_TIE_SPACE)
    ring = Box(lower.x0, bottom, lower.x1, snap(template.cml_height + TIE_HALF))
    rows = []
    y = snap(template.cml_height - template.site_width)
    while y - CONTACT / 2 >= ring.y0 + RING_WIDTH / 2 - 1e-9:
        rows.append(y)
        y = snap(y - template.site_width)
    ring_sides(script, template, width, ring, ring.y0, rows)
    return Box(snap(ring.x0 + RING_WIDTH), snap(ring.y0 + RING_WIDTH), snap(ring.x1 - RING_WIDTH),
               snap(template.cml_height - TIE_HALF))


def rail_via_x(template: Template, x):
    """The site edge nearest x, where a Via1 into a rail clears the tie contacts."""
    # a via on a tie contact makes magic trim the rail's label, and the LEF pin with it
    return snap(round(x / template.site_width) * template.site_width)


def vss_strap(script, template: Template, x, width=0.30):
    """Metal2 between the VSS rails on the site edge nearest x, with a Via1 in each rail."""
    x = rail_via_x(template, x)
    top = template.cml_height
    half = template.rail_width / 2
    # each cut keeps its 0.01 of Metal1 inside the rail, so the strap can stop at the cell edge
    offset = snap(half - 0.01 - VIA_CUT / 2)
    script.rect("metal2", x - width / 2, 0, x + width / 2, top)
    script.via("via1", x, offset)
    script.via("via1", x, top - offset)


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    rc = Path(root) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise MagicError(f"no Magic start-up file at {rc}")
    return rc


def unknown_line(text):
    """The first line of a Magic log that is not a known harmless one, or None."""
    after_head = False
    for line in text.splitlines():
        if after_head and TYPE_LIST.fullmatch(line):
            after_head = False
            continue
        after_head = line == TYPE_LIST_HEAD
        if not after_head and not any(pattern.fullmatch(line) for pattern in HARMLESS):
            return line
    return None


def run_magic(tcl, run_dir, outputs, magic="magic"):
    """Run one Tcl script in a batch Magic of its own and check what it wrote."""
    executable = shutil.which(magic)
    if executable is None:
        raise MagicError(f"'{magic}' is not on PATH, so no layout was drawn")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for path in outputs:
        Path(path).unlink(missing_ok=True)
    log = run_dir / "magic.log"
    command = [executable, "-dnull", "-noconsole", "-rcfile", str(magic_rc()), str(Path(tcl).resolve())]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=run_dir, stdout=stream, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    tail = "\n".join(text.splitlines()[-20:])
    if result.returncode != 0:
        raise MagicError(f"magic exited with {result.returncode} on {tcl}; end of {log}:\n{tail}")
    unknown = unknown_line(text)
    if unknown is not None:
        raise MagicError(f"magic printed a line not known to be harmless on {tcl}: {unknown!r}; "
                         f"end of {log}:\n{tail}")
    missing = [str(path) for path in outputs if not Path(path).is_file()]
    if missing:
        raise MagicError(f"magic did not write {', '.join(missing)}; end of {log}:\n{tail}")
    return log


def pmos_fits(template: Template, bottom):
    """True when a PMOS Activ starting at this height keeps its gate inside the pSD band."""
    return bottom >= template.psd_bottom_min + template.psd_gate_enclosure - 1e-9


def finish_gds(raw, final, template: Template, cell, row=True):
    """Replace Magic's pSD by the template band and the VSS rail strip.

    Magic grows pSD around each PMOS, past the cell edge and into the rail band where a
    neighbour's n-tap sits. The rail strip matches the PDK's cells, whose rail pSD
    would be left too small beside a row cell without one.
    """
    layout = kdb.Layout()
    layout.read(str(raw))
    top = layout.cell(cell)
    if top is None:
        raise MagicError(f"{raw} holds no cell {cell}")
    if top.child_cells():
        raise MagicError(f"{cell} in {raw} is not flat, so its pSD can't be replaced")
    dbu = layout.dbu
    psd = layout.layer(*PSD)
    if row:
        entry = template.cell(cell)
        band = kdb.Region(kdb.Box(round(-1 / dbu), round(template.nwell_bottom / dbu),
                                  round((entry.width + 1) / dbu),
                                  round((template.site_height + 1) / dbu)))
        drawn = kdb.Region(top.begin_shapes_rec(psd))
        pmos = kdb.Region(top.begin_shapes_rec(layout.layer(*ACTIV))) & drawn & band
        rail = kdb.Box(0, round(-template.psd_rail_half / dbu), round(entry.width / dbu),
                       round(template.psd_rail_half / dbu))
        kept = list(((drawn - band) + kdb.Region(rail)).merged().each())
        has_pmos = not pmos.is_empty()
        top.clear(psd)
        for polygon in kept:
            top.shapes(psd).insert(polygon)
        if has_pmos:
            top.shapes(psd).insert(kdb.Box(0, round(template.psd_bottom_min / dbu),
                                           round(entry.width / dbu),
                                           round(template.psd_top_max / dbu)))
    add_extblock(layout, top)
    Path(final).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(final))


def add_extblock(layout, top):
    """Cover every poly resistor, body and heads, with EXTBlock.

    Magic writes rppd without EXTBlock, and the PDK's decks then see no resistor.
    """
    dbu = layout.dbu
    bodies = kdb.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        return
    heads = kdb.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
    # PolyRes is the body's own poly, and GatPoly its heads
    headless = bodies.merged().not_interacting(heads)
    if not headless.is_empty():
        box = headless.bbox()
        raise MagicError(f"{top.name}: the poly resistor at ({box.center().x * layout.dbu:g}, "
                         f"{box.center().y * layout.dbu:g}) has no GatPoly head")
    resistors = (bodies + heads).merged().interacting(bodies)
    # the PDK's LVS takes no transistor under EXTBlock, so a resistor's poly must not reach one
    gates = resistors & kdb.Region(top.begin_shapes_rec(layout.layer(*ACTIV)))
    if not gates.is_empty():
        box = gates.bbox()
        raise MagicError(f"{top.name}: a poly resistor's poly runs over Activ at "
                         f"({box.center().x * layout.dbu:g}, {box.center().y * layout.dbu:g}), "
                         "where EXTBlock would hide the transistor")
    layer = layout.layer(*EXTBLOCK)
    cover = (kdb.Region(top.begin_shapes_rec(layer))
             + resistors.sized(round(EXTBLOCK_ENCLOSURE / dbu))).merged()
    top.clear(layer)
    top.shapes(layer).insert(cover)
