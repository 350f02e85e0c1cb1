# =============================================================================
# rules.py    own latch-up and wide-line spacing checks
# =============================================================================
"""Usage: python3 -m alyra.rules GDS [TOPCELL]

Measures IHP SG13G2 rule LU.b and the wide-line spacing rules on a GDS file,
prints 'name = number' lines, and exits non-zero on any violation or on a
check that can't run.
"""

import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# -----------------------------------------------------------------------------
# Rules
# -----------------------------------------------------------------------------

TIE_REACH_UM = 20.0
CIRCLE_POINTS = 256
DISTANCE_STEP_UM = 0.005


@dataclass(frozen=True)
class WideRule:
    name: str
    width_um: float
    run_um: float
    space_um: float


WIDE_RULES = {
    "Metal1": [WideRule("M1.e", 0.30, 1.0, 0.22), WideRule("M1.f", 10.0, 10.0, 0.60)],
    "Metal2": [WideRule("M2.e", 0.39, 1.0, 0.24), WideRule("M2.f", 10.0, 10.0, 0.60)],
    "Metal3": [WideRule("M3.e", 0.39, 1.0, 0.24), WideRule("M3.f", 10.0, 10.0, 0.60)],
    "Metal4": [WideRule("M4.e", 0.39, 1.0, 0.24), WideRule("M4.f", 10.0, 10.0, 0.60)],
    "Metal5": [WideRule("M5.e", 0.39, 1.0, 0.24), WideRule("M5.f", 10.0, 10.0, 0.60)],
    "TopMetal2": [WideRule("TM2.bR", 5.0, 50.0, 5.0)],
}

LAYERS = {
    "Activ": "Activ.drawing",
    "pSD": "pSD.drawing",
    "nSD_block": "nSD.block",
    "NWell": "NWell.drawing",
    "PWell_block": "PWell.block",
    "Cont": "Cont.drawing",
    **{metal: f"{metal}.drawing" for metal in WIDE_RULES},
}


class RuleError(Exception):
    """A check that can't run."""


# -----------------------------------------------------------------------------
# Kit layer table
# -----------------------------------------------------------------------------

def layer_table_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer table can't be found")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def layer_table(path=None):
    """Layer and datatype of every layer this script reads, from the kit's .lyp."""
    path = Path(path) if path else layer_table_path()
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the kit's layer table {path}: {error}") from error
    sources = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            sources[name.strip()] = (int(layer), int(datatype))
    missing = [name for name in LAYERS.values() if name not in sources]
    if missing:
        raise RuleError(f"the kit's layer table {path} lacks {', '.join(missing)}")
    return {key: sources[name] for key, name in LAYERS.items()}


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

@dataclass
class Design:
    layout: db.Layout
    cell: db.Cell
    layers: dict

    def region(self, key):
        layer, datatype = self.layers[key]
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        region = db.Region(self.cell.begin_shapes_rec(index))
        region.merge()
        return region

    def um(self, value):
        return round(value / self.layout.dbu)


def load(path, top=None, layers=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}") from error
    if top:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops) or "none"
            raise RuleError(f"{path} has {len(tops)} top cells ({names}); name one")
        cell = layout.cell(tops[0])
    return Design(layout, cell, layers or layer_table())


# -----------------------------------------------------------------------------
# LU.b: N+ outside a well within reach of a substrate tie
# -----------------------------------------------------------------------------

@dataclass
class LatchUp:
    nplus_areas: int
    ties: int
    violations: int
    farthest_um: float
    places: list = field(default_factory=list)


def circle(radius):
    # The polygon lies inside the true circle, so a point it covers is
    # certainly within reach and the check errs on the safe side.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * step / CIRCLE_POINTS)))
        for step in range(CIRCLE_POINTS)
    ])


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(radius))


def latch_up(design):
    activ = design.region("Activ")
    wells = design.region("NWell") + design.region("PWell_block")
    nplus = activ - design.region("pSD") - design.region("nSD_block") - wells
    ties = (activ & design.region("pSD")) - wells
    ties = ties.interacting(design.region("Cont"))
    if nplus.is_empty():
        raise RuleError("no N+ area outside a well, so LU.b has nothing to measure")

    areas = nplus.count()
    if ties.is_empty():
        places = [polygon.bbox().center() for polygon in nplus.each()]
        return LatchUp(areas, 0, areas, math.inf, places)

    reach = design.um(TIE_REACH_UM)
    far = uncovered(nplus, ties, reach)
    offending = nplus.interacting(far)
    places = [polygon.bbox().center() for polygon in far.each()]

    # farthest point, by bisection on the reach
    low, high = 0, reach
    box = nplus.bbox() + ties.bbox()
    while not uncovered(nplus, ties, high).is_empty():
        low, high = high, high + max(reach, box.width() + box.height())
    step = design.um(DISTANCE_STEP_UM)
    while high - low > step:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return LatchUp(areas, ties.count(), offending.count(), high * design.layout.dbu, places)


# -----------------------------------------------------------------------------
# Wide-line spacing
# -----------------------------------------------------------------------------

@dataclass
class Spacing:
    layer: str
    shapes: int
    wide_lines: int
    violations: int
    places: list = field(default_factory=list)


def wide_part(metal, design, width_um):
    # Shrinking by half the width removes every part that is not wider, and
    # growing back restores the wide parts alone.
    half = design.um(width_um / 2)
    return (metal.sized(-half).sized(half)) & metal


def wide_spacing(design, layer):
    metal = design.region(layer)
    rules = WIDE_RULES[layer]
    wide_lines = metal.interacting(wide_part(metal, design, rules[0].width_um)).count()
    markers = db.Region()
    for rule in rules:
        wide = wide_part(metal, design, rule.width_um)
        narrow = metal - wide
        space = design.um(rule.space_um)
        run = design.um(rule.run_um) + 1

        # Wide parts are checked against each other and against the narrow
        # rest, never against the whole layer: a wide part lies on its own
        # metal, and shielding would then hide every wide-to-wide space.
        markers += wide.space_check(space, False, db.Metrics.Euclidian, None, run, None).polygons()
        markers += wide.separation_check(
            narrow, space, False, db.Metrics.Euclidian, None, run, None, True,
            db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
            db.Region.IgnoreProperties, db.ZeroDistanceMode.NeverIncludeZeroDistance).polygons()
    markers.merge()
    places = [polygon.bbox().center() for polygon in markers.each()]
    return Spacing(layer, metal.count(), wide_lines, markers.count(), places)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

@dataclass
class Result:
    latch_up: LatchUp
    spacing: list
    dbu: float

    @property
    def violations(self):
        return self.latch_up.violations + sum(layer.violations for layer in self.spacing)


def check(path, top=None, layers=None):
    design = load(path, top, layers)
    found = latch_up(design)
    spacing = [wide_spacing(design, layer) for layer in WIDE_RULES]
    if not any(layer.shapes for layer in spacing):
        raise RuleError("no metal on Metal1 to Metal5 or TopMetal2, so no spacing can be measured")
    return Result(found, spacing, design.layout.dbu)


def place(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def lines(result):
    dbu = result.dbu
    found = result.latch_up
    text = [
        f"lu_b_nplus_areas = {found.nplus_areas}",
        f"lu_b_ties = {found.ties}",
        f"lu_b_farthest_um = {found.farthest_um:.3f}" if math.isfinite(found.farthest_um) else "lu_b_farthest_um = inf",
        f"lu_b_violations = {found.violations}",
    ]
    text += [f"* lu_b: N+ beyond {TIE_REACH_UM:g} um of a substrate tie near {place(point, dbu)}" for point in found.places[:10]]
    for layer in result.spacing:
        key = layer.layer.lower()
        text.append(f"{key}_wide_lines = {layer.wide_lines}")
        text.append(f"{key}_wide_space_violations = {layer.violations}")
        text += [f"* {key}: space beside a wide line too small near {place(point, dbu)}" for point in layer.places[:10]]
    return text


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        result = check(*argv)
    except RuleError as error:
        print(f"error: rules: {error}", file=sys.stderr)
        return 1
    for line in lines(result):
        print(line)
    print(f"rules = {'FAIL' if result.violations else 'PASS'}")
    return 1 if result.violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
