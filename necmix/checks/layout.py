import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from necmix.tech import KitError, tech

CIRCLE_SIDES = 1024  # a disc's sides: 0.1 nm over the true radius at 20 um


class Unreadable(Exception):
    pass


@dataclass
class Finding:
    rule: str
    cell: str
    x_um: float
    y_um: float
    value: float
    limit: float
    text: str
    order: float  # larger is worse

    def line(self):
        return (f"{self.rule} cell={self.cell} x={self.x_um:.3f} y={self.y_um:.3f} "
                f"value={self.value:.3f} limit={self.limit:.3f} ({self.text})")


# INPUT
def open_cell(gds, cell_name=None):
    """The layout of a GDS file and its cell (the top cell when none is named)."""
    if not gds:
        raise Unreadable("no layout given (-rd gds=PATH)")
    if not os.path.isfile(gds):
        raise Unreadable(f"no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as e:
        raise Unreadable(f"cannot read {gds}: {e}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise Unreadable(f"{gds} has no cell {cell_name}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise Unreadable(f"{gds} has {len(tops)} top cells; name one")
        cell = layout.cell(tops[0])
    try:
        known = set(tech().layers.values())
    except KitError as e:
        raise Unreadable(str(e)) from None
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in known and not cell.bbox_per_layer(index).empty():
            raise Unreadable(f"{gds}: layer {info.layer}/{info.datatype} of cell {cell.name} "
                             "is not in the kit's layer table")
    return layout, cell


def region(layout, cell, name):
    """Every shape of a kit layer ('Metal1.drawing') in the cell and below it, merged."""
    try:
        layer, datatype = tech().layer(name)
    except KitError as e:
        raise Unreadable(str(e)) from None
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def rule(key):
    try:
        return tech().rule(key)
    except KitError as e:
        raise Unreadable(str(e)) from None


def dbu(layout, um):
    return int(round(um / layout.dbu))


# DISTANCE
def disc(radius):
    """A polygon around a circle of this radius (database units) whose sides touch it on both
    axes, so a distance along x or y is exact and a diagonal one reads at most 0.1 nm short."""
    if radius <= 0:
        return db.Polygon(db.Box(0, 0, 0, 0))
    r = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(r * math.cos(a)), round(r * math.sin(a)))
              for a in (2 * math.pi * (k + 0.5) / CIRCLE_SIDES for k in range(CIRCLE_SIDES))]
    return db.Polygon(points)


def square(radius):
    return db.Polygon(db.Box(-radius, -radius, radius, radius))


def reach(source, radius, shape=disc):
    """The points within radius (database units) of the source region; shape=square measures
    the larger of the x and y distances. Each edge sweeps a band and each vertex a disc, which
    is far quicker than Region.minkowski_sum with a many-sided disc."""
    if radius <= 0:
        return source.dup()
    if shape is square:
        return source.minkowski_sum(square(radius)).merged()
    round_ = disc(radius)
    parts = [p for p in source.each()]
    for polygon in source.each():
        for edge in polygon.each_edge():
            dx, dy = edge.dx(), edge.dy()
            length = math.hypot(dx, dy)
            if length == 0:
                continue
            nx, ny = -dy * radius / length, dx * radius / length
            a, b = edge.p1, edge.p2
            parts.append(db.Polygon([db.Point(round(a.x + nx), round(a.y + ny)), db.Point(round(b.x + nx), round(b.y + ny)),
                                     db.Point(round(b.x - nx), round(b.y - ny)), db.Point(round(a.x - nx), round(a.y - ny))]))
            parts.append(round_.moved(a.x, a.y))
    return db.Region(parts).merged()


def steps(span):
    """The most tests a halving or doubling search over a range of span values needs, and one spare."""
    return math.ceil(math.log2(max(span, 1))) + 2


def bisect(holds, lo, hi, what):
    """The least value in (lo, hi] at which holds is true, for a holds that is false at lo and
    true from some value up to hi. A search that has not closed in steps(hi - lo) is an error."""
    count = steps(hi - lo)
    for _ in range(count):
        if hi - lo <= 1:
            return hi
        mid = (lo + hi) // 2
        if holds(mid):
            hi = mid
        else:
            lo = mid
    raise Unreadable(f"the {what} search did not close in {count} steps")


def farthest(target, source, shape=disc):
    """The greatest distance (database units) from a point of target to the source, to one
    unit, and the part of target beyond one unit less; (None, None) when the source is empty."""
    if target.is_empty():
        return 0, db.Region()
    if source.is_empty():
        return None, None
    box = target.bbox() + source.bbox()
    widest = math.ceil(math.hypot(box.width(), box.height())) + 1
    hi = bisect(lambda d: (target - reach(source, d, shape)).is_empty(), -1, widest, "distance")
    return hi, target - reach(source, hi - 1, shape)


def centre(layout, piece):
    box = piece.bbox()
    return box.center().x * layout.dbu, box.center().y * layout.dbu


def largest(found):
    return max(found.each(), key=lambda p: (p.area(), p.bbox().left, p.bbox().bottom))


# VERDICT
def run(name, check, g):
    """Run a check on -rd gds=PATH [-rd cell=NAME]: prints the worst finding, each finding and
    a verdict, then exits 0 (clean), 1 (a violation) or 2 (an input it cannot read)."""
    try:
        layout, cell = open_cell(g.get("gds"), g.get("cell"))
        findings, summary = check(layout, cell)
        status = 1 if findings else 0
        if findings:
            worst = max(findings, key=lambda f: f.order)
            print(f"{name} worst: {worst.line()}")
            for f in findings:
                print(f"{name} violation: {f.line()}")
        print(f"{name} {cell.name}: {summary}")
        count = f"{len(findings)} violation" + ("s" if len(findings) > 1 else "")
        print(f"{name}: FAIL ({count})" if findings else f"{name}: PASS")
    except Unreadable as e:
        print(f"{name}: ERROR {e}")
        status = 2
    except Exception as e:  # a crash is never a pass
        print(f"{name}: ERROR {type(e).__name__}: {e}")
        status = 2
    sys.stdout.flush()
    sys.exit(status)
