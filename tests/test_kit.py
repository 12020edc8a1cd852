# ----------------------------------------------------------------------
# test_kit.py  Layout rules read from the kit by name
# ----------------------------------------------------------------------

import pytest

from idsel.kit import RULES, TECHNOLOGY, KitError


def fake_kit(tmp_path, text):
    path = tmp_path / "ihp-sg13g2" / TECHNOLOGY
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return tmp_path


# Values from the SG13G2 Layout Rules, sections 5.5, 5.8, 5.10, 5.16 and 5.19
@pytest.mark.parametrize("rule, value", [
    ("Act.d",  0.122),
    ("Gat.a3", 0.45),
    ("pSD.j1", 0.40),
    ("M1.e",   0.22),
    ("V1.a",   0.19),
])
def test_rule_by_name(rule, value):
    assert RULES[rule] == value


def test_unknown_rule_fails():
    with pytest.raises(KitError, match="gives no value for rule nokit.a"):
        RULES["nokit.a"]


def test_unset_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="^PDK_ROOT is not set$"):
        RULES["M1.e"]


def test_kit_root_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="the ihp-sg13g2 kit has no .*sg13g2_tech.json"):
        RULES["M1.e"]


@pytest.mark.parametrize("text", [
    pytest.param('{"techParams": {"M1_e": 0.22',  id="cut short"),
    pytest.param('{"Layers": {}}',                id="no rules"),
    pytest.param('{"techParams": [0.22]}',        id="rules not a table"),
])
def test_garbled_technology_file_fails(tmp_path, monkeypatch, text):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, text)))
    with pytest.raises(KitError):
        RULES["M1.e"]


def test_rule_that_is_not_a_number_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, '{"techParams": {"M1_e": "0.22"}}')))
    with pytest.raises(KitError, match="gives no value for rule M1.e"):
        RULES["M1.e"]
