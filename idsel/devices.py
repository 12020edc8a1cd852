# ----------------------------------------------------------------------
# devices.py  Magic device driver for thick-oxide transistors
# ----------------------------------------------------------------------

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from idsel.kit import MAGICRC, RULES, KitError, kit_file

TYPES          = ("sg13_hv_nmos", "sg13_hv_pmos")
MINIMUM_LENGTH = {"sg13_hv_nmos": "Gat.a3", "sg13_hv_pmos": "Gat.a4"}
MINIMUM_FINGER = 0.30
GRID_NM        = 10
SEED           = 20261219
SCRIPT         = Path(__file__).parent / "magic" / "devices.tcl"


class DeviceError(RuntimeError):
    pass


def _nanometres(value):
    return round(value * 1000, 3)


@dataclass(frozen=True)
class Device:
    type:    str
    width:   float
    length:  float = 0.45
    fingers: int   = 1
    topc:    int   = 0
    botc:    int   = 0

    @property
    def finger_width(self):
        return round(self.width / self.fingers, 6)

    @property
    def name(self):
        kind = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}.get(self.type, "x")
        width = f"{self.width:.3f}".replace(".", "p")
        length = f"{self.length:.3f}".replace(".", "p")
        return f"{kind}_w{width}_l{length}_f{self.fingers}_t{self.topc}b{self.botc}"

    def validate(self):
        if self.type not in TYPES:
            raise DeviceError(f"{self.name}: type {self.type} is not one of {', '.join(TYPES)}")
        if self.fingers < 1:
            raise DeviceError(f"{self.name}: {self.fingers} fingers")
        for label, value in (("width", self.width), ("finger width", self.finger_width),
                             ("length", self.length)):
            nanometres = _nanometres(value)
            if nanometres != int(nanometres) or int(nanometres) % GRID_NM:
                raise DeviceError(f"{self.name}: {label} {value} um is off the {GRID_NM} nm grid")
        # A missing kit is no fault of the device, so its error goes up unchanged.
        rule = MINIMUM_LENGTH[self.type]
        shortest = RULES[rule]
        if self.length < shortest - 1e-9:
            raise DeviceError(f"{self.name}: length {self.length} um is under {shortest} um ({rule})")
        if self.finger_width < MINIMUM_FINGER - 1e-9:
            raise DeviceError(f"{self.name}: finger width {self.finger_width} um is under {MINIMUM_FINGER} um")
        if self.topc not in (0, 1) or self.botc not in (0, 1):
            raise DeviceError(f"{self.name}: topc and botc must be 0 or 1")
        return self

    def line(self):
        return (f"{self.name} {self.type} {self.finger_width:.3f} {self.length:.3f} "
                f"{self.fingers} {self.topc} {self.botc}")


def clear_stamps(path):
    """Zero the dates in the BGNLIB and BGNSTR records of a GDS file."""
    data = bytearray(path.read_bytes())
    position = 0
    while True:
        length = int.from_bytes(data[position:position + 2], "big")
        if length < 4 or position + length > len(data):
            raise DeviceError(f"{path.name} is not a whole GDS file")
        kind = data[position + 2:position + 4]
        if kind in (b"\x01\x02", b"\x05\x02"):
            data[position + 4:position + length] = bytes(length - 4)
        position += length
        if kind == b"\x04\x00":
            break
    path.write_bytes(bytes(data))


def generate(devices, run_folder, magic="magic"):
    """Draw each distinct device once in run_folder, giving the GDS path of each."""
    unique = []
    for device in devices:
        device.validate()
        if device not in unique:
            unique.append(device)

    drawn = ", ".join(device.name for device in unique)
    run_folder = Path(run_folder)
    if run_folder.exists():
        shutil.rmtree(run_folder)
    run_folder.mkdir(parents=True)
    (run_folder / "devices.txt").write_text("".join(device.line() + "\n" for device in unique))

    environment = dict(os.environ,
                       IDSEL_DEVICE_LIST=str((run_folder / "devices.txt").resolve()),
                       IDSEL_SEED=str(SEED))
    try:
        magicrc = kit_file(MAGICRC)
    except KitError as error:
        raise DeviceError(str(error)) from None
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT.resolve())]
    try:
        result = subprocess.run(command, cwd=run_folder, env=environment, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        raise DeviceError(f"Magic is not installed ({magic} not found)") from None
    except subprocess.TimeoutExpired:
        raise DeviceError(f"Magic did not finish {drawn}") from None
    (run_folder / "magic.out").write_text(result.stdout + result.stderr)

    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith("IDSEL-ERROR"):
            raise DeviceError(f"Magic failed on {line[len('IDSEL-ERROR '):]}")
        if line.startswith("Error") or "error:" in line.lower():
            raise DeviceError(f"Magic error while drawing {drawn}: {line}")
    if result.returncode != 0:
        raise DeviceError(f"Magic exited {result.returncode} while drawing {drawn}")

    paths = {}
    for device in unique:
        path = run_folder / f"{device.name}.gds"
        if not path.is_file() or path.stat().st_size == 0:
            raise DeviceError(f"Magic wrote no GDS for {device.name}")

        # Clear the dates in the GDS records. Magic stamps each library and
        # structure with the time of the run, which its datestamp setting misses.
        clear_stamps(path)
        paths[device] = path
    return paths
