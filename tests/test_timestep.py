# ----------------------------------------------------------------------
# test_timestep.py  Comparison of tables at two time steps
# ----------------------------------------------------------------------

import pytest

from idsel.characterise.timestep import DELAYS, StudyError, greatest_difference, main


def figures(rise, fall):
    """One arc whose rise and fall tables hold one changed entry each, in ns."""
    tables = {}
    for kind, changed in (("cell_rise", rise), ("cell_fall", fall)):
        tables[kind] = [[0.1] * 7 for _ in range(7)]
        tables[kind][2][5] = changed
    return {"arcs": [{"pin": "A", **tables}]}


@pytest.mark.parametrize("coarse, fine", [
    pytest.param(figures(0.1004, 0.1002), figures(0.1, 0.1), id="coarse above"),
    pytest.param(figures(0.1, 0.1), figures(0.1004, 0.1002), id="fine above"),
])
def test_the_greatest_difference_is_found_in_either_order(coarse, fine):
    difference, where = greatest_difference(coarse, fine, DELAYS)
    assert difference == pytest.approx(0.4)
    assert where == "A cell_rise at 0.12 ns, 0.1 pF"


def test_a_fall_table_can_hold_the_greatest():
    difference, where = greatest_difference(figures(0.1001, 0.1006), figures(0.1, 0.1), DELAYS)
    assert (round(difference, 6), where) == (0.6, "A cell_fall at 0.12 ns, 0.1 pF")


def test_tables_of_other_shapes_fail():
    short = figures(0.1, 0.1)
    short["arcs"][0]["cell_rise"].pop()
    with pytest.raises(ValueError):
        greatest_difference(figures(0.1, 0.1), short, DELAYS)


def test_no_arc_fails():
    with pytest.raises(StudyError):
        greatest_difference({"arcs": []}, {"arcs": []}, DELAYS)


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_workers_under_one_are_refused_in_one_line(capsys, workers):
    assert main(["idsel_inv_1", "--workers", workers]) == 1
    assert capsys.readouterr().err == f"idsel.characterise.timestep: --workers must be 1 or more, not {workers}\n"
