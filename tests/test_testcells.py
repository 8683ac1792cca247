import os

import pytest

from conftest import CASES, ROOT, klayout, probe, xschem
from necmix import netlist, passives, testcells
from necmix.testcells import SizesError
from test_passive_cells import passive_probe

SIZES = os.path.join(ROOT, "cells", "sizes.toml")


def test_every_listed_cell_gets_its_schematic(tmp_path, core_netlist):
    assert testcells.main(["--sizes", SIZES, "--out", str(tmp_path), "--core", core_netlist]) == 0
    table = testcells.load(SIZES)
    core = netlist.read_file(core_netlist)["qmixer"]["instances"]
    for cell, spec in table.items():
        sub = netlist.read_file(str(tmp_path / f"{cell}.spice"))[cell]
        if spec["primitive"] in testcells.PASSIVES:
            # every device is a kit device of the core's model, on the core's nets
            models = {core[f"X{n}"]["model"] for n in spec["from_core"]}
            nets = {x for n in spec["from_core"] for x in core[f"X{n}"]["nodes"]}
            assert {d["model"] for d in sub["instances"].values()} == models
            assert set(sub["ports"]) == nets | {"vss"}
            continue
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


# PASSIVE CELLS FROM THE CORE
RLOAD = "[x]\nprimitive = 'rload'\n"
CAPS = "[x]\nprimitive = 'capmim'\n"


@pytest.mark.parametrize("text, words", [
    (RLOAD + "from_core = ['r_load_i_p']\ni_ma = {}\n", "two or more"),
    (RLOAD + "from_core = ['r_load_i_p', 'r_load_i_p']\ni_ma = {}\n", "two or more"),
    (RLOAD + "from_core = 'r_load_i_p'\ni_ma = {}\n", "two or more"),
    (RLOAD + "from_core = ['r_a', 'r_b', 'r_c']\ni_ma = {}\n", "exactly two"),
    (RLOAD + "from_core = ['r_a', 'r_b']\ni_ma = { a = -0.1 }\n", "zero or more"),
    (RLOAD + "from_core = ['r_a', 'r_b']\n", "takes exactly"),
    (CAPS + "from_core = ['c_a', 'c_b']\nunits = 0\npattern = 'AB/BA'\n", "whole number"),
    (CAPS + "from_core = ['c_a', 'c_b']\nunits = true\npattern = 'AB/BA'\n", "whole number"),
    (CAPS + "from_core = ['c_a', 'c_b']\nunits = 2\npattern = 'AB/AB'\n", "centred"),
    (CAPS + "from_core = ['c_a', 'c_b', 'c_c']\nunits = 2\npattern = 'AB/BA'\n", "must hold 3 capacitors"),
    (CAPS + "from_core = ['c_a', 'c_b']\nunits = 4\npattern = 'AB/BA'\n", "of 4 units"),
])
def test_garbled_passive_cells_fail(tmp_path, text, words):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    with pytest.raises(SizesError, match=words):
        testcells.load(str(path))


@pytest.mark.parametrize("old, new, words", [
    ("Xr_load_i_n ", "Xr_other ", "no instance r_load_i_n"),
    ("Xc_if_q_n ", "Xc_other ", "no instance c_if_q_n"),
    ("Xr_load_i_n vdd if_i_n vss rppd w=2u", "Xr_load_i_n vdd if_i_n vss rppd w=2.5u", "differ in size"),
    ("Xr_load_i_n vdd if_i_n", "Xr_load_i_n vss if_i_n", "share exactly one end"),
    ("Xc_if_q_n if_q_n vdd cap_cmim w=30.170u", "Xc_if_q_n if_q_n vdd cap_cmim w=31u", "not equal"),
    ("Xc_if_q_n if_q_n vdd", "Xc_if_q_n if_q_p vdd", "top plate of its own"),
    ("Xr_rf_p g_rf_p ibias vss rppd", "Xr_rf_p g_rf_p ibias vss cap_cmim", "not a rppd"),
])
def test_a_core_that_does_not_fit_a_cell_is_refused_by_name(tmp_path, core_netlist, old, new, words, capsys):
    text = open(core_netlist).read()
    assert old in text
    core = tmp_path / "qmixer.spice"
    core.write_text(text.replace(old, new))
    assert testcells.main(["--sizes", SIZES, "--out", str(tmp_path / "out"), "--core", str(core)]) == 1
    assert words in capsys.readouterr().err


def test_a_passive_size_changed_in_the_core_reaches_the_test_cells(tmp_path):
    sch = open(os.path.join(ROOT, "xschem", "qmixer.sch")).read()
    assert sch.count("l=6.305u") == 4 and sch.count("w=30.170u") == 4
    (tmp_path / "qmixer.sch").write_text(sch.replace("l=6.305u", "l=8.000u").replace("w=30.170u", "w=25.000u"))
    core, _ = xschem(str(tmp_path / "qmixer.sch"), tmp_path, "qmixer.spice", top_is_subckt=True)
    cells = tmp_path / "cells"
    assert testcells.main(["--sizes", SIZES, "--out", str(cells), "--core", core, "rload", "capmim"]) == 0
    side = passives.cmim_unit_side_um(passives.cmim_ff(25.0, 30.17) * 1e-3, 2)
    for cell in ("rload", "capmim"):
        gds = tmp_path / f"{cell}.gds"
        proc = klayout("necmix/build.py", tmp_path, cell=cell, out=str(gds), cells_dir=str(cells))
        assert proc.returncode == 0, proc.stderr
        devices = passive_probe(tmp_path, gds_in=str(gds))["devices"]
        if cell == "rload":
            assert {d["l_um"] for d in devices} == {8.0}
        else:
            areas = [d["area_um2"] for d in devices if d["top"] != "vss"]
            assert len(areas) == 8 and areas == pytest.approx([side * side] * 8)
            assert side != passives.cmim_unit_side_um(passives.cmim_pf(30.17), 2)
