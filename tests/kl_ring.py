import json
import os
import sys

ROOT = os.path.abspath(globals().get("root") or os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

LAYERS = ("Activ", "pSD", "Cont", "Metal1")


def boxes(cell, index):
    return [[b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000]
            for b in (s.box for s in cell.shapes(index).each())]


def main():
    import necmix
    from necmix import wiring
    from necmix.primitives import guardring
    from necmix.tech import tech

    found = os.path.dirname(os.path.dirname(os.path.abspath(necmix.__file__)))
    if not os.path.samefile(found, ROOT):
        raise RuntimeError(f"necmix was imported from {found}, not from {ROOT}")
    with open(globals()["spec"]) as fh:
        spec = json.load(fh)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    rings = []
    for r in spec["rings"]:
        cell = layout.create_cell(r["name"])
        entry = {"name": r["name"], "box": r["box"]}
        try:
            outer, sides = guardring.ring(cell, *r["box"])
        except ValueError as e:
            entry["refused"] = str(e)
            layout.delete_cell(cell.cell_index())
            rings.append(entry)
            continue
        entry["outer"], entry["sides"] = list(outer), [list(s) for s in sides]
        entry["shapes"] = {n: boxes(cell, layout.layer(*tech().layer(f"{n}.drawing"))) for n in LAYERS}
        for dx, dy in r.get("at", []):
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(wiring.dbu(dx), wiring.dbu(dy))))
        rings.append(entry)

    if globals().get("gds"):
        layout.write(globals()["gds"])
    constants = {k: getattr(guardring, k) for k in ("ACT_W_UM", "PSD_ENC_UM", "CNT_PITCH_UM", "GAP_PITCHES")}
    return {"necmix": necmix.__file__, "constants": constants, "rings": rings}


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kl_report import finish  # noqa: E402

finish(main, globals()["out"])
