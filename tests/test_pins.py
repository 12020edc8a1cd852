# ----------------------------------------------------------------------
# test_pins.py  Via1 landings of every signal pin on Metal2 tracks
# ----------------------------------------------------------------------

import shutil

import klayout.db as db
import pytest

from conftest import LIBRARY
from idsel.kit import RULES
from idsel.template import METAL2_PITCH
from test_lef import macro

# The cut with its enclosure: V1.c on every side and V1.c1 on one pair of
# opposite sides, the pair either way round.
CUT       = RULES["V1.a"]
ENCLOSURE = RULES["V1.c"]
ENDCAP    = RULES["V1.c1"]
SHAPES    = ((CUT / 2 + ENDCAP, CUT / 2 + ENCLOSURE), (CUT / 2 + ENCLOSURE, CUT / 2 + ENDCAP))

# Section 2.1 of the plan asks two landings from four sites up
TWO_FROM_SITES = 4


def landings(rectangles, dbu, width):
    """The Metal2 tracks inside the cell on which a Via1 lands on the pin's Metal1."""
    metal = db.Region([db.Box(*rectangle[1:]) for rectangle in rectangles if rectangle[0] == "Metal1"]).merged()
    if metal.is_empty():
        return []
    frame = metal.bbox()
    found = []
    track = 1
    while round(track * METAL2_PITCH * dbu) < round(width * dbu):
        x = round(track * METAL2_PITCH * dbu)
        for half_x, half_y in SHAPES:
            half_x, half_y = round(half_x * dbu), round(half_y * dbu)
            column = db.Region(db.Box(x - half_x, frame.bottom, x + half_x, frame.top))
            gaps = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in (column - metal).each())
            free, start = [], frame.bottom
            for bottom, top in gaps:
                if bottom > start:
                    free.append(bottom - start)
                start = max(start, top)
            free.append(frame.top - start)
            if max(free) >= 2 * half_y:
                found.append(round(track * METAL2_PITCH, 3))
                break
        track += 1
    return found


def pin_faults(name, found):
    cell = LIBRARY[name]
    faults = []
    for pin in cell.signal_pins:
        tracks = landings(found["shapes"].get(pin.name, []), found["dbu"], found["size"][0] / found["dbu"])
        wanted = 2 if cell.sites >= TWO_FROM_SITES else 1
        if len(tracks) < wanted:
            faults.append(f"{name} pin {pin.name} lands Via1 on {len(tracks)} Metal2 tracks "
                          f"({', '.join(map(str, tracks)) or 'none'}), not {wanted}")
    return faults


# ----------------------------------------------------------------------
# Landings of made-up pins
# ----------------------------------------------------------------------

def box(x1, y1, x2, y2):
    return ["Metal1", round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)]


@pytest.mark.parametrize("rectangles, tracks", [
    pytest.param([box(0.855, 1.0, 1.065, 1.29)],              [0.96],       id="exact fit upright"),
    pytest.param([box(0.815, 1.0, 1.105, 1.21)],              [0.96],       id="exact fit lying"),
    pytest.param([box(0.86, 1.0, 1.065, 1.29)],               [],           id="0.005 too narrow"),
    pytest.param([box(0.855, 1.0, 1.065, 1.285)],             [],           id="0.005 too short"),
    pytest.param([box(0.855, 1.0, 1.065, 1.15), box(0.855, 1.15, 1.065, 1.29)], [0.96], id="two abutting pieces"),
    pytest.param([box(0.855, 1.0, 1.065, 1.1), box(0.855, 1.2, 1.065, 1.29)],   [],     id="two pieces apart"),
    pytest.param([box(0.335, 1.55, 1.105, 1.81)],             [0.48, 0.96], id="two tracks"),
    pytest.param([["Metal2", 855, 1000, 1065, 1290]],         [],           id="other layer"),
])
def test_landings_of_a_pin(rectangles, tracks):
    assert landings(rectangles, 1000, 1.44) == tracks


def test_the_cell_edge_is_no_track():
    assert landings([box(1.335, 1.0, 1.545, 1.29)], 1000, 1.44) == []


@pytest.mark.parametrize("rectangles, faults", [
    pytest.param([box(0.335, 1.55, 1.105, 1.81)], [], id="two landings"),
    pytest.param([box(0.815, 1.55, 1.105, 1.81)],
                 ["idsel_dff_1 pin D lands Via1 on 1 Metal2 tracks (0.96), not 2"], id="one landing"),
])
def test_a_wide_cell_needs_two_landings(rectangles, faults):
    found = {"dbu": 1000, "size": [14400, 5040],
             "shapes": {"D": rectangles, "CLK": [box(0.335, 1.55, 1.105, 1.81)], "Q": [box(0.335, 1.55, 1.105, 1.81)]}}
    assert pin_faults("idsel_dff_1", found) == faults


def test_a_narrow_cell_needs_one_landing():
    found = {"dbu": 1000, "size": [1440, 5040], "shapes": {"A": [box(0.815, 1.55, 1.105, 1.81)], "Y": []}}
    assert pin_faults("idsel_inv_1", found) == ["idsel_inv_1 pin Y lands Via1 on 0 Metal2 tracks (none), not 1"]


# ----------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", [name for name, cell in LIBRARY.items() if cell.signal_pins])
def test_every_signal_pin_lands_on_the_metal2_grid(written, tmp_path, name):
    shutil.copy(written / f"{name}.lef", tmp_path)
    assert pin_faults(name, macro(tmp_path, name)) == []
