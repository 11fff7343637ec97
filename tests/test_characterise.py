from pathlib import Path

import numpy
import pytest

from apvet import characterise, liberty, measure, ngspice
from apvet.characterise import (Arc, CharacteriseError, Characterisation, ClockGate, Combinational,
                                Latch, Search, Stimulus, bisect, check_index, worst, worst_tables)
from apvet.measure import MeasureError
from apvet.ngspice import Bench, SimulationError, check_log, read_wrdata, subckt_ports

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted"
KIT_NETLIST = EXTRACTED / "sg13g2_dlhq_1.spice"
TYP = ngspice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
KIT_LIBERTY = (ngspice.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
               / "sg13g2_stdcell_typ_1p20V_25C.lib")


class EchoBench:
    """Hands each run back as its own waveform, so a search can be judged without ngspice."""

    def __init__(self):
        self.batches = 0
        self.runs = 0

    def simulate(self, runs):
        self.batches += 1
        self.runs += len(runs)
        return list(runs)


def threshold_search(name, threshold, low=-100e-12, high=100e-12):
    return Search(name, lambda value: value, lambda wave, value: value >= threshold, low, high)


# bisection

def test_bisect_finds_the_smallest_passing_value():
    found = bisect(EchoBench(), [threshold_search("a", 37.3e-12)])
    assert 37.3e-12 <= found["a"] <= 37.3e-12 + characterise.SEARCH_RESOLUTION


def test_bisect_refuses_a_bracket_one_step_too_wide():
    steps = 4
    fits = characterise.SEARCH_RESOLUTION * 2 ** steps
    bisect(EchoBench(), [threshold_search("a", 3e-12, 0.0, fits)], steps=steps)
    with pytest.raises(CharacteriseError, match="would not converge"):
        bisect(EchoBench(), [threshold_search("a", 3e-12, 0.0, fits + 1e-15)], steps=steps)


def test_bisect_widens_past_a_passing_low_end():
    found = bisect(EchoBench(), [threshold_search("a", -400e-12)], widenings=1)
    assert found["a"] == pytest.approx(-400e-12, abs=1.01e-12)


def test_bisect_fails_one_widening_short():
    with pytest.raises(CharacteriseError, match="after 0 widenings"):
        bisect(EchoBench(), [threshold_search("a", -400e-12)], widenings=0)


def test_bisect_widens_past_a_failing_high_end():
    found = bisect(EchoBench(), [threshold_search("a", 290e-12)], widenings=1)
    assert found["a"] == pytest.approx(290e-12, abs=1.01e-12)
    with pytest.raises(CharacteriseError, match="widenings"):
        bisect(EchoBench(), [threshold_search("a", 510e-12)], widenings=1)


def test_bisect_refuses_a_bracket_that_passes_low_and_fails_high():
    search = Search("a", lambda value: value, lambda wave, value: value < 0, -100e-12, 100e-12)
    with pytest.raises(CharacteriseError, match="passes at its low end and fails"):
        bisect(EchoBench(), [search])


def test_seed_of_the_second_point_centres_on_the_first():
    low, high = characterise.seed_grid((0.01, 0.1, 0.3), {(0, 0): 100e-12}, 0, 1)
    assert (low, high) == pytest.approx((84e-12, 116e-12))


def test_seed_along_an_edge_extrapolates_the_two_before():
    # 130 ps plus 30 ps * 0.2 / 0.09, and a quarter of that step to either side
    table = {(0, 0): 100e-12, (1, 0): 130e-12}
    low, high = characterise.seed_grid((0.01, 0.1, 0.3), table, 2, 0)
    step = 30e-12 * 0.2 / 0.09
    assert (low, high) == pytest.approx((130e-12 + 0.75 * step, 130e-12 + 1.25 * step))


def test_seed_inside_the_grid_carries_the_row_above():
    table = {(0, 0): 100e-12, (0, 1): 180e-12, (1, 0): 140e-12}
    low, high = characterise.seed_grid((0.01, 0.1, 0.3), table, 1, 1)
    assert (low, high) == pytest.approx((200e-12, 240e-12))


def test_bisect_closes_with_exactly_enough_steps():
    bench = EchoBench()
    found = bisect(bench, [threshold_search("a", 10.5e-12, 0.0, 64e-12)], steps=6,
                   resolution=1e-12)
    assert 10.5e-12 <= found["a"] <= 11.5e-12
    assert bench.batches == 1 + 6


def test_bisect_steps_searches_together():
    bench = EchoBench()
    found = bisect(bench, [threshold_search("a", 5e-12), threshold_search("b", -60e-12)])
    assert found["a"] == pytest.approx(5e-12, abs=1e-12)
    assert found["b"] == pytest.approx(-60e-12, abs=1e-12)
    assert bench.batches <= 1 + characterise.SEARCH_STEPS


# index limits

def test_index_at_its_limit_is_taken():
    assert check_index("slew", [0.01, 0.8], 0.8) == [0.01, 0.8]


def test_index_just_past_its_limit_is_refused():
    with pytest.raises(CharacteriseError, match="past the limit"):
        check_index("slew", [0.01, 0.805], 0.8)


def test_index_not_increasing_is_refused():
    with pytest.raises(CharacteriseError, match="increase"):
        check_index("load", [0.001, 0.01, 0.01], 0.1)


def test_index_at_zero_is_refused():
    with pytest.raises(CharacteriseError, match="not positive"):
        check_index("load", [0.0, 0.01], 0.1)


def test_the_grids_fit_their_limits():
    check_index("slew", characterise.SLEWS, characterise.MAX_SLEW)
    check_index("load", characterise.LOADS, characterise.MAX_LOAD)
    check_index("constraint", characterise.CONSTRAINT_SLEWS, characterise.MAX_SLEW)
    check_index("width", characterise.WIDTH_SLEWS, characterise.MAX_SLEW)


# worst of two

@pytest.mark.parametrize("values", [(80e-12, 95e-12), (95e-12, 80e-12)])
def test_worst_takes_the_larger_in_either_order(values):
    assert worst(values) == 95e-12


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tables_takes_each_entry_from_the_slower_side(order):
    first = {"rise": [[1.0, 4.0], [5.0, 2.0]]}
    second = {"rise": [[3.0, 2.0], [1.0, 6.0]]}
    assert worst_tables([first, second][::order]) == {"rise": [[3.0, 4.0], [5.0, 6.0]]}


def test_worst_tables_of_unequal_size_are_refused():
    with pytest.raises(CharacteriseError, match="unequal size"):
        worst_tables([{"rise": [[1.0, 2.0]]}, {"rise": [[1.0]]}])


def test_worst_tables_of_nothing_are_refused():
    with pytest.raises(CharacteriseError, match="no tables"):
        worst_tables([])


class Wave:
    """A clock rising through 0.6 V at 100 ps and a gated clock given sample by sample."""

    def __init__(self, gated, step=10e-12):
        self.time = numpy.arange(len(gated)) * step
        clock = numpy.clip((self.time - 90e-12) / 20e-12, 0, 1) * 1.2
        self.signals = {"v(clk)": clock, "v(gclk)": numpy.array(gated, dtype=float)}

    def __getitem__(self, name):
        return self.signals[name]


GLITCH = characterise.HOLD_GLITCH * 1.2


def gate_with_nominal(delay=50e-12):
    gate = ClockGate()
    gate.nominal[0.1] = delay
    return gate


def rising_at(crossing, samples=40, step=10e-12):
    # a gated clock crossing 0.6 V at the given time, a 20 ps ramp
    time = numpy.arange(samples) * step
    return list(numpy.clip((time - crossing + 10e-12) / 20e-12, 0, 1) * 1.2)


@pytest.mark.parametrize("peak, passes", [(GLITCH - 0.01, True), (GLITCH + 0.01, False)])
def test_gated_clock_held_low_allows_a_glitch_below_the_share(peak, passes):
    wave = Wave([0.0] * 12 + [peak] + [0.0] * 10)
    gate = gate_with_nominal()
    assert gate.constraint_passes("setup", wave, 1.2, 1, 0, 0.1) is passes
    assert gate.constraint_passes("hold", wave, 1.2, 0, 1, 0.1) is passes


@pytest.mark.parametrize("dip, passes", [(1.2 - GLITCH + 0.01, True), (1.2 - GLITCH - 0.01, False)])
def test_gated_clock_held_high_must_not_dip_once_high(dip, passes):
    gated = rising_at(140e-12)
    gated[30] = dip
    gate = gate_with_nominal()
    assert gate.constraint_passes("setup", Wave(gated), 1.2, 0, 1, 0.1) is passes
    assert gate.constraint_passes("hold", Wave(gated), 1.2, 1, 0, 0.1) is passes


@pytest.mark.parametrize("late, passes", [(54e-12, True), (56e-12, False)])
def test_gated_clock_edge_late_by_the_push_out_share(late, passes):
    # 50 ps settled, so 10% later is the last edge in time
    gate = gate_with_nominal(50e-12)
    wave = Wave(rising_at(100e-12 + late))
    assert gate.constraint_passes("setup", wave, 1.2, 0, 1, 0.1) is passes
    assert gate.width_passes(wave, 1.2, 1, 0.1) is passes


def test_gated_clock_that_never_rises_fails_a_stored_one():
    wave = Wave([0.0] * 12 + [0.5, 0.9] + [0.9] * 10)
    assert not gate_with_nominal().constraint_passes("hold", wave, 1.2, 1, 0, 0.1)


def test_a_late_edge_cannot_be_judged_without_the_settled_delay():
    with pytest.raises(CharacteriseError, match="settled CLK to GCLK delay"):
        ClockGate().constraint_passes("setup", Wave(rising_at(150e-12)), 1.2, 0, 1, 0.2)


def test_a_clock_that_never_rises_fails():
    wave = Wave([0.0] * 20)
    wave.signals["v(clk)"] = numpy.zeros(20)
    with pytest.raises(MeasureError, match="never rises"):
        gate_with_nominal().constraint_passes("setup", wave, 1.2, 0, 1, 0.1)


def test_clock_gate_states_name_the_gated_clock_only_while_the_clock_is_high():
    gate = ClockGate()
    assert gate.state(1, 0, 1) == "EN&!CLK&!GCLK"
    assert gate.state(0, 1, 1) == "!EN&CLK&GCLK"


def test_leakage_run_visits_every_input_state_once():
    gate = Combinational(("A", "B", "C"), "Y", "A&B&C", [], [])
    _, windows = gate.leakage_run(1.2)
    states = [window.state for window in windows]
    assert len(states) == 8 and len(set(states)) == 8


class StubLatch(Latch):
    """Runs are tuples, and the cell's answers are set thresholds in the slews."""

    def __init__(self, width_zero, width_one, setup=None):
        super().__init__()
        self.widths = {0: width_zero, 1: width_one}
        self.setup = setup or (lambda enable_slew, data_slew: 90e-12)

    def constraint_run(self, vdd, kind, rising, enable_slew, data_slew, value):
        return (kind, rising, value, enable_slew, data_slew)

    def width_run(self, vdd, slew, value, data):
        return ("width", data, value, slew, None)

    def output_level(self, wave, vdd):
        kind, detail, value, enable_slew, data_slew = wave
        if kind == "width":
            return detail if value >= self.widths[detail] else 1 - detail
        new = 1 if detail else 0
        return new if value >= self.setup(enable_slew, data_slew) else 1 - new

    def output_moves(self, wave, vdd, level):
        return 0.0 if wave[2] >= -85e-12 else 1.0


def stub_characterisation(stub):
    characterisation = Characterisation.__new__(Characterisation)
    characterisation.bench = EchoBench()
    characterisation.cell = stub
    characterisation.vdd = 1.2
    return characterisation


@pytest.mark.parametrize("widths", [(120e-12, 150e-12), (150e-12, 120e-12)])
def test_pulse_width_is_the_larger_of_both_data_levels(widths):
    found = stub_characterisation(StubLatch(*widths)).constraints()
    for slew in characterise.WIDTH_SLEWS:
        assert found[f"width/{slew}"] == pytest.approx(150e-12, abs=1.01e-12)
    assert found["setup/rise/0.01/0.01"] == pytest.approx(90e-12, abs=1.01e-12)
    assert found["hold/fall/0.8/0.8"] == pytest.approx(-85e-12, abs=1.01e-12)


def test_setup_linear_in_the_slews_interpolates_safely():
    stub = StubLatch(100e-12, 100e-12, lambda enable, data: 80e-12 + 300e-12 * data)
    found = stub_characterisation(stub).constraints()
    slews = characterise.CONSTRAINT_SLEWS
    assert found[f"setup/rise/{slews[2]}/{slews[-1]}"] == pytest.approx(320e-12, abs=1.01e-12)


def test_setup_curved_in_the_slews_is_refused_between_points():
    # setup that levels off between the first two data slews is underestimated halfway
    stub = StubLatch(100e-12, 100e-12,
                     lambda enable, data: 80e-12 + 200e-12 * min(1.0, data / 0.02))
    with pytest.raises(CharacteriseError, match="interpolated between grid points"):
        stub_characterisation(stub).constraints()


# stimulus

def test_edge_ramp_is_the_slew_over_six_tenths():
    stimulus = Stimulus(1.2, {"D": 0})
    stimulus.edge("D", 1e-9, 0.06)
    (t0, v0), (t1, v1) = stimulus.points["D"][1:]
    assert t1 - t0 == pytest.approx(100e-12)
    assert (v0, v1) == (0.0, 1.2)


def test_overlapping_edges_are_refused():
    stimulus = Stimulus(1.2, {"D": 0})
    stimulus.edge("D", 1e-9, 0.06)
    with pytest.raises(CharacteriseError, match="overlap"):
        stimulus.edge("D", 1.05e-9, 0.06)


def test_narrow_pulse_still_crosses_half_swing_its_width_apart():
    stimulus = Stimulus(1.2, {"CLK": 0})
    stimulus.pulse("CLK", 1e-9, 40e-12, 0.06)
    times, volts = zip(*stimulus.sources(2e-9)["CLK"])
    rising = measure.crossing(times, volts, 0.6, True)
    falling = measure.crossing(times, volts, 0.6, False)
    assert falling - rising == pytest.approx(40e-12, rel=1e-6)


# measurements against hand calculations

def ramp_wave(start, width, vdd=1.2, stop=1e-9):
    time = numpy.linspace(0, stop, 1001)
    return time, numpy.clip((time - start) / width, 0, 1) * vdd


def test_crossing_and_transition_of_a_ramp():
    time, volts = ramp_wave(100e-12, 100e-12)
    assert measure.crossing(time, volts, 0.6, True) == pytest.approx(150e-12, abs=1e-15)
    # 20% to 80% of a 100 ps ramp
    assert measure.transition(time, volts, 1.2, True) == pytest.approx(60e-12, abs=1e-15)


def test_falling_transition_uses_the_falling_edge():
    time, volts = ramp_wave(100e-12, 100e-12)
    falling = 1.2 - volts
    with pytest.raises(MeasureError):
        measure.transition(time, falling, 1.2, True)
    assert measure.transition(time, falling, 1.2, False) == pytest.approx(60e-12, abs=1e-15)


def test_transition_threshold_at_the_rail_is_refused():
    time, volts = ramp_wave(100e-12, 100e-12)
    with pytest.raises(MeasureError, match="inside the swing"):
        measure.transition(time, volts, 1.2, True, high=1.0)
    assert measure.transition(time, volts, 1.2, True, high=0.995) == \
        pytest.approx(79.5e-12, abs=1e-15)


def test_delay_between_two_ramps():
    time, cause = ramp_wave(100e-12, 100e-12)
    _, effect = ramp_wave(300e-12, 50e-12)
    assert measure.delay(time, cause, 1.2 - effect, 1.2, True, False) == \
        pytest.approx(175e-12, abs=1e-15)


def test_integral_of_a_constant_current():
    time = numpy.linspace(0, 1e-9, 11)
    current = numpy.full(11, 2e-6)
    assert measure.integral(time, current, 0.25e-9, 0.75e-9) == pytest.approx(1e-15)


def test_integral_outside_the_run_is_refused():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(time, numpy.zeros(11), 0.5e-9, 1.1e-9)


@pytest.mark.parametrize("values", [(3.3, 5.1), (5.1, 3.3)])
def test_middle_is_the_geometric_mean_of_the_extremes(values):
    assert measure.middle(values + (4.0,)) == pytest.approx((3.3 * 5.1) ** 0.5)


def test_settled_output_that_wanders_is_neither_level():
    time = numpy.linspace(0, 1e-9, 11)
    assert measure.settled(time, numpy.full(11, 1.15), 1.2, 0, 1e-9) == 1
    assert measure.settled(time, numpy.full(11, 0.6), 1.2, 0, 1e-9) is None


# inputs that must fail

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no netlist"):
        Bench(tmp_path / "absent.spice", "apvet_latchp_1", TYP, tmp_path / "run")


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt nokit_inv A Y VDD VSS\n.ends\n")
    with pytest.raises(SimulationError, match="no .subckt apvet_latchp_1"):
        subckt_ports(netlist, "apvet_latchp_1")


def test_garbled_netlist_fails():
    with pytest.raises(SimulationError, match="no .ends"):
        subckt_ports(CASES / "characterise_garbled.spice", "apvet_latchp_1")


def test_netlist_without_supplies_fails(tmp_path):
    netlist = tmp_path / "bare.spice"
    netlist.write_text(".subckt apvet_latchp_1 D CLK Q\n.ends\n")
    with pytest.raises(SimulationError, match="no supply port"):
        Bench(netlist, "apvet_latchp_1", TYP, tmp_path / "run")


def test_garbled_ngspice_output_fails():
    with pytest.raises(SimulationError, match="not numbers"):
        read_wrdata(CASES / "characterise_garbled_wrdata.txt")


def test_missing_ngspice_output_fails(tmp_path):
    with pytest.raises(SimulationError, match="wrote no"):
        read_wrdata(tmp_path / "batch0.0.txt")


def test_truncated_ngspice_output_fails(tmp_path):
    path = tmp_path / "batch0.0.txt"
    path.write_text("time v(d) v(q)\n0 0 0\n1e-12 0 0\n2e-12 0\n")
    with pytest.raises(SimulationError, match="rows of another length"):
        read_wrdata(path)


def test_ngspice_error_in_the_log_fails(tmp_path):
    with pytest.raises(SimulationError, match="unknown subckt"):
        check_log("Circuit: x\nError: unknown subckt: xdut nokit_inv\n", 0, tmp_path / "d.sp")
    with pytest.raises(SimulationError, match="exited with 1"):
        check_log("", 1, tmp_path / "d.sp")


def test_unknown_corner_process_fails():
    with pytest.raises(SimulationError, match="unknown process"):
        ngspice.Corner("odd", "xx", 1.2, 25)


def test_limits_of_another_kit_are_refused(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(SimulationError, match="nokit"):
        ngspice.load_corners(limits)


def test_unknown_cell_has_no_recipe():
    with pytest.raises(CharacteriseError, match="no timing recipe"):
        characterise.characterise("nokit_inv_1", "typ_1p20V_25C")


# one real run, on the PDK's own latch

def test_one_transparent_run_on_the_pdk_latch(tmp_path):
    assert KIT_NETLIST.is_file(), "make build/extracted/sg13g2_dlhq_1.spice first"
    bench = Bench(KIT_NETLIST, "sg13g2_dlhq_1", TYP, tmp_path / "run")
    latch = Latch("D", "GATE", "Q")
    run, (rise, fall) = latch.data_to_output(1.2, 0.1, 0.012)
    wave = bench.simulate([run])[0]
    d, q = wave["v(d)"], wave["v(q)"]
    rise_delay = measure.delay(wave.time, d, q, 1.2, True, True, rise.start, rise.stop)
    fall_delay = measure.delay(wave.time, d, q, 1.2, False, False, fall.start, fall.stop)

    library = liberty.read(KIT_LIBERTY)
    arc = [timing for timing in library.find("cell", "sg13g2_dlhq_1").find("pin", "Q")
           .all("timing") if timing.attrs["related_pin"] == "D"][0]
    kit_rise = liberty.lookup(arc.find("cell_rise"), 0.1, 0.012) * 1e-9
    kit_fall = liberty.lookup(arc.find("cell_fall"), 0.1, 0.012) * 1e-9
    assert abs(kit_rise / kit_fall - 1) > 0.05
    assert rise_delay == pytest.approx(kit_rise, rel=0.1)
    assert fall_delay == pytest.approx(kit_fall, rel=0.1)


# the characteriser's own stimulus on the PDK's mux and clock gate, against their Liberty

def kit_arc(cell, output, related, when=None):
    library = liberty.read(KIT_LIBERTY)
    arcs = [timing for timing in library.find("cell", cell).find("pin", output).all("timing")
            if timing.attrs["related_pin"] == related and timing.attrs.get("when") == when]
    assert len(arcs) == 1
    return (liberty.lookup(arcs[0].find("cell_rise"), 0.1, 0.012) * 1e-9,
            liberty.lookup(arcs[0].find("cell_fall"), 0.1, 0.012) * 1e-9)


def test_one_toggle_on_the_pdk_mux(tmp_path):
    netlist = EXTRACTED / "sg13g2_mux2_1.spice"
    assert netlist.is_file(), "make build/extracted/sg13g2_mux2_1.spice first"
    bench = Bench(netlist, "sg13g2_mux2_1", TYP, tmp_path / "run")
    gate = Combinational(("A0", "A1", "S"), "X", "(!S&A0)|(S&A1)",
                         [Arc("S", "negative_unate", [{"A0": 1, "A1": 0}], "A0&!A1")], [])
    run, (rise, fall) = gate.toggle(1.2, "S", {"A0": 1, "A1": 0}, 0.1, 0.012)
    wave = bench.simulate([run])[0]
    s, x = wave["v(s)"], wave["v(x)"]
    # S rising makes X fall
    fall_delay = measure.delay(wave.time, s, x, 1.2, True, False, rise.start, rise.stop)
    rise_delay = measure.delay(wave.time, s, x, 1.2, False, True, fall.start, fall.stop)
    kit_rise, kit_fall = kit_arc("sg13g2_mux2_1", "X", "S", "(A0 * !A1)")
    assert abs(kit_rise / kit_fall - 1) > 0.05
    assert rise_delay == pytest.approx(kit_rise, rel=0.1)
    assert fall_delay == pytest.approx(kit_fall, rel=0.1)


def test_one_clock_run_on_the_pdk_clock_gate(tmp_path):
    netlist = EXTRACTED / "sg13g2_lgcp_1.spice"
    assert netlist.is_file(), "make build/extracted/sg13g2_lgcp_1.spice first"
    bench = Bench(netlist, "sg13g2_lgcp_1", TYP, tmp_path / "run")
    gate = ClockGate("GATE", "CLK", "GCLK")
    run, (rise, fall, late_fall) = gate.enable_to_output(1.2, 0.1, 0.012)
    wave = bench.simulate([run])[0]
    clock, gated = wave["v(clk)"], wave["v(gclk)"]
    # the fall with the enable dropped is the other side state, and no faster
    late = measure.delay(wave.time, clock, gated, 1.2, False, False, late_fall.start,
                         late_fall.stop)
    rise_delay = measure.delay(wave.time, clock, gated, 1.2, True, True, rise.start, rise.stop)
    fall_delay = measure.delay(wave.time, clock, gated, 1.2, False, False, fall.start, fall.stop)
    kit_rise, kit_fall = kit_arc("sg13g2_lgcp_1", "GCLK", "CLK")
    assert abs(kit_rise / kit_fall - 1) > 0.05
    assert rise_delay == pytest.approx(kit_rise, rel=0.1)
    assert fall_delay == pytest.approx(kit_fall, rel=0.1)
    assert late >= fall_delay - 1e-12


def test_a_grid_with_one_more_clock_slew_is_searched_whole():
    stub = StubLatch(100e-12, 100e-12, lambda enable, data: 80e-12 + 100e-12 * enable)
    stub.clock_slews = characterise.GATE_CLOCK_SLEWS
    found = stub_characterisation(stub).constraints()
    rows = len(characterise.GATE_CLOCK_SLEWS)
    setups = [key for key in found if key.startswith("setup/rise/")]
    assert len(setups) == rows * len(characterise.CONSTRAINT_SLEWS)
    assert found["setup/rise/0.2/0.8"] == pytest.approx(100e-12, abs=1.01e-12)


def test_a_constraint_index_with_no_template_is_refused():
    with pytest.raises(CharacteriseError, match="no constraint template"):
        characterise.constraint_name((0.01, 0.2, 0.8), characterise.CONSTRAINT_SLEWS)


@pytest.mark.parametrize("stop, expected", [(3.618232e-9, 3.62e-9), (3.62e-9, 3.62e-9),
                                            (3.6200001e-9, 3.625e-9)])
def test_tran_stops_on_the_max_step_grid(stop, expected):
    run = ngspice.Run({}, stop, max_step=5e-12)
    assert ngspice.tran_stop(run) == pytest.approx(expected, abs=1e-18)
