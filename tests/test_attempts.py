from dataclasses import replace

import pytest

from necmix.drive import Drive
from necmix.netlist import read as read_netlist
from necmix.sizing import attempts
from necmix.sizing.conditions import CROSSINGS, SizingError
from necmix.sizing.design import Design, netlist
from necmix.sizing.report import attempt_misses
from necmix.sizing.size import least_margin

CORE = Design("core", Drive(0.57, 0.375, 0.5, 80.0), pair_w_um=128.0, pair_fingers=64, ref_fingers=4,
              switch_w_um=24.0, switch_fingers=12, r_load_ohm=1000.0, c_if_pf=1.1, c_rf_pf=1.8, bleed_units=6)
IRR_OUTPUT = """conv tt: gain_i_db=12.7, gain_q_db=12.7, irr_db=88.5
row conversion_gain_i, met on the schematic: 12.716 dB (at least 8) at tt
row image_rejection, met on the schematic: 40.1414 dB (at least 30) at tt sample 36; 40 values from 40.141 to 78.605
row core_current, met on the schematic: 2.50049 mA (at most 3) at tt
"""


# SIGNOFF SIM'S MISMATCH LINE

def test_the_worst_sample_and_the_count_are_read():
    assert attempts.read_irr(IRR_OUTPUT) == (40.1414, 40)


def test_a_missed_row_is_read_as_well():
    text = IRR_OUTPUT.replace("met on the schematic: 40.1414", "not met on the schematic: 28.5")
    assert attempts.read_irr(text) == (28.5, 40)


@pytest.mark.parametrize("text", [
    "",
    IRR_OUTPUT.replace("row image_rejection,", "row image_rejection_corners,"),
    IRR_OUTPUT.replace("40.1414 dB", "forty dB"),
    IRR_OUTPUT.replace("40 values from", "values from"),
    IRR_OUTPUT + IRR_OUTPUT.splitlines()[2] + "\n",
])
def test_a_missing_garbled_or_doubled_row_is_refused(text):
    with pytest.raises(SizingError):
        attempts.read_irr(text)


# WORST AND LEAST

def _runs(gains):
    return {(c.name, c.vdd): {"gain_i_db": g, "gain_q_db": g + 0.01} for c, g in zip(CROSSINGS, gains)}


@pytest.mark.parametrize("gains, worst", [
    ((10.0, 8.1, 8.2, 11.0, 9.0, 10.5), ["ss_hot", "ff_hot"]),
    ((10.0, 8.2, 8.1, 11.0, 9.0, 10.5), ["ff_hot", "ss_hot"]),
    ((7.0, 8.2, 8.1, 11.0, 9.0, 10.5), ["ss_cold", "ff_hot"]),
])
def test_the_two_crossings_of_least_gain(gains, worst):
    assert attempts.worst_two(_runs(gains)) == worst


def test_fewer_than_two_crossings_are_refused():
    with pytest.raises(SizingError):
        attempts.worst_two(_runs((9.0,)))


@pytest.mark.parametrize("corner_gain, crossing_gain, where", [(10.0, 9.5, "ss_hot"), (9.5, 10.2, "tt")])
def test_the_least_margin_in_both_orders(corner_gain, crossing_gain, where):
    results = {("tt", 1.2): {"gain_i_db": corner_gain, "gain_q_db": corner_gain},
               ("tt", 1.08): {"gain_i_db": 1.0, "gain_q_db": 1.0},  # another supply: not a sizing corner
               ("ss_hot", 1.08): {"gain_i_db": crossing_gain, "gain_q_db": crossing_gain + 0.5}}
    margin, found = least_margin(results, 9.6, 9.8)
    assert found == where
    assert margin == pytest.approx(min(corner_gain - 9.6, crossing_gain - 9.8))


def test_no_gain_is_no_margin():
    with pytest.raises(SizingError):
        least_margin({}, 9.6, 9.8)


# THE CHECKS OF AN ATTEMPT

GOOD = dict(gain=9.0, current=2.5, pair=0.15, switch=0.05, bleed=0.3, oxide=1.2)


@pytest.mark.parametrize("field, inside, past, where", [
    ("gain", 8.76, 8.74, "ss_hot"),
    ("pair", 0.1001, 0.0999, "ss_cold"),
    ("switch", 0.0001, -0.0001, "ff_hot"),
    ("bleed", 0.0001, -0.0001, "ff_hot"),
    ("current", 2.999, 3.001, "ff"),
    ("oxide", 1.319, 1.321, "ff_cold"),
])
def test_each_check_just_inside_and_just_past(field, inside, past, where):
    targets = {"ss_hot": 8.75}
    assert attempt_misses({where: dict(GOOD, **{field: inside})}, targets) == []
    assert len(attempt_misses({where: dict(GOOD, **{field: past})}, targets)) == 1


def test_the_current_row_is_held_at_the_corners_only():
    assert attempt_misses({"ss_bcs": dict(GOOD, current=3.2)}, {}) == []


# THE ATTEMPTS' NETLISTS

def _instances(design):
    return read_netlist(netlist(design))["qmixer"]["instances"]


def test_the_replica_biases_the_four_gates_through_their_capacitors():
    found = _instances(replace(CORE, lo_coupling="replica", r_rep_ohm=1500.0))
    for side in ("i_p", "i_n", "q_p", "q_n"):
        assert found[f"xc_g_{side}"]["nodes"][:2] == [f"g_{side}", f"lo_{side}"]
        assert found[f"xr_g_{side}"]["nodes"][:2] == [f"g_{side}", "lo_bias"]
    assert found["xm_rep"]["nodes"] == ["lo_bias", "lo_bias", "rep_s", "vss"]
    assert found["xm_rep_src"]["nodes"][:2] == ["lo_bias", "bleed"]
    # the replica at the switches' finger width
    assert found["xm_rep"]["params"]["w"] / found["xm_rep"]["params"]["ng"] == pytest.approx(2e-6)
    assert found["xm_sw_i1"]["nodes"][1] == "g_i_p"


def test_a_replica_without_bleeding_is_refused():
    with pytest.raises(SizingError):
        netlist(replace(CORE, lo_coupling="replica", bleed_units=0))


def test_the_constant_gm_core_feeds_its_own_diode_and_sinks_the_pin():
    found = _instances(replace(CORE, reference="cgm"))
    assert found["xm_ref"]["nodes"][:2] == ["ref", "ref"]
    assert found["xm_cg_out"]["nodes"][:2] == ["ref", "cg_p"]
    assert found["xr_ibias_pin"]["nodes"][:2] == ["ibias", "vss"]
    assert found["xr_rf_p"]["nodes"][:2] == ["g_rf_p", "ref"]
    assert found["xm_bleed_sink"]["nodes"][1] == "ref"
    assert found["xm_cg_n2"]["params"]["ng"] == 4 * found["xm_cg_n1"]["params"]["ng"]
    # start-up: pulls cg_p towards cg_n while su is high
    assert found["xm_su_inj"]["nodes"][:3] == ["cg_p", "su", "cg_n"]


def test_an_unknown_reference_is_refused():
    with pytest.raises(SizingError):
        netlist(replace(CORE, reference="bandgap"))


def test_every_attempt_is_a_distinct_design():
    found = attempts.designs(CORE)
    assert [key for key, _, _ in found] == ["before", "resize", "replica", "cgm"]
    assert found[1][2].r_load_ohm == CORE.r_load_ohm
    texts = {netlist(d) for _, _, d in found}
    assert len(texts) == 4
    assert all(" m=" not in line for text in texts for line in text.splitlines())


# THE GATE NODE'S CAPACITANCE

def test_the_gate_load_is_the_same_through_two_coupling_capacitors(tmp_path):
    from necmix.sizing.runs import operating_point
    found = [operating_point(replace(CORE, c_rf_pf=c), "tt", str(tmp_path / f"c{c}"))["c_gate"] for c in (1.0, 4.0)]
    # a divider read the wrong way round would scale with c_rf
    assert found[0] == pytest.approx(found[1], rel=0.01)
    # 2/3 of 128 um x 0.13 um at the model's toxo of 2.24 nm (15.4 fF/um2) is 0.17 pF, before the overlaps
    assert 0.12e-12 < found[0] < 0.3e-12
