import re
from dataclasses import dataclass, field

import klayout.db as kdb

# GDS numbers and derivations as the PDK's KLayout LVS deck writes them
# (layer definitions, general and MOSFET derivations, general connections)
DRAWN = {
    "activ": (1, 0), "activ_filler": (1, 22), "activ_mask": (1, 20),
    "gatpoly": (5, 0), "gatpoly_filler": (5, 22), "cont": (6, 0),
    "nsd_drw": (7, 0), "nsd_block": (7, 21),
    "metal1": (8, 0), "metal1_filler": (8, 22), "metal1_slit": (8, 24), "metal1_res": (8, 29),
    "metal2": (10, 0), "metal2_filler": (10, 22), "metal2_slit": (10, 24), "metal2_res": (10, 29),
    "psd": (14, 0), "via1": (19, 0), "res_drw": (24, 0), "trans": (26, 0), "ind": (27, 0),
    "ind_pin": (27, 2), "salblock": (28, 0), "via2": (29, 0),
    "metal3": (30, 0), "metal3_filler": (30, 22), "metal3_slit": (30, 24), "metal3_res": (30, 29),
    "nwell": (31, 0), "emwind": (33, 0), "substrate": (40, 0), "thickgateox": (44, 0),
    "pwell_block": (46, 21), "recog_esd": (99, 30), "recog_diode": (99, 31),
    "extblock": (111, 0), "polyres": (128, 0), "emwihv": (156, 0),
}
# Conductors and cuts above Metal3, which the extraction does not take. The PDK's LVS joins
# each metal's filler to its drawing and leaves its pin shapes out.
ABOVE = {
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4 filler": (50, 22), "Via4": (66, 0),
    "Metal5": (67, 0), "Metal5 filler": (67, 22), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopMetal1 filler": (126, 22), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "TopMetal2 filler": (134, 22),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}
MOS = {"sg13_lv_nmos": ("nsd", "ngate_lv"), "sg13_hv_nmos": ("nsd", "ngate_hv"),
       "sg13_lv_pmos": ("psd", "pgate_lv"), "sg13_hv_pmos": ("psd", "pgate_hv")}
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


@dataclass
class Extraction:
    """One cell's netlist, with the diffusion of each net kept for spacing rules."""
    cell: str
    l2n: kdb.LayoutToNetlist
    circuit: kdb.Circuit
    layers: dict
    # schematic names of layout nets, by the layout's own name
    names: dict = field(default_factory=dict)

    def diffusion(self, net, kind):
        """The net's junctions of one type (nsd or psd), merged.

        These are its source and drain regions and its islands of the same implant with no
        gate on them.
        """
        regions = self.l2n.shapes_of_net(net, self.layers[kind], True)
        regions += self.l2n.shapes_of_net(net, self.layers[f"{kind}_island"], True)
        return regions.merged()

    def net_name(self, net):
        own = net.expanded_name()
        return self.names.get(own, own)

    def nets(self):
        return {self.net_name(net): net for net in self.circuit.each_net()}


def read_gds(path):
    """The layout in a GDS file, refused if it is missing, unreadable or has no top cell."""
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        message = str(error).split(" (")[0]
        raise NetlistError(f"{path}: not a readable layout ({message})") from None
    if not layout.top_cells():
        raise NetlistError(f"{path}: no top cell")
    return layout


def extract(layout, cell_name):
    """The MOS netlist of one cell, flat, from its shapes alone.

    A cell with a shape above Metal3 is refused, because a net that climbs there would be
    cut where the extraction stops.
    """
    cell = layout.cell(cell_name)
    if cell is None:
        raise NetlistError(f"no cell {cell_name}")
    for name, numbers in ABOVE.items():
        index = layout.find_layer(*numbers)
        if index is not None and not cell.begin_shapes_rec(index).at_end():
            raise NetlistError(f"{cell_name} has shapes on {name} ({numbers[0]}/{numbers[1]}), "
                               "above the Metal3 where the extraction stops")
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    l2n.name = cell_name

    made = {name: l2n.make_polygon_layer(layout.layer(*numbers), f"{name}_gds")
            for name, numbers in DRAWN.items()}

    def drawn(name):
        return made[name]

    def text(name):
        return l2n.make_text_layer(layout.layer(*TEXTS[name]), f"{name}_text")

    activ = drawn("activ") + drawn("activ_filler")
    gatpoly = drawn("gatpoly") + drawn("gatpoly_filler")
    cont = drawn("cont")
    psd = drawn("psd")
    nsd_block = drawn("nsd_block")
    nwell = drawn("nwell")
    thickgateox = drawn("thickgateox")
    res_mk = drawn("polyres") + drawn("res_drw")
    metals = [(drawn(name) + drawn(f"{name}_filler") - drawn(f"{name}_slit"))
              - drawn(f"{name}_res") for name in ("metal1", "metal2", "metal3")]
    vias = [drawn("via1"), drawn("via2")]

    # the cell's own extent stands for the chip in the PDK's flat mode
    chip = kdb.Region(cell.bbox())
    pwell = chip - drawn("pwell_block") - nwell

    nactiv = activ - (psd + nsd_block)
    pactiv = activ & psd
    poly_con = gatpoly - res_mk
    tgate = (gatpoly & activ) - res_mk
    ngate = nactiv & tgate
    pgate = pactiv & tgate

    # the PDK's mos_exclude, in its order
    floating_filler = drawn("gatpoly_filler").not_overlapping(cont & drawn("metal1"))
    exclude = (drawn("pwell_block") + drawn("nsd_drw") + drawn("trans") + drawn("emwind")
               + drawn("emwihv") + drawn("salblock") + drawn("polyres") + drawn("extblock")
               + drawn("res_drw") + drawn("activ_mask") + drawn("recog_diode")
               + drawn("recog_esd") + drawn("ind") + drawn("ind_pin") + drawn("substrate")
               + nsd_block + floating_filler)
    nmos_exclude = nwell + psd + exclude
    pmos_exclude = pwell + exclude
    gates = {
        "ngate_lv": (ngate - thickgateox) - nmos_exclude,
        "ngate_hv": (ngate & thickgateox) - nmos_exclude,
        "pgate_lv": (pgate - thickgateox) - pmos_exclude,
        "pgate_hv": (pgate & thickgateox) - pmos_exclude,
    }
    nsd = nactiv & ((nactiv - nwell).interacting(ngate) - ngate).not_interacting(res_mk)
    psd_fet = pactiv & ((pactiv & nwell).interacting(pgate) - pgate).not_interacting(res_mk)

    # The PDK's deck leaves an n+ island in the p-well or a p+ island in the NWell unconnected
    # when no gate crosses it. Such an island still collects charge for the net that contacts
    # it, so it is extracted as a junction of that net.
    nsd_island = nactiv & (nactiv - nwell).not_interacting(ngate).not_interacting(res_mk)
    psd_island = pactiv & (pactiv & nwell).not_interacting(pgate).not_interacting(res_mk)
    ntap = ((nactiv & nwell) - drawn("recog_diode")) - gatpoly
    ptap = ((pactiv & pwell) - drawn("recog_diode")) - gatpoly

    # butted taps join a source to its tap where their salicided edges meet
    salblock = drawn("salblock")

    def butted(diffusion, tap):
        return ((diffusion - salblock).edges() & (tap - salblock).edges()).extended(0, 0, 1, 1, False)

    nsd_ptap = butted(nsd + nsd_island, ptap)
    psd_ntap = butted(psd_fet + psd_island, ntap)

    layers = {"nsd": nsd, "psd": psd_fet, "nsd_island": nsd_island, "psd_island": psd_island,
              "poly": poly_con, "cont": cont, "nwell": nwell, "pwell": pwell, "ntap": ntap,
              "ptap": ptap, "nsd_ptap": nsd_ptap, "psd_ntap": psd_ntap, "activ": activ}
    for index, metal in enumerate(metals):
        layers[f"metal{index + 1}"] = metal
    texts = {name: text(name) for name in TEXTS}
    for name, region in (layers | gates).items():
        if not l2n.is_persisted(region):
            l2n.register(region, name)

    for name, (diffusion, gate) in MOS.items():
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(name), {
            "SD": layers[diffusion], "G": gates[gate], "tS": layers[diffusion],
            "tD": layers[diffusion], "tG": poly_con,
            "W": pwell if diffusion == "nsd" else nwell})

    # connectivity
    for region in (nsd, psd_fet, nsd_island, psd_island, ntap, ptap, poly_con, pwell, nwell,
                   cont, nsd_ptap, psd_ntap, *metals, *vias):
        l2n.connect(region)
    l2n.connect(pwell, ptap)
    l2n.connect(nwell, ntap)
    for diffusions, joint, tap in (((nsd, nsd_island), nsd_ptap, ptap),
                                   ((psd_fet, psd_island), psd_ntap, ntap)):
        for diffusion in diffusions:
            l2n.connect(diffusion, joint)
        l2n.connect(joint, tap)
    for region in (ntap, ptap, poly_con, nsd, psd_fet, nsd_island, psd_island):
        l2n.connect(region, cont)
    l2n.connect(cont, metals[0])
    for lower, via, upper in zip(metals, vias, metals[1:]):
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    for name, metal in zip(("metal1", "metal2", "metal3"), metals):
        l2n.connect(metal, texts[name])
        layers[f"{name}_text"] = texts[name]

    l2n.extract_netlist()
    netlist = l2n.netlist()
    netlist.make_top_level_pins()
    circuit = netlist.circuit_by_name(cell_name)
    if circuit is None:
        raise NetlistError(f"{cell_name}: no circuit was extracted")
    return Extraction(cell_name, l2n, circuit, layers)


def devices(extraction):
    """Each MOS as (name, kind, source, gate, drain) net names."""
    found = []
    for device in extraction.circuit.each_device():
        terminal = {name: device.net_for_terminal(name) for name in ("S", "G", "D")}
        if any(net is None for net in terminal.values()):
            raise NetlistError(f"{extraction.cell}: {device.expanded_name()} has an open terminal")
        found.append((device.expanded_name(), device.device_class().name,
                      *(extraction.net_name(terminal[name]) for name in ("S", "G", "D"))))
    return found


class _ModelCalls(kdb.NetlistSpiceReaderDelegate):
    """Reads the PDK's MOS models called as subcircuits (X) as devices, and drops capacitors.

    Magic's extraction calls sg13_lv_nmos and its kin with X, as the PDK's models are
    subcircuits, and lists the wiring capacitance that no connectivity compare needs.
    """

    def wants_subcircuit(self, name):
        return name.lower() in MOS

    def element(self, circuit, element, name, model, value, nets, params):
        if element == "C":
            return True
        if element == "X" and model.lower() in MOS:
            if len(nets) != 4:
                self.error(f"{name}: a MOS call needs four nets, not {len(nets)}")
            kind = model.lower()
            netlist = circuit.netlist()
            device_class = netlist.device_class_by_name(kind)
            if device_class is None:
                device_class = kdb.DeviceClassMOS4Transistor()
                device_class.name = kind
                netlist.add(device_class)
            device = circuit.create_device(device_class, name)
            for terminal, net in zip(("D", "G", "S", "B"), nets):
                device.connect_terminal(terminal, net)
            for key in ("W", "L"):
                if key not in params:
                    self.error(f"{name}: no {key}")
                device.set_parameter(key, params[key] * 1e6)
            return True
        return super().element(circuit, element, name, model, value, nets, params)


@dataclass
class NetlistFile:
    path: object
    netlist: kdb.Netlist
    text: str

    def holds(self, cell):
        return self.netlist.circuit_by_name(cell) is not None


def read_netlist(path):
    """A SPICE or CDL netlist, with X calls of the PDK's MOS models read as devices."""
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader(_ModelCalls()))
        text = open(path).read()
    except (RuntimeError, OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: not a readable netlist ({str(error).split(' (')[0]})")
    return NetlistFile(path, netlist, text)


def compare(extraction, netlist):
    """KLayout's netlist compare of the cell against a netlist, bulk terminals left out.

    A row cell takes its wells from the tap cell, so its bulk nets float in the layout.
    The other netlist loses its bulk connections too. Returns whether they match, and each
    paired net as (layout name, other name).
    """
    layout = extraction.l2n.netlist().dup()
    for each in (layout, netlist):
        each.case_sensitive = False
        for circuit in each.each_circuit():
            for device in circuit.each_device():
                terminals = [t.name for t in device.device_class().terminal_definitions()]
                if "B" in terminals:
                    device.disconnect_terminal("B")
        each.purge_nets()
        each.combine_devices()
    xref = kdb.NetlistCrossReference()
    comparer = kdb.NetlistComparer()
    comparer.compare(layout, netlist, xref)
    for circuits in xref.each_circuit_pair():
        if circuits.first() is not None and circuits.first().name == extraction.cell:
            pairs = [(nets.first().expanded_name(), nets.second().name)
                     for nets in xref.each_net_pair(circuits)
                     if nets.first() is not None and nets.second() is not None]
            return circuits.status() == kdb.NetlistCrossReference.Match, pairs
    return False, []


def schematic_names(extraction, schematic):
    """Each layout net's name in a schematic (a NetlistFile), for the nets a compare pairs.

    A net that the compare leaves unpaired keeps its own name.
    """
    if not schematic.holds(extraction.cell):
        raise NetlistError(f"{schematic.path}: no subcircuit {extraction.cell}")
    # the SPICE reader upper-cases every name, so the subcircuit gives back its own spelling
    block = re.search(rf"^\.subckt\s+{re.escape(extraction.cell)}\s.*?^\.ends", schematic.text,
                      re.I | re.M | re.S)
    spelling = {}
    for word in re.findall(r"[^\s=()]+", block.group(0) if block else ""):
        spelling.setdefault(word.upper(), word)
    _, pairs = compare(extraction, schematic.netlist)
    return {own: spelling.get(name, name) for own, name in pairs}
