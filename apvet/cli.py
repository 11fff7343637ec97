import argparse
import importlib.util
import shutil
import sys
from pathlib import Path

from apvet import magic
from apvet.liberty import LibertyError, read
from apvet.template import TemplateError, load_template
from apvet.views import lef, verilog

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build")


def generator(cell):
    path = ROOT / "cells" / cell / "layout.py"
    if not path.is_file():
        raise SystemExit(f"apvet: no generator {path}")
    spec = importlib.util.spec_from_file_location(f"apvet_cells_{cell}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def layout(cells, build):
    template = load_template()
    for cell in cells:
        script = generator(cell).build(template)
        target = build / "tcl" / f"{cell}.tcl"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(script.text())
        print(f"wrote {target}")


def draw(cells, build):
    template = load_template()
    for cell in cells:
        run_dir = build / "magic" / cell
        raw_gds = run_dir / f"{cell}.gds"
        raw_lef = run_dir / f"{cell}.lef"
        raw_mag = run_dir / f"{cell}.mag"
        magic.run_magic(build / "tcl" / f"{cell}.tcl", run_dir, [raw_gds, raw_lef, raw_mag])
        (build / "mag").mkdir(parents=True, exist_ok=True)
        shutil.copyfile(raw_mag, build / "mag" / f"{cell}.mag")
        entry = template.cell(cell)
        magic.finish_gds(raw_gds, build / "gds" / f"{cell}.gds", template, cell,
                         row=entry.kind == "row")
        lef.finish(raw_lef, build / "lef" / f"{cell}.lef", template, cell)
        print(f"wrote {build / 'gds' / cell}.gds and {build / 'lef' / cell}.lef")


def array(cells, build):
    """Abut built blocks into an array cell, for sign-off of their junctions."""
    template = load_template()
    for cell in cells:
        layout = generator(cell).merge(template, build / "gds")
        target = build / "gds" / f"{cell}.gds"
        layout.write(str(target))
        print(f"wrote {target}")


def verilog_models(cells, liberty_path, out_dir):
    library = read(liberty_path)
    for cell in cells:
        cdl = ROOT / "cells" / cell / f"{cell}.cdl"
        target = verilog.write(cell, liberty_path, cdl, out_dir / f"{cell}.v", library)
        print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apvet")
    parser.add_argument("--build", type=Path, default=BUILD)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("layout", "draw", "array"):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="+")
    command = commands.add_parser("verilog")
    command.add_argument("cells", nargs="+")
    command.add_argument("--liberty", type=Path, help="default BUILD/lib/"
                         + verilog.DEFAULT_LIBERTY.name)
    command.add_argument("--out-dir", type=Path, help="default BUILD/verilog")
    args = parser.parse_args(argv)
    try:
        if args.command == "verilog":
            liberty_path = args.liberty or args.build / "lib" / verilog.DEFAULT_LIBERTY.name
            verilog_models(args.cells, liberty_path, args.out_dir or args.build / "verilog")
        else:
            {"layout": layout, "draw": draw, "array": array}[args.command](args.cells, args.build)
    except (magic.MagicError, TemplateError, lef.LefError, LibertyError,
            verilog.VerilogError, ValueError) as error:
        print(f"apvet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
