from pathlib import Path

import pytest

from apvet.template import DEFAULT_PATH, TemplateError, load_template, main, render_rst

CASES = Path(__file__).parent / "cases"
DOC = Path(__file__).parent.parent / "doc" / "slice_template.rst"


def variant(tmp_path, old, new):
    text = DEFAULT_PATH.read_text()
    assert text.count(old) == 1
    path = tmp_path / "slice.toml"
    path.write_text(text.replace(old, new))
    return path


def assert_fails(path, key):
    with pytest.raises(TemplateError) as error:
        load_template(path)
    assert str(path) in str(error.value)
    assert key in str(error.value)


def test_repository_template_loads():
    template = load_template()
    assert template.track_x(0) == 0.24
    assert template.cell("apvet_latchp_1").width == 4.8
    assert template.cell("apvet_tap").height == template.site_height


def test_unknown_cell():
    with pytest.raises(TemplateError, match="cells.nokit_inv"):
        load_template().cell("nokit_inv")


def test_garbled_toml():
    assert_fails(CASES / "template_garbled.toml", "not valid TOML")


def test_taps_gives_the_block_its_policy(capsys):
    assert main(["taps"]) == 0
    assert capsys.readouterr().out == "apvet_tap 30\n"


def test_taps_from_a_garbled_template_fail(capsys):
    assert main(["taps", "--template", str(CASES / "template_garbled.toml")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not valid TOML" in captured.err


def test_missing_file(tmp_path):
    assert_fails(tmp_path / "absent.toml", "file not found")


def test_missing_key(tmp_path):
    assert_fails(variant(tmp_path, "latchup_distance = 20.0\n", ""), "taps.latchup_distance")


def test_off_grid_length(tmp_path):
    assert_fails(variant(tmp_path, "width = 0.44", "width = 0.4425"), "rails.width")
    assert load_template(variant(tmp_path, "width = 0.44", "width = 0.445")).rail_width == 0.445


def test_pin_track_range(tmp_path):
    assert_fails(variant(tmp_path, "Q = 9", "Q = 10"), "cells.apvet_latchp_1.pins.Q")
    assert load_template(variant(tmp_path, "Q = 9", "Q = 8")).cell("apvet_latchp_1").pins["Q"] == 8


def test_fractional_sites(tmp_path):
    assert_fails(variant(tmp_path, "[cells.apvet_latchp_1]\nkind = \"row\"\nsites = 10",
                         "[cells.apvet_latchp_1]\nkind = \"row\"\nsites = 10.5"),
                 "cells.apvet_latchp_1.sites")


def test_rst_lists_every_cell():
    template = load_template()
    text = render_rst(template)
    assert text.startswith("Slice template\n")
    for name in template.cells:
        assert name in text


def test_committed_page_is_current():
    # regenerate with python -m apvet.template rst -o doc/slice_template.rst
    assert DOC.read_text() == render_rst(load_template())


def test_cml_block():
    template = load_template()
    block = template.cell("apvet_cmlbias")
    assert block.kind == "block"
    assert block.height == template.cml_height
    assert template.bias_pin == "VBN"
    assert template.cml_nwell_reach == 0.39


def test_missing_nwell_reach(tmp_path):
    assert_fails(variant(tmp_path, "nwell_reach = 0.39\n", ""), "cml.nwell_reach")


def test_nwell_band_stays_above_the_row_nwell(tmp_path):
    # the band may reach down to one grid step above nwell.bottom, 1.75 um
    assert load_template(variant(tmp_path, "nwell_reach = 0.39", "nwell_reach = 2.025"))
    assert_fails(variant(tmp_path, "nwell_reach = 0.39", "nwell_reach = 2.03"),
                 "cml.nwell_reach")


def test_bias_pin_on_a_pin_track(tmp_path):
    assert_fails(variant(tmp_path, "pins = {IREF = 17}", "pins = {IREF = 17, VBN = 7}"),
                 "cells.apvet_cmlbias.pins.VBN")


@pytest.mark.parametrize("width", ["0", "-0.01"])
def test_bias_track_width_must_be_positive(tmp_path, width):
    assert_fails(variant(tmp_path, "width = 0.20", f"width = {width}"), "bias_track.width")
