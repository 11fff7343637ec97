import argparse
import itertools
import sys
import traceback
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from apvet.graph import GraphError, storage_loops
from apvet.netlist import (NetlistError, compare, devices, extract, read_gds, read_netlist,
                           schematic_names)
from apvet.template import TemplateError, load_template

RULE_SN = "HARD.SN"
DIFFUSIONS = ("nsd", "psd")
# a separation search this far out finds the closest pair of any storage nodes in a cell
SEARCH = 50.0


class DeckError(Exception):
    pass


@dataclass
class Pair:
    """The closest same-type diffusions of two storage nodes of one loop."""
    cell: str
    loop: str
    nodes: tuple
    diffusion: str
    spacing: float
    edges: kdb.DEdgePair


def closest(first, second, dbu):
    """The closest approach of two regions, in um, with its edge pair, or None.

    The distance is taken from the edge pair in um, because KLayout's own distance is a
    whole number of database units and rounds a diagonal just under the limit up to it.
    """
    if first.is_empty() or second.is_empty():
        return None
    found = [pair.to_dtype(dbu) for pair in first.separation_check(second,
                                                                    round(SEARCH / dbu)).each()]
    if not found:
        return None
    edges = min(found, key=lambda pair: (pair.distance(), str(pair)))
    return edges.distance(), edges


def storage_pairs(extraction, sequential):
    """Every pair of storage nodes of every loop, at its closest same-type spacing.

    A sequential cell with no loop is an error, never a clean cell.
    """
    loops = storage_loops(devices(extraction))
    if sequential and not loops:
        raise DeckError(f"{extraction.cell}: declared sequential, but no storage loop was found")
    nets = extraction.nets()
    dbu = extraction.l2n.internal_layout().dbu
    pairs = []
    for loop in loops:
        for first, second in itertools.combinations(loop.nodes, 2):
            best = None
            for kind in DIFFUSIONS:
                found = closest(extraction.diffusion(nets[first], kind),
                                extraction.diffusion(nets[second], kind), dbu)
                if found is not None and (best is None or found[0] < best[1]):
                    best = (kind, *found)
            if best is not None:
                kind, spacing, edges = best
                pairs.append(Pair(extraction.cell, str(loop), (first, second), kind,
                                  round(spacing, 6), edges))
    return sorted(pairs, key=lambda pair: (pair.spacing, pair.nodes))


@dataclass
class Target:
    """A cell to check, whether it holds storage, and where its markers go.

    placements lists (marker cell, transformation into that cell).
    """
    name: str
    sequential: bool
    placements: list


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
        return [Target(top.name, template.cell(top.name).sequential,
                       [(top.name, kdb.DCplxTrans())])]

    for index in layout.layer_indexes():
        if not all(shape.is_text() for shape in top.shapes(index).each()):
            info = layout.get_info(index)
            raise DeckError(f"{top.name} draws shapes of its own on {info.layer}/{info.datatype}; "
                            "a slice holds only placed cells")
    found = {}
    for instance in top.each_inst():
        name = instance.cell.name
        if name not in template.cells:
            raise DeckError(f"{top.name} places {name}, which is not in the template")
        if name not in found:
            found[name] = Target(name, template.cell(name).sequential, [])
        for trans in instance.cell_inst.each_cplx_trans():
            found[name].placements.append((top.name, kdb.DCplxTrans(trans, layout.dbu)))
    if not found:
        raise DeckError(f"{top.name} places no cells")
    return list(found.values())


@dataclass
class Result:
    top: str
    checked: list
    pairs: list
    limit: float

    @property
    def findings(self):
        return [pair for pair in self.pairs if pair.spacing < self.limit - 1e-9]


def run(path, template, library_cells=None, schematics=(), against=None):
    """HARD.SN on a GDS.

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
        pairs.extend(storage_pairs(extraction, target.sequential))
    top = layout.top_cells()[0].name if library_cells is None else Path(path).stem
    return Result(top, checked, pairs, template.storage_pair_spacing)


def write_markers(result, path):
    """A KLayout marker database, one item at each placement of each finding."""
    database = rdb.ReportDatabase(RULE_SN)
    database.top_cell_name = result.top
    category = database.create_category(RULE_SN)
    category.description = (f"storage nodes of one loop in same-type diffusion closer than "
                            f"{result.limit:.3f} um")
    cells = {}
    placements = {target.name: target.placements for target in result.checked}
    for pair in result.findings:
        for name, trans in placements[pair.cell]:
            if name not in cells:
                cells[name] = database.create_cell(name)
            item = database.create_item(cells[name].rdb_id(), category.rdb_id())
            item.add_value(trans * pair.edges)
            item.add_value(pair.spacing)
            item.add_value(f"{RULE_SN} {pair.cell} {pair.nodes[0]} {pair.nodes[1]} "
                           f"{pair.diffusion} {pair.spacing:.4f} um < {result.limit:.3f} um")
    database.save(str(path))


def report(result):
    lines = [f"{RULE_SN} on {result.top}: storage pairs in same-type diffusion at least "
             f"{result.limit:.3f} um apart",
             f"{'cell':<18} {'loop':<24} {'pair':<20} {'type':<5} {'spacing (um)':>13}"]
    for pair in result.pairs:
        flag = "  finding" if pair in result.findings else ""
        lines.append(f"{pair.cell:<18} {pair.loop:<24} {'/'.join(pair.nodes):<20} "
                     f"{pair.diffusion:<5} {pair.spacing:>13.4f}{flag}")
    checked = ", ".join(target.name for target in result.checked)
    lines.append(f"checked: {checked}")
    lines.append(f"sn_findings = {len(result.findings)}")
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
    if result.findings and not args.count:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
