import klayout.db as kdb

CELL = "apvet_cmlrow"
# left to right; each latch's pins take its place in the row as a suffix
MEMBERS = ["apvet_cmlbias", "apvet_cmllatch", "apvet_cmllatch"]
SHARED = {"VDD", "VSS", "VBN"}
# text layers of Metal1, Metal2 and Metal3
TEXT_LAYERS = {(8, 25), (10, 25), (30, 25)}


def merge(template, gds_dir):
    """The blocks abutted in one row, their pins relabelled in the top cell."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    sources = {}
    for name in dict.fromkeys(MEMBERS):
        source = kdb.Layout()
        source.read(str(gds_dir / f"{name}.gds"))
        if source.cell(name) is None:
            raise ValueError(f"{gds_dir / name}.gds holds no cell {name}")
        layout.create_cell(name).copy_tree(source.cell(name))
        sources[name] = source
    x = 0.0
    latch = 0
    for name in MEMBERS:
        source = sources[name]
        cell = source.cell(name)
        suffix = ""
        if name != "apvet_cmlbias":
            suffix = str(latch)
            latch += 1
        offset = round(x / layout.dbu)
        top.insert(kdb.CellInstArray(layout.cell(name).cell_index(), kdb.Trans(offset, 0)))
        for index in source.layer_indexes():
            info = source.get_info(index)
            if (info.layer, info.datatype) not in TEXT_LAYERS:
                continue
            layer = layout.layer(info.layer, info.datatype)
            for shape in cell.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.text
                if text.string in SHARED:
                    if text.string == "VBN" or name != MEMBERS[0]:
                        continue
                    label = text.string
                else:
                    label = text.string + suffix
                top.shapes(layer).insert(kdb.Text(label, kdb.Trans(text.x + offset, text.y)))
        x = template.snap(x + template.cell(name).width)
    return layout
