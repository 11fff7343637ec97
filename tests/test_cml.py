import re
from pathlib import Path

import pytest

from apvet import cml
from apvet.cml import CmlError, Point

CASES = Path(__file__).parent / "cases"


# the hand calculation of doc/cml.rst: 2 x 200 uA x 0.13 um / (115.89 uA/V^2 x 0.33 V x 0.33 V)
def test_pair_hand_point():
    assert cml.square_law_width(200e-6, 0.13e-6, 115.89e-6, 0.33) == pytest.approx(4.1203e-6, rel=1e-4)


def test_load_hand_point():
    assert cml.load_resistance(0.33, 200e-6) == pytest.approx(1650)


# 0.33 V / (0.98 x 180 uA): the least tail of the bias rows, less the 1% that the off half of a
# pair meeting the steer row may keep, on each side
def test_floor_load_hand_point():
    assert cml.floor_load() == pytest.approx(1870.75, rel=1e-5)
    assert cml.floor_load(0.33, 180e-6, 100) == pytest.approx(1833.33, rel=1e-5)


@pytest.mark.parametrize("percent", [50, 49.9, 100.1, float("nan")])
def test_floor_load_refuses_a_pair_that_does_not_switch(percent):
    with pytest.raises(CmlError):
        cml.floor_load(0.33, 180e-6, percent)


# the constants that the sizing shares with the specification's rows
def spec_row(name):
    import tomllib
    config = tomllib.loads((Path(__file__).parent.parent / "signoff" / "apvet.toml").read_text())
    (row,) = [row for row in config["spec"] if row["name"] == name]
    return row


def test_sizing_uses_the_rows_limits():
    assert cml.STEER_PERCENT == spec_row("steer")["min"]
    assert cml.LEAST_TAIL * 1e6 == pytest.approx(spec_row("bias_mirror_min")["min"])
    assert cml.STATED_SWING == spec_row("cmllatch_swing")["min"]
    assert cml.STATED_SWING == spec_row("cmllatch_hold_swing")["min"]


def test_tail_unit_hand_point():
    # 2 x 10 uA x 0.5 um / (172.12 uA/V^2 x 0.16 V x 0.16 V)
    assert cml.square_law_width(10e-6, 0.5e-6, 172.12e-6, 0.16) == pytest.approx(2.2695e-6, rel=1e-4)


@pytest.mark.parametrize("swing", [0, -0.2, float("nan")])
def test_width_refuses_swing(swing):
    with pytest.raises(CmlError, match="voltage"):
        cml.square_law_width(200e-6, 0.13e-6, 127e-6, swing)


@pytest.mark.parametrize("current", [0, -200e-6])
def test_width_refuses_current(current):
    with pytest.raises(CmlError, match="current"):
        cml.square_law_width(current, 0.13e-6, 127e-6, 0.2)


def test_load_refuses_zero_current():
    with pytest.raises(CmlError, match="current"):
        cml.load_resistance(0.33, 0)


def test_fingers():
    assert cml.fingers(11.2175e-6, 1.25e-6) == 9
    assert cml.fingers(11.25e-6, 1.25e-6) == 9
    assert cml.fingers(11.2501e-6, 1.25e-6) == 10
    with pytest.raises(CmlError, match="finger"):
        cml.fingers(11e-6, 0)


def test_units():
    assert cml.units(200e-6) == 20
    assert cml.units(50e-6) == 5
    with pytest.raises(CmlError, match="whole number"):
        cml.units(205e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_least_ucox_either_order(order):
    points = [Point("typ_1p20V_25C", 0.13, 1.25, 146.07, 0.415, 207.2),
              Point("slow_1p08V_125C", 0.13, 1.25, 115.89, 0.401, 142.7),
              Point("slow_1p08V_125C", 0.5, 1.25, 100.0, 0.248, 181.1)][::order]
    assert cml.least_ucox(points, 0.13e-6) == (pytest.approx(115.89e-6), "slow_1p08V_125C")


def test_least_ucox_needs_the_length():
    with pytest.raises(CmlError, match="L = 1 um"):
        cml.least_ucox([Point("typ_1p20V_25C", 0.13, 1.25, 146.07, 0.415, 207.2)], 1e-6)


def test_sizes_from_case():
    found = cml.sizes(CASES / "ucox_two_corners.toml", fingers_path=CASES / "fingers_six.toml")
    assert (found.formula_fingers, found.formula_w) == (4, pytest.approx(4.1203e-6, rel=1e-4))
    assert (found.pair_fingers, found.pair_w) == (6, pytest.approx(7.5e-6))
    assert (found.keeper_fingers, found.clock_fingers) == (12, 12)
    assert found.keeper_w == pytest.approx(15e-6)
    assert found.clock_w == pytest.approx(15e-6)
    assert found.pair_corner == "slow_1p08V_125C"
    assert (found.tail_unit_fingers, found.tail_unit_w) == (2, pytest.approx(2.5e-6))
    assert (found.tail_units, found.bias_units) == (20, 5)
    assert found.load_floor == pytest.approx(1870.75, rel=1e-5)
    text = cml.params(found)
    assert ".param pair_w=7.500u" in text
    assert ".param tail_unit_w=2.500u" in text
    assert ".param vo=0.33" in text
    assert ".param load_l=3.790u" in text


# the body is rounded up to the grid, so its resistance at bcs is never under the floor
def test_load_body_from_the_case_models():
    found = cml.formula_sizes(CASES / "ucox_two_corners.toml", models=RPPD_CASE)
    # (1870.75 - 2 x 50 / 0.5) x 0.53 / 180 = 4.9194 um, up to 4.920 um
    assert found.load_l == pytest.approx(4.92e-6, abs=1e-12)
    assert cml.read_rppd(RPPD_CASE, "bcs").resistance(found.load_l, 0.5e-6) >= found.load_floor
    assert cml.read_rppd(RPPD_CASE, "bcs").resistance(found.load_l - 5e-9, 0.5e-6) \
        < found.load_floor
    assert found.load == pytest.approx(200 * 4.92e-6 / 0.53e-6 + 200)


@pytest.mark.parametrize("case, message", [
    ("ucox_missing.toml", "no uCox file"),
    ("ucox_garbled.toml", "not valid TOML"),
    ("ucox_no_ucox.toml", "point 0 has no ucox_ua_v2"),
    ("ucox_zero.toml", "must be a positive number"),
    ("ucox_mixed_fingers.toml", "fingers of different widths"),
    ("ucox_no_points.toml", "no \\[\\[point\\]\\]"),
])
def test_bad_ucox_file(case, message):
    with pytest.raises(CmlError, match=message):
        cml.sizes(CASES / case)


def test_committed_file_reads():
    assert cml.sizes().pair_w > 0


# the bench's printed figures

def test_parse_figures():
    text = ("ucox_l130_ua_v2     =  1.15887e+02\nvth_l130_v          =  4.01003e-01\n"
            "slope130            =  7.407384e-02 at=  7.670000e-01\n"
            "peak_ucox_l130_ua_v2=  1.42660e+02\n")
    assert cml.parse_figures(text, "case") == {
        130: {"ucox": 115.887, "vth": 0.401003, "peak_ucox": 142.66}}


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 0.05\n", "printed no uCox"),
    ("ucox_l130_ua_v2 = 1.27e+02\npeak_ucox_l130_ua_v2 = 1.4e+02\n", "lacks its uCox"),
    ("ucox_l130_ua_v2 = 1.27e+02\nvth_l130_v = 0.4\n", "lacks its uCox, threshold or peak"),
    ("ucox_l130_ua_v2 = 1.27e+02\nvth_l130_v = nokit\npeak_ucox_l130_ua_v2 = 1.4e+02\n",
     "reads 'nokit'"),
])
def test_parse_figures_refuses(text, message):
    with pytest.raises(CmlError, match=message):
        cml.parse_figures(text, "case")


def test_parse_finger():
    assert cml.parse_finger("finger_um           =  1.25000e+00\n", "case") == 1.25
    with pytest.raises(CmlError, match="no finger width"):
        cml.parse_finger("ucox_l130_ua_v2 = 1.27e+02\n", "case")
    with pytest.raises(CmlError, match="reads 'nokit'"):
        cml.parse_finger("finger_um = nokit\n", "case")


# a second simulation of the committed fit: a current forced into a diode-connected device of
# another width, in a deck of its own, against Vth + sqrt(2 I L / (uCox W)); a uCox off by a
# factor of 2 moves Vgs by about 60 mV, and the two corners' fits differ by 4 mV or more

@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C"])
@pytest.mark.parametrize("length, count", [(0.13e-6, 9), (0.5e-6, 2)])
def test_fit_predicts_a_second_simulation(tmp_path, corner_name, length, count):
    from apvet import ngspice
    corner = ngspice.load_corners()[corner_name]
    point = [p for p in cml.read_ucox() if p.corner == corner_name
             and abs(p.length_um * 1e-6 - length) < 1e-12][0]
    width = count * point.finger_um * 1e-6
    current = 19.5 * width
    predicted = point.vth_v + (2 * current * length / (point.ucox_ua_v2 * 1e-6 * width)) ** 0.5
    deck = tmp_path / "second.sp"
    deck.write_text("\n".join([
        "* forced current into a diode-connected sg13_lv_nmos",
        *corner.model_lines(ngspice.pdk_root()), f".temp {corner.temp:g}",
        f"iforce 0 drain {current:.6e}",
        f"xm drain drain 0 0 sg13_lv_nmos w={point.finger_um:g}u l={length:.4e} m={count}",
        ".control", "op", "print v(drain)", ".endc", ".end", ""]))
    ngspice.prepare_run_dir(tmp_path)
    text = ngspice.run_deck(deck, tmp_path)
    simulated = float(text.split("v(drain) =")[1].split()[0])
    assert simulated == pytest.approx(predicted, abs=0.002)


# rppd from a cut-down copy of the PDK's files: 200 ohm/sq, offsets of 10 nm in the subcircuit
# and 0.02 um in the model, 50 ohm um a head; 1650 ohm at 0.5 um wide takes
# (1650 - 2 x 50 / 0.5) x 0.53 / 200 = 3.8425 um

RPPD_CASE = Path(__file__).parent / "cases" / "rppd_models"


def test_rppd_hand_point():
    rppd = cml.read_rppd(RPPD_CASE)
    assert rppd == cml.Rppd(200.0, pytest.approx(3e-8), pytest.approx(5e-5))
    assert rppd.length(1650, 0.5e-6) == pytest.approx(3.8425e-6, rel=1e-9)
    assert rppd.resistance(3.8425e-6, 0.5e-6) == pytest.approx(1650)


def rppd_copy(tmp_path, name, old, new):
    for source in RPPD_CASE.iterdir():
        text = source.read_text()
        if source.name == name:
            assert old in text
            text = text.replace(old, new)
        (tmp_path / source.name).write_text(text)
    return tmp_path


@pytest.mark.parametrize("name, old, new, message", [
    ("cornerRES.lib", ".param rsh_rppd  = 200.0", "", "res_typ sets no rsh_rppd"),
    ("cornerRES.lib", ".LIB res_typ", ".LIB res_nokit", "no section res_typ"),
    ("resistors_mod.lib", "+weff=w+0.01e-6", "+weff=w*1.01", "not w\\+offset"),
    ("resistors_mod.lib", "+xw=0.02", "", "no xw"),
    ("resistors_mod.lib", "+rzspec=50e-6", "+rzspec=fifty", "not a number"),
    ("resistors_mod.lib", ".subckt rppd", ".subckt rnokit", "no subcircuit rppd"),
])
def test_rppd_refuses_garbled_models(tmp_path, name, old, new, message):
    with pytest.raises(cml.CmlError, match=message):
        cml.read_rppd(rppd_copy(tmp_path, name, old, new))


def test_rppd_refuses_missing_models(tmp_path):
    with pytest.raises(cml.CmlError, match="no .*cornerRES.lib"):
        cml.read_rppd(tmp_path)


def test_rppd_refuses_a_resistance_below_its_ends():
    rppd = cml.read_rppd(RPPD_CASE)
    with pytest.raises(cml.CmlError, match="below the two ends"):
        rppd.length(200, 0.5e-6)
    rppd.length(201, 0.5e-6)


# a second simulation of the drawn load in the PDK's own rppd model, at the typical spread;
# 0.5% catches the width offset counted once instead of twice (1%)

def simulated_load(run_dir, corner):
    from apvet import ngspice
    found = cml.sizes()
    deck = run_dir / "load.sp"
    deck.write_text("\n".join([
        "* the drawn rppd load",
        *corner.model_lines(ngspice.pdk_root()), f".temp {corner.temp:g}",
        "vforce top 0 0.1",
        f"xload top 0 0 rppd w={found.load_w:.4e} l={found.load_l:.4e} b=0 m=1",
        ".control", "op", "print -0.1/i(vforce)", ".endc", ".end", ""]))
    ngspice.prepare_run_dir(run_dir)
    text = ngspice.run_deck(deck, run_dir)
    return float(re.search(r"= *([\d.e+-]+)", text.split("-0.1/i(vforce)")[-1]).group(1))


def test_load_simulates_its_resistance(tmp_path):
    from apvet import ngspice
    corner = ngspice.load_corners()["typ_1p20V_25C"]
    assert simulated_load(tmp_path, corner) == pytest.approx(cml.sizes().load, rel=0.005)


# at bcs the drawn body is never under the floor, and the grid adds less than 0.5%
def test_load_simulates_its_floor_at_bcs(tmp_path):
    from apvet import ngspice
    floor = cml.sizes().load_floor
    corner = ngspice.Corner("typ_bcs", "tt", 1.2, 25, res="bcs")
    assert floor <= simulated_load(tmp_path, corner) <= floor * 1.005


# the finger search

def recorded(values):
    calls = []

    def steer(count):
        calls.append(count)
        return values[count]
    return steer, calls


def test_search_stops_at_the_first_count_that_steers():
    steer, calls = recorded({4: 97.0, 5: 98.999, 6: 99.0, 7: 99.5})
    assert cml.least_fingers(4, steer) == (6, [(4, 97.0), (5, 98.999), (6, 99.0)])
    assert calls == [4, 5, 6]


def test_search_refuses_a_count_just_under():
    steer, calls = recorded({4: 98.9999, 5: 99.0001})
    assert cml.least_fingers(4, steer)[0] == 5


@pytest.mark.parametrize("values", [{4: 98.5, 5: 97.0}, {4: 97.0, 5: 98.5}])
def test_search_fails_within_its_count(values):
    steer, calls = recorded(values)
    with pytest.raises(CmlError, match=r"no pair of 4 to 5 fingers .*\(best 98.50%\)"):
        cml.least_fingers(4, steer, limit=2)
    assert calls == [4, 5]


@pytest.mark.parametrize("limit", [0, -1, 2.5, True])
def test_search_needs_a_count(limit):
    with pytest.raises(CmlError, match="a search of"):
        cml.least_fingers(4, lambda count: 100.0, limit=limit)


def test_parse_steer():
    assert cml.parse_steer("steer_pct           =  9.903704e+01\n", "case") == 99.03704


@pytest.mark.parametrize("text, message", [
    ("tail_ua = 1.95e+02\n", "printed no steer_pct"),
    ("steer_pct = nokit\n", "reads 'nokit'"),
    ("steer_pct = 1.5e+02\n", "not a share"),
    ("steer_pct = nan\n", "not a share"),
])
def test_parse_steer_refuses(text, message):
    with pytest.raises(CmlError, match=message):
        cml.parse_steer(text, "case")


def one_corner():
    from apvet import ngspice
    return {"slow_1p08V_125C": ngspice.load_corners()["slow_1p08V_125C"]}


def test_search_on_a_bench_without_its_figure_fails(tmp_path):
    bench = tmp_path / "steer.sp"
    text = cml.STEER_BENCH.read_text()
    cut, count = re.subn(r"^\.meas dc steer_pct .*\n", "", text, flags=re.M)
    assert count == 1
    bench.write_text(cut)
    with pytest.raises(CmlError, match="printed no steer_pct"):
        cml.search_fingers(tmp_path / "run", one_corner(), bench=bench)


def test_search_without_the_bias_netlist_fails(tmp_path):
    with pytest.raises(CmlError, match="run make extract"):
        cml.search_fingers(tmp_path / "run", one_corner(), bias=tmp_path / "none.spice")


def test_search_needs_one_slow_corner(tmp_path):
    from apvet import ngspice
    corners = {"typ_1p20V_25C": ngspice.load_corners()["typ_1p20V_25C"]}
    with pytest.raises(CmlError, match="0 slow corners"):
        cml.search_fingers(tmp_path / "run", corners)


def test_fingers_file_round_trip():
    search = cml.read_fingers(CASES / "fingers_six.toml")
    assert (search.formula_fingers, search.pair_fingers, search.corner) == \
        (4, 6, "slow_1p08V_125C")
    again = cml.fingers_text(search)
    assert cml.tomllib.loads(again)["pair_fingers"] == 6


def fingers_copy(tmp_path, old, new):
    text = (CASES / "fingers_six.toml").read_text()
    assert old in text
    path = tmp_path / "fingers.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("pair_fingers = 6", "pair_fingers = 3", "below the formula"),
    ("pair_fingers = 6", "pair_fingers = 5", "do not run from 4 to 5"),
    ("pair_fingers = 6", "pair_fingers = six", "not valid TOML"),
    ("pair_fingers = 6", "", "no pair_fingers"),
    ("swing_v = 0.33", "swing_v = 0", "must be a positive number"),
    ('"slow_1p08V_125C" = 99.0', '"slow_1p08V_125C" = 98.99', "not the first count"),
    ('"slow_1p08V_125C" = 98.999', '"slow_1p08V_125C" = 99.0', "not the first count"),
    ('"slow_1p08V_125C" = 97.5', '"typ_bcs" = 97.5', "no percentage at slow"),
    ('"typ_1p20V_25C" = 98.7', '"typ_1p20V_25C" = "nokit"', "not a count and its"),
])
def test_fingers_file_refused(tmp_path, old, new, message):
    with pytest.raises(CmlError, match=message):
        cml.read_fingers(fingers_copy(tmp_path, old, new))


def test_missing_fingers_file(tmp_path):
    with pytest.raises(CmlError, match="no finger search file"):
        cml.sizes(fingers_path=tmp_path / "none.toml")


# a search made for another load or swing is stale, and the sizes refuse it
def test_stale_fingers_file(tmp_path):
    with pytest.raises(CmlError, match="run make cml"):
        cml.sizes(fingers_path=fingers_copy(tmp_path, "load_l_um = 3.790", "load_l_um = 3.785"))


# every command writes into a folder whose parents do not exist yet, with the work stubbed

def test_ucox_creates_its_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(cml, "measure", lambda run_dir: "# stub\n")
    out = tmp_path / "a" / "b" / "ucox.toml"
    assert cml.main(["ucox", "--out", str(out), "--run-dir", str(tmp_path / "run")]) == 0
    assert out.read_text() == "# stub\n"


def test_fingers_creates_its_folder(tmp_path, monkeypatch):
    search = cml.read_fingers(CASES / "fingers_six.toml")
    monkeypatch.setattr(cml, "search_fingers", lambda run_dir: search)
    out = tmp_path / "a" / "b" / "fingers.toml"
    assert cml.main(["fingers", "--out", str(out)]) == 0
    assert cml.read_fingers(out) == search


def test_params_creates_its_folder(tmp_path):
    out = tmp_path / "a" / "b" / "cml_sizes.sp"
    assert cml.main(["params", "--out", str(out)]) == 0
    assert ".param pair_fingers=" in out.read_text()


def test_command_fails_on_a_stale_search(tmp_path, capsys):
    stale = fingers_copy(tmp_path, "load_l_um = 3.790", "load_l_um = 3.785")
    assert cml.main(["params", "--out", str(tmp_path / "p.sp"), "--fingers", str(stale)]) == 1
    assert "run make cml" in capsys.readouterr().err
