import os

import pytest

from conftest import ROOT, figures, kit_drc, klayout, probe
from necmix import testcells

SIZES = os.path.join(ROOT, "cells", "sizes.toml")
TABLE = testcells.load(SIZES)


def _currents(cell):
    """The ports that carry a DC current; a capacitor array and the bias pair carry none."""
    spec = TABLE[cell]
    parts = spec["cells"] if spec["primitive"] == testcells.ABUT else [cell]
    return {port: value for part in parts for port, value in TABLE[part].get("i_ma", {}).items() if value > 0}


CARRYING = [cell for cell in TABLE if _currents(cell)]


def _check(tmp_path, gds, currents):
    text = ",".join(f"{port}={value}" for port, value in currents.items())
    proc = klayout("necmix/checks/capacity.py", tmp_path, gds=str(gds), currents=text)
    return proc.returncode, figures(proc.stdout), proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory, core_netlist):
    folder = tmp_path_factory.mktemp("cells")
    assert testcells.main(["--sizes", SIZES, "--out", str(folder), "--core", core_netlist]) == 0
    for cell in TABLE:
        proc = klayout("necmix/build.py", folder, cell=cell, out=str(folder / f"{cell}.gds"), cells_dir=str(folder))
        assert proc.returncode == 0, proc.stderr
    return folder


@pytest.mark.parametrize("cell", CARRYING)
def test_every_port_carries_its_declared_current(tmp_path, built, cell):
    code, f, text = _check(tmp_path, built / f"{cell}.gds", _currents(cell))
    assert code == 0 and "capacity: PASS" in text, text
    assert sorted(k for k in f if k.endswith("_margin")) == sorted(f"capacity_{p}_margin" for p in _currents(cell))


@pytest.mark.parametrize("cell, port, at_limit, past", [
    ("quad", "out_p", 1.52, 1.521),   # a switch's 0.38 um drain stub carries 0.76 mA, two of its four fingers
    ("diffpair", "tail", 4.0, 4.01),  # the pair's 2 um source sheet carries 4 mA
    ("rload", "vdd", 1.8, 1.805),     # a head's bar of six contacts and its 0.9 um Metal2 pad carry 1.8 mA
])
def test_a_real_cell_just_past_its_tightest_element_fails(tmp_path, built, cell, port, at_limit, past):
    currents = _currents(cell)
    code, f, text = _check(tmp_path, built / f"{cell}.gds", dict(currents, **{port: at_limit}))
    assert code == 0 and f[f"capacity_{port}_margin"] == pytest.approx(1.0), text
    code, f, text = _check(tmp_path, built / f"{cell}.gds", dict(currents, **{port: past}))
    assert code == 1 and "capacity: FAIL" in text, text


# ANTENNA
# signoff runs no antenna rules, so the kit's own antenna deck runs on every test cell
LO_BUDGET_UM2 = 407.98   # Ant.b 200 x 2.08 um2 of gate, less the quad's own 8.02 um2 on a LO net


def _antenna(tmp_path, gds, top):
    code, items, log = kit_drc(gds, tmp_path / f"antenna_{top}", top, "--antenna_only")
    assert code == (1 if items else 0), log
    return len(items)


@pytest.mark.parametrize("cell", list(TABLE))
def test_every_test_cell_is_clean_in_the_kit_s_antenna_deck(tmp_path, built, cell):
    assert _antenna(tmp_path, built / f"{cell}.gds", cell) == 0


@pytest.mark.parametrize("extra, flagged", [(LO_BUDGET_UM2 - 1, False), (LO_BUDGET_UM2 + 1, True)])
def test_the_lo_metal_budget_is_where_the_kit_s_deck_puts_it(tmp_path, built, extra, flagged):
    gds = tmp_path / "strap.gds"
    report = probe(tmp_path, gds_in=str(built / "quad.gds"), strap_um2=f"{extra:.2f}", net="lo_p", gds=str(gds))
    assert "error" not in report, report
    assert (_antenna(tmp_path, gds, "quad") > 0) == flagged
