import json
import math
import os

import pytest

from conftest import ROOT, figures, ngspice
from necmix import coreop, passives
from necmix.drive import read_drive
from necmix.netlist import read_file

DRIVE = os.path.join(ROOT, "xschem", "drive.toml")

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


def test_junction_and_gate_currents_by_hand():
    leak = {"mn": dict(idb=4e-9, isb=0.0, igd=1e-9, igs=2e-9, igb=0.5e-9)}
    flows = coreop.terminal_currents(SMALL, small_ids(), leak)
    # drain: channel plus drain-bulk junction, less what the gate sends out through the drain
    assert flows["mn"] == pytest.approx({"x": 1e-3 + 3e-9, "vss": -1e-3 - 6.5e-9, "g": 3.5e-9}, rel=1e-12, abs=1e-18)
    # every leakage current leaves the device by another terminal
    assert sum(flows["mn"].values()) == pytest.approx(0.0, abs=1e-18)
    # the resistor takes the nmos' extra drain current at x
    assert flows["r1"]["x"] == pytest.approx(2e-3 - 3e-9, rel=1e-12)
    pmos = coreop.terminal_currents(SMALL, small_ids(), {"mp": dict(idb=4e-9, isb=0.0, igd=0.0, igs=0.0, igb=0.0)})
    assert pmos["mp"]["x"] == pytest.approx(-3e-3 - 4e-9, rel=1e-12)


def test_a_pmos_taken_with_the_nmos_sense_leaves_its_net_unbalanced():
    flows = coreop.terminal_currents(SMALL, small_ids())
    flows["mp"] = {net: -i for net, i in flows["mp"].items()}
    residual, net = coreop.balance(SMALL, flows)
    assert net == "x" and residual == pytest.approx(6e-3)
    with pytest.raises(coreop.OpError, match="net x"):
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


def test_balance_exactly_at_its_limit():
    for state, limit in coreop.KCL_A.items():
        for share, passes in ((0.99, True), (1.0, True), (1.01, False)):
            flows = {"e1": {"x": share * limit}}
            if passes:
                coreop.verify_balance(SMALL, flows, limit)
            else:
                with pytest.raises(coreop.OpError, match="unbalanced"):
                    coreop.verify_balance(SMALL, flows, limit)


# THE CORE'S STATES AGAINST HAND FIGURES
@pytest.fixture(scope="module")
def states(core_op):
    return coreop.read(core_op)["states"]


@pytest.mark.parametrize("state", coreop.STATES)
def test_the_diode_and_a_load_against_hand_figures(core_netlist, states, state):
    """The diode carries the declared ibias, within what the state balances each net to (the cycle
    mean still holds the gates' 3 pF settling through 10 kohm); a load carries its voltage drop over
    the kit model's rppd value."""
    op = states[state]
    inst = read_file(core_netlist)["qmixer"]["instances"]
    ibias = read_drive(DRIVE).ibias_ua * 1e-6
    assert op["terminals"]["Xm_ref"]["ibias"] == pytest.approx(ibias, rel=1e-4, abs=coreop.KCL_A[state])
    load = inst["Xr_load_i_p"]
    r = passives.rppd_ohm(load["params"]["l"] * 1e6, load["params"]["w"] * 1e6)
    drop = op["nodes"]["vdd"] - op["nodes"]["if_i_p"]
    assert op["terminals"]["Xr_load_i_p"]["if_i_p"] == pytest.approx(-drop / r, rel=2e-3)


def test_the_crossover_holds_the_lo_at_45_degrees(states):
    drive = read_drive(DRIVE)
    cm, a = drive.lo_cm * 1.2, drive.lo_amplitude * 1.2
    high, low = cm + a / math.sqrt(2), cm - a / math.sqrt(2)
    nodes = states[coreop.CROSSOVER]["nodes"]
    assert [nodes[p] for p in coreop.LO_PINS] == pytest.approx([high, low, high, low], abs=1e-8)
    # two switches of each node conduct, two are off
    flows = states[coreop.CROSSOVER]["terminals"]
    on = [-flows[f"Xm_sw_{k}"]["a"] for k in ("i1", "q1")]
    off = [-flows[f"Xm_sw_{k}"]["a"] for k in ("i2", "q2")]
    assert min(on) > 1e-4 and max(off) < 1e-7


def test_node_a_at_the_crossover_by_hand(tmp_path, core_netlist, states):
    """One switch alone, its gate at the crossover's high LO level, its drain at the IF node and the
    op's current drawn from its source: its source sits where the core puts node a. A current of
    the wrong sign or twice the size moves it by far more than 10 mV."""
    op = states[coreop.CROSSOVER]
    switch = read_file(core_netlist)["qmixer"]["instances"]["Xm_sw_i1"]
    p = switch["params"]
    current = op["terminals"]["Xm_sw_i1"]["if_i_p"]
    deck = "\n".join([
        "one switch of the core at the LO crossover",
        ".lib cornerMOSlv.lib mos_tt", ".temp 27",
        f"vg g 0 {op['nodes']['lo_i_p']:.9g}",
        f"vd d 0 {op['nodes']['if_i_p']:.9g}",
        f"is s 0 {current:.9g}",
        f"xm d g s 0 sg13_lv_nmos w={p['w']:.6g} l={p['l']:.6g} ng={p['ng']:g}",
        ".control", "op", "print v(s)", ".endc", ".end"]) + "\n"
    code, out = ngspice(deck, tmp_path)
    assert code == 0, out[-2000:]
    source = figures(out)["v(s)"]
    assert 0.1e-3 < current < 2e-3
    assert source == pytest.approx(op["nodes"]["a"], abs=10e-3)


def test_the_cycle_mean_lies_between_the_crossover_and_the_peak(states):
    """Under the running LO node a dips at each crossover and rises at each LO peak; its mean lies
    between the DC crossover and the transient's peaks, and the DC crossover stands within 10 mV of
    the transient's crossovers (a second simulation of the same state)."""
    mean = states[coreop.CYCLE_MEAN]
    dc = states[coreop.CROSSOVER]["nodes"]["a"]
    at_lo = mean["at_lo"]
    assert at_lo["peak"]["a"] - at_lo["crossover"]["a"] > 0.02
    assert dc < mean["nodes"]["a"] < at_lo["peak"]["a"]
    assert dc == pytest.approx(at_lo["crossover"]["a"], abs=10e-3)
    assert mean["nodes"]["b"] == pytest.approx(mean["nodes"]["a"], abs=1e-6)


def test_the_pair_s_vdsat_against_the_device_curves(states):
    """The sizing study's device curves (mos_tt, L 0.13 um, Vds 0.3 V) give Vdsat 0.197 V at gm/Id 10
    and 0.157 V at gm/Id 14; the pair at its own gm/Id sits between them."""
    op = states[coreop.CROSSOVER]
    gm, vdss = op["gm"]["Xm_gm_p"], op["vdss"]["Xm_gm_p"]
    gm_id = gm / op["terminals"]["Xm_gm_p"]["a"]
    assert 10 < gm_id < 14
    assert vdss == pytest.approx(0.197 + (gm_id - 10) / 4 * (0.157 - 0.197), abs=0.015)
    assert set(op["vdss"]) == {name for name, flows in op["terminals"].items() if name.lower().startswith("xm_")}


def test_a_crossing_s_conditions_reach_the_deck(core_netlist):
    instances, text = coreop._core(core_netlist)
    drive = read_drive(DRIVE)
    deck, *_ = coreop.dc_deck(text, instances, drive, "ss", 1.08, temp=125.0, res="bcs", cap="wcs")
    lines = deck.splitlines()
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_bcs", ".lib cornerCAP.lib cap_wcs",
                 ".temp 125", "vdd vdd 0 1.08"):
        assert line in lines
    high = (drive.lo_cm + drive.lo_amplitude / math.sqrt(2)) * 1.08
    assert f"vlo_i_p lo_i_p 0 {high:.9g}" in lines
    assert not any(line.startswith(".temp 27") for line in lines)


@pytest.mark.parametrize("state", coreop.STATES)
def test_each_state_balances(core_netlist, states, state):
    inst = read_file(core_netlist)["qmixer"]["instances"]
    residual, _ = coreop.balance(inst, states[state]["terminals"])
    assert residual <= coreop.KCL_A[state]


# INPUTS THAT MUST FAIL
def test_a_missing_or_garbled_op_file_fails(tmp_path, core_op):
    with pytest.raises(coreop.OpError, match="cannot read"):
        coreop.read(str(tmp_path / "none.json"))
    (tmp_path / "bad.json").write_text("{nodes")
    with pytest.raises(coreop.OpError, match="not the core's operating state"):
        coreop.read(str(tmp_path / "bad.json"))
    # the DC point with every LO pin at its common mode, as the file once held it
    (tmp_path / "old.json").write_text(json.dumps({"nodes": {"a": 0.19}, "terminals": {}}))
    with pytest.raises(coreop.OpError, match="crossover and cycle_mean"):
        coreop.read(str(tmp_path / "old.json"))
    op = json.loads(open(core_op).read())
    del op["states"][coreop.CYCLE_MEAN]["terminals"]
    (tmp_path / "short.json").write_text(json.dumps(op))
    with pytest.raises(coreop.OpError, match="crossover and cycle_mean"):
        coreop.read(str(tmp_path / "short.json"))


def test_a_garbled_printed_value_fails(tmp_path):
    (tmp_path / "op.txt").write_text("v(a) = 0.19\nv(b) = 0.19x\n")
    with pytest.raises(coreop.OpError, match="cannot read"):
        coreop._read_printed(str(tmp_path / "op.txt"))
    with pytest.raises(coreop.OpError, match="wrote no"):
        coreop._read_printed(str(tmp_path / "none.txt"))
    with pytest.raises(coreop.OpError, match="holds no v"):
        coreop._pick({"v(a)": 0.19}, ["v(a)", "v(b)"], "op.txt")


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
