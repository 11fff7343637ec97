import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from apvet.netlist import NetlistError, read_gds
from apvet.template import TemplateError, load_template

TOP = "apvet_slice"
DBU = 0.001
# the cell outline that Magic writes and the PDK's cells carry
BOUNDARY = (189, 4)


class SliceError(Exception):
    pass


def placements(template):
    """(cell, x, y) in um: the blocks in one double row at y = 0, the row cells above it.

    The CMOS row starts and ends with the tap cell and takes another wherever the next
    cell would end further than the tap pitch from the last tap.
    """
    placed = []
    x = 0.0
    for entry in template.cells.values():
        if entry.kind == "block":
            placed.append((entry.name, x, 0.0))
            x = template.snap(x + entry.width)
    y = template.cml_height if placed else 0.0

    tap = template.cell(template.tap_cell)
    row = [entry for entry in template.cells.values()
           if entry.kind == "row" and entry.name not in (template.tap_cell, template.end_cell)]
    placed.append((tap.name, 0.0, y))
    x = tap.width
    last_tap = 0.0
    for entry in row:
        if entry.width + 2 * tap.width > template.tap_max_pitch + 1e-9:
            raise SliceError(f"{entry.name} is wider than the tap pitch allows")
        if x + entry.width - last_tap > template.tap_max_pitch + 1e-9:
            placed.append((tap.name, x, y))
            last_tap = x
            x = template.snap(x + tap.width)
        placed.append((entry.name, x, y))
        x = template.snap(x + entry.width)
    placed.append((tap.name, x, y))
    return placed


def merge(template, gds_dir):
    """A layout whose top cell holds an instance of each placed cell, read from its GDS."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)
    copies = {}
    for name, x, y in placements(template):
        if name not in copies:
            path = Path(gds_dir) / f"{name}.gds"
            try:
                source = read_gds(path)
            except NetlistError as error:
                raise SliceError(str(error)) from None
            if source.cell(name) is None:
                raise SliceError(f"{path} holds no cell {name}")
            entry = template.cell(name)
            box = source.cell(name).dbbox_per_layer(source.layer(*BOUNDARY))
            if box.empty():
                raise SliceError(f"{path}: {name} has no outline on {BOUNDARY[0]}/{BOUNDARY[1]}")
            if (abs(box.width() - entry.width) > 1e-6 or abs(box.height() - entry.height) > 1e-6
                    or abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6):
                raise SliceError(f"{name}'s outline is {box}, the template's is "
                                 f"(0,0;{entry.width},{entry.height})")
            copy = layout.create_cell(name)
            copy.copy_tree(source.cell(name))
            copies[name] = copy
        placement = kdb.DTrans(kdb.DVector(x, y))
        top.insert(kdb.DCellInstArray(copies[name].cell_index(), placement))
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apvet.slice")
    parser.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    parser.add_argument("--out", type=Path, default=Path("build/slice/slice.gds"))
    args = parser.parse_args(argv)
    try:
        layout = merge(load_template(), args.gds_dir)
    except (SliceError, TemplateError) as error:
        print(f"apvet.slice: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(args.out))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
