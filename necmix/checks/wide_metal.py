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


def violations(layout, cell, name, metal_name, key):
    space, width, run_um = rule(key), rule(f"{key}_w"), rule(f"{key}_cr")
    metal = region(layout, cell, f"{metal_name}.drawing")
    wide_from = metal - region(layout, cell, EXEMPT[metal_name]) if metal_name in EXEMPT else metal
    wide = wide_part(wide_from, dbu(layout, width))
    if wide.is_empty():
        return []

    # a facing edge over a projection longer than the run; the run's own length is legal
    pairs = metal.separation_check(wide, dbu(layout, space), False, db.Region.Euclidian, None,
                                   dbu(layout, run_um) + 1, None)
    found = []
    for pair in pairs.each():
        distance = pair.distance() * layout.dbu
        c = pair.bbox().center()
        found.append(Finding(name, cell.name, c.x * layout.dbu, c.y * layout.dbu, distance, space,
                             f"{metal_name} space beside a line wider than {width:g} um over a run above "
                             f"{run_um:g} um", space - distance))
    return found


def check(layout, cell):
    findings = []
    for name, metal, key in RULES:
        findings += violations(layout, cell, name, metal, key)
    return findings, f"{len(RULES)} rules on Metal1 to Metal5 and TopMetal2"


if __name__ == "__main__":
    run("wide_metal", check, globals())
