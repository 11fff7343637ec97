import math
import re
import tomllib
from pathlib import Path

import pytest

from apvet import cml, ngspice
from apvet.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "cmllatch.sp"
DIVIDER = ROOT / "benches" / "cmllatch_divider.sp"
CELLS = ("apvet_cmlbias", "apvet_cmllatch")
CORNER = "typ_1p20V_25C"
EXTRA_C = 100e-15
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def cells(names):
    # the kit's sg13_lv_nmos is a subcircuit, so the CDL's M devices become X instances
    texts = [(ROOT / "cells" / name / f"{name}.cdl").read_text() for name in names]
    return "\n".join(re.sub(r"^M", "XM", text, flags=re.M) for text in texts)


def control_step(label, deck=DIVIDER):
    text = deck.read_text()
    start = text.index(f"\n{label}") + 1
    end = text.find("\n\n", start)
    return text[start:end if end > 0 else text.index(".endc", start)] + "\n"


def with_netlist(extra=""):
    netlist, control = DECK.read_text().split(".control\n")
    return netlist + extra + ".control\n" + control


def simulate(run_dir, body, names=CELLS, corner=None, netlists=None):
    corner = corner or ngspice.load_corners()[CORNER]
    title, rest = body.split("\n", 1)
    deck = Path(run_dir) / "bench.sp"
    deck.write_text("\n".join([title, *corner.model_lines(ngspice.pdk_root()), f".temp {corner.temp:g}",
                               f".param vdd={corner.vdd:g}", netlists or cells(names),
                               rest.replace("$ROOT", str(ROOT))]))
    ngspice.prepare_run_dir(run_dir)
    text = ngspice.run_deck(deck, run_dir)
    return {name: float(value) for name, value in FIGURE.findall(text)}


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("plain"), with_netlist())


@pytest.fixture(scope="module")
def loaded(tmp_path_factory):
    extra = f"cextraq q 0 {EXTRA_C:g}\ncextraqb qb 0 {EXTRA_C:g}\n"
    return simulate(tmp_path_factory.mktemp("loaded"), with_netlist(extra))


# hand calculation: the outputs are RC nodes switched by a current step, so 100 fF more on Q and
# QB delays the zero crossing of Q - QB by ln 2 x RL x 100 fF (114 ps). A delay taken at another
# crossing level or off by a factor of 2 misses the band.
@pytest.mark.parametrize("name", ["clk_q_ps", "d_q_ps"])
def test_delay_grows_with_the_load(plain, loaded, name):
    predicted = math.log(2) * cml.sizes().load * EXTRA_C * 1e12
    assert loaded[name] - plain[name] == pytest.approx(predicted, rel=0.2)


# from the CLK edge that closes the latch, the delay would read two phases longer
def test_clock_delay_starts_at_the_opening_edge(plain):
    phase_ps = float(re.search(r"phase=([\d.]+)n", DECK.read_text()).group(1)) * 1e3
    assert 0 < plain["clk_q_ps"] < phase_ps


# the off half of the pair keeps a few percent of the tail at the stated swing, so the swings
# sit a few percent under RL x I and never above it
@pytest.mark.parametrize("name", ["swing_v", "hold_swing_v"])
def test_swing_is_the_load_times_the_current(plain, name):
    expected = cml.sizes().load * plain["tail_ua"] * 1e-6
    assert 0.92 * expected < plain[name] <= expected


def test_missing_latch_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, with_netlist(), names=["apvet_cmlbias"])
    log = (tmp_path / "bench.out").read_text()
    assert "unknown subckt" in log
    assert not {"swing_v", "tail_ua", "clk_q_ps"} & set(dict(FIGURE.findall(log)))


def test_search_that_does_not_bracket_fails(tmp_path):
    netlist = DIVIDER.read_text().split(".control\n")[0]
    step = control_step("* toggle rate")
    search, count = re.subn(r"set high_ghz = [\d.]+", "set high_ghz = 1.5", step)
    assert count == 1
    with pytest.raises(SimulationError, match="upper bound"):
        simulate(tmp_path, netlist + ".control\n" + search + ".endc\n.end\n")
    assert "toggle_ghz =" not in (tmp_path / "bench.out").read_text()


# the worst of two is taken with (a + b)/2 -+ |a - b|/2, read here from the decks themselves
WORST = [
    (DECK, "swing_v", ("swing_q", "swing_qb"), min),
    (DECK, "hold_swing_v", ("hold_q", "hold_qb"), min),
    (DECK, "hold_margin_ua", ("$flip_one", "flip_zero"), min),
    (DECK, "clk_q_ps", ("clk_q_rise", "clk_q_fall"), max),
    (DECK, "d_q_ps", ("d_q_rise", "d_q_fall"), max),
]


@pytest.mark.parametrize("deck, figure, names, pick", WORST)
@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_of_two_either_order(deck, figure, names, pick, values):
    expression = re.search(rf"^let {figure} = (.*)$", deck.read_text(), re.M).group(1)
    scale = re.match(r"(1e\d+)\*", expression)
    for name, value in zip(names, values):
        expression, count = re.subn(rf"(?<![\w$]){re.escape(name)}(?!\w)", repr(value),
                                    expression)
        assert count == 2, f"{name} in {expression}"
    result = eval(expression, {"abs": abs})
    assert result == pytest.approx(pick(values) * (float(scale.group(1)) if scale else 1))


def test_hold_sweep_that_never_flips_fails(tmp_path):
    body = with_netlist()
    short, count = re.subn(r"dc ipullq -200u 250u", "dc ipullq -200u 20u", body)
    assert count == 1
    with pytest.raises(SimulationError):
        simulate(tmp_path, short)
    assert "hold_margin_ua =" not in (tmp_path / "bench.out").read_text()


def test_divider_on_one_clock_phase_does_not_divide(tmp_path):
    # both latches transparent together make a ring, not a divider
    netlist, control = DIVIDER.read_text().split(".control\n")
    wrong, count = re.subn(r"^(xslave masterq masterqb) divclkb divclk", r"\1 divclk divclkb",
                           netlist, flags=re.M)
    assert count == 1
    step = control[:control.index("* toggle rate")]
    figures = simulate(tmp_path, wrong + ".control\n" + step + ".endc\n.end\n")
    assert figures["divide_50mhz"] == 0


# rppd at its low spread (bcs) gives the least swing, a spread that the locked corners leave
# out; the extracted latch is held there to the rows and to the levels that logic is run with

def spec_minimum(name):
    config = tomllib.loads((ROOT / "signoff" / "apvet.toml").read_text())
    (row,) = [row for row in config["spec"] if row["name"] == name]
    return row["min"]


def configured_levels():
    config = tomllib.loads((ROOT / "signoff" / "apvet.toml").read_text())
    (cell,) = [cell for cell in config["cell"] if cell["name"] == "apvet_cmllatch"]
    def below_vdd(text):
        match = re.fullmatch(r"vdd - ([\d.]+)", text)
        assert match, text
        return float(match.group(1))
    return {pin: [below_vdd(level) for level in cell["levels"][pin]] for pin in ("Q", "QB")}


def test_low_resistance_spread_keeps_the_rows(tmp_path):
    netlists = [ROOT / "build" / "extracted" / f"{name}.spice" for name in CELLS]
    for path in netlists:
        assert path.is_file(), f"no {path}; run make extract"
    corner = ngspice.Corner("slow_bcs", "ss", 1.08, 125, res="bcs", cap="wcs", hbt="wcs")
    figures = simulate(tmp_path, with_netlist(), corner=corner,
                       netlists="\n".join(path.read_text() for path in netlists))
    assert figures["swing_v"] >= spec_minimum("cmllatch_swing")
    assert figures["hold_swing_v"] >= spec_minimum("cmllatch_hold_swing")
    assert figures["hold_margin_ua"] >= spec_minimum("cmllatch_hold_margin")
    levels = configured_levels()
    for one, zero in (("hold_q_one", "hold_qb_one"), ("hold_qb_zero", "hold_q_zero")):
        assert corner.vdd - figures[one] <= levels["Q"][1]
        assert corner.vdd - figures[zero] >= levels["Q"][0]
