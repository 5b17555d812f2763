# Schematic pictures for the documentation

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from nepreg.netlist import kit_xschem_dir, xschem_environment

PAGE_WIDTH = 1200
# Pixels per xschem unit: below 0.8 the kit symbols' size labels no longer read
SCALE_LIMITS = (0.8, 2.0)
MARGIN = 200
GRID = 10
FONT = Path("/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf")
TIMEOUT = 120


class PictureError(Exception):
    pass


def drawing_extent(text):
    """Bounding box of the wires, instance origins and texts of a schematic, in xschem units."""
    xs, ys = [], []
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", text, re.M):
        x1, y1, x2, y2 = map(float, match.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for match in re.finditer(r"^C \{[^}]*\} (\S+) (\S+) ", text, re.M):
        xs.append(float(match.group(1)))
        ys.append(float(match.group(2)))

    # Estimate each text's size from its characters, since xschem has no font metrics without X
    for match in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) \S+ (\S+) (\S+) (\S+) ", text, re.M | re.S):
        body, x, y, flip, width, height = match.groups()
        lines = body.split("\n")
        across = max(len(line) for line in lines) * float(width) * 32
        down = len(lines) * float(height) * 52
        x, y = float(x), float(y)
        xs += [x, x - across if flip == "1" else x + across]
        ys += [y, y + down]
    if not xs:
        raise PictureError("nothing drawn")
    return min(xs), min(ys), max(xs), max(ys)


def picture_scale(span):
    """Pixels per unit near the page width, in tenths, so that the grid falls on whole pixels."""
    scale = math.floor(PAGE_WIDTH / span * GRID) / GRID
    return min(max(scale, SCALE_LIMITS[0]), SCALE_LIMITS[1])


def export_svg(schematic, svg, scale, extent):
    # Start the area on the grid, since ImageMagick draws every line one pixel wide and
    # greys out a line that falls between two pixels
    x1, y1, x2, y2 = extent
    x1 = math.floor((x1 - MARGIN) / GRID) * GRID
    y1 = math.floor((y1 - MARGIN) / GRID) * GRID
    x2 = math.ceil((x2 + MARGIN) / GRID) * GRID
    y2 = math.ceil((y2 + MARGIN) / GRID) * GRID
    width, height = round((x2 - x1) * scale), round((y2 - y1) * scale)
    if svg.exists():
        svg.unlink()
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    command = [
        "xschem", "--rcfile", str(kit_xschem_dir() / "xschemrc"), "-q", "-x",
        "--tcl", "set dark_colorscheme 0; set undo_type memory; set bespice_listen_port {}",
        "--command", f"xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}; exit",
        str(schematic),
    ]
    try:
        result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                                env=xschem_environment(), timeout=TIMEOUT)
    except FileNotFoundError:
        raise PictureError("xschem not found on PATH")
    if result.returncode != 0 or not svg.is_file() or svg.stat().st_size == 0:
        raise PictureError(f"xschem wrote no SVG for {schematic} (status {result.returncode})\n"
                           + result.stderr.strip())


def inline_styles(text):
    """Write each element's class style into the element itself."""
    style = re.search(r"<style[^>]*>(.*?)</style>", text, re.S)
    if not style:
        raise PictureError("SVG without a style sheet")
    rules = {name: " ".join(body.split())
             for name, body in re.findall(r"\.(l\d+)\{(.*?)\}", style.group(1), re.S)}

    def element(match):
        tag, attributes = match.groups()
        found = re.search(r'\s*class="(l\d+)"', attributes)
        if not found:
            return match.group(0)
        merged = rules[found.group(1)]
        attributes = attributes.replace(found.group(0), "")
        own = re.search(r'\s*style="([^"]*)"', attributes)
        if own:
            # Fill an arc, such as the MIM's curved plate: ImageMagick fills a path but
            # draws no stroke, so an unfilled arc would vanish
            if not re.search(r'd="[^"]*A', attributes):
                merged += " " + own.group(1)
            attributes = attributes.replace(own.group(0), "")
        return f'<{tag} style="{merged}"{attributes}>'

    text = text[:style.start()] + '<style type="text/css">text {font-family: Sans-Serif;}</style>' \
        + text[style.end():]
    return re.sub(r"<(\w+)([^>]*)>", element, text)


def draw(cell, schematic_dir, out_dir, work_dir):
    schematic = schematic_dir / f"{cell}.sch"
    if not schematic.is_file():
        raise PictureError(f"{schematic} not found")
    extent = drawing_extent(schematic.read_text())
    span = max(extent[2] - extent[0], GRID)
    scale = picture_scale(span)

    # Export from xschem, then inline the styles, because ImageMagick's own SVG reader stops
    # with "nested too deeply" on xschem's class style sheet once a sheet has a few hundred
    # elements
    work_dir.mkdir(parents=True, exist_ok=True)
    raw = work_dir / f"{cell}.svg"
    export_svg(schematic, raw, scale, extent)
    svg = work_dir / f"{cell}_inline.svg"
    svg.write_text(inline_styles(raw.read_text()))

    # Render with a named font, trim to the drawing, and leave out the dates so that a
    # picture of an unchanged sheet is the same file
    png = out_dir / f"schematic_{cell}.png"
    command = ["convert", "-font", str(FONT), "-background", "white", str(svg),
               "-trim", "+repage", "-bordercolor", "white", "-border", "24", "-depth", "8", "-strip",
               "-define", "png:exclude-chunks=date,time", str(png)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise PictureError("ImageMagick's convert not found on PATH")
    if result.returncode != 0 or not png.is_file():
        raise PictureError(f"convert failed on {svg}: {result.stderr.strip()}")
    size = subprocess.run(["identify", "-format", "%w x %h", str(png)], capture_output=True,
                          text=True, timeout=TIMEOUT).stdout.strip()
    print(f"schematic_pictures: {schematic} ({span:.0f} units wide, {scale:.2f} px per unit) "
          f"-> {png}, {size} px", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nepreg.schematic_pictures",
                                     description="Draw pictures of the leaf schematics.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--schematics", type=Path, default=Path("xschem"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--work", type=Path, default=Path("build/pictures"))
    args = parser.parse_args(argv)

    if not FONT.is_file():
        print(f"schematic_pictures: font {FONT} not found", file=sys.stderr)
        return 1
    failed = 0
    for cell in args.cells:
        try:
            draw(cell, args.schematics, args.out, args.work)
        except PictureError as error:
            print(f"schematic_pictures: {cell}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
