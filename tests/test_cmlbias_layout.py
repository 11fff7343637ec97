import re
from pathlib import Path

import klayout.db as kdb
import pytest
from layouts import BOUNDARY, DBU, KIT_CELLS, LAYERS, probe_nets

from apvet import cli
from apvet.cml import sizes
from apvet.magic import NEIGHBOUR_NWELL_REACH, NWELL_TIE_SPACE, guard_ring_box
from apvet.template import load_template

CELL = "apvet_cmlbias"
CELL_DIR = Path(__file__).parent.parent / "cells" / CELL
# the strap and ten diode fingers inside the guard ring need 34 sites
SMALLEST_SITES = 34

generator = cli.generator(CELL)
build = generator.build


def box(x0, y0, x1, y1):
    return kdb.Region(kdb.DBox(x0, y0, x1, y1).to_itype(DBU))


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cli.layout([CELL], folder)
    cli.draw([CELL], folder)
    return folder / "gds" / f"{CELL}.gds"


@pytest.fixture(scope="module")
def drawn(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


@pytest.fixture(scope="module")
def shapes(drawn):
    top = drawn.cell(CELL)
    found = {name: kdb.Region(top.begin_shapes_rec(drawn.layer(*spec))).merged()
             for name, spec in LAYERS.items()}
    found["diffusion"] = found["activ"] - found["poly"]
    found["gates"] = found["activ"] & found["poly"]
    return found


@pytest.fixture(scope="module")
def nets(drawn):
    template = load_template()
    width = template.cell(CELL).width
    top = drawn.cell(CELL)
    iref = next(shape.text for shape in top.shapes(drawn.layer(10, 25)).each()
                if shape.is_text() and shape.text.string == "IREF")
    return probe_nets(drawn, CELL, {
        "VBN": ("metal3", width / 2, template.bias_y),
        "IREF": ("metal2", iref.x * DBU, iref.y * DBU),
        "VDD": ("metal1", width / 2, template.site_height),
        "VSS": ("metal1", width / 2, 0),
        "VSS upper": ("metal1", width / 2, template.cml_height),
    })


def test_width_is_the_templates(drawn):
    template = load_template()
    boundary = kdb.Region(drawn.cell(CELL).begin_shapes_rec(drawn.layer(189, 4)))
    assert boundary.bbox().to_dtype(DBU) == kdb.DBox(0, 0, template.cell(CELL).width,
                                                      template.cml_height)


def test_bias_track(shapes):
    template = load_template()
    width = template.cell(CELL).width
    half = template.bias_width / 2
    assert template.bias_layer == "Metal3" and template.bias_width == 0.20
    assert (shapes["metal3"] ^ box(0, template.bias_y - half, width,
                                   template.bias_y + half)).is_empty()


def test_iref_pin_on_its_track(drawn):
    template = load_template()
    track = template.track_x(template.cell(CELL).pins["IREF"])
    pins = kdb.Region(drawn.cell(CELL).begin_shapes_rec(drawn.layer(10, 2)))
    assert pins.count() == 1
    pin = pins.bbox().to_dtype(DBU)
    assert pin.left < track < pin.right
    assert pin.height() >= template.pin_min_cover
    assert pin.top < template.site_height - template.rail_width / 2


def test_one_ground(nets):
    assert nets["VSS"][0] == nets["VSS upper"][0]
    assert len({nets[name][0] for name in ("VBN", "IREF", "VDD", "VSS")}) == 4


@pytest.mark.parametrize("signal", ["VBN", "IREF"])
def test_signal_stays_off_the_supplies(nets, signal):
    template = load_template()
    width = template.cell(CELL).width
    half = template.rail_width / 2
    band = box(-1, template.site_height - half, width + 1, template.site_height + half)
    for conductor, region in nets[signal][1].items():
        assert (region & band).is_empty(), f"{signal} crosses the VDD rail band on {conductor}"
        for supply in ("VDD", "VSS"):
            touching = region.interacting(nets[supply][1][conductor])
            assert touching.is_empty(), f"{signal} touches {supply} on {conductor}"


def test_devices_inside_the_guard_ring(shapes):
    template = load_template()
    found = sizes()
    ties = list((shapes["activ"] & shapes["psd"]).each())
    lower = [tie for tie in ties if tie.bbox().top * DBU < template.site_height]
    assert len(lower) == 1
    ring = lower[0]
    assert ring.holes() == 1
    hole = kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
    gates = shapes["gates"]
    assert gates.count() == found.tail_unit_fingers * found.bias_units + generator.STRAP_FINGERS
    assert (gates - hole).is_empty()
    assert gates.bbox().top * DBU < template.site_height


def diode_fingers(shapes):
    found = sizes()
    return [gate.bbox() for gate in shapes["gates"].each()
            if gate.bbox().width() * DBU == pytest.approx(found.tail_l * 1e6)]


def test_diode_fingers_are_the_tails(shapes):
    found = sizes()
    fingers = diode_fingers(shapes)
    assert len(fingers) == found.tail_unit_fingers * found.bias_units
    assert [finger.height() * DBU for finger in fingers] == [pytest.approx(found.finger * 1e6)] * len(fingers)


def test_schematic_sizes(shapes):
    # LVS passes sizes within 1%, so the hand-written netlist is held to the generator here
    found = sizes()
    text = (CELL_DIR / f"{CELL}.cdl").read_text()
    devices = {name: dict(re.findall(r"(\w+)=([\d.]+)u?", rest))
               for name, rest in re.findall(r"^(M\w+) (.*)$", text, re.M)}
    diode = devices["MDIODE"]
    # one device a finger, as drawn, so a schematic run sees the narrow-width effects too
    assert float(diode["W"]) == pytest.approx(found.finger * 1e6)
    assert float(diode["L"]) == pytest.approx(found.tail_l * 1e6)
    assert int(diode["m"]) == found.bias_units * found.tail_unit_fingers
    strap = devices["MSTRAP"]
    assert float(strap["W"]) == pytest.approx(generator.STRAP_HEIGHT)
    assert float(strap["L"]) == pytest.approx(found.pair_l * 1e6)
    assert int(strap["m"]) == generator.STRAP_FINGERS


def test_committed_script_is_current():
    # regenerate with make views
    assert (CELL_DIR / f"{CELL}.tcl").read_text() == build(load_template()).text()


def test_narrowest_block():
    template = load_template()
    build(template, SMALLEST_SITES)
    with pytest.raises(ValueError, match="no room for the diode"):
        build(template, SMALLEST_SITES - 1)


# a row cell beside the block carries its NWell into the block's side

NWELL = (31, 0)


def test_no_kit_cell_reaches_further_than_assumed():
    layout = kdb.Layout()
    layout.read(str(KIT_CELLS))
    reaches = {}
    for cell in layout.each_cell():
        well = kdb.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).bbox()
        edge = kdb.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()
        if not well.empty() and not edge.empty():
            reaches[cell.name] = max(edge.left - well.left, well.right - edge.right) * layout.dbu
    assert len(reaches) > 50
    assert max(reaches.values()) <= NEIGHBOUR_NWELL_REACH + 1e-9
    assert reaches["sg13g2_dlhq_1"] == pytest.approx(NEIGHBOUR_NWELL_REACH)


# the PDK's DRC of this block beside PDK cells runs in tests/test_cmllatch_layout.py, in one
# run with the latch
def test_ring_clears_a_neighbours_nwell():
    template = load_template()
    ring = guard_ring_box(template, template.cell(CELL).width)
    assert ring.x0 >= NEIGHBOUR_NWELL_REACH + NWELL_TIE_SPACE - 1e-9
    assert template.cell(CELL).width - ring.x1 >= NEIGHBOUR_NWELL_REACH + NWELL_TIE_SPACE - 1e-9
