"""Draws one cell to GDS under KLayout:

    klayout -zz -r necmix/build.py -rd cell=NAME -rd out=build/gds/NAME.gds

A primitive test cell takes its device sizes from its LVS schematic, build/cells/NAME.spice
(written by necmix/testcells.py), and its primitive and placement pattern from
cells/sizes.toml. Any error stops KLayout with a non-zero exit and a one-line reason.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from necmix import netlist, testcells  # noqa: E402
from necmix.primitives.diffpair import diffpair  # noqa: E402
from necmix.primitives.quad import quad  # noqa: E402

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
    for n, _ in prim["dummies"]:
        if _size(sub["instances"][n]) != want:
            raise ValueError(f"{cell}: dummy {n} is {_size(sub['instances'][n])}, the layout draws {want}")
    return model, w_um, l_um, ng


def build(cell, out, sizes_path="cells/sizes.toml", cells_dir="build/cells"):
    table = testcells.load(sizes_path)
    if cell not in table:
        raise ValueError(f"{sizes_path} has no cell {cell}")
    spec = table[cell]
    subs = netlist.read_file(os.path.join(cells_dir, f"{cell}.spice"))
    if cell not in subs:
        raise ValueError(f"{cells_dir}/{cell}.spice has no subcircuit {cell}")
    model, w_um, l_um, ng = device_size(cell, subs[cell], spec["primitive"])
    layout = db.Layout()
    layout.dbu = 0.001
    top, ports = DRAW[spec["primitive"]](layout, w_um, l_um, ng, spec["pattern"], model, name=cell)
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
        build(cell, out, g.get("sizes", "cells/sizes.toml"), g.get("cells_dir", "build/cells"))
    except Exception as e:  # one line for make, and a failing exit
        print(f"build: {cell}: {type(e).__name__}: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__" or "cell" in globals():
    _main()
