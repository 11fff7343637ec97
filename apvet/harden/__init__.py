from apvet.harden.deck import Result, Target, main, report, run, targets, write_markers
from apvet.harden.findings import DeckError, Finding
from apvet.harden.storage import Pair, closest, storage_pairs

__all__ = ["DeckError", "Finding", "Pair", "Result", "Target", "closest", "main", "report", "run",
           "storage_pairs", "targets", "write_markers"]
