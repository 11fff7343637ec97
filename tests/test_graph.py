import os
from pathlib import Path

import klayout.db as kdb
import networkx as nx
import pytest
from layouts import KIT_CELLS, LAYERS

from apvet.graph import GraphError, Loop, group_graph, groups, storage_loops
from apvet.harden import DeckError, storage_pairs
from apvet.netlist import devices, extract, read_gds, read_netlist, schematic_names

ROOT = Path(__file__).parent.parent
KIT_CDL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
LATCH = "apvet_latchp_1"
LATCH_GDS = ROOT / "build" / "gds" / f"{LATCH}.gds"
LATCH_CDL = ROOT / "cells" / LATCH / f"{LATCH}.cdl"


def inverter(name, a, y):
    return [(f"P{name}", "pmos", "VDD", a, y), (f"N{name}", "nmos", "VSS", a, y)]


CROSS_COUPLED = inverter("1", "B", "A") + inverter("2", "A", "B")

# the feedback device is gated by qint_b and drains into its stack node, never into qint
CLOCKED_LATCH = [
    ("MPD", "pmos", "VDD", "D", "in_p"), ("MPC", "pmos", "in_p", "CKB", "qint"),
    ("MND", "nmos", "VSS", "D", "in_n"), ("MNC", "nmos", "in_n", "CK", "qint"),
    ("MPF", "pmos", "VDD", "qint_b", "fb_p"), ("MPH", "pmos", "fb_p", "CK", "qint"),
    ("MNF", "nmos", "VSS", "qint_b", "fb_n"), ("MNH", "nmos", "fb_n", "CKB", "qint"),
    *inverter("I", "qint", "qint_b"), *inverter("K", "CK", "CKB"),
]

CML_KEEPER = [
    ("MLP", "pmos", "VDD", "VSS", "Q"), ("MLN", "pmos", "VDD", "VSS", "QB"),
    ("MD1", "nmos", "tail_d", "D", "QB"), ("MD2", "nmos", "tail_d", "DB", "Q"),
    ("MDT", "nmos", "VSS", "CLK", "tail_d"),
    ("MK1", "nmos", "tail_k", "QB", "Q"), ("MK2", "nmos", "tail_k", "Q", "QB"),
    ("MKT", "nmos", "VSS", "CLKB", "tail_k"),
]

CHAIN = inverter("1", "A", "B") + inverter("2", "B", "C") + inverter("3", "C", "D")


def test_cross_coupled_inverters():
    assert storage_loops(CROSS_COUPLED) == [Loop((0, 1), ("A", "B"))]


def test_loop_through_a_series_stack():
    gate_to_drain = nx.DiGraph((gate, drain) for _, _, _, gate, drain in CLOCKED_LATCH)
    assert nx.is_directed_acyclic_graph(gate_to_drain)

    (loop,) = storage_loops(CLOCKED_LATCH)
    assert loop.nodes == ("qint", "qint_b")
    assert len(loop.groups) == 2


def test_keeper_drives_its_own_gates():
    (loop,) = storage_loops(CML_KEEPER)
    assert len(loop.groups) == 1
    assert loop.nodes == ("Q", "QB")
    assert group_graph(CML_KEEPER).has_edge(loop.groups[0], loop.groups[0])


def test_inverter_chain_has_no_loop():
    assert len(groups(CHAIN)) == 3
    assert storage_loops(CHAIN) == []


@pytest.mark.parametrize("devices", [CROSS_COUPLED, CLOCKED_LATCH, CML_KEEPER, CHAIN],
                         ids=["cross_coupled", "clocked_latch", "cml_keeper", "chain"])
def test_device_order_does_not_matter(devices):
    assert storage_loops(devices[::-1]) == storage_loops(devices)


def test_no_supply_on_any_channel():
    tied = [("N1", "nmos", "A", "VDD", "B"), ("N2", "nmos", "B", "VSS", "C")]
    with pytest.raises(GraphError, match="no VDD or VSS"):
        storage_loops(tied)


def test_diode_is_no_storage():
    # a bias diode drives its own gate through one net, which stores nothing
    diode = [("MB", "nmos", "VSS", "nbias", "nbias"), ("MP", "pmos", "VDD", "VSS", "nbias")]
    assert storage_loops(diode) == []
    cut_latch = [device for device in CLOCKED_LATCH if device[0] not in ("MPF", "MNF")]
    assert storage_loops(cut_latch + diode) == []


# a master-slave flip-flop couples its two loops through a transmission gate, which joins
# their channel groups into one; read from the PDK's CDL
def kit_schematic(cell):
    netlist = read_netlist(KIT_CDL).netlist
    circuit = netlist.circuit_by_name(cell)
    return [(device.expanded_name(), device.device_class().name,
             *(device.net_for_terminal(name).name.lower() for name in ("S", "G", "D")))
            for device in circuit.each_device()]


@pytest.mark.xfail(strict=True, reason="listed miss: a transmission gate joins the master "
                   "and slave loops of a flip-flop into one group, so the graph finds one loop "
                   "{net2, net4, net5, net6} and pairs the two sides of the gate")
def test_flip_flop_has_two_loops():
    loops = storage_loops(kit_schematic("sg13g2_dfrbpq_1"))
    assert sorted(set(loop.nodes) for loop in loops) == [{"net2", "net5"}, {"net4", "net6"}]


def test_empty():
    assert groups([]) == []
    assert storage_loops([]) == []


@pytest.fixture(scope="module")
def kit():
    return read_gds(KIT_CELLS)


@pytest.mark.parametrize("cell, nodes", [
    ("sg13g2_dlhq_1", {"qint", "qint_b"}),
    ("sg13g2_dllr_1", {"qint", "qint_b"}),
    ("sg13g2_dlhr_1", {"qint", "qint_b"}),
    ("sg13g2_lgcp_1", {"int_GATE", "net1"}),
    ("sg13g2_slgcp_1", {"int_GATE", "net6"}),
])
def test_kit_loops(kit, cell, nodes):
    extraction = extract(kit, cell)
    extraction.names = schematic_names(extraction, read_netlist(KIT_CDL))
    assert [set(loop.nodes) for loop in storage_loops(devices(extraction))] == [nodes]


def test_kit_mux_has_no_loop(kit):
    assert storage_loops(devices(extract(kit, "sg13g2_mux2_1"))) == []


def test_latch_loop():
    extraction = extract(read_gds(LATCH_GDS), LATCH)
    extraction.names = schematic_names(extraction, read_netlist(LATCH_CDL))
    assert [set(loop.nodes) for loop in storage_loops(devices(extraction))] == [{"store", "store_n"}]


def feedback_net(extraction):
    """The loop node that drives the gates of the clocked group, which holds the other node."""
    found = devices(extraction)
    (loop,) = storage_loops(found)
    graph = group_graph(found)
    clocked = max(loop.groups, key=lambda group: len(graph.nodes[group]["devices"]))
    (net,) = {net for source, _, nets in graph.in_edges(clocked, data="nets")
              if source in loop.groups for net in nets}
    return extraction.nets()[net]


def test_cut_loop(kit, tmp_path):
    cell = "sg13g2_dlhq_1"
    extraction = extract(kit, cell)
    poly = extraction.l2n.shapes_of_net(feedback_net(extraction), extraction.layers["poly"], True)

    layout = kdb.Layout()
    layout.dbu = kit.dbu
    copy = layout.create_cell(cell)
    copy.copy_tree(kit.cell(cell))
    copy.flatten(True)
    contacts = copy.shapes(layout.layer(*LAYERS["cont"]))
    cut = [shape for shape in contacts.each()
           if not kdb.Region(shape.polygon).overlapping(poly).is_empty()]
    assert cut
    for shape in cut:
        contacts.erase(shape)
    layout.write(str(tmp_path / f"{cell}.gds"))

    opened = extract(read_gds(tmp_path / f"{cell}.gds"), cell)
    assert storage_loops(devices(opened)) == []
    with pytest.raises(DeckError, match=f"{cell}: .*no storage loop"):
        storage_pairs(opened, sequential=True)
