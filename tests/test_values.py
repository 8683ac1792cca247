import math
import os
import tomllib

import pytest

from conftest import ROOT, ngspice
from conftest import figures as printed
from necmix import passives, testcells
from necmix.measure import values
from necmix.measure.values import ValuesError

SIZES = os.path.join(ROOT, "cells", "sizes.toml")


def limit(row):
    with open(os.path.join(ROOT, "signoff", "primitives.limits.toml"), "rb") as fh:
        return next(r["max"] for r in tomllib.load(fh)["spec"] if r["name"] == row)


def write(path, lines):
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in lines.items()))
    return str(path)


@pytest.fixture(scope="module")
def asked(core_netlist):
    core = testcells.read_core(core_netlist)
    table = testcells.load(SIZES)
    return {bench: values.asked_values(bench, table, core) for bench in values.BENCHES}


# READING
@pytest.mark.parametrize("text, words", [
    ("r_rload_a = 850.1\nr_rload_a = 850.2\n", "twice"),
    ("r_rload_a = 850.1\nr_rload_b 850.2\n", "line 2"),
    ("r_rload_a = 8.5e+02\nr_rload_b = nan\n", "line 2"),
    ("r_rload_a = 850.1\nError: no such vector r_rload_b\n", "line 2"),
    ("\n\n", "holds no value"),
])
def test_a_garbled_values_file_is_refused(tmp_path, text, words):
    path = tmp_path / "rload.txt"
    path.write_text(text)
    with pytest.raises(ValuesError, match=words):
        values.read_values(str(path))


def test_a_missing_values_file_is_refused(tmp_path):
    with pytest.raises(ValuesError, match="cannot read"):
        values.read_values(str(tmp_path / "none.txt"))


# ERRORS AND THE WORST
def test_errors_against_the_values_asked_for():
    errors = values.errors_pct({"r_x_a": 1010.0, "r_x_b": 980.0}, {"r_x_a": 1000.0, "r_x_b": 1000.0})
    assert errors == {"r_x_a": pytest.approx(1.0), "r_x_b": pytest.approx(-2.0)}
    # capacitors arrive in farads and are asked for in fF
    assert values.errors_pct({"c_x_a": 1.03e-12}, {"c_x_a": 1000.0}, 1e15) == {"c_x_a": pytest.approx(3.0)}


@pytest.mark.parametrize("measured, words", [
    ({"r_x_a": 1000.0}, "no value for"),
    ({"r_x_a": 1000.0, "r_x_b": 1000.0, "r_y_a": 5.0}, "no test cell asks for"),
    ({"r_x_a": 1000.0, "r_x_b": -1000.0}, "must be positive"),
    ({"r_x_a": 1000.0, "r_x_b": 0.0}, "must be positive"),
])
def test_a_missing_extra_or_senseless_value_is_refused(measured, words):
    with pytest.raises(ValuesError, match=words):
        values.errors_pct(measured, {"r_x_a": 1000.0, "r_x_b": 1000.0})


@pytest.mark.parametrize("errors", [
    {"r_x_a": 1.2, "r_x_b": -2.5},
    {"r_x_b": -2.5, "r_x_a": 1.2},
    {"r_x_a": -1.2, "r_x_b": 2.5},
    {"r_x_b": 2.5, "r_x_a": -1.2},
])
def test_the_worst_is_the_larger_magnitude_in_either_order(errors):
    name, error = values.worst(errors)
    assert name == "r_x_b" and abs(error) == pytest.approx(2.5)


def test_no_error_has_no_worst():
    with pytest.raises(ValuesError):
        values.worst({})


# THE FIGURE AT EACH LIMIT
@pytest.mark.parametrize("bench, row", [("rload", "rload_value_error"), ("cap", "cap_value_error")])
@pytest.mark.parametrize("side", [-1, 1])
def test_a_value_just_past_the_limit_fails_and_just_inside_passes(tmp_path, core_netlist, asked, bench, row, side):
    scale = values.BENCHES[bench][3]
    bound = limit(row)
    for step, passes in ((-0.01, True), (0.01, False)):
        error = side * (bound + step)
        name = sorted(asked[bench])[-1]          # one value off, the others as asked
        lines = {n: a * (1 + (error / 100 if n == name else 0)) / scale for n, a in asked[bench].items()}
        lines.update({f"{n}_unit": a / scale for n, a in asked[bench].items()})
        out = values.figures(bench, write(tmp_path / f"{bench}.txt", lines), SIZES, core_netlist)
        assert out["value_error_abs_pct"] == pytest.approx(abs(error), abs=1e-6)
        assert (out["value_error_abs_pct"] <= bound) == passes


def test_main_fails_without_a_file_or_a_run_folder(tmp_path, monkeypatch, capsys, core_netlist):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert values.main(["rload", "--core", core_netlist]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert values.main(["rload", "--core", core_netlist]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert values.main(["cap", "--core", str(tmp_path / "none.spice")]) == 1


def test_a_core_without_a_named_instance_fails(tmp_path, core_netlist):
    text = open(core_netlist).read().replace("Xr_load_i_n ", "Xr_other ")
    core = tmp_path / "qmixer.spice"
    core.write_text(text)
    with pytest.raises(ValueError, match="no instance r_load_i_n"):
        values.asked_values("rload", testcells.load(SIZES), testcells.read_core(str(core)))


# HAND CALCULATION AND A PLANTED ERROR
def bench_run(tmp_path, bench, core_netlist, change=None, res="res_typ", cap="cap_typ"):
    """The bench deck in plain ngspice on the test cells' LVS schematics and their unit copies, then
    its post script."""
    cells, units = tmp_path / "cells", tmp_path / "passive_units.spice"
    assert testcells.main(["--sizes", SIZES, "--out", str(cells), "--core", core_netlist, "--units", str(units)]) == 0
    schematics = "".join((cells / f"{c}.spice").read_text() for c, s in testcells.load(SIZES).items()
                         if s["primitive"] in testcells.PASSIVES)
    if change:
        schematics = schematics.replace(*change)
    include = ".include $ROOT/build/benches/passive_units.spice"
    deck = open(os.path.join(ROOT, "benches", f"{bench}.spice")).read().splitlines()
    assert include in deck
    deck = [units.read_text() if line == include else line for line in deck]
    header = [f"* {bench} on the schematics", f".lib cornerRES.lib {res}", f".lib cornerCAP.lib {cap}",
              ".param vdd=1.2", schematics]
    code, out = ngspice("\n".join(header + deck[1:]) + "\n", tmp_path, name=f"{bench}.spice")
    assert code == 0, out[-2000:]
    return values.figures(bench, str(tmp_path / bench / f"{bench}.txt"), SIZES, core_netlist)


def test_rload_against_sheet_resistance_squares_and_heads(tmp_path, core_netlist):
    out = bench_run(tmp_path, "rload", core_netlist)
    # 260 ohm a square over the width and its 6 nm and 6 nm offsets, and 35 ohm um a head
    for name, (w_um, l_um) in (("r_rload_a", (2.0, 6.5)), ("r_rload_bias_b", (0.5, 19.415))):
        hand = 260.0 * l_um / (w_um + 0.012) + 2 * 35.0 / w_um
        assert out[f"{name}_ohm"] == pytest.approx(hand, rel=1e-3)
    assert out["value_error_abs_pct"] < 0.01


def test_cap_against_area_perimeter_and_specific_capacitance(tmp_path, core_netlist):
    out = bench_run(tmp_path, "cap", core_netlist)
    # two square units each: 1.5 fF/um2 of area and 40 aF/um of edge
    for name, side in (("c_capmim_d", 20.925), ("c_capmim_rf_a", 31.57)):
        hand = 2 * (1.5 * side * side + 0.04 * 4 * side)
        assert out[f"{name}_ff"] == pytest.approx(hand, rel=1e-3)
    assert out["value_error_abs_pct"] < 0.05


def test_a_doubled_resistor_and_a_halved_capacitor_are_caught(tmp_path, core_netlist):
    doubled = passives.rppd_drawn_um(2 * passives.rppd_ohm(19.415, 0.5), 0.5)
    out = bench_run(tmp_path / "r", "rload", core_netlist,
                    ("XR_B ibias g_rf_n vss rppd w=0.5u l=19.415u", f"XR_B ibias g_rf_n vss rppd w=0.5u l={doubled}u"))
    assert out["r_rload_bias_b_error_pct"] == pytest.approx(100.0, abs=0.5)
    assert out["r_rload_bias_b_model_error_pct"] == pytest.approx(100.0, abs=0.5)
    assert out["value_error_abs_pct"] == pytest.approx(100.0, abs=0.5)
    out = bench_run(tmp_path / "c", "cap", core_netlist, ("XC_C2 if_q_p vdd", "XC_C2 if_q_p_cut vdd"))
    assert out["c_capmim_c_error_pct"] == pytest.approx(-50.0, abs=0.5)
    assert math.isclose(out["value_error_abs_pct"], -out["c_capmim_c_error_pct"])


# AGAINST THE UNIT COPIES
def unit_lines(asked, bench, units_off_pct=-10.0, off=None):
    """Deck values with every unit copy units_off_pct from the value asked for and every cell on its
    unit, except the cells in off {name: error against its unit, percent}."""
    scale = values.BENCHES[bench][3]
    off = off or {}
    lines = {}
    for name, want in asked.items():
        unit = want * (1 + units_off_pct / 100)
        lines[name] = unit * (1 + off.get(name, 0.0) / 100) / scale
        lines[f"{name}_unit"] = unit / scale
    return lines


@pytest.mark.parametrize("bench, row", [("rload", "rload_value_error"), ("cap", "cap_value_error")])
@pytest.mark.parametrize("side", [-1, 1])
def test_a_model_error_just_past_the_limit_fails_and_just_inside_passes(tmp_path, core_netlist, asked, bench, row,
                                                                        side):
    bound = limit(row)
    name = sorted(asked[bench])[0]
    for step, passes in ((-0.01, True), (0.01, False)):
        error = side * (bound + step)
        path = write(tmp_path / f"{bench}.txt", unit_lines(asked[bench], bench, off={name: error}))
        out = values.figures(bench, path, SIZES, core_netlist, "model")
        assert out[f"{name}_model_error_pct"] == pytest.approx(error, abs=1e-6)
        assert out["model_error_abs_pct"] == pytest.approx(abs(error), abs=1e-6)
        assert out["value_error_abs_pct"] == out["model_error_abs_pct"]
        assert (out["value_error_abs_pct"] <= bound) == passes


@pytest.mark.parametrize("errors", [(1.2, -2.5), (-2.5, 1.2), (-1.2, 2.5), (2.5, -1.2)])
@pytest.mark.parametrize("backwards", [False, True])
def test_the_worse_model_error_is_picked_in_either_order(tmp_path, core_netlist, asked, errors, backwards):
    first, last = sorted(asked["rload"])[0], sorted(asked["rload"])[-1]
    lines = unit_lines(asked["rload"], "rload", off={first: errors[0], last: errors[1]})
    if backwards:
        lines = dict(reversed(list(lines.items())))
    out = values.figures("rload", write(tmp_path / "rload.txt", lines), SIZES, core_netlist)
    worse = first if abs(errors[0]) > abs(errors[1]) else last
    assert abs(out[f"{worse}_model_error_pct"]) == pytest.approx(2.5, abs=1e-6)
    assert out["model_error_abs_pct"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("dropped, added, words", [
    (["r_rload_bias_b_unit"], {}, "no unit copy's value for \\['r_rload_bias_b_unit'\\]"),
    (["r_rload_a_unit", "r_rload_b_unit", "r_rload_bias_a_unit", "r_rload_bias_b_unit"], {}, "no unit copy's value"),
    ([], {"r_rload_c_unit": 850.0}, "no test cell asks for: \\['r_rload_c_unit'\\]"),
    ([], {"r_rload_a_unit": -850.0}, "r_rload_a_unit is -850: a value must be positive"),
    ([], {"r_rload_a_unit": 0.0}, "must be positive"),
])
def test_a_missing_extra_or_senseless_unit_value_is_refused(tmp_path, capsys, core_netlist, asked, dropped, added,
                                                            words):
    lines = unit_lines(asked["rload"], "rload")
    for name in dropped:
        del lines[name]
    lines.update(added)
    path = write(tmp_path / "rload.txt", lines)
    for against in values.AGAINST:
        with pytest.raises(ValuesError, match=words):
            values.figures("rload", path, SIZES, core_netlist, against)
        assert values.main(["rload", path, "--sizes", SIZES, "--core", core_netlist, "--against", against]) == 1
        err = capsys.readouterr()
        assert "values:" in err.err and not err.out


def test_a_garbled_unit_line_is_refused(tmp_path, core_netlist, asked):
    path = tmp_path / "rload.txt"
    write(path, unit_lines(asked["rload"], "rload"))
    path.write_text(path.read_text() + "r_rload_z_unit = nan\n")
    with pytest.raises(ValuesError, match="line 9"):
        values.figures("rload", str(path), SIZES, core_netlist)


@pytest.mark.parametrize("against, figure", [(None, 10.0), ("asked", 10.0), ("model", 0.0)])
def test_against_picks_the_reference_of_the_row_figure(tmp_path, capsys, core_netlist, asked, against, figure):
    # the units 10 % low, as the kit gives at res_bcs, and every cell on its unit
    path = write(tmp_path / "rload.txt", unit_lines(asked["rload"], "rload"))
    argv = ["rload", path, "--sizes", SIZES, "--core", core_netlist] + (["--against", against] if against else [])
    assert values.main(argv) == 0
    out = printed(capsys.readouterr().out)
    assert out["value_error_abs_pct"] == pytest.approx(figure, abs=1e-4)
    assert out["model_error_abs_pct"] == pytest.approx(0.0, abs=1e-4)
    for name, want in asked["rload"].items():
        assert out[f"{name}_unit_ohm"] == pytest.approx(0.9 * want, rel=1e-5)
        assert out[f"{name}_error_pct"] == pytest.approx(-10.0, abs=1e-4)
        assert out[f"{name}_model_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_an_unknown_reference_is_refused(tmp_path, core_netlist, asked):
    path = write(tmp_path / "rload.txt", unit_lines(asked["rload"], "rload"))
    with pytest.raises(SystemExit):
        values.main(["rload", path, "--against", "kit"])
    with pytest.raises(ValuesError, match="against"):
        values.figures("rload", path, SIZES, core_netlist, "kit")


def test_at_res_bcs_the_unit_moves_with_the_model_and_a_schematic_copy_reads_no_error(tmp_path, core_netlist):
    out = bench_run(tmp_path, "rload", core_netlist, res="res_bcs")
    # 234 ohm a square at res_bcs; the heads' 35 ohm um do not move
    for name, (w_um, l_um) in (("r_rload_a", (2.0, 6.5)), ("r_rload_bias_b", (0.5, 19.415))):
        hand = 234.0 * l_um / (w_um + 0.012) + 2 * 35.0 / w_um
        assert out[f"{name}_unit_ohm"] == pytest.approx(hand, rel=1e-3)
        assert out[f"{name}_error_pct"] < -5.0
        assert out[f"{name}_model_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert out["value_error_abs_pct"] > 5.0
    assert out["model_error_abs_pct"] < 1e-3
    model = values.figures("rload", str(tmp_path / "rload" / "rload.txt"), SIZES, core_netlist, "model")
    assert model["value_error_abs_pct"] == out["model_error_abs_pct"]
