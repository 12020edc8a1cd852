# ----------------------------------------------------------------------
# test_characterise.py  Characteriser runs, tables and bad input
# ----------------------------------------------------------------------

import filecmp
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


def test_liberty_refuses_a_short_table():
    figures = {"leakage": [{"when": "!A", "power": 1.0}],
               "pins": {"A": {"rise_capacitance": 0.004, "fall_capacitance": 0.004,
                              "rise_capacitance_range": [0.004, 0.004],
                              "fall_capacitance_range": [0.004, 0.004]}},
               "arcs": [{"output": "Y", "pin": "A", "sense": "negative_unate", "when": "",
                         **{kind: [[0.1] * 7] * 6 for kind in ("cell_rise", "rise_transition", "cell_fall",
                                                                "fall_transition", "rise_power", "fall_power")}}]}
    with pytest.raises(LibertyError, match="table is not 7 by 7"):
        library(CORNERS["typ"], [INVERTER], {"idsel_inv_1": figures})


def test_liberty_needs_every_cell_with_arcs():
    with pytest.raises(LibertyError, match="idsel_inv_1 is not characterised at typ"):
        library(CORNERS["typ"], list(LIBRARY.values()), {})


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------

class Unsettled:
    """A stand-in for the pool whose output settles where settles(extra time) is true."""

    def __init__(self, settles):
        self.settles = settles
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
                    settled = self.settles(extras[index])
                    values[name] = (0.0 if window == 1 else 3.3) + (0.0 if settled else 0.1)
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
    run = Unsettled(lambda extra: extra < heaviest or extra >= 2 * heaviest)
    rows, _ = combinational.run_grids(context, [(arc, ())], run)
    assert run.calls == 2
    assert len(rows[(arc, ())]) == 49
    assert rows[(arc, ())][(0, loads(1)[-1])]["window"] == pytest.approx(decks.Point(SLEWS[0], 0, 2 * heaviest).window)


def test_an_output_that_never_settles_fails(marked):
    context = Context(INVERTER, CORNERS["typ"], FIXTURES / "idsel_inv_1.spice", 10e-12)
    arc = combinational.arcs(INVERTER)[0]
    with pytest.raises(CharacteriseError, match="the output never settles"):
        combinational.run_grids(context, [(arc, ())], Unsettled(lambda extra: False))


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
        assert cost["transients"] == 49 and cost["workers"] == workers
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


def test_a_missing_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    assert main(["cell", "idsel_inv_1", "typ", "--extracted", str(tmp_path), "--results", str(tmp_path),
                 "--runs", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
