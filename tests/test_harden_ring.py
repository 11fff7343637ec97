import importlib.util
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest
from layouts import deck, template_with, unreadable_gds

from apvet import cli
from apvet.harden import ring
from apvet.magic import RING_WIDTH, guard_ring_box
from apvet.netlist import extract, read_gds
from apvet.template import load_template

ROOT = Path(__file__).parent.parent
FAULT = Path(__file__).parent / "faults" / "guard_ring_gap.patch"
LATCH = "apvet_cmllatch"
DRC_RULES = (Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/drc"
             / "rule_decks/sg13g2_tech_default.json")
CELL = "nokit_cml"
DBU = 0.001
STEP = 0.005

ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3 = (
    (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0))
METAL1_TEXT, METAL2_TEXT = (8, 25), (10, 25)

# a minimal CML core drawn to be extracted, not to pass DRC: five NMOS in one row inside a
# ptap ring whose inner edge is the box (0, 0) to HOLE, nets joined on Metal2 buses above
HOLE = (7.7, 3.6)
BUSES = {"TAIL": 2.0, "SK": 2.4, "Q": 2.8, "QB": 3.2}
ACTIV_Y = (0.5, 1.1)
# name, left edge of Activ, (source, gate, drain); a net in BUSES rises to its bus
DEVICES = [
    ("MTAIL", 0.4, ("VSS", "VBN", "TAIL")),
    ("MC1", 1.9, ("TAIL", "CLK", "SD")),
    ("MC2", 3.4, ("TAIL", "CLKB", "SK")),
    ("MK1", 4.9, ("SK", "Q", "QB")),
    ("MK2", 6.4, ("SK", "QB", "Q")),
]
SIDES = ("left", "bottom", "right", "top")


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))


def label(cell, text, x, y):
    cell.shapes(cell.layout().layer(*METAL1_TEXT)).insert(kdb.DText(text, kdb.DTrans(x, y)))


def nmos(cell, x0, nets, risers, tie):
    """One device, source left; each net gets a label, a net with a bus a riser to it."""
    bottom, top = ACTIV_Y
    middle = (bottom + top) / 2
    box(cell, ACTIV, x0, bottom, x0 + 0.9, top)
    gate = x0 + 0.45
    box(cell, GATPOLY, gate - 0.065, bottom - 0.2, gate + 0.065, top + 0.35)
    box(cell, GATPOLY, gate - 0.15, top + 0.2, gate + 0.15, top + 0.5)
    points = [(x0 + 0.15, middle), (gate, top + 0.35), (x0 + 0.75, middle)]
    for net, (x, y) in zip(nets, points):
        box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        box(cell, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
        if net in BUSES:
            box(cell, METAL1, x - 0.08, y, x + 0.08, BUSES[net] + 0.13)
            box(cell, VIA1, x - 0.08, BUSES[net] - 0.08, x + 0.08, BUSES[net] + 0.08)
            risers.setdefault(net, []).append(x)
        label(cell, net, x, y)
    if tie:
        box(cell, METAL1, x0 + 0.07, -0.1, x0 + 0.23, middle)


def cml_core(path, widths=None, gaps=(), ring_net="VSS", tail_x=None, metal_widths=None,
             metal_gaps=(), contacts=True):
    """The core in its ring; widths by side, gaps as boxes cut out of every ring layer.

    tail_x moves the current source's Activ to that distance from the ring's inner edge.
    metal_widths and metal_gaps apply to the ring's Metal1 alone. A ring_net of None leaves
    the ring unlabelled and unwired.
    """
    widths = dict.fromkeys(SIDES, 0.3) | (widths or {})
    metal_widths = widths | (metal_widths or {})
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(CELL)
    risers = {}
    devices = [(name, tail_x if name == "MTAIL" and tail_x is not None else x, nets)
               for name, x, nets in DEVICES]
    for _, x0, nets in devices:
        nmos(cell, x0, nets, risers, tie=ring_net == "VSS" and "VSS" in nets)
    for net, xs in risers.items():
        box(cell, METAL2, min(xs) - 0.15, BUSES[net] - 0.1, max(xs) + 0.15, BUSES[net] + 0.1)

    inner = kdb.DBox(0, 0, *HOLE)
    cut = kdb.Region([kdb.DBox(*gap).to_itype(DBU) for gap in gaps])
    metal_cut = cut + kdb.Region([kdb.DBox(*gap).to_itype(DBU) for gap in metal_gaps])
    for layers, sides, removed in (((ACTIV, PSD), widths, cut),
                                   ((METAL1,), metal_widths, metal_cut)):
        outer = kdb.DBox(-sides["left"], -sides["bottom"], HOLE[0] + sides["right"],
                         HOLE[1] + sides["top"])
        shapes = kdb.Region(outer.to_itype(DBU)) - kdb.Region(inner.to_itype(DBU)) - removed
        for layer in layers:
            cell.shapes(layout.layer(*layer)).insert(shapes)
    # contacts along the bottom and top sides tie the ptap to its Metal1
    for x in (1.2, 3.8, 6.6) if contacts else ():
        for y in (-widths["bottom"] / 2, HOLE[1] + widths["top"] / 2):
            if metal_cut.interacting(kdb.Region(kdb.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                                                .to_itype(DBU))).is_empty():
                box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    if ring_net is not None:
        label(cell, ring_net, HOLE[0] / 2, -widths["bottom"] / 2)
    layout.write(str(path))
    return path


def with_boxes(source, target, boxes):
    """A copy of a layout with (layer, box) shapes, or (layer, (text, x, y)) labels, added."""
    layout = read_gds(source)
    cell = layout.top_cell()
    for layer, area in boxes:
        if isinstance(area[0], str):
            text, x, y = area
            cell.shapes(layout.layer(*layer)).insert(kdb.DText(text, kdb.DTrans(x, y)))
        else:
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*area))
    layout.write(str(target))
    return target


def ring_polygons(extraction):
    """The polygons of ptap under Metal1 that have a hole."""
    region = (extraction.layers["ptap"] & extraction.layers["metal1"]).merged()
    return [polygon for polygon in region.each() if polygon.holes()]


def without_labels(source, target, text):
    layout = read_gds(source)
    shapes = layout.top_cell().shapes(layout.layer(*METAL1_TEXT))
    for shape in [shape for shape in shapes.each() if shape.text_string == text]:
        shapes.erase(shape)
    layout.write(str(target))
    return target


def check(gds, cell=CELL):
    return ring.check(extract(read_gds(gds), cell), load_template(), "block")


def statuses(rows):
    """Each row's (role, gate, channel, devices, ring, status)."""
    found = []
    for line in rows:
        role, gate, channel, count, net, status = line.split(None, 6)[1:]
        found.append((role, gate, channel, int(count), net, status))
    return sorted(found)


def gap_markers(findings):
    return [finding.marker.bbox() for finding in findings if " gap of " in finding.text]


def lies_on(marker, gap):
    """The marker lies within the gap and covers some of it, to a grid step."""
    area = kdb.DBox(*gap)
    return (marker.left >= area.left - STEP / 2 and marker.right <= area.right + STEP / 2
            and marker.bottom >= area.bottom - STEP / 2 and marker.top <= area.top + STEP / 2
            and marker.width() > 0 and marker.height() > 0)


def test_closed_ring_is_clean(tmp_path):
    rows, findings = check(cml_core(tmp_path / "core.gds"))
    assert findings == []
    assert statuses(rows) == [
        ("keeper", "Q", "QB/SK", 1, "VSS", "inside"),
        ("keeper", "QB", "Q/SK", 1, "VSS", "inside"),
        ("tail", "CLK", "SD/TAIL", 1, "VSS", "inside"),
        ("tail", "CLKB", "SK/TAIL", 1, "VSS", "inside"),
        ("tail", "VBN", "TAIL/VSS", 1, "VSS", "inside"),
    ]


# a gap one grid step long in the left side, beside the row
def test_gap_of_one_grid_step(tmp_path):
    gap = (-0.3, 0.8, 0.0, 0.8 + STEP)
    rows, findings = check(cml_core(tmp_path / "core.gds", gaps=[gap]))
    assert {status[-1] for status in statuses(rows)} == {"gap"}
    assert len(findings) == 1
    (marker,) = gap_markers(findings)
    assert lies_on(marker, gap)
    assert marker.height() == pytest.approx(STEP)


@pytest.mark.parametrize("tail_x, found", [(STEP, 0), (0.0, 1), (-STEP, 1)],
                         ids=["one_step_inside", "touching", "overlapping"])
def test_activ_against_the_ring(tmp_path, tail_x, found):
    rows, findings = check(cml_core(tmp_path / "core.gds", tail_x=tail_x))
    assert len(findings) == found
    if found:
        (finding,) = findings
        assert "is not inside a closed ptap ring" in finding.text and "VBN" in finding.text
        assert ("tail", "VBN", "TAIL/VSS", 1, "-", "outside") in statuses(rows)
        # the marker is the device's own Activ, not the ring it has merged with
        assert finding.marker.left == pytest.approx(max(tail_x, 0))
        assert finding.marker.width() < 1


def side_gap(side, length):
    """A gap in the left or right side, centred on the row's height."""
    middle = sum(ACTIV_Y) / 2
    x0 = -0.3 if side == "left" else HOLE[0]
    return (x0, middle - length / 2, x0 + 0.3, middle + length / 2)


# the gaps split the ring in two, and both halves overlap the devices
@pytest.mark.parametrize("left, right", [(0.3, 0.5), (0.5, 0.3)])
def test_two_gaps_of_unequal_size(tmp_path, left, right):
    gaps = [side_gap("left", left), side_gap("right", right)]
    rows, findings = check(cml_core(tmp_path / "core.gds", gaps=gaps))
    markers = gap_markers(findings)
    assert len(findings) == len(markers) == 2
    for gap in gaps:
        (marker,) = [marker for marker in markers if lies_on(marker, gap)]
        assert marker.height() == pytest.approx(gap[3] - gap[1])
    assert all("around 5 keeper and tail devices" in finding.text for finding in findings)


# five doublings reach a radius of 0.16 um, which closes a gap of 0.32 um at most
@pytest.mark.parametrize("length, status", [(0.3, "gap"), (0.35, "outside")])
def test_gap_past_the_search_bound(tmp_path, monkeypatch, length, status):
    monkeypatch.setattr(ring, "DOUBLINGS", 5)
    rows, findings = check(cml_core(tmp_path / "core.gds", gaps=[side_gap("left", length)]))
    assert {found[-1] for found in statuses(rows)} == {status}
    assert len(findings) == (1 if status == "gap" else 5)


# the ring is ptap under Metal1, so a break in its Metal1 over whole ptap is a gap
def test_metal1_break_over_ptap(tmp_path):
    gap = side_gap("left", 0.3)
    rows, findings = check(cml_core(tmp_path / "core.gds", metal_gaps=[gap]))
    assert {status[-1] for status in statuses(rows)} == {"gap"}
    (marker,) = gap_markers(findings)
    assert len(findings) == 1 and lies_on(marker, gap)


# notches narrower than the gap, one in each face, close with it and are not gaps
def test_notches_are_not_gaps(tmp_path):
    gap = side_gap("left", 0.3)
    notches = [(2.0, HOLE[1], 2.2, HOLE[1] + 0.1), (5.0, -0.3, 5.2, -0.2)]
    rows, findings = check(cml_core(tmp_path / "core.gds", gaps=[gap, *notches]))
    (marker,) = gap_markers(findings)
    assert len(findings) == 1 and lies_on(marker, gap)


# a stub on the top side reaches past the ring's outline, away from the gap
def test_gap_beside_a_stub(tmp_path):
    gap = (6.0, HOLE[1], 6.3, HOLE[1] + 0.3)
    stub = [(layer, (3.0, HOLE[1] + 0.3, 3.5, HOLE[1] + 1.3)) for layer in (ACTIV, PSD, METAL1)]
    gds = with_boxes(cml_core(tmp_path / "core.gds", gaps=[gap]), tmp_path / "stub.gds", stub)
    rows, findings = check(gds)
    (marker,) = gap_markers(findings)
    assert len(findings) == 1 and lies_on(marker, gap)
    assert marker.width() == pytest.approx(0.3)


def test_ring_on_another_net(tmp_path):
    rows, findings = check(cml_core(tmp_path / "core.gds", ring_net="VDD"))
    assert len(findings) == 5
    assert all("inside a ptap ring on VDD, not VSS" in finding.text for finding in findings)
    assert {status[-2:] for status in statuses(rows)} == {("VDD", "not on VSS")}


# A VSS tap left of the ring, wired on Metal2 over the ring's left side to the current
# source's VSS source. The extraction joins every ptap of the p-well, so the ring reads as VSS
# however it is wired, and only its own metal path to a VSS label makes it clean.
TAP = [(ACTIV, (-2.0, 0.5, -1.5, 1.1)), (PSD, (-2.1, 0.4, -1.4, 1.2)),
       (CONT, (-1.83, 0.72, -1.67, 0.88)), (METAL1, (-1.88, 0.67, -1.62, 0.93))]
TAP_STRAP = [(VIA1, (-1.83, 0.72, -1.67, 0.88)), (VIA1, (0.47, 0.72, 0.63, 0.88)),
             (METAL2, (-1.9, 0.7, 0.68, 0.9))]
WIRING = {
    "pwell": TAP + TAP_STRAP,
    "metal2": TAP + TAP_STRAP + [(VIA1, (-0.23, 0.72, -0.07, 0.88))],
    "metal2_label": TAP + [(VIA1, (-0.23, 0.72, -0.07, 0.88)),
                           (METAL2, (-0.28, 0.67, -0.02, 0.93)),
                           (METAL2_TEXT, ("VSS", -0.15, 0.8))],
    "metal3": TAP + [(VIA1, (-0.23, 0.72, -0.07, 0.88)), (METAL2, (-0.28, 0.67, -0.02, 0.93)),
                     (VIA2, (-0.23, 0.72, -0.07, 0.88)), (METAL3, (-0.28, 0.7, 0.68, 0.9)),
                     (VIA2, (0.47, 0.72, 0.63, 0.88)), (METAL2, (0.42, 0.67, 0.68, 0.93)),
                     (VIA1, (0.47, 0.72, 0.63, 0.88))],
}


@pytest.mark.parametrize("wiring", WIRING)
def test_ring_tied_on_metal(tmp_path, wiring):
    gds = with_boxes(cml_core(tmp_path / "core.gds", ring_net=None), tmp_path / "tap.gds",
                     WIRING[wiring])
    extraction = extract(read_gds(gds), CELL)
    (ring_polygon,) = ring_polygons(extraction)
    assert ring.ring_net(extraction, ring_polygon) == "VSS"
    rows, findings = ring.check(extraction, load_template(), "block")
    if wiring == "pwell":
        assert len(findings) == 5
        assert all("on VSS through the p-well alone" in finding.text for finding in findings)
        assert {status[-2:] for status in statuses(rows)} == {("p-well", "not on VSS")}
    else:
        assert findings == []
        assert {status[-2:] for status in statuses(rows)} == {("VSS", "inside")}


def test_flood_past_its_step_limit_is_an_input_error(tmp_path, monkeypatch):
    gds = with_boxes(cml_core(tmp_path / "core.gds", ring_net=None), tmp_path / "tap.gds",
                     WIRING["metal3"])
    monkeypatch.setattr(ring, "FLOOD_STEPS", 1)
    with pytest.raises(ring.DeckError, match="still grows after 1 steps"):
        check(gds)


def test_ring_without_contacts_to_its_ptap(tmp_path):
    rows, findings = check(cml_core(tmp_path / "core.gds", contacts=False))
    assert len(findings) == 5
    nets = {net for *_, net, status in statuses(rows) if status == "not on VSS"}
    assert len(nets) == 1 and nets.pop().startswith("VSS/")


def test_unlabelled_ground_is_an_input_error(tmp_path):
    gds = without_labels(cml_core(tmp_path / "core.gds"), tmp_path / "bare.gds", "VSS")
    extraction = extract(read_gds(gds), CELL)
    # a schematic would name the net VSS
    (ring_polygon,) = ring_polygons(extraction)
    extraction.names = {ring.ring_net(extraction, ring_polygon): "VSS"}
    with pytest.raises(ring.DeckError, match=f"{CELL}: no VSS label on Metal1 to Metal3"):
        ring.check(extraction, load_template(), "block")


# Act.a, the PDK's least Activ width, is the least ptap width, and M1.a the least Metal1
# width over it; the ring is the overlap of the two, Act.a wide on its narrowest side
def test_narrowest_side_at_the_least_width(tmp_path):
    rules = json.loads(DRC_RULES.read_text())["drc_rules"]
    narrowest = rules["Act_a"]
    assert narrowest == pytest.approx(0.15)
    gds = cml_core(tmp_path / "core.gds", widths={"left": narrowest},
                   metal_widths={"left": rules["M1_a"]})
    extraction = extract(read_gds(gds), CELL)
    ring_region = (extraction.layers["ptap"] & extraction.layers["metal1"]).merged()
    assert ring_region.width_check(round(narrowest / DBU)).is_empty()
    assert not ring_region.width_check(round(narrowest / DBU) + 1).is_empty()
    rows, findings = ring.check(extraction, load_template(), "block")
    assert findings == []
    assert {status[-1] for status in statuses(rows)} == {"inside"}


# the deck from the command line

def core_template(tmp_path):
    return template_with(tmp_path, CELL, "block", 17, True)


def test_deck_writes_a_marker_on_the_gap(tmp_path):
    gap = side_gap("left", 0.3)
    gds = cml_core(tmp_path / "core.gds", gaps=[gap])
    run = deck(gds, "--template", core_template(tmp_path), "--out", tmp_path / "out")
    assert run.returncode == 1, run.stderr
    assert "gr_findings = 1" in run.stdout.splitlines()
    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "out" / "harden.lyrdb"))
    (item,) = [item for item in database.each_item()
               if database.category_by_id(item.category_id()).name() == "HARD.GR"]
    (polygon,) = [value.polygon() for value in item.each_value() if value.is_polygon()]
    assert lies_on(polygon.bbox(), gap)


def without_layer(source, target, layer):
    layout = read_gds(source)
    layout.clear_layer(layout.layer(*layer))
    layout.write(str(target))
    return target


def test_missing_psd_is_an_input_error(tmp_path):
    gds = without_layer(cml_core(tmp_path / "core.gds"), tmp_path / "bare.gds", PSD)
    run = deck(gds, "--template", core_template(tmp_path), "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert f"{CELL}: no pSD (14/0) shape" in run.stderr
    assert "gr_findings" not in run.stdout


@pytest.mark.parametrize("case, message", [
    ("garbled", "not a readable layout"),
    ("not_in_template", f"places {CELL}, which is not in the template"),
])
def test_input_errors_before_the_ring(tmp_path, case, message):
    if case == "garbled":
        gds = unreadable_gds(tmp_path, "garbled")
    else:
        core = read_gds(cml_core(tmp_path / "core.gds"))
        layout = kdb.Layout()
        layout.dbu = DBU
        top = layout.create_cell("nokit_slice")
        placed = layout.create_cell(CELL)
        placed.copy_tree(core.cell(CELL))
        top.insert(kdb.DCellInstArray(placed.cell_index(), kdb.DTrans()))
        gds = tmp_path / "slice.gds"
        layout.write(str(gds))
    run = deck(gds, "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert message in run.stderr
    assert "gr_findings" not in run.stdout


# the project's cells

def test_cml_latch_keeper_and_tail_inside(tmp_path):
    gds = ROOT / "build" / "gds" / f"{LATCH}.gds"
    run = deck(gds, "--schematic", ROOT / "cells" / LATCH / f"{LATCH}.cdl",
               "--out", tmp_path / "out", "--count")
    assert run.returncode == 0, run.stderr
    assert "gr_findings = 0" in run.stdout.splitlines()
    rows, findings = check(gds, LATCH)
    assert findings == []
    # MK1 and MK2 of 16 fingers, MC1 and MC2 of 16, MTAIL of 40, each finger a device
    assert [(role, gate, count, status) for role, gate, _, count, _, status in statuses(rows)] \
        == [("keeper", "Q", 16, "inside"), ("keeper", "QB", 16, "inside"),
            ("tail", "CLK", 16, "inside"), ("tail", "CLKB", 16, "inside"),
            ("tail", "VBN", 40, "inside")]


def latch_with_gaps(tmp_path, gaps):
    """A flat copy of the latch with gaps cut through its ring's Activ, pSD, Cont and Metal1."""
    layout = read_gds(ROOT / "build" / "gds" / f"{LATCH}.gds")
    top = layout.top_cell()
    top.flatten(True)
    cut = kdb.Region([kdb.DBox(*gap).to_itype(layout.dbu) for gap in gaps])
    for layer in (ACTIV, PSD, CONT, METAL1):
        shapes = top.shapes(layout.layer(*layer))
        kept = kdb.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
    gds = tmp_path / "latch.gds"
    layout.write(str(gds))
    return gds


def side_bar(side, bottom, top):
    """A stretch of a side bar of the latch's lower ring."""
    template = load_template()
    ring_box = guard_ring_box(template, template.cell(LATCH).width)
    x0 = ring_box.x0 if side == "left" else ring_box.x1 - RING_WIDTH
    return (x0, bottom, x0 + RING_WIDTH, top)


def role_statuses(rows):
    return {(role, gate, status) for role, gate, _, _, _, status in statuses(rows)}


# the lower ring's bottom bar is the VSS rail's tie, which runs past both side bars
@pytest.mark.parametrize("side", ["left", "right"])
def test_side_bar_gap_in_the_latch(tmp_path, side):
    gap = side_bar(side, 1.0, 1.3)
    rows, findings = check(latch_with_gaps(tmp_path, [gap]), LATCH)
    (marker,) = gap_markers(findings)
    assert len(findings) == 1 and lies_on(marker, gap)
    assert (marker.width(), marker.height()) == pytest.approx((RING_WIDTH, 0.3))
    assert ("tail", "VBN", "gap") in role_statuses(rows)
    assert ("keeper", "Q", "inside") in role_statuses(rows)


@pytest.mark.parametrize("lower, upper", [(0.3, 0.6), (0.6, 0.3)])
def test_two_gaps_in_one_side_bar(tmp_path, lower, upper):
    gaps = [side_bar("left", 0.5, 0.5 + lower), side_bar("left", 2.0, 2.0 + upper)]
    rows, findings = check(latch_with_gaps(tmp_path, gaps), LATCH)
    markers = gap_markers(findings)
    assert len(findings) == len(markers) == 2
    for gap in gaps:
        (marker,) = [marker for marker in markers if lies_on(marker, gap)]
        assert marker.height() == pytest.approx(gap[3] - gap[1])


# the latch's only Via2 cuts join its bias track to the tail's gates
def test_latch_without_its_bias_vias_is_an_input_error(tmp_path):
    gds = without_layer(ROOT / "build" / "gds" / f"{LATCH}.gds", tmp_path / "latch.gds", VIA2)
    run = deck(gds, "--schematic", ROOT / "cells" / LATCH / f"{LATCH}.cdl",
               "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert (f"{LATCH} has a keeper, but no current source gated by a bias net"
            in run.stderr)
    assert "gr_findings" not in run.stdout


def test_slice_has_no_ring_finding(tmp_path):
    run = deck(ROOT / "build" / "slice" / "slice.gds", "--schematic",
               *sorted((ROOT / "cells").glob("*/*.cdl")), "--out", tmp_path / "out", "--count")
    assert run.returncode == 0, run.stderr
    assert "gr_findings = 0" in run.stdout.splitlines()
    section = run.stdout.split("HARD.GR")[1]
    assert re.search(r"^apvet_cmllatch +keeper ", section, re.M)


def test_planted_gap_is_found_on_its_place(tmp_path):
    text = FAULT.read_text()
    assert text.startswith("Deliberate test bug:")
    sites = [int(number) for number in re.findall(r"^\+.*snap\((\d+) \* template\.site_width\)",
                                                  text, re.M)]
    assert len(sites) == 2, "the patch names no gap"

    copy = tmp_path / "repo"
    shutil.copytree(ROOT / "cells" / LATCH, copy / "cells" / LATCH)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    spec = importlib.util.spec_from_file_location("cml_generator",
                                                  copy / "cells" / LATCH / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    template = load_template()
    build = tmp_path / "build"
    (build / "tcl").mkdir(parents=True)
    (build / "tcl" / f"{LATCH}.tcl").write_text(module.build(template).text())
    cli.draw([LATCH], build)

    rows, findings = check(build / "gds" / f"{LATCH}.gds", LATCH)
    (finding,) = findings
    ring_box = guard_ring_box(template, template.cell(LATCH).width)
    gap = (sites[0] * template.site_width, ring_box.y1 - RING_WIDTH,
           sites[1] * template.site_width, ring_box.y1)
    assert lies_on(finding.marker.bbox(), gap)
    assert finding.marker.bbox().width() == pytest.approx(gap[2] - gap[0])
    # the tail's current source is in the lower ring, the keeper and clock pair in the upper
    assert [status[::5] for status in statuses(rows)] == [
        ("keeper", "inside"), ("keeper", "inside"), ("tail", "inside"), ("tail", "inside"),
        ("tail", "gap")]


# the near miss drawn by the latch's own generator, copied into the test's folder, with the
# ring's sides and bars at Act.a; the contacts keep their own Activ enclosure, so the ring is
# Act.a wide between them
def test_generator_ring_at_the_least_width(tmp_path, monkeypatch):
    import apvet.magic
    narrowest = json.loads(DRC_RULES.read_text())["drc_rules"]["Act_a"]
    monkeypatch.setattr(apvet.magic, "RING_WIDTH", narrowest)
    copy = tmp_path / "cells" / LATCH / "layout.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / LATCH / "layout.py", copy)
    spec = importlib.util.spec_from_file_location("cml_generator_narrow", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    build = tmp_path / "build"
    (build / "tcl").mkdir(parents=True)
    (build / "tcl" / f"{LATCH}.tcl").write_text(module.build(load_template()).text())
    cli.draw([LATCH], build)

    extraction = extract(read_gds(build / "gds" / f"{LATCH}.gds"), LATCH)
    ring_region = (extraction.layers["ptap"] & extraction.layers["metal1"]).merged()
    dbu = extraction.l2n.internal_layout().dbu
    assert not ring_region.width_check(round(narrowest / dbu) + 1).is_empty()
    assert ring_region.width_check(round(narrowest / dbu)).is_empty()
    rows, findings = ring.check(extraction, load_template(), "block")
    assert findings == []
    assert {status[-1] for status in statuses(rows)} == {"inside"}
