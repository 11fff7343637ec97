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


class Device:
    def __init__(self, name, role, source, gate, drain, shapes):
        self.name = name
        self.role = role
        self.gate = gate
        self.channel = "/".join(sorted((source, drain)))
        self.shapes = shapes

    def box(self, dbu):
        return self.shapes.bbox().to_dtype(dbu)


def checked_devices(extraction, template):
    """The keeper and tail devices, each with its own gate, source and drain shapes."""
    found = devices(extraction)
    roles = dict.fromkeys(tails(found, BIAS_NETS + (template.bias_pin,)), "tail")
    roles.update(dict.fromkeys(keepers(found), "keeper"))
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


def holes(polygon):
    return [kdb.Region(kdb.Polygon(list(polygon.each_point_hole(index))))
            for index in range(polygon.holes())]


def gaps(rings, device):
    """The openings of the ring outline around a device, or [] when none encloses it.

    The outline starts with every ring polygon whose bounding box overlaps the device and
    takes in every other whose bounding box overlaps theirs, and the frame is its bounding
    box. The free space of the frame that holds the device leaks to the frame's border
    through the gaps, so its pieces within one ring width of the border are the gaps.
    """
    around = device.shapes.bbox()
    outline = [polygon for polygon in rings if polygon.bbox().overlaps(around)]
    frame = kdb.Box()
    while outline:
        frame = kdb.Box()
        for polygon in outline:
            frame += polygon.bbox()
        grown = [polygon for polygon in rings if polygon.bbox().overlaps(frame)]
        if len(grown) == len(outline):
            break
        outline = grown
    if not outline or not around.inside(frame):
        return []

    free = (kdb.Region(frame) - kdb.Region(rings)).merged().interacting(device.shapes)
    if free.is_empty():
        return []
    inset = frame.enlarged(-1, -1)
    # the narrowest side on the frame's border sets the band, so that a gap's marker never
    # reaches into the hole
    border = kdb.Region([polygon for polygon in outline if not polygon.bbox().inside(inset)])
    widths = border.width_check(max(frame.width(), frame.height()) + 1, False,
                                kdb.Metrics.Projection)
    width = min(pair.distance() for pair in widths.each())
    band = kdb.Region(frame) - kdb.Region(frame.enlarged(-width, -width))
    edge = kdb.Region(frame).edges()
    return [piece for piece in (free & band).merged().each()
            if not kdb.Region(piece).interacting(edge).is_empty()]


def row(cell, role="-", gate="-", channel="-", count=0, net="-", status=""):
    return f"{cell:<18} {role:<7} {gate:<8} {channel:<14} {count:>7} {net:<8} {status}"


def check(extraction, template, kind):
    """HARD.GR on one cell: (report rows, findings)."""
    cell = extraction.cell
    checked = checked_devices(extraction, template)
    if not checked:
        return [row(cell, status="no keeper or tail")], []
    require_layers(extraction)
    dbu = extraction.l2n.internal_layout().dbu
    rings = list((extraction.layers["ptap"] & extraction.layers["metal1"]).merged().each())
    inner = [holes(polygon) for polygon in rings]
    islands = extraction.layers["activ"].merged()
    nets = {}
    counts = Counter()
    findings = []
    openings = {}

    for device in checked:
        activ = islands.interacting(device.shapes)
        names = []
        for index, polygon in enumerate(rings):
            if any((activ - hole).is_empty() for hole in inner[index]):
                if index not in nets:
                    nets[index] = ring_net(extraction, polygon)
                names.append(nets[index])
        where = f"{device.role} {device.name} (gate {device.gate}, {device.channel})"
        if GROUND in names:
            status, net = "inside", GROUND
        elif names:
            status, net = "not on VSS", names[0]
            findings.append(Finding(RULE, cell, f"{RULE} {cell} {where} is inside a ptap ring "
                                    f"on {net}, not {GROUND}", device.box(dbu)))
        else:
            found = gaps(rings, device)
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
