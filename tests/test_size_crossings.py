import csv
import math
import os

import pytest

from conftest import ROOT
from necmix.sizing import loss
from necmix.sizing.conditions import CROSSINGS, METAL_TC_PER_K, SizingError, crossing
from necmix.sizing.headroom import crossing_checks, crossover_margins, worst_crossings

LOSS_FILE = os.path.join(ROOT, "doc", "sizing_loss.csv")


# WIRING AT TEMPERATURE

EXTRACTED = """* cell, extracted
.subckt cell a b vss
X0 a g vss vss sg13_lv_nmos w=2u l=0.13u
Rw0 a a_1 10
Rw1 a_1 b 2.5e-1
C0 a vss 1f
.ends
"""


@pytest.mark.parametrize("temp, factor", [(125.0, 1 + 0.003 * 98), (-40.0, 1 - 0.003 * 67), (27.0, 1.0)])
def test_every_wiring_resistor_follows_the_temperature(temp, factor):
    lines = loss.metal_at(EXTRACTED, temp).splitlines()
    assert float(lines[3].split()[3]) == pytest.approx(10 * factor, rel=1e-9)
    assert float(lines[4].split()[3]) == pytest.approx(0.25 * factor, rel=1e-9)
    assert lines[2] == EXTRACTED.splitlines()[2] and lines[5] == "C0 a vss 1f"


def test_the_hot_wiring_is_the_higher():
    hot = float(loss.metal_at(EXTRACTED, 125.0).splitlines()[3].split()[3])
    cold = float(loss.metal_at(EXTRACTED, -40.0).splitlines()[3].split()[3])
    assert cold < 10 < hot
    assert METAL_TC_PER_K == 0.003


@pytest.mark.parametrize("line", ["Rw2 a b", "Rw2 a b ten", "Rw2 a b 0", "Rw2 a b 1 tc1=0.003", "Rw2 a b nan"])
def test_a_resistor_without_a_value_is_refused(line):
    with pytest.raises(SizingError, match="line 7"):
        loss.metal_at(EXTRACTED.replace(".ends", line + "\n.ends"), 125.0)


# MARGINS AT THE CROSSOVER

INSTANCES = {
    "xm_gm_p": {"model": "sg13_lv_nmos", "nodes": ["a", "g_rf_p", "vss", "vss"]},
    "xm_gm_n": {"model": "sg13_lv_nmos", "nodes": ["b", "g_rf_n", "vss", "vss"]},
    "xm_sw_i1": {"model": "sg13_lv_nmos", "nodes": ["if_i_p", "lo_i_p", "a", "vss"]},
    "xm_sw_q1": {"model": "sg13_lv_nmos", "nodes": ["if_q_p", "lo_q_p", "a", "vss"]},
    "xm_bleed_ref": {"model": "sg13_lv_pmos", "nodes": ["bleed", "bleed", "vdd", "vdd"]},
    "xm_bleed_a1": {"model": "sg13_lv_pmos", "nodes": ["a", "bleed", "vdd", "vdd"]},
    "xm_bleed_b1": {"model": "sg13_lv_pmos", "nodes": ["b", "bleed", "vdd", "vdd"]},
    "xr_load_i_p": {"model": "rppd", "nodes": ["vdd", "if_i_p", "vss"]},
}


def state(a=0.39, b=0.40, if_i=0.78, if_q=0.78, vdd=1.08, vdss=None):
    return {"nodes": {"a": a, "b": b, "if_i_p": if_i, "if_q_p": if_q, "vdd": vdd, "bleed": 0.6},
            "vdss": {"xm_gm_p": 0.18, "xm_gm_n": 0.18, "xm_sw_i1": 0.19, "xm_sw_q1": 0.19, "xm_bleed_ref": -0.2,
                     "xm_bleed_a1": -0.25, "xm_bleed_b1": -0.25, **(vdss or {})}}


def test_margins_by_hand():
    m = crossover_margins(state(), INSTANCES)
    assert m["pair"] == (pytest.approx(0.39 - 0.18), "xm_gm_p")
    assert m["switch"][0] == pytest.approx(0.78 - 0.39 - 0.19)
    # a pmos: source at vdd, |vdss|
    assert m["bleed"] == (pytest.approx(1.08 - 0.40 - 0.25), "xm_bleed_b1")


@pytest.mark.parametrize("if_i, if_q, device", [(0.70, 0.78, "xm_sw_i1"), (0.78, 0.70, "xm_sw_q1")])
def test_the_least_switch_margin_in_either_order(if_i, if_q, device):
    m = crossover_margins(state(if_i=if_i, if_q=if_q), INSTANCES)
    assert m["switch"] == (pytest.approx(0.70 - 0.39 - 0.19), device)


@pytest.mark.parametrize("a, b, device", [(0.39, 0.40, "xm_gm_p"), (0.40, 0.39, "xm_gm_n")])
def test_the_least_pair_margin_in_either_order(a, b, device):
    assert crossover_margins(state(a=a, b=b), INSTANCES)["pair"][1] == device


def test_a_state_without_a_vdsat_is_refused():
    s = state()
    del s["vdss"]["xm_bleed_b1"]
    with pytest.raises(SizingError, match="xm_bleed_b1"):
        crossover_margins(s, INSTANCES)


def test_a_core_without_bleeding_is_refused():
    with pytest.raises(SizingError, match="no bleed device"):
        crossover_margins(state(), {k: v for k, v in INSTANCES.items() if "bleed_a" not in k and "bleed_b" not in k})


# CHECKS AT EACH CROSSING

def figures(**changes):
    base = dict(gain_i_db=10.0, gain_q_db=10.0, loss_db=0.7, oxide_v=1.2, oxide_at="xm_sw_i1 vgs",
                margins={"pair": (0.2, "xm_gm_p"), "switch": (0.1, "xm_sw_i1"), "bleed": (0.3, "xm_bleed_a1")})
    return {c.name: dict(base) for c in CROSSINGS} | {"ss_hot": dict(base, **changes)}


def verdict(results, check_start):
    rows = [r for r in crossing_checks(results) if r[1] == "ss_hot" and r[0].startswith(check_start)]
    assert len(rows) == 1
    return rows[0][5], rows[0][4]


@pytest.mark.parametrize("changes, check, ok", [
    (dict(gain_i_db=9.7), "gain I", True), (dict(gain_i_db=9.699), "gain I", False),
    (dict(gain_q_db=9.7), "gain Q", True), (dict(gain_q_db=9.699), "gain Q", False),
    (dict(gain_i_db=9.8, loss_db=0.8), "gain I", True), (dict(gain_i_db=9.8, loss_db=0.801), "gain I", False),
    (dict(margins={"pair": (0.1, "xm_gm_p"), "switch": (0.1, "s"), "bleed": (0.3, "b")}), "pair", True),
    (dict(margins={"pair": (0.0999, "xm_gm_p"), "switch": (0.1, "s"), "bleed": (0.3, "b")}), "pair", False),
    (dict(margins={"pair": (0.2, "p"), "switch": (0.0, "s"), "bleed": (0.3, "b")}), "switch", True),
    (dict(margins={"pair": (0.2, "p"), "switch": (-0.001, "s"), "bleed": (0.3, "b")}), "switch", False),
    (dict(margins={"pair": (0.2, "p"), "switch": (0.1, "s"), "bleed": (0.0, "b")}), "bleed", True),
    (dict(margins={"pair": (0.2, "p"), "switch": (0.1, "s"), "bleed": (-0.001, "b")}), "bleed", False),
    (dict(oxide_v=1.32), "largest", True), (dict(oxide_v=1.3201), "largest", False),
], ids=["gain I at target", "gain I past", "gain Q at target", "gain Q past", "loss at target", "loss past", "pair at 100 mV",
        "pair past", "switch at 0", "switch past", "bleed at 0", "bleed past", "oxide at 1.32", "oxide past"])
def test_each_check_at_and_just_past_its_limit(changes, check, ok):
    assert verdict(figures(**changes), check)[0] is ok


def test_the_gain_target_is_the_row_the_loss_and_the_allowance():
    _, margin = verdict(figures(gain_i_db=9.9, loss_db=0.65), "gain I")
    assert margin == pytest.approx(9.9 - (8 + 0.65 + 1))


@pytest.mark.parametrize("first, second, worst", [(9.0, 9.5, "ss_cold"), (9.5, 9.0, "ss_hot")])
def test_the_worst_of_two_crossings_in_either_order(first, second, worst):
    results = figures(gain_i_db=second)
    results["ss_cold"] = dict(results["ss_cold"], gain_i_db=first)
    rows = worst_crossings(crossing_checks(results))
    row = next(r for k, r in rows.items() if k.startswith("gain I"))
    assert row[1] == worst
    assert row[4] == pytest.approx(min(first, second) - 9.7)


def test_a_missing_crossing_is_refused():
    results = figures()
    del results["ff_wcs"]
    with pytest.raises(SizingError, match="ff_wcs"):
        crossing_checks(results)


@pytest.mark.parametrize("changes, words", [
    (dict(gain_q_db=math.nan), "not a number"), (dict(oxide_v=None), "not a number"),
    (dict(margins={"pair": (0.2, "p")}), "lack"),
], ids=["nan", "none", "missing margin"])
def test_a_garbled_figure_is_refused(changes, words):
    with pytest.raises(SizingError, match=words):
        crossing_checks(figures(**changes))


def test_a_missing_figure_is_refused():
    results = figures()
    del results["ss_hot"]["loss_db"]
    with pytest.raises(SizingError, match="ss_hot lack"):
        crossing_checks(results)


# PREDICTED LOSS BY HAND

@pytest.fixture(scope="module")
def sizing_loss():
    with open(LOSS_FILE) as fh:
        lines = fh.read().splitlines()
    assert lines[0].startswith("# generated by make sizing")
    return {row["crossing"]: row for row in csv.DictReader(lines[1:])}


def test_the_sizing_run_predicts_a_loss_at_every_crossing(sizing_loss):
    assert set(sizing_loss) == {c.name for c in CROSSINGS}
    for row in sizing_loss.values():
        assert 0 < float(row["loss_db"]) < 2


def test_the_hot_loss_by_hand_from_the_wiring_s_share_and_its_coefficient(sizing_loss):
    """With every wiring resistor at R (1 + tc dT), the resistive part of the loss grows by tc dT to
    first order, and the rest (the wiring's capacitance) stays."""
    row = sizing_loss["ss_hot"]
    hot, at_27, without = (float(row[k]) for k in ("loss_db", "loss_metal_27_db", "loss_no_wiring_db"))
    resistive = at_27 - without
    assert resistive > 0
    by_hand = at_27 + resistive * METAL_TC_PER_K * (crossing("ss_hot").temp - 27)
    step = by_hand - at_27
    assert hot - at_27 == pytest.approx(step, rel=0.3, abs=0.003)


def test_the_cold_loss_is_the_lower(sizing_loss):
    for name in ("ss_cold", "ff_cold"):
        row = sizing_loss[name]
        assert float(row["loss_db"]) < float(row["loss_metal_27_db"])
