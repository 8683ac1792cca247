import klayout.db as db

from necmix import pcells, wiring
from necmix.tech import tech, line_capacity_ma, cut_capacity_ma
from necmix.patterns import PatternError, expand_pattern

LINE_W_UM = 0.30      # gate lines on Metal1, not 'wide'
LINE_GAP_UM = 0.22    # M1.e holds even if a line is drawn wider later
CONNECT_GAP_UM = 0.24  # Metal2 connector to the outer stubs
POLY_IN_UM = 0.10     # added gate poly starts this far outside the active: more than Gat.d
D_STUB_UM = 0.38      # drain stubs on Metal2, under the 0.39 um at which Mn.e starts
S_STUB_UM = 0.21      # source stubs: a Via1 with its side enclosure
SHEET_GAP_UM = 0.24   # Metal3 sheet to bus (Mn.e between wide lines)
BUS_H_UM = 1.12       # Metal3 drain bus: three Via2 a stub
CONNECT_H_UM = 0.50   # a lone connector pad meets Mn.d


class CurrentError(pcells.SizeError):
    pass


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
    contacts = [b for b in boxes("Cont.drawing") if b.center().x == stripes[0].center().x]
    um = 1e-3
    return {
        "stripe_w": stripes[0].width() * um,
        "stripes": [b.center().x * um for b in stripes],
        "fingers": [(b.left * um, b.right * um) for b in fingers],
        "pitch": (stripes[2].center().x - stripes[0].center().x) * um,
        "contacts": len(contacts),
    }


def need(what, current_ma, capacity_ma):
    if current_ma > capacity_ma + 1e-9:
        raise CurrentError(f"{what} would carry {current_ma:.3f} mA, over the {capacity_ma:.3f} mA "
                           "of the process specification's current table")


def _source_fingers(letters, k):
    """Fingers of one device on the source stripe between units k-1 and k: 2 where both are its."""
    left = letters[k - 1] if k > 0 else "D"
    right = letters[k] if k < len(letters) else "D"
    if left == right and left != "D":
        return 2
    return 1 if "A" in (left, right) or "B" in (left, right) else 0


def draw_row(layout, name, w_um, l_um, fingers, pattern, model="sg13_lv_nmos",
             i_drain_ma=0.0, i_source_ma=0.0, gate_ends=2):
    """One row of interdigitated units of two devices A and B on a common source.

    Each unit is the kit's nmos PCell of two fingers (source, drain, source); neighbours share
    their outer source stripe, and the row is D + pattern + D with a dummy at each end whose
    gate is tied to its own source stripe. Every stripe leaves on its own Metal2 stub with a
    via column: sources up to a Metal3 sheet over the active, A's drains to a Metal3 bus above
    the row and B's to one below. Gates: with gate_ends=2 every finger is contacted at both
    ends (A on the near line above and the far line below, B the other way round); with
    gate_ends=1 A is contacted above and B below only, so the two gate nets never run side by
    side. A pattern that reverses into its own swap makes the row turn into itself under a
    half turn with A and B exchanged.

    i_drain_ma is one device's drain current and i_source_ma the source's; any one device may
    carry either whole. Returns (cell, geometry) with every box in um.
    """
    if fingers % 2:
        raise PatternError(f"fingers={fingers}: each unit is two fingers, so a device needs an even count")
    if gate_ends not in (1, 2):
        raise ValueError(f"gate_ends={gate_ends!r}: a finger is contacted at one end or at both")
    units_each = fingers // 2
    letters = "D" + expand_pattern(pattern, units_each) + "D"
    wf = pcells.check_mos(w_um, l_um, fingers)
    ci = pcells.mos(layout, 2 * wf, l_um, 2, model)
    g = _unit_geometry(layout, ci)
    cell = layout.create_cell(name)
    P, n = g["pitch"], len(letters)
    for i in range(n):
        cell.insert(db.CellInstArray(ci, db.Trans(wiring.dbu(i * P), 0)))

    # worst-case currents: any one device may carry a port's whole current, over its fingers
    i_drain = 2 * i_drain_ma / fingers
    i_source = max(_source_fingers(letters, k) for k in range(n + 1)) * i_source_ma / fingers
    v1 = wiring.via_positions(1, 0.0, wf)
    need("a stripe's contacts", max(i_drain, i_source), cut_capacity_ma("Cont", g["contacts"]))
    need("a stripe's Via1 column", max(i_drain, i_source), cut_capacity_ma(1, len(v1)))
    need("a drain stub", i_drain, line_capacity_ma(2, D_STUB_UM))
    need("a source stub", i_source, line_capacity_ma(2, S_STUB_UM))
    need("a source stub's Via2 column", i_source, cut_capacity_ma(2, len(v1)))
    need("a drain bus", i_drain_ma, line_capacity_ma(3, BUS_H_UM))
    need("the source sheet", i_source_ma, line_capacity_ma(3, wf))

    # STRIPES AND STUBS
    sx = g["stripes"]
    stripe_x = [round(sx[0] + j * (sx[1] - sx[0]), 4) for j in range(2 * n + 1)]
    pad1 = wiring.via_pad(1)
    x_left, x_right = stripe_x[0] - pad1 / 2, stripe_x[-1] + pad1 / 2
    bus_top = (wf + SHEET_GAP_UM, wf + SHEET_GAP_UM + BUS_H_UM)
    bus_bot = (-SHEET_GAP_UM - BUS_H_UM, -SHEET_GAP_UM)
    v2_bus = {"A": wiring.via_positions(2, *bus_top), "B": wiring.via_positions(2, *bus_bot)}
    need("a drain stub's Via2 column", i_drain, cut_capacity_ma(2, len(v2_bus["A"])))
    cap1, cap2 = tech().rule("V1_c1"), tech().rule("Vn_c1")
    for j, x in enumerate(stripe_x):
        c = letters[j // 2] if j % 2 else "S"
        # every stripe: Metal1 widened over a Via1 column
        wiring.rect(cell, "Metal1.drawing", x - wiring.via_side(1) / 2, v1[0] - wiring.via_size(1) / 2 - cap1,
                    x + wiring.via_side(1) / 2, v1[-1] + wiring.via_size(1) / 2 + cap1)
        for y in v1:
            wiring.cut(cell, 1, x, y)
        if c in "AB":
            ys = v2_bus[c]
            y_lo = min(v1[0], ys[0]) - wiring.via_size(2) / 2 - cap2
            y_hi = max(v1[-1], ys[-1]) + wiring.via_size(2) / 2 + cap2
            wiring.rect(cell, "Metal2.drawing", x - D_STUB_UM / 2, y_lo, x + D_STUB_UM / 2, y_hi)
            for y in ys:
                wiring.cut(cell, 2, x, y)
        else:
            # sources and the dummies' middle stripes go up to the sheet
            wiring.rect(cell, "Metal2.drawing", x - S_STUB_UM / 2, v1[0] - wiring.via_size(1) / 2 - cap1,
                        x + S_STUB_UM / 2, v1[-1] + wiring.via_size(1) / 2 + cap1)
            for y in v1:
                wiring.cut(cell, 2, x, y)
    sheet = wiring.rect(cell, "Metal3.drawing", x_left, 0.0, x_right, wf)
    bus_a = wiring.rect(cell, "Metal3.drawing", x_left, bus_top[0], x_right, bus_top[1])
    bus_b = wiring.rect(cell, "Metal3.drawing", x_left, bus_bot[0], x_right, bus_bot[1])

    # GATES
    top, bot = wf, 0.0
    y_nT = top + tech().rule("M1_b") + LINE_W_UM / 2
    y_fT = y_nT + LINE_W_UM + LINE_GAP_UM
    y_nB = bot - tech().rule("M1_b") - LINE_W_UM / 2
    y_fB = y_nB - LINE_W_UM - LINE_GAP_UM
    if gate_ends == 2:
        lines = {"A": (y_nT, y_fB), "B": (y_fT, y_nB)}
    else:
        lines = {"A": (y_nT,), "B": (y_nB,)}
    near = {y_nT, y_nB}
    xc_units = []
    f0, f1 = g["fingers"]
    for i, c in enumerate(letters):
        xu = i * P
        xc = xu + (f0[0] + f1[1]) / 2
        xc_units.append(xc)
        fingers_x = [(xu + a, xu + b) for a, b in g["fingers"]]
        if c == "D":
            # the dummy's gate joins its middle stripe, which is on the source net
            y = y_nB if i == 0 else y_nT
            _gate_contact(cell, xu + f0[0], xu + f1[1], fingers_x, top, bot, y, xc, True)
            xs = xu + sx[1]
            wiring.rect(cell, "Metal1.drawing", xs - g["stripe_w"] / 2, min(y, bot), xs + g["stripe_w"] / 2, max(y, top))
            continue
        for y in lines[c]:
            _gate_contact(cell, xu + f0[0], xu + f1[1], fingers_x, top, bot, y, xc, y in near)

    x_cL = x_left - CONNECT_GAP_UM - pad1 / 2
    x_cR = x_right + CONNECT_GAP_UM + pad1 / 2
    xa = [xc_units[i] for i, c in enumerate(letters) if c == "A"]
    xb = [xc_units[i] for i, c in enumerate(letters) if c == "B"]
    hw = LINE_W_UM / 2
    for y in lines["A"]:
        wiring.hwire(cell, 1, x_cL, max(xa) + hw, y, LINE_W_UM)
        wiring.via(cell, 1, x_cL, y)
    for y in lines["B"]:
        wiring.hwire(cell, 1, min(xb) - hw, x_cR, y, LINE_W_UM)
        wiring.via(cell, 1, x_cR, y)
    conn = {}
    for key, x, ys in (("g_A", x_cL, lines["A"]), ("g_B", x_cR, lines["B"])):
        y1, y2 = min(ys) - pad1 / 2, max(ys) + pad1 / 2
        if y2 - y1 < CONNECT_H_UM:
            ym = (y1 + y2) / 2
            y1, y2 = ym - CONNECT_H_UM / 2, ym + CONNECT_H_UM / 2
        conn[key] = wiring.vwire(cell, 2, x, y1, y2, pad1)

    um = 1e-3
    bb = cell.bbox()
    geo = {
        "far_top": y_fT,
        "x_connect": (x_cL, x_cR),
        "sheet": um_box(sheet),
        "bus": {"A": um_box(bus_a), "B": um_box(bus_b)},
        "conn": {k: um_box(v) for k, v in conn.items()},
        "bbox": (bb.left * um, bb.bottom * um, bb.right * um, bb.top * um),
    }
    return cell, geo


def um_box(b):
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
    if near:  # the bar reaches the fingers' ends
        y_in = (edge + POLY_IN_UM) if above else (edge - POLY_IN_UM)
        wiring.rect(cell, "GatPoly.drawing", x1, y_in, x2, (y + hw) if above else (y - hw))
    else:
        wiring.rect(cell, "GatPoly.drawing", x1, y - hw, x2, y + hw)
    wiring.rect(cell, "Cont.drawing", xc - c / 2, y - c / 2, xc + c / 2, y + c / 2)
    wiring.rect(cell, "Metal1.drawing", xc - hw, y - hw, xc + hw, y + hw)


def currents(i_ma, ports):
    """The declared DC current of each current-carrying port, in mA; refuses a missing or extra one."""
    if not isinstance(i_ma, dict):
        raise CurrentError(f"give the DC current of ports {', '.join(ports)} as a table of mA, not {i_ma!r}")
    missing, extra = set(ports) - set(i_ma), set(i_ma) - set(ports)
    if missing or extra:
        raise CurrentError(f"currents for {sorted(i_ma)}: the ports that carry current are {list(ports)}")
    for port, value in i_ma.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise CurrentError(f"current of {port} is {value!r}: give mA as a number of zero or more")
    return {p: float(i_ma[p]) for p in ports}
