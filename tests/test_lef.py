# ----------------------------------------------------------------------
# test_lef.py  LEF abstracts from built and damaged GDS
# ----------------------------------------------------------------------

import json
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, LIBRARY, REPOSITORY
from idsel.kit import kit_file
from idsel.layout import LAYERS
from idsel.lef import LefError, cell_lef, main, site_lef

READER = REPOSITORY / "tests" / "read_lef.py"
TECH   = kit_file(Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef")


def lef_of(root, cell, gds=None):
    return cell_lef(LIBRARY[cell], gds or root / "build" / "gds" / f"{cell}.gds")


def macro(folder, cell, text=None):
    """One macro of a LEF as OpenROAD reads it after the kit's technology LEF and the site."""
    (folder / "idsel_site.lef").write_text(site_lef())
    if text is not None:
        (folder / f"{cell}.lef").write_text(text)
    result = subprocess.run(["openroad", "-python", "-no_splash", "-exit", str(READER), str(TECH),
                             str(folder / "idsel_site.lef"), str(folder / f"{cell}.lef")],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    (line,) = [line for line in result.stdout.splitlines() if line.startswith("MACROS ")]
    macros = json.loads(line[len("MACROS "):])
    assert list(macros) == [cell], result.stdout + result.stderr
    return macros[cell]


@pytest.fixture
def root(built, tmp_path):
    """A work folder with the committed cells/ folder and the built GDS."""
    folder = tmp_path / "root"
    shutil.copytree(built / "cells", folder / "cells")
    shutil.copytree(built / "build" / "gds", folder / "build" / "gds")
    return folder


def damaged(built, tmp_path, change, cell="idsel_inv_1"):
    """Copy of a built cell's GDS with change(layout, top) applied."""
    layout = db.Layout()
    layout.read(str(built / "build" / "gds" / f"{cell}.gds"))
    top = layout.cell(cell)
    change(layout, top)
    target = tmp_path / f"{cell}.gds"
    layout.write(str(target))
    return target


def shapes(layout, top, key):
    return top.shapes(layout.find_layer(*LAYERS[key]))


# ----------------------------------------------------------------------
# Damage
# ----------------------------------------------------------------------

def label_a(layout, top):
    texts = shapes(layout, top, "Metal1.text")
    (label,) = [shape for shape in texts.each() if shape.text.string == "A"]
    return texts, label


def delete_label_a(layout, top):
    texts, label = label_a(layout, top)
    texts.erase(label)


def delete_pin_a(layout, top):
    texts, label = label_a(layout, top)
    spot = db.Point(label.text.x, label.text.y)
    pins = shapes(layout, top, "Metal1.pin")
    (pin,) = [shape for shape in pins.each() if shape.polygon.inside(spot)]
    pins.erase(pin)
    texts.erase(label)


def add_unlabelled_pin(layout, top):
    # left of input A and above the VSS rail, touching no other pin
    box = db.Box(50, 1000, 250, 1300)
    shapes(layout, top, "Metal1").insert(box)
    shapes(layout, top, "Metal1.pin").insert(box)


def delete_boundary(layout, top):
    shapes(layout, top, "prBoundary").clear()


# ----------------------------------------------------------------------
# Abstracts of the built cells
# ----------------------------------------------------------------------

def test_inverter_abstract(built, tmp_path):
    found = macro(tmp_path, "idsel_inv_1", lef_of(built, "idsel_inv_1"))
    assert {key: found[key] for key in ("class", "size", "pins")} == {
        "class": "CORE",
        "size":  [1440, 5040],
        "pins":  [["A",   "INPUT",  "SIGNAL"],
                  ["Y",   "OUTPUT", "SIGNAL"],
                  ["VDD", "INOUT",  "POWER"],
                  ["VSS", "INOUT",  "GROUND"]],
    }


@pytest.mark.parametrize("cell, kind, width", [
    ("idsel_tap_1",  "CORE_WELLTAP", 1440),
    ("idsel_fill_1", "CORE_SPACER",  480),
    ("idsel_fill_2", "CORE_SPACER",  960),
])
def test_class_of_cells_without_logic(built, tmp_path, cell, kind, width):
    found = macro(tmp_path, cell, lef_of(built, cell))
    assert {key: found[key] for key in ("class", "size", "pins")} == {"class": kind, "size": [width, 5040],
                     "pins": [["VDD", "INOUT", "POWER"], ["VSS", "INOUT", "GROUND"]]}


@pytest.mark.parametrize("model", ["idsel_inv_1_comment.v", "idsel_inv_1_ansi.v", "idsel_inv_1_input_y.v"])
def test_direction_comes_from_the_manifest(root, monkeypatch, model):
    shutil.copy(CASES / model, root / "cells" / "idsel_inv_1.v")
    monkeypatch.chdir(root)
    assert main(["idsel_inv_1", "--out", "lef"]) == 0
    pins = macro(root / "lef", "idsel_inv_1")["pins"]
    assert ["Y", "OUTPUT", "SIGNAL"] in pins


@pytest.mark.parametrize("change, cause", [
    pytest.param(delete_label_a,     "unlabelled pin shape",     id="label of A deleted"),
    pytest.param(delete_pin_a,       "missing label for port A", id="pin and label of A deleted"),
    pytest.param(add_unlabelled_pin, "unlabelled pin shape",     id="extra pin shape"),
    pytest.param(delete_boundary,    "no prBoundary",            id="no prBoundary"),
])
def test_damaged_gds_is_refused(built, tmp_path, change, cause):
    gds = damaged(built, tmp_path, change)
    with pytest.raises(LefError, match=cause) as caught:
        lef_of(built, "idsel_inv_1", gds)
    assert str(caught.value).startswith("idsel_inv_1: ")


def test_garbled_gds_is_refused(built, tmp_path):
    gds = tmp_path / "idsel_inv_1.gds"
    gds.write_bytes(b"\x00\x06no stream here\xff\xfe")
    with pytest.raises(LefError, match="cannot read"):
        lef_of(built, "idsel_inv_1", gds)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_main_writes_every_abstract(built, tmp_path, monkeypatch):
    monkeypatch.chdir(built)
    out = tmp_path / "lef"
    assert main([*LIBRARY, "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(
        [f"{cell}.lef" for cell in LIBRARY] + ["idsel_site.lef"])


def test_main_refuses_schematic_ports_out_of_order(root, monkeypatch, capsys):
    schematic = root / "cells" / "idsel_inv_1.spice"
    schematic.write_text(schematic.read_text().replace(".subckt idsel_inv_1 A Y VDD VSS",
                                                       ".subckt idsel_inv_1 Y A VDD VSS"))
    monkeypatch.chdir(root)
    assert main(["idsel_inv_1", "--out", "lef"]) == 1
    assert ("idsel_inv_1: the schematic's ports Y A VDD VSS are not the manifest's A Y VDD VSS"
            in capsys.readouterr().err)
    assert not (root / "lef").exists()


def test_main_fails_on_a_missing_gds(work, monkeypatch, capsys):
    monkeypatch.chdir(work)
    assert main(["idsel_inv_1", "--out", "lef"]) == 1
    assert "idsel_inv_1: no GDS at build/gds/idsel_inv_1.gds" in capsys.readouterr().err


def test_main_writes_nothing_on_a_missing_gds(work, monkeypatch):
    monkeypatch.chdir(work)
    main(["idsel_inv_1", "--out", "lef"])
    out = work / "lef"
    assert not out.exists() or list(out.iterdir()) == []


def test_main_refuses_a_schematic_that_is_not_utf8(root, monkeypatch, capsys):
    schematic = root / "cells" / "idsel_inv_1.spice"
    schematic.write_bytes(schematic.read_bytes().replace(b"Inverter", b"Inverter \xe9"))
    monkeypatch.chdir(root)
    assert main(["idsel_inv_1", "--out", "lef"]) == 1
    err = capsys.readouterr().err
    assert err.startswith("idsel.lef: cells/idsel_inv_1.spice is not UTF-8 text (byte ")
    assert err.count("\n") == 1
