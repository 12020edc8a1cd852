# ----------------------------------------------------------------------
# test_views.py  Installing built LEF and checking extracted netlists
# ----------------------------------------------------------------------

import shutil

import pytest

from conftest import LIBRARY
from idsel.lef import main as write_lef
from idsel.views import ViewError, check_extracted, install_lef

CELLS = list(LIBRARY)


def snapshot(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


@pytest.fixture(scope="module")
def written(built, tmp_path_factory):
    """The LEF of every built cell, written once."""
    folder = tmp_path_factory.mktemp("lef")
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(built)
        assert write_lef([*CELLS, "--out", str(folder)]) == 0
    return folder


@pytest.fixture
def folders(written, tmp_path):
    """A built/ folder of whole LEF and a committed/ folder of older ones."""
    built = tmp_path / "built"
    committed = tmp_path / "committed"
    shutil.copytree(written, built)
    committed.mkdir()
    for path in written.iterdir():
        (committed / path.name).write_text("# an older view\n")
    return built, committed


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

def test_install_copies_every_view(folders):
    built, committed = folders
    installed = install_lef(CELLS, built, committed)
    assert sorted(path.name for path in installed) == sorted(snapshot(built))
    assert snapshot(committed) == snapshot(built)


def garbage(text):
    return "garbage\nEND LIBRARY\n"


def no_header(text):
    return text.split("\n", 1)[1]


def header_and_garbage(text):
    return text.split("\n", 1)[0] + "\ngarbage\nEND LIBRARY\n"


def cut_short(text):
    return text.removesuffix("END LIBRARY\n")


def cut_in_a_pin(text):
    return text[:text.index("  END VDD")] + "END LIBRARY\n"


def other_macro(text):
    return text.replace("idsel_tap_1", "idsel_fill_1")


@pytest.mark.parametrize("damage, cause", [
    pytest.param(garbage,            "lacks the header of idsel/lef.py",                     id="garbage"),
    pytest.param(no_header,          "lacks the header of idsel/lef.py",                     id="no header"),
    pytest.param(header_and_garbage, "holds macros [], not just idsel_tap_1",                id="header and garbage"),
    pytest.param(cut_short,          "is cut short before END LIBRARY",                      id="cut short"),
    pytest.param(cut_in_a_pin,       "cannot be read",                                       id="cut in a pin"),
    pytest.param(other_macro,        "holds macros ['idsel_fill_1'], not just idsel_tap_1", id="other macro"),
])
def test_install_refuses_a_damaged_view(folders, damage, cause):
    built, committed = folders
    before = snapshot(committed)
    path = built / "idsel_tap_1.lef"
    path.write_text(damage(path.read_text()))
    with pytest.raises(ViewError) as caught:
        install_lef(CELLS, built, committed)
    assert str(caught.value).startswith(f"built LEF {path} ")
    assert cause in str(caught.value)
    assert snapshot(committed) == before


def test_install_refuses_a_missing_view(folders):
    built, committed = folders
    before = snapshot(committed)
    (built / "idsel_tap_1.lef").unlink()
    with pytest.raises(ViewError, match="^no built LEF .*idsel_tap_1.lef$"):
        install_lef(CELLS, built, committed)
    assert snapshot(committed) == before


def test_install_refuses_a_view_that_is_not_utf8(folders):
    built, committed = folders
    before = snapshot(committed)
    path = built / "idsel_tap_1.lef"
    path.write_bytes(path.read_bytes() + b"# \xff\n")
    with pytest.raises(ViewError, match="is not UTF-8 text"):
        install_lef(CELLS, built, committed)
    assert snapshot(committed) == before


def test_install_refuses_a_changed_site(folders):
    built, committed = folders
    before = snapshot(committed)
    path = built / "idsel_site.lef"
    path.write_text(path.read_text().replace("SIZE 0.48 BY 5.04", "SIZE 0.48 BY 5.46"))
    with pytest.raises(ViewError, match="is not the site that idsel/lef.py writes"):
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

ANOTHER = """.subckt idsel_tap_1 VDD VSS
Cw0 VDD VSS 1.246e-16
.ends idsel_tap_1
"""


def netlist(folder, cell, text):
    folder.mkdir(exist_ok=True)
    (folder / f"{cell}.spice").write_text(text)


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


@pytest.mark.parametrize("text", [
    pytest.param(GOOD[:GOOD.index("X1")],           id="cut short"),
    pytest.param(GOOD[:GOOD.index("X1")] + ANOTHER, id="cut short before another subcircuit"),
])
def test_extracted_netlist_cut_short(tmp_path, text):
    netlist(tmp_path, "idsel_inv_1", text)
    with pytest.raises(ViewError, match="^idsel_inv_1: .*: subcircuit idsel_inv_1 is cut short before .ends$"):
        check_extracted(["idsel_inv_1"], tmp_path)


def test_extracted_netlist_ending_another_subcircuit(tmp_path):
    netlist(tmp_path, "idsel_inv_1", GOOD.replace(".ends idsel_inv_1", ".ends idsel_tap_1"))
    with pytest.raises(ViewError, match="subcircuit idsel_inv_1 ends as idsel_tap_1"):
        check_extracted(["idsel_inv_1"], tmp_path)


def test_extracted_netlist_that_is_not_utf8(tmp_path):
    tmp_path.joinpath("idsel_inv_1.spice").write_bytes(GOOD.encode().replace(b"by Magic", b"by \xff"))
    with pytest.raises(ViewError, match=r"^idsel_inv_1: .*idsel_inv_1.spice is not UTF-8 text \(byte 28\)$"):
        check_extracted(["idsel_inv_1"], tmp_path)
