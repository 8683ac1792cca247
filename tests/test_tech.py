"""Layers and rules come from the kit's own files; a missing or wrong kit fails loudly."""

import pytest

from necmix import tech as techmod
from necmix.tech import KitError, Tech


def test_layers_and_rules_read_from_the_kit():
    t = Tech()
    assert t.layer("Metal1.drawing") == (8, 0) and t.layer("Metal2.pin") == (10, 2)
    assert t.layer("GatPoly.drawing") == (5, 0) and t.layer("Via1.drawing") == (19, 0)
    assert t.rule("M1_b") == pytest.approx(0.18) and t.rule("V1_a") == pytest.approx(0.19)
    with pytest.raises(KitError, match="not in the kit"):
        t.layer("Metal9.drawing")
    with pytest.raises(KitError, match="not in the kit"):
        t.rule("M9_a")


def test_wrong_kit_name_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        Tech()


def test_kit_missing_under_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not found under PDK_ROOT"):
        techmod.kit_root()


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        Tech()


def test_missing_klayout_path_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("KLAYOUT_PATH")
    with pytest.raises(KitError, match="KLAYOUT_PATH is not set"):
        Tech()
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path))
    with pytest.raises(KitError, match="no sg13g2 technology"):
        Tech()


def test_empty_or_garbled_kit_files_fail(tmp_path):
    (tmp_path / "empty.lyp").write_text("<layer-properties></layer-properties>")
    with pytest.raises(KitError, match="no layers"):
        techmod._read_layers(str(tmp_path / "empty.lyp"))
    (tmp_path / "rules.json").write_text('{"other": {}}')
    with pytest.raises(KitError, match="no drc_rules"):
        techmod._read_table(str(tmp_path / "rules.json"), "drc_rules")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(KitError, match="cannot read"):
        techmod._read_table(str(tmp_path / "bad.json"), "techParams")
    with pytest.raises(KitError, match="cannot read"):
        techmod._read_table(str(tmp_path / "none.json"), "techParams")


def test_pcell_parameters_read_in_si_units():
    kit = Tech()
    assert kit.param("rppdG2_ipspec") == pytest.approx(1.2e3)   # A per m of width
    assert kit.param("rppdG2_ikspec") == pytest.approx(0.3e-3)  # A a contact
    assert kit.param("cmim_minLW") == pytest.approx(1.14e-6)
    with pytest.raises(KitError, match="nokit_param"):
        kit.param("nokit_param")
