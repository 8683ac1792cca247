import json
import os

import pytest

from conftest import ROOT
from necmix import coreop, passives
from necmix.netlist import read_file

NMOS, PMOS = coreop.MOS
# a pmos from vdd into x, an nmos from x to vss and a resistor from x to y, y loaded by an nmos
SMALL = {
    "mp": {"model": PMOS, "nodes": ["x", "g", "vdd", "vdd"]},
    "mn": {"model": NMOS, "nodes": ["x", "g", "vss", "vss"]},
    "r1": {"model": "rppd", "nodes": ["x", "y", "vss"]},
    "mo": {"model": NMOS, "nodes": ["y", "g", "vss", "vss"]},
    "c1": {"model": "cap_cmim", "nodes": ["x", "vss"]},
}


def small_ids(p=3e-3, n=1e-3, o=2e-3):
    # PSP's ids is positive in both kinds
    return {"mp": p, "mn": n, "mo": o}


# CURRENTS AND THEIR SIGNS
def test_terminal_currents_by_hand():
    flows = coreop.terminal_currents(SMALL, small_ids())
    # each flow is the current from a net into the device
    assert flows["mp"] == pytest.approx({"x": -3e-3, "vdd": 3e-3})
    assert flows["mn"] == pytest.approx({"x": 1e-3, "vss": -1e-3})
    assert flows["r1"] == pytest.approx({"x": 2e-3, "y": -2e-3})  # x -> y: what the nmos at y sinks
    assert flows["c1"] == {}
    assert coreop.balance(SMALL, flows)[0] == pytest.approx(0.0, abs=1e-15)


def test_a_pmos_taken_with_the_nmos_sense_leaves_its_net_unbalanced():
    flows = coreop.terminal_currents(SMALL, small_ids())
    flows["mp"] = {net: -i for net, i in flows["mp"].items()}
    residual, net = coreop.balance(SMALL, flows)
    assert net == "x" and residual == pytest.approx(6e-3)
    with pytest.raises(coreop.OpError, match="net x"):
        coreop.verify_balance(SMALL, flows)


def test_balance_just_past_its_limit():
    flows = coreop.terminal_currents(SMALL, small_ids())
    flows["mn"]["x"] += 0.99 * coreop.KCL_A
    coreop.verify_balance(SMALL, flows)
    flows["mn"]["x"] += 0.02 * coreop.KCL_A
    with pytest.raises(coreop.OpError, match="unbalanced"):
        coreop.verify_balance(SMALL, flows)


@pytest.mark.parametrize("first, second", [("x", "y"), ("y", "x")])
def test_balance_names_the_worse_of_two_nets_in_either_order(first, second):
    flows = coreop.terminal_currents(SMALL, small_ids())
    extra = {first: {first: 5e-9}, second: {second: 2e-9}}
    ordered = {"e1": extra[first], "e2": extra[second]}
    ordered.update(flows)
    residual, net = coreop.balance(SMALL, ordered)
    assert (net, residual) == (first, pytest.approx(5e-9))


def test_two_resistors_on_one_open_net_are_refused():
    loop = dict(SMALL, r2={"model": "rppd", "nodes": ["x", "y", "vss"]})
    with pytest.raises(coreop.OpError, match="not fixed"):
        coreop.terminal_currents(loop, small_ids())


def test_an_unknown_device_is_refused_by_name():
    with pytest.raises(coreop.OpError, match="xd1"):
        coreop.terminal_currents(dict(SMALL, xd1={"model": "dantenna", "nodes": ["x", "vss"]}), small_ids())


# THE CORE'S OP AGAINST HAND FIGURES
def test_the_core_s_op_against_hand_figures(core_netlist, core_op):
    """The diode carries the declared ibias; a load carries its voltage drop over the kit model's
    rppd value."""
    op = coreop.read(core_op)
    inst = read_file(core_netlist)["qmixer"]["instances"]
    assert op["terminals"]["Xm_ref"]["ibias"] == pytest.approx(op["ibias_ua"] * 1e-6, rel=1e-6)
    load = inst["Xr_load_i_p"]
    r = passives.rppd_ohm(load["params"]["l"] * 1e6, load["params"]["w"] * 1e6)
    drop = op["nodes"]["vdd"] - op["nodes"]["if_i_p"]
    assert op["terminals"]["Xr_load_i_p"]["if_i_p"] == pytest.approx(-drop / r, rel=2e-3)


# INPUTS THAT MUST FAIL
def test_a_missing_or_garbled_op_file_fails(tmp_path):
    with pytest.raises(coreop.OpError, match="cannot read"):
        coreop.read(str(tmp_path / "none.json"))
    (tmp_path / "bad.json").write_text("{nodes")
    with pytest.raises(coreop.OpError, match="not the core's operating point"):
        coreop.read(str(tmp_path / "bad.json"))
    (tmp_path / "short.json").write_text(json.dumps({"nodes": {}}))
    with pytest.raises(coreop.OpError, match="no nodes and terminal currents"):
        coreop.read(str(tmp_path / "short.json"))


def test_a_garbled_printed_value_fails(tmp_path):
    (tmp_path / "op.txt").write_text("v(a) = 0.19\nv(b) = 0.19x\n")
    with pytest.raises(coreop.OpError, match="cannot read"):
        coreop._read_printed(str(tmp_path / "op.txt"))
    with pytest.raises(coreop.OpError, match="wrote no"):
        coreop._read_printed(str(tmp_path / "none.txt"))


def test_the_command_fails_on_a_missing_core_or_drive(tmp_path, core_netlist, capsys):
    args = ["--out", str(tmp_path / "op.json"), "--dp", str(tmp_path / "dp.spice"), "--run", str(tmp_path / "run")]
    assert coreop.main(["--core", str(tmp_path / "none.spice"),
                        "--drive", os.path.join(ROOT, "xschem", "drive.toml")] + args) == 1
    assert coreop.main(["--core", core_netlist, "--drive", str(tmp_path / "none.toml")] + args) == 1
    (tmp_path / "other.spice").write_text(".subckt other a b\nR1 a b 1k\n.ends\n")
    assert coreop.main(["--core", str(tmp_path / "other.spice"),
                        "--drive", os.path.join(ROOT, "xschem", "drive.toml")] + args) == 1
    assert "no subcircuit qmixer" in capsys.readouterr().err
    assert not (tmp_path / "op.json").exists()
