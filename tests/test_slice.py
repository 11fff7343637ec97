import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest
from layouts import unreadable_gds

from apvet import harden
from apvet.slice import TOP, SliceError, merge, placements
from apvet.template import load_template

ROOT = Path(__file__).parent.parent
BUILT = ROOT / "build" / "gds"


def template_with(tmp_path, pattern, replacement):
    text = re.sub(pattern, replacement, (ROOT / "template" / "slice.toml").read_text(),
                  flags=re.M)
    path = tmp_path / "slice.toml"
    path.write_text(text)
    return load_template(path)


def test_rows_follow_the_template():
    template = load_template()
    placed = placements(template)
    blocks = [entry for entry in template.cells.values() if entry.kind == "block"]
    assert placed[:len(blocks)] == [(entry.name, x, 0.0) for entry, x in
                                    zip(blocks, [0.0, blocks[0].width])]

    row = placed[len(blocks):]
    assert {y for _, _, y in row} == {template.cml_height}
    assert row[0][0] == row[-1][0] == template.tap_cell
    row_cells = [name for name, entry in template.cells.items()
                 if entry.kind == "row" and name != template.tap_cell]
    assert [name for name, _, _ in row if name != template.tap_cell] == row_cells

    # abutted, left to right
    for (name, x, _), (_, next_x, _) in zip(row, row[1:]):
        assert next_x == pytest.approx(x + template.cell(name).width)


def test_tap_pitch_just_met_and_just_missed(tmp_path):
    template = load_template()
    row = [item for item in placements(template) if item[2] > 0]
    span = row[-1][1]
    assert len(row) == len(set(name for name, _, _ in row)) + 1

    exact = template_with(tmp_path, r"^max_pitch = .*$", f"max_pitch = {span}")
    assert [name for name, _, _ in placements(exact)] == [name for name, _, _ in
                                                           placements(template)]

    short = template_with(tmp_path, r"^max_pitch = .*$", f"max_pitch = {span - template.grid:.3f}")
    names = [name for name, _, y in placements(short) if y > 0]
    assert names.count(template.tap_cell) == 3
    assert names[-2:] == [row[-2][0], template.tap_cell]
    assert names[-3] == template.tap_cell


# the clock gate with the two taps beside it spans 29.76 um at 58 sites and 30.24 um at 59,
# against a tap pitch of 30 um
@pytest.mark.parametrize("sites, refused", [(58, False), (59, True)])
def test_cell_wider_than_the_tap_pitch(tmp_path, sites, refused):
    wide = template_with(tmp_path, r'(\[cells\.apvet_clkgate_1\]\nkind = "row"\nsites = )\d+',
                         rf"\g<1>{sites}")
    assert wide.cell("apvet_clkgate_1").sites == sites
    if refused:
        with pytest.raises(SliceError, match="apvet_clkgate_1 is wider than the tap pitch"):
            placements(wide)
    else:
        assert "apvet_clkgate_1" in [name for name, _, _ in placements(wide)]


def test_merge_places_every_cell_once_as_built():
    layout = merge(load_template(), BUILT)
    top = layout.cell(TOP)
    found = sorted((instance.cell.name, round(instance.dcplx_trans.disp.x, 3),
                    round(instance.dcplx_trans.disp.y, 3)) for instance in top.each_inst())
    assert found == sorted((name, round(x, 3), round(y, 3))
                           for name, x, y in placements(load_template()))


def test_merged_slice_has_no_storage_finding(tmp_path):
    path = tmp_path / "slice.gds"
    merge(load_template(), BUILT).write(str(path))
    result = harden.run(path, load_template(),
                        schematics=sorted((ROOT / "cells").glob("*/*.cdl")))
    checked = {target.name for target in result.checked}
    assert checked == set(load_template().cells)
    assert result.findings == []
    sequential = {name for name, entry in load_template().cells.items() if entry.sequential}
    assert {pair.cell for pair in result.pairs} == sequential


def test_missing_cell_gds(tmp_path):
    shutil.copytree(BUILT, tmp_path / "gds")
    (tmp_path / "gds" / "apvet_tap.gds").unlink()
    with pytest.raises(SliceError, match="apvet_tap.gds"):
        merge(load_template(), tmp_path / "gds")


def test_outline_off_the_template(tmp_path):
    shutil.copytree(BUILT, tmp_path / "gds")
    path = tmp_path / "gds" / "apvet_latchp_1.gds"
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.cell("apvet_latchp_1")
    boundary = layout.layer(189, 4)
    cell.shapes(boundary).clear()
    cell.shapes(boundary).insert(kdb.DBox(0, 0, 5.28, 3.78))
    layout.write(str(path))
    with pytest.raises(SliceError, match="apvet_latchp_1's outline"):
        merge(load_template(), tmp_path / "gds")


def test_garbled_cell_gds(tmp_path):
    shutil.copytree(BUILT, tmp_path / "gds")
    shutil.copy(unreadable_gds(tmp_path, "garbled"), tmp_path / "gds" / "apvet_tap.gds")
    with pytest.raises(SliceError, match="apvet_tap.gds: not a readable layout"):
        merge(load_template(), tmp_path / "gds")


def test_command_line_fails_on_a_missing_folder(tmp_path, capsys):
    from apvet.slice import main
    assert main(["--gds-dir", str(tmp_path / "none"), "--out", str(tmp_path / "slice.gds")]) == 1
    assert "apvet.slice:" in capsys.readouterr().err
    assert not (tmp_path / "slice.gds").exists()
