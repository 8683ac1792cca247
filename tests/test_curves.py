import os
import subprocess
import sys

import pytest

from conftest import ROOT, figures, kit_env, ngspice
from necmix.sizing import curves
from necmix.sizing.curves import CurvesError


# SYNTHETIC TABLES

def synthetic_rows(device="sg13_lv_nmos", corner="mos_tt", l_um=0.13, vds=0.6, peak=100, top=20.0):
    """One set: Id/W = 1 + 100 Vgs, gm/Id rising to `top` at point `peak` and falling after."""
    rows = []
    for i in range(curves.VGS_POINTS):
        vgs = i * curves.VGS_STEP
        rows.append((device, corner, l_um, vds, vgs, 1 + 100 * vgs, top - 0.05 * abs(i - peak),
                     0.1 + 0.2 * vgs, 0.4))
    return rows


def write_table(tmp_path, rows, name="table.csv"):
    path = tmp_path / name
    curves.write(rows, path)
    return path


def replace_line(path, number, text):
    """Replace a data line (counted from the first data row, 0-based)."""
    lines = path.read_text().splitlines()
    lines[2 + number] = text
    path.write_text("\n".join(lines) + "\n")


def test_synthetic_table_loads_and_looks_up(tmp_path):
    table = curves.load(write_table(tmp_path, synthetic_rows()))
    point = table.at_vgs("sg13_lv_nmos", "mos_tt", 0.13, 0.6, 0.5025)
    assert point["id_ua_per_um"] == pytest.approx(51.25)
    assert point["vdsat"] == pytest.approx(0.2005)
    assert table.vgs_for_current("sg13_lv_nmos", "mos_tt", 0.13, 0.6, 61.0) == pytest.approx(0.6)


def test_missing_file(tmp_path):
    with pytest.raises(CurvesError, match="cannot read"):
        curves.load(tmp_path / "none.csv")


def test_empty_table(tmp_path):
    path = write_table(tmp_path, [])
    with pytest.raises(CurvesError, match="no rows"):
        curves.load(path)
    path.write_text(curves.GENERATED + "\n")
    with pytest.raises(CurvesError, match="no header"):
        curves.load(path)


@pytest.mark.parametrize("line, reason", [
    ("sg13_lv_nmos,mos_tt,0.13,0.6,0.100,11,19.7,0.12", "columns"),
    ("sg13_lv_nmos,mos_tt,0.13,0.6,0.100,11,19.7,0.12,0.4,0.4", "columns"),
    ("sg13_lv_nmos,mos_tt,0.13,0.6,0.100,eleven,19.7,0.12,0.4", "not a number"),
    ("sg13_lv_nmos,mos_tt,0.13,0.6,0.100,11,nan,0.12,0.4", "nan"),
    ("sg13_lv_nmos,mos_tt,0.13,0.6,0.100,11,19.7,inf,0.4", "inf"),
])
def test_garbled_line(tmp_path, line, reason):
    path = write_table(tmp_path, synthetic_rows())
    replace_line(path, 20, line)
    with pytest.raises(CurvesError, match=reason):
        curves.load(path)


@pytest.mark.parametrize("device, corner, reason", [
    ("sg13_lv_nfet", "mos_tt", "unknown device"),
    ("nokit_nmos", "mos_tt", "unknown device"),
    ("sg13_lv_nmos", "mos_sf", "unknown corner"),
])
def test_unknown_names(tmp_path, device, corner, reason):
    rows = synthetic_rows() + synthetic_rows(device=device, corner=corner)
    with pytest.raises(CurvesError, match=reason):
        curves.load(write_table(tmp_path, rows))


def test_short_grid(tmp_path):
    rows = synthetic_rows()
    with pytest.raises(CurvesError, match="240 Vgs points"):
        curves.load(write_table(tmp_path, rows[:-1]))
    with pytest.raises(CurvesError, match="242 Vgs points"):
        curves.load(write_table(tmp_path, rows + rows[-1:]))


def test_grid_not_rising(tmp_path):
    rows = synthetic_rows()
    rows[10], rows[11] = rows[11], rows[10]
    with pytest.raises(CurvesError, match="does not rise"):
        curves.load(write_table(tmp_path, rows))


def test_lookups_refuse_outside_the_sweep(tmp_path):
    table = curves.load(write_table(tmp_path, synthetic_rows()))
    args = ("sg13_lv_nmos", "mos_tt", 0.13, 0.6)

    # the grid ends are in, a step past them is out
    assert table.at_vgs(*args, 1.2)["id_ua_per_um"] == pytest.approx(121)
    assert table.at_vgs(*args, 0.0)["id_ua_per_um"] == pytest.approx(1)
    for vgs in (1.205, -0.005):
        with pytest.raises(CurvesError, match=f"Vgs {vgs} V is outside"):
            table.at_vgs(*args, vgs)
    assert table.vgs_for_current(*args, 121) == pytest.approx(1.2)
    for current in (121.5, 0.5):
        with pytest.raises(CurvesError, match="outside the swept"):
            table.vgs_for_current(*args, current)
    with pytest.raises(CurvesError, match="gm/Id 20.1 /V is outside"):
        table.at_gm_id(*args, 20.1)
    with pytest.raises(CurvesError, match="outside"):
        table.at_gm_id(*args, 12.9)  # the falling run ends at 20 - 0.05 * 140 = 13


@pytest.mark.parametrize("args, reason", [
    (("sg13_lv_nmos", "mos_tt", 0.2, 0.6), "L 0.2 um Vds 0.6 V was not swept"),
    (("sg13_lv_nmos", "mos_tt", 0.13, 0.45), "Vds 0.45 V was not swept"),
    (("sg13_lv_nmos", "mos_ff", 0.13, 0.6), "no sg13_lv_nmos at mos_ff"),
    (("sg13_lv_pmos", "mos_tt", 0.13, 0.6), "no sg13_lv_pmos at mos_tt"),
])
def test_lookups_refuse_unswept(tmp_path, args, reason):
    table = curves.load(write_table(tmp_path, synthetic_rows()))
    with pytest.raises(CurvesError, match=reason):
        table.at_vgs(*args, 0.6)


@pytest.mark.parametrize("peak", [0, 100])
def test_at_gm_id_on_the_falling_side(tmp_path, peak):
    table = curves.load(write_table(tmp_path, synthetic_rows(peak=peak)))
    args = ("sg13_lv_nmos", "mos_tt", 0.13, 0.6)
    point = table.at_gm_id(*args, 17.5)
    assert point["vgs"] == pytest.approx((peak + 50) * curves.VGS_STEP)
    assert point["id_ua_per_um"] == pytest.approx(1 + 100 * point["vgs"])
    assert point["vdsat"] == pytest.approx(0.1 + 0.2 * point["vgs"])


def test_at_gm_id_stops_where_the_fall_stops(tmp_path):
    rows = synthetic_rows(peak=100)
    rows[150] = rows[150][:6] + (rows[148][6],) + rows[150][7:]  # gm/Id rises again at point 150
    table = curves.load(write_table(tmp_path, rows))
    args = ("sg13_lv_nmos", "mos_tt", 0.13, 0.6)
    assert table.gm_id_range(*args) == pytest.approx((20 - 0.05 * 49, 20))
    with pytest.raises(CurvesError, match="outside"):
        table.at_gm_id(*args, 17.5)


def test_summary_marks_unreached_points(tmp_path):
    rows = []
    for device, corner in curves.SWEEPS:
        for l_um in curves.LENGTHS_UM:
            for vds in curves.VDS:
                rows += synthetic_rows(device, corner, l_um, vds, peak=20, top=16.0)
    table = curves.load(write_table(tmp_path, rows))
    summary = curves.summary(table)
    assert len(summary) == 2 * 3 * 4 * 2 * 4
    reached = {r["gm_id"]: r for r in summary if r["vgs"] != "-"}
    assert sorted(reached) == [6, 10, 14]
    assert all(r["id_ua_per_um"] == "-" for r in summary if r["gm_id"] == 18)
    assert reached[10]["vgs"] == pytest.approx((20 + 120) * curves.VGS_STEP)

    text = curves.markdown(table)
    assert text.count("### ") == 2
    assert text.count("| mos_ss | 0.5 | 0.3 |") == 2
    assert "| 111 / 1.100 / 0.320 | 71 / 0.700 / 0.240 | 31 / 0.300 / 0.160 | - |" in text


# RUNS

def test_deck_refuses_unknown_names():
    with pytest.raises(CurvesError, match="unknown corner"):
        curves.deck("sg13_lv_nmos", "mos_sf")
    with pytest.raises(CurvesError, match="unknown device"):
        curves.deck("nokit_nmos", "mos_tt")


def test_failed_run_is_an_error(tmp_path, monkeypatch):
    empty = tmp_path / "empty.spiceinit"
    empty.write_text("* no models\n")
    monkeypatch.setenv("NECMIX_SPICEINIT", str(empty))
    with pytest.raises(CurvesError):
        curves.run_sweep("sg13_lv_nmos", "mos_tt", str(tmp_path / "out"))

    monkeypatch.setenv("NECMIX_SPICEINIT", str(tmp_path / "none"))
    with pytest.raises(CurvesError, match="no .spiceinit"):
        curves.run_sweep("sg13_lv_nmos", "mos_tt", str(tmp_path / "out"))


def test_short_output_is_an_error(sweeps, tmp_path):
    source = sweeps / "runs" / "sg13_lv_nmos_mos_tt" / "sweep.txt"
    names = curves.vector_names("sg13_lv_nmos")
    lines = source.read_text().splitlines()

    short = tmp_path / "short.txt"
    short.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(CurvesError, match="240 points"):
        curves.read_wrdata(short, names)

    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:-1])]) + "\n")
    with pytest.raises(CurvesError, match="fields for"):
        curves.read_wrdata(cut, names)

    with pytest.raises(CurvesError, match="no column"):
        curves.read_wrdata(source, names + ["@n.xm9.nsg13_lv_nmos[ids]"])
    with pytest.raises(CurvesError, match="cannot read"):
        curves.read_wrdata(tmp_path / "none.txt", names)


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    out = tmp_path_factory.mktemp("curves")
    rows = []
    for device, corner in [("sg13_lv_nmos", "mos_tt"), ("sg13_lv_nmos", "mos_ss"),
                           ("sg13_lv_nmos", "mos_ff"), ("sg13_lv_pmos", "mos_tt")]:
        rows += curves.run_sweep(device, corner, str(out))
    curves.write(rows, out / "curves.csv")
    return out


@pytest.fixture(scope="module")
def table(sweeps):
    return curves.load(sweeps / "curves.csv")


NMOS = ("sg13_lv_nmos", "mos_tt", 0.13, 0.6)


def op_currents(tmp_path, device_lines, sources, name):
    """Terminal currents (A) out of the named drain sources' positive ends, from one op run."""
    lets = [f"let i_{s} = -i({s})" for s in sources]
    deck = "\n".join([f"* {name}", ".lib cornerMOSlv.lib mos_tt", ".temp 27", *device_lines,
                      ".control", "op", *lets, "print " + " ".join(f"i_{s}" for s in sources),
                      ".endc", ".end"]) + "\n"
    code, text = ngspice(deck, tmp_path, name=f"{name}.spice")
    assert code == 0, text[-2000:]
    found = figures(text)
    missing = [s for s in sources if f"i_{s}" not in found]
    assert not missing, text[-2000:]
    return [found[f"i_{s}"] for s in sources]


def test_id_per_width_against_a_device_twice_as_wide(table, tmp_path):
    (current,) = op_currents(tmp_path, ["vg g 0 0.6", "vd d 0 0.6",
                                        "xm1 d g 0 0 sg13_lv_nmos w=20u l=0.13u ng=10"], ["vd"], "wide")
    expected = current * 1e6 / 20
    assert table.at_vgs(*NMOS, 0.6)["id_ua_per_um"] == pytest.approx(expected, rel=0.01)


def test_gm_id_against_a_difference(table, tmp_path):
    lines = []
    for k, vgs in enumerate((0.598, 0.600, 0.602), 1):
        lines += [f"vg{k} g{k} 0 {vgs}", f"vd{k} d{k} 0 0.6",
                  f"xm{k} d{k} g{k} 0 0 sg13_lv_nmos w=10u l=0.13u ng=5"]
    low, mid, high = op_currents(tmp_path, lines, ["vd1", "vd2", "vd3"], "difference")
    expected = (high - low) / 0.004 / mid
    assert table.at_vgs(*NMOS, 0.6)["gm_id"] == pytest.approx(expected, rel=0.02)


def test_vdsat_against_gm_id(table):
    point = table.at_vgs(*NMOS, 0.9)
    assert point["vdsat"] == pytest.approx(2 / point["gm_id"], rel=0.35)


def test_pmos_current_against_op(table, tmp_path):
    lines = ["vtop top 0 1.2", "vg g 0 0.6", "vd d 0 0.6",
             "xm1 d g top top sg13_lv_pmos w=10u l=0.13u ng=5"]
    (current,) = op_currents(tmp_path, lines, ["vd"], "pmos")
    # pmos current leaves its drain and enters vd's positive end
    assert current < 0
    point = table.at_vgs("sg13_lv_pmos", "mos_tt", 0.13, 0.6, 0.6)
    assert point["id_ua_per_um"] > 0
    assert point["id_ua_per_um"] == pytest.approx(-current * 1e6 / 10, rel=0.01)


def test_corner_order(table):
    at = {corner: table.at_vgs("sg13_lv_nmos", corner, 0.13, 0.6, 0.6)["id_ua_per_um"]
          for corner in ("mos_ss", "mos_tt", "mos_ff")}
    assert at["mos_ss"] < at["mos_tt"] < at["mos_ff"]


def test_current_and_vgs_lookups_are_inverse(table):
    current = table.at_vgs(*NMOS, 0.5373)["id_ua_per_um"]
    assert table.vgs_for_current(*NMOS, current) == pytest.approx(0.5373, abs=0.0005)
    vgs = table.vgs_for_current(*NMOS, 10.0)
    assert table.at_vgs(*NMOS, vgs)["id_ua_per_um"] == pytest.approx(10.0, rel=1e-6)


def test_real_gm_id_lookup_is_consistent(table):
    point = table.at_gm_id(*NMOS, 10)
    assert table.at_vgs(*NMOS, point["vgs"])["gm_id"] == pytest.approx(10, rel=0.01)


# COMMAND LINE

def test_command_line(tmp_path):
    out = tmp_path / "sizing"
    proc = subprocess.run([sys.executable, "-m", "necmix.sizing.curves", "--out", str(out), "-j", "2"],
                          cwd=ROOT, env=kit_env(), capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr
    assert (out / "curves.csv").read_text().splitlines()[0] == curves.GENERATED
    assert sorted(os.listdir(out / "runs")) == sorted(f"{d}_{c}" for d, c in curves.SWEEPS)
    assert proc.stdout.count("| mos_ff | 1 | 0.6 |") == 2
    table = curves.load(out / "curves.csv")
    assert len(table.keys()) == 2 * 3 * 4 * 2


def test_command_line_fails_with_its_reason(tmp_path):
    out = tmp_path / "sizing"
    out.mkdir()
    (out / "curves.csv").write_text("a table from an earlier run\n")
    env = kit_env(NECMIX_SPICEINIT=str(tmp_path / "none"))
    proc = subprocess.run([sys.executable, "-m", "necmix.sizing.curves", "--out", str(out)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert proc.returncode == 1
    assert "no .spiceinit" in proc.stderr
    assert not (out / "curves.csv").exists()

    proc = subprocess.run([sys.executable, "-m", "necmix.sizing.curves", "--out", str(out), "-j", "0"],
                          cwd=ROOT, env=kit_env(), capture_output=True, text=True, timeout=300)
    assert proc.returncode == 1
    assert "one or more jobs" in proc.stderr


def test_sweep_output_needs_its_scale(sweeps, tmp_path):
    source = sweeps / "runs" / "sg13_lv_nmos_mos_tt" / "sweep.txt"
    lines = source.read_text().splitlines()
    renamed = tmp_path / "renamed.txt"
    renamed.write_text("\n".join([lines[0].replace("v-sweep", "time", 1)] + lines[1:]) + "\n")
    with pytest.raises(CurvesError, match="starting with v-sweep"):
        curves.read_wrdata(renamed, curves.vector_names("sg13_lv_nmos"))
