import math
from dataclasses import dataclass

from apvet.magic import CONTACT, METAL_ENCLOSURE, snap
from apvet.row import ENDCAP

# PDK rules, in um
ACTIV_ENCLOSURE = 0.07
GATE_SPACE = 0.11
POLY_ENCLOSURE = 0.07
CONTACT_SPACE = 0.18
CONTACT_TO_ACTIV = 0.14
ACTIV_SPACE = 0.21
POLY_TO_ACTIV = 0.07
METAL1_SPACE = 0.18
METAL2_SPACE = 0.21
# an NMOS channel stays 0.30 from pSD, and Magic grows the ring's pSD 0.03 past its Activ
PSD_TO_CHANNEL = 0.33

# widths that take a via cut with the least enclosure across them, and the length along
VIA_METAL1 = 0.21
VIA_METAL2 = 0.20
VIA_PAD_LONG = 0.29

END = ACTIV_ENCLOSURE + CONTACT + GATE_SPACE
BETWEEN = CONTACT + 2 * GATE_SPACE


@dataclass(frozen=True)
class Strip:
    """An NMOS diffusion: contact column centres, gate centres, extent and contact rows."""
    columns: list
    gates: list
    x0: float
    x1: float
    bottom: float
    top: float
    rows: list

    @property
    def metal_bottom(self):
        return snap(self.rows[0] - CONTACT / 2 - METAL_ENCLOSURE)

    @property
    def metal_top(self):
        return snap(self.rows[-1] + CONTACT / 2 + METAL_ENCLOSURE)


def strip_width(lengths, wide=None):
    extra = sum(space - BETWEEN for space in (wide or {}).values())
    return snap(2 * END + sum(lengths) + (len(lengths) - 1) * BETWEEN + extra)


def contact_rows(bottom, height):
    """Centres of the contacts of a diffusion column, about its middle."""
    pitch = CONTACT + CONTACT_SPACE
    count = math.floor((height - 2 * ACTIV_ENCLOSURE + CONTACT_SPACE) / pitch + 1e-9)
    first = bottom + height / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


def nmos_strip(script, x0, bottom, height, lengths, gate_top, gate_bottom=None, wide=None):
    """One NMOS diffusion, a gate of each length, contacts between.

    wide maps the index of an inner column to its width from gate to gate, when that is more
    than the least; its contacts stay in its middle.
    """
    wide = wide or {}
    for number, space in wide.items():
        if not 0 < number < len(lengths):
            raise ValueError(f"column {number} is not between two of the {len(lengths)} gates")
        if space < BETWEEN - 1e-9:
            raise ValueError(f"column {number} of {space} um is narrower than {BETWEEN} um")
    gate_bottom = snap(bottom - ENDCAP) if gate_bottom is None else gate_bottom
    columns = [snap(x0 + ACTIV_ENCLOSURE + CONTACT / 2)]
    gates = []
    x = snap(x0 + END)
    for number, length in enumerate(lengths, start=1):
        gates.append((x, snap(x + length)))
        space = wide.get(number, BETWEEN)
        x = snap(x + length + space)
        columns.append(snap(x - space / 2))
    x1 = snap(columns[-1] + CONTACT / 2 + ACTIV_ENCLOSURE)

    script.rect("ndiff", x0, bottom, x1, bottom + height)
    for left, right in gates:
        script.rect("poly", left, gate_bottom, right, gate_top)
    rows = contact_rows(bottom, height)
    for column in columns:
        for y in rows:
            script.diff_contact("n", column, y, metal_x=0)
    return Strip(columns, [snap((left + right) / 2) for left, right in gates], x0, x1, bottom,
                 snap(bottom + height), rows)


def column(script, x, bottom, top):
    script.rect("metal1", x - CONTACT / 2, bottom, x + CONTACT / 2, top)


def via1_pad(script, x, y):
    """A Via1 on a Metal1 column, with the column widened to enclose it."""
    script.rect("metal1", x - VIA_METAL1 / 2, y - VIA_PAD_LONG / 2, x + VIA_METAL1 / 2,
                y + VIA_PAD_LONG / 2)
    script.via("via1", x, y)
