from apvet.magic import Script, row_frame, snap

CELL = "apvet_tap"
TIE_HALF = 0.15


def build(template):
    entry = template.cell(CELL)
    width = entry.width
    height = template.site_height
    script = Script(CELL, f"cells/{CELL}/layout.py")
    row_frame(script, template, width, vdd_index=1, vss_index=2)

    # ties under the rails, full width, as the PDK's cells have
    script.rect("psd", 0, -TIE_HALF, width, TIE_HALF)
    script.rect("nsd", 0, snap(height - TIE_HALF), width, snap(height + TIE_HALF))

    # one contact a site, on the site centre, so ties of abutting rows overlap exactly
    for site in range(entry.sites):
        x = template.track_x(site)
        script.diff_contact("ptap", x, 0, metal_x=0, metal_y=0)
        script.diff_contact("ntap", x, height, metal_x=0, metal_y=0)
    return script
