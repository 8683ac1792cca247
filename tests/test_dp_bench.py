import os

import pytest

from conftest import CASES, ROOT, ngspice, figures
from necmix import coreop

INCLUDE = ".include $ROOT/build/benches/dp_core.spice"


@pytest.fixture(scope="module")
def core_bias(core_netlist, core_op):
    return coreop.dp_include(core_netlist, coreop.read(core_op))


@pytest.fixture(scope="module")
def crossover(core_op):
    return coreop.read(core_op)["states"][coreop.CROSSOVER]


def _deck(vos_uv, core_bias, corner="mos_tt"):
    # plain ngspice takes the include that signoff would inline
    text = open(os.path.join(ROOT, "benches", "dp.spice")).read()
    assert INCLUDE in text
    bench = text.replace(INCLUDE, core_bias).splitlines()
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
def test_reads_the_planted_offset_with_its_sign(tmp_path, vos_uv, core_bias, crossover):
    code, out = ngspice(_deck(vos_uv, core_bias), tmp_path)
    f = figures(out)
    assert code == 0, out[-2000:]
    assert f["offset_uv"] == pytest.approx(vos_uv, abs=0.5)
    assert f["offset_abs_uv"] == pytest.approx(abs(vos_uv), abs=0.5)
    # the pair's gm into 500 ohm beside its own output conductance, at the core's crossover
    hand = crossover["gm"]["Xm_gm_p"] / (1 / 500 + crossover["gds"]["Xm_gm_p"])
    assert f["dc_gain"] == pytest.approx(hand, rel=0.05)
    if vos_uv == 0:
        assert f["drain_v"] == pytest.approx(crossover["nodes"]["a"], abs=1e-5)


def test_offset_past_the_sweep_gives_no_figure(tmp_path, core_bias):
    code, out = ngspice(_deck(5100.0, core_bias), tmp_path)
    f = figures(out)
    assert "offset_abs_uv" not in f and "offset_uv" not in f


def test_missing_device_under_test_gives_no_figure(tmp_path, core_bias):
    deck = _deck(0.0, core_bias).replace(".subckt diffpair ", ".subckt other_cell ")
    code, out = ngspice(deck, tmp_path)
    f = figures(out)
    assert "offset_abs_uv" not in f and "offset_uv" not in f
