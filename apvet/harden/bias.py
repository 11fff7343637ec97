from dataclasses import dataclass

import klayout.db as kdb

from apvet.harden.findings import DeckError, Finding

RULE = "HARD.BR"
BIAS = ("VBN", "IREF")
RAILS = ("VDD", "VSS")
CONDUCTORS = ("poly", "nsd", "psd", "nsd_island", "psd_island", "ntap", "ptap", "nwell", "pwell",
              "cont", "metal1", "metal2", "metal3")
# the cut layers are kept by the extraction under their GDS names only
CUTS = {"via1": "via1_gds", "via2": "via2_gds"}
TEXTS = {"metal1_text": "metal1", "metal2_text": "metal2", "metal3_text": "metal3"}


@dataclass
class Band:
    rail: str
    box: kdb.DBox

    def __str__(self):
        return f"{self.rail} rail band at y = {self.box.center().y:.3f}"


def net_names(extraction, net):
    """Every name the net answers to: its labels, its own name and its schematic name.

    KLayout joins two labels of one net with a comma (VBN,VDD), and a schematic may then
    name the net after either of them, so the labels are read directly.
    """
    found = {extraction.net_name(net), *net.expanded_name().split(",")}
    for layer in TEXTS:
        found |= {text.string for text in
                  extraction.l2n.shapes_of_net(net, extraction.layers[layer], True).each()}
    return {name.upper() for name in found if name}


def conductors(extraction):
    found = {name: extraction.layers.get(name) for name in CONDUCTORS}
    found |= {name: extraction.l2n.layer_by_name(registered) for name, registered in CUTS.items()}
    missing = [name for name, region in found.items() if region is None]
    if missing:
        raise DeckError(f"{extraction.cell}: the extraction has no {', '.join(missing)} layer, "
                        f"so {RULE} cannot run")
    return found


def bands(extraction, template, kind, rails):
    """The rail bands of the cell, each across its whole extent.

    A template cell takes them from the template. A library cell has none in the template,
    so its bands are the parts of its own VDD and VSS Metal1 that run the full width.
    """
    extent = extraction.l2n.internal_top_cell().dbbox()
    dbu = extraction.l2n.internal_layout().dbu
    if kind is not None:
        half = template.rail_width / 2
        lines = [("VSS", 0.0), ("VDD", template.site_height)]
        if kind == "block":
            lines.append(("VSS", template.cml_height))
        return [Band(rail, kdb.DBox(extent.left, y - half, extent.right, y + half))
                for rail, y in lines]
    found = []
    for rail, net in rails:
        metal = extraction.l2n.shapes_of_net(net, extraction.layers["metal1"], True).merged()
        if metal.is_empty():
            continue
        reach = (metal.bbox().width() - 1) // 2
        for part in metal.sized(-reach, 0, 0).each():
            box = part.bbox().to_dtype(dbu)
            found.append(Band(rail, kdb.DBox(extent.left, box.bottom, extent.right, box.top)))
    return found


def on_band(cell, net, layer, region, band, clearance, dbu):
    """Findings where one layer of a bias net overlaps a band or comes within clearance."""
    def text(verb):
        return f"{RULE} {cell} {net} {layer} {verb} {band}"

    found = []
    zone = kdb.Region(band.box.to_itype(dbu))
    for overlap in (region & zone).each():
        found.append(Finding(RULE, cell, text("overlaps"), overlap.to_dtype(dbu)))
    # separation_check reports pairs closer than its limit, so the limit is one database unit
    # over the clearance and each pair is measured again in um
    limit = round(clearance / dbu) + 1
    for piece in region.not_overlapping(zone).each():
        pairs = [pair.to_dtype(dbu) for pair in
                 kdb.Region(piece).separation_check(zone, limit).each()]
        pairs = [pair for pair in pairs if pair.distance() <= clearance + 1e-9]
        if pairs:
            pair = min(pairs, key=lambda each: (each.distance(), str(each)))
            verb = "touches" if pair.distance() < 1e-9 else f"is {pair.distance():.3f} um from"
            found.append(Finding(RULE, cell, text(verb), pair, round(pair.distance(), 6)))
    return found


def label_shape(extraction, net, names, shapes):
    """The layer and Metal shape of the net under a label among names, else under any label."""
    spots = []
    for text_layer, metal in TEXTS.items():
        for text in extraction.l2n.shapes_of_net(net, extraction.layers[text_layer], True).each():
            spots.append((text.string.upper() not in names, metal, str(text), text.position()))
    for _, metal, _, position in sorted(spots):
        spot = kdb.Region(kdb.Box(position, position).enlarged(1, 1))
        for shape in shapes.get(metal, kdb.Region()).interacting(spot).each():
            return metal, shape
    raise DeckError(f"{extraction.cell}: net {net.expanded_name()} has no label on its Metal")


def named_nets(extraction, bias_names):
    """The bias nets with their names, and each rail net as (rail, net)."""
    biased, rails = [], []
    for net in extraction.circuit.each_net():
        names = net_names(extraction, net)
        if names & bias_names:
            biased.append((net, names))
        else:
            rails += [(rail, net) for rail in sorted(names & set(RAILS))]
    return sorted(biased, key=lambda each: sorted(each[1])), rails


def check(extraction, template, kind):
    """HARD.BR on one cell: (report rows, findings)."""
    cell = extraction.cell
    l2n = extraction.l2n
    dbu = l2n.internal_layout().dbu
    bias_names = {*BIAS, template.bias_pin.upper()}
    layers = conductors(extraction)
    biased, rails = named_nets(extraction, bias_names)
    if kind == "block" and not biased:
        raise DeckError(f"{cell}: a CML block with no net named {' or '.join(sorted(bias_names))}"
                        f", so {RULE} has nothing to check")
    if not biased:
        return [f"{cell:<18} {'-':<12} {'-':<48} no bias net"], []
    rail_bands = bands(extraction, template, kind, rails)

    rows, findings = [], []
    for net, names in biased:
        shapes = {name: l2n.shapes_of_net(net, region, True).merged()
                  for name, region in layers.items()}
        shapes = {name: region for name, region in shapes.items() if not region.is_empty()}
        shorted = sorted(names & set(RAILS))
        shown = "/".join(sorted(names & bias_names) + shorted)
        notes = []
        if shorted:
            # a bias shape that touches a rail shape on its own layer is extracted as one net
            # with it, so the touch is reported as a merged net, marked at the bias label
            layer, marker = label_shape(extraction, net, names & bias_names, shapes)
            findings.append(Finding(RULE, cell, f"{RULE} {cell} {shown} {layer} is one net with "
                                    f"{' and '.join(shorted)} (extracted as "
                                    f"{net.expanded_name()})", marker.to_dtype(dbu)))
            notes.append(f"one net with {' and '.join(shorted)}")
        else:
            for layer, region in shapes.items():
                for band in rail_bands:
                    found = on_band(cell, shown, layer, region, band,
                                    template.bias_rail_clearance, dbu)
                    if found:
                        notes.append(f"{layer} on {band}")
                    findings += found
        rows.append(f"{cell:<18} {shown:<12} {' '.join(shapes) or '-':<48} "
                    f"{', '.join(notes) or 'clear'}")
    return rows, findings


def report(top, rows):
    return [f"{RULE} on {top}: bias nets apart from VDD and VSS and clear of the rail bands",
            f"{'cell':<18} {'net':<12} {'layers':<48} status", *rows]
