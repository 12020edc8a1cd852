# ----------------------------------------------------------------------
# manifest.py  The library's one list of cells
# ----------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from idsel.characterise.function import Function, FunctionError
from idsel.devices import Device, DeviceError
from idsel.kit import KitError
from idsel.netlist import NetlistError, value

MANIFEST = Path("cells") / "library.toml"

ROLES      = ("logic", "sequential", "buffer", "tie", "tap", "fill")
DIRECTIONS = ("input", "output", "inout")
SUPPLIES   = {"VDD": "power", "VSS": "ground"}

LEF_CLASSES = {
    "logic":      ("CORE",),
    "sequential": ("CORE",),
    "buffer":     ("CORE",),
    "tie":        ("CORE TIEHIGH", "CORE TIELOW"),
    "tap":        ("CORE WELLTAP",),
    "fill":       ("CORE SPACER",),
}

CELL_KEYS   = {"generator", "sites", "role", "lef_class", "drive", "pins", "devices", "ff", "clock_pairs"}
FF_KEYS     = {"clocked_on", "next_state"}
PIN_KEYS    = {"name", "direction", "use", "function"}
DEVICE_KEYS = {"name", "type", "w", "l", "fingers"}

WORD = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class ManifestError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    name:      str
    direction: str
    use:       str = "signal"
    function:  str = ""


@dataclass(frozen=True)
class Cell:
    name:       str
    generator:  str
    sites:      int
    role:       str
    lef_class:  str
    drive:      int
    pins:       tuple = ()
    devices:    dict  = field(default_factory=dict)
    ff:         dict  = field(default_factory=dict)
    clock_pairs: tuple = ()

    @property
    def ports(self):
        return [pin.name for pin in self.pins]

    @property
    def signal_pins(self):
        return [pin for pin in self.pins if pin.use == "signal"]

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise ManifestError(f"{self.name}: no pin {name}")

    def device(self, name):
        if name not in self.devices:
            raise ManifestError(f"{self.name}: the manifest gives no device {name}")
        return self.devices[name]


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _unknown(where, table, allowed):
    extra = sorted(set(table) - allowed)
    if extra:
        raise ManifestError(f"{where}: unknown key {', '.join(extra)}")


def _need(where, table, key, kind):
    if key not in table:
        raise ManifestError(f"{where}: missing {key}")
    value = table[key]
    if not isinstance(value, kind) or isinstance(value, bool):
        raise ManifestError(f"{where}: {key} = {value!r} is not {kind.__name__}")
    return value


def _entry(cell, kind, table, keys):
    """The name of a pin or device entry, and the words that place its faults."""
    if not isinstance(table, dict):
        raise ManifestError(f"{cell}: {kind} {table!r} is not a table")
    name = _need(f"{cell}: {kind}", table, "name", str)
    where = f"{cell}: {kind} {name}"
    _unknown(where, table, keys)
    return name, where


def _pin(cell, table):
    name, where = _entry(cell, "pin", table, PIN_KEYS)
    direction = _need(where, table, "direction", str)
    if direction not in DIRECTIONS:
        raise ManifestError(f"{where}: direction {direction} is not one of {', '.join(DIRECTIONS)}")
    use = table.get("use", "signal")
    function = table.get("function", "")
    if name in SUPPLIES:
        if (direction, use) != ("inout", SUPPLIES[name]):
            raise ManifestError(f"{where}: a supply pin is inout with use {SUPPLIES[name]}")
    elif use != "signal":
        raise ManifestError(f"{where}: use {use} belongs to VDD or VSS only")
    if function and direction != "output":
        raise ManifestError(f"{where}: only an output has a function")
    return Pin(name, direction, use, function)


def _device(cell, table):
    name, where = _entry(cell, "device", table, DEVICE_KEYS)
    sizes = {}
    for key in ("w", "l"):
        value = table.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ManifestError(f"{where}: {key} = {value!r} is not a size in um")
        sizes[key] = float(value)
    device = Device(_need(where, table, "type", str), sizes["w"], sizes["l"],
                    _need(where, table, "fingers", int))
    try:
        device.validate()
    except DeviceError as error:
        raise ManifestError(f"{where}: {error}") from None
    return name, device


def _cell(name, table):
    if not WORD.match(name):
        raise ManifestError(f"cell name {name!r} is not a word")
    if not isinstance(table, dict):
        raise ManifestError(f"{name}: not a table")
    _unknown(name, table, CELL_KEYS)

    generator = _need(name, table, "generator", str)
    if not WORD.match(generator):
        raise ManifestError(f"{name}: generator {generator!r} is not a module name")
    sites = _need(name, table, "sites", int)
    if sites < 1:
        raise ManifestError(f"{name}: {sites} sites")
    role = _need(name, table, "role", str)
    if role not in ROLES:
        raise ManifestError(f"{name}: role {role} is not one of {', '.join(ROLES)}")
    lef_class = _need(name, table, "lef_class", str)
    if lef_class not in LEF_CLASSES[role]:
        raise ManifestError(f"{name}: LEF class {lef_class} does not suit role {role}")

    # pins in port order
    pins = tuple(_pin(name, entry) for entry in _need(name, table, "pins", list))
    names = [pin.name for pin in pins]
    duplicates = sorted({pin for pin in names if names.count(pin) > 1})
    if duplicates:
        raise ManifestError(f"{name}: pin {', '.join(duplicates)} listed twice")
    for supply in SUPPLIES:
        if supply not in names:
            raise ManifestError(f"{name}: no {supply} pin")
    signals = [pin for pin in pins if pin.use == "signal"]
    outputs = [pin for pin in signals if pin.direction == "output"]
    if role in ("tap", "fill"):
        if signals:
            raise ManifestError(f"{name}: a {role} cell has no signal pin")
    elif not outputs or any(not pin.function for pin in outputs):
        raise ManifestError(f"{name}: every output of a {role} cell needs a function")

    # drive of cells with outputs
    if outputs:
        drive = _need(name, table, "drive", int)
        if drive < 1:
            raise ManifestError(f"{name}: drive {drive}")
    elif "drive" in table:
        raise ManifestError(f"{name}: a cell without outputs has no drive")
    else:
        drive = 0

    devices = dict(_device(name, entry) for entry in table.get("devices", []))
    if len(devices) != len(table.get("devices", [])):
        raise ManifestError(f"{name}: a device is listed twice")
    if outputs and not devices:
        raise ManifestError(f"{name}: a cell with outputs lists its devices")
    return Cell(name, generator, sites, role, lef_class, drive, pins, devices, _ff(name, role, table, pins),
                _clock_pairs(name, role, table, pins))


def _ff(name, role, table, pins):
    """The storage of a sequential cell, as Liberty's ff group gives it."""
    if role != "sequential":
        if "ff" in table:
            raise ManifestError(f"{name}: only a sequential cell has an ff table")
        return {}
    ff = table.get("ff")
    if not isinstance(ff, dict):
        raise ManifestError(f"{name}: a sequential cell needs an ff table")
    _unknown(f"{name}: ff", ff, FF_KEYS)
    inputs = {pin.name for pin in pins if pin.use == "signal" and pin.direction == "input"}
    clock = _need(f"{name}: ff", ff, "clocked_on", str)
    if clock not in inputs:
        raise ManifestError(f"{name}: ff clocked_on {clock} is not an input pin")
    next_state = _need(f"{name}: ff", ff, "next_state", str)
    try:
        named = Function(next_state).pins
    except FunctionError as error:
        raise ManifestError(f"{name}: ff next_state does not read: {error}") from None
    for pin in named:
        if pin not in inputs or pin == clock:
            raise ManifestError(f"{name}: ff next_state names {pin}, which is not a data input pin")
    outputs = [pin for pin in pins if pin.direction == "output"]
    if any(pin.function not in ("IQ", "IQN") for pin in outputs):
        raise ManifestError(f"{name}: the outputs of a sequential cell are IQ or IQN")
    return dict(ff)


def _clock_pairs(name, role, table, pins):
    """The internal nets of a flip-flop that switch in opposite senses with the clock."""
    if role != "sequential":
        if "clock_pairs" in table:
            raise ManifestError(f"{name}: only a sequential cell has clock_pairs")
        return ()
    pairs = table.get("clock_pairs")
    if not isinstance(pairs, list) or not pairs:
        raise ManifestError(f"{name}: a sequential cell lists its complementary clock nets in clock_pairs")
    pin_names = {pin.name.lower() for pin in pins}
    found = []
    for pair in pairs:
        if (not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) and net for net in pair)
                or pair[0].lower() == pair[1].lower()):
            raise ManifestError(f"{name}: clock pair {pair!r} is not two different net names")
        for net in pair:
            if net.lower() in pin_names:
                raise ManifestError(f"{name}: clock pair net {net} is a pin, not an internal net")
        found.append(tuple(pair))
    return tuple(found)


def load(path=MANIFEST):
    """Every cell of the manifest, in its order."""
    path = Path(path)
    try:
        with path.open("rb") as handle:
            tables = tomllib.load(handle)
    except FileNotFoundError:
        raise ManifestError(f"no cell manifest at {path}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ManifestError(f"{path}: {error}") from None
    if not tables:
        raise ManifestError(f"{path} lists no cell")
    return {name: _cell(name, table) for name, table in tables.items()}


# ----------------------------------------------------------------------
# Other views against the manifest
# ----------------------------------------------------------------------

def schematic_faults(cell, schematic):
    """Where a schematic subcircuit differs from the manifest in ports or transistors."""
    faults = []
    if list(schematic.ports) != cell.ports:
        faults.append(f"{cell.name}: the schematic's ports are {' '.join(schematic.ports)}, "
                      f"the manifest's {' '.join(cell.ports)}")
    transistors = {instance.name: instance for instance in schematic.instances
                   if instance.model.startswith("sg13_")}
    nets = {node for instance in transistors.values() for node in instance.nodes}
    for net in sorted({net for pair in cell.clock_pairs for net in pair} - nets):
        faults.append(f"{cell.name}: the schematic has no clock net {net}")
    for name in sorted(set(cell.devices) - set(transistors)):
        faults.append(f"{cell.name}: the schematic has no device {name}")
    for name in sorted(set(transistors) - set(cell.devices)):
        faults.append(f"{cell.name}: the schematic's device {name} is not in the manifest")
    for name in sorted(set(cell.devices) & set(transistors)):
        device, instance = cell.devices[name], transistors[name]
        try:
            drawn = {
                "type":    instance.model,
                "w":       round(value(instance.parameters.get("w", "0")) * 1e6, 4),
                "l":       round(value(instance.parameters.get("l", "0")) * 1e6, 4),
                "fingers": int(value(instance.parameters.get("ng", "1"))),
            }
        except NetlistError as error:
            faults.append(f"{cell.name}: device {name}: {error}")
            continue
        listed = {"type": device.type, "w": round(device.width, 4), "l": round(device.length, 4),
                  "fingers": device.fingers}
        for key in listed:
            if drawn[key] != listed[key]:
                faults.append(f"{cell.name}: device {name} has {key} {drawn[key]} in the schematic, "
                              f"{listed[key]} in the manifest")
    return faults


def signoff_faults(library, configuration):
    """Where the sign-off configuration's cells differ from the manifest."""
    faults = []
    listed = configuration.get("library", {}).get("cells", [])
    for name in library:
        if name not in listed:
            faults.append(f"{name} is in the manifest but not in [library] cells")
    for name in listed:
        if name not in library:
            faults.append(f"{name} is in [library] cells but not in the manifest")
    taps = [name for name, cell in library.items() if cell.role == "tap"]
    if configuration.get("library", {}).get("tap") not in taps:
        faults.append(f"[library] tap is not the manifest's tap cell ({', '.join(taps) or 'none'})")

    # benches for cells without logic
    benched = {table.get("name"): table for table in configuration.get("cell", []) if "bench" in table}
    for table in configuration.get("cell", []):
        if table.get("name") not in library:
            faults.append(f"[[cell]] {table.get('name')} is not in the manifest")
    for name, cell in library.items():
        if not cell.signal_pins and name not in benched:
            faults.append(f"{name} has no signal pin but no [[cell]] table with a bench")
        if cell.signal_pins and name in benched:
            faults.append(f"{name} has signal pins but a [[cell]] table with a bench")
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="idsel.manifest")
    parser.add_argument("what", choices=["cells"])
    parser.add_argument("--manifest", default=str(MANIFEST))
    arguments = parser.parse_args(argv)
    try:
        cells = load(arguments.manifest)
    except (ManifestError, KitError) as error:
        print(f"idsel.manifest: {error}", file=sys.stderr)
        return 1
    print(" ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
