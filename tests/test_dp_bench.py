"""The dp bench's offset measurement, run in plain ngspice on a schematic pair with a planted
input offset: it must read the planted value with its sign, and give no figure where the
offset lies outside its sweep."""

import os

import pytest

from conftest import CASES, ROOT, ngspice, figures


def _deck(vos_uv, corner="mos_tt"):
    bench = open(os.path.join(ROOT, "benches", "dp.spice")).read().splitlines()
    header = [
        "* dp bench on a planted offset",
        ".param vdd=1.2",
        f".param vos={vos_uv}u",
        ".option num_threads=1",
        f".lib cornerMOSlv.lib {corner}",
        open(os.path.join(CASES, "dp_dut.spice")).read(),
    ]
    return "\n".join(header + bench[1:]) + "\n"


@pytest.mark.parametrize("vos_uv", [300.0, -300.0, 0.0, 4900.0])
def test_reads_the_planted_offset_with_its_sign(tmp_path, vos_uv):
    code, out = ngspice(_deck(vos_uv), tmp_path)
    f = figures(out)
    assert code == 0, out[-2000:]
    assert f["offset_uv"] == pytest.approx(vos_uv, abs=0.5)
    assert f["offset_abs_uv"] == pytest.approx(abs(vos_uv), abs=0.5)
    assert 3.0 < f["dc_gain"] < 7.0      # gm R_L of the bench's operating point


def test_offset_past_the_sweep_gives_no_figure(tmp_path):
    code, out = ngspice(_deck(5100.0), tmp_path)
    f = figures(out)
    assert "offset_abs_uv" not in f and "offset_uv" not in f


def test_missing_device_under_test_gives_no_figure(tmp_path):
    deck = _deck(0.0).replace(".subckt diffpair ", ".subckt other_cell ")
    code, out = ngspice(deck, tmp_path)
    f = figures(out)
    assert "offset_abs_uv" not in f and "offset_uv" not in f
