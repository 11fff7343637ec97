import pytest

from apvet.cli import generator
from apvet.template import load_template

CELL = "apvet_clkmux2_1"

build = generator(CELL).build


def coordinates(line):
    return tuple(float(word.removesuffix("um")) for word in line.split()[1:])


def painted(lines, layers):
    return [coordinates(line) for line, paint in zip(lines, lines[1:])
            if line.startswith("box") and paint.split()[-1] in layers]


def port_box(lines, name):
    index = lines.index(f"label {name} c metal1")
    return coordinates(lines[index - 1])


def mirror(box, centre):
    x0, y0, x1, y1 = box
    return (round(2 * centre - x1, 3), y0, round(2 * centre - x0, 3), y1)


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


@pytest.fixture
def layout():
    template = load_template()
    lines = build(template).text().splitlines()
    # the transmission gates mirror about the track between A0 and A1
    centre = template.track_x(template.cell(CELL).pins["A0"] + 1)
    diffusions = [box for box in painted(lines, {"ndiff", "pdiff"}) if box[0] < centre < box[2]]
    return lines, centre, diffusions


def test_default_build():
    assert f"load {CELL}" in build(load_template()).text()


def test_gates_are_mirrored(layout):
    lines, centre, diffusions = layout
    gates = {overlap(poly, diffusion) for poly in painted(lines, {"poly"})
             for diffusion in diffusions} - {None}
    assert len(gates) == 4
    assert {mirror(gate, centre) for gate in gates} == gates


def test_contacts_are_mirrored(layout):
    lines, centre, diffusions = layout
    contacts = {cut for cut in painted(lines, {"ndc", "pdc"})
                if any(overlap(cut, diffusion) for diffusion in diffusions)}
    assert len(contacts) == 9
    assert {mirror(cut, centre) for cut in contacts} == contacts


def test_input_wiring_is_mirrored(layout):
    lines, centre, _ = layout
    metal = painted(lines, {"metal1"})
    a0 = port_box(lines, "A0")
    a1 = port_box(lines, "A1")
    assert mirror(a0, centre) == a1
    a0_wiring = {mirror(box, centre) for box in metal if overlap(box, a0)}
    a1_wiring = {box for box in metal if overlap(box, a1)}
    assert a0_wiring == a1_wiring


def test_inputs_must_straddle_one_track():
    template = load_template()
    pins = template.cell(CELL).pins
    pins["A1"] = pins["A0"] + 3
    with pytest.raises(ValueError, match="two tracks right of A0"):
        build(template)
