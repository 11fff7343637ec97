import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200


class PictureError(RuntimeError):
    pass


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the PDK's layer properties cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise PictureError(f"no layer properties at {path}")
    return path


def read_layout(gds):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PictureError(f"{gds} is not a readable GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{gds} has {len(tops)} top cells, one is wanted")
    if tops[0].bbox().empty():
        raise PictureError(f"{gds}: cell {tops[0].name} is empty")
    return layout, tops[0]


def render(gds, png, width=WIDTH):
    layout, top = read_layout(gds)
    box = top.dbbox()
    height = round(width * box.height() / box.width())

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    # font 2 is a scalable outline font, and the default bitmap font ignores the label size
    view.set_config("text-font", "2")
    view.set_config("default-text-size", "0.25")
    view.set_config("apply-text-trans", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return top.name, png


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m apvet.views.picture",
                                     description="Render a cell's GDS to a PNG in the PDK's colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=WIDTH, help="picture width in pixels")
    args = parser.parse_args(argv)
    try:
        cell, png = render(args.gds, args.png, args.width)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    print(f"wrote {png} ({cell})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
