import klayout.db as db

from necmix import wiring
from necmix.primitives import row, guardring

SHIELD_UM = 0.30  # vss line on Metal3 between the two rows' facing buses


def quad(layout, w_um, l_um, fingers, pattern="ABBA", model="sg13_lv_nmos", name="quad",
         nets=("a", "b", "lo_p", "lo_n", "out_p", "out_n", "vss"), i_ma=None):
    """The four-switch quad in its substrate ring, each switch w_um / l_um in `fingers` fingers.

    Row a on top holds the switches on a (out_p/lo_p as A, out_n/lo_n as B); row b below is its
    mirror image on b (out_n/lo_p as A, out_p/lo_n as B), so lo_p joins both rows' left
    connectors and lo_n the right ones. Each switch drains into a Metal3 bus of its own: out_p
    is row a's top bus and row b's upper bus, out_n row a's lower bus and row b's bottom bus,
    each piece labelled, for the block to join. A grounded Metal3 line shields the two facing
    buses between the rows. i_ma gives the DC current of a, b, out_p and out_n in mA.
    """
    a, b, lo_p, lo_n, out_p, out_n, vss = nets
    i = row.currents(i_ma, (a, b, out_p, out_n))
    row_cell, geo = row.draw_row(layout, name + "_row", w_um, l_um, fingers, pattern, model,
                                 i_drain_ma=max(i[out_p], i[out_n]), i_source_ma=max(i[a], i[b]),
                                 gate_ends=2)
    core = layout.create_cell(name + "_core")
    x1, y1, x2, y2 = geo["bbox"]
    gap = row.SHEET_GAP_UM
    y_m = geo["bus"]["B"][1] - gap - SHIELD_UM / 2
    core.insert(db.CellInstArray(row_cell.cell_index(), db.Trans()))
    mirror = db.Trans(db.Trans.M0, 0, wiring.dbu(2 * y_m))
    core.insert(db.CellInstArray(row_cell.cell_index(), mirror))

    def flip_y(y):
        return 2 * y_m - y

    def flip_box(bx):
        return (bx[0], flip_y(bx[3]), bx[2], flip_y(bx[1]))

    # LO connectors of equal length, each from row a's far top line to row b's
    pad = wiring.via_pad(1)
    y_hi = geo["far_top"] + pad / 2
    lo_conn = [row.um_box(wiring.vwire(core, 2, x, flip_y(y_hi), y_hi, pad)) for x in geo["x_connect"]]

    # the core at the centre of its ring
    top, (dx, dy), sides = guardring.enclose(layout, name, core, (x1, flip_y(y2), x2, y2))

    def moved(bx):
        return (bx[0] + dx, bx[1] + dy, bx[2] + dx, bx[3] + dy)

    # shield, tied to the ring at both ends
    x_ring = [(sides[0][0] + sides[0][2]) / 2, (sides[2][0] + sides[2][2]) / 2]
    wiring.hwire(top, 3, x_ring[0] - pad / 2, x_ring[1] + pad / 2, y_m + dy, SHIELD_UM)
    for x in x_ring:
        wiring.via_stack(top, 1, 3, x, y_m + dy)
        wiring.vwire(top, 2, x, y_m + dy - row.CONNECT_H_UM / 2, y_m + dy + row.CONNECT_H_UM / 2, pad)

    ports = {
        a: [(3, moved(geo["sheet"]))],
        b: [(3, moved(flip_box(geo["sheet"])))],
        lo_p: [(2, moved(lo_conn[0]))],
        lo_n: [(2, moved(lo_conn[1]))],
        out_p: [(3, moved(geo["bus"]["A"])), (3, moved(flip_box(geo["bus"]["B"])))],
        out_n: [(3, moved(geo["bus"]["B"])), (3, moved(flip_box(geo["bus"]["A"])))],
        vss: [(1, sides[1])],
    }
    for net, pieces in ports.items():
        for k, bx in pieces:
            wiring.pin(top, k, *bx, net)
    return top, ports
