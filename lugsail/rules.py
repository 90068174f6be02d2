"""LU.b and wide-metal spacing on a layout's flattened top cell: python3 -m lugsail.rules FILE.gds ...

Exit status 1 on a violation, 2 on a layout that can't be checked. The rules follow the kit's KLayout DRC
deck (Latch-up 7.2, Metal1 5.16, Metal(n) 5.17, TopMetal2 5.25), but LU.b is stricter: every point of N+
must lie within 20 um (Euclidean) of a tie, where the deck passes an N+ shape that touches at all the tie
grown in octagon steps.
"""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# The kit's drawing layers (the DRC deck's layer definitions): name -> (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Layers that every drawn block has: without them nothing here is measured
REQUIRED = ["Activ", "Metal1"]

LU_B_UM = 20.0
CIRCLE_POINTS = 2048


@dataclass
class Spacing:
    """A wide-metal rule: parts wider than wide_um need space_um to metal beside them over a run above run_um."""
    name: str
    layer: str
    wide_um: float
    run_um: float
    space_um: float


SPACING = [
    Spacing("M1.e", "Metal1", 0.3, 1.0, 0.22),
    Spacing("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[rule for n in range(2, 6) for rule in (Spacing(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24),
                                             Spacing(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))],
    Spacing("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# min_space_um looks this many rule spaces away
WINDOW = 2.0


class RuleError(Exception):
    pass


@dataclass
class Result:
    layout: str
    rule: str
    violations: int = 0
    figures: dict = field(default_factory=dict)
    markers: list = field(default_factory=list)
    error: str = ""

    def line(self):
        if self.error:
            return f"{self.layout} {self.rule} error: {self.error}"
        if self.rule == "LU.b":
            return f"{self.layout} LU.b worst_um = {self.figures['worst_um']} violations = {self.violations}"
        return (f"{self.layout} {self.rule} violations = {self.violations} "
                f"min_space_um = {self.figures['min_space_um']} wide_parts = {self.figures['wide_parts']}")


def load(path):
    """The layout and its single top cell; RuleError when it can't be read or holds nothing."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"unreadable layout {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} is empty")
    return layout, top


def read_layers(layout, top):
    """Every layer of LAYERS as a flat, merged region (empty where the layout lacks the layer)."""
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    missing = [name for name in REQUIRED if regions[name].is_empty()]
    if missing:
        names = ", ".join(f"{name} {LAYERS[name][0]}/{LAYERS[name][1]}" for name in missing)
        raise RuleError(f"no shapes on {names}")
    return regions


def reach(ties, radius):
    """Every point within radius (database units) of a tie: each convex piece grown, its corners rounded."""
    if radius <= 0:
        return ties.dup()
    grown = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        # mode 5 keeps the corners sharp; the arc's centre then falls on the tie's own corner
        grown.insert(piece.sized(radius, radius, 5).round_corners(0, radius, CIRCLE_POINTS))
    return grown.merged()


def latchup(layout_name, regions, dbu):
    """LU.b: the farthest point of N+ Activ outside NWell from a substrate tie (P+ Activ outside NWell)."""
    result = Result(layout_name, "LU.b")
    digisub = regions["DigiSub"]
    # outside NWell, PWell:block and the DigiSub edge, as the deck's pwell
    not_pwell = regions["NWell"] + regions["PWell.block"] + (digisub - digisub.sized(-1))
    activ = regions["Activ"]
    n_plus = (activ - (regions["pSD"] + regions["nSD.block"])) - not_pwell
    ties = (activ & regions["pSD"]) - not_pwell
    if n_plus.is_empty():
        result.error = "no N+ Activ outside NWell: LU.b not evaluated"
        return result
    limit = round(LU_B_UM / dbu)
    uncovered = (n_plus - reach(ties, limit)).merged()
    result.violations = uncovered.count()
    for piece in uncovered.each():
        box = piece.bbox().to_dtype(dbu)
        result.markers.append(f"uncovered N+ from ({box.left:.3f}, {box.bottom:.3f}) "
                              f"to ({box.right:.3f}, {box.top:.3f})")
    if ties.is_empty():
        result.figures["worst_um"] = "inf"
        result.markers.append("no substrate tie")
        return result
    # smallest radius that covers all N+ (binary search to one database unit)
    span = (n_plus + ties).bbox()
    low, high = -1, math.ceil(math.hypot(span.width(), span.height())) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    result.figures["worst_um"] = f"{high * dbu:.3f}"
    return result


def spacing(layout_name, regions, rule, dbu):
    """A wide-metal rule in the deck's form: metal against its parts wider than the limit."""
    result = Result(layout_name, rule.name)
    metal = regions[rule.layer]
    source = metal - regions["IND"] if rule.layer == "TopMetal2" else metal
    half = round(rule.wide_um / 2 / dbu)
    wide = source.sized(-half).sized(half)
    run = round(rule.run_um / dbu) + 1

    def pairs(distance):
        return metal.separation_check(wide, distance, min_projection=run)

    violations = pairs(round(rule.space_um / dbu))
    result.violations = violations.count()
    for pair in violations.each():
        box = pair.bbox().to_dtype(dbu)
        result.markers.append(f"space {pair.distance() * dbu:.3f} um at ({box.center().x:.3f}, "
                              f"{box.center().y:.3f})")
    near = [pair.distance() for pair in pairs(round(WINDOW * rule.space_um / dbu)).each()]
    result.figures["min_space_um"] = f"{min(near) * dbu:.3f}" if near else \
        f"none_within_{WINDOW * rule.space_um:g}"
    result.figures["wide_parts"] = wide.count()
    return result


def layout_name(path):
    name = Path(path).name
    for suffix in (".txt", ".gds", ".oas"):
        name = name.removesuffix(suffix)
    return name


def check(path):
    """Results of every rule on one layout; RuleError when the layout can't be checked at all."""
    name = layout_name(path)
    layout, top = load(path)
    regions = read_layers(layout, top)
    results = [latchup(name, regions, layout.dbu)]
    results += [spacing(name, regions, rule, layout.dbu) for rule in SPACING]
    return results


def main(argv):
    if not argv:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            results = check(path)
        except RuleError as error:
            print(f"{layout_name(path)} error: {error}")
            status = 2
            continue
        for result in results:
            print(result.line())
            for marker in result.markers[:20]:
                print(f"    {result.rule} {marker}")
            if result.error:
                status = 2
            elif result.violations and status == 0:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
