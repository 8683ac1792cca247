import math
import os
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, kit_env, ngspice, xschem
from necmix.decks import DeckError, write_deck
from necmix.measure.conv import conv_figures

DRIVE = os.path.join(ROOT, "xschem", "drive.toml")
SIZING = os.path.join(ROOT, "doc", "sizing.md")
BENCHES = ("conv", "twotone")
LO_PHASES = {"lo_i_p": "90", "lo_i_n": "270", "lo_q_p": "0", "lo_q_n": "180"}  # cos, -cos, sin, -sin
IF_VECTORS = ["v(if_i_p)", "v(if_i_n)", "v(if_q_p)", "v(if_q_n)"]
INNER = ["v(xdut.a)", "v(xdut.b)", "v(xdut.g_rf_p)", "v(xdut.g_rf_n)", "v(xdut.bleed)"]
PINS = ["vdd", "rf_p", "rf_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n", "if_i_p", "if_i_n", "if_q_p", "if_q_n",
        "ibias"]
RUN_SETS = ["corner=tt", "temperature=27", "vdd=1.2"]


@pytest.fixture(scope="module")
def raw(tmp_path_factory):
    """xschem's own netlist of each testbench, tokens and all."""
    folder = tmp_path_factory.mktemp("xschem")
    return {b: xschem(f"tb_{b}.sch", folder, f"tb_{b}.spice")[0] for b in BENCHES}


def drive():
    with open(DRIVE, "rb") as fh:
        return tomllib.load(fh)["qmixer"]


def decks(*args, env=None):
    proc = subprocess.run([sys.executable, "-m", "necmix.decks", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60, env=kit_env() if env is None else env)
    return proc.returncode, proc.stderr


def make(netlist, out, form="signoff", drive_file=DRIVE, sets=()):
    args = ["--form", form, "--drive", str(drive_file)]
    for s in sets:
        args += ["--set", s]
    return decks(*args, str(netlist), str(out))


def variant(path, tmp_path, old, new, name="tb_conv.spice"):
    with open(path) as fh:
        text = fh.read()
    assert old in text, old
    out = tmp_path / name
    out.write_text(text.replace(old, new, 1))
    return out


def source(deck, name):
    """(nodes, sin arguments, dc value) of an independent source line."""
    line = next(x for x in deck.splitlines() if x.split()[:1] == [name])
    words = line.split()
    m = re.search(r"sin\(([^)]*)\)", line)
    dc = words[words.index("dc") + 1] if "dc" in words else None
    return words[1:3], (m.group(1).split() if m else None), dc


def half_amplitude(deck, name):
    return float(source(deck, name)[1][1])


# SIGNOFF FORM

@pytest.mark.parametrize("bench", BENCHES)
def test_signoff_form_of_each_bench(raw, tmp_path, bench):
    out = tmp_path / f"{bench}.spice"
    assert make(raw[bench], out) == (0, "")
    deck = out.read_text()
    lines = deck.splitlines()
    k = drive()

    assert lines[0] == (f"* {bench} bench of qmixer, written by python3 -m necmix.decks from "
                        f"xschem/tb_{bench}.sch; do not edit")
    assert "cace" not in deck.lower()
    assert not [x for x in lines if re.match(r"\s*\.(lib|temp|include|inc)\b", x, re.IGNORECASE)]
    assert not [x for x in lines if x.startswith("*") and re.search(r"(^|[\s:])/\w", x)]
    assert "sch_path" not in deck and ".subckt qmixer" not in deck.lower()
    assert not re.search(r"^\s*\.param\s+vdd", deck, re.MULTILINE | re.IGNORECASE)

    assert source(deck, "Vdd")[0] == ["vdd", "0"] and "Vdd vdd 0 {vdd}" in lines
    assert f"Ibias vdd ibias {k['ibias_ua']!r}u" in lines  # into the ibias pin
    assert f"xdut vdd 0 {' '.join(PINS[1:])} qmixer" in lines
    for pin, phase in LO_PHASES.items():
        nodes, args, dc = source(deck, f"Vlo_{pin[3:]}")
        assert nodes == [pin, "0"]
        assert dc == f"{{{k['lo_cm']!r}*vdd}}"
        assert args == [f"{{{k['lo_cm']!r}*vdd}}", f"{{{k['lo_amplitude']!r}*vdd}}", "2.4g", "0", "0", phase]
    rf_cm = f"{{{k['rf_cm']!r}*vdd}}"
    tones = {"conv": ["2.41g"], "twotone": ["2.41g", "2.412g"]}[bench]
    for side, phase in (("p", "90"), ("n", "270")):
        nodes, args, dc = source(deck, f"Vrf_{side}")
        assert dc == rf_cm and args[0] == rf_cm and args[2:] == [tones[0], "0", "0", phase]
        assert f"{float(args[1]):.8g}" == "0.0070710678"
        if bench == "twotone":
            assert nodes == [f"rf_{side}", f"rf_{side}2"]
            nodes2, args2, dc2 = source(deck, f"Vrf_{side}2")
            assert nodes2 == [f"rf_{side}2", "0"] and dc2 == "0"
            assert args2 == ["0", args[1], tones[1], "0", "0", phase]
        else:
            assert nodes == [f"rf_{side}", "0"]
    for pin in PINS[7:11]:
        assert f"cl_{pin[3:]} {pin} 0 0.5p m=1" in lines

    stop = {"conv": "150n", "twotone": "550n"}[bench]
    assert f"tran 10.4p {stop} 0 10.4p" in lines
    assert not [x for x in lines if x.strip() in ("quit", "exit") or " uic" in x]
    written = " ".join(IF_VECTORS + (["i(vdd)"] if bench == "conv" else []))
    assert f"wrdata ./{bench}_0.dat {written}" in lines
    if bench == "conv":
        nodes = " ".join([f"v({p})" for p in PINS] + INNER)
        assert f"wrdata ./nodes_0.dat {nodes}" in lines
        saved = next(x for x in lines if x.startswith("save ")).split()[1:]
        assert set(saved) == set(IF_VECTORS + ["i(vdd)"] + nodes.split())


def test_the_deck_follows_the_drive_file(raw, tmp_path):
    moved = tmp_path / "drive.toml"
    moved.write_text("[qmixer]\nlo_cm = 0.55\nlo_amplitude = 0.4\nrf_cm = 0.45\nibias_ua = 80.5\n")
    out = tmp_path / "conv.spice"
    assert make(raw["conv"], out, drive_file=moved) == (0, "")
    deck = out.read_text()
    assert source(deck, "Vlo_i_p")[1][:2] == ["{0.55*vdd}", "{0.4*vdd}"]
    assert source(deck, "Vrf_n")[2] == "{0.45*vdd}"
    assert "Ibias vdd ibias 80.5u" in deck.splitlines()


@pytest.mark.parametrize("p_dbm, half", [("-30", 0.0070710678), ("-20", 0.022360680), ("-29.99", 0.0070792134)])
def test_rf_half_amplitude_against_the_hand_value(raw, tmp_path, p_dbm, half):
    # sqrt(0.2 * 10^(P/10)) / 2: -30 dBm into 100 ohm is 14.142 mV of differential peak
    out = tmp_path / "twotone.spice"
    assert make(raw["twotone"], out, sets=[f"p_rf_dbm={p_dbm}"]) == (0, "")
    deck = out.read_text()
    for name in ("Vrf_p", "Vrf_n", "Vrf_p2", "Vrf_n2"):
        assert float(f"{half_amplitude(deck, name):.8g}") == half


# NGSPICE FORM

@pytest.fixture(scope="module")
def conv_run(raw, tmp_path_factory):
    folder = tmp_path_factory.mktemp("conv_run")
    core, _ = xschem("qmixer.sch", folder, "qmixer.spice", top_is_subckt=True)
    out = folder / "conv.spice"
    assert make(raw["conv"], out, form="ngspice", sets=RUN_SETS + [f"DUT_path={core}"]) == (0, "")
    deck = out.read_text()
    rc, log = ngspice(deck, folder, name="conv.spice")
    return deck, rc, log, folder / "conv"


def test_ngspice_form_holds_the_conditions(conv_run):
    deck, *_ = conv_run
    k = drive()
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = deck.splitlines()
    assert "cace" not in deck.lower()
    assert f".lib {models}/cornerMOSlv.lib mos_tt" in lines
    assert f".lib {models}/cornerRES.lib res_typ" in lines and f".lib {models}/cornerCAP.lib cap_typ" in lines
    assert ".temp 27" in lines and "Vdd vdd 0 1.2" in lines
    assert sum(x.startswith(".include ") and x.endswith("qmixer.spice") for x in lines) == 1
    # hand values: the declared fractions of 1.2 V
    _, args, dc = source(deck, "Vlo_q_n")
    assert float(dc) == pytest.approx(k["lo_cm"] * 1.2, rel=1e-9)
    assert float(args[1]) == pytest.approx(k["lo_amplitude"] * 1.2, rel=1e-9)
    assert float(source(deck, "Vrf_p")[2]) == pytest.approx(k["rf_cm"] * 1.2, rel=1e-9)
    assert "wrdata ./conv_0.dat " + " ".join(IF_VECTORS + ["i(vdd)"]) in lines


def test_ngspice_form_runs_and_writes_its_vectors(conv_run):
    _, rc, log, run = conv_run
    assert rc == 0, log[-2000:]
    for name, vectors in (("conv_0.dat", IF_VECTORS + ["i(vdd)"]),
                          ("nodes_0.dat", [f"v({p})" for p in PINS] + INNER)):
        with open(run / name) as fh:
            header = fh.readline().split()
            rows = [list(map(float, line.split())) for line in fh if line.strip()]
        assert header == ["time"] + vectors
        assert all(len(r) == len(header) for r in rows)
        assert rows[0][0] == 0.0 and rows[-1][0] == pytest.approx(150e-9, abs=10.4e-12)
        assert len(rows) > 150e-9 / 10.4e-12


def sizing_figures(corner):
    """The sizing report's simulated conv figures at a corner, by column heading."""
    with open(SIZING) as fh:
        lines = fh.read().splitlines()
    head = next(i for i, x in enumerate(lines) if x.startswith("| corner | predicted gain"))
    names = [c.strip() for c in lines[head].strip("|").split("|")]
    for line in lines[head + 2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0] == corner:
            return {n: float(c) for n, c in zip(names[1:], cells[1:])}
    raise AssertionError(f"no {corner} row of simulated figures in the sizing report")


def test_ngspice_form_against_the_sizing_run(conv_run):
    # the sizing script's own conv deck on the proposal, simulated separately
    _, rc, log, run = conv_run
    assert rc == 0, log[-2000:]
    got = conv_figures(str(run / "conv_0.dat"))
    want = sizing_figures("tt")
    assert got["gain_i_db"] == pytest.approx(want["gain I (dB)"], abs=0.02)
    assert got["gain_q_db"] == pytest.approx(want["gain Q (dB)"], abs=0.02)
    assert got["core_current_ma"] == pytest.approx(want["core current (mA)"], rel=0.002)
    assert got["irr_db"] > 30


# REFUSALS

@pytest.mark.parametrize("form, sets", [("signoff", []), ("ngspice", RUN_SETS + ["DUT_path=x.spice"])])
def test_a_token_without_value_fails_naming_it(raw, tmp_path, form, sets):
    bad = variant(raw["conv"], tmp_path, "Vdd vdd 0", "Rprobe vdd 0 CACE{r_probe}\nVdd vdd 0")
    rc, err = make(bad, tmp_path / "out.spice", form=form, sets=sets)
    assert rc == 1 and "r_probe" in err


@pytest.mark.parametrize("missing", ["vdd", "corner", "temperature", "DUT_path"])
def test_the_ngspice_form_needs_every_condition(raw, tmp_path, missing):
    sets = [s for s in RUN_SETS + ["DUT_path=x.spice"] if not s.startswith(missing + "=")]
    rc, err = make(raw["conv"], tmp_path / "out.spice", form="ngspice", sets=sets)
    assert rc == 1 and f"CACE{{{missing}}}" in err


@pytest.mark.parametrize("changes, words", [({"PDK_ROOT": None}, "CACE{PDK_ROOT}"), ({"PDK": "nokit"}, "nokit")])
def test_the_kit_comes_from_the_environment(raw, tmp_path, changes, words):
    sets = sum((["--set", s] for s in RUN_SETS + ["DUT_path=x.spice"]), [])
    rc, err = decks("--form", "ngspice", "--drive", DRIVE, *sets, raw["conv"], str(tmp_path / "out.spice"),
                    env=kit_env(**changes))
    assert rc == 1 and words in err


@pytest.mark.parametrize("text, words", [
    (None, "cannot read the drive"),
    ("[qmixer\nlo_cm = 0.6\n", "not valid TOML"),
    ("[other]\nlo_cm = 0.6\n", "no [qmixer] table"),
    ("[qmixer]\nlo_cm = 0.6\nlo_amplitude = 0.375\nibias_ua = 77.5\n", "lacks rf_cm"),
    ("[qmixer]\nlo_cm = '0.6'\nlo_amplitude = 0.375\nrf_cm = 0.5\nibias_ua = 77.5\n", "not a number"),
    ("[qmixer]\nlo_cm = true\nlo_amplitude = 0.375\nrf_cm = 0.5\nibias_ua = 77.5\n", "not a number"),
    ("[qmixer]\nlo_cm = 0.6\nlo_amplitude = nan\nrf_cm = 0.5\nibias_ua = 77.5\n", "not a number"),
    ("[qmixer]\nlo_cm = 0.601\nlo_amplitude = 0.4\nrf_cm = 0.5\nibias_ua = 77.5\n", "lo high pin"),
    ("[qmixer]\nlo_cm = 0.6\nlo_amplitude = 0.375\nrf_cm = 0.5\nibias_ua = 0\n", "positive current"),
])
def test_a_bad_drive_file_fails(raw, tmp_path, text, words):
    path = tmp_path / "drive.toml"
    if text is not None:
        path.write_text(text)
    rc, err = make(raw["conv"], tmp_path / "out.spice", drive_file=path)
    assert rc == 1 and words in err


@pytest.mark.parametrize("form", ["signoff", "ngspice"])
@pytest.mark.parametrize("expression, words", [
    ("CACE[CACE{lo_cm}*CACE{vdd}**2]", "not **"),
    ("CACE[CACE{lo_cm}*CACE{vdd}*k_lo]", "'k_lo'"),
    ("CACE[abs(CACE{lo_cm}*CACE{vdd})]", "only numbers"),
    ("CACE[CACE{lo_cm}*CACE{vdd}/0]", "division by zero"),
    ("CACE[CACE{lo_cm}*]", "not an expression"),
    ("CACE[CACE{lo_cm}*CACE{vdd}+(-1)**0.5]", "not **"),
])
def test_an_expression_outside_the_rule_is_refused(raw, tmp_path, form, expression, words):
    bad = variant(raw["conv"], tmp_path, "CACE[CACE{lo_cm}*CACE{vdd}]", expression)
    sets = [] if form == "signoff" else RUN_SETS + ["DUT_path=x.spice"]
    rc, err = make(bad, tmp_path / "out.spice", form=form, sets=sets)
    assert rc == 1 and words in err


@pytest.mark.parametrize("old, new, words", [
    ("CACE{ibias_ua}u", "CACE{ibias_ua u", "token is left"),
    ("CACE{ibias_ua}u", "CACE{ibias ua}u", "cannot read the token"),
    ("CACE[CACE{lo_cm}*CACE{vdd}]", "CACE[CACE{lo_cm}*CACE{vdd}", "no closing bracket"),
    (".end\n", ".subckt qmixer a b\n.ends\n.end\n", "body of subcircuit"),
    ("**** begin user architecture code", "*  x9 -  nosuch  IS MISSING !!!!\n**** begin user architecture code",
     "no symbol"),
    ("**** begin user architecture code", ".lib cornerMOSlv.lib mos_tt\n**** begin user architecture code",
     "may not hold"),
    ("**** begin user architecture code", ".param vdd=1.2\n**** begin user architecture code", "may not hold"),
    ("** sch_path:", "** path:", "no '** sch_path:' line"),
    ("tb_conv.sch", "qmixer.sch", "not a testbench"),
])
def test_a_garbled_netlist_fails(raw, tmp_path, old, new, words):
    rc, err = make(variant(raw["conv"], tmp_path, old, new), tmp_path / "out.spice")
    assert rc == 1 and words in err


@pytest.mark.parametrize("form, sets, words", [
    ("signoff", ["p_rf_dmb=-20"], "p_rf_dmb"),
    ("signoff", ["lo_cm=0.5"], "lo_cm"),
    ("signoff", ["simpath=/tmp"], "simpath"),
    ("signoff", ["vdd=1.2"], "vdd"),
    ("signoff", ["corner=ss"], "corner"),
    ("signoff", ["p_rf_dbm"], "name=value"),
    ("ngspice", RUN_SETS + ["DUT_path=x.spice", "tempreature=27"], "tempreature"),
])
def test_a_bad_setting_fails(raw, tmp_path, form, sets, words):
    rc, err = make(raw["conv"], tmp_path / "out.spice", form=form, sets=sets)
    assert rc == 1 and words in err


def test_a_missing_netlist_fails_and_leaves_no_stale_deck(raw, tmp_path):
    out = tmp_path / "conv.spice"
    assert make(raw["conv"], out) == (0, "")
    rc, err = make(tmp_path / "no_such.spice", out)
    assert rc == 1 and "cannot read" in err and not out.exists()


def test_expressions_keep_nine_digits_and_signs():
    text = "** sch_path: /x/xschem/tb_probe.sch\nR1 a 0 CACE[1/3]\nR2 a 0 CACE[CACE{k=-2}*CACE{vdd}]\n" \
           "R3 a 0 CACE[2-CACE{k=-2}]\n.end\n"
    deck = write_deck(text, "signoff", {}, {}).splitlines()
    assert deck[1:4] == ["R1 a 0 0.3333333333", "R2 a 0 {(-2)*vdd}", "R3 a 0 4"]
    deck = write_deck(text, "ngspice", {}, {"vdd": "1.5", "k": "3"}).splitlines()
    assert deck[2:4] == ["R2 a 0 4.5", "R3 a 0 -1"]
    with pytest.raises(DeckError, match="unknown form"):
        write_deck(text, "cace", {}, {})
    with pytest.raises(DeckError, match="not a number"):
        write_deck(text.replace("CACE[1/3]", "CACE[(-1)**0.5]"), "signoff", {}, {})
    assert math.isclose(float(deck[1].split()[-1]), 1 / 3, rel_tol=1e-9)
