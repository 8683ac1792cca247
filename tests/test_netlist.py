import pytest

from necmix.netlist import NetlistError, number, read, read_file


@pytest.mark.parametrize("text, value", [
    ("64u", 64e-6), ("0.13u", 0.13e-6), ("2", 2.0), ("1e-6", 1e-6), ("5MEG", 5e6),
    ("1.5p", 1.5e-12), ("10k", 1e4), ("3m", 3e-3), (".5n", 0.5e-9), ("0.13um", 0.13e-6),
    ("2meg", 2e6), ("1kohm", 1e3), ("10ohm", 10.0), ("0.5pf", 0.5e-12),
])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["abc", "1x2", "", "u", "1..2", "10abc", "1.2.3u", "5kx"])
def test_garbled_numbers_fail(text):
    with pytest.raises(NetlistError):
        number(text)


def test_subcircuit_with_continuations():
    cells = read("""* title
.subckt pair d_p d_n g_p g_n tail vss
XM_A d_p g_p tail vss sg13_lv_nmos w=64u
+ l=0.13u ng=32 m=1
XM_B d_n g_n tail vss sg13_lv_nmos w=64u l=0.13u ng=32 m=1 ; a comment
.ends
""")
    pair = cells["pair"]
    assert pair["ports"] == ["d_p", "d_n", "g_p", "g_n", "tail", "vss"]
    a = pair["instances"]["XM_A"]
    assert a["model"] == "sg13_lv_nmos" and a["nodes"] == ["d_p", "g_p", "tail", "vss"]
    assert a["params"]["w"] == pytest.approx(64e-6) and a["params"]["ng"] == 32


@pytest.mark.parametrize("text, words", [
    (".subckt a x\nXM1 x y m\n", "never closed"),
    (".ends\n", "no open"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "opens inside"),
    ("+ w=1u\n", "continuation"),
    (".subckt a x\nXM1\n.ends\n", "no model"),
    (".subckt a x\nQ1 c b e npn\n.ends\n", "cannot read"),
])
def test_garbled_netlists_fail(text, words):
    with pytest.raises(NetlistError, match=words):
        read(text)


@pytest.mark.parametrize("value", ["10abc", "1.2.3u", ""])
def test_a_garbled_size_names_its_line(value):
    text = f".subckt a d g s b\nXM1 d g s b sg13_lv_nmos w={value} l=0.13u\n.ends\n"
    with pytest.raises(NetlistError, match=r"w='.*' is not a number in 'XM1 d g s b sg13_lv_nmos"):
        read(text)


def test_an_expression_is_kept_as_text():
    cells = read(".subckt a d g s b\nXM1 d g s b sg13_lv_nmos w={wp} l='2*lmin'\n.ends\n")
    assert cells["a"]["instances"]["XM1"]["params"] == {"w": "{wp}", "l": "'2*lmin'"}


def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read"):
        read_file(str(tmp_path / "nothing.spice"))
    (tmp_path / "empty.spice").write_text("* nothing here\n")
    with pytest.raises(NetlistError, match="no subcircuit"):
        read_file(str(tmp_path / "empty.spice"))
