import itertools
from dataclasses import dataclass

import klayout.db as kdb

from apvet.graph import storage_loops
from apvet.harden.findings import DeckError, Finding
from apvet.netlist import devices

RULE = "HARD.SN"
DIFFUSIONS = ("nsd", "psd")
# a separation search this far out finds the closest pair of any storage nodes in a cell
SEARCH = 50.0


@dataclass
class Pair:
    """The closest same-type diffusions of two storage nodes of one loop."""
    cell: str
    loop: str
    nodes: tuple
    diffusion: str
    spacing: float
    edges: kdb.DEdgePair

    def finding(self, limit):
        return Finding(RULE, self.cell, f"{RULE} {self.cell} {self.nodes[0]} {self.nodes[1]} "
                       f"{self.diffusion} {self.spacing:.4f} um < {limit:.3f} um",
                       self.edges, self.spacing)


def closest(first, second, dbu):
    """The closest approach of two regions, in um, with its edge pair, or None.

    The distance is taken from the edge pair in um, because KLayout's own distance is a
    whole number of database units and rounds a diagonal just under the limit up to it.
    """
    if first.is_empty() or second.is_empty():
        return None
    found = [pair.to_dtype(dbu) for pair in first.separation_check(second,
                                                                    round(SEARCH / dbu)).each()]
    if not found:
        return None
    edges = min(found, key=lambda pair: (pair.distance(), str(pair)))
    return edges.distance(), edges


def storage_pairs(extraction, sequential):
    """Every pair of storage nodes of every loop, at its closest same-type spacing.

    A sequential cell with no loop is an error, never a clean cell.
    """
    loops = storage_loops(devices(extraction))
    if sequential and not loops:
        raise DeckError(f"{extraction.cell}: declared sequential, but no storage loop was found")
    nets = extraction.nets()
    dbu = extraction.l2n.internal_layout().dbu
    pairs = []
    for loop in loops:
        for first, second in itertools.combinations(loop.nodes, 2):
            best = None
            for kind in DIFFUSIONS:
                found = closest(extraction.diffusion(nets[first], kind),
                                extraction.diffusion(nets[second], kind), dbu)
                if found is not None and (best is None or found[0] < best[1]):
                    best = (kind, *found)
            if best is not None:
                kind, spacing, edges = best
                pairs.append(Pair(extraction.cell, str(loop), (first, second), kind,
                                  round(spacing, 6), edges))
    return sorted(pairs, key=lambda pair: (pair.spacing, pair.nodes))


def report(top, pairs, limit):
    lines = [f"{RULE} on {top}: storage pairs in same-type diffusion at least {limit:.3f} um "
             "apart",
             f"{'cell':<18} {'loop':<24} {'pair':<20} {'type':<5} {'spacing (um)':>13}"]
    for pair in pairs:
        flag = "  finding" if pair.spacing < limit - 1e-9 else ""
        lines.append(f"{pair.cell:<18} {pair.loop:<24} {'/'.join(pair.nodes):<20} "
                     f"{pair.diffusion:<5} {pair.spacing:>13.4f}{flag}")
    return lines
