# ----------------------------------------------------------------------
# test_lef.py  LEF abstracts from built and damaged GDS
# ----------------------------------------------------------------------

import re

import klayout.db as db
import pytest

from idsel.cells import GENERATORS
from idsel.layout import LAYERS
from idsel.lef import LefError, cell_lef, main, schematic_ports, verilog_directions


def lef_of(root, cell, gds=None):
    cells = root / "cells"
    return cell_lef(cell, gds or root / "build" / "gds" / f"{cell}.gds",
                    schematic_ports(cells / f"{cell}.spice", cell),
                    verilog_directions(cells / f"{cell}.v"))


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

def test_inverter_abstract(built):
    text = lef_of(built, "idsel_inv_1")
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == ["A", "Y", "VDD", "VSS"]
    assert "  SIZE 1.44 BY 5.04 ;" in text
    assert "  CLASS CORE ;" in text
    assert text.endswith("END idsel_inv_1\nEND LIBRARY\n")


@pytest.mark.parametrize("cell, kind", [
    ("idsel_tap_1",  "CORE WELLTAP"),
    ("idsel_fill_1", "CORE SPACER"),
    ("idsel_fill_2", "CORE SPACER"),
])
def test_class_of_cells_without_logic(built, cell, kind):
    text = lef_of(built, cell)
    assert f"  CLASS {kind} ;" in text
    assert re.findall(r"^  PIN (\S+)$", text, re.MULTILINE) == ["VDD", "VSS"]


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
    assert main([*GENERATORS, "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(
        [f"{cell}.lef" for cell in GENERATORS] + ["idsel_site.lef"])


def test_main_fails_on_a_missing_gds(work, monkeypatch, capsys):
    monkeypatch.chdir(work)
    assert main(["idsel_inv_1", "--out", "lef"]) == 1
    assert "idsel_inv_1: no GDS at build/gds/idsel_inv_1.gds" in capsys.readouterr().err


def test_main_writes_nothing_on_a_missing_gds(work, monkeypatch):
    monkeypatch.chdir(work)
    main(["idsel_inv_1", "--out", "lef"])
    out = work / "lef"
    assert not out.exists() or list(out.iterdir()) == []
