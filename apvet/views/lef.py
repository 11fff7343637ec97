import re
from pathlib import Path


class LefError(RuntimeError):
    pass


def _macro(text, cell, source):
    match = re.search(rf"^MACRO {re.escape(cell)}\n(.*?)^END {re.escape(cell)}$", text,
                      re.S | re.M)
    if match is None:
        raise LefError(f"{source} has no MACRO {cell}")
    return match.group(1)


def check(text, template, cell, source="LEF"):
    """Class, site, size and pin layer of one macro against the slice template."""
    body = _macro(text, cell, source)
    entry = template.cell(cell)
    wanted_class = "CORE" if entry.kind == "row" else "BLOCK"
    found_class = re.search(r"^\s*CLASS (\w+) ;", body, re.M)
    if found_class is None or found_class.group(1) != wanted_class:
        got = found_class.group(1) if found_class else "none"
        raise LefError(f"{source}: {cell} has CLASS {got}, the template wants {wanted_class}")
    site = re.search(r"^\s*SITE (\S+) ;", body, re.M)
    if entry.kind == "row" and (site is None or site.group(1) != template.site_name):
        got = site.group(1) if site else "none"
        raise LefError(f"{source}: {cell} has SITE {got}, the template wants {template.site_name}")
    # a two-row block mirrored in X would move its bias track into the upper row
    wanted_symmetry = "X Y" if entry.kind == "row" else "Y"
    symmetry = re.search(r"^\s*SYMMETRY ([XY ]+?) ;", body, re.M)
    if symmetry is None or symmetry.group(1) != wanted_symmetry:
        got = symmetry.group(1) if symmetry else "none"
        raise LefError(f"{source}: {cell} has SYMMETRY {got}, the template wants "
                       f"{wanted_symmetry}")
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", body, re.M)
    if size is None:
        raise LefError(f"{source}: {cell} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LefError(f"{source}: {cell} has an unreadable SIZE line") from None
    if abs(width - entry.width) > template.grid / 2 or abs(height - entry.height) > template.grid / 2:
        raise LefError(f"{source}: {cell} is {width} by {height} um, the template wants "
                       f"{entry.width} by {entry.height} um")
    for supply, use in (("VDD", "POWER"), ("VSS", "GROUND")):
        block = re.search(rf"^\s*PIN {supply}\n(.*?)^\s*END {supply}$", body, re.S | re.M)
        if block is None or f"USE {use} ;" not in block.group(1):
            raise LefError(f"{source}: {cell} has no {supply} pin of USE {use}")
    pin_layer = template.pin_row_layer if entry.kind == "row" else template.pin_block_layer
    for pin in entry.pins:
        block = re.search(rf"^\s*PIN {re.escape(pin)}\n(.*?)^\s*END {re.escape(pin)}$", body,
                          re.S | re.M)
        if block is None:
            raise LefError(f"{source}: {cell} has no PIN {pin}")
        layers = set(re.findall(r"LAYER (\S+) ;", block.group(1)))
        if layers != {pin_layer}:
            raise LefError(f"{source}: {cell} pin {pin} is on {sorted(layers)}, the template "
                           f"wants {pin_layer}")


def finish(raw, final, template, cell):
    text = Path(raw).read_text()
    check(text, template, cell, source=str(raw))
    Path(final).parent.mkdir(parents=True, exist_ok=True)
    Path(final).write_text(text)
