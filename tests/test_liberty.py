import os
from pathlib import Path

import pytest

from apvet import liberty
from apvet.liberty import LibertyError, lookup, read, table

CASES = Path(__file__).parent / "cases"
PDK_LIBERTY = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref"
               / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


def latch_arc(timing_type, kind):
    cell = read(CASES / "liberty_latch.lib").find("cell", "case_latch")
    for pin in cell.groups:
        for timing in pin.all("timing"):
            if timing.attrs.get("timing_type") == timing_type:
                return timing.find(kind)
    raise AssertionError(f"no {timing_type} arc in the case")


def test_groups_and_attributes():
    library = read(CASES / "liberty_latch.lib")
    assert library.kind == "library"
    assert library.args == ["case_typ"]
    assert library.attrs["time_unit"] == "1ns"
    assert library.complex["capacitive_load_unit"] == [["1", "pf"]]
    cell = library.find("cell", "case_latch")
    assert [pin.args[0] for pin in cell.all("pin")] == ["Q", "D", "CLK"]
    assert cell.find("latch").args == ["IQ", "IQN"]
    assert cell.find("latch").attrs == {"enable": "CLK", "data_in": "D"}
    assert library.find("cell", "nokit_inv") is None


def test_table_read_back():
    data = table(latch_arc("combinational", "cell_rise"))
    assert data.index_1 == [0.01, 0.1, 0.5]
    assert data.index_2 == [0.001, 0.01, 0.05, 0.1]
    assert data.values == [[0.11, 0.12, 0.13, 0.14],
                           [0.21, 0.22, 0.23, 0.24],
                           [0.31, 0.32, 0.33, 0.34]]


def test_index_taken_from_template():
    data = table(latch_arc("combinational", "cell_fall"))
    assert data.index_2 == [0.001, 0.01, 0.05, 0.1]
    assert data.values[2][3] == 1.34


def test_one_dimensional_table():
    data = table(latch_arc("min_pulse_width", "rise_constraint"))
    assert data.index_2 == []
    assert data.values == [[0.05], [0.08], [0.30]]
    assert lookup(latch_arc("min_pulse_width", "rise_constraint"), 0.3) == pytest.approx(0.19)


def test_bilinear_lookup():
    # x = 0.2 is a quarter of the way from 0.1 to 0.5, y = 0.02 a quarter from 0.01 to 0.05;
    # corners 0.22 0.23 (row 0.1) and 0.32 0.33 (row 0.5) give 0.2225 and 0.3225, then 0.2475
    arc = latch_arc("combinational", "cell_rise")
    assert lookup(arc, 0.2, 0.02) == pytest.approx(0.2475)
    assert lookup(arc, 0.1, 0.05) == pytest.approx(0.23)


@pytest.mark.parametrize("x, y", [(0.5 + 1e-6, 0.05), (0.1, 0.001 - 1e-9), (0.0, 0.05)])
def test_lookup_outside_range_refused(x, y):
    with pytest.raises(LibertyError, match="outside the index range"):
        lookup(latch_arc("combinational", "cell_rise"), x, y)


def test_lookup_needs_both_points():
    with pytest.raises(LibertyError, match="needs both index points"):
        lookup(latch_arc("combinational", "cell_rise"), 0.2)


def test_missing_file():
    with pytest.raises(LibertyError, match="no such Liberty file"):
        read(CASES / "nokit_typ.lib")


@pytest.mark.parametrize("case, message", [
    ("liberty_unbalanced.lib", r"liberty_unbalanced.lib:1: unbalanced braces, library"),
    ("liberty_unterminated_string.lib", r":2: string is not terminated"),
    ("liberty_unterminated_comment.lib", r":3: comment is not terminated"),
    ("liberty_bad_statement.lib", r":3: cannot parse the statement 'voltage_unit'"),
])
def test_malformed_file(case, message):
    with pytest.raises(LibertyError, match=message):
        read(CASES / case)


def test_extra_closing_brace():
    with pytest.raises(LibertyError, match=r"<text>:3: unbalanced braces, '}' closes no group"):
        liberty.parse("library (case_typ) {\n}\n}\n")


def test_table_of_wrong_size():
    arc = read(CASES / "liberty_wrong_size.lib").find("cell").find("pin", "Y").find("timing")
    with pytest.raises(LibertyError, match=r"liberty_wrong_size.lib:8: cell_rise has 5 values, "
                                           r"its index is 2 x 3"):
        table(arc.find("cell_rise"))


def test_pdk_liberty():
    assert PDK_LIBERTY.is_file(), f"no PDK Liberty at {PDK_LIBERTY}"
    library = read(PDK_LIBERTY)
    cell = library.find("cell", "sg13g2_dlhq_1")
    arc = cell.find("pin", "Q").find("timing")
    assert arc.attrs["related_pin"] == "D"
    data = table(arc.find("cell_rise"))
    assert len(data.index_1) == len(data.index_2) == 7
    assert data.values[3][3] == 0.444332
