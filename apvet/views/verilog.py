import argparse
import re
import sys
from pathlib import Path

from apvet import liberty, ngspice
from apvet.liberty import LibertyError
from apvet.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent.parent
SUPPLIES = ("VDD", "VSS")
DEFAULT_LIBERTY = Path("build/lib/apvet_typ_1p20V_25C.lib")
DEFAULT_OUT = Path("build/verilog")

DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "clear", "preset")
EDGES = (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))
EDGE_TYPES = {"rising_edge": "posedge", "falling_edge": "negedge"}
POLARITIES = {"positive_unate": "", "negative_unate": "-", "non_unate": ""}
CHECK_PAIRS = {"setup": ("setuphold", 0), "hold": ("setuphold", 1),
               "recovery": ("recrem", 0), "removal": ("recrem", 1)}
LATCH_KEYS = {"enable", "data_in", "clear", "preset", "clear_preset_var1", "clear_preset_var2"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}


class VerilogError(RuntimeError):
    pass


def subckt_ports(cdl_path, cell):
    try:
        words, _ = ngspice.subckt(cdl_path, cell)
    except SimulationError as error:
        raise VerilogError(str(error)) from None
    return [word for word in words if "=" not in word]


# function expressions

_EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])\b|([!'^*&|+()]))")


def _expression_tokens(text, where):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _EXPRESSION_TOKEN.match(text, position)
        if match is None:
            rest = text[position:].strip()
            raise VerilogError(f"{where}: cannot convert {text!r} at {rest!r}, only "
                               "! ' ^ * & | + and juxtaposition are supported")
        name, constant, operator = match.groups()
        if name is not None:
            tokens.append(("name", name))
        elif constant is not None:
            tokens.append(("constant", constant))
        else:
            tokens.append(("operator", operator))
        position = match.end()
    return tokens


class _ExpressionParser:
    # liberty binds ' and ! tightest, then ^, then AND, then OR, so ^ sits above AND as it
    # does not in Verilog; every inner operation is written out in parentheses
    def __init__(self, text, names, where):
        self.text = text
        self.names = names
        self.where = where
        self.tokens = _expression_tokens(text, where)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, message):
        raise VerilogError(f"{self.where}: cannot convert {self.text!r}, {message}")

    def parse(self):
        if not self.tokens:
            self.fail("it is empty")
        tree = self.parse_or()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def parse_or(self):
        terms = [self.parse_and()]
        while self.peek() in (("operator", "+"), ("operator", "|")):
            self.take()
            terms.append(self.parse_and())
        return terms[0] if len(terms) == 1 else ("|", terms)

    def parse_and(self):
        terms = [self.parse_xor()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("operator", "*"), ("operator", "&")):
                self.take()
            elif not (kind in ("name", "constant") or value in ("(", "!")):
                break
            terms.append(self.parse_xor())
        return terms[0] if len(terms) == 1 else ("&", terms)

    def parse_xor(self):
        terms = [self.parse_unary()]
        while self.peek() == ("operator", "^"):
            self.take()
            terms.append(self.parse_unary())
        return terms[0] if len(terms) == 1 else ("^", terms)

    def parse_unary(self):
        if self.peek() == ("operator", "!"):
            self.take()
            return ("~", self.parse_unary())
        tree = self.parse_primary()
        while self.peek() == ("operator", "'"):
            self.take()
            tree = ("~", tree)
        return tree

    def parse_primary(self):
        kind, value = self.take()
        if kind == "name":
            if value not in self.names:
                self.fail(f"{value} is neither a pin nor a latch state of the cell")
            target = self.names[value]
            if target.startswith("~"):
                return ("~", ("name", target[1:]))
            return ("name", target)
        if kind == "constant":
            return ("name", f"1'b{value}")
        if value == "(":
            tree = self.parse_or()
            if self.take() != ("operator", ")"):
                self.fail("a parenthesis is not closed")
            return tree
        self.fail("it ends too early" if kind is None else f"unexpected {value!r}")


BITWISE = {"~": "~", "&": "&", "|": "|", "^": "^"}
LOGICAL = {"~": "!", "&": "&&", "|": "||", "^": "^"}


def _emit(tree, operators, top=True):
    operator, operand = tree
    if operator == "name":
        return operand
    if operator == "~":
        return operators["~"] + _emit(operand, operators, top=False)
    text = f" {operators[operator]} ".join(_emit(term, operators, top=False) for term in operand)
    return text if top else f"({text})"


def parse_function(text, names, where):
    """Liberty function as a tree of ("name", x), ("~", tree) and (operator, [trees])."""
    return _ExpressionParser(text, names, where).parse()


def expression(text, names, where):
    """Liberty function as a Verilog expression over the given name map."""
    return _emit(parse_function(text, names, where), BITWISE)


def condition(text, names, where):
    """Liberty when as the condition of a state-dependent path."""
    return _emit(parse_function(text, names, where), LOGICAL)


# numbers

def _time_scale(library):
    unit = library.attrs.get("time_unit", "1ns").replace(" ", "")
    match = re.fullmatch(r"(1|10|100)(ps|ns|us)", unit)
    if match is None:
        raise VerilogError(f"{library.where()}: time_unit {unit!r} is not understood")
    return int(match.group(1)) * TIME_UNITS[match.group(2)]


def middle(group):
    table = liberty.table(group)
    row = len(table.index_1) // 2
    column = len(table.index_2) // 2
    return table.values[row][column]


def _ns(value):
    text = f"{round(value, 9):.9f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


# cell body

def _latches(cell, names, where):
    blocks = []
    for latch in cell.all("latch"):
        unknown = set(latch.attrs) - LATCH_KEYS
        if unknown:
            raise VerilogError(f"{where}: latch attributes {sorted(unknown)} are not supported")
        for key in ("enable", "data_in"):
            if key not in latch.attrs:
                raise VerilogError(f"{where}: latch has no {key}")
        state = latch.args[0]
        clear = latch.attrs.get("clear")
        preset = latch.attrs.get("preset")
        branches = []
        if clear is not None:
            branches.append((expression(clear, names, f"{where} latch clear"), "1'b0"))
        if preset is not None:
            branches.append((expression(preset, names, f"{where} latch preset"), "1'b1"))
        if clear is not None and preset is not None:
            both = latch.attrs.get("clear_preset_var1")
            if both not in ("L", "H"):
                raise VerilogError(f"{where}: latch with clear and preset needs clear_preset_var1 "
                                   "L or H")
            if both == "H":
                branches.reverse()
        branches.append((expression(latch.attrs["enable"], names, f"{where} latch enable"),
                         expression(latch.attrs["data_in"], names, f"{where} latch data_in")))
        lines = ["  always @(*)"]
        for number, (condition, value) in enumerate(branches):
            keyword = "if" if number == 0 else "else if"
            lines.append(f"    {keyword} ({condition})")
            lines.append(f"      {state} = {value};")
        blocks.append((state, "\n".join(lines)))
    return blocks


def _state_names(cell, where):
    names = {}
    for latch in cell.all("latch"):
        if not latch.args or not all(IDENTIFIER.match(arg) for arg in latch.args):
            raise VerilogError(f"{where}: latch variables {latch.args} are not plain names")
        names[latch.args[0]] = latch.args[0]
        if len(latch.args) > 1:
            both = ("clear" in latch.attrs and "preset" in latch.attrs
                    and (latch.attrs.get("clear_preset_var1"), latch.attrs.get("clear_preset_var2"))
                    not in (("L", "H"), ("H", "L")))
            if both:
                raise VerilogError(f"{where}: {latch.args[1]} is not the complement of "
                                   f"{latch.args[0]} when clear and preset are both asserted")
            names[latch.args[1]] = f"~{latch.args[0]}"
    return names


def _refuse_unsupported(cell, where):
    for kind in ("ff", "ff_bank", "latch_bank", "statetable", "bus", "bundle", "test_cell"):
        if cell.find(kind) is not None:
            raise VerilogError(f"{where}: {kind} groups are not supported")
    for pin in cell.all("pin"):
        for key in ("three_state", "state_function", "internal_node"):
            if key in pin.attrs:
                raise VerilogError(f"{where}: pin {pin.args[0]} has {key}, which is not supported")


# specify block

def _related(timing, where):
    related = timing.attrs.get("related_pin", "").split()
    if not related:
        raise VerilogError(f"{where}: a timing group has no related_pin")
    return related


def _delay_pair(timing, scale):
    rise = timing.find("cell_rise")
    fall = timing.find("cell_fall")
    values = [_ns(middle(table) * scale) for table in (rise, fall) if table is not None]
    if not values:
        return None
    return values[0] if len(values) == 1 else f"({values[0]}, {values[1]})"


def _polarity(timing, output, where):
    sense = timing.attrs.get("timing_sense", "non_unate")
    if sense not in POLARITIES:
        raise VerilogError(f"{where}: {output} has timing_sense {sense!r}, not positive_unate, "
                           "negative_unate or non_unate")
    return POLARITIES[sense]


def _paths(pin, names, data_source, scale, where):
    lines = []
    output = pin.args[0]
    for timing in pin.all("timing"):
        kind = timing.attrs.get("timing_type", "combinational")
        delay = _delay_pair(timing, scale)
        if delay is None:
            raise VerilogError(f"{where}: {output} timing ({kind}) has no cell_rise or cell_fall")
        related_pins = _related(timing, where)
        polarity = _polarity(timing, output, where)
        guard = ""
        if "when" in timing.attrs:
            label = f"{where} {output} from {' '.join(related_pins)} when"
            guard = f"if ({condition(timing.attrs['when'], names, label)}) "
        for related in related_pins:
            if kind in DELAY_TYPES:
                lines.append(f"    {guard}({related} {polarity}=> {output}) = {delay};")
            elif kind in EDGE_TYPES:
                if data_source is None:
                    raise VerilogError(f"{where}: {kind} arc to {output} but the cell has no latch")
                lines.append(f"    {guard}({EDGE_TYPES[kind]} {related} => "
                             f"({output} : {data_source})) = {delay};")
            else:
                raise VerilogError(f"{where}: timing_type {kind} on {output} is not supported")
    return lines


def _checks(pin, scale, where):
    lines = []
    pairs = {}
    data = pin.args[0]
    for timing in pin.all("timing"):
        kind = timing.attrs.get("timing_type", "")
        if "when" in timing.attrs:
            raise VerilogError(f"{where}: conditional {kind} on {data} is not supported")
        if kind == "min_pulse_width":
            for table_kind, edge in EDGES:
                table = timing.find(table_kind)
                if table is not None:
                    lines.append(f"    $width({edge} {data}, {_ns(middle(table) * scale)});")
            continue
        check, _, edge = kind.partition("_")
        if check not in CHECK_PAIRS or edge not in ("rising", "falling"):
            raise VerilogError(f"{where}: timing_type {kind or 'combinational'} on input "
                               f"{data} is not supported")
        reference = "posedge" if edge == "rising" else "negedge"
        task, slot = CHECK_PAIRS[check]
        for related in _related(timing, where):
            for table_kind, data_edge in EDGES:
                table = timing.find(table_kind)
                if table is None:
                    continue
                key = (task, f"{reference} {related}", f"{data_edge} {data}")
                pairs.setdefault(key, [None, None])[slot] = _ns(middle(table) * scale)

    for (task, reference, event), (first, second) in pairs.items():
        if first is not None and second is not None:
            lines.append(f"    ${task}({reference}, {event}, {first}, {second});")
        elif first is not None:
            single = "setup" if task == "setuphold" else "recovery"
            lines.append(f"    ${single}({event}, {reference}, {first});")
        else:
            single = "hold" if task == "setuphold" else "removal"
            lines.append(f"    ${single}({reference}, {event}, {second});")
    return lines


# module

def render(cell_name, library, ports, source):
    """Verilog text of one cell, given its signal ports in order."""
    lines = [f"// generated by apvet.views.verilog from {source}; do not edit",
             "`timescale 1ns / 1ps", ""]
    cell = library.find("cell", cell_name) if library is not None else None
    if cell is None:
        if ports:
            raise VerilogError(f"{source} has no cell {cell_name}, which has ports "
                               f"{' '.join(ports)}")
        return "\n".join(lines + [f"module {cell_name} ();", "endmodule", ""])

    where = f"{cell.where()} ({cell_name})"
    _refuse_unsupported(cell, where)
    pins = {}
    for pin in cell.all("pin"):
        for name in pin.args:
            pins[name] = pin
    if set(pins) != set(ports):
        raise VerilogError(f"{where}: Liberty pins {' '.join(sorted(pins))} differ from the "
                           f"schematic ports {' '.join(sorted(ports))}")
    for name in ports:
        if not IDENTIFIER.match(name):
            raise VerilogError(f"{where}: port {name!r} is not a plain Verilog name")

    names = {name: name for name in ports}
    names.update(_state_names(cell, where))
    latches = _latches(cell, names, where)
    data_source = None
    if cell.find("latch") is not None:
        data_source = expression(cell.find("latch").attrs["data_in"], names, where)
    scale = _time_scale(library)

    # ports and states
    lines.append(f"module {cell_name} ({', '.join(ports)});")
    directions = {}
    for name in ports:
        direction = pins[name].attrs.get("direction", "")
        if direction not in ("input", "output"):
            raise VerilogError(f"{where}: pin {name} has direction {direction or 'none'}, only "
                               "input and output are supported")
        directions[name] = direction
        lines.append(f"  {direction} {name};")
    for state, _ in latches:
        lines.append(f"  reg {state};")

    # behaviour
    for _, block in latches:
        lines += ["", block]
    assigns = []
    for name in ports:
        if directions[name] != "output":
            continue
        function = pins[name].attrs.get("function")
        if function is None:
            raise VerilogError(f"{where}: output {name} has no function")
        assigns.append(f"  assign {name} = {expression(function, names, f'{where} {name}')};")
    if assigns:
        lines += [""] + assigns

    # timing
    specify = []
    for name in ports:
        if directions[name] == "output":
            specify += _paths(pins[name], names, data_source, scale, where)
    for name in ports:
        if directions[name] == "input":
            specify += _checks(pins[name], scale, where)
    if specify:
        lines += ["", "  specify"] + specify + ["  endspecify"]
    lines += ["endmodule", ""]
    return "\n".join(lines)


def _label(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _signal_ports(cdl_path, cell):
    return [port for port in subckt_ports(cdl_path, cell) if port not in SUPPLIES]


def write(cell, liberty_path, cdl_path, out_path, library=None):
    if library is None:
        library = liberty.read(liberty_path)
    text = render(cell, library, _signal_ports(cdl_path, cell), _label(liberty_path))
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apvet.views.verilog",
                                     description="Write each cell's Verilog model from Liberty.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--liberty", type=Path, default=DEFAULT_LIBERTY)
    parser.add_argument("--out-dir", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--cdl", default=str(ROOT / "cells" / "{cell}" / "{cell}.cdl"),
                        help="schematic path, with {cell} for the cell name")
    args = parser.parse_args(argv)
    try:
        library = liberty.read(args.liberty)
        for cell in args.cells:
            target = write(cell, args.liberty, args.cdl.format(cell=cell),
                           args.out_dir / f"{cell}.v", library)
            print(f"wrote {target}")
    except (LibertyError, VerilogError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
