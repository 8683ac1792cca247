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


def via_side(k):
    """Width of a metal line that holds via k with the side enclosure (V1.c, Vn.c) only."""
    return via_size(k) + 2 * tech().rule(f"{VIA_RULES[k]}_c")


def via_positions(k, lo, hi):
    """Centres of as many vias k as fit in a column between metal ends lo and hi, end-caps
    (V1.c1, Vn.c1) included, at the via space and centred in the span."""
    s, cap = via_size(k), tech().rule(f"{VIA_RULES[k]}_c1")
    pitch = s + tech().rule(f"{VIA_RULES[k]}_b")
    span = hi - lo - 2 * cap
    if span + 1e-9 < s:
        raise ValueError(f"{VIAS[k]} column: {hi - lo:.3f} um holds no via with its end-caps")
    count = int((span - s) / pitch + 1e-6) + 1
    used = (count - 1) * pitch + s
    # the slack split on the 5 nm grid, so that every via edge stays on it
    slack = GRID_DBU * int((span - used) / 2 * 1000 / GRID_DBU + 1e-6) / 1000
    first = lo + cap + s / 2 + slack
    return [round(first + i * pitch, 4) for i in range(count)]


def cut(cell, k, x, y):
    """The via k square alone, centred on (x, y); the caller's metal encloses it."""
    s = via_size(k)
    return rect(cell, f"{VIAS[k]}.drawing", x - s / 2, y - s / 2, x + s / 2, y + s / 2)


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
    """A port: metal k (or a metal's name, 'TopMetal2'), its pin shape and the net's label, all on
    one box; returns the box in um."""
    name = METALS[k] if isinstance(k, int) else k
    rect(cell, f"{name}.drawing", x1, y1, x2, y2)
    b = rect(cell, f"{name}.pin", x1, y1, x2, y2)
    cell.shapes(layer(cell, f"{name}.pin")).insert(db.Text(net, db.Trans(b.center().x, b.center().y)))
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
