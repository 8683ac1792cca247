import importlib
import json
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import klayout.db as db  # noqa: E402

from necmix.tech import tech  # noqa: E402

CHECKS = ("guard_ring", "latchup", "wide_metal")


def draw(spec):
    """Each planted case as a top cell of its own, and the cells named in 'group' side by side
    in one more top cell, 'offset' um apart. A shape's layer is a kit name or [layer, datatype]."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for case in spec["cases"]:
        cell = layout.create_cell(case["name"])
        for name, x1, y1, x2, y2 in case["shapes"]:
            index = layout.layer(*(name if isinstance(name, list) else tech().layer(name)))
            cell.shapes(index).insert(db.Box(*(round(v * 1000) for v in (x1, y1, x2, y2))))
        cells[case["name"]] = cell
    group = spec.get("group")
    if group:
        top = layout.create_cell(group["name"])
        for k, name in enumerate(group["cells"]):
            top.insert(db.CellInstArray(cells[name].cell_index(), db.Trans(round(k * group["offset"] * 1000), 0)))
    return layout, cells


def main(g):
    with open(g["spec"]) as fh:
        spec = json.load(fh)
    layout, cells = draw(spec)
    layout.write(g["gds"])
    targets = [(c["name"], c.get("checks", CHECKS)) for c in spec["cases"] if not c.get("draw_only")]
    if spec.get("group"):
        targets.append((spec["group"]["name"], spec["group"].get("checks", CHECKS)))
    results = {}
    for name, checks in targets:
        found = {}
        for check in checks:
            module = importlib.import_module(f"necmix.checks.{check}")
            findings, summary = module.check(layout, layout.cell(name))
            found[check] = {"summary": summary,
                            "findings": [{"rule": f.rule, "x": f.x_um, "y": f.y_um, "value": f.value,
                                          "limit": f.limit, "order": f.order} for f in findings]}
        results[name] = found
    return {"results": results}


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kl_report import finish  # noqa: E402

finish(lambda: main(globals()), globals()["out"])
