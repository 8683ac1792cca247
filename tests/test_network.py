import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, figures, kit_env
from necmix.measure import network
from necmix.measure.network import (NetworkError, coupling, device_terminals, gate_terminals,
                                    ground_capacitance, net_of, node_voltages, parse, read,
                                    resistance_to_pin)

FIXTURE = os.path.join(ROOT, "tests", "fixtures", "quad_small_extracted.spice")
HAND = os.path.join(CASES, "network_hand.spice")
BRIDGE = os.path.join(CASES, "network_bridge.spice")


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "necmix.measure.network", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def _cell(body):
    return f".subckt t p g\n{body}\n.ends t\n"


# HAND CALCULATIONS

@pytest.mark.parametrize("terminals, ohm", [
    (["p__t1", "p__t2"], 100 + (30 + 70) / 4),
    (["p__t1"], 100 + 30),
    (["p__t2"], 100 + 70),
    (["p__t1", "p__t1", "p__t2"], 100 + (4 * 30 + 70) / 9),
    (["p__t3"], 200 * 300 / (200 + 300)),
    (["p__t4"], 200 * 300 / (200 + 300) + 1500),
    (["p__t1", "p__t4"], ((100 + 30) / 2 + (120 + 1500) / 2) / 2),
    (["p", "p__t1"], 130 / 4),
])
def test_hand_network(terminals, ohm):
    assert resistance_to_pin(read(HAND), "p", terminals) == pytest.approx(ohm, rel=1e-9)


def test_devices_and_capacitors_do_not_conduct():
    hand = read(HAND)
    assert device_terminals(hand, "g", "p") == ["p__t1", "p__t2"]
    assert resistance_to_pin(hand, "p", device_terminals(hand, "g", "p")) == pytest.approx(125.0, rel=1e-9)
    assert device_terminals(hand, "g", "q") == ["q__x", "q"]
    assert resistance_to_pin(hand, "q", device_terminals(hand, "g", "q")) == pytest.approx(10 / 4, rel=1e-9)
    assert gate_terminals(hand, "g") == ["g", "g"]
    assert gate_terminals(hand, "g", "q") == ["g", "g"]


def test_bridge_against_ngspice(tmp_path):
    terminals = ["p__a", "p__c", "p__d", "p__d"]
    volts = node_voltages(read(BRIDGE), "p", terminals)
    deck = "\n".join([
        "* bridge network, equal shares of 1 A into its terminals",
        f".include {BRIDGE}",
        "X1 0 ta tc td bridge",
        "I1 0 ta 0.25",
        "I2 0 tc 0.25",
        "I3 0 td 0.5",
        ".control",
        "set numdgt=12",
        "op",
        "print v(ta) v(x1.p__b) v(tc) v(td) v(x1.p__e)",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "bridge.spice").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", "bridge.spice"], cwd=tmp_path, env=kit_env(),
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    spice = figures(proc.stdout)
    for node, name in [("p__a", "v(ta)"), ("p__b", "v(x1.p__b)"), ("p__c", "v(tc)"),
                       ("p__d", "v(td)"), ("p__e", "v(x1.p__e)")]:
        assert volts[node] == pytest.approx(spice[name], rel=1e-6), node
    mean = (spice["v(ta)"] + spice["v(tc)"] + 2 * spice["v(td)"]) / 4
    assert resistance_to_pin(read(BRIDGE), "p", terminals) == pytest.approx(mean, rel=1e-6)


@pytest.mark.parametrize("text, value", [
    ("9.0005", 9.0005), ("1.5275e-18", 1.5275e-18), ("9.43718e+11", 9.43718e11), ("2u", 2e-6),
    ("0.38p", 0.38e-12), ("5MEG", 5e6), ("1.5k", 1.5e3), ("3m", 3e-3), (".5n", 0.5e-9), ("2f", 2e-15),
    ("1g", 1e9), ("1t", 1e12), ("-1", -1.0),
])
def test_spice_numbers(text, value):
    cell = parse(_cell(f"C1 p p__a 1\nX1 p g p__a p__b sg13_lv_nmos w={text}"))
    assert cell.devices[0].params["w"] == pytest.approx(value, rel=1e-12, abs=0)


def test_net_is_the_part_before_the_first_separator():
    assert [net_of(n) for n in ["out_p", "out_p__label3xt0", "a__b__c"]] == ["out_p", "out_p", "a"]


def test_coupling_by_hand():
    hand = read(HAND)
    assert coupling(hand, "p", "q") == pytest.approx(2.5e-15, rel=1e-12, abs=0)
    assert coupling(hand, "q", "p") == pytest.approx(2.5e-15, rel=1e-12, abs=0)
    assert coupling(hand, "p", "g") == 0.0
    assert ground_capacitance(hand, "q") == 0.0


# THE EXTRACTED QUAD

def test_fixture_reads():
    quad = read(FIXTURE)
    assert quad.name == "quad_small"
    assert quad.ports == ["a", "b", "lo_p", "lo_n", "out_p", "out_n", "vss"]
    assert (len(quad.devices), len(quad.resistors), len(quad.capacitors)) == (16, 79, 73)
    assert quad.devices[0].params["w"] == pytest.approx(2e-6, rel=1e-12, abs=0)


def test_fixture_resistances_by_hand():
    quad = read(FIXTURE)
    r = resistance_to_pin(quad, "out_p", device_terminals(quad, "lo_p", "out_p"))
    assert r > 0
    # Rw9 + Rw11
    assert r == pytest.approx(9.44123 + 12.1054, rel=1e-9)
    # Rw9 + Rw10
    assert resistance_to_pin(quad, "out_p", device_terminals(quad, "lo_n", "out_p")) == pytest.approx(
        9.44123 + 31.6806, rel=1e-9)
    # Rw21, then Rw23 parallel to Rw22 + Rw24
    loop = 0.482983 * (24.7558 + 25.2383) / (0.482983 + 24.7558 + 25.2383)
    assert resistance_to_pin(quad, "lo_n", gate_terminals(quad, "lo_n", "out_p")) == pytest.approx(
        13.2035 + loop, rel=1e-9)


def test_fixture_coupling_against_its_lines():
    total = 0.0
    with open(FIXTURE) as fh:
        for line in fh:
            words = line.split()
            if words and words[0].startswith("Cw"):
                if sorted(w.split("__")[0] for w in words[1:3]) == ["a", "out_p"]:
                    total += float(words[3])
    assert total == pytest.approx(4 * 3.9107e-16, rel=1e-12, abs=0)
    quad = read(FIXTURE)
    assert coupling(quad, "a", "out_p") == pytest.approx(total, rel=1e-12, abs=0)
    assert coupling(quad, "out_p", "a") == pytest.approx(total, rel=1e-12, abs=0)
    assert ground_capacitance(quad, "out_p") == pytest.approx(
        2.89515e-16 + 2 * 1.44758e-16, rel=1e-12, abs=0)


def test_shorted_dummies_have_no_terminal_side():
    with pytest.raises(NetworkError, match="both drain and source"):
        device_terminals(read(FIXTURE), "vss", "b")


def test_cli_on_the_fixture():
    proc = _cli(FIXTURE, "r:r_out_p_lo_p:out_p:lo_p", "rg:rg_lo_n:lo_n:lo_n:out_p", "c:c_a_out_p:a:out_p")
    assert proc.returncode == 0, proc.stderr
    f = figures(proc.stdout)
    assert f == pytest.approx({"r_out_p_lo_p": 21.54663, "rg_lo_n": 13.68186, "c_a_out_p": 1.56428},
                              rel=1e-5)
    assert len(proc.stdout.splitlines()) == 3


def test_cli_help_names_the_queries():
    proc = _cli("--help")
    assert proc.returncode == 0
    assert "r:NAME:PIN:GATE" in proc.stdout and "rg:NAME:GATE_PIN:GATE:OTHER" in proc.stdout
    assert "c:NAME:NETX:NETY" in proc.stdout


# INPUTS THAT GIVE NO FIGURE

@pytest.mark.parametrize("text, words", [
    (_cell("R1 p p__a 1x2"), "not a number"),
    (_cell("R1 p p__a abc"), "not a number"),
    (_cell("R1 p p__a 10ohm"), "not a number"),
    (_cell("C1 p p__a 2a"), "not a number"),
    (_cell("R1 p p__a 1..2"), "not a number"),
    (_cell("R1 p p__a 1e999"), "not a finite"),
    (_cell("R1 p p__a"), "two nodes and a value"),
    (_cell("R1 p p__a 0"), "must be positive"),
    (_cell("R1 p p__a -5"), "must be positive"),
    (_cell("C1 p p__a -1e-21"), "must not be negative"),
    (_cell("L1 p p__a 1n"), "element letter"),
    (_cell("D1 p p__a dnwell"), "element letter"),
    (_cell(".param x=1"), "element letter"),
    (_cell("X1 p g p__s sg13_lv_nmos w=1u"), "drain, gate, source and body"),
    (_cell("X1 p g p__s p__b x sg13_lv_nmos"), "drain, gate, source and body"),
    (_cell("X1 p g p__s p__b sg13_lv_nmos w=wide"), "not a number"),
    (_cell("R1 p p__a 1\nR1 p p__b 2"), "second element"),
    ("* nothing here\n", "no .subckt"),
    ("R1 p p__a 1\n", "outside the subcircuit"),
    (".subckt t p\nR1 p p__a 1\n", "never closed"),
    (".subckt t p\n.subckt u q\n.ends u\n.ends t\n", "second subcircuit"),
    (".subckt t p\n.ends u\n", "does not close"),
    (".subckt t p\n.ends t\n.end\nR1 p p__a 1\n", "after .end"),
    ("+ 1k\n.subckt t p\n.ends\n", "continuation"),
])
def test_garbled_netlists_fail(text, words):
    with pytest.raises(NetworkError, match=words):
        parse(text)


def test_values_at_their_limits_read():
    cell = parse(_cell("R1 p p__a 1e-3\nC1 p p__a 0\nX1 p g p__a p__b sg13_lv_nmos w=1u l=0.13u"))
    assert cell.resistors[0].value == pytest.approx(1e-3, rel=1e-12, abs=0)
    assert cell.capacitors[0].value == 0.0
    assert cell.devices[0].params == pytest.approx({"w": 1e-6, "l": 0.13e-6}, rel=1e-12, abs=0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetworkError, match="cannot read"):
        read(str(tmp_path / "nothing.spice"))


@pytest.mark.parametrize("pin, terminals, words", [
    ("p", ["q__x"], "not joined"),
    ("p", ["p__t1", "q"], "not joined"),
    ("p__n1", ["p__t1"], "not a port"),
    ("nokit", ["p__t1"], "not a port"),
    ("p", ["p__t9"], "not a node"),
    ("p", [], "no terminals"),
])
def test_unanswerable_resistances_fail(pin, terminals, words):
    with pytest.raises(NetworkError, match=words):
        resistance_to_pin(read(HAND), pin, terminals)


def test_unanswerable_terminals_and_nets_fail():
    hand = read(HAND)
    with pytest.raises(NetworkError, match="no device gated"):
        device_terminals(hand, "vss", "p")
    with pytest.raises(NetworkError, match="no device gated"):
        device_terminals(hand, "g", "vss")
    with pytest.raises(NetworkError, match="no device gated"):
        gate_terminals(hand, "p")
    with pytest.raises(NetworkError, match="no device gated"):
        gate_terminals(hand, "g", "vss")
    with pytest.raises(NetworkError, match="does not appear"):
        coupling(hand, "p", "out_p")
    with pytest.raises(NetworkError, match="itself"):
        coupling(hand, "p", "p")


@pytest.mark.parametrize("body, words", [
    ("R1 p p__a 1e-308\nR2 p p__a 1e-308", "overflow"),
    ("R1 p p__a 1e308\nR2 p__a p__b 1e308", "residual"),
])
def test_numerically_broken_networks_fail(body, words):
    with pytest.raises(NetworkError, match=words):
        resistance_to_pin(parse(_cell(body)), "p", ["p__b" if "p__b" in body else "p__a"])


def test_the_residual_check_runs_on_the_fixture(monkeypatch):
    quad = read(FIXTURE)
    terminals = gate_terminals(quad, "vss")
    assert resistance_to_pin(quad, "vss", terminals) > 0
    monkeypatch.setattr(network, "BACKWARD_ERROR_LIMIT", 0.0)
    with pytest.raises(NetworkError, match="residual"):
        resistance_to_pin(quad, "vss", terminals)


@pytest.mark.parametrize("args", [
    ["nothing.spice", "r:x:out_p:lo_p"],
    [HAND, "rg:x:p:g:q"],
    [FIXTURE, "r:x:nokit:lo_p"],
    [FIXTURE, "r:x:out_p:nonet"],
    [FIXTURE, "rg:x:out_p:lo_p:out_p"],
    [FIXTURE, "c:x:a:nonet"],
    [FIXTURE, "r:x:out_p"],
    [FIXTURE, "q:x:a:b"],
    [FIXTURE, "c::a:b"],
    [FIXTURE, "c:x:a:b", "c:x:a:out_p"],
    [FIXTURE],
])
def test_cli_fails(args):
    proc = _cli(*args)
    assert proc.returncode != 0
    assert proc.stdout == "" and proc.stderr.strip()
