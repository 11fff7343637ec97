from pathlib import Path

import pytest

from apvet import liberty
from apvet.skew import LIMIT, SkewError, main, skew

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def cases():
    return liberty.read(CASES / "skew_mux.lib")


def test_inside_the_limit(cases):
    worst, _, _ = skew(cases, "case_inside", "X", "A0", "A1")
    assert worst == pytest.approx(0.049) and worst <= LIMIT


@pytest.mark.parametrize("inputs", [("A0", "A1"), ("A1", "A0")])
def test_just_past_the_limit_in_either_order(cases, inputs):
    worst, _, _ = skew(cases, "case_past", "X", *inputs)
    assert worst == pytest.approx(0.051) and worst > LIMIT


def test_a_fall_mismatch_counts_as_well(cases):
    worst, _, _ = skew(cases, "case_past_fall", "X", "A0", "A1")
    assert worst == pytest.approx(0.0061 / 0.120) and worst > LIMIT


def test_a_missing_table_fails(cases):
    with pytest.raises(SkewError, match="no cell_fall"):
        skew(cases, "case_no_fall", "X", "A0", "A1")


def test_an_arc_that_only_has_a_when_is_not_taken(cases):
    with pytest.raises(SkewError, match="0 arcs from S"):
        skew(cases, "case_inside", "X", "A0", "S")


def test_a_missing_cell_fails(cases):
    with pytest.raises(SkewError, match="no cell nokit_mux2_1"):
        skew(cases, "nokit_mux2_1", "X", "A0", "A1")


def test_a_garbled_liberty_fails():
    assert main([str(CASES / "liberty_unbalanced.lib"), "case_inside", "X", "A0", "A1"]) == 1


def test_the_clock_mux_is_balanced_at_the_typical_corner():
    library = liberty.read(ROOT / "lib" / "apvet_typ_1p20V_25C.lib")
    worst, _, _ = skew(library, "apvet_clkmux2_1", "X", "A0", "A1")
    assert worst <= LIMIT


# a known miss: A1's pin and gate pad lie beside mux_n's wiring (0.22 fF in the extraction,
# against under 0.01 fF for A0), and the devices alone part the two paths by up to 2.8%, so
# with the sharpest edges they part by 5.4% (typical)
@pytest.mark.xfail(strict=True, reason="A0 and A1 differ by 5.4% at 0.01 ns and 1 fF")
def test_the_clock_mux_is_balanced_at_the_fastest_point():
    library = liberty.read(ROOT / "lib" / "apvet_typ_1p20V_25C.lib")
    worst, _, _ = skew(library, "apvet_clkmux2_1", "X", "A0", "A1", (0.01, 0.001))
    assert worst <= LIMIT
