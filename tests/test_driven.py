import re
from pathlib import Path

import pytest

from apvet import driven
from apvet.driven import DrivenError, judge, main, ratio, worst
from apvet.liberty import lookup, read
from apvet.ngspice import load_corners, pdk_root, prepare_run_dir, run_deck

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "driven.lib"
BENCH = ROOT / "benches" / "clkmux_driven.sp"


def log_text(values):
    return "\n".join(f"{name:20s}=  {seconds:e} targ=  1e-09 trig=  1e-09"
                     for name, seconds in values.items()) + "\n"


def flat(**changes):
    """Every measure at 30 ps of slew and 100 ps of delay, with changes in ns."""
    values = {}
    for name in driven.names():
        values[name] = 30e-12 if name.endswith("_slew") else 100e-12
    for name, nanoseconds in changes.items():
        assert name in values
        values[name] = nanoseconds * 1e-9
    return values


def write_log(tmp_path, values):
    log = tmp_path / "run.log"
    log.write_text(log_text(values))
    return log


def case_row(rows, driver, pin, edge):
    return next(row for row in rows if row[:3] == (driver, pin, edge))


# the A0 rise table at 12 fF: 0.100 + 0.040 (slew - 0.01) / 0.08 + 0.020 x 0.011 / 0.020
def a0_rise(slew):
    return 0.111 + 0.5 * (slew - 0.01)


def test_a_case_against_its_table_by_hand(tmp_path):
    log = write_log(tmp_path, flat(inv_1_a0_rise_slew=0.03, inv_1_a0_rise_delay=0.130))
    rows, _, _ = judge(log, LIBERTY)
    _, _, _, slew, delay, expected, share = case_row(rows, "inv_1", "A0", "rise")
    assert (slew, delay) == pytest.approx((0.03, 0.130))
    assert expected == pytest.approx(0.121)
    assert share == pytest.approx(0.009 / (0.05 * 0.121))


def test_each_edge_and_pin_reads_its_own_table(tmp_path):
    rows, _, _ = judge(write_log(tmp_path, flat()), LIBERTY)
    assert case_row(rows, "buf_1", "A0", "rise")[5] == pytest.approx(0.121)
    assert case_row(rows, "buf_1", "A0", "fall")[5] == pytest.approx(0.101)
    assert case_row(rows, "buf_1", "A1", "rise")[5] == pytest.approx(0.123)
    assert case_row(rows, "buf_1", "A1", "fall")[5] == pytest.approx(0.103)


@pytest.mark.parametrize("share, outside", [(1.0499, False), (1.0501, True),
                                            (0.9501, False), (0.9499, True)])
def test_five_percent_either_side(share, outside):
    assert (ratio(0.2 * share, 0.2) > 1) is outside


@pytest.mark.parametrize("gap, outside", [(0.00199, False), (0.00201, True),
                                          (-0.00199, False), (-0.00201, True)])
def test_two_picoseconds_under_forty(gap, outside):
    assert (ratio(0.03 + gap, 0.03) > 1) is outside


def on_the_tables(tmp_path):
    """flat() with every case's delay set to its table's value at the case's slew."""
    values = flat()
    rows, _, _ = judge(write_log(tmp_path, values), LIBERTY)
    for driver, pin, edge, _, _, expected, _ in rows:
        values[f"{driver}_{pin.lower()}_{edge}_delay"] = expected * 1e-9
    return values


def test_a_case_just_past_the_limit_fails_the_row(tmp_path, capsys):
    values = on_the_tables(tmp_path)
    values["buf_4_a0_rise_delay"] = a0_rise(0.03) * 1.0502 * 1e-9
    log = write_log(tmp_path, values)
    assert main(["--log", str(log), "--liberty", str(LIBERTY)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["case_ratio"]) == pytest.approx(1.004, abs=1e-3)
    assert float(figures["case_error_pct"]) == pytest.approx(5.02, abs=0.01)
    assert (tmp_path / "driven.txt").is_file()


def test_every_case_on_its_table_passes(tmp_path, capsys):
    log = write_log(tmp_path, on_the_tables(tmp_path))
    assert main(["--log", str(log), "--liberty", str(LIBERTY)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["case_ratio"]) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_the_largest_in_either_order(order):
    rows = [("inv_1", "A0", "rise", 0.5), ("buf_4", "A1", "fall", 1.2)]
    assert worst([rows[index] for index in order])[-1] == 1.2


@pytest.mark.parametrize("first, second", [("inv_1_a0_rise_delay", "buf_4_a1_fall_delay"),
                                           ("buf_4_a1_fall_delay", "inv_1_a0_rise_delay")])
def test_the_worst_case_is_reported_from_either_end(tmp_path, capsys, first, second):
    values = flat()
    values[first] = flat()[first] * 1.30
    values[second] = flat()[second] * 1.10
    assert main(["--log", str(write_log(tmp_path, values)), "--liberty", str(LIBERTY)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    rows, _, _ = judge(tmp_path / "run.log", LIBERTY)
    assert float(figures["case_ratio"]) == pytest.approx(max(row[-1] for row in rows), abs=1e-4)


def stages_on_the_tables(tmp_path, values):
    """values with every path stage's delay set to its table's value at its own slew."""
    _, _, stages = judge(write_log(tmp_path, values), LIBERTY)
    for stage, edge, _, _, expected, _ in stages:
        values[f"path_{stage}_{edge}_delay"] = expected * 1e-9
    return values


@pytest.mark.parametrize("share, outside", [(1.0498, False), (1.0502, True)])
def test_a_stage_just_past_the_limit_fails_its_row(tmp_path, capsys, share, outside):
    values = stages_on_the_tables(tmp_path, on_the_tables(tmp_path))
    values["path_latch_fall_delay"] *= share
    log = write_log(tmp_path, values)
    assert main(["--log", str(log), "--liberty", str(LIBERTY)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert (float(figures["stage_ratio"]) > 1) is outside
    assert float(figures["stage_error_pct"]) == pytest.approx((share - 1) * 100, abs=0.01)


@pytest.mark.parametrize("first, second", [("path_gate_rise_delay", "path_mux1_fall_delay"),
                                           ("path_mux1_fall_delay", "path_gate_rise_delay")])
def test_the_worst_stage_is_reported_from_either_end(tmp_path, capsys, first, second):
    values = stages_on_the_tables(tmp_path, on_the_tables(tmp_path))
    values[first] *= 1.20
    values[second] *= 1.10
    assert main(["--log", str(write_log(tmp_path, values)), "--liberty", str(LIBERTY)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["stage_error_pct"]) == pytest.approx(20.0, abs=0.01)


# stage by stage at 0.03 ns into CLK, rising: each delay and slew from the case's tables at
# the slew that the stage before gives and the next pin's rise capacitance
def test_the_path_sum_carries_slews_by_hand(tmp_path):
    gate = 0.060 + 0.25 * 0.010 + 0.1 * 0.020
    gate_slew = 0.030 + 0.25 * 0.010 + 0.1 * 0.020
    share = (gate_slew - 0.01) / 0.08
    mux0 = 0.100 + share * 0.040 + 0.05 * 0.020
    mux0_slew = 0.030 + share * 0.010 + 0.05 * 0.020
    share = (mux0_slew - 0.01) / 0.08
    latch = 0.120 + share * 0.010 + 0.1 * 0.020
    latch_slew = 0.030 + share * 0.010 + 0.1 * 0.020
    share = (latch_slew - 0.01) / 0.08
    mux1 = 0.102 + share * 0.040 + 0.55 * 0.020
    total = gate + mux0 + latch + mux1
    assert total == pytest.approx(0.42826172)

    log = write_log(tmp_path, flat(path_gate_rise_slew=0.03, path_rise_delay=0.45))
    _, sums, _ = judge(log, LIBERTY)
    edge, delay, found, share = sums[0]
    assert edge == "rise" and delay == pytest.approx(0.45)
    assert found == pytest.approx(total)
    assert share == pytest.approx((0.45 - total) / (0.05 * total))


# falling from 0.01 ns: the mux pins' fall capacitance (0.004 pF) and every fall table
def test_the_path_falls_on_fall_tables_by_hand(tmp_path):
    gate = 0.050 + 0.15 * 0.020
    gate_slew = 0.020 + 0.15 * 0.020
    share = (gate_slew - 0.01) / 0.08
    mux0 = 0.080 + share * 0.040 + 0.05 * 0.020
    mux0_slew = 0.020 + share * 0.010 + 0.05 * 0.020
    share = (mux0_slew - 0.01) / 0.08
    latch = 0.110 + share * 0.010 + 0.15 * 0.020
    latch_slew = 0.020 + share * 0.010 + 0.15 * 0.020
    share = (latch_slew - 0.01) / 0.08
    mux1 = 0.082 + share * 0.040 + 0.55 * 0.020
    total = gate + mux0 + latch + mux1
    assert total == pytest.approx(0.3553671875)

    _, sums, _ = judge(write_log(tmp_path, flat(path_gate_fall_slew=0.01)), LIBERTY)
    assert sums[1][0] == "fall"
    assert sums[1][2] == pytest.approx(total)


def test_a_missing_measure_fails(tmp_path):
    values = flat()
    del values["buf_4_a1_fall_delay"]
    with pytest.raises(DrivenError, match="no measure buf_4_a1_fall_delay"):
        judge(write_log(tmp_path, values), LIBERTY)


def test_a_failed_measure_fails(tmp_path):
    text = log_text(flat()).replace("inv_1_a0_rise_delay =  1.000000e-10",
                                    "inv_1_a0_rise_delay = failed")
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(DrivenError, match="inv_1_a0_rise_delay is not a number"):
        judge(log, LIBERTY)


def test_a_measure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(log_text(flat()) + "path_rise_delay = 3e-10\n")
    with pytest.raises(DrivenError, match="printed twice"):
        judge(log, LIBERTY)


def test_a_negative_time_fails(tmp_path):
    with pytest.raises(DrivenError, match="not a positive time"):
        judge(write_log(tmp_path, flat(path_fall_delay=-0.1)), LIBERTY)


def test_no_log_fails(tmp_path, capsys):
    assert main(["--log", str(tmp_path / "run.log"), "--liberty", str(LIBERTY)]) == 1
    assert "no ngspice log" in capsys.readouterr().err


def test_no_signoff_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--liberty", str(LIBERTY)]) == 1
    assert "no SIGNOFF_DIR" in capsys.readouterr().err


def test_a_slew_outside_the_table_fails(tmp_path):
    with pytest.raises(DrivenError, match="outside the index range"):
        judge(write_log(tmp_path, flat(buf_4_a0_rise_slew=0.005)), LIBERTY)


def test_a_missing_arc_fails(tmp_path):
    text = LIBERTY.read_text().replace('related_pin : "A1";', 'related_pin : "B1";')
    liberty = tmp_path / "case.lib"
    liberty.write_text(text)
    with pytest.raises(DrivenError, match="0 combinational arcs from A1 to X"):
        judge(write_log(tmp_path, flat()), liberty)


def test_another_time_unit_fails(tmp_path):
    liberty = tmp_path / "case.lib"
    liberty.write_text(LIBERTY.read_text().replace('"1ns"', '"1ps"'))
    with pytest.raises(DrivenError, match="time unit"):
        judge(write_log(tmp_path, flat()), liberty)


def test_a_garbled_liberty_fails(tmp_path):
    liberty = tmp_path / "case.lib"
    liberty.write_text(LIBERTY.read_text()[:400])
    with pytest.raises(DrivenError, match="not closed"):
        judge(write_log(tmp_path, flat()), liberty)


# the bench's own measures of one case, on an ideal ramp into the extracted mux: the delay
# must be the Liberty's, whose characteriser measured it with its own code
@pytest.mark.parametrize("corner", ["typ_1p20V_25C"])
def test_bench_measures_agree_with_the_characteriser(tmp_path, corner):
    netlist = ROOT / "build" / "extracted" / "apvet_clkmux2_1.spice"
    assert netlist.is_file(), "make build/extracted/apvet_clkmux2_1.spice first"
    settings = load_corners()[corner]
    slew = 0.1e-9
    ramp = slew / 0.6
    measures = [line for line in BENCH.read_text().splitlines()
                if line.startswith(".meas tran inv_1_a0_")]
    assert len(measures) == 4
    deck = [f"* one case of {BENCH.name} on an ideal ramp"]
    deck += settings.model_lines(pdk_root())
    deck += [f".temp {settings.temp:g}", f".param vdd={settings.vdd:g}",
             f".include {netlist}", "vdd vdd 0 {vdd}",
             f"va a0_inv_1 0 pwl(0 0 1n 0 {1e-9 + ramp:.6e} {{vdd}} 4n {{vdd}} "
             f"{4e-9 + ramp:.6e} 0)",
             "xmux a0_inv_1 0 0 x_inv_1_a0 vdd 0 apvet_clkmux2_1",
             "cload x_inv_1_a0 0 12f", ".tran 1p 7n 0 1p", *measures, ".end", ""]
    prepare_run_dir(tmp_path)
    path = tmp_path / "ramp.sp"
    path.write_text("\n".join(deck))
    text = run_deck(path, tmp_path)
    wanted = [line.split()[2] for line in measures]
    found = driven.measures(text, wanted)
    library = read(ROOT / "lib" / f"apvet_{corner}.lib")
    timing = driven.arc(library, "apvet_clkmux2_1", "X", "A0")
    for edge in ("rise", "fall"):
        assert found[f"inv_1_a0_{edge}_slew"] == pytest.approx(slew, rel=0.01)
        expected = lookup(driven.table(timing, "cell", edge), slew * 1e9, 0.012)
        assert found[f"inv_1_a0_{edge}_delay"] * 1e9 == pytest.approx(expected, rel=0.01)

