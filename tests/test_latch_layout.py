from pathlib import Path

import pytest

from apvet.cli import generator
from apvet.template import load_template
from layouts import coordinates, full_gates

CELL = "apvet_latchp_1"
COMMITTED = Path(__file__).parent.parent / "cells" / CELL / f"{CELL}.tcl"
GRID = load_template().grid

# the gap from the Y gate (c4) to the forward inverter gate (c5) is storage_spacing - 0.57 um,
# and the supply contact drawn in it needs 0.38 um
SMALLEST_SPACING = 0.95

build = generator(CELL).build


def test_default_build():
    assert f"load {CELL}" in build(load_template()).text()


def test_committed_script_is_current():
    # regenerate with make views
    assert COMMITTED.read_text() == build(load_template()).text()


def test_smallest_storage_spacing():
    template = load_template()
    assert f"load {CELL}" in build(template, SMALLEST_SPACING).text()
    with pytest.raises(ValueError, match="no room for the supply contact"):
        build(template, round(SMALLEST_SPACING - GRID, 3))


@pytest.mark.parametrize("spacing", [0.995, 1.005])
def test_spacing_moves_only_the_right_side(spacing):
    template = load_template()
    default = build(template).text().splitlines()
    moved = build(template, spacing).text().splitlines()
    assert moved != default
    assert len(moved) == len(default)

    # the Y gate is the third full column after CLK and D
    y_gate_right = full_gates(default)[2][2]
    for old, new in zip(default, moved):
        if old == new:
            continue
        old_box, new_box = coordinates(old), coordinates(new)
        assert old.startswith("box") and old_box[1::2] == new_box[1::2]
        for old_x, new_x in zip(old_box[::2], new_box[::2]):
            assert old_x == new_x or min(old_x, new_x) > y_gate_right


def test_spacing_into_the_output_inverter_is_refused():
    build(load_template(), 1.03)
    with pytest.raises(ValueError):
        build(load_template(), 1.035)
