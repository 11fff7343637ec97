import os
import re
from pathlib import Path
from string import Template

import pytest

from apvet import liberty
from apvet.ngspice import KIT, prepare_run_dir, run_deck

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
VDD = 1.2
TOLERANCE = 0.01

LIBERTY = ROOT / "build" / "lib" / "apvet_typ_1p20V_25C.lib"


def printed(log):
    figures = dict(re.findall(r"^([\w()]+) = (\S+)$", log, re.M))
    assert "power" in figures, "ngspice printed no power line"
    return {name: float(value) for name, value in figures.items()}


def operating_point(cell, folder):
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"no {netlist.relative_to(ROOT)}, run make extract"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"

    models = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    deck = Template((CASES / f"leakage_{cell}.sp").read_text())
    (folder / "leakage.sp").write_text(deck.substitute(models=models, netlist=netlist))
    prepare_run_dir(folder)
    return printed(run_deck(folder / "leakage.sp", folder))


def liberty_leakage(cell, when):
    assert LIBERTY.is_file(), f"no {LIBERTY}, run make lib"
    library = liberty.read(LIBERTY)
    assert library.attrs.get("leakage_power_unit") == "1pW"
    group = library.find("cell", cell)
    assert group is not None, f"{LIBERTY} has no cell {cell}"
    values = [float(state.attrs["value"]) for state in group.all("leakage_power")
              if state.attrs.get("when") == when]
    assert len(values) == 1, f"{cell} has {len(values)} leakage values when {when}"
    return values[0] * 1e-12


@pytest.mark.parametrize("cell, when, output, level", [
    ("apvet_latchp_1", "D&!CLK&Q", "v(q)", 1),
    ("apvet_clkgate_1", "EN&CLK&!GCLK", "v(gclk)", 0),
])
def test_state_leakage_matches_an_operating_point(tmp_path, cell, when, output, level):
    figures = operating_point(cell, tmp_path)
    assert abs(figures[output] - level * VDD) < 0.01 * VDD, f"{cell} did not hold {when}"
    expected = liberty_leakage(cell, when)
    error = expected / figures["power"] - 1
    assert abs(error) <= TOLERANCE, (f"{cell} when {when}: Liberty {expected * 1e12:.3f} pW, "
                                     f"ngspice {figures['power'] * 1e12:.3f} pW ({error:+.2%})")


def test_log_without_a_power_line_fails():
    assert printed("power = 1.581858e-10\nv(q) = 1.2\n")["power"] == pytest.approx(158.1858e-12)
    with pytest.raises(AssertionError, match="no power line"):
        printed("Circuit: leakage\nv(q) = 1.200000e+00\nngspice-45 done\n")
