import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from necmix import coreop, netlist, passives, testcells, wiring  # noqa: E402
from necmix.patterns import two_rows  # noqa: E402
from necmix.primitives import guardring  # noqa: E402
from necmix.primitives.capmim import capmim  # noqa: E402
from necmix.primitives.diffpair import diffpair  # noqa: E402
from necmix.primitives.quad import quad  # noqa: E402
from necmix.primitives.rload import rload  # noqa: E402
from necmix.tech import tech  # noqa: E402

DRAW = {"diffpair": diffpair, "quad": quad}


def _size(inst):
    p = inst["params"]
    return (inst["model"], round(p["w"] * 1e6, 4), round(p["l"] * 1e6, 4), int(p.get("ng", 1)))


def device_size(cell, sub, primitive):
    """The one (model, w_um, l_um, fingers) that the primitive's devices share.

    The schematic's dummies must be what the primitive draws for that size.
    """
    prim = testcells.PRIMITIVES[primitive]
    names = [d[0] for d in prim["devices"]]
    missing = [n for n in names + [d[0] for d in prim["dummies"]] if n not in sub["instances"]]
    if missing:
        raise ValueError(f"{cell}: the schematic lacks {', '.join(missing)}")
    sizes = {_size(sub["instances"][n]) for n in names}
    if len(sizes) != 1:
        raise ValueError(f"{cell}: the devices differ in size ({sorted(sizes)}); the primitive draws equal devices")
    model, w_um, l_um, ng = sizes.pop()
    wf = w_um / ng
    want = (model, round(testcells.DUMMY_FINGERS * wf, 4), l_um, testcells.DUMMY_FINGERS)
    for n, net in prim["dummies"]:
        if _size(sub["instances"][n]) != want:
            raise ValueError(f"{cell}: dummy {n} is {_size(sub['instances'][n])}, the layout draws {want}")
        if sub["instances"][n]["nodes"][:3] != [net] * 3:
            raise ValueError(f"{cell}: dummy {n} is not tied to {net} on all three terminals, as the layout draws it")
    return model, w_um, l_um, ng


def _um(inst, key):
    return round(inst["params"][key] * 1e6, 4)


def draw_passive(layout, cell, spec, sub):
    """A passive test cell from its LVS schematic; the primitive must draw the schematic's sizes."""
    devices = sub["instances"]
    if spec["primitive"] == "rload":
        missing = [n for n in ("XR_A", "XR_B") if n not in devices]
        if missing:
            raise ValueError(f"{cell}: the schematic lacks {', '.join(missing)}")
        a, b = devices["XR_A"], devices["XR_B"]
        w_um, l_um = _um(a, "w"), _um(a, "l")
        if (_um(b, "w"), _um(b, "l")) != (w_um, l_um):
            raise ValueError(f"{cell}: XR_A and XR_B differ in size; the pair draws equal resistors")
        r_ohm = passives.rppd_ohm(l_um, w_um)
        drawn = passives.rppd_drawn_um(r_ohm, w_um)
        if drawn != l_um:
            raise ValueError(f"{cell}: asked for {r_ohm:.2f} ohm the pair draws l={drawn} um, not the schematic's {l_um} um")
        com, p, body = a["nodes"]
        return rload(layout, r_ohm, w_um, name=cell, nets=(p, b["nodes"][1], com, body), i_ma=spec["i_ma"])

    units, pattern = spec["units"], spec["pattern"]
    _, letters = two_rows(pattern)
    nets, sides = [], set()
    for c in letters:
        names = [f"XC_{c}{k}" for k in range(1, units + 1)]
        missing = [n for n in names if n not in devices]
        if missing:
            raise ValueError(f"{cell}: the schematic lacks {', '.join(missing)}")
        if len({tuple(devices[n]["nodes"]) for n in names}) != 1:
            raise ValueError(f"{cell}: the units of {c} are not on one top and one bottom net")
        nets.append(tuple(devices[names[0]]["nodes"]))
        sides |= {(_um(devices[n], "w"), _um(devices[n], "l")) for n in names}
    if len(sides) != 1 or len(set(next(iter(sides)))) != 1:
        raise ValueError(f"{cell}: the units differ or are not square ({sorted(sides)})")
    side = next(iter(sides))[0]
    c_pf = passives.cmim_ff(side, side) * units * 1e-3
    drawn = passives.cmim_unit_side_um(c_pf, units)
    if drawn != side:
        raise ValueError(f"{cell}: asked for {c_pf:.4f} pF the array draws units of {drawn} um, "
                         f"not the schematic's {side} um")
    return capmim(layout, c_pf, units, pattern, nets, vss=sub["ports"][-1], name=cell)


def draw(layout, cell, spec, sub):
    if spec["primitive"] in testcells.PASSIVES:
        return draw_passive(layout, cell, spec, sub)
    model, w_um, l_um, ng = device_size(cell, sub, spec["primitive"])
    return DRAW[spec["primitive"]](layout, w_um, l_um, ng, spec["pattern"], model, name=cell, i_ma=spec["i_ma"])


def side_by_side(layout, cell, parts, sub):
    """Two test cells whose rings share a side: the second's left side on the first's right side,
    bottoms on one line. Each part's pins are labelled again in the top cell."""
    top = layout.create_cell(cell)
    (name1, spec1), (name2, spec2) = parts
    first, ports1 = draw(layout, name1, spec1, sub)
    second, ports2 = draw(layout, name2, spec2, sub)
    # each ring is its cell's outermost active: outer edges to centre lines
    hw = guardring.ACT_W_UM / 2
    activ = layout.layer(*tech().layer("Activ.drawing"))
    b1, b2 = (c.dbbox_per_layer(activ) for c in (first, second))
    dx = (b1.right - hw) - (b2.left + hw)
    dy = b1.bottom - b2.bottom
    pitch = wiring.dbu(guardring.CNT_PITCH_UM)
    if wiring.dbu(dx) % pitch or wiring.dbu(dy) % pitch:
        raise ValueError(f"{cell}: the rings of {name1} and {name2} are off the contact pitch")
    top.insert(db.CellInstArray(first.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(second.cell_index(), db.Trans(wiring.dbu(dx), wiring.dbu(dy))))
    ports = {}
    for shift, part_ports in (((0.0, 0.0), ports1), ((dx, dy), ports2)):
        for net, pieces in part_ports.items():
            for k, (x1, y1, x2, y2) in pieces:
                box = (x1 + shift[0], y1 + shift[1], x2 + shift[0], y2 + shift[1])
                wiring.pin(top, k, *box, net)
                ports.setdefault(net, []).append((k, box))
    return top, ports


def build(cell, out, sizes_path="cells/sizes.toml", cells_dir="build/cells", core=testcells.CORE_NETLIST,
          op=testcells.CORE_OP):
    tech()  # a wrong or missing kit stops here
    table = testcells.load(sizes_path)
    if cell not in table:
        raise ValueError(f"{sizes_path} has no cell {cell}")
    table = testcells.resolve(table, testcells.read_core(core), coreop.read(op))
    spec = table[cell]
    subs = netlist.read_file(os.path.join(cells_dir, f"{cell}.spice"))
    if cell not in subs:
        raise ValueError(f"{cells_dir}/{cell}.spice has no subcircuit {cell}")
    layout = db.Layout()
    layout.dbu = 0.001
    if spec["primitive"] == testcells.ABUT:
        top, ports = side_by_side(layout, cell, [(p, table[p]) for p in spec["cells"]], subs[cell])
    else:
        top, ports = draw(layout, cell, spec, subs[cell])
    expected = set(subs[cell]["ports"])
    if set(ports) != expected:
        raise ValueError(f"{cell}: layout ports {sorted(ports)} differ from the schematic's {sorted(expected)}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout.write(out)
    bb = top.dbbox()
    print(f"build: {cell} -> {out} ({bb.width():.2f} x {bb.height():.2f} um)")


def _main():
    g = globals()
    cell, out = g.get("cell"), g.get("out")
    if not cell or not out:
        raise SystemExit("build: give -rd cell=NAME -rd out=PATH")
    try:
        build(cell, out, g.get("sizes", "cells/sizes.toml"), g.get("cells_dir", "build/cells"),
              g.get("core", testcells.CORE_NETLIST), g.get("op", testcells.CORE_OP))
    except Exception as e:  # one line for make, and a failing exit
        print(f"build: {cell}: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__" or "cell" in globals():
    _main()
