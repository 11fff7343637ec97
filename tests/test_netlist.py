import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
from layouts import KIT_CELLS, unreadable_gds

from apvet.netlist import (NetlistError, devices, extract, read_gds, read_netlist,
                           schematic_names)

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LVS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
KIT_CDL = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
LATCH = "apvet_latchp_1"
LATCH_GDS = ROOT / "build" / "gds" / f"{LATCH}.gds"

# slgcp_1 holds butted taps
COMPARED = {
    "sg13g2_dlhq_1": (KIT_CELLS, 18),
    "sg13g2_slgcp_1": (KIT_CELLS, 22),
    LATCH: (LATCH_GDS, 14),
}


@pytest.fixture(scope="module")
def pdk_netlists(tmp_path_factory):
    # the three runs go side by side, one run folder each
    assert LVS.is_file(), f"no {LVS}"
    runs = {}
    for cell, (gds, _) in COMPARED.items():
        assert gds.is_file(), f"no {gds}"
        run_dir = tmp_path_factory.mktemp(cell)
        runs[cell] = run_dir, subprocess.Popen(
            ["python3", str(LVS), f"--layout={gds}", f"--topcell={cell}", f"--run_dir={run_dir}",
             "--net_only"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            cwd=run_dir)

    references = {}
    for cell, (run_dir, process) in runs.items():
        output, _ = process.communicate()
        # the deck names its netlist after the GDS, not the cell
        written = list(run_dir.glob("*_extracted.cir"))
        assert process.returncode == 0 and len(written) == 1, \
            f"run_lvs.py wrote no netlist for {cell}:\n{output[-2000:]}"
        references[cell] = kdb.Netlist()
        references[cell].read(str(written[0]), kdb.NetlistSpiceReader())
    return references


@pytest.fixture(params=list(COMPARED))
def pdk_extraction(request, pdk_netlists):
    cell = request.param
    gds = COMPARED[cell][0]
    return cell, extract(read_gds(gds), cell), pdk_netlists[cell]


def mismatches(ours, reference):
    for netlist in (ours, reference):
        for device_class in netlist.each_device_class():
            device_class.equal_parameters = (
                kdb.EqualDeviceParameters(device_class.parameter_id("W"), 0.0005, 0.0)
                + kdb.EqualDeviceParameters(device_class.parameter_id("L"), 0.0005, 0.0))
    xref = kdb.NetlistCrossReference()
    kdb.NetlistComparer().compare(ours, reference, xref)
    found = []
    for circuits in xref.each_circuit_pair():
        if circuits.status() != kdb.NetlistCrossReference.Match:
            found.append(f"circuit {circuits.first() and circuits.first().name}: {circuits.status()}")
        for pair in [*xref.each_net_pair(circuits), *xref.each_device_pair(circuits)]:
            if pair.status() != kdb.NetlistCrossReference.Match:
                names = [item.expanded_name() if item else None for item in (pair.first(), pair.second())]
                found.append(f"{names[0]} / {names[1]}: {pair.status()}")
    return found


def test_matches_the_pdk_extraction(pdk_extraction):
    cell, extraction, reference = pdk_extraction
    assert reference.circuit_by_name(cell) is not None
    assert mismatches(extraction.l2n.netlist(), reference) == []


def test_device_count(pdk_extraction):
    cell, extraction, reference = pdk_extraction
    count = COMPARED[cell][1]
    assert len(list(extraction.circuit.each_device())) == count
    assert len(list(reference.circuit_by_name(cell).each_device())) == count


@pytest.mark.parametrize("case", ["missing", "garbled", "no_top_cell"])
def test_unreadable_gds(tmp_path, case):
    path = unreadable_gds(tmp_path, case)
    with pytest.raises(NetlistError, match=re.escape(str(path))):
        read_gds(path)


@pytest.fixture(scope="module")
def latch():
    assert LATCH_GDS.is_file(), f"no {LATCH_GDS}"
    return extract(read_gds(LATCH_GDS), LATCH)


def test_missing_schematic(latch):
    path = CASES / "nothing_here.cdl"
    with pytest.raises(NetlistError, match=re.escape(str(path))):
        schematic_names(latch, read_netlist(path))


def test_schematic_without_the_cell(latch):
    assert KIT_CDL.is_file(), f"no {KIT_CDL}"
    with pytest.raises(NetlistError, match=re.escape(f"{KIT_CDL}: no subcircuit {LATCH}")):
        schematic_names(latch, read_netlist(KIT_CDL))


# small drawn cells for the layer map and the derivations; none of them is meant to pass DRC

ACTIV, ACTIV_FILLER, GATPOLY, GATPOLY_FILLER, CONT, PSD, RES_DRW, NWELL, RECOG_DIODE = (
    (1, 0), (1, 22), (5, 0), (5, 22), (6, 0), (14, 0), (24, 0), (31, 0), (99, 31))
METALS = {"metal1": ((8, 0), (8, 22), (8, 29)), "metal2": ((10, 0), (10, 22), (10, 29)),
          "metal3": ((30, 0), (30, 22), (30, 29))}


def drawn_cell(tmp_path, shapes):
    """nokit_cell with each (layer, box) given, extracted."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("nokit_cell")
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(*box))
    path = tmp_path / "nokit_cell.gds"
    layout.write(str(path))
    return extract(read_gds(path), "nokit_cell")


def nets_at(extraction, layer, points):
    nets = [extraction.l2n.probe_net(extraction.layers[layer], kdb.DPoint(*point))
            for point in points]
    assert None not in nets, f"no {layer} at one of {points}"
    return len({net.cluster_id for net in nets})


@pytest.mark.parametrize("metal", ["metal1", "metal3"])
def test_resistor_marker_cuts_a_metal(tmp_path, metal):
    drawing, _, marker = METALS[metal]
    extraction = drawn_cell(tmp_path, [(drawing, (0, 0, 4, 0.3)),
                                       (marker, (1.8, -0.1, 2.2, 0.4))])
    assert nets_at(extraction, metal, [(0.5, 0.15), (3.5, 0.15)]) == 2


@pytest.mark.parametrize("metal", list(METALS))
def test_filler_joins_what_it_touches(tmp_path, metal):
    drawing, filler, _ = METALS[metal]
    extraction = drawn_cell(tmp_path, [(drawing, (0, 0, 1, 0.3)), (drawing, (2, 0, 3, 0.3)),
                                       (filler, (0.9, 0, 2.1, 0.3))])
    assert nets_at(extraction, metal, [(0.5, 0.15), (2.5, 0.15)]) == 1


def test_gate_across_an_activ_filler(tmp_path):
    extraction = drawn_cell(tmp_path, [(ACTIV_FILLER, (0, 0, 1, 0.5)),
                                       (GATPOLY, (0.43, -0.2, 0.57, 0.7))])
    assert [kind for _, kind, *_ in devices(extraction)] == ["sg13_lv_nmos"]


@pytest.mark.parametrize("tap, surround", [("ntap", [(NWELL, (-0.5, -0.5, 1.5, 1.0))]),
                                        ("ptap", [(PSD, (-0.2, -0.2, 1.2, 0.7))])])
@pytest.mark.parametrize("marked", [False, True])
def test_diode_marker_makes_no_tap(tmp_path, tap, surround, marked):
    marker = [(RECOG_DIODE, (-0.1, -0.1, 1.1, 0.6))] if marked else []
    extraction = drawn_cell(tmp_path, [(ACTIV, (0, 0, 1, 0.5)), *surround, *marker])
    assert extraction.layers[tap].is_empty() == marked


@pytest.mark.parametrize("marked", [False, True])
def test_res_drw_takes_the_poly_off_the_gate(tmp_path, marked):
    marker = [(RES_DRW, (0.35, -0.3, 0.65, 0.8))] if marked else []
    extraction = drawn_cell(tmp_path, [(ACTIV, (0, 0, 1, 0.5)),
                                       (GATPOLY, (0.43, -0.2, 0.57, 0.7)), *marker])
    assert len(devices(extraction)) == (0 if marked else 1)
    assert extraction.layers["nsd"].is_empty() == marked


# the PDK's mos_exclude markers, each of which leaves no device in the PDK's own extraction

EXCLUSIONS = {"pwell_block": (46, 21), "substrate": (40, 0), "trans": (26, 0), "ind": (27, 0),
              "ind_pin": (27, 2), "emwind": (33, 0), "emwihv": (156, 0), "recog_esd": (99, 30)}
PMOS_WELL = [(PSD, (-0.2, -0.2, 1.2, 0.7)), (NWELL, (-0.5, -0.5, 1.5, 1.0))]


@pytest.mark.parametrize("kind", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("marker", [None, *EXCLUSIONS])
def test_exclusion_marker_takes_the_gate(tmp_path, kind, marker):
    well = PMOS_WELL if kind == "sg13_lv_pmos" else []
    covered = [(EXCLUSIONS[marker], (-0.6, -0.6, 1.6, 1.1))] if marker else []
    extraction = drawn_cell(tmp_path, [(ACTIV, (0, 0, 1, 0.5)),
                                       (GATPOLY, (0.43, -0.2, 0.57, 0.7)), *well, *covered])
    assert [found for _, found, *_ in devices(extraction)] == ([] if marker else [kind])


# GatPoly filler makes a gate only where a contact with Metal1 over it lands on the shape
@pytest.mark.parametrize("layers, count", [
    ((), 0), ((CONT,), 0), ((CONT, METALS["metal1"][0]), 1),
], ids=["bare", "contact", "contact_and_metal1"])
def test_gatpoly_filler_gate_needs_a_contact(tmp_path, layers, count):
    boxes = {CONT: (0.42, 0.72, 0.58, 0.88), METALS["metal1"][0]: (0.4, 0.7, 0.6, 0.9)}
    extraction = drawn_cell(tmp_path, [(ACTIV, (0, 0, 1, 0.5)),
                                       (GATPOLY_FILLER, (0.43, -0.2, 0.57, 0.9)),
                                       *((layer, boxes[layer]) for layer in layers)])
    assert len(devices(extraction)) == count


# the extraction stops at Metal3, so a cell that reaches higher is refused

@pytest.mark.parametrize("name, layer", [
    ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Metal4 filler", (50, 22)), ("Via4", (66, 0)),
    ("Metal5", (67, 0)), ("Metal5 filler", (67, 22)), ("TopVia1", (125, 0)),
    ("TopMetal1", (126, 0)), ("TopMetal1 filler", (126, 22)), ("TopVia2", (133, 0)),
    ("TopMetal2", (134, 0)), ("TopMetal2 filler", (134, 22)),
])
def test_shape_above_metal3_is_refused(tmp_path, name, layer):
    message = f"nokit_cell has shapes on {name} ({layer[0]}/{layer[1]})"
    with pytest.raises(NetlistError, match=re.escape(message)):
        drawn_cell(tmp_path, [(METALS["metal3"][0], (0, 0, 1, 1)), (layer, (0.2, 0.2, 0.8, 0.8))])


def test_metal4_in_a_placed_cell_is_refused(tmp_path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nokit_cell")
    child = layout.create_cell("nokit_child")
    child.shapes(layout.layer(50, 0)).insert(kdb.DBox(0, 0, 1, 1))
    top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(kdb.DVector(2, 0))))
    layout.write(str(tmp_path / "nokit_cell.gds"))
    with pytest.raises(NetlistError, match=re.escape("nokit_cell has shapes on Metal4 (50/0)")):
        extract(read_gds(tmp_path / "nokit_cell.gds"), "nokit_cell")


def test_metal4_pin_is_not_a_conductor(tmp_path):
    # the PDK's LVS leaves pin shapes out of the metals
    extraction = drawn_cell(tmp_path, [(METALS["metal3"][0], (0, 0, 1, 1)),
                                       ((50, 2), (0.2, 0.2, 0.8, 0.8))])
    assert devices(extraction) == []
