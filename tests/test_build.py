# ----------------------------------------------------------------------
# test_build.py  Refusals of the layout build
# ----------------------------------------------------------------------

import pytest

from idsel.build import BuildError, build_cell, main


def test_unknown_cell(tmp_path):
    with pytest.raises(BuildError, match="unknown cell idsel_nokit_1"):
        build_cell("idsel_nokit_1", tmp_path)


def test_missing_schematic(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(BuildError) as caught:
        build_cell("idsel_inv_1", str(tmp_path))
    assert f"missing schematic {tmp_path / 'cells' / 'idsel_inv_1.spice'}" in str(caught.value)
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("cell, cause", [
    pytest.param("idsel_nokit_1", "unknown cell idsel_nokit_1",                             id="unknown cell"),
    pytest.param("idsel_inv_1",   "idsel_inv_1: missing schematic cells/idsel_inv_1.spice", id="no schematic"),
])
def test_main_reports_the_cause(tmp_path, monkeypatch, capsys, cell, cause):
    monkeypatch.chdir(tmp_path)
    assert main([cell]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert f"idsel.build: {cause}" in printed.err
