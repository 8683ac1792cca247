import os
import tomllib

from conftest import ROOT
from necmix import testcells


def _config(name):
    with open(os.path.join(ROOT, "signoff", f"{name}.toml"), "rb") as fh:
        return tomllib.load(fh)


def test_core_and_reference_are_signed_off_with_rc():
    cfg = _config("qmixer")
    cells = {c["name"]: c for c in cfg["cell"]}
    assert cells["qmixer"]["parasitics"] == "rc"
    assert cells["gilbert_pair"]["parasitics"] == "rc"


def test_every_mos_test_cell_is_extracted_with_rc():
    cfg = _config("primitives")
    default = cfg.get("library", {}).get("parasitics", "c")
    listed = {c["name"]: c.get("parasitics", default) for c in cfg["cell"]}
    table = testcells.load(os.path.join(ROOT, "cells", "sizes.toml"))
    for cell, spec in table.items():            # every drawn test cell is signed off
        passive = spec["primitive"] in testcells.PASSIVES
        assert listed.get(cell) == ("c" if passive else "rc"), cell
