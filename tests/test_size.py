import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from conftest import ROOT, figures, kit_env, ngspice
from necmix.measure.phasor import WaveformError
from necmix.netlist import read as read_netlist
from necmix import passives, testcells
from necmix.sizing import curves, headroom, loss, runs, size
from necmix.drive import V_RF, Drive, DriveError, read_drive, write_drive
from necmix.sizing.conditions import F_LO, LIMITS, SizingError
from necmix.sizing.design import Design, netlist
from necmix.sizing.proposal import couple, predicted_db, propose

KIT_MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}  # model -> node count
SMALL = Design("small", Drive(0.6, 0.375, 0.5, 50.0), pair_w_um=16.0, pair_fingers=8, switch_w_um=8.0,
               switch_fingers=4, r_load_ohm=1000.0)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    out = tmp_path_factory.mktemp("curves")
    proc = subprocess.run([sys.executable, "-m", "necmix.sizing.curves", "--out", str(out)], cwd=ROOT,
                          env=kit_env(), capture_output=True, text=True, timeout=300)
    assert proc.returncode == 0, proc.stderr
    return out / "curves.csv"


@pytest.fixture(scope="module")
def tables(swept):
    return curves.load(swept)


@pytest.fixture(scope="module")
def proposal(tables, tmp_path_factory):
    """The proposal with its RF coupling from an op run at tt: (design, op)."""
    design = propose(tables)
    op = runs.operating_point(design, "tt", str(tmp_path_factory.mktemp("op") / "op_tt"))
    return couple(design, op, design.notes), op


# DRIVE

@pytest.mark.parametrize("lo_cm, lo_amplitude", [(0.6, 0.4), (0.4, 0.4), (0.5, 0.5)])
def test_drive_at_the_rails_is_accepted(lo_cm, lo_amplitude):
    table = Drive(lo_cm, lo_amplitude, 0.5, 80.0).pins()
    assert [row["vdd"] for row in table] == [1.08, 1.2, 1.32]
    for row in table:
        assert row["lo_high"] == pytest.approx((lo_cm + lo_amplitude) * row["vdd"])
        assert row["lo_low"] == pytest.approx((lo_cm - lo_amplitude) * row["vdd"])
        assert 0.0 <= row["lo_low"] and row["lo_high"] <= row["vdd"] + 1e-12


@pytest.mark.parametrize("lo_cm, lo_amplitude, side", [
    (0.601, 0.4, "lo high"),
    (0.6, 0.401, "lo high"),
    (0.399, 0.4, "lo low"),
    (0.4, 0.401, "lo low"),
])
@pytest.mark.parametrize("supplies", [(1.08,), (1.2,), (1.32,), size.SUPPLIES])
def test_drive_one_step_past_a_rail_is_refused(lo_cm, lo_amplitude, side, supplies):
    with pytest.raises(DriveError, match=f"at vdd {supplies[0]:g} V the {side} pin"):
        Drive(lo_cm, lo_amplitude, 0.5, 80.0).pins(supplies)


def test_rf_common_mode_past_a_rail_is_refused():
    # the RF pin swings by the twotone bench's peak, both tones at once
    low = V_RF / 1.08
    high = 1 - V_RF / 1.08
    Drive(0.5, 0.4, low * 1.01, 80.0).pins()
    Drive(0.5, 0.4, high * 0.999, 80.0).pins()
    with pytest.raises(DriveError, match="at vdd 1.08 V the rf low pin"):
        Drive(0.5, 0.4, low * 0.99, 80.0).pins()
    with pytest.raises(DriveError, match="at vdd 1.08 V the rf high pin"):
        Drive(0.5, 0.4, high * 1.001, 80.0).pins()
    for rf_cm, side in ((0.0, "low"), (1.0, "high")):
        with pytest.raises(DriveError, match=f"rf {side} pin"):
            Drive(0.5, 0.4, rf_cm, 80.0).pins()

    # legal at 1.2 and 1.32 V, past the rail only at 1.08 V
    edge = Drive(0.5, 0.4, V_RF / 1.2 * 1.001, 80.0)
    edge.pins((1.2, 1.32))
    with pytest.raises(DriveError, match="at vdd 1.08 V"):
        edge.pins()


def test_drive_round_trip(tmp_path):
    drive = Drive(0.6, 0.375, 0.5, 77.5)
    path = tmp_path / "drive.toml"
    write_drive(drive, path)
    assert read_drive(path) == drive


def test_drive_file_past_a_rail_is_refused(tmp_path):
    path = tmp_path / "drive.toml"
    write_drive(Drive(0.601, 0.4, 0.5, 77.5), path)
    with pytest.raises(DriveError, match="lo high"):
        read_drive(path)


@pytest.mark.parametrize("text", [
    None,
    "[qmixer]\nlo_cm = 0.6\nlo_amplitude = = 0.375\nrf_cm = 0.5\nibias_ua = 77.5\n",
    "[qmixer]\nlo_cm = 0.6\nlo_amplitude = 0.375\nrf_cm = 0.5\n",
    "lo_cm = 0.6\nlo_amplitude = 0.375\nrf_cm = 0.5\nibias_ua = 77.5\n",
    "[qmixer]\nlo_cm = \"high\"\nlo_amplitude = 0.375\nrf_cm = 0.5\nibias_ua = 77.5\n",
], ids=["missing", "garbled", "no ibias_ua", "no table", "not a number"])
def test_drive_file_unreadable(tmp_path, text):
    path = tmp_path / "drive.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(DriveError, match="cannot read the drive"):
        read_drive(path)


@pytest.mark.parametrize("ibias", ["nan", "-77.5", "0"])
def test_drive_file_without_bias_current(tmp_path, ibias):
    path = tmp_path / "drive.toml"
    path.write_text(f"[qmixer]\nlo_cm = 0.6\nlo_amplitude = 0.375\nrf_cm = 0.5\nibias_ua = {ibias}\n")
    with pytest.raises(DriveError):
        read_drive(path)


def test_committed_drive_reads():
    drive = read_drive(os.path.join(ROOT, "xschem", "drive.toml"))
    assert len(drive.pins()) == 3


# HEADROOM CHECKS

def chain_row():
    return dict(pair_margin=0.2, tail_margin=0.2, switch_vds=0.45, switch_vdsat=0.2)


def all_runs():
    """Passing figures at every corner and supply."""
    return {(corner, vdd): {"chain": chain_row(), "oxide_v": 1.2} for corner in size.CORNERS
            for vdd in size.SUPPLIES}


def found(checks, prefix, corner, vdd):
    hits = [c for c in checks if c[0].startswith(prefix) and c[1] == corner and c[2] == vdd]
    assert len(hits) <= 1
    return hits[0] if hits else None


def test_headroom_all_passing():
    checks = headroom.headroom_checks(all_runs())
    assert checks and all(c[4] for c in checks)


@pytest.mark.parametrize("margin, ok", [(0.099, False), (0.100, True), (0.101, True)])
def test_pair_margin_at_ss(margin, ok):
    results = all_runs()
    results[("ss", 1.2)]["chain"]["pair_margin"] = margin
    checks = headroom.headroom_checks(results)
    pair = found(checks, "pair >=", "ss", 1.2)
    assert pair[3] == margin and pair[4] is ok
    assert all(c[4] for c in checks if c is not pair)
    assert any(not c[4] for c in checks) is not ok


def test_pair_rule_only_at_ss_and_nominal_supply():
    results = all_runs()
    for key in results:
        results[key]["chain"]["pair_margin"] = 0.05
    checks = headroom.headroom_checks(results)
    pairs = [c for c in checks if c[0].startswith("pair >=")]
    assert [(c[1], c[2]) for c in pairs] == [("ss", 1.2)]
    assert not pairs[0][4]


@pytest.mark.parametrize("vdd", size.SUPPLIES)
def test_tail_at_ss_every_supply(vdd):
    results = all_runs()
    results[("ss", vdd)]["chain"]["tail_margin"] = -0.001
    checks = headroom.headroom_checks(results)
    tail = found(checks, "tail mirror", "ss", vdd)
    assert tail is not None and tail[4] is False
    assert [c for c in checks if not c[4]] == [tail]

    results[("ss", vdd)]["chain"]["tail_margin"] = 0.0
    assert found(headroom.headroom_checks(results), "tail mirror", "ss", vdd)[4] is True


@pytest.mark.parametrize("corner", size.CORNERS)
@pytest.mark.parametrize("vdd", size.SUPPLIES)
@pytest.mark.parametrize("oxide_v, ok", [(1.320, True), (1.325, False)])
def test_oxide_every_corner_and_supply(corner, vdd, oxide_v, ok):
    results = all_runs()
    results[(corner, vdd)]["oxide_v"] = oxide_v
    checks = headroom.headroom_checks(results)
    check = found(checks, "oxide", corner, vdd)
    assert check[3] == oxide_v and check[4] is ok
    assert sum(not c[4] for c in checks) == (0 if ok else 1)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_switches_keep_vds_over_vdsat(corner):
    results = all_runs()
    chain = results[(corner, 1.08)]["chain"]
    chain.update(switch_vds=0.300, switch_vdsat=0.301)
    assert found(headroom.headroom_checks(results), "switches", corner, 1.08)[4] is False
    chain.update(switch_vds=0.302)
    assert found(headroom.headroom_checks(results), "switches", corner, 1.08)[4] is True


def test_bleeding_sources_in_saturation():
    results = all_runs()
    results[("ff", 1.32)]["chain"].update(bleed_vsd=0.399, bleed_vdsat=0.400)
    check = found(headroom.headroom_checks(results), "bleeding", "ff", 1.32)
    assert check[3] == pytest.approx(-0.001) and check[4] is False
    results[("ff", 1.32)]["chain"].update(bleed_vsd=0.401)
    assert found(headroom.headroom_checks(results), "bleeding", "ff", 1.32)[4] is True


# VERDICTS

def passing_figures():
    return {"gain_i_db": 9.5, "gain_q_db": 9.5, "iip3_i_dbm": -2.0, "iip3_q_dbm": -2.0, "irr_db": 40.0,
            "core_current_ma": 2.5}


def verdict(figures, limits=None, target=9.0):
    limits = limits or size.rows()
    results = {(corner, size.VDD): dict(passing_figures()) for corner in size.CORNERS}
    results[("ss", size.VDD)].update(figures)
    results[("tt", 1.08)] = {}  # only 1.2 V runs have verdicts
    return [v for v in headroom.verdicts(results, limits, target) if v[1] == "ss"]


def test_limits_of_the_locked_file():
    limits = size.rows()
    assert limits["conversion_gain_i"][0] == 8
    assert limits["iip3_i"][0] == -4 and limits["iip3_q"][0] == -4
    assert limits["image_rejection_corners"][0] == 30
    assert limits["core_current"] == (None, 3)


@pytest.mark.parametrize("name, row, past, inside", [
    ("gain_i_db", "gain_i", 8.999, 9.0),
    ("gain_q_db", "gain_q", 8.999, 9.0),
    ("iip3_i_dbm", "iip3_i", -4.001, -4.0),
    ("iip3_q_dbm", "iip3_q", -4.001, -4.0),
    ("irr_db", "image_rejection_corners", 29.999, 30.0),
    ("core_current_ma", "core_current", 3.001, 3.0),
])
def test_verdict_at_each_limit(name, row, past, inside):
    for value, ok in ((past, False), (inside, True)):
        rows = verdict({name: value})
        assert len(rows) == 6
        mine = [v for v in rows if v[0].startswith(row)]
        assert len(mine) == 1 and mine[0][2] == value and mine[0][4] is ok
        assert all(v[4] for v in rows if v is not mine[0])


def test_current_limit_follows_the_limits_file(tmp_path):
    with open(LIMITS) as fh:
        text = fh.read()
    changed = re.sub(r'(name = "core_current"[^\[]*?max = )3', r"\g<1>2.5", text)
    assert changed != text
    path = tmp_path / "limits.toml"
    path.write_text(changed)
    limits = size.rows(path)
    assert limits["core_current"][1] == 2.5
    current = [v for v in verdict({"core_current_ma": 2.6}, limits) if v[0] == "core_current"][0]
    assert current[3] == 2.5 and current[4] is False


@pytest.mark.parametrize("name", ["iip3_i_dbm", "iip3_q_dbm"])
def test_missing_iip3_fails(name):
    figures = passing_figures()
    del figures[name]
    results = {("ss", size.VDD): figures}
    rows = headroom.verdicts(results, size.rows(), 9.0)
    missing = [v for v in rows if v[0] == name[:6]]
    assert missing == [(name[:6], "ss", None, -4, False)]


@pytest.mark.parametrize("text, reason", [
    (None, "cannot read the limits"),
    ("[[spec]\nname = 1\n", "cannot read the limits"),
    ('[[spec]]\nname = "conversion_gain_i"\nmin = 8\n', "no row conversion_gain_q"),
])
def test_limits_file_unreadable(tmp_path, text, reason):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizingError, match=reason):
        size.rows(path)


# CHAIN AND OXIDE ON SYNTHETIC WAVEFORMS

def expected_vectors(design):
    """Probe and vdss names of a netlist, read here from its MOS lines and pins."""
    text = netlist(design)
    pins = set(next(line for line in text.splitlines() if line.startswith(".subckt")).split()[2:])
    nodes, devices = set(), []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("xm"):
            nodes.update(words[1:5])
            devices.append((words[0], words[5]))
    probes = [f"v({n})" if n in pins else f"v(xdut.{n})" for n in sorted(nodes - {"vss"})]
    wanted = ["xm_gm_p", "xm_sw_i1", "xm_bleed_a1"]
    vdss = [f"@n.xdut.{name}.n{model}[vdss]" for name, model in devices if name in wanted]
    return probes, vdss


def write_nodes(path, columns, stop_ns=150.0):
    """A wrdata-style file (single scale, vector names), T_LO / 40 a step, from functions of time."""
    period = 1 / F_LO
    t = np.arange(int(round(stop_ns * 1e-9 / period * 40)) + 1) * period / 40
    data = [t] + [f(t) for f in columns.values()]
    with open(path, "w") as fh:
        fh.write(" time            " + " ".join(f"{name:<16}" for name in columns) + "\n")
        for row in zip(*data):
            fh.write(" " + "  ".join(f"{x:.9e}" for x in row) + " \n")


def crossing_wave(level, swing):
    """level + swing at (k + 1/8) T_LO, level at a quarter period off, level - swing at half; 50 mV
    more before 49 ns, so that an average reaching into settling shows."""
    w = 2 * math.pi * F_LO
    return lambda t: level + swing * np.cos(w * t - math.pi / 4) + 0.05 * (t < 49e-9)


CHAIN_WAVES = {  # name -> (level, swing); the value at the crossover is their sum
    "v(lo_i_p)": (0.70, 0.30),
    "v(if_i_p)": (0.85, 0.05),
    "v(xdut.a)": (0.35, 0.04),
    "@n.xdut.xm_gm_p.nsg13_lv_nmos[vdss]": (0.17, 0.01),
    "@n.xdut.xm_sw_i1.nsg13_lv_nmos[vdss]": (0.20, 0.02),
    "@n.xdut.xm_bleed_a1.nsg13_lv_pmos[vdss]": (0.30, 0.03),
}


def chain_columns(design):
    probes, vdss = expected_vectors(design)
    return {name: crossing_wave(*CHAIN_WAVES.get(name, (0.5, 0.1))) for name in probes + vdss}


def test_vectors_of_the_bench():
    probes, vdss = expected_vectors(SMALL)
    assert "v(xdut.a)" in probes and "v(lo_i_p)" in probes and "v(ibias)" in probes
    assert not any("vss" in p for p in probes)
    assert vdss == ["@n.xdut.xm_gm_p.nsg13_lv_nmos[vdss]", "@n.xdut.xm_sw_i1.nsg13_lv_nmos[vdss]"]
    deck = runs.bench(SMALL, "tt", "conv")
    saved = next(line for line in deck.splitlines() if line.startswith("wrdata nodes.dat")).split()[2:]
    assert sorted(saved) == sorted(probes + vdss)

    probes, vdss = expected_vectors(replace(SMALL, bleed_units=1))
    assert "v(vdd)" in probes and "v(xdut.bleed)" in probes
    assert vdss[-1] == "@n.xdut.xm_bleed_a1.nsg13_lv_pmos[vdss]"


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_chain_at_the_crossovers(tmp_path, vdd):
    write_nodes(tmp_path / "nodes.dat", chain_columns(SMALL))
    row = headroom.chain(str(tmp_path), SMALL, vdd)
    hand = dict(gate_x=1.00, v_if=0.90, load_drop=vdd - 0.90, v_a=0.39, switch_vds=0.51, switch_vdsat=0.22,
                pair_vds=0.39, pair_vdsat=0.18, pair_margin=0.21, tail_margin=0.21)
    for key, value in hand.items():
        assert row[key] == pytest.approx(value, abs=1e-5), key
    assert "bleed_vsd" not in row


def test_chain_with_bleeding(tmp_path):
    design = replace(SMALL, bleed_units=1)
    write_nodes(tmp_path / "nodes.dat", chain_columns(design))
    row = headroom.chain(str(tmp_path), design, 1.2)
    assert row["bleed_vsd"] == pytest.approx(0.81, abs=1e-5)
    assert row["bleed_vdsat"] == pytest.approx(0.33, abs=1e-5)
    assert row["pair_margin"] == pytest.approx(0.21, abs=1e-5)


def test_chain_of_a_short_run(tmp_path):
    write_nodes(tmp_path / "nodes.dat", chain_columns(SMALL), stop_ns=140.0)
    with pytest.raises(SizingError, match="shorter than its settling and window"):
        headroom.chain(str(tmp_path), SMALL, 1.2)


def test_chain_missing_column(tmp_path):
    columns = chain_columns(SMALL)
    del columns["@n.xdut.xm_sw_i1.nsg13_lv_nmos[vdss]"]
    write_nodes(tmp_path / "nodes.dat", columns)
    with pytest.raises(WaveformError, match="no column"):
        headroom.chain(str(tmp_path), SMALL, 1.2)


def garble(path):
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("reader", ["chain", "oxide"])
@pytest.mark.parametrize("fault", ["missing", "garbled", "empty"])
def test_unreadable_nodes(tmp_path, reader, fault):
    path = tmp_path / "nodes.dat"
    if fault == "garbled":
        write_nodes(path, chain_columns(SMALL))
        garble(path)
    elif fault == "empty":
        path.write_text("")
    with pytest.raises((WaveformError, SizingError)):
        if reader == "chain":
            headroom.chain(str(tmp_path), SMALL, 1.2)
        else:
            headroom.oxide(str(tmp_path), SMALL)


def oxide_columns(b_peak, g_dip):
    """Flat levels, a peak on node b at 80 ns and a dip on g_rf_p at 120 ns."""
    levels = {"a": 0.40, "b": 0.40, "g_rf_p": 0.60, "g_rf_n": 0.60, "ibias": 0.60}

    def flat(node):
        if node.startswith(("lo_", "if_")):
            level = 0.72 if node.startswith("lo_") else 0.90
        else:
            level = levels[node]

        def wave(t):
            x = np.full_like(t, level)
            if node == "b":
                x[np.argmin(abs(t - 80e-9))] = b_peak
            if node == "g_rf_p":
                x[np.argmin(abs(t - 120e-9))] = g_dip
            return x
        return wave

    probes, _ = expected_vectors(SMALL)
    return {p: flat(p[2:-1].replace("xdut.", "")) for p in probes}


def test_oxide_of_flat_levels(tmp_path):
    write_nodes(tmp_path / "nodes.dat", oxide_columns(0.40, 0.60))
    worst, where = headroom.oxide(str(tmp_path), SMALL)
    # switch gate over vss
    assert worst == pytest.approx(0.72) and where.endswith("Vgb") and where.startswith("xm_sw_")


@pytest.mark.parametrize("b_peak, g_dip, worst, where", [
    (1.30, -0.85, 1.30, "xm_gm_n Vds"),
    (1.25, -0.90, 1.30, "xm_gm_p Vgd"),
])
def test_oxide_picks_the_worst_device(tmp_path, b_peak, g_dip, worst, where):
    # the dip on g_rf_p against node a at 0.4 V is the pair device's gate-drain voltage
    write_nodes(tmp_path / "nodes.dat", oxide_columns(b_peak, g_dip))
    assert headroom.oxide(str(tmp_path), SMALL) == (pytest.approx(worst), where)


# PROPOSAL

def subckt_body(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.startswith(".ends"))
    return [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


def test_proposal_pair_and_switches_are_the_test_cells(tables, core_netlist):
    cells = testcells.resolve(testcells.load(os.path.join(ROOT, "cells", "sizes.toml")),
                              testcells.read_core(core_netlist))
    design = propose(tables)
    pair, quad = cells["diffpair"], cells["quad"]
    assert (design.pair_w_um, design.pair_l_um, design.pair_fingers) == (pair["w_um"], pair["l_um"],
                                                                          pair["fingers"])
    copies = design.switch_w_um / quad["w_um"]
    assert copies == int(copies) and copies >= 1
    assert design.switch_fingers == int(copies) * quad["fingers"]
    assert design.switch_l_um == quad["l_um"]


def check_netlist(text):
    body = subckt_body(text)
    assert "m=" not in text.lower()
    names = [line.split()[0] for line in body]
    assert len(names) == len(set(names))
    for line in body:
        assert line[0] == "x", f"not a subcircuit instance: {line}"
        assert line[0].lower() not in "viegbrcfhlk"
        words = line.split()
        models = [w for w in words[1:] if w in KIT_MODELS]
        assert len(models) == 1, line
        nodes = words[1:words.index(models[0])]
        assert len(nodes) == KIT_MODELS[models[0]], line
        assert all("=" in w for w in words[words.index(models[0]) + 1:]), line
    return names


def test_proposal_netlist(tables):
    design = propose(tables)
    names = check_netlist(netlist(design))
    assert sum(n.startswith("xm_gm_") for n in names) == 2
    assert sum(n.startswith("xm_sw_") for n in names) == 8
    assert sum(n.startswith("xr_load_") for n in names) == 4
    assert sum(n.startswith("xc_if_") for n in names) == 4


@pytest.mark.parametrize("changes", [
    dict(bleed_units=3),
    dict(lo_coupling="ac", lo_bias=0.6),
    dict(topology="tail", tail_units=5, lo_coupling="ac", lo_bias=0.6, bleed_units=2),
], ids=["bleeding", "ac lo", "tail"])
def test_variant_netlists(tables, changes):
    design = replace(propose(tables), **changes)
    names = check_netlist(netlist(design))
    units = changes.get("bleed_units", 0)
    assert sum(n.startswith("xm_bleed_a") for n in names) == units
    assert sum(n.startswith("xm_bleed_b") for n in names) == units
    assert sum(n.startswith("xm_tail") for n in names) == changes.get("tail_units", 0)


def test_predicted_against_simulated_gain(proposal, tmp_path):
    design, op = proposal
    results = runs.run_design(design, str(tmp_path), corners=("tt",), twotone=False, jobs=1)
    fig = results[("tt", size.VDD)]
    predicted = predicted_db(design, op)
    assert fig["gain_i_db"] > 0, fig
    assert abs(fig["gain_i_db"] - fig["gain_q_db"]) < 0.1
    assert fig["irr_db"] > 30
    assert fig["gain_i_db"] == pytest.approx(predicted, abs=2.0), (fig["gain_i_db"], predicted)

    # the chain and the largest device voltage against the drive, read from the same run
    chain = fig["chain"]
    crossing = (design.drive.lo_cm + design.drive.lo_amplitude / math.sqrt(2)) * size.VDD
    assert chain["gate_x"] == pytest.approx(crossing, abs=0.005)
    assert fig["oxide_v"] >= (design.drive.lo_cm + design.drive.lo_amplitude) * size.VDD - 0.005
    # the LO peak recurs in every period, so the settled window holds it too
    assert fig["oxide_v"] >= fig["oxide_settled_v"] >= (design.drive.lo_cm + design.drive.lo_amplitude) * size.VDD - 0.005


# SWEEP FILE

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "necmix.sizing.size", *args], cwd=ROOT, env=kit_env(),
                          capture_output=True, text=True, timeout=300)


def test_cli_propose(swept, tmp_path):
    shutil.copy(swept, tmp_path / "curves.csv")
    proc = run_cli("propose", "--out", str(tmp_path))
    assert proc.returncode == 0, proc.stderr
    assert ".subckt qmixer" in proc.stdout and ".ends qmixer" in proc.stdout


def test_cli_without_sweep(tmp_path):
    proc = run_cli("propose", "--out", str(tmp_path))
    assert proc.returncode != 0
    assert "curves.csv" in proc.stderr


def test_cli_garbled_sweep(swept, tmp_path):
    lines = swept.read_text().splitlines()
    lines[1000] = lines[1000].replace(",", ";", 1)
    (tmp_path / "curves.csv").write_text("\n".join(lines) + "\n")
    proc = run_cli("propose", "--out", str(tmp_path))
    assert proc.returncode != 0
    assert "curves.csv line" in proc.stderr


# LAYOUT LOSS NETLISTS

def fake_cells(folder, pair=("64u", "0.13u", 32), quad=("8u", "0.13u", 4)):
    folder.mkdir(exist_ok=True)
    w, l, ng = pair
    (folder / "diffpair.spice").write_text(
        ".subckt diffpair d_p d_n g_p g_n vss\n"
        f"XM_A d_p g_p vss vss sg13_lv_nmos w={w} l={l} ng={ng} m=1\n"
        f"XM_B d_n g_n vss vss sg13_lv_nmos w={w} l={l} ng={ng} m=1\n"
        ".ends\n")
    w, l, ng = quad
    (folder / "quad.spice").write_text(
        ".subckt quad a b lo_p lo_n out_p out_n vss\n"
        f"XM1 out_p lo_p a vss sg13_lv_nmos w={w} l={l} ng={ng} m=1\n"
        f"XM2 out_n lo_n a vss sg13_lv_nmos w={w} l={l} ng={ng} m=1\n"
        f"XM3 out_n lo_p b vss sg13_lv_nmos w={w} l={l} ng={ng} m=1\n"
        f"XM4 out_p lo_n b vss sg13_lv_nmos w={w} l={l} ng={ng} m=1\n"
        ".ends\n")
    return str(folder)


LOSS_DESIGN = replace(SMALL, pair_w_um=64.0, pair_fingers=32, switch_w_um=24.0, switch_fingers=12)


@pytest.mark.parametrize("source", ["schematic", "rc"])
def test_loss_core(tmp_path, source):
    cells = fake_cells(tmp_path / "cells")
    extracted = fake_cells(tmp_path / "extracted")
    (tmp_path / "extracted" / "quad.spice").write_text(
        (tmp_path / "extracted" / "quad.spice").read_text().replace(".subckt quad", "* rc\n.subckt quad"))
    text = loss.loss_core(LOSS_DESIGN, source, cells_dir=cells, extracted_dir=extracted)
    names = [line.split()[0] for line in text.splitlines() if line.strip()]
    assert sum(n.startswith("xquad_i") for n in names) == 3
    assert sum(n.startswith("xquad_q") for n in names) == 3
    assert names.count("xpair") == 1
    assert not any(n.startswith(("xm_gm_", "xm_sw_")) for n in names)
    assert ("* rc" in text) is (source == "rc")
    assert "xpair a b g_rf_p g_rf_n vss diffpair" in text
    assert "xquad_i1 a b lo_i_p lo_i_n if_i_p if_i_n vss quad" in text
    assert "xquad_q3 a b lo_q_p lo_q_n if_q_p if_q_n vss quad" in text


@pytest.mark.parametrize("pair, quad, changes, cell", [
    (("32u", "0.13u", 16), ("8u", "0.13u", 4), {}, "diffpair"),
    (("64u", "0.15u", 32), ("8u", "0.13u", 4), {}, "diffpair"),
    (("64u", "0.13u", 16), ("8u", "0.13u", 4), {}, "diffpair"),
    (("64u", "0.13u", 32), ("8u", "0.13u", 4), dict(switch_w_um=20.0, switch_fingers=10), "quad"),
    (("64u", "0.13u", 32), ("8u", "0.13u", 4), dict(switch_w_um=20.0, switch_fingers=8), "quad"),
    (("64u", "0.13u", 32), ("8u", "0.13u", 4), dict(switch_fingers=6), "quad"),
    (("64u", "0.13u", 32), ("8u", "0.15u", 4), {}, "quad"),
], ids=["pair width", "pair length", "pair fingers", "half a quad", "half a quad, whole fingers",
       "switch fingers", "switch length"])
def test_loss_core_refuses_other_cells(tmp_path, pair, quad, changes, cell):
    cells = fake_cells(tmp_path / "cells", pair, quad)
    with pytest.raises(SizingError, match=f"the {cell} test cell"):
        loss.loss_core(replace(LOSS_DESIGN, **changes), "schematic", cells_dir=cells,
                       extracted_dir=cells)


def test_loss_core_refuses_a_tail_design(tmp_path):
    cells = fake_cells(tmp_path / "cells")
    with pytest.raises(SizingError, match="sources on vss"):
        loss.loss_core(replace(LOSS_DESIGN, topology="tail", tail_units=4), "schematic", cells_dir=cells,
                       extracted_dir=cells)


@pytest.mark.parametrize("missing", ["diffpair", "quad"])
def test_loss_core_without_a_cell(tmp_path, missing):
    cells = fake_cells(tmp_path / "cells")
    os.remove(os.path.join(cells, f"{missing}.spice"))
    with pytest.raises(SizingError, match=f"{missing}.spice"):
        loss.loss_core(LOSS_DESIGN, "schematic", cells_dir=cells, extracted_dir=cells)


def test_loss_core_without_extraction(tmp_path):
    cells = fake_cells(tmp_path / "cells")
    with pytest.raises(SizingError, match="no .*diffpair.spice"):
        loss.loss_core(LOSS_DESIGN, "rc", cells_dir=cells, extracted_dir=str(tmp_path / "none"))
    with pytest.raises(SizingError, match="unknown netlist source"):
        loss.loss_core(LOSS_DESIGN, "c", cells_dir=cells, extracted_dir=cells)


@pytest.mark.parametrize("w_um, l_um", [(240.0, 0.13), (64.0, 0.2)])
def test_loss_core_takes_a_matching_pair(tmp_path, w_um, l_um):
    cells = fake_cells(tmp_path / "cells", (f"{w_um:g}u", f"{l_um:g}u", int(w_um / 2)))
    design = replace(LOSS_DESIGN, pair_w_um=w_um, pair_l_um=l_um, pair_fingers=int(w_um / 2))
    loss.loss_core(design, "schematic", cells_dir=cells, extracted_dir=cells)


def test_passive_sizes_on_the_grid():
    design = Design(name="grid", drive=Drive(0.6, 0.375, 0.5, 77.5), r_load_ohm=851.0, c_if_pf=1.37,
                    c_rf_pf=0.9, bleed_units=2)
    for name, inst in read_netlist(netlist(design))["qmixer"]["instances"].items():
        if inst["model"] in ("rppd", "cap_cmim"):
            for key in ("w", "l"):
                steps = inst["params"][key] * 1e6 / passives.GRID_UM
                assert abs(steps - round(steps)) < 1e-6, (name, key, inst["params"][key])
