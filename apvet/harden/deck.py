import argparse
import sys
import traceback
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from apvet.graph import GraphError
from apvet.harden import bias, ring, storage
from apvet.harden.findings import DeckError
from apvet.netlist import NetlistError, compare, extract, read_gds, read_netlist, schematic_names
from apvet.slice import BOUNDARY
from apvet.template import TemplateError, load_template

RULES = (storage.RULE, ring.RULE, bias.RULE)
COUNTS = {storage.RULE: "sn_findings", ring.RULE: "gr_findings", bias.RULE: "br_findings"}


@dataclass
class Target:
    """A cell to check, whether it holds storage, and where its markers go.

    placements lists (marker cell, transformation into that cell).
    """
    name: str
    sequential: bool
    placements: list
    kind: str = None


def targets(layout, template, library_cells=None):
    """The cells that the deck checks in a GDS.

    A GDS whose top cell is a template cell is that cell alone. Any other top cell is a slice:
    it may hold only instances, each of a template cell. library_cells names cells of a
    library GDS, such as the PDK's, each taken as sequential.
    """
    if library_cells is not None:
        found = []
        for name in library_cells:
            if layout.cell(name) is None:
                raise DeckError(f"no cell {name} in the layout")
            found.append(Target(name, True, [(name, kdb.DCplxTrans())]))
        return found

    tops = layout.top_cells()
    if len(tops) != 1:
        raise DeckError(f"{len(tops)} top cells ({', '.join(c.name for c in tops)}); "
                        "a slice has one")
    top = tops[0]
    if top.name in template.cells:
        entry = template.cell(top.name)
        return [Target(top.name, entry.sequential, [(top.name, kdb.DCplxTrans())], entry.kind)]

    for index in layout.layer_indexes():
        if not all(shape.is_text() for shape in top.shapes(index).each()):
            info = layout.get_info(index)
            raise DeckError(f"{top.name} draws shapes of its own on {info.layer}/{info.datatype}; "
                            "a slice holds only placed cells")
    found = {}
    outlines = []
    boundary = layout.find_layer(*BOUNDARY)
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in template.cells:
            raise DeckError(f"{top.name} places {name}, which is not in the template")
        if name not in found:
            entry = template.cell(name)
            found[name] = Target(name, entry.sequential, [], entry.kind)
        outline = instance.cell.bbox_per_layer(boundary) if boundary is not None else kdb.Box()
        if outline.empty():
            raise DeckError(f"{top.name} places {name}, which has no outline on "
                            f"{BOUNDARY[0]}/{BOUNDARY[1]} to check its placements by")
        for trans in instance.cell_inst.each_cplx_trans():
            # the rules measure in the cell's own coordinates, which a magnified placement
            # would scale
            if abs(trans.mag - 1) > 1e-9:
                raise DeckError(f"{top.name} places {name} at magnification {trans.mag:g}; "
                                "the deck measures placements at magnification 1 only")
            placement = kdb.DCplxTrans(trans, layout.dbu)
            found[name].placements.append((top.name, placement))
            outlines.append((name, placement, kdb.Polygon(outline).transformed(trans)))
    if not found:
        raise DeckError(f"{top.name} places no cells")
    overlapping(top.name, outlines)
    return list(found.values())


def overlapping(top, outlines):
    """Refuses two placements whose outlines share area. Abutting outlines are accepted.

    Every placed cell is extracted alone, and a shape of one cell drawn over a shape of
    another would join their nets where no extraction sees it.
    """
    def where(name, placement):
        return f"{name} at ({placement.disp.x:.3f}, {placement.disp.y:.3f})"

    for index, (name, placement, outline) in enumerate(outlines):
        for other, other_placement, other_outline in outlines[index + 1:]:
            if not outline.bbox().overlaps(other_outline.bbox()):
                continue
            if (kdb.Region(outline) & kdb.Region(other_outline)).area() > 0:
                raise DeckError(f"{top} places {where(name, placement)} over "
                                f"{where(other, other_placement)}; placed cells may abut but "
                                "not overlap")


@dataclass
class Result:
    top: str
    checked: list
    pairs: list
    limit: float
    rows: dict = field(default_factory=dict)
    other: list = field(default_factory=list)

    @property
    def findings(self):
        """The HARD.SN pairs under the limit."""
        return [pair for pair in self.pairs if pair.spacing < self.limit - 1e-9]

    def all_findings(self):
        return [pair.finding(self.limit) for pair in self.findings] + self.other

    def count(self, rule):
        return sum(finding.rule == rule for finding in self.all_findings())


def run(path, template, library_cells=None, schematics=(), against=None):
    """The hardening rules on a GDS.

    against names an extracted netlist; every cell of it must be checked in the GDS and
    match the deck's own extraction there, so a GDS older than that netlist is refused.
    """
    layout = read_gds(path)
    checked = targets(layout, template, library_cells)
    schematics = [read_netlist(schematic) for schematic in schematics]
    extracted = {}
    if against is not None:
        netlist = read_netlist(against).netlist
        extracted = {circuit.name.lower(): netlist for circuit in netlist.each_circuit()}
        names = {target.name.lower() for target in checked}
        missing = sorted(set(extracted) - names)
        if missing or not extracted:
            raise DeckError(f"{against}: {', '.join(missing) or 'no subcircuit'} is not "
                            f"checked in {path}")
    pairs = []
    rows = {ring.RULE: [], bias.RULE: []}
    other = []
    for target in checked:
        extraction = extract(layout, target.name)
        if target.name.lower() in extracted:
            matched, _ = compare(extraction, extracted[target.name.lower()])
            if not matched:
                raise DeckError(f"{target.name} in {path} does not match {against}; the GDS is "
                                "not the layout that was extracted")
        schematic = next((each for each in schematics if each.holds(target.name)), None)
        if schematic is not None:
            extraction.names = schematic_names(extraction, schematic)
        pairs.extend(storage.storage_pairs(extraction, target.sequential))
        for rule in (ring, bias):
            found_rows, found = rule.check(extraction, template, target.kind)
            rows[rule.RULE].extend(found_rows)
            other.extend(found)
    top = layout.top_cells()[0].name if library_cells is None else Path(path).stem
    return Result(top, checked, pairs, template.storage_pair_spacing, rows, other)


def write_markers(result, path):
    """A KLayout marker database, one item at each placement of each finding."""
    database = rdb.ReportDatabase("apvet.harden")
    database.top_cell_name = result.top
    categories = {}
    for rule, about in ((storage.RULE, "storage nodes of one loop in same-type diffusion "
                         f"closer than {result.limit:.3f} um"),
                        (ring.RULE, "keeper or tail device outside a closed ptap ring on VSS"),
                        (bias.RULE, "bias net on a rail")):
        categories[rule] = database.create_category(rule)
        categories[rule].description = about
    cells = {}
    placements = {target.name: target.placements for target in result.checked}
    for finding in result.all_findings():
        for name, trans in placements[finding.cell]:
            if name not in cells:
                cells[name] = database.create_cell(name)
            item = database.create_item(cells[name].rdb_id(), categories[finding.rule].rdb_id())
            item.add_value(trans * finding.marker)
            if finding.value is not None:
                item.add_value(finding.value)
            item.add_value(finding.text)
    database.save(str(path))


def report(result):
    lines = storage.report(result.top, result.pairs, result.limit)
    lines += ring.report(result.top, result.rows.get(ring.RULE, []))
    lines += bias.report(result.top, result.rows.get(bias.RULE, []))
    lines.append(f"checked: {', '.join(target.name for target in result.checked)}")
    lines += [f"{COUNTS[rule]} = {result.count(rule)}" for rule in RULES]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apvet.harden")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/harden"),
                        help="folder for the marker database and the text report")
    parser.add_argument("--cells", nargs="+",
                        help="check these cells of a library GDS, each taken as sequential")
    parser.add_argument("--schematic", type=Path, nargs="+", default=[],
                        help="netlists whose subcircuits name the nets in the report")
    parser.add_argument("--against", type=Path,
                        help="an extracted netlist that the cells it holds must match")
    parser.add_argument("--template", type=Path)
    parser.add_argument("--count", action="store_true",
                        help="exit 0 after counting findings, for a bench that judges the count")
    args = parser.parse_args(argv)
    try:
        template = load_template(args.template)
        result = run(args.gds, template, args.cells, args.schematic, args.against)
    except (DeckError, NetlistError, GraphError, TemplateError) as error:
        print(f"apvet.harden: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Python's own exit status for a crash is 1, which here means findings
        traceback.print_exc()
        return 3
    args.out.mkdir(parents=True, exist_ok=True)
    write_markers(result, args.out / "harden.lyrdb")
    text = report(result)
    (args.out / "harden.txt").write_text(text)
    print(text, end="")
    if result.all_findings() and not args.count:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
