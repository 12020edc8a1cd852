# ----------------------------------------------------------------------
# test_kit.py  Layout rules read from the kit by name
# ----------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from conftest import REPOSITORY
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


# ----------------------------------------------------------------------
# A missing kit seen by the commands
# ----------------------------------------------------------------------

@pytest.mark.parametrize("module, arguments", [
    ("idsel.build",          ["idsel_dff_1"]),
    ("idsel.characterise",   ["cell", "idsel_dff_1", "typ"]),
    ("idsel.verilog",        ["check", "idsel_dff_1"]),
    ("idsel.manifest",       ["cells"]),
])
def test_a_missing_kit_is_named_without_a_cell(tmp_path, module, arguments):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=REPOSITORY, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr == (f"{module}: the ihp-sg13g2 kit has no {TECHNOLOGY} under {tmp_path / 'nokit'}\n")
