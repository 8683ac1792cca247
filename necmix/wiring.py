"""Wires, vias, via stacks, pins and labels on metal, in um, meeting the kit's rules once.

Every helper takes coordinates in um and draws into a klayout.db.Cell. Rule values
(widths, via sizes, enclosures) are read from necmix.tech, so a pad drawn here meets the
via's end-cap enclosure on every side. A lone pad is under Metal2's minimum area: the
caller's wires, which join the pads, carry that rule.
"""

import klayout.db as db

from necmix.tech import tech, METALS, VIAS, METAL_RULES, VIA_RULES

GRID_DBU = 5  # the kit's drawing grid, 5 nm


def dbu(x_um):
    """um -> database units, on the 5 nm drawing grid."""
    return GRID_DBU * int(round(x_um * 1000 / GRID_DBU))


def box(x1, y1, x2, y2):
    """A db.Box from corners in um (any order)."""
    return db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))


def layer(cell, name):
    """The layer index of a kit layer name ('Metal2.drawing') in the cell's layout."""
    ln, dt = tech().layer(name)
    return cell.layout().layer(ln, dt)


def rect(cell, name, x1, y1, x2, y2):
    """One rectangle on a kit layer; returns its db.Box."""
    b = box(x1, y1, x2, y2)
    cell.shapes(layer(cell, name)).insert(b)
    return b


def metal_width(k):
    return tech().rule(f"{METAL_RULES[k]}_a")


def metal_space(k):
    return tech().rule(f"{METAL_RULES[k]}_b")


def via_size(k):
    return tech().rule(f"{VIA_RULES[k]}_a")


def via_pad(k):
    """Side of the square metal pad that encloses via k with its end-cap (V1.c1, Vn.c1) on every side."""
    return via_size(k) + 2 * tech().rule(f"{VIA_RULES[k]}_c1")


def hwire(cell, k, x1, x2, y, w):
    """A horizontal wire on metal k centred on y."""
    _check_width(k, w)
    return rect(cell, f"{METALS[k]}.drawing", x1, y - w / 2, x2, y + w / 2)


def vwire(cell, k, x, y1, y2, w):
    """A vertical wire on metal k centred on x."""
    _check_width(k, w)
    return rect(cell, f"{METALS[k]}.drawing", x - w / 2, y1, x + w / 2, y2)


def _check_width(k, w):
    if w + 1e-9 < metal_width(k):
        raise ValueError(f"{METALS[k]} wire of {w} um is under the kit's minimum width {metal_width(k)} um")


def via(cell, k, x, y):
    """One via k (metal k to k+1) centred on (x, y), with a pad on both metals that holds the
    end-cap enclosure on every side. Returns the pad box in um (x1, y1, x2, y2)."""
    s = via_size(k)
    rect(cell, f"{VIAS[k]}.drawing", x - s / 2, y - s / 2, x + s / 2, y + s / 2)
    p = via_pad(k) / 2
    pad = (x - p, y - p, x + p, y + p)
    for m in (k, k + 1):
        rect(cell, f"{METALS[m]}.drawing", *pad)
    return pad


def via_stack(cell, k_from, k_to, x, y):
    """Vias from metal k_from up to metal k_to, one above the other at (x, y)."""
    lo, hi = min(k_from, k_to), max(k_from, k_to)
    for k in range(lo, hi):
        via(cell, k, x, y)


def pin(cell, k, x1, y1, x2, y2, net):
    """A port: metal k, its pin shape and the net's label, all on one box; returns the box in um."""
    name = METALS[k]
    rect(cell, f"{name}.drawing", x1, y1, x2, y2)
    b = rect(cell, f"{name}.pin", x1, y1, x2, y2)
    cell.shapes(layer(cell, f"{name}.pin")).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
