from pathlib import Path

import pytest

from apvet.template import load_template
from apvet.views.lef import LefError, check, finish

LEF = Path(__file__).parent.parent / "lef"
CELL = "apvet_latchp_1"


def committed(cell=CELL):
    return (LEF / f"{cell}.lef").read_text()


def assert_fails(text, message):
    with pytest.raises(LefError, match=message):
        check(text, load_template(), CELL)


def replaced(old, new):
    text = committed()
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("cell", ["apvet_latchp_1", "apvet_tap"])
def test_committed_lef_passes(cell):
    check(committed(cell), load_template(), cell)


def test_finish_copies(tmp_path):
    raw = LEF / f"{CELL}.lef"
    final = tmp_path / "lef" / f"{CELL}.lef"
    finish(raw, final, load_template(), CELL)
    assert final.read_text() == raw.read_text()


def test_wrong_class():
    assert_fails(replaced("CLASS CORE ;", "CLASS BLOCK ;"), "CLASS BLOCK")


def test_wrong_site():
    assert_fails(replaced("SITE CoreSite ;", "SITE nokitSite ;"), "SITE nokitSite")


def test_one_step_wider():
    template = load_template()
    width = template.cell(CELL).width
    wider = f"{width + template.grid:.3f}"
    assert_fails(replaced(f"SIZE {width:.3f} BY", f"SIZE {wider} BY"), f"is {wider} by")


def test_garbled_size():
    assert_fails(replaced("BY 3.780 ;", "BY 3,780 ;"), "unreadable SIZE")


def test_renamed_macro():
    assert_fails(committed().replace(f"{CELL}\n", "nokit_latchp_1\n"), f"no MACRO {CELL}")


def test_pin_on_metal2():
    head, tail = committed().split("  PIN D\n")
    text = head + "  PIN D\n" + tail.replace("LAYER Metal1 ;", "LAYER Metal2 ;", 1)
    assert_fails(text, r"pin D is on \['Metal2'\]")


def test_supply_without_its_use():
    assert_fails(replaced("USE GROUND ;", "USE SIGNAL ;"), "no VSS pin of USE GROUND")


def test_row_cell_without_x_symmetry():
    assert_fails(replaced("SYMMETRY X Y ;", "SYMMETRY Y ;"), "SYMMETRY Y")
