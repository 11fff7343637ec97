from apvet.magic import Script, row_frame, ties

CELL = "apvet_tap"


def build(template):
    entry = template.cell(CELL)
    width = entry.width
    script = Script(CELL, f"cells/{CELL}/layout.py")
    row_frame(script, template, width, vdd_index=1, vss_index=2)

    # ties under the rails, full width, as the PDK's cells have; one contact a site on the
    # site centre, so ties of abutting rows overlap exactly
    ties(script, template, width, "ptap", 0)
    ties(script, template, width, "ntap", template.site_height)
    return script
