import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from apvet import liberty
from apvet.views import datasheet

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "kit_dlhq.sp"
NETLIST = ROOT / "build" / "extracted" / "sg13g2_dlhq_1.spice"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
REFERENCE, PINS = datasheet.REFERENCES["apvet_latchp_1"]

TOLERANCE = 0.20
# below this the kit's rise and fall are too close for a swap to show
SEPARATION = 0.10


def run_deck(folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}, run make kit-check"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"

    run = folder / "kit_check"
    run.mkdir()
    (folder / "extracted").symlink_to(NETLIST.parent)
    spiceinit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    (run / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\n")
    shutil.copy(DECK, run)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=run, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    wanted = ("point_slew", "point_load", "q_held", "gate_q_rise", "d_q_fall", "d_q_rise",
              "q_rise_slew", "q_fall_slew")
    missing = [name for name in wanted if name not in figures]
    assert not missing, f"ngspice gave no {', '.join(missing)}"
    try:
        return {name: float(figures[name]) for name in wanted}
    except ValueError:
        pytest.fail(f"a measurement failed: {figures}")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    simulated = run_deck(tmp_path_factory.mktemp("kit"))
    path = Path(os.environ["PDK_ROOT"]) / KIT_LIB
    cell = datasheet.find_cell(liberty.read(path), REFERENCE)
    side = datasheet.Side(cell, PINS, path)
    # the deck is in seconds and farads, the kit's Liberty in ns and pF
    point = datasheet.Point(slew=simulated["point_slew"] * 1e9,
                            load=simulated["point_load"] * 1e12)
    delays = datasheet.delays(side, point)
    slews = datasheet.transitions(side, point)
    kit = {
        "gate_q_rise": delays["CLK to Q, rise"], "gate_q_fall": delays["CLK to Q, fall"],
        "d_q_fall": delays["D to Q, fall"], "d_q_rise": delays["D to Q, rise"],
        "q_rise_slew": slews["Q rise from CLK"], "q_rise_slew_other": slews["Q fall from CLK"],
        "q_fall_slew": slews["Q fall from D"], "q_fall_slew_other": slews["Q rise from D"],
    }
    times = ("gate_q_rise", "d_q_fall", "d_q_rise", "q_rise_slew", "q_fall_slew")
    simulated.update({name: simulated[name] * 1e9 for name in times})
    return simulated, kit


def test_deck_starts_from_a_held_zero(figures):
    simulated, _ = figures
    assert abs(simulated["q_held"]) < 0.1 * 1.2


@pytest.mark.parametrize("name", ["gate_q_rise", "d_q_fall", "q_rise_slew", "q_fall_slew"])
def test_kit_liberty_agrees_with_simulation(figures, name):
    simulated, kit = figures
    error = simulated[name] / kit[name] - 1
    assert abs(error) <= TOLERANCE, (f"{name}: ngspice {simulated[name]:.4f} ns, kit Liberty "
                                     f"{kit[name]:.4f} ns ({error:+.1%})")


# each figure must lie nearer its own edge of the kit's Liberty than the other edge
@pytest.mark.parametrize("name, own, other", [
    ("q_rise_slew", "q_rise_slew", "q_rise_slew_other"),
    ("q_fall_slew", "q_fall_slew", "q_fall_slew_other"),
    ("d_q_fall", "d_q_fall", "d_q_rise"),
    ("d_q_rise", "d_q_rise", "d_q_fall"),
])
def test_rise_and_fall_not_swapped(figures, name, own, other):
    simulated, kit = figures
    separation = abs(kit[own] - kit[other]) / max(kit[own], kit[other])
    assert separation >= SEPARATION, (f"{own} {kit[own]:.4f} and {other} {kit[other]:.4f} ns "
                                      f"differ by {separation:.1%}, too little to tell a swap")
    assert abs(simulated[name] - kit[own]) < abs(simulated[name] - kit[other]), (
        f"{name}: ngspice {simulated[name]:.4f} ns is nearer the kit's {other} "
        f"{kit[other]:.4f} ns than its {own} {kit[own]:.4f} ns")
