# ----------------------------------------------------------------------
# test_threshold.py  Inverter switching threshold and its window
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from dataclasses import replace

import pytest

from conftest import CASES, LIBRARY, REPOSITORY
from idsel.characterise import corners
from idsel.characterise.corners import CornerError
from idsel.characterise.ngspice import SimulationError
from idsel.characterise.threshold import ThresholdError, judge, main, measure, thresholds, window
from idsel.kit import KIT, SPICEINIT, kit_file
from idsel.manifest import Pin
from idsel.netlist import NetlistError

SPECIFICATION = REPOSITORY / "signoff" / "idsel.limits.toml"
MANIFEST      = REPOSITORY / "cells" / "library.toml"
INVERTER      = LIBRARY["idsel_inv_1"]

# The extracted netlist exists only after make extract, which runs after the
# unit tests, so these runs use the same transistors without wiring.
TRANSISTORS = CASES / "idsel_inv_1_transistors.spice"

SWEEP = """* {cell} transfer curve at {corner}
.lib cornerMOShv.lib mos_{process}
.include {netlist}
.temp {temperature:g}
Vvdd VDD 0 {vdd:g}
Xcell A Y VDD 0 {cell}
VA   A   0 0
.control
set num_threads=1
set wr_singlescale
dc VA 0 {vdd:g} 1e-3
wrdata transfer.txt v(Y)
.endc
.end
"""


@pytest.fixture(scope="module")
def typical():
    return corners.load(SPECIFICATION)["typ"]


def swept(folder, cell, corner, netlist):
    """The threshold as a share of VDD where a 1 mV DC sweep of the input crosses its output."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_file(SPICEINIT), folder / ".spiceinit")
    deck = SWEEP.format(cell=cell.name, corner=corner.name, process=corner.process, netlist=netlist,
                        temperature=corner.temperature, vdd=corner.vdd)
    (folder / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    lines = (folder / "transfer.txt").read_text().splitlines()
    points = [tuple(float(word) for word in line.split()) for line in lines]
    assert len(points) > 3000
    crossings = []
    for (input_1, output_1), (input_2, output_2) in zip(points, points[1:]):
        above, below = output_1 - input_1, output_2 - input_2
        if above >= 0 > below:
            crossings.append(input_1 + (input_2 - input_1) * above / (above - below))
    assert len(crossings) == 1, crossings
    return crossings[0] / corner.vdd


# ----------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ratio, inside", [
    (0.469, False),
    (0.531, False),
    (0.471, True),
    (0.529, True),
    (0.47,  True),
    (0.53,  True),
])
def test_judge(ratio, inside):
    assert judge(ratio, 0.47, 0.53) is inside


def test_window_of_a_configuration():
    assert window(CASES / "vm_window.toml") == (0.47, 0.53)


def test_window_of_the_project():
    assert window(REPOSITORY / "signoff" / "idsel.toml") == (0.47, 0.53)


def test_window_without_the_row():
    with pytest.raises(ThresholdError, match=r"has no \[\[spec\]\] row named vm"):
        window(CASES / "vm_without_row.toml")


def test_window_without_max():
    with pytest.raises(ThresholdError, match=r"\[\[spec\]\] vm has no max"):
        window(CASES / "vm_without_max.toml")


def test_window_without_a_configuration(tmp_path):
    with pytest.raises(ThresholdError, match="no configuration"):
        window(tmp_path / "idsel.toml")


# ----------------------------------------------------------------------
# Measure
# ----------------------------------------------------------------------

def test_measure_agrees_with_a_sweep(tmp_path, typical):
    ratio = measure(INVERTER, typical, TRANSISTORS, tmp_path / "measure")
    assert 0.45 < ratio < 0.55
    assert abs(ratio - swept(tmp_path / "sweep", INVERTER, typical, TRANSISTORS)) < 0.002


def test_corner_outside_the_specification(tmp_path):
    with pytest.raises(CornerError, match="corner nominal is not in the specification"):
        thresholds("idsel_inv_1", ["nominal"], tmp_path, tmp_path / "runs", SPECIFICATION, MANIFEST)


def test_missing_netlist(tmp_path, typical):
    with pytest.raises(NetlistError, match="no netlist"):
        measure(INVERTER, typical, tmp_path / "idsel_inv_1.spice", tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("line, fault", [
    ("result threshold = 1.64x", "is not a number"),
    ("result threshold = ",      "has no value"),
    ("result threshold: 1.64",   "does not read"),
    ("threshold = 1.64",         "no value for threshold"),
], ids=["garbled value", "empty value", "unread line", "no result"])
def test_garbled_output(tmp_path, typical, line, fault):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{line}'\n")
    fake.chmod(0o755)
    with pytest.raises(SimulationError, match=fault):
        measure(INVERTER, typical, TRANSISTORS, tmp_path / "run", str(fake))


@pytest.mark.parametrize("cell", [
    LIBRARY["idsel_tap_1"],
    replace(INVERTER, pins=(*INVERTER.pins[:1], Pin("Y", "output", function="A"), *INVERTER.pins[2:])),
], ids=["tap", "buffer"])
def test_other_cells_are_refused(tmp_path, typical, cell):
    with pytest.raises(ThresholdError, match="is not an inverter"):
        measure(cell, typical, TRANSISTORS, tmp_path / "run")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

@pytest.fixture
def extracted(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    shutil.copy(TRANSISTORS, folder / "idsel_inv_1.spice")
    return folder


def test_command_prints_every_corner(tmp_path, extracted, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    assert main(["idsel_inv_1", "--configuration", str(CASES / "vm_window.toml"),
                 "--extracted", str(extracted), "--runs", str(tmp_path / "runs")]) == 0
    printed = capsys.readouterr().out.splitlines()[1:]
    assert [line.split()[0] for line in printed] == list(corners.load(SPECIFICATION))
    assert all(line.endswith("pass") for line in printed)


def test_command_fails_outside_the_window(tmp_path, extracted, monkeypatch, capsys):
    configuration = tmp_path / "idsel.toml"
    text = (CASES / "vm_window.toml").read_text()
    configuration.write_text(text.replace("0.47", "0.40").replace("0.53", "0.45"))
    monkeypatch.chdir(REPOSITORY)
    assert main(["idsel_inv_1", "--corner", "typ", "--configuration", str(configuration),
                 "--extracted", str(extracted), "--runs", str(tmp_path / "runs")]) == 1
    assert "leaves the window at typ" in capsys.readouterr().err


def test_command_refuses_a_tap(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(REPOSITORY)
    assert main(["idsel_tap_1", "--configuration", str(CASES / "vm_window.toml"),
                 "--runs", str(tmp_path / "runs")]) == 1
    assert "idsel_tap_1 is not an inverter" in capsys.readouterr().err
