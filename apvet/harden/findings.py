from dataclasses import dataclass


class DeckError(Exception):
    pass


@dataclass
class Finding:
    """One finding of a rule, with its marker in the cell's own coordinates (um).

    marker is a DBox, DPolygon or DEdgePair; value is the measured figure, where there is one.
    """
    rule: str
    cell: str
    text: str
    marker: object
    value: float = None
