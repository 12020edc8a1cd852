# ----------------------------------------------------------------------
# test_verilog.py  Cell models read through Yosys
# ----------------------------------------------------------------------

import shutil

import pytest

from conftest import CASES, LIBRARY, REPOSITORY
from idsel.verilog import VerilogError, check, compare, main, modules

INVERTER = LIBRARY["idsel_inv_1"]


def model(folder, case):
    """A cells/ folder whose inverter model is one of the test cases."""
    shutil.copytree(REPOSITORY / "cells", folder / "cells")
    shutil.copy(CASES / case, folder / "cells" / "idsel_inv_1.v")
    return folder / "cells"


def test_committed_models_agree_with_the_manifest():
    assert check(LIBRARY.values(), REPOSITORY / "cells")


@pytest.mark.parametrize("case", ["idsel_inv_1_comment.v", "idsel_inv_1_ansi.v"])
def test_both_header_styles_give_the_directions(case):
    assert modules([CASES / case]) == {"idsel_inv_1": {"A": "input", "Y": "output"}}
    assert compare(INVERTER, modules([CASES / case])) == []


def test_an_output_declared_input_is_refused(tmp_path):
    cells = model(tmp_path, "idsel_inv_1_input_y.v")
    with pytest.raises(VerilogError, match="idsel_inv_1: the model makes Y an input, the manifest an output"):
        check([INVERTER], cells)


@pytest.mark.parametrize("found, fault", [
    pytest.param({"idsel_inv_1": {"A": "input"}},
                 "idsel_inv_1: the model has no port Y",
                 id="port missing"),
    pytest.param({"idsel_inv_1": {"A": "input", "Y": "output", "B": "input"}},
                 "idsel_inv_1: the model's port B is no signal pin of the manifest",
                 id="port extra"),
    pytest.param({"idsel_inv_1": {"A": "output", "Y": "output"}},
                 "idsel_inv_1: the model makes A an output, the manifest an input",
                 id="input as output"),
    pytest.param({"idsel_inv_2": {"A": "input", "Y": "output"}},
                 "idsel_inv_1: the model defines idsel_inv_2, not just module idsel_inv_1",
                 id="other module"),
    pytest.param({},
                 "idsel_inv_1: the model defines no module, not just module idsel_inv_1",
                 id="no module"),
])
def test_compare_names_each_fault(found, fault):
    assert compare(INVERTER, found) == [fault]


def test_garbled_model_fails(tmp_path):
    garbled = tmp_path / "idsel_inv_1.v"
    garbled.write_text("module idsel_inv_1 (A, Y;\nendmodule\n")
    with pytest.raises(VerilogError, match="Yosys cannot read .*idsel_inv_1.v: .*ERROR"):
        modules([garbled])


def test_missing_model_fails(tmp_path):
    with pytest.raises(VerilogError, match="no Verilog model"):
        modules([tmp_path / "idsel_inv_1.v"])


def test_missing_yosys_fails():
    with pytest.raises(VerilogError, match="Yosys is not installed"):
        modules([CASES / "idsel_inv_1_ansi.v"], yosys="nokit_yosys")


def test_main_fails_on_a_wrong_direction(tmp_path, monkeypatch, capsys):
    model(tmp_path, "idsel_inv_1_input_y.v")
    monkeypatch.chdir(tmp_path)
    assert main(["check", "idsel_inv_1", "idsel_tap_1"]) == 1
    assert capsys.readouterr().err == "idsel.verilog: idsel_inv_1: the model makes Y an input, the manifest an output\n"


def test_main_passes_the_committed_models(monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    assert main(["check", *LIBRARY]) == 0
    assert capsys.readouterr().out == f"verilog  {len(LIBRARY)} models agree with the manifest\n"
