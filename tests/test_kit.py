import re

import pytest

from hvst import kit


def test_kit_table_reads():
    rules = kit.read_rules()
    assert rules.source == str(kit.root() / kit.RULE_TABLE)
    assert rules["Cnt.a"] == pytest.approx(0.16)
    assert rules["NW.c1"] == pytest.approx(0.62)


def test_root_follows_pdk_root(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.root() == tmp_path / "ihp-sg13g2"


def test_pdk_root_argument_overrides_environment(monkeypatch, tmp_path, kit_table):
    pdk_root = kit.root().parent
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.read_rules(pdk_root=pdk_root).source == str(kit_table)


def test_missing_rule_table_names_the_file(tmp_path):
    path = tmp_path / "absent.json"
    with pytest.raises(kit.KitError, match=re.escape(str(path))):
        kit.read_rules(path)


def test_kit_folder_without_rule_table_names_the_file(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    path = tmp_path / "ihp-sg13g2" / kit.RULE_TABLE
    with pytest.raises(kit.KitError, match=re.escape(str(path))):
        kit.read_rules(pdk_root=tmp_path)


def test_garbled_rule_table_names_the_file(cases):
    path = cases / "garbled_rules.json"
    with pytest.raises(kit.KitError, match="garbled rule table") as error:
        kit.read_rules(path)
    assert str(path) in str(error.value)


def test_rule_table_with_bad_bytes_raises_kit_error(tmp_path):
    path = tmp_path / "rules.json"
    path.write_bytes(b'\xff\xfe{"drc_rules": {}}')
    with pytest.raises(kit.KitError, match=re.escape(str(path))):
        kit.read_rules(path)


def test_table_without_drc_rules_names_the_file_and_key(cases):
    path = cases / "no_drc_rules.json"
    with pytest.raises(kit.KitError, match="'drc_rules'") as error:
        kit.read_rules(path)
    assert str(path) in str(error.value)


def test_drc_rules_that_is_not_a_table(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": [0.16]}')
    with pytest.raises(kit.KitError, match="'drc_rules'"):
        kit.read_rules(path)


def test_missing_rule_names_the_file_and_key(rule_table):
    path = rule_table(drop=["Cnt.a"])
    rules = kit.read_rules(path)
    with pytest.raises(kit.KitError, match=r"Cnt\.a \(key 'Cnt_a'\) is missing") as error:
        rules["Cnt.a"]
    assert str(path) in str(error.value)


@pytest.mark.parametrize("value", ["0.16", None, True, [0.16]])
def test_non_numeric_rule_names_the_file_and_key(rule_table, value):
    path = rule_table({"Cnt.a": value})
    rules = kit.read_rules(path)
    with pytest.raises(kit.KitError, match=r"key 'Cnt_a'\) is not a number") as error:
        rules["Cnt.a"]
    assert str(path) in str(error.value)


def test_integer_rule_reads_as_float(rule_table):
    rules = kit.read_rules(rule_table({"Cnt.a": 1}))
    assert rules["Cnt.a"] == 1.0
    assert isinstance(rules["Cnt.a"], float)


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.root("nokit")
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.read_rules(kit="nokit")


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.root()
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.read_rules()


def test_pdk_root_without_the_kit(tmp_path):
    with pytest.raises(kit.KitError, match=re.escape(str(tmp_path / "ihp-sg13g2"))):
        kit.root(pdk_root=tmp_path)


def test_spiceinit_is_in_the_kit():
    assert kit.spiceinit().is_file()
