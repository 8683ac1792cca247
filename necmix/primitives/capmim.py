import klayout.db as db

from necmix import passives, pcells, wiring
from necmix.patterns import two_rows
from necmix.primitives import guardring
from necmix.primitives.row import um_box
from necmix.tech import tech

CAP_GAP_UM = 1.80     # MIM to MIM: TM1.b between top plates, Mn.f between bottom plates
DUMMY_UM = 2.00       # depth of the dummy strips
BAND_UM = 2.50        # beyond the dummies' Metal5 enclosure: TopVia1 ties to vss
TRACK_UM = 0.62       # Metal5 top track: a TopVia1 with its enclosure
TRACK_GAP_UM = 2.00   # against the neighbour tracks; wider moves their coupling to the substrate
CLEAR_UM = 2.10       # MIM edge to the top tracks: TM1.b from a tab end past its TopVia1 to the facing plate
M4_TRACK_UM = 0.50
M4_GAP_UM = 0.50
BOTTOM_CLEAR_UM = 1.20  # bottom row's MIM edge to the Metal4 tracks, past its via stacks
TAB_M3_UM = 1.00
STRAP_UM = 1.00       # Metal5 joining the rows' bottom plates at each end
TV1_PITCH_UM = 2.00
TIE_STACKS = 3        # via stacks from the band down to the ring's bottom side


def _tm1_inset(layout, ci):
    """How far the PCell's TopMetal1 plate stays inside its MIM (negative where it overhangs)."""
    cell = layout.cell(ci)
    mim = cell.bbox_per_layer(wiring.layer(cell, "MIM.drawing"))
    tm1 = cell.bbox_per_layer(wiring.layer(cell, "TopMetal1.drawing"))
    return (tm1.left - mim.left) * 1e-3


def capmim(layout, c_pf, units, pattern, nets, vss="vss", name="capmim"):
    """Capacitors of c_pf each, `units` square cap_cmim units a capacitor, in two rows of a
    common-centroid pattern ('ABCD/DCBA'), inside a ring of dummy strips tied to vss.

    nets lists (top, bottom) for A, B, ... in order. Every unit faces the channel between the rows,
    where each capacitor has a Metal5 track that spans every unit's tab and is its top pin along
    its whole length; each unit's TopMetal1 tab reaches its track through a TopVia1. Where every
    bottom is one net the rows' bottom plates are joined at both ends by Metal5 straps, the pins;
    otherwise each unit's bottom plate drops through Via4 and Via3 to a Metal3 tab and its
    capacitor's Metal4 track. The two tabs of a capacitor add up to the same length for every
    capacitor. Returns (cell, ports).
    """
    rows, letters = two_rows(pattern)
    if len(nets) != len(letters):
        raise ValueError(f"pattern '{pattern}' holds {len(letters)} capacitors, but {len(nets)} net pairs are given")
    if pattern.count(letters[0]) != units:
        raise ValueError(f"pattern '{pattern}' gives {pattern.count(letters[0])} units a capacitor, not {units}")
    top_net = dict(zip(letters, (t for t, _ in nets)))
    bottom_net = dict(zip(letters, (b for _, b in nets)))
    common = len(set(bottom_net.values())) == 1
    bottoms = sorted(set(bottom_net.values()), key=list(bottom_net.values()).index)

    s = passives.cmim_unit_side_um(c_pf, units)
    g, d, enc = CAP_GAP_UM, DUMMY_UM, tech().rule("Mim_c")
    tab = tech().rule("TM1_a")
    shift = tab / 2 + tech().rule("TM1_b") / 2
    tv1 = tech().rule("TV1_a")
    reach = tv1 / 2 + tech().rule("TV1_d")  # a tab's end beyond its TopVia1's centre
    unit = pcells.cmim(layout, s, s)
    inset = _tm1_inset(layout, unit)
    if s / 2 - shift - tab / 2 < max(inset, 0) + 0.5:
        raise pcells.SizeError(f"a unit of {s} um is too small for its tab: give fewer, larger units")

    # CHANNEL
    n = len(letters)
    top_band = n * TRACK_UM + (n - 1) * TRACK_GAP_UM
    if common:
        low = CLEAR_UM
    else:
        low = BOTTOM_CLEAR_UM + len(bottoms) * M4_TRACK_UM + len(bottoms) * M4_GAP_UM + M4_GAP_UM
    hc = passives.snap_um(low + top_band + CLEAR_UM)
    cols = len(rows[0])
    width = cols * s + (cols - 1) * g
    height = 2 * s + hc
    y_row = (s + hc, 0.0)  # MIM bottom edge of the top row and of the bottom row
    track = {c: (s + hc - CLEAR_UM - (k + 1) * TRACK_UM - k * TRACK_GAP_UM,
                 s + hc - CLEAR_UM - k * (TRACK_UM + TRACK_GAP_UM)) for k, c in enumerate(letters)}
    m4 = {b: (s + BOTTOM_CLEAR_UM + k * (M4_TRACK_UM + M4_GAP_UM),
              s + BOTTOM_CLEAR_UM + (k + 1) * M4_TRACK_UM + k * M4_GAP_UM) for k, b in enumerate(bottoms)}
    x_tab = [[passives.snap_um(j * (s + g) + s / 2 + (-shift if r == 0 else shift)) for j in range(cols)]
             for r in range(2)]
    x_span = (min(min(xs) for xs in x_tab) - 1.0, max(max(xs) for xs in x_tab) + 1.0)

    array = layout.create_cell(name + "_array")
    band = (-g - d - enc - BAND_UM, -g - d - enc - BAND_UM, width + g + d + enc + BAND_UM, height + g + d + enc + BAND_UM)

    # UNITS AND TABS
    for r, row in enumerate(rows):
        y0 = y_row[r]
        for j, c in enumerate(row):
            array.insert(db.CellInstArray(unit, db.Trans(wiring.dbu(j * (s + g)), wiring.dbu(y0))))
            xc = x_tab[r][j]
            lo, hi = track[c]
            yc = (lo + hi) / 2
            if r == 0:
                wiring.rect(array, "TopMetal1.drawing", xc - tab / 2, yc - reach, xc + tab / 2, y0 + inset + 0.5)
            else:
                wiring.rect(array, "TopMetal1.drawing", xc - tab / 2, y0 + s - inset - 0.5, xc + tab / 2, yc + reach)
            wiring.rect(array, "TopVia1.drawing", xc - tv1 / 2, yc - tv1 / 2, xc + tv1 / 2, yc + tv1 / 2)
            if common:
                continue
            # bottom plate: Via4 and Via3 in the plate's edge, a Metal3 tab, Via3 onto its Metal4 track
            b_lo, b_hi = m4[bottom_net[c]]
            y_edge = y0 - enc / 2 if r == 0 else y0 + s + enc / 2
            x1, x2 = xc - TAB_M3_UM / 2, xc + TAB_M3_UM / 2
            wiring.rect(array, "Metal4.drawing", x1, y_edge - enc / 2, x2, y_edge + enc / 2)
            wiring.rect(array, "Metal3.drawing", x1, min(y_edge - enc / 2, b_lo), x2, max(y_edge + enc / 2, b_hi))
            for x in wiring.via_positions(4, x1, x2):
                wiring.cut(array, 4, x, y_edge)
                wiring.cut(array, 3, x, y_edge)
                wiring.cut(array, 3, x, (b_lo + b_hi) / 2)

    # TRACKS
    tracks = {c: wiring.rect(array, "Metal5.drawing", x_span[0], lo, x_span[1], hi) for c, (lo, hi) in track.items()}
    if common:
        for y0 in y_row:
            wiring.rect(array, "Metal5.drawing", -enc, y0 - enc, width + enc, y0 + s + enc)
        straps = [wiring.rect(array, "Metal5.drawing", x, s, x + STRAP_UM, s + hc)
                  for x in (-enc, width + enc - STRAP_UM)]
    else:
        bottom_tracks = {b: wiring.rect(array, "Metal4.drawing", x_span[0], lo, x_span[1], hi) for b, (lo, hi) in m4.items()}

    # DUMMIES
    xs = [(j * (s + g), s) for j in range(cols)]
    ys = [(y_row[0], s), (y_row[1], s)]
    left, right = (-g - d, d), (width + g, d)
    below, above = (-g - d, d), (height + g, d)
    strips = [(x, y) for x in (left, right) for y in ys + [below, above]] + [(x, y) for x in xs for y in (below, above)]
    for (x0, w), (y0, h) in strips:
        array.insert(db.CellInstArray(pcells.cmim(layout, w, h), db.Trans(wiring.dbu(x0), wiring.dbu(y0))))

    # BAND
    inner_m5 = (-g + enc, -g + enc, width + g - enc, height + g - enc)
    inner_tm1 = (-g, -g, width + g, height + g)
    for layer, inner in (("Metal5.drawing", inner_m5), ("TopMetal1.drawing", inner_tm1)):
        wiring.rect(array, layer, band[0], band[1], inner[0], band[3])
        wiring.rect(array, layer, inner[2], band[1], band[2], band[3])
        wiring.rect(array, layer, inner[0], band[1], inner[2], inner[1])
        wiring.rect(array, layer, inner[0], inner[3], inner[2], band[3])
    mid = (enc + BAND_UM) / 2
    lines = [((band[0] + mid, band[1] + mid), (band[0] + mid, band[3] - mid)),
             ((band[2] - mid, band[1] + mid), (band[2] - mid, band[3] - mid)),
             ((band[0] + mid, band[1] + mid), (band[2] - mid, band[1] + mid)),
             ((band[0] + mid, band[3] - mid), (band[2] - mid, band[3] - mid))]
    for (xa, ya), (xb, yb) in lines:
        count = int(max(abs(xb - xa), abs(yb - ya)) / TV1_PITCH_UM) + 1
        for k in range(count + 1):
            x, y = passives.snap_um(xa + (xb - xa) * k / count), passives.snap_um(ya + (yb - ya) * k / count)
            wiring.rect(array, "TopVia1.drawing", x - tv1 / 2, y - tv1 / 2, x + tv1 / 2, y + tv1 / 2)

    # RING
    top, (dx, dy), sides = guardring.enclose(layout, name, array, um_box(array.bbox()))

    # band down to the ring's bottom side
    y_tie = (sides[1][1] + sides[1][3]) / 2
    pad = wiring.via_pad(1)
    for k in range(1, TIE_STACKS + 1):
        x = passives.snap_um(band[0] + dx + (band[2] - band[0]) * k / (TIE_STACKS + 1))
        wiring.via_stack(top, 1, 5, x, y_tie)
        for metal in (2, 3, 4):
            wiring.vwire(top, metal, x, y_tie - pad / 2, y_tie + 0.5, pad)
        wiring.rect(top, "Metal5.drawing", x - STRAP_UM / 2, y_tie - pad / 2, x + STRAP_UM / 2, band[1] + dy + enc)

    def moved(b):
        return (b.left * 1e-3 + dx, b.bottom * 1e-3 + dy, b.right * 1e-3 + dx, b.top * 1e-3 + dy)

    ports = {top_net[c]: [(5, moved(tracks[c]))] for c in letters}
    if common:
        ports[bottoms[0]] = [(5, moved(b)) for b in straps]
    else:
        for b in bottoms:
            ports[b] = [(4, moved(bottom_tracks[b]))]
    ports[vss] = [(1, sides[1])]
    for net, pieces in ports.items():
        for k, b in pieces:
            wiring.pin(top, k, *b, net)
    return top, ports
