import os
import subprocess
import sys

import numpy
import pytest

from conftest import CASES, ROOT, kit_env
from necmix.measure.oxide import bench_largest, largest
from necmix.measure.phasor import WaveformError

CORE = os.path.join(CASES, "oxide_core.spice")
T = numpy.linspace(0, 10e-9, 2001)


def _nodes(path, **waves):
    names = list(waves)
    rows = numpy.column_stack([T, *waves.values()])
    lines = [" ".join(["time", *names])] + [" ".join(f"{v: .9e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def _core_waves(a=0.3):
    lo = 0.6 + 0.45 * numpy.sin(2 * numpy.pi * 2.4e9 * T)
    return {"v(vdd)": numpy.full_like(T, 1.2), "v(lo_i_p)": lo, "v(xdut.a)": numpy.full_like(T, a),
            "v(xdut.bleed)": numpy.full_like(T, 0.5)}


# HAND CASES

def test_hand_case(tmp_path):
    # switch: Vgs and Vgb peak at the LO's 1.05 V; bleeding PMOS: Vds -0.9 V, Vgs -0.7 V
    volts, where = bench_largest(_nodes(tmp_path / "nodes_0.dat", **_core_waves()), CORE)
    assert volts == pytest.approx(1.05, abs=1e-4)
    assert where in ("xm_sw Vgs", "xm_sw Vgb")


def test_negative_peak_counts(tmp_path):
    # node a at 0.05 V: the PMOS's Vds reaches -1.15 V, over the switch's 1.05 V
    volts, where = bench_largest(_nodes(tmp_path / "nodes_0.dat", **_core_waves(a=0.05)), CORE)
    assert volts == pytest.approx(1.15, abs=1e-6)
    assert where == "xm_bleed Vds"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_in_both_orders(order):
    waves = {"d1": numpy.full(3, 1.0), "d2": numpy.full(3, 1.3205), "g": numpy.full(3, 0.5), "0": numpy.zeros(3)}
    devices = [("m1", "d1", "g", "0", "0"), ("m2", "d2", "g", "0", "0")]
    volts, where = largest([devices[k] for k in order], waves.__getitem__)
    assert (volts, where) == (pytest.approx(1.3205, abs=1e-12), "m2 Vds")


# INPUTS THAT GIVE NO FIGURE

def test_missing_vector_fails(tmp_path):
    waves = _core_waves()
    del waves["v(xdut.bleed)"]
    with pytest.raises(WaveformError, match=r"no column v\(xdut.bleed\)"):
        bench_largest(_nodes(tmp_path / "nodes_0.dat", **waves), CORE)


def test_garbled_and_missing_files_fail(tmp_path):
    path = _nodes(tmp_path / "nodes_0.dat", **_core_waves())
    path.write_text(path.read_text().replace("1.200000000e+00", "1.2x", 1))
    with pytest.raises(WaveformError, match="not a number"):
        bench_largest(path, CORE)
    with pytest.raises(WaveformError, match="cannot read"):
        bench_largest(tmp_path / "none.dat", CORE)
    with pytest.raises(WaveformError, match="cannot read netlist"):
        bench_largest(path, tmp_path / "none.spice")


def test_netlist_without_the_cell_or_devices_fails(tmp_path):
    path = _nodes(tmp_path / "nodes_0.dat", **_core_waves())
    other = tmp_path / "other.spice"
    other.write_text(open(CORE).read().replace("qmixer", "mixer"))
    with pytest.raises(WaveformError, match="no subcircuit qmixer"):
        bench_largest(path, other)
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt qmixer vdd vss\nxr vdd vss vss rppd w=0.5u l=5u b=0\n.ends\n")
    with pytest.raises(WaveformError, match="holds no"):
        bench_largest(path, empty)


def test_conv_cli_with_oxide_fails_without_nodes(tmp_path):
    (tmp_path / "conv_0.dat").write_text("time v(if_i_p)\n0 0\n1e-9 0\n")
    proc = subprocess.run([sys.executable, "-m", "necmix.measure.conv", "--oxide", str(CORE)], cwd=ROOT,
                          env=kit_env(SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0 and not proc.stdout
