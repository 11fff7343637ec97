import re
from pathlib import Path


class LefError(RuntimeError):
    pass


def finish(raw, final, template, cell):
    text = Path(raw).read_text()
    if f"MACRO {cell}" not in text:
        raise LefError(f"{raw} has no MACRO {cell}")
    Path(final).parent.mkdir(parents=True, exist_ok=True)
    Path(final).write_text(text)
