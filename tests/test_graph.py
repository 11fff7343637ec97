import os
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import networkx as nx
import pytest
from layouts import KIT_CELLS, LAYERS

from apvet.graph import (GraphError, Loop, clock_nets, group_graph, groups, keepers,
                         storage_loops, tails)
from apvet.harden import DeckError, storage_pairs
from apvet.netlist import devices, extract, read_gds, read_netlist, schematic_names

ROOT = Path(__file__).parent.parent
KIT_CDL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
LATCH = "apvet_latchp_1"
LATCH_GDS = ROOT / "build" / "gds" / f"{LATCH}.gds"
LATCH_CDL = ROOT / "cells" / LATCH / f"{LATCH}.cdl"
CML = "apvet_cmllatch"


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


# keeper, clock nets and tail

CML_LATCH = [
    ("MD1", "nmos", "SD", "D", "QB"), ("MD2", "nmos", "SD", "DB", "Q"),
    ("MK1", "nmos", "SK", "Q", "QB"), ("MK2", "nmos", "SK", "QB", "Q"),
    ("MC1", "nmos", "TAIL", "CLK", "SD"), ("MC2", "nmos", "TAIL", "CLKB", "SK"),
    ("MTAIL", "nmos", "VSS", "VBN", "TAIL"),
]


def test_keeper_is_the_cross_coupled_pair():
    assert keepers(CML_LATCH) == ("MK1", "MK2")
    assert keepers(CML_KEEPER) == ("MK1", "MK2")
    # inverters whose sources are the rails hold their state without a keeper
    assert keepers(CROSS_COUPLED) == ()


def test_keeper_pair_shares_its_source():
    split = [("MK1", "nmos", "SK1", "Q", "QB"), ("MK2", "nmos", "SK2", "QB", "Q")]
    mixed = [("MK1", "nmos", "SK", "Q", "QB"), ("MK2", "pmos", "SK", "QB", "Q")]
    assert keepers(CML_LATCH[:2] + split + CML_LATCH[4:]) == ()
    assert keepers(CML_LATCH[:2] + mixed + CML_LATCH[4:]) == ()


def test_series_stacks_hold_no_keeper():
    assert keepers(CLOCKED_LATCH) == ()
    assert keepers(CHAIN) == ()


def test_clock_nets_stop_at_the_loop():
    # the clock inverter passes CK on to CKB, and the stacks it gates belong to the loop
    assert clock_nets(CLOCKED_LATCH, ports=("CK",)) == ("CK", "CKB")
    assert clock_nets(CML_LATCH) == ("CLK", "CLKB")
    assert clock_nets(CHAIN) == ()


def test_clock_nets_pass_an_inverter_chain():
    assert clock_nets(CHAIN, ports=("A",)) == ("A", "B", "C", "D")


def test_tail_is_the_clock_pair_and_its_current_source():
    assert tails(CML_LATCH) == ("MC1", "MC2", "MTAIL")
    assert tails([(name, kind, source, "IREF" if gate == "VBN" else gate, drain)
                  for name, kind, source, gate, drain in CML_LATCH]) == ("MC1", "MC2", "MTAIL")
    assert tails(CML_LATCH, bias_nets=("NBIAS",)) == ()


def test_mux_tail_holds_both_select_devices():
    mux = [
        ("MA1", "nmos", "SA", "A", "YB"), ("MA2", "nmos", "SA", "AB", "Y"),
        ("MB1", "nmos", "SN", "B", "YB"), ("MB2", "nmos", "SN", "BB", "Y"),
        ("MS1", "nmos", "TAIL", "S", "SA"), ("MS2", "nmos", "TAIL", "SB", "SN"),
        ("MTAIL", "nmos", "VSS", "VBN", "TAIL"),
    ]
    assert {"S", "SB"} <= set(clock_nets(mux))
    assert tails(mux) == ("MS1", "MS2", "MTAIL")


def test_current_source_without_a_clock_is_no_tail():
    # the clock devices of this keeper sit on VSS, and the bias diode drives no clock pair
    assert tails(CML_KEEPER) == ()
    diode = [("MB", "nmos", "VSS", "VBN", "VBN"), ("MP", "pmos", "VDD", "VSS", "VBN")]
    assert tails(diode) == ()


def test_clocked_inverter_is_no_tail():
    # its series device is gated by data, not by a bias net
    clocked = [("MND", "nmos", "VSS", "D", "n1"), ("MNC", "nmos", "n1", "CLK", "Y"),
               ("MPC", "pmos", "p1", "CLKB", "Y"), ("MPD", "pmos", "VDD", "D", "p1"),
               *inverter("K", "CLK", "CLKB")]
    assert tails(clocked) == ()


def named(gds, cell, cdl):
    extraction = extract(read_gds(gds), cell)
    extraction.names = schematic_names(extraction, read_netlist(cdl))
    return devices(extraction)


def test_cml_latch_extracted():
    found = named(ROOT / "build" / "gds" / f"{CML}.gds", CML, ROOT / "cells" / CML / f"{CML}.cdl")
    by_name = {device[0]: device for device in found}
    assert clock_nets(found) == ("CLK", "CLKB")

    def kinds(names):
        return Counter((by_name[name][3], tuple(sorted(by_name[name][2::2]))) for name in names)

    # each finger is a device of its own: MK1 and MK2 of 16, MC1 and MC2 of 16, MTAIL of 40
    assert kinds(keepers(found)) == {("Q", ("QB", "SK")): 16, ("QB", ("Q", "SK")): 16}
    assert kinds(tails(found)) == {("CLK", ("SD", "TAIL")): 16, ("CLKB", ("SK", "TAIL")): 16,
                                   ("VBN", ("TAIL", "VSS")): 40}


def test_cmos_latch_extracted_has_no_keeper_or_tail():
    found = named(LATCH_GDS, LATCH, LATCH_CDL)
    assert keepers(found) == ()
    assert tails(found) == ()
    assert "CLK" in clock_nets(found)


@pytest.mark.parametrize("cell", ["sg13g2_dlhq_1", "sg13g2_dllr_1", "sg13g2_dlhr_1",
                                  "sg13g2_lgcp_1", "sg13g2_slgcp_1"])
def test_kit_cells_have_no_keeper_or_tail(kit, cell):
    extraction = extract(kit, cell)
    extraction.names = schematic_names(extraction, read_netlist(KIT_CDL))
    found = devices(extraction)
    assert keepers(found) == ()
    assert tails(found) == ()
