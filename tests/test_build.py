# ----------------------------------------------------------------------
# test_build.py  Layout build, its refusals and concurrent runs
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.build import BuildError, build_cell, main


def copy_of_the_tree(root):
    for folder in ("idsel", "cells"):
        shutil.copytree(REPOSITORY / folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return root


def run_build(root, *cells):
    return subprocess.Popen([sys.executable, "-m", "idsel.build", *cells], cwd=root,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            env=dict(os.environ, PYTHONPATH=str(root)))


# ----------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------

def test_unknown_cell(work):
    with pytest.raises(BuildError, match="unknown cell idsel_nokit_1"):
        build_cell("idsel_nokit_1", work)


def test_missing_schematic(work):
    (work / "cells" / "idsel_inv_1.spice").unlink()
    with pytest.raises(BuildError) as caught:
        build_cell("idsel_inv_1", str(work))
    assert f"missing schematic {work / 'cells' / 'idsel_inv_1.spice'}" in str(caught.value)
    assert not (work / "build").exists()


def test_missing_generator(work):
    cells = dict(LIBRARY, idsel_inv_1=replace(LIBRARY["idsel_inv_1"], generator="nokit"))
    with pytest.raises(BuildError, match="idsel_inv_1: no generator idsel/cells/nokit.py"):
        build_cell("idsel_inv_1", work, cells)


@pytest.mark.parametrize("cell, cause", [
    pytest.param("idsel_nokit_1", "unknown cell idsel_nokit_1; the library has idsel_inv_1, idsel_tap_1, "
                                  "idsel_fill_1, idsel_fill_2, idsel_dff_1, idsel_mux2_1, "
                                  "idsel_selff2_1",                                         id="unknown cell"),
    pytest.param("idsel_inv_1",   "idsel_inv_1: missing schematic cells/idsel_inv_1.spice", id="no schematic"),
])
def test_main_reports_the_cause(work, monkeypatch, capsys, cell, cause):
    (work / "cells" / "idsel_inv_1.spice").unlink()
    monkeypatch.chdir(work)
    assert main([cell]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err == f"idsel.build: {cause}\n"


def test_refused_template_value_is_one_line(tmp_path):
    root = copy_of_the_tree(tmp_path)
    template = root / "idsel" / "template.py"
    text = template.read_text()
    assert "rail_width:          float = 0.48\n" in text
    template.write_text(text.replace("rail_width:          float = 0.48\n", "rail_width:          float = 0.475\n"))

    process = run_build(root, "idsel_inv_1")
    out, err = process.communicate(timeout=120)
    assert process.returncode == 1
    assert out == ""
    assert err.count("\n") == 1
    assert err.startswith("idsel.build: template breaks grid (rail_edges (-0.2375, 0.2375, ")
    assert not (root / "build" / "gds" / "idsel_inv_1.gds").exists()


def test_broken_manifest_is_one_line(work, monkeypatch, capsys):
    manifest = work / "cells" / "library.toml"
    manifest.write_text(manifest.read_text().replace('role      = "logic"', 'role      = "nokit"', 1))
    monkeypatch.chdir(work)
    assert main(["idsel_inv_1"]) == 1
    assert capsys.readouterr().err == ("idsel.build: idsel_inv_1: role nokit is not one of "
                                       "logic, sequential, buffer, tie, tap, fill\n")


# ----------------------------------------------------------------------
# Concurrent builds
# ----------------------------------------------------------------------

def test_two_builds_at_once(tmp_path, built):
    root = copy_of_the_tree(tmp_path)
    cells = list(LIBRARY)
    first = run_build(root, *cells)
    second = run_build(root, *cells)
    for process in (first, second):
        out, err = process.communicate(timeout=300)
        assert process.returncode == 0, err
    for name in cells:
        gds = f"build/gds/{name}.gds"
        assert (root / gds).read_bytes() == (built / gds).read_bytes(), name
    assert list((root / "build" / "run" / "devices").iterdir()) == []
    assert sorted(path.name for path in (root / "build" / "gds").iterdir()) == sorted(f"{name}.gds" for name in cells)
