from apvet.magic import VIA1_PAD, Box, Script, pmos_fits, row_frame, snap
from apvet.row import (ENDCAP, GATE, N_BOTTOM, N_DRAIN_Y, N_SOURCE_Y, N_WIDTH, OUT_N_CONTACTS,
                       OUT_N_WIDTH, OUT_P_CONTACTS, OUT_P_WIDTH, P_HIGH_Y, P_LOW_Y, P_TOP, P_WIDTH,
                       PIN_WIDTH)

CELL = "apvet_clkmux2_1"

# channel between the device rows
LOW_TRACK = 1.12
CROSS = 1.50
JOG = 1.67
INPUT_CONTACT = 1.70
HIGH_TRACK = 2.22

# between the input gate and the select gate of one clocked inverter, uncontacted
SERIES_GAP = 0.23
# the output device needs this much source diffusion at its own width
OUT_SOURCE = 0.23


def build(template):
    entry = template.cell(CELL)
    width = entry.width
    height = template.site_height
    script = Script(CELL, f"cells/{CELL}/layout.py")
    row_frame(script, template, width, vdd_index=5, vss_index=6)

    n_top = snap(N_BOTTOM + N_WIDTH)
    p_bottom = snap(P_TOP - P_WIDTH)
    out_p_bottom = snap(P_TOP - OUT_P_WIDTH)
    for bottom in (p_bottom, out_p_bottom):
        if not pmos_fits(template, bottom):
            raise ValueError(f"a PMOS starting at y = {bottom} leaves the pSD band")
    gate_bottom = snap(N_BOTTOM - ENDCAP)
    gate_top = snap(P_TOP + ENDCAP)
    half = GATE / 2

    # columns along the shared diffusion: select inverter, A0 clocked inverter, mux_n,
    # A1 clocked inverter, output inverter
    left = 0.20
    select = 0.54
    a0 = 1.07
    select_a0 = snap(a0 + GATE + SERIES_GAP)
    mux_cut = snap(select_a0 + GATE + 0.33)
    select_a1 = snap(mux_cut + 0.16 + 0.11)
    a1 = snap(select_a1 + GATE + SERIES_GAP)
    # the output gate's contact pad keeps a poly space from A1's pad beside it
    out = snap(a1 + 0.30 + 0.18 + 0.30 - GATE)
    x_cut = snap(out + GATE + 0.11)
    right = snap(x_cut + 0.16 + 0.07)
    if right > width - 0.18 + 1e-9:
        raise ValueError(f"the diffusion ends at {right}, past {width - 0.18}")
    step = snap(out - OUT_SOURCE)

    # diffusion
    script.rect("ndiff", left, N_BOTTOM, right, n_top)
    script.rect("pdiff", left, p_bottom, right, P_TOP)
    script.rect("ndiff", step, N_BOTTOM, right, N_BOTTOM + OUT_N_WIDTH)
    script.rect("pdiff", step, out_p_bottom, right, P_TOP)

    # full gate columns: S, A0, A1 and mux_n
    for x in (select, a0, a1, out):
        script.rect("poly", x, gate_bottom, x + GATE, gate_top)

    # the select columns carry opposite phases in their P and N halves, so S runs as a poly
    # Z from the P gate of the A0 side to the N gate of the A1 side, and s_n crosses it in
    # Metal1, which keeps Metal2 free for the router
    script.rect("poly", select_a0, JOG - half, select_a0 + GATE, gate_top)
    script.rect("poly", select_a0, JOG - half, select_a1 + GATE, JOG + half)
    script.rect("poly", select_a1, gate_bottom, select_a1 + GATE, JOG + half)
    # s_n stubs: N gate of the A0 side and P gate of the A1 side
    script.rect("poly", select_a0, gate_bottom, select_a0 + GATE, LOW_TRACK)
    script.rect("poly", select_a1, HIGH_TRACK, select_a1 + GATE, gate_top)

    # gate contacts; the A0 and A1 pads reach equally far outward from their gates
    s_cut = script.poly_contact(select + 0.15, HIGH_TRACK, pad_x0=select, metal_x=0,
                                metal_y=0.05)
    z_cut = script.poly_contact(select_a0 + 0.15, HIGH_TRACK, pad_x0=select_a0, metal_x=0,
                                metal_y=0.05)
    sn_low_cut = script.poly_contact(select_a0 + 0.15, LOW_TRACK, pad_x0=select_a0, metal_x=0,
                                     metal_y=0.05)
    sn_high_cut = script.poly_contact(select_a1 - 0.02, HIGH_TRACK,
                                      pad_x0=select_a1 + GATE - 0.30, metal_x=0.05)
    a0_cut = script.poly_contact(a0 - 0.02, INPUT_CONTACT, pad_x0=a0 + GATE - 0.30, metal_x=0,
                                 metal_y=0.05)
    a1_cut = script.poly_contact(a1 + GATE + 0.02, INPUT_CONTACT, pad_x0=a1, metal_x=0,
                                 metal_y=0.05)
    out_cut = script.poly_contact(out - 0.02, INPUT_CONTACT, pad_x0=out + GATE - 0.30,
                                  metal_x=0, metal_y=0.05)

    # supply contacts
    a1_supply = snap((a1 + GATE + out) / 2)
    for x in (snap((select + GATE + a0) / 2), a1_supply):
        script.diff_contact("n", x, N_SOURCE_Y)
        script.rect("metal1", x - 0.13, 0, x + 0.13, N_SOURCE_Y + 0.13)
        script.diff_contact("p", x, P_HIGH_Y)
        script.rect("metal1", x - 0.13, P_HIGH_Y - 0.13, x + 0.13, height)

    # drain strips
    drains = [("n", N_DRAIN_Y), ("p", P_LOW_Y), ("p", P_HIGH_Y)]
    sn_x = snap(left + 0.15)
    script.strip(sn_x, N_DRAIN_Y - 0.13, P_HIGH_Y + 0.13, drains)
    mux_x = snap(mux_cut + 0.08)
    script.strip(mux_x, N_DRAIN_Y - 0.13, LOW_TRACK + 0.08, drains[:1])
    script.strip(mux_x, P_LOW_Y - 0.13, P_HIGH_Y + 0.13, drains[1:])
    x_x = snap(x_cut + 0.08)
    x_strip_top = snap(OUT_P_CONTACTS[-1] + 0.13)
    x_contacts = [("n", y) for y in OUT_N_CONTACTS] + [("p", y) for y in OUT_P_CONTACTS]
    script.strip(x_x, OUT_N_CONTACTS[0] - 0.13, x_strip_top, x_contacts)

    # s_n: inverter drain to the N gate of the A0 side, then over the Z to the P gate of
    # the A1 side
    script.rect("metal1", sn_x - 0.08, LOW_TRACK - 0.08, sn_low_cut.x1, LOW_TRACK + 0.08)
    script.rect("metal1", sn_low_cut.x0, LOW_TRACK, sn_low_cut.x1, CROSS + 0.08)
    script.rect("metal1", sn_low_cut.x0, CROSS - 0.08, sn_high_cut.x1, CROSS + 0.08)
    script.rect("metal1", sn_high_cut.x0, CROSS - 0.08, sn_high_cut.x1, HIGH_TRACK)

    # S: inverter gate to the Z
    script.rect("metal1", s_cut.x0, HIGH_TRACK - 0.08, z_cut.x1, HIGH_TRACK + 0.08)

    # mux_n: both drain pads out to the output gate, the N one under A1's pin
    riser = Box(out_cut.x0, snap(LOW_TRACK - 0.08), out_cut.x1, snap(P_LOW_Y + 0.03))
    script.rect("metal1", mux_x - 0.08, LOW_TRACK - 0.08, riser.x1, LOW_TRACK + 0.08)
    script.rect("metal1", mux_x - 0.08, P_LOW_Y - 0.13, riser.x1, P_LOW_Y + 0.03)
    script.paint("metal1", riser)

    # pins; X is the drain strip's upper part, widened over its track
    pins = {name: template.track_x(entry.pins[name]) for name in ("S", "A0", "A1", "X")}
    input_bottom = snap(INPUT_CONTACT - 0.32)
    input_top = snap(INPUT_CONTACT + 0.22)
    a0_left = snap(pins["A0"] - 0.14)
    a1_left = snap(pins["A1"] - 0.11)
    a0_box = Box(a0_left, input_bottom, snap(a0_left + PIN_WIDTH), input_top)
    a1_box = Box(a1_left, input_bottom, snap(a1_left + PIN_WIDTH), input_top)
    for name, cut, box in (("A0", a0_cut, a0_box), ("A1", a1_cut, a1_box)):
        if not (box.x0 <= cut.x1 and cut.x0 <= box.x1):
            raise ValueError(f"{name} pin at {box.x0} to {box.x1} misses its gate contact")
    script.rect("metal1", a0_cut.x0, a0_cut.y0 - 0.05, a0_box.x1, a0_cut.y1 + 0.05)
    script.rect("metal1", a1_box.x0, a1_cut.y0 - 0.05, a1_cut.x1, a1_cut.y1 + 0.05)
    script.port("A0", "metal1", a0_box, 1, "input")
    script.port("A1", "metal1", a1_box, 2, "input")

    # S sits on the inverter gate's pad, clear of A0's contact below it
    s_left = snap(pins["S"] - 0.11)
    s_box = Box(s_left, snap(HIGH_TRACK - 0.22), snap(s_left + PIN_WIDTH), snap(HIGH_TRACK + 0.20))
    if not (s_box.x0 <= s_cut.x0 and s_cut.x1 <= s_box.x1):
        raise ValueError(f"S pin at {s_box.x0} does not cover its gate contact")
    script.port("S", "metal1", s_box, 3, "input")

    # a router's Via1 pad centred on each input's track lands wholly inside the pin
    for name, box in (("A0", a0_box), ("A1", a1_box), ("S", s_box)):
        half_pad = VIA1_PAD[0] / 2
        if not box.x0 - 1e-9 <= pins[name] - half_pad < pins[name] + half_pad <= box.x1 + 1e-9:
            raise ValueError(f"{name} pin from {box.x0} to {box.x1} cannot take a Via1 pad on "
                             f"its track at {pins[name]}")

    x_box = Box(snap(x_x - 0.08), snap(OUT_P_CONTACTS[0] - 0.13), snap(pins["X"] + 0.06),
                x_strip_top)
    if not x_box.x0 <= pins["X"] <= x_box.x1:
        raise ValueError(f"X strip at {x_box.x0} does not cover its track at {pins['X']}")
    script.port("X", "metal1", x_box, 4, "output")
    return script
