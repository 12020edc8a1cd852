# ----------------------------------------------------------------------
# test_selprobe.py  Picks, cases and runs of the SEL flip-flop study
# ----------------------------------------------------------------------

import stat

import pytest

from conftest import REPOSITORY
from idsel.characterise import corners, selprobe
from idsel.characterise.ngspice import Session, SimulationError
from idsel.characterise.selprobe import DESIGNS, SelProbeError

PS      = 1e-12
TYPICAL = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")["typ"]
CELLS   = REPOSITORY / "cells"

# Answers every command of a session, or a batch run, with the text in
# SELPROBE_REPLY after each transient, and echoes the session's marks.
FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
reply = os.environ.get("SELPROBE_REPLY", "").replace("|", "\\n")
if "-b" in sys.argv:
    print(reply)
    sys.exit(0)
for line in sys.stdin:
    if line.startswith("echo idsel_mark_"):
        print(line.split()[1], flush=True)
    elif line.startswith(("tran", "op")):
        print(reply, flush=True)
    elif line.startswith("quit"):
        break
"""


@pytest.fixture
def fake_ngspice(tmp_path):
    program = tmp_path / "fake_ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return str(program)


# ----------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_greatest_picks_in_either_order(values):
    assert selprobe.greatest(values) == ("b", 2.0)


def test_equal_values_give_the_first():
    assert selprobe.greatest({"x": 3.0, "y": 3.0}) == ("x", 3.0)
    assert selprobe.greatest({"y": 3.0, "x": 3.0}) == ("y", 3.0)


def test_no_figure_to_pick_fails():
    with pytest.raises(SelProbeError):
        selprobe.greatest({})


def test_gain_is_one_less_the_ratio():
    assert selprobe.gain(400 * PS, 500 * PS) == pytest.approx(0.2)
    assert selprobe.gain(500 * PS, 400 * PS) == pytest.approx(-0.25)
    with pytest.raises(SelProbeError):
        selprobe.gain(400 * PS, 0.0)


def row(label, net, constraint, clock_to_q):
    return {"label": label, "net": net, "constraint": constraint, "clock_to_q": clock_to_q}


@pytest.mark.parametrize("order", [1, -1])
def test_path_delay_is_the_worse_row_and_the_design_the_worse_path(order):
    rows = [row("D0 rise", "D0", 30 * PS, 450 * PS), row("D1 fall", "D1", 41 * PS, 440 * PS),
            row("S rise, stores 1", "S", 120 * PS, 455 * PS), row("S fall, stores 0", "S", 110 * PS, 470 * PS)]
    found = selprobe.path_delays(rows[::order], selprobe.at_pins)
    assert found["data"] == ("D1 fall", pytest.approx(481 * PS))
    assert found["select"] == ("S fall, stores 0", pytest.approx(580 * PS))
    assert found["worse"] == ("select", pytest.approx(580 * PS))


def test_driver_gap_just_past_two_ps_fails():
    assert selprobe.within(100 * PS, 101.99 * PS, selprobe.DRIVER_LIMIT)
    assert selprobe.within(101.99 * PS, 100 * PS, selprobe.DRIVER_LIMIT)
    assert not selprobe.within(100 * PS, 102.01 * PS, selprobe.DRIVER_LIMIT)
    assert not selprobe.within(102.01 * PS, 100 * PS, selprobe.DRIVER_LIMIT)


@pytest.mark.parametrize("pairs", [{"a": (10 * PS, 11 * PS), "b": (20 * PS, 17 * PS)},
                                   {"b": (20 * PS, 17 * PS), "a": (10 * PS, 11 * PS)}])
def test_widest_gap_keeps_its_sign(pairs):
    key, gap = selprobe.widest_gap(pairs)
    assert key == "b"
    assert gap == pytest.approx(3 * PS)


def test_a_failing_pocket_past_the_answer_is_found():
    def measure(offset):
        return -1.0 if 105 * PS < offset < 115 * PS else offset - 100 * PS
    assert selprobe.pockets(measure, 100 * PS) == [10 * PS]
    assert selprobe.pockets(lambda offset: offset - 100 * PS, 100 * PS) == []


def test_q_straying_just_past_the_glitch_limit_fails():
    case = selprobe.FunctionCase(old=0, d0=0, d1=1, select="rise")
    vdd = 3.3
    limit = selprobe.GLITCH_LIMIT * vdd
    quiet = {"held_low": 0.0, "held_high": 0.99 * limit, "kept_low": vdd - 0.99 * limit, "kept_high": vdd}
    assert selprobe.function_verdict(case, quiet, vdd)["pass"]
    assert not selprobe.function_verdict(case, {**quiet, "held_high": 1.01 * limit}, vdd)["pass"]
    assert not selprobe.function_verdict(case, {**quiet, "kept_low": vdd - 1.01 * limit}, vdd)["pass"]


def test_a_wrong_stored_value_fails():
    case = selprobe.FunctionCase(old=0, d0=0, d1=1, select="rise")
    assert case.new == 1
    stuck = {"held_low": 0.0, "held_high": 0.0, "kept_low": 0.0, "kept_high": 0.0}
    assert not selprobe.function_verdict(case, stuck, 3.3)["pass"]


# ----------------------------------------------------------------------
# Cases and stimuli
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_select_cases_store_either_value_on_either_edge(kind):
    found = [case for case in selprobe.cases(DESIGNS["sel"], kind) if case.net == "S"]
    assert sorted((case.edge, case.new) for case in found) == [("fall", 0), ("fall", 1), ("rise", 0), ("rise", 1)]
    for case in found:
        assert case.levels["D0"] != case.levels["D1"]


@pytest.mark.parametrize("design", ["sel", "pair", "dff"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_every_case_stores_a_new_value_after_an_old_one(design, kind):
    for case in selprobe.cases(DESIGNS[design], kind):
        prepared = case.prepared
        assert prepared[DESIGNS[design].selected(prepared)] == case.old
        assert case.new != case.old
        if case.net != "S" and "S" in case.levels:
            other = "D1" if case.net == "D0" else "D0"
            assert case.levels[other] == 1 - case.new


def test_data_cases_hold_s_on_their_input():
    found = {case.label: case.levels["S"] for case in selprobe.cases(DESIGNS["sel"], "setup") if case.net != "S"}
    assert found == {"D0 rise": 0, "D0 fall": 0, "D1 rise": 1, "D1 fall": 1}


def test_a_driven_source_carries_the_inverted_level():
    points = selprobe.source_points(0, [(1e-9, 0.1, 1)], 3.3, inverted=True)
    assert points[0] == (0.0, 3.3)
    assert points[-1][1] == 0.0
    half = selprobe.ramp(0.1) * 1e-9 / 2
    assert points[-1][0] == pytest.approx(1e-9 + half)


def test_overlapping_edges_fail():
    with pytest.raises(SelProbeError):
        selprobe.source_points(0, [(1e-9, 0.1, 1), (1.05e-9, 0.1, 0)], 3.3)


def test_probed_netlist_puts_a_source_between_each_inverter_and_its_gate():
    text = selprobe.probed_netlist((CELLS / "idsel_selff2_1.spice").read_text())
    lines = text.splitlines()
    assert "Vprobe0 D0B D0BT 0" in lines and "Vprobe1 D1B D1BT 0" in lines
    devices = {line.split()[0]: line.split()[1:5] for line in lines if line.startswith("XM")}
    assert devices["XM0N"][0] == "D0BT" and devices["XM1P"][0] == "D1BT"
    assert lines.index("Vprobe1 D1B D1BT 0") < lines.index(".ends")


def test_probed_netlist_without_an_input_gate_fails():
    text = (CELLS / "idsel_selff2_1.spice").read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("XM1P"))
    with pytest.raises(SelProbeError):
        selprobe.probed_netlist(broken)


# ----------------------------------------------------------------------
# ngspice results
# ----------------------------------------------------------------------

def margin_of(tmp_path, program):
    case = selprobe.cases(DESIGNS["sel"], "setup")[0]
    timing = selprobe.Timing(0.1, 0.1)
    deck = selprobe.fixture_deck("fake", DESIGNS["sel"], TYPICAL, selprobe.STUDY, CELLS)
    reference = {"clock": timing.capture, "clock_to_q": 450 * PS}
    with Session(deck, tmp_path / "session", ngspice=program) as session:
        return selprobe.margin_run(session, case, selprobe.STUDY, timing, TYPICAL, selprobe.STEP, reference, 0.0)


def test_a_read_margin_is_measured_from_the_middle(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("SELPROBE_REPLY", "result level = 2.65")
    assert margin_of(tmp_path, fake_ngspice)["margin"] == pytest.approx(1.0)


@pytest.mark.parametrize("reply", ["result level = 1.2.3", "result level = ", "no measure", "result level 2.0"])
def test_a_garbled_or_missing_result_fails(tmp_path, fake_ngspice, monkeypatch, reply):
    monkeypatch.setenv("SELPROBE_REPLY", reply)
    with pytest.raises(SimulationError):
        margin_of(tmp_path, fake_ngspice)


@pytest.mark.parametrize("reply", ["result vtn = 2.9|result vtp = 0.6", "result vtn = 0.6|result vtp = 0.02"])
def test_a_threshold_outside_reason_fails(tmp_path, fake_ngspice, monkeypatch, reply):
    monkeypatch.setenv("SELPROBE_REPLY", reply)
    with pytest.raises(SelProbeError):
        selprobe.thresholds(TYPICAL, tmp_path / "vth", fake_ngspice)


def test_a_missing_threshold_fails(tmp_path, fake_ngspice, monkeypatch):
    monkeypatch.setenv("SELPROBE_REPLY", "result vtn = 0.6")
    with pytest.raises(SimulationError):
        selprobe.thresholds(TYPICAL, tmp_path / "vth", fake_ngspice)


# ----------------------------------------------------------------------
# One simulation
# ----------------------------------------------------------------------

def test_s_rising_with_clk_low_stores_d1(tmp_path):
    case = selprobe.FunctionCase(old=0, d0=0, d1=1, select="rise")
    deck = selprobe.fixture_deck("function", DESIGNS["sel"], TYPICAL, selprobe.RAMPS, CELLS)
    with Session(deck, tmp_path / "function") as session:
        found = selprobe.function_run(session, case, TYPICAL)
    assert found["pass"]
    assert found["kept_low"] > 0.9 * TYPICAL.vdd
    assert found["held_high"] < 0.1 * TYPICAL.vdd
