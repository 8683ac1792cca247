"""The pair and the quad as drawn: pins carry their net names, each pattern draws the device
counts it names, and sizes the layout cannot hold are refused. Each case draws the cell
under klayout -zz (tests/kl_probe.py) and reads back labels and extracted devices."""

import pytest

from conftest import probe, klayout, kit_env


def _inside(label, box):
    x1, y1, x2, y2 = box
    return x1 <= label["x"] <= x2 and y1 <= label["y"] <= y2


def _check_pins(report):
    assert "error" not in report, report.get("error")
    ports = report["ports"]
    by_text = {lab["text"]: lab for lab in report["labels"]}
    assert sorted(by_text) == sorted(ports)
    assert len(report["labels"]) == len(ports)          # one label a port, none stray
    for net, port in ports.items():
        assert by_text[net]["metal"] == port["metal"], net
        assert _inside(by_text[net], port["box"]), net


def _devices(report):
    """{(gate, source/drain nets): width} of the extracted, merged devices."""
    return {(d["g"], tuple(d["sd"])): d["w_um"] for d in report["devices"]}


@pytest.mark.parametrize("w, fingers, pattern", [
    (64, 32, "ABBABAAB"),   # the core's first cut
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
        ("g_p", ("d_p", "tail")): w,
        ("g_n", ("d_n", "tail")): w,
        ("vss", ("tail", "tail")): 4 * wf,   # a two-finger dummy at each end, gate on the ring
    }


@pytest.mark.parametrize("w, fingers, pattern", [(8, 4, "ABAB"), (8, 4, "ABBA"), (4, 2, "AB")])
def test_quad_pins_and_cross_coupling(tmp_path, w, fingers, pattern):
    report = probe(tmp_path, primitive="quad", w=w, l=0.13, fingers=fingers, pattern=pattern)
    _check_pins(report)
    wf = w / fingers
    assert _devices(report) == {
        ("lo_p", ("a", "out_p")): w, ("lo_n", ("a", "out_n")): w,
        ("lo_p", ("b", "out_n")): w, ("lo_n", ("b", "out_p")): w,
        ("vss", ("a", "a")): 4 * wf, ("vss", ("b", "b")): 4 * wf,
    }


@pytest.mark.parametrize("primitive, w, fingers, pattern, words", [
    ("diffpair", 16, 8, "ABC", "only A and B"),
    ("diffpair", 16, 8, "AAB", "as many of each"),
    ("quad", 12, 6, "ABAB", "does not repeat"),
    ("diffpair", 15, 5, "AB", "even count"),
])
def test_primitive_refuses_malformed_pattern(tmp_path, primitive, w, fingers, pattern, words):
    report = probe(tmp_path, primitive=primitive, w=w, l=0.13, fingers=fingers, pattern=pattern)
    assert words in report["error"]


def test_finger_too_narrow_for_the_straps_is_refused_just_past_it(tmp_path):
    # three straps with a via each need 1.35 um fingers; 1.34 um is refused, 1.35 um is drawn
    narrow = probe(tmp_path, primitive="diffpair", w=8 * 1.34, l=0.13, fingers=8, pattern="AB")
    assert "straps" in narrow["error"]
    ok = probe(tmp_path, primitive="diffpair", w=8 * 1.35, l=0.13, fingers=8, pattern="AB")
    _check_pins(ok)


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
def test_build_fails_loudly_without_the_kit(tmp_path, changes, words):
    proc = klayout("necmix/build.py", tmp_path, env=kit_env(**changes), cell="diffpair_small",
                   out=str(tmp_path / "x.gds"), cells_dir="tests/cases")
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
