import copy
import os
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, kit_env
from necmix import crossings
from necmix.crossings import CrossingsError
from necmix.sizing.conditions import CROSSINGS

CONFIG = os.path.join(ROOT, "signoff", "crossings.toml")
NAMES = [c.name for c in CROSSINGS]


@pytest.fixture(scope="module")
def config():
    with open(CONFIG, "rb") as fh:
        return tomllib.load(fh)


# CONFIGURATION

def test_the_configuration_names_exactly_the_six_crossings(config):
    assert crossings.check_corners(config) == NAMES
    rows = {(c.name, c.process, c.temp, c.vdd, c.res, c.cap) for c in CROSSINGS}
    assert rows == {("ss_cold", "ss", -40, 1.08, "typ", "typ"), ("ss_hot", "ss", 125, 1.08, "typ", "typ"),
                    ("ff_hot", "ff", 125, 1.08, "typ", "typ"), ("ff_cold", "ff", -40, 1.32, "typ", "typ"),
                    ("ss_bcs", "ss", 27, 1.2, "bcs", "bcs"), ("ff_wcs", "ff", 27, 1.2, "wcs", "wcs")}


def test_signoff_reads_the_configuration():
    proc = subprocess.run(["signoff", "validate", CONFIG], cwd=ROOT, env=kit_env(), capture_output=True, text=True,
                          timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr


def changed(config, crossing, **values):
    out = copy.deepcopy(config)
    corner = next(c for c in out["corner"] if c["name"] == crossing)
    for key, value in values.items():
        if value is None:
            corner.pop(key, None)
        else:
            corner[key] = value
    return out


@pytest.mark.parametrize("change, words", [
    (lambda c: {**c, "corner": [x for x in c["corner"] if x["name"] != "ff_hot"]}, "lacks the crossing ff_hot"),
    (lambda c: {**c, "corner": c["corner"] + [{"name": "tt_hot", "process": "tt", "temp": 125, "vdd": 1.08}]},
     "has tt_hot, which is not a crossing"),
    (lambda c: changed(c, "ss_cold", name="ss_clod"), "lacks the crossing ss_cold and has ss_clod"),
    (lambda c: {**c, "corner": c["corner"] + [c["corner"][0]]}, "twice"),
    (lambda c: changed(c, "ss_hot", temp=120), "ss_hot has temp 120, not 125"),
    (lambda c: changed(c, "ff_cold", vdd=1.2), "ff_cold has vdd 1.2, not 1.32"),
    (lambda c: changed(c, "ff_hot", process="tt"), "ff_hot has process 'tt', not 'ff'"),
    (lambda c: changed(c, "ss_bcs", res=None), "ss_bcs has res 'typ', not 'bcs'"),
    (lambda c: changed(c, "ff_wcs", cap="bcs"), "ff_wcs has cap 'bcs', not 'wcs'"),
    (lambda c: changed(c, "ss_hot", cap="wcs"), "ss_hot has cap 'wcs', not 'typ'"),
    (lambda c: changed(c, "ss_hot", temp="125"), "ss_hot has temp '125'"),
], ids=["missing", "extra", "misspelt", "twice", "temperature", "supply", "process", "passive missing",
        "passive swapped", "passive added", "temperature as text"])
def test_a_wrong_crossing_is_refused_by_name(config, change, words):
    with pytest.raises(CrossingsError, match=words):
        crossings.check_corners(change(config))


def test_the_rows_are_the_locked_ones(config):
    rows = crossings.rows(config, ROOT)
    names = {r["name"] for rs in rows.values() for r in rs}
    assert {"conversion_gain_i", "conversion_gain_q", "image_rejection_corners", "core_current",
            "diffpair_offset", "rload_value_error", "cap_value_error"} <= names
    # a row with samples is run by the sign-off alone
    assert "image_rejection" not in names
    assert [r["min"] for r in rows["conv.gain_i_db"]] == [8]


# SIGNOFF'S OUTPUT

GOOD = """conv ss_hot: gain_i_db=8.0746, gain_q_db=8.0745, largest_device_v=1.053
conv ff_wcs: gain_i_db=10.95, gain_q_db=10.95, largest_device_v=1.17
row conversion_gain_i, met on the schematic: 8.07456 dB (at least 8) at ss_hot; 2 values from 8.0746 to 10.95
Not a sign-off. Schematic of qmixer; runs in build/crossings/qmixer/spec
"""


def test_figure_lines_are_read():
    found = crossings.parse(GOOD, ["conv"], ["ss_hot", "ff_wcs"])
    assert found[("conv", "ss_hot")] == {"gain_i_db": 8.0746, "gain_q_db": 8.0745, "largest_device_v": 1.053}
    assert found[("conv", "ff_wcs")]["gain_i_db"] == 10.95


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("conv ff_wcs", "conv tt"), "line 2"),
    (GOOD.replace("gain_q_db=10.95", "gain_q_db=nan"), "line 2"),
    (GOOD.replace("gain_q_db=10.95", "gain_q_db 10.95"), "line 2"),
    (GOOD + "Traceback (most recent call last):\n", "line 5"),
    (GOOD + "conv ss_hot: gain_i_db=8.1\n", "printed twice"),
    ("\n".join(GOOD.splitlines()[1:]), "no figures for conv at ss_hot"),
    ("", "no figures"),
], ids=["other corner", "nan", "no equals sign", "unknown line", "twice", "missing corner", "empty"])
def test_garbled_or_missing_output_is_refused(text, words):
    with pytest.raises(CrossingsError, match=words):
        crossings.parse(text, ["conv"], ["ss_hot", "ff_wcs"])


def test_the_passives_run_each_supply_crossing_s_process_and_temperature():
    found = {name: (benches, corners, at, schematic, names)
             for name, benches, corners, at, schematic, names in crossings.runs()}
    assert found["qmixer"][:4] == (("conv",), NAMES, None, True)
    assert found["cells"][:4] == (("dp",), NAMES, None, False)
    benches, corners, at, schematic, names = found["passives_at_temperature"]
    assert (benches, corners, at) == (("rload", "cap"), ["ff", "ss"], "temp=-40,125")
    assert names == {"ss temp=-40.0": "ss_cold", "ss temp=125.0": "ss_hot", "ff temp=125.0": "ff_hot",
                     "ff temp=-40.0": "ff_cold"}
    assert found["passives"][1] == ["ss_bcs", "ff_wcs"]
    covered = set(found["passives"][4].values()) | set(names.values())
    assert covered == set(NAMES)


def test_a_line_of_a_corner_at_a_temperature_is_read_under_its_crossing():
    text = "rload ss temp=125.0: value_error_abs_pct=0\nrload ss temp=-40.0: value_error_abs_pct=0.5\n"
    found = crossings.parse(text, ["rload"], {"ss temp=125.0": "ss_hot", "ss temp=-40.0": "ss_cold"})
    assert found == {("rload", "ss_hot"): {"value_error_abs_pct": 0.0},
                     ("rload", "ss_cold"): {"value_error_abs_pct": 0.5}}
    with pytest.raises(CrossingsError, match="line 1"):
        crossings.parse("rload ss temp=27.0: value_error_abs_pct=0\n", ["rload"], {"ss temp=125.0": "ss_hot"})


def run_folder(tmp_path, post=None, log=None):
    folder = tmp_path / "spec" / "dp" / "ss_temp_125.0"
    folder.mkdir(parents=True)
    if post is not None:
        (folder / "post.log").write_text(post)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_a_run_s_figures_come_from_its_post_script_or_its_log(tmp_path):
    assert crossings.run_figures(run_folder(tmp_path / "a", post="gain_i_db = 8.07\nirr_db = 103.7\n")) == {
        "gain_i_db": 8.07, "irr_db": 103.7}
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\noffset_v            =  1.37e-06\n" \
          "No. of Data Rows : 501\noffset_abs_uv = 1.37\n"
    assert crossings.run_figures(run_folder(tmp_path / "b", log=log)) == {"offset_v": 1.37e-06, "offset_abs_uv": 1.37}


@pytest.mark.parametrize("post, log, words", [
    ("gain_i_db = 8.07\nTraceback (most recent call last):\n", None, "line 2"),
    ("gain_i_db = 8.07\ngain_i_db = 8.08\n", None, "twice"),
    ("gain_i_db = nan\n", None, "line 1"),
    (None, "Note: Simulation executed from .control section\n", "holds no figure"),
    (None, None, "cannot read"),
], ids=["garbled post", "twice", "nan", "log without figures", "no files"])
def test_a_run_folder_without_its_figures_is_refused(tmp_path, post, log, words):
    with pytest.raises(CrossingsError, match=words):
        crossings.run_figures(run_folder(tmp_path, post, log))


def test_a_folder_that_disagrees_with_signoff_s_line_is_refused(tmp_path):
    run_folder(tmp_path, post="offset_abs_uv = 1.3705\n")
    names = {"ss temp=125.0": "ss_hot"}
    assert crossings.collect({("dp", "ss_hot"): {"offset_abs_uv": 1.3705}}, str(tmp_path), names) == {
        ("dp", "ss_hot"): {"offset_abs_uv": 1.3705}}
    with pytest.raises(CrossingsError, match="signoff printed offset_abs_uv=1.37"):
        crossings.collect({("dp", "ss_hot"): {"offset_abs_uv": 1.37}}, str(tmp_path), names)
    with pytest.raises(CrossingsError, match="holds None"):
        crossings.collect({("dp", "ss_hot"): {"dc_gain": 4.2}}, str(tmp_path), names)


def loss_file(path, values, head="# generated\ncrossing,loss_db\n"):
    path.write_text(head + "".join(f"{name},{value}\n" for name, value in values.items()))
    return str(path)


def test_the_predicted_loss_is_read(tmp_path):
    values = {name: 0.6 + k / 100 for k, name in enumerate(NAMES)}
    assert crossings.read_loss(loss_file(tmp_path / "loss.csv", values)) == pytest.approx(values)


@pytest.mark.parametrize("values, words", [
    ({name: 0.6 for name in NAMES[:-1]}, "no predicted loss for ff_wcs"),
    ({**{name: 0.6 for name in NAMES}, "ss_hot": "n/a"}, "cannot read the loss of 'ss_hot'"),
    ({**{name: 0.6 for name in NAMES}, "ss_hot": "nan"}, "not a number"),
], ids=["missing", "garbled", "nan"])
def test_a_garbled_or_short_loss_file_is_refused(tmp_path, values, words):
    with pytest.raises(CrossingsError, match=words):
        crossings.read_loss(loss_file(tmp_path / "loss.csv", values))


def test_a_missing_loss_file_is_refused(tmp_path):
    with pytest.raises(CrossingsError, match="make sizing"):
        crossings.read_loss(str(tmp_path / "none.csv"))


# TABLE

ROWS = {"conv.gain_i_db": [{"name": "conversion_gain_i", "figure": "conv.gain_i_db", "min": 8, "cell": "qmixer"}],
        "conv.core_current_ma": [{"name": "core_current", "figure": "conv.core_current_ma", "max": 3,
                                  "cell": "qmixer"}],
        "dp.offset_abs_uv": [{"name": "diffpair_offset", "figure": "dp.offset_abs_uv", "max": 50,
                              "cell": "diffpair"}]}
LOSS = {name: 0.7 for name in NAMES}


@pytest.mark.parametrize("value, row, schematic", [
    (7.999, "MISS", "MISS"), (8.0, "met", "MISS"), (8.699, "met", "MISS"), (8.7, "met", "met")])
def test_the_gain_against_its_row_and_the_schematic_target(value, row, schematic):
    lines = crossings.table({("conv", "ss_hot"): {"gain_i_db": value}}, ROWS, LOSS, {"qmixer"})
    assert [(l[4], l[6]) for l in lines] == [("conversion_gain_i", row),
                                           ("conversion_gain_i on the schematic", schematic)]


@pytest.mark.parametrize("value, verdict", [(3.0, "met"), (3.001, "MISS")])
def test_a_maximum_row_just_past_its_limit(value, verdict):
    lines = crossings.table({("conv", "ff_wcs"): {"core_current_ma": value}}, ROWS, LOSS, {"qmixer"})
    assert lines == [("ff_wcs", "qmixer", "core_current_ma", value, "core_current", "<= 3", verdict)]


def test_an_extracted_cell_gets_no_schematic_target():
    lines = crossings.table({("conv", "ss_hot"): {"gain_i_db": 8.5}}, ROWS, LOSS, set())
    assert [l[4] for l in lines] == ["conversion_gain_i"]


def test_a_diagnostic_names_its_bench_s_cell_and_no_row():
    lines = crossings.table({("dp", "ss_cold"): {"offset_abs_uv": 1.4, "dc_gain": 4.2}}, ROWS, LOSS, set())
    assert ("ss_cold", "diffpair", "dc_gain", 4.2, "", "", "") in lines
    assert ("ss_cold", "diffpair", "offset_abs_uv", 1.4, "diffpair_offset", "<= 50", "met") in lines


def test_a_miss_says_whether_the_pending_list_holds_it():
    lines = crossings.table({("dp", "ss_cold"): {"offset_abs_uv": 51.0}, ("dp", "ss_hot"): {"offset_abs_uv": 52.0}},
                            ROWS, LOSS, set())
    text = crossings.markdown(lines, {"necmix:crossings:diffpair:ss_hot"}, "a test")
    assert "| ss_cold | diffpair | offset_abs_uv | 51 | diffpair_offset | <= 50 | MISS (not in signoff/pending) |" in text
    assert "| ss_hot | diffpair | offset_abs_uv | 52 | diffpair_offset | <= 50 | MISS (listed) |" in text
    assert "(listed)" in crossings.markdown(lines, {"necmix:crossings:diffpair"}, "a test")


def test_the_command_fails_without_signoff(tmp_path):
    env = kit_env(PATH=os.path.dirname(sys.executable))
    proc = subprocess.run([sys.executable, "-m", "necmix.crossings", "--out", str(tmp_path)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0
    assert "signoff is not on the PATH" in proc.stderr
