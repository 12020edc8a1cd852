# ----------------------------------------------------------------------
# test_crosscheck.py  Characterised inverter against hand estimates
# ----------------------------------------------------------------------

import json

import pytest

from conftest import CASES, LIBRARY, REPOSITORY
from idsel.characterise import corners, estimate
from idsel.characterise.__main__ import characterise_cell
from idsel.characterise.estimate import EstimateError
from idsel.characterise.grid import loads
from idsel.netlist import NetlistError, subcircuit

NETLIST       = REPOSITORY / "tests" / "fixtures" / "idsel_inv_1.spice"
SPECIFICATION = REPOSITORY / "signoff" / "idsel.limits.toml"
MANIFEST      = REPOSITORY / "cells" / "library.toml"
CELL          = "idsel_inv_1"
CORNER        = corners.pick(corners.load(SPECIFICATION), ["typ"])[0]

# grid point: the fastest slew, nearest the estimate's step, and a middle load
SLEW_INDEX = 0
LOAD       = 0.015
LOAD_INDEX = loads(LIBRARY[CELL].drive).index(LOAD)

DELAY_FACTOR = 1.5

# The two device currents differ by only a third, so exchanged edges can hide
# inside DELAY_FACTOR. The ratio of the fall to the rise delay is held
# tighter, because the load and the step approximation are common to both
# edges and cancel in it; exchanging the devices moves it by the square of
# their current ratio.
EDGE_FACTOR = 1.25

# The pin takes about a fifth less charge than W L Cox: a channel inverts
# over only the part of the swing past its threshold, and the overlaps and
# the Miller coupling, which the sum leaves out, add back only some. The band
# holds that and still fails a factor of 2 either way, or a device missing
# from the characterised figure. The NMOS is only a fifth of the sum, so its
# absence from the sum hides inside the band; a test of its own covers that.
PIN_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    root = tmp_path_factory.mktemp("crosscheck")
    characterise_cell(CELL, CORNER.name, 2, extracted=NETLIST.parent, results=root / "results",
                      runs=root / "runs", specification=SPECIFICATION, manifest=MANIFEST)
    return json.loads((root / "results" / CORNER.name / f"{CELL}.json").read_text())


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    root = tmp_path_factory.mktemp("currents")
    pulls = estimate.pull_devices(NETLIST, CELL, "Y", CORNER.process)
    return {edge: estimate.device_current(NETLIST, CELL, device, CORNER, root / edge)
            for edge, device in pulls.items()}


def measured_delays(figures):
    arc, = figures["arcs"]
    return {edge: arc[f"cell_{edge}"][SLEW_INDEX][LOAD_INDEX] * 1e-9 for edge in ("fall", "rise")}


def estimated_delays(currents):
    capacitance = estimate.output_capacitance(NETLIST, CELL, "Y", LOAD * 1e-12, CORNER.process)
    return {edge: estimate.delay(capacitance, CORNER.vdd, current) for edge, current in currents.items()}


def edges_agree(measured, estimated):
    ratio = (measured["fall"] / measured["rise"]) / (estimated["fall"] / estimated["rise"])
    return 1 / EDGE_FACTOR <= ratio <= EDGE_FACTOR


# ----------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------

def test_each_delay_is_within_a_factor_of_the_hand_estimate(characterised, currents):
    measured, estimated = measured_delays(characterised), estimated_delays(currents)
    for edge in ("fall", "rise"):
        assert 1 / DELAY_FACTOR <= measured[edge] / estimated[edge] <= DELAY_FACTOR, (edge, measured, estimated)


def test_the_nmos_pulls_the_output_down_and_the_pmos_up():
    pulls = estimate.pull_devices(NETLIST, CELL, "Y", CORNER.process)
    assert (pulls["fall"].name, pulls["fall"].model) == ("X0", "sg13_hv_nmos")
    assert (pulls["rise"].name, pulls["rise"].model) == ("X1", "sg13_hv_pmos")


def test_exchanged_edges_fail(characterised, currents):
    measured, estimated = measured_delays(characterised), estimated_delays(currents)
    assert edges_agree(measured, estimated)
    assert not edges_agree(measured, {"fall": estimated["rise"], "rise": estimated["fall"]})


# ----------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------

def test_the_pin_capacitance_is_near_the_gate_sum(characterised):
    pin = characterised["pins"]["A"]
    measured = (pin["rise_capacitance"] + pin["fall_capacitance"]) / 2 * 1e-12
    gates = estimate.gate_capacitance(NETLIST, CELL, "A", CORNER.process)
    assert abs(measured / gates - 1) <= PIN_TOLERANCE, (measured, gates)


def test_every_gate_on_the_pin_counts(tmp_path):
    whole = estimate.gate_capacitance(NETLIST, CELL, "A", CORNER.process)
    for device in (instance for instance in subcircuit(NETLIST, CELL).instances if instance.name.startswith("X")):
        path = tmp_path / f"without_{device.name}.spice"
        path.write_text("\n".join(line for line in NETLIST.read_text().splitlines()
                                  if not line.startswith(f"{device.name} ")) + "\n")
        assert estimate.gate_capacitance(path, CELL, "A", CORNER.process) < whole, device.name


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def capacitance(path):
    return estimate.output_capacitance(path, CELL, "Y", LOAD * 1e-12, CORNER.process)


def pulls(path):
    return estimate.pull_devices(path, CELL, "Y", CORNER.process)


def gates(path):
    return estimate.gate_capacitance(path, CELL, "A", CORNER.process)


@pytest.mark.parametrize("measure", [capacitance, pulls])
def test_an_output_without_devices_fails(measure):
    with pytest.raises(EstimateError, match="no transistor of idsel_inv_1 has its drain on Y"):
        measure(CASES / "idsel_inv_1_open_output.spice")


def test_a_pin_without_gates_fails():
    with pytest.raises(EstimateError, match="no transistor of idsel_inv_1 has its gate on Y"):
        estimate.gate_capacitance(NETLIST, CELL, "Y", CORNER.process)


def test_a_missing_model_parameter_fails():
    device, = (instance for instance in subcircuit(NETLIST, CELL).instances if instance.name == "X0")
    with pytest.raises(EstimateError, match="model card sg13g2_hv_nmos_psp has no parameter toxx"):
        estimate.card_parameter(device, "toxx", CORNER.process)


@pytest.mark.parametrize("old, new, measure, fault", [
    pytest.param("sg13_hv_nmos", "sg13_hv_nfet", pulls, "the kit has no device sg13_hv_nfet", id="unknown device"),
    pytest.param("Cw4 A Y", "R4 A Y", gates, "R4 is no transistor or capacitor", id="resistor"),
    pytest.param(" ad=0.1836p", "", capacitance, "X0 gives no ad", id="no drain area"),
    pytest.param("w=0.54u", "w=0.54u m=2", capacitance, "X0: m = 2; the estimates take single devices only",
                 id="multiplied"),
    pytest.param(".ends", "X2 Y A VSS VSS sg13_hv_nmos w=0.54u l=0.45u\n.ends", pulls,
                 "2 devices drive the fall of Y", id="two pull-downs"),
])
def test_a_netlist_the_estimates_cannot_take_fails(tmp_path, old, new, measure, fault):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(EstimateError, match=fault):
        measure(path)


@pytest.mark.parametrize("measure", [capacitance, gates])
def test_a_missing_netlist_fails(tmp_path, measure):
    with pytest.raises(NetlistError, match="no netlist"):
        measure(tmp_path / f"{CELL}.spice")
