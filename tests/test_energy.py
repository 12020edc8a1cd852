# ----------------------------------------------------------------------
# test_energy.py  Energy of each edge against a deck of its own
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import corners, ngspice, sequential
from idsel.characterise.__main__ import STEP_PS, characterise_cell
from idsel.characterise.combinational import Context
from idsel.characterise.grid import LOADS, SLEWS, loads, ramp
from idsel.characterise.run import Runner
from idsel.kit import kit_file
from idsel.netlist import subcircuit

FIXTURES      = REPOSITORY / "tests" / "fixtures"
SPECIFICATION = REPOSITORY / "signoff" / "idsel.limits.toml"
MANIFEST      = REPOSITORY / "cells" / "library.toml"
CORNER        = corners.load(SPECIFICATION)["typ"]
INVERTER      = FIXTURES / "idsel_inv_1.spice"
FLIP_FLOP     = FIXTURES / "idsel_dff_1.spice"
MODELS        = Path("libs.tech") / "ngspice" / "models" / "cornerMOShv.lib"

# The inverter's falling output draws next to nothing from VDD at fast
# ramps, and part of its Miller current even flows back, so it is compared
# at a slow ramp, where both edges draw about 0.1 pJ.
INVERTER_SLEW = 1.5
FLOP_SLEW     = 0.3
LOAD          = 0.015

# The deck differs from the characteriser in its time step, its windows,
# the way it reaches each state and the way it takes the load's energy, and
# the two agreed within 0.06 % on the fixtures. A band of 1 % still fails a
# factor of 2, and the load's C VDD^2 charged to the wrong edge, which moves
# each figure here by more than its whole value.
TOLERANCE = 0.01
DECK_STEP = 5e-12

# Each window of the deck runs from the start of its edge for this long,
# and the next edge comes a nanosecond later.
WINDOW = 4e-9
GAP    = 5e-9

# The flip-flop's edges from power-up: two to store 0, then the measured ones.
FLOP_EDGES = (
    (None,          "clock", 1),
    (None,          "clock", 0),
    (None,          "data",  1),
    ("output_rise", "clock", 1),
    (None,          "clock", 0),
    (None,          "data",  0),
    ("output_fall", "clock", 1),
    (None,          "clock", 0),
    ("quiet_rise",  "clock", 1),
    ("quiet_fall",  "clock", 0),
)


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

def energies(folder, title, netlist, circuit, windows, stop):
    """Energy in pJ that VDD gives over each window, and the part of it that goes into the load.

    Leakage of a few pW over a few nanoseconds is below 1e-7 pJ and is not
    subtracted.
    """
    vdd = CORNER.vdd
    lines = [f"* {title}",
             f".lib {kit_file(MODELS)} mos_{CORNER.process}",
             f".include {Path(netlist).resolve()}",
             f".temp {CORNER.temperature:g}",
             f"Vsupply supply 0 {vdd:g}",
             *circuit,
             "Vsense out load 0",
             f"Cload load 0 {LOAD * 1e-12:.6e}",
             ".control",
             "set num_threads=1",
             f"tran {DECK_STEP:.3e} {stop:.6e} 0 {DECK_STEP:.3e}"]
    names = []
    for name, start in windows.items():
        for quantity, source in (("supply", "Vsupply"), ("load", "Vsense")):
            lines.append(f"meas tran {quantity}_{name} integ i({source}) from={start:.6e} to={start + WINDOW:.6e}")
            names.append(f"{quantity}_{name}")
    lines += [f'echo "result {name} = $&{name}"' for name in names]
    lines += [".endc", ".end"]
    found = ngspice.run("\n".join(lines) + "\n", folder, names)
    return {name: {"supply": -vdd * found[f"supply_{name}"] * 1e12, "load": vdd * found[f"load_{name}"] * 1e12}
            for name in windows}


def instance(name, netlist, cell, wiring):
    """An instance of cell wired by the port order of its own subcircuit line."""
    ports = subcircuit(netlist, cell).ports
    return f"{name} {' '.join(wiring[port.upper()] for port in ports)} {cell}"


def waveform(edges, length):
    """PWL text of one source from 0 V: each edge is a start time and the level it ramps to."""
    points, level = [(0.0, 0.0)], 0.0
    for start, target in edges:
        points += [(start, level), (start + length, target)]
        level = target
    return "pwl(" + " ".join(f"{time:.6e} {value:g}" for time, value in points) + ")"


@pytest.fixture(scope="module")
def inverter_deck(tmp_path_factory):
    vdd, length = CORNER.vdd, ramp(INVERTER_SLEW) * 1e-9
    rising, falling = 1e-9, 1e-9 + GAP
    circuit = [f"Vinput in 0 {waveform([(rising, vdd), (falling, 0.0)], length)}",
               instance("Xinverter", INVERTER, "idsel_inv_1", {"A": "in", "Y": "out", "VDD": "supply", "VSS": "0"})]
    found = energies(tmp_path_factory.mktemp("inverter_deck"), "idsel_inv_1 energy of each edge", INVERTER,
                     circuit, {"fall": rising, "rise": falling}, falling + GAP)
    return {"rise": found["rise"]["supply"] - found["rise"]["load"], "fall": found["fall"]["supply"]}


@pytest.fixture(scope="module")
def flop_deck(tmp_path_factory):
    vdd, length = CORNER.vdd, ramp(FLOP_SLEW) * 1e-9
    edges, windows = {"clock": [], "data": []}, {}
    for number, (name, pin, level) in enumerate(FLOP_EDGES):
        start = 1e-9 + number * GAP
        edges[pin].append((start, vdd * level))
        if name:
            windows[name] = start
    circuit = [f"Vclock clock 0 {waveform(edges['clock'], length)}",
               f"Vdata data 0 {waveform(edges['data'], length)}",
               instance("Xflop", FLIP_FLOP, "idsel_dff_1",
                        {"D": "data", "CLK": "clock", "Q": "out", "VDD": "supply", "VSS": "0"})]
    found = energies(tmp_path_factory.mktemp("flop_deck"), "idsel_dff_1 energy of each clock edge", FLIP_FLOP,
                     circuit, windows, 1e-9 + len(FLOP_EDGES) * GAP)
    quiet = found["quiet_rise"]["supply"]
    return {("Q", "rise"): found["output_rise"]["supply"] - found["output_rise"]["load"] - quiet,
            ("Q", "fall"): found["output_fall"]["supply"] - quiet,
            ("CLK", "rise"): quiet,
            ("CLK", "fall"): found["quiet_fall"]["supply"]}


# ----------------------------------------------------------------------
# Characteriser
# ----------------------------------------------------------------------

class ClockOnly(Runner):
    """A runner that leaves out the searches of setup, hold and pulse width, which feed no energy."""

    def sessions(self, jobs):
        return {job.key: {"values": [0.1] * 3 if job.key.startswith("pulse") else [[0.1] * 3] * 3, "runs": []}
                for job in jobs}


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    root = tmp_path_factory.mktemp("inverter")
    characterise_cell("idsel_inv_1", CORNER.name, 2, extracted=FIXTURES, results=root / "results",
                      runs=root / "runs", specification=SPECIFICATION, manifest=MANIFEST)
    arc, = json.loads((root / "results" / CORNER.name / "idsel_inv_1.json").read_text())["arcs"]
    point = (SLEWS.index(INVERTER_SLEW), loads(LIBRARY["idsel_inv_1"].drive).index(LOAD))
    return {edge: arc[f"{edge}_power"][point[0]][point[1]] for edge in ("rise", "fall")}


@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    """The flip-flop's energies from the characteriser on the fixture netlist, at one slew and load.

    The grid keeps its seven slews and only two loads, the first, whose run
    holds the quiet clock edges, and the compared one; the whole grid takes
    30 s on two cores, and a point's figures do not depend on the others.
    """
    cell = LIBRARY["idsel_dff_1"]
    chosen = (LOADS[0], LOAD)
    context = Context(cell, CORNER, FLIP_FLOP, STEP_PS * 1e-12)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sequential, "loads", lambda drive: tuple(round(load * drive, 6) for load in chosen))
        figures = sequential.characterise(context, ClockOnly(tmp_path_factory.mktemp("flop"), 2))
    arc, = figures["arcs"]
    slew, load = SLEWS.index(FLOP_SLEW), chosen.index(LOAD)
    clock = figures["pin_power"]["CLK"]
    return {("Q", "rise"): arc["rise_power"][slew][load], ("Q", "fall"): arc["fall_power"][slew][load],
            ("CLK", "rise"): clock["rise_power"][slew], ("CLK", "fall"): clock["fall_power"][slew]}


# ----------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_each_inverter_edge_matches_its_own_deck(inverter, inverter_deck, edge):
    assert inverter[edge] == pytest.approx(inverter_deck[edge], rel=TOLERANCE), (inverter, inverter_deck)


@pytest.mark.parametrize("pin, edge", [("Q", "rise"), ("Q", "fall"), ("CLK", "rise"), ("CLK", "fall")])
def test_each_flip_flop_energy_matches_its_own_deck(flop, flop_deck, pin, edge):
    assert flop[pin, edge] == pytest.approx(flop_deck[pin, edge], rel=TOLERANCE), (flop, flop_deck)
