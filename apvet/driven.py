import argparse
import math
import os
import re
import sys
from pathlib import Path

from apvet.liberty import LibertyError, lookup, read

# the arcs check's tolerance: 5% or 2 ps, whichever is larger
SHARE = 0.05
FLOOR_NS = 0.002
LOAD_PF = 0.012
EDGES = ("rise", "fall")

MUX = "apvet_clkmux2_1"
DRIVERS = ("inv_1", "buf_1", "buf_4")
PINS = ("A0", "A1")

# stage, cell, input, output, and the pin it drives (None: the bench's load)
PATH = (
    ("gate", "apvet_clkgate_1", "CLK", "GCLK", (MUX, "A0")),
    ("mux0", MUX, "A0", "X", ("apvet_latchp_1", "D")),
    ("latch", "apvet_latchp_1", "D", "Q", (MUX, "A1")),
    ("mux1", MUX, "A1", "X", None),
)

_MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


class DrivenError(Exception):
    pass


def measures(text, names):
    """The named .meas results of an ngspice log, in seconds; every name must be there once."""
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line.strip())
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            raise DrivenError(f"measure {name} is not a number: {line.strip()!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise DrivenError(f"measure {name} is {value:g}, not a positive time")
        if name in found:
            raise DrivenError(f"measure {name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise DrivenError(f"the log has no measure {', '.join(missing)}")
    return found


def check_units(library):
    time_unit = library.attrs.get("time_unit", "").strip('"')
    if time_unit != "1ns":
        raise DrivenError(f"the Liberty's time unit is {time_unit!r}, not 1ns")
    load_unit = library.complex.get("capacitive_load_unit")
    if not load_unit or [word.strip().lower() for word in load_unit[0]] != ["1", "pf"]:
        raise DrivenError("the Liberty's capacitive load unit is not 1 pF")


def arc(library, cell, output, related):
    """The one combinational arc from related to output with no when."""
    group = library.find("cell", cell)
    if group is None:
        raise DrivenError(f"the Liberty has no cell {cell}")
    pin = group.find("pin", output)
    if pin is None:
        raise DrivenError(f"{cell} has no pin {output}")
    arcs = [timing for timing in pin.all("timing")
            if timing.attrs.get("related_pin") == related and "when" not in timing.attrs
            and timing.attrs.get("timing_type", "combinational") == "combinational"]
    if len(arcs) != 1:
        raise DrivenError(f"{cell}: {len(arcs)} combinational arcs from {related} to {output}, "
                          "not one")
    if arcs[0].attrs.get("timing_sense") != "positive_unate":
        raise DrivenError(f"{cell}: the arc from {related} to {output} is not positive unate")
    return arcs[0]


def table(timing, kind, edge):
    group = timing.find(f"{kind}_{edge}" if kind == "cell" else f"{edge}_{kind}")
    if group is None:
        parent = timing.parent
        raise DrivenError(f"{parent.parent.args[0]}: the arc from "
                          f"{timing.attrs.get('related_pin')} to {parent.args[0]} has no "
                          f"{kind} table for {edge}")
    return group


def capacitance(library, cell, pin, edge):
    group = library.find("cell", cell)
    found = group.find("pin", pin) if group is not None else None
    if found is None:
        raise DrivenError(f"the Liberty has no pin {pin} of {cell}")
    value = found.attrs.get(f"{edge}_capacitance", found.attrs.get("capacitance"))
    if value is None:
        raise DrivenError(f"{cell} pin {pin} has no capacitance")
    try:
        return float(value)
    except ValueError:
        raise DrivenError(f"{cell} pin {pin} has a capacitance of {value!r}") from None


def ratio(simulated, expected):
    """The error against the tolerance; above 1 is outside it."""
    return abs(simulated - expected) / max(SHARE * expected, FLOOR_NS)


def looked_up(group, slew, load):
    try:
        return lookup(group, slew, load)
    except LibertyError as error:
        raise DrivenError(str(error)) from None


def cases(found, library):
    """Each driver, pin and edge of the mux: slew and delay simulated, and the table's delay."""
    rows = []
    for pin in PINS:
        timing = arc(library, MUX, "X", pin)
        for driver in DRIVERS:
            for edge in EDGES:
                name = f"{driver}_{pin.lower()}_{edge}"
                slew = found[f"{name}_slew"] * 1e9
                delay = found[f"{name}_delay"] * 1e9
                expected = looked_up(table(timing, "cell", edge), slew, LOAD_PF)
                rows.append((driver, pin, edge, slew, delay, expected, ratio(delay, expected)))
    return rows


def path(found, library):
    """The path delay against the Liberty's sum, with slews carried through the Liberty, and
    each stage against its table at the slew that reached it."""
    sums = []
    stages = []
    for edge in EDGES:
        slew = found[f"path_gate_{edge}_slew"] * 1e9
        total = 0.0
        for stage, cell, related, output, driven in PATH:
            timing = arc(library, cell, output, related)
            load = LOAD_PF if driven is None else capacitance(library, *driven, edge)
            total += looked_up(table(timing, "cell", edge), slew, load)
            slew = looked_up(table(timing, "transition", edge), slew, load)

            measured_slew = found[f"path_{stage}_{edge}_slew"] * 1e9
            delay = found[f"path_{stage}_{edge}_delay"] * 1e9
            expected = looked_up(table(timing, "cell", edge), measured_slew, load)
            stages.append((stage, edge, measured_slew, delay, expected, ratio(delay, expected)))
        delay = found[f"path_{edge}_delay"] * 1e9
        sums.append((edge, delay, total, ratio(delay, total)))
    return sums, stages


def names():
    wanted = []
    for pin in PINS:
        for driver in DRIVERS:
            for edge in EDGES:
                wanted += [f"{driver}_{pin.lower()}_{edge}_slew",
                           f"{driver}_{pin.lower()}_{edge}_delay"]
    for edge in EDGES:
        for stage, *_ in PATH:
            wanted += [f"path_{stage}_{edge}_slew", f"path_{stage}_{edge}_delay"]
        wanted.append(f"path_{edge}_delay")
    return wanted


def worst(rows):
    """The row of the largest ratio, the last item of each row; the first of equals."""
    if not rows:
        raise DrivenError("nothing to judge")
    return max(rows, key=lambda row: row[-1])


def error_pct(simulated, expected):
    return 100 * (simulated - expected) / expected


def report(rows, sums, stages):
    lines = ["driver  pin  edge  slew (ps)  delay (ps)  table (ps)  error (%)  ratio"]
    for driver, pin, edge, slew, delay, expected, share in rows:
        lines.append(f"{driver:7} {pin:4} {edge:5} {slew * 1e3:9.1f} {delay * 1e3:11.1f} "
                     f"{expected * 1e3:11.1f} {error_pct(delay, expected):10.1f} {share:6.2f}")
    lines += ["", "stage  edge  slew (ps)  delay (ps)  table (ps)  error (%)  ratio"]
    for stage, edge, slew, delay, expected, share in stages:
        lines.append(f"{stage:6} {edge:5} {slew * 1e3:9.1f} {delay * 1e3:11.1f} "
                     f"{expected * 1e3:11.1f} {error_pct(delay, expected):10.1f} {share:6.2f}")
    lines += ["", "path  edge  delay (ps)  Liberty sum (ps)  error (%)  ratio"]
    for edge, delay, total, share in sums:
        lines.append(f"path  {edge:5} {delay * 1e3:11.1f} {total * 1e3:17.1f} "
                     f"{error_pct(delay, total):10.1f} {share:6.2f}")
    return "\n".join(lines) + "\n"


def judge(log, liberty):
    log = Path(log)
    if not log.is_file():
        raise DrivenError(f"no ngspice log {log}")
    try:
        library = read(liberty)
    except LibertyError as error:
        raise DrivenError(str(error)) from None
    check_units(library)
    found = measures(log.read_text(errors="replace"), names())
    rows = cases(found, library)
    sums, stages = path(found, library)
    return rows, sums, stages


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m apvet.driven",
        description="Judge the delays of benches/clkmux_driven.sp against a Liberty file.")
    parser.add_argument("--log", type=Path, help="the deck's ngspice log (default: "
                        "$SIGNOFF_DIR/run.log)")
    parser.add_argument("--liberty", type=Path, help="default: lib/apvet_$SIGNOFF_CORNER.lib")
    parser.add_argument("--table", type=Path, help="where to write the table (default: "
                        "driven.txt beside the log)")
    args = parser.parse_args(argv)
    try:
        log = args.log
        if log is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise DrivenError("no --log and no SIGNOFF_DIR")
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        liberty = args.liberty
        if liberty is None:
            if not os.environ.get("SIGNOFF_CORNER"):
                raise DrivenError("no --liberty and no SIGNOFF_CORNER")
            liberty = Path("lib") / f"apvet_{os.environ['SIGNOFF_CORNER']}.lib"
        rows, sums, stages = judge(log, liberty)
    except DrivenError as error:
        print(f"apvet.driven: {error}", file=sys.stderr)
        return 1

    text = report(rows, sums, stages)
    (args.table or log.with_name("driven.txt")).write_text(text)
    sys.stderr.write(text)
    case = worst(rows)
    total = worst(sums)
    stage = worst(stages)
    print(f"case_ratio = {case[-1]:.4f}")
    print(f"case_error_pct = {error_pct(case[4], case[5]):.2f}")
    print(f"path_ratio = {total[-1]:.4f}")
    print(f"path_error_pct = {error_pct(total[1], total[2]):.2f}")
    print(f"stage_ratio = {stage[-1]:.4f}")
    print(f"stage_error_pct = {error_pct(stage[3], stage[4]):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
