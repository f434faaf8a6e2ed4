"""Latch-up and wide-metal spacing check"""

import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# Kit layers as layer and datatype
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_DISTANCE = 20.0

# Name, layer, space, wider than, run above (um)
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

# Approximate a circle by an inscribed polygon, so a zone never reaches past its radius.
CIRCLE_SIDES = 128
RESOLUTION = 0.005


class CannotCheck(Exception):
    pass


@dataclass
class Finding:
    rule: str
    count: int
    worst: float = None
    where: tuple = None
    measure: str = "apart"

    def line(self):
        counted = f"{self.rule:7s} {self.count} violation" + ("" if self.count == 1 else "s")
        if self.count == 0:
            return counted
        if math.isinf(self.worst):
            return f"{counted}, no substrate tie in the cell"
        x, y = self.where
        return f"{counted}, worst {self.worst:.3f} um {self.measure} at ({x:.3f}, {y:.3f})"


def load(path, top=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotCheck(f"cannot read {path}: {error}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CannotCheck(f"{path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CannotCheck(f"{path} has {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def active_and_ties(layout, cell):
    active = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    digisub = region(layout, cell, "DigiSub")

    # Derive the p-well as the kit does
    pwell_gap = digisub - digisub.sized(-max(1, round(0.001 / layout.dbu)))
    outside = region(layout, cell, "NWell") + region(layout, cell, "PWell.block") + pwell_gap
    n_active = active - (psd + region(layout, cell, "nSD.block"))
    ties = active & psd
    return n_active - outside, ties - outside


def zone(ties, radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return ties.minkowski_sum(db.Polygon(points)).merged()


def check_latchup(layout, cell, limit=TIE_DISTANCE):
    dbu = layout.dbu
    n_active, ties = active_and_ties(layout, cell)
    far = (n_active - zone(ties, limit / dbu)).merged()
    if far.is_empty():
        return Finding("LU.b", 0)
    if ties.is_empty():
        return Finding("LU.b", far.count(), math.inf)

    # Search the radius that just covers every far part, with the ties clipped near them
    low = limit / dbu
    box = far.bbox() + ties.bbox()
    high = math.hypot(box.width(), box.height()) * 1.01 + 2
    left = far
    while (high - low) * dbu > RESOLUTION:
        middle = (low + high) / 2
        near = ties & far.sized(math.ceil(middle))
        uncovered = far - zone(near, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low, left = middle, uncovered
    centre = left.bbox().center()
    return Finding("LU.b", far.count(), high * dbu, (centre.x * dbu, centre.y * dbu), "from a tie")


def check_spacing(layout, cell, rule):
    name, layer, space, width, run = rule
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    if layer == "TopMetal2":
        wide = metal - region(layout, cell, "IND")
    else:
        wide = metal

    # Keep lines wider than the limit
    half = round(width / dbu / 2)
    wide = wide.sized(-half).sized(half)

    # Measure unshielded, because a wide line's own edges otherwise shield every space beside it.
    pairs = metal.separation_check(
        wide,
        round(space / dbu),
        metrics=db.Metrics.Euclidian,
        min_projection=round(run / dbu) + 1,
        shielded=False,
    )
    if pairs.is_empty():
        return Finding(name, 0)
    markers = pairs.polygons(1).merged()
    worst = min(pairs.each(), key=lambda pair: pair.distance())
    centre = worst.bbox().center()
    return Finding(name, markers.count(), worst.distance() * dbu, (centre.x * dbu, centre.y * dbu))


def check(layout, cell):
    yield check_latchup(layout, cell)
    for rule in SPACING_RULES:
        yield check_spacing(layout, cell, rule)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args(argv)

    # Read the layout
    try:
        layout, cell = load(arguments.gds, arguments.top)
    except CannotCheck as error:
        print(f"check_rules: {error}", flush=True)
        return 2
    shapes = sum(region(layout, cell, name).count() for name in LAYERS)
    if shapes == 0:
        print(f"check_rules: {cell.name} has no shapes on the checked layers", flush=True)
        return 2
    print(f"check_rules: {arguments.gds}, top cell {cell.name}, {shapes} shapes", flush=True)

    # Measure each rule
    total = 0
    for finding in check(layout, cell):
        print(finding.line(), flush=True)
        total += finding.count
    verdict = "FAIL" if total else "PASS"
    print(f"check_rules: {verdict}, violations in all {total}", flush=True)
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
