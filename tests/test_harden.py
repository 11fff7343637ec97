import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest
from layouts import deck, template_with, unreadable_gds

from apvet import cli, harden
from apvet.netlist import extract, read_gds
from apvet.template import load_template

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FAULT = Path(__file__).parent / "faults" / "storage_pair_inside.patch"
LATCH = "apvet_latchp_1"
DBU = 0.001

# GDS layers for the drawn pair
ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, NWELL, BOUNDARY = (
    (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (31, 0), (189, 4))
METAL1_TEXT = (8, 25)


def draw_latch(folder, generator_path, spacing=None):
    """apvet_latchp_1 through Magic from the given generator, at a storage spacing."""
    spec = importlib.util.spec_from_file_location("latch_generator", generator_path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    script = module.build(load_template(), spacing)
    (folder / "tcl").mkdir(parents=True, exist_ok=True)
    (folder / "tcl" / f"{LATCH}.tcl").write_text(script.text())
    cli.draw([LATCH], folder)
    return folder / "gds" / f"{LATCH}.gds"


def latch_pairs(gds):
    result = harden.run(gds, load_template(), schematics=[ROOT / "cells" / LATCH / f"{LATCH}.cdl"])
    return result


def test_one_step_outside_is_clean(tmp_path):
    gds = draw_latch(tmp_path, ROOT / "cells" / LATCH / "layout.py", 1.005)
    result = latch_pairs(gds)
    assert [(pair.nodes, pair.spacing) for pair in result.pairs] == [(("store", "store_n"), 1.005)]
    assert result.findings == []


def test_patched_copy_reports_the_patched_spacing(tmp_path):
    copy = tmp_path / "repo"
    shutil.copytree(ROOT / "cells" / LATCH, copy / "cells" / LATCH)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    planted = re.search(r"^\+\s*spacing = ([\d.]+) if", FAULT.read_text(), re.M)
    assert planted, "the patch sets no spacing"

    gds = draw_latch(tmp_path / "build", copy / "cells" / LATCH / "layout.py")
    result = latch_pairs(gds)
    assert len(result.findings) == 1
    finding = result.findings[0]
    assert finding.nodes == ("store", "store_n")
    assert finding.spacing == pytest.approx(float(planted.group(1)), abs=DBU / 2)


# a pair of cross-coupled inverters drawn to be extracted, not to pass DRC: A's drains face B's
# drains across a gap that the case sets for each diffusion type, and the cross-coupling runs
# on Metal2 over the band between the N and P strips

def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(kdb.DBox(x0, y0, x1, y1))


def contact(cell, x, y, via=False):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    if via:
        box(cell, VIA1, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def device(cell, drain, gate, source, bottom, top, rail):
    """One strip from drain to source with the gate between; the source runs to its rail."""
    left, right = sorted((drain, source))
    box(cell, ACTIV, left - 0.15, bottom, right + 0.15, top)
    box(cell, GATPOLY, gate - 0.065, bottom - 0.2, gate + 0.065, top + 0.2)
    middle = (bottom + top) / 2
    contact(cell, drain, middle)
    contact(cell, source, middle)
    box(cell, METAL1, source - 0.13, min(middle, rail), source + 0.13, max(middle, rail))


def cross_coupled(path, n_gap, p_gap, outline=True):
    layout = kdb.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("nokit_pair")
    n_strip, p_strip = (0.5, 1.0), (2.4, 3.2)
    link_b, link_a = 1.4, 1.9

    # inverter A, drains on the right
    a_drain, a_gate = 1.2, 0.8
    for strip, rail in ((n_strip, 0.0), (p_strip, 4.0)):
        device(cell, a_drain, a_gate, 0.4, *strip, rail)
    box(cell, METAL1, a_drain - 0.13, 0.75, a_drain + 0.13, 2.8)
    box(cell, GATPOLY, a_gate - 0.065, 0.3, a_gate + 0.065, 3.4)

    # inverter B, drains on the left, each type's strip at its own gap
    drains = [a_drain + 0.15 + gap + 0.15 for gap in (n_gap, p_gap)]
    for drain, strip, rail in zip(drains, (n_strip, p_strip), (0.0, 4.0)):
        device(cell, drain, drain + 0.4, drain + 0.8, *strip, rail)
    tie = max(drains) + 1.4
    box(cell, GATPOLY, drains[0] + 0.335, 1.55, tie + 0.065, 1.65)
    box(cell, GATPOLY, drains[0] + 0.335, 0.3, drains[0] + 0.465, 1.65)
    box(cell, GATPOLY, drains[1] + 0.335, 1.55, drains[1] + 0.465, 3.4)
    box(cell, METAL1, drains[0] - 0.13, 0.75, drains[0] + 0.13, 1.1)
    box(cell, METAL1, drains[1] - 0.13, 1.1, drains[1] + 0.13, 2.8)
    box(cell, METAL1, min(drains) - 0.13, 0.97, max(drains) + 0.13, 1.23)
    box(cell, METAL1, drains[1] - 0.13, 1.1, drains[1] + 0.13, link_b + 0.13)

    # A's drain to B's gate, B's drain to A's gate
    box(cell, GATPOLY, tie - 0.065, 1.55, tie + 0.065, link_a + 0.15)
    contact(cell, tie, link_a, via=True)
    box(cell, VIA1, a_drain - 0.08, link_a - 0.08, a_drain + 0.08, link_a + 0.08)
    box(cell, METAL2, a_drain - 0.13, link_a - 0.13, tie + 0.13, link_a + 0.13)
    contact(cell, a_gate, link_b, via=True)
    box(cell, VIA1, drains[1] - 0.08, link_b - 0.08, drains[1] + 0.08, link_b + 0.08)
    box(cell, METAL2, a_gate - 0.13, link_b - 0.13, drains[1] + 0.13, link_b + 0.13)

    # wells, implant, rails, outline
    box(cell, NWELL, 0, 2.0, tie + 1.0, 4.3)
    box(cell, PSD, 0, 2.2, tie + 1.0, 3.5)
    if outline:
        box(cell, BOUNDARY, 0, 0, tie + 1.0, 4.0)
    for name, y in (("VSS", 0.0), ("VDD", 4.0)):
        box(cell, METAL1, 0, y - 0.2, tie + 1.0, y + 0.2)
        cell.shapes(layout.layer(*METAL1_TEXT)).insert(kdb.DText(name, kdb.DTrans(0.1, y)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("n_gap, p_gap, kind", [(0.80, 0.90, "nsd"), (0.90, 0.80, "psd")])
def test_closer_of_two_spacings(tmp_path, n_gap, p_gap, kind):
    gds = cross_coupled(tmp_path / "pair.gds", n_gap, p_gap)
    pairs = harden.storage_pairs(extract(read_gds(gds), "nokit_pair"), sequential=True)
    assert [(pair.diffusion, pair.spacing) for pair in pairs] == [(kind, 0.80)]


@pytest.mark.parametrize("gap, found", [(0.995, 1), (1.000, 0), (1.005, 0)])
def test_limit_is_strict(tmp_path, gap, found):
    gds = cross_coupled(tmp_path / "pair.gds", gap, gap + 0.2)
    pairs = harden.storage_pairs(extract(read_gds(gds), "nokit_pair"), sequential=True)
    result = harden.Result("nokit_pair", [], pairs, load_template().storage_pair_spacing)
    assert len(result.findings) == found


def gateless_island(path, kind, gap):
    """The pair with its drains 1.2 um apart and an island of one type on A's drain, gap from
    B's drain of that type.

    The n+ island lies under B's n drain, below the VSS rail; the p+ island lies above B's
    p drain, in a taller NWell. Metal2 brings A's drain to it.
    """
    cross_coupled(path, 1.2, 1.2)
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("nokit_pair")
    left, right = 2.55, 3.0
    if kind == "nsd":
        bottom, top = 0.5 - gap - 0.4, 0.5 - gap
        a_via = 0.8
    else:
        bottom, top = 3.2 + gap, 3.2 + gap + 0.4
        a_via = 2.8
        box(cell, NWELL, 0, 2.0, 5.1, top + 0.3)
        box(cell, PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    box(cell, ACTIV, left, bottom, right, top)
    middle = (bottom + top) / 2
    contact(cell, 2.775, middle, via=True)
    box(cell, VIA1, 1.12, a_via - 0.08, 1.28, a_via + 0.08)
    box(cell, METAL2, 1.07, min(a_via, middle) - 0.13, 1.33, max(a_via, middle) + 0.13)
    box(cell, METAL2, 1.07, middle - 0.13, 2.905, middle + 0.13)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("kind", ["nsd", "psd"])
@pytest.mark.parametrize("gap, found", [(0.995, 1), (1.000, 0)])
def test_gateless_island_is_a_junction(tmp_path, kind, gap, found):
    gds = gateless_island(tmp_path / "pair.gds", kind, gap)
    extraction = extract(read_gds(gds), "nokit_pair")
    assert len(list(extraction.circuit.each_device())) == 4
    pairs = harden.storage_pairs(extraction, sequential=True)
    assert [(pair.diffusion, pair.spacing) for pair in pairs] == [(kind, gap)]
    result = harden.Result("nokit_pair", [], pairs, load_template().storage_pair_spacing)
    assert len(result.findings) == found


# the deck from the command line, on a slice of its own

def pair_template(tmp_path, sequential=True):
    return template_with(tmp_path, "nokit_pair", "row", 11, sequential)


def slice_of(tmp_path, members, name="nokit_slice", magnification=1.0):
    """A top cell that places each (GDS, cell, x) or (GDS, cell, x, y) given."""
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(name)
    for gds, cell, x, *rest in members:
        y = rest[0] if rest else 0
        source = kdb.Layout()
        source.read(str(gds))
        target = layout.cell(cell) or layout.create_cell(cell)
        if target.is_empty():
            target.copy_tree(source.cell(cell))
        top.insert(kdb.DCellInstArray(target.cell_index(),
                                      kdb.DCplxTrans(magnification, 0, False, x, y)))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def deck_process(*args):
    return subprocess.run([sys.executable, "-m", "apvet.harden", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


def test_markers_at_every_placement(tmp_path):
    pair = cross_coupled(tmp_path / "pair.gds", 0.8, 0.9)
    gds = slice_of(tmp_path, [(pair, "nokit_pair", 0), (pair, "nokit_pair", 10)])
    run = deck_process(gds, "--template", pair_template(tmp_path), "--out", tmp_path / "out")
    assert run.returncode == 1, run.stderr
    assert "sn_findings = 1" in run.stdout

    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "out" / "harden.lyrdb"))
    items = list(database.each_item())
    assert len(items) == 2
    for item in items:
        assert database.category_by_id(item.category_id()).name() == "HARD.SN"
        values = [value for value in item.each_value()]
        assert any(value.is_float() and value.float() == pytest.approx(0.8) for value in values)
        assert any(value.is_string() and "HARD.SN" in value.string() for value in values)
    lefts = sorted(min(value.edge_pair().first.x1, value.edge_pair().second.x1)
                   for item in items for value in item.each_value() if value.is_edge_pair())
    assert lefts[1] - lefts[0] == pytest.approx(10)


def test_count_leaves_the_judging_to_the_bench(tmp_path):
    pair = cross_coupled(tmp_path / "pair.gds", 0.8, 0.9)
    gds = slice_of(tmp_path, [(pair, "nokit_pair", 0)])
    run = deck(gds, "--template", pair_template(tmp_path), "--out", tmp_path / "out", "--count")
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines()[-3:] == ["sn_findings = 1", "gr_findings = 0",
                                            "br_findings = 0"]
    assert (tmp_path / "out" / "harden.txt").read_text() == run.stdout


@pytest.mark.parametrize("magnification, code", [(0.995, 2), (1.0, 0)])
def test_magnified_placement(tmp_path, magnification, code):
    pair = cross_coupled(tmp_path / "pair.gds", 0.8, 0.9)
    gds = slice_of(tmp_path, [(pair, "nokit_pair", 0)], magnification=magnification)
    run = deck(gds, "--template", pair_template(tmp_path), "--out", tmp_path / "out", "--count")
    assert run.returncode == code, run.stderr
    if code == 2:
        assert "nokit_pair at magnification 0.995" in run.stderr
        assert "sn_findings" not in run.stdout
    else:
        assert "sn_findings = 1" in run.stdout.splitlines()


def test_out_folder_that_exists(tmp_path):
    pair = cross_coupled(tmp_path / "pair.gds", 0.8, 0.9)
    gds = slice_of(tmp_path, [(pair, "nokit_pair", 0)])
    out = tmp_path / "out"
    out.mkdir()
    (out / "harden.txt").write_text("left from an earlier run\n")
    for _ in range(2):
        run = deck_process(gds, "--template", pair_template(tmp_path), "--out", out, "--count")
        assert run.returncode == 0, run.stderr
        assert (out / "harden.txt").read_text() == run.stdout
        assert "sn_findings = 1" in run.stdout.splitlines()
        assert (out / "harden.lyrdb").is_file()


def test_sequential_cell_without_a_loop(tmp_path):
    # the clock mux has no storage, so declaring it sequential must fail the deck
    text = (ROOT / "template" / "slice.toml").read_text()
    text = re.sub(r"(\[cells\.apvet_clkmux2_1\][^\[]*sequential = )false", r"\1true", text)
    template = tmp_path / "slice.toml"
    template.write_text(text)
    run = deck(ROOT / "build" / "gds" / "apvet_clkmux2_1.gds", "--template", template, "--out",
               tmp_path / "out", "--count")
    assert run.returncode == 2
    assert "apvet_clkmux2_1" in run.stderr and "no storage loop" in run.stderr


@pytest.mark.parametrize("problem, message", [
    ("not_in_template", "which is not in the template"),
    ("own_shapes", "draws shapes of its own"),
    ("two_tops", "2 top cells"),
])
def test_slice_errors(tmp_path, problem, message):
    pair = cross_coupled(tmp_path / "pair.gds", 1.2, 1.2)
    gds = slice_of(tmp_path, [(pair, "nokit_pair", 0)])
    layout = kdb.Layout()
    layout.read(str(gds))
    if problem == "not_in_template":
        template = ROOT / "template" / "slice.toml"
    else:
        template = pair_template(tmp_path)
    if problem == "own_shapes":
        layout.cell("nokit_slice").shapes(layout.layer(*METAL1)).insert(kdb.Box(0, 0, 100, 100))
    if problem == "two_tops":
        layout.create_cell("nokit_other").shapes(layout.layer(*METAL1)).insert(kdb.Box(0, 0, 9, 9))
    layout.write(str(gds))
    run = deck(gds, "--template", template, "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert message in run.stderr


# placements that overlap or abut, the first a tap whose VDD rail crosses the CML latch's
# bias track

BLOCK_GDS = ROOT / "build" / "gds" / "apvet_cmllatch.gds"
TAP_GDS = ROOT / "build" / "gds" / "apvet_tap.gds"
BLOCK_WIDTH = load_template().cell("apvet_cmllatch").width
BLOCK_HEIGHT = load_template().cell("apvet_cmllatch").height


@pytest.mark.parametrize("x, y, code", [
    (4.8, -1.83, 2),
    (BLOCK_WIDTH - DBU, 0, 2),
    (BLOCK_WIDTH, 0, 0),
    (4.8, BLOCK_HEIGHT, 0),
    (BLOCK_WIDTH, BLOCK_HEIGHT, 0),
])
def test_overlapping_placements(tmp_path, x, y, code):
    gds = slice_of(tmp_path, [(BLOCK_GDS, "apvet_cmllatch", 0), (TAP_GDS, "apvet_tap", x, y)])
    run = deck(gds, "--out", tmp_path / "out", "--count")
    assert run.returncode == code, run.stderr
    if code == 2:
        assert (f"nokit_slice places apvet_cmllatch at (0.000, 0.000) over apvet_tap at "
                f"({x:.3f}, {y:.3f})") in run.stderr
        assert "sn_findings" not in run.stdout
    else:
        assert run.stdout.splitlines()[-3:] == ["sn_findings = 0", "gr_findings = 0",
                                                "br_findings = 0"]


def test_two_placements_of_one_cell_overlap(tmp_path):
    pair = cross_coupled(tmp_path / "pair.gds", 1.2, 1.2)
    gds = slice_of(tmp_path, [(pair, "nokit_pair", 0), (pair, "nokit_pair", 2.0)])
    run = deck(gds, "--template", pair_template(tmp_path), "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert "nokit_pair at (0.000, 0.000) over nokit_pair at (2.000, 0.000)" in run.stderr


def test_placed_cell_without_an_outline(tmp_path):
    pair = cross_coupled(tmp_path / "pair.gds", 1.2, 1.2, outline=False)
    gds = slice_of(tmp_path, [(pair, "nokit_pair", 0)])
    run = deck(gds, "--template", pair_template(tmp_path), "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert "places nokit_pair, which has no outline on 189/4" in run.stderr


@pytest.mark.parametrize("case, message", [
    ("missing", "not a readable layout"),
    ("garbled", "not a readable layout"),
    ("no_top_cell", "no top cell"),
])
def test_unreadable_input(tmp_path, case, message):
    path = unreadable_gds(tmp_path, case)
    run = deck_process(path, "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert message in run.stderr and path.name in run.stderr
    assert "sn_findings" not in run.stdout


# the slice against the netlist that signoff extracts from the cell's own GDS

EXTRACTED = ROOT / "build" / "extracted" / f"{LATCH}.spice"


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    from apvet.slice import merge
    path = tmp_path_factory.mktemp("slice") / "slice.gds"
    merge(load_template(), ROOT / "build" / "gds").write(str(path))
    return path


def test_slice_matches_the_extracted_latch(slice_gds, tmp_path):
    run = deck(slice_gds, "--against", EXTRACTED, "--out", tmp_path / "out", "--count")
    assert run.returncode == 0, run.stderr
    assert "sn_findings = 0" in run.stdout.splitlines()


@pytest.mark.parametrize("edit, message", [
    ((r"w=0\.84u", "w=0.86u", 1), "does not match"),
    ((r"^(X\d+ \S+ \S+ \S+) \S+ (sg13_lv_nmos)", r"\1 \2", 1), "four nets"),
    ((r" w=[\d.]+u", "", 1), "no W"),
    ((r"\.subckt apvet_latchp_1", ".subckt nokit_cell", 1), "nokit_cell is not checked"),
    ((r"^\.subckt.*$", ".subckt", 1), "not a readable netlist"),
])
def test_extracted_netlist_refused(slice_gds, tmp_path, edit, message):
    pattern, replacement, count = edit
    text = re.sub(pattern, replacement, EXTRACTED.read_text(), count=count, flags=re.M | re.I)
    assert text != EXTRACTED.read_text()
    netlist = tmp_path / "edited.spice"
    netlist.write_text(text)
    run = deck(slice_gds, "--against", netlist, "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert message in run.stderr


# corner to corner, 0.565 um across and 0.825 um up: 0.99992 um, which a distance in whole
# database units rounds up to the limit
def test_diagonal_just_inside_the_limit():
    near = kdb.Region(kdb.Box(0, 0, 500, 500))
    far = kdb.Region(kdb.Box(1065, 1325, 1565, 1825))
    for first, second in ((near, far), (far, near)):
        spacing, _ = harden.closest(first, second, DBU)
        assert spacing == pytest.approx(0.999925, abs=1e-6)
        assert harden.Result("nokit", [], [harden.Pair("nokit", "", ("a", "b"), "nsd", spacing,
                                                       None)], 1.0).findings


def test_closer_of_two_regions_in_both_orders():
    near = kdb.Region(kdb.Box(0, 0, 500, 500))
    far = kdb.Region(kdb.Box(1400, 0, 1900, 500)) + kdb.Region(kdb.Box(0, 1300, 500, 1800))
    for first, second in ((near, far), (far, near)):
        assert harden.closest(first, second, DBU)[0] == pytest.approx(0.8)
    assert harden.closest(near, kdb.Region(), DBU) is None


def test_binary_schematic_is_an_input_error(tmp_path):
    run = deck(ROOT / "build" / "gds" / f"{LATCH}.gds", "--schematic",
               ROOT / "build" / "gds" / "apvet_tap.gds", "--out", tmp_path / "out", "--count")
    assert run.returncode == 2
    assert "apvet_tap.gds: not a readable netlist" in run.stderr


def test_crash_is_not_a_finding(monkeypatch, tmp_path):
    def broken(*args):
        raise ZeroDivisionError("planted")
    monkeypatch.setattr(harden.deck, "run", broken)
    assert harden.main([str(unreadable_gds(tmp_path, "garbled")), "--out",
                        str(tmp_path / "out")]) == 3


def test_garbled_template(tmp_path):
    run = deck(ROOT / "build" / "gds" / f"{LATCH}.gds", "--template",
               CASES / "template_garbled.toml", "--out", tmp_path / "out")
    assert run.returncode == 2
    assert "template_garbled.toml" in run.stderr
