from apvet.blocks import (ACTIV_SPACE, CONTACT_TO_ACTIV, METAL1_SPACE, METAL2_SPACE,
                          POLY_ENCLOSURE, POLY_TO_ACTIV, PSD_TO_CHANNEL, VIA_METAL1, VIA_METAL2,
                          VIA_PAD_LONG, column, nmos_strip)
from apvet.cml import sizes
from apvet.magic import (CONTACT, METAL_ENCLOSURE, RING_WIDTH, VIA, VIA_CUT, Box, Script,
                         block_frame, rail_via_x, snap, vss_strap)
from apvet.row import ENDCAP

CELL = "apvet_cmlbias"

# the strap only keeps IREF and VBN apart, so it is wide and short, about 0.6 kohm at the
# slow corner
STRAP_FINGERS = 8
STRAP_HEIGHT = 1.00

# the strap's gate bar and the room between its poly pad and its diffusion
POLY_BAR = 0.20
PAD_TO_ACTIV = 0.12

# the IREF pin reaches well above the bias track, so a router can land a Via2 clear of it
PIN_WIDTH = 0.26
PIN_BELOW = 0.40
PIN_ABOVE = 1.00


def build(template, sites=None):
    entry = template.cell(CELL)
    sites = entry.sites if sites is None else sites
    width = template.snap(sites * template.site_width)

    found = sizes()
    finger = snap(found.finger * 1e6)
    diode_length = snap(found.tail_l * 1e6)
    diode_fingers = found.tail_unit_fingers * found.bias_units
    strap_length = snap(found.pair_l * 1e6)

    script = Script(CELL, f"cells/{CELL}/layout.py")
    hole = block_frame(script, template, width, bias_index=2, bias_direction="output",
                       vdd_index=3, vss_index=4)

    # diode row, its gate contacts above it and the IREF bus over those
    bottom = snap(hole.y0 + PSD_TO_CHANNEL)
    gate_y = snap(bottom + finger + CONTACT_TO_ACTIV + CONTACT / 2)
    gate_top = snap(gate_y + CONTACT / 2 + POLY_ENCLOSURE)
    if gate_top > hole.y1 - POLY_TO_ACTIV + 1e-9:
        raise ValueError(f"fingers of {finger} um leave no room for the gate contacts")
    bus_bottom = snap(min(template.bias_y - VIA_METAL1 / 2, gate_y - CONTACT / 2))
    bus_top = snap(max(template.bias_y + VIA_METAL1 / 2, gate_y + CONTACT / 2))

    # strap: its gates meet in a poly bar under the diffusion, contacted at the left end
    bar_bottom = snap(hole.y0 + POLY_TO_ACTIV)
    bar_top = snap(bar_bottom + POLY_BAR)
    strap_bottom = snap(bar_top + ENDCAP)
    vdd_x = snap(hole.x0 + METAL1_SPACE + VIA_METAL1 / 2)
    strap_x0 = snap(vdd_x + CONTACT / 2 + POLY_ENCLOSURE + PAD_TO_ACTIV)
    strap = nmos_strip(script, strap_x0, strap_bottom, STRAP_HEIGHT,
                       [strap_length] * STRAP_FINGERS, snap(strap_bottom + STRAP_HEIGHT + ENDCAP),
                       gate_bottom=bar_bottom)
    strap_columns, strap_x1, strap_rows = strap.columns, strap.x1, strap.rows
    script.rect("poly", vdd_x - CONTACT / 2 - POLY_ENCLOSURE, bar_bottom, strap_x1, bar_top)
    # the contact sits high enough for its Metal1 to clear the VSS rail
    vdd_y = snap(template.rail_width / 2 + METAL1_SPACE + METAL_ENCLOSURE + CONTACT / 2)
    if vdd_y - CONTACT / 2 - POLY_ENCLOSURE > bar_top + 1e-9:
        raise ValueError("the strap's gate contact does not reach its poly bar")
    script.poly_contact(vdd_x, vdd_y, metal_x=0, metal_y=METAL_ENCLOSURE)

    # diode beside the strap
    diode_x0 = snap(strap_x1 + ACTIV_SPACE)
    diode = nmos_strip(script, diode_x0, bottom, finger, [diode_length] * diode_fingers,
                       gate_top)
    columns, gates, diode_x1, rows = diode.columns, diode.gates, diode.x1, diode.rows
    if diode_x1 + ACTIV_SPACE > hole.x1 + 1e-9:
        raise ValueError(f"{sites} sites leave no room for the diode inside the guard ring")
    for x in gates:
        script.poly_contact(x, gate_y, metal_x=METAL_ENCLOSURE)

    # VSS columns down to the rail
    source_top = snap(rows[-1] + CONTACT / 2 + METAL_ENCLOSURE)
    if bus_bottom - source_top < METAL1_SPACE - 1e-9:
        raise ValueError("the VSS columns come too close to the IREF bus")
    for x in columns[0::2]:
        column(script, x, 0, source_top)

    # IREF: strap drains, diode drains and gates
    for x in strap_columns[0::2]:
        column(script, x, strap_rows[0] - CONTACT / 2 - METAL_ENCLOSURE, bus_bottom)
    for x in columns[1::2]:
        column(script, x, rows[0] - CONTACT / 2 - METAL_ENCLOSURE, bus_bottom)
    iref_bus = Box(snap(strap_columns[0] - CONTACT / 2), bus_bottom,
                   snap(gates[-1] + CONTACT / 2 + METAL_ENCLOSURE), bus_top)
    script.paint("metal1", iref_bus)

    # VBN: strap sources to a Metal2 bar, and up to the bias track through a Via2 alone
    vbn_columns = strap_columns[1::2]
    vbn_top = snap(strap_rows[-1] + CONTACT / 2 + METAL_ENCLOSURE)
    if bus_bottom - vbn_top < METAL1_SPACE - 1e-9:
        raise ValueError("the strap's VBN columns come too close to the IREF bus")
    middle = strap_rows[len(strap_rows) // 2]
    for x in vbn_columns:
        column(script, x, strap_rows[0] - CONTACT / 2 - METAL_ENCLOSURE, vbn_top)
        script.rect("metal1", x - VIA_METAL1 / 2, middle - VIA_PAD_LONG / 2, x + VIA_METAL1 / 2,
                    middle + VIA_PAD_LONG / 2)
        script.via("via1", x, middle)
    reach = VIA_CUT / 2 + METAL_ENCLOSURE
    vbn_bar = Box(snap(vbn_columns[0] - reach), snap(middle - VIA_METAL2 / 2),
                  snap(vbn_columns[-1] + reach), snap(middle + VIA_METAL2 / 2))
    script.paint("metal2", vbn_bar)
    riser_x = vbn_columns[-1]
    vbn_riser = Box(snap(riser_x - VIA_METAL2 / 2), vbn_bar.y0, snap(riser_x + VIA_METAL2 / 2),
                    snap(template.bias_y + reach))
    script.paint("metal2", vbn_riser)
    script.via("via2", riser_x, template.bias_y)

    # VDD: the strap's gate contact up to the rail in Metal2, over the guard ring
    via_y = snap(vdd_y + CONTACT / 2 + METAL_ENCLOSURE + VIA_PAD_LONG / 2)
    script.rect("metal1", vdd_x - VIA_METAL1 / 2, vdd_y - CONTACT / 2 - METAL_ENCLOSURE,
                vdd_x + VIA_METAL1 / 2, via_y + VIA_PAD_LONG / 2)
    script.via("via1", vdd_x, via_y)
    rail_x = rail_via_x(template, vdd_x)
    rail_top = snap(template.site_height + reach)
    vdd_wire = Box(snap(vdd_x - VIA_METAL2 / 2), snap(via_y - reach),
                   snap(vdd_x + VIA_METAL2 / 2), rail_top)
    script.paint("metal2", vdd_wire)
    script.rect("metal2", min(rail_x, vdd_x) - VIA_METAL2 / 2, template.site_height - reach,
                max(rail_x, vdd_x) + VIA_METAL2 / 2, rail_top)
    script.via("via1", rail_x, template.site_height)

    # IREF pin on its track, with a Via1 down to the IREF bus
    track = template.track_x(entry.pins["IREF"])
    pin = Box(snap(track - PIN_WIDTH / 2), snap(template.bias_y - PIN_BELOW),
              snap(track + PIN_WIDTH / 2), snap(template.bias_y + PIN_ABOVE))
    if not iref_bus.x0 + VIA / 2 <= track <= iref_bus.x1 - VIA / 2:
        raise ValueError(f"IREF track at {track} um is not over the IREF bus")
    for other in (vbn_bar, vbn_riser, vdd_wire):
        if pin.x1 + METAL2_SPACE > other.x0 - 1e-9 and other.x1 + METAL2_SPACE > pin.x0 - 1e-9:
            raise ValueError(f"IREF pin at {track} um comes within {METAL2_SPACE} um of other "
                             "Metal2")
    script.via("via1", track, template.bias_y)
    script.port("IREF", "metal2", pin, 1, "input", by_name=False)

    vss_strap(script, template, snap(hole.x1 + RING_WIDTH / 2))
    return script
