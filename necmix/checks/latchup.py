import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from necmix.checks.layout import Finding, centre, dbu, farthest, largest, reach, region, rule, run  # noqa: E402


def layers(layout, cell):
    """N+ active outside a well, and the substrate ties (p+ active outside NWell, contacted)."""
    activ = region(layout, cell, "Activ.drawing")
    psd = region(layout, cell, "pSD.drawing")
    nwell = region(layout, cell, "NWell.drawing")
    cont = region(layout, cell, "Cont.drawing")
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    return nplus, ties


def check(layout, cell):
    limit = rule("LU_b")
    nplus, ties = layers(layout, cell)
    if nplus.is_empty():
        return [], "no N+ active outside NWell"
    if ties.is_empty():
        x, y = centre(layout, largest(nplus))
        return [Finding("LU.b", cell.name, x, y, float("inf"), limit,
                        "N+ active with no substrate tie in the cell", float("inf"))], "no substrate tie"

    # every N+ area with a part beyond the limit, each at its own worst point
    findings = []
    for area in nplus.interacting(nplus - reach(ties, dbu(layout, limit))).each():
        distance, beyond = farthest(db.Region(area), ties)
        value = distance * layout.dbu
        x, y = centre(layout, largest(beyond))
        findings.append(Finding("LU.b", cell.name, x, y, value, limit,
                                "part of an N+ area this far from a substrate tie", value - limit))
    if findings:
        return findings, f"{ties.count()} substrate ties"
    distance, beyond = farthest(nplus, ties)
    x, y = centre(layout, largest(beyond))
    return [], (f"worst N+ point {distance * layout.dbu:.3f} um from a substrate tie at x={x:.3f} "
                f"y={y:.3f} (LU.b allows {limit:.3f} um), {ties.count()} substrate ties")


if __name__ == "__main__":
    run("latchup", check, globals())
