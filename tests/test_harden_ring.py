import contextlib
import importlib.util
import io
import json
import os
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb
import klayout.rdb as rdb
import pytest
from layouts import unreadable_gds

from apvet import cli, harden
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

ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2 = (
    (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0))
METAL1_TEXT = (8, 25)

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


def cml_core(path, widths=None, gaps=(), ring_net="VSS", tail_x=None, metal_widths=None):
    """The core in its ring; widths by side, gaps as boxes cut out of every ring layer.

    tail_x moves the current source's Activ to that distance from the ring's inner edge.
    metal_widths gives the ring's Metal1 its own widths, where they differ from the Activ.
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
    for layers, sides in (((ACTIV, PSD), widths), ((METAL1,), metal_widths)):
        outer = kdb.DBox(-sides["left"], -sides["bottom"], HOLE[0] + sides["right"],
                         HOLE[1] + sides["top"])
        shapes = kdb.Region(outer.to_itype(DBU)) - kdb.Region(inner.to_itype(DBU)) - cut
        for layer in layers:
            cell.shapes(layout.layer(*layer)).insert(shapes)
    # contacts along the bottom and top sides tie the ptap to its Metal1
    for x in (1.2, 3.8, 6.6):
        for y in (-widths["bottom"] / 2, HOLE[1] + widths["top"] / 2):
            if cut.interacting(kdb.Region(kdb.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08)
                                          .to_itype(DBU))).is_empty():
                box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    label(cell, ring_net, HOLE[0] / 2, -widths["bottom"] / 2)
    layout.write(str(path))
    return path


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


def test_ring_on_another_net(tmp_path):
    rows, findings = check(cml_core(tmp_path / "core.gds", ring_net="VDD"))
    assert len(findings) == 5
    assert all("inside a ptap ring on VDD, not VSS" in finding.text for finding in findings)
    assert {status[-2:] for status in statuses(rows)} == {("VDD", "not on VSS")}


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

def deck(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = harden.main([str(arg) for arg in args])
    return SimpleNamespace(returncode=code, stdout=out.getvalue(), stderr=err.getvalue())


def core_template(tmp_path):
    text = (ROOT / "template" / "slice.toml").read_text()
    text += f"\n[cells.{CELL}]\nkind = \"block\"\nsites = 17\nsequential = true\npins = {{}}\n"
    path = tmp_path / "slice.toml"
    path.write_text(text)
    return path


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
