import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
from layouts import DBU, abutted, coordinates, pdk_drc, probe_nets, region

from apvet import cli
from apvet.cml import sizes
from apvet.magic import EXTBLOCK_ENCLOSURE, MagicError, add_extblock
from apvet.template import load_template

CELL = "apvet_cmllatch"
ROW = "apvet_cmlrow"
CELL_DIR = Path(__file__).parent.parent / "cells" / CELL
SIGNALS = ("D", "DB", "CLK", "CLKB", "Q", "QB")

# the tail halves and the data pair fill the lower row at 99 sites
SMALLEST_SITES = 99
# the middle source column at its least, one contact between two gates
SMALLEST_SPACING = 0.64

generator = cli.generator(CELL)
build = generator.build


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cli.layout(["apvet_cmlbias", CELL], folder)
    cli.draw(["apvet_cmlbias", CELL], folder)
    cli.array([ROW], folder)
    return folder / "gds"


@pytest.fixture(scope="module")
def gds(folder):
    return folder / f"{CELL}.gds"


@pytest.fixture(scope="module")
def drawn(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def labels(layout, cell):
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in layout.cell(cell).shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append(
                    ({10: "metal2", 8: "metal1", 30: "metal3"}[info.layer],
                     shape.text.x * DBU, shape.text.y * DBU))
    return found


@pytest.fixture(scope="module")
def nets(drawn):
    template = load_template()
    width = template.cell(CELL).width
    found = labels(drawn, CELL)
    probes = {name: found[name][0] for name in SIGNALS}
    probes.update({
        "VBN": ("metal3", width / 2, template.bias_y),
        "VDD": ("metal1", width / 2, template.site_height),
        "VSS": ("metal1", width / 2, 0),
        "VSS upper": ("metal1", width / 2, template.cml_height),
    })
    return probe_nets(drawn, CELL, probes)


def gates_of(drawn, nets, net):
    gates = region(drawn, CELL, "activ") & region(drawn, CELL, "poly")
    return gates.interacting(nets[net][1]["poly"])


def test_width_is_the_templates(drawn):
    template = load_template()
    boundary = kdb.Region(drawn.cell(CELL).begin_shapes_rec(drawn.layer(189, 4)))
    assert boundary.bbox().to_dtype(DBU) == kdb.DBox(0, 0, template.cell(CELL).width,
                                                      template.cml_height)


def test_pins_on_their_tracks(drawn):
    template = load_template()
    entry = template.cell(CELL)
    found = labels(drawn, CELL)
    for name in SIGNALS:
        ((layer, x, _),) = found[name]
        assert layer == "metal2"
        assert x == pytest.approx(template.track_x(entry.pins[name]))


def test_bias_track_alone_on_metal3(drawn):
    template = load_template()
    width = template.cell(CELL).width
    half = template.bias_width / 2
    track = kdb.Region(kdb.DBox(0, template.bias_y - half, width, template.bias_y + half)
                       .to_itype(DBU))
    assert (region(drawn, CELL, "metal3") ^ track).is_empty()


def test_nets_apart(nets):
    assert nets["VSS"][0] == nets["VSS upper"][0]
    names = [*SIGNALS, "VBN", "VDD", "VSS"]
    assert len({nets[name][0] for name in names}) == len(names)


def test_vbn_gates_are_the_tail_in_the_lower_row(drawn, nets):
    template = load_template()
    found = sizes()
    gates = gates_of(drawn, nets, "VBN")
    assert gates.count() == found.tail_units * found.tail_unit_fingers
    assert gates.bbox().top * DBU < template.site_height - template.rail_width / 2
    for gate in gates.each():
        assert gate.bbox().width() * DBU == pytest.approx(found.tail_l * 1e6)


def test_vbn_stays_off_the_supplies(nets):
    template = load_template()
    width = template.cell(CELL).width
    half = template.rail_width / 2
    band = kdb.Region(kdb.DBox(-1, template.site_height - half, width + 1,
                               template.site_height + half).to_itype(DBU))
    for conductor, shapes in nets["VBN"][1].items():
        assert (shapes & band).is_empty(), f"VBN crosses the VDD rail band on {conductor}"
        for supply in ("VDD", "VSS"):
            touching = shapes.interacting(nets[supply][1][conductor])
            assert touching.is_empty(), f"VBN touches {supply} on {conductor}"


def rings(drawn):
    ties = region(drawn, CELL, "activ") & region(drawn, CELL, "psd")
    return [kdb.Region(kdb.Polygon(list(ring.each_point_hole(0))))
            for ring in ties.each() if ring.holes() == 1]


def test_guard_rings_close_round_tail_and_keeper(drawn, nets):
    template = load_template()
    holes = sorted(rings(drawn), key=lambda hole: hole.bbox().bottom)
    assert len(holes) == 2
    lower, upper = holes
    assert lower.bbox().top * DBU < template.site_height < upper.bbox().bottom * DBU
    assert (gates_of(drawn, nets, "VBN") - lower).is_empty()
    # the keeper's gates are the outputs'
    keeper = gates_of(drawn, nets, "Q") + gates_of(drawn, nets, "QB")
    assert keeper.count() == 2 * sizes().keeper_fingers
    assert (keeper - upper).is_empty()


def test_guard_rings_tied_to_vss(drawn, nets):
    ties = region(drawn, CELL, "activ") & region(drawn, CELL, "psd")
    for ring in ties.each():
        if ring.holes() == 1:
            assert not kdb.Region(ring).interacting(nets["VSS"][1]["diffusion"]).is_empty()


def mirrored(shapes, width):
    return shapes.transformed(kdb.Trans(kdb.Trans.M90, round(width / DBU), 0))


def device_layers(drawn, area):
    return {layer: region(drawn, CELL, layer) & area
            for layer in ("activ", "poly", "cont", "polyres")}


@pytest.mark.parametrize("pair", [("D", "DB"), ("Q", "QB")])
def test_pairs_are_mirror_images(drawn, nets, pair):
    width = load_template().cell(CELL).width
    gates = gates_of(drawn, nets, pair[0]) + gates_of(drawn, nets, pair[1])
    strip = region(drawn, CELL, "activ").interacting(gates)
    assert strip.count() == 1
    for layer, shapes in device_layers(drawn, kdb.Region(strip.bbox())).items():
        assert not shapes.is_empty() or layer == "polyres"
        assert (shapes ^ mirrored(shapes, width)).is_empty(), f"{layer} of {pair} is not mirrored"


def resistors(drawn):
    bodies = region(drawn, CELL, "polyres")
    return (bodies + region(drawn, CELL, "poly")).merged().interacting(bodies)


def test_loads_are_mirror_images(drawn):
    width = load_template().cell(CELL).width
    loads = resistors(drawn)
    assert loads.count() == 2
    area = kdb.Region(loads.bbox()).sized(round(0.5 / DBU))
    for layer, shapes in device_layers(drawn, area).items():
        assert (shapes ^ mirrored(shapes, width)).is_empty(), f"{layer} of the loads"


def test_loads_are_covered_by_extblock(drawn):
    enclosure = round(EXTBLOCK_ENCLOSURE / DBU)
    loads = resistors(drawn)
    assert loads.count() == 2
    assert (loads.sized(enclosure) - region(drawn, CELL, "extblock")).is_empty()


def resistor_case(heads=True):
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell("case")
    top.shapes(layout.layer(128, 0)).insert(kdb.Box(1000, 0, 4000, 500))
    if heads:
        top.shapes(layout.layer(5, 0)).insert(kdb.Box(570, 0, 1000, 500))
        top.shapes(layout.layer(5, 0)).insert(kdb.Box(4000, 0, 4430, 500))
    # an unrelated gate, which must stay uncovered
    top.shapes(layout.layer(5, 0)).insert(kdb.Box(6000, 0, 6130, 2000))
    return layout, top


def test_extblock_added_over_body_and_heads():
    layout, top = resistor_case()
    add_extblock(layout, top)
    cover = kdb.Region(top.shapes(layout.layer(111, 0)))
    assert cover.bbox() == kdb.Box(570 - 180, -180, 4430 + 180, 500 + 180)
    assert cover.count() == 1


def test_extblock_refuses_a_body_without_heads():
    layout, top = resistor_case(heads=False)
    with pytest.raises(MagicError, match="no GatPoly head"):
        add_extblock(layout, top)


def test_extblock_refuses_a_head_that_runs_into_a_gate():
    layout, top = resistor_case()
    top.shapes(layout.layer(5, 0)).insert(kdb.Box(4430, 200, 6000, 330))
    top.shapes(layout.layer(1, 0)).insert(kdb.Box(5500, 0, 6700, 1000))
    with pytest.raises(MagicError, match="runs over Activ"):
        add_extblock(layout, top)


def test_extblock_left_alone_without_resistors():
    layout = kdb.Layout()
    top = layout.create_cell("case")
    top.shapes(layout.layer(5, 0)).insert(kdb.Box(0, 0, 130, 1000))
    add_extblock(layout, top)
    assert kdb.Region(top.shapes(layout.layer(111, 0))).is_empty()


@pytest.fixture(scope="module")
def pdk_lvs(gds, tmp_path_factory):
    """The PDK's own LVS of the GDS against the CDL, and the netlist it extracted."""
    # the PDK's deck reads a poly resistor as an R element of three nodes, where ngspice and
    # signoff take the PDK's rppd subcircuit
    folder = tmp_path_factory.mktemp("pdk_lvs")
    text = (CELL_DIR / f"{CELL}.cdl").read_text()
    schematic, count = re.subn(r"^X(\S+ \S+ \S+ \S+ rppd )", r"R\1", text, flags=re.M)
    assert count == 2
    netlist = folder / f"{CELL}.cdl"
    netlist.write_text(schematic)
    script = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    assert script.is_file(), f"no {script}"
    result = subprocess.run(["python3", str(script), f"--layout={gds}", f"--netlist={netlist}",
                             f"--topcell={CELL}", f"--run_dir={folder / 'lvs'}"],
                            capture_output=True, text=True)
    extracted = list((folder / "lvs").glob("*_extracted.cir"))
    assert result.returncode == 0 and extracted, result.stdout[-2000:]
    return result.stdout + result.stderr, extracted[0].read_text()


def test_pdk_lvs_finds_the_loads(pdk_lvs):
    found = sizes()
    loads = re.findall(r"^R\S* (\S+) (\S+) (\S+) rppd w=([\d.]+)u l=([\d.]+)u", pdk_lvs[1],
                       re.M)
    assert sorted(tuple(sorted(pins[:2])) for pins in loads) == [("Q", "VDD"), ("QB", "VDD")]
    for _, _, body, w, l in loads:
        assert body == "VSS"
        assert float(w) == pytest.approx(found.load_w * 1e6)
        assert float(l) == pytest.approx(found.load_l * 1e6)


def test_pdk_lvs_matches_the_schematic(pdk_lvs):
    assert "PASS (netlists match)" in pdk_lvs[0], pdk_lvs[0][-2000:]


def test_schematic_sizes():
    # LVS passes sizes within 1%, so the hand-written netlist is held to the sizing here
    found = sizes()
    text = (CELL_DIR / f"{CELL}.cdl").read_text()
    devices = {name: {key.lower(): value for key, value in re.findall(r"(\w+)=([\d.]+)u?", rest)}
               for name, rest in re.findall(r"^([MX]\w+) (.*)$", text, re.M)}
    expected = {
        "MD": (found.finger, found.pair_l, found.pair_fingers),
        "MK": (found.finger, found.pair_l, found.keeper_fingers),
        "MC": (found.finger, found.pair_l, found.clock_fingers),
    }
    for prefix, (w, length, count) in expected.items():
        for side in "12":
            device = devices[prefix + side]
            assert float(device["w"]) == pytest.approx(w * 1e6)
            assert float(device["l"]) == pytest.approx(length * 1e6)
            assert int(device["m"]) == count
    tail = devices["MTAIL"]
    assert float(tail["w"]) == pytest.approx(found.finger * 1e6)
    assert float(tail["l"]) == pytest.approx(found.tail_l * 1e6)
    assert int(tail["m"]) == found.tail_units * found.tail_unit_fingers
    for side in "12":
        load = devices["XRL" + side]
        assert float(load["w"]) == pytest.approx(found.load_w * 1e6)
        assert float(load["l"]) == pytest.approx(found.load_l * 1e6)


def test_committed_script_is_current():
    # regenerate with make views
    assert (CELL_DIR / f"{CELL}.tcl").read_text() == build(load_template()).text()


def test_narrowest_block():
    template = load_template()
    build(template, SMALLEST_SITES)
    with pytest.raises(ValueError, match="no room for the tail"):
        build(template, SMALLEST_SITES - 1)


def test_storage_nodes_apart_in_both_rows(nets):
    template = load_template()
    for row in (kdb.DBox(0, 0, 100, template.site_height),
                kdb.DBox(0, template.site_height, 100, template.cml_height)):
        area = kdb.Region(row.to_itype(DBU))
        qb = (nets["QB"][1]["diffusion"] & area).bbox()
        q = (nets["Q"][1]["diffusion"] & area).bbox()
        assert (q.left - qb.right) * DBU == pytest.approx(template.storage_pair_spacing)


def middle_gaps(script, width):
    """The gate-to-gate gap across the middle column of the data pair and of the keeper."""
    lines = script.text().splitlines()
    gates = [coordinates(line) for line, paint in zip(lines, lines[1:])
             if line.startswith("box") and paint == "paint poly"]
    gates = [box for box in gates if box[2] - box[0] == pytest.approx(sizes().pair_l * 1e6)]
    gaps = []
    for bottom in sorted({box[1] for box in gates}):
        row = sorted(box for box in gates if box[1] == bottom)
        gaps += [right[2] - left[0] for left, right in zip(row, row[1:])
                 if left[2] < width / 2 < right[0]]
    return gaps


@pytest.mark.parametrize("spacing", [0.995, 1.005])
def test_storage_spacing_moves_the_middle_columns(spacing):
    template = load_template()
    width = template.cell(CELL).width
    assert middle_gaps(build(template), width) == pytest.approx(
        [template.storage_pair_spacing] * 2)
    assert middle_gaps(build(template, storage_spacing=spacing), width) == pytest.approx(
        [spacing] * 2)


def test_smallest_storage_spacing():
    template = load_template()
    build(template, storage_spacing=SMALLEST_SPACING)
    with pytest.raises(ValueError, match="no room for the middle contacts"):
        build(template, storage_spacing=round(SMALLEST_SPACING - template.grid, 3))


def test_row_places_the_blocks_by_the_template(folder):
    template = load_template()
    layout = kdb.Layout()
    layout.read(str(folder / f"{ROW}.gds"))
    x = 0.0
    placed = sorted(layout.cell(ROW).each_inst(), key=lambda inst: inst.trans.disp.x)
    assert [inst.cell.name for inst in placed] == cli.generator(ROW).MEMBERS
    for inst in placed:
        assert inst.trans.disp.x * DBU == pytest.approx(x)
        assert inst.trans.disp.y == 0 and not inst.trans.is_mirror() and inst.trans.angle == 0
        x += template.cell(inst.cell.name).width


def test_row_labels_each_latch_apart(folder):
    layout = kdb.Layout()
    layout.read(str(folder / f"{ROW}.gds"))
    found = labels(layout, ROW)
    for latch in "01":
        for name in SIGNALS:
            assert len(found[name + latch]) == 1
    assert "VBN" not in found and len(found["IREF"]) == 1


# one run of the PDK's DRC, whose fixed cost dominates, holds both blocks beside PDK cells
def test_pdk_drc_beside_kit_cells(folder, tmp_path):
    template = load_template()
    blocks = [(folder / f"{name}.gds", name, template.cell(name).width)
              for name in ("apvet_cmlbias", CELL)]
    path = abutted(blocks, template.site_height, tmp_path / "abutted.gds")
    violations, result = pdk_drc(path, "abutted", tmp_path / "drc")
    assert violations == 0 and result.returncode == 0, result.stdout[-2000:]
