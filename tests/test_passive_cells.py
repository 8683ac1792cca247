import collections

import pytest

from conftest import probe
from necmix import passives

IF_NETS = "if_i_p:vdd,if_i_n:vdd,if_q_p:vdd,if_q_n:vdd"
RF_NETS = "g_rf_p:rf_p,g_rf_n:rf_n"


def passive_probe(tmp_path, **rd):
    return probe(tmp_path, script="tests/kl_passive.py", **rd)


def _inside(label, box):
    x1, y1, x2, y2 = box
    return x1 - 1e-6 <= label["x"] <= x2 + 1e-6 and y1 - 1e-6 <= label["y"] <= y2 + 1e-6


def check_pins(report):
    """Every port's piece carries one label of its net, on its metal, and there is no other label."""
    assert "error" not in report, report.get("error")
    ports = report["ports"]
    assert sorted({lab["text"] for lab in report["labels"]}) == sorted(ports)
    assert len(report["labels"]) == sum(len(pieces) for pieces in ports.values())
    for lab in report["labels"]:
        assert any(lab["metal"] == p["metal"] and _inside(lab, p["box"]) for p in ports[lab["text"]]), lab


# RLOAD
@pytest.mark.parametrize("r_ohm, w_um", [
    (849.76, 2.0),     # the core's load
    (9999.18, 0.5),    # the core's RF bias
    (2000.0, 1.0),
])
def test_rload_pins_and_resistors(tmp_path, r_ohm, w_um):
    report = passive_probe(tmp_path, primitive="rload", r=r_ohm, w=w_um)
    check_pins(report)
    l_um = passives.rppd_drawn_um(r_ohm, w_um)
    found = collections.Counter((tuple(d["nets"]), d["w_um"], d["l_um"]) for d in report["devices"])
    assert found == {(("com", "p"), w_um, l_um): 1, (("com", "n"), w_um, l_um): 1, (("vss", "vss"), w_um, l_um): 2}
    assert report["unblocked_um2"] == 0.0    # EXTBlock over every body and head, which Magic needs


@pytest.mark.parametrize("r_ohm, w_um, words", [
    (849.76, 0.495, "Wmin"),            # one grid step under the PCell's 0.5 um
    (60.0, 2.0, "Lmin"),                # 0.19 um of body between 35 ohm of heads
    (30.0, 2.0, "shorter than its heads"),
    (849.76, 2.003, "grid"),
])
def test_rload_refuses_what_the_pcell_cannot_draw(tmp_path, r_ohm, w_um, words):
    assert words in passive_probe(tmp_path, primitive="rload", r=r_ohm, w=w_um)["error"]


def test_rload_current_just_past_its_tightest_element_is_refused(tmp_path):
    # six contacts' worth of bar (1.8 mA) and the 0.9 um Metal2 pad (1.8 mA) hold com's whole current
    check_pins(passive_probe(tmp_path, primitive="rload", r=849.76, w=2.0, i_ma="p:0.5,n:0.5,com:1.8"))
    refused = passive_probe(tmp_path, primitive="rload", r=849.76, w=2.0, i_ma="p:0.5,n:0.5,com:1.81")
    assert "current table" in refused["error"]


# CAPMIM
@pytest.mark.parametrize("c_pf, units, pattern, nets", [
    (1.37017, 2, "ABCD/DCBA", IF_NETS),      # the core's c_if: one bottom plate
    (0.89988, 2, "AB/BA", RF_NETS),          # the core's c_rf: a bottom plate each
    (1.0, 4, "ABBA/BAAB", RF_NETS),
])
def test_capmim_pins_units_and_dummies(tmp_path, c_pf, units, pattern, nets):
    report = passive_probe(tmp_path, primitive="capmim", c=c_pf, units=units, pattern=pattern, nets=nets)
    check_pins(report)
    side = passives.cmim_unit_side_um(c_pf, units)
    pairs = [tuple(p.split(":")) for p in nets.split(",")]
    found = collections.Counter((d["top"], d["bottom"]) for d in report["devices"])
    cols = len(pattern.split("/")[0])
    assert found == {**{pair: units for pair in pairs}, ("vss", "vss"): 8 + 2 * cols}  # the dummy ring
    for d in report["devices"]:
        if d["top"] != "vss":
            assert d["area_um2"] == pytest.approx(side * side)
    # every top track spans the same length
    spans = {round(p["box"][2] - p["box"][0], 3) for top, _ in pairs for p in report["ports"][top]}
    assert len(spans) == 1


@pytest.mark.parametrize("c_pf, units, pattern, nets, words", [
    (1.37017, 2, "ABCD/CDAB", IF_NETS, "centred"),
    (1.37017, 2, "ABCD/DCBA", RF_NETS, "net pairs"),
    (0.02, 2, "AB/BA", RF_NETS, "too small for its tab"),
    (20.0, 2, "AB/BA", RF_NETS, "over the kit's"),   # 10 pF a unit, over the PCell's Cmax
    (1.0, 2, "ABBA/BAAB", RF_NETS, "not 2"),
])
def test_capmim_refuses_what_it_cannot_draw(tmp_path, c_pf, units, pattern, nets, words):
    report = passive_probe(tmp_path, primitive="capmim", c=c_pf, units=units, pattern=pattern, nets=nets)
    assert words in report["error"]
