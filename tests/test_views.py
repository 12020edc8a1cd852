# ----------------------------------------------------------------------
# test_views.py  Installing built LEF and checking extracted netlists
# ----------------------------------------------------------------------

import pytest

from idsel.cells import GENERATORS
from idsel.views import ViewError, check_extracted, install_lef

CELLS = list(GENERATORS)


def lef_text(name, mark):
    return f"# {mark}\nVERSION 5.7 ;\nMACRO {name}\nEND {name}\nEND LIBRARY\n"


def snapshot(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


@pytest.fixture
def folders(tmp_path):
    """A built/ folder of whole LEF and a committed/ folder of older ones."""
    built = tmp_path / "built"
    committed = tmp_path / "committed"
    built.mkdir()
    committed.mkdir()
    for name in ["idsel_site"] + CELLS:
        (built / f"{name}.lef").write_text(lef_text(name, "built"))
        (committed / f"{name}.lef").write_text(lef_text(name, "committed"))
    return built, committed


def netlist(folder, cell, text):
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.spice").write_text(text)


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

def test_install_copies_every_view(folders):
    built, committed = folders
    installed = install_lef(CELLS, built, committed)
    assert sorted(path.name for path in installed) == sorted(snapshot(built))
    assert snapshot(committed) == snapshot(built)


def remove(path):
    path.unlink()


def cut_short(path):
    path.write_text(path.read_text().removesuffix("END LIBRARY\n"))


@pytest.mark.parametrize("damage", [remove, cut_short], ids=["missing", "cut short"])
def test_install_leaves_the_committed_views(folders, damage):
    built, committed = folders
    before = snapshot(committed)
    damage(built / "idsel_tap_1.lef")
    with pytest.raises(ViewError, match="idsel_tap_1.lef"):
        install_lef(CELLS, built, committed)
    assert snapshot(committed) == before


# ----------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------

GOOD = """* idsel_inv_1, extracted by Magic
.subckt idsel_inv_1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos w=0.54u l=0.45u
X1 Y A VDD VDD sg13_hv_pmos w=1.78u l=0.45u
.ends idsel_inv_1
"""


def test_extracted_netlist_passes(tmp_path):
    netlist(tmp_path, "idsel_inv_1", GOOD)
    assert check_extracted(["idsel_inv_1"], tmp_path)


def test_extracted_netlist_missing(tmp_path):
    netlist(tmp_path, "idsel_inv_1", GOOD)
    with pytest.raises(ViewError, match="^idsel_tap_1: missing extracted netlist"):
        check_extracted(["idsel_inv_1", "idsel_tap_1"], tmp_path)


@pytest.mark.parametrize("text", [
    pytest.param(GOOD.replace("idsel_inv_1", "idsel_tap_1"),       id="another cell"),
    pytest.param(GOOD.replace("idsel_inv_1 A", "idsel_inv_10 A"), id="longer name"),
    pytest.param("* idsel_inv_1, extracted by Magic\n",            id="comment only"),
])
def test_extracted_netlist_without_the_subcircuit(tmp_path, text):
    netlist(tmp_path, "idsel_inv_1", text)
    with pytest.raises(ViewError, match="^idsel_inv_1: .* holds no subcircuit idsel_inv_1"):
        check_extracted(["idsel_inv_1"], tmp_path)


def test_extracted_netlist_cut_short(tmp_path):
    netlist(tmp_path, "idsel_inv_1", GOOD[:GOOD.index("X1")])
    with pytest.raises(ViewError, match="idsel_inv_1"):
        check_extracted(["idsel_inv_1"], tmp_path)
