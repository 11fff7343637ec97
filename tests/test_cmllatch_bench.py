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
@pytest.mark.parametrize("name", [
    "swing_v",
    pytest.param("hold_swing_v", marks=pytest.mark.xfail(
        strict=True, reason="at 0.33 V inputs the off device keeps almost nothing, and in hold "
        "the tail draws 214.5 uA against the 210.6 uA of tail_ua, taken while tracking, so the "
        "hold swing of 0.439 V is 1% over RL x tail_ua")),
])
def test_swing_is_the_load_times_the_current(plain, name):
    expected = cml.sizes().load * plain["tail_ua"] * 1e-6
    assert 0.92 * expected < plain[name] <= expected


# the same in hold, against the current that the latch draws while it holds
def test_hold_swing_is_the_load_times_the_hold_current(plain):
    expected = cml.sizes().load * plain["hold_tail_ua"] * 1e-6
    assert 0.92 * expected < plain["hold_swing_v"] <= expected


def test_missing_latch_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, with_netlist(), names=["apvet_cmlbias"])
    log = (tmp_path / "bench.out").read_text()
    assert "unknown subckt" in log
    assert not {"swing_v", "tail_ua", "clk_q_ps"} & set(dict(FIGURE.findall(log)))


def search_from(label="* toggle rates", trials=None):
    text = DIVIDER.read_text()
    search = text[text.index(f"\n{label}") + 1:text.index(".endc")]
    if trials:
        search, count = re.subn(r"^foreach trial [\d ]+$", f"foreach trial {trials}", search,
                                flags=re.M)
        assert count == 1
    return search


# the bounds and nothing more, so the usable search, still open, ends without a figure too
def test_search_that_does_not_bracket_fails(tmp_path):
    netlist = DIVIDER.read_text().split(".control\n")[0]
    search, count = re.subn(r"set high_ghz = [\d.]+", "set high_ghz = 1.5",
                            search_from(trials="1 2"))
    assert count == 1
    with pytest.raises(SimulationError, match="upper bound"):
        simulate(tmp_path, netlist + ".control\n" + search + ".endc\n.end\n")
    assert not re.search(r"^\w*toggle_ghz =", (tmp_path / "bench.out").read_text(), re.M)


# the worst of two is taken with (a + b)/2 -+ |a - b|/2, read here from the decks themselves
WORST = [
    (DECK, "swing_v", ("swing_q", "swing_qb"), min),
    (DECK, "hold_swing_v", ("hold_q", "hold_qb"), min),
    (DECK, "hold_margin_ua", ("$flip_one", "flip_zero"), min),
    (DECK, "hold_tail_ua", ("$hold_tail_one", "hold_tail_zero"), min),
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


def test_divider_without_the_latch_fails(tmp_path):
    with pytest.raises(SimulationError):
        simulate(tmp_path, DIVIDER.read_text(), names=["apvet_cmlbias"])
    log = (tmp_path / "bench.out").read_text()
    assert "unknown subckt" in log
    figures = set(dict(FIGURE.findall(log)))
    assert not {"divide_50mhz", "toggle_ghz", "usable_toggle_ghz"} & figures


# the toggle searches and their criteria on stand-ins, ideal sources in place of the first
# slave's Q and QB, so a whole search takes well under a second

def stated_swing():
    assert re.search(r"^\.param swing=\{vo\}$", DIVIDER.read_text(), re.M)
    return cml.sizes().swing


def run_stand_in(run_dir, sources, control):
    vdd = ngspice.load_corners()[CORNER].vdd
    deck = Path(run_dir) / "bench.sp"
    deck.write_text("\n".join([
        "* divider stand-in", f".param vdd={vdd:g} swing={stated_swing():g}",
        ".param div_period=1n div_edge=100p", "vhigh high 0 {vdd}", "vlow low 0 {vdd-swing}",
        sources, ".control", control, ".endc", ".end", ""]))
    ngspice.prepare_run_dir(run_dir)
    text = ngspice.run_deck(deck, run_dir)
    return {name: float(value) for name, value in FIGURE.findall(text)}


# Q and QB swing vo at the planted usable rate, 50 mV less for every GHz above it, and stop at
# the planted toggle rate
def planted(usable, toggle):
    return "\n".join([
        f".param level={{(swing + 0.05*({usable} - 1e-9/div_period))"
        f"*max(0, min(1, (div_period - 1e-9/{toggle})*1e15))}}",
        "vq slaveq 0 pulse({vdd} {vdd-level} 0 {div_edge} {div_edge} {div_period-div_edge}"
        " {2*div_period})",
        "vqb slaveqb 0 pulse({vdd-level} {vdd} 0 {div_edge} {div_edge} {div_period-div_edge}"
        " {2*div_period})"])


def trials_run(run_dir):
    return len(re.findall(r"^trial \d+ at", (Path(run_dir) / "bench.out").read_text(), re.M))


@pytest.mark.parametrize("usable, toggle, figures, trials", [
    (1.3, 2.3, (1.25, 2.25), 10),
    # split by the first trial after the bounds, the longest search
    (0.9, 4.2, (0.875, 4.125), 11),
    # vo held up to the toggle rate, so the brackets stay one
    (3.1, 2.3, (2.25, 2.25), 7),
])
def test_search_finds_the_planted_rates(tmp_path, usable, toggle, figures, trials):
    found = run_stand_in(tmp_path, planted(usable, toggle), search_from())
    assert (found["usable_toggle_ghz"], found["toggle_ghz"]) == figures
    assert trials_run(tmp_path) == trials


def test_usable_search_that_does_not_bracket_fails(tmp_path):
    with pytest.raises(SimulationError, match="usable_toggle_ghz: .* lower bound"):
        run_stand_in(tmp_path, planted(0.3, 2.3), search_from())
    figures = dict(FIGURE.findall((tmp_path / "bench.out").read_text()))
    assert "usable_toggle_ghz" not in figures
    assert float(figures["toggle_ghz"]) == 2.25


def test_search_still_usable_at_the_upper_bound_fails(tmp_path):
    with pytest.raises(SimulationError, match="toggle_ghz: .* upper bound"):
        run_stand_in(tmp_path, planted(4.6, 4.7), search_from())
    log = (tmp_path / "bench.out").read_text()
    assert "Error: usable_toggle_ghz: the outputs still swing vo at the upper bound" in log
    assert not {"toggle_ghz", "usable_toggle_ghz"} & set(dict(FIGURE.findall(log)))
    assert trials_run(tmp_path) == 2


# this plant needs eleven trials, and the usable bracket is the one left open after ten
def test_search_cut_short_prints_no_figure(tmp_path):
    with pytest.raises(SimulationError, match="usable_toggle_ghz: the search ends between"):
        run_stand_in(tmp_path, planted(0.9, 4.2), search_from(trials="1 2 3 4 5 6 7 8 9 10"))
    figures = dict(FIGURE.findall((tmp_path / "bench.out").read_text()))
    assert "usable_toggle_ghz" not in figures
    assert float(figures["toggle_ghz"]) == 4.125


# hand-made outputs at 1 GHz. Each half clock period holds one level, and the ramps between,
# a tenth of a period long, are centred on the period edges, so every output period of the
# window keeps its own swing. The eight output periods ahead of the window swing 0.4 V.
def handmade(q_swings, qb_swings, in_phase=False, clock_periods=32):
    vdd = ngspice.load_corners()[CORNER].vdd
    period = 1e-9
    q_swings = [0.4] * 8 + list(q_swings)
    qb_swings = [0.4] * 8 + list(qb_swings)
    def pwl(levels):
        points = []
        for index, level in enumerate(levels):
            points += [(index + 0.05 if index else 0, level), (index + 0.95, level)]
        return " ".join(f"{time * period:.6g} {level:.6g}" for time, level in points)
    q = [vdd - q_swings[index // 2] if index % 2 == 0 else vdd for index in range(32)]
    qb = q if in_phase else [vdd if index % 2 == 0 else vdd - qb_swings[index // 2]
                             for index in range(32)]
    sources = f"vq slaveq 0 pwl({pwl(q)})\nvqb slaveqb 0 pwl({pwl(qb)})"
    blocks = control_step("  * half-rate part") + control_step("  * least swing")
    control = (f"set ghz = 1\nset settled = {16 * period:g}\nforeach trial 3\n"
               f"  tran {period / 32:g} {clock_periods * period:g} {16 * period:g} "
               f"{period / 32:g}\n{blocks}  print divides usable least\nend\n")
    return sources, control


@pytest.mark.parametrize("q_swings, qb_swings, usable", [
    ([0.001] * 8, [0.001] * 8, 1),
    ([-0.001] * 8, [-0.001] * 8, 0),
    ([0.02] * 8, [-0.001] + [0.02] * 7, 0),
    ([0.02] * 7 + [-0.001], [0.02] * 8, 0),
    ([-0.001] + [0.02] * 7, [0.02] * 8, 0),
    ([0.02] * 8, [0.02] * 7 + [-0.001], 0),
], ids=["over", "under", "qb_first", "q_last", "q_first", "qb_last"])
def test_usable_needs_vo_on_both_outputs_in_every_period(tmp_path, q_swings, qb_swings, usable):
    vo = stated_swing()
    sources, control = handmade([vo + delta for delta in q_swings],
                                [vo + delta for delta in qb_swings])
    figures = run_stand_in(tmp_path, sources, control)
    assert figures["divides"] == 1
    assert figures["usable"] == usable
    assert figures["least"] == pytest.approx(vo + min(q_swings + qb_swings), abs=1e-6)


def test_usable_needs_the_divider_to_divide(tmp_path):
    vo = stated_swing()
    sources, control = handmade([vo + 0.02] * 8, [vo + 0.02] * 8, in_phase=True)
    figures = run_stand_in(tmp_path, sources, control)
    assert figures["least"] > vo
    assert (figures["divides"], figures["usable"]) == (0, 0)


@pytest.mark.parametrize("garble", ["short_window", "no_qb"])
def test_garbled_outputs_fail(tmp_path, garble):
    vo = stated_swing()
    sources, control = handmade([vo + 0.02] * 8, [vo + 0.02] * 8,
                                clock_periods=24 if garble == "short_window" else 32)
    if garble == "no_qb":
        sources = sources.split("\n")[0]
    with pytest.raises(SimulationError):
        run_stand_in(tmp_path, sources, control)
    log = (tmp_path / "bench.out").read_text()
    assert "of 513 samples" in log
    assert not {"divides", "usable", "least"} & set(dict(FIGURE.findall(log)))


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
