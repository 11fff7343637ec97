from collections import Counter

import klayout.db as kdb

from apvet.graph import BIAS_NETS, keepers, tails
from apvet.harden.findings import DeckError, Finding
from apvet.netlist import devices

RULE = "HARD.GR"
GROUND = "VSS"
# drawn layers that the ring is made of, by the name the extraction gives them
RING_LAYERS = (("activ_gds", "Activ (1/0)"), ("psd_gds", "pSD (14/0)"),
               ("metal1_gds", "Metal1 (8/0)"))
METALS = ("metal1", "metal2", "metal3")
CUTS = ("via1_gds", "via2_gds")
FLOOD_STEPS = 200
# a ring on VSS through its well alone shows this in place of a net
WELL_ONLY = "p-well"
GRID = 0.005
# the closing radius doubles from one grid step up to GRID * 2 ** DOUBLINGS (20.48 um)
DOUBLINGS = 12
BISECTIONS = DOUBLINGS


class Device:
    def __init__(self, name, role, source, gate, drain, shapes):
        self.name = name
        self.role = role
        self.gate = gate
        self.channel = "/".join(sorted((source, drain)))
        self.shapes = shapes

    def box(self, dbu):
        return self.shapes.bbox().to_dtype(dbu)


def checked_devices(extraction, template, kind):
    """The keeper and tail devices, each with its own gate, source and drain shapes."""
    found = devices(extraction)
    bias_nets = tuple(dict.fromkeys(BIAS_NETS + (template.bias_pin,)))
    roles = dict.fromkeys(tails(found, bias_nets), "tail")
    held = keepers(found)
    if kind == "block" and held and not roles:
        raise DeckError(f"{extraction.cell} has a keeper, but no current source gated by a bias "
                        f"net ({' or '.join(bias_nets)}) was found")
    roles.update(dict.fromkeys(held, "keeper"))
    if not roles:
        return []
    layout = extraction.l2n.internal_layout()
    by_name = {device.expanded_name(): device for device in extraction.circuit.each_device()}
    checked = []
    for name, _, source, gate, drain in found:
        if name not in roles:
            continue
        device = by_name[name]
        cell = layout.cell(device.device_abstract.cell_index())
        trans = kdb.ICplxTrans(device.trans, layout.dbu)
        shapes = kdb.Region()
        for index in layout.layer_indexes():
            shapes.insert(kdb.Region(cell.shapes(index)).transformed(trans))
        checked.append(Device(name, roles[name], source, gate, drain, shapes.merged()))
    return checked


def require_layers(extraction):
    for name, layer in RING_LAYERS:
        region = extraction.l2n.layer_by_name(name)
        if region is None or region.is_empty():
            raise DeckError(f"{extraction.cell}: no {layer} shape in the layout, so the ptap "
                            "ring around its keeper and tail devices can't be checked")


def inner_point(polygon):
    """A point inside a polygon, in database units."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return kdb.Point(round(sum(point.x for point in points) / len(points)),
                     round(sum(point.y for point in points) / len(points)))


def ring_net(extraction, polygon):
    """The net of a ring's Metal1 and of its ptap, as one name or "metal/ptap"."""
    dbu = extraction.l2n.internal_layout().dbu
    point = inner_point(polygon).to_dtype(dbu)
    names = []
    for layer in ("metal1", "ptap"):
        name = extraction.net_name(extraction.l2n.probe_net(extraction.layers[layer], point))
        if name not in names:
            names.append(name)
    return "/".join(names)


def wired_to_ground(extraction, polygon):
    """Whether the ring's Metal1 reaches a VSS label through Metal1 to Metal3 alone.

    The extraction joins every ptap of a p-well, so a ring with no wire of its own reads as
    VSS there whenever another VSS tap shares its well.
    """
    metals = [extraction.layers[name] for name in METALS]
    cuts = [extraction.l2n.layer_by_name(name) for name in CUTS]
    labels = [extraction.layers[f"{name}_text"] for name in METALS]
    if not any(text.string == GROUND for texts in labels for text in texts.each()):
        raise DeckError(f"{extraction.cell}: no {GROUND} label on Metal1 to Metal3, so the "
                        "tie of its ptap ring to VSS can't be checked")
    reached = [metals[0].overlapping(kdb.Region(polygon)), kdb.Region(), kdb.Region()]
    for _ in range(FLOOD_STEPS):
        for texts, metal in zip(labels, reached):
            if any(text.string == GROUND for text in texts.interacting(metal).each()):
                return True
        before = [metal.count() for metal in reached]
        for level, cut in enumerate(cuts):
            joints = cut.overlapping(reached[level]) + cut.overlapping(reached[level + 1])
            for side in (level, level + 1):
                reached[side] = metals[side].overlapping(reached[side] + joints)
        if [metal.count() for metal in reached] == before:
            return False
    raise DeckError(f"{extraction.cell}: the metal wired to a ptap ring still grows after "
                    f"{FLOOD_STEPS} steps, so its tie to VSS can't be checked")


def holes(polygon):
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            for index in range(polygon.holes())]


def enclosing(rings, activ, radius):
    """The polygon of the rings closed by radius and its hole that holds activ, or None."""
    for polygon in rings.sized(radius).sized(-radius).each():
        if not activ.bbox().inside(polygon.bbox()):
            continue
        for hole in holes(polygon):
            if (activ - hole).is_empty():
                return polygon, hole
    return None


def gaps(rings, activ, grid):
    """The openings of the ring around activ, or [] when no closing up to the bound encloses it.

    The rings are closed by the least radius, in grid steps, at which one of their holes
    holds the whole of activ. Each gap is a piece of what the closing adds that runs from
    that hole to the outside of the closed ring, so a notch in either face is not a gap.
    """
    low, high = 0, grid
    for _ in range(DOUBLINGS + 1):
        if enclosing(rings, activ, high):
            break
        low, high = high, 2 * high
    else:
        return []

    for _ in range(BISECTIONS):
        if high - low <= grid:
            break
        middle = (low + high) // (2 * grid) * grid
        if enclosing(rings, activ, middle):
            high = middle
        else:
            low = middle

    polygon, hole = enclosing(rings, activ, high)
    hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
    outside = kdb.Region(polygon.bbox().enlarged(grid, grid)) - hull
    added = (kdb.Region(polygon) - rings).merged()
    return list(added.interacting(hole).interacting(outside).each())


def row(cell, role="-", gate="-", channel="-", count=0, net="-", status=""):
    return f"{cell:<18} {role:<7} {gate:<8} {channel:<14} {count:>7} {net:<8} {status}"


def check(extraction, template, kind):
    """HARD.GR on one cell: (report rows, findings)."""
    cell = extraction.cell
    checked = checked_devices(extraction, template, kind)
    if not checked:
        return [row(cell, status="no keeper or tail")], []
    require_layers(extraction)
    dbu = extraction.l2n.internal_layout().dbu
    grid = round(GRID / dbu)
    rings = list((extraction.layers["ptap"] & extraction.layers["metal1"]).merged().each())
    flat = kdb.Region(rings)
    inner = [holes(polygon) for polygon in rings]
    islands = extraction.layers["activ"].merged()
    nets = {}
    searched = {}
    counts = Counter()
    findings = []
    openings = {}

    for device in checked:
        activ = islands.interacting(device.shapes)
        names = []
        for index, polygon in enumerate(rings):
            if any((activ - hole).is_empty() for hole in inner[index]):
                if index not in nets:
                    net = ring_net(extraction, polygon)
                    if net == GROUND and not wired_to_ground(extraction, polygon):
                        net = WELL_ONLY
                    nets[index] = net
                names.append(nets[index])
        where = f"{device.role} {device.name} (gate {device.gate}, {device.channel})"
        if GROUND in names:
            status, net = "inside", GROUND
        elif names:
            status, net = "not on VSS", names[0]
            if net == WELL_ONLY:
                about = (f"on {GROUND} through the p-well alone, with no metal path to a "
                         f"{GROUND} label")
            else:
                about = f"on {net}, not {GROUND}"
            findings.append(Finding(RULE, cell, f"{RULE} {cell} {where} is inside a ptap ring "
                                    f"{about}", device.box(dbu)))
        else:
            key = tuple(sorted(str(polygon) for polygon in activ.each()))
            if key not in searched:
                searched[key] = gaps(flat, kdb.Region(list(activ.each())), grid)
            found = searched[key]
            status, net = ("gap" if found else "outside"), "-"
            for piece in found:
                openings.setdefault(str(piece), (piece, []))[1].append(device)
            if not found:
                findings.append(Finding(RULE, cell, f"{RULE} {cell} {where} is not inside a "
                                        "closed ptap ring", device.box(dbu)))
        counts[(device.role, device.gate, device.channel, net, status)] += 1

    # a gap is reported once, however many devices its ring holds
    for piece, enclosed in openings.values():
        box = piece.bbox().to_dtype(dbu)
        roles = " and ".join(sorted({device.role for device in enclosed}))
        findings.append(Finding(RULE, cell, f"{RULE} {cell} gap of {box.width():.3f} x "
                                f"{box.height():.3f} um at ({box.center().x:.3f}, "
                                f"{box.center().y:.3f}) in the ptap ring around "
                                f"{len(enclosed)} {roles} devices", piece.to_dtype(dbu)))
    rows = [row(cell, role, gate, channel, count, net, status)
            for (role, gate, channel, net, status), count in sorted(counts.items())]
    return rows, findings


def report(top, rows):
    return [f"{RULE} on {top}: keeper and tail devices inside one closed ptap ring on VSS",
            row("cell", "role", "gate", "channel", "devices", "ring", "status"), *rows]
