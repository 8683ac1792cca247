import json
import os

import pytest

from conftest import CASES, ROOT, klayout, probe, xschem
from necmix import coreop, netlist, passives, testcells
from necmix.testcells import SizesError
from test_passive_cells import passive_probe

SIZES = os.path.join(ROOT, "cells", "sizes.toml")


def test_every_listed_cell_gets_its_schematic(tmp_path, core_netlist):
    assert testcells.main(["--sizes", SIZES, "--out", str(tmp_path), "--core", core_netlist]) == 0
    core = netlist.read_file(core_netlist)["qmixer"]["instances"]
    table = testcells.resolve(testcells.load(SIZES), core)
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
        for k, (inst, *_) in enumerate(prim["devices"]):
            p = sub["instances"][inst]["params"]
            assert p["w"] == pytest.approx(spec["w_um"] * 1e-6) and p["ng"] == spec["fingers"]
            if "from_core" in spec:
                mine = core[f"X{spec['from_core'][k]}"]["params"]
                assert (p["w"], p["l"], p["ng"]) == (mine["w"], mine["l"], mine["ng"])
        for inst, net in prim["dummies"]:
            d = sub["instances"][inst]
            assert d["nodes"] == [net, net, net, "vss"]
            assert d["params"]["w"] == pytest.approx(4 * spec["w_um"] / spec["fingers"] * 1e-6)


def test_the_core_size_cells_are_the_core_s_pair_and_switch(core_netlist):
    table = testcells.resolve(testcells.load(SIZES), testcells.read_core(core_netlist))
    assert (table["diffpair"]["w_um"], table["diffpair"]["fingers"]) == (64.0, 32)
    assert (table["quad"]["w_um"], table["quad"]["l_um"], table["quad"]["fingers"]) == (24.0, 0.13, 12)


def test_port_currents_come_from_the_core_s_operating_state(core_netlist, core_op):
    """Hand sums of each state's device currents: the pair's drains, their sum on the sheet, node a's
    share into the I quad, and the load current, which Kirchhoff's law gives from the switches.
    Each port takes the larger of the crossover and the cycle mean."""
    op = coreop.read(core_op)
    table = testcells.resolve(testcells.load(SIZES), testcells.read_core(core_netlist), op)
    hand = {}
    for state in coreop.STATES:
        ids = op["states"][state]["terminals"]
        gm = ids["Xm_gm_p"]["a"] * 1e3
        a = -(ids["Xm_sw_i1"]["a"] + ids["Xm_sw_i2"]["a"]) * 1e3
        out_p = (ids["Xm_sw_i1"]["if_i_p"] + ids["Xm_sw_i3"]["if_i_p"]) * 1e3
        # node a: the pair's current less the two bleed currents, over the I and Q quads
        bleed = -ids["Xm_bleed_a1"]["a"] * 1e3
        q = -(ids["Xm_sw_q1"]["a"] + ids["Xm_sw_q2"]["a"]) * 1e3
        assert a + q == pytest.approx(gm - 2 * bleed, rel=1e-4)
        hand[state] = dict(gm=gm, a=a, out_p=out_p)
    big = {k: max(h[k] for h in hand.values()) for k in ("gm", "a", "out_p")}
    # the two states differ, so the choice between them shows
    assert abs(hand["crossover"]["gm"] - hand["cycle_mean"]["gm"]) > 0.01 * big["gm"]
    assert table["diffpair"]["i_ma"] == pytest.approx({"d_p": big["gm"], "d_n": big["gm"], "vss": 2 * big["gm"]},
                                                      rel=1e-6)
    quad = table["quad"]["i_ma"]
    assert quad["a"] == pytest.approx(big["a"], rel=1e-6) and quad["out_p"] == pytest.approx(big["out_p"], rel=1e-6)
    assert table["rload"]["i_ma"]["if_i_p"] == pytest.approx(big["out_p"], rel=1e-6)
    scale = table["diffpair_small"]["w_um"] / table["diffpair"]["w_um"]
    assert table["diffpair_small"]["i_ma"] == pytest.approx({k: v * scale for k, v in table["diffpair"]["i_ma"].items()})
    assert table["rload_bias"]["i_ma"] == pytest.approx({"g_rf_p": 0, "g_rf_n": 0, "ibias": 0}, abs=1e-6)
    assert testcells.main(["--sizes", SIZES, "--core", core_netlist, "--op", core_op, "--currents", "quad"]) == 0


@pytest.mark.parametrize("first, second", [(1.5e-3, 1.2e-3), (1.2e-3, 1.5e-3)])
def test_a_port_takes_the_larger_state_in_either_order(first, second):
    core = {"Xm_a": {}, "Xm_b": {}}

    def state(i):
        return {"terminals": {"Xm_a": {"n": -i / 2}, "Xm_b": {"n": -i / 2}}}
    op = {"states": {coreop.CROSSOVER: state(first), coreop.CYCLE_MEAN: state(second)}}
    assert testcells.port_ma(op, core, ["m_a", "m_b"], "n") == pytest.approx(1.5)


MOS = "[x]\nprimitive = 'quad'\nmodel = 'm'\npattern = 'AB'\ncurrent_of = 'q'\n"
CORE_QUAD = "[q]\nprimitive = 'quad'\nfrom_core = ['m_sw_i1', 'm_sw_i2', 'm_sw_i4', 'm_sw_i3']\npattern = 'ABAB'\n"


@pytest.mark.parametrize("text, words", [
    ("[diffpair\nw_um = 1\n", "not valid TOML"),
    ("[diffpair]\nprimitive = 'diffpair'\n", "lacks"),
    ("[x]\nprimitive = 'opamp'\nmodel = 'm'\nw_um = 1.0\nl_um = 0.13\nfingers = 2\npattern = 'AB'\n", "opamp"),
    (CORE_QUAD + MOS + "w_um = 1.0\nl_um = 0.13\nfingers = 2\nsize = 3\n", "unknown"),
    (CORE_QUAD + MOS + "w_um = 0.29\nl_um = 0.12\nfingers = 1\n", "Lmin"),
    (CORE_QUAD + MOS.replace("'q'", "'nocell'") + "w_um = 8.0\nl_um = 0.13\nfingers = 4\n", "takes its current"),
    (CORE_QUAD.replace("'quad'", "'diffpair'", 1).replace(", 'm_sw_i4', 'm_sw_i3'", "") + MOS
     + "w_um = 8.0\nl_um = 0.13\nfingers = 4\n", "takes its current"),
    (CORE_QUAD.replace(", 'm_sw_i3'", ""), "must name 4 distinct"),
    (CORE_QUAD.replace("'m_sw_i3'", "'m_sw_i1'"), "must name 4 distinct"),
    (CORE_QUAD + "model = 'm'\n", "takes exactly"),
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


MOS_MISFITS = [
    ("Xm_sw_i3 ", "Xm_other ", "no instance m_sw_i3"),
    ("Xm_sw_i4 if_i_n lo_i_p b vss sg13_lv_nmos w=24u", "Xm_sw_i4 if_i_n lo_i_p b vss sg13_lv_nmos w=20u",
     "differ in size"),
    ("Xm_sw_i4 if_i_n lo_i_p b", "Xm_sw_i4 if_i_n lo_i_n b", "not wired as the quad"),
    ("Xm_gm_n b g_rf_n vss vss sg13_lv_nmos", "Xm_gm_n b g_rf_n vss vss sg13_lv_pmos", "draws sg13_lv_nmos"),
    ("Xm_gm_n b g_rf_n vss vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1",
     "Xm_gm_n b g_rf_n vss vss sg13_lv_nmos w=64u l=0.13u ng=32 m=2", "single devices"),
]


def test_a_switch_size_changed_in_a_copy_of_the_schematic_reaches_the_quad(tmp_path):
    sch = open(os.path.join(ROOT, "xschem", "qmixer.sch")).read()
    assert sch.count("W=24u") + sch.count("w=24u") == 8
    (tmp_path / "qmixer.sch").write_text(sch.replace("W=24u", "W=18u").replace("w=24u", "w=18u"))
    core, _ = xschem(str(tmp_path / "qmixer.sch"), tmp_path, "qmixer.spice", top_is_subckt=True)
    op_path = tmp_path / "op.json"
    op_path.write_text(json.dumps(coreop.run(core, os.path.join(ROOT, "xschem", "drive.toml"), str(tmp_path / "op"))))
    cells = tmp_path / "cells"
    assert testcells.main(["--sizes", SIZES, "--out", str(cells), "--core", core, "quad"]) == 0
    sub = netlist.read_file(str(cells / "quad.spice"))["quad"]
    assert {round(d["params"]["w"] * 1e6, 3) for n, d in sub["instances"].items() if n.startswith("XM") and "DUM" not in n} == {18.0}
    gds = tmp_path / "quad.gds"
    proc = klayout("necmix/build.py", tmp_path, cell="quad", out=str(gds), cells_dir=str(cells), core=core,
                   op=str(op_path))
    assert proc.returncode == 0, proc.stderr
    report = probe(tmp_path, gds_in=str(gds))
    widths = sorted(d["w_um"] for d in report["devices"])
    assert widths == [6.0, 6.0, 18.0, 18.0, 18.0, 18.0]


def test_build_refuses_a_schematic_that_does_not_fit_the_primitive(tmp_path, core_netlist, core_op):
    cells = tmp_path / "cells"
    cells.mkdir()
    good = open(os.path.join(CASES, "diffpair_small.spice")).read()
    (cells / "diffpair_small.spice").write_text(good.replace("XM_B d_n g_n vss vss sg13_lv_nmos w=16u",
                                                             "XM_B d_n g_n vss vss sg13_lv_nmos w=8u"))
    rd = dict(cells_dir=str(cells), core=core_netlist, op=core_op)
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair_small", out=str(tmp_path / "a.gds"), **rd)
    assert proc.returncode != 0 and "differ in size" in proc.stderr
    (cells / "diffpair_small.spice").write_text(good.replace("XM_DUM", "XM_OTHER"))
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair_small", out=str(tmp_path / "b.gds"), **rd)
    assert proc.returncode != 0 and "lacks XM_DUM" in proc.stderr
    (cells / "diffpair_small.spice").unlink()
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair_small", out=str(tmp_path / "c.gds"), **rd)
    assert proc.returncode != 0 and "cannot read netlist" in proc.stderr
    proc = klayout("necmix/build.py", tmp_path, cell="diffpair_small", out=str(tmp_path / "d.gds"),
                   cells_dir=str(cells), core=core_netlist, op=str(tmp_path / "none.json"))
    assert proc.returncode != 0 and "operating state" in proc.stderr


# PASSIVE CELLS FROM THE CORE
RLOAD = "[x]\nprimitive = 'rload'\n"
CAPS = "[x]\nprimitive = 'capmim'\n"


@pytest.mark.parametrize("text, words", [
    (RLOAD + "from_core = ['r_load_i_p']\n", "two or more"),
    (RLOAD + "from_core = ['r_load_i_p', 'r_load_i_p']\n", "two or more"),
    (RLOAD + "from_core = 'r_load_i_p'\n", "two or more"),
    (RLOAD + "from_core = ['r_a', 'r_b', 'r_c']\n", "exactly two"),
    (RLOAD + "from_core = ['r_a', 'r_b']\ni_ma = { a = 0.1 }\n", "takes exactly"),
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


@pytest.mark.parametrize("old, new, words", MOS_MISFITS + [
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
    op_path = tmp_path / "op.json"
    op_path.write_text(json.dumps(coreop.run(core, os.path.join(ROOT, "xschem", "drive.toml"), str(tmp_path / "op"))))
    cells = tmp_path / "cells"
    assert testcells.main(["--sizes", SIZES, "--out", str(cells), "--core", core, "rload", "capmim"]) == 0
    side = passives.cmim_unit_side_um(passives.cmim_ff(25.0, 30.17) * 1e-3, 2)
    for cell in ("rload", "capmim"):
        gds = tmp_path / f"{cell}.gds"
        proc = klayout("necmix/build.py", tmp_path, cell=cell, out=str(gds), cells_dir=str(cells), core=core,
                       op=str(op_path))
        assert proc.returncode == 0, proc.stderr
        devices = passive_probe(tmp_path, gds_in=str(gds))["devices"]
        if cell == "rload":
            assert {d["l_um"] for d in devices} == {8.0}
        else:
            areas = [d["area_um2"] for d in devices if d["top"] != "vss"]
            assert len(areas) == 8 and areas == pytest.approx([side * side] * 8)
            assert side != passives.cmim_unit_side_um(passives.cmim_pf(30.17), 2)
