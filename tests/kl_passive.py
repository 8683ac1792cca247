import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from necmix.tech import tech  # noqa: E402

PIN_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
STACK = [("Metal1", "Via1", "Metal2"), ("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
         ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1"), ("TopMetal1", "TopVia2", "TopMetal2")]


def extract(layout, top):
    """Resistors (PolyRes bodies between GatPoly heads) and MIM capacitors (MIM over Metal5) with
    the nets of their terminals, from the kit's layer numbers."""
    def L(name):
        return layout.layer(*tech().layer(f"{name}.drawing"))

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {n: l2n.make_layer(L(n), n) for n in
              ["PolyRes", "GatPoly", "Cont", "MIM", "Vmim", "Activ", "pSD"] + PIN_METALS +
              ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]}
    texts = {m: l2n.make_text_layer(layout.layer(*tech().layer(f"{m}.pin")), f"t_{m}") for m in PIN_METALS}
    ptap = layers["Activ"] & layers["pSD"]
    l2n.extract_devices(db.DeviceExtractorResistor("R", 1.0), {"R": layers["PolyRes"], "C": layers["GatPoly"]})
    l2n.extract_devices(db.DeviceExtractorCapacitor("C", 1.0), {"P1": layers["MIM"], "P2": layers["Metal5"]})
    for name in ("GatPoly", "Cont", "MIM", "Vmim", "Metal1") + tuple(n for n, _, _ in STACK[1:]) + ("TopMetal2",):
        l2n.connect(layers[name])
    l2n.connect(ptap)
    l2n.connect(layers["GatPoly"], layers["Cont"])
    l2n.connect(ptap, layers["Cont"])
    l2n.connect(layers["Cont"], layers["Metal1"])
    l2n.connect(layers["MIM"], layers["Vmim"])
    l2n.connect(layers["Vmim"], layers["TopMetal1"])
    for lower, via, upper in STACK:
        l2n.connect(layers[lower], layers[via])
        l2n.connect(layers[via], layers[upper])
    for m in PIN_METALS:
        l2n.connect(layers[m], texts[m])
    l2n.extract_netlist()
    nl = l2n.netlist()
    nl.flatten()
    circuit = nl.circuit_by_name(top.name)

    def net(d, terminal):
        n = d.net_for_terminal(terminal)
        return (n.name or n.expanded_name()) if n else None

    devices = []
    for d in circuit.each_device():
        if d.device_class().name == "R":
            devices.append({"kind": "R", "nets": sorted([net(d, "A"), net(d, "B")]),
                            "w_um": round(d.parameter("W"), 4), "l_um": round(d.parameter("L"), 4)})
        else:
            devices.append({"kind": "C", "top": net(d, "A"), "bottom": net(d, "B"),
                            "area_um2": round(d.parameter("A"), 4)})
    return devices


def unblocked_um2(layout, top):
    """Resistor poly (body and heads) left outside EXTBlock, which Magic needs to see an rppd."""
    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech().layer(f"{name}.drawing"))))

    poly = region("PolyRes") + region("GatPoly").interacting(region("PolyRes").sized(1))
    return (poly - region("EXTBlock")).area() * 1e-6


def labels(layout, top):
    found = []
    for m in PIN_METALS:
        for s in top.shapes(layout.layer(*tech().layer(f"{m}.pin"))).each():
            if s.is_text():
                found.append({"text": s.text_string, "metal": m, "x": s.text_pos.x / 1000, "y": s.text_pos.y / 1000})
    return found


def main():
    from necmix.primitives.capmim import capmim
    from necmix.primitives.rload import rload
    g = globals()
    layout = db.Layout()
    layout.dbu = 0.001
    if g.get("gds_in"):
        layout.read(g["gds_in"])
        top = layout.top_cell()
        return {"top": top.name, "labels": labels(layout, top), "devices": extract(layout, top),
                "unblocked_um2": unblocked_um2(layout, top)}
    if g["primitive"] == "rload":
        i_ma = {k: float(v) for k, v in (p.split(":") for p in g.get("i_ma", "p:0.1,n:0.1,com:0.2").split(","))}
        top, ports = rload(layout, float(g["r"]), float(g["w"]), name="probe", i_ma=i_ma)
    else:
        nets = [tuple(pair.split(":")) for pair in g["nets"].split(",")]
        top, ports = capmim(layout, float(g["c"]), int(g["units"]), g["pattern"], nets, name="probe")
    if g.get("gds"):
        layout.write(g["gds"])
    metal = {k: (f"Metal{k}" if isinstance(k, int) else k) for pieces in ports.values() for k, _ in pieces}
    return {"ports": {net: [{"metal": metal[k], "box": b} for k, b in pieces] for net, pieces in ports.items()},
            "labels": labels(layout, top), "devices": extract(layout, top),
            "unblocked_um2": unblocked_um2(layout, top), "bbox": [top.dbbox().left, top.dbbox().bottom, top.dbbox().right, top.dbbox().top]}


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kl_report import finish  # noqa: E402

finish(main, globals()["out"])
