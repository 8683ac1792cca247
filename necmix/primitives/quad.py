"""A four-switch commutating quad of sg13_lv_nmos in its own substrate ring.

Two rows, each a pair on one source: row a on top (a, switches out_p/lo_p and out_n/lo_n)
and row b under it, drawn as row a's mirror image (b, switches out_n/lo_p and out_p/lo_n),
so every switch has the same geometry and the same wiring to its source, gate line and
output. lo_p joins both rows' left gate connectors, lo_n the right ones; the outputs are
cross-coupled by Metal3 columns of one length over the units.
Ports: a, b (Metal3 pads at each row's centre), lo_p, lo_n (Metal2, left and right),
out_p, out_n (Metal3, left and right on row a), vss (the ring, Metal1).
"""

import klayout.db as db

from necmix import wiring
from necmix.primitives import row, guardring
from necmix.primitives.diffpair import tie_ring, RING_MARGIN_UM

ROW_GAP_UM = 0.60  # between the two rows' facing gate lines


def quad(layout, w_um, l_um, fingers, pattern="ABAB", model="sg13_lv_nmos", name="quad",
         nets=("a", "b", "lo_p", "lo_n", "out_p", "out_n", "vss")):
    """Draw the quad: each switch w_um / l_um in `fingers` fingers; returns (cell, ports)."""
    a, b, lo_p, lo_n, out_p, out_n, vss = nets
    row_cell, geo = row.draw_row(layout, name + "_row", w_um, l_um, fingers, pattern, model)
    top = layout.create_cell(name)
    x1, y1, x2, y2 = geo["bbox"]
    # row a as drawn; row b mirrored about the line y = y_m, below row a's bottom edge
    y_m = y1 - ROW_GAP_UM / 2
    top.insert(db.CellInstArray(row_cell.cell_index(), db.Trans()))
    mirror = db.Trans(db.Trans.M0, 0, wiring.dbu(2 * y_m))
    top.insert(db.CellInstArray(row_cell.cell_index(), mirror))

    def flip_y(y):
        return 2 * y_m - y

    def flip_box(bx):
        return (bx[0], flip_y(bx[3]), bx[2], flip_y(bx[1]))

    pad = wiring.via_pad(2)
    # gate connectors of the two rows are one line on each side
    for key in ("g_A", "g_B"):
        c = geo["conn"][key]
        xc = (c[0] + c[2]) / 2
        wiring.vwire(top, 2, xc, flip_y(c[1]) - pad / 2, c[1] + pad / 2, pad)

    # outputs: row a's top strap (out_p) to row b's top strap (its B drains, out_p), and
    # row a's bottom strap (out_n) to row b's bottom strap (its A drains, out_n), one column a unit
    ys = geo["y_strap"]
    for x, c in zip(geo["unit_x"], geo["letters"]):
        if c == "A":
            y_hi, y_lo = ys["d_A"], flip_y(ys["d_B"])
        elif c == "B":
            y_hi, y_lo = ys["d_B"], flip_y(ys["d_A"])
        else:
            continue
        wiring.via(top, 2, x, y_hi)
        wiring.via(top, 2, x, y_lo)
        wiring.vwire(top, 3, x, y_lo - pad / 2, y_hi + pad / 2, pad)

    m = RING_MARGIN_UM
    outer, sides = guardring.ring(top, x1 - m, flip_y(y2) - m, x2 + m, y2 + m)
    tie_ring(top, geo["ties"], x1 - m, x2 + m)
    tie_ring(top, [(x, flip_y(y), d) for x, y, d in geo["ties"]], x1 - m, x2 + m)

    conn_A, conn_B = geo["conn"]["g_A"], geo["conn"]["g_B"]
    ports = {
        a: (3, geo["exits"]["s"]),
        b: (3, flip_box(geo["exits"]["s"])),
        lo_p: (2, conn_A),
        lo_n: (2, conn_B),
        out_p: (3, geo["exits"]["d_A"]),
        out_n: (3, geo["exits"]["d_B"]),
        vss: (1, sides[1]),
    }
    for net, (k, bx) in ports.items():
        wiring.pin(top, k, *bx, net)
    return top, ports
