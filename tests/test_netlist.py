import os
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest
from layouts import KIT_CELLS, unreadable_gds

from apvet.netlist import NetlistError, extract, read_gds, read_netlist, schematic_names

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
