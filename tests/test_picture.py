import shutil
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from apvet.views.picture import PictureError, main, render

CASES = Path(__file__).parent / "cases"
METAL1 = 0xFF39BFFF


def write_gds(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pictured")
    for (layer, datatype), box in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def colours(png):
    image = lay.PixelBuffer.read_png(str(png))
    return image, [image.pixel(x, y) & 0xFFFFFFFF
                   for y in range(image.height()) for x in range(image.width())]


def test_metal_is_drawn_in_the_kit_colour(tmp_path):
    gds = write_gds(tmp_path / "pictured.gds", [((8, 0), (0, 0, 4.8, 3.78))])
    cell, png = render(gds, tmp_path / "pictured.png", width=240)
    image, pixels = colours(png)
    assert cell == "pictured"
    assert (image.width(), image.height()) == (240, 189)
    assert pixels.count(METAL1) > 1000


def test_empty_layer_leaves_no_metal_colour(tmp_path):
    gds = write_gds(tmp_path / "pictured.gds", [((1, 0), (0, 0, 4.8, 3.78))])
    _, png = render(gds, tmp_path / "pictured.png", width=240)
    _, pixels = colours(png)
    assert METAL1 not in pixels


def test_missing_gds_fails(tmp_path, capsys):
    png = tmp_path / "missing.png"
    assert main([str(tmp_path / "missing.gds"), str(png)]) == 1
    assert "no GDS at" in capsys.readouterr().err
    assert not png.exists()


def test_garbled_gds_fails(tmp_path, capsys):
    png = tmp_path / "garbled.png"
    garbled = tmp_path / "garbled.gds"
    shutil.copyfile(CASES / "picture_garbled_gds.txt", garbled)
    assert main([str(garbled), str(png)]) == 1
    assert "not a readable GDS" in capsys.readouterr().err
    assert not png.exists()


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", [((8, 0), (0, 0, 4.8, 3.78))]).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    with pytest.raises(PictureError, match="not a readable GDS"):
        render(cut, tmp_path / "cut.png")


def test_empty_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", [])
    with pytest.raises(PictureError, match="is empty"):
        render(gds, tmp_path / "empty.png")
