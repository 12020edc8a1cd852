# ----------------------------------------------------------------------
# test_liberty.py  Committed Liberty files across the five corners
# ----------------------------------------------------------------------

import shutil

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import corners
from idsel.characterise.grid import SLEWS, loads
from idsel.verilog import delays

CORNERS  = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")
INVERTER = LIBRARY["idsel_inv_1"]

# review cases S1 and S2: (slower corner, faster corner) of the rising delay
INVERSIONS = (("slow_cold", "slow"), ("fast", "fast_hot"))


def rising(folder, corner):
    """The inverter's rising delay at the largest slew and smallest load, read by OpenSTA."""
    timing = delays(INVERTER, folder / CORNERS[corner].liberty.name, slew=SLEWS[-1], load=loads(1)[0])
    return timing["A", "Y"][0]


def broken(folder):
    return [f"{slower} is not slower than {faster}" for slower, faster in INVERSIONS
            if not rising(folder, slower) > rising(folder, faster)]


def test_the_corners_show_the_inversion_of_a_slow_ramp():
    assert broken(REPOSITORY / "lib") == []


@pytest.mark.parametrize("slower, faster", INVERSIONS)
def test_swapped_files_break_the_inversion(tmp_path, slower, faster):
    shutil.copytree(REPOSITORY / "lib", tmp_path / "lib")
    first, second = (tmp_path / "lib" / CORNERS[name].liberty.name for name in (slower, faster))
    first.rename(tmp_path / "swap")
    second.rename(first)
    (tmp_path / "swap").rename(second)
    assert broken(tmp_path / "lib") == [f"{slower} is not slower than {faster}"]
