"""An interdigitated sg13_lv_nmos differential pair in its own substrate ring.

Ports: d_p and d_n (Metal3, left and right), g_p and g_n (Metal2 gate connectors, left
and right), the common source (Metal3 pad at the centre) and vss (the ring, Metal1).
With the default pattern the layout turns into itself, p for n, under a half turn.
"""

import klayout.db as db

from necmix import wiring
from necmix.primitives import row, guardring

RING_MARGIN_UM = 0.60


def diffpair(layout, w_um, l_um, fingers, pattern="ABBABAAB", model="sg13_lv_nmos",
             name="diffpair", nets=("d_p", "d_n", "g_p", "g_n", "tail", "vss")):
    """Draw the pair: each device w_um / l_um in `fingers` fingers; returns (cell, ports).

    ports maps a net name to (metal index, (x1, y1, x2, y2) in um).
    """
    d_p, d_n, g_p, g_n, tail, vss = nets
    row_cell, geo = row.draw_row(layout, name + "_row", w_um, l_um, fingers, pattern, model)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(row_cell.cell_index(), db.Trans()))
    x1, y1, x2, y2 = geo["bbox"]
    m = RING_MARGIN_UM
    outer, sides = guardring.ring(top, x1 - m, y1 - m, x2 + m, y2 + m)
    tie_ring(top, geo["ties"], x1 - m, x2 + m)
    ports = {
        d_p: (3, geo["exits"]["d_A"]),
        d_n: (3, geo["exits"]["d_B"]),
        g_p: (2, geo["conn"]["g_A"]),
        g_n: (2, geo["conn"]["g_B"]),
        tail: (3, geo["exits"]["s"]),
        vss: (1, sides[1]),
    }
    for net, (k, b) in ports.items():
        wiring.pin(top, k, *b, net)
    return top, ports


def tie_ring(cell, ties, x_ring_left, x_ring_right):
    """Carry each dummy gate tie on Metal1 to the ring's inner edge."""
    for x, y, direction in ties:
        # half into the ring's Metal1, so the tie overlaps it rather than touching an edge
        x_end = x_ring_left - guardring.ACT_W_UM / 2 if direction < 0 else x_ring_right + guardring.ACT_W_UM / 2
        wiring.hwire(cell, 1, x_end, x, y, row.LINE_W_UM)
