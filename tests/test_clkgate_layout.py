import pytest

from apvet.cli import generator
from apvet.template import load_template
from layouts import coordinates, full_gates

CELL = "apvet_clkgate_1"
GRID = load_template().grid

# the gap from the store gate (c4) to the forward inverter gate (c5) is storage_spacing - 0.57 um,
# and the supply contact drawn in it needs 0.38 um
SMALLEST_SPACING = 0.95
# past this the forward inverter's drain riser meets the NAND2's left contacts
LARGEST_SPACING = 1.04

build = generator(CELL).build


def test_default_build():
    text = build(load_template()).text()
    assert f"load {CELL}" in text
    for pin in ("CLK", "EN", "GCLK", "VDD", "VSS"):
        assert f"label {pin} c metal1" in text


def test_smallest_storage_spacing():
    template = load_template()
    assert f"load {CELL}" in build(template, SMALLEST_SPACING).text()
    with pytest.raises(ValueError, match="no room for the supply contact"):
        build(template, round(SMALLEST_SPACING - GRID, 3))


def test_largest_storage_spacing():
    template = load_template()
    build(template, LARGEST_SPACING)
    with pytest.raises(ValueError, match="into the NAND2"):
        build(template, round(LARGEST_SPACING + GRID, 3))


@pytest.mark.parametrize("spacing", [0.995, 1.005])
def test_spacing_moves_only_the_right_side(spacing):
    template = load_template()
    default = build(template).text().splitlines()
    moved = build(template, spacing).text().splitlines()
    assert moved != default
    assert len(moved) == len(default)

    # full columns run CLK, EN, store (c4), store_n (c5), then the NAND2 and output
    store_gate, forward_gate = full_gates(default)[2:4]
    shift = full_gates(moved)[3][0] - forward_gate[0]
    assert shift == pytest.approx(spacing - template.storage_pair_spacing)

    for old, new in zip(default, moved):
        if old == new:
            continue
        old_box, new_box = coordinates(old), coordinates(new)
        assert old.startswith("box") and old_box[1::2] == new_box[1::2]
        for old_x, new_x in zip(old_box[::2], new_box[::2]):
            assert old_x == new_x or min(old_x, new_x) > store_gate[2]
