# ----------------------------------------------------------------------
# test_liberty_writer.py  Each written figure read back from its place
# ----------------------------------------------------------------------

import itertools
import subprocess

import pytest
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import corners
from idsel.characterise.grid import CONSTRAINT_SLEWS, SLEWS, loads
from idsel.characterise.liberty import library

CORNER   = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")["typ"]
INVERTER = LIBRARY["idsel_inv_1"]
FLOP     = LIBRARY["idsel_dff_1"]
TIMING   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# OpenSTA prints six decimals; every value written has four.
PRINTED = 5e-7


# ----------------------------------------------------------------------
# Figures, every value distinct
# ----------------------------------------------------------------------

def synthetic():
    """A result set of both cells in which no two values are equal."""
    serial = (round(0.1 + number * 1e-4, 6) for number in itertools.count(1))

    def table(rows, columns):
        return [[next(serial) for _ in range(columns)] for _ in range(rows)]

    def pin():
        return {"rise_capacitance": next(serial), "fall_capacitance": next(serial),
                "rise_capacitance_range": [next(serial), next(serial)],
                "fall_capacitance_range": [next(serial), next(serial)]}

    grid = (len(SLEWS), len(loads(1)))
    inverter = {
        "arcs": [{"output": "Y", "pin": "A", "sense": "negative_unate", "when": "",
                  **{kind: table(*grid) for kind in (*TIMING, "rise_power", "fall_power")}}],
        "pins": {"A": pin()},
        "leakage": [{"when": "!A", "power": next(serial)}, {"when": "A", "power": next(serial)}],
    }
    flop = {
        "arcs": [{"output": "Q", "pin": "CLK", "sense": "non_unate", "type": "rising_edge", "when": "",
                  **{kind: table(*grid) for kind in (*TIMING, "rise_power", "fall_power")}}],
        "constraints": [{"pin": "D", "related_pin": "CLK", "type": f"{kind}_rising",
                         "rise_constraint": table(len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS)),
                         "fall_constraint": table(len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))}
                        for kind in ("setup", "hold")],
        "pulse": {"high": table(1, len(CONSTRAINT_SLEWS))[0], "low": table(1, len(CONSTRAINT_SLEWS))[0]},
        "pins": {"CLK": pin(), "D": pin()},
        "pin_power": {name: {"rise_power": table(1, len(SLEWS))[0], "fall_power": table(1, len(SLEWS))[0]}
                      for name in ("CLK", "D")},
        "leakage": [{"when": f"{'' if clock else '!'}CLK&{'' if data else '!'}D&{'' if output else '!'}Q",
                     "power": next(serial)}
                    for clock, data, output in itertools.product((0, 1), repeat=3)],
    }
    return {INVERTER.name: inverter, FLOP.name: flop}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    figures = synthetic()
    path = tmp_path_factory.mktemp("liberty") / "synthetic.lib"
    path.write_text(library(CORNER, [INVERTER, FLOP], figures))
    return path, figures


def test_no_two_values_are_equal():
    found = []

    def walk(value):
        if isinstance(value, dict):
            for each in value.values():
                walk(each)
        elif isinstance(value, list):
            for each in value:
                walk(each)
        elif isinstance(value, float):
            found.append(value)
    walk(synthetic())
    assert len(found) == len(set(found))


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

def script(path):
    """Delays and slews at every grid point, setup and hold at every pair of slews, and pulse widths."""
    lines = [f'read_liberty "{path}"', "set_cmd_units -time ns -capacitance pF",
             f'read_verilog "{path.parent / "top.v"}"', "link_design top"]
    for slew, load in itertools.product(SLEWS, loads(1)):
        lines += [f"set_input_transition {slew:g} [get_ports {{A CLK}}]", f"set_load {load:g} [get_ports {{Y Q}}]",
                  f'puts "point {slew:g} {load:g}"',
                  "report_dcalc -from inverter/A -to inverter/Y -digits 6",
                  "report_dcalc -from flop/CLK -to flop/Q -digits 6"]
    for data, clock in itertools.product(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS):
        lines += [f"set_input_transition {data:g} [get_ports D]", f"set_input_transition {clock:g} [get_ports CLK]",
                  f'puts "slews {data:g} {clock:g}"', "report_edges -from flop/CLK -to flop/D -digits 6"]

    # A clock of a picosecond's pulses fails both levels' checks, so both are reported.
    lines.append("create_clock -name clock -period 0.002 -waveform {0 0.001} [get_ports CLK]")
    for slew in CONSTRAINT_SLEWS:
        lines += [f"set_input_transition {slew:g} [get_ports CLK]", f"set_clock_transition {slew:g} [get_clocks clock]",
                  f'puts "pulse {slew:g}"', "report_check_types -min_pulse_width -violators -verbose -digits 6"]
    return "\n".join(lines) + "\n"


def read(printed):
    """Each value OpenSTA printed, by what it is and where it was looked up."""
    found = {}
    place = arc = kind = None
    for line in printed.splitlines():
        words = line.split()
        if not words:
            continue
        assert words[0].rstrip(":") not in ("Warning", "Error"), line
        if words[0] in ("point", "slews", "pulse"):
            place = tuple(float(word) for word in words[1:])
        elif len(words) == 5 and words[2] == "->":
            arc = (words[0], words[3], {"^": "rise", "v": "fall"}[words[4]])
        elif words[:2] in (["Delay", "="], ["Slew", "="]):
            found[(words[0].lower(), *arc, *place)] = float(words[2])
        elif len(words) == 4 and words[1] == "->" and words[0] == "CLK":
            kind = words[3]
        elif len(words) == 4 and words[1] == "->" and words[0] == "^":
            low, high = (float(value) for value in words[3].split(":"))
            assert low == high, line
            found[(kind, {"^": "rise", "v": "fall"}[words[2]], *place)] = low
        elif words[1:4] == ["required", "pulse", "width"]:
            found[("pulse", words[4].strip("()"), *place)] = float(words[0])
    return found


@pytest.fixture(scope="module")
def timing(written):
    path, _ = written
    (path.parent / "top.v").write_text(
        "module top (A, Y, D, CLK, Q);\n  input A, D, CLK;\n  output Y, Q;\n"
        "  idsel_inv_1 inverter (.A(A), .Y(Y));\n  idsel_dff_1 flop (.D(D), .CLK(CLK), .Q(Q));\nendmodule\n")
    (path.parent / "read.tcl").write_text(script(path))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path.parent / "read.tcl")],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stdout + result.stderr
    return read(result.stdout + result.stderr)


@pytest.mark.parametrize("cell, pin, output", [(INVERTER, "A", "Y"), (FLOP, "CLK", "Q")], ids=["inverter", "flop"])
@pytest.mark.parametrize("kind", TIMING)
def test_each_delay_and_slew_lands_at_its_slew_and_load(written, timing, cell, pin, output, kind):
    _, figures = written
    arc, = figures[cell.name]["arcs"]
    edge = kind.split("_")[1] if kind.startswith("cell") else kind.split("_")[0]
    quantity = "delay" if kind.startswith("cell") else "slew"
    for (i, slew), (j, load) in itertools.product(enumerate(SLEWS), enumerate(loads(cell.drive))):
        assert timing[(quantity, pin, output, edge, slew, load)] == pytest.approx(arc[kind][i][j], abs=PRINTED), \
            (slew, load)


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_constraint_lands_at_its_data_and_clock_slew(written, timing, kind, edge):
    _, figures = written
    entry, = (entry for entry in figures[FLOP.name]["constraints"] if entry["type"] == f"{kind}_rising")
    for (i, data), (j, clock) in itertools.product(enumerate(CONSTRAINT_SLEWS), enumerate(CONSTRAINT_SLEWS)):
        assert timing[(kind, edge, data, clock)] == pytest.approx(entry[f"{edge}_constraint"][i][j], abs=PRINTED), \
            (data, clock)


@pytest.mark.parametrize("level", ["high", "low"])
def test_each_pulse_width_lands_at_its_clock_slew(written, timing, level):
    _, figures = written
    for index, slew in enumerate(CONSTRAINT_SLEWS):
        assert timing[("pulse", level, slew)] == pytest.approx(figures[FLOP.name]["pulse"][level][index],
                                                               abs=PRINTED), slew


# ----------------------------------------------------------------------
# Liberty parser
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def parsed(written):
    path, _ = written
    return parse_liberty(path.read_text())


def group_table(group, first, second=None):
    """The values of a table group after its index lists are checked against the grid."""
    assert list(group.get_array("index_1")[0]) == pytest.approx(list(first))
    if second is not None:
        assert list(group.get_array("index_2")[0]) == pytest.approx(list(second))
    return group.get_array("values").tolist()


@pytest.mark.parametrize("cell, output, related", [(INVERTER, "Y", "A"), (FLOP, "Q", "CLK")],
                         ids=["inverter", "flop"])
@pytest.mark.parametrize("kind", ["rise_power", "fall_power"])
def test_each_output_energy_lands_at_its_slew_and_load(written, parsed, cell, output, related, kind):
    _, figures = written
    arc, = figures[cell.name]["arcs"]
    power, = select_pin(select_cell(parsed, cell.name), output).get_groups("internal_power")
    assert power["related_pin"].value == related
    assert group_table(power.get_group(kind), SLEWS, loads(cell.drive)) == [pytest.approx(row) for row in arc[kind]]


@pytest.mark.parametrize("pin", ["CLK", "D"])
@pytest.mark.parametrize("kind", ["rise_power", "fall_power"])
def test_each_pin_energy_lands_at_its_slew(written, parsed, pin, kind):
    _, figures = written
    power, = select_pin(select_cell(parsed, FLOP.name), pin).get_groups("internal_power")
    assert group_table(power.get_group(kind), SLEWS) == [pytest.approx(figures[FLOP.name]["pin_power"][pin][kind])]


@pytest.mark.parametrize("cell, pin", [(INVERTER, "A"), (FLOP, "CLK"), (FLOP, "D")], ids=["A", "CLK", "D"])
def test_each_pin_capacitance_lands_in_its_attribute(written, parsed, cell, pin):
    _, figures = written
    measured = figures[cell.name]["pins"][pin]
    group = select_pin(select_cell(parsed, cell.name), pin)
    for edge in ("rise", "fall"):
        assert group[f"{edge}_capacitance"] == pytest.approx(measured[f"{edge}_capacitance"])
        assert group[f"{edge}_capacitance_range"] == pytest.approx(measured[f"{edge}_capacitance_range"])
    assert group["capacitance"] == pytest.approx((measured["rise_capacitance"] + measured["fall_capacitance"]) / 2)


@pytest.mark.parametrize("cell", [INVERTER, FLOP], ids=["inverter", "flop"])
def test_each_leakage_lands_with_its_state(written, parsed, cell):
    _, figures = written
    states = figures[cell.name]["leakage"]
    group = select_cell(parsed, cell.name)
    found = {entry["when"].value: entry["value"] for entry in group.get_groups("leakage_power")}
    assert found == {state["when"]: pytest.approx(state["power"]) for state in states}
    assert group["cell_leakage_power"] == pytest.approx(sum(state["power"] for state in states) / len(states))
