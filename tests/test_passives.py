import math

import pytest

from conftest import figures, ngspice
from necmix import passives
from necmix.passives import PassiveError


@pytest.mark.parametrize("ohm, w_um", [
    (850.0, 2.0),
    (10e3, 0.5),
])
def test_rppd_length_against_ngspice(tmp_path, ohm, w_um):
    length = passives.rppd_length_um(ohm, w_um)
    deck = "\n".join([
        "rppd of a given resistance",
        ".lib cornerRES.lib res_typ",
        "v1 a 0 0.1",
        f"xr a 0 0 rppd w={w_um:g}u l={length:.3f}u b=0",
        "v2 c 0 0.1",
        f"xr2 c 0 0 rppd w={w_um:g}u l={2 * length:.3f}u b=0",
        ".control", "op",
        "let r_one = -0.1/i(v1)", "let r_two = -0.1/i(v2)",
        "print r_one r_two",
        "quit", ".endc", ".end"]) + "\n"
    code, text = ngspice(deck, tmp_path)
    values = figures(text)
    assert code == 0 and "r_one" in values and "r_two" in values, text[-2000:]
    assert values["r_one"] == pytest.approx(ohm, rel=0.01)
    assert values["r_two"] != pytest.approx(ohm, rel=0.01)


def test_rppd_shorter_than_its_heads():
    with pytest.raises(PassiveError, match="shorter than its heads"):
        passives.rppd_length_um(100.0, 0.5)


@pytest.mark.parametrize("c_pf", [1.37, 0.05])
def test_cmim_side_against_ngspice(tmp_path, c_pf):
    # the small one's edge term is 2 % of it
    side = passives.cmim_side_um(c_pf)
    deck = "\n".join([
        "cap_cmim of a given capacitance",
        ".lib cornerCAP.lib cap_typ",
        "v1 a 0 dc 0 ac 1",
        f"xc a 0 cap_cmim w={side:.3f}u l={side:.3f}u",
        "v2 c 0 dc 0 ac 1",
        f"xc2 c 0 cap_cmim w={side * math.sqrt(2):.3f}u l={side * math.sqrt(2):.3f}u",
        ".control",
        "ac lin 1 10meg 10meg",
        "let c_one = mag(i(v1))/(2*pi*10e6)", "let c_two = mag(i(v2))/(2*pi*10e6)",
        "print c_one c_two",
        "quit", ".endc", ".end"]) + "\n"
    code, text = ngspice(deck, tmp_path)
    values = figures(text)
    assert code == 0 and "c_one" in values and "c_two" in values, text[-2000:]
    assert values["c_one"] * 1e12 == pytest.approx(c_pf, rel=0.01)
    assert values["c_two"] * 1e12 != pytest.approx(c_pf, rel=0.01)




def test_cmim_units_hold_the_value_asked_for():
    side = passives.cmim_unit_side_um(1.37017, 2)
    assert side == pytest.approx(21.32)
    assert 2 * passives.cmim_ff(side, side) == pytest.approx(1370.17, rel=3e-4)   # within half a grid step
    assert passives.cmim_ff(2.0, 3.0) == pytest.approx(1.5 * 6 + 0.04 * 10)


@pytest.mark.parametrize("units", [0, -1, 1.5, True])
def test_cmim_units_must_be_a_whole_number(units):
    with pytest.raises(PassiveError, match="whole number"):
        passives.cmim_unit_side_um(1.0, units)


def test_no_capacitance_has_no_side():
    with pytest.raises(PassiveError, match="cannot be drawn"):
        passives.cmim_side_um(0.0)
