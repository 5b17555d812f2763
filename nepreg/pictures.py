"""Layout pictures for the documentation."""

import argparse
import os
import sys
from pathlib import Path

WIDTH = 640
HEIGHT = 480


def layer_properties():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / os.environ.get("PDK", "sky130A") / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not path.is_file():
        raise SystemExit(f"pictures: layer properties {path} not found")
    return path


def draw(gds, png, properties):
    import klayout.db as db
    import klayout.lay as lay

    if not gds.is_file():
        raise SystemExit(f"pictures: {gds} not found, run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise SystemExit(f"pictures: {gds} has no single top cell")

    # Show every level with the kit's colours on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)

    size = png.stat().st_size if png.is_file() else 0
    if size == 0:
        raise SystemExit(f"pictures: no image written for {gds}")
    box = top.dbbox()
    print(f"pictures: {gds} ({box.width():.1f} um by {box.height():.1f} um) -> {png}, "
          f"{size // 1024} kB", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nepreg.pictures",
                                     description="Draw layout pictures with KLayout.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/layout/{cell}.gds")
    parser.add_argument("--out", default="doc/layout_{cell}.png")
    args = parser.parse_args(argv)

    properties = layer_properties()
    for cell in args.cells:
        draw(Path(args.gds.format(cell=cell)), Path(args.out.format(cell=cell)), properties)
    return 0


if __name__ == "__main__":
    sys.exit(main())
