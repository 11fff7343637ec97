from apvet.blocks import (ACTIV_SPACE, BETWEEN, CONTACT_TO_ACTIV, METAL1_SPACE,
                          METAL2_SPACE, POLY_ENCLOSURE, POLY_TO_ACTIV, PSD_TO_CHANNEL,
                          VIA_METAL2, VIA_PAD_LONG, column, nmos_strip, strip_width, via1_pad)
from apvet.cml import sizes
from apvet.magic import (CONTACT, RING_WIDTH, VIA_CUT, METAL_ENCLOSURE, Box, Script,
                         block_frame, rail_via_x, snap, upper_ring, vss_strap)

CELL = "apvet_cmllatch"
PORTS = ["D", "DB", "CLK", "CLKB", "Q", "QB", "VBN", "VDD", "VSS"]

# rppd heads: one contact a head, exactly 0.20 from the salicide block (Rppd.c)
HEAD_TO_CONTACT = 0.20
# a Via1 on a head takes this much Metal1, for the least Metal1 area
HEAD_METAL = 0.36
RESISTOR_TO_ACTIV = 0.40
RESISTOR_TO_RING = 0.20

# Metal2 levels over the lower strip (tail bar, source bar, drain bars) and over the upper
# strip (sources, drains), each a via pad's height apart
LOWER_LEVELS = (0.55, 0.96, 1.37)
UPPER_BELOW_STRIP = 0.22

# a wire's end past a via's centre: half the cut and the end enclosure
REACH = VIA_CUT / 2 + METAL_ENCLOSURE

PIN_WIDTH = 0.26
PIN_HEIGHT = 0.60

# the cross-coupled keeper's gates: Q lands on the left bus from a Metal2 loop over the
# right bus, QB on the right bus from a Metal2 jog below it
CROSS_TRACKS = {"Q": 43, "QB": 53}
# vertical Metal2 between the rows, on tracks
RISER_TRACKS = {"TAIL": 16, "SD": 29}



def hbar(script, x0, x1, y, layer="metal2"):
    """A horizontal wire 0.20 um tall that takes a via at either end."""
    script.rect(layer, min(x0, x1) - REACH, y - VIA_METAL2 / 2, max(x0, x1) + REACH,
                y + VIA_METAL2 / 2)


def vbar(script, x, y0, y1, vias=()):
    """A vertical wire 0.20 um wide from bar to bar; an end named in vias takes a via."""
    low, high = sorted((y0, y1))
    extra = [REACH if end in vias else VIA_METAL2 / 2 for end in ("low", "high")]
    script.rect("metal2", x - VIA_METAL2 / 2, low - extra[0], x + VIA_METAL2 / 2, high + extra[1])


def mirror(width, x):
    return snap(width - x)


def resistor(script, x0, y, body, width):
    """A straight rppd from x0, centred on y; returns the two head contact centres."""
    head = snap(HEAD_TO_CONTACT + CONTACT + POLY_ENCLOSURE)
    body_x0 = snap(x0 + head)
    body_x1 = snap(body_x0 + body)
    x1 = snap(body_x1 + head)
    y0, y1 = snap(y - width / 2), snap(y + width / 2)
    script.rect("poly", x0, y0, x1, y1)
    script.rect("pres", body_x0, y0, body_x1, y1)
    contacts = (snap(body_x0 - HEAD_TO_CONTACT - CONTACT / 2),
                snap(body_x1 + HEAD_TO_CONTACT + CONTACT / 2))
    for x in contacts:
        script.poly_contact(x, y, metal_x=0, metal_y=METAL_ENCLOSURE)
    return contacts, x1


def resistor_length(body):
    return snap(body + 2 * (HEAD_TO_CONTACT + CONTACT + POLY_ENCLOSURE))


def nets_from(count, start, first, other):
    """Column nets that alternate away from column `start`, which carries `first`."""
    return [first if (index - start) % 2 == 0 else other for index in range(count)]


def gate_bus(script, gates, y):
    x0 = snap(min(gates) - CONTACT / 2 - METAL_ENCLOSURE)
    x1 = snap(max(gates) + CONTACT / 2 + METAL_ENCLOSURE)
    script.rect("metal1", x0, y - VIA_PAD_LONG / 2, x1, y + VIA_PAD_LONG / 2)
    return x0, x1


def build(template, sites=None, storage_spacing=None):
    spacing = template.storage_pair_spacing if storage_spacing is None else storage_spacing
    entry = template.cell(CELL)
    sites = entry.sites if sites is None else sites
    width = template.snap(sites * template.site_width)
    centre = snap(width / 2)

    found = sizes()
    finger = snap(found.finger * 1e6)
    pair_l = snap(found.pair_l * 1e6)
    tail_l = snap(found.tail_l * 1e6)
    tail_fingers = found.tail_units * found.tail_unit_fingers
    if tail_fingers % 2:
        raise ValueError(f"a tail of {tail_fingers} fingers does not split into two halves")
    half_tail = tail_fingers // 2
    load_w = snap(found.load_w * 1e6)
    load_l = snap(found.load_l * 1e6)

    # the data pair and the keeper each hold a QB drain and a Q drain either side of their
    # middle source column, which is widened so those two drains are exactly spacing apart
    if not template.on_grid(spacing):
        raise ValueError(f"storage spacing {spacing} um is off the {template.grid} um grid")
    middle = snap(spacing - 2 * pair_l)
    if middle < BETWEEN - 1e-9:
        raise ValueError(f"storage spacing {spacing} um leaves no room for the middle contacts")
    pair = found.pair_fingers
    kept = found.keeper_fingers

    script = Script(CELL, f"cells/{CELL}/layout.py")
    index = {name: number for number, name in enumerate(PORTS, start=1)}
    hole = block_frame(script, template, width, bias_index=index["VBN"], bias_direction="input",
                       vdd_index=index["VDD"], vss_index=index["VSS"])
    upper = upper_ring(script, template, width)

    # lower row: tail halves either side of the data pair, gates above the strip
    bottom = snap(hole.y0 + PSD_TO_CHANNEL)
    gate_y = snap(bottom + finger + CONTACT_TO_ACTIV + CONTACT / 2)
    gate_top = snap(gate_y + CONTACT / 2 + POLY_ENCLOSURE)
    if gate_top > hole.y1 - POLY_TO_ACTIV + 1e-9:
        raise ValueError(f"fingers of {finger} um leave no room for the lower gate contacts")

    data_lengths = [pair_l] * (2 * pair)
    data_width = strip_width(data_lengths, {pair: middle})
    data = nmos_strip(script, snap(centre - data_width / 2), bottom, finger, data_lengths,
                      gate_top, wide={pair: middle})
    tail_width = strip_width([tail_l] * half_tail)
    left_x1 = snap(data.x0 - ACTIV_SPACE)
    if left_x1 - tail_width < hole.x0 + ACTIV_SPACE - 1e-9:
        raise ValueError(f"{sites} sites leave no room for the tail inside the guard ring")
    tails = [nmos_strip(script, snap(left_x1 - tail_width), bottom, finger, [tail_l] * half_tail,
                        gate_top),
             nmos_strip(script, mirror(width, left_x1), bottom, finger, [tail_l] * half_tail,
                        gate_top)]

    # upper row: keeper in the middle, clock devices either side, loads outside them, gates
    # above the strip and the source combs below it
    comb_y0 = snap(upper.y0 + METAL1_SPACE)
    comb_y = snap(comb_y0 + VIA_PAD_LONG / 2)
    comb_y1 = snap(comb_y0 + VIA_PAD_LONG)
    upper_bottom = snap(comb_y1 + UPPER_BELOW_STRIP)
    upper_gate_y = snap(upper_bottom + finger + CONTACT_TO_ACTIV + CONTACT / 2)
    upper_gate_top = snap(upper_gate_y + CONTACT / 2 + POLY_ENCLOSURE)
    rail_bottom = snap(template.cml_height - template.rail_width / 2)
    if upper_gate_y + VIA_PAD_LONG / 2 > rail_bottom - METAL1_SPACE + 1e-9:
        raise ValueError("the upper gate buses come too close to the upper VSS rail")
    if upper_gate_top > upper.y1 - POLY_TO_ACTIV + 1e-9:
        raise ValueError("the upper gate contacts reach the upper VSS tie")
    if upper_bottom - PSD_TO_CHANNEL < upper.y0 - 1e-9:
        raise ValueError("the upper strip comes too close to its guard ring")

    keeper_lengths = [pair_l] * (2 * kept)
    keeper_width = strip_width(keeper_lengths, {kept: middle})
    keeper = nmos_strip(script, snap(centre - keeper_width / 2), upper_bottom, finger,
                        keeper_lengths, upper_gate_top, wide={kept: middle})
    clock_width = strip_width([pair_l] * found.clock_fingers)
    clock_x1 = snap(keeper.x0 - ACTIV_SPACE)
    clocks = [nmos_strip(script, snap(clock_x1 - clock_width), upper_bottom, finger,
                         [pair_l] * found.clock_fingers, upper_gate_top),
              nmos_strip(script, mirror(width, clock_x1), upper_bottom, finger,
                         [pair_l] * found.clock_fingers, upper_gate_top)]

    upper_b = snap(upper_bottom + 0.47)
    upper_a = snap(upper_b + 0.45)
    load_length = resistor_length(load_l)
    load_x1 = snap(clocks[0].x0 - RESISTOR_TO_ACTIV)
    load_x0 = snap(load_x1 - load_length)
    if load_x0 < upper.x0 + RESISTOR_TO_RING - 1e-9:
        raise ValueError(f"{sites} sites leave no room for the loads inside the guard ring")
    load_heads = []
    for x0 in (load_x0, mirror(width, load_x1)):
        contacts, _ = resistor(script, x0, upper_a, load_l, load_w)
        load_heads.append(contacts)
    # outer head to VDD, inner head to the output
    vdd_heads = [load_heads[0][0], load_heads[1][1]]
    out_heads = {"QB": load_heads[0][1], "Q": load_heads[1][0]}

    # column nets
    data_nets = [("SD" if (i - pair) % 2 == 0 else ("QB" if i < pair else "Q"))
                 for i in range(len(data.columns))]
    keeper_nets = [("SK" if (i - kept) % 2 == 0 else ("QB" if i < kept else "Q"))
                   for i in range(len(keeper.columns))]
    count = len(clocks[0].columns)
    clock_nets = [nets_from(count, count - 1, "TAIL", "SD"), nets_from(count, 0, "TAIL", "SK")]
    count = len(tails[0].columns)
    tail_nets = [nets_from(count, 0, "VSS", "TAIL"), nets_from(count, count - 1, "VSS", "TAIL")]

    # lower columns: VSS to the rail, the rest down to the lowest Metal2 level's pad
    low_pad = snap(LOWER_LEVELS[0] - VIA_PAD_LONG / 2)
    bus_bottom = snap(gate_y - VIA_PAD_LONG / 2)
    if bus_bottom - data.metal_top < METAL1_SPACE - 1e-9:
        raise ValueError("the lower columns come too close to the gate buses")
    if low_pad - template.rail_width / 2 < METAL1_SPACE - 1e-9:
        raise ValueError("the lowest Metal2 level's pads come too close to the VSS rail")
    level = {"TAIL": LOWER_LEVELS[0], "SD": LOWER_LEVELS[1], "QB": LOWER_LEVELS[2],
             "Q": LOWER_LEVELS[2]}
    lower_vias = {"TAIL": [], "SD": [], "QB": [], "Q": []}
    for strip, nets in [(tails[0], tail_nets[0]), (tails[1], tail_nets[1]), (data, data_nets)]:
        for x, net in zip(strip.columns, nets):
            if net == "VSS":
                column(script, x, 0, strip.metal_top)
                continue
            column(script, x, low_pad, strip.metal_top)
            via1_pad(script, x, level[net])
            lower_vias[net].append(x)

    # upper columns: comb nets down to their comb, the rest reach both Metal2 levels
    pad_low = snap(upper_b - VIA_PAD_LONG / 2)
    pad_high = snap(upper_a + VIA_PAD_LONG / 2)
    upper_bus_bottom = snap(upper_gate_y - VIA_PAD_LONG / 2)
    if upper_bus_bottom - max(pad_high, keeper.metal_top) < METAL1_SPACE - 1e-9:
        raise ValueError("the upper columns come too close to the gate buses")
    if min(pad_low, keeper.metal_bottom) - comb_y1 < METAL1_SPACE - 1e-9:
        raise ValueError("the upper columns come too close to the source combs")
    top = max(pad_high, keeper.metal_top)
    upper_vias = {"SD": [], "SK": [], "QB": [], "Q": []}
    track = template.track_x
    tail_riser = track(RISER_TRACKS["TAIL"])
    for strip, nets, comb, riser in [
            (clocks[0], clock_nets[0], "TAIL", tail_riser), (keeper, keeper_nets, "SK", None),
            (clocks[1], clock_nets[1], "TAIL", mirror(width, tail_riser))]:
        xs = [x for x, net in zip(strip.columns, nets) if net == comb]
        for x in xs:
            column(script, x, comb_y0, top)
        # a tail comb reaches past the riser's Via1 by the via's end enclosure
        reach = [riser - REACH, riser + REACH] if riser is not None else []
        script.rect("metal1", min([min(xs) - CONTACT / 2] + reach), comb_y0,
                    max([max(xs) + CONTACT / 2] + reach), comb_y1)
        for x, net in zip(strip.columns, nets):
            if net == comb:
                continue
            column(script, x, min(pad_low, strip.metal_bottom), top)
            via1_pad(script, x, upper_a if net in ("Q", "QB") else upper_b)
            upper_vias[net].append(x)
    # the keeper's sources meet the right clock device's drains at its last column
    sk_end = max(x for x, net in zip(keeper.columns, keeper_nets) if net == "SK")
    via1_pad(script, sk_end, upper_b)
    upper_vias["SK"].append(sk_end)

    # gate contacts and buses
    for strip in (data, *tails):
        for x in strip.gates:
            script.poly_contact(x, gate_y, metal_x=METAL_ENCLOSURE)
    for strip in (keeper, *clocks):
        for x in strip.gates:
            script.poly_contact(x, upper_gate_y, metal_x=METAL_ENCLOSURE)
    buses = {
        "D": gate_bus(script, data.gates[:pair], gate_y),
        "DB": gate_bus(script, data.gates[pair:], gate_y),
        "Q": gate_bus(script, keeper.gates[:kept], upper_gate_y),
        "QB": gate_bus(script, keeper.gates[kept:], upper_gate_y),
        "CLK": gate_bus(script, clocks[0].gates, upper_gate_y),
        "CLKB": gate_bus(script, clocks[1].gates, upper_gate_y),
    }
    for strip in tails:
        gate_bus(script, strip.gates, gate_y)

    # VBN: each tail half's gate bus up to the bias track, a Via1 and a Via2 side by side
    step = snap(VIA_PAD_LONG / 2 + METAL2_SPACE)
    pad_y0 = snap(template.bias_y - VIA_METAL2 / 2 - 0.005)
    pad_y1 = snap(gate_y + VIA_CUT / 2 + 0.005)
    for strip, target in ((tails[0], snap(centre / 2)), (tails[1], snap(width - centre / 2))):
        x = min(strip.gates, key=lambda gate: abs(gate - target))
        script.via("via1", x, gate_y)
        script.via("via2", snap(x + step), template.bias_y)
        script.rect("metal2", x - REACH, pad_y0, snap(x + step) + REACH, pad_y1)

    # lower Metal2 bars
    risers = {name: track(number) for name, number in RISER_TRACKS.items()}
    hbar(script, min(lower_vias["TAIL"]), max(lower_vias["TAIL"]), LOWER_LEVELS[0])
    hbar(script, min(lower_vias["SD"] + [risers["SD"]]), max(lower_vias["SD"]), LOWER_LEVELS[1])
    outputs = {"QB": track(entry.pins["QB"]), "Q": track(entry.pins["Q"])}
    for net in ("QB", "Q"):
        xs = lower_vias[net] + [outputs[net]]
        hbar(script, min(xs), max(xs), LOWER_LEVELS[2])

    # upper Metal2 bars
    xs = upper_vias["SD"] + [risers["SD"]]
    hbar(script, min(xs), max(xs), upper_b)
    hbar(script, min(upper_vias["SK"]), max(upper_vias["SK"]), upper_b)
    for net in ("QB", "Q"):
        xs = upper_vias[net] + [out_heads[net], outputs[net]]
        hbar(script, min(xs), max(xs), upper_a)
        x = out_heads[net]
        script.rect("metal1", x - HEAD_METAL / 2, upper_a - VIA_PAD_LONG / 2, x + HEAD_METAL / 2,
                    upper_a + VIA_PAD_LONG / 2)
        script.via("via1", x, upper_a)

    # tail risers to the clock devices' combs, and the data pair's sources to the left one's
    # drains
    for x in (risers["TAIL"], mirror(width, risers["TAIL"])):
        vbar(script, x, LOWER_LEVELS[0], comb_y, vias=("high",))
        script.via("via1", x, comb_y)
    vbar(script, risers["SD"], LOWER_LEVELS[1], upper_b)

    # outputs up to the keeper and the loads, and across to the keeper's gates
    cross_y = upper_gate_y
    loop_y = snap(cross_y + REACH + METAL2_SPACE + VIA_METAL2 / 2 + 0.02)
    cross = {net: track(number) for net, number in CROSS_TRACKS.items()}
    for net, (x0, x1) in (("Q", buses["Q"]), ("QB", buses["QB"])):
        if not x0 + REACH <= cross[net] <= x1 - REACH:
            raise ValueError(f"the {net} crossing at {cross[net]} um misses the keeper's bus")
    vbar(script, outputs["QB"], LOWER_LEVELS[2], cross_y)
    hbar(script, outputs["QB"], cross["QB"], cross_y)
    script.via("via1", cross["QB"], cross_y)
    vbar(script, outputs["Q"], LOWER_LEVELS[2], loop_y)
    hbar(script, cross["Q"], outputs["Q"], loop_y)
    vbar(script, cross["Q"], cross_y, loop_y, vias=("low",))
    script.via("via1", cross["Q"], cross_y)
    if loop_y + REACH > template.cml_height + template.rail_width / 2 + 1e-9:
        raise ValueError("the Q loop over the keeper leaves the cell")

    # loads to VDD: Via1 beside each outer head, Metal2 down to the rail on a site edge
    for x in vdd_heads:
        edge = rail_via_x(template, x)
        script.rect("metal1", min(x, edge) - HEAD_METAL / 2, upper_a - VIA_PAD_LONG / 2,
                    max(x, edge) + HEAD_METAL / 2, upper_a + VIA_PAD_LONG / 2)
        script.via("via1", edge, upper_a)
        vbar(script, edge, template.site_height, upper_a, vias=("low", "high"))
        script.via("via1", edge, template.site_height)

    # pins: inputs on their gate buses, outputs on their risers
    low_pin = snap(LOWER_LEVELS[2] + VIA_METAL2 / 2 + METAL2_SPACE + 0.02)
    high_pin = snap(upper_a + VIA_METAL2 / 2 + METAL2_SPACE + 0.02)
    for net, y, bottom, top in (
            ("D", gate_y, low_pin, snap(low_pin + PIN_HEIGHT + 0.3)),
            ("DB", gate_y, low_pin, snap(low_pin + PIN_HEIGHT + 0.3)),
            ("CLK", upper_gate_y, high_pin, snap(template.cml_height - 0.26)),
            ("CLKB", upper_gate_y, high_pin, snap(template.cml_height - 0.26))):
        x = track(entry.pins[net])
        x0, x1 = buses[net]
        if not x0 + REACH <= x <= x1 - REACH:
            raise ValueError(f"{net} track at {x} um is not over its gate bus")
        script.via("via1", x, y)
        pin = Box(snap(x - PIN_WIDTH / 2), bottom, snap(x + PIN_WIDTH / 2), top)
        script.port(net, "metal2", pin, index[net], "input", by_name=False)
    out_pin = snap(gate_y + VIA_PAD_LONG / 2 + 0.1)
    for net in ("Q", "QB"):
        x = outputs[net]
        pin = Box(snap(x - PIN_WIDTH / 2), out_pin, snap(x + PIN_WIDTH / 2),
                  snap(out_pin + PIN_HEIGHT))
        script.port(net, "metal2", pin, index[net], "output", by_name=False)

    vss_strap(script, template, snap(hole.x1 + RING_WIDTH / 2))
    return script
