"""A closed p+ substrate ring (Activ, pSD, contacts, Metal1) around a box: the body tie of a cell.

The ring is four overlapping sides of one width, so its corners are square and
its contacts never crowd there. It is drawn from rule values, not from a kit macro.
"""

from necmix import wiring
from necmix.tech import tech

ACT_W_UM = 0.40     # wide enough for a contact with Cnt.c on both sides
PSD_ENC_UM = 0.10   # more than pSD.c1, and Cnt.g2 from the contacts
CNT_PITCH_UM = 0.36


def _contacts_along(cell, x1, y1, x2, y2):
    """Contacts in a row or column along the centre line of one ring side."""
    c = tech().rule("Cnt_a")
    horiz = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horiz else (y2 - y1)
    margin = tech().rule("Cnt_c") + 0.05
    n = int((length - 2 * margin - c) // CNT_PITCH_UM) + 1
    used = (n - 1) * CNT_PITCH_UM + c
    start = (length - used) / 2
    for i in range(n):
        o = start + i * CNT_PITCH_UM
        if horiz:
            yc = (y1 + y2) / 2
            wiring.rect(cell, "Cont.drawing", x1 + o, yc - c / 2, x1 + o + c, yc + c / 2)
        else:
            xc = (x1 + x2) / 2
            wiring.rect(cell, "Cont.drawing", xc - c / 2, y1 + o, xc + c / 2, y1 + o + c)


def ring(cell, x1, y1, x2, y2, w_um=ACT_W_UM):
    """A p+ ring whose inner edge is the box (x1, y1, x2, y2), in um.

    Returns the ring's outer box and its four Metal1 sides (left, bottom, right, top).
    """
    if w_um < ACT_W_UM:
        raise ValueError(f"ring width {w_um} um is under {ACT_W_UM} um")
    ox1, oy1, ox2, oy2 = x1 - w_um, y1 - w_um, x2 + w_um, y2 + w_um
    sides = [(ox1, oy1, x1, oy2), (ox1, oy1, ox2, y1), (x2, oy1, ox2, oy2), (ox1, y2, ox2, oy2)]
    for s in sides:
        wiring.rect(cell, "Activ.drawing", *s)
        wiring.rect(cell, "Metal1.drawing", *s)
        wiring.rect(cell, "pSD.drawing", s[0] - PSD_ENC_UM, s[1] - PSD_ENC_UM,
                    s[2] + PSD_ENC_UM, s[3] + PSD_ENC_UM)
    # contacts: full length on the bottom and top sides, between them on the left and right
    _contacts_along(cell, ox1, oy1, ox2, y1)
    _contacts_along(cell, ox1, y2, ox2, oy2)
    _contacts_along(cell, ox1, y1, x1, y2)
    _contacts_along(cell, x2, y1, ox2, y2)
    return (ox1, oy1, ox2, oy2), sides
