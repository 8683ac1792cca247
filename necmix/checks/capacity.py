import math
import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

import klayout.db as db  # noqa: E402

from necmix.checks.layout import Unreadable, bisect, open_cell  # noqa: E402
from necmix.tech import METALS, VIAS, tech, line_capacity_ma, cut_capacity_ma  # noqa: E402

GRID_UM = 0.005    # widths are measured in steps of the drawing grid
BUCKET_UM = 2.0    # cell of the spatial index
DIGITS = 6         # margins are rounded to this before the verdict

DIFF = "Activ"     # diffusion pieces: Activ outside GatPoly
CONDUCTORS = [DIFF, "GatPoly"] + METALS[1:]
CUTS = {"Cont": ((DIFF, "GatPoly"), "Metal1")}
CUTS.update({VIAS[k]: ((METALS[k],), METALS[k + 1]) for k in range(1, len(VIAS))})


class CheckError(Exception):
    pass


# INPUT
def parse_currents(text):
    """'d_p=1.5,tail=3' -> {'d_p': 1.5, 'tail': 3.0}, refusing anything else."""
    currents = {}
    for item in text.split(","):
        name, sep, value = item.partition("=")
        name = name.strip()
        if not sep or not name or any(c.isspace() or c == "=" for c in name + value.strip()):
            raise CheckError(f"malformed currents entry {item!r} (expected PORT=MA, comma separated)")
        try:
            ma = float(value)
        except ValueError:
            raise CheckError(f"malformed current {value!r} for port {name}") from None
        if not math.isfinite(ma) or ma <= 0:
            raise CheckError(f"current of port {name} must be a positive number of mA, not {value!r}")
        if name in currents:
            raise CheckError(f"port {name} is given twice in currents")
        currents[name] = ma
    return currents


def read_top(path, top_name=None):
    try:
        return open_cell(path, top_name)
    except Unreadable as e:
        raise CheckError(str(e)) from None


# EXTRACTION
class Piece:
    """One merged polygon of a conducting layer."""

    def __init__(self, index, layer, polygon):
        self.index = index
        self.layer = layer
        self.polygon = polygon
        self.bbox = polygon.bbox()
        self.groups = []
        self._region = None

    @property
    def region(self):
        if self._region is None:
            self._region = db.Region(self.polygon)
        return self._region


class Group:
    """All cuts of one kind between the same lower and upper piece."""

    def __init__(self, kind, lower, upper):
        self.kind = kind
        self.lower = lower
        self.upper = upper
        self.cuts = []

    def other(self, piece):
        return self.upper if piece is self.lower else self.lower


class Index:
    """Pieces of one layer by the grid buckets their boxes cover."""

    def __init__(self, pieces, step):
        self.step = step
        self.buckets = defaultdict(list)
        for p in pieces:
            for key in self._keys(p.bbox):
                self.buckets[key].append(p)

    def _keys(self, b):
        s = self.step
        for i in range(b.left // s, b.right // s + 1):
            for j in range(b.bottom // s, b.top // s + 1):
                yield i, j

    def near(self, b):
        found = {}
        for key in self._keys(b):
            for p in self.buckets.get(key, ()):
                if p.bbox.touches(b):
                    found[p.index] = p
        return [found[k] for k in sorted(found)]


def _overlaps(piece, polygon):
    return not (piece.region & db.Region(polygon)).is_empty()


class Extraction:
    """Pieces, cut groups, fingers and labels of the flattened cell; nets by union of pieces."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu

        def region(name):
            return db.Region(top.begin_shapes_rec(layout.layer(*tech().layer(f"{name}.drawing"))))

        activ, poly = region("Activ"), region("GatPoly")
        shapes = {DIFF: activ - poly, "GatPoly": poly}
        shapes.update({m: region(m) for m in METALS[1:]})
        self.pieces = []
        index = {}
        step = max(1, round(BUCKET_UM / self.dbu))
        for name in CONDUCTORS:
            layer_pieces = []
            for polygon in shapes[name].merged().each():
                layer_pieces.append(Piece(len(self.pieces), name, polygon))
                self.pieces.append(layer_pieces[-1])
            index[name] = Index(layer_pieces, step)
        self.parent = list(range(len(self.pieces)))

        # cuts
        self.ambiguous = []  # (kind, box, pieces) of cuts that land on two pieces of one layer
        groups = {}
        for kind, (below, above) in CUTS.items():
            for cut in region(kind).merged().each():
                cb = cut.bbox()
                lowers = [p for name in below for p in index[name].near(cb) if _overlaps(p, cut)]
                uppers = [p for p in index[above].near(cb) if _overlaps(p, cut)]
                if not lowers or not uppers:
                    continue  # lands on nothing, so joins nothing
                for p in lowers + uppers:
                    self.union(lowers[0], p)
                if len(lowers) > 1 or len(uppers) > 1:
                    self.ambiguous.append((kind, cb, lowers + uppers))
                    continue
                key = (kind, lowers[0].index, uppers[0].index)
                if key not in groups:
                    groups[key] = Group(kind, lowers[0], uppers[0])
                    lowers[0].groups.append(groups[key])
                    uppers[0].groups.append(groups[key])
                groups[key].cuts.append(cb)

        # resistors: each poly body (PolyRes) with the GatPoly heads it abuts
        self.resistors = []
        body_layer = layout.layer(*tech().layer("PolyRes.drawing"))
        for body in db.Region(top.begin_shapes_rec(body_layer)).merged().each():
            bb = body.bbox()
            grown = db.Region(body).sized(1)
            heads = [p for p in index["GatPoly"].near(bb.enlarged(1, 1)) if not (p.region & grown).is_empty()]
            if len(heads) != 2:
                raise CheckError(f"resistor body at {self.um_box(bb)} touches {len(heads)} GatPoly heads, not 2")
            along_y = abs(heads[0].bbox.center().y - heads[1].bbox.center().y) >= \
                abs(heads[0].bbox.center().x - heads[1].bbox.center().x)
            width_um = (bb.width() if along_y else bb.height()) * self.dbu
            self.resistors.append((heads, width_um, bb))
        self.heads = {p.index for heads, _, _ in self.resistors for p in heads}

        # fingers: each gate region with the diffusion pieces it abuts
        self.fingers = []
        for gate in (activ & poly).merged().each():
            gb = gate.bbox()
            grown = db.Region(gate).sized(1)
            sides = [p for p in index[DIFF].near(gb.enlarged(1, 1)) if not (p.region & grown).is_empty()]
            if sides:
                gate_poly = next(p for p in index["GatPoly"].near(gb) if _overlaps(p, gate))
                self.fingers.append((gate_poly, sides, gb))

        # labels: text on a pin layer names the piece of that metal under it
        self.labels = defaultdict(list)
        for name in METALS[1:]:
            li = layout.layer(*tech().layer(f"{name}.pin"))
            for text in db.Texts(top.begin_shapes_rec(li)).each():
                at = db.Point(text.x, text.y)
                for p in index[name].near(db.Box(at, at)):
                    if p.polygon.inside(at) and p not in self.labels[text.string]:
                        self.labels[text.string].append(p)
        for pieces in self.labels.values():
            for p in pieces[1:]:
                self.union(pieces[0], p)

    def find(self, piece):
        i = piece.index
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def union(self, a, b):
        self.parent[self.find(a)] = self.find(b)

    def um_box(self, b):
        d = self.dbu
        return f"({b.left * d:.3f}, {b.bottom * d:.3f}) to ({b.right * d:.3f}, {b.top * d:.3f}) um"

    def narrowest_width_um(self, piece):
        """The largest width on the drawing grid that the piece's own width check passes."""
        step = max(1, round(GRID_UM / self.dbu))

        def clean(k):
            return piece.region.width_check(k * step).is_empty()

        widest = max(piece.bbox.width(), piece.bbox.height()) // step + 2
        if clean(widest):
            raise CheckError(f"cannot measure the width of the {piece.layer} piece at {self.um_box(piece.bbox)}")
        try:
            failing = bisect(lambda k: not clean(k), 0, widest, "width")
        except Unreadable as e:
            raise CheckError(str(e)) from None
        return (failing - 1) * step * self.dbu


# PORT
def check_port(ex, port, current):
    """(margin, description of the worst element) of one port carrying `current` mA."""
    roots = ex.labels.get(port)
    if not roots:
        raise CheckError(f"port {port} has no label on a pin layer over its metal")
    net = ex.find(roots[0])
    for kind, cb, touched in ex.ambiguous:
        if any(ex.find(p) == net for p in touched):
            raise CheckError(f"{kind} cut at {ex.um_box(cb)} lands on two pieces of one layer: "
                             f"the path of port {port} is undecided")

    # devices of the port: fingers grouped by gate net and source/drain nets
    finger_count = defaultdict(int)
    fed = defaultdict(lambda: defaultdict(int))  # diffusion piece -> device -> fingers it feeds
    for gate, sides, gb in ex.fingers:
        nets = [ex.find(p) for p in sides]
        if net not in nets:
            continue
        if len(sides) > 2:
            raise CheckError(f"gate at {ex.um_box(gb)} abuts {len(sides)} diffusion pieces: "
                             f"the fingers of port {port} are undecided")
        if len(set(nets)) < 2:
            continue  # a dummy: both sides on one net
        device = (ex.find(gate), frozenset(nets))
        finger_count[device] += 1
        fed[sides[nets.index(net)].index][device] += 1
    for heads, _, bb in ex.resistors:
        fed_heads = [p for p in heads if ex.find(p) == net]
        if len(fed_heads) == 2:
            continue  # a dummy: both heads on one net
        if fed_heads:
            device = ("resistor", bb.left, bb.bottom)
            finger_count[device] = 1
            fed[fed_heads[0].index][device] += 1
    if not finger_count:
        raise CheckError(f"port {port} reaches no transistor finger and no resistor")

    # tree walk from each labelled piece; a gate's GatPoly ends it, a resistor head is a terminal
    order, children, seen = [], defaultdict(list), set()
    for root in sorted(roots, key=lambda p: (p.bbox.left, p.bbox.bottom)):
        if root.index in seen:
            raise CheckError(f"labelled pieces of port {port} are joined in the layout: "
                             f"the current of each is undecided")
        seen.add(root.index)
        stack = [(root, None)]
        while stack:
            piece, parent = stack.pop()
            order.append((piece, parent))
            for g in piece.groups:
                other = g.other(piece)
                if g is parent or (other.layer == "GatPoly" and other.index not in ex.heads):
                    continue
                if other.index in seen:
                    raise CheckError(f"port {port} has a loop through the {other.layer} piece at "
                                     f"{ex.um_box(other.bbox)}: its current split is undecided")
                seen.add(other.index)
                children[piece.index].append(g)
                stack.append((other, g))
    unreached = [i for i in fed if i not in seen]
    if unreached:
        raise CheckError(f"port {port} reaches {len(unreached)} diffusion pieces only through GatPoly")

    # fingers under each piece
    below = {}
    for piece, parent in reversed(order):
        counts = defaultdict(int, fed.get(piece.index, {}))
        for g in children[piece.index]:
            for device, n in below[g.other(piece).index].items():
                counts[device] += n
        below[piece.index] = counts

    def scenario(counts, device):
        return counts.get(device, 0) / finger_count[device] * current

    def element_current(counts):
        # any one device may carry the whole current, spread evenly over its fingers
        return min(current, max((scenario(counts, d) for d in counts), default=0.0))

    elements = []  # (margin, description)
    for piece, parent in order:
        for g in children[piece.index]:
            amps = element_current(below[g.other(piece).index])
            if amps > 0:
                count = sum(cut_count(g.kind, c, ex.dbu) for c in g.cuts)
                capacity = cut_capacity_ma(g.kind, count)
                box = db.Box()
                for c in g.cuts:
                    box += c
                cuts = f"{len(g.cuts)} cut" + ("s" if len(g.cuts) > 1 else "")
                if count != len(g.cuts):
                    cuts += f" counted as {count}"
                elements.append((capacity / amps, f"{g.kind} group of {cuts}, box {ex.um_box(box)}, "
                                                  f"{amps:.4f} mA, capacity {capacity:.4f} mA"))
        if not piece.layer.startswith("Metal"):
            continue  # diffusion has no limit in the table
        if parent is None:
            # the level above may tap a labelled piece anywhere
            amps = element_current(below[piece.index])
        else:
            amps = max((line_current(piece, parent, children[piece.index], below, d, scenario, ex.dbu)
                        for d in below[piece.index]), default=0.0)
        if amps > 0:
            width = ex.narrowest_width_um(piece)
            capacity = line_capacity_ma(piece.layer, width)
            elements.append((capacity / amps, f"{piece.layer} line {width:.3f} um wide, "
                                              f"box {ex.um_box(piece.bbox)}, "
                                              f"{amps:.4f} mA, capacity {capacity:.4f} mA"))
    for heads, width_um, bb in ex.resistors:
        device = ("resistor", bb.left, bb.bottom)
        amps = element_current({device: 1}) if device in finger_count else 0.0
        if amps > 0:
            capacity = width_um * tech().param("rppdG2_ipspec") * 1e3
            elements.append((capacity / amps, f"resistor body {width_um:.3f} um wide, box {ex.um_box(bb)}, "
                                              f"{amps:.4f} mA, capacity {capacity:.4f} mA"))
    return min(elements, key=lambda e: e[0])


def cut_count(kind, box, dbu):
    """Cuts that one shape counts as: a contact bar holds as many contacts as fit along it, as the
    kit's PCells count it for their current limit; every other cut is one."""
    if kind != "Cont":
        return 1
    size, space = tech().rule("Cnt_a"), tech().rule("Cnt_b")
    length = max(box.width(), box.height()) * dbu
    return max(1, math.floor((length + space) / (size + space) + 1e-6))


def line_current(piece, parent, groups, below, device, scenario, dbu):
    """Largest current along the piece's long axis while `device` alone carries the port's current.

    Each cut of a child group feeds its share of the group's current, each cut of the parent
    group drains an equal share of the piece's current, at the cut's centre; a contact bar
    spreads its share over the contacts it counts as, evenly along its length.
    """
    horizontal = piece.bbox.width() >= piece.bbox.height()

    def points(kind, box):  # twice each centre along the piece's axis, in database units
        lo, hi = (box.left, box.right) if horizontal else (box.bottom, box.top)
        n = cut_count(kind, box, dbu)
        if n == 1:
            return [lo + hi]
        size = round(tech().rule("Cnt_a") / dbu)
        return [round(2 * lo + size + k * 2 * (hi - lo - size) / (n - 1)) for k in range(n)]

    def spread(group, amps, sign):
        places = [x for c in group.cuts for x in points(group.kind, c)]
        for x in places:
            steps[x] += sign * amps / len(places)

    steps = defaultdict(float)
    for g in groups:
        spread(g, scenario(below[g.other(piece).index], device), 1)
    spread(parent, scenario(below[piece.index], device), -1)
    running, worst = 0.0, 0.0
    for x in sorted(steps):
        running += steps[x]
        worst = max(worst, abs(running))
    return worst


# VERDICT
def main(g):
    """klayout -zz -r necmix/checks/capacity.py -rd gds=PATH -rd currents="d_p=1.5,tail=3" [-rd top=CELL]

    Currents are DC mA a port. Exit status 0 on a pass, 1 on a violation, 2 on an error.
    """
    if not g.get("gds"):
        raise CheckError("no layout given (-rd gds=PATH)")
    currents = parse_currents(g.get("currents") or "")
    layout, top = read_top(g["gds"], g.get("top"))
    ex = Extraction(layout, top)
    results = {port: check_port(ex, port, amps) for port, amps in currents.items()}
    passed = True
    for port, (margin, _) in results.items():
        margin = round(margin, DIGITS)
        passed = passed and margin >= 1.0
        print(f"capacity_{port}_margin = {margin:.{DIGITS}f}")
    for port, (_, worst) in results.items():
        print(f"capacity_{port}_worst: {worst}")
    print("capacity: PASS" if passed else "capacity: FAIL")
    return 0 if passed else 1


try:
    status = main(globals())
except Exception as e:  # every failure to decide is an error, never a pass
    print(f"capacity: ERROR {e}" if isinstance(e, CheckError) else f"capacity: ERROR {type(e).__name__}: {e}")
    status = 2
sys.stdout.flush()
sys.exit(status)
