# ----------------------------------------------------------------------
# test_probe_cold.py  The cold probe against a second simulation
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from idsel.kit import SPICEINIT, kit_file

ROOT      = Path(__file__).resolve().parent.parent
PROBE     = ROOT / "benches" / "probes" / "cold_inverter.sp"
SCHEMATIC = ROOT / "cells" / "idsel_inv_1.spice"
LINE      = re.compile(r"^temp (\S+)\s+slew (\S+)\s+load (\S+)\s+fall (\S+)\s+rise (\S+)$")

SECOND = """* second simulation, one point: a 3 ns slew is a ramp of 5 ns from rail to rail
.lib cornerMOShv.lib mos_ss
.include {schematic}
.temp {temperature}
Vdd vdd 0 3.0
Va  a   0 pwl(0 0 1n 0 6n 3.0 20n 3.0 25n 0)
X1  a   y vdd 0 idsel_inv_1
C1  y   0 1f
.tran 5p 40n
.control
set num_threads = 1
run
meas tran output_rise trig v(a) val=1.5 fall=1 targ v(y) val=1.5 rise=1
meas tran output_fall trig v(a) val=1.5 rise=1 targ v(y) val=1.5 fall=1
echo "second rise $&output_rise fall $&output_fall"
.endc
.end
"""


def ngspice(folder, deck):
    shutil.copy(kit_file(SPICEINIT), folder)
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def probe_lines(output):
    rows = {}
    for line in output.splitlines():
        if line.startswith("temp"):
            match = LINE.match(line.strip())
            assert match, f"garbled probe line: {line}"
            temperature, slew, load, fall, rise = match.groups()
            rows[(temperature, slew, load)] = (float(fall), float(rise))
    return rows


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probe")
    deck = PROBE.read_text().replace("../../../build/extracted/idsel_inv_1.spice", str(SCHEMATIC))
    assert str(SCHEMATIC) in deck
    return probe_lines(ngspice(folder, deck))


def test_probe_prints_every_point(probe):
    assert len(probe) == 8


@pytest.mark.parametrize("temperature", ["125", "-40"])
def test_probe_agrees_with_a_second_simulation(probe, tmp_path, temperature):
    output = ngspice(tmp_path, SECOND.format(schematic=SCHEMATIC, temperature=temperature))
    (line,) = [line for line in output.splitlines() if line.startswith("second")]
    _, _, rise, _, fall = line.split()
    probe_fall, probe_rise = probe[(temperature, "3n", "1f")]
    assert float(rise) == pytest.approx(probe_rise, rel=0.01)
    assert float(fall) == pytest.approx(probe_fall, rel=0.01)
