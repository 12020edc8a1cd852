# ----------------------------------------------------------------------
# test_views.py  Installing built LEF and checking extracted netlists
# ----------------------------------------------------------------------

import json
import shutil

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import corners
from idsel.characterise.__main__ import write_liberty
from idsel.netlist import subcircuit
from idsel.views import ViewError, check_extracted, clock_coupling_faults, install_lef, install_lib

CELLS = list(LIBRARY)


def snapshot(folder):
    return {path.name: path.read_bytes() for path in folder.iterdir()}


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
# Liberty
# ----------------------------------------------------------------------

SPECIFICATION = REPOSITORY / "signoff" / "idsel.limits.toml"
TYPICAL_NAME  = corners.load(SPECIFICATION)["typ"].liberty.name


def inverter_results(folder, cell_rise=0.1):
    """Characterised figures of the inverter alone at typ, with a manifest of the cells without a flip-flop."""
    manifest = folder / "library.toml"
    text = (REPOSITORY / "cells" / "library.toml").read_text()
    manifest.write_text(text[:text.index("[idsel_dff_1]")])
    table = [[0.1] * 7 for _ in range(7)]
    figures = {"cell": "idsel_inv_1", "corner": "typ", "leakage": [{"when": "!A", "power": 1.0}],
               "pins": {"A": {"rise_capacitance": 0.004, "fall_capacitance": 0.004,
                              "rise_capacitance_range": [0.004, 0.004], "fall_capacitance_range": [0.004, 0.004]}},
               "arcs": [{"output": "Y", "pin": "A", "sense": "negative_unate", "when": "",
                         "cell_rise": [[cell_rise] * 7 for _ in range(7)],
                         **{kind: table for kind in ("rise_transition", "cell_fall", "fall_transition",
                                                     "rise_power", "fall_power")}}]}
    results = folder / "results"
    (results / "typ").mkdir(parents=True)
    (results / "typ" / "idsel_inv_1.json").write_text(json.dumps(figures))
    return results, manifest


@pytest.fixture
def liberty_folders(tmp_path):
    results, manifest = inverter_results(tmp_path)
    built = write_liberty("typ", results, tmp_path / "built", SPECIFICATION, manifest)
    committed = tmp_path / "committed"
    committed.mkdir()
    return built, committed, results, manifest


def test_install_copies_the_written_liberty(liberty_folders):
    built, committed, results, manifest = liberty_folders
    assert install_lib([built], committed, results, SPECIFICATION, manifest) == [committed / TYPICAL_NAME]
    assert (committed / TYPICAL_NAME).read_bytes() == built.read_bytes()


@pytest.mark.parametrize("old, new", [
    pytest.param('"0.1, 0.1, 0.1, 0.1', '"nan, 0.1, 0.1, 0.1', id="NaN"),
    pytest.param('"0.1, 0.1, 0.1, 0.1', '"-0.1, 0.1, 0.1, 0.1', id="negative"),
])
def test_install_refuses_a_liberty_edited_after_writing(liberty_folders, old, new):
    built, committed, results, manifest = liberty_folders
    built.write_text(built.read_text().replace(old, new, 1))
    with pytest.raises(ViewError, match="is not what the characteriser writes"):
        install_lib([built], committed, results, SPECIFICATION, manifest)
    assert not (committed / TYPICAL_NAME).exists()


def test_install_refuses_results_with_a_negative_delay(liberty_folders):
    built, committed, results, manifest = liberty_folders
    (results.parent / "negative").mkdir()
    inverter_results(results.parent / "negative", cell_rise=-0.1)
    with pytest.raises(ViewError, match="cell_rise table holds -0.1, which cannot be negative"):
        install_lib([built], committed, results.parent / "negative" / "results", SPECIFICATION, manifest)


def test_install_refuses_a_liberty_of_no_corner(liberty_folders):
    built, committed, results, manifest = liberty_folders
    other = built.with_name("idsel_nokit.lib")
    built.rename(other)
    with pytest.raises(ViewError, match="is the file of no corner"):
        install_lib([other], committed, results, SPECIFICATION, manifest)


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


def test_extracted_netlist_with_its_ports_out_of_order(tmp_path):
    netlist(tmp_path, "idsel_inv_1", GOOD.replace(".subckt idsel_inv_1 A Y VDD VSS", ".subckt idsel_inv_1 Y A VDD VSS"))
    with pytest.raises(ViewError, match="ports Y A VDD VSS are not the manifest's A Y VDD VSS"):
        check_extracted(["idsel_inv_1"], tmp_path)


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


# ----------------------------------------------------------------------
# Coupling of complementary clocks
# ----------------------------------------------------------------------

FLIP_FLOP = """.subckt idsel_dff_1 D CLK Q VDD VSS
X0 ck ckb VSS VSS sg13_hv_nmos w=0.54u l=0.45u
X1 ckb CLK VSS VSS sg13_hv_nmos w=0.54u l=0.45u
X2 Q ck D VSS sg13_hv_nmos w=0.54u l=0.45u
{capacitors}.ends idsel_dff_1
"""


@pytest.mark.parametrize("capacitors", [
    pytest.param("Cw0 ck ckb 0.99e-15\n",                            id="0.99 fF"),
    pytest.param("Cw0 ck ckb 0.5f\nCw1 ck VSS 3f\n",                 id="under the limit beside a larger one"),
    pytest.param("",                                                 id="no capacitor"),
])
def test_clock_coupling_under_the_limit_passes(tmp_path, capacitors):
    netlist(tmp_path, "idsel_dff_1", FLIP_FLOP.format(capacitors=capacitors))
    assert check_extracted(["idsel_dff_1"], tmp_path)


@pytest.mark.parametrize("capacitors, coupled", [
    pytest.param("Cw0 ck ckb 1.01e-15\n",                  "1.010", id="1.01 fF"),
    pytest.param("Cw0 ck ckb 0.5e-15\nCw1 ckb ck 0.51e-15\n", "1.010", id="two capacitors in both orders"),
    pytest.param("Cw0 CK CKB 2.86f\n",                     "2.860", id="upper-case names"),
])
def test_clock_coupling_over_the_limit_fails(tmp_path, capacitors, coupled):
    netlist(tmp_path, "idsel_dff_1", FLIP_FLOP.format(capacitors=capacitors))
    with pytest.raises(ViewError, match=f"idsel_dff_1: CK and CKB couple {coupled} fF, over the 1 fF"):
        check_extracted(["idsel_dff_1"], tmp_path)


def test_clock_coupling_of_a_missing_net_fails(tmp_path):
    netlist(tmp_path, "idsel_dff_1", FLIP_FLOP.format(capacitors="").replace("ckb", "clkb"))
    with pytest.raises(ViewError, match="idsel_dff_1: subcircuit idsel_dff_1 has no net CKB"):
        check_extracted(["idsel_dff_1"], tmp_path)


def test_clock_coupling_of_the_committed_extraction():
    found = subcircuit(REPOSITORY / "tests" / "fixtures" / "idsel_dff_1.spice", "idsel_dff_1")
    assert clock_coupling_faults(LIBRARY["idsel_dff_1"], found) == []
