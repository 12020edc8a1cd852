# ----------------------------------------------------------------------
# test_search.py  Constraint search, brackets and warm starts
# ----------------------------------------------------------------------

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import corners, search, sequential
from idsel.characterise.combinational import CharacteriseError, Context
from idsel.characterise.grid import CONSTRAINT_SLEWS
from idsel.characterise.search import SearchError, coarse, warm

PS        = 1e-12
FLOP      = sequential.flop(LIBRARY["idsel_dff_1"])
TYP       = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")["typ"]
TOLERANCE = 0.25 * PS

# The times of a table run are rebuilt from its waveform points, which
# costs up to a femtosecond of rounding.
ROUNDING = 1e-15


def threshold(root):
    """A cell that passes from root on, its margin growing with the time past it."""
    return lambda x: x - root


def saturating(root):
    """A margin that flattens far from the root, as the output level does."""
    return lambda x: max(-1.0, min(1.0, (x - root) / (30 * PS)))


def closed(points, answer, slack=0.0):
    """A failing run lies within 0.25 ps before the answer, so the search closed its bracket that far."""
    failing = max(x for x, margin in points if margin < 0)
    return answer - failing <= TOLERANCE + slack


def within(found, root):
    return root <= found.answer <= root + TOLERANCE and closed(found.points, found.answer)


# ----------------------------------------------------------------------
# Coarse bracket
# ----------------------------------------------------------------------

@pytest.mark.parametrize("root", [-812.3 * PS, 0.0, 123.4 * PS, 1499.9 * PS])
def test_coarse_search_finds_the_root(root):
    found = coarse(saturating(root), -1500 * PS, 1500 * PS)
    assert within(found, root)
    assert found.runs <= 20


def test_the_answer_is_the_passing_side():
    found = coarse(threshold(100 * PS), 0, 1000 * PS)
    assert saturating(100 * PS)(found.answer) >= 0


@pytest.mark.parametrize("root, fault", [
    pytest.param(-2000 * PS, "passes at both ends .* never fails", id="never fails"),
    pytest.param(2000 * PS, "fails at both ends .* never passes", id="never passes"),
])
def test_a_coarse_bracket_without_the_answer_fails(root, fault):
    with pytest.raises(SearchError, match=fault):
        coarse(saturating(root), -1500 * PS, 1500 * PS)


def test_a_cell_that_passes_early_and_fails_late_fails():
    with pytest.raises(SearchError, match="wrong way round"):
        coarse(lambda x: -x, -100 * PS, 100 * PS)


def test_a_search_that_never_closes_stops_by_count():
    with pytest.raises(SearchError, match=f"within {search.RUN_LIMIT} runs"):
        coarse(lambda x: 1.0 if x > 0.5 * PS else -1.0, 0, 1e-9, tolerance=1e-30)


# ----------------------------------------------------------------------
# Warm starts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("shift", [150 * PS, -150 * PS], ids=["later", "earlier"])
def test_a_warm_start_that_misses_by_150_ps_is_widened(shift):
    root = 200 * PS + shift
    found = warm(saturating(root), 200 * PS, -2000 * PS, 2000 * PS)
    assert within(found, root)
    assert found.runs <= 14


@pytest.mark.parametrize("guess", [-1900 * PS, 1900 * PS], ids=["far below", "far above"])
def test_a_neighbour_far_off_is_widened_to(guess):
    found = warm(saturating(37 * PS), guess, -2000 * PS, 2000 * PS)
    assert within(found, 37 * PS)


def test_a_good_warm_start_needs_few_runs():
    found = warm(saturating(412.6 * PS), 410 * PS, -2000 * PS, 2000 * PS)
    assert within(found, 412.6 * PS)
    assert found.runs <= 7


@pytest.mark.parametrize("root, fault", [
    pytest.param(-3000 * PS, "passes everywhere", id="never fails"),
    pytest.param(3000 * PS, "fails everywhere", id="never passes"),
])
def test_a_warm_start_that_never_brackets_fails(root, fault):
    with pytest.raises(SearchError, match=fault):
        warm(saturating(root), 0, -2000 * PS, 2000 * PS)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_the_parallelogram_of_three_neighbours():
    answers = {(0, 0): 10.0, (1, 0): 25.0, (0, 1): 4.0}
    assert sequential.guess(answers, 1, 1, {}, sequential.TABLES[("setup", "rise")], -1) == 19.0


@pytest.mark.parametrize("kind, sign, expected", [("setup", -1, 70.0), ("hold", 1, 130.0)])
def test_a_new_clock_slew_shifts_by_the_change_in_clock_to_q(kind, sign, expected):
    refs = {CONSTRAINT_SLEWS[0]: {"rise": 400.0, "fall": 380.0}, CONSTRAINT_SLEWS[1]: {"rise": 430.0, "fall": 380.0}}
    table = {"output": "rise"}
    assert sequential.guess({(0, 0): 100.0}, 0, 1, refs, table, sign) == expected


def truth(kind, data_slew, clock_slew):
    """A made-up constraint surface whose neighbours lie 150 ps and more apart."""
    base = 120 if kind == "setup" else -40
    return (base + 150 * CONSTRAINT_SLEWS.index(data_slew) - 95 * CONSTRAINT_SLEWS.index(clock_slew)
            + 40 * data_slew) * PS


def fake_margins(kind, runs):
    """A margin run that reads the data and clock times from the points, as the cell would see them."""
    def margin(session, context, flop, clock_points, data_points, at, end, rising, step=None):
        clock_time = (clock_points[-2][0] + clock_points[-1][0]) / 2
        data_time = (data_points[-2][0] + data_points[-1][0]) / 2
        clock_slew = round((clock_points[-1][0] - clock_points[-2][0]) * 0.6e9, 6)
        data_slew = round((data_points[-1][0] - data_points[-2][0]) * 0.6e9, 6)
        x = clock_time - data_time if kind == "setup" else data_time - clock_time
        value = x - truth(kind, data_slew, clock_slew)
        runs.setdefault((data_slew, clock_slew), []).append((x, value))
        return value
    return margin


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_table_with_150_ps_steps_is_found(monkeypatch, kind):
    runs = {}
    monkeypatch.setattr(sequential, "margin_run", fake_margins(kind, runs))
    context = Context(FLOP.cell, TYP, None, 10 * PS)
    refs = {slew: {"rise": 400 * PS, "fall": 420 * PS} for slew in CONSTRAINT_SLEWS}
    answer = sequential.constraint_work(context, FLOP, kind, "rise", refs)(None)
    for i, data_slew in enumerate(CONSTRAINT_SLEWS):
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            expected = truth(kind, data_slew, clock_slew)
            found = answer["values"][i][j] * 1e-9
            assert expected - ROUNDING <= found <= expected + TOLERANCE + ROUNDING
            assert closed(runs[(data_slew, clock_slew)], found, ROUNDING)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_table_that_follows_a_lead_finds_its_own_answers_in_fewer_runs(monkeypatch, kind):
    runs = {}
    monkeypatch.setattr(sequential, "margin_run", fake_margins(kind, runs))
    context = Context(FLOP.cell, TYP, None, 10 * PS)
    refs = {slew: {"rise": 400 * PS, "fall": 420 * PS} for slew in CONSTRAINT_SLEWS}
    alone = sequential.constraint_work(context, FLOP, kind, "rise", refs)(None)

    # The lead lies 30 ps off everywhere, so every search after the first
    # starts within a rounding of its answer.
    lead = [[value + 0.030 for value in row] for row in alone["values"]]
    runs.clear()
    followed = sequential.constraint_work(context, FLOP, kind, "rise", refs, lead)(None)
    for i, data_slew in enumerate(CONSTRAINT_SLEWS):
        for j, clock_slew in enumerate(CONSTRAINT_SLEWS):
            expected = truth(kind, data_slew, clock_slew)
            found = followed["values"][i][j] * 1e-9
            assert expected - ROUNDING <= found <= expected + TOLERANCE + ROUNDING
            assert closed(runs[(data_slew, clock_slew)], found, ROUNDING)
    assert sum(map(sum, followed["runs"])) < sum(map(sum, alone["runs"]))


def test_each_later_path_follows_a_like_one():
    paths = sequential.paths(LIBRARY["idsel_selff2_1"])
    assert {path.key: lead.key for path, lead in sequential.leaders(paths).items()} == {
        "D1": "D0", "S_inverted": "S"}
    assert sequential.leaders(sequential.paths(LIBRARY["idsel_dff_1"])) == {}


@pytest.mark.parametrize("margin, fault", [
    pytest.param(1.0, "never fails", id="never fails"),
    pytest.param(-1.0, "never passes", id="never passes"),
])
def test_a_cell_that_fails_everywhere_or_never_is_an_error(monkeypatch, margin, fault):
    monkeypatch.setattr(sequential, "margin_run", lambda *arguments: margin)
    context = Context(FLOP.cell, TYP, None, 10 * PS)
    refs = {slew: {"rise": 400 * PS, "fall": 420 * PS} for slew in CONSTRAINT_SLEWS}
    with pytest.raises(CharacteriseError, match=f"idsel_dff_1 at typ: setup fall at data slew 0.02 ns, "
                                                f"clock slew 0.02 ns: .*{fault}"):
        sequential.constraint_work(context, FLOP, "setup", "fall", refs)(None)
