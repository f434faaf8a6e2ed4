"""Schematic pictures"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# Estimate text extents
# Take xschem's font as 30 units a character and 50 units a line at size 1,
# because xschem in batch mode leaves texts out of its own full-view box.
CHAR_WIDTH = 30.0
LINE_HEIGHT = 50.0
MARGIN = 60.0
SYMBOL_REACH = 80.0
PIXELS_PER_UNIT = 1.0
XSCHEMRC = "tools/xschemrc"


def extents(schematic_text):
    """Give the box x1, y1, x2, y2 that holds every wire, symbol and text."""
    xs, ys = [], []
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+) ", schematic_text, re.M):
        x1, y1, x2, y2 = map(float, match.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for match in re.finditer(r"^C \{[^}]*\} (\S+) (\S+) ", schematic_text, re.M):
        x, y = map(float, match.groups())
        xs += [x - SYMBOL_REACH, x + SYMBOL_REACH]
        ys += [y - SYMBOL_REACH, y + SYMBOL_REACH]
    for match in re.finditer(r"^T \{(.*?)\} (\S+) (\S+) \S+ \S+ (\S+) (\S+) ", schematic_text, re.M | re.S):
        text, x, y, size_x, size_y = match.groups()
        x, y, size_x, size_y = map(float, (x, y, size_x, size_y))
        lines = text.split("\n")
        xs += [x, x + CHAR_WIDTH * size_x * max(len(line) for line in lines)]
        ys += [y, y + LINE_HEIGHT * size_y * len(lines)]
    if not xs:
        raise ValueError("nothing drawn in the schematic")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def drop_formula(svg_text):
    """Drop the rppd and cmim value formulas, which this xschem prints unevaluated."""
    return re.sub(r"<text[^>]*>(R=expr_eng\(|C=\{)[^<]*</text>\n?", "", svg_text)


def inline_styles(svg_text):
    """Move each layer class into attributes, because ImageMagick's own SVG reader nests classes too deeply."""
    styles = {}
    for match in re.finditer(r"\.(l\d+)\{([^}]*)\}", svg_text):
        pairs = [part.split(":", 1) for part in match.group(2).split(";") if ":" in part]
        styles[match.group(1)] = {key.strip(): value.strip() for key, value in pairs}

    def attributes(match):
        tag = match.group(0)
        layer = re.search(r'class="(l\d+)"', tag).group(1)
        tag = re.sub(r'\s*class="l\d+"', "", tag)
        extra = "".join(f' {key}="{value}"' for key, value in styles[layer].items()
                        if f" {key}=" not in tag and f"{key}:" not in tag)
        return re.sub(r"^<(\w+)", lambda name: f"<{name.group(1)}{extra}", tag)

    svg_text = re.sub(r'<[^>]*class="l\d+"[^>]*>', attributes, svg_text)
    return re.sub(r"<style.*?</style>", "", svg_text, flags=re.S)


def render(schematic, picture):
    """Print the schematic to SVG in xschem and convert it to a PNG."""
    x1, y1, x2, y2 = extents(schematic.read_text())
    width = round((x2 - x1) * PIXELS_PER_UNIT)
    height = round((y2 - y1) * PIXELS_PER_UNIT)
    with tempfile.TemporaryDirectory() as scratch:
        svg = Path(scratch) / "picture.svg"
        command = f"xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}"
        # Name the kit, because the user's xschemrc picks its libraries by PDK.
        environment = dict(os.environ)
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        environment.setdefault("PDK", "ihp-sg13g2")
        # Keep undo in memory, because parallel xschem runs otherwise collide on disk.
        subprocess.run(
            ["xschem", "-q", "-x", "--rcfile", XSCHEMRC,
             "--tcl", "set undo_type memory; set dark_colorscheme 0",
             "--command", command, str(schematic)],
            check=True, capture_output=True, text=True, timeout=120, env=environment)
        if not svg.is_file() or svg.stat().st_size == 0:
            raise RuntimeError(f"xschem wrote no SVG for {schematic}")
        svg.write_text(inline_styles(drop_formula(svg.read_text())))
        font = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
        subprocess.run(
            ["convert", "-font", font, str(svg), "-background", "white", "-flatten",
             "-colors", "32", f"PNG8:{picture}"],
            check=True, capture_output=True, text=True, timeout=120)
    return width, height


def main(arguments):
    if len(arguments) != 2:
        print("usage: schematic_png.py SCHEMATIC PICTURE", file=sys.stderr)
        return 2
    for tool in ("xschem", "convert"):
        if shutil.which(tool) is None:
            print(f"schematic_png: {tool} is missing", file=sys.stderr)
            return 1
    schematic, picture = Path(arguments[0]), Path(arguments[1])
    print(f"schematic_png: {schematic} to {picture}")
    width, height = render(schematic, picture)
    print(f"schematic_png: {width} x {height} pixels, {picture.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
