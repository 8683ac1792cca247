import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from necmix.tech import tech  # noqa: E402


def extract(layout, top):
    """Devices and nets of the drawn cell, from the kit's layer numbers."""
    def L(name):
        return layout.layer(*tech().layer(name))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    act, poly, cont = (l2n.make_layer(L(n), n) for n in ("Activ.drawing", "GatPoly.drawing", "Cont.drawing"))
    psd = l2n.make_layer(L("pSD.drawing"), "psd")
    metals = [l2n.make_layer(L(f"Metal{k}.drawing"), f"m{k}") for k in (1, 2, 3)]
    vias = [l2n.make_layer(L(f"Via{k}.drawing"), f"v{k}") for k in (1, 2)]
    texts = [l2n.make_text_layer(L(f"Metal{k}.pin"), f"t{k}") for k in (1, 2, 3)]
    gate = act & poly
    nsd = act - poly - psd
    ptap = act & psd
    ex = db.DeviceExtractorMOS3Transistor("NMOS")
    l2n.extract_devices(ex, {"SD": nsd, "G": gate, "P": poly})
    for lay in (act, poly, cont, nsd, ptap, gate, *metals, *vias):
        l2n.connect(lay)
    l2n.connect(poly, cont)
    l2n.connect(nsd, cont)
    l2n.connect(ptap, cont)
    l2n.connect(cont, metals[0])
    for k in range(2):
        l2n.connect(metals[k], vias[k])
        l2n.connect(vias[k], metals[k + 1])
    for k in range(3):
        l2n.connect(metals[k], texts[k])
    l2n.extract_netlist()
    nl = l2n.netlist()
    nl.flatten()
    nl.combine_devices()
    circuit = nl.circuit_by_name(top.name)
    devices = []
    for d in circuit.each_device():
        def net(t):
            n = d.net_for_terminal(t)
            return n.name or n.expanded_name()
        devices.append({"g": net("G"), "sd": sorted([net("S"), net("D")]),
                        "w_um": round(d.parameter("W"), 4), "l_um": round(d.parameter("L"), 4)})
    return devices


def finger_ends(layout, top):
    """Each gate finger (poly over active): whether its top and bottom ends reach a contact
    through poly."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech().layer(name))))

    act, poly, cont = region("Activ.drawing"), region("GatPoly.drawing"), region("Cont.drawing")
    poly.merge()
    outside = (poly - act).merged()
    report = []
    for finger in (poly & act).each_merged():
        fb = finger.bbox()
        ends = {}
        for side, y in (("top", fb.top), ("bottom", fb.bottom)):
            edge = db.Region(db.Box(fb.left, y - 1, fb.right, y + 1))
            piece = outside.interacting(edge)
            ends[side] = not piece.is_empty() and not piece.interacting(cont).is_empty()
        report.append({"x": fb.center().x / 1000, "top": ends["top"], "bottom": ends["bottom"]})
    return report


def labels(layout, top):
    found = []
    for k in (1, 2, 3):
        li = layout.layer(*tech().layer(f"Metal{k}.pin"))
        for s in top.shapes(li).each():
            if s.is_text():
                found.append({"text": s.text_string, "metal": k,
                              "x": s.text_pos.x / 1000, "y": s.text_pos.y / 1000})
    return found


def main():
    from necmix.primitives.diffpair import diffpair
    from necmix.primitives.quad import quad
    g = globals()
    if g.get("stack"):  # a via stack from Metal1 to Metal<stack>: shapes a layer
        from necmix import wiring
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("stack")
        wiring.via_stack(top, 1, int(g["stack"]), 1.0, 1.0)
        count = {}
        for name in ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"):
            li = layout.layer(*tech().layer(f"{name}.drawing"))
            boxes = [s.box for s in top.shapes(li).each()]
            count[name] = [[b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000] for b in boxes]
        return {"shapes": count}
    if g.get("strap_um2"):  # a Metal2 strap of that area, 1 um tall, run left from the net's Metal2 pin
        layout = db.Layout()
        layout.read(g["gds_in"])
        top = layout.top_cell()
        pins = [s for s in top.shapes(layout.layer(*tech().layer("Metal2.pin"))).each()
                if s.is_box() and any(t.text_string == g["net"] for t in
                                      top.shapes(layout.layer(*tech().layer("Metal2.pin"))).each()
                                      if t.is_text() and s.box.contains(t.text_pos))]
        if len(pins) != 1:
            raise ValueError(f"{len(pins)} Metal2 pins carry {g['net']}")
        pin = pins[0].box
        # from the pin's top end, clear of the quad's shield ties at its middle
        length = int(round(float(g["strap_um2"]) * 1000))
        top.shapes(layout.layer(*tech().layer("Metal2.drawing"))).insert(
            db.Box(pin.left - length, pin.top - 1000, pin.left + 1, pin.top))
        layout.write(g["gds"])
        return {"strap": [pin.left / 1000 - length / 1000, pin.top / 1000]}
    if g.get("gds_in"):  # report on a layout that necmix/build.py wrote
        layout = db.Layout()
        layout.read(g["gds_in"])
        top = layout.top_cell()
        return {"top": top.name, "labels": labels(layout, top), "devices": extract(layout, top),
                "fingers": finger_ends(layout, top)}
    draw = {"diffpair": diffpair, "quad": quad}[g["primitive"]]
    currents = {"diffpair": "d_p:0.1,d_n:0.1,vss:0.2", "quad": "a:0.1,b:0.1,out_p:0.1,out_n:0.1"}
    i_ma = {k: float(v) for k, v in (p.split(":") for p in g.get("i_ma", currents[g["primitive"]]).split(","))}
    layout = db.Layout()
    layout.dbu = 0.001
    top, ports = draw(layout, float(g["w"]), float(g["l"]), int(g["fingers"]), g["pattern"], name="probe",
                      i_ma=i_ma)
    if g.get("gds"):
        layout.write(g["gds"])
    return {"ports": {k: [{"metal": m, "box": b} for m, b in pieces] for k, pieces in ports.items()},
            "labels": labels(layout, top), "devices": extract(layout, top), "fingers": finger_ends(layout, top)}


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kl_report import finish  # noqa: E402

finish(main, globals()["out"])
