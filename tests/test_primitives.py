import json
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, probe, klayout, kit_env


def _inside(label, box):
    x1, y1, x2, y2 = box
    return x1 <= label["x"] <= x2 and y1 <= label["y"] <= y2


def _check_pins(report):
    assert "error" not in report, report.get("error")
    ports = report["ports"]
    assert sorted({lab["text"] for lab in report["labels"]}) == sorted(ports)
    assert len(report["labels"]) == sum(len(pieces) for pieces in ports.values())   # one label a piece
    for lab in report["labels"]:
        assert any(lab["metal"] == p["metal"] and _inside(lab, p["box"]) for p in ports[lab["text"]]), lab


def _ends(report):
    """(fingers contacted at both ends, at the top only, at the bottom only, at neither)"""
    f = report["fingers"]
    return (sum(x["top"] and x["bottom"] for x in f), sum(x["top"] and not x["bottom"] for x in f),
            sum(x["bottom"] and not x["top"] for x in f), sum(not x["top"] and not x["bottom"] for x in f))


def _devices(report):
    """{(gate, source/drain nets): width} of the extracted, merged devices."""
    return {(d["g"], tuple(d["sd"])): d["w_um"] for d in report["devices"]}


@pytest.mark.parametrize("w, fingers, pattern", [
    (64, 32, "ABBABAAB"),   # the core's pair
    (16, 8, "ABBABAAB"),
    (16, 8, "ABBA"),
    (8, 4, "AB"),
    (12, 6, "ABBBAA"),      # not common-centroid, still drawn as asked
])
def test_diffpair_pins_and_devices(tmp_path, w, fingers, pattern):
    report = probe(tmp_path, primitive="diffpair", w=w, l=0.13, fingers=fingers, pattern=pattern)
    _check_pins(report)
    wf = w / fingers
    assert _devices(report) == {
        ("g_p", ("d_p", "vss")): w,
        ("g_n", ("d_n", "vss")): w,
        ("vss", ("vss", "vss")): 4 * wf,   # a two-finger dummy at each end, gate on its source
    }
    # g_p contacted above only, g_n below only; each dummy at one end
    assert _ends(report) == (0, fingers + 2, fingers + 2, 0)


@pytest.mark.parametrize("w, fingers, pattern", [(8, 4, "ABAB"), (8, 4, "ABBA"), (4, 2, "AB")])
def test_quad_pins_and_cross_coupling(tmp_path, w, fingers, pattern):
    report = probe(tmp_path, primitive="quad", w=w, l=0.13, fingers=fingers, pattern=pattern)
    _check_pins(report)
    wf = w / fingers
    assert _devices(report) == {
        ("lo_p", ("a", "out_p")): w, ("lo_n", ("a", "out_n")): w,
        ("lo_p", ("b", "out_n")): w, ("lo_n", ("b", "out_p")): w,
        ("a", ("a", "a")): 4 * wf, ("b", ("b", "b")): 4 * wf,
    }
    # every switch finger at both ends; the dummies' at one end, two a row end
    assert _ends(report) == (4 * fingers, 4, 4, 0)


@pytest.mark.parametrize("primitive, w, fingers, pattern, words", [
    ("diffpair", 16, 8, "ABC", "only A and B"),
    ("diffpair", 16, 8, "AAB", "as many of each"),
    ("quad", 12, 6, "ABAB", "does not repeat"),
    ("diffpair", 15, 5, "AB", "even count"),
])
def test_primitive_refuses_malformed_pattern(tmp_path, primitive, w, fingers, pattern, words):
    report = probe(tmp_path, primitive=primitive, w=w, l=0.13, fingers=fingers, pattern=pattern)
    assert words in report["error"]


def test_finger_too_narrow_for_a_via_column_is_refused_just_past_it(tmp_path):
    # a stripe's Via1 with its two end-caps needs 0.29 um
    narrow = probe(tmp_path, primitive="diffpair", w=8 * 0.28, l=0.13, fingers=8, pattern="AB")
    assert "holds no via" in narrow["error"]
    _check_pins(probe(tmp_path, primitive="diffpair", w=8 * 0.29, l=0.13, fingers=8, pattern="AB"))


@pytest.mark.parametrize("primitive, pattern, ok, over, words", [
    # a drain stub of 0.38 um carries 0.76 mA, two fingers of four: 1.52 mA a switch
    ("quad", "ABAB", "a:1.52,b:1.52,out_p:1.52,out_n:1.52", "a:1.52,b:1.52,out_p:1.53,out_n:1.52", "drain stub"),
    # ABBA puts two fingers of one switch on a 0.21 um source stub (0.6 mA): 1.2 mA a switch
    ("quad", "ABBA", "a:1.2,b:1.2,out_p:1.2,out_n:1.2", "a:1.2,b:1.21,out_p:1.2,out_n:1.2", "source stub"),
    # the 2 um source sheet carries 4 mA
    ("diffpair", "ABBABAAB", "d_p:1.5,d_n:1.5,vss:4.0", "d_p:1.5,d_n:1.5,vss:4.01", "source sheet"),
])
def test_current_just_past_an_element_s_capacity_is_refused(tmp_path, primitive, pattern, ok, over, words):
    w, fingers = (8, 4) if primitive == "quad" else (64, 32)
    _check_pins(probe(tmp_path, primitive=primitive, w=w, l=0.13, fingers=fingers, pattern=pattern, i_ma=ok))
    refused = probe(tmp_path, primitive=primitive, w=w, l=0.13, fingers=fingers, pattern=pattern, i_ma=over)
    assert words in refused["error"] and "current table" in refused["error"]


def test_pcell_limits_reach_the_primitive(tmp_path):
    short = probe(tmp_path, primitive="quad", w=8, l=0.125, fingers=4, pattern="AB")
    assert "Lmin" in short["error"]
    other = probe(tmp_path, primitive="diffpair", w=16, l=0.14, fingers=8, pattern="ABBABAAB")
    _check_pins(other)
    assert all(d["l_um"] == pytest.approx(0.14) for d in other["devices"])


@pytest.mark.parametrize("changes, words", [
    ({"KLAYOUT_PATH": None}, "KLAYOUT_PATH"),
    ({"PDK": "nokit"}, "nokit"),
])
def test_build_fails_loudly_without_the_kit(tmp_path, core_netlist, core_op, changes, words):
    proc = klayout("necmix/build.py", tmp_path, env=kit_env(**changes), cell="diffpair_small",
                   out=str(tmp_path / "x.gds"), cells_dir="tests/cases", core=core_netlist, op=core_op)
    assert proc.returncode != 0
    assert words in proc.stderr + proc.stdout
    assert not (tmp_path / "x.gds").exists()


def test_via_stack_draws_each_level_with_enclosing_pads(tmp_path):
    shapes = probe(tmp_path, stack=3)["shapes"]
    assert len(shapes["Via1"]) == 1 and len(shapes["Via2"]) == 1 and not shapes["Via3"]
    for via, metals in (("Via1", ("Metal1", "Metal2")), ("Via2", ("Metal2", "Metal3"))):
        vx1, vy1, vx2, vy2 = shapes[via][0]
        assert vx2 - vx1 == pytest.approx(0.19)               # V1.a, V2.a
        for m in metals:
            assert any(x1 <= vx1 - 0.05 + 1e-9 and y1 <= vy1 - 0.05 + 1e-9 and
                       x2 >= vx2 + 0.05 - 1e-9 and y2 >= vy2 + 0.05 - 1e-9
                       for x1, y1, x2, y2 in shapes[m]), (via, m)   # end-cap on every side
    assert not shapes["Metal4"]


def test_both_end_gate_rule_fails_on_a_far_line_without_its_poly(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "necmix"), copy / "necmix", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests").mkdir()
    for script in ("kl_probe.py", "kl_report.py"):
        shutil.copy(os.path.join(ROOT, "tests", script), copy / "tests")
    with open(os.path.join(ROOT, "tests", "faults", "gate_far_poly_dropped.patch")) as fh:
        subprocess.run(["patch", "-p1", "--quiet"], cwd=copy, stdin=fh, check=True)
    out = tmp_path / "mutant.json"
    proc = klayout(str(copy / "tests" / "kl_probe.py"), tmp_path, primitive="quad", w=8, l=0.13, fingers=4,
                   pattern="ABAB", out=str(out))
    assert proc.returncode == 0, proc.stderr
    both, top_only, bottom_only, neither = _ends(json.loads(out.read_text()))
    assert (both, top_only, bottom_only, neither) != (16, 4, 4, 0)
    assert top_only > 4          # fingers of the far bottom lines now reach their top end only
