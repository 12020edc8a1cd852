# ----------------------------------------------------------------------
# test_step.py  Maximum step of each point from its output edge
# ----------------------------------------------------------------------

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import combinational, corners, sequential
from idsel.characterise.combinational import EDGE_STEPS, Context, edge_step
from idsel.characterise.grid import CONSTRAINT_SLEWS, SLEWS, loads, ramp

PS       = 1e-12
INVERTER = LIBRARY["idsel_inv_1"]
FLOP     = sequential.flop(LIBRARY["idsel_dff_1"])
TYP      = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")["typ"]
STEP     = 10 * PS
FIXTURES = REPOSITORY / "tests" / "fixtures"


# ----------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge, step", [
    (99.9 * PS,  9.99 * PS),
    (100.0 * PS, 10.0 * PS),
    (100.1 * PS, 10.0 * PS),
    (24.0 * PS,  2.4 * PS),
])
def test_a_tenth_of_the_edge_and_never_above_the_step(edge, step):
    assert EDGE_STEPS == 10
    assert edge_step(edge, STEP) == pytest.approx(step)


@pytest.mark.parametrize("edges", [(24 * PS, 60 * PS), (60 * PS, 24 * PS)], ids=["rise shorter", "fall shorter"])
def test_the_shorter_edge_sets_the_step(edges):
    context = Context(INVERTER, TYP, None, STEP)
    assert combinational.point_step(context, STEP, edges) == pytest.approx(2.4 * PS)


def test_a_point_is_made_finer_once():
    context = Context(INVERTER, TYP, None, STEP)
    assert combinational.point_step(context, 2.4 * PS, (20 * PS, 20 * PS)) == 2.4 * PS


# ----------------------------------------------------------------------
# Stand-in pools
# ----------------------------------------------------------------------

def point_lines(deck):
    """The load and maximum step of each point of a deck, in its order."""
    found, load = [], None
    for line in deck.splitlines():
        if line.startswith("alter Cload"):
            load = float(line.split()[2])
        elif line.startswith("tran "):
            found.append((load, float(line.split()[1])))
    return found


class Edges:
    """A stand-in pool whose output edges last edge(load, step) and whose delay is the step of its run."""

    def __init__(self, edge, settled=lambda load, step: True):
        self.edge, self.settled = edge, settled
        self.calls = []

    def __call__(self, groups):
        self.calls.append(sum(len(point_lines(group.deck)) for group in groups))
        found = {}
        for group in groups:
            points = point_lines(group.deck)
            values = {}
            for name in group.expected:
                index, quantity = int(name.split("_")[0][1:]), name.split("_", 1)[1]
                load, step = points[index]
                values[name] = self.value(quantity, load, step)
            found[group.key] = values
        return found

    def value(self, quantity, load, step):
        if quantity.startswith("slew"):
            return self.edge(load, step)
        if quantity.startswith("delay"):
            return step
        if quantity.startswith("settled"):
            return self.level(quantity, load, step)
        return 1e-15

    def level(self, quantity, load, step):
        offset = 0.0 if self.settled(load, step) else 0.1
        return offset if quantity == "settled_1" else 3.3 - offset


class ClockEdges(Edges):
    def level(self, quantity, load, step):
        offset = 0.0 if self.settled(load, step) else 0.1
        return 3.3 * sequential.SEQUENCE[int(quantity.rsplit("_", 1)[1])][2] + offset


def short_at_first_load(load, step):
    return 24 * PS if load < 2e-15 else 150 * PS


def inverter_rows(pool):
    context = Context(INVERTER, TYP, FIXTURES / "idsel_inv_1.spice", STEP)
    arc = combinational.arcs(INVERTER)[0]
    rows, _ = combinational.run_grids(context, [(arc, ())], pool)
    return rows[(arc, ())]


# ----------------------------------------------------------------------
# Combinational grid
# ----------------------------------------------------------------------

def test_a_short_edge_runs_again_at_a_tenth_of_it():
    pool = Edges(short_at_first_load)
    rows = inverter_rows(pool)
    assert pool.calls == [49, 7]
    for index in range(len(SLEWS)):
        first = rows[(index, loads(1)[0])]
        assert first["step"] == pytest.approx(2.4 * PS)
        assert first["delay_1"] == pytest.approx(2.4 * PS)
        assert rows[(index, loads(1)[1])]["step"] == STEP


@pytest.mark.parametrize("edge, runs", [(99.9 * PS, 2), (100.0 * PS, 1), (100.1 * PS, 1)])
def test_an_edge_just_past_ten_steps(edge, runs):
    pool = Edges(lambda load, step: edge)
    inverter_rows(pool)
    assert len(pool.calls) == runs


def test_a_point_whose_finer_run_is_shorter_still_runs_no_third_time():
    pool = Edges(lambda load, step: 24 * PS if step == STEP else 20 * PS)
    rows = inverter_rows(pool)
    assert pool.calls == [49, 49]
    assert rows[(0, loads(1)[0])]["step"] == pytest.approx(2.4 * PS)


def test_a_short_edge_that_has_not_settled_runs_again_once_for_both():
    pool = Edges(short_at_first_load, settled=lambda load, step: load > 2e-15 or step < STEP)
    rows = inverter_rows(pool)
    assert pool.calls == [49, 7]
    assert rows[(0, loads(1)[0])]["window"] > rows[(0, loads(1)[1])]["window"]


# ----------------------------------------------------------------------
# Clock grid and constraints
# ----------------------------------------------------------------------

def test_a_short_clock_edge_runs_again_at_a_tenth_of_it():
    pool = ClockEdges(short_at_first_load)
    context = Context(FLOP.cell, TYP, FIXTURES / "idsel_dff_1.spice", STEP)
    rows = sequential.clock_grid(context, FLOP, ["m"], {(0, 1, 0): {"Q": 0.0, "m": 0.0}}, pool)
    assert pool.calls == [49, 7]
    assert rows[(0, loads(1)[0])]["step"] == pytest.approx(2.4 * PS)
    assert rows[(0, loads(1)[0])]["delay_rise"] == pytest.approx(2.4 * PS)
    assert rows[(6, loads(1)[-1])]["step"] == STEP


def test_each_constraint_clock_slew_takes_the_step_of_its_reference_point():
    rows = {(SLEWS.index(slew), FLOP.constraint_load): {"step": (index + 1) * PS}
            for index, slew in enumerate(CONSTRAINT_SLEWS)}
    assert sequential.reference_steps(FLOP, rows) == {0.02: 1 * PS, 0.3: 2 * PS, 3.0: 3 * PS}


@pytest.mark.parametrize("work", ["constraint", "pulse"])
def test_every_search_runs_at_its_clock_slews_step(monkeypatch, work):
    refs = {slew: {"rise": reference * PS, "fall": reference * PS}
            for slew, reference in zip(CONSTRAINT_SLEWS, (400, 500, 600))}
    slew_of = {round(refs[slew]["rise"] / PS): slew for slew in CONSTRAINT_SLEWS}
    seen = {}

    # Each run's window past its criterion time names its reference, and so
    # its clock slew.
    def margin(session, context, flop, clock_points, data_points, at, end, rising, step=None):
        slew = slew_of[round((end - at) / (sequential.WINDOW - sequential.CRITERION) / PS)]
        seen.setdefault(slew, set()).add(step)
        if work == "pulse":
            return clock_points[-1][0] - clock_points[1][0] - ramp(slew) * 1e-9 - 200 * PS
        return (clock_points[-2][0] + clock_points[-1][0]) / 2 - (data_points[-2][0] + data_points[-1][0]) / 2 \
            - 50 * PS

    monkeypatch.setattr(sequential, "margin_run", margin)
    context = Context(FLOP.cell, TYP, None, STEP)
    steps = {0.02: 1 * PS, 0.3: 2 * PS, 3.0: 3 * PS}
    if work == "constraint":
        sequential.constraint_work(context, FLOP, "setup", "rise", refs, steps=steps)(None)
    else:
        sequential.pulse_work(context, FLOP, "high", 1, refs, steps)(None)
    assert seen == {slew: {step} for slew, step in steps.items()}


def test_without_steps_a_search_runs_at_the_characterisers_own(monkeypatch):
    seen = set()

    def margin(session, context, flop, clock_points, data_points, at, end, rising, step=None):
        seen.add(step)
        return (clock_points[-2][0] + clock_points[-1][0]) / 2 - (data_points[-2][0] + data_points[-1][0]) / 2 \
            - 50 * PS

    monkeypatch.setattr(sequential, "margin_run", margin)
    context = Context(FLOP.cell, TYP, None, STEP)
    refs = {slew: {"rise": 400 * PS, "fall": 400 * PS} for slew in CONSTRAINT_SLEWS}
    sequential.constraint_work(context, FLOP, "setup", "rise", refs)(None)
    assert seen == {None}
