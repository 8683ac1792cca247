"""One row of interdigitated nmos units, two devices A and B on a common terminal: the pair's
and the quad's shared geometry.

A unit is the kit's nmos PCell with two fingers (source, drain, source), so neighbouring
units share their outer source stripe. The row is `D + pattern + D`: a dummy at each end,
gate tied to the ring by the caller, source and drain on the common net. Over the active
area three Metal2 straps run the row's length: A's drains (top), the common source
(middle) and B's drains (bottom). Every gate is contacted at both ends: A's on the near
line above and the far line below, B's on the far line above and the near line below.
With a pattern that reverses into its own swap ('ABBABAAB', 'ABAB') the whole row is
then the same after a half turn with A and B exchanged, so every wire that A sees, B
sees too; this is what keeps the extracted pair free of systematic offset.
"""

import klayout.db as db

from necmix import pcells, wiring
from necmix.tech import tech
from necmix.patterns import PatternError, expand_pattern

LINE_W_UM = 0.30   # gate lines on Metal1: wide enough to cover a contact with end-caps, not 'wide'
LINE_GAP_UM = 0.22  # M1.e holds even if a line is drawn wider later
CONNECT_GAP_UM = 0.24  # Metal2 space to a wide strap (M2.e)
EXIT_UM = 0.60     # Metal3 stub that carries each drain strap out past the gate connector
S_PAD_H_UM = 0.50  # height of the source's Metal3 pad
POLY_IN_UM = 0.10  # where added gate poly starts outside the active: more than Gat.d


def _unit_geometry(layout, ci):
    """Stripe centres, finger spans and the active box of one unit, measured from the PCell."""
    cell = layout.cell(ci)

    def boxes(name):
        li = wiring.layer(cell, name)
        return sorted((s.box for s in cell.shapes(li).each() if s.is_box()), key=lambda b: b.left)

    act = max(boxes("Activ.drawing"), key=lambda b: b.area())
    stripes = [b for b in boxes("Metal1.drawing") if b.height() == act.height()]
    fingers = boxes("GatPoly.drawing")
    if len(stripes) != 3 or len(fingers) != 2:
        raise RuntimeError(f"unexpected nmos PCell: {len(stripes)} stripes, {len(fingers)} fingers")
    um = 1e-3
    return {
        "act": (act.left * um, act.bottom * um, act.right * um, act.top * um),
        "stripes": [b.center().x * um for b in stripes],
        "fingers": [(b.left * um, b.right * um) for b in fingers],
        "pitch": (stripes[2].center().x - stripes[0].center().x) * um,
    }


def draw_row(layout, name, w_um, l_um, fingers, pattern, model="sg13_lv_nmos"):
    """Draw the row as a new cell; returns (cell, geometry) with every box in um.

    w_um, l_um and fingers are one device's (A's and B's are equal); fingers must be even.
    """
    if fingers % 2:
        raise PatternError(f"fingers={fingers}: each unit is two fingers, so a device needs an even count")
    units_each = fingers // 2
    letters = "D" + expand_pattern(pattern, units_each) + "D"
    wf = pcells.check_mos(w_um, l_um, fingers)
    ci = pcells.mos(layout, 2 * wf, l_um, 2, model)
    g = _unit_geometry(layout, ci)
    cell = layout.create_cell(name)
    P, n = g["pitch"], len(letters)
    for i in range(n):
        cell.insert(db.CellInstArray(ci, db.Trans(wiring.dbu(i * P), 0)))

    pad1 = wiring.via_pad(1)
    # straps over the active: three equal tracks
    gap = CONNECT_GAP_UM
    # in whole nm: a strap height of a multiple of 10 nm keeps every edge on the 5 nm grid
    h_nm = (round(wf * 1000) - 2 * round(gap * 1000)) // 3 // 10 * 10
    if h_nm < round(pad1 * 1000):
        raise pcells.SizeError(f"finger width {wf} um leaves {h_nm / 1000:.3f} um straps, under the "
                               f"{pad1:.2f} um that a via needs (fingers of {3 * pad1 + 2 * gap:.2f} um or more)")
    h = h_nm / 1000
    y_strap = {"d_A": wf - h / 2, "s": wf / 2, "d_B": h / 2}
    sx = g["stripes"]
    x_left = sx[0] - pad1 / 2
    x_right = (n - 1) * P + sx[2] + pad1 / 2
    for y in y_strap.values():
        wiring.hwire(cell, 2, x_left, x_right, y, h)

    # stripes: via1 from each stripe to its strap
    sources = sorted({round(i * P + x, 4) for i in range(n) for x in (sx[0], sx[2])})
    for x in sources:
        wiring.via(cell, 1, x, y_strap["s"])
    for i, c in enumerate(letters):
        xd = i * P + sx[1]
        wiring.via(cell, 1, xd, y_strap["s" if c == "D" else f"d_{c}"])

    # gate contacts: near and far lines on both sides
    top, bot = wf, 0.0
    m1_space = tech().rule("M1_b")  # from the stripes' ends, which stop at the active's edge
    y_nT = top + m1_space + LINE_W_UM / 2
    y_fT = y_nT + LINE_W_UM + LINE_GAP_UM
    y_nB = bot - m1_space - LINE_W_UM / 2
    y_fB = y_nB - LINE_W_UM - LINE_GAP_UM
    near = {y_nT, y_nB}  # the lines next to the active; the bar there reaches the fingers' ends
    contact = {"A": (y_nT, y_fB), "B": (y_fT, y_nB), "Dl": (y_fT, y_nB), "Dr": (y_nT, y_fB)}
    xc_units = []
    for i, c in enumerate(letters):
        key = c if c != "D" else ("Dl" if i == 0 else "Dr")
        f0, f1 = g["fingers"]
        xu = i * P
        xc = xu + (f0[0] + f1[1]) / 2
        xc_units.append(xc)
        for y in contact[key]:
            _gate_contact(cell, xu + f0[0], xu + f1[1], [(xu + a, xu + b) for a, b in g["fingers"]],
                          top, bot, y, xc, y in near)

    # gate lines and the connectors that join each device's top and bottom lines
    x_cL = x_left - CONNECT_GAP_UM - pad1 / 2
    x_cR = x_right + CONNECT_GAP_UM + pad1 / 2
    xa = [xc_units[i] for i, c in enumerate(letters) if c == "A"]
    xb = [xc_units[i] for i, c in enumerate(letters) if c == "B"]
    hw = LINE_W_UM / 2
    for y in (y_nT, y_fB):
        wiring.hwire(cell, 1, x_cL, max(xa) + hw, y, LINE_W_UM)
        wiring.via(cell, 1, x_cL, y)
    for y in (y_fT, y_nB):
        wiring.hwire(cell, 1, min(xb) - hw, x_cR, y, LINE_W_UM)
        wiring.via(cell, 1, x_cR, y)
    conn_A = wiring.vwire(cell, 2, x_cL, y_fB - pad1 / 2, y_nT + pad1 / 2, pad1)
    conn_B = wiring.vwire(cell, 2, x_cR, y_nB - pad1 / 2, y_fT + pad1 / 2, pad1)

    # drain straps leave on Metal3 past the connectors; the source has a pad at the centre
    exits = {}
    xv = x_left + pad1 / 2
    wiring.via(cell, 2, xv, y_strap["d_A"])
    exits["d_A"] = wiring.hwire(cell, 3, x_cL - pad1 / 2 - EXIT_UM, xv + pad1 / 2, y_strap["d_A"], pad1)
    xv = x_right - pad1 / 2
    wiring.via(cell, 2, xv, y_strap["d_B"])
    exits["d_B"] = wiring.hwire(cell, 3, xv - pad1 / 2, x_cR + pad1 / 2 + EXIT_UM, y_strap["d_B"], pad1)
    x_mid = ((n - 1) * P + g["act"][2]) / 2
    wiring.via(cell, 2, x_mid, y_strap["s"])
    # a tall pad: Metal3's minimum area (Mn.d) in the width of one via pad
    exits["s"] = wiring.vwire(cell, 3, x_mid, y_strap["s"] - S_PAD_H_UM / 2, y_strap["s"] + S_PAD_H_UM / 2, pad1)

    um = 1e-3
    bb = cell.bbox()
    geo = {
        "letters": letters,
        "unit_x": xc_units,
        "y_strap": y_strap,
        "exits": {k: _um_box(v) for k, v in exits.items()},
        "conn": {"g_A": _um_box(conn_A), "g_B": _um_box(conn_B)},
        # dummy gate ties: (x where the tie starts, y, direction) for the caller to carry to the ring
        "ties": [(xc_units[0] + hw, y_fT, -1), (xc_units[0] + hw, y_nB, -1),
                 (xc_units[-1] - hw, y_nT, +1), (xc_units[-1] - hw, y_fB, +1)],
        "bbox": (bb.left * um, bb.bottom * um, bb.right * um, bb.top * um),
    }
    return cell, geo


def _um_box(b):
    return (b.left * 1e-3, b.bottom * 1e-3, b.right * 1e-3, b.top * 1e-3)


def _gate_contact(cell, x1, x2, fingers, top, bot, y, xc, near):
    """Join a unit's two fingers with a poly bar on line y, contact it, and cover it with Metal1."""
    hw = LINE_W_UM / 2
    c = tech().rule("Cnt_a")
    above = y > top
    edge = top if above else bot
    # poly from POLY_IN_UM outside the active (the PCell's own end-caps overlap it) to the bar
    for a, b in fingers:
        if above:
            wiring.rect(cell, "GatPoly.drawing", a, edge + POLY_IN_UM, b, y + hw)
        else:
            wiring.rect(cell, "GatPoly.drawing", a, y - hw, b, edge - POLY_IN_UM)
    if near:  # the bar reaches down to the fingers' ends
        y_in = (edge + POLY_IN_UM) if above else (edge - POLY_IN_UM)
        wiring.rect(cell, "GatPoly.drawing", x1, y_in, x2, (y + hw) if above else (y - hw))
    else:
        wiring.rect(cell, "GatPoly.drawing", x1, y - hw, x2, y + hw)
    wiring.rect(cell, "Cont.drawing", xc - c / 2, y - c / 2, xc + c / 2, y + c / 2)
    wiring.rect(cell, "Metal1.drawing", xc - hw, y - hw, xc + hw, y + hw)
