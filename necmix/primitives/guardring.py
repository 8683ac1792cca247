import klayout.db as db

from necmix import wiring
from necmix.tech import tech

ACT_W_UM = 0.40      # wide enough for a contact with Cnt.c on both sides
PSD_ENC_UM = 0.10    # more than pSD.c1, and Cnt.g2 from the contacts
CNT_PITCH_UM = 0.36  # Cnt.a plus Cnt.b is 0.34 um
MARGIN_UM = 0.60     # a primitive's shapes to its ring

# Rings whose cells sit a whole number of pitches apart either share a side, their centre
# lines coinciding, or keep facing centre lines at least GAP_PITCHES apart. pSD.b sets this,
# as two half sides, two pSD enclosures and the 0.31 um space add up to 0.91 um (Act.b needs 0.61 um).
GAP_PITCHES = 3


def _um(x_dbu):
    return x_dbu / 1000


def _contacts(cell, x1, y1, x2, y2):
    """Contacts on every pitch point of a horizontal or vertical line, both ends included (dbu)."""
    c = tech().rule("Cnt_a") / 2
    p = wiring.dbu(CNT_PITCH_UM)
    if y1 == y2:
        points = [(x, y1) for x in range(x1, x2 + 1, p)]
    else:
        points = [(x1, y) for y in range(y1, y2 + 1, p)]
    for x, y in points:
        wiring.rect(cell, "Cont.drawing", _um(x) - c, _um(y) - c, _um(x) + c, _um(y) + c)


def _centre_lines(x1, y1, x2, y2):
    p, hw = wiring.dbu(CNT_PITCH_UM), wiring.dbu(ACT_W_UM / 2)
    bx1, by1, bx2, by2 = (wiring.dbu(v) for v in (x1, y1, x2, y2))
    return (bx1 - hw) // p * p, (by1 - hw) // p * p, -((-bx2 - hw) // p) * p, -((-by2 - hw) // p) * p


def centring(x1, y1, x2, y2):
    """The shift (um, on the 5 nm grid) that centres the box in the ring that ring() draws
    around it; the shifted box gets the same ring."""
    cx1, cy1, cx2, cy2 = _centre_lines(x1, y1, x2, y2)
    dx = wiring.dbu(((cx1 + cx2) / 2000 - (x1 + x2) / 2))
    dy = wiring.dbu(((cy1 + cy2) / 2000 - (y1 + y2) / 2))
    return _um(dx), _um(dy)


def ring(cell, x1, y1, x2, y2):
    """A p+ ring around the box (x1, y1, x2, y2) in um, on the cell's contact pitch grid.

    Each side's centre line is the nearest pitch multiple that keeps the ring clear of the box,
    so the ring grows outward by less than one pitch. Returns the outer box and the four Metal1
    sides (left, bottom, right, top).
    """
    p, hw = wiring.dbu(CNT_PITCH_UM), wiring.dbu(ACT_W_UM / 2)
    cx1, cy1, cx2, cy2 = _centre_lines(x1, y1, x2, y2)

    # the hole's facing sides keep GAP_PITCHES like any others, and pSD.l bounds its area
    nx, ny = (cx2 - cx1) // p, (cy2 - cy1) // p
    if min(nx, ny) < GAP_PITCHES:
        raise ValueError(f"ring around ({x1}, {y1}, {x2}, {y2}) um spans {nx} x {ny} pitches, "
                         f"under the {GAP_PITCHES} that pSD.b needs between facing sides")
    psd_hole = [_um(n * p) - ACT_W_UM - 2 * PSD_ENC_UM for n in (nx, ny)]
    if psd_hole[0] * psd_hole[1] < tech().rule("pSD_l") - 1e-9:
        raise ValueError(f"ring around ({x1}, {y1}, {x2}, {y2}) um leaves a pSD hole of "
                         f"{psd_hole[0] * psd_hole[1]:.4f} um2, under pSD.l")

    ox1, oy1, ox2, oy2 = (_um(v) for v in (cx1 - hw, cy1 - hw, cx2 + hw, cy2 + hw))
    ix1, iy1, ix2, iy2 = (_um(v) for v in (cx1 + hw, cy1 + hw, cx2 - hw, cy2 - hw))
    sides = [(ox1, oy1, ix1, oy2), (ox1, oy1, ox2, iy1), (ix2, oy1, ox2, oy2), (ox1, iy2, ox2, oy2)]
    for s in sides:
        wiring.rect(cell, "Activ.drawing", *s)
        wiring.rect(cell, "Metal1.drawing", *s)
        wiring.rect(cell, "pSD.drawing", s[0] - PSD_ENC_UM, s[1] - PSD_ENC_UM,
                    s[2] + PSD_ENC_UM, s[3] + PSD_ENC_UM)

    # contacts, corners with the left and right sides
    _contacts(cell, cx1, cy1, cx1, cy2)
    _contacts(cell, cx2, cy1, cx2, cy2)
    _contacts(cell, cx1 + p, cy1, cx2 - p, cy1)
    _contacts(cell, cx1 + p, cy2, cx2 - p, cy2)
    return (ox1, oy1, ox2, oy2), sides


def enclose(layout, name, inner, box, margin=MARGIN_UM):
    """A new cell holding `inner`, shifted to the centre of the ring that ring() draws around box
    (um) grown by margin. Returns (cell, (dx, dy) of the shift, the ring's four Metal1 sides)."""
    x1, y1, x2, y2 = box
    dx, dy = centring(x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(wiring.dbu(dx), wiring.dbu(dy))))
    _, sides = ring(top, x1 - margin + dx, y1 - margin + dy, x2 + margin + dx, y2 + margin + dy)
    return top, (dx, dy), sides
