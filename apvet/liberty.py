import re
from bisect import bisect_right
from collections import namedtuple
from pathlib import Path


class LibertyError(RuntimeError):
    pass


Table = namedtuple("Table", "index_1 index_2 values")

# a string may run on to the next line only through an escaped newline, so a lost quote is
# reported where it opens and not at the next quote in the file
_TOKEN = re.compile(r"""
    (?:\s+|\\[ \t]*\r?\n|/\*.*?\*/)*
    (?:
        "([^"\\\n]*(?:\\(?:\r\n|.)[^"\\\n]*)*)"
      | ([{}();:,])
      | ((?:[^\s{}();:,"\\/]+|/(?!\*))+)
      | (\Z)
      | (/\*|"|\\|.)
    )""", re.S | re.X)

_STRING, _PUNCT, _WORD, _END, _BAD = range(1, 6)
_NUMBERS = re.compile(r"[\s,]+")


class Group:
    __slots__ = ("kind", "args", "attrs", "complex", "groups", "parent", "source", "line")

    def __init__(self, kind, args, parent, source, line):
        self.kind = kind
        self.args = args
        self.attrs = {}
        self.complex = {}
        self.groups = []
        self.parent = parent
        self.source = source
        self.line = line

    def __repr__(self):
        return f"Group({self.kind} ({', '.join(self.args)}), line {self.line})"

    def find(self, kind, arg=None):
        for group in self.groups:
            if group.kind == kind and (arg is None or arg in group.args):
                return group
        return None

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def library(self):
        group = self
        while group.parent is not None and group.kind != "library":
            group = group.parent
        return group

    def where(self):
        return f"{self.source}:{self.line}"

    def table(self):
        return table(self)


def _tokens(text, source):
    tokens = []
    for match in _TOKEN.finditer(text):
        kind = match.lastindex
        if kind == _END:
            tokens.append((_END, "", len(text)))
            return tokens
        if kind == _BAD:
            start = match.start(_BAD)
            line = text.count("\n", 0, start) + 1
            found = match.group(_BAD)
            if found == "/*":
                raise LibertyError(f"{source}:{line}: comment is not terminated")
            if found == '"':
                raise LibertyError(f"{source}:{line}: string is not terminated on its line")
            if found == "\\":
                raise LibertyError(f"{source}:{line}: backslash is not at the end of a line")
            raise LibertyError(f"{source}:{line}: unexpected character {found!r}")
        value = match.group(kind)
        if kind == _STRING and "\\" in value:
            value = re.sub(r"\\\r?\n", "", value)
        tokens.append((kind, value, match.start(kind)))
    raise LibertyError(f"{source}: tokenizer stopped before the end of the file")


def parse(text, source="<text>"):
    tokens = _tokens(text, source)
    root = Group("", [], None, source, 1)
    newline = "\n"
    stack = [root]
    line, counted = 1, 0
    i = 0

    def at(position):
        return f"{source}:{text.count(newline, 0, position) + 1}"

    while True:
        kind, value, position = tokens[i]
        if kind == _END:
            break
        if kind == _PUNCT:
            if value == "}":
                if len(stack) == 1:
                    raise LibertyError(f"{at(position)}: unbalanced braces, '}}' closes no group")
                stack.pop()
                i += 1
                if tokens[i][1] == ";" and tokens[i][0] == _PUNCT:
                    i += 1
                continue
            if value == ";":
                i += 1
                continue
            raise LibertyError(f"{at(position)}: expected a statement, found {value!r}")
        if kind == _STRING:
            raise LibertyError(f"{at(position)}: expected a statement, found a string")

        name = value
        group = stack[-1]
        next_kind, next_value, _ = tokens[i + 1]

        # simple attribute
        if next_kind == _PUNCT and next_value == ":":
            i += 2
            words = []
            while tokens[i][0] in (_WORD, _STRING):
                words.append(tokens[i][1])
                i += 1
            end_kind, end_value, end_position = tokens[i]
            if not words:
                raise LibertyError(f"{at(end_position)}: attribute {name} has no value")
            if end_kind == _PUNCT and end_value == ";":
                i += 1
            elif not (end_kind == _PUNCT and end_value == "}"):
                found = "the end of the file" if end_kind == _END else repr(end_value)
                raise LibertyError(f"{at(end_position)}: attribute {name} is not closed by ';' "
                                   f"(found {found})")
            group.attrs[name] = " ".join(words)
            continue

        if not (next_kind == _PUNCT and next_value == "("):
            found = "the end of the file" if next_kind == _END else repr(next_value)
            raise LibertyError(f"{at(position)}: cannot parse the statement {name!r}, "
                               f"found {found} after it")

        # argument list
        i += 2
        args, words = [], []
        while True:
            arg_kind, arg_value, arg_position = tokens[i]
            i += 1
            if arg_kind in (_WORD, _STRING):
                words.append(arg_value)
            elif arg_kind == _PUNCT and arg_value in ",)":
                if words:
                    args.append(" ".join(words))
                    words = []
                if arg_value == ")":
                    break
            elif arg_kind == _END:
                raise LibertyError(f"{at(position)}: the arguments of {name} are not closed by ')'")
            else:
                raise LibertyError(f"{at(arg_position)}: unexpected {arg_value!r} in the "
                                   f"arguments of {name}")

        # group or complex attribute
        follow_kind, follow_value, _ = tokens[i]
        if follow_kind == _PUNCT and follow_value == "{":
            line += text.count("\n", counted, position)
            counted = position
            child = Group(name, args, group, source, line)
            group.groups.append(child)
            stack.append(child)
            i += 1
        else:
            group.complex.setdefault(name, []).append(args)
            if follow_kind == _PUNCT and follow_value == ";":
                i += 1

    if len(stack) > 1:
        raise LibertyError(f"{stack[-1].where()}: unbalanced braces, {stack[-1].kind} "
                           f"({', '.join(stack[-1].args)}) is not closed")
    libraries = root.groups
    if len(libraries) != 1 or libraries[0].kind != "library" or root.attrs or root.complex:
        raise LibertyError(f"{source}: expected exactly one library group at the top level")
    library = libraries[0]
    library.parent = None
    return library


def read(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except OSError as error:
        raise LibertyError(f"{path}: cannot be read ({error.strerror})") from None
    return parse(text, str(path))


def _numbers(args, group, name):
    text = ",".join(args).strip(" ,\t\r\n")
    if not text:
        return []
    try:
        return [float(word) for word in _NUMBERS.split(text)]
    except ValueError:
        raise LibertyError(f"{group.where()}: {group.kind} has a non-numeric {name}") from None


def _template(group):
    if not group.args:
        return None
    library = group.library()
    for candidate in library.groups:
        if candidate.kind.endswith("template") and group.args[0] in candidate.args:
            return candidate
    return None


def table(group):
    if isinstance(group, Table):
        return group
    if "index_3" in group.complex:
        raise LibertyError(f"{group.where()}: {group.kind} has an index_3, three-dimensional "
                           "tables are not supported")
    if "values" not in group.complex:
        raise LibertyError(f"{group.where()}: {group.kind} has no values")
    template = None
    indexes = []
    for name in ("index_1", "index_2"):
        if name in group.complex:
            indexes.append(_numbers(group.complex[name][0], group, name))
            continue
        template = template or _template(group)
        if template is not None and name in template.complex:
            indexes.append(_numbers(template.complex[name][0], template, name))
        else:
            indexes.append([])
    index_1, index_2 = indexes
    if not index_1 and index_2:
        raise LibertyError(f"{group.where()}: {group.kind} has an index_2 but no index_1")
    for name, index in (("index_1", index_1), ("index_2", index_2)):
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise LibertyError(f"{group.where()}: {group.kind} {name} is not increasing")

    rows = group.complex["values"][0]
    flat = _numbers(rows, group, "values")
    row_count = max(len(index_1), 1)
    column_count = max(len(index_2), 1)
    shape = f"{len(index_1)} x {len(index_2)}" if index_2 else f"{len(index_1)}"
    if len(flat) != row_count * column_count:
        raise LibertyError(f"{group.where()}: {group.kind} has {len(flat)} values, its index "
                           f"is {shape if index_1 else 'scalar'}")
    if index_2 and len(rows) > 1:
        lengths = [len(_numbers([row], group, "values")) for row in rows]
        if len(rows) != row_count or any(length != column_count for length in lengths):
            raise LibertyError(f"{group.where()}: {group.kind} rows do not fit its {shape} index")
    values = [flat[row * column_count:(row + 1) * column_count] for row in range(row_count)]
    return Table(index_1, index_2, values)


def _bracket(index, point, axis, where):
    if len(index) == 1:
        if point != index[0]:
            raise LibertyError(f"{where}: {axis} {point:g} is not the table's one index point "
                               f"{index[0]:g}")
        return 0, 0, 0.0
    if not index[0] <= point <= index[-1]:
        raise LibertyError(f"{where}: {axis} {point:g} lies outside the index range "
                           f"{index[0]:g} to {index[-1]:g}, and is not extrapolated")
    upper = min(bisect_right(index, point), len(index) - 1)
    lower = upper - 1
    return lower, upper, (point - index[lower]) / (index[upper] - index[lower])


def lookup(group, x, y=None):
    """Interpolate a table at index_1 = x and index_2 = y, bilinearly (linearly in 1-D)."""
    data = table(group)
    where = group.where() if isinstance(group, Group) else "table"
    if not data.index_1:
        if y is not None:
            raise LibertyError(f"{where}: a scalar table takes no index point")
        return data.values[0][0]
    if data.index_2 and y is None:
        raise LibertyError(f"{where}: a two-dimensional table needs both index points")
    if not data.index_2 and y is not None:
        raise LibertyError(f"{where}: a one-dimensional table takes only index_1")

    row_low, row_high, row_share = _bracket(data.index_1, x, "index_1", where)
    if not data.index_2:
        low, high = data.values[row_low][0], data.values[row_high][0]
        return low + (high - low) * row_share
    column_low, column_high, column_share = _bracket(data.index_2, y, "index_2", where)
    values = data.values
    near = values[row_low][column_low] + (values[row_low][column_high]
                                          - values[row_low][column_low]) * column_share
    far = values[row_high][column_low] + (values[row_high][column_high]
                                          - values[row_high][column_low]) * column_share
    return near + (far - near) * row_share
