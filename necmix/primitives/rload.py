import math

import klayout.db as db

from necmix import passives, pcells, wiring
from necmix.primitives import guardring
from necmix.primitives.row import currents, need, um_box
from necmix.tech import tech, cut_capacity_ma, line_capacity_ma

STRIP_GAP_UM = 0.30   # poly to poly; pSD, SalBlock and EXTBlock of neighbours merge
PIN_H_UM = 0.60       # Metal2 beyond each head, for the pin
STRIPS = "DABD"       # a dummy strip at each end


def head_contacts(w_um):
    """Contacts that the kit counts across a head of width w_um, as its PCell's current limit does."""
    pitch = tech().rule("Cnt_a") + tech().rule("Cnt_b")
    return max(1, math.floor((w_um - 2 * tech().rule("Cnt_d") + tech().rule("Cnt_b")) / pitch + 1e-6))


def _heads(layout, ci):
    """The strip's two Metal1 heads (bottom, top) in um, measured from the PCell."""
    cell = layout.cell(ci)

    def boxes(name):
        li = wiring.layer(cell, name)
        return sorted((s.box for s in cell.shapes(li).each() if s.is_box()), key=lambda b: b.bottom)

    heads, bodies = boxes("Metal1.drawing"), boxes("PolyRes.drawing")
    if len(heads) != 2 or len(bodies) != 1:
        raise RuntimeError(f"unexpected rppd PCell: {len(heads)} Metal1 heads, {len(bodies)} bodies")
    return [um_box(b) for b in heads]


def rload(layout, r_ohm, w_um, name="rload", nets=("p", "n", "com", "vss"), i_ma=None):
    """A matched pair of straight rppd resistors of r_ohm each, side by side between two dummy strips.

    The body length comes from r_ohm with the kit model's heads and width offset. Each resistor's
    top head is its own pin (p, n) and both bottom heads join on com, all on Metal2; the dummies'
    heads are tied to the substrate ring. i_ma gives the DC current of p, n and com in mA; any one
    resistor may carry a port's whole current. Returns (cell, ports) as the other primitives do.
    """
    p, n, com, vss = nets
    i = currents(i_ma, (p, n, com))
    l_um = passives.rppd_drawn_um(r_ohm, w_um)
    ci = pcells.rppd(layout, w_um, l_um)
    heads = _heads(layout, ci)
    (bx1, by1, bx2, by2), (tx1, ty1, tx2, ty2) = heads
    v1_x = wiring.via_positions(1, bx1, bx2)

    # worst case: one resistor carries the largest port current
    worst = max(i.values())
    need("a resistor body", worst, w_um * tech().param("rppdG2_ipspec") * 1e3)
    need("a head's contacts", worst, cut_capacity_ma("Cont", head_contacts(w_um)))
    need("a head's Via1 row", worst, cut_capacity_ma(1, len(v1_x)))
    need("a head's Metal2 pad", worst, line_capacity_ma(2, min(bx2 - bx1, by2 - by1 + PIN_H_UM)))

    strips = layout.create_cell(name + "_strips")
    pitch = w_um + STRIP_GAP_UM
    for k in range(len(STRIPS)):
        strips.insert(db.CellInstArray(ci, db.Trans(wiring.dbu(k * pitch), 0)))

    # HEADS
    x_a, x_b = pitch, 2 * pitch
    for x0 in (x_a, x_b):
        for y in ((by1 + by2) / 2, (ty1 + ty2) / 2):
            for x in v1_x:
                wiring.cut(strips, 1, x0 + x, y)
    top = {}
    for key, x0 in (("A", x_a), ("B", x_b)):
        top[key] = wiring.rect(strips, "Metal2.drawing", x0 + tx1, ty1, x0 + tx2, ty2 + PIN_H_UM)
    bottom = wiring.rect(strips, "Metal2.drawing", x_a + bx1, by1 - PIN_H_UM, x_b + bx2, by2)

    # RING
    top_cell, (dx, dy), sides = guardring.enclose(layout, name, strips, um_box(strips.bbox()))

    # dummy heads out to the ring's left and right sides
    x_last = (len(STRIPS) - 1) * pitch
    for hx1, hy1, hx2, hy2 in heads:
        wiring.rect(top_cell, "Metal1.drawing", sides[0][2], hy1 + dy, hx2 + dx, hy2 + dy)
        wiring.rect(top_cell, "Metal1.drawing", x_last + hx1 + dx, hy1 + dy, sides[2][0], hy2 + dy)

    def moved(b):
        return (b.left * 1e-3 + dx, b.bottom * 1e-3 + dy, b.right * 1e-3 + dx, b.top * 1e-3 + dy)

    ports = {p: [(2, moved(top["A"]))], n: [(2, moved(top["B"]))], com: [(2, moved(bottom))], vss: [(1, sides[1])]}
    for net, pieces in ports.items():
        for k, b in pieces:
            wiring.pin(top_cell, k, *b, net)
    return top_cell, ports
