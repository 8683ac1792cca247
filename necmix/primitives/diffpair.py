from necmix import wiring
from necmix.primitives import row, guardring


def diffpair(layout, w_um, l_um, fingers, pattern="ABBABAAB", model="sg13_lv_nmos",
             name="diffpair", nets=("d_p", "d_n", "g_p", "g_n", "tail", "vss"), i_ma=None):
    """The interdigitated pair in its substrate ring, each device w_um / l_um in `fingers` fingers.

    i_ma gives the DC current of d_p, d_n and tail in mA. Each gate is contacted on one side
    only (g_p above, g_n below), so the two gate nets never run side by side. Returns (cell,
    ports), ports mapping a net to its pieces, each (metal index, (x1, y1, x2, y2) in um).
    """
    d_p, d_n, g_p, g_n, tail, vss = nets
    i = row.currents(i_ma, (d_p, d_n, tail))
    row_cell, geo = row.draw_row(layout, name + "_row", w_um, l_um, fingers, pattern, model,
                                 i_drain_ma=max(i[d_p], i[d_n]), i_source_ma=i[tail], gate_ends=1)
    top, (dx, dy), sides = guardring.enclose(layout, name, row_cell, geo["bbox"])

    def moved(bx):
        return (bx[0] + dx, bx[1] + dy, bx[2] + dx, bx[3] + dy)

    ports = {
        d_p: [(3, moved(geo["bus"]["A"]))],
        d_n: [(3, moved(geo["bus"]["B"]))],
        g_p: [(2, moved(geo["conn"]["g_A"]))],
        g_n: [(2, moved(geo["conn"]["g_B"]))],
        tail: [(3, moved(geo["sheet"]))],
        vss: [(1, sides[1])],
    }
    for net, pieces in ports.items():
        for k, b in pieces:
            wiring.pin(top, k, *b, net)
    return top, ports
