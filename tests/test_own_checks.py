import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, kit_drc_items, kit_env, klayout
from necmix.tech import tech

# PLANTED SHAPES
def box(layer, x1, y1, x2, y2):
    return [layer, round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)]


def tie(x1, y1, x2, y2, contact=True):
    """p+ active under pSD with one contact in its middle."""
    shapes = [box("Activ.drawing", x1, y1, x2, y2), box("pSD.drawing", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]
    if contact:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append(box("Cont.drawing", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08))
    return shapes


def nplus(x1, y1, x2, y2):
    return [box("Activ.drawing", x1, y1, x2, y2)]


def lines(metal, width, space, run, narrow, length=None):
    """A wide line along x and a narrow one above it at space, facing it over run (um)."""
    length = length or run + 4
    x0 = (length - run) / 2
    return [box(metal, 0, 0, length, width),
            box(metal, x0, width + space, x0 + run, width + space + narrow)]


def spaced(a, b, pitch=0.36):
    """Contact centres from a to b (both included), no more than pitch apart, on the 5 nm grid."""
    n = max(1, math.ceil((b - a) / pitch - 1e-9))
    return [round((a + (b - a) * k / n) / 0.005) * 0.005 for k in range(n + 1)]


def ring(x1=0.0, y1=0.0, x2=10.0, y2=8.0, width=0.4, gaps=(), metal_gaps=(), bottom_contacts=None):
    """A p+ ring: Activ and Metal1 sides of width, pSD 0.1 um over them, contacts on the centre
    lines. A gap is (side, start, end) along that side; metal_gaps cut Metal1 only."""
    h = width / 2
    sides = {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
             "left": (x1, y1, x1 + width, y2), "right": (x2 - width, y1, x2, y2)}

    def pieces(side, cuts):
        a1, b1, a2, b2 = sides[side]
        horizontal = side in ("bottom", "top")
        spans, lo = [], (a1 if horizontal else b1)
        for s, start, end in sorted(c for c in cuts if c[0] == side):
            spans.append((lo, start))
            lo = end
        spans.append((lo, a2 if horizontal else b2))
        return [(s, b1, e, b2) if horizontal else (a1, s, a2, e) for s, e in spans]

    shapes = []
    for side in sides:
        for p in pieces(side, gaps):
            shapes.append(box("Activ.drawing", *p))
            shapes.append(box("pSD.drawing", p[0] - 0.1, p[1] - 0.1, p[2] + 0.1, p[3] + 0.1))
        for p in pieces(side, list(gaps) + list(metal_gaps)):
            shapes.append(box("Metal1.drawing", *p))
    cx1, cy1, cx2, cy2 = x1 + h, y1 + h, x2 - h, y2 - h
    centres = [(cx1, y) for y in spaced(cy1, cy2)] + [(cx2, y) for y in spaced(cy1, cy2)]
    centres += [(x, cy2) for x in spaced(cx1, cx2)[1:-1]]
    bottom = bottom_contacts or spaced(cx1, cx2)[1:-1]
    centres += [(x, cy1) for x in bottom]
    for x, y in centres:
        on_gap = any((s in ("bottom", "top") and a - 0.1 < x < b + 0.1 and abs(y - (cy1 if s == "bottom" else cy2)) < 1e-9)
                     or (s in ("left", "right") and a - 0.1 < y < b + 0.1 and abs(x - (cx1 if s == "left" else cx2)) < 1e-9)
                     for s, a, b in gaps)
        if not on_gap:
            shapes.append(box("Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08))
    return shapes


def device(x1, y1, x2, y2):
    """An nmos: active with a gate across it."""
    mid = (x1 + x2) / 2
    return nplus(x1, y1, x2, y2) + [box("GatPoly.drawing", mid - 0.065, y1 - 0.18, mid + 0.065, y2 + 0.18)]


def wide_cases(prefix, metal, width_rule, space_rule, run_rule, narrow):
    """At and one grid step past the width, the run and the space."""
    w, s, r = width_rule, space_rule, run_rule
    wider, closer, longer = w + 0.005, s - 0.005, r + 0.005
    over = max(w + 0.2, w * 1.05)
    return {
        f"{prefix}_width_at": lines(metal, w, closer, r + 1, narrow),
        f"{prefix}_width_past": lines(metal, wider, closer, r + 1, narrow),
        f"{prefix}_run_at": lines(metal, over, closer, r, narrow),
        f"{prefix}_run_past": lines(metal, over, closer, longer, narrow),
        f"{prefix}_space_at": lines(metal, over, s, r + 1, narrow),
        f"{prefix}_space_past": lines(metal, over, closer, r + 1, narrow),
    }


def rules():
    t = tech()
    return {k: t.rule(k) for k in ("LU_b", "M1_e", "M1_e_w", "M1_e_cr", "Mn_e", "Mn_e_w", "Mn_e_cr",
                                   "M1_f", "M1_f_w", "M1_f_cr", "Mn_f", "Mn_f_w", "Mn_f_cr",
                                   "TM2_bR", "TM2_bR_w", "TM2_bR_cr")}


def cases():
    r = rules()
    lu = r["LU_b"]
    out = {
        # LU.b: a tie at (0, 0, 2, 2), N+ from x = 3 to the tie's edge plus the distance
        "lu_at": tie(0, 0, 2, 2) + nplus(3, 0.5, 2 + lu, 1.5),
        "lu_past": tie(0, 0, 2, 2) + nplus(3, 0.5, 2 + lu + 0.005, 1.5),
        # a far corner 12 and 16 um off the tie's corner
        "lu_diagonal_at": tie(0, 0, 2, 2) + nplus(13.5, 17.5, 14.0, 18.0),
        "lu_diagonal_past": tie(0, 0, 2, 2) + nplus(13.5, 17.5, 14.005, 18.0),
        "lu_far": tie(0, 0, 2, 2) + nplus(25, 0.5, 27, 1.5),
        "lu_strip": tie(0, 0, 2, 2) + nplus(3, 0.5, 40, 1.5),
        "lu_worst_left": nplus(-3, 0.5, 19, 1.5) + tie(20, 0, 22, 2) + nplus(23, 0.5, 43, 1.5),
        "lu_worst_right": nplus(23, 0.5, 45, 1.5) + tie(20, 0, 22, 2) + nplus(-1, 0.5, 19, 1.5),
        "lu_no_tie": nplus(0, 0, 2, 2),
        "lu_uncontacted_tie": tie(0, 0, 2, 2, contact=False) + nplus(3, 0.5, 6, 1.5),
        "lu_nwell": [box("NWell.drawing", -1, -1, 30, 3)] + nplus(0, 0, 28, 2),
    }
    out.update(wide_cases("m1e", "Metal1.drawing", r["M1_e_w"], r["M1_e"], r["M1_e_cr"], 0.16))
    out.update(wide_cases("m2e", "Metal2.drawing", r["Mn_e_w"], r["Mn_e"], r["Mn_e_cr"], 0.2))
    out.update(wide_cases("m1f", "Metal1.drawing", r["M1_f_w"], r["M1_f"], r["M1_f_cr"], 1.0))
    out.update(wide_cases("m3f", "Metal3.drawing", r["Mn_f_w"], r["Mn_f"], r["Mn_f_cr"], 1.0))
    out.update(wide_cases("tm2", "TopMetal2.drawing", r["TM2_bR_w"], r["TM2_bR"], r["TM2_bR_cr"], 2.0))
    out["m5e_space_past"] = lines("Metal5.drawing", 0.5, r["Mn_e"] - 0.005, 2, 0.2)
    tm2 = lines("TopMetal2.drawing", 6.0, r["TM2_bR"] - 0.005, 55, 2.0)
    out["tm2_under_ind"] = tm2 + [box("IND.drawing", -1, -1, 60, 6.5)]
    # the narrow line below at 0.215 um or above at 0.235 um, and the other way round
    m = "Metal2.drawing"
    out["m2_worst_below"] = [box(m, 0, -0.415, 4, -0.215), box(m, 0, 0, 6, 0.5), box(m, 0, 0.735, 4, 0.935)]
    out["m2_worst_above"] = [box(m, 0, 0.715, 4, 0.915), box(m, 0, 0, 6, 0.5), box(m, 0, -0.435, 4, -0.235)]

    # GUARD RING around (0, 0, 10, 8) with a device at (3, 3, 7, 5)
    inside = device(3, 3, 7, 5)
    out.update({
        "ring_clean": ring() + inside,
        "ring_gap_one_step": ring(gaps=[("bottom", 5.0, 5.005)]) + inside,
        "ring_metal_gap": ring(metal_gaps=[("top", 5.0, 5.005)]) + inside,
        "ring_device_outside": ring() + inside + device(12, 3, 14, 5),
        "ring_none": inside,
        "ring_worst_gap_right": ring(gaps=[("left", 3.0, 3.5), ("right", 3.0, 4.0)]) + inside,
        "ring_worst_gap_left": ring(gaps=[("right", 3.0, 3.5), ("left", 3.0, 4.0)]) + inside,
        "ring_worst_outside_right": device(-4, 3, -3, 4) + ring() + inside + device(12, 3, 14, 5),
        "ring_worst_outside_left": device(12, 3, 13, 4) + ring() + inside + device(-5, 3, -3, 5),
        # contacts 2.000 and 2.010 um apart on the bottom side: 1.000 and 1.005 um at the middle
        "ring_contacts_at": ring(bottom_contacts=spaced(0.56, 3.0) + spaced(5.16, 9.44)) + inside,
        "ring_contacts_past": ring(bottom_contacts=spaced(0.56, 3.0) + spaced(5.17, 9.44)) + inside,
    })
    return out


KIT_GROUP = ["m1e_width_past", "m2e_width_past", "m1f_width_past", "tm2_width_past", "lu_far", "lu_strip"]
KIT_OFFSET_UM = 150.0


def run_cases(tmp_path, spec):
    spec_path, out, gds = tmp_path / "spec.json", tmp_path / "out.json", tmp_path / "planted.gds"
    spec_path.write_text(json.dumps(spec))
    proc = klayout("tests/kl_checks.py", tmp_path, spec=spec_path, out=out, gds=gds)
    if not out.exists():
        raise AssertionError(f"kl_checks wrote nothing: {proc.stdout}{proc.stderr}")
    report = json.loads(out.read_text())
    assert "error" not in report, report["error"]
    return report["results"], gds


@pytest.fixture(scope="module")
def planted(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("own_checks")
    spec = {"cases": [{"name": k, "shapes": v} for k, v in cases().items()]
            + [{"name": "unknown_layer", "shapes": [[[255, 0], 0, 0, 1, 1]], "draw_only": True}],
            "group": {"name": "KIT", "cells": KIT_GROUP, "offset": KIT_OFFSET_UM}}
    results, gds = run_cases(tmp, spec)
    single = tmp / "single"
    single.mkdir()
    _, strip = run_cases(single, {"cases": [{"name": "strip", "shapes": cases()["lu_strip"], "checks": []}]})
    return {"results": results, "gds": gds, "tmp": tmp, "single": {"lu_strip": strip}}


def findings(planted, case, check):
    return planted["results"][case][check]["findings"]


def only(planted, case, check):
    found = findings(planted, case, check)
    assert len(found) == 1, found
    return found[0]


# LU.b
def test_latchup_at_and_past_the_distance(planted):
    assert findings(planted, "lu_at", "latchup") == []
    assert "20.000 um from a substrate tie" in planted["results"]["lu_at"]["latchup"]["summary"]
    f = only(planted, "lu_past", "latchup")
    assert f["rule"] == "LU.b" and f["value"] == pytest.approx(20.005, abs=1e-6)
    assert f["x"] == pytest.approx(22.0025, abs=0.003)


def test_latchup_measures_the_diagonal(planted):
    """A corner 12 and 16 um off the tie is 20 um away; one grid step further is 20.003 um."""
    assert findings(planted, "lu_diagonal_at", "latchup") == []
    f = only(planted, "lu_diagonal_past", "latchup")
    assert f["value"] == pytest.approx(math.hypot(12.005, 16.0), abs=0.0015)


def test_latchup_fails_every_part_of_a_long_strip(planted):
    assert only(planted, "lu_strip", "latchup")["value"] == pytest.approx(38.0, abs=1e-6)
    assert only(planted, "lu_far", "latchup")["value"] == pytest.approx(25.0, abs=1e-6)


@pytest.mark.parametrize("case,x,value", [("lu_worst_left", -3.0, 23.0), ("lu_worst_right", 45.0, 23.0)])
def test_latchup_picks_the_worst_in_both_orders(planted, case, x, value):
    found = findings(planted, case, "latchup")
    assert sorted(round(f["value"], 3) for f in found) == [21.0, 23.0]
    worst = max(found, key=lambda f: f["order"])
    assert worst["value"] == pytest.approx(value, abs=1e-6) and worst["x"] == pytest.approx(x, abs=0.01)


def test_latchup_needs_a_contacted_tie_and_skips_the_well(planted):
    assert only(planted, "lu_no_tie", "latchup")["value"] == math.inf
    assert only(planted, "lu_uncontacted_tie", "latchup")["value"] == math.inf
    assert findings(planted, "lu_nwell", "latchup") == []


# WIDE METAL
@pytest.mark.parametrize("prefix,rule", [("m1e", "M1.e"), ("m2e", "M2.e"), ("m1f", "M1.f"), ("m3f", "M3.f"),
                                         ("tm2", "TM2.bR")])
def test_wide_metal_at_and_past_each_number(planted, prefix, rule):
    for what in ("width", "run", "space"):
        assert findings(planted, f"{prefix}_{what}_at", "wide_metal") == [], what
        f = only(planted, f"{prefix}_{what}_past", "wide_metal")
        assert f["rule"] == rule, what
    space = {"m1e": "M1_e", "m2e": "Mn_e", "m1f": "M1_f", "m3f": "Mn_f", "tm2": "TM2_bR"}[prefix]
    f = only(planted, f"{prefix}_space_past", "wide_metal")
    assert f["value"] == pytest.approx(tech().rule(space) - 0.005, abs=1e-6)


def test_wide_metal_covers_metal5_and_leaves_inductors_out(planted):
    assert only(planted, "m5e_space_past", "wide_metal")["rule"] == "M5.e"
    assert findings(planted, "tm2_under_ind", "wide_metal") == []


@pytest.mark.parametrize("case,y", [("m2_worst_below", -0.1075), ("m2_worst_above", 0.6075)])
def test_wide_metal_picks_the_worst_in_both_orders(planted, case, y):
    found = findings(planted, case, "wide_metal")
    assert sorted(round(f["value"], 3) for f in found) == [0.215, 0.235]
    worst = max(found, key=lambda f: f["order"])
    assert worst["value"] == pytest.approx(0.215, abs=1e-6) and worst["y"] == pytest.approx(y, abs=0.01)


# GUARD RING
def test_ring_clean(planted):
    assert findings(planted, "ring_clean", "guard_ring") == []


def test_ring_gap_of_one_grid_step(planted):
    f = only(planted, "ring_gap_one_step", "guard_ring")
    assert f["rule"] == "ring.closed" and f["value"] == pytest.approx(0.005, abs=1e-6)
    assert (f["x"], f["y"]) == (pytest.approx(5.0025, abs=0.003), pytest.approx(0.2, abs=0.05))
    assert only(planted, "ring_metal_gap", "guard_ring")["rule"] == "ring.closed"


def test_ring_device_outside_and_no_ring(planted):
    f = only(planted, "ring_device_outside", "guard_ring")
    assert f["rule"] == "ring.inside" and f["x"] == pytest.approx(13.0, abs=0.01)
    assert only(planted, "ring_none", "guard_ring")["rule"] == "ring.present"


@pytest.mark.parametrize("case,x", [("ring_worst_gap_right", 9.8), ("ring_worst_gap_left", 0.2)])
def test_ring_reports_the_widest_gap_in_both_orders(planted, case, x):
    f = only(planted, case, "guard_ring")
    assert f["value"] == pytest.approx(1.0, abs=1e-6) and f["x"] == pytest.approx(x, abs=0.05)


@pytest.mark.parametrize("case,x", [("ring_worst_outside_right", 13.0), ("ring_worst_outside_left", -4.0)])
def test_ring_picks_the_larger_device_outside_in_both_orders(planted, case, x):
    found = findings(planted, case, "guard_ring")
    assert len(found) == 2
    worst = max(found, key=lambda f: f["order"])
    assert worst["x"] == pytest.approx(x, abs=0.01)


def test_ring_contacts_at_and_past_the_reach(planted):
    assert findings(planted, "ring_contacts_at", "guard_ring") == []
    f = only(planted, "ring_contacts_past", "guard_ring")
    assert f["rule"] == "ring.contacts" and f["value"] == pytest.approx(1.005, abs=1e-6)


# THE COMMAND
def command(tmp_path, check, **rd):
    proc = klayout(f"necmix/checks/{check}.py", tmp_path, **rd)
    return proc.returncode, proc.stdout + proc.stderr


def test_commands_exit_codes(planted, tmp_path):
    gds = planted["gds"]
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    runs = {
        ("latchup", "clean"): dict(gds=gds, cell="lu_at"),
        ("latchup", "violation"): dict(gds=gds, cell="lu_strip"),
        ("wide_metal", "clean"): dict(gds=gds, cell="m1e_space_at"),
        ("wide_metal", "violation"): dict(gds=gds, cell="m1e_space_past"),
        ("guard_ring", "clean"): dict(gds=gds, cell="ring_clean"),
        ("guard_ring", "violation"): dict(gds=gds, cell="ring_none"),
    }
    for check in ("guard_ring", "latchup", "wide_metal"):
        runs[(check, "missing")] = dict(gds=tmp_path / "none.gds")
        runs[(check, "garbled")] = dict(gds=garbled)
        runs[(check, "unknown cell")] = dict(gds=gds, cell="nocell")
        runs[(check, "unknown layer")] = dict(gds=gds, cell="unknown_layer")
    want = {"clean": 0, "violation": 1, "missing": 2, "garbled": 2, "unknown cell": 2, "unknown layer": 2}
    with ThreadPoolExecutor(max_workers=4) as pool:
        done = {k: pool.submit(command, tmp_path, k[0], **rd) for k, rd in runs.items()}
        results = {k: f.result() for k, f in done.items()}
    for (check, kind), (code, text) in results.items():
        assert code == want[kind], f"{check} on {kind}: exit {code}\n{text}"
        verdict = {0: "PASS", 1: "FAIL", 2: "ERROR"}[want[kind]]
        assert f"{check}: {verdict}" in text, text
    assert "LU.b cell=lu_strip x=" in results[("latchup", "violation")][1]
    assert "value=38.000" in results[("latchup", "violation")][1]
    assert "255/0" in results[("wide_metal", "unknown layer")][1]


def patched(tmp_path, fault, check, **rd):
    """Run a check from a copy of necmix with a deliberate test bug of tests/faults applied."""
    copy = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "necmix"), copy / "necmix", ignore=shutil.ignore_patterns("__pycache__"))
    proc = subprocess.run(["patch", "-p1", "--batch", "-i", os.path.join(ROOT, "tests", "faults", fault)],
                          cwd=copy, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    proc = klayout(str(copy / "necmix" / "checks" / f"{check}.py"), tmp_path, **rd)
    return proc.returncode, proc.stdout + proc.stderr


def test_a_bisection_that_does_not_close_is_an_error(planted, tmp_path):
    # lu_at spans 22 x 2 um, so the distance search covers 22093 units: 15 halvings, a closing test and a spare
    code, text = patched(tmp_path, "bisect_upper_end_kept.patch", "latchup", gds=planted["gds"], cell="lu_at")
    assert code == 2, text
    assert "latchup: ERROR the distance search did not close in 17 steps" in text, text


def test_a_gap_search_that_does_not_close_is_an_error(planted, tmp_path):
    # doubling from 1 to 5000 units tests at most 14 widths, and one spare
    code, text = patched(tmp_path, "ring_gap_search_unbounded.patch", "guard_ring", gds=planted["gds"],
                         cell="ring_device_outside")
    assert code == 2, text
    assert "guard_ring: ERROR the gap search did not close in 15 steps" in text, text


def test_make_passes_a_failing_cell_only_where_pending_lists_it(planted, tmp_path):
    """make checks' rule on a planted cell: exit 1 fails, a listed exit 1 passes, exit 2 always fails."""
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
    (copy / "build" / "gds").mkdir(parents=True)
    shutil.copy(planted["single"]["lu_strip"], copy / "build" / "gds" / "strip.gds")
    (copy / "build" / "gds" / "many.gds").write_bytes(planted["gds"].read_bytes())  # many top cells

    def make(target):
        proc = subprocess.run(["make", "-o", target.replace("checks", "gds").rsplit(".", 1)[0] + ".gds", target],
                              cwd=copy, env=kit_env(TMPDIR=str(tmp_path)), capture_output=True, text=True,
                              timeout=300)
        return proc.returncode, proc.stdout + proc.stderr

    code, text = make("build/checks/strip.latchup")
    assert code != 0 and "latchup: FAIL" in text, text
    with open(copy / "signoff" / "pending", "a") as fh:
        fh.write("necmix:checks:latchup:strip           the planted strip of the test\n")
        fh.write("necmix:checks:latchup:many            the planted file of the test\n")
    code, text = make("build/checks/strip.latchup")
    assert code == 0 and "fails as signoff/pending lists" in text, text
    assert (copy / "build" / "checks" / "strip.latchup").exists()
    code, text = make("build/checks/many.latchup")
    assert code != 0 and "latchup: ERROR" in text, text


# THE KIT'S DECK, A SECOND MEASUREMENT
def marker(text):
    """A marker's kind, its box (x1, y1, x2, y2) and, for an edge pair of parallel edges, their distance."""
    kind, _, body = text.partition(":")
    numbers = [float(v) for v in body.replace("(", " ").replace(")", " ").replace(";", " ")
               .replace(",", " ").replace("/", " ").split()]
    if len(numbers) < 4 or len(numbers) % 2:
        raise AssertionError(f"cannot read the marker {text!r}")
    xs, ys = numbers[0::2], numbers[1::2]
    distance = None
    if kind == "edge-pair":
        ax1, ay1, ax2, ay2, bx1, by1, bx2, by2 = numbers
        distance = abs(ay1 - by1) if ay1 == ay2 and by1 == by2 else abs(ax1 - bx1)
    return kind, (min(xs), min(ys), max(xs), max(ys)), distance


KIT_RULES = {"m1e_width_past": ("wide_metal", "M1.e"), "m2e_width_past": ("wide_metal", "M2.e"),
             "m1f_width_past": ("wide_metal", "M1.f"), "tm2_width_past": ("wide_metal", "TM2.bR"),
             "lu_far": ("latchup", "LU.b")}


def test_one_planted_violation_of_each_rule_against_the_kit_deck(planted):
    code, items, log = kit_drc_items(planted["gds"], planted["tmp"] / "kit", "KIT", "--table=metal1",
                                     "--table=metaln", "--table=topmetal2", "--table=latchup")
    assert code != 0, log
    assert sorted(cell for _, cell, _ in items) == sorted(KIT_RULES), items
    for rule, cell, text in items:
        check, want = KIT_RULES[cell]
        ours = only(planted, cell, check)
        assert rule == want and ours["rule"] == want, (cell, rule, ours)
        kind, (x1, y1, x2, y2), distance = marker(text)
        if distance is not None:
            assert ours["value"] == pytest.approx(distance, abs=1e-6), cell
        assert x1 - 1e-6 <= ours["x"] <= x2 + 1e-6 and y1 - 1e-6 <= ours["y"] <= y2 + 1e-6, (cell, text, ours)

    # the strip starts 1 um from its tie: the deck passes it, and every part past 20 um fails here
    assert only(planted, "lu_strip", "latchup")["value"] == pytest.approx(38.0, abs=1e-6)
    group = planted["results"]["KIT"]
    assert sorted(f["rule"] for f in group["latchup"]["findings"]) == ["LU.b", "LU.b"]
    assert sorted(f["rule"] for f in group["wide_metal"]["findings"]) == ["M1.e", "M1.f", "M2.e", "TM2.bR"]
