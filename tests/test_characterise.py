# ----------------------------------------------------------------------
# test_characterise.py  Characteriser runs, tables and bad input
# ----------------------------------------------------------------------

import fcntl
import filecmp
import json
import os
from pathlib import Path

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import combinational, corners, decks, ngspice
from idsel.characterise.__main__ import characterise_cell, main, write_liberty
from idsel.characterise.combinational import Arc, CharacteriseError, Context
from idsel.characterise.corners import CornerError
from idsel.characterise.function import Function, FunctionError
from idsel.characterise.grid import SLEWS, loads
from idsel.characterise.liberty import LibertyError, library
from idsel.characterise.ngspice import SimulationError
from idsel.characterise.run import Runner
from idsel.manifest import Cell, Pin

FIXTURES      = REPOSITORY / "tests" / "fixtures"
SPECIFICATION = REPOSITORY / "signoff" / "idsel.limits.toml"
CORNERS       = corners.load(SPECIFICATION)
INVERTER      = LIBRARY["idsel_inv_1"]


# ----------------------------------------------------------------------
# Output of ngspice
# ----------------------------------------------------------------------

def test_results_read_every_expected_figure():
    text = "Circuit: x\nresult p0_delay_1 = 1.25E-10\nresult leakage_0 = 3\n"
    assert ngspice.results(text, ["p0_delay_1", "leakage_0"]) == {"p0_delay_1": 1.25e-10, "leakage_0": 3.0}


@pytest.mark.parametrize("text, fault", [
    pytest.param("result delay_1 = \n", "delay_1 has no value", id="empty measure"),
    pytest.param("result other = 1\n", "no value for delay_1", id="missing measure"),
    pytest.param("result delay_1 1e-10\n", "does not read", id="garbled line"),
    pytest.param("result delay_1 = 1e-10 ps\n", "does not read", id="two words"),
    pytest.param("result delay_1 = fast\n", "is not a number", id="word for number"),
    pytest.param("result delay_1 = nan\n", "is not finite", id="not finite"),
    pytest.param("result delay_1 = 1\nresult delay_1 = 2\n", "printed twice", id="printed twice"),
    pytest.param("Error: no such vector v(q)\nresult delay_1 = 1\n", "ngspice error", id="error line"),
    pytest.param("meas tran delay_1 trig v(a) val=1 rise=3 targ v(y) val=1 fall=1 failed!\n"
                 "result delay_1 = 1\n", "ngspice error", id="failed measure"),
])
def test_bad_output_fails(text, fault):
    with pytest.raises(SimulationError, match=fault):
        ngspice.results(text, ["delay_1"])


def _deck(control):
    return "\n".join(["* test deck", "V1 a 0 pwl(0 0 1n 1)", "R1 a 0 1k", ".control", "set num_threads=1",
                      *control, ".endc", ".end"]) + "\n"


def test_a_failed_measure_in_a_real_run_fails(tmp_path):
    deck = _deck(["tran 10p 2n", "meas tran late when v(a)=5", 'echo "result late = $&late"'])
    with pytest.raises(SimulationError, match="late|ngspice error"):
        ngspice.run(deck, tmp_path / "run", ["late"])


def test_an_error_mid_run_fails(tmp_path):
    deck = _deck(["tran 10p 2n", "alter @Vnone[pwl] = [ 0 0 1n 1 ]", "tran 10p 2n",
                  "meas tran half when v(a)=0.5", 'echo "result half = $&half"'])
    with pytest.raises(SimulationError, match="ngspice error"):
        ngspice.run(deck, tmp_path / "run", ["half"])


def test_a_clean_run_reads(tmp_path):
    deck = _deck(["tran 10p 2n", "meas tran half when v(a)=0.5", 'echo "result half = $&half"'])
    assert ngspice.run(deck, tmp_path / "run", ["half"])["half"] == pytest.approx(0.5e-9, rel=1e-3)


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def test_the_five_corners_of_the_specification():
    assert list(CORNERS) == ["typ", "slow", "slow_cold", "fast", "fast_hot"]
    assert CORNERS["slow_cold"].liberty.name == "idsel_slow_3p00V_m40C.lib"
    assert (CORNERS["fast_hot"].process, CORNERS["fast_hot"].vdd, CORNERS["fast_hot"].temperature) == \
        ("ff", 3.6, 125.0)


def test_a_corner_outside_the_specification_is_refused():
    with pytest.raises(CornerError, match="corner fast_cold is not in the specification"):
        corners.pick(CORNERS, ["fast_cold"])


def test_another_kit_is_refused(tmp_path):
    other = tmp_path / "limits.toml"
    other.write_text(SPECIFICATION.read_text().replace('kit  = "ihp-sg13g2"', 'kit  = "nokit"'))
    with pytest.raises(CornerError, match="is for kit 'nokit', not ihp-sg13g2"):
        corners.load(other)


@pytest.mark.parametrize("text, fault", [
    pytest.param(None, "no specification", id="missing"),
    pytest.param('kit = "ihp-sg13g2"\n[[corner]\n', "cannot read", id="garbled"),
    pytest.param('kit = "ihp-sg13g2"\n', "names no corner", id="no corner"),
    pytest.param('kit = "ihp-sg13g2"\n[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n'
                 'lib = ["a.lib"]\n', "vdd = 'high' is not a number", id="word for vdd"),
])
def test_bad_specification_fails(tmp_path, text, fault):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CornerError, match=fault):
        corners.load(path)


# ----------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------

def test_functions_evaluate():
    mux = Function("(S&A1)|(!S&A0)")
    assert mux.pins == ["A0", "A1", "S"]
    assert mux({"S": True, "A1": True, "A0": False}) and not mux({"S": False, "A1": True, "A0": False})
    assert Function("A^B")({"A": True, "B": False})


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A+B", "A B"])
def test_bad_functions_fail(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_the_inverter_has_one_negative_arc():
    assert combinational.arcs(INVERTER) == [Arc("Y", "A", "negative_unate", ((),))]


def test_a_select_pin_has_an_arc_for_each_sense():
    pins = (Pin("A0", "input"), Pin("A1", "input"), Pin("S", "input"),
            Pin("X", "output", "signal", "(S&A1)|(!S&A0)"))
    mux = Cell("mux", "mux", 5, "logic", "CORE", 1, pins)
    found = {(arc.pin, arc.sense): arc for arc in combinational.arcs(mux)}
    assert len(found[("A0", "positive_unate")].sides) == 2
    assert found[("S", "positive_unate")].when == "!A0&A1"
    assert found[("S", "negative_unate")].when == "A0&!A1"


@pytest.mark.parametrize("delays, slowest", [
    pytest.param({"low": 1.0e-10, "high": 2.0e-10}, "high", id="greater second"),
    pytest.param({"high": 2.0e-10, "low": 1.0e-10}, "high", id="greater first"),
    pytest.param({"first": 1.0e-10, "second": 1.0e-10}, "first", id="equal"),
])
def test_the_slowest_side_state_is_picked(delays, slowest):
    assert combinational.slowest(delays) == slowest


# The probe of each side state of the mux's data arc returns the delays
# given by A1's level, so the wrong side state is the faster one.
@pytest.mark.parametrize("slow", [
    pytest.param({"rise": "A11", "fall": "A10"}, id="A1 high slower rising"),
    pytest.param({"rise": "A10", "fall": "A11"}, id="A1 low slower rising"),
])
def test_the_mux_keeps_the_slowest_side_state_of_each_edge(slow):
    mux = LIBRARY["idsel_mux2_1"]
    arc, = [arc for arc in combinational.arcs(mux) if arc.pin == "A0"]
    context = Context(mux, CORNERS["typ"], FIXTURES / "idsel_inv_1.spice", 1e-11)
    vdd = context.corner.vdd

    def run(groups):
        found = {}
        for group in groups:
            level = "A11" if "_A11_" in group.key else "A10"
            found[group.key] = {name: 0.0 for name in group.expected}
            found[group.key].update({"p0_delay_1": 2e-10 if slow["rise"] == level else 1e-10,
                                     "p0_delay_2": 2e-10 if slow["fall"] == level else 1e-10,
                                     "p0_settled_1": vdd, "p0_settled_2": 0.0})
        return found

    chosen = combinational.choose_sides(context, [arc], run)[arc]
    assert {edge: combinational.side_key(side).split("_")[0] for edge, side in chosen.items()} == slow
    assert arc.when == ""


def test_no_side_state_is_an_error():
    with pytest.raises(CharacteriseError):
        combinational.slowest({})


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def _rows(missing=None):
    rows = {(slew, load): {"delay_1": 1e-10} for slew in range(len(SLEWS)) for load in loads(1)}
    rows.pop(missing, None)
    return rows


def test_a_full_grid_gives_a_table():
    assert combinational.table(_rows(), lambda measured, load: measured["delay_1"], INVERTER)[6][6] == 1e-10


def test_a_missing_grid_point_fails():
    with pytest.raises(CharacteriseError, match="no grid point at slew 0.3 ns, load 0.04 pF"):
        combinational.table(_rows((3, 0.04)), lambda measured, load: measured["delay_1"], INVERTER)


def inverter_figures(rows=7):
    return {"leakage": [{"when": "!A", "power": 1.0}, {"when": "A", "power": 2.0}],
            "pins": {"A": {"rise_capacitance": 0.004, "fall_capacitance": 0.004,
                           "rise_capacitance_range": [0.004, 0.004],
                           "fall_capacitance_range": [0.004, 0.004]}},
            "arcs": [{"output": "Y", "pin": "A", "sense": "negative_unate", "when": "",
                      **{kind: [[0.1] * 7 for _ in range(rows)]
                         for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                      "rise_power", "fall_power")}}]}


def test_liberty_refuses_a_short_table():
    with pytest.raises(LibertyError, match="table is not 7 by 7"):
        library(CORNERS["typ"], [INVERTER], {"idsel_inv_1": inverter_figures(rows=6)})


def _changed(path, value):
    figures = inverter_figures()
    place = figures
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    return figures


@pytest.mark.parametrize("path, value, fault", [
    pytest.param(("arcs", 0, "cell_rise", 3, 4), -0.001, "cell_rise table holds -0.001",   id="negative delay"),
    pytest.param(("arcs", 0, "fall_transition", 0, 6), -1e-6, "fall_transition table holds -1e-06",
                 id="negative transition"),
    pytest.param(("arcs", 0, "cell_fall", 6, 0), float("nan"), "holds nan, not a finite",  id="NaN delay"),
    pytest.param(("arcs", 0, "rise_power", 2, 2), float("inf"), "holds inf, not a finite", id="infinite energy"),
    pytest.param(("pins", "A", "fall_capacitance"), -0.004, "capacitance of pin A holds -0.004",
                 id="negative capacitance"),
    pytest.param(("pins", "A", "rise_capacitance_range", 0), float("nan"), "pin A holds nan",
                 id="NaN capacitance range"),
    pytest.param(("leakage", 1, "power"), float("nan"), "leakage power holds nan",  id="NaN leakage"),
])
def test_liberty_refuses_a_value_that_cannot_be(path, value, fault):
    with pytest.raises(LibertyError, match=f"^idsel_inv_1: .*{fault}"):
        library(CORNERS["typ"], [INVERTER], {"idsel_inv_1": _changed(path, value)})


def test_liberty_keeps_a_negative_energy():
    text = library(CORNERS["typ"], [INVERTER], {"idsel_inv_1": _changed(("arcs", 0, "fall_power", 0, 0), -0.002)})
    assert '"-0.002, 0.1, 0.1' in text


def test_liberty_needs_every_cell_with_arcs():
    with pytest.raises(LibertyError, match="idsel_inv_1 is not characterised at typ"):
        library(CORNERS["typ"], list(LIBRARY.values()), {})


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

class Unsettled:
    """A stand-in for the pool whose output ends offset(extra time, round) volts from its rail."""

    def __init__(self, offset):
        self.offset = offset
        self.calls = 0

    def __call__(self, groups):
        self.calls += 1
        found = {}
        for group in groups:
            extras = [float(text.split()[2]) for text in group.deck.splitlines() if text.startswith("* extra")]
            values = {}
            for name in group.expected:
                index = int(name.split("_")[0][1:])
                window = int(name[-1])
                if "settled" in name:
                    offset = self.offset(extras[index], self.calls)
                    values[name] = offset if window == 1 else 3.3 - offset
                else:
                    values[name] = 1e-10
            found[group.key] = values
        return found


@pytest.fixture
def marked(monkeypatch):
    """Arc decks that name each point's extra time in a comment, for the stand-in pool."""
    original = decks.arc_deck

    def arc_deck(*arguments):
        chosen = arguments[8]
        return "".join(f"* extra {point.extra}\n" for point in chosen) + original(*arguments)

    monkeypatch.setattr(decks, "arc_deck", arc_deck)


def test_an_unsettled_point_is_run_again_with_more_time(marked):
    context = Context(INVERTER, CORNERS["typ"], FIXTURES / "idsel_inv_1.spice", 10e-12)
    arc = combinational.arcs(INVERTER)[0]
    heaviest = combinational.extra_time(loads(1)[-1])
    run = Unsettled(lambda extra, _: 0.0 if extra < heaviest or extra >= 2 * heaviest else 0.1)
    rows, _ = combinational.run_grids(context, [(arc, ())], run)
    assert run.calls == 2
    assert len(rows[(arc, ())]) == 49
    assert rows[(arc, ())][(0, loads(1)[-1])]["window"] == pytest.approx(decks.Point(SLEWS[0], 0, 2 * heaviest, 10e-12).window)


def test_an_output_that_never_settles_fails(marked):
    context = Context(INVERTER, CORNERS["typ"], FIXTURES / "idsel_inv_1.spice", 10e-12)
    arc = combinational.arcs(INVERTER)[0]
    run = Unsettled(lambda _, round: 0.1 / 2 ** round)
    with pytest.raises(CharacteriseError, match="the output never settles"):
        combinational.run_grids(context, [(arc, ())], run)
    assert run.calls == 5


# A point at a static offset fails at its first retry; 10 % is where the
# offset must have shrunk by.
@pytest.mark.parametrize("ratio, calls, fault", [
    pytest.param(1.0,  2, "Y stays 100.0 mV from its rail after twice the time", id="static"),
    pytest.param(0.91, 2, "Y stays 91.0 mV from its rail after twice the time",  id="shrinks 9 %"),
    pytest.param(0.89, 5, "the output never settles",                           id="shrinks 11 %"),
])
def test_an_output_at_a_static_offset_fails_at_once(marked, ratio, calls, fault):
    context = Context(INVERTER, CORNERS["typ"], FIXTURES / "idsel_inv_1.spice", 10e-12)
    arc = combinational.arcs(INVERTER)[0]
    run = Unsettled(lambda _, round: 0.1 * ratio ** (round - 1))
    with pytest.raises(CharacteriseError, match=fault):
        combinational.run_grids(context, [(arc, ())], run)
    assert run.calls == calls


# ----------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------

def test_two_and_eight_workers_write_the_same_liberty(tmp_path):
    # a manifest of the inverter and the cells without logic
    manifest = tmp_path / "library.toml"
    text = (REPOSITORY / "cells" / "library.toml").read_text()
    manifest.write_text(text[:text.index("[idsel_dff_1]")])
    written = []
    for workers in (2, 8):
        results = tmp_path / f"results{workers}"
        cost = characterise_cell("idsel_inv_1", "fast_hot", workers, extracted=FIXTURES, results=results,
                                 runs=tmp_path / f"runs{workers}", specification=SPECIFICATION, manifest=manifest)
        arc, = json.loads((results / "fast_hot" / "idsel_inv_1.json").read_text())["arcs"]
        finer = sum(step < 10.0 for row in arc["rise_step_ps"] for step in row)
        assert 0 < finer < 49
        assert cost["transients"] == 49 + finer and cost["workers"] == workers
        written.append(write_liberty("fast_hot", results, tmp_path / f"lib{workers}", SPECIFICATION, manifest))
    assert filecmp.cmp(written[0], written[1], shallow=False)


def test_a_netlist_with_other_ports_is_refused(tmp_path):
    (tmp_path / "idsel_inv_1.spice").write_text(
        (FIXTURES / "idsel_inv_1.spice").read_text().replace("idsel_inv_1 A Y VDD VSS", "idsel_inv_1 Y A VDD VSS"))
    with pytest.raises(CharacteriseError, match="ports Y A VDD VSS are not the manifest's A Y VDD VSS"):
        characterise_cell("idsel_inv_1", "typ", 1, extracted=tmp_path, results=tmp_path, runs=tmp_path,
                          specification=SPECIFICATION)


@pytest.mark.parametrize("arguments, fault", [
    pytest.param(["cell", "idsel_inv_1", "fast_cold"], "corner fast_cold is not in the specification",
                 id="unknown corner"),
    pytest.param(["cell", "idsel_tap_1", "typ"], "idsel_tap_1 is a tap cell", id="tap"),
    pytest.param(["cell", "idsel_nor9_1", "typ"], "unknown cell idsel_nor9_1", id="unknown cell"),
    pytest.param(["liberty", "typ", "--results", "nowhere", "--output", "nowhere"],
                 "idsel_inv_1 is not characterised at typ", id="not characterised"),
])
def test_the_command_refuses(capsys, monkeypatch, arguments, fault):
    monkeypatch.chdir(REPOSITORY)
    assert main(arguments) == 1
    assert fault in capsys.readouterr().err


@pytest.mark.parametrize("workers", ["0", "-1"])
def test_workers_under_one_are_refused_in_one_line(capsys, monkeypatch, workers):
    monkeypatch.chdir(REPOSITORY)
    assert main(["cell", "idsel_inv_1", "typ", "--workers", workers]) == 1
    assert capsys.readouterr().err == f"idsel.characterise: --workers must be 1 or more, not {workers}\n"


def test_the_default_workers_are_the_cpus_the_process_may_use(tmp_path, monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 3, 5})
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert Runner(tmp_path).workers == 3


def test_a_second_run_of_one_cell_and_corner_is_refused(tmp_path):
    lock_path = tmp_path / "runs" / "typ" / "idsel_inv_1.lock"
    lock_path.parent.mkdir(parents=True)
    with open(lock_path, "w") as held:
        fcntl.flock(held, fcntl.LOCK_EX | fcntl.LOCK_NB)
        with pytest.raises(CharacteriseError, match="another characterisation runs in .*runs/typ/idsel_inv_1$"):
            characterise_cell("idsel_inv_1", "typ", 1, extracted=FIXTURES, results=tmp_path / "results",
                              runs=tmp_path / "runs", specification=SPECIFICATION)
    assert not (tmp_path / "results").exists()


def test_a_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    assert main(["cell", "idsel_inv_1", "typ", "--extracted", str(tmp_path), "--results", str(tmp_path),
                 "--runs", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
