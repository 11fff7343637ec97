import contextlib
import io
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import klayout.rdb as rdb

from apvet import harden


def coordinates(line):
    return [float(word.removesuffix("um")) for word in line.split()[1:]]


def full_gates(lines):
    # poly columns that run from the N endcap to the P endcap, left to right
    boxes = [coordinates(line) for line, paint in zip(lines, lines[1:])
             if line.startswith("box") and paint == "paint poly"]
    bottom = min(box[1] for box in boxes)
    top = max(box[3] for box in boxes)
    return sorted(box for box in boxes if box[1] == bottom and box[3] == top)


DBU = 0.001
# GDS layers of the conductors and cuts, as the PDK numbers them
LAYERS = {"activ": (1, 0), "psd": (14, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
          "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
          "polyres": (128, 0), "extblock": (111, 0)}
CONDUCTORS = ("diffusion", "poly", "metal1", "metal2", "metal3")
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
BOUNDARY = (189, 4)
CASES = Path(__file__).parent / "cases"


def region(layout, cell, layer):
    return kdb.Region(layout.cell(cell).begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def probe_nets(layout, cell, probes):
    """Each probe's net id and its shapes on each conductor, from the GDS alone.

    probes maps a name to (layer, x, y) in um.
    """
    top = layout.cell(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ("activ", "poly", "cont", "metal1", "via1", "metal2", "via2", "metal3")}
    layers["diffusion"] = layers["activ"] - layers["poly"]
    l2n.register(layers["diffusion"], "diffusion")
    for lower, cut, upper in (("diffusion", "cont", "metal1"), ("poly", "cont", "metal1"),
                              ("metal1", "via1", "metal2"), ("metal2", "via2", "metal3")):
        for name in (lower, cut, upper):
            l2n.connect(layers[name])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    found = {}
    for name, (layer, x, y) in probes.items():
        net = l2n.probe_net(layers[layer], kdb.DPoint(x, y))
        assert net is not None, f"nothing at {name}"
        # the net dies with l2n, so only its id and shapes are kept
        found[name] = (net.cluster_id, {conductor: l2n.shapes_of_net(net, layers[conductor], True)
                                        for conductor in CONDUCTORS})
    return found


def abutted(blocks, height, path):
    """Each block between the two kit cells that reach furthest, in both rows, and flipped.

    blocks lists (GDS, cell, width); each block's assembly stands four rows above the last.
    """
    out = kdb.Layout()
    out.dbu = DBU
    top = out.create_cell("abutted")

    def take(source, name):
        layout = kdb.Layout()
        layout.read(str(source))
        copy = out.create_cell(name)
        copy.copy_tree(layout.cell(name))
        return copy

    left = take(KIT_CELLS, "sg13g2_dlhq_1")
    right = take(KIT_CELLS, "sg13g2_slgcp_1")

    def kit_width(placed):
        return placed.bbox_per_layer(out.layer(*BOUNDARY)).width() * DBU

    for index, (block_gds, cell, width) in enumerate(blocks):
        block = take(block_gds, cell)
        base = 4 * height * index

        def place(placed, x, mirror_x=False, mirror_y=False):
            y = base + (2 * height if mirror_x else 0)
            rotation = 2 if mirror_y and not mirror_x else 0
            mirror = mirror_x != mirror_y
            top.insert(kdb.DCellInstArray(placed.cell_index(),
                                          kdb.DCplxTrans(1, rotation * 90, mirror, x, y)))

        place(block, 0)
        for upper in (False, True):
            place(left, -kit_width(left), mirror_x=upper)
            place(right, width, mirror_x=upper)
        # the block flipped about its vertical axis, then the same neighbours again
        start = width + kit_width(right)
        place(block, start + width, mirror_y=True)
        for upper in (False, True):
            place(left, start + width, mirror_x=upper)
    out.write(str(path))
    return path


def pdk_drc(path, top, run_dir):
    """Violations of the PDK's KLayout DRC on a GDS, density left out."""
    script = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    assert script.is_file(), f"no {script}"
    # density is a rule of a finished chip, as signoff's own drc holds it, not of abutment
    result = subprocess.run(["python3", str(script), f"--path={path}", f"--topcell={top}",
                             f"--run_dir={run_dir}", "--mp=2", "--no_density"],
                            capture_output=True, text=True)
    reports = list(Path(run_dir).glob("*.lyrdb"))
    assert reports, f"run_drc.py wrote no report:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    database = rdb.ReportDatabase("")
    violations = 0
    for report in reports:
        database.load(str(report))
        violations += database.num_items()
    return violations, result


def unreadable_gds(folder, case):
    """A GDS that no reader may accept: missing, garbled (a text file) or with no top cell."""
    path = Path(folder) / f"{case}.gds"
    if case == "garbled":
        shutil.copyfile(CASES / "picture_garbled_gds.txt", path)
    elif case == "no_top_cell":
        kdb.Layout().write(str(path))
    elif case != "missing":
        raise ValueError(f"no unreadable case {case}")
    return path


def deck(*args):
    """apvet.harden's command line, run in this process."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = harden.main([str(arg) for arg in args])
    return SimpleNamespace(returncode=code, stdout=out.getvalue(), stderr=err.getvalue())


def template_with(folder, name, kind, sites, sequential=False):
    """The repository's slice template with one more cell, written into folder."""
    text = (Path(__file__).parent.parent / "template" / "slice.toml").read_text()
    text += (f'\n[cells.{name}]\nkind = "{kind}"\nsites = {sites}\n'
             f"sequential = {'true' if sequential else 'false'}\npins = {{}}\n")
    path = Path(folder) / "slice.toml"
    path.write_text(text)
    return path
