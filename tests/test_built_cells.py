import os

import pytest

from conftest import ROOT, figures, kit_drc, klayout, probe
from necmix import coreop, testcells

SIZES = os.path.join(ROOT, "cells", "sizes.toml")
TABLE = testcells.load(SIZES)


def _currents(cell, core_netlist, core_op):
    """The ports that carry a DC current at the core's operating point. The abutted cell leaves out
    vss, which the quad's ring pin joins to the pair's sheet; diffpair checks that sheet alone."""
    resolved = testcells.resolve(TABLE, testcells.read_core(core_netlist), coreop.read(core_op))
    spec = resolved[cell]
    parts = spec["cells"] if spec["primitive"] == testcells.ABUT else [cell]
    found = {port: value for part in parts for port, value in resolved[part].get("i_ma", {}).items() if value > 0}
    if spec["primitive"] == testcells.ABUT:
        found.pop(testcells.BODY, None)
    return found


def _check(tmp_path, gds, currents):
    text = ",".join(f"{port}={value}" for port, value in currents.items())
    proc = klayout("necmix/checks/capacity.py", tmp_path, gds=str(gds), currents=text)
    return proc.returncode, figures(proc.stdout), proc.stdout + proc.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory, core_netlist, core_op):
    folder = tmp_path_factory.mktemp("cells")
    assert testcells.main(["--sizes", SIZES, "--out", str(folder), "--core", core_netlist]) == 0
    for cell in TABLE:
        proc = klayout("necmix/build.py", folder, cell=cell, out=str(folder / f"{cell}.gds"), cells_dir=str(folder),
                       core=core_netlist, op=core_op)
        assert proc.returncode == 0, proc.stderr
    return folder


@pytest.mark.parametrize("cell", list(TABLE))
def test_every_port_carries_its_current_at_the_core_s_operating_point(tmp_path, built, cell, core_netlist, core_op):
    currents = _currents(cell, core_netlist, core_op)
    if not currents:
        # the capacitor arrays carry none, and the bias pair only gate leakage
        assert TABLE[cell]["primitive"] == "capmim" or cell == "rload_bias", cell
        return
    code, f, text = _check(tmp_path, built / f"{cell}.gds", currents)
    assert code == 0 and "capacity: PASS" in text, text
    assert sorted(k for k in f if k.endswith("_margin")) == sorted(f"capacity_{p}_margin" for p in currents)


@pytest.mark.parametrize("cell, port, at_limit, past", [
    ("quad", "out_p", 2.24, 2.245),   # a switch's 1.12 um Metal3 drain bus carries 2.24 mA
    ("diffpair", "vss", 4.0, 4.01),   # the pair's 2 um source sheet carries 4 mA
    ("rload", "vdd", 1.8, 1.805),     # a head's bar of six contacts and its 0.9 um Metal2 pad carry 1.8 mA
])
def test_a_real_cell_just_past_its_tightest_element_fails(tmp_path, built, cell, port, at_limit, past,
                                                          core_netlist, core_op):
    currents = _currents(cell, core_netlist, core_op)
    code, f, text = _check(tmp_path, built / f"{cell}.gds", dict(currents, **{port: at_limit}))
    assert code == 0 and f[f"capacity_{port}_margin"] == pytest.approx(1.0), text
    code, f, text = _check(tmp_path, built / f"{cell}.gds", dict(currents, **{port: past}))
    assert code == 1 and "capacity: FAIL" in text, text


# ANTENNA
# signoff runs no antenna rules, so the kit's own antenna deck runs on every test cell
LO_BUDGET_UM2 = 1230.18  # Ant.b 200 x 6.24 um2 of gate, less the quad's own 17.82 um2 on a LO net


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
