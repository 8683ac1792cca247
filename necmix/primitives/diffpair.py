from necmix import wiring
from necmix.primitives import row, guardring


def diffpair(layout, w_um, l_um, fingers, pattern="ABBABAAB", model="sg13_lv_nmos",
             name="diffpair", nets=("d_p", "d_n", "g_p", "g_n", "vss"), i_ma=None):
    """The pseudo-differential pair in its substrate ring, each device w_um / l_um in `fingers`
    fingers, its sources on the pair's Metal3 sheet, which is the vss pin and is tied to the
    ring's left side.

    i_ma gives the DC current of d_p, d_n and vss in mA. Each gate is contacted on one side
    only (g_p above, g_n below), so the two gate nets never run side by side. Returns (cell,
    ports), ports mapping a net to its pieces, each (metal index, (x1, y1, x2, y2) in um).
    """
    d_p, d_n, g_p, g_n, vss = nets
    i = row.currents(i_ma, (d_p, d_n, vss))
    row_cell, geo = row.draw_row(layout, name + "_row", w_um, l_um, fingers, pattern, model,
                                 i_drain_ma=max(i[d_p], i[d_n]), i_source_ma=i[vss], gate_ends=1)
    top, (dx, dy), sides = guardring.enclose(layout, name, row_cell, geo["bbox"])

    def moved(bx):
        return (bx[0] + dx, bx[1] + dy, bx[2] + dx, bx[3] + dy)

    # Sheet to ring on the left side only: a Metal3 strip, then Via2 and Via1 columns. The tie
    # carries no DC current, and a second one would close a loop through the ring.
    sx1, sy1, sx2, sy2 = moved(geo["sheet"])
    xc, pad = (sides[0][0] + sides[0][2]) / 2, wiring.via_pad(2) / 2
    wiring.rect(top, "Metal3.drawing", xc - pad, sy1, sx1, sy2)
    wiring.rect(top, "Metal2.drawing", xc - pad, sy1, xc + pad, sy2)
    for y in wiring.via_positions(1, sy1, sy2):
        wiring.via_stack(top, 1, 3, xc, y)

    ports = {
        d_p: [(3, moved(geo["bus"]["A"]))],
        d_n: [(3, moved(geo["bus"]["B"]))],
        g_p: [(2, moved(geo["conn"]["g_A"]))],
        g_n: [(2, moved(geo["conn"]["g_B"]))],
        vss: [(3, (sx1, sy1, sx2, sy2))],
    }
    for net, pieces in ports.items():
        for k, b in pieces:
            wiring.pin(top, k, *b, net)
    return top, ports
