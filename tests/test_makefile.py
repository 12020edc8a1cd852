# ----------------------------------------------------------------------
# test_makefile.py  Cell list and open items of the Makefile
# ----------------------------------------------------------------------

import os
import subprocess

import pytest

from conftest import REPOSITORY


def make(*arguments, dry=True):
    command = ["make", "--no-print-directory", *(["-n"] if dry else []), *arguments]
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True,
                          env=dict(os.environ, MAKEFLAGS=""))


# ----------------------------------------------------------------------
# Cells from the manifest
# ----------------------------------------------------------------------

def test_makefile_builds_the_manifest_cells():
    result = make("-B", "build/gds/idsel_fill_2.gds", "VENV=build/nokit")
    assert result.returncode == 0, result.stderr
    assert "-m idsel.build idsel_fill_2" in result.stdout


def test_makefile_stops_on_a_broken_manifest(tmp_path):
    manifest = tmp_path / "library.toml"
    manifest.write_text("sites = ")
    result = make("gds", f"MANIFEST={manifest}")
    assert result.returncode != 0
    assert "idsel.manifest: " in result.stderr
    assert "no cells: python3 -m idsel.manifest cannot read" in result.stderr


# ----------------------------------------------------------------------
# Open items
# ----------------------------------------------------------------------

def test_pending_prints_every_row(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# heading\n\nidsel:routed   step 5: the block\n  # indented comment\nplan:study:x   step 6\n")
    result = make("pending", f"PENDING={pending}", dry=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{pending}:\nidsel:routed   step 5: the block\nplan:study:x   step 6\n"


def test_empty_pending_list_passes(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# ----\n# pending  Open items\n# ----\n\n")
    result = make("pending", f"PENDING={pending}", dry=False)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"{pending}:\n"


def test_missing_pending_list_fails(tmp_path):
    result = make("pending", f"PENDING={tmp_path / 'pending'}", dry=False)
    assert result.returncode != 0


# ----------------------------------------------------------------------
# Reports through tee
# ----------------------------------------------------------------------

@pytest.mark.parametrize("target, prerequisites", [
    ("shift",          ["build/extracted/idsel_dff_1.spice", "build/extracted/idsel_selff2_1.spice"]),
    ("race",           ["build/extracted/idsel_dff_1.spice", "build/extracted/idsel_selff2_1.spice"]),
    ("probe-selff",    []),
    ("study-timestep", ["build/extracted/idsel_inv_1.spice"]),
])
def test_a_failed_report_fails_through_tee(target, prerequisites):
    old = [word for prerequisite in prerequisites for word in ("-o", prerequisite)]
    result = make(target, "PYTHON=false", *old, "-o", "build/venv/installed", dry=False)
    assert result.returncode != 0
