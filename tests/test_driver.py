# ----------------------------------------------------------------------
# test_driver.py  Setup with an inverter driver against a straight ramp
# ----------------------------------------------------------------------

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.characterise import corners, decks, ngspice, search, sequential
from idsel.characterise.combinational import Context
from idsel.characterise.grid import DELAY_THRESHOLD, SLEW_HIGH, SLEW_LOW, ramp
from idsel.characterise.ngspice import Session

PS       = 1e-12
FLOP     = sequential.flop(LIBRARY["idsel_dff_1"])
TYPICAL  = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")["typ"]
FIXTURES  = REPOSITORY / "tests" / "fixtures"
INVERTER  = FIXTURES / "idsel_inv_1.spice"
FLIP_FLOP = FIXTURES / "idsel_dff_1.spice"

CLOCK_SLEW  = 0.02
DRIVER_SLEW = 0.3
START       = (0, 0, 0)


def driven_deck(context, nodes, states):
    """The flip-flop with D driven by idsel_inv_1, whose input VD ramps."""
    vdd = context.corner.vdd
    lines = [decks.header("setup through an inverter", context.netlist, context.corner),
             f".include {INVERTER}\n", decks.instance(FLOP.cell),
             "Xdriver driver D VDD 0 idsel_inv_1\n",
             f"VD driver 0 pwl(0 {vdd:g} 1 {vdd:g})\n",
             f"VCLK CLK 0 pwl(0 0 1 0)\n",
             f"Cload Q 0 {FLOP.constraint_load * 1e-12:.6e}\n"]
    lines += sequential._initial(FLOP, nodes, states[START])
    lines.append(".ic v(D)=0\n")
    return "".join(lines) + ".end\n"


def inverter_edge(session, context):
    """Delay from the driver's input to D, and the 20 % to 80 % slew at D, of an early edge."""
    vdd = context.corner.vdd
    length = ramp(DRIVER_SLEW) * 1e-9
    middle, low, high = DELAY_THRESHOLD * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    found = session.command([
        f"alter @VD[pwl] = [ 0 {vdd:g} {decks.START:.6e} {vdd:g} {decks.START + length:.6e} 0 ]",
        "tran 1e-11 3e-9 0 1e-11",
        f"meas tran delay trig v(driver) val={middle:g} fall=1 targ v(D) val={middle:g} rise=1",
        f"meas tran slew trig v(D) val={low:g} rise=1 targ v(D) val={high:g} rise=1",
        'echo "result delay = $&delay"', 'echo "result slew = $&slew"', "destroy all",
    ], ("delay", "slew"))
    return found["delay"], found["slew"]


def setup_through_the_driver(context, nodes, states, reference, folder):
    table = sequential.TABLES[("setup", "rise")]
    vdd = context.corner.vdd
    with Session(driven_deck(context, nodes, states), folder) as session:
        delay, slew = inverter_edge(session, context)
        length = ramp(DRIVER_SLEW) * 1e-9

        def measure(x):
            clock_points, _, at, end = sequential.constraint_point(
                context, FLOP, "setup", table, slew * 1e9, CLOCK_SLEW, reference, x)
            clock_time = (clock_points[-2][0] + clock_points[-1][0]) / 2
            middle = clock_time - x - delay
            shift = max(0.0, decks.START + length / 2 - middle)
            driver = [(0.0, vdd), (middle - length / 2 + shift, vdd), (middle + length / 2 + shift, 0.0)]
            clock = [(time + shift, level) for time, level in clock_points]
            return sequential.margin_run(session, context, FLOP, clock, driver, at + shift, end + shift, True)

        span = 3 * reference
        answer = search.coarse(measure, -span, span).answer
    return answer, slew


def test_setup_through_idsel_inv_1_matches_a_straight_ramp(tmp_path):
    context = Context(FLOP.cell, TYPICAL, FLIP_FLOP, 10 * PS)
    nodes, states = sequential.prepare(context, FLOP, lambda groups: {
        group.key: ngspice.run(group.deck, tmp_path / "prepare", group.expected) for group in groups})
    reference = sequential.reference(context, FLOP, nodes, states, CLOCK_SLEW, tmp_path / "reference")["rise"]

    driven, slew = setup_through_the_driver(context, nodes, states, reference, tmp_path / "driven")

    # VD is the source that margin_run alters, so the straight ramp goes on D itself.
    deck = sequential.search_deck(context, FLOP, nodes, states, START, "setup with a ramp")
    with Session(deck, tmp_path / "ramp") as session:
        measure = sequential.constraint_measure(session, context, FLOP, "setup", "rise", slew * 1e9, CLOCK_SLEW,
                                                reference)
        straight = search.coarse(measure, -3 * reference, 3 * reference).answer
    assert driven == pytest.approx(straight, abs=2 * PS)
