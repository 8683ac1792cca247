import os
import re

import pytest

from conftest import ROOT, xschem
from necmix.netlist import NetlistError, number, read

PINS = ["vdd", "vss", "rf_p", "rf_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n",
        "if_i_p", "if_i_n", "if_q_p", "if_q_n", "ibias"]
KIT_SYMBOLS = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "xschem", "sg13g2_pr")
SIZING = os.path.join(ROOT, "doc", "sizing.md")
TABLE_HEAD = "| instance | nodes | model | parameters | value |"


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    _, text = xschem("qmixer.sch", tmp_path_factory.mktemp("xschem"), "qmixer.spice", top_is_subckt=True)
    return text


# COMPARISON

def proposal_table(text):
    """{instance: {'nodes', 'model', 'params'}} from the sizing report's table of every device."""
    lines = text.splitlines()
    try:
        start = lines.index(TABLE_HEAD)
    except ValueError:
        raise NetlistError("the sizing report has no table of every device") from None
    rows = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) != 5 or not re.fullmatch(r"`[A-Za-z]\w*`", cells[0]):
            raise NetlistError(f"cannot read the row '{line}'")
        params = {}
        for word in cells[3].split():
            key, sep, value = word.partition("=")
            if not sep:
                raise NetlistError(f"cannot read the parameter '{word}' in '{line}'")
            params[key.lower()] = number(value)
        rows[cells[0].strip("`").lower()] = {"nodes": cells[1].lower().split(), "model": cells[2].lower(),
                                             "params": params}
    if not rows:
        raise NetlistError("the table of every device has no rows")
    return rows


def kit_device(model):
    return bool(re.fullmatch(r"\w+", model)) and os.path.isfile(os.path.join(KIT_SYMBOLS, f"{model}.sym"))


def mismatches(proposal, netlist_text):
    """Every way the netlist's qmixer differs from the proposal: names, models, nodes, sizes, m=,
    elements that are not the kit's devices."""
    cells = read(netlist_text)
    if "qmixer" not in cells:
        raise NetlistError("the netlist has no subcircuit qmixer")
    found = {name.lower(): inst for name, inst in cells["qmixer"]["instances"].items()}
    out = [f"missing {name}" for name in sorted(set(proposal) - set(found))]
    out += [f"not in the proposal: {name}" for name in sorted(set(found) - set(proposal))]
    for name in sorted(set(proposal) & set(found)):
        want, got = proposal[name], found[name]
        if got["model"].lower() != want["model"]:
            out.append(f"{name}: model {got['model']}, proposal {want['model']}")
        if [n.lower() for n in got["nodes"]] != want["nodes"]:
            out.append(f"{name}: nodes {got['nodes']}, proposal {want['nodes']}")
        params = dict(got["params"])
        if params.pop("m", 1.0) != 1.0:
            out.append(f"{name}: m={got['params']['m']:g}")
        if set(params) != set(want["params"]):
            out.append(f"{name}: parameters {sorted(params)}, proposal {sorted(want['params'])}")
        for key in set(params) & set(want["params"]):
            if not isinstance(params[key], float) or params[key] != pytest.approx(want["params"][key], rel=1e-9):
                out.append(f"{name}: {key}={params[key]}, proposal {want['params'][key]:g}")
    for name, inst in found.items():
        if not name.startswith("x") or not kit_device(inst["model"]):
            out.append(f"{name}: {inst['model']} is not a device of the kit")
    return out


def element_letters(netlist_text):
    """First letters of the instance lines inside .subckt qmixer."""
    letters, inside = set(), False
    for line in netlist_text.splitlines():
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif inside and word and word[0] not in "*.+":
            letters.add(word[0])
    return letters


def sym_pins(text):
    return re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\w+)", text, flags=re.MULTILINE)


# THE SCHEMATIC

def test_schematic_equals_the_proposal(core):
    with open(SIZING) as fh:
        proposal = proposal_table(fh.read())
    assert mismatches(proposal, core) == []


def test_only_kit_devices_and_no_multiplier_but_one(core):
    assert element_letters(core) == {"x"}
    assert all(kit_device(inst["model"]) for inst in read(core)["qmixer"]["instances"].values())
    multipliers = re.findall(r"\bm\s*=\s*(\S+)", core, flags=re.IGNORECASE)
    assert multipliers and all(number(m) == 1.0 for m in multipliers)


def test_port_order_of_netlist_and_symbol(core):
    assert read(core)["qmixer"]["ports"] == PINS
    with open(os.path.join(ROOT, "xschem", "qmixer.sym")) as fh:
        text = fh.read()
    assert sym_pins(text) == PINS
    # a primitive symbol, so a testbench takes the core from CACE{DUT_path} and never its body
    assert re.search(r"^spice_primitive=true$", text, flags=re.MULTILINE)


# THE CHECKS ON MADE-UP CASES

ROW = "| `xm_a` | d g vss vss | sg13_lv_nmos | w=4u l=0.13u ng=2 |  |"
ROW_R = "| `xr_a` | vdd d vss | rppd | w=2u l=6.305u b=0 | 850 ohm |"
TABLE = f"{TABLE_HEAD}\n|---|---|---|---|---|\n{ROW}\n{ROW_R}\n\n## next\n"
GOOD = """.subckt qmixer d g vdd vss
Xm_a d g vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
Xr_a vdd d vss rppd w=2u l=6.305u m=1 b=0
.ends
"""


def test_the_comparison_passes_an_equal_netlist():
    assert mismatches(proposal_table(TABLE), GOOD) == []


@pytest.mark.parametrize("change, words", [
    (("w=4u", "w=4.001u"), "w=4.001e-06"),
    (("l=6.305u", "l=6.3u"), "l=6.3e-06"),
    (("ng=2", "ng=3"), "ng=3"),
    (("b=0", "b=1"), "b=1"),
    ((" b=0", ""), "parameters"),
    (("d g vss vss", "vss g d vss"), "nodes"),
    (("sg13_lv_nmos", "sg13_lv_pmos"), "model"),
    (("ng=2 m=1", "ng=2 m=2"), "m=2"),
    (("Xm_a", "Xm_b"), "missing xm_a"),
    ((".ends", "Xm_c d g vss vss sg13_lv_nmos w=4u l=0.13u ng=2\n.ends"), "not in the proposal: xm_c"),
    ((".ends", "Rr_b d vss 1k\n.ends"), "not a device of the kit"),
    ((".ends", "Xsub d vss mycell\n.ends"), "not a device of the kit"),
])
def test_the_comparison_finds_each_difference(change, words):
    found = mismatches(proposal_table(TABLE), GOOD.replace(*change))
    assert any(words in f for f in found), found


def test_the_comparison_finds_a_difference_in_the_table_too():
    found = mismatches(proposal_table(TABLE.replace("w=4u l=0.13u", "w=5u l=0.13u")), GOOD)
    assert any("w=4e-06" in f for f in found), found


@pytest.mark.parametrize("text", [
    "",
    "# sizing\nno table here\n",
    f"{TABLE_HEAD}\n|---|---|---|---|---|\n\n",
    f"{TABLE_HEAD}\n|---|---|---|---|---|\n| xm_a | d g vss vss | sg13_lv_nmos | w=4u |  |\n",
    f"{TABLE_HEAD}\n|---|---|---|---|---|\n| `xm_a` | d g vss vss | sg13_lv_nmos | w=4u l |  |\n",
    f"{TABLE_HEAD}\n|---|---|---|---|---|\n| `xm_a` | d g vss vss | sg13_lv_nmos | w=u4 |  |\n",
    f"{TABLE_HEAD}\n|---|---|---|---|---|\n| `xm_a` | d g vss vss | sg13_lv_nmos |\n",
])
def test_a_garbled_table_is_refused(text):
    with pytest.raises(NetlistError):
        proposal_table(text)


def test_a_netlist_without_the_core_is_refused():
    with pytest.raises(NetlistError):
        mismatches(proposal_table(TABLE), GOOD.replace("qmixer", "other"))
    with pytest.raises(NetlistError):
        mismatches(proposal_table(TABLE), GOOD.replace(".ends\n", ""))


def test_element_letters_and_symbol_pins_on_made_up_cases():
    assert element_letters(GOOD) == {"x"}
    assert element_letters(GOOD.replace(".ends", "C1 d vss 1p\nV1 vdd 0 1.2\n.ends")) == {"x", "c", "v"}
    sym = "B 5 -2.5 -2.5 2.5 2.5 {name=b dir=in}\nB 5 0 0 1 1 {name=a dir=out}\n"
    assert sym_pins(sym) == ["b", "a"]


def test_a_missing_symbol_fails_the_netlister(tmp_path):
    # xschem exits 0 when a symbol is missing and only marks the instance in the netlist
    with open(os.path.join(ROOT, "xschem", "qmixer.sch")) as fh:
        text = fh.read()
    broken = tmp_path / "broken.sch"
    broken.write_text(text.replace("sg13g2_pr/sg13_lv_pmos.sym", "sg13g2_pr/no_such_device.sym"))
    with pytest.raises(AssertionError, match="IS MISSING"):
        xschem(str(broken), tmp_path, "broken.spice", top_is_subckt=True)
