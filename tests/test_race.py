# ----------------------------------------------------------------------
# test_race.py  Race bench, its limit and a planted late input gate
# ----------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import CASES, LIBRARY, REPOSITORY
from idsel.characterise import corners, race
from idsel.characterise.grid import CONSTRAINT_SLEWS, ramp
from idsel.characterise.ngspice import SimulationError
from idsel.characterise.race import RaceError, figures, greatest, judge, keep_slews, limit
from idsel.netlist import top_instances

CORNERS = corners.load(REPOSITORY / "signoff" / "idsel.limits.toml")
DECK    = REPOSITORY / "benches" / "race.sp"
PATCH   = CASES / "selff_late_gates.patch"
PRINTED = """\
race_dff = 2.237327e-03
race_selff_d0 = 3.265944e-03
race_selff_d1 = 2.510761e-03
race_selff_s = 2.859772e-03
"""


# ----------------------------------------------------------------------
# Limit and verdict
# ----------------------------------------------------------------------

def test_the_limits_are_the_race_rows():
    assert limit(CASES / "race_rows.toml") == {case: 0.10 for case in race.CASES}


@pytest.mark.parametrize("value, verdict", [(0.11, False), (0.09, True), (0.10, True)])
def test_the_limit_just_past_its_end(value, verdict):
    limits = limit(CASES / "race_rows.toml")
    assert [judge(value, limits[case]) for case in race.CASES] == [verdict] * len(race.CASES)


@pytest.mark.parametrize("case, fault", [
    pytest.param("race_without_max.toml", "race_selff_s max = None is not a number", id="no max"),
    pytest.param("race_missing_row.toml", "has no \\[\\[spec\\]\\] row named race_selff_d1", id="no row"),
    pytest.param("shift_row.toml", "has no \\[\\[spec\\]\\] row named race_dff", id="no race row"),
    pytest.param("no_such_file.toml", "no configuration", id="missing"),
])
def test_a_broken_row_fails(case, fault):
    with pytest.raises(RaceError, match=fault):
        limit(CASES / case)


def test_a_garbled_configuration_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[[spec]\nname = race_dff\n")
    with pytest.raises(RaceError, match="cannot read"):
        limit(path)


@pytest.mark.parametrize("found", [
    {"fast": {"race_dff": 0.002, "race_selff_d0": 0.031}, "fast_hot": {"race_dff": 0.004, "race_selff_d0": 0.003}},
    {"fast_hot": {"race_selff_d0": 0.003, "race_dff": 0.004}, "fast": {"race_selff_d0": 0.031, "race_dff": 0.002}},
], ids=["greatest first", "greatest last"])
def test_the_greatest_race_over_corners_and_cases(found):
    assert greatest(found) == ("fast", "race_selff_d0", 0.031)


def test_no_figure_fails():
    with pytest.raises(RaceError, match="no race figure"):
        greatest({"fast": {}})


# ----------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------

def test_the_printed_figures_are_read():
    assert figures("Note: a line\n" + PRINTED)["race_selff_d0"] == pytest.approx(3.265944e-03)


@pytest.mark.parametrize("text, fault", [
    pytest.param(PRINTED.replace("race_selff_s = 2.859772e-03\n", ""), "no figure race_selff_s", id="line missing"),
    pytest.param(PRINTED.replace("2.237327e-03", ""), "race_dff has no value", id="name alone"),
    pytest.param(PRINTED.replace("2.510761e-03", "nan"), "race_selff_d1 = nan is not finite at output line", id="not finite"),
    pytest.param(PRINTED.replace("2.510761e-03", "1.2x"), "race_selff_d1 = 1.2x is not a number", id="garbled"),
    pytest.param(PRINTED + "race_dff = 0.5\n", "race_dff is printed twice", id="twice"),
])
def test_a_missing_or_broken_figure_fails(text, fault):
    with pytest.raises(RaceError, match=fault):
        figures(text)


def test_a_deck_whose_vector_is_not_there_fails(tmp_path):
    # The stimulus and measures of the deck on resistors in place of the
    # pairs, with no net q_s_3p0: its measures fail and no figure is printed.
    text = DECK.read_text()
    nets = sorted(set(re.findall(r"v\((q_\w+)\)", text)) - {"q_s_3p0"})
    stimulus = [line for line in text.splitlines() if re.match(r"^V(vdd|clk_|data)", line)]
    control = text[text.index(".control"):]
    deck = "\n".join(["* race deck without q_s_3p0", *stimulus, *(f"R{net} {net} 0 1k" for net in nets), control])
    deck = deck.replace("{vdd}", "3.3")
    with pytest.raises(SimulationError, match="failed"):
        race.simulate(deck, tmp_path / "run", tuple(race.CASES))
    with pytest.raises(RaceError, match="no figure race_selff_s"):
        figures((tmp_path / "run" / "ngspice.out").read_text())


# ----------------------------------------------------------------------
# Deck against the manifest and the constraint grid
# ----------------------------------------------------------------------

def test_the_deck_instantiates_the_flip_flops_with_their_ports():
    instances = [instance for instance in top_instances(DECK) if instance.name.upper().startswith("X")]
    assert {instance.model for instance in instances} == set(race.CELLS)
    assert all(len(instance.nodes) == len(LIBRARY[instance.model].ports) for instance in instances)
    assert len(instances) == 2 * 4 * len(CONSTRAINT_SLEWS)


def test_the_deck_prints_the_figure_of_every_case():
    printed = re.findall(r"^print (\w+)$", DECK.read_text(), re.MULTILINE)
    assert printed == list(race.CASES)


@pytest.mark.parametrize("slew", CONSTRAINT_SLEWS)
def test_each_clock_ramps_at_its_constraint_slew(slew):
    line, = [line for line in DECK.read_text().splitlines() if line.startswith(f"Vclk_{race.label(slew)} ")]
    times = [float(word[:-1]) for word in re.search(r"pwl\((.*)\)", line).group(1).split()[2::2]]
    assert times[1] - times[0] == pytest.approx(ramp(slew), abs=1e-4)
    assert times[3] - times[2] == pytest.approx(ramp(slew), abs=1e-4)


def test_the_slowest_slew_alone_keeps_its_copies_and_figures():
    kept = keep_slews(DECK.read_text(), [3.0])
    assert "_0p02" not in kept and "_0p3" not in kept
    assert len(re.findall(r"^X\w+_3p0 ", kept, re.MULTILINE)) == 8
    assert re.findall(r"^print (\w+)$", kept, re.MULTILINE) == list(race.CASES)


# ----------------------------------------------------------------------
# Planted late input gates
# ----------------------------------------------------------------------

def test_the_bench_finds_input_gates_that_shut_late(tmp_path):
    assert PATCH.read_text().startswith("Deliberate test bug")
    plain, patched = REPOSITORY / "cells", tmp_path / "cells"
    patched.mkdir()
    for name in race.CELLS:
        shutil.copy(plain / f"{name}.spice", patched)
    subprocess.run(["git", "apply", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    assert "XM0NL" in (patched / "idsel_selff2_1.spice").read_text()

    # Fast at the slowest clock is where the launching Q moves soonest after
    # the gates should have shut, so that copy alone is run.
    corner = CORNERS["fast"]
    text = DECK.read_text()
    composed = {name: race.compose(text, race.netlists_in(folder, REPOSITORY / "cells" / "library.toml"), corner,
                                   [3.0])
                for name, folder in (("plain", plain), ("patched", patched))}
    found = race.races(composed, tmp_path / "runs", workers=2)
    limits = limit(CASES / "race_rows.toml")
    assert all(judge(value, limits[case]) for case, value in found["plain"].items())
    assert not judge(found["patched"]["race_selff_d0"], limits["race_selff_d0"])
    assert not judge(found["patched"]["race_selff_d1"], limits["race_selff_d1"])
