# ----------------------------------------------------------------------------
# rules.py : latch-up and wide-metal spacing of drawn cells
# ----------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from drawing import LAYERS  # noqa: E402  the kit's layer map, shared with the drawn cells

# ----------------------------------------------------------------------------
# Bounds in um
# ----------------------------------------------------------------------------
TIE_REACH = 20.0

# rule      layer        wider than  run over  space
SPACING = [
    ("M1.e",   "Metal1",     0.30,   1.0,  0.22),
    ("M1.f",   "Metal1",    10.00,  10.0,  0.60),
    ("M2.e",   "Metal2",     0.39,   1.0,  0.24),
    ("M2.f",   "Metal2",    10.00,  10.0,  0.60),
    ("M3.e",   "Metal3",     0.39,   1.0,  0.24),
    ("M3.f",   "Metal3",    10.00,  10.0,  0.60),
    ("M4.e",   "Metal4",     0.39,   1.0,  0.24),
    ("M4.f",   "Metal4",    10.00,  10.0,  0.60),
    ("M5.e",   "Metal5",     0.39,   1.0,  0.24),
    ("M5.f",   "Metal5",    10.00,  10.0,  0.60),
    ("TM2.bR", "TopMetal2",  5.00,  50.0,  5.00),
]

# Every drawn cell holds transistors and Metal1, so an empty one of these
# means a wrong file or layer map, never a clean cell.
REQUIRED = ["Activ", "Metal1"]

# The tie reach is grown with a polygon drawn around the circle, so the
# covered area holds every point within the reach and no violation is false.
# At this count the polygon stays within 0.1 nm of a 20 um circle.
CIRCLE_POINTS = 1024


class RuleError(Exception):
    pass


@dataclass
class Result:
    rule: str
    cell: str
    bound: float
    places: list = field(default_factory=list)  # (box in um, figure in um)
    note: str = ""

    def worst(self):
        figures = [figure for _, figure in self.places]
        if not figures:
            return None
        return max(figures) if self.rule == "LU.b" else min(figures)


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------
def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {names}")
    return layout, tops[0]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# LU.b: N+ Activ in PWell within reach of a substrate tie
# ----------------------------------------------------------------------------
def circle(radius):
    outer = radius / math.cos(math.pi / CIRCLE_POINTS)
    return db.Polygon([
        db.Point(round(outer * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(outer * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)])


def reach(ties, radius):
    return ties.minkowski_sum(circle(radius)).merged()


def farthest(area, ties, low, high):
    """Distance in dbu from ties to the farthest point of area, to 1 dbu."""
    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latch_up(layout, cell):
    dbu = layout.dbu
    result = Result("LU.b", cell.name, TIE_REACH)
    activ = region(layout, cell, "Activ")
    pplus = region(layout, cell, "pSD")
    frame = db.Region(cell.bbox())
    pwell = frame - region(layout, cell, "NWell") - region(layout, cell, "PWell.block")

    nplus = (activ - pplus - region(layout, cell, "nSD.block")) & pwell
    ties = activ & pplus & pwell
    if nplus.is_empty():
        raise RuleError(f"{cell.name}: no N+ Activ in PWell, LU.b has nothing to check")

    limit = round(TIE_REACH / dbu)
    if ties.is_empty():
        result.note = "no substrate tie"
        result.places = [(polygon.bbox().to_dtype(dbu), math.inf) for polygon in nplus.each()]
        return result

    span = (nplus + ties).bbox()
    high = math.ceil(math.hypot(span.width(), span.height())) + 1
    for polygon in (nplus - reach(ties, limit)).each():
        distance = farthest(db.Region(polygon), ties, limit, high)
        result.places.append((polygon.bbox().to_dtype(dbu), distance * dbu))
    return result


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def wide_spacing(layout, cell, rule, layer, width, run, space):
    dbu = layout.dbu
    result = Result(rule, cell.name, space)
    metal = region(layout, cell, layer)
    if metal.is_empty():
        result.note = f"no {layer} drawn"
        return result

    # A line is wide where it survives an opening by its bound width.
    half = round(width / 2 / dbu)
    lines = metal - region(layout, cell, "IND") if layer == "TopMetal2" else metal
    wide_edges = lines.sized(-half).sized(half).edges()

    # The run is the length over which the gap faces the wide part itself.
    run = round(run / dbu)
    gaps = metal.space_check(round(space / dbu), False, db.Metrics.Projection,
                             None, run + 1, None)
    for gap in gaps.each():
        beside = max((db.Edges([edge]) & wide_edges).length() for edge in (gap.first, gap.second))
        if beside > run:
            result.places.append((gap.bbox().to_dtype(dbu), gap.distance() * dbu))
    return result


# ----------------------------------------------------------------------------
# Checks of one cell
# ----------------------------------------------------------------------------
def check(layout, cell):
    for name in REQUIRED:
        if region(layout, cell, name).is_empty():
            layer, datatype = LAYERS[name]
            raise RuleError(f"{cell.name}: no {name} ({layer}/{datatype}) drawn")
    results = [latch_up(layout, cell)]
    for rule in SPACING:
        results.append(wide_spacing(layout, cell, *rule))
    return results


def figure(value):
    if value is None:
        return "-"
    return "no tie" if math.isinf(value) else f"{value:.3f}"


def describe(rule, value):
    if rule != "LU.b":
        return f"space {value:.3f} um"
    return "no substrate tie in the cell" if math.isinf(value) else f"{value:.3f} um from a tie"


def report(results):
    lines = [f"{'rule':<8}{'cell':<16}{'violations':>10}  {'worst um':>9}  {'bound um':>8}"]
    for result in results:
        line = (f"{result.rule:<8}{result.cell:<16}{len(result.places):>10}  "
                f"{figure(result.worst()):>9}  {result.bound:>8.2f}")
        lines.append(f"{line}  {result.note}".rstrip())
    for result in results:
        for box, value in result.places:
            lines.append(f"{result.rule} {result.cell} at ({box.left:.3f}, {box.bottom:.3f}) to "
                         f"({box.right:.3f}, {box.top:.3f}): {describe(result.rule, value)}")
    return "\n".join(lines)


def main(paths):
    if not paths:
        print("usage: python3 layout/rules.py CELL.gds ...", file=sys.stderr)
        return 2
    results = []
    try:
        for path in paths:
            results += check(*load(path))
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(report(results))
    violations = sum(len(result.places) for result in results)
    print(f"rules: {len(paths)} cells, {violations} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
