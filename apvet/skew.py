import argparse
import sys

from apvet.liberty import LibertyError, lookup, read

# the middle index point of the delay tables, in ns and pF
MIDDLE = (0.1, 0.012)
LIMIT = 0.05


class SkewError(Exception):
    pass


def delays(library, cell, output, related, point=MIDDLE):
    group = library.find("cell", cell)
    if group is None:
        raise SkewError(f"no cell {cell} in the Liberty")
    pin = group.find("pin", output)
    if pin is None:
        raise SkewError(f"{cell} has no pin {output}")
    arcs = [timing for timing in pin.all("timing")
            if timing.attrs.get("related_pin") == related and "when" not in timing.attrs]
    if len(arcs) != 1:
        raise SkewError(f"{cell}: {len(arcs)} arcs from {related} to {output}, not one")
    figures = {}
    for edge in ("rise", "fall"):
        table = arcs[0].find(f"cell_{edge}")
        if table is None:
            raise SkewError(f"{cell}: the arc from {related} has no cell_{edge}")
        figures[edge] = lookup(table, *point)
    return figures


def skew(library, cell, output, first, second, point=MIDDLE):
    """The larger of the rise and the fall mismatch between two inputs' delays, over the faster."""
    one = delays(library, cell, output, first, point)
    other = delays(library, cell, output, second, point)
    mismatch = {}
    for edge in ("rise", "fall"):
        fast = min(one[edge], other[edge])
        if fast <= 0:
            raise SkewError(f"{cell}: a {edge} delay of {fast} ns")
        mismatch[edge] = abs(one[edge] - other[edge]) / fast
    return max(mismatch.values()), one, other


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apvet.skew")
    parser.add_argument("liberty")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("inputs", nargs=2)
    args = parser.parse_args(argv)
    try:
        worst, one, other = skew(read(args.liberty), args.cell, args.output, *args.inputs)
    except (SkewError, LibertyError) as error:
        print(f"apvet.skew: {error}", file=sys.stderr)
        return 1
    first, second = args.inputs
    for edge in ("rise", "fall"):
        print(f"{edge}: {first} {one[edge] * 1e3:.1f} ps, {second} {other[edge] * 1e3:.1f} ps")
    verdict = "within" if worst <= LIMIT else "past"
    print(f"skew {worst * 100:.2f}%, {verdict} the {LIMIT * 100:.0f}% limit")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
