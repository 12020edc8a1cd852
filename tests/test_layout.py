# ----------------------------------------------------------------------
# test_layout.py  Device placement and band clipping
# ----------------------------------------------------------------------

import klayout.db as db
import pytest

from idsel.devices import Device, generate
from idsel.layout import CellLayout, LayoutError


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
