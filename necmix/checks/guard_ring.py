import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from necmix.checks.layout import (Finding, Unreadable, bisect, centre, dbu, farthest, largest, region,  # noqa: E402
                                  run, square, steps)

CONTACT_REACH_UM = 1.0  # in x and y, from any part of a ring to a contact
GAP_SEARCH_UM = 10.0    # the widest gap measured as a gap
DEVICES = ("Activ.drawing", "GatPoly.drawing", "MIM.drawing")


def band(layout, cell):
    """The ring's material: p+ active under Metal1, outside NWell."""
    activ = region(layout, cell, "Activ.drawing")
    p = (activ & region(layout, cell, "pSD.drawing") & region(layout, cell, "Metal1.drawing"))
    return p - region(layout, cell, "NWell.drawing")


def devices(layout, cell, ring):
    """Every device body: active areas apart from the ring's own, gates, poly resistors and MIM."""
    found = region(layout, cell, DEVICES[0]).not_overlapping(ring)
    for name in DEVICES[1:]:
        found += region(layout, cell, name)
    return found.merged()


def holes(ring):
    out = db.Region()
    for polygon in ring.each():
        for h in range(polygon.holes()):
            out.insert(db.Polygon(list(polygon.each_point_hole(h))))
    return out.merged()


def closed(ring, d):
    return ring.sized(d).sized(-d)


def gap(layout, cell, ring, body):
    """The widest gap whose closing puts every device inside a ring, or None."""
    def holds(d):
        return (body - holes(closed(ring, d))).is_empty()

    # doubling, because a closing wider than half the ring's hole fills the hole too
    hi, most = 1, dbu(layout, GAP_SEARCH_UM / 2)
    count = steps(most)
    for _ in range(count):
        if holds(hi):
            break
        if hi >= most:
            return None
        hi = min(2 * hi, most)
    else:
        raise Unreadable(f"the gap search did not close in {count} steps")
    hi = bisect(holds, hi // 2, hi, "gap")
    fill = largest(closed(ring, hi) - closed(ring, hi - 1) - ring)
    x, y = centre(layout, fill)
    pairs = ring.space_check(2 * hi + 1).interacting(db.Region(fill.bbox().enlarged(1, 1)))
    width = max((p.distance() for p in pairs.each()), default=2 * hi) * layout.dbu
    return Finding("ring.closed", cell.name, x, y, width, 0.0, "gap in the ring", width)


def check(layout, cell):
    ring = band(layout, cell)
    if ring.is_empty():
        x, y = centre(layout, cell)
        return [Finding("ring.present", cell.name, x, y, 0.0, 0.0,
                        "no p+ active under Metal1 outside NWell, so no ring", float("inf"))], "no ring"

    body = devices(layout, cell, ring)
    outside = body - holes(ring)
    if not outside.is_empty():
        found = gap(layout, cell, ring, body)
        if found:
            return [found], "ring not closed"
        findings = []
        for piece in outside.each():
            x, y = centre(layout, piece)
            area = piece.area() * layout.dbu ** 2
            findings.append(Finding("ring.inside", cell.name, x, y, area, 0.0,
                                    "um2 of a device outside every closed ring", area))
        return findings, f"{body.count()} device bodies"

    # contacts along each closed ring
    findings = []
    contacts = region(layout, cell, "Cont.drawing") & ring
    for loop in ring.each():
        if not loop.holes():
            continue
        distance, beyond = farthest(db.Region(loop), contacts & db.Region(loop), square)
        if distance is None or distance > dbu(layout, CONTACT_REACH_UM):
            x, y = centre(layout, largest(beyond) if beyond else loop)
            value = float("inf") if distance is None else distance * layout.dbu
            findings.append(Finding("ring.contacts", cell.name, x, y, value, CONTACT_REACH_UM,
                                    "part of the ring this far from a contact", value - CONTACT_REACH_UM))
    return findings, f"{holes(ring).count()} ring holes around {body.count()} device bodies"


if __name__ == "__main__":
    run("guard_ring", check, globals())
