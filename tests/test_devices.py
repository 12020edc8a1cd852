# ----------------------------------------------------------------------
# test_devices.py  Device checks and the Magic driver
# ----------------------------------------------------------------------

import re
import time

import klayout.db as db
import pytest

from idsel.devices import Device, DeviceError, clear_stamps, generate

NMOS = Device("sg13_hv_nmos", 0.54)
PMOS = Device("sg13_hv_pmos", 1.78)


def fake_magic(folder, body):
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(0o755)
    return str(script)


def activ_box(gds):
    layout = db.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    index = layout.find_layer(1, 0)
    assert index is not None, f"{gds} has no Activ"
    return db.Region(top.begin_shapes_rec(index)).merged().bbox()


# ----------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------

@pytest.mark.parametrize("device, cause", [
    pytest.param(Device("sg13_hv_nmos", 0.545),               "off the 10 nm grid",     id="width off the grid"),
    pytest.param(Device("sg13_hv_nmos", 0.58, fingers=2),     "under 0.3 um",           id="finger under 0.3 um"),
    pytest.param(Device("nokit_nmos", 0.54),                  "type nokit_nmos",        id="type not in the kit"),
    pytest.param(Device("sg13_hv_nmos", 0.54, length=0.44),   "under 0.45 um (Gat.a3)", id="NMOS length under Gat.a3"),
    pytest.param(Device("sg13_hv_pmos", 1.78, length=0.39),   "under 0.4 um (Gat.a4)",  id="PMOS length under Gat.a4"),
])
def test_validate_refuses(device, cause):
    with pytest.raises(DeviceError, match=re.escape(cause)) as caught:
        device.validate()
    assert str(caught.value).startswith(device.name)


@pytest.mark.parametrize("device", [
    pytest.param(Device("sg13_hv_nmos", 0.30),                id="width 0.30"),
    pytest.param(Device("sg13_hv_pmos", 0.60, fingers=2),     id="two fingers of 0.30"),
    pytest.param(Device("sg13_hv_pmos", 1.78, length=0.40),   id="PMOS length 0.40"),
])
def test_validate_accepts_the_minimum_finger(device):
    assert device.validate() is device


# ----------------------------------------------------------------------
# Magic
# ----------------------------------------------------------------------

def test_generate_draws_both_types(tmp_path):
    paths = generate([NMOS, PMOS, NMOS], tmp_path / "devices")
    assert set(paths) == {NMOS, PMOS}
    for device, gds in paths.items():
        assert gds.name == f"{device.name}.gds"
        assert activ_box(gds).height() == round(device.width * 1000)


ERROR_PRINTED   = 'echo "Error parsing the device parameters"\nexit 0\n'
NOTHING_WRITTEN = "exit 0\n"
DRIVER_ERROR    = ('read name rest < "$IDSEL_DEVICE_LIST"\n'
                   'echo "IDSEL-ERROR $name: gencell refused the parameters"\nexit 1\n')


@pytest.mark.parametrize("body, cause", [
    pytest.param(ERROR_PRINTED,   "Error parsing",   id="error printed, exit 0"),
    pytest.param(NOTHING_WRITTEN, "wrote no GDS",    id="no GDS written"),
    pytest.param(DRIVER_ERROR,    "gencell refused", id="driver error, exit 1"),
])
def test_generate_fails_on_magic_trouble(tmp_path, body, cause):
    magic = fake_magic(tmp_path, body)
    with pytest.raises(DeviceError, match=cause) as caught:
        generate([NMOS], tmp_path / "devices", magic=magic)
    assert NMOS.name in str(caught.value)


@pytest.fixture(scope="module")
def two_runs(tmp_path_factory):
    """The NMOS drawn twice into separate run folders."""
    root = tmp_path_factory.mktemp("repeat")
    first = generate([NMOS], root / "first")[NMOS]

    # Wait a second between the runs: Magic stamps the wall-clock second
    # into each GDS header, and two quick runs could share it.
    time.sleep(1.0)
    second = generate([NMOS], root / "second")[NMOS]
    return first, second


def test_generate_repeats_the_structure_names(two_runs):
    names = []
    for gds in two_runs:
        layout = db.Layout()
        layout.read(str(gds))
        names.append(sorted(cell.name for cell in layout.each_cell()))
    assert names[0] == names[1]


def test_generate_repeats_the_bytes(two_runs):
    first, second = two_runs
    assert first.read_bytes() == second.read_bytes()


def test_clear_stamps_refuses_a_cut_gds(tmp_path):
    gds = generate([NMOS], tmp_path / "devices")[NMOS]
    whole = gds.read_bytes()
    gds.write_bytes(whole[:len(whole) - 3])
    with pytest.raises(DeviceError, match="not a whole GDS file"):
        clear_stamps(gds)
