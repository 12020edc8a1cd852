# ----------------------------------------------------------------------
# test_sequential.py  Flip-flop runs, stored states and bad input
# ----------------------------------------------------------------------

import dataclasses

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import corners, ngspice, sequential
from idsel.characterise.combinational import CharacteriseError, Context
from idsel.characterise.grid import CONSTRAINT_SLEWS
from idsel.characterise.liberty import LibertyError, sequential_cell
from idsel.characterise.ngspice import Session, SimulationError
from idsel.characterise.run import Runner
from idsel.manifest import ManifestError, load

PS        = 1e-12
CELL      = LIBRARY["idsel_dff_1"]
FLOP      = sequential.flop(CELL)
CORNERS   = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")

# The extracted netlist exists only after make extract, which runs after
# the unit tests, so these runs use the schematic's transistors.
SCHEMATIC = REPOSITORY / "cells" / "idsel_dff_1.spice"


def context(corner="typ"):
    return Context(CELL, CORNERS[corner], SCHEMATIC, 10 * PS)


@pytest.fixture(scope="module")
def prepared(tmp_path_factory):
    folder = tmp_path_factory.mktemp("prepared")
    runner = Runner(folder, 1)
    return sequential.prepare(context(), FLOP, runner)


# ----------------------------------------------------------------------
# Manifest
# ----------------------------------------------------------------------

MANIFEST = (REPOSITORY / "cells" / "library.toml").read_text()


@pytest.mark.parametrize("edit, fault", [
    pytest.param(lambda text: text.replace('ff          = { clocked_on = "CLK", next_state = "D" }\n', ""),
                 "a sequential cell needs an ff table", id="no ff"),
    pytest.param(lambda text: text.replace('next_state = "D" }', 'next_state = "Q" }'),
                 "ff next_state names Q, which is not a data input pin", id="next state of the output"),
    pytest.param(lambda text: text.replace('next_state = "D" }', 'next_state = "D&CLK" }'),
                 "ff next_state names CLK, which is not a data input pin", id="next state of the clock"),
    pytest.param(lambda text: text.replace('next_state = "D" }', 'next_state = "(S&D1)|(!S&D0)" }'),
                 "ff next_state names D0, which is not a data input pin", id="next state of missing pins"),
    pytest.param(lambda text: text.replace('next_state = "D" }', 'next_state = "D&" }'),
                 "ff next_state does not read", id="next state garbled"),
    pytest.param(lambda text: text.replace('clock_pairs = [["CK", "CKB"]]\n', ""),
                 "a sequential cell lists its complementary clock nets in clock_pairs", id="no clock pairs"),
    pytest.param(lambda text: text.replace('clock_pairs = [["CK", "CKB"]]', 'clock_pairs = [["CK", "ck"]]'),
                 r"clock pair \['CK', 'ck'\] is not two different net names", id="one net twice"),
    pytest.param(lambda text: text.replace('clock_pairs = [["CK", "CKB"]]', 'clock_pairs = [["CK"]]'),
                 r"clock pair \['CK'\] is not two different net names", id="one net"),
    pytest.param(lambda text: text.replace('clock_pairs = [["CK", "CKB"]]', 'clock_pairs = [["CLK", "CKB"]]'),
                 "clock pair net CLK is a pin, not an internal net", id="pair of a pin"),
    pytest.param(lambda text: text.replace('role      = "logic"\nlef_class = "CORE"\ndrive     = 1\n',
                                           'role      = "logic"\nlef_class = "CORE"\ndrive     = 1\n'
                                           'clock_pairs = [["A", "B"]]\n', 1),
                 "only a sequential cell has clock_pairs", id="clock pairs on logic"),
    pytest.param(lambda text: text.replace('clocked_on = "CLK"', 'clocked_on = "Q"'),
                 "clocked_on Q is not an input pin", id="clock is an output"),
    pytest.param(lambda text: text.replace('next_state = "D" }', 'next_state = "D", clear = "R" }'),
                 "ff: unknown key clear", id="unknown key"),
    pytest.param(lambda text: text.replace('function = "IQ"', 'function = "D"'),
                 "the outputs of a sequential cell are IQ or IQN", id="output not stored"),
    pytest.param(lambda text: text.replace('role      = "logic"\nlef_class = "CORE"\ndrive     = 1\n',
                                           'role      = "logic"\nlef_class = "CORE"\ndrive     = 1\n'
                                           'ff        = { clocked_on = "A", next_state = "A" }\n', 1),
                 "only a sequential cell has an ff table", id="ff on logic"),
])
def test_a_broken_ff_table_is_refused(tmp_path, edit, fault):
    path = tmp_path / "library.toml"
    path.write_text(edit(MANIFEST))
    with pytest.raises(ManifestError, match=fault):
        load(path)


def test_an_inverting_data_function_is_one_inverted_path():
    cell = dataclasses.replace(CELL, ff={"clocked_on": "CLK", "next_state": "!D"})
    path, = sequential.paths(cell)
    assert (path.data, path.invert, path.sides, path.when) == ("D", True, (), "")
    assert (path.level(0), path.level(1)) == (1, 0)


def test_each_data_pin_of_the_sel_flip_flop_is_a_path():
    found = [(path.key, path.sides, path.when) for path in sequential.paths(LIBRARY["idsel_selff2_1"])]
    assert found == [
        ("D0",         (("D1", 0), ("S", 0)), "!S"),
        ("D1",         (("D0", 0), ("S", 1)), "S"),
        ("S",          (("D0", 0), ("D1", 1)), ""),
        ("S_inverted", (("D0", 1), ("D1", 0)), ""),
    ]


@pytest.mark.parametrize("next_state, fault", [
    pytest.param("D & E", "next_state reads E, which is no data input", id="no such pin"),
    pytest.param("D & CLK", "next_state reads CLK, which is no data input", id="clock as data"),
    pytest.param("D &", "next_state: .* an operand is missing", id="garbled"),
])
def test_a_next_state_the_characteriser_cannot_take_fails(next_state, fault):
    cell = dataclasses.replace(CELL, ff={"clocked_on": "CLK", "next_state": next_state})
    with pytest.raises(CharacteriseError, match=fault):
        sequential.paths(cell)


def test_a_data_input_the_next_state_never_reads_fails():
    cell = dataclasses.replace(LIBRARY["idsel_selff2_1"], ff={"clocked_on": "CLK", "next_state": "(S&D1)|(!S&S)"})
    with pytest.raises(CharacteriseError, match="inputs D0 are neither clock nor data"):
        sequential.paths(cell)


# ----------------------------------------------------------------------
# Stored states
# ----------------------------------------------------------------------

def test_every_state_stores_its_output(prepared):
    nodes, states = prepared
    assert {"M", "MB", "S", "SB", "MFN", "MFP", "SFN", "SFP"} <= set(nodes)
    assert len(states) == 8
    vdd = CORNERS["typ"].vdd
    for (clock, data, output), values in states.items():
        assert values["Q"] == pytest.approx(vdd * output, abs=1e-3)
        assert values["S"] == pytest.approx(vdd * output, abs=1e-3)
        assert values["CKB"] == pytest.approx(vdd * (1 - clock), abs=1e-3)


def test_the_stack_node_of_an_open_feedback_follows_the_real_edges(prepared):
    _, states = prepared

    # With the clock low the slave's NMOS stack is on and its PMOS stack is
    # off; after Q fell the PMOS stack node was left low by the edges, not
    # at the DC solution's middle voltage.
    assert states[(0, 0, 0)]["SFP"] < 1.0


def fake_preparation(output, moving):
    def run(groups):
        group, = groups
        found = {}
        for name in group.expected:
            state = name.split("_")[0]
            level = 3.3 * int(state[-1]) if name.split("_")[1] == "n0" else 1.0
            if output is not None and name.split("_")[1] == "n0":
                level = output
            if moving and name.endswith("_before"):
                level += 0.01
            found[name] = level
        return {group.key: found}
    return run


@pytest.mark.parametrize("output, moving, fault", [
    pytest.param(1.65, False, "Q is 1.650 V in state c1d0q0, not 0 V", id="output lost"),
    pytest.param(None, True, "the preparation run never settles \\(Q in state c1d0q0", id="never settles"),
])
def test_a_preparation_that_fails_is_an_error(output, moving, fault):
    with pytest.raises(CharacteriseError, match=fault):
        sequential.prepare(context(), FLOP, fake_preparation(output, moving))


def unsettled_clock(offset):
    """A stand-in pool for the clock grid whose output ends offset(round) volts off in every window."""
    calls = []

    def run(groups):
        calls.append(len(groups))
        found = {}
        for group in groups:
            values = {}
            for name in group.expected:
                number = int(name.rsplit("_", 1)[1]) if "_settled_" in name else None
                if number is None:
                    values[name] = 1e-10
                else:
                    values[name] = 3.3 * sequential.SEQUENCE[number][2] + offset(len(calls))
            found[group.key] = values
        return found
    return run, calls


# The offset of a point run again must shrink by 10 % or more.
@pytest.mark.parametrize("ratio, rounds, fault", [
    pytest.param(1.0,  2, "Q stays 50.0 mV from its rail after twice the time", id="static"),
    pytest.param(0.91, 2, "Q stays 45.5 mV from its rail after twice the time", id="shrinks 9 %"),
    pytest.param(0.89, 5, "the output never settles",                           id="shrinks 11 %"),
])
def test_a_clock_output_at_a_static_offset_fails_at_once(ratio, rounds, fault):
    run, calls = unsettled_clock(lambda round: 0.05 * ratio ** (round - 1))
    states = {(0, 1, 0): {"Q": 0.0, "m": 0.0}}
    with pytest.raises(CharacteriseError, match=fault):
        sequential.clock_grid(context(), FLOP, ["m"], states, run)
    assert len(calls) == rounds


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def test_a_missing_clock_edge_in_the_output_fails(prepared, tmp_path):
    nodes, states = prepared
    deck = sequential.clock_deck(context(), FLOP, nodes, states, 0.05, [(0.006, 0.6e-9, 10e-12)])
    lines = deck.splitlines()
    clock = next(index for index, line in enumerate(lines) if line.startswith("alter @VCLK[pwl]"))
    lines[clock] = "alter @VCLK[pwl] = [ 0 0 1 0 ]"
    with pytest.raises(SimulationError, match="failed|no value"):
        ngspice.run("\n".join(lines) + "\n", tmp_path / "run", sequential.clock_names(1))


def test_a_session_reports_an_ngspice_error(tmp_path):
    deck = "* test\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    with Session(deck, tmp_path / "session") as session:
        assert session.command(["op", 'echo "result current = $&i(V1)"'], ("current",)) == {"current": -1e-3}
        with pytest.raises(SimulationError, match="ngspice error|no value"):
            session.command(["meas tran nothing find v(b) at=1n", 'echo "result nothing = $&nothing"'],
                            ("nothing",))


def test_a_session_whose_ngspice_stops_fails(tmp_path):
    deck = "* test\nV1 a 0 1\nR1 a 0 1k\n.end\n"
    with Session(deck, tmp_path / "session") as session:
        with pytest.raises(SimulationError, match="ngspice stopped"):
            session.command(["quit"], ())


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SimulationError, match="ngspice is not installed"):
        Session("* test\n.end\n", tmp_path / "session", ngspice="nokit_ngspice")


def test_constraints_are_the_same_for_any_number_of_workers(prepared, tmp_path, monkeypatch):
    monkeypatch.setattr(sequential, "CONSTRAINT_SLEWS", CONSTRAINT_SLEWS[:2])
    nodes, states = prepared
    refs = {slew: sequential.reference(context(), FLOP, nodes, states, slew, tmp_path / f"reference{slew}")
            for slew in CONSTRAINT_SLEWS[:2]}
    answers = []
    for workers in (1, 2):
        jobs = [sequential.Job(f"{kind}_{edge}",
                               sequential.search_deck(context(), FLOP, nodes, states,
                                                      sequential.TABLES[(kind, edge)]["start"], kind),
                               sequential.constraint_work(context(), FLOP, kind, edge, refs))
                for kind, edge in (("setup", "rise"), ("hold", "fall"))]
        answers.append(Runner(tmp_path / f"workers{workers}", workers).sessions(jobs))
    assert answers[0] == answers[1]
    assert answers[0]["setup_rise"]["values"][0][0] > answers[0]["hold_fall"]["values"][0][0]


# ----------------------------------------------------------------------
# Pulse width
# ----------------------------------------------------------------------

LONGER  = {"high": [0.259, 0.350, 0.886], "low": [0.201, 0.299, 0.746]}
SHORTER = {"high": [0.188, 0.297, 0.702], "low": [0.148, 0.240, 0.611]}


@pytest.mark.parametrize("longer", [(1, 1, 1), (0, 0, 0), (1, 0, 1)],
                         ids=["storing 1 longer", "storing 0 longer", "alternating"])
def test_each_clock_level_takes_the_longer_stored_value(longer):
    answers = {}
    for level in ("high", "low"):
        for stored in (1, 0):
            values = [LONGER[level][index] if each == stored else SHORTER[level][index]
                      for index, each in enumerate(longer)]
            answers[f"pulse_{level}_{stored}"] = {"values": values, "runs": [1] * len(values)}
    assert sequential.pulse_widths(answers) == LONGER


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def figures():
    table = [[0.1] * 7 for _ in range(7)]
    constraint = [[0.05] * 3 for _ in range(3)]
    pins = {"rise_capacitance": 0.005, "fall_capacitance": 0.005, "rise_capacitance_range": [0.004, 0.006],
            "fall_capacitance_range": [0.004, 0.006]}
    return {
        "leakage": [{"when": "!CLK&!D&!Q", "power": 5.0}],
        "arcs": [{"output": "Q", "pin": "CLK", "sense": "non_unate", "type": "rising_edge", "when": "",
                  **{kind: table for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                              "rise_power", "fall_power")}}],
        "constraints": [{"pin": "D", "related_pin": "CLK", "type": f"{kind}_rising",
                         "rise_constraint": constraint, "fall_constraint": constraint}
                        for kind in ("setup", "hold")],
        "pulse": {"high": [0.2] * 3, "low": [0.1] * 3},
        "pins": {"D": pins, "CLK": pins},
        "pin_power": {pin: {"rise_power": [0.06] * 7, "fall_power": [0.1] * 7} for pin in ("D", "CLK")},
    }


def test_the_liberty_of_a_flip_flop_names_its_storage():
    text = "\n".join(sequential_cell(CELL, figures()))
    for line in ('clocked_on : "CLK";', 'next_state : "D";', "clock : true;", "timing_type : setup_rising;",
                 "timing_type : hold_rising;", "timing_type : min_pulse_width;", "timing_type : rising_edge;",
                 "timing_sense : non_unate;", 'function : "IQ";'):
        assert line in text


@pytest.mark.parametrize("edit, fault", [
    pytest.param(lambda found: found.pop("pulse"), "no pulse width of both clock levels", id="no pulse"),
    pytest.param(lambda found: found["constraints"].pop(), "constraints setup_rising, not setup and hold",
                 id="no hold"),
    pytest.param(lambda found: found["pin_power"].pop("D"), "no internal power of pin D", id="no pin power"),
    pytest.param(lambda found: found["constraints"][0].update(rise_constraint=[[0.1] * 3] * 2),
                 "rise_constraint table is not 3 by 3", id="short table"),
])
def test_a_flip_flop_missing_a_figure_fails(edit, fault):
    found = figures()
    edit(found)
    with pytest.raises(LibertyError, match=fault):
        sequential_cell(CELL, found)


def test_a_negative_setup_or_hold_is_kept():
    found = figures()
    found["constraints"][1]["fall_constraint"] = [[-0.031, -0.02, 0.01]] * 3
    found["constraints"][0]["rise_constraint"] = [[-0.2, 0.0, 0.2]] * 3
    text = "\n".join(sequential_cell(CELL, found))
    assert '"-0.031, -0.02, 0.01"' in text and '"-0.2, 0, 0.2"' in text


@pytest.mark.parametrize("edit, fault", [
    pytest.param(lambda found: found["pulse"]["low"].__setitem__(1, -0.01), "holds -0.01, which cannot be negative",
                 id="negative pulse width"),
    pytest.param(lambda found: found["arcs"][0].update(cell_rise=[[-0.1] * 7] * 7), "cell_rise table holds -0.1",
                 id="negative clock to output"),
    pytest.param(lambda found: found["constraints"][0].update(rise_constraint=[[float("nan")] * 3] * 3),
                 "holds nan", id="NaN setup"),
])
def test_a_flip_flop_figure_that_cannot_be_fails(edit, fault):
    found = figures()
    edit(found)
    with pytest.raises(LibertyError, match=fault):
        sequential_cell(CELL, found)


# ----------------------------------------------------------------------
# Constraints of a select pin
# ----------------------------------------------------------------------

SELECT = sequential.paths(LIBRARY["idsel_selff2_1"])


def searched(skip=()):
    """Answers of every search of the SEL flip-flop's paths, each table a value of its own."""
    answers = {}
    for number, path in enumerate(SELECT):
        for kind, edge in sequential.TABLES:
            key = f"{path.key}_{kind}_{edge}"
            if key not in skip:
                value = 10 * number + {"setup": 1, "hold": 2}[kind] + {"rise": 0.1, "fall": 0.2}[edge]
                answers[key] = {"values": [[value] * 3 for _ in range(3)]}
    return answers


def test_a_data_pin_of_one_sense_keeps_its_when_and_its_own_tables():
    entries = {(entry["pin"], entry["type"]): entry for entry in sequential.constraint_entries(SELECT, searched())}
    d1 = entries[("D1", "setup_rising")]
    assert d1["when"] == "S" and "stores" not in d1
    assert (d1["rise_constraint"][0][0], d1["fall_constraint"][0][0]) == (11.1, 11.2)
    assert entries[("D0", "hold_rising")]["when"] == "!S"


def test_a_select_edge_takes_the_worse_of_storing_either_level():
    entries = {(entry["pin"], entry["type"]): entry for entry in sequential.constraint_entries(SELECT, searched())}
    setup = entries[("S", "setup_rising")]
    assert setup["when"] == ""

    # S rising stores 1 in the S path and 0 in the inverted path, whose
    # tables are named by the stored value.
    assert setup["stores"]["rise"] == {"0": [[31.2] * 3] * 3, "1": [[21.1] * 3] * 3}
    assert setup["rise_constraint"][0][0] == 31.2
    assert setup["fall_constraint"][0][0] == 31.1


@pytest.mark.parametrize("parts, expected", [
    pytest.param({0: [[5.0, -1.0]], 1: [[4.0, 2.0]]}, [[5.0, 2.0]], id="storing 0 first"),
    pytest.param({1: [[4.0, 2.0]], 0: [[5.0, -1.0]]}, [[5.0, 2.0]], id="storing 1 first"),
])
def test_the_worse_constraint_is_the_larger_in_either_order(parts, expected):
    assert sequential.worst(parts, {0, 1}, "S setup") == expected


@pytest.mark.parametrize("missing, fault", [
    pytest.param("S_inverted_setup_fall", "S setup on its rise: no search storing 0", id="storing 0"),
    pytest.param("S_hold_rise", "S hold on its rise: no search storing 1", id="storing 1"),
    pytest.param("D0_setup_rise", "D0 setup on its rise: no search storing 1", id="data pin"),
])
def test_a_missing_search_of_a_stored_level_fails(missing, fault):
    with pytest.raises(CharacteriseError, match=fault):
        sequential.constraint_entries(SELECT, searched({missing}))
