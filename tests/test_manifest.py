# ----------------------------------------------------------------------
# test_manifest.py  The cell manifest and the views compared with it
# ----------------------------------------------------------------------

import tomllib

import pytest

from conftest import LIBRARY, REPOSITORY
from idsel.manifest import ManifestError, load, main, schematic_faults, signoff_faults
from idsel.netlist import subcircuit, top_instances

MANIFEST = (REPOSITORY / "cells" / "library.toml").read_text()
INVERTER = MANIFEST[MANIFEST.index("[idsel_inv_1]"):MANIFEST.index("[idsel_tap_1]")]
TAP      = MANIFEST[MANIFEST.index("[idsel_tap_1]"):MANIFEST.index("[idsel_fill_1]")]


def manifest(tmp_path, text):
    path = tmp_path / "library.toml"
    path.write_text(text)
    return path


def configuration():
    with (REPOSITORY / "signoff" / "idsel.toml").open("rb") as handle:
        return tomllib.load(handle)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def test_committed_manifest():
    assert list(LIBRARY) == ["idsel_inv_1", "idsel_tap_1", "idsel_fill_1", "idsel_fill_2", "idsel_dff_1",
                             "idsel_mux2_1", "idsel_selff2_1"]
    inverter = LIBRARY["idsel_inv_1"]
    assert (inverter.sites, inverter.role, inverter.lef_class, inverter.drive) == (3, "logic", "CORE", 1)
    assert [(pin.name, pin.direction, pin.use) for pin in inverter.pins] == [
        ("A", "input", "signal"), ("Y", "output", "signal"), ("VDD", "inout", "power"), ("VSS", "inout", "ground")]
    assert inverter.pin("Y").function == "!A"
    assert LIBRARY["idsel_fill_2"].sites == 2
    flip_flop = LIBRARY["idsel_dff_1"]
    assert (flip_flop.role, flip_flop.ff) == ("sequential", {"clocked_on": "CLK", "next_state": "D"})
    assert flip_flop.pin("Q").function == "IQ"
    assert flip_flop.clock_pairs == (("CK", "CKB"),)


BROKEN = [
    pytest.param(INVERTER.replace('generator = "inv"\n', ""),
                 "idsel_inv_1: missing generator",                              id="no generator"),
    pytest.param(INVERTER.replace("sites     = 3", "sites     = 0"),
                 "idsel_inv_1: 0 sites",                                        id="no sites"),
    pytest.param(INVERTER.replace("sites     = 3", 'sites     = "3"'),
                 "idsel_inv_1: sites = '3' is not int",                         id="sites as text"),
    pytest.param(INVERTER.replace("drive     = 1", "drive     = 1\nheight    = 2"),
                 "idsel_inv_1: unknown key height",                             id="unknown key"),
    pytest.param(INVERTER.replace('role      = "logic"', 'role      = "nokit"'),
                 "idsel_inv_1: role nokit is not one of",                       id="unknown role"),
    pytest.param(INVERTER.replace('lef_class = "CORE"', 'lef_class = "CORE SPACER"'),
                 "idsel_inv_1: LEF class CORE SPACER does not suit role logic", id="class against role"),
    pytest.param(INVERTER.replace('{ name = "A",   direction = "input" }', '{ name = "A",   direction = "in" }'),
                 "idsel_inv_1: pin A: direction in is not one of",              id="bad direction"),
    pytest.param(INVERTER.replace('{ name = "A",   direction = "input" }', '{ name = "Y",   direction = "input" }'),
                 "idsel_inv_1: pin Y listed twice",                             id="pin twice"),
    pytest.param(INVERTER.replace('direction = "output", function = "!A"', 'direction = "output"'),
                 "idsel_inv_1: every output of a logic cell needs a function",  id="no function"),
    pytest.param(INVERTER.replace('{ name = "A",   direction = "input" }',
                                  '{ name = "A",   direction = "input", function = "Y" }'),
                 "idsel_inv_1: pin A: only an output has a function",           id="function on an input"),
    pytest.param(INVERTER.replace('use = "ground"', 'use = "power"'),
                 "idsel_inv_1: pin VSS: a supply pin is inout with use ground", id="VSS as power"),
    pytest.param(INVERTER.replace('    { name = "VSS", direction = "inout",  use = "ground" },\n', ""),
                 "idsel_inv_1: no VSS pin",                                     id="no VSS"),
    pytest.param(INVERTER.replace("drive     = 1\n", ""),
                 "idsel_inv_1: missing drive",                                  id="no drive"),
    pytest.param(INVERTER.replace("w = 0.54,", "w = 0.545,"),
                 "idsel_inv_1: device XMN: n_w0p545_l0p450_f1_t0b0: width 0.545 um is off the 10 nm grid",
                 id="width off the grid"),
    pytest.param(INVERTER.replace('{ name = "XMP", type = "sg13_hv_pmos"', '{ name = "XMN", type = "sg13_hv_pmos"'),
                 "idsel_inv_1: a device is listed twice",                       id="device twice"),
    pytest.param(INVERTER.replace(", fingers = 1 },\n    { name = \"XMP\"", " },\n    { name = \"XMP\""),
                 "idsel_inv_1: device XMN: missing fingers",                    id="no fingers"),
    pytest.param(TAP.replace('pins = [\n', 'pins = [\n    { name = "A", direction = "input" },\n'),
                 "idsel_tap_1: a tap cell has no signal pin",                   id="tap with a signal"),
    pytest.param(TAP.replace('sites     = 3\n', 'sites     = 3\ndrive     = 1\n'),
                 "idsel_tap_1: a cell without outputs has no drive",            id="tap with a drive"),
    pytest.param(INVERTER.replace("[idsel_inv_1]", "[idsel-inv-1]"),
                 "cell name 'idsel-inv-1' is not a word",                       id="name not a word"),
    pytest.param(INVERTER.replace("sites     = 3", "sites     = 3 3"),
                 "library.toml: ",                                              id="garbled TOML"),
    pytest.param("",
                 "lists no cell",                                               id="empty"),
]


@pytest.mark.parametrize("text, cause", BROKEN)
def test_broken_manifest_is_refused(tmp_path, text, cause):
    with pytest.raises(ManifestError) as caught:
        load(manifest(tmp_path, text))
    assert cause in str(caught.value)


def test_manifest_that_is_not_utf8(tmp_path):
    path = tmp_path / "library.toml"
    path.write_bytes(INVERTER.replace("Y = !A", "").encode() + b"# \xff\xfe\n")
    with pytest.raises(ManifestError, match="library.toml: "):
        load(path)


def test_missing_manifest(tmp_path):
    with pytest.raises(ManifestError, match="no cell manifest at"):
        load(tmp_path / "library.toml")


def test_command_lists_the_cells(capsys):
    assert main(["cells", "--manifest", str(REPOSITORY / "cells" / "library.toml")]) == 0
    assert capsys.readouterr().out == ("idsel_inv_1 idsel_tap_1 idsel_fill_1 idsel_fill_2 idsel_dff_1 "
                                       "idsel_mux2_1 idsel_selff2_1\n")


def test_command_fails_on_a_broken_manifest(tmp_path, capsys):
    path = manifest(tmp_path, INVERTER.replace("sites     = 3", "sites     = 0"))
    assert main(["cells", "--manifest", str(path)]) == 1
    assert capsys.readouterr().err == "idsel.manifest: idsel_inv_1: 0 sites\n"


# ----------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", list(LIBRARY))
def test_schematic_agrees_with_the_manifest(name):
    schematic = subcircuit(REPOSITORY / "cells" / f"{name}.spice", name)
    assert schematic_faults(LIBRARY[name], schematic) == []


SCHEMATIC = (REPOSITORY / "cells" / "idsel_inv_1.spice").read_text()


@pytest.mark.parametrize("change, fault", [
    pytest.param(("w=1.78u", "w=1.70u"),
                 "idsel_inv_1: device XMP has w 1.7 in the schematic, 1.78 in the manifest",  id="width"),
    pytest.param(("XMN Y A VSS VSS sg13_hv_nmos w=0.54u l=0.45u", "XMN Y A VSS VSS sg13_hv_nmos w=0.54u l=0.5u"),
                 "idsel_inv_1: device XMN has l 0.5 in the schematic, 0.45 in the manifest",  id="length"),
    pytest.param(("l=0.45u ng=1 m=1\nXMP", "l=0.45u ng=2 m=1\nXMP"),
                 "idsel_inv_1: device XMN has fingers 2 in the schematic, 1 in the manifest", id="fingers"),
    pytest.param(("XMP Y A VDD VDD sg13_hv_pmos", "XMP Y A VDD VDD sg13_hv_nmos"),
                 "idsel_inv_1: device XMP has type sg13_hv_nmos in the schematic, sg13_hv_pmos in the manifest",
                 id="type"),
    pytest.param(("XMN Y A VSS VSS sg13_hv_nmos w=0.54u l=0.45u ng=1 m=1\n", ""),
                 "idsel_inv_1: the schematic has no device XMN",                              id="device missing"),
    pytest.param((".ends", "XMX Y A VDD VDD sg13_hv_pmos w=1.00u l=0.45u\n.ends"),
                 "idsel_inv_1: the schematic's device XMX is not in the manifest",            id="device extra"),
    pytest.param((".subckt idsel_inv_1 A Y VDD VSS", ".subckt idsel_inv_1 Y A VDD VSS"),
                 "idsel_inv_1: the schematic's ports are Y A VDD VSS, the manifest's A Y VDD VSS", id="port order"),
])
def test_schematic_fault_is_named(tmp_path, change, fault):
    path = tmp_path / "idsel_inv_1.spice"
    assert change[0] in SCHEMATIC
    path.write_text(SCHEMATIC.replace(*change))
    assert schematic_faults(LIBRARY["idsel_inv_1"], subcircuit(path, "idsel_inv_1")) == [fault]


def test_a_clock_net_missing_from_the_schematic_is_named(tmp_path):
    path = tmp_path / "idsel_dff_1.spice"
    text = (REPOSITORY / "cells" / "idsel_dff_1.spice").read_text()
    path.write_text(text.replace(" CKB ", " CLKB "))
    assert schematic_faults(LIBRARY["idsel_dff_1"], subcircuit(path, "idsel_dff_1")) == [
        "idsel_dff_1: the schematic has no clock net CKB"]


# ----------------------------------------------------------------------
# Sign-off configuration and the rails bench
# ----------------------------------------------------------------------

def test_signoff_configuration_agrees_with_the_manifest():
    assert signoff_faults(LIBRARY, configuration()) == []


def test_cell_missing_from_the_configuration():
    changed = configuration()
    changed["library"]["cells"].remove("idsel_fill_2")
    changed["cell"] = [table for table in changed["cell"] if table["name"] != "idsel_fill_2"]
    assert signoff_faults(LIBRARY, changed) == ["idsel_fill_2 is in the manifest but not in [library] cells",
                                                "idsel_fill_2 has no signal pin but no [[cell]] table with a bench"]


def test_cell_missing_from_the_manifest():
    changed = configuration()
    changed["library"]["cells"].append("idsel_nokit_1")
    changed["cell"].append({"name": "idsel_nokit_1", "bench": "rails", "reason": "no signal pin"})
    assert signoff_faults(LIBRARY, changed) == ["idsel_nokit_1 is in [library] cells but not in the manifest",
                                                "[[cell]] idsel_nokit_1 is not in the manifest"]


def test_logic_cell_with_a_bench():
    changed = configuration()
    changed["cell"].append({"name": "idsel_inv_1", "bench": "rails", "reason": "no signal pin"})
    assert signoff_faults(LIBRARY, changed) == ["idsel_inv_1 has signal pins but a [[cell]] table with a bench"]


def test_tap_that_is_not_the_manifest_tap():
    changed = configuration()
    changed["library"]["tap"] = "idsel_fill_1"
    assert signoff_faults(LIBRARY, changed) == ["[library] tap is not the manifest's tap cell (idsel_tap_1)"]


def test_rails_bench_holds_every_cell_without_logic():
    deck = REPOSITORY / "benches" / "rails.sp"
    instances = sorted(instance.model for instance in top_instances(deck) if instance.name.upper().startswith("X"))
    assert instances == sorted(name for name, cell in LIBRARY.items() if not cell.signal_pins)

    specified = [table["figure"] for table in configuration()["spec"] if table["figure"].startswith("rails.")]
    printed = [line.split('"')[1].split(" = ")[0] for line in deck.read_text().splitlines()
               if line.startswith('echo "')]
    assert sorted(specified) == sorted(f"rails.{figure}" for figure in printed)
