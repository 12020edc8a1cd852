# ----------------------------------------------------------------------
# test_edges.py  Smallest-load transitions against a 1 ps step
# ----------------------------------------------------------------------

import tomllib

import pytest
from liberty.parser import parse_liberty

from conftest import CASES, LIBRARY, REPOSITORY
from idsel.characterise import corners, decks, edges, ngspice
from idsel.characterise.combinational import Context
from idsel.characterise.edges import EdgesError, allowance, compare, read_slews, worst
from idsel.characterise.grid import SLEWS, ramp

INVERTER      = LIBRARY["idsel_inv_1"]
MUX           = LIBRARY["idsel_mux2_1"]
SPECIFICATION = REPOSITORY / "signoff" / "idsel.limits.toml"
FAST          = corners.load(SPECIFICATION)["fast"]
NETLIST       = REPOSITORY / "tests" / "fixtures" / "idsel_inv_1.spice"
COARSE        = CASES / "idsel_inv_1_fast_10ps.lib"
ARC           = ("A", "Y", "negative_unate", "rise")


def rows_of(written, simulated):
    return compare({ARC: [written] * len(SLEWS)}, {ARC: [simulated] * len(SLEWS)})


# ----------------------------------------------------------------------
# Allowance and verdict
# ----------------------------------------------------------------------

@pytest.mark.parametrize("simulated, written, passes", [
    (30.0,  31.99,  True),
    (30.0,  32.01,  False),
    (30.0,  28.01,  True),
    (30.0,  27.99,  False),
    (100.0, 104.99, True),
    (100.0, 105.01, False),
    (100.0, 95.01,  True),
    (100.0, 94.99,  False),
])
def test_the_allowance_just_past_each_end(simulated, written, passes):
    assert (worst(rows_of(written, simulated))["share"] <= 1.0) is passes


def test_the_allowance_is_two_ps_or_five_percent():
    assert allowance(30.0) == 2.0
    assert allowance(100.0) == pytest.approx(5.0)
    assert allowance(40.0) == pytest.approx(2.0)


def test_the_error_keeps_its_sign():
    assert rows_of(27.0, 25.0)[0]["error_ps"] == pytest.approx(2.0)
    assert rows_of(23.0, 25.0)[0]["error_ps"] == pytest.approx(-2.0)


@pytest.mark.parametrize("shares", [(0.4, 1.2, 0.7), (1.2, 0.7, 0.4), (0.7, 0.4, 1.2)])
def test_the_worst_point_in_any_order(shares):
    rows = [{"share": share, "slew": index} for index, share in enumerate(shares)]
    assert worst(rows)["share"] == 1.2


def test_of_equal_shares_the_first_is_the_worst():
    assert worst([{"share": 0.5, "slew": 0.02}, {"share": 0.5, "slew": 3.0}])["slew"] == 0.02


def test_no_point_fails():
    with pytest.raises(EdgesError, match="no point"):
        worst([])


@pytest.mark.parametrize("table, simulated, fault", [
    pytest.param({}, {ARC: [20.0] * 7}, "has no arc", id="missing arc"),
    pytest.param({ARC: [20.0] * 7, ("A", "Y", "negative_unate", "fall"): [20.0] * 7}, {ARC: [20.0] * 7},
                 "does not give", id="extra arc"),
    pytest.param({ARC: [20.0] * 6 + [None]}, {ARC: [20.0] * 7}, "no rise slew", id="missing slew"),
    pytest.param({}, {}, "no point", id="nothing"),
])
def test_a_table_that_does_not_fit_fails(table, simulated, fault):
    with pytest.raises(EdgesError, match=fault):
        compare(table, simulated)


# ----------------------------------------------------------------------
# Liberty through OpenSTA
# ----------------------------------------------------------------------

def liberty_table(path, cell, pin, when, kind):
    library = parse_liberty(path.read_text())
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for timing in group.get_groups("pin")[-1].get_groups("timing"):
            if str(timing["related_pin"]).strip('"') == pin and str(timing.get("when", "")).strip('"') == when:
                return timing.get_groups(kind)[0].get_array("values")
    raise AssertionError(f"{cell} has no {kind} from {pin} when {when!r}")


def test_openstas_slews_are_the_tables_first_column():
    found = edges.liberty_slews(INVERTER, COARSE, [("A", "Y")])
    assert sorted(found) == [("A", "Y", "negative_unate", "fall"), ("A", "Y", "negative_unate", "rise")]
    for edge in ("rise", "fall"):
        table = liberty_table(COARSE, INVERTER.name, "A", "", f"{edge}_transition")
        assert found[("A", "Y", "negative_unate", edge)] == pytest.approx([row[0] * 1e3 for row in table], abs=1e-3)


@pytest.mark.parametrize("sense, when", [("positive_unate", "!A0&A1"), ("negative_unate", "A0&!A1")])
def test_each_sense_of_the_select_pin_is_its_own_when(sense, when):
    path = REPOSITORY / "lib" / "idsel_typ_3p30V_27C.lib"
    found = edges.liberty_slews(MUX, path, [("S", "X")])
    for edge in ("rise", "fall"):
        table = liberty_table(path, MUX.name, "S", when, f"{edge}_transition")
        assert found[("S", "X", sense, edge)] == pytest.approx([row[0] * 1e3 for row in table], abs=1e-3)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(EdgesError, match="no Liberty file"):
        edges.liberty_slews(INVERTER, tmp_path / "none.lib", [("A", "Y")])


def test_a_liberty_without_the_cell_fails():
    with pytest.raises(EdgesError):
        edges.liberty_slews(MUX, COARSE, [("S", "X")])


def test_a_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(COARSE.read_text()[:4000])
    with pytest.raises(EdgesError):
        edges.liberty_slews(INVERTER, path, [("A", "Y")])


REPORT = """Library: idsel_fast_3p60V_m40C
Cell: idsel_inv_1
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
P = 1.000000 V = 3.600000 T = -40.000000
Table value = 0.016672
Delay = 0.031000

Slew = 0.016672
Driver waveform slew = 0.016672

.............................................
"""


def test_a_report_reads():
    assert read_slews(REPORT) == {("A", "Y", "negative_unate", "fall"): pytest.approx(0.016672)}


@pytest.mark.parametrize("text, fault", [
    pytest.param(REPORT.replace("Arc sense: negative_unate\n", ""), "without its sense", id="no sense"),
    pytest.param(REPORT.replace("Slew = 0.016672", "Slew = fast"), "cannot read", id="word for number"),
    pytest.param(REPORT.replace("A ^ -> Y v\n", ""), "outside an arc", id="no arc"),
    pytest.param(REPORT + "Warning: cell idsel_inv_1 not found\n", "OpenSTA: Warning", id="warning"),
    pytest.param(REPORT.replace("Table value", "Tabel value"), "cannot read", id="garbled line"),
    pytest.param(REPORT + REPORT.split("Arc type: combinational\n")[1], "printed twice", id="twice"),
])
def test_a_bad_report_fails(text, fault):
    with pytest.raises(EdgesError, match=fault):
        read_slews(text)


# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def fine(tmp_path_factory):
    """The inverter's rows at fast against the Liberty written at a fixed 10 ps step."""
    return edges.measure(INVERTER, FAST, NETLIST, tmp_path_factory.mktemp("edges"), COARSE)


def test_a_liberty_written_at_ten_ps_fails(fine):
    found = worst(fine)
    assert found["share"] > 1.0
    assert found["error_ps"] > 2.0


def test_the_committed_fast_liberty_passes(tmp_path):
    committed = REPOSITORY / "lib" / FAST.liberty.name
    assert worst(edges.measure(INVERTER, FAST, NETLIST, tmp_path, committed))["share"] <= 1.0


def test_every_arc_edge_and_slew_is_compared(fine):
    assert len(fine) == 2 * len(SLEWS)
    assert {row["arc"][3] for row in fine} == {"rise", "fall"}


def own_deck(step):
    """A straight 0.02 ns ramp up and down into the fixture's inverter with 1 fF, at the given step."""
    vdd, length = FAST.vdd, ramp(0.02) * 1e-9
    low, high = 0.2 * vdd, 0.8 * vdd
    return (decks.header("inverter edges, own deck", NETLIST, FAST) + "Xcell A Y VDD 0 idsel_inv_1\n"
            + f"VA A 0 pwl(0 0 0.2n 0 {0.2e-9 + length:.6e} {vdd:g} 1.2n {vdd:g} {1.2e-9 + length:.6e} 0)\n"
            + "Cload Y 0 1f\n"
            + decks.control([f"tran {step:g} 2.2n 0 {step:g}",
                             f"meas tran fall trig v(Y) val={high:g} fall=1 targ v(Y) val={low:g} fall=1",
                             f"meas tran rise trig v(Y) val={low:g} rise=1 targ v(Y) val={high:g} rise=1",
                             'echo "result fall = $&fall"', 'echo "result rise = $&rise"']))


def test_the_fine_slews_match_a_deck_of_the_tests_own(fine, tmp_path):
    own = ngspice.run(own_deck(0.5e-12), tmp_path / "own", ["rise", "fall"])
    for edge in ("rise", "fall"):
        row, = (row for row in fine if row["arc"][3] == edge and row["slew"] == SLEWS[0])
        assert row["ngspice_ps"] == pytest.approx(own[edge] * 1e12, abs=0.2)
    assert abs(own["rise"] - own["fall"]) * 1e12 > 1.0


# ----------------------------------------------------------------------
# Corner and configuration
# ----------------------------------------------------------------------

ENVIRONMENT = {"SIGNOFF_CORNER": "fast", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_VDD": "3.6",
               "SIGNOFF_TEMP": "-40"}


def test_signoffs_corner_is_the_specifications():
    corner = corners.from_signoff(ENVIRONMENT, EdgesError, SPECIFICATION)
    assert (corner.name, corner.vdd, corner.temperature) == ("fast", 3.6, -40.0)
    assert corner.liberty.name == "idsel_fast_3p60V_m40C.lib"


@pytest.mark.parametrize("change, fault", [
    pytest.param({"SIGNOFF_CORNER": None}, "did not set SIGNOFF_CORNER", id="no corner"),
    pytest.param({"SIGNOFF_HEADER": None}, "did not set SIGNOFF_HEADER", id="no header"),
    pytest.param({"SIGNOFF_VDD": None}, "did not set SIGNOFF_VDD", id="no supply"),
    pytest.param({"SIGNOFF_VDD": "3.3"}, "the specification's", id="other supply"),
    pytest.param({"SIGNOFF_TEMP": "hot"}, "does not read", id="garbled temperature"),
    pytest.param({"SIGNOFF_CORNER": "nokit"}, "not in the specification", id="unknown corner"),
])
def test_a_bad_corner_fails(change, fault):
    environment = {key: value for key, value in {**ENVIRONMENT, **change}.items() if value is not None}
    with pytest.raises((EdgesError, corners.CornerError), match=fault):
        corners.from_signoff(environment, EdgesError, SPECIFICATION)


def test_a_missing_netlist_fails(tmp_path):
    environment = {**ENVIRONMENT, "SIGNOFF_NETLIST": str(tmp_path / "none.spice"), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(EdgesError, match="gave no netlist"):
        edges.bench("idsel_inv_1", environment)


def test_an_unknown_cell_fails():
    with pytest.raises(EdgesError, match="unknown cell"):
        edges.bench("idsel_nand9_1", ENVIRONMENT)


def test_every_cell_with_logic_has_its_row_and_bench():
    configuration = tomllib.loads((REPOSITORY / "signoff" / "idsel.toml").read_text())
    benches = {bench["name"]: bench for bench in configuration["bench"]}
    rows = {row["name"]: row for row in configuration["spec"]}
    for name, cell in LIBRARY.items():
        if cell.role not in ("logic", "buffer", "tie", "sequential"):
            continue
        key = f"edges_{name.removeprefix('idsel_')}"
        assert benches[key]["cell"] == name and f"--cell {name}" in benches[key]["command"]
        assert rows[key]["figure"] == f"{key}.worst_share"
        assert rows[key]["max"] == 1.0 and rows[key]["cell"] == name
