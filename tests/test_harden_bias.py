import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from layouts import deck, template_with
from apvet import cli, harden
from apvet.harden import bias
from apvet.netlist import extract, read_gds
from apvet.template import load_template

ROOT = Path(__file__).parent.parent
FAULT = Path(__file__).parent / "faults" / "bias_strap_on_vdd.patch"
LATCH = "apvet_cmllatch"
DBU = 0.001
GRID = 0.005

GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (
    (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0))
TEXT = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}

TEMPLATE = load_template()
HALF = TEMPLATE.rail_width / 2
VDD_BAND_BOTTOM = TEMPLATE.site_height - HALF
BIAS_Y = TEMPLATE.bias_y
STRAP_X = 1.2


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))


def label(cell, layer, name, x, y):
    text = kdb.DText(name, kdb.DTrans(kdb.DVector(x, y)))
    cell.shapes(cell.layout().layer(*TEXT[layer])).insert(text)


def cut(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# a CML block as the frame draws it (rails, bias track), with one VBN strap at STRAP_X that
# runs from y0 to y1 on Metal1 or Metal2 and reaches the track through its own cuts

def block(path, strap_layer, y0, y1, name="nokit_block", rails=True, track_label="VBN"):
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    width = 4.8
    if rails:
        for rail, y in (("VSS", 0.0), ("VDD", TEMPLATE.site_height), ("VSS", TEMPLATE.cml_height)):
            box(cell, METAL1, 0, y - HALF, width, y + HALF)
            label(cell, "metal1", rail, width / 2, y)
    box(cell, METAL3, 0, BIAS_Y - 0.1, width, BIAS_Y + 0.1)
    if track_label:
        label(cell, "metal3", track_label, width / 2, BIAS_Y)
    cut(cell, VIA2, STRAP_X, BIAS_Y)
    if strap_layer == "metal1":
        box(cell, METAL2, STRAP_X - 0.1, BIAS_Y - 0.1, STRAP_X + 0.1, BIAS_Y + 0.1)
        cut(cell, VIA1, STRAP_X, BIAS_Y)
    box(cell, {"metal1": METAL1, "metal2": METAL2}[strap_layer], STRAP_X - 0.1, y0,
        STRAP_X + 0.1, y1)
    layout.write(str(path))
    return path


def check(gds, kind="block", names=None):
    layout = read_gds(gds)
    extraction = extract(layout, layout.top_cell().name)
    if names:
        extraction.names = names
    return bias.check(extraction, TEMPLATE, kind)


@pytest.mark.parametrize("layer, y0, y1, found", [
    ("metal2", 1.69, VDD_BAND_BOTTOM - GRID, 0),
    ("metal2", 1.69, VDD_BAND_BOTTOM, 1),
    ("metal2", 1.69, VDD_BAND_BOTTOM + 0.14, 1),
    ("metal2", 1.69, TEMPLATE.cml_height - HALF - GRID, 1),
    ("metal2", HALF + GRID, 2.09, 0),
    ("metal2", HALF, 2.09, 1),
    ("metal1", 1.69, VDD_BAND_BOTTOM - GRID, 0),
    ("metal1", 1.69, VDD_BAND_BOTTOM, 1),
    ("metal1", 1.69, VDD_BAND_BOTTOM + 0.14, 1),
])
def test_strap_against_a_rail_band(tmp_path, layer, y0, y1, found):
    _, findings = check(block(tmp_path / "block.gds", layer, y0, y1))
    assert len(findings) == found
    assert all(finding.rule == "HARD.BR" for finding in findings)


def test_same_layer_touch_is_one_net_with_the_rail(tmp_path):
    rows, findings = check(block(tmp_path / "block.gds", "metal1", 1.69, VDD_BAND_BOTTOM))
    assert len(findings) == 1
    assert "VBN/VDD metal3 is one net with VDD (extracted as VBN,VDD)" in findings[0].text
    assert rows[0].split()[1] == "VBN/VDD"


# poly and cuts of the bias net on the VDD band. A cut there would land on the Metal1 rail and
# join VBN to VDD, so those cases leave the rails out and keep the template's bands.

@pytest.mark.parametrize("strap, poly, on_band, layers", [
    ("metal1", True, None, ["poly"]),
    ("metal1", True, CONT, ["cont", "poly"]),
    ("metal2", False, VIA1, ["metal2", "via1"]),
    ("metal2", False, VIA2, ["metal2", "via2"]),
], ids=["poly", "contact", "via1", "via2"])
def test_poly_and_cuts_on_a_band(tmp_path, strap, poly, on_band, layers):
    top = 2.09 if poly else TEMPLATE.site_height + 0.14
    gds = block(tmp_path / "block.gds", strap, 1.69, top, rails=on_band is None)
    layout = read_gds(gds)
    cell = layout.top_cell()
    if poly:
        cut(cell, CONT, STRAP_X, BIAS_Y)
        box(cell, GATPOLY, STRAP_X - 0.1, BIAS_Y - 0.14, STRAP_X + 0.1,
            TEMPLATE.site_height + 0.14)
    if on_band is not None:
        cut(cell, on_band, STRAP_X, TEMPLATE.site_height)
    layout.write(str(gds))

    _, findings = check(gds)
    assert sorted(finding.text.split()[3] for finding in findings) == layers
    assert all(finding.text.endswith("VDD rail band at y = 3.780") for finding in findings)


# near misses drawn through Magic from a copy of the latch's generator, with a VBN strap
# added at its end: one up from the bias track to a grid step short of the VDD rail band,
# and one along the track across the guard ring's left side

STRAPS = {
    "one step clear": """
    strap = track(10)
    script.via("via2", strap, template.bias_y)
    script.rect("metal2", strap - 0.1, template.bias_y - REACH, strap + 0.1,
                template.site_height - template.rail_width / 2 - template.grid)
""",
    "touching": """
    strap = track(10)
    script.via("via2", strap, template.bias_y)
    script.rect("metal2", strap - 0.1, template.bias_y - REACH, strap + 0.1,
                template.site_height - template.rail_width / 2)
""",
    "across the ring": """
    script.via("via2", track(2), template.bias_y)
    script.rect("metal2", track(0) - 0.1, template.bias_y - 0.1, track(2) + REACH,
                template.bias_y + 0.1)
""",
}


def draw_block(folder, generator_path):
    """apvet_cmllatch through Magic from the given generator (about 2 s a run)."""
    spec = importlib.util.spec_from_file_location("cmllatch_generator", generator_path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    (folder / "tcl").mkdir(parents=True, exist_ok=True)
    (folder / "tcl" / f"{LATCH}.tcl").write_text(module.build(TEMPLATE).text())
    cli.draw([LATCH], folder)
    return folder / "gds" / f"{LATCH}.gds"


def latch_run(gds):
    return harden.run(gds, TEMPLATE, schematics=[ROOT / "cells" / LATCH / f"{LATCH}.cdl"])


def shapes_of(gds, layer):
    """Every net's shapes on one layer, by the layout's own net name."""
    extraction = extract(read_gds(gds), LATCH)
    return {net.expanded_name(): extraction.l2n.shapes_of_net(net, extraction.layers[layer],
                                                              True).merged()
            for net in extraction.circuit.each_net()}


@pytest.mark.parametrize("strap, found", [("one step clear", 0), ("touching", 1),
                                          ("across the ring", 0)])
def test_generator_near_misses(tmp_path, strap, found):
    source = (ROOT / "cells" / LATCH / "layout.py").read_text()
    ending = "\n    return script\n"
    assert source.endswith(ending)
    generator = tmp_path / "layout.py"
    generator.write_text(source.removesuffix(ending) + STRAPS[strap] + ending)
    gds = draw_block(tmp_path, generator)

    result = latch_run(gds)
    assert result.count("HARD.BR") == found
    assert [row.split()[1] for row in result.rows["HARD.BR"]] == ["VBN"]

    metal2 = shapes_of(gds, "metal2")["VBN"]
    if strap == "across the ring":
        assert not (metal2 & shapes_of(gds, "metal1")["VSS"]).is_empty()
    else:
        assert metal2.bbox().top * DBU == pytest.approx(VDD_BAND_BOTTOM - (found == 0) * GRID)


# a wire away from the bands whose net carries a bias name and a rail name, from its labels
# or from the schematic; KLayout names a net of two labels after both, joined by a comma

@pytest.mark.parametrize("labels, names", [
    (("VBN", "VDD"), {}),
    (("VBN", "VDD"), {"VBN,VDD": "VDD"}),
    (("VBN", "VDD"), {"VBN,VDD": "VBN"}),
    (("VBN",), {"VBN": "VDD"}),
    (("VDD",), {"VDD": "VBN"}),
    (("IREF", "VSS"), {}),
])
def test_bias_and_rail_on_one_net(tmp_path, labels, names):
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("nokit_wire")
    box(cell, METAL2, 1.0, 1.0, 1.2, 2.5)
    for index, name in enumerate(labels):
        label(cell, "metal2", name, 1.1, 1.2 + 0.5 * index)
    layout.write(str(tmp_path / "wire.gds"))

    extraction = extract(read_gds(tmp_path / "wire.gds"), "nokit_wire")
    assert ",".join(labels) in [net.expanded_name() for net in extraction.circuit.each_net()]
    _, findings = check(tmp_path / "wire.gds", kind="row", names=names)
    assert len(findings) == 1
    rail = ({*labels, *names.values()} & {"VDD", "VSS"}).pop()
    assert f"is one net with {rail}" in findings[0].text
    assert findings[0].marker.bbox() == kdb.DBox(1.0, 1.0, 1.2, 2.5)


def test_lone_bias_wire_is_clean(tmp_path):
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("nokit_wire")
    box(cell, METAL2, 1.0, 1.0, 1.2, 2.5)
    label(cell, "metal2", "VBN", 1.1, 1.2)
    layout.write(str(tmp_path / "wire.gds"))
    rows, findings = check(tmp_path / "wire.gds", kind="row")
    assert findings == []
    assert rows[0].split()[1:] == ["VBN", "metal2", "clear"]


# markers

def test_overlap_marker_is_the_overlap(tmp_path):
    _, findings = check(block(tmp_path / "block.gds", "metal2", 1.69, VDD_BAND_BOTTOM + 0.14))
    marker = findings[0].marker
    assert isinstance(marker, kdb.DPolygon)
    assert marker == kdb.DPolygon(kdb.DBox(STRAP_X - 0.1, VDD_BAND_BOTTOM, STRAP_X + 0.1,
                                           VDD_BAND_BOTTOM + 0.14))
    assert "VBN metal2 overlaps VDD rail band at y = 3.780" in findings[0].text


def test_touch_marker_is_the_touching_edge(tmp_path):
    _, findings = check(block(tmp_path / "block.gds", "metal2", HALF, 2.09))
    marker = findings[0].marker
    assert isinstance(marker, kdb.DEdgePair)
    assert marker.distance() == 0 and findings[0].value == 0
    strap = marker.first
    assert sorted((strap.x1, strap.x2)) == [pytest.approx(STRAP_X - 0.1),
                                            pytest.approx(STRAP_X + 0.1)]
    # the rail side runs one database unit past the strap either way, as KLayout reports it
    rail = marker.second
    assert sorted((rail.x1, rail.x2)) == [pytest.approx(STRAP_X - 0.1 - DBU),
                                          pytest.approx(STRAP_X + 0.1 + DBU)]
    assert strap.y1 == strap.y2 == rail.y1 == rail.y2 == pytest.approx(HALF)
    assert "VBN metal2 touches VSS rail band at y = 0.000" in findings[0].text


def test_merged_marker_is_the_shape_under_the_bias_label(tmp_path):
    _, findings = check(block(tmp_path / "block.gds", "metal1", 1.69, VDD_BAND_BOTTOM + 0.14))
    track = kdb.DBox(0, BIAS_Y - 0.1, 4.8, BIAS_Y + 0.1)
    assert findings[0].marker.bbox() == track


def block_template(tmp_path, name, kind):
    return template_with(tmp_path, name, kind, 10)


def test_marker_database(tmp_path):
    gds = block(tmp_path / "block.gds", "metal2", 1.69, VDD_BAND_BOTTOM + 0.14)
    run = deck(gds, "--template", block_template(tmp_path, "nokit_block", "block"), "--out",
               tmp_path / "out")
    assert run.returncode == 1, run.stderr
    assert run.stdout.splitlines()[-1] == "br_findings = 1"
    assert "metal2 on VDD rail band at y = 3.780" in run.stdout

    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "out" / "harden.lyrdb"))
    items = list(database.each_item())
    assert [database.category_by_id(item.category_id()).name() for item in items] == ["HARD.BR"]
    polygons = [value.polygon() for value in items[0].each_value() if value.is_polygon()]
    assert [polygon.bbox() for polygon in polygons] == [
        kdb.DBox(STRAP_X - 0.1, VDD_BAND_BOTTOM, STRAP_X + 0.1, VDD_BAND_BOTTOM + 0.14)]


def test_block_without_a_bias_net_cannot_run(tmp_path):
    gds = block(tmp_path / "block.gds", "metal2", 1.69, 2.5, track_label=None)
    run = deck(gds, "--template", block_template(tmp_path, "nokit_block", "block"), "--out",
               tmp_path / "out", "--count")
    assert run.returncode == 2
    assert "nokit_block: a CML block with no net named IREF or VBN" in run.stderr


# a library cell has no template bands, so its own full-width VDD and VSS Metal1 serve

@pytest.mark.parametrize("bottom, found", [(0.155, 0), (0.15, 1)])
def test_library_cell_bands_are_its_own_rails(tmp_path, bottom, found):
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("nokit_library")
    for rail, y in (("VSS", 0.0), ("VDD", 3.78)):
        box(cell, METAL1, 0, y - 0.15, 4.8, y + 0.15)
        label(cell, "metal1", rail, 2.4, y)
    # a source tab below the VDD rail, which a band must not take in
    box(cell, METAL1, 3.0, 2.5, 3.3, 3.7)
    box(cell, METAL2, STRAP_X - 0.1, bottom, STRAP_X + 0.1, 2.0)
    label(cell, "metal2", "VBN", STRAP_X, 1.0)
    layout.write(str(tmp_path / "library.gds"))

    extraction = extract(read_gds(tmp_path / "library.gds"), "nokit_library")
    rails = [(rail, net) for net in extraction.circuit.each_net()
             for rail in ("VDD", "VSS") if net.expanded_name() == rail]
    bands = bias.bands(extraction, TEMPLATE, None, rails)
    assert sorted((band.rail, band.box.bottom, band.box.top) for band in bands) == [
        ("VDD", pytest.approx(3.63), pytest.approx(3.93)),
        ("VSS", pytest.approx(-0.15), pytest.approx(0.15))]
    _, findings = bias.check(extraction, TEMPLATE, None)
    assert len(findings) == found


# the real cells

@pytest.mark.parametrize("cell, nets", [("apvet_cmllatch", ["VBN"]),
                                        ("apvet_cmlbias", ["IREF", "VBN"])])
def test_real_blocks_are_clean(cell, nets):
    result = harden.run(ROOT / "build" / "gds" / f"{cell}.gds", TEMPLATE,
                        schematics=[ROOT / "cells" / cell / f"{cell}.cdl"])
    assert result.count("HARD.BR") == 0
    rows = [row.split() for row in result.rows["HARD.BR"]]
    assert [row[1] for row in rows] == nets
    assert all(row[-1] == "clear" for row in rows)


def test_slice_is_clean(tmp_path):
    run = subprocess.run([sys.executable, "-m", "apvet.harden", "build/slice/slice.gds", "--out",
                          str(tmp_path / "out"), "--count", "--schematic",
                          *sorted(str(path.relative_to(ROOT))
                                  for path in ROOT.glob("cells/*/*.cdl"))],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "br_findings = 0" in run.stdout.splitlines()
    rows = run.stdout.split("HARD.BR on")[1].splitlines()[2:5]
    assert [row.split()[:2] for row in rows] == [["apvet_cmlbias", "IREF"],
                                                 ["apvet_cmlbias", "VBN"],
                                                 ["apvet_cmllatch", "VBN"]]
    assert all(row.split()[-1] == "clear" for row in rows)


def test_patched_generator_puts_vbn_on_the_vdd_band(tmp_path):
    copy = tmp_path / "repo"
    shutil.copytree(ROOT / "cells" / LATCH, copy / "cells" / LATCH)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    gds = draw_block(tmp_path / "build", copy / "cells" / LATCH / "layout.py")
    findings = [finding for finding in latch_run(gds).all_findings() if finding.rule == "HARD.BR"]
    assert len(findings) == 1
    assert "VBN metal2 overlaps VDD rail band at y = 3.780" in findings[0].text
    overlap = findings[0].marker.bbox()
    assert (overlap.bottom, overlap.top) == (pytest.approx(VDD_BAND_BOTTOM),
                                             pytest.approx(TEMPLATE.site_height + 0.1))
