import os

import pytest

from conftest import CASES, ROOT, klayout, probe
from necmix import netlist, testcells
from necmix.testcells import SizesError


def test_every_listed_cell_gets_its_schematic(tmp_path):
    assert testcells.main(["--sizes", os.path.join(ROOT, "cells", "sizes.toml"), "--out", str(tmp_path)]) == 0
    table = testcells.load(os.path.join(ROOT, "cells", "sizes.toml"))
    for cell, spec in table.items():
        sub = netlist.read_file(str(tmp_path / f"{cell}.spice"))[cell]
        if spec["primitive"] == testcells.ABUT:
            parts = [netlist.read_file(str(tmp_path / f"{p}.spice"))[p] for p in spec["cells"]]
            assert sub["instances"] == {**parts[0]["instances"], **parts[1]["instances"]}
            assert sub["ports"] == [p for p in parts[0]["ports"] if p != "vss"] + parts[1]["ports"]
            continue
        prim = testcells.PRIMITIVES[spec["primitive"]]
        assert sub["ports"] == prim["ports"]
        for inst, *_ in prim["devices"]:
            p = sub["instances"][inst]["params"]
            assert p["w"] == pytest.approx(spec["w_um"] * 1e-6) and p["ng"] == spec["fingers"]
        for inst, net in prim["dummies"]:
            d = sub["instances"][inst]
            assert d["nodes"] == [net, net, net, "vss"]
            assert d["params"]["w"] == pytest.approx(4 * spec["w_um"] / spec["fingers"] * 1e-6)


QUAD_I = "i_ma = { a = 1.0, b = 1.0, out_p = 1.0, out_n = 1.0 }\n"


@pytest.mark.parametrize("text, words", [
    ("[diffpair\nw_um = 1\n", "not valid TOML"),
    ("[diffpair]\nprimitive = 'diffpair'\n", "lacks"),
    ("[x]\nprimitive = 'opamp'\nmodel = 'm'\nw_um = 1.0\nl_um = 0.13\nfingers = 2\npattern = 'AB'\n" + QUAD_I, "opamp"),
    ("[x]\nprimitive = 'quad'\nmodel = 'm'\nw_um = 1.0\nl_um = 0.13\nfingers = 2\npattern = 'AB'\nsize = 3\n",
     "unknown"),
    ("[x]\nprimitive = 'quad'\nmodel = 'm'\nw_um = 0.29\nl_um = 0.12\nfingers = 1\npattern = 'AB'\n" + QUAD_I,
     "Lmin"),
    ("[x]\nprimitive = 'quad'\nmodel = 'm'\nw_um = 8.0\nl_um = 0.13\nfingers = 4\npattern = 'AB'\n"
     "i_ma = { a = 1.0, b = 1.0, out_p = 1.0 }\n", "exactly"),
    ("[x]\nprimitive = 'quad'\nmodel = 'm'\nw_um = 8.0\nl_um = 0.13\nfingers = 4\npattern = 'AB'\n"
     "i_ma = { a = 1.0, b = 1.0, out_p = 1.0, out_n = -0.1 }\n", "zero or more"),
    ("[x]\nprimitive = 'quad'\nmodel = 'm'\nw_um = 8.0\nl_um = 0.13\nfingers = 4\npattern = 'AB'\n"
     "i_ma = { a = 1.0, b = 1.0, out_p = 1.0, out_n = '1' }\n", "zero or more"),
    ("x = 3\n", "not a table"),
])
def test_garbled_sizes_fail(tmp_path, text, words):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=words):
        testcells.load(str(path))
    assert testcells.main(["--sizes", str(path), "--out", str(tmp_path / "out")]) == 1


@pytest.mark.parametrize("text, words", [
    ("cells = ['diffpair', 'quad']\n", "exactly"),
    ("cells = ['diffpair']\n", "two primitive test cells"),
    ("cells = ['diffpair', 'nocell']\n", "two primitive test cells"),
    ("cells = ['diffpair', 'diffpair_small']\n", "share"),
])
def test_garbled_side_by_side_cell_fails(tmp_path, text, words):
    sizes = open(os.path.join(ROOT, "cells", "sizes.toml")).read()
    body = sizes.split("[pair_quad]")[0] + "[pair_quad]\nprimitive = 'abut'\n" + text
    if words == "exactly":
        body += "pattern = 'AB'\n"
    path = tmp_path / "sizes.toml"
    path.write_text(body)
    with pytest.raises(SizesError, match=words):
        testcells.load(str(path))


def test_missing_sizes_or_unknown_cell_fails(tmp_path):
    assert testcells.main(["--sizes", str(tmp_path / "none.toml"), "--out", str(tmp_path)]) == 1
    assert testcells.main(["--sizes", os.path.join(ROOT, "cells", "sizes.toml"), "--out", str(tmp_path),
                           "nocell"]) == 1


def test_a_size_changed_in_one_place_reaches_the_layout(tmp_path):
    sizes = os.path.join(CASES, "sizes_resized.toml")
    cells = tmp_path / "cells"
    assert testcells.main(["--sizes", sizes, "--out", str(cells), "diffpair"]) == 0
    gds = tmp_path / "diffpair.gds"
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair", out=str(gds), sizes=sizes, cells_dir=str(cells))
    assert proc.returncode == 0, proc.stderr
    report = probe(tmp_path, gds_in=str(gds))
    widths = {d["g"]: d["w_um"] for d in report["devices"]}
    assert widths == {"g_p": 32.0, "g_n": 32.0, "tail": 8.0}


def test_build_refuses_a_schematic_that_does_not_fit_the_primitive(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    good = open(os.path.join(CASES, "diffpair_small.spice")).read()
    (cells / "diffpair_small.spice").write_text(good.replace("XM_B d_n g_n tail vss sg13_lv_nmos w=16u",
                                                             "XM_B d_n g_n tail vss sg13_lv_nmos w=8u"))
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair_small", out=str(tmp_path / "a.gds"),
                   cells_dir=str(cells))
    assert proc.returncode != 0 and "differ in size" in proc.stderr
    (cells / "diffpair_small.spice").write_text(good.replace("XM_DUM", "XM_OTHER"))
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair_small", out=str(tmp_path / "b.gds"),
                   cells_dir=str(cells))
    assert proc.returncode != 0 and "lacks XM_DUM" in proc.stderr
    (cells / "diffpair_small.spice").unlink()
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair_small", out=str(tmp_path / "c.gds"),
                   cells_dir=str(cells))
    assert proc.returncode != 0 and "cannot read netlist" in proc.stderr
