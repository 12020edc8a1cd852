# ----------------------------------------------------------------------
# test_shift.py  Clock-to-Q less hold, its limit and a second simulation
# ----------------------------------------------------------------------

import pytest

from conftest import CASES, LIBRARY, REPOSITORY
from idsel.characterise import corners, decks, ngspice, sequential, shift
from idsel.characterise.combinational import Context
from idsel.characterise.grid import CONSTRAINT_SLEWS, DELAY_THRESHOLD, ramp
from idsel.characterise.shift import ShiftError, judge, least, least_edge, limit

PS        = 1e-12
CELL      = LIBRARY["idsel_dff_1"]
CORNERS   = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")
SCHEMATIC = REPOSITORY / "cells" / "idsel_dff_1.spice"


# ----------------------------------------------------------------------
# Limit and verdict
# ----------------------------------------------------------------------

def test_the_limit_is_the_configurations_row():
    assert limit(REPOSITORY / "signoff" / "idsel.toml") == 50.0
    assert limit(CASES / "shift_row.toml") == 50.0


@pytest.mark.parametrize("row", sorted(shift.ROWS))
def test_every_pairing_has_its_row_in_the_configuration(row):
    assert limit(REPOSITORY / "signoff" / "idsel.toml", row) == 50.0


@pytest.mark.parametrize("launch, several, name", [
    ("idsel_dff_1",    False, "shift_ps"),
    ("idsel_selff2_1", True,  "from_selff2_1_ps"),
    ("idsel_dff_1",    True,  "from_dff_1_ps"),
])
def test_each_launching_cell_prints_the_figure_its_row_reads(launch, several, name):
    assert shift.figure_name(launch, several) == name
    rows = [row for row, figure in shift.FIGURES.items() if figure.endswith(f".{name}")]
    assert rows and all(shift.ROWS[row][0] == launch for row in rows if several)


@pytest.mark.parametrize("value, verdict", [(49.9, False), (50.0, True), (50.1, True)])
def test_the_limit_just_past_its_end(value, verdict):
    assert judge(value, limit(CASES / "shift_row.toml")) is verdict


@pytest.mark.parametrize("case, fault", [
    pytest.param("shift_other_figure.toml", "judges 'shift.hold_ps'", id="other figure"),
    pytest.param("shift_without_min.toml", "min = None is not a number", id="no min"),
    pytest.param("vm_window.toml", "has no \\[\\[spec\\]\\] row named shift", id="no row"),
    pytest.param("no_such_file.toml", "no configuration", id="missing"),
])
def test_a_broken_row_fails(case, fault):
    with pytest.raises(ShiftError, match=fault):
        limit(CASES / case)


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\nname = shift\n")
    with pytest.raises(ShiftError):
        limit(path)


@pytest.mark.parametrize("figures", [
    {"fast": {0.02: 80.0, 3.0: 61.5}, "fast_hot": {0.02: 75.0, 3.0: 97.0}},
    {"fast_hot": {3.0: 97.0, 0.02: 75.0}, "fast": {3.0: 61.5, 0.02: 80.0}},
], ids=["least last", "least first"])
def test_the_least_shift_over_corners_and_slews(figures):
    assert least(figures) == ("fast", 3.0, 61.5)


def test_no_figure_fails():
    with pytest.raises(ShiftError, match="no shift figure"):
        least({"fast": {}})


@pytest.mark.parametrize("rise, fall", [
    ({"clock_to_q_ps": 491.2, "hold_ps": 40.7}, {"clock_to_q_ps": 496.0, "hold_ps": 113.4}),
    ({"clock_to_q_ps": 496.0, "hold_ps": 113.4}, {"clock_to_q_ps": 491.2, "hold_ps": 40.7}),
], ids=["rise leaves more", "fall leaves more"])
def test_a_slew_keeps_the_edge_that_leaves_the_least_shift(rise, fall):
    assert least_edge({"rise": rise, "fall": fall}) == pytest.approx(382.6, abs=1e-9)


@pytest.mark.parametrize("missing", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER"])
def test_a_bench_without_its_corner_fails(missing):
    environment = {"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(SCHEMATIC)}
    del environment[missing]
    with pytest.raises(ShiftError, match=f"signoff did not set {missing}"):
        shift.bench(environment)


def test_a_bench_without_its_netlist_fails(tmp_path):
    environment = {"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                   "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(ShiftError, match="signoff gave no netlist"):
        shift.bench(environment)


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

def skewed_pair(context, flop, nodes, states, slew, skew, reference):
    """A launching flip-flop into one whose clock comes skew later, which stores 0 over a stored 1."""
    vdd = context.corner.vdd
    length = ramp(slew) * 1e-9
    launch_time = decks.START + length / 2
    capture_time = launch_time + skew
    lines = [decks.header("skewed pair", context.netlist, context.corner)]
    for name, time in (("launch", launch_time), ("capture", capture_time)):
        lines.append(f"Vclock_{name} clock_{name} 0 pwl(0 0 {time - length / 2:.6e} 0 {time + length / 2:.6e} {vdd:g})\n")
    for name, state, wiring in (("launch", (0, 1, 0), ("data", "clock_launch", "between")),
                                ("capture", (0, 0, 1), ("between", "clock_capture", "output"))):
        lines.append(f"X{name} {' '.join(wiring)} VDD 0 {flop.cell.name}\n")
        lines += [f".ic v(x{name}.{node.lower()})={states[state][node]:.6g}\n" for node in nodes]
        lines.append(f".ic v({wiring[2]})={states[state]['Q']:.6g}\n")
    lines += [f"Vdata data 0 {vdd:g}\n", f"Cload output 0 {flop.constraint_load * 1e-12:.6e}\n"]
    at = capture_time + sequential.CRITERION * reference
    commands = [f"tran 1e-11 {at + 1e-10:.6e} 0 1e-11", f"meas tran level find v(output) at={at:.6e}",
                'echo "result level = $&level"']
    return "".join(lines) + "\n" + decks.control(commands)


def test_the_shift_is_the_skew_at_which_the_pair_starts_to_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(shift, "CONSTRAINT_SLEWS", CONSTRAINT_SLEWS[:1])
    context = Context(CELL, CORNERS["typ"], SCHEMATIC, 10 * PS)
    flop = sequential.flop(CELL)
    found = shift.shifts([context], context, tmp_path / "shift")["idsel_dff_1"]["D"][CONSTRAINT_SLEWS[0]]
    rising = found["rise"]["clock_to_q_ps"] - found["rise"]["hold_ps"]
    falling = found["fall"]["clock_to_q_ps"] - found["fall"]["hold_ps"]
    assert found["shift_ps"] == min(rising, falling)

    # The capture stores 0 over 1, so its output falls; the launch rises.
    nodes, states = sequential.prepare(context, flop, lambda groups: {
        group.key: ngspice.run(group.deck, tmp_path / "prepare", group.expected) for group in groups})
    reference = sequential.reference(context, flop, nodes, states, CONSTRAINT_SLEWS[0], tmp_path / "reference")["fall"]
    middle = DELAY_THRESHOLD * context.corner.vdd
    levels = {}
    for name, skew in (("short", rising - 10), ("long", rising + 10)):
        deck = skewed_pair(context, flop, nodes, states, CONSTRAINT_SLEWS[0], skew * PS, reference)
        levels[name] = ngspice.run(deck, tmp_path / name, ["level"])["level"]
    assert levels["short"] < middle < levels["long"]


# ----------------------------------------------------------------------
# Starts from the characterised tables
# ----------------------------------------------------------------------

SELECT_PATHS = {path.key: path for path in sequential.paths(LIBRARY["idsel_selff2_1"])}


def characterised_tables():
    """Hold tables in ns whose every entry tells its data slew row, clock slew column and store."""
    def table(base):
        return [[base + 10 * i + j for j in range(3)] for i in range(3)]
    return {"constraints": [
        {"pin": "D0", "type": "hold_rising", "rise_constraint": table(100), "fall_constraint": table(200)},
        {"pin": "S", "type": "hold_rising", "stores": {"rise": {"1": table(300), "0": table(400)},
                                                       "fall": {"1": table(500), "0": table(600)}}},
    ]}


@pytest.mark.parametrize("path, edge, data_slew, clock_slew, expected", [
    pytest.param("D0", "rise", 0.02, 0.02, 100, id="grid point"),
    pytest.param("D0", "fall", 0.16, 0.3, 206, id="between the first two data slews"),
    pytest.param("D0", "rise", 9.0, 3.0, 122, id="past the last data slew"),
    pytest.param("S", "rise", 0.02, 0.02, 300, id="select storing 1 on its rise"),
    pytest.param("S_inverted", "rise", 0.02, 0.3, 501, id="select storing 1 on its fall"),
    pytest.param("S_inverted", "fall", 0.02, 0.3, 401, id="select storing 0 on its rise"),
])
def test_a_hold_search_starts_from_the_table(path, edge, data_slew, clock_slew, expected):
    found = shift.table_hold(characterised_tables(), SELECT_PATHS[path], edge, data_slew, clock_slew)
    assert found == pytest.approx(expected * 1e-9)


def test_no_tables_give_no_start(tmp_path):
    assert shift.characterised(tmp_path / "missing.json") is None
    assert shift.table_hold(None, SELECT_PATHS["D0"], "rise", 0.02, 0.02) is None
    assert shift.table_hold(characterised_tables(), SELECT_PATHS["D1"], "rise", 0.02, 0.02) is None


def test_garbled_tables_fail(tmp_path):
    path = tmp_path / "idsel_selff2_1.json"
    path.write_text('{"constraints": [')
    with pytest.raises(ShiftError, match="does not read"):
        shift.characterised(path)
