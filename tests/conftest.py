# ----------------------------------------------------------------------
# conftest.py  Shared work folders of the library's tests
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from idsel.build import build_cell
from idsel.lef import main as write_lef
from idsel.manifest import load

REPOSITORY = Path(__file__).resolve().parent.parent
CASES      = REPOSITORY / "tests" / "cases"
LIBRARY    = load(REPOSITORY / "cells" / "library.toml")


def _with_cells(root):
    shutil.copytree(REPOSITORY / "cells", root / "cells")
    return root


@pytest.fixture
def work(tmp_path):
    """An empty work folder holding a copy of the committed cells/ folder."""
    return _with_cells(tmp_path / "work")


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """A work folder in which every cell of the library is built once."""
    root = _with_cells(tmp_path_factory.mktemp("built"))
    for name in LIBRARY:
        build_cell(name, root)
    return root


@pytest.fixture(scope="session")
def written(built, tmp_path_factory):
    """The LEF of every built cell, written once."""
    folder = tmp_path_factory.mktemp("lef")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(built)
        assert write_lef([*LIBRARY, "--out", str(folder)]) == 0
    return folder
