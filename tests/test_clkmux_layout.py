import dataclasses
import importlib.util
import re
from pathlib import Path

import pytest

from apvet.cli import generator
from apvet.template import load_template

CELL = "apvet_clkmux2_1"
ROOT = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.cdl"

build = generator(CELL).build


def coordinates(line):
    return tuple(float(word.removesuffix("um")) for word in line.split()[1:])


def painted(lines, layers):
    return [coordinates(line) for line, paint in zip(lines, lines[1:])
            if line.startswith("box") and paint.split()[-1] in layers]


def overlap(a, b):
    box = (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def port_box(lines, name):
    index = lines.index(f"label {name} c metal1")
    return coordinates(lines[index - 1])


@pytest.fixture(scope="module")
def lines():
    return build(load_template()).text().splitlines()


def gates(lines):
    """Each transistor's channel, left to right in each row."""
    diffusions = painted(lines, {"ndiff", "pdiff"})
    found = {overlap(poly, diffusion) for poly in painted(lines, {"poly"})
             for diffusion in diffusions} - {None}
    return sorted(found)


def test_default_build(lines):
    assert f"load {CELL} -silent" in lines


def test_twelve_channels(lines):
    channels = {(x0, x1, y0 > 1.9) for x0, y0, x1, _ in gates(lines)}
    assert len({(x0, x1) for x0, x1, _ in channels}) == 6
    assert len(channels) == 12


# A0's and A1's clocked inverters: the input gate, the uncontacted series node and the select
# gate, of equal size on either side of mux_n, and each input's pad reaches equally far outward
def test_clocked_inverters_match(lines):
    template = load_template()
    columns = sorted({(x0, x1) for x0, _, x1, _ in gates(lines)})
    _, a0, select_a0, select_a1, a1, _ = columns
    assert round(select_a0[0] - a0[1], 3) == round(a1[0] - select_a1[1], 3)
    a0_pad, a1_pad = (next(box for box in painted(lines, {"poly"})
                           if box[1] < 1.70 < box[3] and box[2] - box[0] > 0.29
                           and overlap(box, (column[0], 0, column[1], 4)))
                      for column in (a0, a1))
    assert round(a0[0] - a0_pad[0], 3) == round(a1_pad[2] - a1[1], 3) > 0
    assert template.cell(CELL).pins["A0"] < template.cell(CELL).pins["A1"]


def test_inputs_land_on_gate_contacts_only(lines):
    cuts = painted(lines, {"ndc", "pdc"})
    for name in ("A0", "A1", "S"):
        pin = port_box(lines, name)
        wiring = [box for box in painted(lines, {"metal1"}) if overlap(box, pin)]
        assert not [cut for cut in cuts for box in wiring if overlap(cut, box)]
        assert [cut for cut in painted(lines, {"pc"}) for box in wiring if overlap(cut, box)]


def device_terminals(path, pin):
    """(drain, gate, source) positions at which pin appears on each transistor."""
    text = re.sub(r"\n\+", " ", path.read_text())
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].upper() in "MX" and len(words) > 5:
            drain, gate, source = words[1:4]
            found += [place for place, net in (("drain", drain), ("gate", gate),
                                               ("source", source)) if net == pin]
    return found


@pytest.mark.parametrize("pin", ["A0", "A1", "S"])
def test_the_schematic_takes_inputs_on_gates(pin):
    assert set(device_terminals(SCHEMATIC, pin)) == {"gate"}


@pytest.mark.parametrize("pin", ["A0", "A1"])
def test_the_extracted_netlist_takes_inputs_on_gates(pin):
    assert EXTRACTED.is_file(), f"make {EXTRACTED.relative_to(ROOT)} first"
    assert device_terminals(EXTRACTED, pin) == ["gate", "gate"]


def test_a_cell_one_site_narrower_is_refused():
    template = load_template()
    entry = template.cell(CELL)
    template.cells[CELL] = dataclasses.replace(entry, sites=entry.sites - 1)
    with pytest.raises(ValueError, match="the diffusion ends at"):
        build(template)


def test_a1_pin_off_its_contact_is_refused():
    template = load_template()
    template.cell(CELL).pins["A1"] += 1
    with pytest.raises(ValueError, match="A1 pin at .* misses its gate contact"):
        build(template)


def shifted_generator(tmp_path, old, new):
    """A copy of the generator with one pin offset changed, loaded from the test's folder."""
    source = (ROOT / "cells" / CELL / "layout.py").read_text()
    assert old in source
    path = tmp_path / "layout.py"
    path.write_text(source.replace(old, new))
    spec = importlib.util.spec_from_file_location("shifted_clkmux", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# a Via1 pad (0.21 um) centred on A1's track: the pin's left edge 0.105 um left of the track
# takes it, and one grid step further right does not
@pytest.mark.parametrize("offset, fits", [("0.105", True), ("0.10", False),
                                          ("0.155", True), ("0.16", False)])
def test_a1_pin_must_take_a_via1_pad_on_its_track(tmp_path, offset, fits):
    module = shifted_generator(tmp_path, 'snap(pins["A1"] - 0.11)',
                               f'snap(pins["A1"] - {offset})')
    if fits:
        module.build(load_template())
    else:
        with pytest.raises(ValueError, match="A1 pin from .* cannot take a Via1 pad"):
            module.build(load_template())


def test_s_pin_off_its_contact_is_refused():
    template = load_template()
    template.cell(CELL).pins["S"] -= 1
    with pytest.raises(ValueError, match="S pin at .* does not cover its gate contact"):
        build(template)
