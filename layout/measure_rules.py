"""Measure LU.b and the wide-line space rules of SG13G2 on drawn blocks."""
import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, CONT = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0
# rule, metal, width above, run above, least space (um)
WIDE_SPACE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_SPACE += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_SPACE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# Edge steps of up to this much are smoothed away before runs are measured, so that a jogged edge
# still counts as one run. The space itself is read on the drawn shapes.
JOG = 0.01

# The circle is a polygon with its corners on the circle, so that a distance is never read short.
# With 512 corners a reach of 20 um is read at most 0.4 nm long.
CIRCLE_POINTS = 512


class LayoutError(Exception):
    pass


@dataclass
class Result:
    rule: str
    block: str
    worst: float      # um; None where nothing was found to measure
    limit: float
    passed: bool
    where: tuple      # (x, y) in um, or None
    about: str


def read(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read it as a layout ({error})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    """A polygon with its corners on a circle of radius (dbu) about the origin."""
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)])


def outside_reach(areas, ties, distance):
    """The parts of areas farther than distance (dbu) from every tie."""
    reach = ties.dup()
    if distance > 0:
        # Region.minkowski_sum gives the same shapes, but is far slower on rings with many holes.
        disc = circle(distance)
        for polygon in ties.each():
            for edge in polygon.each_edge():
                reach.insert(disc.minkowski_sum(edge, False))
    return areas - reach


def tie_reach(layout, cell, block):
    """LU.b: the largest distance from any point of N+ outside an NWell to the nearest substrate tie."""
    activ, psd = region(layout, cell, ACTIV), region(layout, cell, PSD)
    well = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    n_plus = (activ - psd - region(layout, cell, NSD_BLOCK)) - well
    # a tie is P+ Activ that carries a contact under Metal1
    contacted = region(layout, cell, CONT) & region(layout, cell, METALS["Metal1"])
    ties = ((activ & psd) - well).interacting(contacted & activ)
    rule, dbu = "LU.b", layout.dbu
    if n_plus.is_empty():
        return Result(rule, block, None, TIE_REACH, True, None, "no N+ area outside an NWell")
    if ties.is_empty():
        place = n_plus.bbox().center()
        return Result(rule, block, math.inf, TIE_REACH, False, (place.x * dbu, place.y * dbu), "no substrate tie at all")

    # bisect on the reach, to one database unit
    span = n_plus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(span.width(), span.height())) + 2
    left = outside_reach(n_plus, ties, low)
    if left.is_empty():
        return Result(rule, block, 0.0, TIE_REACH, True, None, "every N+ area lies inside a tie")
    while high - low > 1:
        middle = (low + high) // 2
        beyond = outside_reach(n_plus, ties, middle)
        if beyond.is_empty():
            high = middle
        else:
            low, left = middle, beyond
    # where several places tie for the worst, name the lowest, then leftmost
    place = min((polygon.bbox().center() for polygon in left.each()), key=lambda point: (point.y, point.x))
    worst = high * dbu
    return Result(rule, block, worst, TIE_REACH, worst <= TIE_REACH + 1e-9, (place.x * dbu, place.y * dbu),
                  "largest distance from N+ outside an NWell to a substrate tie")


def wide_space(layout, cell, block, rule, metal, width, run, space):
    """The least space beside a line wider than width over a parallel run above run."""
    dbu = layout.dbu
    drawn = region(layout, cell, METALS[metal])
    shapes = drawn.smoothed(round(JOG / dbu), False).merged()
    half = round(width / 2 / dbu)
    wide = shapes.sized(-half).sized(half) & shapes
    about = f"space beside {metal} wider than {width:g} um over a run above {run:g} um"
    if wide.is_empty():
        return Result(rule, block, None, space, True, None, f"no {metal} line wider than {width:g} um")
    search = round(2 * space / dbu)
    # Shielding is off because the wide part's edges lie on the metal's own edges, which would shield them.
    pairs = shapes.separation_check(wide, search, False, db.Region.Euclidian, None, round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return Result(rule, block, None, space, True, None, f"{about}: none within {2 * space:g} um")
    # Smoothing may have moved an edge inwards by up to JOG, so each pair's space is read again on the
    # drawn shapes around it.
    margin = round(2 * JOG / dbu)
    worst, place = None, None
    for pair in pairs.each():
        distance = pair.distance()
        sides = [drawn & db.Region(edge.bbox().enlarged(margin, margin)) for edge in (pair.first, pair.second)]
        drawn_pairs = sides[0].separation_check(sides[1], distance + 1, False, db.Region.Euclidian, None, None, None, False)
        distance = min([distance] + [one.distance() for one in drawn_pairs.each()])
        key = (distance, pair.bbox().center().x, pair.bbox().center().y)
        if worst is None or key < worst:
            worst, place = key, pair.bbox().center()
    worst = worst[0] * dbu
    return Result(rule, block, worst, space, worst >= space - 1e-9, (place.x * dbu, place.y * dbu), about)


def measure(path, cell_name=None):
    layout, cell = read(path, cell_name)
    block = cell.name
    results = [tie_reach(layout, cell, block)]
    results += [wide_space(layout, cell, block, *rule) for rule in WIDE_SPACE]
    return results


def show(result):
    worst = "none" if result.worst is None else "infinite" if math.isinf(result.worst) else f"{result.worst:.3f} um"
    relation = "at most" if result.rule == "LU.b" else "at least"
    where = "" if result.where is None else f" at ({result.where[0]:.3f}, {result.where[1]:.3f})"
    verdict = "pass" if result.passed else "FAIL"
    return f"{verdict}  {result.rule:7} {result.block:10} worst {worst} ({relation} {result.limit:g} um){where}  {result.about}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="the block's cell, where a file has several top cells")
    arguments = parser.parse_args(argv)
    failed = False
    for path in arguments.gds:
        try:
            results = measure(path, arguments.cell)
        except LayoutError as error:
            print(f"ERROR {error}", file=sys.stderr)
            return 2
        for result in results:
            print(show(result))
            failed |= not result.passed
    print("rule measurement: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
