import json

import pytest

from conftest import figures, kit_env, klayout
from test_own_checks import patched

CHECK = "necmix/checks/capacity.py"
ROWS = (0.30, 0.66, 1.02, 1.38, 1.74)  # contact rows over a drain, um
X_DRAIN = 0.88
PITCH = 0.63  # diffusion 0.50 plus gate 0.13


# PLANTED CELLS
def _column(layer, w, y0, y1, x=X_DRAIN):
    """A vertical line of width w around x, its edges on the 5 nm grid."""
    left = (round(x * 1000) - round(w * 1000) // 2) // 5 * 5
    return [f"{layer}.drawing", left / 1000, y0, (left + round(w * 1000)) / 1000, y1]


def _cuts(layer, ys, x=X_DRAIN):
    half = 0.08 if layer == "Cont" else 0.095
    return [[f"{layer}.drawing", round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3)]
            for y in ys]


def _mirror(cell, axis):
    shapes, labels = cell
    if axis == "y":
        return ([[s[0], s[1], -s[4], s[3], -s[2]] for s in shapes], [[t[0], t[1], t[2], -t[3]] for t in labels])
    return ([[s[0], -s[3], s[2], -s[1], s[4]] for s in shapes], [[t[0], t[1], -t[2], t[3]] for t in labels])


def drain_cell(cont=ROWS[:4], via1=ROWS[:4], m1=((0.5, 0, 2.0),), m2=((0.5, 0, 4.4),), via2=(), flip=False):
    """One nmos finger whose drain rises through Via1 (and Via2, if given) to a line labelled d."""
    shapes = [["Activ.drawing", 0, 0, 1.13, 2.0], ["GatPoly.drawing", 0.5, -0.3, 0.63, 2.3]]
    shapes += _cuts("Cont", cont) + _cuts("Via1", via1) + _cuts("Via2", via2)
    shapes += [_column("Metal1", w, y0, y1) for w, y0, y1 in m1]
    shapes += [_column("Metal2", w, y0, y1) for w, y0, y1 in m2]
    top = "Metal2"
    if via2:
        top = "Metal3"
        shapes.append(_column("Metal3", 1.0, 0, 4.4))
    cell = (shapes, [[f"{top}.pin", "d", X_DRAIN, 4.2]])
    return _mirror(cell, "y") if flip else cell


def two_device_cell(flip=False):
    """Fingers A B B B B A on one row, gates combed (A from above, B from below), drains to d.

    The drain between the first two fingers feeds one finger of each device through 2 contacts.
    """
    n = 6
    right = n * PITCH + 0.5
    shapes = [["Activ.drawing", 0, 0, right, 2.0],
              ["GatPoly.drawing", 0.5, 2.3, (n - 1) * PITCH + 0.63, 2.6],   # A's comb
              ["GatPoly.drawing", PITCH + 0.5, -0.6, 4 * PITCH + 0.63, -0.3],  # B's comb
              ["Metal1.drawing", 0, -1.2, right, -0.9],                     # sources joined
              ["Metal2.drawing", 0, 0.1, right, 1.9]]
    for k in range(n):
        x = k * PITCH + 0.5
        shapes.append(["GatPoly.drawing", x, -0.2, x + 0.13, 2.6] if k in (0, n - 1) else
                      ["GatPoly.drawing", x, -0.6, x + 0.13, 2.2])
    for k in range(n + 1):
        x = k * PITCH + 0.25
        if k % 2:
            shapes += _cuts("Cont", ROWS[:2] if k == 1 else ROWS[:4], x) + _cuts("Via1", ROWS[:4], x)
            shapes.append(_column("Metal1", 0.5, 0, 2.0, x))
        else:
            shapes += _cuts("Cont", ROWS[2:3], x) + [_column("Metal1", 0.5, -1.2, 2.0, x)]
    cell = (shapes, [["Metal2.pin", "d", 2.0, 1.0]])
    return _mirror(cell, "x") if flip else cell


def resistor_cell(contacts="bar", heads=2, dummy=False, poly_beside=None):
    """A 2 um wide poly resistor whose top head rises through six Via1 to a Metal2 pad labelled r;
    its head contact is a bar of 1.86 um or three square contacts. poly_beside puts a loose
    GatPoly piece right of the body, its left edge at that x."""
    shapes = [["PolyRes.drawing", 0, 0, 2.0, 6.0], ["GatPoly.drawing", 0, 6.0, 2.0, 6.43],
              ["Metal1.drawing", 0.02, 6.13, 1.98, 6.43], ["Metal2.drawing", 0.02, 6.13, 1.98, 7.33]]
    if heads == 2:
        shapes += [["GatPoly.drawing", 0, -0.43, 2.0, 0], ["Metal1.drawing", 0.02, -0.43, 1.98, -0.13],
                   ["Cont.drawing", 0.07, -0.36, 1.93, -0.2]]
    if contacts == "bar":
        shapes.append(["Cont.drawing", 0.07, 6.2, 1.93, 6.36])
    else:
        shapes += [["Cont.drawing", x - 0.08, 6.2, x + 0.08, 6.36] for x in (0.3, 1.0, 1.7)]
    shapes += [["Via1.drawing", x - 0.095, 6.185, x + 0.095, 6.375] for x in (0.17, 0.5, 0.83, 1.16, 1.49, 1.82)]
    if dummy:   # the bottom head joined to the top one
        shapes += [["Metal1.drawing", 2.3, -0.43, 2.6, 6.43], ["Metal1.drawing", 1.98, -0.43, 2.3, -0.13],
                   ["Metal1.drawing", 1.98, 6.13, 2.3, 6.43]]
    if poly_beside is not None:
        shapes.append(["GatPoly.drawing", poly_beside, 2.0, 2.3, 4.0])
    return shapes, [["Metal2.pin", "r", 1.0, 7.0]]


CELLS = {
    "res_bar": resistor_cell(),
    "res_dots": resistor_cell(contacts="dots"),
    "res_one_head": resistor_cell(heads=1),
    "res_dummy": resistor_cell(dummy=True),
    "res_poly_one_unit_off": resistor_cell(poly_beside=2.001),
    "res_poly_touching": resistor_cell(poly_beside=2.0),
    "m2_500": drain_cell(),
    "m2_495": drain_cell(m2=((0.495, 0, 4.4),)),
    "m2_300": drain_cell(m2=((0.3, 0, 4.4),)),
    "m2_305": drain_cell(m2=((0.305, 0, 4.4),)),
    "via1_2": drain_cell(via1=ROWS[1:3], m2=((0.6, 0, 4.4),)),
    "via1_1": drain_cell(via1=ROWS[1:2]),
    "cont_3": drain_cell(cont=ROWS[:3], via1=ROWS[:3]),
    "line_tighter": drain_cell(via1=ROWS[:3], m2=((0.4, 0, 4.4),)),
    "neck_far": drain_cell(m2=((1.0, 0, 2.2), (0.45, 2.2, 4.4))),
    "neck_near": drain_cell(m2=((0.45, 0, 2.2), (1.0, 2.2, 4.4))),
    "fed_under": drain_cell(m2=((0.3, 0, 4.4),), via2=ROWS[:4]),
    "fed_at_end": drain_cell(m2=((0.3, 0, 4.4),), via2=(2.90, 3.26, 3.62, 3.98)),
    "fed_at_end_flipped": drain_cell(m2=((0.3, 0, 4.4),), via2=(2.90, 3.26, 3.62, 3.98), flip=True),
    "hand": drain_cell(m2=((0.3, 0, 4.4),), via2=(0.66, 1.74, 2.10)),
    "devices": two_device_cell(),
    "devices_flipped": two_device_cell(flip=True),
    # the drain's Metal1 in two pieces, each with its own via up to d: a loop through the diffusion
    "loop": drain_cell(cont=(0.30, 0.66, 1.38, 1.74), via1=(0.30, 1.38), m1=((0.5, 0, 0.9), (0.5, 1.1, 2.0))),
}


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacity")
    spec = {name: {"gds": str(folder / f"{name}.gds"), "shapes": s, "labels": t} for name, (s, t) in CELLS.items()}
    (folder / "cases.json").write_text(json.dumps(spec))
    proc = klayout("tests/kl_capacity_cases.py", folder, spec=str(folder / "cases.json"))
    assert proc.returncode == 0, proc.stdout + proc.stderr
    (folder / "garbled.gds").write_text("this is a text file, not a layout\n")
    return folder


def check(folder, cell, currents, env=None, **rd):
    return klayout(CHECK, folder, env=env, gds=str(folder / f"{cell}.gds"), currents=currents, **rd)


# MARGINS
@pytest.mark.parametrize("cell, currents, margin, worst", [
    ("m2_500", "d=1.0", 1.0, "Metal2 line 0.500 um wide"),        # 2 mA/um
    ("m2_495", "d=1.0", 0.99, "Metal2 line 0.495 um wide"),
    ("m2_300", "d=0.6", 1.0, "Metal2 line 0.300 um wide"),        # narrow lines: 0.6 mA
    ("m2_300", "d=0.61", 0.6 / 0.61, "Metal2 line 0.300 um wide"),
    ("m2_305", "d=0.61", 1.0, "Metal2 line 0.305 um wide"),
    ("via1_2", "d=0.8", 1.0, "Via1 group of 2 cuts"),
    ("via1_2", "d=0.81", 0.8 / 0.81, "Via1 group of 2 cuts"),
    ("via1_1", "d=0.8", 0.5, "Via1 group of 1 cut"),
    ("cont_3", "d=0.9", 1.0, "Cont group of 3 cuts"),
    ("cont_3", "d=0.91", 0.9 / 0.91, "Cont group of 3 cuts"),
    # two bottlenecks on one path, 0.8 and 1.2 mA, in both orders
    ("via1_2", "d=1.0", 0.8, "Via1 group of 2 cuts"),
    ("line_tighter", "d=1.0", 0.8, "Metal2 line 0.400 um wide"),
    # the narrowest width of a line, far from the label and under it
    ("neck_far", "d=1.0", 0.9, "Metal2 line 0.450 um wide"),
    ("neck_near", "d=1.0", 0.9, "Metal2 line 0.450 um wide"),
    # a 0.30 um Metal2 under the Metal3 root: fed and drained in place, or end to end either way
    ("fed_under", "d=1.0", 1.2, "Cont group of 4 cuts"),
    ("fed_at_end", "d=1.0", 0.6, "Metal2 line 0.300 um wide"),
    ("fed_at_end_flipped", "d=1.0", 0.6, "Metal2 line 0.300 um wide"),
    # devices of 2 and 4 fingers: the drain between them carries max(1/2, 1/4) of d through 2 contacts
    ("devices", "d=1.2", 0.6 / (max(1 / 2, 1 / 4) * 1.2), "Cont group of 2 cuts"),
    ("devices", "d=1.21", 0.6 / (max(1 / 2, 1 / 4) * 1.21), "Cont group of 2 cuts"),
    ("devices_flipped", "d=1.21", 0.6 / (max(1 / 2, 1 / 4) * 1.21), "Cont group of 2 cuts"),
    # a resistor head: a 1.86 um bar counts as six contacts, as the kit's PCell counts it
    ("res_bar", "r=1.8", 1.0, "Cont group of 1 cut counted as 6"),
    ("res_bar", "r=1.81", 1.8 / 1.81, "Cont group of 1 cut counted as 6"),
    ("res_dots", "r=0.9", 1.0, "Cont group of 3 cuts"),
    ("res_dots", "r=0.91", 0.9 / 0.91, "Cont group of 3 cuts"),
])
def test_margin_and_worst_element(cells, cell, currents, margin, worst):
    proc = check(cells, cell, currents)
    passed = round(margin, 6) >= 1
    port = currents.split("=")[0]
    assert proc.returncode == (0 if passed else 1), proc.stdout + proc.stderr
    assert figures(proc.stdout)[f"capacity_{port}_margin"] == pytest.approx(margin, abs=1e-6)
    assert f"capacity_{port}_worst: {worst}," in proc.stdout
    assert proc.stdout.splitlines()[-1] == ("capacity: PASS" if passed else "capacity: FAIL")


def test_margin_matches_hand_calculation(cells):
    i = 0.8
    # Metal2 (0.30 um, so 0.6 mA) is fed i/4 at each contact row and drained i/3 at each Via2;
    # from the bottom: +i/4 at 0.30, +i/4 - i/3 at 0.66, +i/4 at 1.02, +i/4 at 1.38, -i/3 at 1.74 and 2.10
    steps = [i / 4, i / 4 - i / 3, i / 4, i / 4, -i / 3, -i / 3]
    m2_line = max(abs(sum(steps[:k + 1])) for k in range(len(steps)))
    assert m2_line == pytest.approx(2 * i / 3)
    hand = min(4 * 0.3 / i,        # 4 contacts
               4 * 0.4 / i,        # 4 Via1, right over the contacts, so Metal1 carries nothing along
               0.6 / m2_line,
               3 * 0.4 / i,        # 3 Via2
               2.0 * 1.0 / i)      # the labelled Metal3, 1.0 um wide
    proc = check(cells, "hand", f"d={i}")
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert figures(proc.stdout)["capacity_d_margin"] == pytest.approx(hand, abs=1e-6)
    assert f"Metal2 line 0.300 um wide, box (0.730, 0.000) to (1.030, 4.400) um, {m2_line:.4f} mA" in proc.stdout


def test_worst_cut_group_names_its_box(cells):
    proc = check(cells, "via1_2", "d=1.0")
    assert proc.returncode == 1, proc.stdout + proc.stderr
    # both Via1 cuts, at y 0.66 and 1.02 around x 0.88
    assert ("capacity_d_worst: Via1 group of 2 cuts, box (0.785, 0.565) to (0.975, 1.115) um, "
            "1.0000 mA, capacity 0.8000 mA") in proc.stdout.splitlines(), proc.stdout


def test_poly_one_unit_off_the_body_is_no_head(cells):
    bar, beside = (check(cells, cell, "r=1.8") for cell in ("res_bar", "res_poly_one_unit_off"))
    assert beside.returncode == 0, beside.stdout + beside.stderr
    assert figures(beside.stdout)["capacity_r_margin"] == pytest.approx(1.0, abs=1e-6)
    assert beside.stdout == bar.stdout


# ERRORS
@pytest.mark.parametrize("cell, currents, words", [
    ("missing", "d=1", "no GDS file"),
    ("garbled", "d=1", "cannot read"),
    ("m2_500", "x=1", "port x has no label"),
    ("loop", "d=1", "loop"),
    ("m2_500", "d", "malformed"),
    ("m2_500", "d=", "malformed"),
    ("m2_500", "d=1mA", "malformed"),
    ("m2_500", "d=1;x=1", "malformed"),
    ("m2_500", "d=1,", "malformed"),
    ("m2_500", "", "malformed"),
    ("m2_500", "d=-1", "positive"),
    ("m2_500", "d=nan", "positive"),
    ("m2_500", "d=1,d=2", "twice"),
    ("res_one_head", "r=1", "touches 1 GatPoly heads"),
    ("res_poly_touching", "r=1", "touches 3 GatPoly heads"),
    ("res_dummy", "r=1", "no transistor finger and no resistor"),
])
def test_error_is_never_a_verdict(cells, cell, currents, words):
    proc = check(cells, cell, currents)
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stdout.startswith("capacity: ERROR") and words in proc.stdout, proc.stdout
    assert "PASS" not in proc.stdout and "FAIL" not in proc.stdout


@pytest.mark.parametrize("rd, env, status", [
    ({"top": "m2_500"}, None, 0),
    ({"top": "absent"}, None, 2),
    ({}, kit_env(PDK="nokit"), 2),
])
def test_top_cell_and_kit(cells, rd, env, status):
    proc = check(cells, "m2_500", "d=1", env=env, **rd)
    assert proc.returncode == status, proc.stdout + proc.stderr
    assert proc.stdout.splitlines()[-1].startswith("capacity: PASS" if status == 0 else "capacity: ERROR")


def test_a_width_search_that_does_not_close_is_an_error(cells, tmp_path):
    # the Metal2 line is 4.4 um long, 882 steps of 5 nm: 10 halvings, a closing test and a spare
    code, text = patched(tmp_path, "bisect_upper_end_kept.patch", "capacity", gds=str(cells / "m2_500.gds"),
                         currents="d=1.0")
    assert code == 2, text
    assert "capacity: ERROR the width search did not close in 12 steps" in text, text
