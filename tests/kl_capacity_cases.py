import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db  # noqa: E402

from necmix.tech import tech  # noqa: E402


def write(name, case):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in case["shapes"]:
        cell.shapes(layout.layer(*tech().layer(layer))).insert(db.DBox(x1, y1, x2, y2))
    for layer, text, x, y in case["labels"]:
        cell.shapes(layout.layer(*tech().layer(layer))).insert(db.DText(text, db.DTrans(x, y)))
    layout.write(case["gds"])


def main(spec):
    """klayout -zz -r tests/kl_capacity_cases.py -rd spec=CASES.json

    The spec maps a cell name to {"gds": PATH, "shapes": [[LAYER, x1, y1, x2, y2], ...],
    "labels": [[LAYER, TEXT, x, y], ...]}, in um on the kit's layer names ('Metal2.drawing').
    """
    with open(spec) as fh:
        for name, case in json.load(fh).items():
            write(name, case)


try:
    main(globals()["spec"])
    status = 0
except Exception as e:
    print(f"{type(e).__name__}: {e}")
    status = 1
sys.exit(status)
