# ----------------------------------------------------------------------
# test_layout.py  Device placement and band clipping
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from conftest import LIBRARY
from idsel.devices import Device, generate
from idsel.kit import RULES
from idsel.layout import LAYERS, CellLayout, LayoutError
from idsel.template import METAL2_PITCH

METAL2 = (10, 0)
VIA1   = (19, 0)


def device_gds(path, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("device")
    for layer, box in layers:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def test_device_on_metal2_is_refused(tmp_path):
    gds = device_gds(tmp_path / "metal2.gds", [((1, 0), (0, 0, 1130, 540)), ((10, 0), (0, 0, 300, 300))])
    with pytest.raises(LayoutError, match="unexpected layer 10/0"):
        CellLayout("idsel_inv_1", 3).place(gds, 0.155, 0.39)


def test_device_without_activ_is_refused(tmp_path):
    gds = device_gds(tmp_path / "empty.gds", [((5, 0), (0, 0, 450, 900))])
    with pytest.raises(LayoutError, match="has no Activ"):
        CellLayout("idsel_inv_1", 3).place(gds, 0.155, 0.39)


def test_surrounds_are_clipped_to_the_cell(tmp_path):
    pmos = Device("sg13_hv_pmos", 1.78)
    gds = generate([pmos], tmp_path / "devices")[pmos]
    cell = CellLayout("idsel_inv_1", 3)
    placed = cell.place(gds, 0.155, 2.87)
    assert placed.activ == pytest.approx((0.155, 2.87, 1.285, 4.65))
    assert cell.surrounds["NWell"].bbox().left < 0

    cell.template_bands()
    cell.rails()
    cell.finish(["VDD", "VSS"])
    for layer in ("NWell", "pSD", "ThickGateOx"):
        box = db.Region(cell.top.shapes(cell.index[layer])).bbox()
        assert (box.left, box.right) == (0, 1440), layer


def test_box_off_the_grid_is_refused():
    cell = CellLayout("idsel_inv_1", 3)
    with pytest.raises(LayoutError, match=r"^idsel_inv_1: Metal1 box \(0.000, 0.000, 0.237, 0.160\) is off the 0.005 um grid$"):
        cell.rect("Metal1", 0, 0, 0.2375, 0.16)


def test_failed_write_leaves_the_old_gds(tmp_path, monkeypatch):
    target = tmp_path / "idsel_fill_1.gds"
    target.write_bytes(b"older")
    cell = CellLayout("idsel_fill_1", 1)
    cell.template_bands()
    cell.rails()
    cell.finish(["VDD", "VSS"])

    def fail(path, options):
        open(path, "wb").write(b"half")
        raise RuntimeError("disk full")

    monkeypatch.setattr(cell.layout, "write", fail)
    with pytest.raises(RuntimeError, match="disk full"):
        cell.write(target)
    assert target.read_bytes() == b"older"
    assert [path.name for path in tmp_path.iterdir()] == ["idsel_fill_1.gds"]


# ----------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------

def flip_flop(built):
    layout = db.Layout()
    layout.read(str(built / "build" / "gds" / "idsel_dff_1.gds"))
    return layout, layout.top_cells()[0]


def test_flip_flop_draws_no_metal2_or_via(built):
    layout, top = flip_flop(built)
    drawn = {(layout.get_info(index).layer, layout.get_info(index).datatype)
             for index in layout.layer_indexes() if not top.shapes(index).is_empty()}
    assert METAL2 not in drawn and VIA1 not in drawn
    assert drawn <= set(LAYERS.values())


@pytest.mark.parametrize("pin", ["D", "CLK", "Q"])
def test_flip_flop_pin_takes_a_via_on_two_metal2_tracks(built, pin):
    layout, top = flip_flop(built)
    (label,) = [shape.text for shape in top.shapes(layout.find_layer(*LAYERS["Metal1.text"])).each()
                if shape.is_text() and shape.text.string == pin]
    pins = db.Region(top.shapes(layout.find_layer(*LAYERS["Metal1.pin"]))).merged()
    (shape,) = [polygon for polygon in pins.each() if polygon.inside(label.trans.disp.to_p())]

    # Shrink the pin by one database unit less than the half landing, so
    # that a landing which fits exactly still leaves a sliver.
    half = round((RULES["V1.a"] / 2 + RULES["V1.c1"]) * 1000)
    core = db.Region(shape).sized(1 - half)
    pitch = round(METAL2_PITCH * 1000)
    width = LIBRARY["idsel_dff_1"].sites * pitch
    tracks = [x for x in range(pitch, width, pitch)
              if not (core & db.Region(db.Box(x - 1, -width, x + 1, width))).is_empty()]
    assert len(tracks) >= 2, tracks
    assert label.x in tracks
