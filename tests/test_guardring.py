import json
import math
import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, kit_drc, klayout
from necmix.tech import tech

PITCH_UM = 0.36
ACT_W_UM = 0.40
FAULT = os.path.join(ROOT, "tests", "faults", "ring_side_contacts.patch")

A_BOX = [0.5, 0.5, 3.0, 2.2]  # centre lines x 0 and 3.24, y 0 and 2.52
B_BOX = [0.4, 0.3, 2.0, 3.1]  # centre lines x 0 and 2.52, y 0 and 3.60
SMALL_34 = [0.2, 0.2, 0.88, 1.24]  # 3 x 4 pitches, the smallest hole pSD.l allows
SMALL_43 = [0.2, 0.2, 1.24, 0.88]


def draw(tmp_path, rings, root=ROOT, gds=None):
    """Draw rings with tests/kl_ring.py, importing necmix from root; returns its report."""
    n = len(list(tmp_path.glob("ring_*.json")))
    spec, out = tmp_path / f"ring_{n}.json", tmp_path / f"ring_{n}_out.json"
    spec.write_text(json.dumps({"rings": rings}))
    rd = {"root": root, "spec": spec, "out": out}
    if gds:
        rd["gds"] = gds
    proc = klayout("tests/kl_ring.py", tmp_path, **rd)
    if not out.exists():
        raise AssertionError(f"kl_ring wrote nothing: {proc.stdout}{proc.stderr}")
    report = json.loads(out.read_text())
    assert "error" not in report, report["error"]
    assert proc.returncode == 0, proc.stderr
    return report


def _rounded(boxes):
    return sorted(tuple(round(v, 4) for v in b) for b in boxes)


def on_pitch(x_um):
    k = round(x_um / PITCH_UM)
    return k if abs(x_um - k * PITCH_UM) < 1e-6 else None


def contact_faults(ring):
    """What is wrong with a drawn ring's contacts; empty when every side holds a contact on
    each pitch point of its centre line, corners included, and there are none elsewhere."""
    ox1, oy1, ox2, oy2 = ring["outer"]
    h = ACT_W_UM / 2
    lines = [on_pitch(v) for v in (ox1 + h, oy1 + h, ox2 - h, oy2 - h)]
    if None in lines:
        return [f"centre lines of {ring['outer']} off the pitch grid"]
    i1, j1, i2, j2 = lines
    sides = {
        "left": {(i1, j) for j in range(j1, j2 + 1)},
        "bottom": {(i, j1) for i in range(i1, i2 + 1)},
        "right": {(i2, j) for j in range(j1, j2 + 1)},
        "top": {(i, j2) for i in range(i1, i2 + 1)},
    }
    cnt = tech().rule("Cnt_a")
    faults, found = [], set()
    for x1, y1, x2, y2 in ring["shapes"]["Cont"]:
        if abs(x2 - x1 - cnt) > 1e-6 or abs(y2 - y1 - cnt) > 1e-6:
            faults.append(f"contact at ({x1}, {y1}) is not {cnt} um square")
        i, j = on_pitch((x1 + x2) / 2), on_pitch((y1 + y2) / 2)
        if i is None or j is None:
            faults.append(f"contact at ({x1}, {y1}) off the pitch grid")
        else:
            found.add((i, j))
    for name, points in sides.items():
        missing = points - found
        if missing:
            faults.append(f"{name} side misses {len(missing)} of its {len(points)} contacts")
    stray = found - set().union(*sides.values())
    if stray:
        faults.append(f"{len(stray)} contacts off the centre lines")
    return faults


# RULES BY HAND

def test_pitch_and_least_gap_from_the_rules(tmp_path):
    c = draw(tmp_path, [])["constants"]
    t = tech()
    assert c["CNT_PITCH_UM"] == PITCH_UM and c["ACT_W_UM"] == ACT_W_UM
    assert PITCH_UM >= t.rule("Cnt_a") + t.rule("Cnt_b")                       # 0.34 um
    assert ACT_W_UM >= t.rule("Cnt_a") + 2 * t.rule("Cnt_c")                  # 0.30 um
    assert (ACT_W_UM - t.rule("Cnt_a")) / 2 + c["PSD_ENC_UM"] >= t.rule("Cnt_g2")

    # 0.40 Activ, 0.10 pSD twice and pSD.b 0.31 make 0.91 um, more than 2 pitches, within 3
    need = ACT_W_UM + 2 * c["PSD_ENC_UM"] + t.rule("pSD_b")
    assert need == pytest.approx(0.91)
    assert ACT_W_UM + t.rule("Act_b") == pytest.approx(0.61)
    assert c["GAP_PITCHES"] == 3 == math.ceil(need / PITCH_UM)


# OUTWARD GROWTH

@pytest.mark.parametrize("box, outer", [
    (A_BOX, [-0.2, -0.2, 3.44, 2.72]),
    ([-1.23, -2.01, 0.77, 0.05], [-1.64, -2.72, 1.28, 0.56]),
    ([0.2, 0.2, 1.24, 1.24], [-0.2, -0.2, 1.64, 1.64]),        # on the grid already
    ([0.195, 0.2, 1.245, 1.24], [-0.56, -0.2, 2.0, 1.64]),     # 5 nm past it, 0.355 um out
])
def test_ring_grows_outward_onto_the_pitch_grid(tmp_path, box, outer):
    ring = draw(tmp_path, [{"name": "R", "box": box}])["rings"][0]
    assert ring["outer"] == pytest.approx(outer)
    left, bottom, right, top = ring["sides"]
    inner = [left[2], bottom[3], right[0], top[1]]
    growth = [box[0] - inner[0], box[1] - inner[1], inner[2] - box[2], inner[3] - box[3]]
    assert all(-1e-9 < g < PITCH_UM for g in growth), growth
    psd = [[s[0] - 0.1, s[1] - 0.1, s[2] + 0.1, s[3] + 0.1] for s in ring["sides"]]
    assert _rounded(ring["shapes"]["Activ"]) == _rounded(ring["sides"])
    assert _rounded(ring["shapes"]["Metal1"]) == _rounded(ring["sides"])
    assert _rounded(ring["shapes"]["pSD"]) == _rounded(psd)


@pytest.mark.parametrize("box, words", [
    ([0.2, 0.2, 0.52, 1.24], "2 x 4 pitches"),
    ([0.2, 0.2, 1.24, 0.52], "4 x 2 pitches"),
    ([0.2, 0.2, 0.88, 0.88], "pSD.l"),          # 3 x 3 pitches, a 0.2304 um2 pSD hole
    ([1.0, 1.0, 0.5, 2.0], "0 x 5 pitches"),    # corners swapped
])
def test_ring_too_small_for_its_hole_is_refused(tmp_path, box, words):
    report = draw(tmp_path, [{"name": "R", "box": box}, {"name": "S", "box": SMALL_34},
                             {"name": "T", "box": SMALL_43}])
    refused, *drawn = report["rings"]
    assert words in refused["refused"]
    assert all("refused" not in r for r in drawn)


# CONTACTS

RINGS = [{"name": f"R{i}", "box": b} for i, b in enumerate(
    [A_BOX, B_BOX, SMALL_34, SMALL_43, [-1.23, -2.01, 0.77, 0.05], [0.195, 0.2, 1.245, 1.24]])]


def test_every_side_has_a_contact_on_each_pitch_point(tmp_path):
    for ring in draw(tmp_path, RINGS)["rings"]:
        assert contact_faults(ring) == [], ring["name"]


def test_contact_check_catches_sides_without_contacts(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(os.path.join(ROOT, "necmix"), copy / "necmix",
                    ignore=shutil.ignore_patterns("__pycache__"))
    proc = subprocess.run(["patch", "-p1", "--batch", "-i", FAULT], cwd=copy,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr

    report = draw(tmp_path, RINGS, root=copy)
    assert report["necmix"].startswith(str(copy))
    for ring in report["rings"]:
        faults = contact_faults(ring)
        assert any(f.startswith("left side") for f in faults), faults
        assert any(f.startswith("right side") for f in faults), faults

    clean = draw(tmp_path, RINGS)
    assert clean["necmix"].startswith(ROOT)
    assert [contact_faults(r) for r in clean["rings"]] == [[]] * len(RINGS)


# PLACEMENTS UNDER THE KIT'S DRC

def _placed(b_at, a2_at):
    # two copies of A and one of B, offsets in whole pitches
    return [{"name": "A", "box": A_BOX, "at": [[0, 0], a2_at]},
            {"name": "B", "box": B_BOX, "at": [b_at]}]


# name: (rings, rule categories the kit's DRC must report)
PLACEMENTS = {
    # B's left side on A's right side two pitches lower, a second A on A's top side
    "shared": (_placed([3.24, -0.72], [0, 2.52]), set()),
    "apart": (_placed([3.24 + 3 * PITCH_UM, -0.72], [0, 2.52 + 3 * PITCH_UM]), set()),
    "close_x": (_placed([3.24 + 2 * PITCH_UM, -0.72], [0, 9.0]), {"pSD.b"}),
    "close_y": (_placed([9.0, 0], [0, 2.52 + 2 * PITCH_UM]), {"pSD.b"}),
    "smallest": ([{"name": "S", "box": SMALL_34, "at": [[0, 0]]},
                  {"name": "T", "box": SMALL_43, "at": [[1.08 + 3 * PITCH_UM, 0]]}], set()),
}


def _run_placement(folder, rings):
    folder.mkdir()
    gds = folder / "rings.gds"
    report = draw(folder, rings, gds=gds)
    refused = [r["refused"] for r in report["rings"] if "refused" in r]
    assert not refused, refused
    return kit_drc(gds, folder / "drc", "TOP", "--no_density")


@pytest.fixture(scope="module")
def drc_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("placements")
    with ThreadPoolExecutor(max_workers=len(PLACEMENTS)) as pool:
        futures = {name: pool.submit(_run_placement, base / name, rings)
                   for name, (rings, _) in PLACEMENTS.items()}
    return futures


@pytest.mark.parametrize("name", PLACEMENTS)
def test_placement_under_the_kit_drc(drc_runs, name):
    rc, categories, log = drc_runs[name].result()
    expected = PLACEMENTS[name][1]
    if expected:
        assert categories and set(categories) == expected, (categories, log)
    else:
        assert categories == [] and rc == 0, (rc, categories, log)
