import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from necmix.checks.layout import Finding, Unreadable, dbu, region, rule, run  # noqa: E402

# rule name as the kit's deck reports it, metal, key of the kit's table (its _w and _cr keys
# give width and run)
RULES = ([("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
         + [(f"M{k}.{r}", f"Metal{k}", f"Mn_{r}") for k in range(2, 6) for r in ("e", "f")]
         + [("TM2.bR", "TopMetal2", "TM2_bR")])
EXEMPT = {"TopMetal2": "IND.drawing"}  # inductors keep their own spacing


def wide_part(metal, width):
    """The parts of the metal wider than width (database units); a line of exactly width goes."""
    if width % 2:
        raise Unreadable(f"a wide-line width of {width} database units has no exact half")
    return metal.sized(-width // 2).sized(width // 2)


def pairs(layout, cell, metal_name, key, reach_um):
    """Facing edges within reach_um beside the wide parts, over a run longer than the rule's."""
    width, run_um = rule(f"{key}_w"), rule(f"{key}_cr")
    metal = region(layout, cell, f"{metal_name}.drawing")
    wide_from = metal - region(layout, cell, EXEMPT[metal_name]) if metal_name in EXEMPT else metal
    wide = wide_part(wide_from, dbu(layout, width))
    if wide.is_empty():
        return []
    # the run's own length is legal
    found = metal.separation_check(wide, dbu(layout, reach_um), False, db.Region.Euclidian, None,
                                   dbu(layout, run_um) + 1, None)
    return [(p.distance() * layout.dbu, p.bbox().center()) for p in found.each()]


def check(layout, cell):
    findings, closest = [], None
    for name, metal, key in RULES:
        space = rule(key)
        for distance, c in pairs(layout, cell, metal, key, 2 * space):
            x, y = c.x * layout.dbu, c.y * layout.dbu
            if distance < space:
                findings.append(Finding(name, cell.name, x, y, distance, space,
                                        f"{metal} space beside a line wider than {rule(key + '_w'):g} um over a "
                                        f"run above {rule(key + '_cr'):g} um", space - distance))
            elif closest is None or distance - space < closest[0]:
                closest = (distance - space, name, distance, space, x, y)
    if closest:
        _, name, distance, space, x, y = closest
        summary = f"closest wide-line space {name} {distance:.3f} um at x={x:.3f} y={y:.3f} (needs {space:.3f} um)"
    else:
        summary = "no wide line faces another within twice its space"
    return findings, f"{summary}, {len(RULES)} rules on Metal1 to Metal5 and TopMetal2"


if __name__ == "__main__":
    run("wide_metal", check, globals())
